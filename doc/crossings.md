# Corner crossings

This file is written by `tools/crossings.sh`, which ran `signoff run crossings/nahlo_crossings.toml` on commit b83e692 with uncommitted changes under cells, benches, nahlo, crossings or tools. Every figure below comes from the schematic (transistors of the kit with junction areas and estimated wire loads). None comes from an extracted layout or from the model.

The shortest testbench of each block (`dc`, `refbuf_loop`, `loop`, `load_step` and `function`) was run once at the crossings of the specified ranges that the CI corners do not reach. The `offset`, `psrr`, `dropout`, `iq` and `load_burst` testbenches were not run at these corners. Rows that name a VIN range run at VIN 2.3 and 3.6 V at every corner but ff_hot_low_vin, which runs at 2.05 V alone. The corners ss_cold_low_rc and ff_hot_high_rc put the resistors and capacitors of the kit at the opposite extreme to the transistors.

| Corner | Process | VIN (V) | VPUMP (V) | Temperature (C) | R and C |
|---|---|---|---|---|---|
| ss_hot | ss | 2.3 | 4.5 | 125 | high |
| ff_cold | ff | 3.6 | 5.5 | -40 | low |
| ss_cold_low_rc | ss | 2.3 | 4.5 | -40 | low |
| ff_hot_high_rc | ff | 3.6 | 5.5 | 125 | high |
| ff_hot_low_vin | ff | 2.05 | 4.5 | 125 | low |

The verdict of the run was SIGNOFF PASS nahlo_crossings: 2 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults (exit status 0). These corners are outside CI and have no pending list, so every missed row fails the run. The design notes under `doc/notes/` give the cause of each miss.

## Results

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Untrimmed DC error against the reference, 50 uA to 5 mA | at least -30, at most 30 | 7.4328 | mV | ff_hot_high_rc vdd=3.6 | -3.956 | 7.4328 | met on the schematic |
| Untrimmed DC error against the reference, 50 uA to 5 mA, VIN 2.05 V | at least -30, at most 30 | -4.8121 | mV | ff_hot_low_vin | -4.8121 | 2.0606 | met on the schematic |
| Reference buffer phase margin in unity gain | at least 60 | 93.972 | deg | ss_cold_low_rc | 93.972 | 96.932 | met on the schematic |
| Regulation loop phase margin, 50 uA to 5 mA | at least 45 | 61.587 | deg | ss_cold_low_rc iload=5e-05 | 61.587 | 75.873 | met on the schematic |
| Droop, 50 uA to 5 mA step | at most 200 | 155.84 | mV | ff_hot_high_rc vdd=3.6 | 114.64 | 155.84 | met on the schematic |
| Droop, 50 uA to 5 mA step, VIN 2.05 V | at most 200 | 153.73 | mV | ff_hot_low_vin | 153.73 | 153.73 | met on the schematic |
| Settling to within 18 mV of final after the step | at most 200 | 93.577 | ns | ss_hot vdd=3.6 | 14.658 | 93.577 | met on the schematic |
| Settling to within 18 mV of final after the step, VIN 2.05 V | at most 200 | 21.436 | ns | ff_hot_low_vin | 21.436 | 21.436 | met on the schematic |
| Overshoot, 5 mA to 50 uA release | at most 200 | 126.83 | mV | ss_hot vdd=3.6 | 53.497 | 126.83 | met on the schematic |
| Overshoot, 5 mA to 50 uA release, VIN 2.05 V | at most 200 | 98.734 | mV | ff_hot_low_vin | 98.734 | 98.734 | met on the schematic |
| Recovery to within 18 mV of final after the release | at most 2 | 0.3123 | us | ss_hot vdd=3.6 | 0.033695 | 0.3123 | met on the schematic |
| Recovery to within 18 mV of final after the release, VIN 2.05 V | at most 2 | 0.11613 | us | ff_hot_low_vin | 0.11613 | 0.11613 | met on the schematic |
| Whole circuit, settled output error in each phase | at least -30, at most 30 | 7.4328 | mV | ff_hot_high_rc | -4.8121 | 7.4328 | met on the schematic |
| Power-down release to within 18 mV of final | at most 20 | 12.622 | us | ss_cold_low_rc | 10.061 | 12.622 | met on the schematic |
| Output at the end of each power-down phase | at most 100 | 0.61081 | mV | ff_hot_high_rc | 0.11729 | 0.61081 | met on the schematic |
| Current from VIN at the end of each power-down phase | at most 1 | 0.53797 | uA | ff_hot_high_rc | 1.3507e-05 | 0.53797 | met on the schematic |
| Current from VPUMP at the end of each power-down phase | at most 1 | 0.26911 | uA | ff_hot_high_rc | 0.04171 | 0.26911 | met on the schematic |
