* Nahlo DC error over load
.include cells/nahlo_core.spice
.include cells/nahlo.spice
.include benches/fixture.spice
XDUT vin vpump 0 vout vref ibias pd nahlo

Vpd pd_s 0 0
Rpd pd_s pd 1k
Iload vout 0 50u

.control
set num_threads=1

* Step the load over its range
foreach load 50u 500u 2m 5m
  alter @iload[dc] = $load
  op
  let error = 1000*(v(vout) - v(vref))
  echo "error_mv = $&error"
  destroy all
end
.endc
.end
