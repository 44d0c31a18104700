* Nahlo bias mirror
.subckt nahlo_bias IBIAS PD PDH TAIL SNKR SRCN SNKS BLEED ADPN VPUMP VSS

* Self-cascode reference, 20 uA
* Every mirror leg is a self-cascode of 1 uA fingers. The lower device sits in triode a few Ut
* below the upper one, so each output holds its current down to about 0.35 V with no cascode
* bias branch, and VPUMP is left unconnected.
XMREFL REFX IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=240 l=6 nf=20 ad=34.8 as=38.28 pd=245.8 ps=270.4 $ 1 uA a 12/6 finger, moderate inversion, long for matching
XMREFU IBIAS IBIAS REFX VSS sky130_fd_pr__nfet_g5v0d10v5 w=240 l=1.8 nf=20 ad=34.8 as=38.28 pd=245.8 ps=270.4 $ W/L 3.3 times the lower device, holds REFX at 55 to 85 mV

* Buffer tail, 20 uA
XMTAILL TAILX IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=240 l=6 nf=20 ad=34.8 as=38.28 pd=245.8 ps=270.4 $ 20 unit fingers
XMTAILU TAIL IBIAS TAILX VSS sky130_fd_pr__nfet_g5v0d10v5 w=240 l=1.8 nf=20 ad=34.8 as=38.28 pd=245.8 ps=270.4 $ 20 unit fingers

* PMOS replica sink, 2 uA
XMSNKL SNKX IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=6 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ 2 unit fingers
XMSNKU SNKR IBIAS SNKX VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=1.8 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ 2 unit fingers

* MNR feed diode sink, 2 uA
* SRCN sits up to 4.6 V, where the substrate current of XMSRCU would add 6% to the leg.
* XMSRCD, a diode in series, takes about 1.4 V of it and leaves the current to the self-cascode.
XMSRCL SRCX IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=6 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ 2 unit fingers
XMSRCU SRCD IBIAS SRCX VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=1.8 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ 2 unit fingers
XMSRCD SRCN SRCN SRCD VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ W/L 6 with its source above 2 V, Vgs 1.37 to 1.55 V

* Droop-boost sense sink, 4 uA
XMSNSL SNSX IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=48 l=6 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ 4 unit fingers, matched to the MNR feed leg that sets the trip feed
XMSNSU SNKS IBIAS SNSX VSS sky130_fd_pr__nfet_g5v0d10v5 w=48 l=1.8 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ 4 unit fingers

* Output bleed, 10 uA
* With the MNX sink in the mirror, the pass device carries about 95 uA at the 50 uA load.
* The larger adaptive bias raised MNX's rest current, most of all at VIN 2.3 V, so the bleed
* fell from 22 uA to hold the quiescent current under 100 uA over VIN at tt.
XMBLDL BLDX IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=120 l=6 nf=10 ad=17.4 as=20.88 pd=122.9 ps=147.48 $ 10 unit fingers
XMBLDU BLEED IBIAS BLDX VSS sky130_fd_pr__nfet_g5v0d10v5 w=120 l=1.8 nf=10 ad=17.4 as=20.88 pd=122.9 ps=147.48 $ 10 unit fingers

* Adaptive bias, ADPN copied 1:1 into SNKR
XMADPL ADPX ADPN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=48 l=6 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ 4 unit fingers, 6 uA each at the 24 uA of MNS at 5 mA and tt, up to 46 uA at ff_hot, VIN 2.3 V
XMADPU ADPN ADPN ADPX VSS sky130_fd_pr__nfet_g5v0d10v5 w=48 l=1.8 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ 4 unit fingers
XMADCL ADCX ADPN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=48 l=6 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ matches XMADPL
XMADCU SNKR ADPN ADCX VSS sky130_fd_pr__nfet_g5v0d10v5 w=48 l=1.8 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ matches XMADPU

* Power-down receiver
* PD comes from 1.8 V logic, so it is compared with a current rather than inverted on VPUMP.
* XMRXN must beat the 1 uA of XMRXP to pull PDB low. PDH is then a full VPUMP-swing copy of
* PD that drives every other clamp, so a valid low of 0.4 V leaves them at exactly 0 V.
* The pull-up is a bias copy, so it stops with the bias and the receiver draws nothing in
* power-down, and the bias itself is stopped by the raw PD (XMPDB) to avoid a deadlock.
XMRXP PDB SRCN VPUMP VPUMP sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half of MPB, 1 uA
XMRXN PDB PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 0.1 uA at 0.4 V, ff, 125 C; over 5 uA at 1.6 V, ss, -40 C
XMIVP PDH PDB VPUMP VPUMP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the clamp gates, about 1 pF
XMIVN PDH PDB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Power-down clamps
* The IBIAS current flows to VSS through XMPDB while PD is high.
XMPDB IBIAS PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ under 30 mV at 20 uA with PD at 1.6 V
XMPDA ADPN PDH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds ADPN low, the MPA copy stops with PG
.ends nahlo_bias
