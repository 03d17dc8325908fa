"""Model bench: block simulations, the column model, its agreement with the transistors and the row's yield."""

import csv
import sys
import time

import numpy as np

from model import column, devices, measure, row, spice, terms
from readout import waves

# Column steps of the transistor runs, two frames each after a dark warm-up frame.
# Their outputs reach 0.4, 0.8 and 1.2 V above VCM.
COLUMN_RUNS = {"column_dark": (0.0, 0.1), "column_lit": (0.2, 0.3)}


def decks(corner):
    """Every deck of one run, the longest first, so they share the parallel slots well."""
    jobs = {"noise": spice.compose(spice.ROOT / "benches" / "noise.sp", corner)}
    for name, (first, second) in COLUMN_RUNS.items():
        jobs[name] = spice.compose(spice.DECKS / "column.sp", corner, {"d1": first, "d2": second})
    for name in ("open_loop", "frame", "slew", "ratio"):
        jobs[name] = spice.compose(spice.DECKS / f"{name}.sp", corner)
    return jobs


def build_model(logs):
    """The column model from the block decks' logs."""
    loop = measure.open_loop(logs["open_loop"])
    rates = measure.slew(logs["slew"])
    sampled = measure.frame(logs["frame"])
    model = column.Column(levels=loop["levels"], a0=loop["a0"], vos=loop["vos"], gbw=loop["gbw"],
                           slew_rise=rates["slew_rise"], slew_fall=rates["slew_fall"],
                           ranges=measure.capacitances(logs["ratio"]),
                           sample_fixed=sampled["sample_fixed"],
                           sample_proportional=sampled["sample_proportional"])
    return column.with_charges(model, sampled["darks"]), loop


def transistor_readings(folder):
    """(nominal step, measured step, sample - VCM) of every compared frame of the column runs."""
    readings = []
    for name, steps in COLUMN_RUNS.items():
        found = measure.column_readings(waves.load(folder / name / "column.dat"))
        if len(found) != len(steps):
            raise spice.SimulationError(f"{name}: {len(found)} frames after the warm-up, "
                                        f"expected {len(steps)}")
        for nominal, (gain, step, output) in zip(steps, found):
            if gain != 4:
                raise spice.SimulationError(f"{name}: a frame at gain {gain}, not 4")
            readings.append((nominal, step, output))
    return readings


def agreement(model, readings):
    """Rows of (nominal step, transistor, model, difference), outputs in V."""
    rows = []
    for nominal, step, output in readings:
        predicted = column.sample_output(model, 4, step)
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


def report(model, loop, noise_uv, rows, inl, results, results_libs_ref, corner):
    figure = waves.figure
    mid = loop["a0_mid"]
    inside = (model.levels >= measure.SWEEP_LOW - 1e-9) & (model.levels <= measure.SWEEP_HIGH + 1e-9)
    figure("a0_db", 20 * np.log10(mid))
    figure("a0_min_db", 20 * np.log10(model.a0[inside].min()))
    figure("a0_low_db", 20 * np.log10(np.interp(measure.SWEEP_LOW, model.levels, model.a0)))
    figure("a0_high_db", 20 * np.log10(np.interp(measure.SWEEP_HIGH, model.levels, model.a0)))
    figure("ota_offset_uv", model.vos * 1e6)
    figure("ota_residual_g4_uv", terms.ota_residual(model.vos, mid, model.range(4).beta) * 1e6)
    figure("gbw_mhz", model.gbw / 1e6)
    figure("slew_rise_v_per_us", model.slew_rise / 1e6)
    figure("slew_fall_v_per_us", model.slew_fall / 1e6)

    for gain in (1, 4):
        stage = model.range(gain)
        figure(f"ratio_g{gain}", stage.ratio)
        figure(f"ratio_error_g{gain}_pct", (stage.ratio / gain - 1) * 100)
        figure(f"cin_g{gain}_ff", stage.cin * 1e15)
        figure(f"cf_g{gain}_ff", stage.cf * 1e15)
        figure(f"cp_g{gain}_ff", (stage.ctot - stage.cin - stage.cf) * 1e15)
        figure(f"beta_g{gain}", stage.beta)
        figure(f"hold_g{gain}_ppm", stage.hold_coupling * 1e6)
        figure(f"loop_gain_loss_g{gain}_pct", terms.loop_gain_loss(mid, stage.beta) * 100)
        figure(f"tau_g{gain}_ns", terms.closed_loop_tau(stage.beta, model.gbw) * 1e9)
        figure(f"charge_g{gain}_fc", stage.charge * 1e15)
        figure(f"offset_g{gain}_mv", column.output_offset(model, gain) * 1e3)
        figure(f"gain_error_g{gain}_pct", column.gain_error(model, gain))

    full = model.range(4).ratio * column.FULL_SCALE
    tau = terms.closed_loop_tau(model.range(4).beta, model.gbw)
    figure("slewing_g4_ns", terms.slewing_time(full, model.slew_rise, tau) * 1e9)
    figure("settling_left_g4_uv", abs(terms.settling_left(full, model.transfer_time,
                                                          model.slew_rise, tau)) * 1e6)
    figure("sample_fixed_mv", model.sample_fixed * 1e3)
    figure("sample_proportional_pct", model.sample_proportional * 100)

    az_uv, transfer_uv = noise_uv["az_charge_uv"], noise_uv["transfer_out_uv"]
    figure("az_charge_uv", az_uv)
    figure("transfer_out_uv", transfer_uv)
    figure("noise_input_uv", terms.input_noise(az_uv, transfer_uv, 4))
    stage = model.range(4)
    figure("ktc_input_uv", terms.stored_charge_noise(stage.cin, stage.ctot, corner.temp) * 1e6)

    for nominal, output, predicted, difference in rows:
        label = f"step{round(nominal * 1e3)}"
        figure(f"column_{label}_mv", output * 1e3)
        figure(f"model_{label}_mv", predicted * 1e3)
        figure(f"agree_{label}_mv", difference * 1e3)
    figure("agree_mv", worst_difference(rows) * 1e3)

    figure("inl_g1_pct", inl)

    # the combined models' MIM figure, then the libs.ref subcircuit's
    for prefix, columns in (("row", results), ("row_libs_ref", results_libs_ref)):
        for quantity, unit in (("gain_error_g4", "pct"), ("gain_error_g1", "pct"),
                               ("offset_g4", "mv"), ("offset_g1", "mv")):
            values = np.array([r[f"{quantity}_{unit}"] for r in columns])
            mean, sigma = row.statistics(columns, f"{quantity}_{unit}")
            figure(f"{prefix}_{quantity}_mean_{unit}", mean)
            figure(f"{prefix}_{quantity}_sigma_{unit}", sigma)
            figure(f"{prefix}_{quantity}_worst_{unit}", values[np.argmax(np.abs(values))])
        figure(f"{prefix}_columns", len(columns))
        figure(f"{prefix}_yield_pct", row.yield_pct(columns))
        figure(f"{prefix}_whole_pct", row.whole_row_pct(columns))


def main():
    started = time.monotonic()
    try:
        corner = spice.corner_from_environment()
        sizes = devices.project_sizes()
        logs = spice.run_all(decks(corner), corner.folder)
        model, loop = build_model(logs)
        noise_uv = measure.noise_terms(logs["noise"])
        rows = agreement(model, transistor_readings(corner.folder))
        steps, samples, errors, inl = column.inl(model, 1)
        results = row.row(model, sizes)
        results_libs_ref = row.row(model, sizes, mim=devices.MIM_COEFFICIENT_LIBS_REF)

        write_csv(corner.folder / "agreement.csv",
                  ["step_v", "transistor_mv", "model_mv", "difference_mv"],
                  [(n, o * 1e3, p * 1e3, d * 1e3) for n, o, p, d in rows])
        write_csv(corner.folder / "inl_g1.csv", ["output_v", "error_mv", "error_pct"],
                  [(model.vcm + s, e * 1e3, e / column.FULL_SCALE * 100)
                   for s, e in zip(samples, errors)])
        write_csv(corner.folder / "model_columns.csv",
                  ["column", "gain_error_g1_pct", "gain_error_g4_pct", "offset_g1_mv",
                   "offset_g4_mv", "pass"],
                  [(k, r["gain_error_g1_pct"], r["gain_error_g4_pct"], r["offset_g1_mv"],
                    r["offset_g4_mv"], int(r["pass"])) for k, r in enumerate(results)])
        report(model, loop, noise_uv, rows, inl, results, results_libs_ref, corner)
    except (spice.SimulationError, terms.ModelError, devices.NetlistError, waves.WaveError,
            OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    waves.figure("bench_seconds", time.monotonic() - started)
    return 0


if __name__ == "__main__":
    sys.exit(main())
