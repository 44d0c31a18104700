# Settling at ss, 125 C

At ss_hot (ss, VIN 3.6 V, VPUMP 4.5 V, 125 C, high R and C) settling after the 50 uA to 5 mA step takes 221 ns against the specification's 200 ns, and the droop is 233 mV (schematic, `make crossings` at commit 9841a03, recorded in `doc/crossings.md`). The figures below come from one scratch copy of that `load_step` deck with PG, VREFB, VGN, VGP, MIRP and MIRN saved as well.

## Cause

The recovery is a slew of the pass gate, not a ringing loop. VOUT reaches its minimum 20 ns after the edge, then rises at about 1 mV/ns and crosses into the 18 mV band at 221 ns:

| Time after the edge | VOUT | PG | VREFB |
|---|---|---|---|
| 20 ns | 1.569 V | 2.687 V | 1.792 V |
| 100 ns | 1.689 V | 2.835 V | 1.797 V |
| 200 ns | 1.768 V | 2.927 V | 1.803 V |
| 400 ns | 1.808 V | 2.972 V | 1.807 V |
| 2.9 us | 1.797 V | 2.959 V | 1.799 V |

PG must rise 270 mV at ss, 125 C, where the pass device has its highest threshold and lowest mobility, against about 200 mV at tt. It rises at 1.5 mV/ns into 20 pF of C_G and the gate-drain charge of MNP, so the fold mirror delivers only about 35 to 45 uA at this corner. The 8 mV bump at 400 ns follows VREFB, which the droop pushes 6 mV up through MNR and MPR (see `settle-vrefb.md`); it stays inside the band and is not the cause.

## Fix

None yet. More gate current early in the step is the same change that the droop at ff_hot needs (`droop-ff-hot.md`): a gate drive that delivers about 100 uA within 10 ns. A smaller C_G would slew faster but lowers the margin at 50 uA, which is 55.6 degrees at ff_hot. No attempt has been run at this corner, so the crossing stays in `signoff/pending` with its figure.
