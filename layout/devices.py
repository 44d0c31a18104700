# Nahlo layout helpers
import math
import os
import pathlib
import subprocess

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "hvi": (75, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "capm": (89, 44),
}

METALS = ["li", "met1", "met2", "met3", "met4", "met5"]

# Cut size, cut spacing and enclosure by the metal below and above
VIAS = {
    "mcon": (0.17, 0.19, 0.0, 0.06),
    "via1": (0.15, 0.17, 0.085, 0.085),
    "via2": (0.20, 0.20, 0.085, 0.065),
    "via3": (0.20, 0.20, 0.09, 0.065),
    "via4": (0.80, 0.80, 0.19, 0.31),
}

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    """Draw a rectangle (a strap) on a named layer."""
    layer_number, datatype = LAYERS[layer]
    box = gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                          (snap(max(x0, x1)), snap(max(y0, y1))),
                          layer=layer_number, datatype=datatype)
    cell.add(box)
    return box


def cut_positions(start, stop, size, space, margin):
    """Lower edges of the cuts that fit in [start, stop], centred, at the
    cut pitch, after the margin is taken from both ends."""
    room = (stop - start) - 2 * margin
    if room < size - 1e-9:
        return []
    count = int(math.floor((room - size) / (size + space) + 1e-9)) + 1
    used = count * size + (count - 1) * space
    first = snap(start + margin + (room - used) / 2)
    if first < start + margin - 1e-9:
        first = snap(first + GRID)
    return [round(first + index * (size + space), 3) for index in range(count)]


def vias(cell, via, x0, y0, x1, y1):
    """Fill a rectangle with one via layer and draw both metals over it."""
    size, space, below, above = VIAS[via]
    margin = max(below, above)
    xs = cut_positions(min(x0, x1), max(x0, x1), size, space, margin)
    ys = cut_positions(min(y0, y1), max(y0, y1), size, space, margin)
    if not xs or not ys:
        raise ValueError(f"{via} does not fit in {x1 - x0:.3f} x {y1 - y0:.3f} um")
    lower = METALS[list(VIAS).index(via)]
    upper = METALS[list(VIAS).index(via) + 1]
    rect(cell, lower, x0, y0, x1, y1)
    rect(cell, upper, x0, y0, x1, y1)
    for x in xs:
        for y in ys:
            rect(cell, via, x, y, x + size, y + size)
    return len(xs) * len(ys)


def via_stack(cell, bottom, top, x0, y0, x1, y1):
    """Join two metals (li to met5) with every via between them."""
    low = METALS.index(bottom)
    high = METALS.index(top)
    for level in range(low, high):
        vias(cell, list(VIAS)[level], x0, y0, x1, y1)


def label(cell, net, layer, x0, y0, x1, y1):
    """Label a port on metal, with its pin shape and text."""
    layer_number, _ = LAYERS[layer]
    rect(cell, layer, x0, y0, x1, y1)
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer_number, datatype=16))
    cell.add(gdstk.Label(net, ((x0 + x1) / 2, (y0 + y1) / 2),
                         layer=layer_number, texttype=5))


# Kit devices drawn by Magic

MAGICRC = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"


def magic_draw(name, device, params):
    """Run one sky130::DEVICE_draw procedure in Magic and read its GDS."""
    folder = BUILD / "devices"
    folder.mkdir(parents=True, exist_ok=True)
    settings = " ".join(f"{key} {value}" for key, value in params.items())
    script = folder / f"{name}.tcl"
    script.write_text(
        f"load {name}\n"
        "box 0 0 0 0\n"
        f"sky130::{device}_draw [dict merge [sky130::{device}_defaults] {{{settings}}}]\n"
        f"gds write {name}.gds\n"
        "quit -noprompt\n")
    gds = folder / f"{name}.gds"
    gds.unlink(missing_ok=True)
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), script.name],
                   cwd=folder, check=True, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    if not gds.exists():
        raise RuntimeError(f"Magic wrote no {gds}")
    library = gdstk.read_gds(str(gds))
    cell = next(cell for cell in library.cells if cell.name == name)

    # Drop Magic's boundary layer, because flattening several copies redefines it
    cell.filter([(235, 4)])
    return cell


def boxes(cell, layer):
    layer_number, datatype = LAYERS[layer]
    found = []
    for polygon in cell.polygons:
        if polygon.layer == layer_number and polygon.datatype == datatype:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((float(x0), float(y0), float(x1), float(y1)))
    return found


def merged_box(found):
    return (min(b[0] for b in found), min(b[1] for b in found),
            max(b[2] for b in found), max(b[3] for b in found))


class Device:
    """A kit device placed at an offset, with the places of its terminals.

    strips: the source and drain met1 strips from left to right (x0, y0, x1, y1)
    gates: the gate contact pads on met1
    diff: the box around the channel diffusion
    ring: the box through the middle of the guard ring, or None
    """

    def __init__(self, cell, x=0.0, y=0.0):
        self.cell = cell
        self.x = x
        self.y = y
        diff = boxes(cell, "diff")
        self.diff = self._move(merged_box(diff)) if diff else None
        metal = [self._move(b) for b in boxes(cell, "met1")]
        self.strips = sorted((b for b in metal if b[3] - b[1] > b[2] - b[0]),
                             key=lambda b: b[0])
        self.gates = sorted((b for b in metal if b[3] - b[1] <= b[2] - b[0]),
                            key=lambda b: b[0])
        taps = boxes(cell, "tap")
        if taps:
            outer = self._move(merged_box(taps))
            half = min(min(b[2] - b[0], b[3] - b[1]) for b in taps) / 2
            self.ring = (outer[0] + half, outer[1] + half, outer[2] - half, outer[3] - half)
        else:
            self.ring = None

    def _move(self, box):
        return (box[0] + self.x, box[1] + self.y, box[2] + self.x, box[3] + self.y)

    def place(self, top, x, y):
        """Place the device so that its own origin lands on (x, y)."""
        placed = Device(self.cell, x, y)
        top.add(gdstk.Reference(self.cell, (x, y)))
        return placed

    def strip_centre(self, index):
        strip = self.strips[index]
        return (strip[0] + strip[2]) / 2


def nfet(name, w, l, nf, guard=False, gate="top"):
    """An nfet_g5v0d10v5 with nf fingers of width w; gate contacts on one side."""
    return Device(magic_draw(name, "sky130_fd_pr__nfet_g5v0d10v5", _mos_params(w, l, nf, guard, gate)))


def pfet(name, w, l, nf, gate="top", guard=True):
    """A pfet_g5v0d10v5 in its own n-well, ringed by an n-tap to tie to a net.

    With guard=False the ring is left out, for devices that share one n-well."""
    return Device(magic_draw(name, "sky130_fd_pr__pfet_g5v0d10v5", _mos_params(w, l, nf, guard, gate)))


def nfet_nvt(name, w, l, nf, guard=False, gate="top"):
    """A native nfet_05v0_nvt, which brings its own hvi and lvtn."""
    return Device(magic_draw(name, "sky130_fd_pr__nfet_05v0_nvt", _mos_params(w, l, nf, guard, gate)))


def _mos_params(w, l, nf, guard, gate):
    return {"w": w, "l": l, "nf": nf, "guard": int(guard),
            "topc": int(gate in ("top", "both")), "botc": int(gate in ("bottom", "both")),
            "full_metal": 1}


def widen_strips(top, device, indices, width=0.32, y0=None, y1=None):
    """Widen source and drain strips on met1 so that via1 fits, and stretch them."""
    for index in indices:
        strip = device.strips[index]
        centre = (strip[0] + strip[2]) / 2
        low = strip[1] if y0 is None else min(y0, strip[1])
        high = strip[3] if y1 is None else max(y1, strip[3])
        rect(top, "met1", centre - width / 2, low, centre + width / 2, high)


def ring_metal(top, ring, sides="nsew", width=0.32, gap=0.5):
    """Strap an li tap ring with mcon and met1 on the chosen sides.

    A side is cut short by gap at each corner, so every side stays a straight strap."""
    x0, y0, x1, y1 = ring
    half = width / 2
    spans = {
        "n": (x0 + gap, y1 - half, x1 - gap, y1 + half),
        "s": (x0 + gap, y0 - half, x1 - gap, y0 + half),
        "w": (x0 - half, y0 + gap, x0 + half, y1 - gap),
        "e": (x1 - half, y0 + gap, x1 + half, y1 - gap),
    }
    for side in sides:
        sx0, sy0, sx1, sy1 = spans[side]
        vias(top, "mcon", sx0, sy0, sx1, sy1)
    if "n" in sides and "w" in sides:
        rect(top, "met1", x0 - half, y1 - gap, x0 + half + gap, y1 + half)
    if "n" in sides and "e" in sides:
        rect(top, "met1", x1 - half - gap, y1 - gap, x1 + half, y1 + half)
    if "s" in sides and "w" in sides:
        rect(top, "met1", x0 - half, y0 - half, x0 + half + gap, y0 + gap)
    if "s" in sides and "e" in sides:
        rect(top, "met1", x1 - half - gap, y0 - half, x1 + half, y0 + gap)


def tap_ring(top, ring, well=None):
    """Draw a substrate (p) or well (n) tap ring through the given centre box.

    The ring is tap, li and licon as Magic draws its guard rings. A well ring
    also draws the n-well over everything inside it."""
    x0, y0, x1, y1 = ring
    tap_half, li_half = 0.145, 0.085
    implant = "nsdm" if well == "n" else "psdm"
    for sx0, sy0, sx1, sy1, along_x in (
            (x0, y0, x1, y0, True), (x0, y1, x1, y1, True),
            (x0, y0, x0, y1, False), (x1, y0, x1, y1, False)):
        rect(top, "tap", sx0 - tap_half, sy0 - tap_half, sx1 + tap_half, sy1 + tap_half)
        rect(top, implant, sx0 - tap_half - 0.125, sy0 - tap_half - 0.125,
             sx1 + tap_half + 0.125, sy1 + tap_half + 0.125)
        rect(top, "li", sx0 - li_half, sy0 - li_half, sx1 + li_half, sy1 + li_half)
        if along_x:
            for cx in cut_positions(sx0 + 0.3, sx1 - 0.3, 0.17, 0.17, 0.0):
                rect(top, "licon", cx, sy0 - 0.085, cx + 0.17, sy0 + 0.085)
        else:
            for cy in cut_positions(sy0 + 0.3, sy1 - 0.3, 0.17, 0.17, 0.0):
                rect(top, "licon", sx0 - 0.085, cy, sx0 + 0.085, cy + 0.17)
    if well == "n":
        rect(top, "nwell", x0 - 0.5, y0 - 0.5, x1 + 0.5, y1 + 0.5)


def mim_array(top, name, count, columns, x=0.0, y=0.0, w=30, l=30, space=1.0):
    """Place count units of cap_mim_m3_1 in rows of columns, from (x, y) up.

    The bottom plates (met3) merge into one plane and the top plates are
    joined on met4 up each column and along a bus under the first row.
    Returns the plane box and the bus box."""
    unit = Device(magic_draw(name, "sky130_fd_pr__cap_mim_m3_1", {"w": w, "l": l, "nx": 1, "ny": 1}))
    plate = merged_box(boxes(unit.cell, "met3"))
    upper = max(boxes(unit.cell, "met4"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    pitch_x = plate[2] - plate[0] + space
    pitch_y = plate[3] - plate[1] + space
    rows = -(-count // columns)
    width = columns * pitch_x - space
    bus = (x, y - 3.4, x + width, y - 0.4)

    # Place the units and join their top plates
    for index in range(count):
        row, column = divmod(index, columns)
        ox = x + column * pitch_x - plate[0]
        oy = y + row * pitch_y - plate[1]
        top.add(gdstk.Reference(unit.cell, (ox, oy)))
        tab_x0, tab_x1 = ox + upper[0] + 0.5, ox + upper[2] - 1.0
        if row == 0:
            rect(top, "met4", tab_x0, bus[3] - 0.5, tab_x1, oy + upper[1] + 0.5)
        if index + columns < count:
            rect(top, "met4", tab_x0, oy + upper[3] - 0.5, tab_x1, oy + pitch_y + upper[1] + 0.5)
    rect(top, "met4", *bus)

    # Merge the bottom plates
    plane = (x, y, x + width, y + rows * pitch_y - space)
    rect(top, "met3", *plane)
    return plane, bus


def write_block(top):
    """Write a block's top cell with its devices to build/gds and print its size."""
    library = gdstk.Library(top.name)
    library.add(top, *top.dependencies(True))
    out = BUILD / "gds" / f"{top.name}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{top.name}: {x1 - x0:.1f} x {y1 - y0:.1f} um, written to {out.relative_to(BUILD.parent)}")
