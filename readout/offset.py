"""Output offset of a dark readout."""

import argparse
import sys

from readout import frames, waves


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", default="offset.dat")
    parser.add_argument("--frame", type=int, default=1)
    args = parser.parse_args(argv)

    def measure():
        frame = frames.pick(frames.find(waves.load(waves.run_dir() / args.data)), [args.frame])[0]
        if frame.gain != 4:
            raise waves.WaveError(f"frame {args.frame} is at gain {frame.gain}, not 4")
        waves.figure("offset_mv", frame.output * 1e3)
        waves.figure("column_step_mv", (frame.col_reset - frame.col_signal) * 1e3)

    return waves.post("offset", measure)


if __name__ == "__main__":
    sys.exit(main())
