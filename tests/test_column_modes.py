import numpy as np
import pytest

from conftest import VDD, write_record
from readout import column, frames, waves

FULL = 4.52e-6
LOW_POWER = 5.52e-6


def mode_record(plan, vcm=0.2, step=2e-9, lp_transfer=2.0e-6, idd=(100e-6, 50e-6)):
    """Synthetic column record: plan is a list of (gain, lp, col_reset, col_signal, out).

    A low-power frame's TRANSFER lasts lp_transfer, and the supply current is
    idd[0] at full speed and idd[1] at low power.
    """
    lengths = [LOW_POWER if p[1] else FULL for p in plan]
    starts = np.concatenate(([0.0], np.cumsum(lengths)))
    time = np.arange(0, starts[-1] + 1.2e-6, step)
    index = np.minimum(np.searchsorted(starts, time, side="right") - 1, len(plan) - 1)
    local = time - starts[index]
    column_of = lambda k: np.array([p[k] for p in plan])[index]
    gains, lp = column_of(0), column_of(1).astype(bool)
    resets, signals, outs = column_of(2), column_of(3), column_of(4)

    transfer = np.where(lp, lp_transfer, 1.0e-6)
    az = np.where(local < 1.5e-6, VDD, 0.0)
    adc = np.where((local >= 3.5e-6) & (local < 3.5e-6 + transfer), VDD, 0.0)
    col = np.where(local < 1.0e-6, resets + 0.1, np.where(local < 2.0e-6, resets, signals))
    previous = np.array([vcm] + [p[4] for p in plan[:-1]])[index]
    held = np.where(local < 3.5e-6, previous, outs)
    fb = np.where((local >= 1.53e-6) | ((local < 0.25e-6) & (time >= FULL)), VDD, 0.0)
    return {"time": time, "az": az, "adc_track": adc,
            "range1_q": np.where(gains == 4, VDD, 0.0), "range0_q": np.where(gains == 2, VDD, 0.0),
            "lp_q": np.where(lp, VDD, 0.0), "col": col, "sample": held,
            "vcm": np.full_like(time, vcm), "vcm_line": np.full_like(time, vcm), "fb": fb,
            "cfb": np.full_like(time, vcm), "sum": np.full_like(time, vcm),
            "idd": np.where(lp, idd[1], idd[0])}


def bench_plan(lp_set_error=0.0, lp_clear_error=0.0):
    """The column bench's twelve frames, with an error in % added to each first frame after a change."""
    g2 = 0.2 + 0.6
    return [
        (1, False, 0.5, 0.2, 0.5), (1, False, 0.5, 0.5, 0.2), (1, False, 0.5, 0.2, 0.5 + 0.0015),
        (4, False, 0.5, 0.5, 0.2), (4, False, 0.5, 0.2, 1.4), (4, False, 0.3, 0.1, 0.25),
        (4, False, 0.4, 0.2, 0.81), (4, False, 0.3, 0.3, 0.23),
        (2, True, 0.5, 0.5, 0.2 + lp_set_error * 0.006), (2, True, 0.5, 0.2, g2 + 0.003),
        (4, True, 0.5, 0.2, 1.4 - 0.0024), (4, False, 0.5, 0.2, 1.4 + lp_clear_error * 0.012),
    ]


def printed_figures(text):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.splitlines())}


def test_speed_is_read_from_lp_q():
    found = frames.find(mode_record(bench_plan()), lp_pin="lp_q")
    assert [f.lp for f in found] == [False] * 8 + [True] * 3 + [False]
    assert [f.gain for f in found[8:]] == [2, 2, 4, 4]
    assert frames.speed_changes(found) == [8, 11]


def test_column_report_at_both_speeds(run_dir, capsys):
    write_record(run_dir / "column.dat", mode_record(bench_plan(lp_set_error=0.3, lp_clear_error=0.1)))
    assert column.main([]) == 0
    printed = printed_figures(capsys.readouterr().out)
    # frame 9, gain 2 lit: 3 mV over 0.6 V of full scale
    assert printed["error_lp_pct"] == pytest.approx(0.5, abs=1e-3)
    assert printed["frame9_g2_lp_error_pct"] == pytest.approx(0.5, abs=1e-3)
    assert printed["frame10_g4_lp_error_pct"] == pytest.approx(0.2, abs=1e-3)
    assert printed["mode_change_pct"] == pytest.approx(0.3, abs=1e-3)
    assert printed["error_pct"] == pytest.approx(0.5, abs=1e-3)
    assert printed["idd_ua"] == pytest.approx(100, rel=1e-3)
    assert printed["idd_lp_ua"] == pytest.approx(50, rel=1e-3)
    assert printed["frame4_g4_error_pct"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("errors", [(0.3, 0.7), (0.7, 0.3)])
def test_mode_change_takes_the_worse_change_in_either_order(run_dir, capsys, errors):
    write_record(run_dir / "column.dat",
                 mode_record(bench_plan(lp_set_error=errors[0], lp_clear_error=errors[1])))
    assert column.main([]) == 0
    assert printed_figures(capsys.readouterr().out)["mode_change_pct"] == pytest.approx(0.7, abs=1e-3)


def test_column_report_at_full_speed(run_dir, capsys):
    plan = bench_plan()
    plan[2] = (1, False, 0.5, 0.2, 0.5 + 0.0015)
    plan[4] = (4, False, 0.5, 0.2, 1.4 - 0.006)
    record = mode_record(plan)
    # 100 uA with a 40 uA pulse for a quarter of each full-speed frame: mean 110 uA
    early = record["time"] < 8 * FULL
    pulse = 40e-6 * (np.mod(record["time"], FULL) < FULL / 4)
    record["idd"] = np.where(early, 100e-6 + pulse, record["idd"])
    # after the lit gain-4 frame: VCM up 3 mV, and 2 mV left on Cf when fb opens
    next_reset = record["time"] - 5 * FULL
    record["vcm_line"] += 0.003 * ((next_reset > 0.27e-6) & (next_reset < 0.4e-6))
    record["cfb"] += 0.002 * ((next_reset > 0) & (next_reset < 0.3e-6))
    write_record(run_dir / "column.dat", record)
    assert column.main([]) == 0
    printed = printed_figures(capsys.readouterr().out)
    assert printed["error_pct"] == pytest.approx(0.5, abs=1e-3)
    assert printed["frame4_g4_error_pct"] == pytest.approx(0.5, abs=1e-3)
    assert printed["idd_ua"] == pytest.approx(110, rel=2e-3)
    assert printed["col_lit_v"] == pytest.approx(0.2)
    assert printed["sink_margin_mv"] == pytest.approx(50, abs=0.1)
    assert printed["bright_out_v"] == pytest.approx(0.05)
    assert printed["bright4_out_v"] == pytest.approx(0.61)
    assert printed["bright100_out_v"] == pytest.approx(0.03)
    assert printed["vcm_kick_mv"] == pytest.approx(3.0, abs=1e-6)
    assert printed["cf_residue_mv"] == pytest.approx(2.0, abs=1e-6)


def test_mode_change_needs_both_changes():
    found = frames.find(mode_record(bench_plan()), lp_pin="lp_q")
    with pytest.raises(waves.WaveError):
        column.mode_changes(found, [1, 2, 3, 4, 8, 9, 10])
    with pytest.raises(waves.WaveError):
        column.mode_changes(found, [1, 2, 3, 4, 9, 10, 11])


def test_transfer_that_disagrees_with_lp_q_fails():
    record = mode_record(bench_plan(), lp_transfer=1.0e-6)
    with pytest.raises(waves.WaveError):
        frames.find(record, lp_pin="lp_q")


def test_lp_q_stuck_high_fails():
    record = mode_record(bench_plan())
    record["lp_q"] = np.full_like(record["lp_q"], VDD)
    with pytest.raises(waves.WaveError):
        frames.find(record, lp_pin="lp_q")


def test_column_report_without_lp_q_fails(run_dir):
    record = mode_record(bench_plan())
    del record["lp_q"]
    write_record(run_dir / "column.dat", record)
    assert column.main([]) == 1


def test_column_report_without_low_power_frames_fails(run_dir):
    plan = [(gain, False, reset, signal, out) for gain, _, reset, signal, out in bench_plan()]
    write_record(run_dir / "column.dat", mode_record(plan))
    assert column.main([]) == 1


def test_garbled_column_record_fails(run_dir):
    (run_dir / "column.dat").write_text("time az adc_track lp_q\n0 1.8 0\n1e-9 1.8\n")
    assert column.main([]) == 1
