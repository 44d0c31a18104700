* Nahlo load step, 50 uA to 5 mA and back
.include cells/nahlo_core.spice
.include cells/nahlo.spice
.include benches/fixture.spice
XDUT vin vpump 0 vout vref ibias pd nahlo

* Power-down held low
Vpd pd_s 0 0
Rpd pd_s pd 1k

* Load with 5 ns edges
Vsense vout vload 0
Iload vload 0 pwl(0 50u 2u 50u 2.005u 5m 5u 5m 5.005u 50u 9u 50u)

.control
set num_threads=1
save v(vout) i(vsense)
tran 1n 9u
set wr_singlescale
set wr_vecnames
wrdata load_step.txt v(vout) i(vsense)
.endc
.end
