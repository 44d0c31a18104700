# Corner crossings

This file is written by `tools/crossings.sh`, which ran `signoff run crossings/nahlo_crossings.toml` on commit 9841a03. Every figure below comes from the schematic (transistors of the kit with junction areas and estimated wire loads). None comes from an extracted layout or from the model.

The shortest testbench of each block (`dc`, `refbuf_loop`, `loop`, `load_step` and `function`) was run once at the crossings of the specified ranges that the CI corners do not reach. The `offset`, `psrr`, `dropout`, `iq` and `load_burst` testbenches were not run at these corners. Rows that name a VIN range run at VIN 2.3 and 3.6 V at ss_hot and ff_cold, and at 2.05 V alone at ff_hot_low_vin.

| Corner | Process | VIN (V) | VPUMP (V) | Temperature (C) | R and C |
|---|---|---|---|---|---|
| ss_hot | ss | 2.3 | 4.5 | 125 | high |
| ff_cold | ff | 3.6 | 5.5 | -40 | low |
| ff_hot_low_vin | ff | 2.05 | 4.5 | 125 | low |

The verdict of the run was SIGNOFF FAIL nahlo_crossings (not signed off): 1 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults (exit status 1). These corners are outside CI and have no pending list, so every missed row fails the run. The design notes under `doc/notes/` give the cause of each miss.

## Results

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Untrimmed DC error against the reference, 50 uA to 5 mA | at least -30, at most 30 | 5.3872 | mV | ff_cold vdd=3.6 | -4.0518 | 5.3872 | met on the schematic |
| Untrimmed DC error against the reference, 50 uA to 5 mA, VIN 2.05 V | at least -30, at most 30 | -4.802 | mV | ff_hot_low_vin | -4.802 | 1.0204 | met on the schematic |
| Reference buffer phase margin in unity gain | at least 60 | 92.847 | deg | ff_cold | 92.847 | 95.78 | met on the schematic |
| Regulation loop phase margin, 50 uA to 5 mA | at least 45 | 54.602 | deg | ff_cold iload=5e-05 | 54.602 | 75.093 | met on the schematic |
| Droop, 50 uA to 5 mA step | at most 200 | 233.01 | mV | ss_hot vdd=3.6 | 141.04 | 233.01 | missed on the schematic |
| Droop, 50 uA to 5 mA step, VIN 2.05 V | at most 200 | 225.46 | mV | ff_hot_low_vin | 225.46 | 225.46 | missed on the schematic |
| Settling to within 18 mV of final after the step | at most 200 | 221.4 | ns | ss_hot vdd=3.6 | 58.228 | 221.4 | missed on the schematic |
| Settling to within 18 mV of final after the step, VIN 2.05 V | at most 200 | 121.05 | ns | ff_hot_low_vin | 121.05 | 121.05 | met on the schematic |
| Overshoot, 5 mA to 50 uA release | at most 200 | 147.3 | mV | ss_hot vdd=3.6 | 74.949 | 147.3 | met on the schematic |
| Overshoot, 5 mA to 50 uA release, VIN 2.05 V | at most 200 | 127.06 | mV | ff_hot_low_vin | 127.06 | 127.06 | met on the schematic |
| Recovery to within 18 mV of final after the release | at most 2 | 1.1 | us | ss_hot vdd=3.6 | 0.42298 | 1.1 | met on the schematic |
| Recovery to within 18 mV of final after the release, VIN 2.05 V | at most 2 | 0.77998 | us | ff_hot_low_vin | 0.77998 | 0.77998 | met on the schematic |
| Whole circuit, settled output error in each phase | at least -30, at most 30 | 5.3872 | mV | ff_cold | -4.802 | 5.3872 | met on the schematic |
| Power-down release to within 18 mV of final | at most 20 | 12.129 | us | ss_hot | 9.6714 | 12.129 | met on the schematic |
| Output at the end of each power-down phase | at most 100 | 0.84926 | mV | ff_cold | 0.11729 | 0.84926 | met on the schematic |
| Current from VIN at the end of each power-down phase | at most 1 | 0.32702 | uA | ff_hot_low_vin | 2.5845e-05 | 0.32702 | met on the schematic |
| Current from VPUMP at the end of each power-down phase | at most 1 | 0.22554 | uA | ff_hot_low_vin | 0.042912 | 0.22554 | met on the schematic |
