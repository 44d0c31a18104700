* Nahlo restart after a short power-down pulse
.include cells/nahlo_core.spice
.include cells/nahlo.spice
.include benches/fixture.spice
XDUT vin vpump 0 vout vref ibias pd nahlo

* PD pulsed high for 100 ns at 3 us
Vpd pd_s 0 pwl(0 0 3u 0 3.001u 1.8 3.1u 1.8 3.101u 0)
Rpd pd_s pd 1k

* Load falls with VOUT while the output is dark
Vsense vout vload 0
Bload vload 0 I = 50u*(1 - exp(-max(v(vload), 0)/0.05))

.control
set num_threads=1
save v(vout)
tran 5n 25u

* Take the time from the end of the pulse until VOUT is back within 18 mV of its level before
meas tran before avg v(vout) from=2.9u to=3u
let band = before - 18m
meas tran back when v(vout)=$&band rise=last from=3.1u to=25u
let restart_us = 1e6*(back - 3.1u)
echo "restart_us = $&restart_us"
.endc
.end
