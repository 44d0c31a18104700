# Nahlo

Nahlo is a capacitor-free 1.8 V linear regulator for the digital core of a power-management chip in SKY130. An NMOS source follower drives the output, and its gate is charged by a common-gate error stage whose input devices have their sources at the buffered reference and at the output. The error stage is folded through PMOS mirrors on VPUMP, which sits above VIN. A drop at the output raises the current of the output-side common-gate device far beyond its bias, and the mirror carries that current to the pass gate. A complementary PMOS half does the same for a rise of the output, so the gate is also discharged quickly. There is no Miller capacitor and no external capacitor. The output carries 200 pF of on-chip MIM decoupling.

The pass device and the mirrors use 5 V devices (g5v0d10v5), because the pass gate sits above the 1.8 V oxide rating. VPUMP comes from the chip's 5 V domain.

## Block diagram

```
 VREF --10k-- [nahlo_refbuf] --VREFB--+-- MNR (diode) --VGN-- MNC --+-- VOUT
   (bench)     5T OTA on VPUMP        |                             |
                                      +-- MPR (diode) --VGP-- MPC --+   ^
 IBIAS --> [nahlo_bias] --> tail, sinks, bleed   MIRP    MIRN           |
   20 uA    self-cascode NMOS mirror               |       |            |
                            [nahlo_mirror] MPD/MPO on VPUMP --> PG --> [nahlo_pass] MNP --> VOUT
                                           MND/MNO to VSS  <--- PG     C_G, MNS (1:500), PD pull-down
                                           MPA <-- MNS drain: adaptive bias into MNR and MPR
```

| Block | File | Contents |
|---|---|---|
| Bias | `cells/nahlo_bias.spice` | Self-cascode NMOS mirror fed by 20 uA: buffer tail (10 uA), MPR sink (2 uA), MNR feed sink (2 uA), output bleed (55 uA), adaptive-bias copy into the MPR sink |
| Reference buffer | `cells/nahlo_refbuf.spice` | Five-transistor OTA in unity gain, long channels, 20 pF on VREFB |
| Input pair | `cells/nahlo_cgpair.spice` | MNR/MNC and MPR/MPC common-gate pair, PD clamps on VGN and VGP |
| Mirrors | `cells/nahlo_mirror.spice` | PMOS and NMOS fold mirrors, MNR feed, adaptive-bias mirror MPA |
| Pass device | `cells/nahlo_pass.spice` | MNP (W/L 4000), sense device MNS, 20 pF gate capacitor C_G, PD pull-down |
| Core | `cells/nahlo_core.spice` | Input pair, mirrors and pass device (the part to be drawn) |
| Top | `cells/nahlo.spice` | Core, bias and buffer |

## Ports

| Pin | Type | Range | Function |
|---|---|---|---|
| VIN | supply | 2.05 to 3.6 V | Pass device drain |
| VPUMP | supply | 4.5 to 5.5 V | Mirrors and buffer, from the chip's 5 V domain |
| VSS | ground | 0 V | |
| VOUT | output | 1.80 V, 50 uA to 5 mA | Regulated core supply, 200 pF of MIM on chip |
| VREF | input | 1.80 V behind 10 kohm | Reference from the bandgap |
| IBIAS | input | 20 uA into the pin | Bias current |
| PD | input | low at most 0.4 V, high at least 1.6 V | Power-down, active high |

PD pulls PG, VGN, VGP and VREFB to VSS and stops the bias mirror, so no branch from VIN or VPUMP carries current and VOUT falls with its load. PD must stay high until VIN is valid, because a loop that starts on a low VIN drives PG to the top of VPUMP while VOUT is still near 0 V. When PD falls, VREFB rises at the buffer's slew rate into its 20 pF, and VOUT follows it as a soft start.

## Results

Every figure below comes from the schematic (transistors of the kit with junction areas and estimated wire loads, no layout), from the run `signoff run signoff/nahlo.toml` that `make test` makes, at the corners tt (3.3 V, 5.0 V, 27 C), ss_cold (ss, 2.3 V, 4.5 V, -40 C) and ff_hot (ff, 3.6 V, 5.5 V, 125 C). Rows that name a VIN range run at VIN 2.3 and 3.6 V at every corner. Nothing here comes from an extracted layout or from a model yet.

RESULTS_TABLE

The verdict of that run is SIGNOFF OPEN: every row that misses, and every part of the specification not built yet, is listed in `signoff/pending` with its best figure. The design notes under `doc/notes/` give the cause of each miss, and `doc/design_review.rst` the review findings with the row that covers each.

## Getting started

You need the sign-off command `signoff`, ngspice 45 and Python 3 with pip on the PATH, and the SKY130 kit under `$PDK_ROOT`. `signoff` is a tool that the project needs and does not contain. Its last line is the verdict, and only SIGNOFF PASS is signed off.

Run the whole regulator at the typical corner (the `function` and `load_step` benches, with their figures printed):

```
make demo
```

Run the tests (unit tests of the scripts, the device sweep and sizing, then `signoff run` at every corner, then the pending list):

```
make test
```

`.ci/run` installs the packages and calls `make test`. `make sizing` alone sweeps the devices into `build/gmid/` and prints each device's width and the loop budget.

## Benches

Every bench is a plain ngspice deck under `benches/`. It feeds VIN and VPUMP through 1 ohm, VREF through 10 kohm, PD through 1 kohm with 1 ns edges and IBIAS from its own source, and loads VOUT with 200 pF of cap_mim_m3_1 and a current source with 5 ns edges (`benches/fixture.spice`). Where a figure needs a waveform, the deck writes it to its run folder and `python3 -m nahlo.post BENCH` measures it, failing on a missing or unsettled event.

| Bench | Figures |
|---|---|
| `load_step` | droop, settling, overshoot and recovery of a 50 uA to 5 mA step and back |
| `load_burst` | worst droop of a 5 mA step 50 ns, 200 ns, 500 ns, 1 us and 2 us after a release |
| `dc` | DC error at 50 uA, 500 uA, 2 mA and 5 mA |
| `offset` | DC error at 50 uA of one mismatch sample (30 fixed seeds at tt) |
| `psrr` | rejection from VIN at 10 kHz and 1 MHz, from VPUMP at 1 MHz, at 5 mA |
| `dropout` | VOUT with VIN at 2.05 V and 5 mA |
| `loop` | phase margin by double injection at PG, at 50 uA, 500 uA and 5 mA |
| `refbuf_loop` | buffer phase margin by voltage injection at its inverting input, loaded by the core |
| `iq` | current from VIN and VPUMP at 50 uA, less the load, from a transient |
| `function` | power-down, release, load steps and power-down again: error in each settled phase, start-up time and overshoot, VOUT and supply currents in power-down |

## Planted faults

| Fault | What it does | Caught by |
|---|---|---|
| `tests/faults/replica_body_to_source.patch` | Ties the bodies of the MNR replica diodes to their source | row `dc_error` |
