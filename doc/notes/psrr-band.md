# Rejection from VIN from 1 to 10 MHz

The pass device MNP (two halves of 1000/0.5 um) follows its gate PG, which holds the 20 pF MIM capacitor C_G to VSS, and VOUT carries 200 pF of MIM. The aim is at least 25 dB of rejection from VIN over the whole band from 1 to 10 MHz, at 50 uA and at 5 mA, at tt (VIN 3.3 V), ss_cold (VIN 2.3 V) and ff_hot (VIN 3.6 V and 2.3 V). Every figure in this note comes from scratch runs on the schematic at those corners. The rejection is from the `psrr` testbench, the phase margin from the `loop` testbench at 50 uA, and the droop and settling from the 50 uA to 5 mA load step at ff_hot.

## Present design

| Corner | VIN | Worst at 50 uA | Worst at 5 mA |
|---|---|---|---|
| tt | 3.3 V | 26.7 dB at 1.1 MHz | 25.2 dB at 10 MHz |
| ss_cold | 2.3 V | 24.5 dB at 1.3 MHz | 24.8 dB at 10 MHz |
| ff_hot | 3.6 V | 25.9 dB at 1.1 MHz | 24.1 dB at 10 MHz |
| ff_hot | 2.3 V | 22.9 dB at 1.6 MHz | 22.6 dB at 10 MHz |

The phase margin at 50 uA is 63.1 to 66.4 degrees over tt, ss_cold and ff_hot. At ff_hot the step droops 168 mV and settles in 140 ns at VIN 3.6 V, and droops 159 mV and settles in 166 ns at VIN 2.3 V. The schematic droop at ff_hot is held under 174 mV.

## What limits the rejection

The loop has little gain left in this band. At 50 uA it crosses unity near 0.55 MHz, so the whole band lies above the crossover. At 5 mA the adaptive bias raises the error-stage current, and the crossover reaches 10 MHz at ff_hot, VIN 2.3 V. The worst of the band is therefore close to the open-loop path from VIN to VOUT, which has two parts. The drain conductance of MNP passes gds/(gm + gmbs + gds) of VIN to VOUT. Cgd of MNP puts about Cgd/C_G of VIN on PG (0.67 pF against 20 pF, or 1/30), and MNP follows it. The output capacitor rolls both parts off above the output pole, which lies near 2 MHz at 50 uA and above 40 MHz at 5 mA. This is why the 50 uA minimum falls between 1 and 1.6 MHz and the 5 mA minimum at 10 MHz.

Where the rejection is worst, the drain conductance is the larger part. At ff_hot, VIN 2.3 V, MNP has only 0.5 V across it, and at 5 mA each half has gm 29.5 mS against gds 2.0 mS. The drain path alone is then -25 dB, against -30 dB for Cgd. The node responses agree. Below the crossover PG moves 23.4 dB under VIN and in antiphase, which is the loop cancelling gds/gm, and above 50 MHz PG settles near -29 dB, the Cgd share. At VIN 3.6 V gds is half as large and the two parts are of similar size. An operating-point run of single devices at ff_hot, Vds 0.5 V and Vsb 1.8 V, at the 5 mA current density and W/L 4000, gave gm/gds of 15 at L 0.5 um, 36 at 0.75 um and 84 at 1 um. Cgd grows with W and Cgs with W times L.

The fold mirrors on VPUMP have no path from VIN of their own. MIRP and MIRN carry only the loop's correction, and the rejection from VPUMP at 1 MHz and 5 mA stayed between 30 and 33 dB in every run of this note.

Note that the 5 mA loop gain at low VIN depends on the drain conductance too. MNS has the length of MNP, but its drain (ADP) sits near 4.1 V while MNP has 0.5 V. At ff_hot, VIN 2.3 V, it carries 50 uA at 5 mA, which is 1/110 of MNP rather than 1/250, and this excess keeps MNC and MPC at 28 uA each and the 5 mA crossover at 10 MHz.

## Attempts

| Attempt | Change | Worst at 50 uA | Worst at 5 mA | Phase margin at 50 uA | Droop at ff_hot, VIN 3.6 V | Settling at ff_hot | Kept |
|---|---|---|---|---|---|---|---|
| Present design | none | 22.9 dB (ff_hot, 2.3 V, 1.6 MHz) | 22.6 dB (ff_hot, 2.3 V, 10 MHz) | 63.1 to 66.4 deg | 168 mV | 140 ns (3.6 V), 166 ns (2.3 V) | |
| 1 | C_G from 20 to 40 pF (22 units of 30 by 30 um) | 25.2 dB (ff_hot, 2.3 V, 1.1 MHz) | 22.9 dB (ff_hot, 2.3 V, 10 MHz) | 72.6 to 74.6 deg | 177 mV | 107 ns (3.6 V) | no |
| 2 | MNP and MNS at L 0.75 um, widths unchanged | 27.5 dB (ff_hot, 2.3 V, 1.0 MHz) | 23.9 dB (ff_hot, 2.3 V, 10 MHz) | 64.0 to 67.1 deg | 176 mV | 79 ns (3.6 V) | no |
| 3 | as 2, with MNS widened to 16/0.75 um | 28.0 dB (ff_hot, 2.3 V, 1.3 MHz) | 26.5 dB (ff_hot, 2.3 V, 10 MHz) | 63.6 to 67.6 deg | 172 mV | 195 ns (3.6 V), 212 ns (2.3 V) | not as drawn |

The worst of the band at each corner is given below.

| Corner | VIN | Load | Present | 1 | 2 | 3 |
|---|---|---|---|---|---|---|
| tt | 3.3 V | 50 uA | 26.7 dB | 29.9 dB | 30.4 dB | 30.8 dB |
| ss_cold | 2.3 V | 50 uA | 24.5 dB | 26.9 dB | 29.4 dB | 29.8 dB |
| ff_hot | 3.6 V | 50 uA | 25.9 dB | 29.2 dB | 29.7 dB | 30.1 dB |
| ff_hot | 2.3 V | 50 uA | 22.9 dB | 25.2 dB | 27.5 dB | 28.0 dB |
| tt | 3.3 V | 5 mA | 25.2 dB | 27.4 dB | 29.1 dB | 31.5 dB |
| ss_cold | 2.3 V | 5 mA | 24.8 dB | 25.6 dB | 27.5 dB | 30.3 dB |
| ff_hot | 3.6 V | 5 mA | 24.1 dB | 26.4 dB | 28.0 dB | 30.2 dB |
| ff_hot | 2.3 V | 5 mA | 22.6 dB | 22.9 dB | 23.9 dB | 26.5 dB |

### 1. Larger C_G

Doubling C_G halves the Cgd share on PG. It raised every 50 uA figure by 2.3 to 3.2 dB and met 25 dB at 50 uA everywhere, but it moved the 5 mA figure at ff_hot, VIN 2.3 V by only 0.3 dB. This confirms that the drain conductance of MNP, not Cgd, limits the 5 mA band at low VIN. The crossover at 50 uA fell to 0.31 to 0.39 MHz and the phase margin rose by 8 to 10 degrees. The droop rose by 8.4 mV to 177 mV, because the boost charge now lands on twice the gate capacitance, and the gate capacitor takes twice its area. It is not kept.

### 2. Longer pass device

Going from L 0.5 to 0.75 um at the same width attacks the drain conductance while Cgd stays at 0.67 pF. At ff_hot, VIN 2.3 V and 5 mA, each half now has gm 22.7 mS against gds 0.76 mS, and the low-frequency PG response fell from -23.4 to -29.5 dB. MNS takes the same length so that it still tracks MNP. Every 50 uA figure met the aim with at least 2.5 dB to spare, and so did every 5 mA figure except ff_hot, VIN 2.3 V, at 23.9 dB.

There the loop set the limit. MNS at 0.75 um lost most of its excess current and carries 28 uA at 5 mA, so MNC and MPC fell to 16 uA and the 5 mA crossover fell from 10.0 to 5.8 MHz. At 10 MHz the loop now amplifies the open-loop path by 1.2 dB, where it attenuated it by 1.1 dB before. The phase margin at 50 uA is unchanged within 1 degree. The droop rose to 176 mV, because W/L fell to 2667 and Cgs grew (the gate capacitance of each half went from 0.79 to 1.34 pF at 5 mA). It is not kept.

### 3. Longer pass device with a wider sense device

MNS widened from 8 to 16 um at 0.75 um restores the 5 mA error-stage current at low VIN. At ff_hot, VIN 2.3 V, MNS carries 57 uA at 5 mA, the crossover returns to 10.1 MHz with 68.3 degrees of phase margin, and the 5 mA figure there rose to 26.5 dB. Every corner now meets the aim, with at least 3 dB to spare at 50 uA and 1.5 dB at 5 mA.

The phase margin at 50 uA is 63.6 to 67.6 degrees, and the droop at ff_hot is 172 mV at VIN 3.6 V and 169 mV at VIN 2.3 V. The quiescent current at tt rose from 88.6 to 93.0 uA, the DC error at 5 mA (ff_hot, VIN 2.3 V) moved from -5.3 to -6.5 mV, and the rejection from VPUMP at 1 MHz rose by about 0.7 dB. Settling is the cost that fails. It rose to 195 ns at ff_hot, VIN 3.6 V, and to 212 ns at VIN 2.3 V, over the 200 ns limit. After the step VOUT follows VREFB, which the step lifts 24 mV above its final value (21 mV in the present design) and which recovers with a time constant near 300 ns through the reference buffer and its 20 pF hold. The larger adaptive current and the 10 mV larger droop at VIN 2.3 V carry that tail past the 18 mV band. Note that the present design already peaks at 17.5 mV after the step at ff_hot, VIN 3.6 V, just inside the band.

## Outcome

Attempt 3 is the only one that meets the aim at every corner and load, and it holds the phase margin and the droop. It is not kept as drawn, because its settling at ff_hot, VIN 2.3 V is 212 ns. If you carry it forward, you must bring that settling back under 200 ns first. An MNS width between 8 and 16 um trades the 1.5 dB left at 5 mA against the VREFB kick, and a faster recovery of VREFB would remove the tail itself. Neither was run. The change in `nahlo_pass` is MNP1 and MNP2 at l=0.75 (w=1000, nf=50, junctions unchanged) and MNS at w=16 l=0.75 with ad=4.64 as=4.64 pd=32.58 ps=32.58.
