import numpy as np
import pytest

from conftest import VDD, write_record
from readout import frames, plot_datasheet, settle, waves


def write_sample(spec, folder, text):
    path = spec / "offset" / folder
    path.mkdir(parents=True)
    (path / "post.log").write_text(text)


def test_printed_reads_the_named_value():
    text = "column_step_mv = 0.5\noffset_mv = -0.25\n"
    assert waves.printed(text, "offset_mv") == -0.25
    assert waves.printed(text, "column_step_mv") == 0.5


@pytest.mark.parametrize("text", ["offset_mv = 1\noffset_mv = 2\n", "offset_mv = nan\n", "offset_mv = 1.2.3\n", ""])
def test_printed_refuses_a_missing_repeated_or_garbled_value(text):
    with pytest.raises(waves.WaveError):
        waves.printed(text, "offset_mv")


def test_offset_samples_are_grouped_by_corner(tmp_path):
    write_sample(tmp_path, "tt_vdd_1.62_sample_1", "offset_mv = 0.3\n")
    write_sample(tmp_path, "tt_vdd_1.62_sample_2", "offset_mv = -0.1\n")
    write_sample(tmp_path, "ss_cold_vdd_1.62_sample_1", "offset_mv = 1.5\n")
    found = plot_datasheet.offset_samples(tmp_path)
    assert sorted(found["tt"]) == [-0.1, 0.3]
    assert found["ss_cold"] == [1.5]


def test_offset_samples_fail_without_a_post_log(tmp_path):
    (tmp_path / "offset" / "tt_vdd_1.62_sample_1").mkdir(parents=True)
    with pytest.raises(waves.WaveError):
        plot_datasheet.offset_samples(tmp_path)


def test_offset_samples_fail_with_no_samples(tmp_path):
    with pytest.raises(waves.WaveError):
        plot_datasheet.offset_samples(tmp_path)


HEADER = "column,gain_error_g1_pct,gain_error_g4_pct,offset_g1_mv,offset_g4_mv,pass\n"


def test_model_columns_read_each_column(tmp_path):
    path = tmp_path / "model_columns.csv"
    path.write_text(HEADER + "0,-0.1,0.2,0.3,-1.5,1\n1,0.05,1.4,-0.2,0.5,0\n")
    columns = plot_datasheet.model_columns(path)
    assert list(columns["gain_error_g4_pct"]) == [0.2, 1.4]
    assert list(columns["gain_error_g1_pct"]) == [-0.1, 0.05]
    assert list(columns["offset_g4_mv"]) == [-1.5, 0.5]
    assert list(columns["offset_g1_mv"]) == [0.3, -0.2]
    assert list(columns["pass"]) == [True, False]


@pytest.mark.parametrize("text", [HEADER, HEADER.replace(",pass", "") + "0,0.1,0.2,0.3,1\n",
                                  HEADER + "0,0.1,x,0.3,1,1\n", HEADER + "0,0.1,nan,0.3,1,1\n",
                                  HEADER + "0,0.1,0.2\n"])
def test_model_columns_refuse_an_empty_or_garbled_file(tmp_path, text):
    path = tmp_path / "model_columns.csv"
    path.write_text(text)
    with pytest.raises(waves.WaveError):
        plot_datasheet.model_columns(path)


def test_model_columns_fail_without_the_file(tmp_path):
    with pytest.raises(waves.WaveError):
        plot_datasheet.model_columns(tmp_path / "model_columns.csv")


def test_lit_gain4_frames_at_each_speed():
    from test_column_modes import bench_plan, mode_record
    plan = bench_plan()
    # a bright frame swings further than full scale and is not the lit frame
    plan[6] = (4, False, 0.6, 0.1, 1.6)
    full, low = plot_datasheet.lit_gain4_frames(mode_record(plan))
    assert (full.gain, full.lp, low.gain, low.lp) == (4, False, 4, True)
    # frame 4 starts at 4 x 4.52 us, frame 10 after eight full-speed and two low-power frames
    assert full.transfer == pytest.approx(4 * 4.52e-6 + 3.5e-6, abs=5e-9)
    assert low.transfer == pytest.approx(8 * 4.52e-6 + 2 * 5.52e-6 + 3.5e-6, abs=5e-9)
    assert low.adc_sample - low.transfer == pytest.approx(2.0e-6, abs=5e-9)


def test_lit_gain4_frames_need_a_low_power_frame():
    from test_column_modes import bench_plan, mode_record
    plan = [(gain, False, reset, signal, out) for gain, _, reset, signal, out in bench_plan()]
    with pytest.raises(waves.WaveError):
        plot_datasheet.lit_gain4_frames(mode_record(plan))


# settling at both speeds

def held_step(tau, lp=None, step=1.0):
    """A dark frame, then a frame whose 5.1 us TRANSFER settles a step with time constant tau."""
    time = np.arange(0, 15e-6, 2e-9)
    az = np.where((time < 1.5e-6) | ((time >= 4.5e-6) & (time < 6.0e-6)), VDD, 0.0)
    # edges that cross mid-rail on a time step, so the transfer starts exactly at 8.0 us
    adc = VDD * np.clip(np.maximum(np.minimum(time - 3.5e-6, 4.5e-6 - time),
                                   np.minimum(time - 8.0e-6, 13.1e-6 - time)) / 2e-9 + 0.5, 0, 1)
    moving = np.clip(time - 8.0e-6, 0, None)
    settling = 0.2 + step * (1 - np.exp(-moving / tau))
    record = {"time": time, "col": np.full_like(time, 0.5), "sample": settling, "out": settling,
              "vcm": np.full_like(time, 0.2), "az": az, "adc_track": adc,
              "range1_q": np.full_like(time, VDD), "range0_q": np.zeros_like(time)}
    if lp is not None:
        record["lp_q"] = np.where(time >= 4.5e-6, VDD if lp else 0.0, 0.0)
    return record


def left_at(read_at, tau):
    early, late = np.exp(-read_at / tau), np.exp(-settle.LATE / tau)
    return (early - late) / (1 - late) * 100


@pytest.mark.parametrize("read_at, tau", [(1.0e-6, 0.15e-6), (1.0e-6, 0.3e-6), (2.0e-6, 0.3e-6)])
def test_settled_transfer_error_at_the_read(read_at, tau):
    after, out, error = plot_datasheet.settled_transfer(held_step(tau, lp=True), read_at=read_at, lp_pin="lp_q")
    assert np.interp(read_at * 1e6, after, error) == pytest.approx(left_at(read_at, tau), rel=1e-3)
    assert after[0] == pytest.approx(-0.1, abs=0.01)
    assert after[-1] == pytest.approx(read_at * 1e6 + 1, abs=0.01)
    assert out[-1] == pytest.approx(1.2 - np.exp(-(read_at + 1e-6) / tau), abs=1e-4)


def test_settled_transfer_of_a_full_speed_frame_fails_as_lp():
    with pytest.raises(waves.WaveError, match="lp_q is low"):
        plot_datasheet.settled_transfer(held_step(0.3e-6, lp=False), read_at=2.0e-6, lp_pin="lp_q")


def test_settled_transfer_without_lp_q_fails_as_lp():
    with pytest.raises(waves.WaveError, match="no vector lp_q"):
        plot_datasheet.settled_transfer(held_step(0.3e-6), read_at=2.0e-6, lp_pin="lp_q")


def test_settled_transfer_without_the_output_fails():
    record = held_step(0.3e-6)
    del record["out"]
    with pytest.raises(waves.WaveError, match="no vector out"):
        plot_datasheet.settled_transfer(record)


def test_settled_transfer_without_a_step_fails():
    with pytest.raises(waves.WaveError, match="too small"):
        plot_datasheet.settled_transfer(held_step(0.3e-6, step=0.0))


def write_corners(spec, bench, point, name, record, skip=()):
    for corner in plot_datasheet.CORNERS:
        if corner in skip:
            continue
        folder = spec / bench / point.format(corner)
        folder.mkdir(parents=True)
        write_record(folder / name, record)


def test_settling_at_low_power_draws_every_corner(tmp_path):
    write_corners(tmp_path, "settle_lp", "{}", "settle_lp.dat", held_step(0.3e-6, lp=True))
    plot_datasheet.settling(tmp_path, tmp_path / "settling_lp.png", "settle_lp", frames.LP_TRANSFER, "lp_q")
    assert (tmp_path / "settling_lp.png").stat().st_size > 0


def test_settling_fails_without_a_corner(tmp_path):
    write_corners(tmp_path, "settle_lp", "{}", "settle_lp.dat", held_step(0.3e-6, lp=True), skip=("ss_cold",))
    with pytest.raises(waves.WaveError, match="no run folder"):
        plot_datasheet.settling(tmp_path, tmp_path / "settling_lp.png", "settle_lp", frames.LP_TRANSFER, "lp_q")


def test_settling_fails_without_its_record(tmp_path):
    write_corners(tmp_path, "settle_lp", "{}", "settle.dat", held_step(0.3e-6, lp=True))
    with pytest.raises(waves.WaveError, match="no waveform file"):
        plot_datasheet.settling(tmp_path, tmp_path / "settling_lp.png", "settle_lp", frames.LP_TRANSFER, "lp_q")


# incremental gain in each range

def two_ramps(codes, slopes=None, vcm=0.2, step=5e-9):
    """Two 20 us transfers at the gains in codes. Each column falls 0.47 V in 19 us and
    the output follows it at the slope given for that transfer (its gain by default)."""
    frame, transfer = 23.51e-6, 3.5e-6
    slopes = slopes or codes
    time = np.arange(0, 2 * frame, step)
    local = np.mod(time, frame)
    index = (time // frame).astype(int)
    gains = np.array(codes)[index]
    col = 0.57 - 0.47 * np.clip((local - transfer - 0.3e-6) / 19e-6, 0, 1)
    return {"time": time, "col": col, "out": vcm + np.array(slopes)[index] * (0.55 - col),
            "vcm": np.full_like(time, vcm), "adc_track": np.where(local >= transfer, VDD, 0.0),
            "range1_q": np.where(gains == 4, VDD, 0.0), "range0_q": np.where(gains == 2, VDD, 0.0)}


@pytest.mark.parametrize("codes, slopes", [((4, 2), (3.96, 2.01)), ((2, 4), (2.01, 3.96)),
                                            ((1, 2), (0.995, 2.01)), ((2, 1), (2.01, 0.995))])
def test_gain_ramp_follows_the_range_code(codes, slopes):
    from readout import span
    record = two_ramps(codes, slopes)
    for gain, slope in zip(codes, slopes):
        col, out, vcm = plot_datasheet.gain_ramp(record, gain)
        _, gains = span.incremental_gain(col, out)
        assert np.median(gains) == pytest.approx(slope, rel=1e-4)
        assert vcm == pytest.approx(0.2)


@pytest.mark.parametrize("gain, found", [(2, 0), (4, 2)])
def test_gain_ramp_needs_exactly_one_transfer_at_its_gain(gain, found):
    with pytest.raises(waves.WaveError, match=f"found {found}"):
        plot_datasheet.gain_ramp(two_ramps((4, 4)), gain)


def test_incremental_gain_draws_gain_two(tmp_path):
    write_corners(tmp_path, "range", "{}_vdd_1.62", "range.dat", two_ramps((4, 2)))
    plot_datasheet.incremental_gain(tmp_path, tmp_path / "incremental_gain_g2.png", gain=2)
    assert (tmp_path / "incremental_gain_g2.png").stat().st_size > 0


def test_incremental_gain_draws_gain_one(tmp_path):
    write_corners(tmp_path, "range", "{}_vdd_1.62", "range.dat", two_ramps((4, 1)))
    plot_datasheet.incremental_gain(tmp_path, tmp_path / "incremental_gain_g1.png", gain=1)
    assert (tmp_path / "incremental_gain_g1.png").stat().st_size > 0


def test_incremental_gain_fails_without_a_corner(tmp_path):
    write_corners(tmp_path, "range", "{}_vdd_1.62", "range.dat", two_ramps((4, 2)), skip=("ff_cold",))
    with pytest.raises(waves.WaveError, match="no run folder"):
        plot_datasheet.incremental_gain(tmp_path, tmp_path / "incremental_gain_g2.png", gain=2)


def test_incremental_gain_fails_on_a_garbled_record(tmp_path):
    write_corners(tmp_path, "range", "{}_vdd_1.62", "range.dat", two_ramps((4, 2)))
    (tmp_path / "range" / "tt_vdd_1.62" / "range.dat").write_text("time col out\n0 0.5\n")
    with pytest.raises(waves.WaveError, match="unreadable|values for"):
        plot_datasheet.incremental_gain(tmp_path, tmp_path / "incremental_gain.png")
