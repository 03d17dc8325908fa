"""Figures of the row benches: crosstalk, bias spread, a column's share of the supply, and row noise."""

import argparse
import math
import re
import sys

import numpy as np

from readout import frames, waves

FULL_SCALE = 0.3
MIDDLE = tuple(range(248, 256))
DARK = 252
EDGE = 511
TAP_OF = {**{column: "tap7" for column in MIDDLE}, EDGE: "tap15"}
COLUMNS_PER_TAP = 32
COLUMNS_PER_SIDE = 512

# Frames of the record: 0 settles with lp set, 1 is dark, 2 has the lit neighbours
LP_FRAME_INDEX = 0
DARK_FRAME = 1
LIT_FRAME = 2

# A stepped source must swing full scale at the column within this, and a dark
# one stay within DARK_SWING, or the stimulus is not what the figures assume
SWING_TOLERANCE = 0.03
DARK_SWING = 0.01

# The tail replica is one of the nine tail units of ota.spice. The tail and the
# eight top-source units are all gated by vbp, so the class-AB output current
# is what the column draws from vdd in HOLD less seventeen replica units.
TAIL_UNITS = 9
VBP_UNITS = 17

# The product's frame with lp set, 551 counts of 10 ns. The switching part of
# a column's current is charge per frame, so it is spread over this in lp.
LP_FRAME = 5.51e-6

# HOLD window, clear of the edges at its ends
HOLD_START = 0.3e-6
HOLD_END = 0.1e-6


def readings(record, column):
    """The column's frames, read against the bench's VCM source."""
    found = frames.find(record, col=f"col{column}", out=f"sample{column}", vcm="vcm")
    if len(found) <= LIT_FRAME:
        raise waves.WaveError(f"column {column}: {len(found)} frames, need {LIT_FRAME + 1}")
    if any(frame.gain != 4 for frame in found):
        raise waves.WaveError(f"column {column}: a frame is not at gain 4")
    return found


def check_stimulus(found_by_column):
    """Every column dark in the dark frame, the lit ones stepping full scale in the lit frame."""
    for column, found in found_by_column.items():
        dark_swing = found[DARK_FRAME].col_reset - found[DARK_FRAME].col_signal
        if abs(dark_swing) > DARK_SWING:
            raise waves.WaveError(f"column {column} swings {dark_swing:.4g} V in the dark frame")
        lit_swing = found[LIT_FRAME].col_reset - found[LIT_FRAME].col_signal
        lit = column in MIDDLE and column != DARK
        if lit and abs(lit_swing - FULL_SCALE) > SWING_TOLERANCE:
            raise waves.WaveError(f"column {column} swings {lit_swing:.4g} V in the lit frame")
        if not lit and abs(lit_swing) > DARK_SWING:
            raise waves.WaveError(f"column {column} swings {lit_swing:.4g} V but is dark")


def crosstalk(found):
    """Move of the dark column's reading from the dark frame to the lit one, in V."""
    return found[LIT_FRAME].output - found[DARK_FRAME].output


def hold_window(frame):
    start, stop = frame.reset_sample + HOLD_START, frame.transfer - HOLD_END
    if stop <= start:
        raise waves.WaveError("HOLD is too short for its window")
    return start, stop


def bias_currents(record, column, window):
    """Sink, tail and class-AB output currents of a column in HOLD, in A."""
    time = waves.column(record, "time")

    def mean(name):
        return waves.mean_between(time, waves.column(record, f"{name}{column}"), *window)

    replica = mean("tail")
    currents = {"sink": mean("sink"), "tail": TAIL_UNITS * replica,
                "output": mean("supply") - VBP_UNITS * replica}
    for name, value in currents.items():
        if value <= 0:
            raise waves.WaveError(f"column {column}: {name} current {value:.4g} A is not positive")
    return currents


def spread(middle, edge):
    """Worst relative difference of each current over the middle columns, in %."""
    worst = {}
    for name, reference in edge.items():
        worst[name] = max(abs(currents[name] / reference - 1) * 100 for currents in middle)
    return worst


def column_share(record, column, window):
    """A column's mean supply and sink current with its shares of its tap and bias_row, in A."""
    time = waves.column(record, "time")

    def mean(name):
        return waves.mean_between(time, waves.column(record, name), *window)

    own = mean(f"supply{column}") + mean(f"sink{column}")
    return own + mean(TAP_OF[column]) / COLUMNS_PER_TAP + mean("row") / COLUMNS_PER_SIDE


def check_lp(record, lp_frame, following):
    """lp set through the lp frame's HOLD and clear from the next frame's RESET on."""
    time = waves.column(record, "time")
    lp = waves.column(record, "lp")
    threshold = frames.logic_level(waves.column(record, "az"))
    window = hold_window(lp_frame)
    if np.any(lp[(time >= window[0]) & (time <= window[1])] < threshold):
        raise waves.WaveError("lp is not set in the lp frame's HOLD")
    if np.any(lp[time >= following.reset_sample - 1.0e-6] > threshold):
        raise waves.WaveError("lp is still set in the frames read at full speed")


def lp_share(record, column, lp_window, frame_window, hold, frame_length):
    """A column's share in lp: its mean in the lp frame's HOLD plus the switching charge
    of a full-speed frame (frame mean less HOLD mean) spread over an lp frame, in A."""
    switching = column_share(record, column, frame_window) - column_share(record, column, hold)
    return column_share(record, column, lp_window) + switching * frame_length / LP_FRAME


def rail_drops(record, window):
    """Drop of each rail from its feed at the middle and edge columns in HOLD, in V."""
    time = waves.column(record, "time")
    supply = waves.mean_between(time, waves.column(record, "vdd_feed"), *window)
    drops = {}
    for place in ("middle", "edge"):
        vdd = waves.mean_between(time, waves.column(record, f"vdd_{place}"), *window)
        vss = waves.mean_between(time, waves.column(record, f"vss_{place}"), *window)
        drops[place] = (supply - vdd, vss)
    return drops


def edge_time(record, name, frame):
    """10 to 90 % fall time of a phase line at az's fall in a frame, in s."""
    time = waves.column(record, "time")
    wave = waves.column(record, name)
    high, low = np.max(wave), np.min(wave)
    late = frame.reset_sample - 0.2e-6
    top = waves.crossings(time, wave, low + 0.9 * (high - low), -1)
    bottom = waves.crossings(time, wave, low + 0.1 * (high - low), -1)
    top, bottom = top[top > late], bottom[bottom > late]
    if not len(top) or not len(bottom) or bottom[0] < top[0]:
        raise waves.WaveError(f"{name}: no fall near the reset sample")
    return bottom[0] - top[0]


def report(record):
    found = {column: readings(record, column) for column in MIDDLE + (EDGE,)}
    check_stimulus(found)

    waves.figure("crosstalk_mv", abs(crosstalk(found[DARK])) * 1e3)
    waves.figure("crosstalk_signed_mv", crosstalk(found[DARK]) * 1e3)
    lit = [found[column][LIT_FRAME] for column in MIDDLE if column != DARK]
    waves.figure("lit_error_pct", frames.worst_error(lit, FULL_SCALE))
    dark_level = found[DARK][DARK_FRAME].output
    waves.figure("dark_level_mv", dark_level * 1e3)
    waves.figure("edge_dark_level_mv", found[EDGE][DARK_FRAME].output * 1e3)

    window = hold_window(found[DARK][DARK_FRAME])
    middle = [bias_currents(record, column, window) for column in MIDDLE]
    edge = bias_currents(record, EDGE, window)
    worst = spread(middle, edge)
    for name, value in worst.items():
        waves.figure(f"{name}_spread_pct", value)
    waves.figure("bias_spread_pct", max(worst.values()))
    for name, value in edge.items():
        waves.figure(f"edge_{name}_ua", value * 1e6)

    frame_window = (found[DARK][DARK_FRAME].adc_sample, found[DARK][LIT_FRAME].adc_sample)
    shares = [column_share(record, column, frame_window) for column in MIDDLE + (EDGE,)]
    waves.figure("idd_column_ua", max(shares) * 1e6)

    lp_frame = found[DARK][LP_FRAME_INDEX]
    check_lp(record, lp_frame, found[DARK][DARK_FRAME])
    lp_window = hold_window(lp_frame)
    frame_length = frame_window[1] - frame_window[0]
    lp_shares = [lp_share(record, column, lp_window, frame_window, window, frame_length)
                 for column in MIDDLE + (EDGE,)]
    waves.figure("idd_lp_column_ua", max(lp_shares) * 1e6)
    lp_currents = bias_currents(record, DARK, lp_window)
    full = bias_currents(record, DARK, window)
    for name, value in lp_currents.items():
        waves.figure(f"lp_{name}_ratio", value / full[name])

    for place, (vdd_drop, vss_rise) in rail_drops(record, window).items():
        waves.figure(f"vdd_drop_{place}_mv", vdd_drop * 1e3)
        waves.figure(f"vss_rise_{place}_mv", vss_rise * 1e3)
    for name in ("az_near", "az", "az_far"):
        waves.figure(f"{name}_fall_ns", edge_time(record, name, found[DARK][LIT_FRAME]) * 1e9)


# Row noise
# The noise deck's slice holds one column and the parts of the row it shares.
# Each block is named by the instance under the slice; tap_ comes before tap.
SLICE = "xrow"
SHARED = (("xbias_row", "bias_row"), ("xgroup_line", "bias_row"), ("xtap_", "tap_lines"),
          ("xtap", "tap"), ("xvcm_line", "vcm_line"), ("xquiet_line", "quiet_line"))
NOISE_STOPS = ("10g", "100g")
NOISE_GAIN = 4

# The last decade may raise the shared integral by at most this fraction, and
# the devices' integrals must add up to the printed total within SUM_TOLERANCE
CONVERGED = 0.01
SUM_TOLERANCE = 0.01


def read_integrals(path):
    """Integrated output noise of every device from a noise run's second plot, in V rms."""
    if not path.is_file():
        raise waves.WaveError(f"no noise summary {path}")
    return read_integrals_text(path.read_text(), path.name)


def read_integrals_text(text, source="noise summary"):
    integrals = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(onoise_total\S*)\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        name, number = match.groups()
        try:
            value = float(number)
        except ValueError:
            raise waves.WaveError(f"{source}: {name} = '{number}' is not a number") from None
        if not math.isfinite(value) or value < 0:
            raise waves.WaveError(f"{source}: {name} = {value} is not a noise level")
        integrals[name] = value
    if "onoise_total" not in integrals:
        raise waves.WaveError(f"{source}: no onoise_total")
    return integrals


def device_totals(integrals):
    """Each device's own integral; a device's parts extend its name with '.' or '_'."""
    names = set(integrals) - {"onoise_total"}
    totals = {}
    for name in names:
        cuts = [index for index, letter in enumerate(name) if letter in "._"]
        if not any(name[:cut] in names for cut in cuts):
            totals[name] = integrals[name]
    return totals


def block_of(name):
    parts = name.split(".")
    if SLICE not in parts or parts.index(SLICE) + 1 >= len(parts):
        return None
    instance = parts[parts.index(SLICE) + 1]
    for prefix, block in SHARED:
        if instance.startswith(prefix):
            return block
    return None


def shared_noise(integrals, source="noise summary"):
    """Shared blocks' integrals, in V rms, each summed as independent devices."""
    totals = device_totals(integrals)
    everything = math.sqrt(sum(value ** 2 for value in totals.values()))
    if abs(everything / integrals["onoise_total"] - 1) > SUM_TOLERANCE:
        raise waves.WaveError(f"{source}: devices add up to {everything:.4g} V, "
                              f"the total is {integrals['onoise_total']:.4g} V")
    squares = {block: 0.0 for _, block in SHARED}
    found = set()
    for name, value in totals.items():
        block = block_of(name)
        if block:
            squares[block] += value ** 2
            found.add(block)
    missing = set(squares) - found
    if missing:
        raise waves.WaveError(f"{source}: no device of {', '.join(sorted(missing))}")
    return {block: math.sqrt(value) for block, value in squares.items()}


def widest(folder, state):
    """Shared blocks at the widest stop, once the last decade adds little."""
    by_stop = [shared_noise(read_integrals(folder / f"row_noise_{state}_{stop}"), f"{state} {stop}")
               for stop in NOISE_STOPS]
    narrow, wide = (math.sqrt(sum(v ** 2 for v in blocks.values())) for blocks in by_stop)
    if narrow <= 0:
        raise waves.WaveError(f"{state}: no shared noise at all")
    growth = wide / narrow - 1
    if growth < -1e-6:
        raise waves.WaveError(f"{state}: shared noise falls from {narrow:.4g} to {wide:.4g} V")
    if growth > CONVERGED:
        raise waves.WaveError(f"{state}: the last decade adds {100 * growth:.2g} %, not converged")
    return by_stop[-1]


def noise_report(folder):
    auto_zero = widest(folder, "az")
    transfer = {block: value / NOISE_GAIN for block, value in widest(folder, "transfer").items()}
    az_total = math.sqrt(sum(v ** 2 for v in auto_zero.values()))
    transfer_total = math.sqrt(sum(v ** 2 for v in transfer.values()))
    for block in auto_zero:
        waves.figure(f"row_noise_{block}_uv", math.hypot(auto_zero[block], transfer[block]) * 1e6)
    waves.figure("row_noise_az_uv", az_total * 1e6)
    waves.figure("row_noise_transfer_uv", transfer_total * 1e6)
    waves.figure("row_noise_uv", math.hypot(az_total, transfer_total) * 1e6)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", nargs="?", choices=("frames", "noise"), default="frames",
                        help="the frames of benches/row.sp or the noise of benches/row_noise.sp")
    parser.add_argument("--data", default="row.dat")
    args = parser.parse_args(argv)

    def measure():
        if args.bench == "noise":
            noise_report(waves.run_dir())
        else:
            report(waves.load(waves.run_dir() / args.data))

    return waves.post("row", measure)


if __name__ == "__main__":
    sys.exit(main())
