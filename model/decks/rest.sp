* Nahlo model characterisation: rest point at 50 uA
* Supplies, reference and bias current, with no output capacitor
Vvin vin 0 {vdd}
Vvpump vpump 0 {vpump}
Vvref vref_s 0 1.8
Rvref vref_s vref 10k
Vbsup bsup 0 5
Iibias bsup ibias 20u

* Regulator built from its blocks
XBIAS ibias pd pdh tail vgp srcn sense vout adpn vpump 0 nahlo_bias
XBUF vref vrefb vrefb tail pdh vpump 0 nahlo_refbuf
XPAIR vrefb vout vgn vgp mirp mirn pdh 0 nahlo_cgpair
XMIRROR vpump mirp mirn pg vout vgn vrefb srcn sense adp adpn pdh 0 nahlo_mirror
XPASS vin pg vout adpp pdh 0 nahlo_pass

* Sense-device current, for the drive bench
Vadp adp adpp 0

Vpd pd 0 0
Iload vout 0 dc 50u

.control
set num_threads=1
op
echo "vout_rest = $&v(vout)"
echo "pg_rest = $&v(pg)"
echo "sense_rest = $&v(sense)"
echo "adp_rest = $&v(adp)"
echo "iadp_rest = $&i(vadp)"
let ipass = -i(vvin)
echo "ipass_rest = $&ipass"

* Take the sense-device current at 5 mA too
alter @iload[dc] = 5m
op
echo "iadp_5m = $&i(vadp)"
let ipass = -i(vvin)
echo "ipass_5m = $&ipass"
echo "pg_5m = $&v(pg)"
.endc
.end
