# Bench post scripts

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from nahlo import measure


class DataError(Exception):
    """A data file that is missing or cannot be read."""


def normalize(name):
    name = name.strip().lower()
    branch = re.fullmatch(r"(.+)#branch", name)
    return f"i({branch.group(1)})" if branch else name


def without_plot(name):
    return re.sub(r"^[a-z]+[0-9]+\.", "", name)


class Table:
    """Columns of an ngspice wrdata file, found by vector name."""

    def __init__(self, path, scale, columns):
        self.path = path
        self.scale = scale
        self.columns = columns

    def _key(self, name):
        wanted = normalize(name)
        keys = [key for key in self.columns if normalize(key) == wanted]
        if not keys:
            keys = [key for key in self.columns if without_plot(normalize(key)) == wanted]
        if len(keys) > 1:
            raise DataError(f"{self.path}: column {name} is ambiguous ({', '.join(keys)})")
        return keys[0] if keys else None

    def has(self, name):
        return self._key(name) is not None

    def get(self, name, kind=None):
        key = self._key(name)
        if key is None:
            raise DataError(f"{self.path}: no column {name} (columns: {', '.join(self.columns)})")
        values = self.columns[key]
        if kind == "real" and np.iscomplexobj(values):
            raise DataError(f"{self.path}: column {name} is complex, a real vector was expected")
        if kind == "complex" and not np.iscomplexobj(values):
            raise DataError(f"{self.path}: column {name} is real, a complex AC vector was expected")
        return values


def read_wrdata(path, scale):
    """Read a file that wrdata wrote with wr_singlescale and wr_vecnames set."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: data file not found")
    lines = path.read_text(errors="replace").splitlines()
    header = lines[0].split() if lines else []
    if not header:
        raise DataError(f"{path}: empty file or empty header line")
    if all(_is_number(token) for token in header):
        raise DataError(f"{path}: no header line of vector names (set wr_vecnames in the deck)")
    if normalize(header[0]) != scale:
        raise DataError(f"{path}: first column is {header[0]}, expected {scale}")

    # Group the columns, as wrdata writes a complex vector as its name twice (real, imaginary)
    groups = []
    index = 1
    while index < len(header):
        if index + 1 < len(header) and header[index + 1] == header[index]:
            groups.append((header[index], index, True))
            index += 2
        else:
            groups.append((header[index], index, False))
            index += 1
    seen = {normalize(header[0])}
    for name, _, _ in groups:
        if normalize(name) in seen:
            raise DataError(f"{path}: column {name} appears twice (set wr_singlescale in the deck)")
        seen.add(normalize(name))

    # Parse every row
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise DataError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise DataError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise DataError(f"{path}:{number}: non-finite value in {line.strip()!r}")
        rows.append(row)
    if len(rows) < 2:
        raise DataError(f"{path}: fewer than two data rows")
    data = np.array(rows)

    axis = data[:, 0]
    steps = np.diff(axis)
    if np.any(steps < 0) or (scale == "frequency" and np.any(steps == 0)):
        raise DataError(f"{path}: the {scale} column does not rise")
    columns = {scale: axis}
    for name, column, pair in groups:
        columns[name] = data[:, column] + 1j * data[:, column + 1] if pair else data[:, column]
    return Table(path, scale, columns)


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


# Benches

def run_load_step(folder, args):
    table = read_wrdata(folder / (args.file or "load_step.txt"), "time")
    progress(args, f"read {len(table.columns['time'])} points from {table.path}")
    time = table.get("time")
    vout = table.get("v(vout)", "real")
    iload = table.get("i(vsense)", "real")
    figures = measure.repeated_step_figures if args.repeat else measure.load_step_figures
    return figures(time, vout, iload, args.low_ua * 1e-6, args.high_ua * 1e-6,
                   args.band_mv * 1e-3, args.window_ns * 1e-9)


def run_function(folder, args):
    table = read_wrdata(folder / (args.file or "function.txt"), "time")
    progress(args, f"read {len(table.columns['time'])} points from {table.path}")
    signals = [table.get(name, "real") for name in
               ("v(vout)", "v(vref)", "v(pd)", "i(vvin)", "i(vvpump)", "i(vsense)")]
    return measure.function_figures(
        table.get("time"), *signals, args.low_ua * 1e-6, args.high_ua * 1e-6,
        args.band_mv * 1e-3, args.pd_vout_max_mv * 1e-3, args.pd_current_max_ua * 1e-6)


def run_loop(folder, args):
    table = read_wrdata(folder / (args.file or f"{args.bench}.txt"), "frequency")
    progress(args, f"read {len(table.columns['frequency'])} points from {table.path}")
    tv = measure.voltage_ratio(table.get("v(lx)", "complex"), table.get("v(ly)", "complex"))
    current = [table.has("i(vix)"), table.has("i(viy)")]
    if args.bench == "refbuf_loop" and not any(current):
        progress(args, "voltage injection only, T = Tv")
        gain = tv
    else:
        ti = measure.current_ratio(table.get("i(vix)", "complex"), table.get("i(viy)", "complex"))
        gain = measure.middlebrook(tv, ti)
    return measure.loop_figures(table.get("frequency"), gain)


def run_psrr(folder, args):
    table = read_wrdata(folder / (args.file or "psrr.txt"), "frequency")
    progress(args, f"read {len(table.columns['frequency'])} points from {table.path}")
    freq = table.get("frequency")
    vout = table.get("v(vout)", "complex")
    figures = [("vin_10k_db", measure.rejection_db(freq, vout, 1e4)),
               ("vin_1m_db", measure.rejection_db(freq, vout, 1e6))]
    worst, where = measure.worst_rejection_db(freq, vout, args.band_low, args.band_high)
    progress(args, f"worst rejection from VIN at the heavy load {worst:.2f} dB at {where:.4g} Hz")
    figures.append(("vin_band_db", worst))

    # Measure VPUMP only where the deck swept it
    pump = folder / args.pump_file
    if pump.exists():
        table = read_wrdata(pump, "frequency")
        figures.append(("vpump_1m_db", measure.rejection_db(
            table.get("frequency"), table.get("v(vout)", "complex"), 1e6)))
    else:
        progress(args, f"{pump} not found, so vpump_1m_db is not measured")

    # Measure the light load's band only where the deck swept it
    light = folder / args.light_file
    if light.exists():
        table = read_wrdata(light, "frequency")
        worst, where = measure.worst_rejection_db(table.get("frequency"), table.get("v(vout)", "complex"),
                                                  args.band_low, args.band_high)
        progress(args, f"worst rejection from VIN at the light load {worst:.2f} dB at {where:.4g} Hz")
        figures.append(("vin_band_50u_db", worst))
    else:
        progress(args, f"{light} not found, so vin_band_50u_db is not measured")
    return figures


def progress(args, message):
    print(f"nahlo.post {args.bench}: {message}", file=sys.stderr)


def build_parser():
    parser = argparse.ArgumentParser(
        prog="python3 -m nahlo.post",
        description="Measure the figures of one bench from the data its deck wrote in $SIGNOFF_DIR.")
    benches = parser.add_subparsers(dest="bench", required=True)

    def bench(name, run, help_text):
        sub = benches.add_parser(name, help=help_text)
        sub.add_argument("--dir", type=Path, help="run folder (default $SIGNOFF_DIR)")
        sub.add_argument("--file", help="data file name in the run folder")
        sub.set_defaults(run=run)
        return sub

    def load_levels(sub):
        sub.add_argument("--low-ua", type=float, default=50.0, help="light load (uA)")
        sub.add_argument("--high-ua", type=float, default=5000.0, help="heavy load (uA)")
        sub.add_argument("--band-mv", type=float, default=18.0, help="settling band (mV)")

    sub = bench("load_step", run_load_step, "droop, settling, overshoot and recovery")
    load_levels(sub)
    sub.add_argument("--window-ns", type=float, default=20.0,
                     help="averaging window before each edge (ns)")
    sub.add_argument("--repeat", action="store_true",
                     help="several steps after the first release, worst droop and its gap")

    sub = bench("function", run_function,
                "power-down, start-up and regulation; supply currents are taken as magnitudes")
    load_levels(sub)
    sub.add_argument("--pd-vout-max-mv", type=float, default=100.0,
                     help="largest VOUT in power-down (mV)")
    sub.add_argument("--pd-current-max-ua", type=float, default=1.0,
                     help="largest VIN or VPUMP current in power-down (uA)")

    bench("loop", run_loop, "double injection loop gain")
    bench("refbuf_loop", run_loop, "loop gain, voltage injection alone if no currents are written")

    sub = bench("psrr", run_psrr, "rejection from VIN and VPUMP")
    sub.add_argument("--pump-file", default="psrr_pump.txt", help="VPUMP data file name")
    sub.add_argument("--light-file", default="psrr_50u.txt", help="VIN data file name at the light load")
    sub.add_argument("--band-low", type=float, default=1e6, help="lowest frequency of the band (Hz)")
    sub.add_argument("--band-high", type=float, default=10e6, help="highest frequency of the band (Hz)")
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        folder = args.dir or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise DataError("SIGNOFF_DIR is not set and no --dir was given")
        figures = args.run(Path(folder), args)
    except (DataError, measure.MeasureError) as error:
        print(f"nahlo.post {args.bench}: FAIL: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        if not math.isfinite(value):
            print(f"nahlo.post {args.bench}: FAIL: {name} is {value}", file=sys.stderr)
            return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
