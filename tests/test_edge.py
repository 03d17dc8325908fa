import numpy as np
import pytest

from conftest import PERIOD, frame_record, write_record
from readout import edge, waves

SLOW_DELAY = 15e-9


def ramp_phase(time, fast, edge_time):
    """A late copy of a fast phase whose edges take edge_time from 10 to 90 %."""
    changes = np.nonzero(np.diff(fast))[0] + 1
    points_t, points_v = [time[0]], [fast[0]]
    for k in changes:
        start = time[k] + SLOW_DELAY
        points_t += [start, start + edge_time / 0.8]
        points_v += [fast[k - 1], fast[k]]
    return np.interp(time, points_t, points_v)


def edge_record(dark_fast, dark_slow, gain=4, edge_time=30e-9):
    """Two dark frames of a fast and a slow column whose outputs sit dark_fast
    and dark_slow above VCM."""
    fast = frame_record([(gain, 0.5, 0.5, 0.2 + dark_fast)] * 2)
    slow = frame_record([(gain, 0.5, 0.5, 0.2 + dark_slow)] * 2)
    time = fast["time"]
    return {"time": time, "az": fast["az"], "az_slow": ramp_phase(time, fast["az"], edge_time),
            "adc_track": fast["adc_track"], "range1_q": fast["range1_q"],
            "range0_q": fast["range0_q"],
            "col_fast": fast["col"], "col_slow": slow["col"],
            "sample_fast": fast["sample"], "sample_slow": slow["sample"], "vcm": fast["vcm"]}


def figures(record):
    return dict(edge.measure(record, 1))


def test_difference_of_dark_levels_is_known():
    found = figures(edge_record(0.3e-3, 0.1e-3))
    assert found["edge_offset_mv"] == pytest.approx(-0.2, abs=1e-6)
    assert found["dark_fast_mv"] == pytest.approx(0.3, abs=1e-6)
    assert found["dark_slow_mv"] == pytest.approx(0.1, abs=1e-6)


def test_sign_follows_the_slow_column():
    found = figures(edge_record(0.1e-3, 0.3e-3))
    assert found["edge_offset_mv"] == pytest.approx(0.2, abs=1e-6)


def test_edge_times_are_measured():
    found = figures(edge_record(0.0, 0.0, edge_time=30e-9))
    assert found["slow_edge_ns"] == pytest.approx(30.0, abs=0.5)
    assert found["fast_edge_ns"] < 3.0


def test_dark_level_is_read_against_vcm():
    record = edge_record(0.3e-3, 0.1e-3)
    record["vcm"] = record["vcm"] + 0.05
    found = figures(record)
    assert found["dark_fast_mv"] == pytest.approx(0.3 - 50, abs=1e-6)
    assert found["edge_offset_mv"] == pytest.approx(-0.2, abs=1e-6)


@pytest.mark.parametrize("edge_time", [1e-9, 15e-9])
def test_slow_column_without_slow_edges_fails(edge_time):
    with pytest.raises(waves.WaveError):
        figures(edge_record(0.3e-3, 0.1e-3, edge_time=edge_time))


def test_swapped_phases_fail():
    record = edge_record(0.3e-3, 0.1e-3)
    record["az"], record["az_slow"] = record["az_slow"], record["az"]
    with pytest.raises(waves.WaveError):
        figures(record)


def test_gain_one_frame_fails():
    with pytest.raises(waves.WaveError):
        figures(edge_record(0.3e-3, 0.1e-3, gain=1))


def test_missing_column_fails():
    record = edge_record(0.3e-3, 0.1e-3)
    del record["sample_slow"]
    with pytest.raises(waves.WaveError):
        figures(record)


def test_bench_prints_its_figures(run_dir, capsys):
    write_record(run_dir / "edge_offset.dat", edge_record(0.3e-3, 0.1e-3))
    assert edge.main([]) == 0
    printed = capsys.readouterr().out
    assert waves.printed(printed, "edge_offset_mv") == pytest.approx(-0.2, abs=1e-4)


def test_garbled_file_fails(run_dir):
    (run_dir / "edge_offset.dat").write_text("time az az_slow\n0 1.8 nan\n1e-9 1.8\n")
    assert edge.main([]) == 1


def test_missing_file_fails(run_dir):
    assert edge.main([]) == 1


def test_record_too_short_for_the_frame_fails():
    record = edge_record(0.3e-3, 0.1e-3)
    keep = record["time"] < 1.2 * PERIOD
    with pytest.raises(waves.WaveError):
        figures({name: values[keep] for name, values in record.items()})
