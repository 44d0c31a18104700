* Nahlo response to a VPUMP dip
.include cells/nahlo_core.spice
.include cells/nahlo.spice
XDUT vin vpump 0 vout vref ibias pd nahlo

* Supplies through 1 ohm, VPUMP dipped by 1 V for 500 ns with 50 ns edges
* The fixture's VPUMP source is a constant, so this deck carries its own copy of the fixture.
Vvin vin_s 0 {vdd}
Rvin vin_s vin 1
Vvpump vpump_s 0 pwl(0 {vpump} 3u {vpump} 3.05u {vpump-1} 3.55u {vpump-1} 3.6u {vpump})
Rvpump vpump_s vpump 1

* Reference, bias and output decoupling as in the fixture
Vvref vref_s 0 1.8
Rvref vref_s vref 10k
Vbsup bsup 0 5
Iibias bsup ibias 20u
XCOUT vout 0 sky130_fd_pr__cap_mim_m3_1 w=316 l=316

Vpd pd_s 0 0
Rpd pd_s pd 1k
Vsense vout vload 0
Iload vload 0 5m

.control
set num_threads=1
save v(vout)
tran 2n 8u

* Take the swing of VOUT either way against the level before the dip
meas tran before avg v(vout) from=2.9u to=3u
meas tran lowest min v(vout) from=3u to=8u
meas tran highest max v(vout) from=3u to=8u
let dip_low_mv = 1000*(before - lowest)
let dip_high_mv = 1000*(highest - before)
echo "dip_low_mv = $&dip_low_mv"
echo "dip_high_mv = $&dip_high_mv"
.endc
.end
