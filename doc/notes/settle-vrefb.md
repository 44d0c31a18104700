# Settling tail from VREFB

With the real bias and buffer in place, settling after the 5 mA step grew from 136 ns (ideal reference stand-in) to 329 ns at ff_hot, VIN 3.6 V, against 200 ns (schematic, `load_step`).

Cause: the step disturbs VREFB in two ways. MNC's and MPC's gates couple the droop into VGN and VGP, and MNR and MPR carry that into VREFB, which dipped 25 mV. At 5 mA the two adaptive-bias copies also differ by about 0.5 uA, which shifts VREFB by 7 to 10 mV through the buffer's output resistance of 1/gm (13 to 17 kohm). The buffer's loop of about 0.4 MHz then moves VREFB to its new value with a time constant of several hundred nanoseconds, and VOUT follows it.

Fix: 5 pF of MIM from VGN and from VGP to VSS, and the buffer tail doubled to 20 uA (from 10 uA), which halves the buffer's output resistance. Settling at ff_hot fell to 176 ns at VIN 2.3 V and 146 ns at VIN 3.6 V. The quiescent current rose from 75 uA to 85 uA at tt, and the release from power-down at ss_cold slowed from 6.7 us to 13.9 us, because only the 2 uA feed charges VGN. A larger hold capacitor (10 pF) left VOUT unsettled at the first load step of `function` at ss_cold, 20 us after the release.

Trials on the way (ff_hot, VIN 2.3 and 3.6 V): 40 pF on VREFB alone gave 183 and 244 ns, and fewer or more adaptive-bias fingers (MNS at 1, 2, 8 or 12 um) made one VIN or the other worse.
