* Nahlo droop of a smaller load step
.include cells/nahlo_core.spice
.include cells/nahlo.spice
.include benches/fixture.spice
XDUT vin vpump 0 vout vref ibias pd nahlo

* Power-down held low, at 0 V unless pdlow is given
.param pdlow = 0
Vpd pd_s 0 {pdlow}
Rpd pd_s pd 1k

* Step from 50 uA to istep with a 5 ns edge
.param istep = 5m
Vsense vout vload 0
Iload vload 0 pwl(0 50u 2u 50u 2.005u {istep} 4u {istep})

.control
set num_threads=1
save v(vout)
tran 2n 4u

* Take the droop against the level just before the edge
meas tran before avg v(vout) from=1.98u to=2u
meas tran lowest min v(vout) from=2u to=4u
let droop_mv = 1000*(before - lowest)
echo "droop_mv = $&droop_mv"
.endc
.end
