"""Waveforms of the whole-column bench as a PNG."""

import argparse
import sys

from readout import waves


def draw(record, png, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = waves.column(record, "time") * 1e6
    figure, axes = plt.subplots(3, 1, figsize=(9, 6.5), dpi=80, sharex=True,
                                gridspec_kw={"height_ratios": [2, 2, 1]})
    axes[0].plot(time, waves.column(record, "col"), label="column at the readout")
    axes[0].set_ylabel("V")
    axes[1].plot(time, waves.column(record, "sample"), label="ADC sample")
    axes[1].plot(time, waves.column(record, "vcm"), "--", label="VCM")
    axes[1].set_ylabel("V")
    axes[2].plot(time, waves.column(record, "az"), label="az")
    axes[2].plot(time, waves.column(record, "adc_track"), label="adc_track")
    axes[2].plot(time, waves.column(record, "range1_q"), ":", label="range1_q")
    axes[2].plot(time, waves.column(record, "range0_q"), ":", label="range0_q")
    axes[2].plot(time, waves.column(record, "lp_q"), "-.", label="lp_q")
    axes[2].set_xlabel("time (us)")
    for axis in axes:
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7, loc="upper right")
    axes[0].set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(png)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data")
    parser.add_argument("png")
    parser.add_argument("--title", default="Column bench at tt, extracted core: a calibrating frame, dark and "
                        "lit frames at gain 1, then gain 4, frames at 10, 4 and 100 times full scale, "
                        "then gain 2 dark and lit and gain 4 lit at low power and gain 4 lit at full speed")
    args = parser.parse_args(argv)

    def measure():
        draw(waves.load(args.data), args.png, args.title)
        print(f"drew {args.png}")

    return waves.post("plot", measure)


if __name__ == "__main__":
    sys.exit(main())
