"""Settling error of a held transfer: output 1.0 us after transfer starts against 5 us."""

import argparse
import sys

from readout import frames, waves

EARLY = 1.0e-6
LATE = 5.0e-6


def settling_error(record, frame_index):
    time = waves.column(record, "time")
    out = waves.column(record, "sample")
    frame = frames.pick(frames.find(record), [frame_index])[0]
    if frame.adc_sample - frame.transfer < LATE:
        raise waves.WaveError("transfer is shorter than the late read")
    start = waves.at(time, out, frame.transfer)
    early = waves.at(time, out, frame.transfer + EARLY)
    final = waves.at(time, out, frame.transfer + LATE)
    step = final - start
    if abs(step) < 0.1:
        raise waves.WaveError(f"output step of {step:.3f} V is too small to judge")
    return abs(early - final) / abs(step) * 100, step


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", default="settle.dat")
    parser.add_argument("--frame", type=int, default=1)
    args = parser.parse_args(argv)

    def measure():
        error, step = settling_error(waves.load(waves.run_dir() / args.data), args.frame)
        waves.figure("error_pct", error)
        waves.figure("step_v", step)

    return waves.post("settle", measure)


if __name__ == "__main__":
    sys.exit(main())
