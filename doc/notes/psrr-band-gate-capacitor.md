# Rejection band, attempt 1: larger gate capacitor

Each attempt was made in scratch runs on the schematic of an intermediate design, with MNS at 1/250 of MNP, a 16 uA bleed and a 4 pF CC, whose worst of the band was 22.9 dB at 50 uA and 22.6 dB at 5 mA (ff_hot, VIN 2.3 V). Its phase margin at 50 uA was 63.1 to 66.4 degrees, and at ff_hot the step drooped 168 mV and settled in 140 ns at VIN 3.6 V, 159 mV and 166 ns at VIN 2.3 V. The droop had to stay under 174 mV on the schematic to keep the extracted droop within the margin of the design.

## Larger C_G

Doubling C_G halves the Cgd share on PG. It raised every 50 uA figure by 2.3 to 3.2 dB and met 25 dB at 50 uA everywhere, but it moved the 5 mA figure at ff_hot, VIN 2.3 V by only 0.3 dB. This confirms that the drain conductance of MNP, not Cgd, limits the 5 mA band at low VIN. The crossover at 50 uA fell to 0.31 to 0.39 MHz and the phase margin rose by 8 to 10 degrees. The droop rose by 8.4 mV to 177 mV, because the boost charge now lands on twice the gate capacitance, and the gate capacitor takes twice its area. It is not kept.

| Corner | VIN | Load | Intermediate design | Attempt |
|---|---|---|---|---|
| tt | 3.3 V | 50 uA | 26.7 dB | 29.9 dB |
| ss_cold | 2.3 V | 50 uA | 24.5 dB | 26.9 dB |
| ff_hot | 3.6 V | 50 uA | 25.9 dB | 29.2 dB |
| ff_hot | 2.3 V | 50 uA | 22.9 dB | 25.2 dB |
| tt | 3.3 V | 5 mA | 25.2 dB | 27.4 dB |
| ss_cold | 2.3 V | 5 mA | 24.8 dB | 25.6 dB |
| ff_hot | 3.6 V | 5 mA | 24.1 dB | 26.4 dB |
| ff_hot | 2.3 V | 5 mA | 22.6 dB | 22.9 dB |
