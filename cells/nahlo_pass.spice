* Nahlo pass device
.subckt nahlo_pass VIN PG VOUT ADP PD VSS

* Source follower in two halves
* W/L 4000 in all keeps the frozen-gate Vgs swing from 105 uA to 5 mA small
* The kit's bins stop at about 1 mm of width an instance, so the fingers are split
XMNP1 VIN PG VOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=50 ad=145 as=150.8 pd=1014 ps=1055
XMNP2 VIN PG VOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=50 ad=145 as=150.8 pd=1014 ps=1055

* Sense device at 1/500 of the pass fingers
XMNS ADP PG VOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Gate capacitor, sets the dominant pole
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
XMPDN PG PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Estimated wire loads
CWPG PG VSS 100f
CWVO VOUT VSS 200f
.ends nahlo_pass
