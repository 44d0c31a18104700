# Corner crossings

This file is written by `tools/crossings.sh`, which ran `signoff run crossings/nahlo_crossings.toml` on commit d688d70. Every figure below comes from the core (`nahlo_pass`, `nahlo_cgpair` and `nahlo_mirror`) extracted from its layout for capacitance, with the bias and the reference buffer from their schematics. None comes from the model. The status column says "on the schematic" for every transistor-level run, extracted or not.

The shortest testbench of each block (`dc`, `refbuf_loop`, `loop`, `load_step` and `function`) and the clocked load at 5 MHz (`clocked`, at VIN 2.3 and 3.6 V) were run once at the crossings of the specified ranges that the CI corners do not reach. The `offset`, `psrr`, `dropout`, `iq` and `load_burst` testbenches were not run at these corners. Rows that name a VIN range run at VIN 2.3 and 3.6 V at every corner but ff_hot_low_vin, which runs at 2.05 V alone. The corners ss_cold_low_rc and ff_hot_high_rc put the resistors and capacitors of the kit at the opposite extreme to the transistors.

| Corner | Process | VIN (V) | VPUMP (V) | Temperature (C) | R and C |
|---|---|---|---|---|---|
| ss_hot | ss | 2.3 | 4.5 | 125 | high |
| ff_cold | ff | 3.6 | 5.5 | -40 | low |
| ss_cold_low_rc | ss | 2.3 | 4.5 | -40 | low |
| ff_hot_high_rc | ff | 3.6 | 5.5 | 125 | high |
| ff_hot_low_vin | ff | 2.05 | 4.5 | 125 | low |

The verdict of the run was SIGNOFF OPEN nahlo_crossings (not signed off): 1 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults (exit status 0). These corners are outside CI. A missed row fails the run unless `signoff/pending` lists it under `nahlo_crossings`. The design notes under `doc/notes/` give the cause of each miss.

## Results

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Untrimmed DC error against the reference, 50 uA to 5 mA | at least -30, at most 30 | -6.877 | mV | ss_hot vdd=2.3 | -6.877 | 6.0937 | met on the schematic |
| Untrimmed DC error against the reference, 50 uA to 5 mA, VIN 2.05 V | at least -30, at most 30 | -8.4473 | mV | ff_hot_low_vin | -8.4473 | -0.052182 | met on the schematic |
| Reference buffer phase margin in unity gain | at least 60 | 92.455 | deg | ss_cold_low_rc | 92.455 | 95.664 | met on the schematic |
| Regulation loop phase margin, 50 uA to 5 mA | at least 45 | 61.472 | deg | ss_cold_low_rc iload=5e-05 | 61.472 | 72.739 | met on the schematic |
| Droop, 50 uA to 5 mA step | at most 200 | 172.66 | mV | ss_hot vdd=3.6 | 103 | 172.66 | met on the schematic |
| Droop, 50 uA to 5 mA step, VIN 2.05 V | at most 200 | 160.87 | mV | ff_hot_low_vin | 160.87 | 160.87 | met on the schematic |
| Settling to within 18 mV of final after the step | at most 200 | 48.749 | ns | ff_hot_high_rc vdd=3.6 | 12.155 | 48.749 | met on the schematic |
| Settling to within 18 mV of final after the step, VIN 2.05 V | at most 200 | 42.725 | ns | ff_hot_low_vin | 42.725 | 42.725 | met on the schematic |
| Overshoot, 5 mA to 50 uA release | at most 200 | 111.84 | mV | ss_hot vdd=3.6 | 43.365 | 111.84 | met on the schematic |
| Overshoot, 5 mA to 50 uA release, VIN 2.05 V | at most 200 | 83.823 | mV | ff_hot_low_vin | 83.823 | 83.823 | met on the schematic |
| Recovery to within 18 mV of final after the release | at most 2 | 0.23577 | us | ss_hot vdd=3.6 | 0.018522 | 0.23577 | met on the schematic |
| Recovery to within 18 mV of final after the release, VIN 2.05 V | at most 2 | 0.06359 | us | ff_hot_low_vin | 0.06359 | 0.06359 | met on the schematic |
| Whole circuit, settled output error in each phase | at least -30, at most 30 | -8.4473 | mV | ff_hot_low_vin | -8.4473 | 6.0937 | met on the schematic |
| Power-down release to within 18 mV of final | at most 20 | 12.408 | us | ss_cold_low_rc | 9.7118 | 12.408 | met on the schematic |
| Output at the end of each power-down phase | at most 100 | 0.61653 | mV | ff_hot_high_rc | 0.093478 | 0.61653 | met on the schematic |
| Current from VIN at the end of each power-down phase | at most 1 | 0.54278 | uA | ff_hot_high_rc | 0.00023056 | 0.54278 | met on the schematic |
| Current from VPUMP at the end of each power-down phase | at most 1 | 0.28208 | uA | ff_hot_high_rc | 0.048617 | 0.28208 | met on the schematic |
| Mean output error against 1.8 V under a load clocked between 50 uA and 5 mA at 5 MHz | at least -30, at most 30 | 51.311 | mV | ss_hot fclk=5000000.0 vdd=3.6 | -1.01 | 51.311 | missed on the schematic |
| Mean output error against 1.8 V under a load clocked between 50 uA and 5 mA at 5 MHz, VIN 2.05 V | at least -30, at most 30 | 8.576 | mV | ff_hot_low_vin fclk=5000000.0 | 8.576 | 8.576 | met on the schematic |
