# CI time and the transient step bound

The first clean-clone CI run with the clocked-load, short-pulse and PD-level rows took 63 min on 8 cores (commit 54f15ab), against a budget of 30 min. It passed, but the main configuration alone spent 3,222 s on its rows.

## Cause

Every transient testbench ran with `tran 0.5n`, which in ngspice also bounds the time step at 0.5 ns over the whole run, and on the extracted core one 12 us load step then took 4 to 6 min with eight runs sharing the machine. The new rows added 15 clocked runs of 8 us and 3 pulse runs of 12 us, and the load step, the burst and the step-size testbenches spent most of their time at rest before the first edge.

## Fix

The testbenches start their first edge after 1 to 2 us of rest instead of 2 to 5 us, because each starts from an operating point at rest. The step bound is 2 ns for the transient testbenches, 1 ns for the load step and 10 ns for the whole-circuit run, and the error control still refines the step at every edge. The second CI run (commit c287978) took 22 min 38 s, and the run with the load step at 1 ns (commit ee9bdd6) 21 min 34 s.

The bound moves the droop reading. On the extracted core at ff_hot, VIN 3.6 V, the same 5 mA step read as follows (one run each, scratch copies of the CI run's deck):

| Step bound | Droop | Settling | Overshoot | Run time alone |
|---|---|---|---|---|
| 0.25 ns | 172.72 mV | 56.4 ns | 92.40 mV | 366 s |
| 0.5 ns | 172.42 mV | 55.8 ns | 92.40 mV | 254 s |
| 1 ns | 171.53 mV | 53.5 ns | 92.46 mV | 156 s |
| 2 ns | 170.44 mV | 49.6 ns | 92.58 mV | 69 s |

The load step, which holds the locked droop row, therefore runs at 1 ns and reads 1.2 mV under the 0.25 ns figure. The step-size, burst and clocked testbenches run at 2 ns and read about 2 mV low, which their margins to 200 mV absorb. The whole-circuit run gave the same figures at 10 ns as at 2 ns on the schematic at ff_hot.
