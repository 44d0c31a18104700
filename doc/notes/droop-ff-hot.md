# Droop at ff, 125 C

The first cut droops 183 mV at tt and 239 mV at ff_hot (VIN 3.6 V) on the 50 uA to 5 mA step, against the specification's 200 mV. These figures come from schematic runs of `load_step` with the plan's ideal bias and reference stand-ins in a scratch copy, before the real bias and buffer were in place.

## Cause

The minimum of VOUT comes 15 to 20 ns after the edge, before PG has moved. Through that time the pass gate is nearly frozen, so the droop is close to the frozen-gate Vgs swing of MNP from 105 uA to 5.1 mA, about 220 mV at ff, 125 C. Two things slow the gate drive in those first nanoseconds:

- MNC's gate couples VOUT into VGN. VGN fell 117 mV of the 239 mV, so MNC saw only half of the droop and its current stopped near 44 uA.
- MIRP and PG start from 2 uA of bias, so the fold mirror needs about 10 ns before MPO carries more than its rest current.

## Attempts

Each attempt was one `load_step` run at ff_hot, VIN 3.6 V, on the scratch copy.

| Attempt | Droop at ff_hot |
|---|---|
| First cut (MNP 2000/0.5, C_G 20 pF, Ib 2 uA) | 239 mV |
| 40 pF from VGN and VGP to VREFB | 234 mV |
| MNP 4000/0.5 alone | 243 mV |
| MNP 4000/0.5, C_G 40 pF, Ib 4 uA | 226 mV |
| MNP 8000/0.5, C_G 60 pF, Ib 6 uA | 224 mV |

A VGN bypass doubled MNC's peak current, but the minimum still came before PG moved. A wider pass device lowers the frozen swing, but its larger Cgs pulls PG down with VOUT. None of these reaches 200 mV, so the row stays pending. The levers left are the light-load output pole (a larger bleed within the 100 uA budget) and a faster first response of the gate drive, which the plan does not yet have.
