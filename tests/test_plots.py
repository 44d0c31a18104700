# Datasheet plot tests

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from nahlo import plots  # noqa: E402
from nahlo.post import DataError  # noqa: E402
from test_measure import function_run, integrator_with_pole, single_step  # noqa: E402
from test_post import function_file, load_step_file, write_wrdata  # noqa: E402

UNITY, POLE = 1e6, 2e6


def spec_tree(root):
    """Write a spec folder of a signoff run with known curves, VOUT offset per corner."""
    for offset, corner in enumerate(plots.CORNERS):
        folder = root / "load_step" / f"{corner}_vdd_3.6"
        folder.mkdir(parents=True)
        time, vout, current = single_step()
        load_step_file(folder, (time, vout + 0.01 * offset, current))
        for vdd, response in (("2.3", 0.01), ("3.6", 0.001)):
            folder = root / "psrr" / f"{corner}_vdd_{vdd}"
            folder.mkdir(parents=True)
            freq = np.logspace(1, 8, 71)
            write_wrdata(folder / "psrr.txt", "frequency",
                         {"frequency": freq, "v(vout)": response * (1 + 1j * freq / 1e5)})

    # Make the current ratio large so the loop gain is the voltage ratio alone
    freq = np.logspace(1, 9, 801)
    for scale, (load, _) in zip((1.0, 2.0, 4.0), plots.LOADS):
        folder = root / "loop" / f"tt_iload_{load}"
        folder.mkdir(parents=True)
        driven = np.full(freq.shape, 1e-3 + 0j)
        gain = integrator_with_pole(freq, UNITY * scale, POLE)
        write_wrdata(folder / "loop.txt", "frequency",
                     {"frequency": freq, "v(lx)": -gain * driven, "v(ly)": driven,
                      "i(vix)": driven * 1e12, "i(viy)": driven})
    folder = root / "function" / "tt"
    folder.mkdir(parents=True)
    function_file(folder, function_run())
    return root


def margin(unity, pole):
    crossing = pole * math.sqrt((-1 + math.sqrt(1 + 4 * (unity / pole) ** 2)) / 2)
    return 90 - math.degrees(math.atan(crossing / pole))


def test_draws_every_plot(tmp_path):
    spec = spec_tree(tmp_path / "spec")
    out = tmp_path / "img"
    assert plots.main(["--spec", str(spec), "--out", str(out), "--run", "a test run"]) == 0
    assert sorted(path.name for path in out.iterdir()) == [
        "function.png", "load_step.png", "loop_gain.png", "psrr.png"]
    assert all(path.stat().st_size > 10_000 for path in out.iterdir())


def test_curves_carry_the_known_answers(tmp_path):
    spec = spec_tree(tmp_path / "spec")
    out = tmp_path / "img"
    out.mkdir()

    # Check each load's margin against the two-pole answer, in the order of the loads
    margins = plots.loop_gain(spec, out, "caption")
    expected = [margin(UNITY * scale, POLE) for scale in (1.0, 2.0, 4.0)]
    assert list(margins.values()) == pytest.approx(expected, abs=0.1)
    assert expected[0] - expected[2] > 10

    # Check rejection is positive and falls 20 dB a decade above the zero
    curves = plots.psrr(spec, out, "caption")
    freq, rejection = curves["tt, VIN 2.3 V"]
    assert np.interp(1.0, np.log10(freq), rejection) == pytest.approx(40.0, abs=0.05)
    assert np.interp(7.0, np.log10(freq), rejection) == pytest.approx(40.0 - 20 * math.log10(
        abs(1 + 100j)), abs=0.05)
    assert curves["ff_hot, VIN 3.6 V"][1][0] == pytest.approx(60.0, abs=0.05)

    # Check each corner's own file is drawn and time is in microseconds
    curves = plots.load_step(spec, out, "caption")
    starts = [vout[0] for _, vout in curves.values()]
    assert starts == pytest.approx([1.800, 1.810, 1.820], abs=1e-6)
    assert curves["tt, VIN 3.6 V"][0][-1] == pytest.approx(6.0, abs=1e-3)

    time, vout = plots.function(spec, out, "caption")["VOUT"]
    assert time[-1] == pytest.approx(40.0, abs=1e-3)
    assert vout[0] == pytest.approx(2e-3, abs=1e-6)


def test_missing_file_fails(tmp_path, capsys):
    spec = spec_tree(tmp_path / "spec")
    (spec / "psrr" / "ss_cold_vdd_2.3" / "psrr.txt").unlink()
    out = tmp_path / "img"
    assert plots.main(["--spec", str(spec), "--out", str(out), "--run", "r", "psrr"]) == 1
    assert "not found" in capsys.readouterr().err
    assert not (out / "psrr.png").exists()


def test_garbled_file_fails(tmp_path):
    spec = spec_tree(tmp_path / "spec")
    path = spec / "function" / "tt" / "function.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DataError):
        plots.function(spec, tmp_path, "caption")
    assert plots.main(["--spec", str(spec), "--out", str(tmp_path / "img"), "--run", "r",
                       "function"]) == 1


def test_zero_response_fails(tmp_path):
    spec = spec_tree(tmp_path / "spec")
    freq = np.logspace(1, 8, 71)
    write_wrdata(spec / "psrr" / "tt_vdd_3.6" / "psrr.txt", "frequency",
                 {"frequency": freq, "v(vout)": np.zeros(freq.shape, dtype=complex)})
    with pytest.raises(DataError, match="zero"):
        plots.psrr(spec, tmp_path, "caption")


def test_names_are_checked(tmp_path):
    with pytest.raises(SystemExit):
        plots.main(["--spec", str(tmp_path), "--out", str(tmp_path), "--run", "r", "bode"])
    with pytest.raises(SystemExit):
        plots.main(["--spec", str(tmp_path), "--out", str(tmp_path)])
