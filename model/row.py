"""Mismatch of a row of columns and its yield."""

from dataclasses import dataclass, replace

import numpy as np

from model import devices, terms
from model.column import gain_error, output_offset

COLUMNS = 1024
SEED = 20261

# thin-oxide capacitance of the kit's 1.8 V devices (toxe 4.148 nm), F/um2
COX = 3.9 * 8.854e-12 / 4.148e-9 * 1e-12

# pass bounds of one column
GAIN_ERROR_PCT = 1.0
OFFSET_MV = 6.0


@dataclass
class Mismatch:
    cin_units: np.ndarray   # relative deviation of each Cin unit
    cf_unit: float
    range_units: np.ndarray
    az_charge: float        # charge on sum from the S_az pair's thresholds, C
    vos: float              # OTA input offset, V


def draw(rng, sizes, mim=devices.MIM_COEFFICIENT):
    """One column's mismatch from the kit's figures for the drawn sizes."""
    def unit(device):
        return terms.capacitor_sigma(device.w, device.l, mim)

    cin_units = np.array([unit(d) for d in sizes.cin]) * rng.standard_normal(len(sizes.cin))
    cf_unit = unit(sizes.cf) * rng.standard_normal()
    range_units = (np.array([unit(d) for d in sizes.range_units])
                   * rng.standard_normal(len(sizes.range_units)))

    # Half of S_az's channel goes to sum when it opens; the dummy takes its whole
    # channel from sum. A higher threshold means fewer electrons either way. The
    # pmos half barely conducts at the auto-zero level, so counting half of a full
    # channel's threshold term for it overstates its share.
    shift_switch = sizes.az.vt_sigma * rng.standard_normal()
    shift_pmos = sizes.az_pmos.vt_sigma * rng.standard_normal()
    shift_dummy = sizes.az_dummy.vt_sigma * rng.standard_normal()
    az_charge = (0.5 * terms.channel_charge(COX, sizes.az.w, sizes.az.l, shift_switch)
                 - 0.5 * terms.channel_charge(COX, sizes.az_pmos.w, sizes.az_pmos.l, shift_pmos)
                 - terms.channel_charge(COX, sizes.az_dummy.w, sizes.az_dummy.l, shift_dummy))

    # every matched pair of the OTA counts at its whole threshold difference
    vos = 0.0
    for side_a, side_b in sizes.ota_pairs:
        for side, sign in ((side_a, 1), (side_b, -1)):
            area = sum(d.area for d in side)
            vos += sign * devices.A_VT[side[0].model] / np.sqrt(area) * rng.standard_normal()
    return Mismatch(cin_units, cf_unit, range_units, az_charge, vos)


def apply(column, mismatch):
    """The column with one draw of mismatch on its capacitors, S_az charge and OTA offset."""
    ranges = {}
    for gain, stage in column.ranges.items():
        unit = column.range(4).cin / 4
        cin = unit * np.sum(mismatch.cin_units)
        cf = unit * mismatch.cf_unit
        # r1 joins Cf at gains 2 and 1, r2 and r3 at gain 1
        if gain == 2:
            cf += unit * mismatch.range_units[0]
        elif gain == 1:
            cf += unit * np.sum(mismatch.range_units)
        ranges[gain] = replace(stage, cin=stage.cin + cin, cf=stage.cf + cf,
                               ctot=stage.ctot + cin + cf, charge=stage.charge + mismatch.az_charge)
    return replace(column, ranges=ranges, vos=column.vos + mismatch.vos)


def judge(column):
    """Gain errors and output offsets of a column in every range, and whether it passes."""
    result = {}
    for gain in sorted(column.ranges):
        result[f"gain_error_g{gain}_pct"] = gain_error(column, gain)
        result[f"offset_g{gain}_mv"] = output_offset(column, gain) * 1e3
    result["pass"] = all(abs(result[f"gain_error_g{g}_pct"]) <= GAIN_ERROR_PCT
                         and abs(result[f"offset_g{g}_mv"]) <= OFFSET_MV for g in column.ranges)
    return result


def row(column, sizes, columns=COLUMNS, seed=SEED, mim=devices.MIM_COEFFICIENT):
    """Every column of a row, each with its own draw from one fixed seed."""
    rng = np.random.default_rng(seed)
    return [judge(apply(column, draw(rng, sizes, mim))) for _ in range(columns)]


def yield_pct(results):
    if not results:
        raise terms.ModelError("no columns to judge")
    return 100 * sum(r["pass"] for r in results) / len(results)


def statistics(results, quantity):
    """Mean and sigma of one figure over the row's columns."""
    if len(results) < 2:
        raise terms.ModelError("a row needs at least two columns for a sigma")
    values = np.array([r[quantity] for r in results])
    return float(values.mean()), float(values.std(ddof=1))


def outside(mean, sigma, limit):
    """Chance that a normal figure lies outside +-limit."""
    if sigma <= 0:
        return 0.0 if abs(mean) <= limit else 1.0
    return terms.normal_tail((limit - mean) / sigma) + terms.normal_tail((limit + mean) / sigma)


def whole_row_pct(results, columns=COLUMNS):
    """Chance that every column of a row passes, from each figure's mean and sigma.

    Each figure is taken as normal and the figures of a column as independent, so a
    column passes with the product of their chances.
    """
    if not results:
        raise terms.ModelError("no columns to judge")
    column_pass = 1.0
    for quantity in results[0]:
        if quantity.startswith("gain_error_g"):
            limit = GAIN_ERROR_PCT
        elif quantity.startswith("offset_g"):
            limit = OFFSET_MV
        else:
            continue
        mean, sigma = statistics(results, quantity)
        column_pass *= 1.0 - outside(mean, sigma, limit)
    return 100 * column_pass ** columns
