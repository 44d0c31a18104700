# Clocked load at ss, 125 C

The corner crossings (`make crossings`, extracted core) miss one row: under a load clocked between 50 uA and 5 mA at 5 MHz, the mean output at ss, 125 C, VPUMP 4.5 V sits above 1.8 V by 30.8 mV at VIN 2.3 V and by 51.3 mV at VIN 3.6 V, against the ±30 mV of the DC error (run on commit c287978). The CI corners give 19.7 mV at worst (ff_hot). Before the change of the adaptive bias the same scratch runs gave 49.0 mV at VIN 2.3 V and 71.0 mV at VIN 3.6 V.

## Cause

Split by half-period, the light half carries the error: at VIN 3.6 V the mean over the light halves is 81 mV above 1.8 V and over the heavy halves 10 mV. As at ff_hot, VOUT follows PG down after each release at the rate at which MNO empties PG. The slow process needs about 250 mV of gate swing between 5 mA and the light load at 125 C, against 180 mV at ff_hot, and VGP lets the adaptive bias of MPC go within about 20 ns of the release (5 pF against the gm of MPR), so most of the light half is left to MPC's rest bias.

## Attempts

Each figure is the mean error at ss, 125 C, VIN 3.6 V, VPUMP 4.5 V, 5 MHz, from scratch runs on the schematic, with the droop of the 50 uA to 5 mA step at ff_hot, VIN 3.6 V, which must stay near 168 mV on the schematic to keep the extracted droop within 174.2 mV.

| Attempt | Mean error at ss, 125 C | Droop at ff_hot | Outcome |
|---|---|---|---|
| Final design (MNS 1/286, bleed 10 uA, CC 4.9 pF) | 50.4 mV | 168.3 mV | |
| MNS at 1/250 | 46.4 mV | 167.8 mV | Raises the quiescent current at VIN 2.3 V over 100 uA |
| Hold capacitor on VGP from 5 to 10 pF, and both at 7 pF | 50.0, 52.5 mV | 167.4, 165.9 mV | No gain, the tail is not set by VGP alone |
| C_G from 20 pF to 12.7 pF (7 units) | 52.5 mV | 163.5 mV | No gain, and 54 degrees of phase margin at ss_cold |
| MFC at 1.0 and 1.4 um, parking TRIP nearer VPUMP | 43.2, 39.2 mV | 174.8, 181.8 mV | Costs the droop margin |
| MFC's gate on VSS at L 4 um | 46.7 mV | 163.4 mV | Small gain. At L 6 and 8 um the boost fed PG at rest and the output sat 7 and 56 mV high |

## Outcome

Not mended. The row `clocked_mean_error` of the crossings stays unmet at ss_hot and is listed in `signoff/pending` with its best figure. A fix needs a release path that empties PG by the charge that the step put there, and none of the three release detectors tried for the ff_hot case worked (`clocked-load-rectification.md`).
