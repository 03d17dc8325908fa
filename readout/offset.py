"""Output offset of a dark readout, and of a low-power one in the same record."""

import argparse
import sys

from readout import frames, waves

# A low-power frame's TRANSFER is 2.0 us against 1.0 us at full speed
LP_TRANSFER_MIN = 1.5e-6


def dark_offset(found, index, low_power=False):
    """Output offset and column step of one gain-4 frame, in V."""
    frame = frames.pick(found, [index])[0]
    if frame.gain != 4:
        raise waves.WaveError(f"frame {index} is at gain {frame.gain}, not 4")
    stretched = frame.adc_sample - frame.transfer > LP_TRANSFER_MIN
    if stretched != low_power:
        speed = "low-power" if low_power else "full-speed"
        raise waves.WaveError(f"frame {index} is not a {speed} frame")
    return frame.output, frame.col_reset - frame.col_signal


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", default="offset.dat")
    parser.add_argument("--frame", type=int, default=1)
    parser.add_argument("--lp-frame", type=int, help="a low-power frame to read as well")
    args = parser.parse_args(argv)

    def measure():
        found = frames.find(waves.load(waves.run_dir() / args.data))
        offset, step = dark_offset(found, args.frame)
        waves.figure("offset_mv", offset * 1e3)
        waves.figure("column_step_mv", step * 1e3)
        if args.lp_frame is not None:
            offset, step = dark_offset(found, args.lp_frame, low_power=True)
            waves.figure("offset_lp_mv", offset * 1e3)
            waves.figure("column_step_lp_mv", step * 1e3)

    return waves.post("offset", measure)


if __name__ == "__main__":
    sys.exit(main())
