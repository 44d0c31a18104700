# Input pair offset from drain-induced threshold shift

With MNR, MNC, MPR, MPC and both fold mirrors at L = 0.5 um, VOUT sat 27 mV above VREFB at ff, 125 C (50 uA load, ideal reference and bias). The operating point showed MNC carrying 2.3 times the MNR current at equal Vgs. MNR is a diode with about 0.6 V across it, while MNC has about 3 V (its drain is one Vsg below VPUMP), and a 0.5 um nfet_g5v0d10v5 in weak inversion changed its current by 3.6 times between those two drain voltages at 125 C. The fold mirrors added a factor of 2.4 the same way.

Fix: the input pair and both fold mirrors use L = 1 um at the same W/L (the shift falls to 1.14 times for the nfet and 1.2 times for the pfet). The offset at ff, 125 C fell to 8 mV. The larger gate area costs about 15 mV of droop at tt, because MNC's gate couples VOUT into VGN (see droop-ff-hot.md).
