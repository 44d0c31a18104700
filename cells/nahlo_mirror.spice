* Nahlo fold mirrors and adaptive bias
.subckt nahlo_mirror VPUMP MIRP MIRN PG VOUT VGN VREFB SRCN SENSE ADP ADPN PD VSS

* PMOS fold mirror, charges PG from MNC
* L is 1 um to hold the 1:1 ratio with 2 V between the diode and PG
XMPD MIRP MIRP VPUMP VPUMP sky130_fd_pr__pfet_g5v0d10v5 w=200 l=1 nf=10 ad=34.8 as=34.8 pd=243.5 ps=243.5 $ gm/ID 6.6 at the 400 uA peak (2 uA/um)
XMPO PG MIRP VPUMP VPUMP sky130_fd_pr__pfet_g5v0d10v5 w=200 l=1 nf=10 ad=34.8 as=34.8 pd=243.5 ps=243.5 $ matches XMPD, Kp = 1

* NMOS fold mirror, discharges PG from MPC
XMND MIRN MIRN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 nf=10 ad=17.4 as=17.4 pd=123.5 ps=123.5 $ gm/ID 7.3 at the 400 uA peak (4 uA/um)
XMNO PG MIRN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=1 nf=10 ad=17.4 as=17.4 pd=123.5 ps=123.5 $ matches XMND, Kn = 1

* Output sink, a copy of MPC's current into VOUT
* The follower cannot sink, so after a release only this copy, the load and the bleed remove the
* output charge. At rest it replaces 30 uA of the bleed. L is 0.5 um to keep the gate load on MIRN
* near MND's own, because at 1 um the settling at ff_hot grew to 258 ns.
XMNX VOUT MIRN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=20 ad=31.9 as=31.9 pd=226.4 ps=226.4 $ W/L 4 times MND, but at L 0.5 it carries about 11 times MND's current, 29 uA at rest at tt

* Replica feed into MNR
* L is 4 um because MPF sits 1 to 1.5 V deeper than MPB, and its surplus flows into VREFB
XMPB SRCN SRCN VPUMP VPUMP sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ gm/ID 12.1 at 2 uA (0.1 uA/um)
XMPF VGN SRCN VPUMP VPUMP sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches XMPB

* Adaptive bias from the sense device
* MPA1 adds Ipass/N to the MNR feed and MPA2 sends the same to the NMOS half in the bias.
* L is 4 um because the two copies land 2 V apart, and their difference loads the buffer.
XMPA ADP ADP VPUMP VPUMP sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ gm/ID near 6 at the 24 uA that MNS carries at 5 mA, tt, VIN 3.3 V
XMPA1 VGN ADP VPUMP VPUMP sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ matches XMPA
XMPA2 ADPN ADP VPUMP VPUMP sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ matches XMPA

* Droop boost, sense side
* CC differentiates a fall of VOUT onto SENSE, which the 4 uA sink in the bias holds one Vgs under
* VREFB. The detector then carries 4 uA times exp(dV/nUt). MDET is a native 5 V device. A
* thin-oxide device is not used, because VREFB and DETD rise past its 1.95 V rating when VIN is
* absent or VOUT rises fast.
XCC VOUT SENSE sky130_fd_pr__cap_mim_m3_1 w=45 l=55 $ 4.9 pF, 6 times the sense-node parasitics; 4 pF drooped 2 mV more at ff_hot with the 10 uA bleed
XMDET DETD VREFB SENSE VSS sky130_fd_pr__nfet_05v0_nvt w=50 l=1 nf=5 ad=8.7 as=8.7 pd=61.7 ps=61.7 $ weak inversion to the 30 uA peak (0.6 uA/um), 9 mV less droop than a g5v0d10v5 device at ff_hot, w=100 gave 1.4 mV more
XMDCAS DETC VGN DETD VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ takes the drop above DETD, small so TRIP stays light
XMDSW TRIP EN DETC VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ opens the detector path in power-down

* Droop boost, trip side
* The feed sources twice the sink current into TRIP, so at rest TRIP sits near VPUMP and MTD and
* MBST are off. MFC is a triode resistor of about 45 kohm that parks TRIP about 0.23 V under
* VPUMP and keeps the feed's own capacitance off TRIP. Past the trip point the excess of the
* detector current flows in MTD, and MBST copies it 40 times into PG.
XMFEED FD SRCN VPUMP VPUMP sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.7 $ 4 times MPB at the same L, 8 uA trip current against the 4 uA sink
XMFC TRIP VREFB FD VPUMP sky130_fd_pr__pfet_g5v0d10v5 w=0.7 l=2 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ triode, Vsg above 2.7 V, wide enough that MTD rests under 0.4 V at ss, 125 C, VPUMP 4.5 V
XMTD TRIP TRIP VPUMP VPUMP sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrowest diode that keeps the boost ratio at 40
XMBST PG TRIP VPUMP VPUMP sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7 $ 0.7 to 1.0 mA peak into PG, 2 to 6 pC a step over the corners, wider overshoots after the step

* Boost enable
* EN follows VPUMP while the bias runs and falls with PD, so the boost cannot fire while PD
* empties PG. MENP carries at most 0.4 uA and none once the bias has stopped.
XMENP EN SRCN VPUMP VPUMP sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a tenth of MPB
XMENN EN PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drawn as one gate with XMSCL, overrides MENP within 2 ns
XMSCL SENSE PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds SENSE above -0.15 V while VOUT falls in power-down

.ends nahlo_mirror
