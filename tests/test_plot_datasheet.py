import pytest

from readout import plot_datasheet, waves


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
