# Nahlo datasheet

Nahlo is a capacitor-free 1.8 V linear regulator for a digital core in SKY130. An NMOS source follower (MNP, W/L 4000/0.5) supplies VOUT from VIN, and its gate PG is driven by a common-gate error stage folded through mirrors on VPUMP. A droop boost charges PG from VPUMP for a few nanoseconds when VOUT falls fast. The output carries 200 pF of MIM decoupling on chip, and no external capacitor is needed.

The pass device, the mirrors and every other device are 5 V devices (g5v0d10v5, and a native nfet_05v0_nvt as the boost's detector), because the pass gate sits above the 1.8 V oxide rating. VPUMP comes from the chip's 5 V domain. The regulator has no clocked logic.

## Sources of the figures

Every figure comes from one of four sources, named in each table.

| Source | What was simulated | Run |
|---|---|---|
| Extracted layout | The core (`nahlo_pass`, `nahlo_cgpair`, `nahlo_mirror`) from its layout, extracted for capacitance by Magic. The bias and the reference buffer from their schematics, because they are not drawn | `signoff run signoff/nahlo.toml` in the clean-clone CI run of commit ee9bdd6 |
| Model | The Verilog-A model `model/nahlo_ldo.va`, with parameters taken at each corner from block runs on the same netlists as above | the `model` bench of the same run |
| Crossings | As the extracted layout, at the crossings of the ranges outside CI | `make crossings` on commit d688d70, `doc/crossings.md` |
| Events | As the extracted layout, for the restart and the VPUMP dip, outside CI | `make events` on commit b36af04 |

The circuit and layout did not change between b36af04 and ee9bdd6. The sign-off table prints "on the schematic" for every transistor-level figure, extracted or not, and for the model's rows as well. The transient testbenches bound their time step at 2 ns and the load step at 1 ns, and the error control refines the step at every edge. On the extracted core at ff_hot, VIN 3.6 V, the 5 mA droop reads 172.7 mV with a 0.25 ns bound against 171.5 mV with 1 ns and 170.4 mV with 2 ns, so the droop figures of the shorter testbenches read 1 to 2 mV low.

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
| PD | High whenever VIN is below 2.05 V |

PD must be high whenever VIN is below 2.05 V, at power-up and through any brown-out, and may fall only once VIN is back in its range. A loop that runs on a low VIN drives PG to the top of VPUMP, and at the bottom of the VIN range it can stay there after VIN returns, holding VOUT near VIN until PD is pulsed. The load must never fall below 50 uA, because the loop is compensated for the output pole at that current.

PD is guaranteed to be read as low up to 0.4 V and as high from 1.6 V, at every corner. A receiver in the bias block compares PD with a 1 uA bias copy, and its output PDH, which swings from VSS to VPUMP, drives every clamp. PD drives only the gates of two small devices, so you can drive it straight from a 1.8 V logic output. Levels between 0.4 and 1.6 V are not characterised.

## Operation

When PD falls, the PD receiver releases every clamp about 0.7 us later, once the bias has restarted, and the reference buffer then charges its 20 pF on VREFB at its slew rate. VOUT follows as a soft start. At rest MNP carries about 95 uA at tt and VIN 3.3 V: the 50 uA load, the 10 uA bleed and about 35 uA that MNX sinks.

On a load step the droop boost charges PG from VPUMP with a peak of 1.4 to 1.8 mA in the model, so PG rises before VOUT reaches its minimum. After a release the PMOS half of the error stage discharges PG and MNX sinks the output charge, which the follower cannot do. The sense device MNS carries 1/286 of the pass current into both halves of the error stage, and that bias stays on VGP for some tens of nanoseconds after a release, so PG comes down quickly enough that a clocked load does not lift the mean output past the DC error.

While PD is high, PG, VGN, VGP, VREFB, SENSE and ADPN are pulled to VSS by PDH, and the bias mirror is stopped by PD itself. No branch from VIN or VPUMP then carries current, and VOUT falls with its load to below 1 mV. When PD rises, the supplies still give some charge while PG and VGN fall. With a 50 uA load it is about 14 pC in the first 200 ns, against the 10 pC that the load draws in that time.

A PD pulse as short as 100 ns is a full restart: every clamp is driven to VPUMP, VOUT collapses with its load, and the soft start follows. A dip of VPUMP moves VOUT through VREFB, because the buffer runs on VPUMP. The section on supply and power-down events gives both responses.

## Characteristics

Every figure in this table comes from the extracted layout. Where a row spans VIN, the table gives the worse value of VIN 2.3 V and 3.6 V. The corners are tt (VIN 3.3 V, VPUMP 5.0 V, 27 C), ss_cold (ss, VPUMP 4.5 V, -40 C, high R and C) and ff_hot (ff, VPUMP 5.5 V, 125 C, low R and C). The clocked load toggles between 50 uA and 5 mA at 50% duty with 5 ns edges, and its mean error is taken against 1.8 V over the whole periods of the last 2 us of a 4 us clock.

| Parameter | Condition | tt | ss_cold | ff_hot | Limit | Unit |
|---|---|---|---|---|---|---|
| Droop | 50 uA to 5 mA, 5 ns edge | 131.4 | 105.8 | 171.5 | at most 200 | mV |
| Droop | 50 uA to 5 mA, PD at 0.4 V | 131.6 | 104.9 | 170.6 | at most 200 | mV |
| Droop | 50 uA to 0.5 mA | 67.2 | 57.1 | 79.3 | at most 200 | mV |
| Droop | 50 uA to 1 mA | 83.7 | 66.8 | 99.0 | at most 200 | mV |
| Droop | 50 uA to 2 mA | 99.0 | 79.3 | 122.4 | at most 200 | mV |
| Settling to 18 mV | after the step | 18.1 | 14.0 | 146.7 | at most 200 | ns |
| Overshoot | 5 mA to 50 uA, 5 ns edge | 78.0 | 70.0 | 92.5 | at most 200 | mV |
| Overshoot | after 5 mA pulses of 10 to 100 ns | 118.5 | 98.1 | 139.2 | at most 200 | mV |
| Recovery to 18 mV | after the release | 0.10 | 0.12 | 0.09 | at most 2 | us |
| Droop after a release | 5 mA step 50 ns to 2 us after the release | 133.6 | 116.2 | 172.0 | at most 200 | mV |
| DC error | 50 uA to 5 mA | -4.5 to 3.0 | -5.1 to 0.2 | -4.9 to 6.1 | within 30 | mV |
| Mean error, clocked load | 1 MHz | 5.1 | 1.0 | 6.7 | within 30 | mV |
| Mean error, clocked load | 2.5 MHz | 10.8 | 6.3 | 12.3 | within 30 | mV |
| Mean error, clocked load | 5 MHz | 17.4 | 12.0 | 19.7 | within 30 | mV |
| Mean error, clocked load | 10 MHz | 8.3 | 14.4 | 11.3 | within 30 | mV |
| Mean error, clocked load | 25 MHz | 0.6 | -2.5 | 2.7 | within 30 | mV |
| Droop, clocked load | 1 to 25 MHz | 131.6 | 107.9 | 170.4 | at most 200 | mV |
| Peak, clocked load | 1 to 25 MHz | 104.9 | 90.1 | 128.3 | at most 200 | mV |
| Rejection from VIN | 10 kHz, 5 mA | 51.8 | 53.4 | 50.4 | at least 40 | dB |
| Rejection from VIN | 1 MHz, 5 mA | 42.0 | 41.6 | 41.2 | at least 25 | dB |
| Rejection from VIN | worst of 1 to 10 MHz, 5 mA | 23.0 | 23.9 | 21.5 | at least 25 (unmet) | dB |
| Rejection from VIN | worst of 1 to 10 MHz, 50 uA | 23.6 | 24.2 | 22.6 | at least 25 (unmet) | dB |
| Rejection from VPUMP | 1 MHz, 5 mA | 29.6 | 30.7 | 28.6 | at least 20 (stretch) | dB |
| Output at low VIN | VIN 2.05 V, 5 mA |  | 1.794 |  | at least 1.75 | V |
| Phase margin | 50 uA | 65.1 | 63.0 | 66.7 | at least 45 | deg |
| Phase margin | 500 uA | 70.7 | 70.4 | 70.6 | at least 45 | deg |
| Phase margin | 5 mA | 72.3 | 71.9 | 71.4 | at least 45 | deg |
| Buffer phase margin | unity gain | 94.9 | 93.1 | 95.5 | at least 60 | deg |
| Quiescent current | 50 uA load, VIN 3.3 V | 81.1 |  |  | at most 100 | uA |
| Quiescent current | 50 uA load, VIN 2.3 V | 95.7 |  |  | at most 100 | uA |
| Quiescent current | 50 uA load, VIN 3.6 V | 79.3 |  |  | at most 100 | uA |
| Start-up to 18 mV | from the PD release | 12.5 | 13.7 | 10.2 | at most 20 | us |
| Start-up overshoot |  | 0.07 | 0.00 | 0.13 | at most 200 | mV |
| Supply charge on PD entry | first 200 ns, 50 uA load | 14.1 | 13.9 | 14.4 | at most 20 | pC |
| VOUT in power-down | PD at 1.8 V | 0.03 | 0.05 | 0.62 | at most 100 | mV |
| VOUT in power-down | PD at 1.6 V | 0.00 | 0.00 | 0.62 | at most 100 | mV |
| VIN current in power-down | PD at 1.8 V | 0.0017 | 0.0003 | 0.5428 | at most 1 | uA |
| VIN current in power-down | PD at 1.6 V | 0.0016 | 0.0002 | 0.5428 | at most 1 | uA |
| VPUMP current in power-down | PD at 1.8 V | 0.054 | 0.047 | 0.282 | at most 1 | uA |
| VPUMP current in power-down | PD at 1.6 V | 0.002 | 0.001 | 0.250 | at most 1 | uA |

Every row with a limit is met at every corner but the two rows of the rejection from VIN over 1 to 10 MHz. Above the loop's crossover the drain conductance of MNP, with 0.5 V across it at VIN 2.3 V, passes VIN to VOUT, and three recorded attempts did not reach 25 dB without giving up the droop margin or the settling (`doc/notes/psrr-band.md`). The quiescent current is held at tt over the whole VIN range, because it rises as VIN falls.

## Supply and power-down events

These figures come from `make events` on the extracted layout at each corner. Their bounds are the project's own: the start-up limit for the restart, and half the droop limit for the VPUMP dip.

| Event | Condition | tt | ss_cold | ff_hot | Bound | Unit |
|---|---|---|---|---|---|---|
| Return within 18 mV after a 100 ns PD pulse | 50 uA, from the end of the pulse | 12.3 | 13.7 | 10.1 | at most 20 | us |
| Fall of VOUT in a 1 V VPUMP dip | 500 ns, 50 ns edges, 5 mA | 42.5 | 35.1 | 47.2 | at most 100 | mV |
| Rise of VOUT in and after the dip | as above | 33.5 | 28.6 | 36.8 | at most 100 | mV |

A 100 ns PD pulse is a full restart, because PDH drives every clamp as soon as PD rises. VOUT falls with its load to near 0 V and then follows the soft start. A dip of VPUMP moves VOUT through VREFB, because the reference buffer runs on VPUMP.

## Mismatch

Every figure in this table comes from the extracted layout, with the kit's mismatch models and signoff's fixed seeds.

| Parameter | Corner and condition | Samples | Least | Greatest | Mean | Sigma | Limit | Unit |
|---|---|---|---|---|---|---|---|---|
| DC error | tt, 50 uA | 30 | | | 3.18 | 1.28 | mean and 3 sigma within 30 | mV |
| DC error | ss_cold, VPUMP 5.5 V, 50 uA | 30 | 1.00 | 7.13 | 3.95 | 1.19 | within 30 | mV |
| Droop | ff_hot, VIN 3.6 V, 50 uA to 5 mA | 10 | 169.2 | 173.3 | 172.0 | 1.26 | at most 200 | mV |
| Trip-diode gate drive at rest | ss, -40 C, VPUMP 4.5 V | 30 | 233.7 | 247.8 | 238.6 | 3.25 | at most 500 | mV |
| Trip-diode gate drive at rest | ss, -40 C, VPUMP 5.5 V | 30 | 166.5 | 175.2 | 169.6 | 1.90 | at most 500 | mV |
| Trip-diode gate drive at rest | ss, 125 C, VPUMP 4.5 V | 30 | 377.3 | 394.8 | 383.6 | 4.13 | at most 500 | mV |
| Trip-diode gate drive at rest | ss, 125 C, VPUMP 5.5 V | 30 | 267.4 | 277.4 | 270.9 | 2.20 | at most 500 | mV |

The DC error at tt is judged as mean and 3 sigma (-0.65 to 7.01 mV), and the run records those two figures, not the samples. The trip-diode gate drive is the source-gate voltage of MTD at rest, and the boost stays off while it is under 500 mV.

## Crossings

These figures come from `make crossings` on commit d688d70 on the extracted layout, at the crossings of the ranges that the CI corners do not reach. `doc/crossings.md` gives every row. The run ended in SIGNOFF OPEN, with one listed miss: the mean error under a 5 MHz clocked load at ss, 125 C, VPUMP 4.5 V, which the release of PG after each step leaves too high (`doc/notes/clocked-load-ss-hot.md`).

| Corner | Process | VIN (V) | VPUMP (V) | Temperature (C) | R and C |
|---|---|---|---|---|---|
| ss_hot | ss | 2.3 | 4.5 | 125 | high |
| ff_cold | ff | 3.6 | 5.5 | -40 | low |
| ss_cold_low_rc | ss | 2.3 | 4.5 | -40 | low |
| ff_hot_high_rc | ff | 3.6 | 5.5 | 125 | high |
| ff_hot_low_vin | ff | 2.05 | 4.5 | 125 | low |

| Parameter | Worst | Where | Limit | Unit |
|---|---|---|---|---|
| Droop, 50 uA to 5 mA | 172.7 | ss_hot, VIN 3.6 V | at most 200 | mV |
| Droop at VIN 2.05 V | 160.9 | ff_hot_low_vin | at most 200 | mV |
| Settling to 18 mV | 48.7 | ff_hot_high_rc, VIN 3.6 V | at most 200 | ns |
| Overshoot | 111.8 | ss_hot, VIN 3.6 V | at most 200 | mV |
| Recovery to 18 mV | 0.24 | ss_hot, VIN 3.6 V | at most 2 | us |
| DC error | -6.9 | ss_hot, VIN 2.3 V | within 30 | mV |
| DC error at VIN 2.05 V | -8.4 | ff_hot_low_vin | within 30 | mV |
| Phase margin | 61.5 | ss_cold_low_rc, 50 uA | at least 45 | deg |
| Buffer phase margin | 92.5 | ss_cold_low_rc | at least 60 | deg |
| Start-up to 18 mV | 12.4 | ss_cold_low_rc | at most 20 | us |
| VOUT in power-down | 0.62 | ff_hot_high_rc | at most 100 | mV |
| Mean error, clocked load at 5 MHz | 51.3 | ss_hot, VIN 3.6 V | within 30 (unmet, listed) | mV |
| Mean error, clocked load at 5 MHz, VIN 2.05 V | 8.6 | ff_hot_low_vin | within 30 | mV |

The `offset`, `psrr`, `dropout`, `iq` and `load_burst` testbenches were not run at these corners.

## Model

`model/nahlo_ldo.va` is a three-pin model (VIN, VOUT, VSS) compiled by OpenVAF. You get its parameters for a corner by running the `model` bench there (`make model CORNER=ff_hot`), which writes them to `nahlo_ldo.mod` in its run folder. It holds the pass device as an EKV law in PG with a body factor, a drain term and its Cgs and Cgd, the error stage as tables of current into PG and into VOUT against the VOUT error at the adaptive bias of 50 uA and of 5 mA, the mirror pole against the mirrored current on each side, the adaptive bias and its pole, the share of VOUT that the gate hold capacitors pass to VGN and VGP, the PG output resistance and capacitance, and the droop boost with its detector table, trip current, trip node and MBST ratio.

A card is valid at the corner, VIN and temperature it was taken at. The model has no PD, VPUMP, VREF or IBIAS pins, so it has no start-up, power-down, dropout or supply rejection. It is not for settling: after a droop its boost leaves about 10% more charge on PG than the transistors', so in the review of the model it settled to 18 mV in 16 ns against 78 ns for the transistors at tt (`doc/design_review.rst`, M5).

Every figure in this table comes from the model, except the transistor rows, which come from the extracted layout in the same bench at the same corner, at the corner's own VIN.

| Parameter | tt | ss_cold | ff_hot | Limit | Unit |
|---|---|---|---|---|---|
| Model droop, 50 uA to 5 mA | 130.0 | 102.1 | 169.6 |  | mV |
| Transistor droop, same step | 131.3 | 105.0 | 171.5 |  | mV |
| Droop error, model against transistors | -0.97 | -2.73 | -1.14 | within 20 | % |
| Droop under the logic burst | 120.7 | 94.3 | 153.8 | at most 200 | mV |
| Model overshoot, 5 mA to 50 uA | 75.2 | 61.1 | 90.2 |  | mV |
| Transistor overshoot, same release | 75.8 | 60.1 | 92.5 |  | mV |
| Boost trip point, SENSE drop for 10 uA | 24.7 | 19.8 | 30.5 |  | mV |
| Peak boost current in the model's step | 1.84 | 1.76 | 1.44 | at least 0.5 at ff_hot (own row) | mA |

The burst is a load on VOUT written by `nahlo/burst.py` from a PRBS31 sequence with a fixed seed, in the manner of the digital load model of the compact-output-driver thesis ("A High-Speed Low-Dropout Voltage Regulator Using a Compact Output Driver", section 4.4). A gated clock runs bursts of 32 to 159 cycles, each at one frequency between 50 and 100 MHz and one activity, the share of the logic that switches, from 1/8 to 1. Every clock edge moves the load within 5 ns to the cycle's mean current, between half and all of the activity times 5 mA and never under 50 uA, which holds to the next edge. The first burst runs at full activity, and the load rests at 50 uA for 0.2 to 2 us between bursts. The record has 1,101 cycles in 35 us, after 5 us at rest. The droop is taken from the mean VOUT over the 100 ns before the first burst to the lowest VOUT of the record. The load is a mean current a cycle, so the charge that logic draws within a cycle at its clock edge is not in it.

A transistor run of the first 1.5 us of the same record at ff_hot, made by hand outside CI on the netlists of commit 1eb20b3, before the adaptive bias and the PD receiver changed, drooped 159.1 mV against that model's 157.0 mV. It was not repeated on the present circuit.

## Curves

The curves were drawn by `nahlo/plots.py` (`make plots`) from the waveforms of the clean-clone CI run of commit c287978, whose circuit is the present one, and each names that run under it. In that run the load step was bounded at 2 ns, so its droop reads about 1 mV under the table.

![Load step at VIN 3.6 V, both edges enlarged](img/load_step.png)

The step and the release at each corner on the extracted layout, VIN 3.6 V.

![Droop against step size](img/droop_step_size.png)

The droop from 50 uA to 0.5, 1, 2 and 5 mA at each corner and VIN, on the extracted layout.

![Loop gain at 50 uA and 5 mA](img/loop_gain.png)

The loop gain broken at PG by double injection, at each corner, on the extracted layout. The light load sets the lowest margin.

![Rejection from VIN at 50 uA and 5 mA](img/psrr.png)

The rejection from VIN at each corner and VIN, on the extracted layout. Above 1 MHz it falls to 21 to 26 dB before the output capacitor takes over.

![Start-up and power-down](img/function.png)

The `function` testbench on the extracted layout at each corner. It starts in power-down, releases PD at 5 us, steps the load from 50 uA to 5 mA and back, and asserts PD again at 35 us with the load at 50 uA.

![Model under the logic burst](img/burst.png)

VOUT of the model under the burst at each corner, with the worst dip enlarged.

![Drawn core](img/nahlo_core_layout.png)

The three drawn blocks of the core at one scale: `nahlo_pass` (97.6 x 154.5 um), `nahlo_cgpair` (179.2 x 154.4 um) and `nahlo_mirror` (68.6 x 124.4 um).
