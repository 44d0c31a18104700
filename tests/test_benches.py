# Testbench measurement tests
#
# Each testbench's .control block is run by ngspice on a synthetic VOUT with a known answer.
# The regulator, the kit's capacitor and the includes are taken out of the deck, and a
# behavioural source drives VOUT in their place.

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

SUPPLIES = """Vvin vin_s 0 {vdd}
Rvin vin_s vin 1
Vvpump vpump_s 0 {vpump}
Rvpump vpump_s vpump 1
"""


def synthetic_deck(name, vout, extra="", params="vdd=3.3 vpump=5.0"):
    """A testbench's deck with VOUT driven by the expression vout in place of the regulator."""
    lines = (BENCHES / f"{name}.sp").read_text().splitlines()

    # Take out the regulator, its output capacitor and the includes
    kept = [line for line in lines[1:]
            if not line.startswith((".include", "XDUT", "XCOUT"))]
    has_supplies = any(line.startswith("Vvin") for line in kept)
    deck = [f"* {name} on a synthetic output", f".param {params}"]
    deck += [] if has_supplies else SUPPLIES.splitlines()
    deck += [f"Bsyn vout 0 V = {vout}", extra] + kept
    return "\n".join(deck) + "\n"


def run_ngspice(tmp_path, text):
    """Run a deck in batch mode in tmp_path; return the finished process."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    (tmp_path / "deck.sp").write_text(text)
    return subprocess.run([ngspice, "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=300)


def run_bench(tmp_path, name, vout, extra="", params="vdd=3.3 vpump=5.0"):
    """Run a testbench on a synthetic VOUT; return its printed figures."""
    result = run_ngspice(tmp_path, synthetic_deck(name, vout, extra, params))
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {}
    for match in re.finditer(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE):
        figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


def test_clocked_takes_mean_droop_and_peak(tmp_path):
    # Idle at 1.81 V, then 1.84 V with a 50 mV sine at the clock from 1 us
    vout = "1.81 + (time > 1u) * (0.03 + 0.05*sin(2*pi*5e6*(time - 1u)))"
    figures = run_bench(tmp_path, "clocked", vout)
    assert figures["mean_error_mv"] == [pytest.approx(40.0, abs=0.5)]
    assert figures["droop_mv"] == [pytest.approx(20.0, abs=0.5)]
    assert figures["peak_mv"] == [pytest.approx(80.0, abs=0.5)]


def test_clocked_mean_spans_whole_periods(tmp_path):
    # A square wave at 1 MHz: its mean is exact only over whole periods
    vout = "1.8 + (time > 1u) * (sin(2*pi*1e6*(time - 1u)) > 0 ? 0.1 : 0)"
    figures = run_bench(tmp_path, "clocked", vout, params="vdd=3.3 vpump=5.0 fclk=1e6")
    assert figures["mean_error_mv"] == [pytest.approx(50.0, abs=1.0)]


def test_load_pulse_takes_each_overshoot_from_its_own_level(tmp_path):
    # Overshoots of 30, 10 and 20 mV over levels that step down by 5 mV a pulse
    vout = ("1.80 - 0.005*(time > 2u) - 0.005*(time > 3u)"
            " + 0.030*(time > 1.02u)*(time < 1.2u)"
            " + 0.010*(time > 2.54u)*(time < 2.7u)"
            " + 0.020*(time > 4.11u)*(time < 4.3u)")
    figures = run_bench(tmp_path, "load_pulse", vout)
    assert figures["overshoot_mv"] == [pytest.approx(value, abs=0.3) for value in (30, 10, 20)]


def test_pd_high_reads_output_and_supply_currents(tmp_path):
    # Load VIN with 3.3 Mohm and VPUMP with 10 Mohm, so 1 uA and 0.5 uA flow
    extra = "Rvinload vin 0 3.3meg\nRvpumpload vpump 0 10meg"
    figures = run_bench(tmp_path, "pd_high", "3m", extra=extra)
    assert figures["vout_mv"] == [pytest.approx(3.0, abs=0.01)]
    assert figures["ivin_ua"] == [pytest.approx(1.0, rel=0.01)]
    assert figures["ivpump_ua"] == [pytest.approx(0.5, rel=0.01)]


def test_pd_pulse_times_the_return(tmp_path):
    # Fall to 0 V within the pulse, then return as 1.8 V (1 - exp(-t/2us)): 18 mV short after 2us ln 100
    vout = "time < 3.05u ? 1.8 : (time < 3.1u ? 0 : 1.8*(1 - exp(-(time - 3.1u)/2u)))"
    figures = run_bench(tmp_path, "pd_pulse", vout)
    assert figures["restart_us"] == [pytest.approx(2 * 4.60517, rel=0.01)]


def test_vpump_dip_takes_both_swings(tmp_path):
    # Fall 30 mV during the dip and rise 12 mV after it
    vout = "1.8 - 0.030*(time > 3.1u)*(time < 3.5u) + 0.012*(time > 3.7u)*(time < 4.5u)"
    figures = run_bench(tmp_path, "vpump_dip", vout)
    assert figures["dip_low_mv"] == [pytest.approx(30.0, abs=0.1)]
    assert figures["dip_high_mv"] == [pytest.approx(12.0, abs=0.1)]


def test_missing_output_fails(tmp_path):
    # A deck that measures a vector it never saved must stop with an error and print no figure
    text = synthetic_deck("clocked", "1.8").replace("avg v(vout)", "avg v(nothing)")
    result = run_ngspice(tmp_path, text)
    output = result.stdout + result.stderr
    assert "rror" in output
    assert not re.search(r"^mean_error_mv = [-+0-9.eE]+$", result.stdout, re.MULTILINE)
