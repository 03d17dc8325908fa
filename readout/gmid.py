"""gm/ID tables of the SKY130 core devices, built from ngspice DC sweeps."""

import argparse
import csv
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

DEVICES = {
    "nfet_01v8": "n",
    "nfet_01v8_lvt": "n",
    "pfet_01v8": "p",
    "pfet_01v8_lvt": "p",
}

# name: (process, vdd, temp)
CORNERS = {
    "tt": ("tt", 1.8, 27),
    "ss_cold": ("ss", 1.62, -20),
    "ss_hot": ("ss", 1.62, 85),
    "ff_cold": ("ff", 1.98, -20),
}

LENGTHS = {
    "nfet_01v8": [0.15, 0.5, 1.0, 2.0],
    "nfet_01v8_lvt": [0.15, 0.5, 1.0, 2.0],
    "pfet_01v8": [0.15, 0.5, 1.0, 2.0],
    "pfet_01v8_lvt": [0.35, 0.5, 1.0, 2.0],
}

# Source above body in volts. The pixel follower and the pixel reset device
# sit up to about 1 V above their p-well.
BODY = {
    "nfet_01v8": [0.0],
    "nfet_01v8_lvt": [0.0, 0.5, 1.0],
    "pfet_01v8": [0.0],
    "pfet_01v8_lvt": [0.0],
}

WIDTH = 5.0
VDS = 0.6
COLUMNS = ["vgs", "id", "gm", "gds", "cgg", "vth", "vdsat"]


def kit_lib():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    lib = Path(root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not lib.is_file():
        raise RuntimeError(f"no model library at {lib}")
    return lib


def sweep_deck(device, process, temp, points, out):
    """DC sweep of Vgs at fixed Vds, one instance for each (length, Vsb) point."""
    sign = 1 if DEVICES[device] == "n" else -1
    lines = [f"* gm/ID sweep {device}", f'.lib "{kit_lib()}" {process}', f".temp {temp}",
             ".option num_threads=1", f"vd d 0 {sign * VDS}", "vg g 0 0"]
    saves = []
    for k, (length, vsb) in enumerate(points):
        lines.append(f"vb{k} b{k} 0 {-sign * vsb}")
        lines.append(f"xm{k} d g 0 b{k} sky130_fd_pr__{device} w={WIDTH} l={length} nf=1")
        inner = f"m.xm{k}.msky130_fd_pr__{device}"
        saves += [f"@{inner}[{p}]" for p in ("id", "gm", "gds", "cgg", "vth", "vdsat")]
    lines += [".control", "save " + " ".join(saves), f"dc vg 0 {sign * 1.8} {sign * 0.005}",
              f"wrdata {out} " + " ".join(saves), ".endc", ".end", ""]
    return "\n".join(lines)


def run_one(job):
    device, corner, workdir = job
    process, _, temp = CORNERS[corner]
    points = [(l, b) for l in LENGTHS[device] for b in BODY[device]]
    folder = Path(workdir) / f"{device}_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    data = folder / "sweep.dat"
    (folder / "sweep.sp").write_text(sweep_deck(device, process, temp, points, data.name))
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or not data.is_file():
        raise RuntimeError(f"ngspice failed on {folder}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    raw = np.loadtxt(data)
    if raw.ndim != 2 or raw.shape[1] != 12 * len(points):
        raise RuntimeError(f"{data}: expected {12 * len(points)} columns, got {raw.shape}")
    # wrdata writes the sweep value before every vector
    vgs = np.abs(raw[:, 0])
    rows = []
    for k, (length, vsb) in enumerate(points):
        values = [np.abs(raw[:, 12 * k + 2 * j + 1]) for j in range(6)]
        for i in range(len(vgs)):
            rows.append([device, corner, length, vsb, round(vgs[i], 4)] + [float(v[i]) for v in values])
    return rows


def build(outdir, corners, jobs):
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=outdir) as workdir:
        work = [(d, c, workdir) for d in DEVICES for c in corners]
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            results = list(pool.map(run_one, work))
    path = outdir / "gmid.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["device", "corner", "l", "vsb"] + COLUMNS)
        for rows in results:
            writer.writerows(rows)
    return path


# Below this the sweep shows junction leakage, whose gm/ID means nothing
LEAKAGE_FLOOR = 1e-9


def usable_from(table):
    """Index of the gm/ID peak among points above the leakage floor."""
    above = np.nonzero(table["id_w"] > LEAKAGE_FLOOR)[0]
    if not len(above):
        raise ValueError("the sweep never rises above the leakage floor")
    return int(above[0] + np.nanargmax(table["gm_id"][above[0]:]))


class Tables:
    """Look-ups into gmid.csv, per um of width, at the sweep's Vds."""

    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise FileNotFoundError(f"no gm/ID table at {path}; run 'make gmid'")
        with open(path) as handle:
            reader = csv.DictReader(handle)
            missing = set(["device", "corner", "l", "vsb"] + COLUMNS) - set(reader.fieldnames or [])
            if missing:
                raise ValueError(f"{path}: columns missing: {sorted(missing)}")
            self.rows = list(reader)
        if not self.rows:
            raise ValueError(f"{path}: no rows")

    def curve(self, device, corner, length, vsb=0.0):
        pick = [r for r in self.rows if r["device"] == device and r["corner"] == corner
                and abs(float(r["l"]) - length) < 1e-9 and abs(float(r["vsb"]) - vsb) < 1e-9]
        if not pick:
            raise KeyError(f"no sweep of {device} at {corner}, l={length}, vsb={vsb}")
        table = {k: np.array([float(r[k]) for r in pick]) for k in COLUMNS}
        table["id_w"] = table["id"] / WIDTH
        with np.errstate(divide="ignore", invalid="ignore"):
            table["gm_id"] = table["gm"] / table["id"]
            table["gm_gds"] = table["gm"] / table["gds"]
            table["ft"] = table["gm"] / (2 * np.pi * table["cgg"])
        return table

    def at_gm_id(self, device, corner, length, gm_id, vsb=0.0):
        """Values at a gm/ID, on the strong-inversion side of its peak."""
        table = self.curve(device, corner, length, vsb)
        order = slice(usable_from(table), None)
        x = table["gm_id"][order][::-1]
        if not x[0] <= gm_id <= x[-1]:
            raise ValueError(f"gm/ID {gm_id} outside {x[0]:.1f} to {x[-1]:.1f} for {device} l={length}")
        return {k: float(np.interp(gm_id, x, v[order][::-1])) for k, v in table.items()}


def plot(path, png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    tables = Tables(path)
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.6), dpi=70)
    for device, style in (("nfet_01v8_lvt", "-"), ("pfet_01v8", "--")):
        for length in (0.5, 1.0, 2.0):
            for corner, colour in (("tt", "C0"), ("ss_cold", "C3")):
                t = tables.curve(device, corner, length)
                # only the branch above the gm/ID peak, which the look-ups use
                keep = np.arange(len(t["vgs"])) >= usable_from(t)
                label = f"{device} L={length} {corner}"
                axes[0].semilogy(t["gm_id"][keep], t["id_w"][keep] * 1e6, style, color=colour,
                                 alpha=0.4 + 0.3 * length, label=label)
                axes[1].plot(t["gm_id"][keep], t["gm_gds"][keep], style, color=colour,
                             alpha=0.4 + 0.3 * length)
    axes[0].set_xlabel("gm/ID (1/V)")
    axes[0].set_ylabel("ID/W (uA/um)")
    axes[1].set_xlabel("gm/ID (1/V)")
    axes[1].set_ylabel("gm/gds")
    axes[1].set_ylim(0, 400)
    for axis in axes:
        axis.set_xlim(2, 28)
        axis.grid(alpha=0.3)
    axes[0].legend(fontsize=5)
    figure.suptitle(f"Generated by readout/gmid.py from {Path(path).name}, Vds = {VDS} V", fontsize=8)
    figure.tight_layout()
    figure.savefig(png)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--corners", default="tt,ss_cold,ss_hot,ff_cold")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    parser.add_argument("--plot", help="PNG to draw from the tables")
    args = parser.parse_args(argv)
    corners = args.corners.split(",")
    unknown = [c for c in corners if c not in CORNERS]
    if unknown:
        parser.error(f"unknown corners {unknown}")
    path = build(args.out, corners, args.jobs)
    print(f"wrote {path}")
    if args.plot:
        plot(path, args.plot)
        print(f"drew {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
