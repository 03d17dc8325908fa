"""Terms of the column model, one function a term, in the symbols of the architecture."""

import math

import numpy as np

BOLTZMANN = 1.380649e-23


class ModelError(ValueError):
    pass


# capacitor network

def ideal_gain(cin, cf):
    """G = Cin / Cf."""
    if cin <= 0 or cf <= 0:
        raise ModelError(f"capacitances must be positive (Cin {cin}, Cf {cf})")
    return cin / cf


def feedback_factor(cin, cf, cp):
    """beta = Cf / (Cin + Cf + Cp)."""
    if min(cin, cf) <= 0 or cp < 0:
        raise ModelError(f"no feedback factor for Cin {cin}, Cf {cf}, Cp {cp}")
    return cf / (cin + cf + cp)


def injection_step(charge, cf):
    """Output step from charge left on sum after auto-zero, -q / Cf."""
    return -charge / cf


# OTA

def loop_gain_loss(a0, beta):
    """Share of the ideal output lost to a finite loop gain, 1 / (1 + A0 beta)."""
    if a0 <= 0 or beta <= 0:
        raise ModelError(f"no loop gain for A0 {a0}, beta {beta}")
    return 1 / (1 + a0 * beta)


def input_needed(levels, a0, start, stop):
    """Differential input that moves the output from start to stop, the integral of dv / A0(v).

    A0 is a table over output levels and is interpolated linearly in 1 / A0. The
    output must stay inside the table, because the gain falls fast beyond it.
    """
    levels, a0 = np.asarray(levels, float), np.asarray(a0, float)
    if len(levels) < 2 or np.any(np.diff(levels) <= 0):
        raise ModelError("A0 table needs two or more rising output levels")
    if np.any(a0 <= 0) or not np.all(np.isfinite(a0)):
        raise ModelError("A0 table has a gain that is not positive")
    low, high = sorted((start, stop))
    if low < levels[0] - 1e-9 or high > levels[-1] + 1e-9:
        raise ModelError(f"output {low:.3f} to {high:.3f} V leaves the A0 table "
                         f"({levels[0]:.3f} to {levels[-1]:.3f} V)")
    grid = np.union1d(levels[(levels > low) & (levels < high)], [low, high])
    inverse = np.interp(grid, levels, 1 / a0)
    integral = float(np.sum(np.diff(grid) * (inverse[:-1] + inverse[1:]) / 2))
    return integral if stop >= start else -integral


def ota_residual(vos, a0, beta):
    """Output error that an OTA offset (inp - inn at the output's level) leaves after auto-zero,
    -Vos / (A0 beta)."""
    return -vos / (a0 * beta)


# settling

def closed_loop_tau(beta, gbw):
    """tau = 1 / (2 pi beta GBW)."""
    if beta <= 0 or gbw <= 0:
        raise ModelError(f"no time constant for beta {beta}, GBW {gbw}")
    return 1 / (2 * np.pi * beta * gbw)


def slewing_time(step, slew_rate, tau):
    """Time spent slewing, (|step| - SR tau) / SR, before linear settling takes over."""
    if slew_rate <= 0:
        raise ModelError(f"slew rate {slew_rate} is not positive")
    return max(abs(step) - slew_rate * tau, 0.0) / slew_rate


def settling_left(step, time, slew_rate, tau):
    """Error left at time after a step: exp(-t / tau) once slewing ends at SR tau from the end."""
    slewing = slewing_time(step, slew_rate, tau)
    if time <= slewing:
        return step - np.sign(step) * slew_rate * time
    start = min(abs(step), slew_rate * tau)
    return np.sign(step) * start * np.exp(-(time - slewing) / tau)


# ADC sample

def sample_step(out, vcm, fixed, proportional):
    """Sample minus output after the ADC switch opens, a fixed part and a part proportional to out - VCM."""
    return fixed + proportional * (out - vcm)


# noise

def ktc_noise(capacitance, temp_c):
    """Sampled kT/C noise in V rms."""
    if capacitance <= 0:
        raise ModelError(f"capacitance {capacitance} is not positive")
    return float(np.sqrt(BOLTZMANN * (temp_c + 273.15) / capacitance))


def stored_charge_noise(cin, ctot, temp_c):
    """kT/C of the charge stored on sum when S_az opens, referred to the column: sqrt(kT Ctot) / Cin."""
    return ktc_noise(ctot, temp_c) * ctot / cin


def input_noise(az_uv, transfer_uv, gain):
    """Input-referred noise of one readout: the stored auto-zero charge and the transfer sample over G."""
    if gain <= 0 or az_uv < 0 or transfer_uv < 0:
        raise ModelError("noise terms and gain must be positive")
    return float(np.hypot(az_uv, transfer_uv / gain))


# mismatch

def capacitor_sigma(w, l, coefficient=0.0047):
    """Relative sigma of one MIM unit, 0.47 %.um / sqrt(W L)."""
    if w <= 0 or l <= 0:
        raise ModelError(f"capacitor of {w} x {l} um")
    return coefficient / np.sqrt(w * l)


def threshold_sigma(a_vt, w, l):
    """Threshold sigma A_VT / sqrt(W L), in V for A_VT in V.um."""
    if w <= 0 or l <= 0:
        raise ModelError(f"device of {w} x {l} um")
    return a_vt / np.sqrt(w * l)


def normal_tail(z):
    """Chance that a standard normal lies above z."""
    return 0.5 * math.erfc(z / math.sqrt(2))


def channel_charge(cox, w, l, dvt):
    """Channel charge that a threshold shift removes, Cox W L dVt (Cox in F/um2)."""
    return cox * w * l * dvt
