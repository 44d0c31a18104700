# Block layouts

Each drawn block of Nahlo has its own script here, which writes `build/gds/BLOCK.gds` with the top cell `BLOCK`. The transistors and MIM units are drawn by the kit's own generators, the `sky130::..._draw` procedures that Magic loads with the kit's magicrc. The script runs Magic in batch mode once for each device, reads back its GDS from `build/devices/`, and places it with gdstk. The script then does the rest itself: taps, straps, via stacks and port labels, all as straight rectangles. No router is used.

You draw every block with `make layout`, or one block with `python3 layout/nahlo_pass.py` or `python3 layout/nahlo_mirror.py`. Then you check it with `signoff extract signoff/nahlo_pass.toml nahlo_pass`, which runs the LVS match in seconds, and judge it with `signoff run signoff/nahlo_pass.toml`. You draw a picture for the documents with `/usr/bin/python3 layout/png.py nahlo_pass`, which needs KLayout's Python module (the system Python has it here, the virtual environment does not).

## The helpers

`layout/devices.py` holds what the block scripts share. Coordinates are in um, on the 5 nm grid.

| Function | Arguments | Result |
|---|---|---|
| `nfet(name, w, l, nf, guard=False, gate="top")` | finger width `w`, length `l`, finger count `nf`, a p-tap guard ring, gate contacts on `"top"`, `"bottom"` or `"both"` | `Device` of an nfet_g5v0d10v5 |
| `pfet(name, w, l, nf, gate="top", guard=True)` | as for `nfet`; `guard=False` leaves out the ring | `Device` of a pfet_g5v0d10v5 in its own n-well, inside an n-tap ring unless `guard=False` |
| `nfet_nvt(name, w, l, nf, guard=False, gate="top")` | as for `nfet` | `Device` of a native nfet_05v0_nvt, which brings its own hvi and lvtn |
| `Device.place(top, x, y)` | the top cell and the offset of the device's origin | a placed `Device` with `strips`, `gates`, `diff` and `ring` in the top cell's coordinates |
| `widen_strips(top, device, indices, width=0.32, y0=None, y1=None)` | source and drain strips by index from the left, and how far to stretch them | met1 wide enough for via1 |
| `ring_metal(top, ring, sides="nsew", width=0.32, gap=0.5)` | a ring's centre box, the sides to strap | mcon and met1 on the li ring, to tie it to its net |
| `tap_ring(top, ring, well=None)` | a centre box, `well="n"` for an n-tap ring in an n-well | a substrate or well tap ring of tap, licon and li |
| `mim_array(top, name, count, columns, x=0, y=0, w=30, l=30, space=1.0)` | unit count, units in a row, lower left corner, unit size | the met3 bottom plane and the met4 top-plate bus, both as boxes |
| `rect(cell, layer, x0, y0, x1, y1)` | a layer name from `LAYERS` | one straight strap |
| `vias(cell, via, x0, y0, x1, y1)` | `mcon`, `via1` to `via4` | a cut array with both metals over the box |
| `via_stack(cell, bottom, top, x0, y0, x1, y1)` | two metals from `li` to `met5` | every via level between them |
| `label(cell, net, layer, x0, y0, x1, y1)` | the port name and its metal | the metal, its pin shape and the text |
| `cut_positions(start, stop, size, space, margin)` | a span, the cut size and spacing, the enclosure | the lower edges of the cuts, centred and on the grid |

A `Device` knows its terminals from the shapes that Magic drew. `strips` are the source and drain strips on met1, from left to right, and alternate between the two nets that the block script chooses. `gates` are the gate contact pads on met1, `diff` is the box around the channel diffusion, and `ring` is the centre line of the guard ring, if the device has one. You tie the n-well of a pfet to its net by strapping its `ring` with `ring_metal` and running met1 from there.

## Rules the scripts keep

The g5v0d10v5 devices need the thick-oxide marker (hvi) over all of them. Draw one hvi rectangle over the whole tap ring, so that its edge never crosses a device.

Keep 1.2 um of diffusion spacing between generated devices in one row. The hvntm and nsdm that each device brings then stay far enough apart, and nothing needs to be merged.

Use one substrate net. Every p-tap ring in a block is VSS, because two grounds that both tap the substrate are shorted.

Label every port on metal in the block's top cell.

Wide met2 (over 3 um) needs 0.28 um to other met2, and wide met3 needs 0.4 um. Give the buses that room.

## Pass device

`nahlo_pass.py` draws the block of `cells/nahlo_pass.spice`.

| Port | Metal | Place |
|---|---|---|
| VIN | met2, met3 | left edge, upper bus |
| VOUT | met2, met3 | left edge, lower bus |
| ADP | met2 | bottom edge, under MNS |
| PD | met2 | bottom edge, under MPDN |
| PG | met4 | plate between the row and C_G |
| VSS | met1 | left side of the tap ring |

The 100 fingers of MNP (20 um each) and MNS stand in one row, with MNS between the two halves on the same gate bar, so that it tracks MNP. Each drain strip is tied to the VIN bus and each source strip to the VOUT bus, both on met2 and met3 across the whole row. MPDN sits at the right end of the row, its drain on the gate bar and its source on the tap ring. C_G is 11 units of 30 um by 30 um in rows of three above the row. Its top plates are tied on met4 to the PG plate, which drops to the gate bar through seven via stacks, and its bottom plates form one met3 plane tied to the tap ring.

The block is 97.6 um by 154.5 um. The picture is in `doc/img/nahlo_pass_layout.png`.

![nahlo_pass](../doc/img/nahlo_pass_layout.png)

## Input pair

`nahlo_cgpair.py` draws the block of `cells/nahlo_cgpair.spice`.

| Port | Metal | Place |
|---|---|---|
| VREFB | met3 | left column, outermost |
| VOUT | met3 | left column, third from the ring |
| MIRP | met3 | left column, second from the ring |
| VGN | met3 | left column next to the ring, up to XCHN |
| VGP | met3 | right column next to the ring, up to XCHP |
| MIRN | met3 | right column, outermost |
| PD | met2 | bottom edge, under the clamps |
| VSS | met1 | left side of the tap ring |

The nfets stand in two rows and the pfets in two rows above them. Each row holds 100 fingers of 20 um in six groups, which read A BB AA BB AA B in groups of 10 fingers, where A is the diode (MNR or MPR) and B the output device (MNC or MPC). The second row of each kind swaps A and B, so that the two devices of a pair share one centroid in both directions. The end groups carry one dummy finger on their outer side, whose gate and both sides are tied to the group's source. Each pfet group sits in its own n-well inside an n-tap ring, tied to its source (VREFB for MPR, VOUT for MPC), and the wells of the two devices are 2.5 um apart.

Four narrow met2 bands cross each row, one for each net of the row. Each strip drops to its own band, and the gate pads of a group are joined on a met1 bar under the gate band. The bands run out to met3 columns beside the rings, and each column takes the bands of its own net from every row. The bands are 1.5 um wide because every strip passes under the other nets' bands, which adds to the load on MIRP and MIRN.

A p-tap bar runs between the two nfet rows, because every n-diffusion must be within 15 um of a substrate tap (LU.2), and another between the nfets and the pfets. The clamps XMSN and XMSP share one two-finger device beside the upper nfet row, with the VSS source in the middle. The hold capacitors XCHN and XCHP are 50 um units above the pfets, their bottom plates tied to the tap ring and their top plates joined on met4 to the VGN and VGP columns.

The block is 179.2 um by 154.4 um. The picture is in `doc/img/nahlo_cgpair_layout.png`.

![nahlo_cgpair](../doc/img/nahlo_cgpair_layout.png)

## Fold mirrors

`nahlo_mirror.py` draws the block of `cells/nahlo_mirror.spice`. The drawn finger sizes stand in the tables `SIZES` and `BOOST` at the top of the script, and the schematic's widths are the finger width times the fingers of each device.

| Port | Metal | Place |
|---|---|---|
| VPUMP | met1 | left end of the rail between the PMOS rows |
| VSS | met1 | left side of the NMOS tap ring |
| MIRP | met1 | left end of the gate bar under MPD and MPO |
| MIRN | met1 | left end of the gate bar over MND and MNO |
| PG | met3 | trunk between the two mirror rows |
| VOUT | met4 | strap from MNX down to the top plate of CC |
| VGN | met3 | trunk down to MDCAS, in the well gap |
| VREFB | met1 | gate bar of MDET |
| SRCN | met1 | gate bar along the top row |
| SENSE | met3 | strap from MDET down to the bottom plate of CC |
| ADP | met1 | gate bar of MPA, MPA1 and MPA2 |
| ADPN | met2 | drain band of MPA2 |
| PD | met1 | gate bar of MENN and MSCL |

The NMOS row holds MNX, the NMOS fold mirror, MENN with MSCL, and MDSW with MDCAS, all with their gates up and their sources tied to the tap ring below. The fold mirrors are single devices of 22 fingers. Their drains alternate between the two halves in the order ABBAABBAAB, and the end fingers are dummies with their gates tied to the rail. The PMOS devices share one n-well inside an n-tap ring. The first PMOS row holds MPD and MPO above the NMOS mirror, then MBST, MTD and MFC, with their gates down. The second row holds MPA, MPB with MPF, MENP and MFEED, with their gates up. The rail between the rows carries its own n-tap, because the ring alone leaves the middle of the rows more than 15 um from a well tap (LU.3).

TRIP stays on met1 and one met2 riser. The gate bar of MBST also takes MTD's gate and drain, a met1 jumper above MTD reaches MFC's drain, and the riser comes up from MDSW's drain just below. The native MDET sits in its own tap ring to the right of the NMOS ring, and one hvi rectangle covers both rings. CC is a single MIM unit of 45 by 55 um under the NMOS row. Its top plate takes VOUT on met4 and its bottom plate takes SENSE on met3.

The block is 68.6 um by 124.4 um. The picture is in `doc/img/nahlo_mirror_layout.png`.

![nahlo_mirror](../doc/img/nahlo_mirror_layout.png)
