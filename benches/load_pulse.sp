* Nahlo overshoot after short load pulses
.include cells/nahlo_core.spice
.include cells/nahlo.spice
.include benches/fixture.spice
XDUT vin vpump 0 vout vref ibias pd nahlo

Vpd pd_s 0 0
Rpd pd_s pd 1k

* Pulse 5 mA with flat tops of 10, 30 and 100 ns, 1.5 us apart, with 5 ns edges
Vsense vout vload 0
Iload vload 0 pwl(0 50u 1u 50u 1.005u 5m 1.015u 5m 1.02u 50u 2.5u 50u 2.505u 5m 2.535u 5m 2.54u 50u 4u 50u 4.005u 5m 4.105u 5m 4.11u 50u 5.5u 50u)

.control
set num_threads=1
save v(vout)
tran 2n 5.5u

* Take each overshoot against the level just before its pulse
foreach edge 1u 2.5u 4u
  let before_start = $edge - 100n
  let after_end = $edge + 1.4u
  meas tran before avg v(vout) from=$&before_start to=$edge
  meas tran highest max v(vout) from=$edge to=$&after_end
  let overshoot_mv = 1000*(highest - before)
  echo "overshoot_mv = $&overshoot_mv"
end
.endc
.end
