"""Settling error of a held transfer: the ADC's sample 1.0 us (2.0 us with lp) after transfer starts against the output at 5 us."""

import argparse
import sys

import numpy as np

from readout import frames, waves

EARLY = 1.0e-6
LATE = 5.0e-6


def settling_error(record, frame_index, read_at=EARLY):
    """Distance of the early read from the late one, in % of the step, and the step in V.

    The early read is the voltage on the ADC's capacitor, so a TRANSFER that
    ends before it leaves there the sample taken at its end. The late read is
    the column's output, which stays in its transfer loop until the next RESET
    opens, so that RESET must not start before it. The step runs from the
    ADC's sample when transfer starts.
    """
    time = waves.column(record, "time")
    sample = waves.column(record, "sample")
    out = waves.column(record, "out")
    frame = frames.pick(frames.find(record), [frame_index])[0]
    if not 0 < read_at < LATE:
        raise waves.WaveError(f"read at {read_at * 1e6:.3g} us is not before the late one")
    az_wave = waves.column(record, "az")
    resets = waves.crossings(time, az_wave, frames.logic_level(az_wave), 1)
    if np.any((resets > frame.transfer) & (resets <= frame.transfer + LATE)):
        raise waves.WaveError("the next RESET starts before the late read")
    start = waves.at(time, sample, frame.transfer)
    early = waves.at(time, sample, frame.transfer + read_at)
    final = waves.at(time, out, frame.transfer + LATE)
    step = final - start
    if abs(step) < 0.1:
        raise waves.WaveError(f"output step of {step:.3f} V is too small to judge")
    return abs(early - final) / abs(step) * 100, step


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", default="settle.dat")
    parser.add_argument("--frame", type=int, default=1)
    parser.add_argument("--early", type=float, default=EARLY, help="read time after transfer starts, s")
    args = parser.parse_args(argv)

    def measure():
        error, step = settling_error(waves.load(waves.run_dir() / args.data), args.frame,
                                     args.early)
        waves.figure("error_pct", error)
        waves.figure("step_v", step)

    return waves.post("settle", measure)


if __name__ == "__main__":
    sys.exit(main())
