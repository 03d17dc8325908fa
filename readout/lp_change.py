"""Dark frames across lp changes: how far the first frame in each mode sits from the next."""

import argparse
import sys

from readout import frames, waves

FULL_SCALE = 0.3
# A low-power frame's TRANSFER is 2.0 us against 1.0 us at full speed
LP_TRANSFER_MIN = 1.5e-6
# full, full, lp (first), lp, full (first), full
SPEEDS = (False, False, True, True, False, False)


def check_speeds(found):
    if len(found) < len(SPEEDS):
        raise waves.WaveError(f"{len(found)} frames, need {len(SPEEDS)}")
    for index, low_power in enumerate(SPEEDS):
        stretched = found[index].adc_sample - found[index].transfer > LP_TRANSFER_MIN
        if stretched != low_power:
            raise waves.WaveError(f"frame {index} is not at the speed the deck sets")


def shifts(found):
    """First frame after setting lp and after clearing it, each against the frame after it, in V."""
    check_speeds(found)
    return found[2].output - found[3].output, found[4].output - found[5].output


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", default="lp_change.dat")
    args = parser.parse_args(argv)

    def measure():
        found = frames.find(waves.load(waves.run_dir() / args.data))
        to_lp, to_full = shifts(found)
        waves.figure("first_lp_shift_mv", to_lp * 1e3)
        waves.figure("first_full_shift_mv", to_full * 1e3)
        waves.figure("error_pct", frames.worst_error(found[:len(SPEEDS)], FULL_SCALE))

    return waves.post("lp_change", measure)


if __name__ == "__main__":
    sys.exit(main())
