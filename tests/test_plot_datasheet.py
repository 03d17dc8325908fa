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
