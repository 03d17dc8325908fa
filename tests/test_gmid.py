import numpy as np
import pytest

from readout import gmid

HEADER = "device,corner,l,vsb,vgs,id,gm,gds,cgg,vth,vdsat\n"


def write_table(path):
    # exponential below 0.4 V and square law above: gm/ID peaks at 1/(n UT) = 25
    lines = [HEADER]
    for vgs in np.arange(0, 1.8001, 0.005):
        if vgs < 0.4:
            current = 1e-6 * np.exp((vgs - 0.4) * 25)
            gm = 25 * current
        else:
            current = 1e-6 * (1 + (vgs - 0.4) * 25 / 2) ** 2
            gm = 25 * 1e-6 * (1 + (vgs - 0.4) * 25 / 2)
        lines.append(f"nfet_01v8,tt,1.0,0.0,{vgs:.4f},{current},{gm},{gm / 100},1e-14,0.45,0.1\n")
    path.write_text("".join(lines))


def test_lookup_on_strong_inversion_side(tmp_path):
    path = tmp_path / "gmid.csv"
    write_table(path)
    point = gmid.Tables(path).at_gm_id("nfet_01v8", "tt", 1.0, 10.0)
    # square law: gm/ID = 25 / (1 + x), so x = 1.5 and Vgs = 0.4 + 1.5 * 2 / 25
    assert point["vgs"] == pytest.approx(0.52, abs=0.003)
    assert point["gm_gds"] == pytest.approx(100)
    assert point["id_w"] == pytest.approx(1e-6 * 2.5 ** 2 / gmid.WIDTH, rel=0.02)


def test_leakage_region_is_ignored(tmp_path):
    path = tmp_path / "gmid.csv"
    write_table(path)
    # junction leakage at Vgs 0 with a large, meaningless gm/ID
    lines = path.read_text().splitlines(keepends=True)
    lines[1] = "nfet_01v8,tt,1.0,0.0,0.0000,1e-13,6e-12,1e-15,1e-14,0.45,0.1\n"
    path.write_text("".join(lines))
    point = gmid.Tables(path).at_gm_id("nfet_01v8", "tt", 1.0, 10.0)
    assert point["vgs"] == pytest.approx(0.52, abs=0.003)


def test_lookup_outside_range_fails(tmp_path):
    path = tmp_path / "gmid.csv"
    write_table(path)
    with pytest.raises(ValueError):
        gmid.Tables(path).at_gm_id("nfet_01v8", "tt", 1.0, 40.0)
    with pytest.raises(KeyError):
        gmid.Tables(path).curve("nfet_01v8", "ss_cold", 1.0)


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        gmid.Tables(tmp_path / "none.csv")
    bad = tmp_path / "bad.csv"
    bad.write_text("device,corner,l\nnfet_01v8,tt,1\n")
    with pytest.raises(ValueError):
        gmid.Tables(bad)
