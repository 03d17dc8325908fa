import numpy as np
import pytest

from readout import waves


def test_crossings_by_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 2.0, 2.0, 0.0, 0.0])
    assert waves.crossings(time, value, 1.0, 1) == pytest.approx([0.5])
    assert waves.crossings(time, value, 1.0, -1) == pytest.approx([2.5])


def test_mean_between_counts_a_short_pulse():
    time = np.array([0.0, 1.0, 1.001, 1.002, 1.003, 10.0])
    value = np.array([0.0, 0.0, 1000.0, 1000.0, 0.0, 0.0])
    # a 2 ms-wide trapezoid of 1000 over 10 s
    assert waves.mean_between(time, value, 0.0, 10.0) == pytest.approx(0.2, rel=1e-6)


def test_at_outside_record_fails():
    with pytest.raises(waves.WaveError):
        waves.at(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 2.0)


def test_load_reads_named_columns(tmp_path):
    path = tmp_path / "w.dat"
    path.write_text(" time v(a) idd\n 0 1 2\n 1 3 4\n")
    record = waves.load(path)
    assert record["v(a)"] == pytest.approx([1, 3])
    assert record["idd"] == pytest.approx([2, 4])


@pytest.mark.parametrize("text", ["", "time a\n", "time a\n0 1\n1 x\n", "time a b\n0 1\n1 2\n",
                                  "time a\n0 nan\n1 2\n"])
def test_load_rejects_garbled(tmp_path, text):
    path = tmp_path / "w.dat"
    path.write_text(text)
    with pytest.raises(waves.WaveError):
        waves.load(path)


def test_load_missing_file_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        waves.load(tmp_path / "none.dat")


def test_figure_refuses_nan(capsys):
    with pytest.raises(waves.WaveError):
        waves.figure("x", float("nan"))
    waves.figure("y", 1.5)
    assert capsys.readouterr().out == "y = 1.5\n"
