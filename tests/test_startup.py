import numpy as np
import pytest

from conftest import write_record
from readout import startup, waves

STARTS = {"0": 0.0, "1": 10e-6, "2": 15e-6, "3": 10e-6}


def start_record(widths=None, end=40e-6, peaks=None, ideal_shift=0.0):
    """Copies 0 steady, 1 on time and 3 early settling after 10 us, 2 late after 15 us,
    and the lines of 4, steady on the early case's reference and ideal_shift above 0 on
    vcasn, which copy 3 follows. widths gives each copy's straight return from 100 mV off
    on vbp, peaks its highest v(iref) - v(supply), reached at 5 us."""
    widths = {"1": 0.4e-6, "2": 1.2e-6, "3": 0.8e-6, **(widths or {})}
    peaks = {"0": -1.1, "1": -1.0, "2": -1.2, "3": 0.55, **(peaks or {})}
    time = np.arange(0, end, 10e-9)
    record = {"time": time}
    levels = {line: 0.3 + 0.1 * k for k, line in enumerate(startup.LINES)}
    for copy in "0123":
        supply = np.full_like(time, 1.8)
        record[f"supply{copy}"] = supply
        # iref 1.0 V below the supply except for a triangle that peaks at 5 us
        bump = (peaks[copy] + 1.0) * np.clip(1 - np.abs(time - 5e-6) / 1e-6, 0, 1)
        record[f"iref{copy}"] = supply - 1.0 + bump
        record[f"common{copy}"] = np.full_like(time, 0.2)
        record[f"out{copy}"] = np.full_like(time, 0.2)
        for line in startup.LINES:
            wave = np.full_like(time, levels[line])
            if copy != "0" and line == "vbp":
                wave = wave + 0.1 * np.clip(1 - (time - STARTS[copy]) / widths[copy], 0, 1)
            if copy == "3" and line == "vcasn":
                wave = wave + ideal_shift
            record[f"{line}{copy}"] = wave
    for line in startup.LINES:
        record[f"{line}4"] = record[f"{line}0"] + (ideal_shift if line == "vcasn" else 0.0)
    return record


def printed_figures(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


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
    printed = printed_figures(capsys)
    assert printed["ontime_us"] == pytest.approx(0.36, abs=0.02)
    assert printed["late_us"] == pytest.approx(1.08, abs=0.02)
    assert printed["early_us"] == pytest.approx(0.72, abs=0.02)
    assert printed["startup_us"] == pytest.approx(1.08, abs=0.02)
    assert printed["iref_above_vdd_v"] == pytest.approx(0.55, abs=0.01)


@pytest.mark.parametrize("slowest", ["1", "2", "3"])
def test_startup_is_the_slowest_case(run_dir, capsys, slowest):
    widths = {copy: 0.3e-6 * (1 + int(copy)) for copy in "123"}
    widths[slowest] = 2.0e-6
    write_record(run_dir / "startup.dat", start_record(widths))
    assert startup.main([]) == 0
    # 100 mV falling to 0 over 2 us crosses 10 mV at 1.8 us
    assert printed_figures(capsys)["startup_us"] == pytest.approx(1.8, abs=0.02)


@pytest.mark.parametrize("highest", ["0", "1", "2", "3"])
def test_iref_is_taken_from_every_copy(run_dir, capsys, highest):
    peaks = {copy: 0.1 * int(copy) - 0.5 for copy in "0123"}
    peaks[highest] = 0.7
    write_record(run_dir / "startup.dat", start_record(peaks=peaks))
    assert startup.main([]) == 0
    assert printed_figures(capsys)["iref_above_vdd_v"] == pytest.approx(0.7, abs=0.01)


def test_startup_without_data_fails(run_dir):
    assert startup.main([]) == 1


def test_early_case_is_held_to_its_own_steady_copy(run_dir, capsys):
    write_record(run_dir / "startup.dat", start_record(ideal_shift=0.02))
    assert startup.main([]) == 0
    assert printed_figures(capsys)["early_us"] == pytest.approx(0.72, abs=0.02)


def test_early_case_off_its_steady_copy_fails(run_dir):
    record = start_record()
    record["vcasn4"] = record["vcasn4"] + 0.02
    write_record(run_dir / "startup.dat", record)
    assert startup.main([]) == 1


@pytest.mark.parametrize("name", ["vabn1", "vbp3", "iref3", "supply2", "common0", "vabp4"])
def test_startup_with_a_missing_vector_fails(run_dir, name):
    record = start_record()
    del record[name]
    write_record(run_dir / "startup.dat", record)
    assert startup.main([]) == 1


def test_startup_with_an_unsettled_early_copy_fails(run_dir):
    record = start_record()
    record["vbc3"] = record["vbc3"] + 0.05
    write_record(run_dir / "startup.dat", record)
    assert startup.main([]) == 1


def test_startup_with_a_steady_copy_off_vcm_fails(run_dir):
    record = start_record()
    record["out0"] = record["out0"] + 0.05
    write_record(run_dir / "startup.dat", record)
    assert startup.main([]) == 1


def test_startup_with_garbled_data_fails(run_dir):
    write_record(run_dir / "startup.dat", start_record())
    text = (run_dir / "startup.dat").read_text().splitlines()
    text[5] = "0.1 nan garbled"
    (run_dir / "startup.dat").write_text("\n".join(text) + "\n")
    assert startup.main([]) == 1
