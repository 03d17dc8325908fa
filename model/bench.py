"""Model bench: block simulations, the column model, its agreement with the transistors and the row's yield."""

import csv
import sys
import time
from dataclasses import dataclass

import numpy as np

from model import column, devices, measure, row, spice, terms
from readout import waves

@dataclass(frozen=True)
class Run:
    """A transistor column run: its range, its speed and its column steps after a dark warm-up frame."""
    gain: int
    lp: bool
    steps: tuple


# Range code (range1, range0) of each gain
CODES = {1: (0, 0), 2: (0, 1), 4: (1, 1)}

# The gain-4 runs at full speed reach 0.4, 0.8 and 1.2 V above VCM, and the
# gain-2 and low-power runs each take three levels up to full scale.
COLUMN_RUNS = {"column_dark": Run(4, False, (0.0, 0.1)), "column_lit": Run(4, False, (0.2, 0.3))}
G2_RUNS = {"column_g2": Run(2, False, (0.1, 0.2, 0.3))}
LP_RUNS = {"column_lp": Run(4, True, (0.1, 0.2, 0.3))}


def column_deck(corner, run):
    steps = list(run.steps) + [0.0] * (3 - len(run.steps))
    code1, code0 = CODES[run.gain]
    return spice.compose(spice.DECKS / "column.sp", corner, {
        "d1": steps[0], "d2": steps[1], "d3": steps[2], "code1": code1, "code0": code0,
        "lp_on": int(run.lp), "frames": len(run.steps)})


def decks(corner):
    """Every deck of one run, the longest first, so they share the parallel slots well."""
    jobs = {"noise": spice.compose(spice.ROOT / "benches" / "noise.sp", corner)}
    for name, run in {**LP_RUNS, **G2_RUNS, **COLUMN_RUNS}.items():
        jobs[name] = column_deck(corner, run)
    for name in ("open_loop", "slew"):
        jobs[name] = spice.compose(spice.DECKS / f"{name}.sp", corner, {"lp_on": 0})
        jobs[f"{name}_lp"] = spice.compose(spice.DECKS / f"{name}.sp", corner, {"lp_on": 1})
    for name in ("frame", "ratio"):
        jobs[name] = spice.compose(spice.DECKS / f"{name}.sp", corner)
    return jobs


def build_model(logs):
    """The column model at full speed and at low power, from the block decks' logs."""
    loop = measure.open_loop(logs["open_loop"])
    rates = measure.slew(logs["slew"])
    sampled = measure.frame(logs["frame"])
    model = column.Column(levels=loop["levels"], a0=loop["a0"], vos=loop["vos"], gbw=loop["gbw"],
                           slew_rise=rates["slew_rise"], slew_fall=rates["slew_fall"],
                           ranges=measure.capacitances(logs["ratio"]),
                           sample_fixed=sampled["sample_fixed"],
                           sample_proportional=sampled["sample_proportional"])
    model = column.with_charges(model, sampled["darks"])

    loop_lp = measure.open_loop(logs["open_loop_lp"])
    rates_lp = measure.slew(logs["slew_lp"])
    model_lp = column.at_low_power(model, loop_lp["levels"], loop_lp["a0"], loop_lp["vos"],
                                   loop_lp["gbw"], rates_lp["slew_rise"], rates_lp["slew_fall"])
    return model, loop, model_lp, loop_lp


def transistor_readings(folder, runs=None):
    """(gain, nominal step, measured step, sample - VCM) of every compared frame of the runs."""
    readings = []
    for name, run in (COLUMN_RUNS if runs is None else runs).items():
        found = measure.column_readings(waves.load(folder / name / "column.dat"))
        if len(found) != len(run.steps):
            raise spice.SimulationError(f"{name}: {len(found)} frames after the warm-up, "
                                        f"expected {len(run.steps)}")
        for nominal, (gain, lp, step, output) in zip(run.steps, found):
            if gain != run.gain or lp != run.lp:
                raise spice.SimulationError(
                    f"{name}: a frame at gain {gain}{' with lp' if lp else ''}, "
                    f"not gain {run.gain}{' with lp' if run.lp else ''}")
            readings.append((gain, nominal, step, output))
    return readings


def agreement(model, readings):
    """Rows of (nominal step, transistor, model, difference), outputs in V."""
    rows = []
    for gain, nominal, step, output in readings:
        predicted = column.sample_output(model, gain, step)
        rows.append((nominal, output, predicted, predicted - output))
    return rows


def worst_difference(rows):
    """The largest model-transistor difference of any level, in V, whatever its sign."""
    if not rows:
        raise spice.SimulationError("no levels to compare")
    return max(abs(difference) for *_, difference in rows)


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def ota_figures(model, loop, suffix=""):
    """A0, offset, GBW and slew rates of one speed."""
    figure = waves.figure
    mid = loop["a0_mid"]
    inside = (model.levels >= measure.SWEEP_LOW - 1e-9) & (model.levels <= measure.SWEEP_HIGH + 1e-9)
    figure(f"a0{suffix}_db", 20 * np.log10(mid))
    figure(f"a0{suffix}_min_db", 20 * np.log10(model.a0[inside].min()))
    figure(f"a0{suffix}_low_db", 20 * np.log10(np.interp(measure.SWEEP_LOW, model.levels, model.a0)))
    figure(f"a0{suffix}_high_db", 20 * np.log10(np.interp(measure.SWEEP_HIGH, model.levels, model.a0)))
    figure(f"ota_offset{suffix}_uv", model.vos * 1e6)
    figure(f"ota_residual_g4{suffix}_uv", terms.ota_residual(model.vos, mid, model.range(4).beta) * 1e6)
    figure(f"gbw{suffix}_mhz", model.gbw / 1e6)
    figure(f"slew_rise{suffix}_v_per_us", model.slew_rise / 1e6)
    figure(f"slew_fall{suffix}_v_per_us", model.slew_fall / 1e6)

    full = model.range(4).ratio * column.FULL_SCALE
    tau = terms.closed_loop_tau(model.range(4).beta, model.gbw)
    figure(f"slewing_g4{suffix}_ns", terms.slewing_time(full, model.slew_rise, tau) * 1e9)
    figure(f"settling_left_g4{suffix}_uv", abs(terms.settling_left(full, model.transfer_time,
                                                                   model.slew_rise, tau)) * 1e6)
    for gain in sorted(model.ranges):
        figure(f"tau_g{gain}{suffix}_ns", terms.closed_loop_tau(model.range(gain).beta, model.gbw) * 1e9)
        figure(f"loop_gain_loss_g{gain}{suffix}_pct",
               terms.loop_gain_loss(mid, model.range(gain).beta) * 100)
        figure(f"offset_g{gain}{suffix}_mv", column.output_offset(model, gain) * 1e3)
        figure(f"gain_error_g{gain}{suffix}_pct", column.gain_error(model, gain))


def agreement_figures(name, rows):
    """Each level's transistor and model outputs and their difference, then the worst."""
    for nominal, output, predicted, difference in rows:
        label = f"step{round(nominal * 1e3)}"
        prefix = "" if name == "agree" else name[len("agree"):]
        figure = waves.figure
        figure(f"column{prefix}_{label}_mv", output * 1e3)
        figure(f"model{prefix}_{label}_mv", predicted * 1e3)
        figure(f"{name}_{label}_mv", difference * 1e3)
    waves.figure(f"{name}_mv", worst_difference(rows) * 1e3)


def row_figures(prefix, columns):
    """Mean, sigma and worst of each figure of a row's columns, and its yield both ways."""
    figure = waves.figure
    for quantity in sorted(key for key in columns[0] if key != "pass"):
        values = np.array([r[quantity] for r in columns])
        mean, sigma = row.statistics(columns, quantity)
        name, unit = quantity.rsplit("_", 1)
        figure(f"{prefix}_{name}_mean_{unit}", mean)
        figure(f"{prefix}_{name}_sigma_{unit}", sigma)
        figure(f"{prefix}_{name}_worst_{unit}", values[np.argmax(np.abs(values))])
    figure(f"{prefix}_columns", len(columns))
    figure(f"{prefix}_yield_pct", row.yield_pct(columns))
    figure(f"{prefix}_whole_pct", row.whole_row_pct(columns))


def report(model, loop, model_lp, loop_lp, noise_uv, agreements, inl, rows, corner):
    figure = waves.figure
    ota_figures(model, loop)
    ota_figures(model_lp, loop_lp, "_lp")

    for gain in sorted(model.ranges):
        stage = model.range(gain)
        figure(f"ratio_g{gain}", stage.ratio)
        figure(f"ratio_error_g{gain}_pct", (stage.ratio / gain - 1) * 100)
        figure(f"cin_g{gain}_ff", stage.cin * 1e15)
        figure(f"cf_g{gain}_ff", stage.cf * 1e15)
        figure(f"cp_g{gain}_ff", (stage.ctot - stage.cin - stage.cf) * 1e15)
        figure(f"beta_g{gain}", stage.beta)
        figure(f"hold_g{gain}_ppm", stage.hold_coupling * 1e6)
        figure(f"charge_g{gain}_fc", stage.charge * 1e15)
    figure("sample_fixed_mv", model.sample_fixed * 1e3)
    figure("sample_proportional_pct", model.sample_proportional * 100)

    az_uv, transfer_uv = noise_uv["az_charge_uv"], noise_uv["transfer_out_uv"]
    figure("az_charge_uv", az_uv)
    figure("transfer_out_uv", transfer_uv)
    figure("noise_input_uv", terms.input_noise(az_uv, transfer_uv, 4))
    stage = model.range(4)
    figure("ktc_input_uv", terms.stored_charge_noise(stage.cin, stage.ctot, corner.temp) * 1e6)

    for name, found in agreements.items():
        agreement_figures(name, found)
    figure("inl_g1_pct", inl)

    # the combined models' MIM figure, then the libs.ref subcircuit's, at each speed
    for prefix, columns in rows.items():
        row_figures(prefix, columns)


def main():
    started = time.monotonic()
    try:
        corner = spice.corner_from_environment()
        sizes = devices.project_sizes()
        logs = spice.run_all(decks(corner), corner.folder)
        model, loop, model_lp, loop_lp = build_model(logs)
        noise_uv = measure.noise_terms(logs["noise"])
        agreements = {
            "agree": agreement(model, transistor_readings(corner.folder, COLUMN_RUNS)),
            "agree_g2": agreement(model, transistor_readings(corner.folder, G2_RUNS)),
            "agree_lp": agreement(model_lp, transistor_readings(corner.folder, LP_RUNS)),
        }
        steps, samples, errors, inl = column.inl(model, 1)
        rows = {
            "row": row.row(model, sizes),
            "row_libs_ref": row.row(model, sizes, mim=devices.MIM_COEFFICIENT_LIBS_REF),
            "row_lp": row.row(model_lp, sizes),
            "row_lp_libs_ref": row.row(model_lp, sizes, mim=devices.MIM_COEFFICIENT_LIBS_REF),
        }

        write_csv(corner.folder / "agreement.csv",
                  ["run", "step_v", "transistor_mv", "model_mv", "difference_mv"],
                  [(name, n, o * 1e3, p * 1e3, d * 1e3)
                   for name, found in agreements.items() for n, o, p, d in found])
        write_csv(corner.folder / "inl_g1.csv", ["output_v", "error_mv", "error_pct"],
                  [(model.vcm + s, e * 1e3, e / column.FULL_SCALE * 100)
                   for s, e in zip(samples, errors)])
        quantities = sorted(key for key in rows["row"][0] if key != "pass")
        write_csv(corner.folder / "model_columns.csv", ["column"] + quantities + ["pass"],
                  [[k] + [r[q] for q in quantities] + [int(r["pass"])]
                   for k, r in enumerate(rows["row"])])
        report(model, loop, model_lp, loop_lp, noise_uv, agreements, inl, rows, corner)
    except (spice.SimulationError, terms.ModelError, devices.NetlistError, waves.WaveError,
            OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    waves.figure("bench_seconds", time.monotonic() - started)
    return 0


if __name__ == "__main__":
    sys.exit(main())
