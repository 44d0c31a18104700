# Nahlo datasheet

Nahlo is a capacitor-free 1.8 V linear regulator for a digital core in SKY130. An NMOS source follower (MNP, W/L 4000/0.5) supplies VOUT from VIN, and its gate PG is driven by a common-gate error stage folded through mirrors on VPUMP. The output carries 200 pF of MIM decoupling on chip, and no external capacitor is needed.

Every figure and curve in this datasheet comes from the run `signoff run signoff/nahlo.toml` on the circuit and layout of commit ef7c3c6. The core (`nahlo_pass`, `nahlo_cgpair` and `nahlo_mirror`) was simulated from its layout, extracted for capacitance, and the bias and the reference buffer from their schematics. None comes from a model, because none exists yet.

The pass device, the mirrors and every other device use 5 V devices (g5v0d10v5, and a native nfet_05v0_nvt as the boost's detector), because the pass gate sits above the 1.8 V oxide rating. VPUMP comes from the chip's 5 V domain.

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

When PD falls, the reference buffer charges its 20 pF on VREFB at its slew rate and VOUT follows as a soft start, reaching 18 mV of its final value 11 to 15 us after the edge. PD must stay high until VIN is valid, because a loop that starts on a low VIN drives PG to the top of VPUMP while VOUT is still near 0 V.

While PD is high, PG, VGN, VGP and VREFB are pulled to VSS and the bias mirror is stopped. No branch from VIN or VPUMP then carries current, and VOUT falls with its load to below 1 mV.

When PD rises, the supplies still give some charge while PG and VGN fall. With a 50 uA load it is 13 pC in the first 200 ns at every corner, against the 10 pC that the load draws in that time. With a 5 mA load it is 174 pC at tt (73 pC from VIN, 101 pC from VPUMP), from a run of the `pd_entry` testbench with its load raised to 5 mA, on the same netlists at tt outside CI.

## Characteristics

The table gives the worse value of VIN 2.3 V and 3.6 V where a row spans VIN. The corners are tt (VIN 3.3 V, VPUMP 5.0 V, 27 C), ss_cold (ss, VPUMP 4.5 V, -40 C) and ff_hot (ff, VPUMP 5.5 V, 125 C).

| Parameter | Condition | tt | ss_cold | ff_hot | Limit | Unit |
|---|---|---|---|---|---|---|
| Droop | 50 uA to 5 mA, 5 ns edge | 133.2 | 107.1 | 174.2 | at most 200 | mV |
| Droop | 50 uA to 0.5 mA | 65.6 | 54.7 | 79.9 | at most 200 | mV |
| Droop | 50 uA to 1 mA | 88.1 | 69.7 | 103.0 | at most 200 | mV |
| Droop | 50 uA to 2 mA | 101.1 | 80.7 | 125.3 | at most 200 | mV |
| Droop, mismatch | 5 mA step, 10 seeds, VIN 3.6 V | | | 173.8 to 175.9 | at most 200 | mV |
| Settling to 18 mV | after the step | 81.2 | 17.8 | 115.9 | at most 200 | ns |
| Overshoot | 5 mA to 50 uA, 5 ns edge | 90.8 | 79.6 | 109.1 | at most 200 | mV |
| Recovery to 18 mV | after the release | 0.16 | 0.17 | 0.16 | at most 2 | us |
| Droop after a release | 5 mA step 50 ns to 2 us after the release | 140.3 | 119.3 | 174.2 | at most 200 | mV |
| DC error | 50 uA to 5 mA | -2.3 to 3.2 | -3.5 to 0.3 | -1.9 to 6.6 | within 30 | mV |
| DC error, mismatch | mean and 3 sigma of 30 seeds, 50 uA | -1.2 to 7.3 | | | within 30 | mV |
| DC error, mismatch | 30 seeds, VPUMP 5.5 V, 50 uA | | 0.9 to 6.2 | | within 30 | mV |
| Rejection from VIN | 10 kHz, 5 mA | 54.6 | 56.8 | 52.3 | at least 40 | dB |
| Rejection from VIN | 1 MHz, 5 mA | 36.5 | 36.5 | 35.9 | at least 25 | dB |
| Rejection from VPUMP | 1 MHz, 5 mA | 28.7 | 30.0 | 27.7 | at least 20 (stretch) | dB |
| Output at low VIN | VIN 2.05 V, 5 mA | | 1.796 | | at least 1.75 | V |
| Phase margin | 50 uA | 65.6 | 63.9 | 66.7 | at least 45 | deg |
| Phase margin | 5 mA | 74.4 | 74.5 | 73.6 | at least 45 | deg |
| Buffer phase margin | unity gain | 96.1 | 94.5 | 96.9 | at least 60 | deg |
| Quiescent current | 50 uA load, VIN and VPUMP | 88.2 | | | at most 100 | uA |
| Start-up to 18 mV | from the PD release | 13.4 | 14.9 | 11.0 | at most 20 | us |
| Supply charge on PD entry | first 200 ns, 50 uA load | 13.2 | 13.0 | 13.4 | at most 20 | pC |
| VOUT in power-down | | 0.18 | 0.15 | 0.62 | at most 100 | mV |
| VIN current in power-down | | 0.002 | 0.0002 | 0.54 | at most 1 | uA |
| VPUMP current in power-down | | 0.05 | 0.05 | 0.27 | at most 1 | uA |

Every row is met at every corner. The 50 uA load itself draws 10 pC in the 200 ns over which the charge on PD entry is taken. The runs at the crossings of the ranges outside CI are in `doc/crossings.md`, and the figures of the review of the boost are in `doc/design_review.rst`.

## Curves

The curves below were drawn by `nahlo/plots.py` (`make plots`) from the waveforms of the same run.

![Load step at VIN 3.6 V](img/load_step.png)

At rest MNP carries 104 uA (the load, the 22 uA bleed and the 29 uA that MNX sinks at tt). On the step the droop boost charges PG from VPUMP with 0.7 to 1.0 mA for a few nanoseconds, so PG rises before VOUT reaches its minimum. After a release MNX also sinks the output charge, so a step that follows a release droops at most 12 mV more than one from rest (at ss_cold), and no more at ff_hot.

![Loop gain at tt](img/loop_gain.png)

![Rejection from VIN](img/psrr.png)

![Function at tt](img/function.png)

The function testbench starts in power-down, releases PD at 5 us, steps the load from 50 uA to 5 mA and back, and asserts PD again at 35 us.
