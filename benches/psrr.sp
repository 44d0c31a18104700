* Nahlo supply rejection at 5 mA, and from VIN at 50 uA
.include cells/nahlo_core.spice
.include cells/nahlo.spice
.include benches/fixture.spice
XDUT vin vpump 0 vout vref ibias pd nahlo

Vpd pd_s 0 0
Rpd pd_s pd 1k
Iload vout 0 dc 5m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Inject on VIN
alter @vvin[acmag] = 1
ac dec 20 100 100meg
wrdata psrr.txt v(vout)

* Inject on VPUMP
alter @vvin[acmag] = 0
alter @vvpump[acmag] = 1
ac dec 20 100 100meg
wrdata psrr_pump.txt v(vout)

* Inject on VIN again with the light load
alter @vvpump[acmag] = 0
alter @vvin[acmag] = 1
alter @iload[dc] = 50u
ac dec 20 100 100meg
wrdata psrr_50u.txt v(vout)
.endc
.end
