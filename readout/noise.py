"""Input-referred noise of one CDS readout from .noise integrals of its two states."""

import argparse
import re
import sys

import numpy as np

from readout import waves

TERMS = ("az_sum_uv", "az_col_uv", "az_vcm_uv", "transfer_out_uv")


def read_terms(log_text):
    """The deck's printed integrals, each exactly once."""
    found = {}
    for name in TERMS:
        values = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", log_text, flags=re.M)
        if len(values) != 1:
            raise waves.WaveError(f"{name}: printed {len(values)} times")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise waves.WaveError(f"{name}: '{values[0]}' is not a number") from None
        if not np.isfinite(found[name]) or found[name] < 0:
            raise waves.WaveError(f"{name}: {found[name]} is not a noise level")
    return found


def input_referred(terms, cin, cf, cp, gain):
    """Terms in uV rms, each referred to the column; their root sum of squares."""
    parts = {
        "auto_zero": terms["az_sum_uv"] * (cin + cf + cp) / cin,
        "sink": terms["az_col_uv"] * np.sqrt(2),
        "vcm": terms["az_vcm_uv"] * np.sqrt(2) * (1 + gain) / gain,
        "transfer": terms["transfer_out_uv"] / gain,
    }
    return float(np.sqrt(sum(v ** 2 for v in parts.values()))), parts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cin", type=float, default=1.0e-12)
    parser.add_argument("--cf", type=float, default=0.25e-12)
    parser.add_argument("--cp", type=float, default=0.15e-12)
    parser.add_argument("--gain", type=int, default=4)
    args = parser.parse_args(argv)

    def measure():
        log = waves.run_dir() / "run.log"
        if not log.is_file():
            raise waves.WaveError(f"no {log}")
        total, parts = input_referred(read_terms(log.read_text()), args.cin, args.cf, args.cp,
                                      args.gain)
        for name, value in parts.items():
            waves.figure(f"{name}_input_uv", value)
        waves.figure("input_uv", total)

    return waves.post("noise", measure)


if __name__ == "__main__":
    sys.exit(main())
