* Nahlo power-down at the lowest valid high of PD
.include cells/nahlo_core.spice
.include cells/nahlo.spice
.include benches/fixture.spice
XDUT vin vpump 0 vout vref ibias pd nahlo

* PD held at its lowest valid high
.param pdhigh = 1.6
Vpd pd_s 0 {pdhigh}
Rpd pd_s pd 1k

* Load falls with VOUT so a powered-down output is not dragged below VSS
Vsense vout vload 0
Bload vload 0 I = 50u*(1 - exp(-max(v(vload), 0)/0.05))

.control
set num_threads=1
save v(vout) i(vvin) i(vvpump)
tran 5n 10u

* Average over the last microsecond; supply currents as magnitudes
meas tran vout_end avg v(vout) from=9u to=10u
meas tran ivin_end avg i(vvin) from=9u to=10u
meas tran ivpump_end avg i(vvpump) from=9u to=10u
let vout_mv = 1000*vout_end
let ivin_ua = 1e6*abs(ivin_end)
let ivpump_ua = 1e6*abs(ivpump_end)
echo "vout_mv = $&vout_mv"
echo "ivin_ua = $&ivin_ua"
echo "ivpump_ua = $&ivpump_ua"
.endc
.end
