"""Phase margin from a loop gain measured with a Tian probe."""

import argparse
import sys

import numpy as np

from readout import waves


def tian(tv, ti):
    """Return ratio from the voltage- and current-injection ratios (Middlebrook, Tian)."""
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(freq, loop):
    """Smallest margin over the unity-gain crossings of |T|, in degrees, and the crossing."""
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise waves.WaveError("loop gain is below 1 at the lowest frequency")
    if np.real(loop[0]) <= 0:
        raise waves.WaveError("loop gain is not positive at low frequency (positive feedback?)")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    log_mag = np.log10(magnitude)
    cross = np.nonzero((log_mag[:-1] > 0) & (log_mag[1:] <= 0))[0]
    if not len(cross):
        raise waves.WaveError("loop gain never falls through 1")
    margins = []
    for k in cross:
        share = log_mag[k] / (log_mag[k] - log_mag[k + 1])
        at_phase = phase[k] + share * (phase[k + 1] - phase[k])
        at_freq = 10 ** (np.log10(freq[k]) + share * (np.log10(freq[k + 1]) - np.log10(freq[k])))
        margins.append((180 + at_phase, at_freq))
    return min(margins)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("loops", nargs="+", help="NAME=FILE, a wrdata file of tv and ti")
    parser.add_argument("--worst", action="append", default=[],
                        help="FIGURE=NAME,NAME: print the smallest margin of those loops")
    args = parser.parse_args(argv)

    def measure():
        margins = {}
        for item in args.loops:
            name, _, path = item.partition("=")
            record = waves.load(waves.run_dir() / path)
            freq = waves.column(record, "frequency")
            loop = tian(waves.column(record, "tv_re") + 1j * waves.column(record, "tv_im"),
                        waves.column(record, "ti_re") + 1j * waves.column(record, "ti_im"))
            margin, crossing = phase_margin(freq, loop)
            margins[name] = margin
            waves.figure(f"{name}_pm_deg", margin)
            waves.figure(f"{name}_ugf_mhz", crossing / 1e6)
            waves.figure(f"{name}_dc_db", 20 * np.log10(abs(loop[0])))
        for item in args.worst:
            figure, _, names = item.partition("=")
            waves.figure(figure, min(margins[n] for n in names.split(",")))

    return waves.post("loop", measure, KeyError)


if __name__ == "__main__":
    sys.exit(main())
