# Droop of a step soon after a release

Bench `load_burst` steps the load to 5 mA again at 50 ns, 200 ns, 500 ns, 1 us and 2 us after a release. Before the fix the schematic drooped 266 mV at tt and 354 mV at ff_hot (VIN 3.6 V) for the step that came 200 ns after a release, against 181 mV and 236 mV from rest (`signoff run signoff/nahlo.toml` at commit 0a1392f).

## Cause

After the release, MPC carries several hundred microamps while VOUT falls back, and MNO takes the same charge from PG. The follower cannot sink, so only the load and the bleed take the output back down, and PG ends far below its light-load level. At tt PG ended near 2.68 V, 110 mV under its light-load level of 2.79 V, and VOUT undershot to 1.77 V about 300 ns after the release. A step that arrived then started from a low output and a low gate.

## Fix

MNX in `nahlo_mirror` copies MPC's current (through MND's gate, MIRN) into VOUT, so the error stage discharges the output as well as the gate. The output falls back as fast as PG does, and the gate is not left low. At rest MNX carries 29 uA at tt, so the bleed in `nahlo_bias` fell from 55 uA to 25 uA and the light-load current of the pass device stays near 105 uA.

With MNX each step after a release droops within 2 mV of the step from rest (`signoff run signoff/nahlo.toml` at commit c795e94, schematic):

| Corner | Droop after a release | Droop from rest |
|---|---|---|
| tt, VIN 3.6 V | 180.9 mV | 181.0 mV |
| ss_cold, VIN 3.6 V | 147.4 mV | 145.4 mV |
| ff_hot, VIN 3.6 V | 231.6 mV | 231.8 mV |

The row `droop_after_release` therefore misses only at ff_hot, where the droop from rest misses (`droop-ff-hot.md`), and it stays in `signoff/pending` with that figure. The same run moved recovery at ff_hot from 0.81 us to 0.15 us, the overshoot from 139 mV to 109 mV, the phase margin at 50 uA from 55.6 to 65.9 degrees, and the quiescent current at tt from 85.3 uA to 84.6 uA.

## Attempts

Each attempt was one `load_burst` run on a scratch copy, at tt unless named.

| Attempt | Droop after a release | Side effect |
|---|---|---|
| Ideal clamp on PG at VOUT + 0.95 V (behavioural, scratch only) | 228 mV | |
| Ideal clamp at VOUT + 0.98 V, the light-load level | 205 mV | a real replica clamp must sit lower to stay off at rest |
| MNX at L 1 um, 1, 2, 4 and 8 times MND, full 55 uA bleed | 233, 212, 189, 173 mV | quiescent current up to 23 uA higher; settling at ff_hot 240 to 258 ns from the gate load on MIRN |
| MNX 200/0.5 and 400/0.5, full bleed | figure not kept | quiescent current 116 and 150 uA at tt, over the 100 uA limit |
| MNX 200/0.5, bleed cut to 25 uA (the schematic) | 181 mV | none over a limit at the three corners |

A clamp works on the gate alone and leaves the output high, so even an ideal one did not reach the step from rest. The sink removes the cause.
