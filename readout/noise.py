"""Input-referred noise of one CDS readout from the .noise integrals of its two samples."""

import argparse
import re
import sys

import numpy as np

from readout import waves

# integration stops that the deck prints, by their ngspice suffix
STOPS = {"100meg": 1e8, "1g": 1e9, "10g": 1e10, "100g": 1e11}
TERMS = ("az_charge_uv", "transfer_out_uv")

# The last decade may raise an integral by at most this fraction
CONVERGED = 0.01


def read_series(log_text, name, mode=""):
    """One term's integrals, (stop in Hz, uV rms), ordered by stop. mode is "_lp" for lp."""
    series = []
    for suffix, stop in STOPS.items():
        values = re.findall(rf"^{name}_{suffix}{mode}\s*=\s*(\S+)\s*$", log_text, flags=re.M)
        if not values:
            continue
        if len(values) > 1:
            raise waves.WaveError(f"{name}_{suffix}{mode}: printed {len(values)} times")
        try:
            value = float(values[0])
        except ValueError:
            raise waves.WaveError(f"{name}_{suffix}{mode}: '{values[0]}' is not a number") from None
        if not np.isfinite(value) or value <= 0:
            raise waves.WaveError(f"{name}_{suffix}{mode}: {value} is not a noise level")
        series.append((stop, value))
    if len(series) < 2:
        raise waves.WaveError(f"{name}{mode}: {len(series)} integration stops, need two to judge convergence")
    return sorted(series)


def converged(series, name):
    """The widest integral, once the last decade adds little to it."""
    (before_stop, before), (last_stop, last) = series[-2], series[-1]
    if last_stop != 10 * before_stop:
        raise waves.WaveError(f"{name}: the last two stops are not a decade apart")
    growth = last / before - 1
    if growth < -1e-6:
        raise waves.WaveError(f"{name}: integral falls from {before} to {last} uV")
    if growth > CONVERGED:
        raise waves.WaveError(f"{name}: the last decade adds {100 * growth:.2g} %, not converged")
    return last, growth


def input_referred(az_uv, transfer_uv, gain):
    """Both samples in uV rms at the column and their root sum of squares."""
    if gain <= 0:
        raise waves.WaveError(f"gain {gain} is not positive")
    parts = {"auto_zero": az_uv, "transfer": transfer_uv / gain}
    return float(np.hypot(parts["auto_zero"], parts["transfer"])), parts


def report(text, gain, mode=""):
    widest = {}
    for name in TERMS:
        widest[name], growth = converged(read_series(text, name, mode), name + mode)
        waves.figure(f"{name}_last_decade_pct{mode}", 100 * growth)
    total, parts = input_referred(widest["az_charge_uv"], widest["transfer_out_uv"], gain)
    for name, value in parts.items():
        waves.figure(f"{name}_input_uv{mode}", value)
    waves.figure(f"input_uv{mode}", total)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gain", type=float, default=4)
    parser.add_argument("--lp", action="store_true", help="read the lp integrals as well")
    args = parser.parse_args(argv)

    def measure():
        log = waves.run_dir() / "run.log"
        if not log.is_file():
            raise waves.WaveError(f"no {log}")
        text = log.read_text()
        report(text, args.gain)
        if args.lp:
            report(text, args.gain, "_lp")

    return waves.post("noise", measure)


if __name__ == "__main__":
    sys.exit(main())
