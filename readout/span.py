"""Output span above the dark level where the incremental gain holds."""

import argparse
import sys

import numpy as np

from readout import frames, waves

TOLERANCE = 0.005
STEP = 0.005


def incremental_gain(col, out, step=STEP):
    """Output against a falling column, on a grid of column steps: (out, gain) per step."""
    order = np.argsort(-col)
    col, out = col[order], out[order]
    grid = np.arange(col[0], col[-1], -step)
    if len(grid) < 3:
        raise waves.WaveError("column ramp too short")
    levels = np.interp(-grid, -col, out)
    gains = -np.diff(levels) / np.diff(grid)
    return levels[1:], gains


def span(col, out, vcm, gain, tolerance=TOLERANCE):
    """Highest output, reached continuously from the dark level, with the gain in tolerance."""
    levels, gains = incremental_gain(col, out)
    good = np.abs(gains / gain - 1) <= tolerance
    above = np.nonzero(levels >= vcm)[0]
    if not len(above):
        raise waves.WaveError("the output never rises above the dark level")
    top = vcm
    for k in above:
        if not good[k]:
            break
        top = levels[k]
    return top - vcm


def transfers(record):
    """Times at which adc_track rises, each with the gain of the range code then."""
    time = waves.column(record, "time")
    adc = waves.column(record, "adc_track")
    range1 = waves.column(record, "range1_q")
    range0 = waves.column(record, "range0_q")
    threshold = 0.5 * (adc.max() + adc.min())
    found = []
    for start in waves.crossings(time, adc, threshold, 1):
        found.append((start, frames.gain_at(time, range1, range0, start, threshold)))
    return found


def ramp(record, start_at, start=0.5e-6, stop=19.2e-6):
    """Column, output and mean VCM over one transfer's ramp, from start to stop after it begins."""
    time = waves.column(record, "time")
    if start_at + stop > time[-1]:
        raise waves.WaveError(f"the record ends before {stop * 1e6:.1f} us of the transfer")
    window = (time >= start_at + start) & (time <= start_at + stop)
    vcm = float(np.mean(waves.column(record, "vcm")[window]))
    return waves.column(record, "col")[window], waves.column(record, "out")[window], vcm, time[window]


def parse_ramp(text):
    gain, _, stop = text.partition(":")
    return int(gain), float(stop) * 1e-6


def suffix(gain):
    """Gain 4 keeps the figure names it had before the other ranges were added."""
    return "" if gain == 4 else f"_g{gain}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", default="range.dat")
    parser.add_argument("--ramp", type=parse_ramp, action="append",
                        help="GAIN:STOP_US for each transfer in order, read until STOP_US after it "
                             "starts (default 4:19.2, 2:8.2 and 1:4.2)")
    parser.add_argument("--start", type=float, default=0.5e-6, help="ramps read from, after transfer starts")
    args = parser.parse_args(argv)
    ramps = args.ramp or [(4, 19.2e-6), (2, 8.2e-6), (1, 4.2e-6)]

    def measure():
        record = waves.load(waves.run_dir() / args.data)
        found = transfers(record)
        if len(found) != len(ramps):
            raise waves.WaveError(f"expected {len(ramps)} transfers, found {len(found)}")
        for (start_at, code_gain), (gain, stop) in zip(found, ramps):
            if code_gain != gain:
                raise waves.WaveError(f"a transfer read at gain {gain} ran at gain {code_gain}")
            col, out, vcm, time = ramp(record, start_at, args.start, stop)
            name = suffix(gain)
            waves.figure(f"span{name}_v", span(col, out, vcm, gain))
            waves.figure(f"out_max{name}_v", float(np.max(out)))
            waves.figure(f"ramp{name}_us", float(np.ptp(time) * 1e6))

    return waves.post("range", measure)


if __name__ == "__main__":
    sys.exit(main())
