# Load regulation from the adaptive-bias copies

With the adaptive-bias mirror MPA, MPA1 and MPA2 at L = 1 um, the DC error moved by 16 mV from 50 uA to 5 mA at VIN 2.3 V (tt). At 5 mA, MPA1 (drain at VGN, near 3 V) gave 21.2 uA and MPA2 (drain at ADPN, near 1 V) gave 22.9 uA. The extra 1.6 uA of PMOS replica current flows out of VREFB, and a unity-gain buffer has an output resistance of about 1/gm of its input pair, so VREFB and VOUT fell by the same amount.

Fix: the three MPA devices are 40/4 um. The error over load fell to within 4 mV at tt. Note that any imbalance between the two replica currents reaches VOUT through the buffer's output resistance, so the two copies must stay matched over the whole load range.
