"""One column's readout from its block parameters."""

from dataclasses import dataclass, field, replace

import numpy as np

from model import terms

VCM = 0.2
FULL_SCALE = 0.3
TRANSFER_TIME = 1.0e-6
LP_TRANSFER_TIME = 2.0e-6

# column steps of the gain bench, by range
GAIN_STEPS = {1: (0.1, 0.2, 0.3), 2: (0.1, 0.2, 0.3), 4: (0.075, 0.175, 0.3)}


@dataclass
class Range:
    gain: int
    cin: float          # effective, with the plates' wiring, F
    cf: float
    ctot: float         # everything on sum: Cin, Cf and Cp
    charge: float = 0.0  # fixed charge left on sum after auto-zero, C
    hold_coupling: float = 0.0  # share of out's move that wiring puts on the held VCM input

    @property
    def ratio(self):
        return terms.ideal_gain(self.cin, self.cf)

    @property
    def beta(self):
        return terms.feedback_factor(self.cin, self.cf, max(self.ctot - self.cin - self.cf, 0.0))


@dataclass
class Column:
    levels: np.ndarray      # output levels of the A0 table, V
    a0: np.ndarray
    vos: float              # OTA input offset, inp - inn with the output at VCM, V
    gbw: float              # Hz, with the transfer load
    slew_rise: float        # V/s
    slew_fall: float
    ranges: dict = field(default_factory=dict)
    sample_fixed: float = 0.0           # ADC sample minus out at VCM, V
    sample_proportional: float = 0.0    # its change per volt of out - VCM
    vcm: float = VCM
    transfer_time: float = TRANSFER_TIME

    def range(self, gain):
        if gain not in self.ranges:
            raise terms.ModelError(f"no range of gain {gain}")
        return self.ranges[gain]


def auto_zero_level(column):
    """Output in auto-zero, where the OTA follows VCM less its offset."""
    return column.vcm - column.vos


def finite_gain_step(column, gain, out):
    """Output error from the OTA input that out needs, -(Ctot / Cf) times the integral of dv / A0."""
    stage = column.range(gain)
    moved = terms.input_needed(column.levels, column.a0, auto_zero_level(column), column.vcm + out)
    return -stage.ctot / stage.cf * moved


def settled_output(column, gain, step):
    """Settled out - VCM for a column step: G step - q / Cf, less the finite-gain error, plus
    the held input's move, which reaches out as (Ctot / Cf) k out."""
    stage = column.range(gain)
    base = stage.ratio * step + terms.injection_step(stage.charge, stage.cf)
    held = stage.ctot / stage.cf * stage.hold_coupling
    out = base
    for _ in range(50):
        following = base + finite_gain_step(column, gain, out) + held * out
        if abs(following - out) < 1e-12:
            return following
        out = following
    raise terms.ModelError(f"finite-gain output did not converge for step {step} V")


def transfer_output(column, gain, step):
    """out - VCM when the ADC samples, after slewing and linear settling from the held level."""
    stage = column.range(gain)
    held = settled_output(column, gain, 0.0)
    final = settled_output(column, gain, step)
    move = final - held
    slew = column.slew_rise if move >= 0 else column.slew_fall
    tau = terms.closed_loop_tau(stage.beta, column.gbw)
    return final - terms.settling_left(move, column.transfer_time, slew, tau)


def sample_output(column, gain, step):
    """ADC sample - VCM, the figure that the column benches read."""
    out = transfer_output(column, gain, step)
    return out + terms.sample_step(column.vcm + out, column.vcm, column.sample_fixed,
                                   column.sample_proportional)


def charge_from_dark(column, gain, dark):
    """Fixed charge on sum that leaves a dark output of dark (out - VCM before sampling)."""
    stage = column.range(gain)
    moved = terms.input_needed(column.levels, column.a0, auto_zero_level(column), column.vcm + dark)
    return -stage.cf * dark - stage.ctot * moved


def with_charges(column, darks):
    """The column with each range's fixed charge taken from its dark output."""
    missing = sorted(set(column.ranges) - set(darks))
    if missing:
        raise terms.ModelError(f"no dark output for gain {missing}")
    ranges = {gain: replace(stage, charge=charge_from_dark(column, gain, darks[gain]))
              for gain, stage in column.ranges.items()}
    return replace(column, ranges=ranges)


def at_low_power(column, levels, a0, vos, gbw, slew_rise, slew_fall):
    """The column with the OTA's low-power figures and the longer TRANSFER.

    The capacitors, the charges that the switches leave on sum and the ADC
    sample step do not depend on the bias, so they are kept.
    """
    return replace(column, levels=levels, a0=a0, vos=vos, gbw=gbw, slew_rise=slew_rise,
                   slew_fall=slew_fall, transfer_time=LP_TRANSFER_TIME)


def gain_error(column, gain, steps=None):
    """Percent error of the fitted slope of the sample against the column step."""
    steps = np.asarray(steps if steps is not None else GAIN_STEPS[gain], float)
    if len(steps) < 2 or np.ptp(steps) <= 0:
        raise terms.ModelError("a gain error needs two or more distinct steps")
    samples = [sample_output(column, gain, step) for step in steps]
    slope = np.polyfit(steps, samples, 1)[0]
    return (slope / gain - 1) * 100


def output_offset(column, gain):
    """Sample - VCM of a dark frame, V."""
    return sample_output(column, gain, 0.0)


def inl(column, gain=1, points=31, full_scale=FULL_SCALE):
    """Outputs over the full scale, their distance from the line through the end points, and
    the largest distance in percent of G times the full scale."""
    steps = np.linspace(0, full_scale, points)
    samples = np.array([sample_output(column, gain, step) for step in steps])
    line = samples[0] + (samples[-1] - samples[0]) * steps / full_scale
    error = samples - line
    return steps, samples, error, float(np.max(np.abs(error)) / (gain * full_scale) * 100)
