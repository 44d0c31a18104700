* Nahlo bench supplies and output load

* Supplies through 1 ohm
Vvin vin_s 0 {vdd}
Rvin vin_s vin 1
Vvpump vpump_s 0 {vpump}
Rvpump vpump_s vpump 1

* Reference through 10 kohm
Vvref vref_s 0 1.8
Rvref vref_s vref 10k

* Bias current from its own supply, so it stays out of the supply currents
Vbsup bsup 0 5
Iibias bsup ibias 20u

* Output decoupling
XCOUT vout 0 sky130_fd_pr__cap_mim_m3_1 w=316 l=316
