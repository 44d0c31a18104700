# Rejection band, attempt 2: longer pass device

Each attempt was made in scratch runs on the schematic of an intermediate design, with MNS at 1/250 of MNP, a 16 uA bleed and a 4 pF CC, whose worst of the band was 22.9 dB at 50 uA and 22.6 dB at 5 mA (ff_hot, VIN 2.3 V). Its phase margin at 50 uA was 63.1 to 66.4 degrees, and at ff_hot the step drooped 168 mV and settled in 140 ns at VIN 3.6 V, 159 mV and 166 ns at VIN 2.3 V. The droop had to stay under 174 mV on the schematic to keep the extracted droop within the margin of the design.

## Longer pass device

Going from L 0.5 to 0.75 um at the same width attacks the drain conductance while Cgd stays at 0.67 pF. At ff_hot, VIN 2.3 V and 5 mA, each half now has gm 22.7 mS against gds 0.76 mS, and the low-frequency PG response fell from -23.4 to -29.5 dB. MNS takes the same length so that it still tracks MNP. Every 50 uA figure met the aim with at least 2.5 dB to spare, and so did every 5 mA figure except ff_hot, VIN 2.3 V, at 23.9 dB.

There the loop set the limit. MNS at 0.75 um lost most of its excess current and carries 28 uA at 5 mA, so MNC and MPC fell to 16 uA and the 5 mA crossover fell from 10.0 to 5.8 MHz. At 10 MHz the loop now amplifies the open-loop path by 1.2 dB, where it attenuated it by 1.1 dB before. The phase margin at 50 uA is unchanged within 1 degree. The droop rose to 176 mV, because W/L fell to 2667 and Cgs grew (the gate capacitance of each half went from 0.79 to 1.34 pF at 5 mA). It is not kept.

| Corner | VIN | Load | Intermediate design | Attempt |
|---|---|---|---|---|
| tt | 3.3 V | 50 uA | 26.7 dB | 30.4 dB |
| ss_cold | 2.3 V | 50 uA | 24.5 dB | 29.4 dB |
| ff_hot | 3.6 V | 50 uA | 25.9 dB | 29.7 dB |
| ff_hot | 2.3 V | 50 uA | 22.9 dB | 27.5 dB |
| tt | 3.3 V | 5 mA | 25.2 dB | 29.1 dB |
| ss_cold | 2.3 V | 5 mA | 24.8 dB | 27.5 dB |
| ff_hot | 3.6 V | 5 mA | 24.1 dB | 28.0 dB |
| ff_hot | 2.3 V | 5 mA | 22.6 dB | 23.9 dB |
