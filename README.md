# Nahlo

Nahlo is a capacitor-free 1.8 V linear regulator for the digital core of a power-management chip in SKY130. An NMOS source follower drives the output, and its gate is charged by a common-gate error stage whose input devices have their sources at the buffered reference and at the output. The error stage is folded through PMOS mirrors on VPUMP, which sits above VIN. A drop at the output raises the current of the output-side common-gate device far beyond its bias, and the mirror carries that current to the pass gate. A complementary PMOS half does the same for a rise of the output, so the gate is also discharged quickly, and a copy of its current (MNX) sinks the output, which the follower cannot do. There is no Miller capacitor and no external capacitor. The output carries 200 pF of on-chip MIM decoupling.

The loop alone cannot move the pass gate within the first 15 ns of a 5 ns load edge, so a droop boost acts outside it. A 4 pF MIM capacitor couples the output onto a sense node that a thin-oxide detector holds one Vgs under the buffered reference. A fast fall of the output raises the detector current exponentially. Once it exceeds a feed of twice its rest current, the trip node falls and a PMOS mirror with a gain of 40 charges the pass gate from VPUMP with up to about 1 mA for a few nanoseconds. At rest and on a rising output the boost is off, so the loop's gain, phase margin and DC error are those of the loop alone.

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
                                           MNX (copy of MND) sinks VOUT
                                           MPA <-- MNS drain: adaptive bias into MNR and MPR
                                           droop boost:
 VOUT --CC 4p-- SENSE --MDET (gate VREFB)--MDCAS--MDSW-- TRIP --MTD (diode)
                  |  4 uA sink in [nahlo_bias]          ^  |
                                 MFEED 8 uA --MFC 60k --+  +--MBST (40x)--> PG
```

| Block | File | Contents |
|---|---|---|
| Bias | `cells/nahlo_bias.spice` | Self-cascode NMOS mirror fed by 20 uA: buffer tail (20 uA), MPR sink (2 uA), MNR feed sink (2 uA), boost sense sink (4 uA), output bleed (25 uA), adaptive-bias copy into the MPR sink |
| Reference buffer | `cells/nahlo_refbuf.spice` | Five-transistor OTA in unity gain, long channels, 20 pF on VREFB |
| Input pair | `cells/nahlo_cgpair.spice` | MNR/MNC and MPR/MPC common-gate pair, PD clamps on VGN and VGP |
| Mirrors | `cells/nahlo_mirror.spice` | PMOS and NMOS fold mirrors, output sink MNX (a copy of MPC into VOUT), MNR feed, adaptive-bias mirror MPA, droop boost (CC, detector MDET, feed MFEED, trip diode MTD, boost device MBST, enable EN) |
| Pass device | `cells/nahlo_pass.spice` | MNP (W/L 4000), sense device MNS, 20 pF gate capacitor C_G, PD pull-down |
| Core | `cells/nahlo_core.spice` | Input pair, mirrors and pass device (the part to be drawn) |
| Top | `cells/nahlo.spice` | Core, bias and buffer |

## Pins and curves

The pins, the operating conditions, the figures at each corner and the main curves are in `doc/datasheet.md`.

## Results

Every figure below comes from the schematic (transistors of the kit with junction areas and estimated wire loads, no layout), from the run `signoff run signoff/nahlo.toml` that `make test` makes (this table is that run's `build/signoff/nahlo/spec/table.md` at commit c795e94), at the corners tt (3.3 V, 5.0 V, 27 C), ss_cold (ss, 2.3 V, 4.5 V, -40 C) and ff_hot (ff, 3.6 V, 5.5 V, 125 C). Rows that name a VIN range run at VIN 2.3 and 3.6 V at every corner. Nothing here comes from an extracted layout or from a model yet.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Droop, 50 uA to 5 mA step | at most 200 | 231.82 | mV | ff_hot vdd=3.6 | 142.76 | 231.82 | missed on the schematic |
| Settling to within 18 mV of final after the step | at most 200 | 143.68 | ns | ff_hot vdd=3.6 | 97.345 | 143.68 | met on the schematic |
| Overshoot, 5 mA to 50 uA release | at most 200 | 108.8 | mV | ff_hot vdd=3.6 | 70.028 | 108.8 | met on the schematic |
| Recovery to within 18 mV of final after the release | at most 2 | 0.16581 | us | ss_cold vdd=3.6 | 0.089896 | 0.16581 | met on the schematic |
| Untrimmed DC error against the reference, 50 uA to 5 mA | at least -30, at most 30 | 7.1399 | mV | ff_hot vdd=3.6 | -3.2054 | 7.1399 | met on the schematic |
| DC error, mean and 3 sigma over mismatch | at least -30, at most 30 | 7.0796 | mV | tt, 3sigma of 30 samples | -0.11333 | 7.0796 | met on the schematic |
| Rejection from VIN at 10 kHz, 5 mA | at least 40 | 52.248 | dB | ff_hot vdd=2.3 | 52.248 | 64.294 | met on the schematic |
| Rejection from VIN at 1 MHz, 5 mA | at least 25 | 36.867 | dB | ff_hot vdd=3.6 | 36.867 | 39.078 | met on the schematic |
| Rejection from VPUMP at 1 MHz, 5 mA | at least 20 | 29.247 | dB | ff_hot | 29.247 | 31.513 | met on the schematic (stretch) |
| Output with VIN at 2.05 V and a 5 mA load | at least 1.75 | 1.7963 | V | ss_cold vdd=2.05 | 1.7963 | 1.7963 | met on the schematic |
| Regulation loop phase margin, 50 uA to 5 mA | at least 45 | 63.554 | deg | ss_cold iload=5e-05 | 63.554 | 74.731 | met on the schematic |
| Reference buffer phase margin in unity gain | at least 60 | 94.509 | deg | ss_cold | 94.509 | 96.777 | met on the schematic |
| Current from VIN and VPUMP at 50 uA, less the load and the bias input | at most 100 | 84.615 | uA | tt | 84.615 | 84.615 | met on the schematic |
| Whole circuit, settled output error in each phase, typical corner | at least -30, at most 30 | 3.4966 | mV | tt | -0.63082 | 3.4966 | met on the schematic |
| Whole circuit, settled output error in each phase | at least -30, at most 30 | 7.1399 | mV | ff_hot | -3.2054 | 7.1399 | met on the schematic |
| Power-down release to within 18 mV of final | at most 20 | 13.977 | us | ss_cold | 10.142 | 13.977 | met on the schematic |
| Output overshoot during start-up | at most 200 | 0.07859 | mV | ff_hot | 2.5887e-08 | 0.07859 | met on the schematic |
| Model droop against transistor droop, same corner | at least -20, at most 20 |  | % |  |  |  | not measured |
| Droop under a pseudo-random burst of logic load (model) | at most 200 |  | mV |  |  |  | not measured |
| Droop of a 5 mA step 50 ns to 2 us after a release | at most 200 | 231.6 | mV | ff_hot vdd=3.6 | 142.75 | 231.6 | missed on the schematic |
| Output at the end of each power-down phase | at most 100 | 0.6108 | mV | ff_hot | 0.21591 | 0.6108 | met on the schematic |
| Current from VIN at the end of each power-down phase | at most 1 | 0.53797 | uA | ff_hot | 1.157e-05 | 0.53797 | met on the schematic |
| Current from VPUMP at the end of each power-down phase | at most 1 | 0.26418 | uA | ff_hot | 0.039549 | 0.26418 | met on the schematic |

The verdict of that run is SIGNOFF OPEN: every row that misses, and every part of the specification not built yet, is listed in `signoff/pending` with its best figure. The design notes under `doc/notes/` give the cause of each miss, and `doc/design_review.rst` the review findings with the row that covers each. `doc/datasheet.md` gives the main curves, and `doc/crossings.md` the run at the crossings of the ranges outside CI (`make crossings`), whose four misses are also in `signoff/pending`.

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

`.ci/run` installs the packages and calls `make test`. `make sizing` alone sweeps the devices into `build/gmid/` and prints each device's width and the loop budget. After a sign-off run, `make plots RUN="..."` redraws the datasheet curves under `doc/img/` from its waveforms, printing the run's name under each, and `make crossings` runs the shortest benches at the crossings of the ranges and rewrites `doc/crossings.md`; neither is part of CI.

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
