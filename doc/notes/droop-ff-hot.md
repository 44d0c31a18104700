# Droop at ff, 125 C

The regulator droops 181 mV at tt and 232 mV at ff_hot (VIN 3.6 V) on the 50 uA to 5 mA step, against the specification's 200 mV (schematic, `signoff run signoff/nahlo.toml` at commit c795e94; 236 mV at ff_hot before the output sink MNX). The attempts below were single `load_step` runs at ff_hot, first on a scratch copy with ideal stand-ins for the bias and the reference buffer, later on the whole circuit.

## Cause

The minimum of VOUT comes 15 to 20 ns after the edge, before PG has moved. Through that time the pass gate is nearly frozen, so the droop is close to the frozen-gate swing of MNP from 105 uA to 5.1 mA (see the floor below). In the first cut two things slowed the gate drive in those first nanoseconds:

- MNC's gate coupled VOUT into VGN. VGN fell 117 mV of the 239 mV, so MNC saw only half of the droop and its current stopped near 44 uA. The 5 pF hold capacitors on VGN and VGP were added later, for settling.
- MIRP and PG start from 2 uA of bias, so the fold mirror needs about 10 ns before MPO carries more than its rest current.

## A floor from the device tables

The gm/ID tables of the sizing script (`make sizing`) give the Vgs step of the pass device from 105 uA to 5.1 mA at a fixed Vsb of 1.8 V. Weak inversion in this kit is shallow (gm/ID tops out near 15 at ff, 125 C), so the step barely shrinks with width:

| MNP width (L 0.5 um) | Step at tt | Step at ff |
|---|---|---|
| 2000 um (schematic) | 205 mV | 268 mV |
| 4000 um | 194 mV | 256 mV |
| 16000 um | 187 mV | 247 mV |

With the body effect the output moves by about the step over (1 + eta), which is 236 mV at ff for the drawn device, exactly the droop that the bench measures. So the loop adds nothing before the minimum at ff_hot, and no pass device width alone brings a frozen gate under 200 mV there. The gate must rise by 30 to 40 mV within the first 12 ns, which takes about 100 uA of gate current, 50 times the rest current of the error stage.

## Attempts

Each attempt was one `load_step` run at ff_hot, VIN 3.6 V.

| Attempt | Circuit | Droop at ff_hot |
|---|---|---|
| First cut (MNP 2000/0.5, C_G 20 pF, Ib 2 uA) | stand-ins | 239 mV |
| 40 pF from VGN and VGP to VREFB | stand-ins | 234 mV |
| MNP 4000/0.5 alone | stand-ins | 243 mV |
| MNP 4000/0.5, C_G 40 pF, Ib 4 uA | stand-ins | 226 mV |
| MNP 8000/0.5, C_G 60 pF, Ib 6 uA | stand-ins | 224 mV |
| 5 pF from VGN and VGP to VSS, buffer tail 20 uA (now in the schematic) | whole circuit | 236 mV |
| plus 2, 5 or 10 pF from VOUT to MIRP (scratch only, not in the plan) | whole circuit | 233, 230, 227 mV |
| Output sink MNX 200/0.5 with the bleed cut to 25 uA (now in the schematic) | whole circuit | 232 mV |
| plus C_G cut to 14.6 pF (8 of 11 MIM units) | whole circuit | 232 mV |
| plus C_G cut to 11 pF (6 units) | whole circuit | 234 mV, settling 215 ns |

A VGN bypass doubled MNC's peak current, but the minimum still came before PG moved. A wider pass device lowers the frozen swing, but its larger Cgs pulls PG down with VOUT. A smaller C_G did not help either, because the minimum comes before PG has moved at all. None of these reaches 200 mV, so the row stays pending. The capacitor from VOUT to MIRP feeds the droop straight into the PMOS fold mirror and raised the phase margin at 50 uA from 56 to 60 degrees, but 10 pF bought only 9 mV. A gate drive that delivers about 100 uA within 10 ns of the edge is a change to the architecture and must be reviewed before it is drawn.

## Fix

The droop boost in `nahlo_mirror` closes the row. It charges PG from VPUMP with 0.7 to 1.0 mA, 2 to 6 pC a step over the corners, once VOUT falls faster than its trip rate, so PG rises before the minimum (`boost-trip-swing.md` gives its design and its own first failure, `detector-rating.md` the change of detector after its review). On the extracted core the droop is 174 mV at ff_hot, 133 mV at tt and 107 mV at ss_cold, and settling is at most 116 ns (`signoff run signoff/nahlo.toml` on the circuit of commit ef7c3c6).
