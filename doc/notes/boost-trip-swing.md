# Droop boost: trip-node swing

The first cut of the droop boost brought the droop at ff_hot (VIN 3.6 V) only from 232 to 214 mV. Each figure below is one `load_step` run at ff_hot, VIN 3.6 V, on the schematic with current probes in a scratch copy of `nahlo_mirror`.

## Cause

In the first cut the feed MFEED (twice the 2 uA sink) sourced straight into TRIP, so at rest it sat in triode and held TRIP 57 mV under VPUMP. The boost then had to pull TRIP down about 0.9 V before the trip diode MTD conducted. The detector reached 20 uA 10 ns after the edge, but MTD carried nothing until 11 ns, and the VOUT minimum came at 13 ns. Two things slowed TRIP:

- The feed's drain and its gate-drain charge (80 um of L 4 um in triode) discharged into TRIP through the cascode, so the feed gave 10 uA during the trip instead of its 4 uA.
- The 5 V detector has n near 2 at 125 C, so a 62 mV fall of SENSE only raised its current 2.4 times.

## Attempts

| Change | Droop | Boost current at rest |
|---|---|---|
| First cut: CC 2.5 pF, sink 2 uA, 5 V detector, feed into TRIP | 214 mV | under 1 nA |
| MBST at 20 um or 80 um | 214, 220 mV | |
| CC 5 pF | 207 mV | |
| Feed at 1.5 times the sink | 209 mV | |
| Feed behind a triode PMOS of W/L 0.5/2 (MFC) | 204 mV | |
| MFC at W/L 0.5/4, TRIP parked 0.3 V under VPUMP | 195 mV | 36 nA |
| MFC at W/L 0.5/6 | 187 mV | 0.33 uA, VOUT 3 mV high |
| MFC at W/L 0.5/8 | 178 mV | 2.2 uA, VOUT 19 mV high |
| MFC 0.5/4 with a thin-oxide detector (nfet_01v8) | 181 mV | 36 nA |
| plus CC 4 pF | 175 mV | |
| plus sink 4 uA, feed 8 uA, MFC 0.5/2 (schematic) | 163 mV | 33 nA |

The resistor MFC trades the droop against the boost current at rest, because it sets how far under VPUMP TRIP is parked: at W/L 0.5/8 the boost fed 2.2 uA into PG at rest and VOUT settled 19 mV high. The value in the schematic keeps the drop across MFC at the sink current times its resistance, so doubling the sink current with half the length keeps the same rest point.

## Fix

MFC (W/L 0.5/2, about 0.3 V at the 4 uA sink) parks TRIP under VPUMP and keeps the feed's capacitance off TRIP, the detector is a thin-oxide nfet_01v8 whose drain the cascode MDCAS holds near 1.5 V, CC is 4 pF, and the sink is 4 uA against an 8 uA feed. The droop is 163 mV at ff_hot (schematic, `signoff run signoff/nahlo.toml` at commit 6bdce37), and the trip diode sees 212 to 222 mV at rest over 30 mismatch samples at ss_cold with VPUMP at 5.5 V, against the 500 mV of the row `boost_off_mismatch`.

The review of this boost later replaced the thin-oxide detector by a native 5 V device and widened MFC to 0.7 um, which cost about 7 mV of droop at ff_hot (`detector-rating.md`).
