* Nahlo quiescent current at 50 uA
.include cells/nahlo_core.spice
.include cells/nahlo.spice
.include benches/fixture.spice
XDUT vin vpump 0 vout vref ibias pd nahlo

Vpd pd_s 0 0
Rpd pd_s pd 1k
Vsense vout vload 0
Iload vload 0 50u

.control
set num_threads=1
save i(vvin) i(vvpump) i(vsense)
tran 10n 20u
meas tran ivin avg i(vvin) from=15u to=20u
meas tran ivpump avg i(vvpump) from=15u to=20u
meas tran iload avg i(vsense) from=15u to=20u
let iq_ua = 1e6*(-ivin - ivpump - iload)
echo "iq_ua = $&iq_ua"
.endc
.end
