# Nahlo pass device layout
import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from devices import (label, mim_array, nfet, rect, ring_metal, tap_ring,  # noqa: E402
                     via_stack, vias, widen_strips, write_block)

GAP = 1.2          # diffusion to diffusion between devices, keeps hvntm 0.83 um apart
RING_SIDE = 1.2    # diffusion to the ring's centre line at the sides
STACK = 3.0        # width of each PG via stack on the gate bar


def main():
    top = gdstk.Cell("nahlo_pass")

    # Draw the devices with Magic
    mnp = nfet("nahlo_pass_mnp", 20, 0.5, 50)              # half of MNP, 50 fingers of 20 um
    mns = nfet("nahlo_pass_mns", 7, 0.5, 1)                # MNS, 1/286 of MNP
    mpdn = nfet("nahlo_pass_mpdn", 10, 0.5, 1, gate="bottom")  # MPDN, gate below so its drain reaches the bar

    # Place MNP1, MNS, MNP2 and MPDN in one row, diffusion tops aligned
    diff_top = mnp.diff[3]
    mnp1 = mnp.place(top, -mnp.diff[0], 0.0)
    sense = mns.place(top, mnp1.diff[2] + GAP - mns.diff[0], diff_top - mns.diff[3])
    mnp2 = mnp.place(top, sense.diff[2] + GAP - mnp.diff[0], 0.0)
    pulldown = mpdn.place(top, mnp2.diff[2] + GAP - mpdn.diff[0], diff_top - mpdn.diff[3])
    bottom = mnp1.diff[1]
    middle = (mnp1.diff[1] + mnp1.diff[3]) / 2

    # Ring the row with the substrate tap
    ring = (mnp1.diff[0] - RING_SIDE, bottom - 1.9, pulldown.diff[2] + RING_SIDE, diff_top + 2.0)
    tap_ring(top, ring)
    ring_metal(top, ring, sides="nwe")
    rect(top, "hvi", ring[0] - 0.6, ring[1] - 0.6, ring[2] + 0.6, ring[3] + 0.6)
    edge_left = ring[0] - 1.5
    edge_bottom = ring[1] - 1.5

    # Tie drains to VIN and sources to VOUT finger by finger
    vin_band = (middle + 0.2, diff_top - 0.2)
    vout_band = (bottom, middle - 0.2)
    for half in (mnp1, mnp2):
        widen_strips(top, half, range(len(half.strips)))
        for index in range(len(half.strips)):
            band = vin_band if index % 2 == 0 else vout_band
            centre = half.strip_centre(index)
            vias(top, "via1", centre - 0.16, band[0], centre + 0.16, band[1])

    # Run MNS drain down to ADP and its source into the VOUT band
    adp_x = sense.strip_centre(0)
    widen_strips(top, sense, [0], y0=bottom - 1.2)
    widen_strips(top, sense, [1], y0=bottom)
    centre = sense.strip_centre(1)
    vias(top, "via1", centre - 0.16, vout_band[0], centre + 0.16, vout_band[1])
    vias(top, "via1", adp_x - 0.16, bottom - 1.2, adp_x + 0.16, bottom - 0.6)
    rect(top, "met2", adp_x - 0.25, edge_bottom, adp_x + 0.25, bottom - 0.6)
    label(top, "ADP", "met2", adp_x - 0.25, edge_bottom, adp_x + 0.25, edge_bottom + 0.5)

    # Carry VIN and VOUT on met2 and met3 out of the left side
    bus_right = mnp2.diff[2] + 0.3
    for net, (low, high) in (("VIN", vin_band), ("VOUT", vout_band)):
        rect(top, "met2", edge_left, low, bus_right, high)
        vias(top, "via2", edge_left, low, bus_right, high - 0.4 if net == "VIN" else high)
        label(top, net, "met2", edge_left, low, edge_left + 1.0, high)

    # Join the gates on a met1 bar and tie MPDN's drain to it
    gate_low = min(g[1] for g in mnp1.gates)
    gate_high = gate_low + 1.0
    bar_right = pulldown.strips[0][2] + 0.045
    rect(top, "met1", mnp1.gates[0][0], gate_low, bar_right, gate_high)
    widen_strips(top, pulldown, [0], y1=gate_low + 0.2)

    # Tie MPDN's source to the ring and bring PD down to the bottom edge
    widen_strips(top, pulldown, [1], y1=ring[3])
    pad = pulldown.gates[0]
    pd_x = (pad[0] + pad[2]) / 2
    rect(top, "met1", pad[0], pad[1] - 0.8, pad[2], pad[3])
    vias(top, "via1", pd_x - 0.16, pad[1] - 0.8, pd_x + 0.16, pad[1] - 0.2)
    rect(top, "met2", pd_x - 0.25, edge_bottom, pd_x + 0.25, pad[1] - 0.2)
    label(top, "PD", "met2", pd_x - 0.25, edge_bottom, pd_x + 0.25, edge_bottom + 0.5)

    # Stack PG up to met4 along the gate bar
    span = bar_right - mnp1.gates[0][0]
    count = 7
    for step in range(count):
        x0 = mnp1.gates[0][0] + step * (span - STACK) / (count - 1)
        via_stack(top, "met1", "met4", x0, gate_low, x0 + STACK, gate_high)

    # Place C_G above the row, 11 units in rows of three
    cap_y = ring[3] + 4.5
    plane, bus = mim_array(top, "nahlo_pass_cg", 11, 3, x=edge_left, y=cap_y)
    rect(top, "met4", ring[0], gate_low, ring[2], bus[3])
    label(top, "PG", "met4", ring[0], gate_low, ring[0] + 2.0, gate_high)

    # Tie the bottom plates to the ring
    via_stack(top, "met1", "met3", ring[0] + 0.6, ring[3] - 0.25, ring[2] - 0.6, ring[3] + 0.25)
    rect(top, "met3", ring[0] + 0.6, ring[3] - 0.25, ring[2] - 0.6, plane[1])
    label(top, "VSS", "met1", ring[0] - 0.16, middle + 1.0, ring[0] + 0.16, middle + 2.0)

    write_block(top)


if __name__ == "__main__":
    main()
