"""Dark level of a column whose phases arrive with slow edges, against one with fast edges."""

import argparse
import sys

import numpy as np

from readout import frames, waves

# The slow column must really see slow edges, and the fast one fast edges,
# or the difference means nothing
SLOW_EDGE_MIN = 25e-9
FAST_EDGE_MAX = 5e-9


def fall_time(time, wave, near):
    """10 to 90 % fall time of the falling edge of a rail-to-rail phase that crosses
    its middle nearest to the time near."""
    low, high = np.min(wave), np.max(wave)
    if high - low < 0.5:
        raise waves.WaveError("the phase never switches")
    swing = high - low
    middles = waves.crossings(time, wave, low + 0.5 * swing, -1)
    if not len(middles):
        raise waves.WaveError("the phase never falls")
    middle = middles[np.argmin(np.abs(middles - near))]
    upper = waves.crossings(time, wave, low + 0.9 * swing, -1)
    lower = waves.crossings(time, wave, low + 0.1 * swing, -1)
    upper, lower = upper[upper <= middle], lower[lower >= middle]
    if not len(upper) or not len(lower):
        raise waves.WaveError("the falling edge is cut off by the record")
    return float(lower[0] - upper[-1])


def dark_frame(record, side, index):
    found = frames.find(record, col=f"col_{side}", out=f"sample_{side}", vcm="vcm",
                        az="az" if side == "fast" else "az_slow")
    frame = frames.pick(found, [index])[0]
    if frame.gain != 4:
        raise waves.WaveError(f"frame {index} of the {side} column is at gain {frame.gain}, not 4")
    return frame


def measure(record, index):
    """Figures of the bench as (name, value) pairs."""
    fast = dark_frame(record, "fast", index)
    slow = dark_frame(record, "slow", index)
    time = waves.column(record, "time")
    fast_edge = fall_time(time, waves.column(record, "az"), fast.reset_sample)
    slow_edge = fall_time(time, waves.column(record, "az_slow"), slow.reset_sample)
    if slow_edge < SLOW_EDGE_MIN:
        raise waves.WaveError(f"the slow column's az falls in {slow_edge * 1e9:.3g} ns")
    if fast_edge > FAST_EDGE_MAX:
        raise waves.WaveError(f"the fast column's az falls in {fast_edge * 1e9:.3g} ns")
    return [("edge_offset_mv", (slow.output - fast.output) * 1e3),
            ("dark_fast_mv", fast.output * 1e3),
            ("dark_slow_mv", slow.output * 1e3),
            ("fast_edge_ns", fast_edge * 1e9),
            ("slow_edge_ns", slow_edge * 1e9)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", default="edge_offset.dat")
    parser.add_argument("--frame", type=int, default=1)
    args = parser.parse_args(argv)

    def report():
        record = waves.load(waves.run_dir() / args.data)
        for name, value in measure(record, args.frame):
            waves.figure(name, value)

    return waves.post("edge_offset", report)


if __name__ == "__main__":
    sys.exit(main())
