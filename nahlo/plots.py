# Datasheet plots

import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from nahlo import measure  # noqa: E402
from nahlo.post import DataError, read_wrdata  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
LOADS = (("5e-05", "50 uA"), ("0.0005", "500 uA"), ("0.005", "5 mA"))
SUPPLIES = (("2.3", "--"), ("3.6", "-"))
LIGHT, HEAVY = 50e-6, 5e-3
PD_HIGH = 1.8

# Windows around each edge, in seconds
STEP_WINDOW = (-20e-9, 400e-9)
RELEASE_WINDOW = (-1e-6, 20e-6)
ENTRY_WINDOW = (-1e-6, 6e-6)
DIP_WINDOW = (-300e-9, 300e-9)

STEP_SIZES = (0.5e-3, 1e-3, 2e-3, HEAVY)
LOOP_LOADS = (LOADS[0], LOADS[2])
PSRR_FILES = (("psrr_50u.txt", "50 uA"), ("psrr.txt", "5 mA"))


def progress(message):
    print(f"nahlo.plots: {message}", file=sys.stderr)


def figure(width=6.0, height=3.4):
    fig, axis = plt.subplots(figsize=(width, height), dpi=100)
    axis.grid(True, which="both", alpha=0.3)
    return fig, axis


def panels(rows, columns, width, height, **options):
    fig, axes = plt.subplots(rows, columns, figsize=(width, height), dpi=100, squeeze=False, **options)
    for axis in axes.flat:
        axis.grid(True, which="both", alpha=0.3)
    return fig, axes


def label_pair(fig, pair, titles, ylabel, xlabel, title):
    """Title two panels side by side, label their axes, and put the legend in the right one."""
    for axis, name in zip(pair, titles):
        axis.set_title(name, fontsize=9)
        axis.set_xlabel(xlabel)
    pair[0].set_ylabel(ylabel)
    pair[1].legend(fontsize=7)
    fig.suptitle(title, fontsize=10)


def save(fig, path, caption):
    fig.text(0.01, 0.01, caption, fontsize=6, color="0.4")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path)
    plt.close(fig)
    progress(f"wrote {path}")


def window(table, name, start, stop):
    try:
        return measure.segment(table.get("time"), table.get(name, "real"), start, stop)
    except measure.MeasureError as error:
        raise DataError(f"{table.path}: {name}: {error}") from None


def two_edges(table, name, low, high, first_rising):
    """The two edges of a signal that leaves its first level and comes back once."""
    try:
        edges = measure.find_edges(table.get("time"), table.get(name, "real"), low, high, name=name)
    except measure.MeasureError as error:
        raise DataError(f"{table.path}: {error}") from None
    if [edge.rising for edge in edges] != [first_rising, not first_rising]:
        raise DataError(f"{table.path}: {name} should have two edges, "
                        f"{'rising then falling' if first_rising else 'falling then rising'}, "
                        f"but has {measure.describe_edges(edges)}")
    return edges


# Load step

def load_step(spec, out, caption):
    """Plot VOUT around the step and the release at each corner; return the curves by edge and corner."""
    fig, axes = panels(1, 2, 6.0, 3.4)
    curves = {"step": {}, "release": {}}
    for corner in CORNERS:
        table = read_wrdata(spec / "load_step" / f"{corner}_vdd_3.6" / "load_step.txt", "time")
        edges = two_edges(table, "i(vsense)", LIGHT, HEAVY, first_rising=True)
        for name, edge, axis in zip(curves, edges, axes[0]):
            time, vout = window(table, "v(vout)", edge.start + STEP_WINDOW[0], edge.start + STEP_WINDOW[1])
            curves[name][corner] = ((time - edge.start) * 1e9, vout * 1e3)
            axis.plot(*curves[name][corner], color=COLOURS[corner], label=corner)
    label_pair(fig, axes[0], ("Step, 50 uA to 5 mA", "Release, 5 mA to 50 uA"), "VOUT (mV)",
               "time from the edge (ns)", "Load step at VIN 3.6 V, 5 ns edges")
    for axis in axes[0]:
        axis.set_xlim(STEP_WINDOW[0] * 1e9, STEP_WINDOW[1] * 1e9)
    save(fig, out / "load_step.png", caption)
    return curves


# Droop against step size

def read_values(path):
    """Rows of a run's values.csv as (line number, row dict), every line with all five fields."""
    if not path.is_file():
        raise DataError(f"{path}: values file not found")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise DataError(f"{path}: header is {header}, expected row,where,value,unit,netlist")
        rows = []
        for fields in reader:
            if not fields:
                continue
            if len(fields) != len(header):
                raise DataError(f"{path}:{reader.line_num}: {len(fields)} fields where the header has "
                                f"{len(header)}")
            rows.append((reader.line_num, dict(zip(header, fields))))
    return rows


def parse_where(where, place):
    """Corner and settings of a where field such as 'ff_hot istep=0.002 vdd=3.6'."""
    corner, *settings = where.split() or [""]
    values = {}
    for setting in settings:
        name, equals, value = setting.partition("=")
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if not equals or not name or not math.isfinite(number) or name in values:
            raise DataError(f"{place}: cannot read {setting!r} in {where!r}")
        values[name] = number
    if not corner or "=" in corner:
        raise DataError(f"{place}: no corner in {where!r}")
    return corner, values


def droop_points(path):
    """Droop in mV from the droop and droop_step_size rows, by corner, VIN in mV and load in uA."""
    wanted = {"droop": {"vdd"}, "droop_step_size": {"istep", "vdd"}}
    points = {}
    for number, row in read_values(path):
        if row["row"] not in wanted:
            continue
        place = f"{path}:{number}"
        corner, settings = parse_where(row["where"], place)
        if set(settings) != wanted[row["row"]]:
            raise DataError(f"{place}: {row['row']} at {row['where']!r} should give "
                            f"{' and '.join(sorted(wanted[row['row']]))}")
        try:
            value = float(row["value"])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise DataError(f"{place}: {row['row']} value {row['value']!r} is not a number")
        if row["unit"] != "mV":
            raise DataError(f"{place}: {row['row']} is in {row['unit']!r}, expected mV")
        key = (corner, round(settings["vdd"] * 1e3), round(settings.get("istep", HEAVY) * 1e6))
        if key in points:
            raise DataError(f"{place}: {row['row']} at {row['where']!r} appears twice")
        points[key] = value
    return points


def droop_step_size(spec, out, caption):
    """Plot the droop against the load after the step at each corner and VIN; return the curves by label."""
    path = spec / "values.csv"
    points = droop_points(path)
    fig, axis = figure()
    curves = {}
    for corner in CORNERS:
        for vdd, style in SUPPLIES:
            keys = [(corner, round(float(vdd) * 1e3), round(size * 1e6)) for size in STEP_SIZES]
            missing = [f"{size * 1e3:g} mA" for size, key in zip(STEP_SIZES, keys) if key not in points]
            if missing:
                raise DataError(f"{path}: no droop at {corner} vdd={vdd} for a step to {', '.join(missing)}")
            label = f"{corner}, VIN {vdd} V"
            curves[label] = (np.array(STEP_SIZES) * 1e3, np.array([points[key] for key in keys]))
            axis.plot(*curves[label], style, marker="o", markersize=3, color=COLOURS[corner], label=label)
    axis.set_xticks(np.array(STEP_SIZES) * 1e3)
    axis.set_ylim(bottom=0)
    axis.set_xlabel("load after the step from 50 uA (mA)")
    axis.set_ylabel("droop (mV)")
    axis.set_title("Droop against step size, 5 ns edges")
    axis.legend(fontsize=7, ncol=2)
    save(fig, out / "droop_step_size.png", caption)
    return curves


# Loop gain

def loop_gain(spec, out, caption):
    """Plot the loop gain at 50 uA and 5 mA at each corner; return the phase margins by label."""
    fig, axes = panels(2, 2, 6.0, 4.6, sharex=True, sharey="row")
    margins = {}
    for column, (load, name) in enumerate(LOOP_LOADS):
        magnitude, phase = axes[:, column]
        for corner in CORNERS:
            table = read_wrdata(spec / "loop" / f"{corner}_iload_{load}" / "loop.txt", "frequency")
            tv = measure.voltage_ratio(table.get("v(lx)", "complex"), table.get("v(ly)", "complex"))
            ti = measure.current_ratio(table.get("i(vix)", "complex"), table.get("i(viy)", "complex"))
            gain = measure.middlebrook(tv, ti)
            freq = table.get("frequency")
            margin, _ = measure.phase_margin(freq, gain)
            margins[f"{corner}, {name}"] = margin
            magnitude.semilogx(freq, 20 * np.log10(np.abs(gain)), color=COLOURS[corner],
                               label=f"{corner}, PM {margin:.1f} deg")
            phase.semilogx(freq, np.degrees(np.unwrap(np.angle(gain))), color=COLOURS[corner])
        magnitude.axhline(0, color="0.5", linewidth=0.8)
        phase.axhline(-180, color="0.5", linewidth=0.8)
        magnitude.set_title(f"Loop gain at {name}, broken at PG", fontsize=9)
        magnitude.legend(fontsize=6)
        phase.set_xlabel("frequency (Hz)")
    axes[0, 0].set_ylabel("|T| (dB)")
    axes[1, 0].set_ylabel("phase of T (deg)")
    save(fig, out / "loop_gain.png", caption)
    return margins


# Supply rejection

def psrr(spec, out, caption):
    """Plot the rejection from VIN at 50 uA and 5 mA at each corner and VIN; return the curves by label."""
    fig, axes = panels(1, 2, 6.0, 3.6, sharey=True)
    curves = {}
    for (name, load), axis in zip(PSRR_FILES, axes[0]):
        for corner in CORNERS:
            for vdd, style in SUPPLIES:
                table = read_wrdata(spec / "psrr" / f"{corner}_vdd_{vdd}" / name, "frequency")
                response = np.abs(table.get("v(vout)", "complex"))
                if np.any(response == 0):
                    raise DataError(f"{table.path}: VOUT response is zero at some frequency")
                label = f"{corner}, VIN {vdd} V"
                curves[f"{label}, {load}"] = (table.get("frequency"), -20 * np.log10(response))
                axis.semilogx(*curves[f"{label}, {load}"], style, color=COLOURS[corner], label=label)
        axis.set_title(f"Load {load}", fontsize=9)
        axis.set_xlabel("frequency (Hz)")
    axes[0, 0].set_ylabel("rejection from VIN (dB)")
    axes[0, 1].legend(fontsize=6)
    fig.suptitle("Supply rejection from VIN", fontsize=10)
    save(fig, out / "psrr.png", caption)
    return curves


# Start-up and power-down

def function(spec, out, caption):
    """Plot VOUT and PD through the PD release and the PD entry; return the curves by edge and label."""
    corners = [corner for corner in CORNERS if corner == "tt" or (spec / "function" / corner).is_dir()]
    fig, axes = panels(1, 2, 6.0, 3.4, sharey=True)
    curves = {"release": {}, "entry": {}}
    for corner in corners:
        table = read_wrdata(spec / "function" / corner / "function.txt", "time")
        edges = two_edges(table, "v(pd)", 0.0, PD_HIGH, first_rising=False)
        for (name, span), edge, axis in zip(
                (("release", RELEASE_WINDOW), ("entry", ENTRY_WINDOW)), edges, axes[0]):
            time, vout = window(table, "v(vout)", edge.start + span[0], edge.start + span[1])
            curves[name][corner] = (time * 1e6, vout)
            axis.plot(*curves[name][corner], color=COLOURS[corner], label=f"VOUT, {corner}")
            if corner == "tt":
                time, pd = window(table, "v(pd)", edge.start + span[0], edge.start + span[1])
                curves[name]["PD"] = (time * 1e6, pd)
    for name, axis in zip(curves, axes[0]):
        axis.plot(*curves[name]["PD"], color="0.5", linewidth=0.8, linestyle="--", label="PD")
    label_pair(fig, axes[0], ("PD release and start-up", "PD entry"), "voltage (V)", "time (us)",
               "Start-up and power-down, 50 uA load")
    save(fig, out / "function.png", caption)
    return curves


# Model under a load burst

def burst(spec, out, caption):
    """Plot the model's VOUT through the load burst with the worst dip enlarged; return the curves."""
    records = {}
    for corner in CORNERS:
        table = read_wrdata(spec / "model" / corner / "burst.txt", "time")
        records[corner] = (table.get("time"), table.get("v(vout)", "real"), table.get("i(vsense)", "real"))

    # Take each dip against the corner's own output at the start, where the load rests at 50 uA
    depths = {corner: vout[0] - vout.min() for corner, (_, vout, _) in records.items()}
    worst = max(CORNERS, key=depths.get)
    time, vout, _ = records[worst]
    at = time[np.argmin(vout)]
    start, stop = max(time[0], at + DIP_WINDOW[0]), min(time[-1], at + DIP_WINDOW[1])

    fig, axes = panels(2, 2, 6.0, 4.4, sharex="col",
                       gridspec_kw={"width_ratios": (2, 1), "height_ratios": (2, 1)})
    (whole, dip), (load, load_dip) = axes
    curves = {"vout": {}, "dip": {}, "worst": (worst, at * 1e6, depths[worst] * 1e3)}
    for corner, (time, vout, _) in records.items():
        curves["vout"][corner] = (time * 1e6, vout * 1e3)
        inside = (time >= start) & (time <= stop)
        curves["dip"][corner] = (time[inside] * 1e6, vout[inside] * 1e3)
        for axis in (whole, dip):
            axis.plot(*curves["vout"][corner], color=COLOURS[corner], linewidth=0.6, label=corner)

    # Draw the load of the worst corner alone, as the seeded burst is the same at every corner
    time, _, current = records[worst]
    curves["current"] = (time * 1e6, current * 1e3)
    for axis in (load, load_dip):
        axis.plot(*curves["current"], color="0.3", linewidth=0.6)
    for axis in (whole, load):
        axis.axvspan(start * 1e6, stop * 1e6, color="0.85", zorder=0)
    lowest = min(values.min() for _, values in curves["dip"].values())
    highest = max(values.max() for _, values in curves["dip"].values())
    margin = 0.05 * (highest - lowest) or 1.0
    dip.set_xlim(start * 1e6, stop * 1e6)
    dip.set_ylim(lowest - margin, highest + margin)
    load_dip.set_ylim(load.get_ylim())
    whole.set_title("Model under a pseudo-random load burst", fontsize=9)
    dip.set_title(f"Worst dip, {depths[worst] * 1e3:.0f} mV at {worst}", fontsize=9)
    whole.set_ylabel("VOUT (mV)")
    load.set_ylabel("load (mA)")
    load.set_xlabel("time (us)")
    load_dip.set_xlabel("time (us)")
    whole.legend(fontsize=6, loc="lower left")
    save(fig, out / "burst.png", caption)
    return curves


PLOTS = {"load_step": load_step, "droop_step_size": droop_step_size, "loop_gain": loop_gain,
         "psrr": psrr, "function": function, "burst": burst}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nahlo.plots")
    parser.add_argument("--spec", type=Path, default=Path("build/signoff/nahlo/spec"),
                        help="spec folder of a signoff run")
    parser.add_argument("--out", type=Path, default=Path("doc/img"))
    parser.add_argument("--run", required=True, help="name of the run and its netlists, printed under each plot")
    parser.add_argument("plots", nargs="*", help=f"plots to draw, all by default ({', '.join(sorted(PLOTS))})")
    args = parser.parse_args(argv)
    unknown = [name for name in args.plots if name not in PLOTS]
    if unknown:
        parser.error(f"unknown plot {', '.join(unknown)}")

    # Draw every plot that its data allows, so one missing file does not hold back the others
    args.out.mkdir(parents=True, exist_ok=True)
    caption = f"Generated by nahlo/plots.py from {args.run}"
    failed = []
    for name in args.plots or sorted(PLOTS):
        try:
            PLOTS[name](args.spec, args.out, caption)
        except (DataError, measure.MeasureError) as error:
            plt.close("all")
            print(f"nahlo.plots: {name}: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        progress(f"not drawn: {', '.join(failed)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
