* Nahlo load step repeated soon after a release
.include cells/nahlo_core.spice
.include cells/nahlo.spice
.include benches/fixture.spice
XDUT vin vpump 0 vout vref ibias pd nahlo

Vpd pd_s 0 0
Rpd pd_s pd 1k

* Full step, then 5 mA again at 50 ns, 200 ns, 500 ns, 1 us and 2 us after each release
Vsense vout vload 0
Iload vload 0 pwl(0n 50u 5000n 50u 5005n 5000u 8000n 5000u 8005n 50u 8050n 50u 8055n 5000u 9550n 5000u 9555n 50u 9750n 50u 9755n 5000u 11250n 5000u 11255n 50u 11750n 50u 11755n 5000u 13250n 5000u 13255n 50u 14250n 50u 14255n 5000u 15750n 5000u 15755n 50u 17750n 50u 17755n 5000u 19250n 5000u 19255n 50u 23250n 50u)

.control
set num_threads=1
save v(vout) i(vsense)
tran 0.5n 23.25u
set wr_singlescale
set wr_vecnames
wrdata load_step.txt v(vout) i(vsense)
.endc
.end
