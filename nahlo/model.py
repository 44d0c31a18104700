# Verilog-A model bench

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from nahlo import burst, measure
from nahlo.post import DataError, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "model" / "decks"
SOURCE = ROOT / "model" / "nahlo_ldo.va"
POINTS = 17
DRIVE_GRID = (-0.3, 0.0375)
SENSE_GRID = (-0.3, 0.02)
BURST_SEED = 0x5EED
STEP_AT = 20e-9
TRIP_LEVEL = 10e-6
TRIP_REACH = 0.2
ON_PAST_TRIP = 0.015
STEP_PAST_TRIP = 0.035
BOLTZMANN_OVER_Q = 8.617333e-5


class ModelError(Exception):
    """A characterisation or model run that failed or gave no usable result."""


def progress(message):
    print(f"nahlo.model: {message}", file=sys.stderr)


# Decks

def compose(deck, values, header, netlist):
    """Put the corner's header, the cells and the values in front of a committed deck."""
    lines = Path(deck).read_text().splitlines()
    out = [lines[0]]
    if header:
        out.append(f".include {header}")
    if netlist:
        out.append(f".include {netlist}")
    out += [f".param {name}={value:.9g}" for name, value in values.items()
            if name not in ("vdd", "vpump")]
    for line in lines[1:]:
        found = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if found and not Path(found.group(1)).is_absolute() and (ROOT / found.group(1)).exists():
            line = f".include {ROOT / found.group(1)}"
        out.append(line)
        if line.strip().lower() == ".control":
            out += [f"let {name} = {value:.9g}" for name, value in values.items()]
    return "\n".join(out) + "\n"


def parse_echoes(text, names, source="log"):
    """Read 'name = number' lines; every name must appear once with a finite number."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*", line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise ModelError(f"{source}: {match.group(1)} is not a number ({match.group(2)})") from None
            if not math.isfinite(value):
                raise ModelError(f"{source}: {match.group(1)} is {value}")
            if match.group(1) in found:
                raise ModelError(f"{source}: {match.group(1)} printed twice")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"{source}: no {', '.join(missing)}")
    return found


def run_deck(folder, name, text, echoes=()):
    """Run one deck in batch mode; fail on an exit code or an error line."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    progress(f"running {deck.name}")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines()
              if re.search(r"\berror\b|singular|timestep too small|aborted", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise ModelError(f"{deck.name} failed (exit {result.returncode}): {'; '.join(errors[:3])}")
    return parse_echoes(log, echoes, deck.name) if echoes else {}


# Extraction

def table_scale(x, y, step):
    """Interpolation scale of a table, its slope at zero times half a grid step, 1 uA at least."""
    slope = float(np.interp(0.0, x, np.gradient(np.asarray(y, dtype=float), np.asarray(x, dtype=float))))
    return max(abs(slope) * step / 2, 1e-6)


def on_grid(x, y, first, step, points=POINTS):
    """Sample a measured curve at a uniform grid, which must lie inside the data."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size < 2 or np.any(np.diff(x) <= 0):
        raise ModelError("the curve's abscissa must rise")
    grid = first + step * np.arange(points)
    if grid[0] < x[0] - 1e-9 or grid[-1] > x[-1] + 1e-9:
        raise ModelError(f"the grid {grid[0]:.3g} to {grid[-1]:.3g} reaches outside the data "
                         f"{x[0]:.3g} to {x[-1]:.3g}")
    return np.interp(grid, x, y)


def search_log(cost, low, high, count, spans):
    """Minimise cost over a log10 value: a coarse grid from low to high, then finer grids."""
    logs = np.linspace(low, high, count)
    best = logs[int(np.argmin([cost(value) for value in logs]))]
    for span in spans:
        logs = np.linspace(best - span, best + span, 21)
        best = logs[int(np.argmin([cost(value) for value in logs]))]
    return best


def ekv_inverse(current, scale):
    """Normalised gate drive of the EKV law, the inverse of ln(1 + exp(v/2))^2."""
    root = np.sqrt(current / scale)
    return 2 * (root + np.log(-np.expm1(-root)))


def ekv_current(vg, vs, vd, fit, ut):
    law = lambda x: np.log1p(np.exp(x / 2)) ** 2  # noqa: E731
    return fit["is_pass"] * (law((vg - fit["vt0"] - fit["body"] * vs) / (fit["slope"] * ut))
                             - law((vg - fit["vt0"] - fit["body"] * vd) / (fit["slope"] * ut)))


def fit_pass(vg, vs, current, ut, low=20e-6, high=8e-3):
    """Fit Vg = vt0 + body*Vs + slope*Ut*v(I/is) in saturation; return the fit and its rms error.

    For a trial is_pass the law is linear in vt0, body and slope, so is_pass alone is searched.
    """
    vg, vs, current = (np.asarray(values, dtype=float) for values in (vg, vs, current))
    used = (current > low) & (current < high)
    if used.sum() < 10 or np.unique(np.round(vs[used], 6)).size < 2:
        raise ModelError("the pass fit needs ten points at two source voltages at least")
    vg, vs, current = vg[used], vs[used], current[used]

    def residual(log_scale):
        design = np.vstack([np.ones_like(vs), vs, ut * ekv_inverse(current, 10 ** log_scale)]).T
        coefficients = np.linalg.lstsq(design, vg, rcond=None)[0]
        return math.sqrt(np.mean((design @ coefficients - vg) ** 2)), coefficients

    best = search_log(lambda value: residual(value)[0], -8, 0, 161, (0.05, 0.005, 0.0005))
    rms, (vt0, body, slope) = residual(best)
    if not (0 < body and 0 < slope):
        raise ModelError(f"the pass fit is unphysical (body {body:.3g}, slope {slope:.3g})")
    return {"is_pass": 10 ** best, "vt0": vt0, "body": body, "slope": slope, "rms_v": rms}


def drain_factor(vg, current, current_lower, drop, near):
    """Share of the current lost per volt of drain drop, at the gate voltage nearest 'near'."""
    index = int(np.argmin(np.abs(np.asarray(vg) - near)))
    if current_lower[index] <= 0 or current[index] <= current_lower[index]:
        raise ModelError("the pass current does not fall with its drain voltage")
    return (1 - current_lower[index] / current[index]) / drop


def pole_at_lag(freq, response, lag_deg=45.0):
    """First frequency at which a response lags its low-frequency value by lag_deg."""
    freq = np.asarray(freq, dtype=float)
    # Take the lag against a real DC value of the same sign, as the first point already lags
    response = np.asarray(response)
    if response[0].real == 0:
        raise ModelError("the response has no real part at the first frequency")
    lag = -np.degrees(np.unwrap(np.angle(response * np.sign(response[0].real))))
    above = np.nonzero(lag >= lag_deg)[0]
    if above.size == 0 or above[0] == 0:
        raise ModelError(f"the response never lags by {lag_deg} degrees up to {freq[-1]:.3g} Hz")
    # Interpolate tan(lag), which a single pole makes linear in frequency
    k = above[0]
    low, high, target = (math.tan(math.radians(value)) for value in (lag[k - 1], lag[k], lag_deg))
    return float(freq[k - 1] + (target - low) / (high - low) * (freq[k] - freq[k - 1]))


def fit_pole(freq, response, shape=None):
    """Fit g0 shape / (1 + j f/fp) + j 2 pi f c to a response; return fp, g0 and c.

    The capacitive term takes the feedthrough of Cgs and of the mirror drains, which would
    otherwise hide the pole of a fast mirror, and shape takes a known response in series, such
    as the gate hold. For a trial fp the fit is linear, so fp alone is searched.
    """
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response)
    shape = np.ones(freq.size) if shape is None else np.asarray(shape)
    target = np.concatenate([response.real, response.imag])

    def solve(pole):
        columns = np.vstack([shape / (1 + 1j * freq / pole), 1j * 2 * math.pi * freq]).T
        design = np.vstack([columns.real, columns.imag])
        solution = np.linalg.lstsq(design, target, rcond=None)[0]
        return np.linalg.norm(design @ solution - target), solution

    best = search_log(lambda value: solve(10 ** value)[0], math.log10(freq[0]), math.log10(freq[-1]),
                      161, (0.03, 0.003, 0.0003))
    error, (gain, feed) = solve(10 ** best)
    if best <= math.log10(freq[0]) + 0.1 or best >= math.log10(freq[-1]) - 0.1:
        raise ModelError(f"the pole fit ends at the edge of the sweep ({10 ** best:.3g} Hz)")
    if error > 0.2 * np.linalg.norm(target):
        raise ModelError(f"one pole and a capacitance leave {error / np.linalg.norm(target):.0%} of the response")
    return float(10 ** best), float(gain), float(feed)


def boost_line(detect, boost, low=50e-6, high=1.5e-3):
    """Fit boost = ratio * (detect - i_trip) where the boost is on; return ratio and i_trip."""
    detect = np.asarray(detect, dtype=float)
    boost = np.asarray(boost, dtype=float)
    used = (boost > low) & (boost < high)
    if used.sum() < 4:
        raise ModelError("fewer than four sweep points with the boost between 50 uA and 1.5 mA")
    slope, offset = np.polyfit(detect[used], boost[used], 1)
    if slope <= 0:
        raise ModelError("the boost does not grow with the detector current")
    return float(slope), float(-offset / slope)


def trip_hold(travel, i_trip, swing):
    """Feed and MTD current that hold the trip node at a share of its travel (as in the model)."""
    travel = np.asarray(travel, dtype=float)
    feed = i_trip * travel / (1 + np.abs(travel) ** 8) ** 0.125
    return feed + trip_diode(travel, i_trip, swing)


def trip_diode(travel, i_trip, swing):
    """MTD current past the end of the travel, zero at the parked level."""
    return i_trip * (np.exp(np.minimum((np.asarray(travel) - 1) / swing, 80.0)) - math.exp(-1 / swing))


def trip_slope(travel, i_trip, swing, step=1e-6):
    return (trip_hold(travel + step, i_trip, swing) - trip_hold(travel - step, i_trip, swing)) / (2 * step)


def trip_equilibrium(current, i_trip, swing):
    """Travel at which the hold current equals a detector current, by bisection."""
    low, high = -1.0, 1.0
    while trip_hold(high, i_trip, swing) < current:
        high += 1.0
    for _ in range(80):
        middle = (low + high) / 2
        low, high = (middle, high) if trip_hold(middle, i_trip, swing) < current else (low, middle)
    return (low + high) / 2


def trip_response(time, detect, i_trip, swing, charge, substeps=20):
    """MTD current of the trip node driven by a detector current, by explicit Euler steps."""
    travel = trip_equilibrium(detect[0], i_trip, swing)
    rest = math.exp(-1 / swing)
    diode = np.empty(len(time))
    for index in range(len(time)):
        if index:
            step = (time[index] - time[index - 1]) / substeps / charge
            for _ in range(substeps):
                hold = i_trip * (travel / (1 + abs(travel) ** 8) ** 0.125
                                 + math.exp(min((travel - 1) / swing, 80.0)) - rest)
                travel += step * (detect[index] - hold)
        diode[index] = i_trip * (math.exp(min((travel - 1) / swing, 80.0)) - rest)
    return diode


def half_time(time, current, start, stop):
    """Time from start until a current first crosses half its way to its value at stop."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    before = float(np.interp(start, time, current))
    final = float(np.mean(current[(time > stop - 5e-9) & (time <= stop)]))
    after = np.nonzero((time > start) & (np.abs(current - before) >= abs(final - before) / 2))[0]
    if final == before or after.size == 0:
        raise ModelError("the boost current does not move after the SENSE step")
    return float(time[after[0]] - start)


def fit_trip(i_trip, pole, detect_on, time, detect, measured_half, start, stop):
    """Trip-node charge and swing that give the pole at detect_on and the measured half time.

    For a trial swing the charge follows from the pole, so the swing alone is searched. A wider
    swing gives a faster step.
    """
    def trial(swing):
        travel = trip_equilibrium(detect_on, i_trip, swing)
        charge = trip_slope(travel, i_trip, swing) / (2 * math.pi * pole)
        half = half_time(time, trip_response(time, detect, i_trip, swing, charge), start, stop)
        return half, charge

    low, high = 0.01, 0.5
    if not trial(high)[0] <= measured_half <= trial(low)[0]:
        raise ModelError(f"no trip-node swing from {low} to {high} gives a {measured_half * 1e9:.3g} ns step")
    for _ in range(30):
        middle = (low + high) / 2
        low, high = (middle, high) if trial(middle)[0] > measured_half else (low, middle)
    swing = (low + high) / 2
    return trial(swing)[1], swing


def capacitance(freq, current, at):
    """Capacitance from the current that a 1 V AC source drives into a node, at one frequency."""
    freq = np.asarray(freq, dtype=float)
    if not freq[0] <= at <= freq[-1]:
        raise ModelError(f"{at:.3g} Hz is outside the sweep")
    susceptance = np.interp(math.log10(at), np.log10(freq), -np.imag(current))
    return float(susceptance / (2 * math.pi * at))


def check_rest(rest):
    """Fail on a rest point whose pass or sense-device currents cannot be right."""
    if rest["ipass_rest"] <= 50e-6 or rest["iadp_rest"] <= 0:
        raise ModelError("the rest point carries no pass or sense-device current")
    if rest["iadp_5m"] <= rest["iadp_rest"] or rest["ipass_5m"] <= 5e-3:
        raise ModelError("the pass or sense-device current does not grow from 50 uA to 5 mA")


def boost_sweep(folder, rest):
    """SENSE drop, detector current and boost current of the SENSE sweep, less their rest values."""
    table = read_wrdata(folder / "boost_dc.txt", "v-sweep")
    drop = table.get("v-sweep") - rest["sense_rest"]
    at_rest = lambda values: float(np.interp(0.0, drop, values))  # noqa: E731
    boost = table.get("i(vpg)", "real")
    detect = table.get("i(vsns)", "real")
    return drop, detect - at_rest(detect), boost - at_rest(boost)


def boost_points(trip):
    """SENSE drops, below zero, of the boost's AC point and of its step, both past the trip point."""
    return {"on_drop": -(trip + ON_PAST_TRIP), "step_drop": -(trip + STEP_PAST_TRIP)}


def find_trip(drop, boost):
    """Trip point of the SENSE sweep, or None where the boost cannot fire within a droop.

    SENSE falls at most as far as VOUT, so a boost that needs more than the 200 mV of the droop
    limit never acts within it, and the model then has none.
    """
    if float(np.max(boost)) < TRIP_LEVEL:
        return None
    trip = trip_point(drop, boost, TRIP_LEVEL)
    return trip if trip <= TRIP_REACH else None


def trip_node(folder, rest, drop, detect, trip, i_trip):
    """Trip-node charge and swing from the boost pole just past the trip point and a step beyond it."""
    points = boost_points(trip)
    table = read_wrdata(folder / "boost_ac.txt", "frequency")
    pole = fit_pole(table.get("frequency"), table.get("i(vpg)", "complex"))[0]
    step = read_wrdata(folder / "boost_step.txt", "time")
    time = step.get("time")
    start, stop = STEP_AT, STEP_AT + 40e-9
    step_detect = np.interp(step.get("v(sense)", "real") - rest["sense_rest"], drop, detect)
    half = half_time(time, step.get("i(vpg)", "real"), start, stop)
    detect_on = float(np.interp(points["on_drop"], drop, detect))
    return fit_trip(i_trip, pole, detect_on, time, step_detect, half, start, stop)


def fit_highpass(freq, response):
    """Fit k (j f/fh) / (1 + j f/fh) to a response; return k and fh, fh searched as in fit_pole."""
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response)

    def solve(corner):
        shape = (1j * freq / corner) / (1 + 1j * freq / corner)
        gain = float(np.real(np.vdot(shape, response) / np.vdot(shape, shape)))
        return np.linalg.norm(gain * shape - response), gain

    best = search_log(lambda value: solve(10 ** value)[0], math.log10(freq[0]), math.log10(freq[-1]),
                      161, (0.03, 0.003, 0.0003))
    error, gain = solve(10 ** best)
    if not 0 < gain < 1 or error > 0.3 * np.linalg.norm(response):
        raise ModelError(f"the gate hold does not fit a high-pass (gain {gain:.3g})")
    return gain, float(10 ** best)


def extract(folder, rest, vdd, temp, vpump):
    """Read the characterisation data in a run folder and return the model's parameters."""
    ut = BOLTZMANN_OVER_Q * (temp + 273.15)
    check_rest(rest)
    params = {"vout_rest": rest["vout_rest"], "pg_rest": rest["pg_rest"], "vpump": vpump}

    # Fit the pass device with its drain loss taken out
    high = read_wrdata(folder / "pass_high.txt", "v-sweep")
    low = read_wrdata(folder / "pass_low.txt", "v-sweep")
    drain = read_wrdata(folder / "pass_drain.txt", "v-sweep")
    if not np.allclose(high.get("v-sweep"), drain.get("v-sweep")):
        raise ModelError("the drain sweep does not share the gate points of the first sweep")
    current_high = -high.get("i(vvin)", "real")
    current_drain = -drain.get("i(vvin)", "real")
    near = float(np.interp(np.log(5e-3), np.log(np.maximum(current_high, 1e-12)), high.get("v-sweep")))
    dibl = drain_factor(high.get("v-sweep"), current_high, current_drain, 0.3, near)
    vds_fit = vdd - rest["vout_rest"]
    vs_low = rest["vout_rest"] - 0.15
    current_low = -low.get("i(vvin)", "real") / (1 + dibl * 0.15)
    fit = fit_pass(np.concatenate([high.get("v-sweep"), low.get("v-sweep")]),
                   np.concatenate([np.full(current_high.size, rest["vout_rest"]),
                                   np.full(current_low.size, vs_low)]),
                   np.concatenate([current_high, current_low]), ut)
    params.update({key: fit[key] for key in ("is_pass", "vt0", "body", "slope")})
    params.update({"dibl": dibl, "vds_fit": vds_fit})

    # Take the gate capacitances with the source held and with it moving
    held = read_wrdata(folder / "pass_ac_held.txt", "frequency")
    moving = read_wrdata(folder / "pass_ac_moving.txt", "frequency")
    c_total = capacitance(held.get("frequency"), held.get("i(vpg)", "complex"), 1e6)
    c_pass = capacitance(moving.get("frequency"), moving.get("i(vpg)", "complex"), 1e6)
    params["c_gs"] = c_total - c_pass
    table = read_wrdata(folder / "pass_ac_drain.txt", "frequency")
    params["c_gd"] = -capacitance(table.get("frequency"), table.get("i(vpg)", "complex"), 1e6)

    # Take the whole PG capacitance with every block on it, less the pass device's Cgs and Cgd
    table = read_wrdata(folder / "pg_ac.txt", "frequency")
    params["c_pg"] = capacitance(table.get("frequency"), table.get("i(vpg)", "complex"), 1e6) \
        - params["c_gs"] - params["c_gd"]
    if params["c_gd"] <= 0 or params["c_pg"] < c_pass - params["c_gd"]:
        raise ModelError(f"PG carries {params['c_pg']:.3g} F with every block, less than the "
                         f"{c_pass:.3g} F of the pass block alone")

    # Tabulate the drive into PG and the current into VOUT against the VOUT error
    table = read_wrdata(folder / "drive_dc.txt", "v-sweep")
    error = table.get("v-sweep") - rest["vout_rest"]
    drive = table.get("i(vpg)", "real")
    into_vout = table.get("i(vvout)", "real") + table.get("i(vvin)", "real")
    for prefix, values in (("gd", drive), ("ox", into_vout)):
        for k, value in enumerate(on_grid(error, values, *DRIVE_GRID)):
            params[f"{prefix}{k}"] = value
        params[f"{prefix}_scale"] = table_scale(error, values, DRIVE_GRID[1])
    params["dv_first"], params["dv_step"] = DRIVE_GRID

    # Tabulate both again with the adaptive bias and the PG of a 5 mA load
    table = read_wrdata(folder / "drive_dc_high.txt", "v-sweep")
    if not np.allclose(table.get("v-sweep") - rest["vout_rest"], error):
        raise ModelError("the second drive sweep does not share the points of the first")
    high = {"ga": table.get("i(vpg)", "real"),
            "oa": table.get("i(vvout)", "real") + table.get("i(vvin)", "real")}
    for prefix, values in high.items():
        for k, value in enumerate(on_grid(error, values, *DRIVE_GRID)):
            params[f"{prefix}{k}"] = value
        params[f"{prefix}_scale"] = table_scale(error, values, DRIVE_GRID[1])
    params["ipass_rest"], params["ipass_high"] = rest["ipass_rest"], rest["ipass_5m"]
    params["pg_high"] = rest["pg_5m"]
    if float(np.interp(-0.03, error, high["ga"])) <= float(np.interp(-0.03, error, drive)):
        raise ModelError("the drive does not grow with the adaptive bias")
    for name, file in (("f_adapt", "adapt_ac.txt"), ("f_adapt_high", "adapt_ac_loaded.txt")):
        table = read_wrdata(folder / file, "frequency")
        params[name] = pole_at_lag(table.get("frequency"), table.get("i(vpg)", "complex"))

    # Tabulate the detector against the SENSE drop and fit the boost line
    drop, detect, boost = boost_sweep(folder, rest)
    for k, value in enumerate(on_grid(drop, detect, *SENSE_GRID)):
        params[f"dt{k}"] = value
    params["dt_scale"] = table_scale(drop, detect, SENSE_GRID[1])
    params["ds_first"], params["ds_step"] = SENSE_GRID
    if float(boost[np.argmax(drop)]) < -TRIP_LEVEL:
        raise ModelError("the boost carries current at rest, as raising SENSE lowers it")
    trip = find_trip(drop, boost)
    if trip is None:
        progress(f"the boost does not reach {TRIP_LEVEL * 1e6:.3g} uA within {TRIP_REACH * 1e3:.0f} mV "
                 "of SENSE drop, so the model has none")
        params.update({"boost_ratio": 0.0, "i_trip": 1.0, "q_trip": 1e-13, "x_swing": 0.1})
    else:
        params["boost_ratio"], params["i_trip"] = boost_line(detect, boost)
        params["q_trip"], params["x_swing"] = trip_node(folder, rest, drop, detect, trip, params["i_trip"])

    # Take the PG output resistance from a 40 mV step of the held gate
    table = read_wrdata(folder / "pg_dc.txt", "v-sweep")
    volts, amps = table.get("v-sweep"), table.get("i(vpg)", "real")
    slope = (amps[-1] - amps[0]) / (volts[-1] - volts[0])
    if slope >= 0:
        raise ModelError("the drive into PG does not fall as PG rises")
    params["r_pg"] = -1 / slope

    # Fit the share of VOUT that reaches the gates VGN and VGP through their hold capacitors
    at_rest = read_wrdata(folder / "drive_ac_rest.txt", "frequency")
    gates = (at_rest.get("v(vgn)", "complex") + at_rest.get("v(vgp)", "complex")) / 2
    params["k_hold"], params["f_hold"] = fit_highpass(at_rest.get("frequency"), gates)

    # Take the mirror pole at rest at both adaptive levels, and 100 and 200 mV either side,
    # with the gate hold in series as the model has it
    poles = {}
    for name in ("rest", "loaded", "fall1", "fall2", "rise1", "rise2"):
        table = at_rest if name == "rest" else read_wrdata(folder / f"drive_ac_{name}.txt", "frequency")
        freq = table.get("frequency")
        above = freq >= 1e5
        corner = 1j * freq[above] / params["f_hold"]
        hold = 1 - params["k_hold"] * corner / (1 + corner)
        poles[name] = fit_pole(freq[above], table.get("i(vpg)", "complex")[above], hold)[0]
    params["f_mirror"], params["f_mirror_high"] = poles["rest"], poles["loaded"]
    for side, sign in (("fall", -1), ("rise", 1)):
        for step in (1, 2):
            current = abs(float(np.interp(sign * 0.1 * step, error, drive)))
            params[f"i_{side}{step}"], params[f"f_{side}{step}"] = current, poles[f"{side}{step}"]
        if not 0 < params[f"i_{side}1"] < params[f"i_{side}2"] or params[f"f_{side}1"] <= poles["rest"]:
            raise ModelError(f"the mirror pole does not rise with the drive current on a {side}")

    # Take the output and SENSE capacitances at 100 MHz, where the conductances are small
    freq = at_rest.get("frequency")
    params["c_couple"] = -capacitance(freq, at_rest.get("i(vsns)", "complex"), 1e8)
    c_vout = capacitance(freq, at_rest.get("i(vvout)", "complex"), 1e8)
    params["c_out"] = c_vout - params["c_couple"] - params["c_gs"]
    table = read_wrdata(folder / "sense_ac.txt", "frequency")
    params["c_sense"] = capacitance(table.get("frequency"), table.get("i(vsns)", "complex"), 1e8) \
        - params["c_couple"]
    for name in ("c_out", "c_sense", "c_couple", "c_gs"):
        if params[name] <= 0:
            raise ModelError(f"{name} came out {params[name]:.3g} F")
    return params, trip


def trip_point(drop, boost, level=10e-6):
    """SENSE drop at which the boost first carries 'level', from a sweep that falls in drop."""
    drop = np.asarray(drop, dtype=float)
    boost = np.asarray(boost, dtype=float)
    order = np.argsort(-drop)
    drop, boost = drop[order], boost[order]
    above = np.nonzero(boost >= level)[0]
    if above.size == 0:
        raise ModelError(f"the boost never reaches {level * 1e6:.3g} uA in the sweep")
    k = above[0]
    if k == 0:
        raise ModelError(f"the boost carries {level * 1e6:.3g} uA at rest")

    # Interpolate in log(current), as the boost grows exponentially past its trip point
    if boost[k - 1] > 0:
        share = math.log(level / boost[k - 1]) / math.log(boost[k] / boost[k - 1])
    else:
        share = (level - boost[k - 1]) / (boost[k] - boost[k - 1])
    return float(-(drop[k - 1] + share * (drop[k] - drop[k - 1])))


def model_card(params):
    fields = " ".join(f"{name}={value:.9g}" for name, value in params.items())
    return f".model nahlo_ldo nahlo_ldo {fields}\n"


# Bench

def burst_droop(time, vout, start, window=100e-9):
    """Settled VOUT before the first burst, less the lowest VOUT after it."""
    return measure.droop(time, vout, start, time[-1], window)


def step_figures(path):
    table = read_wrdata(path, "time")
    return dict(measure.load_step_figures(table.get("time"), table.get("v(vout)", "real"),
                                          table.get("i(vsense)", "real"), 50e-6, 5e-3, 18e-3, 20e-9))


def boost_peak(path, params):
    """Largest boost current into PG, from the trip node's travel in a model run."""
    travel = read_wrdata(path, "time").get("v(nreg#trip)", "real")
    return float(params["boost_ratio"] * trip_diode(travel.max(), params["i_trip"], params["x_swing"]))


def droop_error_pct(model, transistor):
    if transistor <= 0:
        raise ModelError(f"the transistor droop is {transistor:.3g} mV")
    return 100 * (model - transistor) / transistor


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP",
             "SIGNOFF_VPUMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def main():
    try:
        env = environment()
        folder = Path(env["SIGNOFF_DIR"])
        header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
        vdd, temp, vpump = (float(env[name]) for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_VPUMP"))
        values = {"vdd": vdd, "vpump": vpump}

        # Characterise the blocks at this corner
        rest = run_deck(folder, "rest", compose(DECKS / "rest.sp", values, header, netlist),
                        ("vout_rest", "pg_rest", "sense_rest", "adp_rest", "iadp_rest", "ipass_rest",
                         "iadp_5m", "ipass_5m", "pg_5m"))
        check_rest(rest)
        values.update(rest)
        run_deck(folder, "drive", compose(DECKS / "drive.sp", values, header, netlist))
        run_deck(folder, "pass", compose(DECKS / "pass.sp", values, header, netlist))
        drop, _, boost = boost_sweep(folder, rest)
        trip = find_trip(drop, boost)
        if trip is not None:
            points = boost_points(trip)
            boost_values = {**values, "sense_on": rest["sense_rest"] + points["on_drop"],
                            "step_drop": points["step_drop"], "step_at": STEP_AT}
            run_deck(folder, "boost", compose(DECKS / "boost.sp", boost_values, header, netlist))
        params, trip = extract(folder, rest, vdd, temp, vpump)
        (folder / "nahlo_ldo.mod").write_text(model_card(params))

        # Compile the model
        result = subprocess.run(["openvaf", str(SOURCE), "-o", str(folder / "nahlo_ldo.osdi")],
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise ModelError(f"openvaf failed: {result.stderr.strip()[-400:]}")

        # Step the model and the transistors
        run_deck(folder, "model_step", compose(DECKS / "step.sp", values, header, None))
        model = step_figures(folder / "model_step.txt")
        peak = boost_peak(folder / "model_step.txt", params)
        deck = compose(ROOT / "benches" / "load_step.sp", values, header, netlist)
        run_deck(folder, "transistor_step", deck)
        transistor = step_figures(folder / "load_step.txt")

        # Drive the model with the burst
        points, _ = burst.burst_load(BURST_SEED)
        burst.write_source(folder / "burst_load.sp", "Iload", "vload", "0", points)
        run_deck(folder, "model_burst", compose(DECKS / "burst.sp", {**values, "burst_end": points[-1][0]},
                                                header, None))
        table = read_wrdata(folder / "burst.txt", "time")
        burst_mv = 1e3 * burst_droop(table.get("time"), table.get("v(vout)", "real"), points[1][0])
    except (ModelError, DataError, measure.MeasureError, OSError) as error:
        print(f"nahlo.model: FAIL: {error}", file=sys.stderr)
        return 1

    figures = {
        "droop_error_pct": droop_error_pct(model["droop_mv"], transistor["droop_mv"]),
        "burst_droop_mv": burst_mv,
        "model_droop_mv": model["droop_mv"],
        "transistor_droop_mv": transistor["droop_mv"],
        "model_overshoot_mv": model["overshoot_mv"],
        "transistor_overshoot_mv": transistor["overshoot_mv"],
        "boost_peak_ua": 1e6 * peak,
    }
    if trip is not None:
        figures["boost_trip_mv"] = 1e3 * trip
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
