# Nahlo input pair layout
import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from devices import (label, mim_array, nfet, pfet, rect, ring_metal, tap_ring,  # noqa: E402
                     via_stack, vias, widen_strips, write_block)

# Device sizes
FINGER_W = 20      # the 1000 um instances of nf=50 give 20 um a finger
FINGER_L = 1       # as in the schematic, against the drain-induced offset at ff, 125 C
UNIT = 10          # fingers in one group of the common-centroid pattern, 10 groups a device
CLAMP_W = 2        # XMSN and XMSP, enough to empty 5 pF within the PD edge
CLAMP_L = 0.5      # shortest g5v0d10v5 length, as in the schematic
HOLD_SIDE = 50     # XCHN and XCHP, 5 pF each

# Spacing
GAP = 1.2          # diffusion to diffusion between nfet groups, keeps hvntm apart
WELL_GAP = 2.5     # n-well to n-well between pfet groups on different nets (nwell.8 asks 2.0)
ROW_GAP = 4.0      # diffusion to diffusion between the two nfet rows, room for a tap bar (LU.2 asks a tap within 15 um)
RING_SIDE = 1.2    # outer device edge to the centre line of the substrate ring
COLUMN_W = 2.0     # met3 columns that join the rows
COLUMN_GAP = 1.0
BAND_H = 1.5       # met2 bands, narrow because every strip passes under the other nets' bands

# Common-centroid pattern in groups of UNIT fingers. A is the diode (MNR or MPR), B the
# output device (MNC or MPC). Each row reads A BB AA BB AA B, which is ABBA ABBA A in
# units, and the second row swaps A and B, so the two devices share their centroid in
# x and in y. The end groups carry one dummy finger on the outer side, tied to the
# group's own source so that it is cut off and netgen drops it.
PATTERN = [["A", "B", "A", "B", "A", "B"], ["B", "A", "B", "A", "B", "A"]]
SIZES = [UNIT + 1, 2 * UNIT, 2 * UNIT, 2 * UNIT, 2 * UNIT, UNIT + 1]
ENDS = ["left", None, None, None, None, "right"]

# Source and drain of each device
NETS = {
    "n": {"A": ("VREFB", "VGN"), "B": ("VOUT", "MIRP")},
    "p": {"A": ("VREFB", "VGP"), "B": ("VOUT", "MIRN")},
}

# Met2 bands over each row from the bottom, the last one over the gate bar
BANDS = {
    "n": ["MIRP", "VOUT", "VREFB", "VGN"],
    "p": ["MIRN", "VOUT", "VREFB", "VGP"],
}

# Met3 columns beside the rings, from the ring outwards
LEFT = ["VGN", "MIRP", "VOUT", "VREFB"]
RIGHT = ["VGP", "MIRN"]


def strip_nets(kind, device, size, end):
    """Net of each strip of a group, left to right."""
    source, drain = NETS[kind][device]
    nets = [source if index % 2 == 0 else drain for index in range(size + 1)]
    if end == "left":
        nets = [source] + nets[:-1]
    elif end == "right":
        nets[-1] = source
    return nets


def row_bands(kind, diff, gate_top):
    """The y range of each met2 band over a row, spread evenly."""
    low, high = diff[1], diff[3]
    step = (high - low - BAND_H) / 3
    bands = {}
    for index, net in enumerate(BANDS[kind]):
        y0 = low + index * step
        bands[net] = (y0, y0 + BAND_H)
    gate_net = BANDS[kind][3]
    bands[gate_net] = (bands[gate_net][0], gate_top)
    return bands


def wire_group(top, group, kind, device, end, bands):
    """Tie a group's strips to their bands, its gates to the gate band and its dummy to the source."""
    nets = strip_nets(kind, device, len(group.gates), end)
    gates = list(group.gates)
    dummy = None
    if end == "left":
        dummy = gates.pop(0)
    elif end == "right":
        dummy = gates.pop()

    # Drop each strip to its band, widened only under the via
    for index, net in enumerate(nets):
        centre = group.strip_centre(index)
        low = max(bands[net][0], group.diff[1]) + 0.2
        high = min(bands[net][1], group.diff[3]) - 0.2
        vias(top, "via1", centre - 0.16, low, centre + 0.16, high)

    # Join the gate pads on a bar under the gate band
    pad_low = min(pad[1] for pad in gates)
    vias(top, "via1", gates[0][0], pad_low, gates[-1][2], pad_low + 0.32)

    # Tie the dummy gate to the outer strip
    if dummy is not None:
        index = 0 if end == "left" else len(group.strips) - 1
        centre = group.strip_centre(index)
        widen_strips(top, group, [index], y1=dummy[3])
        if end == "left":
            rect(top, "met1", centre - 0.16, dummy[1], centre + 0.4, dummy[3])
        else:
            rect(top, "met1", centre - 0.4, dummy[1], centre + 0.16, dummy[3])
    return NETS[kind][device][0]


def place_row(top, cells, gap, y):
    """Place groups left to right, centred on x = 0, with their diffusion bottom at y."""
    widths = [cell.diff[2] - cell.diff[0] for cell in cells]
    x = -(sum(widths) + gap * (len(cells) - 1)) / 2
    placed = []
    for cell, width in zip(cells, widths):
        placed.append(cell.place(top, x - cell.diff[0], y - cell.diff[1]))
        x += width + gap
    return placed


def main():
    top = gdstk.Cell("nahlo_cgpair")

    # Draw the devices with Magic
    nfets = {size: nfet(f"nahlo_cgpair_n{size}", FINGER_W, FINGER_L, size) for size in set(SIZES)}
    pfets = {size: pfet(f"nahlo_cgpair_p{size}", FINGER_W, FINGER_L, size) for size in set(SIZES)}
    clamp = nfet("nahlo_cgpair_clamp", CLAMP_W, CLAMP_L, 2, gate="bottom")  # XMSN and XMSP side by side on one PD gate

    # Place the two nfet rows
    rows = []
    y = 0.0
    for pattern in PATTERN:
        groups = place_row(top, [nfets[size] for size in SIZES], GAP, y)
        gate_top = min(pad[1] for pad in groups[0].gates) + 0.32
        rows.append(("n", pattern, groups, gate_top))
        y = groups[0].diff[3] + ROW_GAP

    # Place the clamps beside the upper nfet row, their drains in its VGN band
    last = rows[1][2][-1]
    clamp_top = last.diff[3] - 0.5
    clamps = clamp.place(top, last.diff[2] + GAP - clamp.diff[0], clamp_top - clamp.diff[3])

    # Place the two pfet rows above a substrate tap bar
    middle = rows[1][3] + 1.5
    sample = pfets[UNIT + 1]
    (well_x0, well_y0), (_, well_y1) = sample.cell.bounding_box()
    well_below = sample.diff[1] - well_y0
    well_side = sample.diff[0] - well_x0
    well_height = well_y1 - well_y0
    y = middle + RING_SIDE + well_below
    for pattern in PATTERN:
        groups = place_row(top, [pfets[size] for size in SIZES], WELL_GAP + 2 * well_side, y)
        gate_top = min(pad[1] for pad in groups[0].gates) + 0.32
        rows.append(("p", pattern, groups, gate_top))
        y += well_height + WELL_GAP

    # Ring the nfets and the pfets with the substrate tap
    left = rows[2][2][0].diff[0] - well_side - RING_SIDE
    right = max(rows[2][2][-1].diff[2] + well_side, clamps.diff[2]) + RING_SIDE
    bottom = rows[0][2][0].diff[1] - 1.9
    upper = rows[3][2][0].diff[1] - well_below + well_height + RING_SIDE
    between = (rows[0][2][0].diff[3] + rows[1][2][0].diff[1]) / 2
    rings = [(left, bottom, right, between), (left, between, right, middle), (left, middle, right, upper)]
    for ring in rings:
        tap_ring(top, ring)
        ring_metal(top, ring)
    rect(top, "hvi", left - 0.6, bottom - 0.6, right + 0.6, upper + 0.6)
    label(top, "VSS", "met1", left - 0.16, bottom + 2.0, left + 0.16, bottom + 3.0)

    # Wire every group to the bands of its row, n-wells to their source
    spans = {}
    for kind, pattern, groups, gate_top in rows:
        diff = (groups[0].diff[0], groups[0].diff[1], groups[-1].diff[2], groups[0].diff[3])
        bands = row_bands(kind, diff, gate_top)
        ends = (diff[0] - 0.2, diff[2] + 0.2) if kind == "n" else (groups[0].ring[0] - 0.3, groups[-1].ring[2] + 0.3)
        for group, device, end in zip(groups, pattern, ENDS):
            source = wire_group(top, group, kind, device, end, bands)
            if kind == "p":
                ring_metal(top, group.ring, sides="we")
                for x in (group.ring[0], group.ring[2]):
                    vias(top, "via1", x - 0.16, bands[source][0] + 0.2, x + 0.16, bands[source][1] - 0.2)
        for net, (y0, y1) in bands.items():
            spans.setdefault(net, []).append([ends[0], y0, ends[1], y1])

    # Tie the clamp sources to the tap bar and their gates down to PD
    widen_strips(top, clamps, [1], y1=middle)
    gate_low = min(pad[1] for pad in clamps.gates)
    rect(top, "met1", clamps.gates[0][0], gate_low, clamps.gates[-1][2], clamps.gates[0][3])
    pd_x = clamps.strip_centre(1)
    rect(top, "met1", pd_x - 0.16, gate_low - 1.0, pd_x + 0.16, gate_low + 0.1)
    vias(top, "via1", pd_x - 0.16, gate_low - 1.0, pd_x + 0.16, gate_low - 0.4)
    edge_bottom = bottom - 1.5
    rect(top, "met2", pd_x - 0.25, edge_bottom, pd_x + 0.25, gate_low - 0.4)
    label(top, "PD", "met2", pd_x - 0.25, edge_bottom, pd_x + 0.25, edge_bottom + 0.5)

    # Reach the clamp drains, VGN from the row's band and VGP on its own strap
    clamp_low, clamp_high = clamps.diff[1] + 0.2, clamps.diff[3] - 0.2
    for index in (0, 2):
        x = clamps.strip_centre(index)
        vias(top, "via1", x - 0.16, clamp_low, x + 0.16, clamp_high)
    spans["VGN"][1][2] = clamps.strip_centre(0) + 0.16
    vgp_strap = [clamps.strip_centre(2) - 0.16, clamp_low, None, clamp_high]

    # Place the hold capacitors above the pfets
    cap_y = upper + 4.5
    hold_n, bus_n = mim_array(top, "nahlo_cgpair_chn", 1, 1, x=left, y=cap_y, w=HOLD_SIDE, l=HOLD_SIDE)
    hold_p, bus_p = mim_array(top, "nahlo_cgpair_chp", 1, 1, x=right - (hold_n[2] - hold_n[0]), y=cap_y,
                              w=HOLD_SIDE, l=HOLD_SIDE)

    # Tie the bottom plates to the ring
    for plane in (hold_n, hold_p):
        via_stack(top, "met1", "met3", plane[0] + 1.0, upper - 0.25, plane[2] - 1.0, upper + 0.25)
        rect(top, "met3", plane[0] + 1.0, upper - 0.25, plane[2] - 1.0, plane[1])

    # Run the met3 columns and join each band to its own
    reach = {"VGN": bus_n, "VGP": bus_p}
    for side, names in (("left", LEFT), ("right", RIGHT)):
        for index, net in enumerate(names):
            if side == "left":
                x1 = left - 1.5 - index * (COLUMN_W + COLUMN_GAP)
                x0 = x1 - COLUMN_W
            else:
                x0 = right + 1.5 + index * (COLUMN_W + COLUMN_GAP)
                x1 = x0 + COLUMN_W
            pieces = spans[net] + ([vgp_strap] if net == "VGP" else [])
            for piece in pieces:
                if side == "left":
                    piece[0] = x0
                else:
                    piece[2] = x1
                rect(top, "met2", *piece)
                vias(top, "via2", x0, piece[1], x1, piece[3])
            low = min(piece[1] for piece in pieces)
            high = max(piece[3] for piece in pieces)
            if net in reach:
                bus = reach[net]
                high = bus[3]
                rect(top, "met4", min(x0, bus[0]), bus[1], max(x1, bus[2]), bus[3])
                vias(top, "via3", x0, bus[1], x1, bus[3])
            rect(top, "met3", x0, low, x1, high)
            label(top, net, "met3", x0, low, x1, low + 1.0)

    write_block(top)


if __name__ == "__main__":
    main()
