# Pass device rejected by the model bins

The first netlist gave MNP as one instance of w=2000 with nf=100, and ngspice stopped with "could not find a valid modelname". The nfet_g5v0d10v5 bins are selected on the total width of an instance and end at about 1010 um, so no bin held a 2 mm device.

Fix: MNP is two instances of w=1000, nf=50 (20 um fingers), which is also how the layout splits it. Every other wide device (MNR, MNC, MPR, MPC) follows the same rule.
