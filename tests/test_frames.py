import numpy as np
import pytest

from conftest import PERIOD, frame_record, write_record
from readout import column, frames, waves


def test_error_of_one_frame_is_known():
    record = frame_record([(4, 0.5, 0.2, 0.2 + 1.2 + 0.006)])
    found = frames.find(record)
    assert len(found) == 1
    assert found[0].gain == 4
    assert found[0].error_pct(0.3) == pytest.approx(0.5, abs=1e-3)


def test_reset_level_is_read_where_az_falls():
    # the column sits 0.1 V higher while the pixel resets, so a read at the
    # rising edge or at the start of the frame would be off by 0.1 V
    found = frames.find(frame_record([(1, 0.5, 0.3, 0.4)]))
    assert found[0].col_reset == pytest.approx(0.5)
    assert found[0].col_signal == pytest.approx(0.3)
    assert found[0].error_pct(0.3) == pytest.approx(0.0, abs=1e-6)


def test_gain_follows_range():
    found = frames.find(frame_record([(1, 0.5, 0.4, 0.3), (4, 0.5, 0.4, 0.6)]))
    assert [f.gain for f in found] == [1, 4]
    assert found[1].expected == pytest.approx(0.4)


def test_output_sign_counts():
    # an output below VCM by the expected step is an error of twice full scale
    found = frames.find(frame_record([(4, 0.5, 0.2, 0.2 - 1.2)]))
    assert found[0].error_pct(0.3) == pytest.approx(200, rel=1e-6)


@pytest.mark.parametrize("order", [(0.002, 0.0084), (0.0084, 0.002)])
def test_worst_frame_in_either_order(order):
    plan = [(4, 0.5, 0.2, 1.4 + offset) for offset in order]
    found = frames.find(frame_record(plan))
    assert frames.worst_error(found, 0.3) == pytest.approx(0.7, abs=1e-3)


def test_pick_beyond_record_fails():
    found = frames.find(frame_record([(1, 0.5, 0.4, 0.3)]))
    with pytest.raises(waves.WaveError):
        frames.pick(found, [0, 1])


def test_no_switching_fails():
    record = frame_record([(1, 0.5, 0.4, 0.3)])
    record["az"] = np.zeros_like(record["az"])
    with pytest.raises(waves.WaveError):
        frames.find(record)


def test_column_report(run_dir, capsys):
    plan = [(1, 0.5, 0.5, 0.2), (1, 0.5, 0.5, 0.2), (1, 0.5, 0.2, 0.5 + 0.0015),
            (4, 0.5, 0.5, 0.2), (4, 0.5, 0.2, 1.4 - 0.006), (4, 0.3, 0.1, 0.25)]
    # 100 uA with a 40 uA pulse for a quarter of each frame: mean 110 uA
    record = frame_record(plan, idd=lambda t: 100e-6 + 40e-6 * (np.mod(t, PERIOD) < PERIOD / 4))
    write_record(run_dir / "column.dat", record)
    assert column.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["error_pct"]) == pytest.approx(0.5, abs=1e-3)
    assert float(printed["idd_ua"]) == pytest.approx(110, rel=2e-3)
    assert float(printed["col_lit_v"]) == pytest.approx(0.2)
    assert float(printed["sink_margin_mv"]) == pytest.approx(50, abs=0.1)
    assert float(printed["bright_out_v"]) == pytest.approx(0.05)


def test_column_report_without_file_fails(run_dir):
    assert column.main([]) == 1
