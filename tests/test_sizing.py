# Sizing script tests

import csv
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from nahlo import sizing  # noqa: E402
from nahlo.sizing import SizingError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "sizing"
SQUARE_TARGETS = CASES / "square_targets.csv"


def near(expected, rel=1e-6):
    """Relative match only, because the default absolute floor of approx hides
    femtofarads and microamperes."""
    return pytest.approx(expected, rel=rel, abs=0)

HEADER = ("corner", "device", "l_um", "w_um", "vsb", "vds", "vgs", "id_a", "id_per_w", "gm_id",
          "gm_s_id", "gds_a_v", "cgg_f", "cgd_f", "vth")

# Square-law curves as (l, vsb): (threshold, k in A/V^2 per um of width)
NFET_CURVES = {(0.5, 0.0): (0.8, 40e-6), (0.5, 1.8): (1.2, 25e-6)}
PFET_CURVES = {(0.5, 0.0): (0.9, 16e-6)}
WIDTH = 10.0
BODY = 0.2
LAMBDA = 0.05
CGG_PER_W = 1.5e-15
CGD_PER_W = 0.3e-15


def square_rows(corner, kind, curves):
    """Square-law table with gm/ID = 2/Vov, so W = I gm_id^2 / (2 k)."""
    rows = []
    for (length, vsb), (threshold, k) in curves.items():
        for overdrive in np.arange(0.053, 2.0, 0.002):
            current = 0.5 * k * WIDTH * overdrive ** 2
            gm = k * WIDTH * overdrive
            gds = LAMBDA * current
            rows.append([corner, f"{kind}_g5v0d10v5", length, WIDTH, vsb, 1.5,
                         threshold + overdrive, current, current / WIDTH, gm / current,
                         (gm * (1 + BODY) + gds) / current, gds, CGG_PER_W * WIDTH,
                         CGD_PER_W * WIDTH, threshold])
    return rows


def write_table(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(HEADER)
        writer.writerows(rows)


@pytest.fixture
def tables(tmp_path):
    write_table(tmp_path / "tt_nfet.csv", square_rows("tt", "nfet", NFET_CURVES))
    write_table(tmp_path / "tt_pfet.csv", square_rows("tt", "pfet", PFET_CURVES))
    return tmp_path


def square_width(current, gm_id, k):
    return current * gm_id ** 2 / (2 * k)


def target(current=100e-6, gm_id=8.0, vsb=1.8, finger_max=1000.0, kind="nfet", device="MX"):
    return sizing.Target(block="test", device=device, kind=kind, current=current, gm_id=gm_id,
                         length=0.5, vsb=vsb, finger_max=finger_max, note="")


# Widths from the square law

def test_width_follows_square_law(tables):
    print("sizing on square-law curves at both body biases")
    curves = sizing.read_table(tables / "tt_nfet.csv", "nfet")
    for vsb, (_, k) in ((1.8, NFET_CURVES[(0.5, 1.8)]), (0.0, NFET_CURVES[(0.5, 0.0)])):
        for gm_id in (5.0, 8.0, 12.0):
            sized = sizing.size_device(target(gm_id=gm_id, vsb=vsb),
                                       sizing.find_curve(curves, "nfet", 0.5, vsb))
            expected = square_width(100e-6, gm_id, k)
            print(f"vsb {vsb:g} gm/ID {gm_id:g}: {sized.width:.2f} um, expected {expected:.2f} um")
            assert sized.width == near(expected, rel=0.01)
            assert sized.fingers == 1
            assert sized.point["gm_id"] == near(gm_id, rel=0.01)
            assert sized.point["gm"] == near(gm_id * 100e-6, rel=0.01)
            assert sized.point["cgg"] == near(CGG_PER_W * sized.width, rel=1e-6)
            assert sized.point["cgd"] == near(CGD_PER_W * sized.width, rel=1e-6)
            assert sized.point["gds"] == near(LAMBDA * 100e-6, rel=1e-3)


def test_body_bias_sign_is_kept(tables):
    curves = sizing.read_table(tables / "tt_nfet.csv", "nfet")
    with pytest.raises(SizingError, match="no nfet curve at l=0.5 vsb=-1.8"):
        sizing.find_curve(curves, "nfet", 0.5, -1.8)


def test_fingers_split_on_grid():
    print("splitting 128 um into fingers of at most 10 um")
    fingers, finger, clamped = sizing.fingers_for(128.0, 10.0)
    assert (fingers, clamped) == (13, False)
    assert finger == near(9.85)
    assert sizing.fingers_for(10.0, 10.0)[:2] == (1, near(10.0))
    assert sizing.fingers_for(0.1, 10.0) == (1, sizing.MIN_WIDTH, True)


def test_fingered_device_keeps_current(tables):
    curves = sizing.read_table(tables / "tt_nfet.csv", "nfet")
    sized = sizing.size_device(target(finger_max=10.0), sizing.find_curve(curves, "nfet", 0.5, 1.8))
    assert sized.fingers == 13
    assert sized.width == near(sized.fingers * sized.finger)
    assert sized.point["id_per_w"] * sized.width == near(100e-6, rel=1e-3)


def branch_curve(gm_id):
    count = len(gm_id)
    return sizing.Curve(kind="nfet", length=1.0, vsb=0.0, width=10.0,
                        vgs=np.linspace(0.0, 0.5, count),
                        id_per_w=np.logspace(-10, -5, count), gm_id=np.array(gm_id),
                        gm_s_id=np.array(gm_id) * 1.2, gds_id=np.full(count, 0.05),
                        cgg_per_w=np.full(count, 1e-15), cgd_per_w=np.full(count, 2e-16))


def test_strong_inversion_branch_is_used():
    print("picking the upper branch past a subthreshold hump")
    curve = branch_curve([30.0, 10.0, 12.0, 8.0, 6.0, 4.0])
    point = curve.at_gm_id(10.0)
    assert point["vgs"] == near(0.25)
    assert point["id_per_w"] == near(math.sqrt(1e-8 * 1e-7), rel=1e-6)
    with pytest.raises(SizingError, match="outside the table range 4 to 12"):
        curve.at_gm_id(20.0)
    with pytest.raises(SizingError, match="outside the table range"):
        curve.at_gm_id(3.0)


def test_density_outside_table_fails():
    curve = branch_curve([30.0, 10.0, 12.0, 8.0, 6.0, 4.0])
    with pytest.raises(SizingError, match="current density"):
        curve.at_density(1e-4)


# Budget formulas

def test_thermal_voltage():
    assert sizing.thermal_voltage(27.0) == near(25.865e-3, rel=1e-4)
    assert sizing.thermal_voltage(125.0) == near(34.310e-3, rel=1e-4)
    assert sizing.thermal_voltage(-40.0) == near(20.091e-3, rel=1e-4)


def test_light_load_pole():
    print("light-load pole of 105 uA into 200 pF at 27 C")
    ut = sizing.thermal_voltage(27.0)
    gm = sizing.follower_gm(105e-6, ut)
    assert gm == near(4.0596e-3, rel=0.01)
    assert sizing.output_pole(gm, 0.0, 200e-12) == near(3.2305e6, rel=0.01)
    assert sizing.output_pole(gm, 77.3e-6, 200e-12) == near(3.2920e6, rel=0.01)


def test_unity_gain_frequency():
    assert sizing.loop_transconductance(2.0, 10e-6, 1.0, 30e-6) == near(50e-6)
    assert sizing.unity_gain_frequency(100e-6, 10e-12, 0.25) == near(1.2732e6, rel=0.01)
    assert sizing.gate_capacitance(100e-6, 1.2732e6, 0.25) == near(10e-12, rel=0.01)


def test_gate_slew():
    print("gate slew with half a thermal voltage of swing")
    ut = sizing.thermal_voltage(27.0)
    assert sizing.gate_slew(1e6, 0.25, ut, 0.0) == near(0.10157e6, rel=0.01)
    assert sizing.gate_slew(1e6, 0.25, ut, 0.1) == near(4.8513e6, rel=0.01)


def test_budget_on_square_law(tables, capsys):
    print("budget of the square-law devices")
    targets = sizing.read_targets(SQUARE_TARGETS)
    curves = sizing.load_curves(tables, "tt", ["nfet", "pfet"])
    sized = sizing.size_all(targets, curves)
    loop = sizing.LoopInputs(load=50e-6, bleed=55e-6, c_out=200e-12, kp=1.0, kn=1.0,
                             fu_ratio=0.45, c_g=0.0, droop=0.1, pass_device="MNP",
                             gate_n="MNC", gate_p="MPC")
    figures = sizing.budget(sized, curves, "tt", loop)

    # Square law gives gm = sqrt(2 k W I) at any current
    by_name = {item.target.device: item for item in sized}
    k_pass = NFET_CURVES[(0.5, 1.8)][1]
    gm_pass = math.sqrt(2 * k_pass * by_name["MNP"].width * 105e-6)
    gm_mnc = 2e-6 * 10.0 * (1 + BODY) + LAMBDA * 2e-6
    gm_mpc = 2e-6 * 10.0 * (1 + BODY) + LAMBDA * 2e-6
    pole = (gm_pass * (1 + BODY) + LAMBDA * 105e-6 + gm_mnc) / (2 * math.pi * 200e-12)
    assert figures["eta"] == near(BODY, rel=0.01)
    assert figures["pole"] == near(pole, rel=0.002)
    assert figures["g"] == near(gm_mnc + gm_mpc, rel=0.01)
    assert figures["f_u"] == near(0.45 * pole, rel=0.002)
    assert figures["cgd_ratio"] == near(
        CGD_PER_W * by_name["MNP"].width / figures["c_g"], rel=0.01)


# Command line

def run_cli(capsys, *args):
    code = sizing.main(list(args))
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def test_cli_prints_table(tables, capsys):
    code, out, err = run_cli(capsys, "--tables", str(tables), "--targets", str(SQUARE_TARGETS))
    assert code == 0, err
    assert "MNP" in out and "budget at tt" in out


def test_cli_missing_table_fails(tmp_path, capsys):
    code, _, err = run_cli(capsys, "--tables", str(tmp_path), "--targets", str(SQUARE_TARGETS))
    assert code == 1
    assert "tt_nfet.csv not found" in err


def test_cli_garbled_table_fails(tables, capsys):
    path = tables / "tt_nfet.csv"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace(",", ";", 3)
    path.write_text("\n".join(lines) + "\n")
    code, _, err = run_cli(capsys, "--tables", str(tables), "--targets", str(SQUARE_TARGETS))
    assert code == 1
    assert "tt_nfet.csv:6: garbled line" in err


def test_cli_gm_id_out_of_range_fails(tables, tmp_path, capsys):
    path = tmp_path / "targets.csv"
    text = SQUARE_TARGETS.read_text().replace("MNC,nfet,2,10,", "MNC,nfet,2,60,")
    path.write_text(text)
    code, _, err = run_cli(capsys, "--tables", str(tables), "--targets", str(path))
    assert code == 1
    assert "MNC: gm/ID 60 is outside the table range" in err


def test_cli_exit_status(tmp_path):
    print("running the command on an empty table folder")
    result = subprocess.run([sys.executable, "-m", "nahlo.sizing", "--tables", str(tmp_path),
                             "--targets", str(SQUARE_TARGETS)], cwd=ROOT, capture_output=True,
                            text=True)
    assert result.returncode == 1
    assert "sizing: error:" in result.stderr


@pytest.mark.parametrize("change, message", [
    (("nfet", "xfet"), "must be nfet or pfet"),
    (("MNC,nfet,2,10,", "MNC,nfet,2,ten,"), "not a number"),
    (("MPC", "MNC"), "listed twice"),
    ((",finger_w_um", ""), "column finger_w_um missing"),
])
def test_bad_targets_fail(tmp_path, change, message):
    path = tmp_path / "targets.csv"
    path.write_text(SQUARE_TARGETS.read_text().replace(*change, 1))
    with pytest.raises(SizingError, match=message):
        sizing.read_targets(path)


def test_missing_targets_fail(tmp_path):
    with pytest.raises(SizingError, match="not found"):
        sizing.read_targets(tmp_path / "targets.csv")


def test_project_targets_parse():
    targets = sizing.read_targets(ROOT / "sizing" / "targets.csv")
    names = {target.device for target in targets}
    assert {"MNP", "MNC", "MPC"} <= names
