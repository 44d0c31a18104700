# Rejection band, attempt 3: longer pass device with a wider sense device

Each attempt was made in scratch runs on the schematic of an intermediate design, with MNS at 1/250 of MNP, a 16 uA bleed and a 4 pF CC, whose worst of the band was 22.9 dB at 50 uA and 22.6 dB at 5 mA (ff_hot, VIN 2.3 V). Its phase margin at 50 uA was 63.1 to 66.4 degrees, and at ff_hot the step drooped 168 mV and settled in 140 ns at VIN 3.6 V, 159 mV and 166 ns at VIN 2.3 V. The droop had to stay under 174 mV on the schematic to keep the extracted droop within the margin of the design.

## Longer pass device with a wider sense device

MNS widened from 8 to 16 um at 0.75 um restores the 5 mA error-stage current at low VIN. At ff_hot, VIN 2.3 V, MNS carries 57 uA at 5 mA, the crossover returns to 10.1 MHz with 68.3 degrees of phase margin, and the 5 mA figure there rose to 26.5 dB. Every corner now meets the aim, with at least 3 dB to spare at 50 uA and 1.5 dB at 5 mA.

The phase margin at 50 uA is 63.6 to 67.6 degrees, and the droop at ff_hot is 172 mV at VIN 3.6 V and 169 mV at VIN 2.3 V. The quiescent current at tt rose from 88.6 to 93.0 uA, the DC error at 5 mA (ff_hot, VIN 2.3 V) moved from -5.3 to -6.5 mV, and the rejection from VPUMP at 1 MHz rose by about 0.7 dB. Settling is the cost that fails. It rose to 195 ns at ff_hot, VIN 3.6 V, and to 212 ns at VIN 2.3 V, over the 200 ns limit. After the step VOUT follows VREFB, which the step lifts 24 mV above its final value (21 mV in the intermediate design) and which recovers with a time constant near 300 ns through the reference buffer and its 20 pF hold. The larger adaptive current and the 10 mV larger droop at VIN 2.3 V carry that tail past the 18 mV band. Note that the intermediate design already peaks at 17.5 mV after the step at ff_hot, VIN 3.6 V, just inside the band.

| Corner | VIN | Load | Intermediate design | Attempt |
|---|---|---|---|---|
| tt | 3.3 V | 50 uA | 26.7 dB | 30.8 dB |
| ss_cold | 2.3 V | 50 uA | 24.5 dB | 29.8 dB |
| ff_hot | 3.6 V | 50 uA | 25.9 dB | 30.1 dB |
| ff_hot | 2.3 V | 50 uA | 22.9 dB | 28.0 dB |
| tt | 3.3 V | 5 mA | 25.2 dB | 31.5 dB |
| ss_cold | 2.3 V | 5 mA | 24.8 dB | 30.3 dB |
| ff_hot | 3.6 V | 5 mA | 24.1 dB | 30.2 dB |
| ff_hot | 2.3 V | 5 mA | 22.6 dB | 26.5 dB |

## Narrower sense devices at L 0.75 um

The settling at VIN 2.3 V was then traded against the sense width in further scratch runs on the schematic at ff_hot, with MNP at L 0.75 um and the rest of the intermediate design.

| MNS at L 0.75 um | Worst at 50 uA (VIN 2.3 V) | Worst at 5 mA (VIN 2.3 V) | Droop, VIN 3.6 V | Settling, VIN 2.3 V | Mean error, 5 MHz clocked load |
|---|---|---|---|---|---|
| 10 um | 27.6 dB | 24.5 dB | 174.7 mV | 158 ns | 17.2 mV |
| 12 um | 27.8 dB | 25.1 dB | 173.8 mV | 178 ns | 13.1 mV |
| 14 um | 27.9 dB | 25.8 dB | 172.9 mV | 196 ns | 10.1 mV |

Each width meets the band at 5 mA only where its settling nears 200 ns, and every one droops 173 to 175 mV on the schematic, 4 to 6 mV above the intermediate design. With the 4 mV that extraction adds, none keeps the droop within 174.2 mV, the 12.9% margin that the design holds. The attempt is not kept.
