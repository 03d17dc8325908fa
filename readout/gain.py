"""Gain error from frames at several column steps in each range."""

import argparse
import sys

import numpy as np

from readout import frames, waves


def gain_errors(readings, gains=(1, 4)):
    """Percent error of the fitted slope of output against input step, by range."""
    errors = {}
    for gain in gains:
        group = [f for f in readings if f.gain == gain]
        steps = np.array([f.col_reset - f.col_signal for f in group])
        if len(group) < 2 or np.ptp(steps) < 0.02:
            raise waves.WaveError(f"gain {gain}: need two or more distinct steps, have {len(group)}")
        outputs = np.array([f.output for f in group])
        slope = np.polyfit(steps, outputs, 1)[0]
        errors[gain] = abs(slope / gain - 1) * 100
    return errors


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", default="gain.dat")
    parser.add_argument("--skip", type=int, default=1, help="warm-up frames")
    parser.add_argument("--gains", type=lambda text: [int(g) for g in text.split(",")],
                        default=[1, 2, 4])
    args = parser.parse_args(argv)

    def measure():
        record = waves.load(waves.run_dir() / args.data)
        readings = frames.find(record)[args.skip:]
        errors = gain_errors(readings, args.gains)
        for gain in args.gains:
            waves.figure(f"error_g{gain}_pct", errors[gain])
        waves.figure("top_out_v", max(f.out for f in readings))

    return waves.post("gain", measure)


if __name__ == "__main__":
    sys.exit(main())
