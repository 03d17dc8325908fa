"""CDS frames found from the sequencer's phases in a transient record."""

from dataclasses import dataclass

import numpy as np

from readout import waves

# The ADC value is read this long after adc_track falls, once its switch is off
READ_DELAY = 5e-9

# TRANSFER at full speed and with lp, and how far a record's may stray
TRANSFER = 1.0e-6
LP_TRANSFER = 2.0e-6
TRANSFER_TOLERANCE = 0.05e-6


@dataclass
class Frame:
    reset_sample: float     # az falls
    transfer: float         # adc_track rises
    adc_sample: float       # adc_track falls
    gain: int
    col_reset: float
    col_signal: float
    out: float
    vcm: float
    lp: bool = False

    @property
    def expected(self):
        return self.gain * (self.col_reset - self.col_signal)

    @property
    def output(self):
        return self.out - self.vcm

    def error_pct(self, full_scale):
        return abs(self.output - self.expected) / (self.gain * full_scale) * 100


def logic_level(signal):
    return 0.5 * (np.max(signal) + np.min(signal))


def gain_at(time, range1_wave, range0_wave, instant, threshold):
    """Gain that the range code (range1, range0) selects at an instant."""
    if waves.at(time, range1_wave, instant) > threshold:
        return 4
    if waves.at(time, range0_wave, instant) > threshold:
        return 2
    return 1


def find(record, col="col", out="sample", vcm="vcm", az="az", adc="adc_track",
         code_pins=("range1_q", "range0_q"), lp_pin=None):
    """Every complete frame: reset sample at az falling, ADC sample at adc_track falling.

    With lp_pin, each frame's speed is read from that pin at the reset sample,
    and its TRANSFER must last as long as that speed gives.
    """
    time = waves.column(record, "time")
    az_wave = waves.column(record, az)
    adc_wave = waves.column(record, adc)
    range1_wave = waves.column(record, code_pins[0])
    range0_wave = waves.column(record, code_pins[1])
    lp_wave = waves.column(record, lp_pin) if lp_pin else None
    if np.ptp(az_wave) < 0.5 or np.ptp(adc_wave) < 0.5:
        raise waves.WaveError("az or adc_track never switches")
    # az swings rail to rail in every record, so it sets the threshold of every
    # phase, including a range code that never changes
    threshold = logic_level(az_wave)
    resets = waves.crossings(time, az_wave, threshold, -1)
    starts = waves.crossings(time, adc_wave, threshold, 1)
    stops = waves.crossings(time, adc_wave, threshold, -1)
    frames = []
    for reset in resets:
        later_starts = starts[starts > reset]
        later_stops = stops[stops > reset]
        if not len(later_starts) or not len(later_stops):
            break
        transfer, sample = later_starts[0], later_stops[0]
        if sample < transfer or sample + READ_DELAY > time[-1]:
            break
        gain = gain_at(time, range1_wave, range0_wave, reset, threshold)
        lp = False
        if lp_wave is not None:
            lp = waves.at(time, lp_wave, reset) > threshold
            length = LP_TRANSFER if lp else TRANSFER
            if abs(sample - transfer - length) > TRANSFER_TOLERANCE:
                raise waves.WaveError(
                    f"frame at {reset:.4g} s: {lp_pin} {'high' if lp else 'low'}, "
                    f"but TRANSFER lasts {(sample - transfer) * 1e6:.3g} us")
        frames.append(Frame(
            reset_sample=reset, transfer=transfer, adc_sample=sample, gain=gain,
            col_reset=waves.at(time, waves.column(record, col), reset),
            col_signal=waves.at(time, waves.column(record, col), sample),
            out=waves.at(time, waves.column(record, out), sample + READ_DELAY),
            vcm=waves.at(time, waves.column(record, vcm), sample),
            lp=lp,
        ))
    return frames


def pick(frames, indices):
    if max(indices) >= len(frames):
        raise waves.WaveError(f"frame {max(indices)} asked for, {len(frames)} found")
    return [frames[k] for k in indices]


def worst_error(frames, full_scale):
    if not frames:
        raise waves.WaveError("no frames to judge")
    return max(frame.error_pct(full_scale) for frame in frames)


def speed_changes(frames):
    """Indices of the frames whose speed differs from the frame before."""
    return [k for k in range(1, len(frames)) if frames[k].lp != frames[k - 1].lp]
