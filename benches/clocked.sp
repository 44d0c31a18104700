* Nahlo clocked load
.include cells/nahlo_core.spice
.include cells/nahlo.spice
.include benches/fixture.spice
XDUT vin vpump 0 vout vref ibias pd nahlo

Vpd pd_s 0 0
Rpd pd_s pd 1k

* Clock the load between 50 uA and 5 mA at 50% duty from 1 us on, with 5 ns edges
* The 4 us of clock hold a whole number of periods at 1, 2.5, 5, 10 and 25 MHz.
.param fclk = 5e6
Vsense vout vload 0
Iload vload 0 pulse(50u 5m 1u 5n 5n {0.5/fclk-5n} {1/fclk})

.control
set num_threads=1
save v(vout)
tran 2n 5u

* Take the mean over the whole periods of the last 2 us
let period = @iload[pulse][6]
let start = 5u - floor(2u/period + 1e-6)*period
meas tran vmean avg v(vout) from=$&start to=5u
let mean_error_mv = 1000*(vmean - 1.8)
echo "mean_error_mv = $&mean_error_mv"

* Take the droop and the peak against the level before the clock
meas tran rest avg v(vout) from=0.9u to=1u
meas tran lowest min v(vout) from=1u to=5u
meas tran highest max v(vout) from=1u to=5u
let droop_mv = 1000*(rest - lowest)
let peak_mv = 1000*(highest - rest)
echo "droop_mv = $&droop_mv"
echo "peak_mv = $&peak_mv"
.endc
.end
