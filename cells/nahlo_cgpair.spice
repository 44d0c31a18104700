* Nahlo common-gate input pair
.subckt nahlo_cgpair VREFB VOUT VGN VGP MIRP MIRN PD VSS

* NMOS half, senses a fall of VOUT
* L is 1 um because at 0.5 um the drain-induced shift between the diode and MNC gave 25 mV of
* offset at ff, 125 C. Each device is two 1000 um instances, the widest that one model bin takes.
XMNR1 VGN VGN VREFB VSS sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=1 nf=50 ad=145 as=150.8 pd=1014 ps=1055 $ half of MNR, sized as MNC
XMNR2 VGN VGN VREFB VSS sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=1 nf=50 ad=145 as=150.8 pd=1014 ps=1055 $ half of MNR
XMNC1 MIRP VGN VOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=1 nf=50 ad=145 as=150.8 pd=1014 ps=1055 $ gm/ID 20.4 at the 400 uA peak (0.2 uA/um), near weak inversion
XMNC2 MIRP VGN VOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=1 nf=50 ad=145 as=150.8 pd=1014 ps=1055 $ half of MNC, 1 nA/um at the 2 uA rest

* PMOS half, senses a rise of VOUT
* Each device sits in its own n-well tied to its source, so neither sees body effect
XMPR1 VGP VGP VREFB VREFB sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=1 nf=50 ad=145 as=150.8 pd=1014 ps=1055 $ half of MPR, sized as MPC
XMPR2 VGP VGP VREFB VREFB sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=1 nf=50 ad=145 as=150.8 pd=1014 ps=1055 $ half of MPR
XMPC1 MIRN VGP VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=1 nf=50 ad=145 as=150.8 pd=1014 ps=1055 $ gm/ID 16 at the 400 uA release peak (0.2 uA/um)
XMPC2 MIRN VGP VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1000 l=1 nf=50 ad=145 as=150.8 pd=1014 ps=1055 $ half of MPC

* Power-down clamps
* Grounding VGN stops MNC from carrying the load from VPUMP as a second follower
XMSN VGN PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ discharges 5 pF well inside the 1 us PD edge budget
XMSP VGP PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMSN

* Gate hold capacitors
* MNC's and MPC's gates couple VOUT into VGN and VGP, and the disturbance then reaches VREFB
* through MNR and MPR. 5 pF holds both gates through a step. More slows the release from
* power-down, because only the 2 uA feed charges VGN.
XCHN VGN VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF
XCHP VGP VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF
.ends nahlo_cgpair
