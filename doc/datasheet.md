# Nahlo datasheet

Nahlo is a capacitor-free 1.8 V linear regulator for a digital core in SKY130. An NMOS source follower (MNP, W/L 4000/0.5) supplies VOUT from VIN, and its gate PG is driven by a common-gate error stage folded through mirrors on VPUMP. A droop boost charges PG from VPUMP for a few nanoseconds when VOUT falls fast. The output carries 200 pF of MIM decoupling on chip, and no external capacitor is needed.

The pass device, the mirrors and every other device are 5 V devices (g5v0d10v5, and a native nfet_05v0_nvt as the boost's detector), because the pass gate sits above the 1.8 V oxide rating. VPUMP comes from the chip's 5 V domain. The regulator has no clocked logic.

## Sources of the figures

Every figure comes from one of three sources, named in each table.

| Source | What was simulated | Run |
|---|---|---|
| Extracted layout | The core (`nahlo_pass`, `nahlo_cgpair`, `nahlo_mirror`) from its layout, extracted for capacitance by Magic. The bias and the reference buffer from their schematics, because they are not drawn | `signoff run signoff/nahlo.toml` on commit 1eb20b3 |
| Model | The Verilog-A model `model/nahlo_ldo.va`, with parameters taken at each corner from block runs on the same netlists as above | the `model` bench of the same run |
| Crossings | As the extracted layout, at the crossings of the ranges outside CI | `make crossings` on commit ef7c3c6, `doc/crossings.md` |

The circuit and layout did not change between ef7c3c6 and 1eb20b3, and every transistor-level figure of the run on 1eb20b3 equals that of the run on ef7c3c6. The sign-off table prints "on the schematic" for every transistor-level figure, extracted or not, and for the model's rows as well.

## Pins

| Pin | Type | Range | Function |
|---|---|---|---|
| VIN | supply | 2.05 to 3.6 V | Pass device drain |
| VPUMP | supply | 4.5 to 5.5 V | Mirrors, boost and buffer, from the chip's 5 V domain |
| VSS | ground | 0 V | |
| VOUT | output | 1.80 V, 50 uA to 5 mA | Regulated core supply, 200 pF of MIM on chip |
| VREF | input | 1.80 V behind 10 kohm | Reference from the bandgap |
| IBIAS | input | 20 uA into the pin | Bias current |
| PD | input | low at most 0.4 V, high at least 1.6 V | Power-down, active high, from 1.8 V logic |

## Operating conditions

| Condition | Range |
|---|---|
| VIN | 2.05 to 3.6 V, regulation held from 2.3 V and dropout shown at 2.05 V |
| VPUMP | 4.5 to 5.5 V |
| Temperature | -40 to 125 C |
| Load | 50 uA to 5 mA, edges of 5 ns or slower |
| PD | High until VIN is valid |

PD must stay high until VIN is valid, because a loop that starts on a low VIN drives PG to the top of VPUMP while VOUT is still near 0 V. The load must never fall below 50 uA, because the loop is compensated for the output pole at that current.

PD is guaranteed to be read as low up to 0.4 V and as high from 1.6 V, at every corner. A receiver in the bias block compares PD with a 1 uA bias copy, and its output PDH, which swings from VSS to VPUMP, drives every clamp. PD drives only the gates of two small devices, so you can drive it straight from a 1.8 V logic output. Levels between 0.4 and 1.6 V are not characterised.

## Operation

When PD falls, the PD receiver releases every clamp about 0.7 us later, once the bias has restarted, and the reference buffer then charges its 20 pF on VREFB at its slew rate. VOUT follows as a soft start. At rest MNP carries about 95 uA at tt and VIN 3.3 V: the 50 uA load, the 10 uA bleed and about 35 uA that MNX sinks.

On a load step the droop boost charges PG from VPUMP with a peak of 1.4 to 1.8 mA in the model, so PG rises before VOUT reaches its minimum. After a release the PMOS half of the error stage discharges PG and MNX sinks the output charge, which the follower cannot do. The sense device MNS carries 1/286 of the pass current into both halves of the error stage, and that bias stays on VGP for some tens of nanoseconds after a release, so PG comes down quickly enough that a clocked load does not lift the mean output past the DC error.

While PD is high, PG, VGN, VGP, VREFB, SENSE and ADPN are pulled to VSS by PDH, and the bias mirror is stopped by PD itself. No branch from VIN or VPUMP then carries current, and VOUT falls with its load to below 1 mV. When PD rises, the supplies still give some charge while PG and VGN fall. With a 50 uA load it is about 14 pC in the first 200 ns, against the 10 pC that the load draws in that time.

A PD pulse as short as 100 ns is a full restart: every clamp is driven to VPUMP, VOUT collapses with its load, and the soft start follows. A dip of VPUMP moves VOUT through VREFB, because the buffer runs on VPUMP. The section on supply and power-down events gives both responses.

## Characteristics

Every figure in this table comes from the extracted layout. Where a row spans VIN, the table gives the worse value of VIN 2.3 V and 3.6 V. The corners are tt (VIN 3.3 V, VPUMP 5.0 V, 27 C), ss_cold (ss, VPUMP 4.5 V, -40 C, high R and C) and ff_hot (ff, VPUMP 5.5 V, 125 C, low R and C).

| Parameter | Condition | tt | ss_cold | ff_hot | Limit | Unit |
|---|---|---|---|---|---|---|
| Droop | 50 uA to 5 mA, 5 ns edge | 133.2 | 107.1 | 174.2 | at most 200 | mV |
| Droop | 50 uA to 0.5 mA | 65.6 | 54.7 | 79.9 | at most 200 | mV |
| Droop | 50 uA to 1 mA | 88.1 | 69.7 | 103.0 | at most 200 | mV |
| Droop | 50 uA to 2 mA | 101.1 | 80.7 | 125.3 | at most 200 | mV |
| Settling to 18 mV | after the step | 81.2 | 17.8 | 115.9 | at most 200 | ns |
| Overshoot | 5 mA to 50 uA, 5 ns edge | 90.8 | 79.6 | 109.1 | at most 200 | mV |
| Recovery to 18 mV | after the release | 0.16 | 0.17 | 0.16 | at most 2 | us |
| Droop after a release | 5 mA step 50 ns to 2 us after the release | 140.3 | 119.3 | 174.2 | at most 200 | mV |
| DC error | 50 uA to 5 mA | -2.3 to 3.2 | -3.5 to 0.3 | -1.9 to 6.6 | within 30 | mV |
| Rejection from VIN | 10 kHz, 5 mA | 54.6 | 56.8 | 52.3 | at least 40 | dB |
| Rejection from VIN | 1 MHz, 5 mA | 36.5 | 36.5 | 35.9 | at least 25 | dB |
| Rejection from VIN | 10 kHz, 50 uA | 58.3 | 60.7 | 55.1 | none | dB |
| Rejection from VIN | 1 MHz, 50 uA | 22.9 | 23.7 | 21.8 | none | dB |
| Rejection from VPUMP | 1 MHz, 5 mA | 28.7 | 30.0 | 27.7 | at least 20 (stretch) | dB |
| Output at low VIN | VIN 2.05 V, 5 mA | | 1.796 | | at least 1.75 | V |
| Phase margin | 50 uA | 65.6 | 63.9 | 66.7 | at least 45 | deg |
| Phase margin | 500 uA | 71.2 | 71.6 | 71.1 | at least 45 | deg |
| Phase margin | 5 mA | 74.4 | 74.5 | 73.6 | at least 45 | deg |
| Buffer phase margin | unity gain | 96.1 | 94.5 | 96.9 | at least 60 | deg |
| Quiescent current | 50 uA load, VIN and VPUMP | 88.2 | | | at most 100 | uA |
| Start-up to 18 mV | from the PD release | 13.4 | 14.9 | 11.0 | at most 20 | us |
| Start-up overshoot | | 0.16 | 0.08 | 0.23 | at most 200 | mV |
| Supply charge on PD entry | first 200 ns, 50 uA load | 13.2 | 13.0 | 13.4 | at most 20 | pC |
| VOUT in power-down | | 0.18 | 0.15 | 0.62 | at most 100 | mV |
| VIN current in power-down | | 0.002 | 0.0002 | 0.54 | at most 1 | uA |
| VPUMP current in power-down | | 0.05 | 0.05 | 0.27 | at most 1 | uA |

Every row with a limit is met at every corner. The specification holds the rejection from VIN at 5 mA only. At 50 uA it falls to 21.8 dB at 1 MHz (ff_hot, VIN 2.3 V), below the 25 dB that 5 mA must meet, because the loop gain at 1 MHz is lower at light load. These two rows were read from the same run's `psrr_50u.txt` files, which no row judges.

## Mismatch

Every figure in this table comes from the extracted layout, with the kit's mismatch models and signoff's fixed seeds.

| Parameter | Corner and condition | Samples | Least | Greatest | Mean | Sigma | Limit | Unit |
|---|---|---|---|---|---|---|---|---|
| DC error | tt, 50 uA | 30 | | | 3.02 | 1.41 | mean and 3 sigma within 30 | mV |
| DC error | ss_cold, VPUMP 5.5 V, 50 uA | 30 | 0.93 | 6.25 | 3.89 | 1.26 | within 30 | mV |
| Droop | ff_hot, VIN 3.6 V, 50 uA to 5 mA | 10 | 173.8 | 175.9 | 174.6 | 0.65 | at most 200 | mV |
| Trip-diode gate drive at rest | ss, -40 C, VPUMP 4.5 V | 30 | 233.4 | 245.5 | 238.9 | 3.0 | at most 500 | mV |
| Trip-diode gate drive at rest | ss, -40 C, VPUMP 5.5 V | 30 | 166.3 | 173.8 | 169.7 | 1.7 | at most 500 | mV |
| Trip-diode gate drive at rest | ss, 125 C, VPUMP 4.5 V | 30 | 376.7 | 392.0 | 384.0 | 3.8 | at most 500 | mV |
| Trip-diode gate drive at rest | ss, 125 C, VPUMP 5.5 V | 30 | 267.2 | 275.7 | 271.1 | 2.0 | at most 500 | mV |

The DC error at tt is judged as mean and 3 sigma (-1.22 to 7.26 mV), and the run records those two figures, not the samples. The trip-diode gate drive is the source-gate voltage of MTD at rest, and the boost stays off while it is under 500 mV.

## Crossings

These figures come from `make crossings` on commit ef7c3c6 on the extracted layout, at the crossings of the ranges that the CI corners do not reach. `doc/crossings.md` gives every row. The run ended in SIGNOFF PASS.

| Corner | Process | VIN (V) | VPUMP (V) | Temperature (C) | R and C |
|---|---|---|---|---|---|
| ss_hot | ss | 2.3 | 4.5 | 125 | high |
| ff_cold | ff | 3.6 | 5.5 | -40 | low |
| ss_cold_low_rc | ss | 2.3 | 4.5 | -40 | low |
| ff_hot_high_rc | ff | 3.6 | 5.5 | 125 | high |
| ff_hot_low_vin | ff | 2.05 | 4.5 | 125 | low |

| Parameter | Worst | Where | Limit | Unit |
|---|---|---|---|---|
| Droop, 50 uA to 5 mA | 172.3 | ss_hot, VIN 3.6 V | at most 200 | mV |
| Droop at VIN 2.05 V | 164.7 | ff_hot_low_vin | at most 200 | mV |
| Settling to 18 mV | 139.7 | ss_hot, VIN 3.6 V | at most 200 | ns |
| Overshoot | 127.4 | ss_hot, VIN 3.6 V | at most 200 | mV |
| Recovery to 18 mV | 0.32 | ss_hot, VIN 3.6 V | at most 2 | us |
| DC error | 6.6 | ff_hot_high_rc, VIN 3.6 V | within 30 | mV |
| DC error at VIN 2.05 V | -5.5 | ff_hot_low_vin | within 30 | mV |
| Phase margin | 62.4 | ss_cold_low_rc, 50 uA | at least 45 | deg |
| Buffer phase margin | 94.0 | ss_cold_low_rc | at least 60 | deg |
| Start-up to 18 mV | 13.5 | ss_cold_low_rc | at most 20 | us |
| VOUT in power-down | 0.62 | ff_hot_high_rc | at most 100 | mV |

The `offset`, `psrr`, `dropout`, `iq` and `load_burst` testbenches were not run at these corners.

## Model

`model/nahlo_ldo.va` is a three-pin model (VIN, VOUT, VSS) compiled by OpenVAF. You get its parameters for a corner by running the `model` bench there (`make model CORNER=ff_hot`), which writes them to `nahlo_ldo.mod` in its run folder. It holds the pass device as an EKV law in PG with a body factor, a drain term and its Cgs and Cgd, the error stage as tables of current into PG and into VOUT against the VOUT error at the adaptive bias of 50 uA and of 5 mA, the mirror pole against the mirrored current on each side, the adaptive bias and its pole, the share of VOUT that the gate hold capacitors pass to VGN and VGP, the PG output resistance and capacitance, and the droop boost with its detector table, trip current, trip node and MBST ratio.

A card is valid at the corner, VIN and temperature it was taken at. The model has no PD, VPUMP, VREF or IBIAS pins, so it has no start-up, power-down, dropout or supply rejection. It is not for settling: after a droop its boost leaves about 10% more charge on PG than the transistors', so it settles to 18 mV in 16 ns against 78 ns at tt (`doc/design_review.rst`, M5).

Every figure in this table comes from the model, except the transistor rows, which come from the extracted layout in the same bench at the same corner, at the corner's own VIN.

| Parameter | tt | ss_cold | ff_hot | Limit | Unit |
|---|---|---|---|---|---|
| Model droop, 50 uA to 5 mA | 132.8 | 102.9 | 172.4 | | mV |
| Transistor droop, same step | 133.2 | 106.3 | 174.2 | | mV |
| Droop error, model against transistors | -0.33 | -3.26 | -1.05 | within 20 | % |
| Droop under the logic burst | 123.0 | 95.3 | 157.0 | at most 200 | mV |
| Model overshoot, 5 mA to 50 uA | 87.4 | 70.5 | 105.8 | | mV |
| Transistor overshoot, same release | 88.7 | 70.1 | 109.1 | | mV |
| Boost trip point, SENSE drop for 10 uA | 24.7 | 19.8 | 30.6 | | mV |
| Peak boost current in the model's step | 1.58 | 1.51 | 1.28 | at least 0.5 at ff_hot (own row) | mA |

The burst is a load on VOUT written by `nahlo/burst.py` from a PRBS31 sequence with a fixed seed, in the manner of the digital load model of the compact-output-driver thesis ("A High-Speed Low-Dropout Voltage Regulator Using a Compact Output Driver", section 4.4). A gated clock runs bursts of 32 to 159 cycles, each at one frequency between 50 and 100 MHz and one activity, the share of the logic that switches, from 1/8 to 1. Every clock edge moves the load within 5 ns to the cycle's mean current, between half and all of the activity times 5 mA and never under 50 uA, which holds to the next edge. The first burst runs at full activity, and the load rests at 50 uA for 0.2 to 2 us between bursts. The record has 1,101 cycles in 35 us, after 5 us at rest. The droop is taken from the mean VOUT over the 100 ns before the first burst to the lowest VOUT of the record. The load is a mean current a cycle, so the charge that logic draws within a cycle at its clock edge is not in it.

At every corner the record's lowest VOUT falls 10 to 12 ns into the first burst, at its onset at full activity. A transistor run of the first 1.5 us of the same record at ff_hot, made by hand on the same netlists outside CI, drooped 159.1 mV against the model's 157.0 mV, and rose at most 94.2 mV against 92.9 mV, with 13.9 mV rms between the two waveforms.

## Curves

The curves were drawn by `nahlo/plots.py` (`make plots`) from the waveforms of the run on commit 1eb20b3, and each names that run under it.

![Load step at VIN 3.6 V, both edges enlarged](img/load_step.png)

The step and the release at each corner on the extracted layout, VIN 3.6 V.

![Droop against step size](img/droop_step_size.png)

The droop from 50 uA to 0.5, 1, 2 and 5 mA at each corner and VIN, on the extracted layout.

![Loop gain at 50 uA and 5 mA](img/loop_gain.png)

The loop gain broken at PG by double injection, at each corner, on the extracted layout. The light load sets the lowest margin.

![Rejection from VIN at 50 uA and 5 mA](img/psrr.png)

The rejection from VIN at each corner and VIN, on the extracted layout.

![Start-up and power-down](img/function.png)

The `function` testbench on the extracted layout at each corner. It starts in power-down, releases PD at 5 us, steps the load from 50 uA to 5 mA and back, and asserts PD again at 35 us with the load at 50 uA.

![Model under the logic burst](img/burst.png)

VOUT of the model under the burst at each corner, with the worst dip enlarged.

![Drawn core](img/nahlo_core_layout.png)

The three drawn blocks of the core at one scale: `nahlo_pass` (97.6 x 154.5 um), `nahlo_cgpair` (179.2 x 154.4 um) and `nahlo_mirror` (68.6 x 114.4 um).
