# Model parameter extraction tests

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from nahlo import model  # noqa: E402
from nahlo.post import DataError  # noqa: E402
from test_post import write_wrdata  # noqa: E402

VDD, TEMP = 3.3, 27.0
UT = model.BOLTZMANN_OVER_Q * (TEMP + 273.15)
REST = {"vout_rest": 1.8, "pg_rest": 2.79, "sense_rest": 1.46, "adp_rest": 4.0, "iadp_rest": 2e-7,
        "ipass_rest": 100e-6, "iadp_5m": 12e-6, "ipass_5m": 5.05e-3,
        "pg_5m": 3.0}
VPUMP = 5.0
PASS = {"is_pass": 7.5e-3, "vt0": 0.93, "body": 1.13, "slope": 1.70}
TRIP = {"i_trip": 4e-6, "boost_ratio": 40.0, "q_trip": 100e-15, "x_swing": 0.15}
TRUTH = {"dibl": 0.5, "c_gs": 1.9e-12, "c_pg": 22.3e-12, "c_out": 6e-12, "c_couple": 4.2e-12,
         "c_sense": 0.4e-12, "r_pg": 2.7e6, "f_mirror": 4e6, "f_mirror_high": 15e6,
         "f_fall1": 30e6, "f_fall2": 150e6, "f_rise1": 40e6, "f_rise2": 120e6, "c_gd": 0.7e-12,
         "k_hold": 0.25, "f_hold": 280e3, "f_adapt_high": 2.5e6,
         "f_adapt": 0.5e6}
FREQ = np.logspace(5, 9, 41)


def drive(error):
    """Current into PG: exponential on a fall, weaker on a rise."""
    return 2e-6 * np.expm1(-error / 0.04) - 1e-6 * np.expm1(error / 0.06)


def into_vout(error):
    return -50e-6 - 1e-3 * error


def detector(drop):
    return 4e-6 * np.expm1(-drop / 0.032)


def boost(drop):
    """Forty times the detector current past a 4 uA trip current, rounded over 0.1 uA."""
    excess = detector(drop) - TRIP["i_trip"]
    return 40 * 0.1e-6 * (np.logaddexp(0, excess / 0.1e-6) - np.logaddexp(0, -TRIP["i_trip"] / 0.1e-6))


def pass_current(vg, vs, vd):
    vds_fit = VDD - REST["vout_rest"]
    return model.ekv_current(vg, vs, vd, PASS, UT) * (1 + TRUTH["dibl"] * ((vd - vs) - vds_fit))


def single_pole(gain, pole):
    return gain / (1 + 1j * FREQ / pole)


def highpass(gain, corner):
    return gain * (1j * FREQ / corner) / (1 + 1j * FREQ / corner)


def capacitor(capacitance):
    """Current into a 1 V AC source that drives a capacitor to ground."""
    return -1j * 2 * math.pi * FREQ * capacitance


def characterisation(folder):
    """Write the files of the drive and pass decks for a circuit with known parameters."""
    folder.mkdir(parents=True, exist_ok=True)
    vout, pg, sense = REST["vout_rest"], REST["pg_rest"], REST["sense_rest"]

    # Pass sweeps at two sources and at a lower drain
    for name, vs, vd, start, stop in (("pass_high", vout, VDD, pg - 0.3, pg + 0.5),
                                      ("pass_low", vout - 0.15, VDD, pg - 0.45, pg + 0.35),
                                      ("pass_drain", vout, VDD - 0.3, pg - 0.3, pg + 0.5)):
        vg = np.arange(start, stop + 1e-9, 0.005)
        write_wrdata(folder / f"{name}.txt", "v-sweep",
                     {"v-sweep": vg, "i(vvin)": -pass_current(vg, vs, vd)})

    # Gate capacitances
    c_gs, c_pass = TRUTH["c_gs"], 22.0e-12
    write_wrdata(folder / "pass_ac_held.txt", "frequency",
                 {"frequency": FREQ, "i(vpg)": capacitor(c_pass + c_gs)})
    write_wrdata(folder / "pass_ac_moving.txt", "frequency",
                 {"frequency": FREQ, "i(vpg)": capacitor(c_pass)})
    write_wrdata(folder / "pass_ac_drain.txt", "frequency",
                 {"frequency": FREQ, "i(vpg)": -capacitor(TRUTH["c_gd"])})
    write_wrdata(folder / "pg_ac.txt", "frequency",
                 {"frequency": FREQ, "i(vpg)": capacitor(TRUTH["c_pg"] + c_gs + TRUTH["c_gd"])})

    # Drive and output tables, with the pass current in the VOUT source
    error = np.arange(-0.3, 0.3 + 1e-9, 0.005)
    ipass = pass_current(pg, vout + error, VDD)
    write_wrdata(folder / "drive_dc.txt", "v-sweep",
                 {"v-sweep": vout + error, "i(vpg)": drive(error),
                  "i(vvout)": ipass + into_vout(error), "i(vvin)": -ipass})

    # Boost tables, both offset at rest
    drop = np.arange(-0.3, 0.02 + 1e-9, 0.005)
    write_wrdata(folder / "boost_dc.txt", "v-sweep",
                 {"v-sweep": sense + drop, "i(vpg)": 3e-6 + boost(drop),
                  "i(vsns)": -0.5e-6 + detector(drop)})
    write_wrdata(folder / "pg_dc.txt", "v-sweep",
                 {"v-sweep": pg + np.array([-0.02, 0.0, 0.02]),
                  "i(vpg)": -np.array([-0.02, 0.0, 0.02]) / TRUTH["r_pg"]})

    # Drive and output tables again, three times stronger with the adaptive bias of 5 mA
    write_wrdata(folder / "drive_dc_high.txt", "v-sweep",
                 {"v-sweep": vout + error, "i(vpg)": 3 * drive(error),
                  "i(vvout)": ipass + 3 * into_vout(error), "i(vvin)": -ipass})

    # Trip node answer to a 60 mV SENSE step, and its pole 40 mV past rest
    time = np.arange(0, 100e-9 + 1e-15, 20e-12)
    drops = np.arange(-0.3, 0.02 + 1e-9, 0.005)
    points = model.boost_points(model.trip_point(drops, boost(drops)))
    at, step = model.STEP_AT, points["step_drop"]
    shift = np.interp(time, [0, at, at + 1e-9, at + 40e-9, at + 41e-9, 1], [0, 0, step, step, 0, 0])
    diode = model.trip_response(time, detector(shift), TRIP["i_trip"], TRIP["x_swing"], TRIP["q_trip"])
    write_wrdata(folder / "boost_step.txt", "time",
                 {"time": time, "i(vpg)": 3e-6 + TRIP["boost_ratio"] * diode, "v(sense)": sense + shift})
    travel = model.trip_equilibrium(detector(points["on_drop"]), TRIP["i_trip"], TRIP["x_swing"])
    slope = model.trip_slope(travel, TRIP["i_trip"], TRIP["x_swing"])
    write_wrdata(folder / "boost_ac.txt", "frequency",
                 {"frequency": FREQ, "i(vpg)": single_pole(-0.017, slope / (2 * math.pi * TRIP["q_trip"]))})

    # AC runs; the drive response carries the Cgs feedthrough
    feed = 1j * 2 * math.pi * FREQ * c_gs
    hold = 1 - highpass(TRUTH["k_hold"], TRUTH["f_hold"])
    gain_rest = 2e-6 / 0.04
    write_wrdata(folder / "drive_ac_rest.txt", "frequency",
                 {"frequency": FREQ, "i(vpg)": single_pole(-gain_rest, TRUTH["f_mirror"]) * hold + feed,
                  "i(vvout)": -3e-3 + capacitor(TRUTH["c_out"] + TRUTH["c_couple"] + c_gs),
                  "i(vsns)": -capacitor(TRUTH["c_couple"]),
                  "v(vgn)": highpass(0.27, TRUTH["f_hold"]), "v(vgp)": highpass(0.23, TRUTH["f_hold"])})
    for name, gain in (("fall1", -2e-3), ("fall2", -2e-2), ("rise1", -4e-4), ("rise2", -3e-3)):
        write_wrdata(folder / f"drive_ac_{name}.txt", "frequency",
                     {"frequency": FREQ, "i(vpg)": single_pole(gain, TRUTH[f"f_{name}"]) * hold + feed})
    write_wrdata(folder / "drive_ac_loaded.txt", "frequency",
                 {"frequency": FREQ, "i(vpg)": single_pole(-6e-4, TRUTH["f_mirror_high"]) * hold + feed})
    write_wrdata(folder / "adapt_ac.txt", "frequency",
                 {"frequency": FREQ, "i(vpg)": single_pole(0.3, TRUTH["f_adapt"])})
    write_wrdata(folder / "adapt_ac_loaded.txt", "frequency",
                 {"frequency": FREQ, "i(vpg)": single_pole(0.1, TRUTH["f_adapt_high"])})
    write_wrdata(folder / "sense_ac.txt", "frequency",
                 {"frequency": FREQ, "i(vsns)": 1e-4 + capacitor(TRUTH["c_couple"] + TRUTH["c_sense"])})
    return folder


def test_extract_gives_the_known_parameters(tmp_path):
    params, trip = model.extract(characterisation(tmp_path), REST, VDD, TEMP, VPUMP)

    # Check the pass law and its drain and body terms
    for name, value in PASS.items():
        assert params[name] == pytest.approx(value, rel=2e-3), name
    assert params["dibl"] == pytest.approx(TRUTH["dibl"], rel=1e-3)
    assert params["vds_fit"] == pytest.approx(VDD - REST["vout_rest"])

    # Check the capacitances, the PG resistance and the poles
    for name in ("c_gs", "c_gd", "c_pg", "c_out", "c_couple", "c_sense", "r_pg", "f_mirror",
                 "f_mirror_high", "f_adapt", "f_adapt_high", "k_hold", "f_hold",
                 "f_fall1", "f_fall2", "f_rise1", "f_rise2"):
        assert params[name] == pytest.approx(TRUTH[name], rel=0.01), name
    assert [params[f"i_fall{k}"] for k in (1, 2)] == pytest.approx([drive(-0.1), drive(-0.2)], rel=1e-3)
    assert [params[f"i_rise{k}"] for k in (1, 2)] == pytest.approx([-drive(0.1), -drive(0.2)], rel=1e-3)
    assert params["vpump"] == VPUMP

    # Check the adaptive levels and the trip node
    assert (params["ipass_rest"], params["ipass_high"]) == (REST["ipass_rest"], REST["ipass_5m"])
    assert params["pg_high"] == REST["pg_5m"]
    for name, value in TRIP.items():
        assert params[name] == pytest.approx(value, rel=0.02), name

    # Check the tables at their grid points, with the rest offsets taken out
    grid = model.DRIVE_GRID[0] + model.DRIVE_GRID[1] * np.arange(model.POINTS)
    assert [params[f"gd{k}"] for k in range(model.POINTS)] == pytest.approx(drive(grid), rel=5e-3, abs=1e-9)
    assert [params[f"ox{k}"] for k in range(model.POINTS)] == pytest.approx(into_vout(grid), rel=1e-6)
    assert [params[f"ga{k}"] for k in range(model.POINTS)] == pytest.approx(3 * drive(grid), rel=5e-3, abs=3e-9)
    assert [params[f"oa{k}"] for k in range(model.POINTS)] == pytest.approx(3 * into_vout(grid), rel=1e-6)
    drops = model.SENSE_GRID[0] + model.SENSE_GRID[1] * np.arange(model.POINTS)
    assert [params[f"dt{k}"] for k in range(model.POINTS)] == pytest.approx(detector(drops), rel=5e-3, abs=2e-9)
    assert params["gd0"] > 0 > params["gd16"]


def trip_of_boost():
    """SENSE drop at which the synthetic boost reaches 10 uA, by bisection."""
    low, high = -0.1, 0.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (low, middle) if boost(middle) < 10e-6 else (middle, high)
    return -low


def test_trip_point_and_peak(tmp_path):
    params, trip = model.extract(characterisation(tmp_path), REST, VDD, TEMP, VPUMP)

    # Find the 10 uA point of the synthetic boost by bisection
    low, high = -0.1, 0.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (low, middle) if boost(middle) < 10e-6 else (middle, high)
    assert trip == pytest.approx(-low, abs=1.5e-3)
    assert 0.012 < trip < 0.025

    # Either order of the sweep gives the same point, and a boost on at rest fails
    drop = np.arange(-0.3, 0.02 + 1e-9, 0.005)
    assert model.trip_point(drop[::-1], boost(drop[::-1])) == pytest.approx(trip, abs=1e-9)
    with pytest.raises(model.ModelError, match="at rest"):
        model.trip_point(drop, boost(drop) + 20e-6)
    with pytest.raises(model.ModelError, match="never reaches"):
        model.trip_point(drop, boost(drop) * 1e-6)


def test_pass_fit_tells_scale_and_body(tmp_path):
    vg = np.arange(2.5, 3.3, 0.005)
    vs = np.concatenate([np.full(vg.size, 1.8), np.full(vg.size, 1.65)])
    gates = np.concatenate([vg, vg - 0.17])
    current = model.ekv_current(gates, vs, VDD, PASS, UT)
    fit = model.fit_pass(gates, vs, current, UT)
    assert fit["is_pass"] == pytest.approx(PASS["is_pass"], rel=2e-3)
    assert fit["body"] == pytest.approx(PASS["body"], rel=2e-3)

    # A doubled current is seen as a doubled scale, not absorbed elsewhere
    doubled = model.fit_pass(gates, vs, 2 * current, UT)
    assert doubled["is_pass"] == pytest.approx(2 * PASS["is_pass"], rel=5e-3)

    # Sources given in the wrong order give a body factor below zero, which fails
    with pytest.raises(model.ModelError, match="unphysical"):
        model.fit_pass(gates, vs[::-1], current, UT)
    with pytest.raises(model.ModelError, match="two source voltages"):
        model.fit_pass(vg, np.full(vg.size, 1.8), current[:vg.size], UT)


def test_pole_and_capacitance_known_answers():
    assert model.pole_at_lag(FREQ, single_pole(-1e-3, 3e6)) == pytest.approx(3e6, rel=0.01)
    assert model.pole_at_lag(FREQ, single_pole(2e-3, 80e6)) == pytest.approx(80e6, rel=0.01)
    with pytest.raises(model.ModelError, match="never lags"):
        model.pole_at_lag(FREQ, np.full(FREQ.size, 1e-3 + 0j))
    assert model.capacitance(FREQ, capacitor(5e-12), 1e6) == pytest.approx(5e-12, rel=1e-6)
    assert model.capacitance(FREQ, -capacitor(5e-12), 1e6) == pytest.approx(-5e-12, rel=1e-6)
    with pytest.raises(model.ModelError, match="outside"):
        model.capacitance(FREQ, capacitor(5e-12), 10e9)


def test_drain_factor_order():
    vg = np.array([2.9, 3.0])
    assert model.drain_factor(vg, np.array([1e-3, 2e-3]), np.array([0.9e-3, 1.7e-3]), 0.3, 3.0) \
        == pytest.approx(0.5)
    with pytest.raises(model.ModelError, match="does not fall"):
        model.drain_factor(vg, np.array([0.9e-3, 1.7e-3]), np.array([1e-3, 2e-3]), 0.3, 3.0)


def test_droop_error_and_burst_droop():
    assert model.droop_error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert model.droop_error_pct(100.0, 110.0) == pytest.approx(-9.0909, rel=1e-4)
    with pytest.raises(model.ModelError):
        model.droop_error_pct(100.0, 0.0)

    # A 100 mV dip after the start counts, a deeper one before it does not
    time = np.linspace(0, 10e-6, 10001)
    vout = np.full(time.size, 1.8)
    vout[(time > 1e-6) & (time < 1.1e-6)] = 1.5
    vout[(time > 7e-6) & (time < 7.1e-6)] = 1.7
    assert model.burst_droop(time, vout, 5e-6) * 1e3 == pytest.approx(100.0, abs=1e-6)


def test_missing_and_garbled_data_fail(tmp_path):
    folder = characterisation(tmp_path / "missing")
    (folder / "boost_ac.txt").unlink()
    with pytest.raises(DataError, match="not found"):
        model.extract(folder, REST, VDD, TEMP, VPUMP)

    folder = characterisation(tmp_path / "garbled")
    path = folder / "drive_dc.txt"
    lines = path.read_text().splitlines()
    lines[7] = lines[7].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DataError, match="not a number"):
        model.extract(folder, REST, VDD, TEMP, VPUMP)

    # A PG current that rises with PG is a sign error in the deck
    folder = characterisation(tmp_path / "sign")
    write_wrdata(folder / "pg_dc.txt", "v-sweep",
                 {"v-sweep": np.array([2.77, 2.79, 2.81]), "i(vpg)": np.array([-1e-8, 0, 1e-8])})
    with pytest.raises(model.ModelError, match="does not fall"):
        model.extract(folder, REST, VDD, TEMP, VPUMP)


def test_grid_outside_the_data_fails():
    with pytest.raises(model.ModelError, match="outside the data"):
        model.on_grid(np.linspace(-0.1, 0.1, 41), np.zeros(41), -0.2, 0.025)
    assert model.on_grid(np.linspace(-0.3, 0.3, 121), np.linspace(-3, 3, 121), -0.2, 0.025)[[0, 8, 16]] \
        == pytest.approx([-2.0, 0.0, 2.0])


def test_echoes_are_read_strictly():
    text = "vout_rest = 1.8\npg_rest = 2.79\nnoise line\n"
    assert model.parse_echoes(text, ("vout_rest", "pg_rest")) == {"vout_rest": 1.8, "pg_rest": 2.79}
    with pytest.raises(model.ModelError, match="no pg_rest"):
        model.parse_echoes("vout_rest = 1.8\n", ("vout_rest", "pg_rest"))
    with pytest.raises(model.ModelError, match="not a number"):
        model.parse_echoes("vout_rest = 1.8x\n", ("vout_rest",))
    with pytest.raises(model.ModelError, match="twice"):
        model.parse_echoes("vout_rest = 1.8\nvout_rest = 1.9\n", ("vout_rest",))
    with pytest.raises(model.ModelError, match="nan"):
        model.parse_echoes("vout_rest = nan\n", ("vout_rest",))


def test_deck_gets_values_and_absolute_includes(tmp_path):
    deck = tmp_path / "d.sp"
    deck.write_text("* title\n.include benches/fixture.spice\nV1 a 0 {pg_rest}\n.control\nop\n.endc\n.end\n")
    text = model.compose(deck, {"vdd": 3.3, "pg_rest": 2.79}, "/h.spice", "/n.spice")
    lines = text.splitlines()
    assert lines[:5] == ["* title", ".include /h.spice", ".include /n.spice", ".param pg_rest=2.79",
                         f".include {ROOT / 'benches' / 'fixture.spice'}"]
    assert lines[lines.index(".control") + 1:lines.index(".control") + 3] == ["let vdd = 3.3", "let pg_rest = 2.79"]


def test_boost_line_and_half_time():
    detect = np.linspace(0, 60e-6, 61)
    ratio, trip = model.boost_line(detect, 40 * np.maximum(detect - 5e-6, 0))
    assert (ratio, trip) == pytest.approx((40.0, 5e-6), rel=1e-6)
    with pytest.raises(model.ModelError, match="does not grow"):
        model.boost_line(detect[::-1], 40 * np.maximum(detect - 5e-6, 0))
    with pytest.raises(model.ModelError, match="fewer than four"):
        model.boost_line(detect, np.zeros(detect.size))

    # A 2 ns lag after a step at 20 ns crosses half way 2 ns * ln 2 later, rising or falling
    time = np.arange(0, 100e-9, 10e-12)
    rise = np.where(time > 20e-9, 1 - np.exp(-(time - 20e-9) / 2e-9), 0.0)
    assert model.half_time(time, 1e-3 * rise, 20e-9, 60e-9) == pytest.approx(2e-9 * math.log(2), abs=2e-11)
    assert model.half_time(time, -1e-3 * rise, 20e-9, 60e-9) == pytest.approx(2e-9 * math.log(2), abs=2e-11)
    with pytest.raises(model.ModelError, match="does not move"):
        model.half_time(time, np.zeros(time.size), 20e-9, 60e-9)


def test_pole_fit_takes_out_the_feedthrough():
    feed = 1j * 2 * math.pi * FREQ * 2e-12
    pole, gain, cap = model.fit_pole(FREQ, single_pole(-5e-4, 40e6) + feed)
    assert (pole, gain, cap) == pytest.approx((40e6, -5e-4, 2e-12), rel=1e-3)
    assert model.fit_pole(FREQ, single_pole(2e-4, 3e6))[0] == pytest.approx(3e6, rel=1e-3)
    with pytest.raises(model.ModelError):
        model.fit_pole(FREQ, single_pole(-5e-4, 40e6) * (1 + 1j * FREQ / 1e6) ** -2)


def test_rest_point_checks():
    model.check_rest(REST)
    with pytest.raises(model.ModelError, match="no pass"):
        model.check_rest({**REST, "ipass_rest": 10e-6})
    with pytest.raises(model.ModelError, match="does not grow"):
        model.check_rest({**REST, "iadp_5m": 1e-7})
    with pytest.raises(model.ModelError, match="does not grow"):
        model.check_rest({**REST, "ipass_5m": 4e-3})


def test_highpass_fit_known_answer():
    gain, corner = model.fit_highpass(FREQ, highpass(0.25, 300e3))
    assert (gain, corner) == pytest.approx((0.25, 300e3), rel=1e-3)
    with pytest.raises(model.ModelError, match="high-pass"):
        model.fit_highpass(FREQ, highpass(-0.25, 300e3))


def test_trip_fit_out_of_range_fails():
    time = np.arange(0, 100e-9, 20e-12)
    detect = np.where(time > 20e-9, 20e-6, 0.0)
    with pytest.raises(model.ModelError, match="no trip-node swing"):
        model.fit_trip(4e-6, 60e6, 10e-6, time, detect, 1e-15, 20e-9, 60e-9)


def test_circuit_without_a_boost_gives_a_model_without_one(tmp_path, capsys):
    folder = characterisation(tmp_path)
    drops = np.arange(-0.3, 0.02 + 1e-9, 0.005)
    write_wrdata(folder / "boost_dc.txt", "v-sweep",
                 {"v-sweep": REST["sense_rest"] + drops, "i(vpg)": 3e-6 + np.minimum(boost(drops), 5e-6),
                  "i(vsns)": -0.5e-6 + detector(drops)})
    (folder / "boost_ac.txt").unlink()
    params, trip = model.extract(folder, REST, VDD, TEMP, VPUMP)
    assert trip is None and params["boost_ratio"] == 0
    assert "has none" in capsys.readouterr().err

    # A boost that needs more SENSE drop than the droop limit counts as none
    late = np.where(drops < -0.25, 1e-3, 0.0)
    assert model.find_trip(drops, late) is None
    assert model.find_trip(drops, boost(drops)) == pytest.approx(trip_of_boost(), abs=1.5e-3)


def test_trip_node_against_closed_forms():
    # Hold current at half the travel: the feed's share of i_trip and MTD's exponential tail
    hold = model.trip_hold(0.5, 4e-6, 0.1)
    feed = 4e-6 * 0.5 / (1 + 0.5 ** 8) ** 0.125
    assert hold == pytest.approx(feed + 4e-6 * (math.exp(-5) - math.exp(-10)), rel=1e-9)
    assert model.trip_hold(0.0, 4e-6, 0.1) == pytest.approx(0.0, abs=1e-18)

    # A small step about an on point settles with the time constant charge / slope
    travel = model.trip_equilibrium(20e-6, 4e-6, 0.1)
    tau = 100e-15 / model.trip_slope(travel, 4e-6, 0.1)
    time = np.arange(0, 20 * tau, tau / 200)
    detect = np.where(time > 0, 20.2e-6, 20e-6)
    diode = model.trip_response(time, detect, 4e-6, 0.1, 100e-15)
    rise = (diode - diode[0]) / (diode[-1] - diode[0])
    assert float(np.interp(1 - math.exp(-1), rise, time)) == pytest.approx(tau, rel=0.03)
