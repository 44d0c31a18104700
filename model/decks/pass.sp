* Nahlo model characterisation: pass device
XDUT vin pg vout adp pd 0 nahlo_pass

Vvin vin 0 {vdd}
Vvout vout 0 {vout_rest}
Vpg pg 0 {pg_rest}
Vadp adp 0 {vpump - 1}
Vpd pd 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Sweep the gate at two source voltages
let lo = pg_rest - 0.3
let hi = pg_rest + 0.5
dc Vpg $&lo $&hi 5m
wrdata pass_high.txt i(vvin)
let low = vout_rest - 0.15
alter @vvout[dc] = $&low
let lo = pg_rest - 0.45
let hi = pg_rest + 0.35
dc Vpg $&lo $&hi 5m
wrdata pass_low.txt i(vvin)

* Lower the drain by 0.3 V
alter @vvout[dc] = $&vout_rest
let lower = vdd - 0.3
alter @vvin[dc] = $&lower
let lo = pg_rest - 0.3
let hi = pg_rest + 0.5
dc Vpg $&lo $&hi 5m
wrdata pass_drain.txt i(vvin)

* Gate capacitance with the source held, then with it moving
alter @vvin[dc] = $&vdd
alter @vpg[acmag] = 1
ac dec 10 100k 10meg
wrdata pass_ac_held.txt i(vpg)
alter @vvout[acmag] = 1
ac dec 10 100k 10meg
wrdata pass_ac_moving.txt i(vpg)

* Drive the drain alone for Cgd
alter @vpg[acmag] = 0
alter @vvout[acmag] = 0
alter @vvin[acmag] = 1
ac dec 10 100k 10meg
wrdata pass_ac_drain.txt i(vpg)
.endc
.end
