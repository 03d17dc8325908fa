"""Waveform access for ngspice wrdata files."""

import os
import re
import sys
import warnings
from pathlib import Path

import numpy as np


class WaveError(ValueError):
    pass


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveError("SIGNOFF_DIR is not set")
    return Path(folder)


def load(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"no waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if len(header) < 2:
            raise WaveError(f"{path}: no vector names on the first line")
        try:
            with warnings.catch_warnings():
                warnings.simplefilter("error")
                data = np.loadtxt(handle, ndmin=2)
        except (ValueError, UserWarning) as error:
            raise WaveError(f"{path}: unreadable data ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise WaveError(f"{path}: {data.shape} values for {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: values that are not finite")
    return {name.lower(): data[:, k] for k, name in enumerate(header)}


def column(waves, name):
    key = name.lower()
    if key not in waves:
        raise WaveError(f"no vector {name} (have {sorted(waves)})")
    return waves[key]


def crossings(time, value, level, direction):
    """Times where value crosses level, rising (+1) or falling (-1), interpolated."""
    if direction not in (1, -1):
        raise ValueError("direction is +1 or -1")
    above = value > level
    if direction == 1:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def at(time, value, when):
    if not time[0] <= when <= time[-1]:
        raise WaveError(f"time {when:.4g} s outside the record ({time[0]:.4g} to {time[-1]:.4g} s)")
    return float(np.interp(when, time, value))


def mean_between(time, value, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise WaveError(f"window {start:.4g} to {stop:.4g} s outside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.trapezoid(v, t) / (stop - start))


def post(name, report, *errors):
    """Run a bench's report; a measurement that cannot be made is an exit status of 1."""
    try:
        report()
    except (WaveError,) + errors as error:
        print(f"{name} post: {error}", file=sys.stderr)
        return 1
    return 0


def figure(name, number):
    """One line of the form signoff reads."""
    if not np.isfinite(number):
        raise WaveError(f"{name} is not a number")
    print(f"{name} = {number:.6g}")


def printed(text, name):
    """The one value printed as 'name = number' in a log."""
    values = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, flags=re.M)
    if len(values) != 1:
        raise WaveError(f"{name}: printed {len(values)} times, expected once")
    try:
        value = float(values[0])
    except ValueError:
        raise WaveError(f"{name}: '{values[0]}' is not a number") from None
    if not np.isfinite(value):
        raise WaveError(f"{name} is not finite")
    return value
