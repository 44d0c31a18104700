* Nahlo model load step, 50 uA to 5 mA and back
.include nahlo_ldo.mod

* Supply through 1 ohm, as in the transistor bench
Vvin vin_s 0 {vdd}
Rvin vin_s vin 1
NREG vin vout 0 nahlo_ldo

* Start the operating point at the rest output
* Without it the first Newton step can find PG singular and fall back to gmin stepping.
.nodeset v(vout)={vout_rest}
XCOUT vout 0 sky130_fd_pr__cap_mim_m3_1 w=316 l=316

* Load with 5 ns edges
Vsense vout vload 0
Iload vload 0 pwl(0 50u 2u 50u 2.005u 5m 5u 5m 5.005u 50u 9u 50u)

.control
pre_osdi nahlo_ldo.osdi
set num_threads=1
save v(vout) i(vsense) v(nreg#trip)
tran 1n 9u
set wr_singlescale
set wr_vecnames
wrdata model_step.txt v(vout) i(vsense) v(nreg#trip)
.endc
.end
