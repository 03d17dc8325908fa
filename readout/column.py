"""Figures of the whole-column bench."""

import argparse
import sys

import numpy as np

from readout import frames, waves

FULL_SCALE = 0.3
SINK_COMPLIANCE = 0.15
KICK_WINDOW = 1.0e-6


def indices(text):
    return [int(item) for item in text.split(",")]


def supply_current(record, frame, following):
    """Mean supply current over one whole frame, in A."""
    time = waves.column(record, "time")
    return waves.mean_between(time, waves.column(record, "idd"), frame.reset_sample,
                              following.reset_sample)


def sink_margin(record, readings):
    """Lowest column level in any reading window, above the sink's compliance."""
    time = waves.column(record, "time")
    col = waves.column(record, "col")
    lowest = min(np.min(col[(time >= f.reset_sample) & (time <= f.adc_sample)]) for f in readings)
    return lowest - SINK_COMPLIANCE


def vcm_kick(record, frame, window=KICK_WINDOW):
    """Largest move of the column's VCM line in the RESET that follows a frame's ADC sample, in V."""
    time = waves.column(record, "time")
    vcm = waves.column(record, "vcm_line")
    if frame.adc_sample + window > time[-1]:
        raise waves.WaveError("the record ends inside the RESET after the frame")
    inside = (time >= frame.adc_sample) & (time <= frame.adc_sample + window)
    deviation = vcm[inside] - waves.at(time, vcm, frame.adc_sample)
    return float(deviation[np.argmax(np.abs(deviation))])


def plate_residue(record, frame):
    """v(cfb) - v(sum) where fb falls in the RESET after a frame, in V."""
    time = waves.column(record, "time")
    fb = waves.column(record, "fb")
    threshold = frames.logic_level(waves.column(record, "az"))
    edges = waves.crossings(time, fb, threshold, -1)
    edges = edges[edges > frame.adc_sample]
    if not len(edges):
        raise waves.WaveError("fb never falls after the frame")
    cfb = waves.at(time, waves.column(record, "cfb"), edges[0])
    return cfb - waves.at(time, waves.column(record, "sum"), edges[0])


def bright_frames(text):
    """FRAME=LIGHT pairs, the light in multiples of full scale."""
    pairs = {}
    for item in text.split(","):
        frame, light = item.split("=")
        pairs[int(frame)] = float(light)
    return pairs


def bright_name(light):
    return "bright_out_v" if light == 10 else f"bright{light:g}_out_v"


def mode_changes(found, readings_at):
    """Judged frames that are the first after lp was set, and after it was cleared."""
    changes = [k for k in frames.speed_changes(found) if k in readings_at]
    if not any(found[k].lp for k in changes):
        raise waves.WaveError("no judged frame is the first after lp was set")
    if not any(not found[k].lp for k in changes):
        raise waves.WaveError("no judged frame is the first after lp was cleared")
    return [found[k] for k in changes]


def steady_frame(found, readings_at, lp, gain=None):
    """First judged frame at one speed whose neighbours run at the same speed."""
    for k in readings_at:
        if 0 < k < len(found) - 1 and all(found[j].lp == lp for j in (k - 1, k, k + 1)) \
                and gain in (None, found[k].gain):
            return k
    speed = "low-power" if lp else "full-speed"
    raise waves.WaveError(f"no judged {speed} frame between two frames at its speed")


def report(record, readings_at, bright_at):
    found = frames.find(record, lp_pin="lp_q")
    readings = frames.pick(found, readings_at)
    waves.figure("error_pct", frames.worst_error(readings, FULL_SCALE))
    waves.figure("error_lp_pct", frames.worst_error([f for f in readings if f.lp], FULL_SCALE))
    waves.figure("mode_change_pct", frames.worst_error(mode_changes(found, readings_at), FULL_SCALE))

    full = steady_frame(found, readings_at, lp=False, gain=4)
    waves.figure("idd_ua", supply_current(record, found[full], found[full + 1]) * 1e6)
    low = steady_frame(found, readings_at, lp=True)
    waves.figure("idd_lp_ua", supply_current(record, found[low], found[low + 1]) * 1e6)

    lit = max(readings, key=lambda f: f.col_reset - f.col_signal)
    waves.figure("col_reset_v", lit.col_reset)
    waves.figure("col_lit_v", lit.col_signal)
    waves.figure("sink_margin_mv", sink_margin(record, readings) * 1e3)

    # a lit gain-4 frame leaves the most charge on Cf for the next RESET
    full4 = [f for f in readings if f.gain == 4 and not f.lp]
    if not full4:
        raise waves.WaveError("no full-speed gain-4 reading")
    lit4 = max(full4, key=lambda f: f.col_reset - f.col_signal)
    waves.figure("vcm_kick_mv", vcm_kick(record, lit4) * 1e3)
    waves.figure("cf_residue_mv", plate_residue(record, lit4) * 1e3)
    for k, frame in zip(readings_at, readings):
        speed = "_lp" if frame.lp else ""
        waves.figure(f"frame{k}_g{frame.gain}{speed}_error_pct", frame.error_pct(FULL_SCALE))
    for k, light in sorted(bright_at.items()):
        waves.figure(bright_name(light), frames.pick(found, [k])[0].output)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", default="column.dat")
    parser.add_argument("--readings", type=indices, default=[1, 2, 3, 4, 8, 9, 10, 11],
                        help="frames judged, counted from 0")
    parser.add_argument("--bright", type=bright_frames, default={5: 10.0, 6: 4.0, 7: 100.0},
                        help="frames under continuous light, FRAME=LIGHT in multiples of full scale")
    args = parser.parse_args(argv)

    def measure():
        record = waves.load(waves.run_dir() / args.data)
        report(record, args.readings, args.bright)

    return waves.post("column", measure)


if __name__ == "__main__":
    sys.exit(main())
