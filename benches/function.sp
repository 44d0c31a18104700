* Nahlo whole-circuit function: release, load steps, power-down
.include cells/nahlo_core.spice
.include cells/nahlo.spice
.include benches/fixture.spice
XDUT vin vpump 0 vout vref ibias pd nahlo

* Power-down until 5 us, released, asserted again at 35 us
Vpd pd_s 0 pwl(0 1.8 5u 1.8 5.001u 0 35u 0 35.001u 1.8 50u 1.8)
Rpd pd_s pd 1k

* Load setting, 50 uA to 5 mA and back with 5 ns edges
Vset iset 0 pwl(0 50u 25u 50u 25.005u 5m 30u 5m 30.005u 50u 50u 50u)

* Load falls with VOUT so a powered-down output is not dragged below VSS
Vsense vout vload 0
Bload vload 0 I = v(iset)*(1 - exp(-max(v(vload), 0)/0.05))

.control
set num_threads=1
save v(vout) v(vref) v(pd) i(vvin) i(vvpump) i(vsense)
tran 10n 50u
set wr_singlescale
set wr_vecnames
wrdata function.txt v(vout) v(vref) v(pd) i(vvin) i(vvpump) i(vsense)
.endc
.end
