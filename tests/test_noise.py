import numpy as np
import pytest

from readout import noise, waves


def log_of(az, transfer, order=("100meg", "1g", "10g", "100g")):
    """Deck lines for integrals that grow as given, stop by stop."""
    lines = []
    for suffix in order:
        lines.append(f"az_charge_uv_{suffix} = {az[suffix]}")
        lines.append(f"transfer_out_uv_{suffix} = {transfer[suffix]}")
    return "\n".join(lines) + "\n"


AZ = {"100meg": 250.0, "1g": 279.0, "10g": 299.5, "100g": 300.0}
TRANSFER = {"100meg": 500.0, "1g": 540.0, "10g": 560.0, "100g": 560.0}


def figures(text):
    return {k: float(v) for k, v in (line.split(" = ") for line in text.splitlines())}


# series and convergence

def test_series_ordered_by_stop_whatever_the_print_order():
    text = log_of(AZ, TRANSFER, order=("10g", "100meg", "100g", "1g"))
    series = noise.read_series(text, "az_charge_uv")
    assert series == [(1e8, 250.0), (1e9, 279.0), (1e10, 299.5), (1e11, 300.0)]


def test_widest_stop_is_taken():
    value, growth = noise.converged(noise.read_series(log_of(AZ, TRANSFER), "az_charge_uv"), "az")
    assert value == 300.0
    assert growth == pytest.approx(0.5 / 299.5)


def test_integral_still_growing_fails():
    az = dict(AZ, **{"100g": 310.0})
    with pytest.raises(waves.WaveError, match="not converged"):
        noise.converged(noise.read_series(log_of(az, TRANSFER), "az_charge_uv"), "az")


def test_falling_integral_fails():
    az = dict(AZ, **{"100g": 290.0})
    with pytest.raises(waves.WaveError, match="falls"):
        noise.converged(noise.read_series(log_of(az, TRANSFER), "az_charge_uv"), "az")


def test_stops_must_end_a_decade_apart():
    text = "az_charge_uv_100meg = 250\naz_charge_uv_10g = 251\n"
    with pytest.raises(waves.WaveError, match="decade"):
        noise.converged(noise.read_series(text, "az_charge_uv"), "az")


@pytest.mark.parametrize("text", [
    log_of(AZ, TRANSFER).replace("az_charge_uv_10g = 299.5\n", "").replace("az_charge_uv_1g = 279.0\n", "")
    .replace("az_charge_uv_100meg = 250.0\n", ""),
    log_of(AZ, TRANSFER).replace("= 299.5", "= nan"),
    log_of(AZ, TRANSFER).replace("= 299.5", "= lots"),
    log_of(AZ, TRANSFER).replace("= 299.5", "= -299.5"),
    log_of(AZ, TRANSFER) + "az_charge_uv_1g = 279.0\n",
])
def test_garbled_series_fails(text):
    with pytest.raises(waves.WaveError):
        noise.read_series(text, "az_charge_uv")


# referring to the column

def test_transfer_is_divided_by_the_gain():
    total, parts = noise.input_referred(300.0, 560.0, 4)
    assert parts == {"auto_zero": 300.0, "transfer": 140.0}
    assert total == pytest.approx(np.sqrt(300.0**2 + 140.0**2))


def test_samples_add_as_powers():
    # 3-4-5: a linear sum or a doubled term would miss 500
    total, _ = noise.input_referred(300.0, 1600.0, 4)
    assert total == pytest.approx(500.0)


def test_gain_must_be_positive():
    with pytest.raises(waves.WaveError):
        noise.input_referred(300.0, 560.0, 0)


# the bench post

def test_post_prints_input_noise(run_dir, capsys):
    (run_dir / "run.log").write_text("sum_parasitic_ff = 52.6\n" + log_of(AZ, TRANSFER))
    assert noise.main([]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["auto_zero_input_uv"] == pytest.approx(300.0)
    assert printed["transfer_input_uv"] == pytest.approx(140.0)
    assert printed["input_uv"] == pytest.approx(np.hypot(300.0, 140.0), rel=1e-5)
    assert printed["az_charge_uv_last_decade_pct"] == pytest.approx(100 * 0.5 / 299.5, rel=1e-4)


def test_post_at_gain_one(run_dir, capsys):
    (run_dir / "run.log").write_text(log_of(AZ, TRANSFER))
    assert noise.main(["--gain", "1"]) == 0
    assert figures(capsys.readouterr().out)["transfer_input_uv"] == pytest.approx(560.0)


def test_post_with_a_term_missing_fails(run_dir):
    text = "".join(line + "\n" for line in log_of(AZ, TRANSFER).splitlines() if "transfer" not in line)
    (run_dir / "run.log").write_text(text)
    assert noise.main([]) == 1


def test_post_without_log_fails(run_dir):
    assert noise.main([]) == 1
