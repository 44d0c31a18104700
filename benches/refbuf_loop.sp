* Nahlo reference buffer loop gain in unity gain
.include cells/nahlo_core.spice
.include benches/fixture.spice

* Regulator built from its blocks, opened at the buffer's inverting input
XBIAS ibias pd pdh tail vgp srcn sense vout adpn vpump 0 nahlo_bias
XBUF vref ly lx tail pdh vpump 0 nahlo_refbuf
XCORE vin vpump vout lx pdh vgp srcn sense adpn 0 nahlo_core

* Voltage injection, exact because VFB is a gate; driven side on the plus terminal
Vinj ly lx dc 0 ac 1

Vpd pd_s 0 0
Rpd pd_s pd 1k
Iload vout 0 50u

.control
set num_threads=1
ac dec 20 10 1g
set wr_singlescale
set wr_vecnames
wrdata refbuf_loop.txt v(lx) v(ly)
.endc
.end
