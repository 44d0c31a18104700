# gm/ID table sweep

import argparse
import csv
import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

CORNERS = {
    "tt": {"process": "tt", "temp": 27.0, "rescap": "res_typical__cap_typical"},
    "ss": {"process": "ss", "temp": -40.0, "rescap": "res_high__cap_high"},
    "ff": {"process": "ff", "temp": 125.0, "rescap": "res_low__cap_low"},
}

KINDS = ("nfet", "pfet")
LENGTHS = (0.5, 1.0, 1.8, 2.0, 4.0, 6.0, 8.0, 12.0)
BODY_BIAS = {"nfet": (0.0, 0.8, 1.8), "pfet": (0.0,)}
WIDTH = 10.0
DIFFUSION = 0.29
VDS = 1.5
VGS_START = 0.0
VGS_STOP = 3.0
VGS_STEP = 0.01

PARAMETERS = ("id", "gm", "gmbs", "gds", "vth", "cgg", "cgd", "cgso", "cgdo", "cgbo")
COLUMNS = ("corner", "device", "l_um", "w_um", "vsb", "vds", "vgs", "id_a", "id_per_w",
           "gm_id", "gm_s_id", "gds_a_v", "cgg_f", "cgd_f", "vth")


class GmidError(RuntimeError):
    """A sweep that did not give a complete table."""


def device_name(kind):
    return f"{kind}_g5v0d10v5"


def sweep_points():
    count = int(round((VGS_STOP - VGS_START) / VGS_STEP)) + 1
    return [round(VGS_START + index * VGS_STEP, 6) for index in range(count)]


def devices():
    """Every swept instance as (instance, kind, length, vsb)."""
    found = []
    for kind in KINDS:
        index = 0
        for length in LENGTHS:
            for vsb in BODY_BIAS[kind]:
                found.append((f"x{kind[0]}{index}", kind, length, vsb))
                index += 1
    return found


def vector(instance, kind, parameter):
    return f"@m.{instance}.msky130_fd_pr__{device_name(kind)}[{parameter}]"


def model_header(corner, pdk_root, pdk):
    """Kit include lines of one corner, checked for presence."""
    if corner not in CORNERS:
        raise GmidError(f"unknown corner '{corner}' (known: {', '.join(CORNERS)})")
    setting = CORNERS[corner]
    process = setting["process"]
    base = Path(pdk_root) / pdk / "libs.tech" / "combined"
    files = [
        f"continuous/parameters_fet_{process}.spice",
        "continuous/parameters_res_nom.spice",
        "continuous/parameters_cap_nom.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/{setting['rescap']}.spice",
        f"rescap/{setting['rescap']}__lin.spice",
    ]
    paths = [base / name for name in files]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise GmidError(f"model file not found: {missing[0]} (PDK_ROOT={pdk_root}, PDK={pdk})")

    lines = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    lines += [f".include {path}" for path in paths]
    lines += [".option seed=1", f".temp {setting['temp']:g}"]
    return "\n".join(lines)


def data_file(instance):
    return f"{instance}.dat"


def deck_text(corner, header):
    """Sweep deck of every device at one corner."""
    junction = f"ad={WIDTH * DIFFUSION:.4g} as={WIDTH * DIFFUSION:.4g} " \
               f"pd={2 * (WIDTH + DIFFUSION):.4g} ps={2 * (WIDTH + DIFFUSION):.4g}"
    lines = [f"* gm/ID sweep of the g5v0d10v5 devices at {corner}", header, ""]

    # Shared bias
    lines.append("Vsweep sweep 0 0")
    lines.append(f"Vdrain_p sweep drain_p {VDS:g}")
    sources = set()

    # Place the devices. An NMOS gate sits the sweep above its own source with the body at
    # VSS. A PMOS has its source and body on the sweep and its gate at VSS.
    for instance, kind, length, vsb in devices():
        size = f"w={WIDTH:g} l={length:g} nf=1 {junction}"
        if kind == "nfet":
            tag = f"{int(round(vsb * 1000))}m"
            if tag not in sources:
                sources.add(tag)
                lines.append(f"Vsource_{tag} source_{tag} 0 {vsb:g}")
                lines.append(f"Vgate_{tag} gate_{tag} sweep {vsb:g}")
                lines.append(f"Vdrain_{tag} drain_{tag} 0 {vsb + VDS:g}")
            lines.append(f"{instance.upper()} drain_{tag} gate_{tag} source_{tag} 0 "
                         f"sky130_fd_pr__{device_name(kind)} {size}")
        else:
            lines.append(f"{instance.upper()} drain_p 0 sweep sweep "
                         f"sky130_fd_pr__{device_name(kind)} {size}")
    lines.append("")

    # Saved operating-point vectors
    for instance, kind, _, _ in devices():
        lines.append(".save " + " ".join(vector(instance, kind, name) for name in PARAMETERS))
    lines.append("")

    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=9",
        f"dc Vsweep {VGS_START:g} {VGS_STOP:g} {VGS_STEP:g}",
    ]
    for instance, kind, _, _ in devices():
        names = " ".join(vector(instance, kind, name) for name in PARAMETERS)
        lines.append(f"wrdata {data_file(instance)} {names}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_wrdata(path, names, count):
    """Columns of a wrdata file by vector name, checked for shape and values."""
    path = Path(path)
    if not path.is_file():
        raise GmidError(f"{path}: no data written")
    text = path.read_text().splitlines()
    if not text:
        raise GmidError(f"{path}: empty")

    header = text[0].split()
    wanted = [name.lower() for name in names]
    found = [name.lower() for name in header[1:]]
    for name in wanted:
        if name not in found:
            raise GmidError(f"{path}: vector {name} missing")
    if len(found) != len(wanted):
        raise GmidError(f"{path}: {len(found)} vectors where {len(wanted)} were saved")

    rows = []
    for number, line in enumerate(text[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise GmidError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise GmidError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise GmidError(f"{path}:{number}: non-finite value")
        rows.append(values)
    if len(rows) != count:
        raise GmidError(f"{path}: {len(rows)} sweep points, expected {count}")

    columns = {"scale": [row[0] for row in rows]}
    for name in names:
        position = found.index(name.lower()) + 1
        columns[name] = [row[position] for row in rows]
    return columns


def table_rows(corner, kind, length, vsb, scale, values):
    """Table rows of one device from its operating-point vectors."""
    rows = []
    for index, vgs in enumerate(scale):
        point = {name: values[name][index] for name in PARAMETERS}
        current = abs(point["id"])
        if current <= 0.0:
            raise GmidError(f"{corner} {kind} l={length:g} vsb={vsb:g}: zero drain current "
                            f"at vgs={vgs:g}")
        gm = abs(point["gm"])
        gds = abs(point["gds"])

        # The PMOS body follows its source, so its body transconductance never acts
        if kind == "nfet":
            source_gm = gm + abs(point["gmbs"]) + gds
        else:
            source_gm = gm + gds

        # Intrinsic capacitances from the model exclude the overlaps, and cgd is dQg/dVd
        gate_total = point["cgg"] + point["cgso"] + point["cgdo"] + point["cgbo"]
        gate_drain = point["cgdo"] - point["cgd"]

        rows.append({
            "corner": corner,
            "device": device_name(kind),
            "l_um": length,
            "w_um": WIDTH,
            "vsb": vsb,
            "vds": VDS,
            "vgs": vgs,
            "id_a": current,
            "id_per_w": current / WIDTH,
            "gm_id": gm / current,
            "gm_s_id": source_gm / current,
            "gds_a_v": gds,
            "cgg_f": gate_total,
            "cgd_f": gate_drain,
            "vth": abs(point["vth"]),
        })
    return rows


def write_table(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([row[name] if isinstance(row[name], str) else f"{row[name]:.7g}"
                             for name in COLUMNS])


def run_corner(corner, out_dir, pdk_root, pdk):
    """Sweep one corner and write its two tables."""
    out_dir = Path(out_dir)
    run_dir = out_dir / f"run_{corner}"
    run_dir.mkdir(parents=True, exist_ok=True)

    # Write the deck
    header = model_header(corner, pdk_root, pdk)
    deck = run_dir / "gmid.sp"
    deck.write_text(deck_text(corner, header))
    for instance, _, _, _ in devices():
        (run_dir / data_file(instance)).unlink(missing_ok=True)
    print(f"gmid: {corner}: running ngspice on {deck}", flush=True)

    # Run ngspice
    log = run_dir / "gmid.log"
    try:
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, stdout=handle,
                                    stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise GmidError("ngspice not found on PATH") from None
    if result.returncode != 0:
        raise GmidError(f"{corner}: ngspice exited with {result.returncode} (log {log})")

    # Progress text can share a line with an error, so search whole lines
    errors = [line for line in log.read_text(errors="replace").splitlines()
              if "error" in line.lower()]
    if errors:
        message = errors[0][errors[0].lower().index("error"):].strip()
        raise GmidError(f"{corner}: ngspice reported '{message}' (log {log})")

    # Read the vectors back
    points = sweep_points()
    tables = {kind: [] for kind in KINDS}
    for instance, kind, length, vsb in devices():
        names = [vector(instance, kind, name) for name in PARAMETERS]
        data = read_wrdata(run_dir / data_file(instance), names, len(points))
        for expected, found in zip(points, data["scale"]):
            if abs(expected - found) > 1e-6:
                raise GmidError(f"{corner}: {instance} sweep point {found:g}, "
                                f"expected {expected:g}")
        values = {name: data[vector(instance, kind, name)] for name in PARAMETERS}
        tables[kind] += table_rows(corner, kind, length, vsb, points, values)

    # Write the tables
    written = []
    for kind in KINDS:
        path = out_dir / f"{corner}_{kind}.csv"
        write_table(path, tables[kind])
        print(f"gmid: {corner}: wrote {path} ({len(tables[kind])} rows)", flush=True)
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m nahlo.gmid",
        description="Sweep nfet_g5v0d10v5 and pfet_g5v0d10v5 in ngspice and write gm/ID tables "
                    "CORNER_nfet.csv and CORNER_pfet.csv. Each device is swept at "
                    f"w={WIDTH:g} um, nf=1, |Vds|={VDS:g} V, for l in "
                    f"{', '.join(f'{length:g}' for length in LENGTHS)} um. NMOS rows have the "
                    "body at VSS (vsb 0, 0.8 and 1.8 V) and gm_s_id = (gm+gmbs+gds)/ID. PMOS rows "
                    "have the body at the source, hold magnitudes (vgs is Vsg) and gm_s_id = "
                    "(gm+gds)/ID. Capacitances include the overlaps and are for the swept width.")
    parser.add_argument("--corner", choices=sorted(CORNERS), action="append",
                        help="corner to sweep, repeatable (default: tt, ss and ff)")
    parser.add_argument("--out", default=str(ROOT / "build" / "gmid"),
                        help="table folder (default: build/gmid)")
    args = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    pdk = os.environ.get("PDK", "sky130A")
    try:
        for corner in args.corner or list(CORNERS):
            run_corner(corner, args.out, pdk_root, pdk)
    except GmidError as error:
        print(f"gmid: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
