* Nahlo supply charge on power-down entry
.include cells/nahlo_core.spice
.include cells/nahlo.spice
.include benches/fixture.spice
XDUT vin vpump 0 vout vref ibias pd nahlo

* Power-down asserted at 3 us at light load
Vpd pd_s 0 pwl(0 0 3u 0 3.001u 1.8)
Rpd pd_s pd 1k

* Load falls with VOUT so the powered-down output stays above VSS
Vsense vout vload 0
Bload vload 0 I = 50u*(1 - exp(-max(v(vload), 0)/0.05))

.control
set num_threads=1
save i(vvin) i(vvpump)
tran 1n 3.4u

* Integrate both supplies over the first 200 ns of power-down
meas tran qvin integ i(vvin) from=3u to=3.2u
meas tran qvpump integ i(vvpump) from=3u to=3.2u
let charge_pc = -1e12*(qvin + qvpump)
echo "charge_pc = $&charge_pc"
.endc
.end
