# Measurement function tests

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from nahlo import measure  # noqa: E402
from nahlo.measure import MeasureError  # noqa: E402

BAND = 18e-3
WINDOW = 20e-9
LOW = 50e-6
HIGH = 5e-3
EDGE = 5e-9


def ramp(time, start, duration, begin, end):
    share = np.clip((time - start) / duration, 0.0, 1.0)
    return begin + share * (end - begin)


def load_current(time, steps):
    current = np.full_like(time, LOW)
    for rise, fall in steps:
        current += ramp(time, rise, EDGE, 0.0, HIGH - LOW) - ramp(time, fall, EDGE, 0.0, HIGH - LOW)
    return current


def dip(time, start, level, final, peak, tau=30e-9, lead=10e-9):
    """Linear fall to final - peak over lead, then an exponential return to final."""
    bottom = final - peak
    return np.where(time < start + lead, ramp(time, start, lead, level, bottom),
                    final - peak * np.exp(-(time - start - lead) / tau))


def rise_back(time, start, level, final, excess, tau=400e-9, lead=5e-9):
    """Linear rise to final + excess over lead, then an exponential return to final."""
    return np.where(time < start + lead, ramp(time, start, lead, level, final + excess),
                    final + excess * np.exp(-(time - start - lead) / tau))


def single_step(peak=0.140, excess=0.050, tau=30e-9, tau_release=400e-9):
    time = np.arange(0.0, 6e-6 + 1e-13, 0.5e-9)
    rise, fall = 1e-6, 3e-6
    vout = np.full_like(time, 1.800)
    step = dip(time, rise, 1.800, 1.790, peak, tau)
    vout = np.where(time >= rise, step, vout)
    level = float(np.interp(fall, time, step))
    vout = np.where(time >= fall, rise_back(time, fall, level, 1.800, excess, tau_release), vout)
    return time, vout, load_current(time, [(rise, fall)])


# Windows and edges

def test_mean_over_is_time_weighted():
    time = np.array([0.0, 1.0, 1.1, 4.0])
    values = np.array([0.0, 1.0, 1.1, 4.0])
    assert measure.mean_over(time, values, 0.0, 4.0) == pytest.approx(2.0)
    assert measure.mean_over(time, values, 2.0, 3.0) == pytest.approx(2.5)
    with pytest.raises(MeasureError):
        measure.mean_over(time, values, -1.0, 1.0)


def test_edges_are_found_with_their_start_and_direction():
    time = np.arange(0.0, 4e-6, 0.5e-9)
    current = load_current(time, [(1e-6, 3e-6)])
    rise, fall = measure.find_edges(time, current, LOW, HIGH)
    assert rise.rising and not fall.rising
    assert rise.start == pytest.approx(1e-6, abs=1e-12)
    assert rise.middle == pytest.approx(1e-6 + EDGE / 2, abs=1e-12)
    assert fall.start == pytest.approx(3e-6, abs=1e-12)


def test_edges_need_both_levels():
    time = np.arange(0.0, 4e-6, 0.5e-9)
    current = load_current(time, [(1e-6, 3e-6)])
    with pytest.raises(MeasureError, match="high level"):
        measure.find_edges(time, current * 0.4, LOW, HIGH)
    with pytest.raises(MeasureError, match="low level"):
        measure.find_edges(time, current + 1e-3, LOW, HIGH)


# Settling

def test_settle_time_of_an_exponential():
    time = np.linspace(0.0, 1e-6, 10001)
    vout = 1.8 - 0.1 * np.exp(-time / 50e-9)
    final = measure.settled_value(time, vout, 0.0, 1e-6, BAND)
    assert final == pytest.approx(1.8, abs=1e-6)
    expected = 50e-9 * math.log(0.1 / BAND)
    assert measure.settle_time(time, vout, 0.0, 1e-6, final, BAND) == pytest.approx(expected, abs=0.1e-9)


def test_settle_time_from_above():
    time = np.linspace(0.0, 1e-6, 10001)
    vout = 1.8 + 0.05 * np.exp(-time / 20e-9)
    expected = 20e-9 * math.log(0.05 / BAND)
    assert measure.settle_time(time, vout, 0.0, 1e-6, 1.8, BAND) == pytest.approx(expected, abs=0.1e-9)


def test_final_value_is_the_last_five_percent():
    time = np.linspace(0.0, 1e-6, 10001)
    vout = np.where(time < 0.92e-6, 1.80, 1.83)
    assert measure.settled_value(time, vout, 0.0, 1e-6, BAND) == pytest.approx(1.83, abs=1e-6)
    with pytest.raises(MeasureError, match="not settled"):
        measure.settled_value(time, vout, 0.0, 1e-6, BAND, fraction=0.1)


def test_unsettled_phase_fails():
    time = np.linspace(0.0, 1e-6, 10001)
    vout = 1.8 + 0.03 * np.sin(2 * np.pi * time / 20e-9)
    with pytest.raises(MeasureError, match="not settled"):
        measure.settled_value(time, vout, 0.0, 1e-6, BAND)


# Load step

def test_load_step_figures():
    time, vout, current = single_step()
    figures = dict(measure.load_step_figures(time, vout, current, LOW, HIGH, BAND, WINDOW))
    assert figures["droop_mv"] == pytest.approx(150.0, abs=0.2)
    assert figures["settle_ns"] == pytest.approx(10 + 30 * math.log(140 / 18), abs=0.3)
    assert figures["overshoot_mv"] == pytest.approx(60.0, abs=0.2)
    assert figures["recover_us"] == pytest.approx(0.005 + 0.4 * math.log(50 / 18), abs=0.001)


def test_load_step_follows_the_waveform():
    time, vout, current = single_step(peak=0.070, excess=0.120, tau=60e-9)
    figures = dict(measure.load_step_figures(time, vout, current, LOW, HIGH, BAND, WINDOW))
    assert figures["droop_mv"] == pytest.approx(80.0, abs=0.2)
    assert figures["settle_ns"] == pytest.approx(10 + 60 * math.log(70 / 18), abs=0.3)
    assert figures["overshoot_mv"] == pytest.approx(130.0, abs=0.2)


def test_load_step_needs_one_rise_then_one_fall():
    time, vout, current = single_step()
    with pytest.raises(MeasureError, match="rising then one falling"):
        measure.load_step_figures(time, vout, HIGH + LOW - current, LOW, HIGH, BAND, WINDOW)
    extra = current + ramp(time, 5e-6, EDGE, 0.0, HIGH)
    with pytest.raises(MeasureError, match="rising then one falling"):
        measure.load_step_figures(time, vout, extra, LOW, HIGH, BAND, WINDOW)
    with pytest.raises(MeasureError):
        measure.load_step_figures(time, vout, np.full_like(time, LOW), LOW, HIGH, BAND, WINDOW)


def test_load_step_that_has_not_settled_fails():
    time, vout, current = single_step()
    ringing = 0.03 * np.sin(2 * np.pi * time / 40e-9)
    held = vout + np.where((time > 1e-6) & (time < 3e-6), ringing, 0.0)
    with pytest.raises(MeasureError, match="not settled before the release"):
        measure.load_step_figures(time, held, current, LOW, HIGH, BAND, WINDOW)
    released = vout + np.where(time > 3e-6, ringing, 0.0)
    with pytest.raises(MeasureError, match="not settled at the end"):
        measure.load_step_figures(time, released, current, LOW, HIGH, BAND, WINDOW)


# Repeated steps

def repeated_steps(droops, gaps):
    time = np.arange(0.0, 8e-6, 0.5e-9)
    steps = [(1e-6, 3e-6)]
    for gap in gaps:
        rise = steps[-1][1] + gap
        steps.append((rise, rise + 0.5e-6))

    # Hold each gap flat at its own level, so each later droop is known
    levels = [1.84, 1.83, 1.82, 1.81]
    vout = np.where(time >= steps[0][0], dip(time, steps[0][0], 1.800, 1.790, 0.140), 1.800)
    for index, (rise, fall) in enumerate(steps):
        if index > 0:
            level = levels[index - 1]
            peak = droops[index - 1] - (level - 1.790)
            vout = np.where(time >= rise, dip(time, rise, level, 1.790, peak), vout)
        start_level = float(np.interp(fall, time, vout))
        vout = np.where(time >= fall, rise_back(time, fall, start_level, levels[index], 0.0), vout)
    return time, vout, load_current(time, steps)


def test_repeated_steps_pick_the_worst_droop_in_both_orders():
    gaps = [200e-9, 60e-9, 800e-9]
    for droops, worst_gap in (([0.120, 0.175, 0.140], 60e-9), ([0.175, 0.120, 0.140], 200e-9),
                              ([0.120, 0.140, 0.175], 800e-9)):
        time, vout, current = repeated_steps(droops, gaps)
        figures = dict(measure.repeated_step_figures(time, vout, current, LOW, HIGH, BAND, WINDOW))
        assert figures["droop_mv"] == pytest.approx(150.0, abs=0.2)
        assert figures["overshoot_mv"] == pytest.approx(50.0, abs=0.2)
        assert figures["droop_after_release_mv"] == pytest.approx(175.0, abs=0.2)
        assert figures["worst_gap_ns"] == pytest.approx(worst_gap * 1e9, abs=0.1)


def test_repeated_steps_need_a_second_step():
    time, vout, current = single_step()
    with pytest.raises(MeasureError, match="two or more steps"):
        measure.repeated_step_figures(time, vout, current, LOW, HIGH, BAND, WINDOW)


def test_worst_pick_takes_the_largest_in_both_orders():
    assert measure.worst([1.0, 3.0], ["a", "b"]) == (3.0, "b")
    assert measure.worst([3.0, 1.0], ["a", "b"]) == (3.0, "a")
    with pytest.raises(MeasureError):
        measure.worst([], [])


# Whole-circuit function

def function_run(pd_levels=((2e-3, 0.3e-6, 0.4e-6), (0.0, 0.2e-6, 0.7e-6)), release=True,
                 final_power_down=True, load_step=True):
    """Power-down to 2 us, start-up, a 5 mA step from 20 to 25 us, power-down from 30 us."""
    time = np.linspace(0.0, 40e-6, 20001)
    pd_fall, pd_rise = 2e-6, 30e-6
    pd = np.full_like(time, 1.8)
    if release:
        pd = ramp(time, pd_fall, 1e-9, 1.8, 0.0)
        if final_power_down:
            pd = pd + ramp(time, pd_rise, 1e-9, 0.0, 1.8)
    first, final = pd_levels

    # Ramp VOUT up at 0.5 V/us to a 30 mV overshoot, then settle to +5 mV
    ramp_end = pd_fall + (1.835 - first[0]) / 0.5e6
    vout = np.full_like(time, first[0])
    vout = np.where(time >= pd_fall, ramp(time, pd_fall, ramp_end - pd_fall, first[0], 1.835), vout)
    vout = np.where(time >= ramp_end, 1.805 + 0.030 * np.exp(-(time - ramp_end) / 0.5e-6), vout)
    if load_step:
        vout = np.where(time >= 20e-6, dip(time, 20e-6, 1.805, 1.788, 0.1, tau=50e-9), vout)
        level = float(np.interp(25e-6, time, vout))
        vout = np.where(time >= 25e-6, rise_back(time, 25e-6, level, 1.803, 0.04, tau=300e-9), vout)
        current = load_current(time, [(20e-6, 25e-6)])
    else:
        current = np.full_like(time, LOW)
    if release and final_power_down:
        level = 1.803 if load_step else 1.805
        decay = final[0] + (level - final[0]) * np.exp(-(time - pd_rise) / 0.3e-6)
        vout = np.where(time >= pd_rise, decay, vout)

    # Draw supply currents as ngspice reports them, negative while delivering
    powered = (pd < 0.9)
    current = np.where(powered, current, LOW * vout / 1.8)
    ivin = np.where(powered, -(60e-6 + current), np.where(time < 10e-6, -first[1], -final[1]))
    ivpump = np.where(powered, -30e-6, np.where(time < 10e-6, -first[2], -final[2]))
    vref = np.full_like(time, 1.800)
    return time, vout, vref, pd, ivin, ivpump, current


def function_figures(run, pd_vout_max=0.1, pd_current_max=1e-6):
    return measure.function_figures(*run, LOW, HIGH, BAND, pd_vout_max, pd_current_max)


def test_function_figures():
    figures = function_figures(function_run())
    errors = [value for name, value in figures if name == "error_mv"]
    assert errors == pytest.approx([5.0, -12.0, 3.0], abs=0.05)
    figures = dict(figures)
    startup = (1.835 - 2e-3) / 0.5 + 0.5 * math.log(30 / 18)
    assert figures["startup_us"] == pytest.approx(startup, abs=0.005)
    assert figures["startup_overshoot_mv"] == pytest.approx(30.0, abs=0.1)
    assert figures["pd_vout_mv"] == pytest.approx(2.0, abs=0.01)
    assert figures["pd_ivin_ua"] == pytest.approx(0.3, abs=0.001)
    assert figures["pd_ivpump_ua"] == pytest.approx(0.7, abs=0.001)


def test_function_power_down_worst_in_both_orders():
    swapped = ((0.5e-3, 0.2e-6, 0.7e-6), (3e-3, 0.3e-6, 0.4e-6))
    figures = dict(function_figures(function_run(pd_levels=swapped)))
    assert figures["pd_vout_mv"] == pytest.approx(3.0, abs=0.01)
    assert figures["pd_ivin_ua"] == pytest.approx(0.3, abs=0.001)
    assert figures["pd_ivpump_ua"] == pytest.approx(0.7, abs=0.001)


def test_function_power_down_limits():
    leaky = ((2e-3, 0.3e-6, 0.4e-6), (0.150, 0.2e-6, 0.7e-6))
    with pytest.raises(MeasureError, match="final power-down phase: VOUT 150 mV"):
        function_figures(function_run(pd_levels=leaky))
    drawing = ((2e-3, 0.3e-6, 2e-6), (0.0, 0.2e-6, 0.7e-6))
    with pytest.raises(MeasureError, match="first power-down phase: VPUMP current 2 uA"):
        function_figures(function_run(pd_levels=drawing))
    figures = dict(function_figures(function_run(pd_levels=drawing), pd_current_max=3e-6))
    assert figures["pd_ivpump_ua"] == pytest.approx(2.0, abs=0.001)


def test_function_needs_its_events():
    with pytest.raises(MeasureError, match="no PD release"):
        function_figures(function_run(release=False))
    with pytest.raises(MeasureError, match="no final power-down"):
        function_figures(function_run(final_power_down=False))
    with pytest.raises(MeasureError, match="no load step"):
        function_figures(function_run(load_step=False))


def test_function_unsettled_phase_fails():
    time, vout, *rest = function_run()
    ringing = np.where((time > 20e-6) & (time < 25e-6), 0.03 * np.sin(2 * np.pi * time / 1e-6), 0.0)
    with pytest.raises(MeasureError, match="not settled"):
        function_figures((time, vout + ringing, *rest))


# Loop gain

def integrator_with_pole(freq, unity=1e6, pole=2e6, sign=1.0):
    s = 2j * np.pi * freq
    return sign * 2 * np.pi * unity / (s * (1 + s / (2 * np.pi * pole)))


def test_phase_margin_of_an_integrator_with_a_pole():
    freq = np.logspace(1, 9, 801)
    unity, pole = 1e6, 2e6
    ratio = (unity / pole) ** 2
    crossing = pole * math.sqrt((-1 + math.sqrt(1 + 4 * ratio)) / 2)
    margin, found = measure.phase_margin(freq, integrator_with_pole(freq, unity, pole))
    assert found == pytest.approx(crossing, rel=1e-3)
    assert margin == pytest.approx(90 - math.degrees(math.atan(crossing / pole)), abs=0.05)

    figures = dict(measure.loop_figures(freq, integrator_with_pole(freq, unity, pole)))
    assert figures["ugf_mhz"] == pytest.approx(crossing / 1e6, rel=1e-3)
    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(unity / 10), abs=0.01)


def test_phase_margin_of_two_poles():
    freq = np.logspace(0, 8, 401)
    s = 2j * np.pi * freq
    gain = 1000 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 300e3)))
    margin, crossing = measure.phase_margin(freq, gain)
    expected = 180 - math.degrees(math.atan(crossing / 1e3) + math.atan(crossing / 300e3))
    assert margin == pytest.approx(expected, abs=0.1)
    assert 30 < margin < 40


def test_phase_margin_rejects_bad_loops():
    freq = np.logspace(1, 9, 801)
    with pytest.raises(MeasureError, match="not negative feedback"):
        measure.phase_margin(freq, integrator_with_pole(freq, sign=-1.0))
    with pytest.raises(MeasureError, match="not above 1"):
        measure.phase_margin(freq, integrator_with_pole(freq, unity=5.0))
    with pytest.raises(MeasureError, match="never falls below 1"):
        measure.phase_margin(freq[:300], integrator_with_pole(freq[:300], unity=1e8))


def test_middlebrook_recovers_the_loaded_loop_gain():
    freq = np.logspace(1, 8, 141)
    s = 2j * np.pi * freq
    forward = 300 / (1 + s / (2 * np.pi * 10e3))
    source = 20e3 / (1 + s * 20e3 * 2e-12)
    load = 50e3 / (1 + s * 50e3 * 5e-12)
    true_gain = forward * load / (source + load)

    # Solve the voltage injection: v_driven - v_drive = 1 and the current into the load
    v_driven = (1 + 0j) / (1 + forward + source / load)
    v_drive = v_driven - 1
    tv = measure.voltage_ratio(v_drive, v_driven)

    # Solve the current injection: 1 A into the node, split between both sides
    node = 1 / (1 / load + (1 + forward) / source)
    ti = measure.current_ratio(node * (1 + forward) / source, node / load)

    assert np.allclose(measure.middlebrook(tv, ti), true_gain, rtol=1e-9)
    assert not np.allclose(tv, true_gain, rtol=0.1)
    assert not np.allclose(ti, true_gain, rtol=0.1)


# Supply rejection

def test_rejection_interpolates_in_log_frequency():
    freq = np.logspace(0.1, 7.1, 71)
    response = 0.005 * (1 + 1j * freq / 100e3)
    assert measure.rejection_db(freq, response, 1e4) == pytest.approx(
        -20 * math.log10(0.005 * abs(1 + 0.1j)), abs=0.05)
    assert measure.rejection_db(freq, response, 1e6) == pytest.approx(
        -20 * math.log10(0.005 * abs(1 + 10j)), abs=0.1)
    with pytest.raises(MeasureError, match="outside the sweep"):
        measure.rejection_db(freq[:50], response[:50], 1e6)

    # Check a sparse sweep of a 20 dB/decade response, exact only in log frequency
    sparse = 10 ** (0.5 + np.arange(8.0))
    assert measure.rejection_db(sparse, 1e-9j * sparse, 1e4) == pytest.approx(100.0, abs=1e-9)


def test_worst_rejection_in_a_band():
    freq = np.logspace(2, 8, 121)

    # Check a response that falls through the band: the worst is at the top edge
    rising = 0.001 * (1 + 1j * freq / 1e6)
    worst, where = measure.worst_rejection_db(freq, rising, 1e6, 10e6)
    assert worst == pytest.approx(-20 * math.log10(0.001 * abs(1 + 10j)), abs=0.05)
    assert where == pytest.approx(10e6)

    # Check the opposite order: the worst is at the bottom edge
    falling = 0.001 / (1 + 1j * freq / 1e5)
    worst, where = measure.worst_rejection_db(freq, falling, 1e6, 10e6)
    assert worst == pytest.approx(-20 * math.log10(0.001 / abs(1 + 10j)), abs=0.05)
    assert where == pytest.approx(1e6)

    # Check a resonant peak of the response inside the band, 20 dB above its floor
    dense = np.logspace(2, 8, 601)
    peak = 0.001 * (1 + 9 / (1 + ((dense - 3e6) / 5e5) ** 2))
    worst, where = measure.worst_rejection_db(dense, peak, 1e6, 10e6)
    assert worst == pytest.approx(40.0, abs=0.2)
    assert where == pytest.approx(3e6, rel=0.05)


def test_worst_rejection_fails_outside_the_sweep_or_on_an_empty_band():
    freq = np.logspace(2, 6.5, 46)
    with pytest.raises(MeasureError, match="outside the sweep"):
        measure.worst_rejection_db(freq, 0.01 + 0j * freq, 1e6, 10e6)
    with pytest.raises(MeasureError, match="empty"):
        measure.worst_rejection_db(freq, 0.01 + 0j * freq, 2e6, 1e6)
