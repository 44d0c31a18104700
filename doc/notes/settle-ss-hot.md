# Settling at ss, 125 C

At ss_hot (ss, VIN 3.6 V, VPUMP 4.5 V, 125 C, high R and C) settling after the 50 uA to 5 mA step takes 223 ns against the specification's 200 ns, and the droop is 238 mV (schematic, `make crossings` at commit c795e94, recorded in `doc/crossings.md`; 221 ns and 233 mV at commit b334b38, before the output sink MNX). The figures below come from one scratch copy of that `load_step` deck at commit c795e94 with PG, VREFB, VGN, MIRP and MIRN saved as well.

## Cause

The recovery is mostly a slew of the pass gate. VOUT reaches its minimum 20 ns after the edge, then rises at about 1 mV/ns and crosses into the 18 mV band at 223 ns:

| Time after the edge | VOUT | PG | VREFB | VGN |
|---|---|---|---|---|
| 20 ns | 1.565 V | 2.676 V | 1.792 V | 2.643 V |
| 100 ns | 1.686 V | 2.831 V | 1.797 V | 2.724 V |
| 200 ns | 1.766 V | 2.924 V | 1.803 V | 2.791 V |
| 400 ns | 1.809 V | 2.973 V | 1.808 V | 2.818 V |
| 2.9 us | 1.797 V | 2.960 V | 1.799 V | 2.807 V |

PG must rise 270 mV at ss, 125 C, where the pass device has its highest threshold and lowest mobility, against about 200 mV at tt. It rises at 1.5 mV/ns into 20 pF of C_G and the gate-drain charge of MNP, so the fold mirror delivers only about 35 to 45 uA at this corner. Behind the slew, VREFB rises 9 mV above its final value at 300 to 400 ns and returns over microseconds: the adaptive bias raises MNR's current as VGN recharges, and the buffer absorbs it slowly (see `settle-vrefb.md`). VOUT follows VREFB, so the band is 18 mV about a final value that VREFB reaches late.

## Attempts

Each attempt was one `load_step` run at ss_hot, VIN 3.6 V, on a scratch copy.

| Attempt | Settling | Droop |
|---|---|---|
| Schematic at commit c795e94 | 223 ns | 238 mV |
| Both fold mirrors at a gain of 2 (MPO 400/1, MNO 200/1) | 288 ns | 237 mV |

With twice the gate current VOUT reached 1.806 V at 200 ns, 40 mV sooner than before, but then followed the VREFB bump to 1.818 V at 250 ns, 21 mV above its final value, and left the band again until 288 ns. The slew and the VREFB bump must be fixed together.

## Fix

The droop boost (`boost-trip-swing.md`) supplies the early gate current. PG now rises by most of its 270 mV within the first 20 ns, so the slow slew is gone and the VREFB bump no longer matters. Settling at ss_hot is 94 ns and the droop 156 mV at its worst crossing (schematic, `make crossings` at commit b83e692).
