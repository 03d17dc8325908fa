import numpy as np
import pytest

from conftest import VDD, frame_record, write_record
from readout import gain, span


def printed(capsys):
    text = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines()}


# gain 2 beside gains 1 and 4


def plan_with_gain_two(slope2):
    plan = [(1, 0.55, 0.55, 0.2)]
    plan += [(1, 0.55, 0.55 - d, 0.2 + d) for d in (0.1, 0.2, 0.3)]
    plan += [(2, 0.55, 0.55 - d, 0.2 + 0.002 + slope2 * d) for d in (0.1, 0.3)]
    plan += [(4, 0.55, 0.55 - d, 0.2 + 4 * d) for d in (0.075, 0.175, 0.3)]
    return plan


@pytest.mark.parametrize("slope2, error", [(2.016, 0.8), (1.99, 0.5)])
def test_gain_two_error_is_its_own_slope(run_dir, capsys, slope2, error):
    write_record(run_dir / "gain.dat", frame_record(plan_with_gain_two(slope2)))
    assert gain.main([]) == 0
    figures = printed(capsys)
    assert figures["error_g2_pct"] == pytest.approx(error, abs=1e-3)
    assert figures["error_g1_pct"] == pytest.approx(0, abs=1e-3)
    assert figures["error_g4_pct"] == pytest.approx(0, abs=1e-3)


def test_gain_two_frames_read_as_gain_four_fail_by_far():
    # the same outputs with the code of gain 4: a slope of 2 is 50 % off
    plan = [(4 if g == 2 else g, r, s, o) for g, r, s, o in plan_with_gain_two(2.0)]
    from readout import frames
    errors = gain.gain_errors(frames.find(frame_record(plan))[1:], (1, 4))
    assert errors[4] > 10


def test_gain_fails_without_gain_two_frames(run_dir):
    plan = [p for p in plan_with_gain_two(2.0) if p[0] != 2]
    write_record(run_dir / "gain.dat", frame_record(plan))
    assert gain.main([]) == 1


# output span at gains 4, 2 and 1

RAMP_LENGTHS = {4: 19e-6, 2: 8e-6, 1: 4e-6}


def range_record(tops, codes=(4, 2, 1), vcm=0.2, step=5e-9):
    """Transfers of 20 us, one each at the gains in codes. Each column falls 0.47 V
    over its ramp (19, 8 and 4 us at gains 4, 2 and 1), and the output keeps its
    gain up to the top given for its transfer."""
    frame, transfer = 23.51e-6, 3.5e-6
    time = np.arange(0, (len(codes) - 1) * frame + transfer + 4.6e-6, step)
    local = np.mod(time, frame)
    index = (time // frame).astype(int)
    adc = np.where(local >= transfer, VDD, 0.0)
    gains = np.array(codes)[index]
    lengths = np.array([RAMP_LENGTHS[4], RAMP_LENGTHS[2], RAMP_LENGTHS[1]])[index]
    moving = np.clip((local - transfer - 0.3e-6) / lengths, 0, 1)
    col = 0.57 - 0.47 * moving
    ideal = vcm + gains * (0.55 - col)
    top = np.array(tops)[index]
    out = np.where(ideal <= top, ideal, top + 0.5 * (ideal - top))
    return {"time": time, "col": col, "out": out, "vcm": np.full_like(time, vcm),
            "adc_track": adc, "range1_q": np.where(gains == 4, VDD, 0.0),
            "range0_q": np.where(gains == 2, VDD, 0.0)}


@pytest.mark.parametrize("tops", [(1.45, 0.9, 0.5), (1.3, 0.95, 0.4)])
def test_span_of_each_gain_from_its_own_transfer(run_dir, capsys, tops):
    write_record(run_dir / "range.dat", range_record(tops))
    assert span.main([]) == 0
    figures = printed(capsys)
    assert figures["span_v"] == pytest.approx(tops[0] - 0.2, abs=0.025)
    assert figures["span_g2_v"] == pytest.approx(tops[1] - 0.2, abs=0.025)
    assert figures["span_g1_v"] == pytest.approx(tops[2] - 0.2, abs=0.025)
    assert figures["ramp_g1_us"] == pytest.approx(3.7, abs=0.01)


def test_gain_one_span_is_bounded_by_its_ramp(run_dir, capsys):
    # a gain-1 output that never compresses reads up to the ramp's reach at
    # 4.2 us, 0.47 V * 3.9/4 less the 20 mV start below VCM
    write_record(run_dir / "range.dat", range_record((1.45, 0.9, 2.0)))
    assert span.main([]) == 0
    assert printed(capsys)["span_g1_v"] == pytest.approx(0.47 * 3.9 / 4 - 0.02, abs=0.006)


def test_span_fails_when_the_second_transfer_ran_at_gain_four(run_dir):
    write_record(run_dir / "range.dat", range_record((1.45, 0.9, 0.5), codes=(4, 4, 1)))
    assert span.main([]) == 1


def test_span_fails_when_the_third_transfer_ran_at_gain_two(run_dir):
    write_record(run_dir / "range.dat", range_record((1.45, 0.9, 0.5), codes=(4, 2, 2)))
    assert span.main([]) == 1


def test_span_fails_with_fewer_transfers_than_are_read(run_dir):
    record = range_record((1.45, 0.9, 0.5))
    keep = record["time"] < 23.5e-6
    write_record(run_dir / "range.dat", {name: values[keep] for name, values in record.items()})
    assert span.main([]) == 1
    assert span.main(["--ramp", "4:19.2"]) == 0


def test_span_fails_without_the_range_code(run_dir):
    record = range_record((1.45, 0.9, 0.5))
    del record["range0_q"]
    write_record(run_dir / "range.dat", record)
    assert span.main([]) == 1
