# Droop of a step soon after a release

Bench `load_burst` steps the load to 5 mA again at 50 ns, 200 ns, 500 ns, 1 us and 2 us after a release. The first cut droops 262 mV at tt and 350 mV at ff_hot (VIN 3.6 V) for the step that comes 200 ns after a release. A step from rest droops 183 mV and 239 mV.

## Cause

After the release, MPC carries several hundred microamps while VOUT falls back, and MNO takes the same charge from PG. PG ends near 2.68 V at tt, 110 mV under its light-load level of 2.79 V, and VOUT undershoots to 1.77 V about 300 ns after the release. A step that arrives then starts from a low output and a low gate.

## Attempt

An ideal clamp on PG (a scratch-only behavioural source, never in the product) that held PG above VOUT plus a fixed Vgs gave these droops at tt:

| Clamp level | Droop after release |
|---|---|
| None | 262 mV |
| VOUT + 0.95 V | 228 mV |
| VOUT + 0.97 V | 213 mV |
| VOUT + 0.98 V (light-load level) | 205 mV |

Even an ideal clamp at the light-load level leaves the case above 200 mV, and a real replica clamp must sit lower to stay off at rest. The case stays open as row `droop_after_release` in `signoff/pending`. The same levers as for the droop from rest apply, plus a release path that does not over-discharge PG.
