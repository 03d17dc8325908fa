import os
from dataclasses import replace

import numpy as np
import pytest

from conftest import frame_record, write_record
from model import bench, column, devices, measure, row, spice, terms


def ideal_column(a0=1e12, cp=0.0, gbw=1e12, slew=1e15):
    """A column with no error terms but the ones a test switches on."""
    unit = 250e-15
    ranges = {4: column.Range(gain=4, cin=4 * unit, cf=unit, ctot=5 * unit + cp),
              1: column.Range(gain=1, cin=4 * unit, cf=4 * unit, ctot=8 * unit + cp)}
    levels = np.linspace(-1.0, 2.0, 16)
    return column.Column(levels=levels, a0=np.full_like(levels, a0), vos=0.0, gbw=gbw,
                         slew_rise=slew, slew_fall=slew, ranges=ranges)


# known answers

@pytest.mark.parametrize("gain", [1, 4])
def test_ideal_terms_give_exactly_cin_over_cf(gain):
    model = ideal_column()
    for step in (0.05, 0.3):
        assert column.sample_output(model, gain, step) == pytest.approx(gain * step, rel=1e-9)


def test_unequal_capacitors_set_the_gain():
    model = ideal_column()
    model.ranges[4] = replace(model.range(4), cin=1010e-15, cf=255e-15)
    assert column.sample_output(model, 4, 0.3) == pytest.approx(0.3 * 1010 / 255, rel=1e-9)
    assert column.gain_error(model, 4) == pytest.approx((1010 / 255 / 4 - 1) * 100, rel=1e-6)


@pytest.mark.parametrize("a0", [1e3, 4e3])
def test_finite_gain_loses_one_over_a0_beta(a0):
    model = ideal_column(a0=a0, cp=50e-15)
    beta = model.range(4).beta
    assert beta == pytest.approx(250 / 1300)
    loss = terms.loop_gain_loss(a0, beta)
    assert loss == pytest.approx(1 / (1 + a0 * beta))
    assert column.gain_error(model, 4) == pytest.approx(-100 * loss, rel=1e-6)


def test_linear_settling_leaves_exp_of_minus_t_over_tau():
    tau = 100e-9
    for time in (0.2e-6, 0.5e-6):
        assert terms.settling_left(0.01, time, 1e9, tau) == pytest.approx(0.01 * np.exp(-time / tau))


def test_slewing_comes_before_linear_settling():
    # 1 V at 10 V/us with tau 50 ns: slews 0.5 V in 50 ns, then settles from 0.5 V
    tau, rate = 50e-9, 10e6
    assert terms.slewing_time(1.0, rate, tau) == pytest.approx(50e-9)
    assert terms.settling_left(1.0, 30e-9, rate, tau) == pytest.approx(0.7)
    assert terms.settling_left(1.0, 250e-9, rate, tau) == pytest.approx(0.5 * np.exp(-4))
    assert terms.settling_left(-1.0, 250e-9, rate, tau) == pytest.approx(-0.5 * np.exp(-4))


def test_output_at_the_sample_has_settled_linearly():
    # tau = 1 / (2 pi beta GBW) = 31.8 ns at gain 4 with beta 0.2 and 25 MHz
    tau = terms.closed_loop_tau(0.2, 25e6)
    assert tau == pytest.approx(31.83e-9, rel=1e-3)
    model = replace(ideal_column(gbw=25e6), transfer_time=0.1e-6)
    assert model.range(4).beta == pytest.approx(0.2)
    assert column.transfer_output(model, 4, 0.25) == pytest.approx(1 - np.exp(-0.1e-6 / tau), rel=1e-9)


def test_rising_and_falling_outputs_use_their_own_slew_rate():
    # at 0.3 us a 1 V rise at 2 V/us has slewed 0.6 V, a fall at 20 V/us is done
    model = replace(ideal_column(), slew_rise=2e6, slew_fall=20e6, transfer_time=0.3e-6)
    assert column.transfer_output(model, 4, 0.25) == pytest.approx(0.6, rel=1e-6)
    assert column.transfer_output(model, 4, -0.25) == pytest.approx(-1.0, rel=1e-6)


def test_charge_on_sum_lowers_the_output():
    # 1 fC on 250 fF is 4 mV
    assert terms.injection_step(1e-15, 250e-15) == pytest.approx(-4e-3)
    model = ideal_column()
    model.ranges[4] = replace(model.range(4), charge=1e-15)
    assert column.output_offset(model, 4) == pytest.approx(-4e-3, rel=1e-9)
    assert column.output_offset(model, 1) == pytest.approx(0, abs=1e-12)


def test_dark_output_gives_back_its_charge():
    model = ideal_column(a0=2e3, cp=40e-15)
    found = column.with_charges(model, {4: 0.8e-3, 1: -0.3e-3})
    assert column.settled_output(found, 4, 0.0) == pytest.approx(0.8e-3, rel=1e-6)
    assert column.settled_output(found, 1, 0.0) == pytest.approx(-0.3e-3, rel=1e-6)


def test_input_needed_over_a_constant_and_a_sloped_gain():
    levels = np.array([0.2, 1.4])
    assert terms.input_needed(levels, [1e4, 1e4], 0.2, 1.0) == pytest.approx(0.8e-4)
    assert terms.input_needed(levels, [1e4, 1e4], 1.0, 0.2) == pytest.approx(-0.8e-4)
    # 1 / A0 from 1e-4 at 0.2 V to 3e-4 at 1.4 V: mean 2e-4 over 1.2 V
    assert terms.input_needed(levels, [1e4, 1e4 / 3], 0.2, 1.4) == pytest.approx(2.4e-4)


def test_inl_of_a_gain_that_falls_with_the_output():
    # 1 / A0 rises by c1 per volt, so the error is (Ctot / Cf) c1 x^2 / 2 on top of a line.
    # Its largest distance from the chord over X is (Ctot / Cf) c1 X^2 / 8.
    model = ideal_column()
    c1 = 1e-2
    model = replace(model, levels=np.array([0.1, 1.6]), a0=1 / np.array([1e-9, 1e-9 + 1.5 * c1]))
    _, _, errors, inl = column.inl(model, 1)
    expected = 2 * c1 * 0.3 ** 2 / 8
    assert np.max(np.abs(errors)) == pytest.approx(expected, rel=0.02)
    assert inl == pytest.approx(expected / 0.3 * 100, rel=0.02)


def test_sample_step_parts_from_two_levels_in_either_order():
    fixed, proportional = measure.sample_parts(0.0, -0.05e-3, 1.0, 0.15e-3)
    assert fixed == pytest.approx(-0.05e-3)
    assert proportional == pytest.approx(0.2e-3)
    assert measure.sample_parts(1.0, 0.15e-3, 0.0, -0.05e-3) == pytest.approx((fixed, proportional))
    assert terms.sample_step(1.2, 0.2, fixed, proportional) == pytest.approx(0.15e-3)


def test_noise_terms():
    # kT/C of 1 pF at 27 C is 64.4 uV
    assert terms.ktc_noise(1e-12, 27) == pytest.approx(64.36e-6, rel=1e-3)
    assert terms.stored_charge_noise(1e-12, 4e-12, 27) == pytest.approx(64.36e-6 / 2 * 4, rel=1e-3)
    assert terms.input_noise(300, 1600, 4) == pytest.approx(500)


def test_ota_offset_is_divided_by_the_loop_gain():
    # 2 mV over A0 = 1e4 and beta = 0.2 leaves 1 uV, against the offset
    assert terms.ota_residual(2e-3, 1e4, 0.2) == pytest.approx(-1e-6)
    model = ideal_column(a0=1e4, cp=0.0)
    shifted = replace(model, vos=2e-3)
    moved = column.output_offset(shifted, 4) - column.output_offset(model, 4)
    assert moved == pytest.approx(terms.ota_residual(2e-3, 1e4, 0.2), rel=1e-3)


def test_mismatch_sigmas():
    assert terms.capacitor_sigma(11.03, 11.03) == pytest.approx(0.0047 / 11.03)
    assert terms.threshold_sigma(3.4e-3, 1.2, 0.15) == pytest.approx(3.4e-3 / np.sqrt(0.18))
    assert terms.channel_charge(8.33e-15, 1.2, 0.15, 0.01) == pytest.approx(1.4994e-17)


# worst of several

def test_agreement_uses_the_measured_step():
    model = ideal_column()
    rows = bench.agreement(model, [(4, 0.3, 0.29, 1.16), (4, 0.1, 0.104, 0.416)])
    # the model reads the measured 0.29 V step, so it agrees exactly
    assert [r[0] for r in rows] == [0.3, 0.1]
    assert rows[0][2] == pytest.approx(1.16, rel=1e-9)
    assert rows[1][3] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_agreement_takes_the_largest_difference_of_either_sign(order):
    rows = [(0.0, 0.2e-3, 0.3e-3, 0.1e-3), (0.1, 0.4, 0.4015, 1.5e-3), (0.3, 1.2, 1.198, -2e-3)]
    assert bench.worst_difference([rows[k] for k in order]) == pytest.approx(2e-3)


def test_yield_counts_gain_and_offset_failures():
    good = {"pass": True}
    assert row.yield_pct([good, {"pass": False}, good, good]) == 75
    model = ideal_column()
    assert row.judge(model)["pass"]
    model.ranges[4] = replace(model.range(4), charge=1.75e-15)
    judged = row.judge(model)
    assert judged["offset_g4_mv"] == pytest.approx(-7.0)
    assert not judged["pass"]
    model = ideal_column()
    model.ranges[1] = replace(model.range(1), cf=1.012e-12)
    judged = row.judge(model)
    assert judged["gain_error_g1_pct"] == pytest.approx((1 / 1.012 - 1) * 100, rel=1e-6)
    assert not judged["pass"]


def test_row_draws_follow_the_kit_figures():
    sizes = devices.project_sizes()
    rng = np.random.default_rng(1)
    draws = [row.draw(rng, sizes) for _ in range(4000)]
    unit = 0.0047 / np.sqrt(sizes.cf.w * sizes.cf.l)
    assert np.std([d.cf_unit for d in draws]) == pytest.approx(unit, rel=0.05)
    az = 0.5 * row.COX * sizes.az.area * sizes.az.vt_sigma
    dummy = row.COX * sizes.az_dummy.area * sizes.az_dummy.vt_sigma
    assert np.std([d.az_charge for d in draws]) == pytest.approx(np.hypot(az, dummy), rel=0.05)


def test_az_charge_counts_both_halves_and_the_dummy():
    sizes = devices.project_sizes()
    rng = np.random.default_rng(3)
    draws = [row.draw(rng, sizes) for _ in range(4000)]
    nmos = 0.5 * row.COX * sizes.az.area * sizes.az.vt_sigma
    pmos = 0.5 * row.COX * sizes.az_pmos.area * sizes.az_pmos.vt_sigma
    dummy = row.COX * sizes.az_dummy.area * sizes.az_dummy.vt_sigma
    expected = np.sqrt(nmos ** 2 + pmos ** 2 + dummy ** 2)
    assert np.std([d.az_charge for d in draws]) == pytest.approx(expected, rel=0.05)


def test_cin_units_are_drawn_apart():
    sizes = devices.project_sizes()
    rng = np.random.default_rng(4)
    units = np.array([row.draw(rng, sizes).cin_units for _ in range(4000)])
    sigma = 0.0047 / np.sqrt(sizes.cin[0].w * sizes.cin[0].l)
    # one normal for all four units would give the sum 4 sigma, not 2
    assert np.std(units.sum(axis=1)) == pytest.approx(2 * sigma, rel=0.06)
    assert abs(np.corrcoef(units[:, 0], units[:, 1])[0, 1]) < 0.06
    assert np.std(units[:, 3]) == pytest.approx(sigma, rel=0.06)


@pytest.mark.parametrize("mim", [devices.MIM_COEFFICIENT, devices.MIM_COEFFICIENT_LIBS_REF])
def test_mim_figure_sets_the_unit_sigma(mim):
    sizes = devices.project_sizes()
    rng = np.random.default_rng(5)
    draws = [row.draw(rng, sizes, mim) for _ in range(4000)]
    unit = mim / np.sqrt(sizes.cf.w * sizes.cf.l)
    assert np.std([d.cf_unit for d in draws]) == pytest.approx(unit, rel=0.05)


def test_every_column_of_a_row_has_its_own_draw():
    model = ideal_column(a0=1e4, cp=70e-15)
    results = row.row(model, devices.project_sizes(), columns=16)
    for quantity in ("gain_error_g4_pct", "gain_error_g1_pct", "offset_g4_mv"):
        assert len({r[quantity] for r in results}) == 16


def test_range_units_join_cf_at_gain_one_only():
    model = ideal_column()
    unit = model.range(4).cin / 4
    mismatch = row.Mismatch(cin_units=np.zeros(4), cf_unit=0.0, range_units=np.array([0.01, 0.0, 0.0]),
                            az_charge=0.0, vos=0.0)
    moved = row.apply(model, mismatch)
    assert moved.range(4).cf == pytest.approx(unit, rel=1e-12)
    assert moved.range(4).cin == pytest.approx(4 * unit, rel=1e-12)
    assert moved.range(1).cf == pytest.approx(4 * unit + 0.01 * unit, rel=1e-12)
    mismatch = replace(mismatch, range_units=np.zeros(3), cin_units=np.array([0.01, 0.0, 0.0, 0.0]))
    moved = row.apply(model, mismatch)
    for gain in (1, 4):
        assert moved.range(gain).cin == pytest.approx(4 * unit + 0.01 * unit, rel=1e-12)


@pytest.mark.parametrize("mean", [0.5, -0.5])
def test_chance_outside_a_limit(mean):
    # 2 sigma to the near bound and 6 to the far one, on either side
    assert row.outside(mean, 0.25, 1.0) == pytest.approx(0.0227501 + 9.9e-10, rel=1e-5)
    assert row.outside(mean, 0.0, 1.0) == 0.0
    assert row.outside(2 * mean, 0.0, 0.9) == 1.0


def test_whole_row_chance_from_the_margins():
    # gain error of mean 0.5 and sigma 0.25 % in the gain-4 range alone: a column
    # misses with 2.28 %, so a row of 4 passes whole with 0.9772 ** 4. Two values
    # 0.25 / sqrt(2) either side of the mean have that sample sigma.
    values = 0.5 + 0.25 / np.sqrt(2) * np.array([-1.0, 1.0])
    results = [{"gain_error_g4_pct": v, "offset_g4_mv": 0.0, "pass": True} for v in values]
    assert row.whole_row_pct(results, columns=4) == pytest.approx(100 * (1 - 0.0227501) ** 4,
                                                                  rel=1e-5)
    wide = [{"gain_error_g4_pct": v, "offset_g4_mv": 0.0} for v in 0.5 + 0.5 * np.array([-1.0, 1.0])]
    assert row.whole_row_pct(wide, columns=4) < row.whole_row_pct(results, columns=4)
    with pytest.raises(terms.ModelError):
        row.whole_row_pct([])
    with pytest.raises(terms.ModelError):
        row.whole_row_pct(results[:1])


def test_row_is_repeatable_with_its_seed():
    model = ideal_column(a0=1e4, cp=70e-15)
    sizes = devices.project_sizes()
    first = row.row(model, sizes, columns=8)
    assert row.row(model, sizes, columns=8) == first
    assert row.row(model, sizes, columns=8, seed=2) != first


# netlists and logs

NETWORK = """.subckt cds_network col sum vss
xcin1 sum a sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin2 sum a sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin3 sum a sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcin4 sum a sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcf sum b sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcr1 c d sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcr2 c d sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcr3 c d sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xaz_n sum az out vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xaz_p sum az_bar out vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
xaz_dummy sum az_bar sum vss sky130_fd_pr__nfet_01v8 w=0.57 l=0.15
.ends cds_network
"""
OTA = """.subckt ota inp inn out vdd vss
xinn1 a inn t t sky130_fd_pr__pfet_01v8 w=10 l=0.5
xinp1 b inp t t sky130_fd_pr__pfet_01v8 w=10 l=0.5
xtopl1 c g vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=1
xtopr1 d g vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=1
xbotl1 e m vss vss sky130_fd_pr__nfet_01v8 w=7 l=4 $ comment w=99
xbotr1 f m vss vss sky130_fd_pr__nfet_01v8 w=7 l=4
.ends ota
"""


def test_sizes_read_from_the_netlists():
    sizes = devices.column_sizes(NETWORK, OTA)
    assert (sizes.az.w, sizes.az.l, sizes.az.model) == (1.2, 0.15, "nfet_01v8")
    assert sizes.az.vt_sigma == pytest.approx(3.4e-3 / np.sqrt(0.18))
    assert sizes.ota_pairs[2][0][0].w == 7
    assert len(sizes.cin) == 4 and len(sizes.range_units) == 3


@pytest.mark.parametrize("broken", [
    NETWORK.replace("xaz_dummy sum az_bar sum vss sky130_fd_pr__nfet_01v8 w=0.57 l=0.15\n", ""),
    NETWORK.replace("xcin4 sum a sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03\n", ""),
    NETWORK.replace("w=1.2 l=0.15", "w=1.2"),
    NETWORK.replace("w=1.2 l=0.15", "w=-1.2 l=0.15"),
    NETWORK.replace(".subckt cds_network", ".subckt other"),
])
def test_garbled_netlist_fails(broken):
    with pytest.raises(devices.NetlistError):
        devices.column_sizes(broken, OTA)


def test_unknown_device_has_no_threshold_sigma():
    with pytest.raises(devices.NetlistError):
        devices.Device("x1", "nfet_g5v0d10v5", 1, 1).vt_sigma


def open_loop_log(levels=range(150, 1451, 50), shift=0.0):
    lines = []
    for level in levels:
        lines += [f"out_v_{level} = {level / 1000 + shift:.6f}",
                  f"vdiff_uv_{level} = {10 + level / 100:.6g}", f"a0_db_{level} = 100"]
    return "\n".join(lines) + "\na0_db = 100\ngbw_mhz = 17.2\n"


def test_open_loop_reads_its_table():
    found = measure.open_loop(open_loop_log())
    assert found["gbw"] == pytest.approx(17.2e6)
    assert found["vos"] == pytest.approx(12e-6)
    assert found["a0"] == pytest.approx(np.full(27, 1e5))
    assert found["levels"][[0, -1]] == pytest.approx([0.15, 1.45])


@pytest.mark.parametrize("log", [
    open_loop_log(shift=0.02),
    open_loop_log(levels=range(150, 1201, 50)),
    open_loop_log().replace("gbw_mhz = 17.2", "gbw_mhz = nan"),
    open_loop_log().replace("gbw_mhz = 17.2\n", ""),
    open_loop_log() + "gbw_mhz = 17.2\n",
    open_loop_log().replace("a0_db_800 = 100", "a0_db_800 = lots"),
    open_loop_log().replace("a0_db_800 = 100\n", ""),
    open_loop_log().replace("a0_db_800 = 100", "a0_db_800 = -3"),
    "",
], ids=["missed level", "short sweep", "nan", "no gbw", "gbw twice", "word", "missing gain",
        "gain below one", "empty"])
def test_garbled_open_loop_fails(log):
    with pytest.raises(spice.SimulationError):
        measure.open_loop(log)


G2 = "cin_g2_ff = 1020\ncf_g2_ff = 510\nctot_g2_ff = 1600\nhold_g2_ppm = 500\n"


@pytest.mark.parametrize("log", [
    "cin_g4_ff = 1021\ncf_g4_ff = 256\nctot_g4_ff = 1350\ncin_g1_ff = 1022\ncf_g1_ff = 1023\n" + G2,
    "cin_g4_ff = 1021\ncf_g4_ff = 256\nctot_g4_ff = 1200\ncin_g1_ff = 1022\ncf_g1_ff = 1023\nctot_g1_ff = 2130\n" + G2,
    "cin_g4_ff = 1021\ncf_g4_ff = -256\nctot_g4_ff = 1350\ncin_g1_ff = 1022\ncf_g1_ff = 1023\nctot_g1_ff = 2130\n" + G2,
    "cin_g4_ff = 1021\ncf_g4_ff = 256\nctot_g4_ff = 1350\ncin_g1_ff = 1022\ncf_g1_ff = 1023\nctot_g1_ff = 2130\n"
    "hold_g4_ppm = 630\nhold_g1_ppm = 410\n",
], ids=["missing", "too small a total", "negative", "no gain 2"])
def test_capacitances_that_do_not_add_up_fail(log):
    with pytest.raises(spice.SimulationError):
        measure.capacitances(log)


HOLD = "hold_g4_ppm = 630\nhold_g1_ppm = 410\nhold_g2_ppm = 500\n"


def test_capacitances_make_the_ratio():
    log = ("cin_g4_ff = 1020\ncf_g4_ff = 255\nctot_g4_ff = 1345\n"
           "cin_g2_ff = 1020\ncf_g2_ff = 510\nctot_g2_ff = 1600\n"
           "cin_g1_ff = 1020\ncf_g1_ff = 1020\nctot_g1_ff = 2110\n" + HOLD)
    ranges = measure.capacitances(log)
    assert ranges[4].ratio == pytest.approx(4.0)
    assert ranges[2].ratio == pytest.approx(2.0)
    assert ranges[2].beta == pytest.approx(510 / 1600)
    assert ranges[4].beta == pytest.approx(255 / 1345)
    assert ranges[1].ratio == pytest.approx(1.0)
    assert ranges[4].hold_coupling == pytest.approx(630e-6)
    assert ranges[1].hold_coupling == pytest.approx(410e-6)


@pytest.mark.parametrize("hold", ["hold_g4_ppm = 630\n", HOLD.replace("630", "-630"),
                                  HOLD.replace("630", "20000")], ids=["missing", "negative", "large"])
def test_held_input_share_must_be_read_and_small(hold):
    log = ("cin_g4_ff = 1020\ncf_g4_ff = 255\nctot_g4_ff = 1345\n"
           "cin_g2_ff = 1020\ncf_g2_ff = 510\nctot_g2_ff = 1600\n"
           "cin_g1_ff = 1020\ncf_g1_ff = 1020\nctot_g1_ff = 2110\n" + hold)
    with pytest.raises(spice.SimulationError):
        measure.capacitances(log)


@pytest.mark.parametrize("coupling", [6.3e-4, 1.2e-3])
def test_held_input_coupling_raises_the_gain(coupling):
    # out = G step / (1 - k Ctot / Cf): 0.63e-3 of the output on the held input
    # at Ctot / Cf = 5 lifts gain 4 by 0.316 %
    model = ideal_column()
    model.ranges[4] = replace(model.range(4), hold_coupling=coupling)
    expected = 4 / (1 - 5 * coupling)
    assert column.sample_output(model, 4, 0.3) == pytest.approx(0.3 * expected, rel=1e-9)
    assert column.gain_error(model, 4) == pytest.approx((expected / 4 - 1) * 100, rel=1e-6)
    assert column.gain_error(model, 1) == pytest.approx(0.0, abs=1e-9)


def test_frame_gives_dark_outputs_and_sample_parts():
    log = ("dark_g4_mv = 0.25\ndark_g2_mv = 0.15\ndark_g1_mv = 0.08\nsample_dark_level_v = 0.0\n"
           "sample_lit_level_v = 1.0\nsample_dark_step_mv = -0.06\nsample_lit_step_mv = 0.01\n")
    found = measure.frame(log)
    assert found["darks"] == pytest.approx({4: 0.25e-3, 2: 0.15e-3, 1: 0.08e-3})
    assert found["sample_fixed"] == pytest.approx(-0.06e-3)
    assert found["sample_proportional"] == pytest.approx(0.07e-3)
    with pytest.raises(spice.SimulationError):
        measure.frame(log.replace("sample_lit_level_v = 1.0", "sample_lit_level_v = 0.05"))


def test_slew_rates_must_be_positive():
    assert measure.slew("slew_rise_v_per_us = 13\nslew_fall_v_per_us = 14\n")["slew_fall"] == 14e6
    with pytest.raises(spice.SimulationError):
        measure.slew("slew_rise_v_per_us = 13\nslew_fall_v_per_us = -14\n")


def test_noise_terms_must_converge():
    log = "".join(f"az_charge_uv_{s} = {v}\ntransfer_out_uv_{s} = {2 * v}\n"
                  for s, v in (("100meg", 180), ("1g", 200), ("10g", 201), ("100g", 201.1)))
    assert measure.noise_terms(log) == {"az_charge_uv": 201.1, "transfer_out_uv": 402.2}
    with pytest.raises(spice.SimulationError):
        measure.noise_terms(log.replace("az_charge_uv_100g = 201.1", "az_charge_uv_100g = 230"))


@pytest.mark.parametrize("status, log", [
    (1, "all fine\n"),
    (0, "Error: no such vector rise_low\n"),
    (0, " meas tran tx when v(a)=2 rise=1 failed!\nError: measure  tx  when(WHEN) : out of interval\n"),
    (0, "doAnalyses: TRAN:  Timestep too small; time = 1e-06\n"),
    (0, "could not find a valid modelname\n"),
    (-9, ""),
    (-15, "Circuit: A title\n"),
    (0, "Warning: singular matrix:  check node xcolumn.sum\n"),
], ids=["exit status", "missing vector", "failed measure", "time step", "model", "killed",
        "terminated", "singular matrix"])
def test_failed_runs_are_caught(status, log):
    with pytest.raises(spice.SimulationError):
        spice.check("deck", status, log)


def test_quiet_run_passes():
    spice.check("deck", 0, "Note: Dynamic gmin stepping completed\nWarning: IKR too small\n")


def test_printed_value_is_read_once():
    assert spice.printed("a = 1\nb = 2.5e-3\n", "b") == 2.5e-3
    for log in ("b = 1\nb = 2\n", "a = 1\n", "b = lots\n", "b = inf\n"):
        with pytest.raises(spice.SimulationError):
            spice.printed(log, "b")


def test_compose_drops_the_cells_and_keeps_the_bench_parts(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cds_core a b\n.ends cds_core\n")
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    corner = spice.Corner("tt", 1.8, 27, header, netlist, tmp_path)
    (tmp_path / "core.spice").write_text(".subckt cds_core a b\n.ends\n")
    (tmp_path / "load.spice").write_text(".subckt load a\n.ends\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("A title\n.include core.spice\n.include load.spice\n"
                    ".model x d_cosim sim_args=[\"$ROOT/build/rtl/a.vvp\"]\n.end\n")
    text = spice.compose(deck, corner, {"d1": 0.1})
    lines = text.splitlines()
    assert lines[:4] == ["A title", f".include {header}", f".include {netlist}", ".param d1=0.1"]
    assert f".include {tmp_path / 'load.spice'}" in lines
    assert not any("core.spice" in line for line in lines)
    assert f"{spice.ROOT}/build/rtl/a.vvp" in text


@pytest.mark.parametrize("body", ["Title\n.include missing.spice\n", "* no title\n"])
def test_compose_refuses_a_broken_deck(tmp_path, body):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    corner = spice.Corner("tt", 1.8, 27, netlist, netlist, tmp_path)
    deck = tmp_path / "deck.sp"
    deck.write_text(body)
    with pytest.raises(spice.SimulationError):
        spice.compose(deck, corner)


def test_corner_needs_signoff():
    with pytest.raises(spice.SimulationError):
        spice.corner_from_environment({"SIGNOFF_CORNER": "tt"})


# transistor readings

def full_speed(record):
    record["lp_q"] = np.zeros_like(record["time"])
    return record


def test_column_readings_skip_the_warm_up_and_read_the_step():
    record = full_speed(frame_record([(4, 0.55, 0.55, 0.2001), (4, 0.55, 0.45, 0.599),
                                      (4, 0.55, 0.25, 1.397)]))
    readings = measure.column_readings(record)
    assert [r[:2] for r in readings] == [(4, False), (4, False)]
    assert readings[0][2] == pytest.approx(0.1)
    assert readings[0][3] == pytest.approx(0.399)
    assert readings[1][2] == pytest.approx(0.3)
    assert readings[1][3] == pytest.approx(1.197)


def test_transistor_readings_need_every_frame(tmp_path):
    for name in bench.COLUMN_RUNS:
        (tmp_path / name).mkdir()
        write_record(tmp_path / name / "column.dat", full_speed(
            frame_record([(4, 0.55, 0.55, 0.2), (4, 0.55, 0.45, 0.6), (4, 0.55, 0.35, 1.0)])))
    assert [r[1] for r in bench.transistor_readings(tmp_path)] == [0.0, 0.1, 0.2, 0.3]
    write_record(tmp_path / "column_lit" / "column.dat",
                 full_speed(frame_record([(4, 0.55, 0.55, 0.2), (4, 0.55, 0.45, 0.6)])))
    with pytest.raises(spice.SimulationError):
        bench.transistor_readings(tmp_path)


def test_transistor_readings_refuse_gain_one(tmp_path):
    for name in bench.COLUMN_RUNS:
        (tmp_path / name).mkdir()
        write_record(tmp_path / name / "column.dat", full_speed(
            frame_record([(1, 0.55, 0.55, 0.2), (1, 0.55, 0.45, 0.3), (1, 0.55, 0.35, 0.4)])))
    with pytest.raises(spice.SimulationError):
        bench.transistor_readings(tmp_path)


def test_gain_two_run_refuses_a_gain_four_frame(tmp_path):
    (tmp_path / "column_g2").mkdir()
    plan = [(2, 0.55, 0.55, 0.2), (2, 0.55, 0.45, 0.4), (2, 0.55, 0.35, 0.6), (2, 0.55, 0.25, 0.8)]
    write_record(tmp_path / "column_g2" / "column.dat", full_speed(frame_record(plan)))
    readings = bench.transistor_readings(tmp_path, bench.G2_RUNS)
    assert [(r[0], r[1]) for r in readings] == [(2, 0.1), (2, 0.2), (2, 0.3)]
    assert readings[2][2] == pytest.approx(0.3)
    plan[2] = (4, 0.55, 0.35, 1.0)
    write_record(tmp_path / "column_g2" / "column.dat", full_speed(frame_record(plan)))
    with pytest.raises(spice.SimulationError):
        bench.transistor_readings(tmp_path, bench.G2_RUNS)


def test_low_power_run_refuses_full_speed_frames(tmp_path):
    (tmp_path / "column_lp").mkdir()
    plan = [(4, 0.55, 0.55, 0.2), (4, 0.55, 0.45, 0.6), (4, 0.55, 0.35, 1.0), (4, 0.55, 0.25, 1.4)]
    write_record(tmp_path / "column_lp" / "column.dat", full_speed(frame_record(plan)))
    with pytest.raises(spice.SimulationError):
        bench.transistor_readings(tmp_path, bench.LP_RUNS)


def test_missing_column_record_fails(tmp_path):
    from readout import waves
    with pytest.raises(waves.WaveError):
        bench.transistor_readings(tmp_path)


@pytest.mark.parametrize("script", ["echo 'a = 1'\nkill -9 $$\n",
                                    "echo 'a = 1'\necho 'singular matrix' >&2\n"],
                         ids=["killed", "singular matrix"])
def test_run_fails_on_a_broken_simulation(tmp_path, monkeypatch, script):
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text("#!/bin/sh\n" + script)
    (fake / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}:{os.environ['PATH']}")
    with pytest.raises(spice.SimulationError):
        spice.run("deck", "A title\n.end\n", tmp_path)


# gain 2 and the low-power speed

def three_range_column(**kwargs):
    model = ideal_column(**kwargs)
    unit = model.range(4).cin / 4
    cp = model.range(4).ctot - 5 * unit
    model.ranges[2] = column.Range(gain=2, cin=4 * unit, cf=2 * unit, ctot=6 * unit + cp)
    return model


def test_gain_two_is_cin_over_two_units():
    model = three_range_column()
    for step in (0.1, 0.3):
        assert column.sample_output(model, 2, step) == pytest.approx(2 * step, rel=1e-9)
    assert column.gain_error(model, 2) == pytest.approx(0.0, abs=1e-9)


def test_first_range_unit_joins_cf_at_gains_two_and_one():
    model = three_range_column()
    unit = model.range(4).cin / 4
    mismatch = row.Mismatch(cin_units=np.zeros(4), cf_unit=0.0,
                            range_units=np.array([0.01, 0.02, 0.04]), az_charge=0.0, vos=0.0)
    moved = row.apply(model, mismatch)
    assert moved.range(4).cf == pytest.approx(unit, rel=1e-12)
    assert moved.range(2).cf == pytest.approx(2 * unit + 0.01 * unit, rel=1e-12)
    assert moved.range(1).cf == pytest.approx(4 * unit + 0.07 * unit, rel=1e-12)


def test_range_units_are_taken_in_name_order():
    sizes = devices.project_sizes()
    assert [d.name for d in sizes.range_units] == ["xcr1", "xcr2", "xcr3"]


def test_row_judges_every_range():
    results = row.row(three_range_column(a0=1e4, cp=70e-15), devices.project_sizes(), columns=4)
    assert {"gain_error_g2_pct", "offset_g2_mv"} <= set(results[0])


def test_low_power_settles_like_full_speed_at_half_gbw_over_twice_the_time():
    # exp(-t / tau) is unchanged when tau and t both double
    model = three_range_column(gbw=2e6)
    slow = column.at_low_power(model, model.levels, model.a0, model.vos, 1e6,
                               model.slew_rise, model.slew_fall)
    assert slow.transfer_time == pytest.approx(2e-6)
    assert slow.ranges == model.ranges
    for gain in (1, 2, 4):
        full = column.sample_output(model, gain, 0.3)
        assert full < 0.3 * gain * 0.999
        assert column.sample_output(slow, gain, 0.3) == pytest.approx(full, rel=1e-9)
    halved = column.at_low_power(model, model.levels, model.a0, model.vos, 0.5e6,
                                 model.slew_rise, model.slew_fall)
    assert column.sample_output(halved, 4, 0.3) < column.sample_output(model, 4, 0.3)


def test_charges_need_a_dark_output_in_every_range():
    with pytest.raises(terms.ModelError):
        column.with_charges(three_range_column(), {4: 0.0, 1: 0.0})
