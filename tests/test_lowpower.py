import numpy as np
import pytest

from conftest import PERIOD, VDD, frame_record, write_record
from readout import noise, offset, settle, waves


# settling read 2.0 us into an lp transfer

def held_transfer(tau, start=0.2, step=1.0, length=5.1e-6, next_reset=None):
    """A TRANSFER of length from 2 us; the output settles on with tau, the ADC holds it from the end."""
    time = np.arange(0, 12e-6, 2e-9)
    transfer, end = 2e-6, 2e-6 + length
    adc = VDD * np.clip(np.minimum(time - transfer, end - time) / 2e-9 + 0.5, 0, 1)
    az = np.where(time < 1e-6, VDD, 0.0)
    if next_reset is not None:
        az = np.where(time >= next_reset, VDD, az)
    moving = np.clip(time - transfer, 0, None)
    out = start + step * (1 - np.exp(-moving / tau))
    sample = np.where(time >= end, np.interp(end, time, out), out)
    return {"time": time, "az": az, "adc_track": adc,
            "range1_q": np.full_like(time, VDD), "range0_q": np.zeros_like(time),
            "col": np.full_like(time, 0.5), "out": out, "sample": sample, "vcm": np.full_like(time, 0.2)}


def left_between(tau, early, late=5.0e-6):
    left_early, left_late = np.exp(-early / tau), np.exp(-late / tau)
    return (left_early - left_late) / (1 - left_late) * 100


@pytest.mark.parametrize("tau", [0.2e-6, 0.4e-6])
def test_settling_read_at_two_microseconds(tau):
    error, _ = settle.settling_error(held_transfer(tau), 0, 2.0e-6)
    assert error == pytest.approx(left_between(tau, 2.0e-6), rel=1e-3)


def test_settling_read_after_the_late_one_fails():
    with pytest.raises(waves.WaveError, match="before the late one"):
        settle.settling_error(held_transfer(0.2e-6), 0, 6.0e-6)


def test_settle_post_takes_the_read_time(run_dir, capsys):
    write_record(run_dir / "settle_lp.dat", held_transfer(0.4e-6))
    assert settle.main(["--data", "settle_lp.dat", "--frame", "0", "--early", "2.0e-6"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["error_pct"]) == pytest.approx(np.exp(-5) * 100, rel=2e-2)


def test_short_lp_transfer_reads_the_sample_held_at_its_end(run_dir, capsys):
    # a 1.0 us TRANSFER, as a full-speed frame has: the ADC holds the output of
    # 1.0 us, 8.2 % from the settled one at tau 0.4 us, where 2.0 us leaves 0.67 %
    write_record(run_dir / "settle_lp.dat", held_transfer(0.4e-6, length=1.0e-6))
    assert settle.main(["--data", "settle_lp.dat", "--frame", "0", "--early", "2.0e-6"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["error_pct"]) == pytest.approx(left_between(0.4e-6, 1.0e-6), rel=1e-2)
    assert float(printed["error_pct"]) > 8 * left_between(0.4e-6, 2.0e-6)


def test_next_reset_before_the_late_read_fails():
    with pytest.raises(waves.WaveError, match="next RESET"):
        settle.settling_error(held_transfer(0.2e-6, length=1.0e-6, next_reset=5.0e-6), 0, 2.0e-6)


def test_settle_without_the_output_fails(run_dir):
    record = held_transfer(0.2e-6)
    del record["out"]
    write_record(run_dir / "settle_lp.dat", record)
    assert settle.main(["--data", "settle_lp.dat", "--frame", "0", "--early", "2.0e-6"]) == 1


# offset of the first lp frame

def with_lp_frame(outputs):
    """Three dark gain-4 frames, the last with a 2.0 us TRANSFER."""
    record = frame_record([(4, 0.55, 0.55, 0.2 + value) for value in outputs])
    local = np.mod(record["time"], PERIOD)
    last = record["time"] >= 2 * PERIOD
    record["adc_track"] = np.where(last & (local >= 2.5e-6) & (local < 4.5e-6), VDD, record["adc_track"])
    return record


@pytest.mark.parametrize("full, low", [(0.0015, -0.0007), (-0.0007, 0.0015)])
def test_offset_reads_both_speeds(run_dir, capsys, full, low):
    write_record(run_dir / "offset.dat", with_lp_frame([0.0, full, low]))
    assert offset.main(["--lp-frame", "2"]) == 0
    printed = {k: float(v) for k, v in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert printed["offset_mv"] == pytest.approx(full * 1e3, abs=1e-6)
    assert printed["offset_lp_mv"] == pytest.approx(low * 1e3, abs=1e-6)


def test_offset_lp_frame_at_full_speed_fails(run_dir):
    write_record(run_dir / "offset.dat", frame_record([(4, 0.55, 0.55, 0.2)] * 3))
    assert offset.main(["--lp-frame", "2"]) == 1


def test_offset_full_speed_frame_in_lp_fails(run_dir):
    write_record(run_dir / "offset.dat", with_lp_frame([0.0, 0.001, 0.001]))
    assert offset.main(["--frame", "2"]) == 1


# noise with lp set

def lp_log(az, transfer, mode):
    lines = []
    for stop in ("100meg", "1g", "10g", "100g"):
        lines.append(f"az_charge_uv_{stop}{mode} = {az}")
        lines.append(f"transfer_out_uv_{stop}{mode} = {transfer}")
    return "\n".join(lines) + "\n"


def test_noise_reads_each_speed_apart(run_dir, capsys):
    text = lp_log(300.0, 560.0, "") + lp_log(400.0, 1200.0, "_lp")
    (run_dir / "run.log").write_text(text)
    assert noise.main(["--lp"]) == 0
    printed = {k: float(v) for k, v in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert printed["input_uv"] == pytest.approx(np.hypot(300.0, 140.0), rel=1e-5)
    assert printed["input_uv_lp"] == pytest.approx(500.0, rel=1e-5)
    assert printed["transfer_input_uv_lp"] == pytest.approx(300.0, rel=1e-5)


def test_noise_without_lp_integrals_fails(run_dir):
    (run_dir / "run.log").write_text(lp_log(300.0, 560.0, ""))
    assert noise.main(["--lp"]) == 1


def test_lp_integrals_do_not_stand_in_for_full_speed(run_dir):
    (run_dir / "run.log").write_text(lp_log(300.0, 560.0, "_lp"))
    assert noise.main([]) == 1


# dark frames across lp changes

def six_frames(outputs):
    """Six dark gain-4 frames, the third and fourth with a 2.0 us TRANSFER."""
    record = frame_record([(4, 0.55, 0.55, 0.2 + value) for value in outputs])
    local = np.mod(record["time"], PERIOD)
    index = (record["time"] // PERIOD).astype(int)
    stretched = np.isin(index, (2, 3)) & (local >= 2.5e-6) & (local < 4.5e-6)
    record["adc_track"] = np.where(stretched, VDD, record["adc_track"])
    return record


def test_mode_change_shifts(run_dir, capsys):
    from readout import lp_change
    write_record(run_dir / "lp_change.dat", six_frames([0.0, 0.0001, -0.0012, -0.0002, 0.0004, 0.0001]))
    assert lp_change.main([]) == 0
    printed = {k: float(v) for k, v in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert printed["first_lp_shift_mv"] == pytest.approx(-1.0, abs=1e-6)
    assert printed["first_full_shift_mv"] == pytest.approx(0.3, abs=1e-6)
    assert printed["error_pct"] == pytest.approx(0.12 / 1.2, rel=1e-4)


def test_mode_change_without_lp_frames_fails(run_dir):
    from readout import lp_change
    write_record(run_dir / "lp_change.dat", frame_record([(4, 0.55, 0.55, 0.2)] * 6))
    assert lp_change.main([]) == 1
