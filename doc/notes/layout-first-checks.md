# Layout: failures of the first checks

Each block failed its first `signoff run` in its own configuration. Each failure below was found in the DRC, LVS or bench report of that run, and each fix is in the block's script under `layout/`.

## Rules

| Block | Failure | Cause | Fix |
|---|---|---|---|
| `nahlo_pass` | Magic met2.3b on the VIN bus | A met2 bus over 3 um wide needs 0.28 um to other met2, and the first cut kept the 0.14 um of narrow met2 | Buses keep the wide-metal spacing, which `layout/README.md` lists |
| every block | via2 and via3 cuts short of their enclosure | Centred cuts were snapped to the 5 nm grid, and the snap could move the first cut into the enclosure margin | `cut_positions` moves the first cut one grid step in when the snap broke the margin, and `tests/test_layout.py` checks it |
| `nahlo_pass` | Clash of Magic's boundary layer (GDS 235/4) | Each device that Magic drew brings its own boundary, and flattening several copies into one cell redefines it | `layout/devices.py` drops that layer from each device |
| `nahlo_cgpair` | capm.2b_a in the KLayout deck | A met3 column that does not touch a hold capacitor's bottom plate ran within 1.2 um of it | The columns keep 1.2 um from each bottom plate |
| `nahlo_cgpair` | met2.3b at the port pads | As for the pass block's VIN bus | Wide-metal spacing at the pads |
| `nahlo_cgpair` | LU.2, diffusion too far from a substrate tap | The middle of the array had no tap within reach | A p-tap bar runs between the rows |
| `nahlo_mirror` | LU.3, n-well too far from an n-tap | The PMOS rows had their n-tap only under the VPUMP rail, beyond reach of the far fingers | Each PMOS has its own n-tap ring |
| `nahlo_mirror` | met2.2 at a short link | A jog in the MIRN link was narrower than met2's minimum width | The link is drawn at full width |

## Connectivity and values

| Block | Failure | Cause | Fix |
|---|---|---|---|
| `nahlo_cgpair` | LVS mismatch at the dummies | The dummy strip at each end of the array was strapped to MIRP instead of VSS | Dummies tie every terminal to their rail |
| `nahlo_mirror` | LVS mismatch at the dummies | The dummies had their gate on VSS but their drains open | As above |
| `nahlo_mirror` | LVS width mismatch of MND and MNO | The generator drew them with other finger widths than the schematic | MND and MNO are drawn as 10 fingers of 10 um, as the schematic gives them |
| `nahlo_cgpair` | MIRP carried 494 fF of wiring | The strap band between the halves was 4.3 um wide and ran over the whole array | A band of 1.5 um, which brought MIRP to 325 fF |
| `nahlo_pass` | The PG capacitance bench read far too high | The 1 Gohm bias resistor let the block's leakage set the bias point | A 1 Mohm bias, and C taken from Im(1/V) |
| `nahlo_pass` | The bench's `meas` failed | `ac lin 1` gives one point, and `meas ... at=` needs an interval around it | The bench sweeps a decade around 100 kHz |

The extracted capacitances in the checked blocks are those that the README lists, and the main configuration simulates every row on them.
