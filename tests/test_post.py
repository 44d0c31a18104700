# Post script tests

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "measure"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from nahlo import measure, post  # noqa: E402
from test_measure import function_run, integrator_with_pole, repeated_steps, single_step  # noqa: E402


def write_wrdata(path, scale, columns):
    """Write columns as ngspice wrdata does, a complex vector as two columns of one name."""
    names = [scale]
    data = [columns[scale]]
    for name, values in columns.items():
        if name == scale:
            continue
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    lines = ["".join(f" {name:<15}" for name in names)]
    lines += ["".join(f" {value: .8e}" for value in row) for row in np.column_stack(data)]
    path.write_text("\n".join(lines) + "\n")


def run(capsys, *argv):
    code = post.main([str(arg) for arg in argv])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def figures(out):
    pairs = []
    for line in out.splitlines():
        name, value = line.split(" = ")
        pairs.append((name, float(value)))
    return pairs


def load_step_file(folder, run_data=None):
    time, vout, current = run_data or single_step()
    write_wrdata(folder / "load_step.txt", "time",
                 {"time": time, "v(vout)": vout, "i(vsense)": current})


# Reader on real ngspice output

def test_reader_takes_complex_columns_from_ngspice():
    table = post.read_wrdata(CASES / "rc_ac.txt", "frequency")
    freq = table.get("frequency")
    s = 2j * np.pi * freq
    expected = 1 / (1 + s * 1e3 * 1e-9)
    assert np.allclose(table.get("v(out)", "complex"), expected, rtol=1e-6)
    assert np.allclose(table.get("i(vs)", "complex"), expected * s * 1e-9, rtol=1e-6)
    assert np.allclose(table.get("v(in)", "complex"), 1.0)
    with pytest.raises(post.DataError, match="complex"):
        table.get("v(out)", "real")


def test_reader_takes_real_columns_from_ngspice():
    table = post.read_wrdata(CASES / "rc_tran.txt", "time")
    time = table.get("time")
    vout = table.get("v(out)", "real")
    supply = table.get("i(v1)", "real")
    driven = time > 1.002e-6
    assert np.allclose(supply[driven], -(1 - vout[driven]) / 1e3, atol=1e-9)
    assert supply[driven].max() < 0
    assert vout[-1] == pytest.approx(1 - math.exp(-(4e-6 - 1.0005e-6) / 1e-6), abs=2e-3)
    with pytest.raises(post.DataError, match="real"):
        table.get("v(out)", "complex")


def test_reader_names(tmp_path):
    freq = np.array([1.0, 10.0])
    write_wrdata(tmp_path / "a.txt", "frequency",
                 {"frequency": freq, "ac1.v(lx)": freq + 1j, "vix#branch": freq + 2j})
    table = post.read_wrdata(tmp_path / "a.txt", "frequency")
    assert table.get("v(lx)")[1] == 10 + 1j
    assert table.get("i(vix)")[0] == 1 + 2j
    assert not table.has("v(ly)")

    write_wrdata(tmp_path / "b.txt", "frequency",
                 {"frequency": freq, "ac1.v(lx)": freq + 1j, "ac2.v(lx)": freq + 2j})
    with pytest.raises(post.DataError, match="ambiguous"):
        post.read_wrdata(tmp_path / "b.txt", "frequency").get("v(lx)")


# Broken inputs

def test_missing_file_fails(tmp_path, capsys):
    code, out, err = run(capsys, "load_step", "--dir", tmp_path)
    assert code != 0 and out == "" and "not found" in err


def test_missing_run_folder_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code, out, err = run(capsys, "psrr")
    assert code != 0 and out == "" and "SIGNOFF_DIR" in err


def test_missing_column_fails(tmp_path, capsys):
    time, vout, current = single_step()
    write_wrdata(tmp_path / "load_step.txt", "time", {"time": time, "v(vout)": vout})
    code, out, err = run(capsys, "load_step", "--dir", tmp_path)
    assert code != 0 and out == "" and "no column i(vsense)" in err


@pytest.mark.parametrize("damage, message", [
    (lambda lines: lines[:5] + [lines[5] + " 1.0"] + lines[6:], ":6: 4 fields"),
    (lambda lines: lines[:7] + [lines[7].replace("e", "x", 1)] + lines[8:], ":8: not a number"),
    (lambda lines: lines[:3] + [" 1e-9 nan 1e-3"] + lines[4:], ":4: non-finite"),
    (lambda lines: lines[1:], "no header"),
    (lambda lines: [lines[0].replace("time", "frequency", 1)] + lines[1:], "expected time"),
    (lambda lines: [lines[0] + " time"] + [line + " 0" for line in lines[1:]], "appears twice"),
    (lambda lines: lines[:2], "fewer than two"),
    (lambda lines: [], "empty"),
])
def test_garbled_file_fails(tmp_path, capsys, damage, message):
    load_step_file(tmp_path)
    path = tmp_path / "load_step.txt"
    path.write_text("\n".join(damage(path.read_text().splitlines())) + "\n")
    code, out, err = run(capsys, "load_step", "--dir", tmp_path)
    assert code != 0 and out == ""
    assert message in err


# Load step

def test_load_step_prints_its_figures(tmp_path):
    load_step_file(tmp_path)
    result = subprocess.run([sys.executable, "-m", "nahlo.post", "load_step"], cwd=ROOT,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    printed = dict(figures(result.stdout))
    assert list(printed) == ["droop_mv", "settle_ns", "overshoot_mv", "recover_us"]
    assert printed["droop_mv"] == pytest.approx(150.0, abs=0.2)
    assert printed["settle_ns"] == pytest.approx(10 + 30 * math.log(140 / 18), abs=0.3)
    assert printed["overshoot_mv"] == pytest.approx(60.0, abs=0.2)
    assert printed["recover_us"] == pytest.approx(0.005 + 0.4 * math.log(50 / 18), abs=0.001)


def test_load_step_without_release_fails(tmp_path, capsys):
    time, vout, current = single_step()
    held = np.where(time > 2.9e-6, 5e-3, current)
    load_step_file(tmp_path, (time, vout, held))
    code, out, err = run(capsys, "load_step", "--dir", tmp_path)
    assert code != 0 and out == "" and "rising then one falling" in err


def test_load_step_repeat(tmp_path, capsys):
    load_step_file(tmp_path, repeated_steps([0.120, 0.175, 0.140], [200e-9, 60e-9, 800e-9]))
    code, out, err = run(capsys, "load_step", "--repeat", "--dir", tmp_path)
    assert code == 0, err
    printed = dict(figures(out))
    assert printed["droop_after_release_mv"] == pytest.approx(175.0, abs=0.2)
    assert printed["worst_gap_ns"] == pytest.approx(60.0, abs=0.1)

    code, out, err = run(capsys, "load_step", "--dir", tmp_path)
    assert code != 0 and out == ""


# Whole-circuit function

def function_file(folder, run_data):
    names = ("time", "v(vout)", "v(vref)", "v(pd)", "i(vvin)", "i(vvpump)", "i(vsense)")
    write_wrdata(folder / "function.txt", "time", dict(zip(names, run_data)))


def test_function_prints_its_figures(tmp_path, capsys):
    function_file(tmp_path, function_run())
    code, out, err = run(capsys, "function", "--dir", tmp_path)
    assert code == 0, err
    printed = figures(out)
    assert [value for name, value in printed if name == "error_mv"] == pytest.approx(
        [5.0, -12.0, 3.0], abs=0.05)
    printed = dict(printed)
    assert printed["startup_us"] == pytest.approx((1.835 - 2e-3) / 0.5 + 0.5 * math.log(30 / 18),
                                                  abs=0.005)
    assert printed["pd_ivpump_ua"] == pytest.approx(0.7, abs=0.001)


def test_function_power_down_failure_prints_nothing(tmp_path, capsys):
    function_file(tmp_path, function_run(pd_levels=((2e-3, 0.3e-6, 0.4e-6), (0.0, 1.5e-6, 0.7e-6))))
    code, out, err = run(capsys, "function", "--dir", tmp_path)
    assert code != 0 and out == ""
    assert "final power-down phase: VIN current 1.5 uA" in err

    code, out, err = run(capsys, "function", "--pd-current-max-ua", "2", "--dir", tmp_path)
    assert code == 0, err
    assert dict(figures(out))["pd_ivin_ua"] == pytest.approx(1.5, abs=0.001)


def test_function_without_release_fails(tmp_path, capsys):
    function_file(tmp_path, function_run(release=False))
    code, out, err = run(capsys, "function", "--dir", tmp_path)
    assert code != 0 and out == "" and "no PD release" in err


# Loop gain

def loop_gain_of_the_deck(freq):
    """The deck's loop gain: gm2 gm3 Rb (Rs || Rl) over its two poles."""
    parallel = 15e3 * 30e3 / 45e3
    s = 2j * np.pi * freq
    return 1e-3 * 1e-3 * 100e3 * parallel / ((1 + s * 100e3 * 1.5915e-9) * (1 + s * parallel * 10.6e-12))


def two_pole_margin(gain, first, second):
    """Exact phase margin of gain / ((1 + s/first)(1 + s/second)), poles in Hz."""
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    square = (-b + math.sqrt(b * b - 4 * a * (1 - gain ** 2))) / (2 * a)
    crossing = math.sqrt(square)
    return 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second)), crossing


def test_middlebrook_in_ngspice(tmp_path, capsys):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    shutil.copy(CASES / "middlebrook.sp", tmp_path)
    result = subprocess.run([ngspice, "-b", "middlebrook.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr

    parallel = 15e3 * 30e3 / 45e3
    expected, crossing = two_pole_margin(1e-3 * 1e-3 * 100e3 * parallel,
                                         1 / (2 * np.pi * 100e3 * 1.5915e-9),
                                         1 / (2 * np.pi * parallel * 10.6e-12))
    code, out, err = run(capsys, "loop", "--dir", tmp_path)
    assert code == 0, err
    printed = dict(figures(out))
    assert printed["pm_deg"] == pytest.approx(expected, abs=1.0)
    assert printed["ugf_mhz"] == pytest.approx(crossing / 1e6, rel=0.01)
    assert printed["dc_gain_db"] == pytest.approx(60.0, abs=0.05)

    # Show that either injection alone is wrong on this loop
    table = post.read_wrdata(tmp_path / "loop.txt", "frequency")
    freq = table.get("frequency")
    assert np.allclose(measure.middlebrook(
        measure.voltage_ratio(table.get("v(lx)"), table.get("v(ly)")),
        measure.current_ratio(table.get("i(vix)"), table.get("i(viy)"))),
        loop_gain_of_the_deck(freq), rtol=1e-3)
    voltage_only, _ = measure.phase_margin(freq, measure.voltage_ratio(table.get("v(lx)"),
                                                                       table.get("v(ly)")))
    current_only, _ = measure.phase_margin(freq, measure.current_ratio(table.get("i(vix)"),
                                                                       table.get("i(viy)")))
    assert abs(voltage_only - expected) > 10
    assert abs(current_only - expected) > 10


def test_voltage_injection_alone(tmp_path, capsys):
    freq = np.logspace(1, 9, 801)
    gain = integrator_with_pole(freq)
    driven = np.full(freq.shape, 1e-3 + 0j)
    write_wrdata(tmp_path / "refbuf_loop.txt", "frequency",
                 {"frequency": freq, "v(lx)": -gain * driven, "v(ly)": driven})
    code, out, err = run(capsys, "refbuf_loop", "--dir", tmp_path)
    assert code == 0, err
    crossing = 2e6 * math.sqrt((-1 + math.sqrt(2)) / 2)
    assert dict(figures(out))["pm_deg"] == pytest.approx(
        90 - math.degrees(math.atan(crossing / 2e6)), abs=0.05)

    # Require both currents on the regulation loop
    shutil.copy(tmp_path / "refbuf_loop.txt", tmp_path / "loop.txt")
    code, out, err = run(capsys, "loop", "--dir", tmp_path)
    assert code != 0 and out == "" and "no column i(vix)" in err


def test_loop_needs_complex_columns(tmp_path, capsys):
    freq = np.logspace(1, 9, 81)
    write_wrdata(tmp_path / "refbuf_loop.txt", "frequency",
                 {"frequency": freq, "v(lx)": -np.abs(integrator_with_pole(freq)),
                  "v(ly)": np.ones_like(freq)})
    code, out, err = run(capsys, "refbuf_loop", "--dir", tmp_path)
    assert code != 0 and out == "" and "complex" in err


# Supply rejection

def test_psrr(tmp_path, capsys):
    freq = np.logspace(0.1, 8.1, 81)
    write_wrdata(tmp_path / "psrr.txt", "frequency",
                 {"frequency": freq, "v(vout)": 0.005 * (1 + 1j * freq / 100e3)})
    code, out, err = run(capsys, "psrr", "--dir", tmp_path)
    assert code == 0, err
    printed = dict(figures(out))
    assert list(printed) == ["vin_10k_db", "vin_1m_db", "vin_band_db"]
    assert printed["vin_band_db"] == pytest.approx(-20 * math.log10(0.005 * abs(1 + 100j)), abs=0.05)
    assert printed["vin_10k_db"] == pytest.approx(-20 * math.log10(0.005 * abs(1 + 0.1j)), abs=0.05)
    assert printed["vin_1m_db"] == pytest.approx(-20 * math.log10(0.005 * abs(1 + 10j)), abs=0.1)
    assert "psrr_pump.txt not found" in err

    write_wrdata(tmp_path / "psrr_pump.txt", "frequency",
                 {"frequency": freq, "v(vout)": 0.2 * (1 + 1j * freq / 10e6)})
    code, out, err = run(capsys, "psrr", "--dir", tmp_path)
    assert code == 0, err
    assert dict(figures(out))["vpump_1m_db"] == pytest.approx(-20 * math.log10(0.2 * abs(1 + 0.1j)),
                                                             abs=0.05)
    assert "psrr_50u.txt not found" in err

    # Give the light load a flat 0.1 response, 20 dB
    write_wrdata(tmp_path / "psrr_50u.txt", "frequency", {"frequency": freq, "v(vout)": 0.1 + 0j * freq})
    code, out, err = run(capsys, "psrr", "--dir", tmp_path)
    assert code == 0, err
    assert dict(figures(out))["vin_band_50u_db"] == pytest.approx(20.0, abs=1e-6)


def test_psrr_garbled_light_load_file_fails(tmp_path, capsys):
    freq = np.logspace(0.1, 8.1, 81)
    write_wrdata(tmp_path / "psrr.txt", "frequency",
                 {"frequency": freq, "v(vout)": 0.005 * (1 + 1j * freq / 100e3)})
    (tmp_path / "psrr_50u.txt").write_text("frequency v(vout) v(vout)\n1e3 0.1 nan\n")
    code, out, err = run(capsys, "psrr", "--dir", tmp_path)
    assert code != 0 and out == ""


def test_psrr_outside_the_sweep_fails(tmp_path, capsys):
    freq = np.logspace(1, 5.5, 46)
    write_wrdata(tmp_path / "psrr.txt", "frequency", {"frequency": freq, "v(vout)": 0.01 + 0j * freq})
    code, out, err = run(capsys, "psrr", "--dir", tmp_path)
    assert code != 0 and out == "" and "outside the sweep" in err
