* Nahlo model under a pseudo-random logic load
.include nahlo_ldo.mod

Vvin vin_s 0 {vdd}
Rvin vin_s vin 1
NREG vin vout 0 nahlo_ldo

* Start the operating point at the rest output
* Without it the first Newton step can find PG singular and fall back to gmin stepping.
.nodeset v(vout)={vout_rest}
XCOUT vout 0 sky130_fd_pr__cap_mim_m3_1 w=316 l=316

* Gated clock load, written by nahlo/burst.py
Vsense vout vload 0
.include burst_load.sp

.control
pre_osdi nahlo_ldo.osdi
set num_threads=1
save v(vout) i(vsense)
tran 2n $&burst_end
set wr_singlescale
set wr_vecnames
wrdata burst.txt v(vout) i(vsense)
.endc
.end
