# Model droop against the transistors

The first working model drooped 92.9 mV against 133.2 mV for the transistors at tt, VIN 3.3 V, an error of -30% against the specification's 20%. Every figure here comes from `python3 -m nahlo.model` on the extracted core (bias and buffer as schematics), run by hand in a scratch folder or by `signoff sim` on the `model` bench. The burst columns compare the model with a transistor run of the first 4 us of the same burst at tt, made by hand outside the bench.

| Attempt | Change | Droop error tt | ss_cold | ff_hot | Burst at tt, model against transistors |
|---|---|---|---|---|---|
| 1 | Drive table with the adaptive bias free, one boost lag | -30.2% | not run | not run | not run |
| 2 | Adaptive bias held at rest in the drive bench | -15.5% | -16.4% | -11.5% | not run |
| 3 | Second equal lag on the boost | -2.6% | -4.4% | +3.0% | droop 115 against 126 mV, highest VOUT +140 against +77 mV |
| 4 | Drive tables at two adaptive levels, a mirror pole for each side | -2.4% | not run | not run | droop 115 against 126 mV, highest VOUT +135 against +77 mV |
| 5 | Trip node as a charge, in place of the two lags | -0.6% | -4.0% | -1.0% | droop 121 against 126 mV, highest VOUT +77 against +77 mV |
| 6 | Gate hold, adaptive bias and PG at the measured 5 mA point, Cgd, per-side mirror poles through two points, PG bounds, a scale for each table (review M5 to M11) | -0.3% | -3.3% | -1.0% | at ff_hot on the final burst, droop 157.0 against 159.1 mV over its first 1.5 us |

## Drive table overstated by the adaptive bias

Cause: the drive bench held PG and swept VOUT with the sense device's current free to follow the pass current. Lowering VOUT by 100 mV raises the pass current to 1.1 mA, and MPA then adds 2.2 uA to the 2 uA replica bias, which doubles the current that MNC delivers to PG. The AC response of the drive showed the same thing as a pole-zero pair below 3 MHz, where the gain falls to half. The adaptive bias settles over a few hundred nanoseconds, so it does not act within the 10 ns of a droop.

Fix: the drive bench takes the sense device's drain from a source at its rest voltage and feeds MPA its rest current from a current source, so the table gives the drive of a fast step. A second sweep with MPA fed the current of a 5 mA load gives a second table, and the model moves between the two as its own adaptive current, the pass current over the sense ratio through the measured pole (0.4 MHz at tt), follows the load.

## Boost acting early, then too long

Cause: the model's boost first followed its static table through one lag at the pole measured just past the trip point (67 MHz at tt). In the schematic the trip node first has to leave the level where MFC parks it, about 0.23 V under VPUMP, before MBST conducts. A SENSE step of 60 mV in the block bench gave half the boost current after 7.4 ns, one of 40 mV after 19.7 ns and one of 90 mV after 3.5 ns, so the delay is a charge of about 110 to 160 fC on the trip node rather than a pole. The same steps fall back to half in 1.3 ns, because MTD discharges the node as soon as the detector lets go.

A second equal lag (attempt 3) gave the delay and a good droop, but it also stretched the end of the boost, so PG took about 180 mV more than in the schematic after the droop and VOUT rose 120 mV above its rest value at tt. In a burst this showed as a VOUT riding 10 to 30 mV high.

Fix: the trip node is a state of the model, charged by the detector current against a feed that saturates at the trip current and against MTD, whose current MBST copies into PG. The trip current and the MBST ratio come from the static SENSE sweep. The node's charge and MTD's swing are fitted to the boost pole just past the trip point and to the half time of the SENSE step. The turn-off then follows from MTD's own current, with no parameter of its own.

## Mirror pole fit at the slow, cold corner

The run on commit f323629 failed at ss_cold, where the fit of the mirror pole at the 200 mV fall left 20% of the response unexplained. Below about 3 MHz the gate hold lets VGN follow VOUT, so the drive falls to 0.62 of its DC value before the mirror pole near 400 MHz, and one pole with a feedthrough capacitance cannot follow both. The fit now takes the fitted gate hold as a known factor in series with the pole, as the model has it, and every pole fits at all three corners.

## Operating point of the first model

The model's operating point did not converge, with a singular matrix at VOUT, because the tables held their end values, so at the first iteration (VOUT at 0 V) nothing in the model had a conductance at VOUT. The tables now continue past their ends in a straight line.

## Operating point at ff_hot after the adaptive-bias change

With MNS at 1/286 of MNP the `model` bench failed at ff_hot on commit b36af04 (`signoff sim signoff/nahlo.toml model`). The model's first Newton step for the operating point of `model_step.sp` found a singular matrix at its internal PG node, and ngspice reached the right point only by gmin stepping. The bench counts any line with "singular" as a failure, so no model row was measured there. tt and ss_cold passed, with the droop within -0.3% and -3.3% of the transistors. The step and burst decks of the model now set `.nodeset v(vout)={vout_rest}`, so the first iteration starts at the rest output, where the pass device and the tables have their working conductances, and the operating point converges directly.

## Choice of the model fault

The first candidate for the fault that moves a model figure drew the sense sink with one unit finger instead of four. At ff_hot it raised the transistors' droop to 208.8 mV, but the model's burst droop only to 190.5 mV, under the 200 mV limit, so it was not planted. The planted fault takes the sink's gates from PD (`tests/faults/sense_sink_gate_on_pd.patch`). At first it was aimed at the row `model_burst_droop`. With it the slow, cold corner's boost still reached 10 uA, 295 mV into the SENSE sweep, where the boost line could not be fitted, so the bench failed there and signoff did not count the catch. The bench now treats a boost that needs more than 200 mV of SENSE drop as none, and the fault is aimed at the own row `model_boost_peak`. In the run on commit 1eb20b3 it gave, at ff_hot, a peak boost current of 0 against the row's 500 uA, a burst droop of 218.1 mV, and a model droop of 230.3 mV against 231.7 mV for the transistors.
