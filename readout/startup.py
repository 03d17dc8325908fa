"""Start-up time of the column's bias lines and auto-zeroed output after a supply ramp."""

import argparse
import sys

import numpy as np

from readout import waves

LINES = ("vcm", "vbn", "vbc", "vbp", "vcasn", "vcasp", "vabn", "vabp")
TOLERANCE = 0.01
STEADY = "0"

# copy in the record, the parameter that names its start, and the steady copy
# on the same kind of reference
CASES = {"ontime": ("1", "supply_up", STEADY), "late": ("2", "late", STEADY),
         "early": ("3", "supply_up", "4")}


def error_trace(record, copy, reference=STEADY):
    """Worst distance, at each time point, of a copy's bias lines from the steady copy,
    and of its output from its own VCM source."""
    worst = np.abs(waves.column(record, f"out{copy}") - waves.column(record, f"common{copy}"))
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


def iref_above_supply(record, copies):
    """Highest v(iref) - v(supply) over every copy."""
    return max(float(np.max(waves.column(record, f"iref{copy}") - waves.column(record, f"supply{copy}")))
               for copy in copies)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", default="startup.dat")
    parser.add_argument("--supply-up", type=float, default=10e-6, help="end of the supply ramp")
    parser.add_argument("--late", type=float, default=15e-6, help="arrival of the late reference")
    args = parser.parse_args(argv)
    starts = {"supply_up": args.supply_up, "late": args.late}

    def measure():
        record = waves.load(waves.run_dir() / args.data)
        time = waves.column(record, "time")
        steady = np.abs(waves.column(record, f"out{STEADY}") - waves.column(record, f"common{STEADY}"))
        if steady[-1] > TOLERANCE:
            raise waves.WaveError(f"the steady copy's output is {steady[-1] * 1e3:.1f} mV from VCM")

        times = {}
        for case, (copy, start, reference) in CASES.items():
            times[case] = settling_time(time, error_trace(record, copy, reference), starts[start])
            waves.figure(f"{case}_us", times[case] * 1e6)
        waves.figure("startup_us", max(times.values()) * 1e6)

        copies = [STEADY] + [copy for copy, _, _ in CASES.values()]
        waves.figure("iref_above_vdd_v", iref_above_supply(record, copies))
        for copy in copies:
            offset = waves.column(record, f"out{copy}")[-1] - waves.column(record, f"common{copy}")[-1]
            waves.figure(f"out{copy}_offset_mv", offset * 1e3)

    return waves.post("startup", measure)


if __name__ == "__main__":
    sys.exit(main())
