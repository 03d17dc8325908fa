import numpy as np
import pytest

from conftest import PERIOD, VDD, frame_record, write_record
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


def test_adc_value_is_read_once_its_switch_is_off():
    # the switch's charge lifts the held sample 2 mV as adc_track falls
    record = frame_record([(4, 0.5, 0.2, 1.4), (4, 0.5, 0.5, 0.2)])
    local = np.mod(record["time"], PERIOD)
    record["sample"] = record["sample"] + 0.002 * ((local >= 4.5e-6) & (record["time"] < PERIOD))
    found = frames.find(record)
    assert found[0].out == pytest.approx(1.402, abs=1e-6)


def test_lit_frame_reads_vcm_and_column_at_the_adc_sample():
    # VCM sits 10 mV high except around the ADC sample, and the column is 20 mV
    # off its signal level early in TRANSFER, so a read at the reset sample or at
    # the start of TRANSFER misses by several tenths of a percent
    record = frame_record([(4, 0.5, 0.2, 0.2 + 1.2), (4, 0.5, 0.5, 0.2)])
    local = np.mod(record["time"], PERIOD)
    near_sample = (local > 4.3e-6) & (local < 4.6e-6)
    record["vcm"] = np.where(near_sample, 0.2, 0.21)
    record["vcm_line"] = np.full_like(record["time"], 0.25)
    record["col"] = record["col"] - 0.02 * ((local >= 3.5e-6) & (local < 4.0e-6))
    found = frames.find(record)
    assert found[0].vcm == pytest.approx(0.2)
    assert found[0].col_signal == pytest.approx(0.2)
    assert found[0].error_pct(0.3) == pytest.approx(0.0, abs=1e-6)


def test_bright_frames_are_named_by_their_light():
    assert column.bright_frames("5=10,6=4,7=100") == {5: 10.0, 6: 4.0, 7: 100.0}
    assert [column.bright_name(x) for x in (10.0, 4.0, 100.0)] == [
        "bright_out_v", "bright4_out_v", "bright100_out_v"]
    for garbled in ("5", "5=ten", "x=4"):
        with pytest.raises(ValueError):
            column.bright_frames(garbled)


def test_pick_beyond_record_fails():
    found = frames.find(frame_record([(1, 0.5, 0.4, 0.3)]))
    with pytest.raises(waves.WaveError):
        frames.pick(found, [0, 1])


def test_no_switching_fails():
    record = frame_record([(1, 0.5, 0.4, 0.3)])
    record["az"] = np.zeros_like(record["az"])
    with pytest.raises(waves.WaveError):
        frames.find(record)


@pytest.mark.parametrize("bumps", [(0.003, -0.005), (-0.005, 0.003)])
def test_vcm_kick_is_the_largest_move_with_its_sign(bumps):
    record = frame_record([(4, 0.5, 0.2, 1.4), (4, 0.5, 0.5, 0.2)])
    later = record["time"] - PERIOD
    record["vcm_line"] += bumps[0] * ((later > 0.1e-6) & (later < 0.2e-6))
    record["vcm_line"] += bumps[1] * ((later > 0.3e-6) & (later < 0.4e-6))
    # a larger move after the window is not counted
    record["vcm_line"] += 0.05 * (later > 0.7e-6 + column.KICK_WINDOW)
    frame = frames.find(record)[0]
    assert column.vcm_kick(record, frame) == pytest.approx(-0.005)


def test_plate_residue_is_read_where_fb_falls():
    record = frame_record([(4, 0.5, 0.2, 1.4), (4, 0.5, 0.5, 0.2)])
    later = record["time"] - PERIOD
    # 1 mV, then 4 mV from 100 to 300 ns: the fb edge at 250 ns reads 4 mV
    record["cfb"] += np.where((later > 0.1e-6) & (later < 0.3e-6), 0.004, 0.001) * (later > 0)
    frame = frames.find(record)[0]
    assert column.plate_residue(record, frame) == pytest.approx(0.004, abs=2e-4)


def test_plate_residue_needs_an_fb_edge():
    record = frame_record([(4, 0.5, 0.2, 1.4), (4, 0.5, 0.5, 0.2)])
    record["fb"] = np.full_like(record["fb"], VDD)
    frame = frames.find(record)[0]
    with pytest.raises(waves.WaveError):
        column.plate_residue(record, frame)


def test_column_report_without_file_fails(run_dir):
    assert column.main([]) == 1
