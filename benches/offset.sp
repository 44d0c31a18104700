* Nahlo DC error of one mismatch sample
.include cells/nahlo_core.spice
.include cells/nahlo.spice
.include benches/fixture.spice
XDUT vin vpump 0 vout vref ibias pd nahlo

Vpd pd_s 0 0
Rpd pd_s pd 1k
Iload vout 0 50u

.control
set num_threads=1
op
let error = 1000*(v(vout) - 1.8)
echo "error_mv = $&error"

* Read the boost's trip diode, which must be off at rest
let trip_vsg = 1000*(v(vpump) - v(xdut.xcore.xmirror.trip))
echo "trip_vsg_mv = $&trip_vsg"
.endc
.end
