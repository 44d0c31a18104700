* Nahlo pass device
.subckt nahlo_pass VIN PG VOUT ADP PD VSS

* Source follower in two halves
* The kit's bins stop at about 1 mm of width an instance, so the fingers are split
XMNP1 VIN PG VOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=50 ad=145 as=150.8 pd=1014 ps=1055 $ gm/ID 14.8 at 5 mA (2.5 uA/um), Vgs step 203 mV from 105 uA at tt
XMNP2 VIN PG VOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=50 ad=145 as=150.8 pd=1014 ps=1055 $ half of MNP, W/L 4000 in all

* Sense device at 1/286 of the pass width
XMNS ADP PG VOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 1/286 of MNP; at 1/500 a 5 MHz clocked load held VOUT 35 mV high, at 1/250 VIN 2.3 V took the quiescent current past 100 uA

* Gate capacitor, sets the dominant pole
* 20 pF gives f_u 0.65 MHz at tt and 0.50 MHz at ff, 0.3 times the light-load output pole, with Cgd/C_G 1/33
XCG1 PG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCG2 PG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCG3 PG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCG4 PG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCG5 PG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCG6 PG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCG7 PG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCG8 PG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCG9 PG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCG10 PG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCG11 PG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Power-down pull-down on PG
XMPDN PG PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ empties 20 pF from 3 V in about 100 ns

.ends nahlo_pass
