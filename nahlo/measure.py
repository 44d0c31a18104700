# Bench measurements

from dataclasses import dataclass

import numpy as np


class MeasureError(ValueError):
    """A figure that the data cannot give."""


@dataclass(frozen=True)
class Edge:
    rising: bool
    start: float
    middle: float


@dataclass(frozen=True)
class Phase:
    start: float
    stop: float
    powered: bool


# Waveform windows

def segment(time, values, start, stop):
    """Samples of values from start to stop, with interpolated end points."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(
            f"window {start:.6g} s to {stop:.6g} s is outside the data "
            f"({time[0]:.6g} s to {time[-1]:.6g} s) or empty")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside],
                              [np.interp(stop, time, values)]))
    return points, samples


def mean_over(time, values, start, stop):
    """Time-weighted mean of values from start to stop."""
    points, samples = segment(time, values, start, stop)
    area = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(points))
    return float(area / (stop - start))


def _crossing(time, values, index, level):
    span = values[index + 1] - values[index]
    return time[index] + (level - values[index]) * (time[index + 1] - time[index]) / span


# Edges

def find_edges(time, signal, low, high, name="signal", reach=0.05, start_fraction=0.05):
    """Edges of a two-level signal, split at the midpoint of low and high."""
    span = high - low
    if not span > 0:
        raise MeasureError(f"{name}: high level {high:g} is not above low level {low:g}")
    if signal.min() > low + reach * span:
        raise MeasureError(f"{name} never reaches its low level {low:g} (minimum {signal.min():g})")
    if signal.max() < high - reach * span:
        raise MeasureError(f"{name} never reaches its high level {high:g} (maximum {signal.max():g})")

    middle = 0.5 * (low + high)
    above = signal >= middle
    edges = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        rising = bool(above[index + 1])
        t_middle = _crossing(time, signal, index, middle)

        # Find the last sample still at the old level
        if rising:
            level = low + start_fraction * span
            before = np.nonzero(signal[:index + 1] <= level)[0]
        else:
            level = high - start_fraction * span
            before = np.nonzero(signal[:index + 1] >= level)[0]
        if before.size == 0:
            raise MeasureError(f"{name} edge at {t_middle:.6g} s has no settled level before it")
        t_level = _crossing(time, signal, before[-1], level)

        # Extrapolate the ramp back to its start, which is exact for a linear edge
        t_start = t_level - (t_middle - t_level) * start_fraction / (0.5 - start_fraction)
        if edges and t_start < edges[-1].middle:
            raise MeasureError(f"{name} edge at {t_middle:.6g} s starts before the previous edge")
        edges.append(Edge(rising, t_start, t_middle))
    return edges


def describe_edges(edges):
    if not edges:
        return "no edge"
    return ", ".join(f"{'rising' if edge.rising else 'falling'} at {edge.middle:.6g} s"
                     for edge in edges)


# Settling

def settled_value(time, vout, start, stop, band, fraction=0.05, label="phase"):
    """Mean over the last fraction of a phase, which must itself lie within the band."""
    begin = stop - fraction * (stop - start)
    _, samples = segment(time, vout, begin, stop)
    final = mean_over(time, vout, begin, stop)
    spread = float(np.max(np.abs(samples - final)))
    if spread > band:
        raise MeasureError(
            f"VOUT has not settled {label}: over the last {fraction:.0%} of the phase it is "
            f"{1e3 * spread:.3g} mV from its mean, beyond the {1e3 * band:.3g} mV band")
    return final


def settle_time(time, vout, start, stop, final, band):
    """Time from start to the last moment VOUT is outside final +- band before stop."""
    points, samples = segment(time, vout, start, stop)
    error = samples - final
    outside = np.nonzero(np.abs(error) > band)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == len(points) - 1:
        raise MeasureError(f"VOUT is still outside the band at {stop:.6g} s")
    edge = band if error[last] > 0 else -band
    return float(_crossing(points, error, last, edge) - start)


def droop(time, vout, start, stop, window):
    """Mean VOUT over a window before start, less the minimum from start to stop."""
    before = mean_over(time, vout, start - window, start)
    _, samples = segment(time, vout, start, stop)
    return before - float(samples.min())


def overshoot(time, vout, start, stop, window):
    """Maximum VOUT from start to stop, less the mean over a window before start."""
    before = mean_over(time, vout, start - window, start)
    _, samples = segment(time, vout, start, stop)
    return float(samples.max()) - before


def worst(values, keys):
    """Largest value and its key, the first one on a tie."""
    if len(values) == 0 or len(values) != len(keys):
        raise MeasureError("nothing to pick a worst case from")
    index = int(np.argmax(values))
    return float(values[index]), keys[index]


def _check_window(start, window, previous, label):
    if start - window < previous:
        raise MeasureError(f"the {window * 1e9:.3g} ns window before {label} reaches into the phase before it")


# Load step

def load_step_figures(time, vout, iload, low, high, band, window, fraction=0.05):
    edges = find_edges(time, iload, low, high, name="load current")
    if [edge.rising for edge in edges] != [True, False]:
        raise MeasureError(
            f"expected one rising then one falling load edge, found {describe_edges(edges)}")
    rise, fall = edges

    # Check that every phase ends settled
    settled_value(time, vout, time[0], rise.start, band, fraction, "before the step")
    final_step = settled_value(time, vout, rise.start, fall.start, band, fraction,
                               "before the release")
    final_release = settled_value(time, vout, fall.start, time[-1], band, fraction,
                                  "at the end of the run")
    _check_window(rise.start, window, time[0], "the step")
    _check_window(fall.start, window, rise.start, "the release")

    return [
        ("droop_mv", 1e3 * droop(time, vout, rise.start, fall.start, window)),
        ("settle_ns", 1e9 * settle_time(time, vout, rise.start, fall.start, final_step, band)),
        ("overshoot_mv", 1e3 * overshoot(time, vout, fall.start, time[-1], window)),
        ("recover_us", 1e6 * settle_time(time, vout, fall.start, time[-1], final_release, band)),
    ]


def repeated_step_figures(time, vout, iload, low, high, band, window, fraction=0.05):
    edges = find_edges(time, iload, low, high, name="load current")
    pairs = len(edges) // 2
    if len(edges) < 4 or [edge.rising for edge in edges] != [True, False] * pairs:
        raise MeasureError(
            f"expected two or more steps, each a rising then a falling load edge, "
            f"found {describe_edges(edges)}")
    rises = edges[0::2]
    falls = edges[1::2]

    # Measure the first step from a settled start
    settled_value(time, vout, time[0], rises[0].start, band, fraction, "before the first step")
    final_step = settled_value(time, vout, rises[0].start, falls[0].start, band, fraction,
                               "before the first release")
    _check_window(rises[0].start, window, time[0], "the first step")
    _check_window(falls[0].start, window, rises[0].start, "the first release")
    figures = [
        ("droop_mv", 1e3 * droop(time, vout, rises[0].start, falls[0].start, window)),
        ("settle_ns", 1e9 * settle_time(time, vout, rises[0].start, falls[0].start,
                                        final_step, band)),
        ("overshoot_mv", 1e3 * overshoot(time, vout, falls[0].start, rises[1].start, window)),
    ]

    # Pick the worst later step, each against VOUT just before its own edge
    droops = []
    gaps = []
    for index in range(1, pairs):
        _check_window(rises[index].start, window, falls[index - 1].start, f"step {index + 1}")
        droops.append(droop(time, vout, rises[index].start, falls[index].start, window))
        gaps.append(rises[index].start - falls[index - 1].start)
    value, gap = worst(droops, gaps)
    figures += [("droop_after_release_mv", 1e3 * value), ("worst_gap_ns", 1e9 * gap)]
    return figures


# Whole-circuit function

def split_phases(time, pd_edges, load_edges):
    """Phases between PD and load edges, each marked powered while PD is low."""
    marks = sorted([(edge.start, True) for edge in pd_edges]
                   + [(edge.start, False) for edge in load_edges])
    bounds = [time[0]] + [start for start, _ in marks] + [time[-1]]
    if any(later <= earlier for earlier, later in zip(bounds, bounds[1:])):
        raise MeasureError("two edges fall at the same time or outside the run")
    phases = []
    powered = False
    for index, (start, stop) in enumerate(zip(bounds, bounds[1:])):
        if index > 0 and marks[index - 1][1]:
            powered = not powered
        phases.append(Phase(start, stop, powered))
    return phases


def function_figures(time, vout, vref, pd, ivin, ivpump, iload, low, high, band,
                     pd_vout_max, pd_current_max, pd_low=0.4, pd_high=1.6,
                     fraction=0.05, pd_fraction=0.1):
    # Find the PD edges
    if pd.max() < pd_high:
        raise MeasureError(f"PD never rises to {pd_high:g} V, so there is no power-down")
    if pd.min() > pd_low:
        raise MeasureError(f"PD never falls to {pd_low:g} V, so there is no PD release")
    if pd[0] < 0.5 * (pd.min() + pd.max()):
        raise MeasureError("PD is low at the start, so there is no first power-down phase")
    pd_edges = find_edges(time, pd, float(pd.min()), float(pd.max()), name="PD")
    if pd_edges[-1].rising is not True:
        raise MeasureError("PD is low at the end, so there is no final power-down phase")

    # Find the load edges and split the run
    if iload.max() < 0.5 * (low + high):
        raise MeasureError(f"no load step: the load current never rises to {0.5 * (low + high):g} A")
    load_edges = find_edges(time, iload, low, high, name="load current")
    if load_edges[0].rising is not True:
        raise MeasureError("the load current is high at the start")
    phases = split_phases(time, pd_edges, load_edges)
    powered_starts = {phase.start for phase in phases if phase.powered}
    if not any(edge.rising and edge.start in powered_starts for edge in load_edges):
        raise MeasureError("no load step while PD is low")

    # Check every power-down phase against its limits
    pd_values = []
    failures = []
    down = [phase for phase in phases if not phase.powered]
    for index, phase in enumerate(down):
        label = "first" if index == 0 else "final" if index == len(down) - 1 else f"{phase.start:.6g} s"
        begin = phase.stop - pd_fraction * (phase.stop - phase.start)

        # Take magnitudes, because ngspice reports a supply that delivers current as negative
        values = [abs(mean_over(time, signal, begin, phase.stop)) for signal in (vout, ivin, ivpump)]
        pd_values.append(values)
        for name, value, limit, scale, unit in zip(
                ("VOUT", "VIN current", "VPUMP current"), values,
                (pd_vout_max, pd_current_max, pd_current_max), (1e3, 1e6, 1e6), ("mV", "uA", "uA")):
            if value > limit:
                failures.append(f"{label} power-down phase: {name} {scale * value:.4g} {unit} "
                                f"exceeds {scale * limit:g} {unit}")
    if failures:
        raise MeasureError("power-down does not hold: " + "; ".join(failures))

    # Measure the settled error of every powered phase
    figures = []
    for phase in phases:
        if not phase.powered:
            continue
        settled_value(time, vout, phase.start, phase.stop, band, fraction,
                      f"in the powered phase from {phase.start:.6g} s")
        begin = phase.stop - fraction * (phase.stop - phase.start)
        error = mean_over(time, vout, begin, phase.stop) - mean_over(time, vref, begin, phase.stop)
        figures.append(("error_mv", 1e3 * error))

    # Measure the start-up after the first release
    first = next(phase for phase in phases if phase.powered)
    final = settled_value(time, vout, first.start, first.stop, band, fraction, "after start-up")
    _, samples = segment(time, vout, first.start, first.stop)
    figures += [
        ("startup_us", 1e6 * settle_time(time, vout, first.start, first.stop, final, band)),
        ("startup_overshoot_mv", 1e3 * max(0.0, float(samples.max()) - final)),
        ("pd_vout_mv", 1e3 * max(values[0] for values in pd_values)),
        ("pd_ivin_ua", 1e6 * max(values[1] for values in pd_values)),
        ("pd_ivpump_ua", 1e6 * max(values[2] for values in pd_values)),
    ]
    return figures


# Loop gain

def voltage_ratio(v_drive, v_driven):
    """Voltage injection ratio, with the source's + terminal on the driven side."""
    if np.any(v_driven == 0):
        raise MeasureError("the driven-side voltage is zero at some frequency")
    return -v_drive / v_driven


def current_ratio(i_drive, i_driven):
    """Current injection ratio, both currents flowing out of the injection node."""
    if np.any(i_driven == 0):
        raise MeasureError("the driven-side current is zero at some frequency")
    return i_drive / i_driven


def middlebrook(tv, ti):
    """Loop gain from the voltage and current injection ratios."""
    # A driving side of open-circuit gain -A and impedance Zs into a driven side Zl gives
    # Tv = A + Zs/Zl and Ti = (1 + A) Zl/Zs, which combine to exactly A Zl/(Zs + Zl).
    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise MeasureError("the Middlebrook denominator is zero at some frequency")
    return (tv * ti - 1) / denominator


def phase_margin(freq, gain):
    """Phase margin in degrees and unity-gain frequency of a negative-feedback loop gain."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if len(freq) < 2 or np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasureError("the frequency sweep must rise and stay above zero")
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise MeasureError("the loop gain is zero at some frequency")
    if not magnitude[0] > 1:
        raise MeasureError(f"|T| at the lowest frequency is {magnitude[0]:.4g}, not above 1")

    # Reject a loop that starts out as positive feedback, which a wrong injection sign gives
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if not -135 <= phase[0] <= 45:
        raise MeasureError(
            f"the loop gain phase at the lowest frequency is {phase[0]:.1f} deg, "
            f"which is not negative feedback")

    falling = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if falling.size == 0:
        raise MeasureError("|T| never falls below 1 within the sweep")
    index = falling[0]

    # Interpolate the crossing in log frequency and dB
    decibels = 20 * np.log10(magnitude)
    log_freq = np.log10(freq)
    share = decibels[index] / (decibels[index] - decibels[index + 1])
    crossing = 10 ** (log_freq[index] + share * (log_freq[index + 1] - log_freq[index]))
    phase_at = phase[index] + share * (phase[index + 1] - phase[index])
    return 180.0 + float(phase_at), float(crossing)


def loop_figures(freq, gain):
    margin, crossing = phase_margin(freq, gain)
    return [
        ("pm_deg", margin),
        ("ugf_mhz", crossing / 1e6),
        ("dc_gain_db", 20 * float(np.log10(np.abs(gain[0])))),
    ]


# Supply rejection

def rejection_db(freq, response, at):
    """-20 log10 |response| at one frequency, interpolated in log frequency."""
    freq = np.asarray(freq, dtype=float)
    if len(freq) < 2 or np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasureError("the frequency sweep must rise and stay above zero")
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"{at:g} Hz is outside the sweep ({freq[0]:g} Hz to {freq[-1]:g} Hz)")
    magnitude = np.abs(response)
    if np.any(magnitude == 0):
        raise MeasureError("the response is zero at some frequency")
    return float(np.interp(np.log10(at), np.log10(freq), -20 * np.log10(magnitude)))


def worst_rejection_db(freq, response, low, high):
    """Least -20 log10 |response| from low to high, and the frequency where it falls."""
    if not low < high:
        raise MeasureError(f"band {low:g} Hz to {high:g} Hz is empty")
    freq = np.asarray(freq, dtype=float)
    ends = [rejection_db(freq, response, low), rejection_db(freq, response, high)]

    # Take the sweep points inside the band with both interpolated ends
    inside = (freq > low) & (freq < high)
    points = np.concatenate(([low], freq[inside], [high]))
    values = np.concatenate(([ends[0]], -20 * np.log10(np.abs(np.asarray(response)[inside])), [ends[1]]))
    index = int(np.argmin(values))
    return float(values[index]), float(points[index])
