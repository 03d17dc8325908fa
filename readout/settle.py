"""Settling error of a held transfer: output 1.0 us (2.0 us with lp) after transfer starts against 5 us."""

import argparse
import sys

from readout import frames, waves

EARLY = 1.0e-6
LATE = 5.0e-6


def settling_error(record, frame_index, read_at=EARLY):
    time = waves.column(record, "time")
    out = waves.column(record, "sample")
    frame = frames.pick(frames.find(record), [frame_index])[0]
    if frame.adc_sample - frame.transfer < LATE:
        raise waves.WaveError("transfer is shorter than the late read")
    start = waves.at(time, out, frame.transfer)
    if not 0 < read_at < LATE:
        raise waves.WaveError(f"read at {read_at * 1e6:.3g} us is not before the late one")
    early = waves.at(time, out, frame.transfer + read_at)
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
