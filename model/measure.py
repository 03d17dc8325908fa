"""Block parameters from the logs and records of the model's decks."""

import re

import numpy as np

from model.column import VCM, Range
from model.spice import SimulationError, printed
from readout import frames, noise, waves

# output levels that the open-loop sweep must reach, V
SWEEP_LOW = 0.2
SWEEP_HIGH = 1.45
LEVEL_TOLERANCE = 0.01

# column levels are read this long before az and adc_track fall, away from their kicks
QUIET = 20e-9

GAINS = (1, 2, 4)


def open_loop(log):
    """A0 over the output range, the OTA offset at VCM and the unity-gain frequency.

    The deck prints out_v_N, vdiff_uv_N and a0_db_N for each output level of N mV.
    """
    targets = sorted({int(n) for n in re.findall(r"^\s*out_v_(\d+)\s*=", log, re.M)})
    if not targets:
        raise SimulationError("open loop: no output levels printed")
    table = np.array([[printed(log, f"out_v_{n}"), printed(log, f"vdiff_uv_{n}") * 1e-6,
                       10 ** (printed(log, f"a0_db_{n}") / 20)] for n in targets])
    target = np.array(targets) * 1e-3
    out, vdiff, a0 = table.T
    missed = np.abs(out - target) > LEVEL_TOLERANCE
    if np.any(missed):
        raise SimulationError(f"open loop: the servo missed {target[missed]} V")
    if out.min() > SWEEP_LOW + LEVEL_TOLERANCE or out.max() < SWEEP_HIGH - LEVEL_TOLERANCE:
        raise SimulationError(f"open loop: levels {out.min():.3f} to {out.max():.3f} V do not "
                              f"cover {SWEEP_LOW} to {SWEEP_HIGH} V")
    if np.any(np.diff(out) <= 0) or np.any(a0 <= 1):
        raise SimulationError("open loop: levels do not rise or a gain is below 1")
    vos = float(np.interp(VCM, out, vdiff))
    return {"levels": out, "a0": a0, "vdiff": vdiff, "vos": vos,
            "gbw": printed(log, "gbw_mhz") * 1e6, "a0_mid": 10 ** (printed(log, "a0_db") / 20)}


def slew(log):
    rise, fall = printed(log, "slew_rise_v_per_us"), printed(log, "slew_fall_v_per_us")
    if rise <= 0 or fall <= 0:
        raise SimulationError(f"slew rates {rise} and {fall} V/us are not both positive")
    return {"slew_rise": rise * 1e6, "slew_fall": fall * 1e6}


def capacitances(log):
    """Cin, Cf and the total on sum of each range, F, and the output's share on the held input."""
    found = {}
    for gain in GAINS:
        cin, cf, ctot = (printed(log, f"{name}_g{gain}_ff") * 1e-15 for name in ("cin", "cf", "ctot"))
        if cin <= 0 or cf <= 0 or ctot <= cin + cf:
            raise SimulationError(f"gain {gain}: Cin {cin}, Cf {cf} and Ctot {ctot} do not add up")
        hold = printed(log, f"hold_g{gain}_ppm") * 1e-6
        # a few ppm either side of zero is the AC solution's own noise
        if not -1e-5 <= hold < 0.01:
            raise SimulationError(f"gain {gain}: {hold * 1e6} ppm of the output on the held input")
        found[gain] = Range(gain=gain, cin=cin, cf=cf, ctot=ctot, hold_coupling=hold)
    return found


def sample_parts(dark_level, dark_step, lit_level, lit_step):
    """Fixed and proportional parts of the ADC sample step from two output levels (out - VCM)."""
    if abs(lit_level - dark_level) < 0.1:
        raise SimulationError(f"sample steps at {dark_level:.3f} and {lit_level:.3f} V are too close")
    proportional = (lit_step - dark_step) / (lit_level - dark_level)
    return dark_step - proportional * dark_level, proportional


def frame(log):
    """Dark outputs of each range (out - VCM) and the ADC sample step's two parts, V."""
    fixed, proportional = sample_parts(
        printed(log, "sample_dark_level_v"), printed(log, "sample_dark_step_mv") * 1e-3,
        printed(log, "sample_lit_level_v"), printed(log, "sample_lit_step_mv") * 1e-3)
    darks = {gain: printed(log, f"dark_g{gain}_mv") * 1e-3 for gain in GAINS}
    return {"darks": darks, "sample_fixed": fixed, "sample_proportional": proportional}


def noise_terms(log):
    """Converged .noise integrals of the stored auto-zero charge and the transfer sample, uV."""
    try:
        return {name: noise.converged(noise.read_series(log, name), name)[0] for name in noise.TERMS}
    except waves.WaveError as error:
        raise SimulationError(f"noise: {error}") from None


def column_readings(record, skip=1):
    """(gain, lp, column step, sample - VCM) of every frame after the warm-up ones."""
    time = waves.column(record, "time")
    col = waves.column(record, "col")
    readings = []
    for found in frames.find(record, lp_pin="lp_q")[skip:]:
        step = (waves.at(time, col, found.reset_sample - QUIET)
                - waves.at(time, col, found.adc_sample - QUIET))
        readings.append((found.gain, found.lp, step, found.output))
    return readings
