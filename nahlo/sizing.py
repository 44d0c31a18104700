# Device sizing from gm/ID tables

import argparse
import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

CORNER_TEMPS = {"tt": 27.0, "ss": -40.0, "ff": 125.0}
TYPES = ("nfet", "pfet")
GRID = 0.01
MIN_WIDTH = 0.42
MATCH = 1e-6

TABLE_COLUMNS = ("l_um", "w_um", "vsb", "vgs", "id_a", "id_per_w", "gm_id", "gm_s_id",
                 "gds_a_v", "cgg_f", "cgd_f")
TARGET_COLUMNS = ("block", "device", "type", "id_ua", "gm_id", "l_um", "vsb", "finger_w_um",
                  "note")

TARGETS_HELP = """\
The targets file is a CSV with one device a row and these columns:

  block        block that holds the device (pass, cgpair, mirror, refbuf, bias)
  device       instance name (MNP, MNC, ...)
  type         nfet or pfet (the g5v0d10v5 devices)
  id_ua        drain current the device is sized for, in uA
  gm_id        gm/ID at that current, in 1/V
  l_um         channel length, one of the swept lengths
  vsb          source-bulk voltage, one of the swept values (NMOS 0, 0.8, 1.8; PMOS 0)
  finger_w_um  largest width of one finger, in um
  note         free text

Lines that start with # are ignored. The budget takes the pass device, the two
common-gate input devices and the corner from the options below, and keeps the
widths sized at --corner when --budget-corner names another corner.
"""


class SizingError(ValueError):
    """A table, target or budget input that cannot give a size."""


# Budget formulas

def thermal_voltage(temp_c):
    """kT/q at a temperature in degrees Celsius."""
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def follower_gm(current, ut):
    """Largest source-driven gm of a follower, reached in weak inversion."""
    return current / ut


def output_pole(gm_follower, gm_common_gate, c_out):
    """Output pole in Hz from the conductances that load the output."""
    return (gm_follower + gm_common_gate) / (2 * math.pi * c_out)


def loop_transconductance(kp, gm_n, kn, gm_p):
    """Transconductance from the output to the pass gate."""
    return kp * gm_n + kn * gm_p


def unity_gain_frequency(g, c_g, eta):
    """Loop unity-gain frequency in Hz, with eta the body-effect share gmb/gm of the pass device."""
    return g / (2 * math.pi * c_g * (1 + eta))


def gate_capacitance(g, f_u, eta):
    """Gate capacitance that puts the unity-gain frequency at f_u."""
    return g / (2 * math.pi * f_u * (1 + eta))


def gate_slew(f_u, eta, ut, droop):
    """Pass gate slew rate in V/s for an output droop in V."""
    return 2 * math.pi * f_u * (1 + eta) * (ut / 2) * math.exp(droop / ut)


# Tables

@dataclass
class Curve:
    kind: str
    length: float
    vsb: float
    width: float
    vgs: np.ndarray
    id_per_w: np.ndarray
    gm_id: np.ndarray
    gm_s_id: np.ndarray
    gds_id: np.ndarray
    cgg_per_w: np.ndarray
    cgd_per_w: np.ndarray

    def label(self):
        return f"{self.kind} l={self.length:g} vsb={self.vsb:g}"

    def branch(self):
        """Indices from the last gm/ID peak to strong inversion, where gm/ID falls with Vgs."""
        start = len(self.gm_id) - 1
        while start > 0 and self.gm_id[start - 1] > self.gm_id[start]:
            start -= 1
        return np.arange(start, len(self.gm_id))

    def point(self, index_axis, axis, position):
        quantities = {
            "vgs": self.vgs, "log_id_per_w": np.log(self.id_per_w), "gm_id": self.gm_id,
            "gm_s_id": self.gm_s_id, "gds_id": self.gds_id, "cgg_per_w": self.cgg_per_w,
            "cgd_per_w": self.cgd_per_w,
        }
        found = {name: float(np.interp(position, axis, values[index_axis]))
                 for name, values in quantities.items()}
        found["id_per_w"] = math.exp(found.pop("log_id_per_w"))
        return found

    def at_gm_id(self, target):
        """Operating point at a gm/ID on the strong-inversion branch."""
        indices = self.branch()[::-1]
        axis = self.gm_id[indices]
        if len(indices) < 2 or not axis[0] <= target <= axis[-1]:
            raise SizingError(f"gm/ID {target:g} is outside the table range {axis[0]:.3g} to "
                              f"{axis[-1]:.3g} of {self.label()}")
        return self.point(indices, axis, target)

    def at_density(self, density):
        """Operating point at a current density in A/um."""
        if density <= 0:
            raise SizingError(f"current density {density:g} A/um of {self.label()} is not positive")
        # Use only the top run where the current rises, because the deep subthreshold
        # currents of the kit sit at the solver's floor and can step back
        logs = np.log(self.id_per_w)
        start = len(logs) - 1
        while start > 0 and logs[start - 1] < logs[start]:
            start -= 1
        indices = np.arange(start, len(logs))
        axis = logs[indices]
        position = math.log(density)
        if len(indices) < 2 or not axis[0] <= position <= axis[-1]:
            raise SizingError(f"current density {density:.3g} A/um is outside the table range "
                              f"{math.exp(axis[0]):.3g} to {math.exp(axis[-1]):.3g} of "
                              f"{self.label()}")
        return self.point(indices, axis, position)


def read_table(path, kind):
    """Curves of one device table, keyed by (length, vsb)."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"table {path} not found (run python3 -m nahlo.gmid first)")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in TABLE_COLUMNS if name not in (reader.fieldnames or [])]
        if missing:
            raise SizingError(f"{path}: column {missing[0]} missing")
        groups = {}
        for row in reader:
            try:
                values = {name: float(row[name]) for name in TABLE_COLUMNS}
            except (TypeError, ValueError):
                raise SizingError(f"{path}:{reader.line_num}: garbled line") from None
            if not all(math.isfinite(value) for value in values.values()):
                raise SizingError(f"{path}:{reader.line_num}: non-finite value")
            if values["id_a"] <= 0 or values["w_um"] <= 0:
                raise SizingError(f"{path}:{reader.line_num}: current and width must be positive")
            groups.setdefault((values["l_um"], values["vsb"]), []).append(values)
    if not groups:
        raise SizingError(f"{path}: no rows")

    curves = {}
    for (length, vsb), rows in groups.items():
        rows.sort(key=lambda row: row["vgs"])
        column = {name: np.array([row[name] for row in rows]) for name in TABLE_COLUMNS}
        width = column["w_um"][0]
        curves[(length, vsb)] = Curve(
            kind=kind, length=length, vsb=vsb, width=width, vgs=column["vgs"],
            id_per_w=column["id_per_w"], gm_id=column["gm_id"], gm_s_id=column["gm_s_id"],
            gds_id=column["gds_a_v"] / column["id_a"], cgg_per_w=column["cgg_f"] / column["w_um"],
            cgd_per_w=column["cgd_f"] / column["w_um"])
    return curves


def find_curve(curves, kind, length, vsb):
    for (known_length, known_vsb), curve in curves.items():
        if abs(known_length - length) < MATCH and abs(known_vsb - vsb) < MATCH:
            return curve
    known = ", ".join(f"l={key[0]:g} vsb={key[1]:g}" for key in sorted(curves))
    raise SizingError(f"no {kind} curve at l={length:g} vsb={vsb:g} (table has {known})")


# Targets

@dataclass
class Target:
    block: str
    device: str
    kind: str
    current: float
    gm_id: float
    length: float
    vsb: float
    finger_max: float
    note: str


def read_targets(path):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"targets file {path} not found")
    lines = [line for line in path.read_text().splitlines()
             if line.strip() and not line.lstrip().startswith("#")]
    reader = csv.DictReader(lines)
    missing = [name for name in TARGET_COLUMNS if name not in (reader.fieldnames or [])]
    if missing:
        raise SizingError(f"{path}: column {missing[0]} missing")

    targets = []
    for row in reader:
        name = row.get("device") or "?"
        if None in row or any(row[column] is None for column in TARGET_COLUMNS):
            raise SizingError(f"{path}: row of {name} has the wrong number of fields")
        try:
            numbers = {column: float(row[column])
                       for column in ("id_ua", "gm_id", "l_um", "vsb", "finger_w_um")}
        except ValueError:
            raise SizingError(f"{path}: row of {name} has a field that is not a number") from None
        if row["type"] not in TYPES:
            raise SizingError(f"{path}: type of {name} must be nfet or pfet, not '{row['type']}'")
        if min(numbers["id_ua"], numbers["gm_id"], numbers["l_um"], numbers["finger_w_um"]) <= 0:
            raise SizingError(f"{path}: row of {name} needs positive current, gm/ID, length "
                              "and finger width")
        targets.append(Target(
            block=row["block"], device=row["device"], kind=row["type"],
            current=numbers["id_ua"] * 1e-6, gm_id=numbers["gm_id"], length=numbers["l_um"],
            vsb=numbers["vsb"], finger_max=numbers["finger_w_um"], note=row["note"]))
    if not targets:
        raise SizingError(f"{path}: no devices")
    names = [target.device for target in targets]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise SizingError(f"{path}: device {repeated[0]} is listed twice")
    return targets


# Sizing

@dataclass
class Sized:
    target: Target
    width: float
    fingers: int
    finger: float
    clamped: bool
    point: dict


def fingers_for(width, finger_max):
    """Finger count and finger width on the grid for a total width."""
    fingers = max(1, math.ceil(width / finger_max - 1e-9))
    finger = round(width / fingers / GRID) * GRID
    clamped = finger < MIN_WIDTH
    return fingers, max(finger, MIN_WIDTH), clamped


def operating_point(curve, current, width):
    point = curve.at_density(current / width)
    point["gm"] = point["gm_id"] * current
    point["gm_s"] = point["gm_s_id"] * current
    point["gds"] = point["gds_id"] * current
    point["cgg"] = point["cgg_per_w"] * width
    point["cgd"] = point["cgd_per_w"] * width
    return point


def size_device(target, curve):
    ideal = curve.at_gm_id(target.gm_id)
    fingers, finger, clamped = fingers_for(target.current / ideal["id_per_w"], target.finger_max)
    width = round(fingers * finger, 6)
    return Sized(target=target, width=width, fingers=fingers, finger=finger, clamped=clamped,
                 point=operating_point(curve, target.current, width))


def load_curves(tables, corner, kinds):
    return {kind: read_table(Path(tables) / f"{corner}_{kind}.csv", kind) for kind in kinds}


def size_all(targets, curves):
    sized = []
    for target in targets:
        curve = find_curve(curves[target.kind], target.kind, target.length, target.vsb)
        try:
            sized.append(size_device(target, curve))
        except SizingError as error:
            raise SizingError(f"{target.device}: {error}") from None
    return sized


def print_sizes(sized, corner):
    print(f"sizing: devices at {corner}")
    header = (f"{'block':<8} {'device':<6} {'type':<4} {'l_um':>5} {'vsb':>4} {'id_uA':>7} "
              f"{'gm/ID':>6} {'id/W uA/um':>10} {'w_um':>9} {'nf':>4} {'fw_um':>6} {'vgs':>6} "
              f"{'gm_uS':>9} {'gds_uS':>8} {'cgg_fF':>9} {'cgd_fF':>8}")
    print(header)
    for item in sized:
        target = item.target
        point = item.point
        mark = " min width" if item.clamped else ""
        print(f"{target.block:<8} {target.device:<6} {target.kind:<4} {target.length:>5g} "
              f"{target.vsb:>4g} {target.current * 1e6:>7g} {point['gm_id']:>6.2f} "
              f"{point['id_per_w'] * 1e6:>10.4g} {item.width:>9.2f} {item.fingers:>4d} "
              f"{item.finger:>6.2f} {point['vgs']:>6.3f} {point['gm'] * 1e6:>9.5g} "
              f"{point['gds'] * 1e6:>8.4g} {point['cgg'] * 1e15:>9.4g} "
              f"{point['cgd'] * 1e15:>8.3g}{mark}")


# Budget

@dataclass
class LoopInputs:
    load: float
    bleed: float
    c_out: float
    kp: float
    kn: float
    fu_ratio: float
    c_g: float
    droop: float
    pass_device: str
    gate_n: str
    gate_p: str
    rest: float = 2e-6


def budget(sized, curves, corner, loop):
    """Loop budget figures at one corner, with the sized widths held."""
    by_name = {item.target.device: item for item in sized}
    for name in (loop.pass_device, loop.gate_n, loop.gate_p):
        if name not in by_name:
            raise SizingError(f"budget device {name} is not in the targets")
    if min(loop.load, loop.c_out, loop.kp + loop.kn, loop.fu_ratio) <= 0 or loop.bleed < 0:
        raise SizingError("budget inputs must be positive")

    def point(name, current):
        item = by_name[name]
        target = item.target
        curve = find_curve(curves[target.kind], target.kind, target.length, target.vsb)
        try:
            return operating_point(curve, current, item.width)
        except SizingError as error:
            raise SizingError(f"{name} at {corner}: {error}") from None

    ut = thermal_voltage(CORNER_TEMPS[corner])
    light = loop.load + loop.bleed
    passing = by_name[loop.pass_device].target
    light_point = point(loop.pass_device, light)
    full_point = point(loop.pass_device, passing.current)
    # Take the common-gate devices at their rest current, since they are sized for the peak
    gate_n = point(loop.gate_n, loop.rest)
    gate_p = point(loop.gate_p, loop.rest)

    # Body-effect share of the pass device at light load
    eta = (light_point["gm_s_id"] - light_point["gm_id"] - light_point["gds_id"]) \
        / light_point["gm_id"]

    pole_bound = output_pole(follower_gm(light, ut), gate_n["gm_s"], loop.c_out)
    pole = output_pole(light_point["gm_s"], gate_n["gm_s"], loop.c_out)
    g = loop_transconductance(loop.kp, gate_n["gm_s"], loop.kn, gate_p["gm_s"])
    c_g = loop.c_g if loop.c_g > 0 else gate_capacitance(g, loop.fu_ratio * pole, eta)
    f_u = unity_gain_frequency(g, c_g, eta)
    return {
        "corner": corner,
        "ut": ut,
        "light": light,
        "pole_bound": pole_bound,
        "pole": pole,
        "eta": eta,
        "g": g,
        "c_g": c_g,
        "f_u": f_u,
        "slew": gate_slew(f_u, eta, ut, loop.droop),
        "cgd_ratio": full_point["cgd"] / c_g,
        "vgs_step": full_point["vgs"] - light_point["vgs"],
    }


def print_budget(figures, loop):
    rows = [
        ("thermal voltage Ut", f"{figures['ut'] * 1e3:.3f}", "mV"),
        ("light-load current (load, bleed and MNX)", f"{figures['light'] * 1e6:.4g}", "uA"),
        ("output pole, weak-inversion bound I/Ut", f"{figures['pole_bound'] / 1e6:.4g}", "MHz"),
        ("output pole, pass device from table", f"{figures['pole'] / 1e6:.4g}", "MHz"),
        ("pass device gmb/gm (eta) at light load", f"{figures['eta']:.3f}", ""),
        ("loop transconductance G", f"{figures['g'] * 1e6:.4g}", "uS"),
        ("gate capacitance C_G", f"{figures['c_g'] * 1e12:.4g}", "pF"),
        ("unity-gain frequency", f"{figures['f_u'] / 1e6:.4g}", "MHz"),
        (f"gate slew at {loop.droop * 1e3:g} mV droop", f"{figures['slew'] / 1e6:.4g}", "V/us"),
        ("Cgd of pass device over C_G", f"1/{1 / figures['cgd_ratio']:.3g}", ""),
        ("pass Vgs step, light to full load", f"{figures['vgs_step'] * 1e3:.4g}", "mV"),
    ]
    print(f"sizing: budget at {figures['corner']}")
    for name, value, unit in rows:
        print(f"  {name:<42} {value:>9} {unit}")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m nahlo.sizing",
        description="Size the g5v0d10v5 devices from gm/ID tables and print the loop budget.",
        epilog=TARGETS_HELP, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", default="tt", choices=sorted(CORNER_TEMPS),
                        help="corner whose tables size the devices (default: tt)")
    parser.add_argument("--budget-corner", choices=sorted(CORNER_TEMPS),
                        help="corner of the budget, widths held (default: --corner)")
    parser.add_argument("--tables", default=str(ROOT / "build" / "gmid"),
                        help="folder of CORNER_nfet.csv and CORNER_pfet.csv (default: build/gmid)")
    parser.add_argument("--targets", default=str(ROOT / "sizing" / "targets.csv"),
                        help="targets file (default: sizing/targets.csv)")
    parser.add_argument("--load-ua", type=float, default=50.0, help="light load (default: 50)")
    parser.add_argument("--bleed-ua", type=float, default=55.0, help="standing sink on VOUT, the bleed and MNX at rest (default: 55)")
    parser.add_argument("--c-out-pf", type=float, default=200.0,
                        help="output capacitance (default: 200)")
    parser.add_argument("--kp", type=float, default=1.0, help="PMOS fold mirror ratio (default: 1)")
    parser.add_argument("--kn", type=float, default=1.0, help="NMOS fold mirror ratio (default: 1)")
    parser.add_argument("--fu-ratio", type=float, default=0.45,
                        help="unity-gain frequency over the output pole, sets C_G (default: 0.45)")
    parser.add_argument("--c-g-pf", type=float, default=0.0,
                        help="gate capacitance in pF, overrides --fu-ratio")
    parser.add_argument("--droop-mv", type=float, default=100.0,
                        help="droop for the gate slew (default: 100)")
    parser.add_argument("--pass-device", default="MNP", help="pass device (default: MNP)")
    parser.add_argument("--gate-n", default="MNC", help="NMOS common-gate device (default: MNC)")
    parser.add_argument("--gate-p", default="MPC", help="PMOS common-gate device (default: MPC)")
    parser.add_argument("--rest-ua", type=float, default=2.0,
                        help="rest current of each common-gate device (default: 2)")
    args = parser.parse_args(argv)

    loop = LoopInputs(load=args.load_ua * 1e-6, bleed=args.bleed_ua * 1e-6,
                      c_out=args.c_out_pf * 1e-12, kp=args.kp, kn=args.kn,
                      fu_ratio=args.fu_ratio, c_g=args.c_g_pf * 1e-12,
                      droop=args.droop_mv * 1e-3, pass_device=args.pass_device,
                      gate_n=args.gate_n, gate_p=args.gate_p, rest=args.rest_ua * 1e-6)
    budget_corner = args.budget_corner or args.corner
    try:
        targets = read_targets(args.targets)
        kinds = sorted({target.kind for target in targets})
        print(f"sizing: {len(targets)} devices from {args.targets}")
        curves = load_curves(args.tables, args.corner, kinds)
        sized = size_all(targets, curves)
        print_sizes(sized, args.corner)
        if budget_corner != args.corner:
            curves = load_curves(args.tables, budget_corner, kinds)
        print_budget(budget(sized, curves, budget_corner, loop), loop)
    except SizingError as error:
        print(f"sizing: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
