# Datasheet plots

import argparse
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


def progress(message):
    print(f"nahlo.plots: {message}", file=sys.stderr)


def figure(width=6.0, height=3.4):
    fig, axis = plt.subplots(figsize=(width, height), dpi=100)
    axis.grid(True, which="both", alpha=0.3)
    return fig, axis


def save(fig, path, caption):
    fig.text(0.01, 0.01, caption, fontsize=6, color="0.4")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path)
    plt.close(fig)
    progress(f"wrote {path}")


def load_step(spec, out, caption):
    """Plot VOUT through the step at each corner; return the curves by label."""
    fig, axis = figure()
    curves = {}
    for corner in CORNERS:
        table = read_wrdata(spec / "load_step" / f"{corner}_vdd_3.6" / "load_step.txt", "time")
        label = f"{corner}, VIN 3.6 V"
        curves[label] = (table.get("time") * 1e6, table.get("v(vout)", "real"))
        axis.plot(*curves[label], color=COLOURS[corner], label=label)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("VOUT (V)")
    axis.set_title("Load step, 50 uA to 5 mA and back, 5 ns edges")
    axis.legend(fontsize=7)
    save(fig, out / "load_step.png", caption)
    return curves


def loop_gain(spec, out, caption):
    """Plot the loop gain at tt for each load; return the phase margins by load."""
    fig, (magnitude, phase) = plt.subplots(2, 1, figsize=(6.0, 4.6), dpi=100, sharex=True)
    margins = {}
    for load, label in LOADS:
        table = read_wrdata(spec / "loop" / f"tt_iload_{load}" / "loop.txt", "frequency")
        tv = measure.voltage_ratio(table.get("v(lx)", "complex"), table.get("v(ly)", "complex"))
        ti = measure.current_ratio(table.get("i(vix)", "complex"), table.get("i(viy)", "complex"))
        gain = measure.middlebrook(tv, ti)
        freq = table.get("frequency")
        margin, _ = measure.phase_margin(freq, gain)
        margins[label] = margin
        magnitude.semilogx(freq, 20 * np.log10(np.abs(gain)), label=f"{label}, PM {margin:.1f} deg")
        phase.semilogx(freq, np.degrees(np.unwrap(np.angle(gain))))
    magnitude.axhline(0, color="0.5", linewidth=0.8)
    phase.axhline(-180, color="0.5", linewidth=0.8)
    magnitude.set_ylabel("|T| (dB)")
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.set_title("Loop gain at tt, broken at PG")
    magnitude.legend(fontsize=7)
    for axis in (magnitude, phase):
        axis.grid(True, which="both", alpha=0.3)
    save(fig, out / "loop_gain.png", caption)
    return margins


def psrr(spec, out, caption):
    """Plot the rejection from VIN at each corner and supply; return the curves by label."""
    fig, axis = figure()
    curves = {}
    for corner in CORNERS:
        for vdd, style in (("2.3", "--"), ("3.6", "-")):
            table = read_wrdata(spec / "psrr" / f"{corner}_vdd_{vdd}" / "psrr.txt", "frequency")
            response = np.abs(table.get("v(vout)", "complex"))
            if np.any(response == 0):
                raise DataError(f"{table.path}: VOUT response is zero at some frequency")
            label = f"{corner}, VIN {vdd} V"
            curves[label] = (table.get("frequency"), -20 * np.log10(response))
            axis.semilogx(*curves[label], style, color=COLOURS[corner], label=label)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("rejection from VIN (dB)")
    axis.set_title("Supply rejection from VIN at 5 mA")
    axis.legend(fontsize=7, ncol=2)
    save(fig, out / "psrr.png", caption)
    return curves


def function(spec, out, caption):
    """Plot VOUT and PD through the function bench at tt; return the VOUT curve."""
    fig, axis = figure()
    table = read_wrdata(spec / "function" / "tt" / "function.txt", "time")
    time = table.get("time") * 1e6
    axis.plot(time, table.get("v(vout)", "real"), label="VOUT")
    axis.plot(time, table.get("v(pd)", "real"), color="0.5", linewidth=0.8, label="PD")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("voltage (V)")
    axis.set_title("Power-down release, load steps and power-down entry at tt")
    axis.legend(fontsize=7)
    save(fig, out / "function.png", caption)
    return {"VOUT": (time, table.get("v(vout)", "real"))}


PLOTS = {"load_step": load_step, "loop_gain": loop_gain, "psrr": psrr, "function": function}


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

    args.out.mkdir(parents=True, exist_ok=True)
    caption = f"Generated by nahlo/plots.py from {args.run}"
    try:
        for name in args.plots or sorted(PLOTS):
            PLOTS[name](args.spec, args.out, caption)
    except (DataError, measure.MeasureError) as error:
        print(f"nahlo.plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
