import numpy as np
import pytest

from conftest import frame_record, write_record
from readout import gain, loop, offset, settle, span, waves


# gain

def plan_with_slopes(slope1, slope4):
    steps1, steps4 = (0.1, 0.2, 0.3), (0.075, 0.175, 0.3)
    plan = [(1, 0.55, 0.55, 0.2)]
    plan += [(1, 0.55, 0.55 - d, 0.2 + 0.001 + slope1 * d) for d in steps1]
    plan += [(4, 0.55, 0.55 - d, 0.2 + 0.003 + slope4 * d) for d in steps4]
    return plan


@pytest.mark.parametrize("slopes", [(1.004, 3.97), (0.996, 4.03)])
def test_gain_errors_are_slope_errors(slopes):
    readings = frames_of(plan_with_slopes(*slopes))[1:]
    errors = gain.gain_errors(readings)
    assert errors[1] == pytest.approx(0.4, abs=1e-3)
    assert errors[4] == pytest.approx(0.75, abs=1e-3)


def test_gain_needs_two_steps_in_each_range():
    readings = frames_of([(1, 0.55, 0.45, 0.3), (4, 0.55, 0.45, 0.6), (4, 0.55, 0.35, 1.0)])
    with pytest.raises(waves.WaveError):
        gain.gain_errors(readings)


def frames_of(plan):
    from readout import frames
    return frames.find(frame_record(plan))


# offset

def test_offset_reads_frame_one_in_mv(run_dir, capsys):
    write_record(run_dir / "offset.dat", frame_record([(4, 0.55, 0.55, 0.21), (4, 0.55, 0.55, 0.1985)]))
    assert offset.main([]) == 0
    assert "offset_mv = -1.5\n" in capsys.readouterr().out


def test_offset_refuses_gain_one(run_dir):
    write_record(run_dir / "offset.dat", frame_record([(1, 0.55, 0.55, 0.2), (1, 0.55, 0.55, 0.2)]))
    assert offset.main([]) == 1


# settling

def settle_record(tau, start=0.2, step=1.0):
    time = np.arange(0, 12e-6, 2e-9)
    transfer, end = 2e-6, 2e-6 + 5.1e-6
    az = np.where(time < 1e-6, 1.8, 0.0)
    # edges 2 ns wide, crossing mid-supply exactly at transfer and end
    adc = 1.8 * np.clip(np.minimum((time - transfer), (end - time)) / 2e-9 + 0.5, 0, 1)
    moving = np.clip(time - transfer, 0, None)
    out = start + step * (1 - np.exp(-moving / tau))
    sample = np.where(time >= end, np.interp(end, time, out), out)
    return {"time": time, "az": az, "adc_track": adc, "range1_q": np.full_like(time, 1.8),
            "range0_q": np.zeros_like(time),
            "col": np.full_like(time, 0.5), "out": out, "sample": sample, "vcm": np.full_like(time, 0.2)}


@pytest.mark.parametrize("tau", [0.1e-6, 0.2e-6])
def test_settling_error_of_an_exponential(tau):
    error, step = settle.settling_error(settle_record(tau), 0)
    left_early, left_late = np.exp(-1.0e-6 / tau), np.exp(-5.0e-6 / tau)
    assert error == pytest.approx((left_early - left_late) / (1 - left_late) * 100, rel=1e-3)
    assert step == pytest.approx(1 - left_late, rel=1e-6)


def test_settling_of_a_falling_step():
    error, step = settle.settling_error(settle_record(0.2e-6, start=1.2, step=-1.0), 0)
    assert step < 0
    assert error == pytest.approx(np.exp(-5) * 100, rel=1e-2)


def test_settling_needs_a_step():
    with pytest.raises(waves.WaveError):
        settle.settling_error(settle_record(0.1e-6, step=0.01), 0)


# output span

def ramp(top_good, vcm=0.2, compressed=0.5):
    """Column falling from 0.57 V; gain 4 until the output reaches top_good."""
    col = np.linspace(0.57, 0.1, 4000)
    ideal = vcm + 4 * (0.55 - col)
    out = np.where(ideal <= top_good, ideal, top_good + compressed * (ideal - top_good))
    return col, out


@pytest.mark.parametrize("top", [1.2, 1.45])
def test_span_ends_where_gain_drops(top):
    col, out = ramp(top)
    assert span.span(col, out, 0.2, 4) == pytest.approx(top - 0.2, abs=0.025)


def test_span_counts_only_above_the_dark_level():
    # good from 0.12 V to 1.34 V, but only 1.14 V of it lies above VCM
    col = np.linspace(0.57, 0.1, 4000)
    ideal = 0.2 + 4 * (0.55 - col)
    out = np.where(ideal < 0.12, 0.12 + 0.3 * (ideal - 0.12), ideal)
    out = np.where(ideal > 1.34, 1.34 + 0.9 * (ideal - 1.34), out)
    assert span.span(col, out, 0.2, 4) == pytest.approx(1.14, abs=0.025)


def test_span_stops_at_the_first_compressed_stretch():
    # gain 4 up to 0.9 V, a 40 mV stretch at gain 3.6, then gain 4 again to 1.5 V:
    # only the 0.7 V below the stretch counts
    col = np.linspace(0.57, 0.1, 4000)
    ideal = 0.2 + 4 * (0.55 - col)
    out = np.where(ideal > 0.9, ideal - 0.1 * np.clip(ideal - 0.9, 0, 0.04), ideal)
    assert span.span(col, out, 0.2, 4) == pytest.approx(0.7, abs=0.025)


def test_span_is_zero_when_gain_is_off_at_the_dark_level():
    col = np.linspace(0.57, 0.1, 4000)
    out = 0.2 + 3.9 * (0.55 - col)
    assert span.span(col, out, 0.2, 4) == 0


def test_span_needs_output_above_dark_level():
    col = np.linspace(0.57, 0.5, 100)
    with pytest.raises(waves.WaveError):
        span.span(col, np.full_like(col, 0.1), 0.2, 4)


# loop gain

def test_tian_on_a_resistive_loop():
    # inverting gain of 1000 with 1 kOhm out, a 10k/10k divider and 1 kOhm load
    assert loop.tian(501.05, 477.143).real == pytest.approx(243.9, rel=1e-3)


def test_phase_margin_of_integrator_and_pole():
    freq = np.logspace(0, 9, 2000)
    # integrator-like pole at 1 Hz, second pole at the crossing: 45 degrees
    second = 1e6
    gain = np.sqrt(2) * second
    loop_gain = gain / ((1 + 1j * freq / 1.0) * (1 + 1j * freq / second))
    margin, crossing = loop.phase_margin(freq, loop_gain)
    assert margin == pytest.approx(45, abs=0.2)
    assert crossing == pytest.approx(1e6, rel=0.01)


def test_phase_margin_takes_the_worst_of_two_crossings():
    # |T| falls through 1 near 1.2 kHz with a wide margin, rises above 1 again
    # through a triple zero, and falls through 1 a second time near 1 MHz with
    # about 49 degrees
    freq = np.logspace(0, 9, 4000)
    s = 1j * freq
    loop_gain = (1.2e3 * (1 + s / 2e3) ** 3
                 / ((1 + s) * (1 + s / 1e3) * (1 + s / 1e5) ** 2 * (1 + s / 1e6) * (1 + s / 1e7)))
    magnitude = np.log10(np.abs(loop_gain))
    crossings = np.nonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0]
    assert len(crossings) == 2
    margins = [180 + np.degrees(np.unwrap(np.angle(loop_gain)))[k] for k in crossings]
    margin, crossing = loop.phase_margin(freq, loop_gain)
    assert margin == pytest.approx(min(margins), abs=1.0)
    assert max(margins) - min(margins) > 20
    assert crossing == pytest.approx(freq[crossings[int(np.argmin(margins))]], rel=0.05)


def test_phase_margin_refuses_positive_feedback():
    freq = np.logspace(0, 9, 200)
    with pytest.raises(waves.WaveError):
        loop.phase_margin(freq, -1e3 / (1 + 1j * freq / 1e3))


def write_loop(path, freq, loop_gain):
    # a current ratio so large that tv alone is the loop gain
    record = {"frequency": freq, "tv_re": loop_gain.real, "tv_im": loop_gain.imag,
              "ti_re": np.full_like(freq, 1e12), "ti_im": np.zeros_like(freq)}
    write_record(path, record)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_loop_reports_worst_margin(run_dir, capsys, order):
    freq = np.logspace(0, 9, 2000)
    write_loop(run_dir / "a.dat", freq, np.sqrt(2) * 1e6 / ((1 + 1j * freq) * (1 + 1j * freq / 1e6)))
    write_loop(run_dir / "b.dat", freq, 1e6 / ((1 + 1j * freq) * (1 + 1j * freq / 1e8)))
    names = ",".join(order)
    assert loop.main(["a=a.dat", "b=b.dat", f"--worst=pm_deg={names}"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["pm_deg"]) == pytest.approx(45, abs=0.3)
    assert float(printed["b_pm_deg"]) > 85


def test_loop_with_missing_file_fails(run_dir):
    assert loop.main(["a=none.dat"]) == 1



def test_gain_of_one_range_alone(run_dir, capsys):
    plan = [(4, 0.55, 0.55, 0.2 + 0.002), (4, 0.55, 0.3, 0.2 + 0.002 + 4.02 * 0.25)]
    write_record(run_dir / "gain_mismatch.dat", frame_record(plan))
    assert gain.main(["--data", "gain_mismatch.dat", "--skip", "0", "--gains", "4"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["error_g4_pct"]) == pytest.approx(0.5, abs=1e-3)
    assert "error_g1_pct" not in printed
