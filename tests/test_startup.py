import numpy as np
import pytest

from conftest import write_record
from readout import startup, waves

LINES = ("out", "vcm") + startup.LINES[1:]


def start_record(settle_ontime=0.4e-6, settle_late=1.2e-6, end=40e-6):
    """Three copies: 0 steady, 1 settling after 10 us, 2 settling after 15 us."""
    time = np.arange(0, end, 10e-9)
    record = {"time": time}
    levels = {line: 0.2 + 0.1 * k for k, line in enumerate(LINES)}
    levels["out"] = levels["vcm"]
    for copy, start, width in (("0", 0.0, 0.0), ("1", 10e-6, settle_ontime),
                               ("2", 15e-6, settle_late)):
        for line in LINES:
            wave = np.full_like(time, levels[line])
            if width:
                # 100 mV off until start, then a straight return over width
                error = 0.1 * np.clip(1 - (time - start) / width, 0, 1)
                wave = wave + (error if line == "vbp" else 0.0)
            record[f"{line}{copy}"] = wave
    return record


def test_settling_time_of_a_ramp():
    record = start_record()
    time = record["time"]
    # 100 mV falling to 0 over 0.4 us crosses 10 mV at 0.36 us
    assert startup.settling_time(time, startup.error_trace(record, "1"), 10e-6) == \
        pytest.approx(0.36e-6, abs=20e-9)
    assert startup.settling_time(time, startup.error_trace(record, "2"), 15e-6) == \
        pytest.approx(1.08e-6, abs=20e-9)


@pytest.mark.parametrize("lines", [("vbn", "vabp"), ("vabp", "vbn")])
def test_error_trace_takes_the_worst_line(lines):
    record = start_record()
    record[f"{lines[0]}1"] = record[f"{lines[0]}1"] + 0.03
    record[f"{lines[1]}1"] = record[f"{lines[1]}1"] - 0.05
    assert startup.error_trace(record, "1")[-1] == pytest.approx(0.05)


def test_output_far_from_vcm_counts():
    record = start_record()
    record["out2"] = record["out2"] + 0.02
    assert startup.error_trace(record, "2")[-1] == pytest.approx(0.02)


def test_a_copy_that_never_settles_fails():
    record = start_record()
    record["vcasn2"] = record["vcasn2"] + 0.5
    with pytest.raises(waves.WaveError):
        startup.settling_time(record["time"], startup.error_trace(record, "2"), 15e-6)


def test_startup_report(run_dir, capsys):
    write_record(run_dir / "startup.dat", start_record())
    assert startup.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["ontime_us"]) == pytest.approx(0.36, abs=0.02)
    assert float(printed["late_us"]) == pytest.approx(1.08, abs=0.02)
    assert float(printed["startup_us"]) == pytest.approx(1.08, abs=0.02)


def test_startup_without_data_fails(run_dir):
    assert startup.main([]) == 1


def test_startup_with_a_missing_line_fails(run_dir):
    record = start_record()
    del record["vabn1"]
    write_record(run_dir / "startup.dat", record)
    assert startup.main([]) == 1
