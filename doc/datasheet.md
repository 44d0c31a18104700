# Nahlo datasheet

Nahlo is a capacitor-free 1.8 V linear regulator for a digital core in SKY130. An NMOS source follower (MNP, W/L 4000/0.5) supplies VOUT from VIN, and its gate PG is driven by a common-gate error stage folded through mirrors on VPUMP. The output carries 200 pF of MIM decoupling on chip, and no external capacitor is needed.

Every figure and curve in this datasheet comes from the schematic (transistors of the kit with junction areas and estimated wire loads), from the run `signoff run signoff/nahlo.toml` at commit c795e94. None comes from an extracted layout or from a model, because neither exists yet.

## Pins

| Pin | Type | Range | Function |
|---|---|---|---|
| VIN | supply | 2.05 to 3.6 V | Pass device drain |
| VPUMP | supply | 4.5 to 5.5 V | Mirrors and buffer, from the chip's 5 V domain |
| VSS | ground | 0 V | |
| VOUT | output | 1.80 V, 50 uA to 5 mA | Regulated core supply, 200 pF of MIM on chip |
| VREF | input | 1.80 V behind 10 kohm | Reference from the bandgap |
| IBIAS | input | 20 uA into the pin | Bias current |
| PD | input | low at most 0.4 V, high at least 1.6 V | Power-down, active high |

The load must never fall below 50 uA, because the loop is compensated for the output pole at that current.

## Operation

When PD falls, the reference buffer charges its 20 pF on VREFB at its slew rate and VOUT follows as a soft start, reaching 18 mV of its final value 10 to 14 us after the edge. PD must stay high until VIN is valid, because a loop that starts on a low VIN drives PG to the top of VPUMP while VOUT is still near 0 V.

While PD is high, PG, VGN, VGP and VREFB are pulled to VSS and the bias mirror is stopped. No branch from VIN or VPUMP then carries current, and VOUT falls with its load to below 1 mV.

## Characteristics

The table gives the worse value of VIN 2.3 V and 3.6 V where a row spans VIN. The corners are tt (VIN 3.3 V, VPUMP 5.0 V, 27 C), ss_cold (ss, VPUMP 4.5 V, -40 C) and ff_hot (ff, VPUMP 5.5 V, 125 C).

| Parameter | Condition | tt | ss_cold | ff_hot | Limit | Unit |
|---|---|---|---|---|---|---|
| Droop | 50 uA to 5 mA, 5 ns edge | 181.0 | 145.4 | 231.8 | at most 200 | mV |
| Settling to 18 mV | after the step | 139.7 | 139.1 | 143.7 | at most 200 | ns |
| Overshoot | 5 mA to 50 uA, 5 ns edge | 90.7 | 79.7 | 108.8 | at most 200 | mV |
| Recovery to 18 mV | after the release | 0.15 | 0.17 | 0.15 | at most 2 | us |
| Droop after a release | 5 mA step 50 ns to 2 us after the release | 180.9 | 147.4 | 231.6 | at most 200 | mV |
| DC error | 50 uA to 5 mA | -1.9 to 3.6 | -3.2 to 0.6 | -1.3 to 7.1 | within 30 | mV |
| DC error, mismatch | mean and 3 sigma of 30 seeds | -0.1, 7.1 | | | within 30 | mV |
| Rejection from VIN | 10 kHz, 5 mA | 54.5 | 56.8 | 52.2 | at least 40 | dB |
| Rejection from VIN | 1 MHz, 5 mA | 37.5 | 37.4 | 36.9 | at least 25 | dB |
| Rejection from VPUMP | 1 MHz, 5 mA | 30.3 | 31.5 | 29.2 | at least 20 (stretch) | dB |
| Output at low VIN | VIN 2.05 V, 5 mA | | 1.796 | | at least 1.75 | V |
| Phase margin | 50 uA | 65.0 | 63.6 | 65.9 | at least 45 | deg |
| Phase margin | 5 mA | 74.4 | 74.7 | 73.5 | at least 45 | deg |
| Buffer phase margin | unity gain | 96.0 | 94.5 | 96.8 | at least 60 | deg |
| Quiescent current | 50 uA load, VIN and VPUMP | 84.6 | | | at most 100 | uA |
| Start-up to 18 mV | from the PD release | 12.4 | 14.0 | 10.1 | at most 20 | us |
| VOUT in power-down | | 0.28 | 0.22 | 0.61 | at most 100 | mV |
| VIN current in power-down | | 0.001 | 0.00001 | 0.54 | at most 1 | uA |
| VPUMP current in power-down | | 0.05 | 0.04 | 0.26 | at most 1 | uA |

Droop at ff_hot, from rest and after a release, misses the specification's limit. `signoff/pending` lists them with their causes, and `doc/notes/droop-ff-hot.md` and `doc/notes/droop-after-release.md` record the attempts. The runs at the crossings of the ranges outside CI are in `doc/crossings.md`.

## Curves

The curves below were drawn by `make plots` from the waveforms of the same run.

![Load step at VIN 3.6 V](img/load_step.png)

The minimum of VOUT comes 15 to 20 ns after the edge, before PG has moved, so the droop is set by the swing of the gate-source voltage of MNP from 105 uA (the load, the 25 uA bleed and the 29 uA that MNX sinks at rest) to 5.1 mA. After a release MNX also sinks the output charge, so a step that follows a release droops within 2 mV of one from rest.

![Loop gain at tt](img/loop_gain.png)

![Rejection from VIN](img/psrr.png)

![Function at tt](img/function.png)

The function testbench starts in power-down, releases PD at 5 us, steps the load from 50 uA to 5 mA and back, and asserts PD again at 35 us.
