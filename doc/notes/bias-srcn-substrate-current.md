# SRCN current from impact ionization

The SRCN pin of nahlo_bias sits one PMOS Vsg below VPUMP and reaches 4.55 V at ff, 125 C in the full regulator. With SRCN driving the drain of the self-cascode's upper device directly, the sink read 3.8% high at 4.3 V and 5.9% high at 4.6 V (ff, 125 C), while the lower device's current rose by under 1%. The difference was the substrate current of the upper device, which the model counts in the drain current and which grows steeply with Vds (8 nA at 3.5 V, 79 nA at 4.5 V). Longer upper devices (L = 3 and 4 um) changed it by under half a percent.

Fix: a diode-connected nfet_g5v0d10v5 (12/2 um) in series with the SRCN leg takes 1.37 to 1.55 V of the drop, because its source sits above 2 V and its body at VSS. The self-cascode still sets the current. SRCN is now within 1% of 2 uA from 3.0 to 4.6 V at every corner. The lowest SRCN voltage in the full regulator, 3.21 V at ss, -40 C, leaves 1.76 V on the upper device's drain. At ff, 125 C with a 50 uA load, VREFB moved 2.4 mV closer to VREF, because the MNR feed carries the SRCN current.
