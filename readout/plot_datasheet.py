"""Typical curves of the datasheet, drawn from the run folders of one signoff run."""

import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

from readout import frames, loop, settle, span, waves

LOOPS = {"loop_1": "gain-1 range loop", "loop_5": "follower", "loop_2": "auto-zero, gain 4",
         "loop_3": "auto-zero, gain 1", "loop_4": "gain-4 loop, mid-scale"}
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
GAIN_LIMIT_PCT = 1.0
OFFSET_LIMIT_MV = 6.0
WIDEST_STOP = 1e11

# Range bench ramps by gain: read time after transfer starts (s), full-scale
# output above VCM (V) and right end of the plot (V)
RAMPS = {4: (19.2e-6, 1.2, 1.6), 2: (8.2e-6, 0.6, 1.0), 1: (4.2e-6, 0.3, 0.5)}


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def finish(figure, png):
    for axis in figure.axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png)
    pyplot().close(figure)
    print(f"drew {png}")


def run_folder(spec, bench, point):
    folder = spec / bench / point
    if not folder.is_dir():
        raise waves.WaveError(f"no run folder {folder}")
    return folder


def offset_samples(spec):
    """Offsets of the mismatch samples in mV, by corner, from each sample's post log."""
    found = {}
    for folder in sorted((spec / "offset").glob("*_sample_*")):
        corner = re.match(r"(.+?)_vdd_[\d.]+_sample_\d+$", folder.name)
        if not corner:
            raise waves.WaveError(f"unexpected sample folder {folder.name}")
        log = folder / "post.log"
        if not log.is_file():
            raise waves.WaveError(f"no post log in {folder}")
        found.setdefault(corner[1], []).append(waves.printed(log.read_text(), "offset_mv"))
    if not found:
        raise waves.WaveError(f"no mismatch samples under {spec / 'offset'}")
    return found


def model_columns(path):
    """Gain errors (%), offsets (mV) in each range, and pass, of every column the model drew."""
    if not path.is_file():
        raise waves.WaveError(f"no model columns file {path}")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise waves.WaveError(f"{path}: no columns")
    names = ("gain_error_g1_pct", "gain_error_g4_pct", "offset_g1_mv", "offset_g4_mv")
    try:
        columns = {name: np.array([float(row[name]) for row in rows]) for name in names}
        columns["pass"] = np.array([int(row["pass"]) for row in rows]).astype(bool)
    except (KeyError, ValueError, TypeError) as error:
        raise waves.WaveError(f"{path}: unreadable column ({error})") from None
    if not all(np.all(np.isfinite(columns[name])) for name in names):
        raise waves.WaveError(f"{path}: values that are not finite")
    return columns


# curves

def settled_transfer(record, frame_index=1, read_at=settle.EARLY, lp_pin=None):
    """Time after transfer starts (us), ADC sample, and its distance from the late read (% of step).

    The late read is the column's output at settle.LATE, as the settling figure takes it.
    """
    time, out = waves.column(record, "time"), waves.column(record, "sample")
    column_out = waves.column(record, "out")
    frame = frames.pick(frames.find(record), [frame_index])[0]
    # The lp bench holds TRANSFER for 5.1 us, longer than lp gives, so lp_q is checked here
    # rather than by find()
    if lp_pin:
        high = frames.logic_level(waves.column(record, "az"))
        if waves.at(time, waves.column(record, lp_pin), frame.reset_sample) < high:
            raise waves.WaveError(f"{lp_pin} is low in frame {frame_index}")
    window = (time >= frame.transfer - 0.1e-6) & (time <= frame.transfer + read_at + 1e-6)
    final = waves.at(time, column_out, frame.transfer + settle.LATE)
    start = waves.at(time, out, frame.transfer)
    if abs(final - start) < 0.1:
        raise waves.WaveError(f"output step of {final - start:.3f} V is too small to draw")
    error = np.abs(out[window] - final) / abs(final - start) * 100
    return (time - frame.transfer)[window] * 1e6, out[window], error


def settling(spec, png, bench="settle", read_at=settle.EARLY, lp_pin=None):
    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=80)
    for corner in CORNERS:
        record = waves.load(run_folder(spec, bench, corner) / f"{bench}.dat")
        after, out, error = settled_transfer(record, read_at=read_at, lp_pin=lp_pin)
        axes[0].plot(after, out, label=corner)
        axes[1].semilogy(after, np.maximum(error, 1e-5), label=corner)
    axes[0].set_xlabel("time after transfer starts (us)")
    axes[0].set_ylabel("ADC sample (V)")
    axes[1].axhline(0.1, color="k", lw=0.8, ls="--")
    axes[1].axvline(read_at * 1e6, color="k", lw=0.8, ls=":")
    axes[1].set_ylim(1e-4, 200)
    axes[1].set_xlabel("time after transfer starts (us)")
    axes[1].set_ylabel("error against 5 us (% of step)")
    axes[1].legend(fontsize=7)
    finish(figure, png)


def gain_ramp(record, gain):
    """Column, output and mean VCM over the ramp of the one transfer run at this gain."""
    found = [start for start, code in span.transfers(record) if code == gain]
    if len(found) != 1:
        raise waves.WaveError(f"expected one transfer at gain {gain}, found {len(found)}")
    col, out, vcm, _ = span.ramp(record, found[0], stop=RAMPS[gain][0])
    return col, out, vcm


def incremental_gain(spec, png, gain=4):
    plt = pyplot()
    _, full_scale, widest = RAMPS[gain]
    figure, axis = plt.subplots(figsize=(5.5, 3.2), dpi=80)
    for corner in CORNERS:
        record = waves.load(run_folder(spec, "range", f"{corner}_vdd_1.62") / "range.dat")
        col, out, vcm = gain_ramp(record, gain)
        levels, gains = span.incremental_gain(col, out)
        axis.plot(levels - vcm, gains, label=f"{corner}, 1.62 V")
    axis.axhspan(gain * (1 - span.TOLERANCE), gain * (1 + span.TOLERANCE), color="g", alpha=0.1)
    axis.axvline(full_scale, color="k", lw=0.8, ls="--")
    axis.set_ylim(0.95 * gain, 1.025 * gain)
    axis.set_xlim(-0.1, widest)
    axis.set_xlabel("output above VCM (V)")
    axis.set_ylabel("incremental gain")
    axis.legend(fontsize=7, loc="lower left")
    finish(figure, png)


def loop_gains(spec, png):
    plt = pyplot()
    figure, axes = plt.subplots(2, 1, figsize=(6, 4.8), dpi=80, sharex=True)
    folder = run_folder(spec, "loop", "tt")
    for name, label in LOOPS.items():
        record = waves.load(folder / name)
        freq = waves.column(record, "frequency")
        gain = loop.tian(waves.column(record, "tv_re") + 1j * waves.column(record, "tv_im"),
                         waves.column(record, "ti_re") + 1j * waves.column(record, "ti_im"))
        margin, _ = loop.phase_margin(freq, gain)
        axes[0].semilogx(freq, 20 * np.log10(np.abs(gain)), label=f"{label}, {margin:.0f} deg")
        axes[1].semilogx(freq, np.degrees(np.unwrap(np.angle(gain))))
    axes[0].axhline(0, color="k", lw=0.8)
    axes[0].set_ylabel("|T| (dB)")
    axes[0].legend(fontsize=7)
    axes[1].axhline(-180, color="k", lw=0.8)
    axes[1].set_ylabel("phase of T (deg)")
    axes[1].set_xlabel("frequency (Hz)")
    finish(figure, png)


def noise(spec, png, gain=4):
    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=80)
    folder = run_folder(spec, "noise", "tt")
    parts = (("noise_az.dat", 1, "charge stored at the end of auto-zero"),
             ("noise_transfer.dat", gain, "transfer, ADC sample / 4"))
    total, scale = 0, None
    for name, divide, label in parts:
        record = waves.load(folder / name)
        freq = waves.column(record, "frequency")
        if scale is not None and (len(freq) != len(scale) or not np.allclose(freq, scale, rtol=1e-6)):
            raise waves.WaveError(f"{name}: its frequencies differ from the other part's")
        if freq[-1] < 0.99 * WIDEST_STOP:
            raise waves.WaveError(f"{name} ends at {freq[-1]:.3g} Hz, short of the widest integral")
        scale = freq
        density = waves.column(record, "onoise_spectrum") / divide
        power = np.concatenate(([0], np.cumsum(np.diff(freq) * 0.5 * (density[1:] ** 2 + density[:-1] ** 2))))
        axes[0].loglog(freq, density * 1e9, label=label)
        axes[1].semilogx(freq, np.sqrt(power) * 1e6, label=label)
        total = total + power
    axes[1].semilogx(freq, np.sqrt(total) * 1e6, "k", label="both")
    axes[0].set_xlabel("frequency (Hz)")
    axes[0].set_ylabel("at the column (nV/sqrt(Hz))")
    axes[1].set_xlabel("integrated from 1 kHz to (Hz)")
    axes[1].set_ylabel("at the column (uV rms)")
    axes[0].legend(fontsize=7)
    axes[1].legend(fontsize=7)
    finish(figure, png)


def offset_histogram(spec, model_csv, png):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=80)
    samples = offset_samples(spec)
    model = model_columns(model_csv)["offset_g4_mv"]
    everything = np.concatenate([model, *map(np.asarray, samples.values())])
    bins = np.linspace(everything.min(), everything.max(), 16)
    axis.hist(model, bins=bins, density=True, color="C7", alpha=0.5,
              label=f"model, tt, {len(model)} columns, sigma {np.std(model):.3f} mV")
    for corner, values in samples.items():
        axis.hist(values, bins=bins, density=True, histtype="step", lw=1.2,
                  label=f"transistors, {corner}, {len(values)} samples, sigma {np.std(values, ddof=1):.3f} mV")
    axis.set_xlabel("output offset at gain 4, 1.62 V (mV)")
    axis.set_ylabel("density (1/mV)")
    axis.legend(fontsize=7)
    finish(figure, png)


def row_yield(model_csv, png):
    plt = pyplot()
    columns = model_columns(model_csv)
    passed = columns["pass"]
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4), dpi=80)
    for axis, gain in zip(axes, (4, 1)):
        offset, error = columns[f"offset_g{gain}_mv"], columns[f"gain_error_g{gain}_pct"]
        axis.plot(offset[passed], error[passed], ".", ms=3, label=f"pass, {passed.sum()}")
        axis.plot(offset[~passed], error[~passed], "x", ms=4, color="C3", label=f"fail, {(~passed).sum()}")
        axis.add_patch(plt.Rectangle((-OFFSET_LIMIT_MV, -GAIN_LIMIT_PCT), 2 * OFFSET_LIMIT_MV, 2 * GAIN_LIMIT_PCT,
                                     fill=False, ls="--", lw=0.8))
        axis.set_xlabel(f"output offset at gain {gain} (mV)")
        axis.set_ylabel(f"gain error at gain {gain} (%)")
        axis.legend(fontsize=7)
    figure.suptitle(f"model, {len(passed)} columns at 1.62 V: {100 * passed.mean():.1f} % pass in both ranges", fontsize=9)
    finish(figure, png)


def lit_gain4_frames(record, full_scale=0.3):
    """The gain-4 frame whose column swing is nearest full scale, at full speed and at low power."""
    found = frames.find(record, lp_pin="lp_q")
    picked = []
    for lp in (False, True):
        candidates = [f for f in found if f.gain == 4 and f.lp == lp]
        if not candidates:
            raise waves.WaveError(f"no gain-4 frame {'at low power' if lp else 'at full speed'}")
        picked.append(min(candidates, key=lambda f: abs(f.col_reset - f.col_signal - full_scale)))
    return picked


def transfer_speeds(spec, png):
    plt = pyplot()
    record = waves.load(run_folder(spec, "column", "tt") / "column.dat")
    time, sample = waves.column(record, "time"), waves.column(record, "sample")
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=80)
    for frame, label in zip(lit_gain4_frames(record), ("full speed, 1.0 us", "low power, 2.0 us")):
        # read before adc_track's falling edge, which kicks the sample
        end = frame.adc_sample - 20e-9
        window = (time >= frame.transfer) & (time <= end)
        after = (time[window] - frame.transfer) * 1e6
        final = waves.at(time, sample, end)
        start = waves.at(time, sample, frame.transfer)
        axes[0].plot(after, sample[window] - frame.vcm, label=label)
        error = np.abs(sample[window] - final) / abs(final - start) * 100
        axes[1].semilogy(after, np.maximum(error, 1e-4), label=label)
    axes[0].set_xlabel("time after transfer starts (us)")
    axes[0].set_ylabel("ADC sample above VCM (V)")
    axes[1].axhline(0.1, color="k", lw=0.8, ls="--")
    axes[1].set_ylim(1e-3, 200)
    axes[1].set_xlabel("time after transfer starts (us)")
    axes[1].set_ylabel("distance from the end (% of step)")
    axes[1].legend(fontsize=7)
    finish(figure, png)


def timing(spec, png, frame_index=4):
    plt = pyplot()
    record = waves.load(run_folder(spec, "column", "tt") / "column.dat")
    time = waves.column(record, "time")
    found = frames.find(record)
    frame, following = frames.pick(found, [frame_index, frame_index + 1])
    start = frame.reset_sample - 1.6e-6
    stop = following.reset_sample - 1.2e-6
    window = (time >= start) & (time <= stop)
    names = ("pixel_reset", "az", "in_track", "cf_reset", "fb", "adc_track")
    figure, axes = plt.subplots(2, 1, figsize=(8, 4.6), dpi=80, sharex=True, gridspec_kw={"height_ratios": [3, 2]})
    shown = (time[window] - start) * 1e6
    for row, name in enumerate(names):
        level = waves.column(record, name)[window]
        high = frames.logic_level(waves.column(record, name))
        axes[0].plot(shown, row * 1.5 + (level > high), drawstyle="steps-post")
    axes[0].set_yticks([row * 1.5 + 0.5 for row in range(len(names))], names, fontsize=8)
    axes[1].plot(shown, waves.column(record, "col")[window], label="column")
    axes[1].plot(shown, waves.column(record, "sample")[window], label="ADC sample")
    axes[1].set_ylabel("V")
    axes[1].set_xlabel("time (us)")
    axes[1].legend(fontsize=7)
    finish(figure, png)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/cds", help="folder of a signoff run of signoff/cds.toml")
    parser.add_argument("--out", default="doc/figures")
    args = parser.parse_args(argv)

    def measure():
        spec, out = Path(args.run) / "spec", Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        model_csv = run_folder(spec, "model", "tt_vdd_1.62") / "model_columns.csv"
        timing(spec, out / "timing.png")
        settling(spec, out / "settling.png")
        settling(spec, out / "settling_lp.png", "settle_lp", frames.LP_TRANSFER, "lp_q")
        transfer_speeds(spec, out / "transfer_speeds.png")
        incremental_gain(spec, out / "incremental_gain.png")
        incremental_gain(spec, out / "incremental_gain_g2.png", gain=2)
        incremental_gain(spec, out / "incremental_gain_g1.png", gain=1)
        loop_gains(spec, out / "loop_gain.png")
        noise(spec, out / "noise.png")
        offset_histogram(spec, model_csv, out / "offset_histogram.png")
        row_yield(model_csv, out / "row_yield.png")

    return waves.post("datasheet plots", measure, KeyError)


if __name__ == "__main__":
    sys.exit(main())
