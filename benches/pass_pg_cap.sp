* Nahlo pass block capacitance at PG
XDUT vin pg vout vin pd 0 nahlo_pass

* Supplies, output held at its nominal 1.8 V
Vvin vin 0 {vdd}
Vvout vout 0 1.8
Vpd pd 0 0

* Gate biased near 5 mA at tt through 1 Mohm, driven by a 1 A AC current
* The susceptance Im(1/V) is taken, so the bias resistor and any leakage drop out
Vpg pg_s 0 2.98
Rpg pg_s pg 1meg
Ipg 0 pg dc 0 ac 1

.control
set num_threads=1
save pg i(vvout)
op
let iload_ma = 1e3*i(vvout)
echo "pg_load_ma = $&iload_ma"
ac dec 10 50k 200k
let pg_susceptance = imag(1/v(pg))
meas ac pg_b find pg_susceptance at=100k
let pg_cap_pf = 1e12*pg_b/(2*3.14159265*100e3)
echo "pg_cap_pf = $&pg_cap_pf"
.endc
.end
