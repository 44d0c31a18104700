# Droop boost: detector rating and rest margin

The independent review of the boost found two faults in the detector side. The figures are from the reviewer's schematic runs and from scratch runs of `load_step` and `offset` made for the fix.

## Detector above its rating

The first detector, MDET, was a thin-oxide nfet_01v8, chosen because it gave 14 mV less droop than a g5v0d10v5 device at ff_hot. Its gate is VREFB and its drain DETD. With VPUMP up and VIN absent, the adaptive bias pushes VREFB to 1.93 to 2.34 V over the corners, and on a 1 us VIN ramp at ff_hot the gate reached 2.36 V, the drain 2.99 V and the source 3.18 V. In normal operation DETD rose to 1.95 to 2.02 V after a release, because the cascode then carries only leakage and its source rises towards VGN less one threshold.

A g5v0d10v5 detector removes both, but the droop at ff_hot, VIN 3.6 V rose to 178.6 mV. A native 5 V device (nfet_05v0_nvt, w=50, l=1) gave 169.9 mV, and one of twice the width 171.3 mV. The native device is used.

## Rest margin at the wrong corner

The rest drop across MFC sets how close MTD sits to conduction. It is largest where MFC is weakest, at ss, 125 C with VPUMP at 4.5 V, where MTD's source-gate voltage reached 498 to 515 mV over 10 mismatch samples. The row `boost_off_mismatch` ran only at ss, -40 C with VPUMP at 5.5 V, where it read 211 to 222 mV, so it could not see this. MFC went from w=0.5 to w=0.7, which brings the worst of 30 samples to 388 mV at ss, 125 C, VPUMP 4.5 V, and the row now runs at both temperatures and both VPUMP ends. The wider MFC parks TRIP closer to VPUMP, and costs about 5 mV of droop at ff_hot.
