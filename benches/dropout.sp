* Nahlo output at low VIN and full load
.include cells/nahlo_core.spice
.include cells/nahlo.spice
.include benches/fixture.spice
XDUT vin vpump 0 vout vref ibias pd nahlo

Vpd pd_s 0 0
Rpd pd_s pd 1k
Iload vout 0 5m

.control
set num_threads=1
op
let vout_v = v(vout)
echo "vout_v = $&vout_v"
.endc
.end
