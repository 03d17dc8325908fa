import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

PERIOD = 4.52e-6
VDD = 1.8


def frame_record(plan, vcm=0.2, step=2e-9, idd=None):
    """Synthetic bench record: plan is a list of (gain, col_reset, col_signal, out)."""
    time = np.arange(0, len(plan) * PERIOD + 0.2e-6, step)
    local = np.mod(time, PERIOD)
    index = np.minimum((time // PERIOD).astype(int), len(plan) - 1)
    gains = np.array([p[0] for p in plan])[index]
    resets = np.array([p[1] for p in plan])[index]
    signals = np.array([p[2] for p in plan])[index]
    outs = np.array([p[3] for p in plan])[index]

    az = np.where(local < 1.5e-6, VDD, 0.0)
    adc = np.where((local >= 3.5e-6) & (local < 4.5e-6), VDD, 0.0)
    range1_q = np.where(gains == 4, VDD, 0.0)
    range0_q = np.where(gains == 2, VDD, 0.0)
    # column: 0.1 V above its reset level while the pixel resets, then the reset
    # level, then the signal level from 2.0 us
    col = np.where(local < 1.0e-6, resets + 0.1, np.where(local < 2.0e-6, resets, signals))
    previous = np.array([vcm] + [p[3] for p in plan[:-1]])[index]
    held = np.where(local < 3.5e-6, previous, outs)
    # fb closes 30 ns after az falls and opens 250 ns into the next RESET
    fb = np.where((local >= 1.53e-6) | ((local < 0.25e-6) & (time >= PERIOD)), VDD, 0.0)
    record = {"time": time, "az": az, "adc_track": adc, "range1_q": range1_q, "range0_q": range0_q, "col": col,
              "sample": held, "vcm": np.full_like(time, vcm),
              "vcm_line": np.full_like(time, vcm), "fb": fb,
              "cfb": np.full_like(time, vcm), "sum": np.full_like(time, vcm)}
    if idd is not None:
        record["idd"] = idd(time)
    return record


def write_record(path, record):
    names = list(record)
    data = np.column_stack([record[n] for n in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data)


@pytest.fixture
def run_dir(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path
