* Nahlo reference buffer
.subckt nahlo_refbuf VREF VFB VREFB TAIL PD VPUMP VSS

* Input pair
XMREF MIR VREF TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=120 l=12 nf=4 ad=17.4 as=26.1 pd=121.2 ps=181.7 $ W/L 10 at 10 uA, gm/ID 12.6 at tt
XMFB VREFB VFB TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=120 l=12 nf=4 ad=17.4 as=26.1 pd=121.2 ps=181.7 $ L 12 for gm/gds near 1700 at 125 C

* Mirror load
* The load runs in strong inversion because the PMOS Early voltage grows with overdrive, and
* the larger Vsg also lowers the Vds difference that sets the systematic offset.
XMPD MIR MIR VPUMP VPUMP sky130_fd_pr__pfet_g5v0d10v5 w=8 l=6 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 7.5 uA a square at 10 uA, strong inversion for a high Early voltage
XMPO VREFB MIR VPUMP VPUMP sky130_fd_pr__pfet_g5v0d10v5 w=8 l=6 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMPD

* Power-down clamp
XMSW VREFB PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ empties 20 pF from 1.8 V in under 200 ns

* Hold and soft-start capacitor, 20 pF
XC1 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC3 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC4 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC5 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC6 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC7 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC8 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC9 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC10 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC11 VREFB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Estimated wire load
CWMIR MIR VSS 50f
.ends nahlo_refbuf
