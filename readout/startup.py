"""Start-up time of the column's bias lines and auto-zeroed output after a supply ramp."""

import argparse
import sys

import numpy as np

from readout import waves

LINES = ("vcm", "vbn", "vbc", "vbp", "vcasn", "vcasp", "vabn", "vabp")
TOLERANCE = 0.01


def error_trace(record, copy, reference="0"):
    """Worst distance, at each time point, of a copy's bias lines from the reference copy,
    and of its output from its own VCM."""
    worst = np.abs(waves.column(record, f"out{copy}") - waves.column(record, f"vcm{copy}"))
    for line in LINES:
        distance = waves.column(record, f"{line}{copy}") - waves.column(record, f"{line}{reference}")
        worst = np.maximum(worst, np.abs(distance))
    return worst


def settling_time(time, error, start, tolerance=TOLERANCE):
    """Time after start until the error stays within tolerance to the end of the record."""
    if not time[0] <= start < time[-1]:
        raise waves.WaveError(f"start {start:.3g} s outside the record")
    outside = np.nonzero(error > tolerance)[0]
    if len(outside) and outside[-1] == len(time) - 1:
        raise waves.WaveError(f"still {error[-1] * 1e3:.1f} mV off at the end of the record")
    if not len(outside) or time[outside[-1] + 1] <= start:
        return 0.0
    return float(time[outside[-1] + 1] - start)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", default="startup.dat")
    parser.add_argument("--supply-up", type=float, default=10e-6, help="end of the supply ramp")
    parser.add_argument("--late", type=float, default=15e-6, help="arrival of the late reference")
    args = parser.parse_args(argv)

    def measure():
        record = waves.load(waves.run_dir() / args.data)
        time = waves.column(record, "time")
        steady = error_trace(record, "0")
        if steady[-1] > TOLERANCE:
            raise waves.WaveError(f"the reference copy's output is {steady[-1] * 1e3:.1f} mV from VCM")
        ontime = settling_time(time, error_trace(record, "1"), args.supply_up)
        late = settling_time(time, error_trace(record, "2"), args.late)
        waves.figure("ontime_us", ontime * 1e6)
        waves.figure("late_us", late * 1e6)
        waves.figure("startup_us", max(ontime, late) * 1e6)
        for copy in "012":
            offset = waves.column(record, f"out{copy}")[-1] - waves.column(record, f"vcm{copy}")[-1]
            waves.figure(f"out{copy}_offset_mv", offset * 1e3)

    return waves.post("startup", measure)


if __name__ == "__main__":
    sys.exit(main())
