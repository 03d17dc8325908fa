"""Output span above the dark level where the incremental gain holds."""

import argparse
import sys

import numpy as np

from readout import waves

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


def ramp(record, start=0.5e-6, stop=19.2e-6):
    """Column, output and mean VCM over the one transfer's ramp, from start to stop after it begins."""
    time = waves.column(record, "time")
    adc = waves.column(record, "adc_track")
    starts = waves.crossings(time, adc, 0.5 * (adc.max() + adc.min()), 1)
    if len(starts) != 1 or starts[0] + stop > time[-1]:
        raise waves.WaveError(f"expected one transfer of {stop * 1e6:.1f} us, found {len(starts)}")
    window = (time >= starts[0] + start) & (time <= starts[0] + stop)
    vcm = float(np.mean(waves.column(record, "vcm")[window]))
    return waves.column(record, "col")[window], waves.column(record, "out")[window], vcm, time[window]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", default="range.dat")
    parser.add_argument("--gain", type=int, default=4)
    parser.add_argument("--start", type=float, default=0.5e-6, help="ramp read from, after transfer starts")
    parser.add_argument("--stop", type=float, default=19.2e-6, help="ramp read until, after transfer starts")
    args = parser.parse_args(argv)

    def measure():
        record = waves.load(waves.run_dir() / args.data)
        col, out, vcm, time = ramp(record, args.start, args.stop)
        waves.figure("span_v", span(col, out, vcm, args.gain))
        waves.figure("out_max_v", float(np.max(out)))
        waves.figure("ramp_us", float(np.ptp(time) * 1e6))

    return waves.post("range", measure)


if __name__ == "__main__":
    sys.exit(main())
