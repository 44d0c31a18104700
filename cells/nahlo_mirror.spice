* Nahlo fold mirrors and adaptive bias
.subckt nahlo_mirror VPUMP MIRP MIRN PG VOUT VGN SRCN ADP ADPN VSS

* PMOS fold mirror, charges PG from MNC
* L is 1 um to hold the 1:1 ratio with 2 V between the diode and PG
XMPD MIRP MIRP VPUMP VPUMP sky130_fd_pr__pfet_g5v0d10v5 w=200 l=1 nf=10 ad=34.8 as=34.8 pd=243.5 ps=243.5 $ gm/ID 6.6 at the 400 uA peak (2 uA/um)
XMPO PG MIRP VPUMP VPUMP sky130_fd_pr__pfet_g5v0d10v5 w=200 l=1 nf=10 ad=34.8 as=34.8 pd=243.5 ps=243.5 $ matches XMPD, Kp = 1

* NMOS fold mirror, discharges PG from MPC
XMND MIRN MIRN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 nf=5 ad=17.4 as=17.4 pd=121.7 ps=121.7 $ gm/ID 7.3 at the 400 uA peak (4 uA/um)
XMNO PG MIRN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 nf=5 ad=17.4 as=17.4 pd=121.7 ps=121.7 $ matches XMND, Kn = 1

* Output sink, a copy of MPC's current into VOUT
* The follower cannot sink, so after a release only this copy, the load and the bleed remove the
* output charge. At rest it replaces 30 uA of the bleed. L is 0.5 um to keep the gate load on MIRN
* near MND's own, because at 1 um the settling at ff_hot grew to 258 ns.
XMNX VOUT MIRN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=10 ad=34.8 as=34.8 pd=243.5 ps=243.5 $ W/L 4 times MND, but at L 0.5 it carries about 11 times MND's current, 29 uA at rest at tt

* Replica feed into MNR
* L is 4 um because MPF sits 1 to 1.5 V deeper than MPB, and its surplus flows into VREFB
XMPB SRCN SRCN VPUMP VPUMP sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/ID 12.1 at 2 uA (0.1 uA/um)
XMPF VGN SRCN VPUMP VPUMP sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches XMPB

* Adaptive bias from the sense device
* MPA1 adds Ipass/N to the MNR feed and MPA2 sends the same to the NMOS half in the bias.
* L is 4 um because the two copies land 2 V apart, and their difference loads the buffer.
XMPA ADP ADP VPUMP VPUMP sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ gm/ID 5.9 at 20 uA, the MNS current at 5 mA
XMPA1 VGN ADP VPUMP VPUMP sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches XMPA
XMPA2 ADPN ADP VPUMP VPUMP sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches XMPA

* Estimated wire loads
CWMP MIRP VSS 50f
CWMN MIRN VSS 50f
.ends nahlo_mirror
