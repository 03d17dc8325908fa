import numpy as np
import pytest

from conftest import PERIOD, VDD, frame_record, write_record
from readout import row, waves

LEVEL = 0.55

# HOLD of the synthetic frames runs from 1.5 us (az falls) to 3.5 us (adc_track rises)
IN_HOLD = (1.9e-6, 3.3e-6)


def row_record(outputs=None, swings=None, currents=None, tap=20e-6, bias_row=10.5e-6,
               lp_currents=None, lp_tap=10e-6):
    """Three gain-4 frames of every measured column, with lp set through frame 0.

    outputs: {column: three outputs above VCM}, dark level 0 by default
    swings: {column: three column swings}, full scale in frame 2 for the lit ones
    currents: {column: {name: A}} for supply, sink and tail
    lp_currents: the same in frame 0, half of the defaults unless given
    """
    outputs = outputs or {}
    swings = swings or {}
    currents = currents or {}
    lp_currents = lp_currents or {}
    record = None
    for column in row.MIDDLE + (row.EDGE,):
        lit = column in row.MIDDLE and column != row.DARK
        swing = swings.get(column, (0.0, 0.0, row.FULL_SCALE if lit else 0.0))
        output = outputs.get(column, (4 * swing[0], 4 * swing[1], 4 * swing[2]))
        plan = [(4, LEVEL, LEVEL - s, 0.2 + o) for s, o in zip(swing, output)]
        one = frame_record(plan)
        if record is None:
            record = {name: one[name] for name in ("time", "az", "adc_track", "range1_q", "range0_q", "vcm")}
        record[f"col{column}"] = one["col"]
        record[f"sample{column}"] = one["sample"]
        values = {"supply": 76.5e-6, "sink": 5e-6, "tail": 2.5e-6, **currents.get(column, {})}
        lp_values = {"supply": 38e-6, "sink": 2.5e-6, "tail": 1.25e-6, **lp_currents.get(column, {})}
        in_lp = one["time"] < PERIOD
        for name, value in values.items():
            record[f"{name}{column}"] = np.where(in_lp, lp_values[name], value)
    time = record["time"]
    record["lp"] = np.where(time < 3.6e-6, VDD, 0.0)
    record["tap7"] = np.where(time < PERIOD, lp_tap, tap)
    record["tap15"] = np.where(time < PERIOD, lp_tap, tap)
    record["row"] = np.full_like(time, bias_row)
    record["vdd_feed"] = np.full_like(time, VDD)
    record["vdd_middle"] = np.full_like(time, VDD - 0.012)
    record["vss_middle"] = np.full_like(time, 0.011)
    record["vdd_edge"] = np.full_like(time, VDD - 0.001)
    record["vss_edge"] = np.full_like(time, 0.0009)
    # phase line near the driver, at the middle and at the far end: az falls at
    # 1.5 us into each frame, over 4, 10 and 30 ns from 100 % to 0 %
    local = np.mod(time, PERIOD)
    for name, fall in (("az_near", 4e-9), ("az", 10e-9), ("az_far", 30e-9)):
        ramp = np.clip((local - 1.5e-6) / fall + 0.5, 0, 1)
        record[name] = VDD * np.where(local < 1.0e-6, 1.0, 1 - ramp)
    return record


def figures(capsys):
    return {k: float(v) for k, v in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


# crosstalk

def test_crosstalk_is_the_dark_columns_move_into_the_lit_frame():
    record = row_record(outputs={row.DARK: (0.0, 0.0005, 0.0012)})
    found = row.readings(record, row.DARK)
    assert row.crosstalk(found) == pytest.approx(0.0007, abs=1e-7)


@pytest.mark.parametrize("dark, lit, signed", [(0.0005, 0.0012, 0.7), (0.0012, 0.0005, -0.7)])
def test_crosstalk_of_either_sign_prints_its_size(run_dir, capsys, dark, lit, signed):
    write_record(run_dir / "row.dat", row_record(outputs={row.DARK: (0.0, dark, lit)}))
    assert row.main([]) == 0
    printed = figures(capsys)
    assert printed["crosstalk_mv"] == pytest.approx(0.7, abs=1e-3)
    assert printed["crosstalk_signed_mv"] == pytest.approx(signed, abs=1e-3)


def test_crosstalk_is_read_at_the_adc_sample():
    # the held sample of the lit frame shows frame 1's value until transfer
    # starts, so a read there would give no crosstalk at all
    record = row_record(outputs={row.DARK: (0.0, 0.0, 0.0009)})
    found = row.readings(record, row.DARK)
    assert row.crosstalk(found) == pytest.approx(0.0009, abs=1e-7)


def test_crosstalk_is_read_against_the_vcm_source():
    # the readout takes VCM from the bench's source, so a source at 0.201 V
    # in the lit frame alone moves the reading by -1 mV
    record = row_record()
    record["vcm"] = np.where(record["time"] > 2 * PERIOD, 0.201, 0.2)
    found = row.readings(record, row.DARK)
    assert row.crosstalk(found) == pytest.approx(-0.001, abs=1e-7)


def test_lit_frame_without_light_fails():
    swings = {column: (0.0, 0.0, 0.0) for column in row.MIDDLE}
    record = row_record(swings=swings)
    found = {column: row.readings(record, column) for column in row.MIDDLE + (row.EDGE,)}
    with pytest.raises(waves.WaveError, match="lit frame"):
        row.check_stimulus(found)


def test_lit_dark_column_fails():
    record = row_record(swings={row.DARK: (0.0, 0.0, row.FULL_SCALE)})
    found = {column: row.readings(record, column) for column in row.MIDDLE + (row.EDGE,)}
    with pytest.raises(waves.WaveError, match="dark"):
        row.check_stimulus(found)


def test_light_in_the_dark_frame_fails():
    record = row_record(swings={249: (0.0, row.FULL_SCALE, row.FULL_SCALE)})
    found = {column: row.readings(record, column) for column in row.MIDDLE + (row.EDGE,)}
    with pytest.raises(waves.WaveError, match="dark frame"):
        row.check_stimulus(found)


def test_gain_one_frame_fails():
    record = row_record()
    record["range1_q"] = np.where(record["time"] < PERIOD, 0.0, VDD)
    with pytest.raises(waves.WaveError, match="gain 4"):
        row.readings(record, row.DARK)


def test_two_frames_are_not_enough():
    record = row_record()
    keep = record["time"] < 2 * PERIOD + 0.1e-6
    short = {name: values[keep] for name, values in record.items()}
    with pytest.raises(waves.WaveError, match="frames"):
        row.readings(short, row.DARK)


# bias spread

def test_class_ab_current_is_the_supply_less_the_vbp_units():
    record = row_record()
    window = row.hold_window(row.readings(record, row.DARK)[row.DARK_FRAME])
    currents = row.bias_currents(record, row.DARK, window)
    assert currents["sink"] == pytest.approx(5e-6)
    assert currents["tail"] == pytest.approx(9 * 2.5e-6)
    assert currents["output"] == pytest.approx(76.5e-6 - 17 * 2.5e-6)


def test_currents_are_taken_in_hold():
    # 40 uA more in every other part of the frame leaves HOLD's mean alone
    record = row_record()
    local = np.mod(record["time"], PERIOD)
    outside = (local < IN_HOLD[0] - 0.2e-6) | (local > IN_HOLD[1] + 0.15e-6)
    record[f"supply{row.DARK}"] = record[f"supply{row.DARK}"] + 40e-6 * outside
    window = row.hold_window(row.readings(record, row.DARK)[row.DARK_FRAME])
    assert row.bias_currents(record, row.DARK, window)["output"] == pytest.approx(34e-6)


@pytest.mark.parametrize("first, second", [(5.1e-6, 5.3e-6), (5.3e-6, 5.1e-6)])
def test_worst_middle_column_in_either_order(first, second):
    middle = [{"sink": first, "tail": 22.5e-6}, {"sink": second, "tail": 22.5e-6}]
    edge = {"sink": 5e-6, "tail": 22.5e-6}
    worst = row.spread(middle, edge)
    assert worst["sink"] == pytest.approx(6.0)
    assert worst["tail"] == pytest.approx(0.0)


@pytest.mark.parametrize("middle_sink, expected", [(5.2e-6, 4.0), (4.8e-6, 4.0)])
def test_spread_counts_either_sign_against_the_edge(middle_sink, expected):
    worst = row.spread([{"sink": middle_sink}], {"sink": 5e-6})
    assert worst["sink"] == pytest.approx(expected)


def test_bias_spread_report(run_dir, capsys):
    # middle class-AB output 10 % above the edge's, other currents equal
    currents = {column: {"supply": 76.5e-6 + 3.4e-6} for column in row.MIDDLE}
    write_record(run_dir / "row.dat", row_record(currents=currents))
    assert row.main([]) == 0
    printed = figures(capsys)
    assert printed["output_spread_pct"] == pytest.approx(10.0, rel=1e-4)
    assert printed["sink_spread_pct"] == pytest.approx(0.0, abs=1e-6)
    assert printed["bias_spread_pct"] == pytest.approx(10.0, rel=1e-4)
    assert printed["edge_output_ua"] == pytest.approx(34.0, rel=1e-4)


def test_missing_replica_current_fails():
    record = row_record()
    record[f"tail{row.EDGE}"] = np.zeros_like(record["time"])
    window = row.hold_window(row.readings(record, row.DARK)[row.DARK_FRAME])
    with pytest.raises(waves.WaveError, match="not positive"):
        row.bias_currents(record, row.EDGE, window)


# a column's current

def test_column_share_adds_its_tap_and_bias_row_shares():
    record = row_record()
    found = row.readings(record, row.DARK)
    window = (found[1].adc_sample, found[2].adc_sample)
    share = row.column_share(record, row.DARK, window)
    assert share == pytest.approx(76.5e-6 + 5e-6 + 20e-6 / 32 + 10.5e-6 / 512)


@pytest.mark.parametrize("first, second", [(80e-6, 84e-6), (84e-6, 80e-6)])
def test_worst_column_current_in_either_order(run_dir, capsys, first, second):
    currents = {248: {"supply": first}, row.EDGE: {"supply": second}}
    write_record(run_dir / "row.dat", row_record(currents=currents))
    assert row.main([]) == 0
    expected = 84e-6 + 5e-6 + 20e-6 / 32 + 10.5e-6 / 512
    assert figures(capsys)["idd_column_ua"] == pytest.approx(expected * 1e6, rel=1e-4)


# a column's current with lp set

def lp_windows(record):
    found = row.readings(record, row.DARK)
    frame_window = (found[1].adc_sample, found[2].adc_sample)
    return row.hold_window(found[0]), frame_window, row.hold_window(found[row.DARK_FRAME])


def test_lp_share_is_the_lp_hold_when_nothing_switches():
    record = row_record()
    share = row.lp_share(record, row.DARK, *lp_windows(record), PERIOD)
    assert share == pytest.approx(38e-6 + 2.5e-6 + 10e-6 / 32 + 10.5e-6 / 512)


def test_lp_share_spreads_the_switching_charge_over_an_lp_frame():
    # 10 uA for the first 1.0 us of every frame, outside HOLD: 10 pC a frame,
    # which over 5.51 us is 1.815 uA
    record = row_record()
    local = np.mod(record["time"], PERIOD)
    record[f"supply{row.DARK}"] = record[f"supply{row.DARK}"] + 10e-6 * (local < 1.0e-6)
    share = row.lp_share(record, row.DARK, *lp_windows(record), PERIOD)
    static = 38e-6 + 2.5e-6 + 10e-6 / 32 + 10.5e-6 / 512
    assert share - static == pytest.approx(10e-6 / 5.51, rel=2e-3)


@pytest.mark.parametrize("first, second", [(40e-6, 42e-6), (42e-6, 40e-6)])
def test_worst_lp_column_in_either_order(run_dir, capsys, first, second):
    lp_currents = {248: {"supply": first}, row.EDGE: {"supply": second}}
    write_record(run_dir / "row.dat", row_record(lp_currents=lp_currents))
    assert row.main([]) == 0
    printed = figures(capsys)
    expected = 42e-6 + 2.5e-6 + 10e-6 / 32 + 10.5e-6 / 512
    assert printed["idd_lp_column_ua"] == pytest.approx(expected * 1e6, rel=1e-4)
    assert printed["lp_sink_ratio"] == pytest.approx(0.5)
    assert printed["lp_tail_ratio"] == pytest.approx(0.5)


def test_lp_clear_in_the_lp_frame_fails(run_dir):
    record = row_record()
    record["lp"] = np.zeros_like(record["time"])
    write_record(run_dir / "row.dat", record)
    assert row.main([]) == 1


def test_lp_left_set_fails(run_dir):
    record = row_record()
    record["lp"] = np.full_like(record["time"], VDD)
    write_record(run_dir / "row.dat", record)
    assert row.main([]) == 1


# rails and phase edges

def test_rail_drops():
    record = row_record()
    window = row.hold_window(row.readings(record, row.DARK)[row.DARK_FRAME])
    drops = row.rail_drops(record, window)
    assert drops["middle"] == pytest.approx((0.012, 0.011))
    assert drops["edge"] == pytest.approx((0.001, 0.0009))


@pytest.mark.parametrize("name, expected", [("az_near", 3.2), ("az", 8.0), ("az_far", 24.0)])
def test_fall_time_from_ninety_to_ten_percent(name, expected):
    record = row_record()
    frame = row.readings(record, row.DARK)[row.LIT_FRAME]
    assert row.edge_time(record, name, frame) * 1e9 == pytest.approx(expected, rel=0.02)


# inputs

def test_missing_file_fails(run_dir):
    assert row.main([]) == 1


def test_missing_vector_fails(run_dir):
    record = row_record()
    del record["tap15"]
    write_record(run_dir / "row.dat", record)
    assert row.main([]) == 1


def test_garbled_file_fails(run_dir):
    write_record(run_dir / "row.dat", row_record())
    text = (run_dir / "row.dat").read_text().splitlines()
    text[40] = text[40].replace(" ", " x", 1)
    (run_dir / "row.dat").write_text("\n".join(text) + "\n")
    assert row.main([]) == 1


# row noise

def summary(devices, total=None):
    """A noise run's second plot: device totals in uV, MOS devices with parts."""
    lines = []
    squares = 0.0
    for name, microvolts in devices.items():
        value = microvolts * 1e-6
        squares += value ** 2
        if name.startswith("m."):
            path = f"onoise_total.{name}"
            lines.append(f"{path} = {value:.10e}")
            lines.append(f"{path}.id = {0.8 * value:.10e}")
            lines.append(f"{path}.1overf = {0.6 * value:.10e}")
        else:
            path = f"onoise_total_{name}"
            lines.append(f"{path} = {value:.10e}")
            lines.append(f"{path}_thermal = {value:.10e}")
            lines.append(f"{path}_1overf = {0.0:.10e}")
    lines.append(f"onoise_total = {(total if total is not None else squares ** 0.5):.10e}")
    lines.append(f"inoise_total = {1.0:.10e}")
    return "\n".join(sorted(lines)) + "\n"


SHARED_DEVICES = {
    "m.xrow.xbias_row.xrefb1.msky130_fd_pr__nfet_01v8": 3.0,
    "r.xrow.xgroup_line.xsection1.rline": 0.0,
    "m.xrow.xtap.xgroup1.msky130_fd_pr__pfet_01v8": 4.0,
    "r.xrow.xtap.xrvbn.rbody": 12.0,
    "r.xrow.xtap_vbn_a.rline": 2.0,
    "r.xrow.xvcm_line1.rline": 1.0,
    "r.xrow.xquiet_line10.rline": 2.0,
}
COLUMN_DEVICES = {
    "m.xrow.xcolumn.xcore.xota.xinp1.msky130_fd_pr__pfet_01v8": 150.0,
    "r.xrow.xline.rsection1": 20.0,
}


def write_noise(folder, az=None, transfer=None, growth=0.0):
    az = az or {**SHARED_DEVICES, **COLUMN_DEVICES}
    transfer = transfer or {name: 2 * value for name, value in az.items()}
    for state, devices in (("az", az), ("transfer", transfer)):
        narrow = {name: value / (1 + growth) for name, value in devices.items()}
        (folder / f"row_noise_{state}_10g").write_text(summary(narrow))
        (folder / f"row_noise_{state}_100g").write_text(summary(devices))


def test_parts_of_a_device_are_not_counted_again():
    integrals = row.read_integrals_text(summary(SHARED_DEVICES))
    totals = row.device_totals(integrals)
    assert len(totals) == len(SHARED_DEVICES)


def test_shared_blocks_from_their_instances():
    integrals = row.read_integrals_text(summary({**SHARED_DEVICES, **COLUMN_DEVICES}))
    blocks = row.shared_noise(integrals)
    assert blocks["bias_row"] == pytest.approx(3e-6)
    assert blocks["tap"] == pytest.approx(((4 ** 2 + 12 ** 2) ** 0.5) * 1e-6)
    assert blocks["tap_lines"] == pytest.approx(2e-6)
    assert blocks["vcm_line"] == pytest.approx(1e-6)
    assert blocks["quiet_line"] == pytest.approx(2e-6)


def test_row_noise_report(run_dir, capsys):
    # shared 13.34 uV at auto-zero, 0.5 % of it in the last decade; the
    # transfer sample is twice that at the output, so half of it at the column
    write_noise(run_dir, growth=0.005)
    assert row.main(["noise"]) == 0
    printed = figures(capsys)
    shared = (3 ** 2 + 4 ** 2 + 12 ** 2 + 2 ** 2 + 1 ** 2 + 2 ** 2) ** 0.5
    assert printed["row_noise_az_uv"] == pytest.approx(shared, rel=1e-5)
    assert printed["row_noise_transfer_uv"] == pytest.approx(shared / 2, rel=1e-5)
    assert printed["row_noise_uv"] == pytest.approx(shared * (1.25 ** 0.5), rel=1e-5)
    assert printed["row_noise_tap_uv"] == pytest.approx((160 * 1.25) ** 0.5, rel=1e-5)


def test_missing_shared_block_fails():
    devices = {name: value for name, value in SHARED_DEVICES.items() if "xquiet_line" not in name}
    integrals = row.read_integrals_text(summary(devices))
    with pytest.raises(waves.WaveError, match="quiet_line"):
        row.shared_noise(integrals)


def test_devices_short_of_the_total_fail():
    integrals = row.read_integrals_text(summary(SHARED_DEVICES, total=20e-6))
    with pytest.raises(waves.WaveError, match="add up"):
        row.shared_noise(integrals)


@pytest.mark.parametrize("growth, message", [(0.02, "not converged"), (-0.02, "falls")])
def test_shared_integral_must_converge(run_dir, growth, message):
    write_noise(run_dir, growth=growth)
    with pytest.raises(waves.WaveError, match=message):
        row.widest(run_dir, "az")


def test_missing_noise_summary_fails(run_dir):
    write_noise(run_dir)
    (run_dir / "row_noise_transfer_100g").unlink()
    assert row.main(["noise"]) == 1


@pytest.mark.parametrize("bad", ["lots", "nan", "-1e-6"])
def test_garbled_noise_value_fails(run_dir, bad):
    write_noise(run_dir)
    path = run_dir / "row_noise_az_100g"
    text = path.read_text().replace("onoise_total_r.xrow.xvcm_line1.rline = 1.0000000000e-06",
                                    f"onoise_total_r.xrow.xvcm_line1.rline = {bad}")
    path.write_text(text)
    assert row.main(["noise"]) == 1
