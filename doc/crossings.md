# Corner crossings

This file is written by `tools/crossings.sh`, which ran `signoff run crossings/nahlo_crossings.toml` on commit ef7c3c6. Every figure below comes from the core (`nahlo_pass`, `nahlo_cgpair` and `nahlo_mirror`) extracted from its layout for capacitance, with the bias and the reference buffer from their schematics. None comes from the model. The status column says "on the schematic" for every transistor-level run, extracted or not.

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
| Untrimmed DC error against the reference, 50 uA to 5 mA | at least -30, at most 30 | 6.588 | mV | ff_hot_high_rc vdd=3.6 | -4.6947 | 6.588 | met on the schematic |
| Untrimmed DC error against the reference, 50 uA to 5 mA, VIN 2.05 V | at least -30, at most 30 | -5.5292 | mV | ff_hot_low_vin | -5.5292 | 0.5467 | met on the schematic |
| Reference buffer phase margin in unity gain | at least 60 | 94.006 | deg | ss_cold_low_rc | 94.006 | 96.941 | met on the schematic |
| Regulation loop phase margin, 50 uA to 5 mA | at least 45 | 62.394 | deg | ss_cold_low_rc iload=5e-05 | 62.394 | 75.28 | met on the schematic |
| Droop, 50 uA to 5 mA step | at most 200 | 172.29 | mV | ss_hot vdd=3.6 | 109.4 | 172.29 | met on the schematic |
| Droop, 50 uA to 5 mA step, VIN 2.05 V | at most 200 | 164.67 | mV | ff_hot_low_vin | 164.67 | 164.67 | met on the schematic |
| Settling to within 18 mV of final after the step | at most 200 | 139.7 | ns | ss_hot vdd=3.6 | 15.852 | 139.7 | met on the schematic |
| Settling to within 18 mV of final after the step, VIN 2.05 V | at most 200 | 95.531 | ns | ff_hot_low_vin | 95.531 | 95.531 | met on the schematic |
| Overshoot, 5 mA to 50 uA release | at most 200 | 127.4 | mV | ss_hot vdd=3.6 | 53.708 | 127.4 | met on the schematic |
| Overshoot, 5 mA to 50 uA release, VIN 2.05 V | at most 200 | 99.19 | mV | ff_hot_low_vin | 99.19 | 99.19 | met on the schematic |
| Recovery to within 18 mV of final after the release | at most 2 | 0.32092 | us | ss_hot vdd=3.6 | 0.035209 | 0.32092 | met on the schematic |
| Recovery to within 18 mV of final after the release, VIN 2.05 V | at most 2 | 0.12623 | us | ff_hot_low_vin | 0.12623 | 0.12623 | met on the schematic |
| Whole circuit, settled output error in each phase | at least -30, at most 30 | 6.588 | mV | ff_hot_high_rc | -5.5292 | 6.588 | met on the schematic |
| Power-down release to within 18 mV of final | at most 20 | 13.453 | us | ss_cold_low_rc | 10.765 | 13.453 | met on the schematic |
| Output at the end of each power-down phase | at most 100 | 0.61548 | mV | ff_hot_high_rc | 0.11635 | 0.61548 | met on the schematic |
| Current from VIN at the end of each power-down phase | at most 1 | 0.54308 | uA | ff_hot_high_rc | 0.00024817 | 0.54308 | met on the schematic |
| Current from VPUMP at the end of each power-down phase | at most 1 | 0.27256 | uA | ff_hot_high_rc | 0.046574 | 0.27256 | met on the schematic |
