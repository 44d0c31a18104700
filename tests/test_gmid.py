# gm/ID sweep tests

import csv
import os
import sys
import time
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from nahlo import gmid, sizing  # noqa: E402
from nahlo.gmid import GmidError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "sizing"
KIT_OUTPUT = CASES / "xn0_tt.dat"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
PDK = os.environ.get("PDK", "sky130A")


def near(expected, rel=1e-6):
    """Relative match only, because the default absolute floor of approx hides
    femtofarads and microamperes."""
    return pytest.approx(expected, rel=rel, abs=0)


def names(instance="xn0", kind="nfet"):
    return [gmid.vector(instance, kind, name) for name in gmid.PARAMETERS]


def values_of(data, instance="xn0", kind="nfet"):
    return {name: data[gmid.vector(instance, kind, name)] for name in gmid.PARAMETERS}


def test_kit_output_reads_back():
    print("reading a three-point ngspice sweep of nfet l=0.5 at tt")
    data = gmid.read_wrdata(KIT_OUTPUT, names(), 3)
    assert data["scale"] == near([0.9, 1.0, 1.1])
    rows = gmid.table_rows("tt", "nfet", 0.5, 0.0, data["scale"], values_of(data))
    middle = rows[1]
    assert middle["id_per_w"] == near(9.2412e-6, rel=1e-4)
    assert middle["gm_id"] == near(7.8410, rel=1e-3)
    assert middle["gm_s_id"] == near(10.008, rel=1e-3)

    # An AC run of the same device gave 14.42 fF and 2.980 fF, overlaps included
    assert middle["cgg_f"] == near(14.42e-15, rel=0.01)
    assert middle["cgd_f"] == near(2.980e-15, rel=0.01)


def synthetic_point(current):
    return {"id": [current], "gm": [2e-4], "gmbs": [5e-5], "gds": [1e-5], "vth": [-0.9],
            "cgg": [10e-15], "cgd": [-1e-15], "cgso": [3e-15], "cgdo": [2e-15], "cgbo": [0.5e-15]}


def test_body_and_capacitance_terms():
    print("checking gm_s and capacitance terms of both device types")
    nfet = gmid.table_rows("tt", "nfet", 1.0, 1.8, [1.2], synthetic_point(1e-5))[0]
    pfet = gmid.table_rows("tt", "pfet", 1.0, 0.0, [1.2], synthetic_point(-1e-5))[0]
    assert nfet["gm_s_id"] == near(26.0)
    assert pfet["gm_s_id"] == near(21.0)
    assert pfet["id_a"] == near(1e-5)
    assert pfet["vth"] == near(0.9)
    assert nfet["cgg_f"] == near(15.5e-15)
    assert nfet["cgd_f"] == near(3e-15)
    assert nfet["id_per_w"] == near(1e-5 / gmid.WIDTH)


def test_zero_current_fails():
    with pytest.raises(GmidError, match="zero drain current"):
        gmid.table_rows("tt", "nfet", 1.0, 0.0, [0.0], synthetic_point(0.0))


def test_missing_vector_fails(tmp_path):
    print("dropping one vector from the ngspice output")
    lines = KIT_OUTPUT.read_text().splitlines()
    header = lines[0].split()
    drop = header.index(gmid.vector("xn0", "nfet", "cgdo"))
    cut = [" ".join(field for index, field in enumerate(line.split()) if index != drop)
           for line in lines]
    path = tmp_path / "xn0.dat"
    path.write_text("\n".join(cut) + "\n")
    with pytest.raises(GmidError, match=r"cgdo\] missing"):
        gmid.read_wrdata(path, names(), 3)


def test_garbled_line_fails(tmp_path):
    lines = KIT_OUTPUT.read_text().splitlines()
    lines[2] = lines[2].replace("e-04", "e-0x", 1)
    path = tmp_path / "xn0.dat"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(GmidError, match=":3: not a number"):
        gmid.read_wrdata(path, names(), 3)


def test_short_line_fails(tmp_path):
    lines = KIT_OUTPUT.read_text().splitlines()
    lines[3] = " ".join(lines[3].split()[:-2])
    path = tmp_path / "xn0.dat"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(GmidError, match="fields"):
        gmid.read_wrdata(path, names(), 3)


def test_short_sweep_fails():
    with pytest.raises(GmidError, match="3 sweep points, expected 4"):
        gmid.read_wrdata(KIT_OUTPUT, names(), 4)


def test_missing_output_fails(tmp_path):
    with pytest.raises(GmidError, match="no data written"):
        gmid.read_wrdata(tmp_path / "xn0.dat", names(), 3)


def test_unknown_kit_fails(tmp_path, capsys):
    print("asking for a kit that is not installed")
    with pytest.raises(GmidError, match="model file not found"):
        gmid.model_header("tt", PDK_ROOT, "nokit")
    os.environ["PDK"] = "nokit"
    try:
        code = gmid.main(["--corner", "tt", "--out", str(tmp_path)])
    finally:
        os.environ["PDK"] = PDK
    assert code == 1
    assert "model file not found" in capsys.readouterr().err


def test_deck_of_slow_corner():
    print("writing the ss deck")
    deck = gmid.deck_text("ss", gmid.model_header("ss", PDK_ROOT, PDK))
    assert "parameters_fet_ss.spice" in deck
    assert "corners/ss.spice" in deck
    assert "res_high__cap_high.spice" in deck
    assert ".temp -40" in deck
    assert "set num_threads=1" in deck

    # Gate is the sweep plus the source voltage, drain 1.5 V above the source
    assert "Vsource_1800m source_1800m 0 1.8" in deck
    assert "Vgate_1800m gate_1800m sweep 1.8" in deck
    assert "Vdrain_1800m drain_1800m 0 3.3" in deck
    assert "Vdrain_p sweep drain_p 1.5" in deck

    instances = [line for line in deck.splitlines() if line.startswith(("XN", "XP"))]
    assert len(instances) == len(gmid.devices()) == 32
    for line in instances:
        for term in ("ad=2.9", "as=2.9", "pd=20.58", "ps=20.58", "nf=1", "w=10"):
            assert term in line.split()


def test_unknown_corner_fails():
    with pytest.raises(GmidError, match="unknown corner"):
        gmid.model_header("sf", PDK_ROOT, PDK)


def test_ngspice_error_fails(tmp_path, monkeypatch):
    print("asking ngspice for an operating-point value that does not exist")
    monkeypatch.setattr(gmid, "PARAMETERS", gmid.PARAMETERS + ("gmx",))
    with pytest.raises(GmidError, match=r"no such vector @m\.xn0\..*\[gmx\]"):
        gmid.run_corner("tt", tmp_path, PDK_ROOT, PDK)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(GmidError, match="ngspice not found"):
        gmid.run_corner("tt", tmp_path, PDK_ROOT, PDK)


def curves_by_key(path):
    groups = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            key = (float(row["l_um"]), float(row["vsb"]))
            groups.setdefault(key, []).append({name: float(row[name]) for name in
                                               ("vgs", "id_per_w", "gm_id", "cgg_f", "cgd_f",
                                                "gds_a_v", "vth")})
    return groups


def test_typical_sweep(tmp_path):
    print("sweeping tt in ngspice")
    start = time.monotonic()
    written = gmid.run_corner("tt", tmp_path, PDK_ROOT, PDK)
    print(f"sweep took {time.monotonic() - start:.1f} s")
    assert [path.name for path in written] == ["tt_nfet.csv", "tt_pfet.csv"]

    points = len(gmid.sweep_points())
    nfet = curves_by_key(tmp_path / "tt_nfet.csv")
    pfet = curves_by_key(tmp_path / "tt_pfet.csv")
    assert sorted(nfet) == [(length, vsb) for length in gmid.LENGTHS for vsb in (0.0, 0.8, 1.8)]
    assert sorted(pfet) == [(length, 0.0) for length in gmid.LENGTHS]
    for groups in (nfet, pfet):
        for rows in groups.values():
            assert len(rows) == points

    # gm/ID agrees with the slope of log ID in moderate inversion
    for groups in (nfet, pfet):
        for key, rows in groups.items():
            vgs = np.array([row["vgs"] for row in rows])
            density = np.array([row["id_per_w"] for row in rows])
            ratio = np.array([row["gm_id"] for row in rows])
            slope = np.gradient(np.log(density), vgs)
            window = (density > 1e-7) & (density < 1e-5)
            assert window.sum() > 10, key
            assert np.allclose(slope[window], ratio[window], rtol=0.03), key

    # Body bias raises the NMOS threshold, so its current at a fixed Vgs falls
    for length in gmid.LENGTHS:
        low = nfet[(length, 0.0)][150]
        high = nfet[(length, 1.8)][150]
        assert 0.2 < high["vth"] - low["vth"] < 0.7
        assert high["id_per_w"] < 0.5 * low["id_per_w"]

    # Gate capacitance near Cox W L plus overlaps in strong inversion
    strong = nfet[(0.5, 0.0)][250]
    assert 1.0e-15 < strong["cgg_f"] / gmid.WIDTH < 2.5e-15
    assert 0.1 < strong["cgd_f"] / strong["cgg_f"] < 0.4
    assert all(row["gds_a_v"] > 0 for rows in nfet.values() for row in rows)

    print("sizing the project targets on the fresh tables")
    assert sizing.main(["--tables", str(tmp_path)]) == 0
