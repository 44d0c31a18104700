* Nahlo load step repeated soon after a release
.include cells/nahlo_core.spice
.include cells/nahlo.spice
.include benches/fixture.spice
XDUT vin vpump 0 vout vref ibias pd nahlo

Vpd pd_s 0 0
Rpd pd_s pd 1k

* Full step, then 5 mA again at 50 ns, 200 ns, 500 ns, 1 us and 2 us after each release
Vsense vout vload 0
Iload vload 0 pwl(0n 50u 2000n 50u 2005n 5000u 5000n 5000u 5005n 50u 5050n 50u 5055n 5000u 6550n 5000u 6555n 50u 6750n 50u 6755n 5000u 8250n 5000u 8255n 50u 8750n 50u 8755n 5000u 10250n 5000u 10255n 50u 11250n 50u 11255n 5000u 12750n 5000u 12755n 50u 14750n 50u 14755n 5000u 16250n 5000u 16255n 50u 20250n 50u)

.control
set num_threads=1
save v(vout) i(vsense)
tran 2n 20.25u
set wr_singlescale
set wr_vecnames
wrdata load_step.txt v(vout) i(vsense)
.endc
.end
