# Mean output under a clocked load

A load clocked between 50 uA and 5 mA at 50% duty with 5 ns edges raised the mean VOUT over the last 3 us of whole periods to 35 mV above 1.8 V at ff_hot, VIN 3.6 V and 5 MHz, against the ±30 mV of the DC error (bench `clocked`, schematic of commit 09b8298 in a scratch run; the extracted core gave 33.9 mV in the review).

## Cause

The droop boost and MNC charge PG within a few nanoseconds of each rising edge, but after each falling edge PG must come down again by the difference in MNP's gate drive between 5 mA and the light load, about 260 mV on 20 pF, or 5 pC. Only MNO removes it, with a copy of MPC's current. Right after the release MPC carries its rest bias times the exponential of the overshoot, a few tens of microamps, and as VOUT comes back the current falls to its rest value of about 2 uA. The output then follows PG down with a tail of about 150 ns at ff_hot. At 5 MHz the light half-period is 100 ns, so VOUT spends most of it above 1.8 V. At 1 and 2.5 MHz the tail has time to finish, and at 10 and 25 MHz the gate hardly moves in a half-period, which is why 5 MHz is the worst case.

## Attempts

Each figure is the mean error at ff_hot, VIN 3.6 V, 5 MHz, from scratch runs on the schematic, with the droop of the same run and the output error at rest before the clock.

| Attempt | Mean error | Droop | Error at rest | Outcome |
|---|---|---|---|---|
| Baseline, MNS 1/500 | 35.9 mV | 170 mV | 6.5 mV | |
| Release boost, a second 4 to 8 pF coupling capacitor onto a node held by a 4 uA PMOS detector against an 8 uA NMOS feed, its excess mirrored 20 to 80 times into PG | 13.7 to 34.9 mV | 170 to 253 mV | -175 to 5.4 mV | Dropped. The 5 V PMOS detector gained only a factor of 3.6 for 114 mV at 125 C, so the boost fired only when its trip node was parked close to the NMOS threshold. Parked there it leaked into PG at rest and pulled the output down by 8 to 175 mV, and it also fired on the fast rise out of each droop, which took the droop past 200 mV |
| Release trip on a copy of MIRN against a feed of twice MPC's rest current, through two mirrors into PG | -38.7 to 3.6 mV | 318 to 510 mV | 5.7 to 6.6 mV | Dropped. VGP holds the heavy-load bias after a release, so MIRN stayed high after VOUT had come back, and the trip held PG down for the whole light half-period |
| Release trip on a separate common-gate copy of MPC with its own replica bias from VREFB | 1.4 to 24.3 mV | 170 mV | -3.6 to -13.8 mV | Dropped. The 1 to 2 uA of the new replica loaded the reference buffer and moved the output at rest, and the copy's slope was too weak to trip before VOUT had turned |
| Adaptive bias at 1/250 (MNS w=8), bleed 16 uA | 15.3 mV | 169 mV | 6.0 mV | Works, but the quiescent current at tt, VIN 2.3 V rose to 105 uA and the settling at ff_hot, VIN 2.3 V to 164 ns on the extracted core |
| Adaptive bias at 1/286 (MNS w=7), bleed 10 uA, CC 4.9 pF | 17.6 mV | 168 mV | 6.2 mV | Kept |

## Fix

The sense device MNS went from 1/500 to 1/286 of MNP. Both halves of the error stage then carry twice as much adaptive bias at 5 mA, and because VGP holds 5 pF, MPC keeps that bias for some time after a release. MNO therefore discharges PG several times faster in the tail, and the mean error at 5 MHz fell by half. The larger adaptive bias also raises MNX's rest current, most of all at VIN 2.3 V, where MNS's drain at ADP sits 2.5 V above MNP's, so the bleed fell from 22 to 10 uA to keep the quiescent current under 100 uA over VIN at tt. The smaller bleed alone would have raised the droop at ff_hot by 2 mV, and CC went from 4.0 to 4.9 pF to win it back.

On a scratch copy of the final circuit, with the core extracted, the 5 MHz run at ff_hot gave a mean error of 19.6 mV, a droop of 172.4 mV and a peak of 114.3 mV (`signoff sim` of `clocked`). Rows `clocked_mean_error`, `clocked_droop` and `clocked_peak` hold the mean, droop and peak at 1, 2.5, 5, 10 and 25 MHz at every corner. Note that the faster PG discharge after a release also halved the recovery after a settled release at ff_hot, from 0.14 to 0.07 us on the schematic.
