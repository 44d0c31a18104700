* Nahlo overshoot after short load pulses
.include cells/nahlo_core.spice
.include cells/nahlo.spice
.include benches/fixture.spice
XDUT vin vpump 0 vout vref ibias pd nahlo

Vpd pd_s 0 0
Rpd pd_s pd 1k

* Pulse 5 mA with flat tops of 10, 30 and 100 ns, 3 us apart, with 5 ns edges
Vsense vout vload 0
Iload vload 0 pwl(0 50u 3u 50u 3.005u 5m 3.015u 5m 3.02u 50u 6u 50u 6.005u 5m 6.035u 5m 6.04u 50u 9u 50u 9.005u 5m 9.105u 5m 9.11u 50u 12u 50u)

.control
set num_threads=1
save v(vout)
tran 0.5n 12u

* Take each overshoot against the level just before its pulse
foreach edge 3u 6u 9u
  let before_start = $edge - 100n
  let after_end = $edge + 2.9u
  meas tran before avg v(vout) from=$&before_start to=$edge
  meas tran highest max v(vout) from=$edge to=$&after_end
  let overshoot_mv = 1000*(highest - before)
  echo "overshoot_mv = $&overshoot_mv"
end
.endc
.end
