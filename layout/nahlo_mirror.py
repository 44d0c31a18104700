# Nahlo fold mirror layout
import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from devices import (Device, boxes, cut_positions, label, magic_draw, merged_box,  # noqa: E402
                     nfet, nfet_nvt, pfet, rect, ring_metal, tap_ring, via_stack, vias, widen_strips, write_block)

# Drawn sizes as finger width, length and finger count in um
# The schematic's w is the finger width times the fingers of each device.
SIZES = {
    "MPD_MPO": (20, 1, 22),     # 10 fingers each, interleaved, a dummy at each end
    "MND_MNO": (10, 1, 22),     # 10 fingers of 10 um each, an even count for shared drains
    "MNX": (10, 0.5, 20),       # w=200 in fingers as tall as the NMOS mirror
    "MPB_MPF": (20, 4, 2),      # one finger each about a shared source
    "MFEED": (20, 4, 4),        # w=80 in fingers of MPB's width
    "MENP": (2, 4, 1),
    "MPA": (20, 4, 6),          # MPA, MPA1 and MPA2, two fingers each
    "MENN_MSCL": (4, 0.5, 2),   # one finger each on a shared PD gate
    "MDSW_MDCAS": (5, 0.5, 2),  # one finger each in series, DETC between
}

# Droop boost sizes
BOOST = {
    "MBST": (10, 0.5, 4),       # w=40, same L as MTD
    "MTD": (1, 0.5, 1),
    "MFC": (0.7, 2, 1),
    "MDET": (10, 1, 5),         # native, w=50
    "CC": (45, 55),             # MIM w and l
}

GAP = 1.2           # diffusion to diffusion in a row
RING_SIDE = 1.2     # diffusion to the ring's centre line at the sides
RING_GATE = 2.0     # diffusion to the ring on the gate side
RING_FAR = 1.9      # diffusion to the ring on the far side
WELL_GAP = 3.0      # p-tap ring to n-tap ring, centre to centre
DET_GAP = 2.8       # NMOS ring to the detector's ring, centre to centre
BAR = 1.0           # height of a gate bar
STRIP = 0.32        # met1 strip width under via1
STACK = 0.4         # met1 strip width under a via1 and via2 stack


def box_of(shape):
    (x0, y0), (x1, y1) = shape.bounding_box()
    return (float(x0), float(y0), float(x1), float(y1))


def place_left_top(top, device, left, top_edge):
    """Place a device by the left and top edges of its diffusion."""
    return device.place(top, left - device.diff[0], top_edge - device.diff[3])


def place_left_bottom(top, device, left, bottom):
    return device.place(top, left - device.diff[0], bottom - device.diff[1])


def gate_bar(top, device, first, last, side):
    """Join gate pads first to last with a met1 bar on the given side."""
    pads = device.gates[first:last + 1]
    if side == "top":
        y0, y1 = pads[0][1], pads[0][1] + BAR
    else:
        y0, y1 = pads[0][3] - BAR, pads[0][3]
    return box_of(rect(top, "met1", pads[0][0], y0, pads[-1][2], y1))


def strip_via(top, device, index, y0, y1, width=STRIP):
    """Widen one strip over [y0, y1] and drop via1 there."""
    centre = device.strip_centre(index)
    widen_strips(top, device, [index], width=width, y0=y0, y1=y1)
    vias(top, "via1", centre - width / 2, y0, centre + width / 2, y1)
    return centre


def band(top, device, indices, y0, y1):
    """Tie the chosen strips to one met2 band across them."""
    centres = [strip_via(top, device, index, y0, y1) for index in indices]
    return box_of(rect(top, "met2", min(centres) - STRIP / 2, y0, max(centres) + STRIP / 2, y1))


def tie_dummy(top, device, strip, pad):
    """Tie a dummy finger's gate pad to its outer strip on met1."""
    outer = device.strips[strip]
    gate = device.gates[pad]
    rect(top, "met1", outer[0], min(outer[1], gate[1]), outer[2], max(outer[3], gate[3]))
    rect(top, "met1", min(outer[0], gate[0]), gate[1], max(outer[2], gate[2]), gate[3])


def pad_landing(top, device, pad, side, depth=0.75):
    """Stretch a gate pad outwards and stack via1 and via2 on it."""
    gate = device.gates[pad]
    if side == "top":
        y0, y1 = gate[1], gate[1] + depth
    else:
        y0, y1 = gate[3] - depth, gate[3]
    via_stack(top, "met1", "met3", gate[0], y0, gate[2], y1)
    return (gate[0], y0, gate[2], y1)


def tap_row(top, x0, x1, rail):
    """Draw a straight n-tap under a met1 rail."""
    y0, y1 = rail[0] + 0.2, rail[1] - 0.2
    rect(top, "tap", x0, y0, x1, y1)
    rect(top, "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    rect(top, "li", x0, y0, x1, y1)
    middle = (y0 + y1) / 2
    for cx in cut_positions(x0 + 0.3, x1 - 0.3, 0.17, 0.17, 0.0):
        rect(top, "licon", cx, middle - 0.085, cx + 0.17, middle + 0.085)
    vias(top, "mcon", x0 + 0.3, y0, x1 - 0.3, y1)
    rect(top, "met1", x0, rail[0], x1, rail[1])


def main():
    top = gdstk.Cell("nahlo_mirror")

    # Draw the devices with Magic
    w, l, nf = SIZES["MPD_MPO"]
    mpdo = pfet("nahlo_mirror_mpdo", w, l, nf, gate="bottom", guard=False)
    w, l, nf = SIZES["MND_MNO"]
    mndo = nfet("nahlo_mirror_mndo", w, l, nf)
    mnx = nfet("nahlo_mirror_mnx", *SIZES["MNX"])
    mpbf = pfet("nahlo_mirror_mpbf", *SIZES["MPB_MPF"], guard=False)
    mfeed = pfet("nahlo_mirror_mfeed", *SIZES["MFEED"], guard=False)
    menp = pfet("nahlo_mirror_menp", *SIZES["MENP"], guard=False)
    mpa = pfet("nahlo_mirror_mpa", *SIZES["MPA"], guard=False)
    mens = nfet("nahlo_mirror_mens", *SIZES["MENN_MSCL"])
    mdsc = nfet("nahlo_mirror_mdsc", *SIZES["MDSW_MDCAS"])
    mbst = pfet("nahlo_mirror_mbst", *BOOST["MBST"], gate="bottom", guard=False)
    mtd = pfet("nahlo_mirror_mtd", *BOOST["MTD"], gate="bottom", guard=False)
    mfc = pfet("nahlo_mirror_mfc", *BOOST["MFC"], gate="bottom", guard=False)
    mdet = nfet_nvt("nahlo_mirror_mdet", *BOOST["MDET"])
    cap_w, cap_l = BOOST["CC"]
    cc = Device(magic_draw("nahlo_mirror_cc", "sky130_fd_pr__cap_mim_m3_1",
                           {"w": cap_w, "l": cap_l, "nx": 1, "ny": 1}))

    # Place the NMOS row, gates up, diffusion tops at 0
    x = 0.0
    placed = {}
    for name, device in (("MNX", mnx), ("MND_MNO", mndo), ("MENN_MSCL", mens), ("MDSW_MDCAS", mdsc)):
        placed[name] = place_left_top(top, device, x, 0.0)
        x = placed[name].diff[2] + GAP
    mnx, mndo, mens, mdsc = (placed[n] for n in ("MNX", "MND_MNO", "MENN_MSCL", "MDSW_MDCAS"))
    n_bottom = min(d.diff[1] for d in placed.values())
    n_ring = (mnx.diff[0] - RING_SIDE, n_bottom - RING_FAR, mdsc.diff[2] + RING_SIDE, RING_GATE)

    # Place the detector in its own ring beside the NMOS row
    det_ring_left = n_ring[2] + DET_GAP
    mdet = place_left_top(top, mdet, det_ring_left + RING_SIDE, 0.0)
    det_ring = (det_ring_left, mdet.diff[1] - RING_FAR, mdet.diff[2] + RING_SIDE, RING_GATE)

    # Place the first PMOS row, gates down, above the well gap
    p_ring_bottom = n_ring[3] + WELL_GAP
    p1_bottom = p_ring_bottom + RING_GATE + 0.2
    mpdo = place_left_bottom(top, mpdo, mndo.diff[0], p1_bottom)
    x = mpdo.diff[2] + GAP
    boost = {}
    for name, device in (("MBST", mbst), ("MTD", mtd), ("MFC", mfc)):
        boost[name] = place_left_bottom(top, device, x, p1_bottom)
        x = boost[name].diff[2] + GAP
    mbst, mtd, mfc = boost["MBST"], boost["MTD"], boost["MFC"]
    p1_top = mpdo.diff[3]

    # Place the second PMOS row, gates up, over the VPUMP rail
    rail = (p1_top + 0.9, p1_top + 1.9)
    p2_top = rail[1] + 0.9 + SIZES["MPA"][0]
    x = 0.0
    second = {}
    for name, device in (("MPA", mpa), ("MPB_MPF", mpbf), ("MENP", menp), ("MFEED", mfeed)):
        second[name] = place_left_top(top, device, x, p2_top)
        x = second[name].diff[2] + GAP
    mpa, mpbf, menp, mfeed = (second[n] for n in ("MPA", "MPB_MPF", "MENP", "MFEED"))
    p2_bottom = p2_top - SIZES["MPA"][0]
    p_right = max(mfeed.diff[2], mfc.diff[2], det_ring[2] - RING_SIDE)
    p_ring = (min(mpa.diff[0], mnx.diff[0]) - RING_SIDE, p_ring_bottom, p_right + RING_SIDE, p2_top + RING_GATE)

    # Draw the taps, the well and the thick-oxide marker
    tap_ring(top, n_ring)
    ring_metal(top, n_ring)
    tap_ring(top, det_ring)
    ring_metal(top, det_ring)
    tap_ring(top, p_ring, well="n")
    ring_metal(top, p_ring)
    rect(top, "hvi", n_ring[0] - 0.6, min(n_ring[1], det_ring[1]) - 0.6, det_ring[2] + 0.6, n_ring[3] + 0.6)
    rect(top, "hvi", p_ring[0] - 1.1, p_ring[1] - 1.1, p_ring[2] + 1.1, p_ring[3] + 1.1)
    middle = (n_ring[1] + n_ring[3]) / 2
    rect(top, "met1", n_ring[2], middle - 1.0, det_ring[0], middle + 1.0)
    label(top, "VSS", "met1", n_ring[0] - 0.16, middle - 0.5, n_ring[0] + 0.16, middle + 0.5)
    label(top, "VPUMP", "met1", p_ring[0] - 0.16, rail[0], p_ring[0] + 0.16, rail[1])

    # Tie NMOS sources and dummies to the ring below
    def to_ring(device, indices):
        widen_strips(top, device, indices, y0=n_ring[1])

    to_ring(mnx, range(0, 21, 2))
    to_ring(mndo, [0, 22] + list(range(1, 22, 2)))
    tie_dummy(top, mndo, 0, 0)
    tie_dummy(top, mndo, 22, 21)
    to_ring(mens, [1])

    # Tie PMOS sources and dummies to the VPUMP rail
    # The rail carries its own n-tap, because the ring alone leaves the middle of
    # both rows more than 15 um from a well tap (LU.3).
    tap_row(top, p_ring[0], p_ring[2], rail)

    def to_rail(device, indices, from_above=False):
        if from_above:
            widen_strips(top, device, indices, y0=rail[0])
        else:
            widen_strips(top, device, indices, y1=rail[1])

    to_rail(mpdo, [0, 22] + list(range(1, 22, 2)))
    tie_dummy(top, mpdo, 0, 0)
    tie_dummy(top, mpdo, 22, 21)
    to_rail(mbst, [0, 2, 4])
    to_rail(mtd, [0])
    to_rail(mpa, [1, 3, 5], from_above=True)
    to_rail(mpbf, [1], from_above=True)
    to_rail(menp, [0], from_above=True)
    to_rail(mfeed, [1, 3], from_above=True)

    # Interleave the fold mirror drains, ABBA by drain strip
    order = "ABBAABBAAB"
    drains_a = [2 + 2 * i for i, side in enumerate(order) if side == "A"]
    drains_b = [2 + 2 * i for i, side in enumerate(order) if side == "B"]

    # Wire the NMOS mirror: MIRN band up to its bar, PG band for the trunk
    mirn_bar = gate_bar(top, mndo, 1, 20, "top")
    mirn_band = band(top, mndo, drains_a, -3.0, -1.0)
    riser_x = mndo.strip_centre(drains_a[0])
    rect(top, "met2", riser_x - 0.25, mirn_band[1], riser_x + 0.25, mirn_bar[3])
    vias(top, "via1", riser_x - 0.25, mirn_bar[1], riser_x + 0.25, mirn_bar[3])
    n_pg = band(top, mndo, drains_b, -7.0, -5.0)
    label(top, "MIRN", "met1", mirn_bar[0], mirn_bar[1], mirn_bar[0] + 1.0, mirn_bar[3])

    # Join MNX's gates to MIRN over the dummy pad
    mnx_bar = gate_bar(top, mnx, 0, 19, "top")
    link_x0 = mnx_bar[2] - 0.8
    link_x1 = mirn_bar[0] + 0.8
    vias(top, "via1", link_x0, mnx_bar[1], mnx_bar[2], mnx_bar[3])
    vias(top, "via1", mirn_bar[0], mirn_bar[1], link_x1, mirn_bar[3])
    rect(top, "met2", link_x0, mnx_bar[1], max(link_x1, mndo.strip_centre(drains_a[0]) + 0.25), mnx_bar[3])

    # Take VOUT from MNX down to the MIM top plate on met4
    vout_band = band(top, mnx, range(1, 20, 2), -7.0, -3.0)
    vout_x = mnx.strip_centre(3)
    via_stack(top, "met2", "met4", vout_x - 1.0, vout_band[1], vout_x + 1.0, vout_band[3])

    # Wire the PMOS mirror: MIRP band down to its bar, PG band over MBST too
    mirp_bar = gate_bar(top, mpdo, 1, 20, "bottom")
    mirp_band = band(top, mpdo, drains_a, p1_bottom + 1.5, p1_bottom + 4.0)
    riser_x = mpdo.strip_centre(drains_a[0])
    rect(top, "met2", riser_x - 0.25, mirp_bar[1], riser_x + 0.25, mirp_band[3])
    vias(top, "via1", riser_x - 0.25, mirp_bar[1], riser_x + 0.25, mirp_bar[3])
    label(top, "MIRP", "met1", mirp_bar[0], mirp_bar[1], mirp_bar[0] + 1.0, mirp_bar[3])
    p_pg = band(top, mpdo, drains_b, p1_bottom + 6.0, p1_bottom + 8.5)
    mbst_pg = band(top, mbst, [1, 3], p1_bottom + 6.0, p1_bottom + 8.5)
    rect(top, "met2", p_pg[2] - 0.5, p_pg[1], mbst_pg[2], p_pg[3])

    # Run the PG trunk on met3 between the two mirror bands
    pg_x = mndo.strip_centre(10)
    vias(top, "via2", pg_x - 0.6, n_pg[1], pg_x + 0.6, n_pg[3])
    vias(top, "via2", pg_x - 0.6, p_pg[1], pg_x + 0.6, p_pg[3])
    rect(top, "met3", pg_x - 0.6, n_pg[1], pg_x + 0.6, p_pg[3])
    label(top, "PG", "met3", pg_x - 0.6, n_pg[3] + 1.0, pg_x + 0.6, n_pg[3] + 2.0)

    # Draw TRIP on met1: MBST and MTD gates, MTD diode, jumper to MFC
    trip_bar = box_of(rect(top, "met1", mbst.gates[0][0], mbst.gates[0][3] - BAR,
                           mtd.strips[1][2] + 0.045, mbst.gates[0][3]))
    rect(top, "met1", mtd.gates[0][0], mtd.gates[0][1], mtd.strips[1][2], mtd.gates[0][3])
    jumper = (p1_bottom + 1.7, p1_bottom + 2.0)
    widen_strips(top, mtd, [1], width=0.23, y0=trip_bar[1], y1=jumper[1])
    widen_strips(top, mfc, [0], width=0.23, y1=jumper[1])
    rect(top, "met1", mtd.strips[1][0], jumper[0], mfc.strips[0][2], jumper[1])

    # Bring TRIP up from MDSW's drain on met2, stepping left of the gate landings
    drain_x = strip_via(top, mdsc, 0, -1.2, -0.3)
    trip_x = mdsc.diff[0] - GAP / 2
    if not trip_bar[0] + 0.3 < trip_x < trip_bar[2] - 0.3:
        raise RuntimeError(f"MDSW drain at {trip_x:.2f} misses the TRIP bar")
    rect(top, "met2", trip_x - 0.16, -1.2, drain_x + 0.16, -0.3)
    rect(top, "met2", trip_x - 0.16, -1.2, trip_x + 0.16, trip_bar[3])
    vias(top, "via1", trip_x - 0.16, trip_bar[1], trip_x + 0.16, trip_bar[3])

    # Feed MFC from MFEED on met2
    fd_band = band(top, mfeed, [0, 2, 4], p2_bottom + 6.0, p2_bottom + 8.5)
    fd_x = mfc.strip_centre(1)
    strip_via(top, mfc, 1, jumper[1] + 0.4, jumper[1] + 1.4)
    rect(top, "met2", fd_x - 0.16, jumper[1] + 0.4, fd_x + 0.16, fd_band[3])
    if not fd_band[0] < fd_x < fd_band[2]:
        rect(top, "met2", min(fd_x - 0.16, fd_band[0]), fd_band[1], max(fd_x + 0.16, fd_band[2]), fd_band[3])

    # Wire the adaptive bias copies
    adp_bar = gate_bar(top, mpa, 0, 5, "top")
    adp_band = band(top, mpa, [0, 6], p2_top - 3.0, p2_top - 1.0)
    adp_x = mpa.strip_centre(0)
    rect(top, "met2", adp_x - 0.25, adp_band[1], adp_x + 0.25, adp_bar[3])
    vias(top, "via1", adp_x - 0.25, adp_bar[1], adp_x + 0.25, adp_bar[3])
    label(top, "ADP", "met1", adp_bar[0], adp_bar[1], adp_bar[0] + 1.0, adp_bar[3])
    adpn = band(top, mpa, [4], p2_bottom + 6.0, p2_bottom + 8.5)
    label(top, "ADPN", "met2", adpn[0], adpn[1], adpn[2], adpn[3])

    # Wire the SRCN gates across MPB, MPF, MENP and MFEED, with MPB's diode
    srcn_bar = box_of(rect(top, "met1", mpbf.gates[0][0], mpbf.gates[0][1],
                           mfeed.gates[-1][2], mpbf.gates[0][1] + BAR))
    rect(top, "met1", menp.gates[0][0], menp.gates[0][1], menp.gates[0][2], srcn_bar[3])
    srcn = band(top, mpbf, [0], p2_top - 3.0, p2_top - 1.0)
    srcn_x = mpbf.strip_centre(0)
    rect(top, "met2", srcn_x - 0.25, srcn[1], srcn_x + 0.25, srcn_bar[3])
    vias(top, "via1", srcn_x - 0.25, srcn_bar[1], srcn_x + 0.25, srcn_bar[3])
    label(top, "SRCN", "met1", srcn_bar[0] + 1.0, srcn_bar[1], srcn_bar[0] + 2.0, srcn_bar[3])

    # Run VGN from MPF and MPA1 over to MDCAS's gate
    vgn_x = (mdsc.gates[1][0] + mdsc.gates[1][2]) / 2
    vgn_band = band(top, mpa, [2], p2_bottom + 11.0, p2_bottom + 13.5)
    band(top, mpbf, [2], p2_bottom + 11.0, p2_bottom + 13.5)
    rect(top, "met2", vgn_band[0], vgn_band[1], vgn_x + 0.5, vgn_band[3])
    vias(top, "via2", vgn_x - 0.5, vgn_band[1], vgn_x + 0.5, vgn_band[3])
    vgn_pad = pad_landing(top, mdsc, 1, "top")
    rect(top, "met3", vgn_pad[0], vgn_pad[1], vgn_pad[2], vgn_band[3])
    label(top, "VGN", "met3", vgn_pad[0], p_ring[1] - 1.5, vgn_pad[2], p_ring[1] - 0.5)

    # Run EN from MENP down to MENN and MDSW's gate on met3
    en_x = menp.strip_centre(1)
    en_top = p2_top - 0.4
    via_stack(top, "met1", "met3", en_x - STACK / 2, p2_top - 1.6, en_x + STACK / 2, en_top)
    widen_strips(top, menp, [1], width=STACK)
    en_pad = pad_landing(top, mdsc, 0, "top")
    menn_x = mens.strip_centre(0)
    widen_strips(top, mens, [0], width=STACK, y0=-2.2)
    via_stack(top, "met1", "met3", menn_x - STACK / 2, -2.2, menn_x + STACK / 2, -1.4)
    en_y = (en_pad[1], en_pad[1] + 0.5)
    rect(top, "met3", en_x - 0.2, en_y[0], en_x + 0.2, en_top)
    rect(top, "met3", en_x - 0.2, en_y[0], en_pad[2], en_y[1])
    rect(top, "met3", menn_x - 0.2, -2.2, menn_x + 0.2, en_y[1])

    # Tie PD to the enable and clamp gates
    pd_bar = gate_bar(top, mens, 0, 1, "top")
    label(top, "PD", "met1", pd_bar[0], pd_bar[1], pd_bar[2], pd_bar[3])

    # Run SENSE and DETD over to the detector on met2
    widen_strips(top, mens, [2], y0=-2.2)
    sense_x = strip_via(top, mens, 2, -2.2, -1.4)
    detd_x = strip_via(top, mdsc, 2, -4.6, -3.4)
    det_sense = band(top, mdet, [1, 3, 5], -2.2, -1.4)
    det_detd = band(top, mdet, [0, 2, 4], -4.6, -3.4)
    rect(top, "met2", sense_x - 0.16, -2.2, det_sense[2], -1.4)
    rect(top, "met2", detd_x - 0.16, -4.6, det_detd[2], -3.4)

    # Tie VREFB from MFC's gate to the detector's gates on met3
    vrefb_bar = gate_bar(top, mdet, 0, 4, "top")
    vrefb_pad = pad_landing(top, mfc, 0, "bottom")
    vrefb_x = min(max((vrefb_pad[0] + vrefb_pad[2]) / 2, vrefb_bar[0] + 0.5), vrefb_bar[2] - 0.5)
    via_stack(top, "met1", "met3", vrefb_x - 0.4, vrefb_bar[1], vrefb_x + 0.4, vrefb_bar[3])
    rect(top, "met3", vrefb_x - 0.4, vrefb_bar[1], vrefb_x + 0.4, vrefb_pad[1] + 0.4)
    rect(top, "met3", min(vrefb_x - 0.4, vrefb_pad[0]), vrefb_pad[1], max(vrefb_x + 0.4, vrefb_pad[2]),
         vrefb_pad[1] + 0.4)
    label(top, "VREFB", "met1", vrefb_bar[0], vrefb_bar[1], vrefb_bar[0] + 1.0, vrefb_bar[3])

    # Place CC under the NMOS row, its bottom plate tied to SENSE
    plate = merged_box(boxes(cc.cell, "met3"))
    upper = max(boxes(cc.cell, "met4"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    cap_top = n_ring[1] - 4.0
    cc_x = n_ring[0] - plate[0]
    cc_y = cap_top - plate[3]
    top.add(gdstk.Reference(cc.cell, (cc_x, cc_y)))
    plate = (plate[0] + cc_x, plate[1] + cc_y, plate[2] + cc_x, plate[3] + cc_y)
    upper = (upper[0] + cc_x, upper[1] + cc_y, upper[2] + cc_x, upper[3] + cc_y)
    sense_drop = det_sense[2] - 0.6
    vias(top, "via2", sense_drop - 0.6, -2.2, sense_drop + 0.6, -1.4)
    rect(top, "met3", sense_drop - 0.6, plate[3] - 6.0, sense_drop + 0.6, -1.4)
    rect(top, "met3", plate[2] - 1.0, plate[3] - 6.0, sense_drop + 0.6, plate[3] - 4.8)
    label(top, "SENSE", "met3", sense_drop - 0.6, plate[3] - 4.8, sense_drop + 0.6, plate[3] - 3.8)

    # Drop VOUT onto the top plate
    rect(top, "met4", vout_x - 1.0, upper[3] - 1.0, vout_x + 1.0, vout_band[3])
    label(top, "VOUT", "met4", vout_x - 1.0, n_ring[1] - 1.0, vout_x + 1.0, n_ring[1])

    write_block(top)


if __name__ == "__main__":
    main()
