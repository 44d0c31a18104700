* Nahlo blocks with PG and VOUT held
* Supplies, reference and bias current, with no output capacitor
Vvin vin 0 {vdd}
Vvpump vpump 0 {vpump}
Vvref vref_s 0 1.8
Rvref vref_s vref 10k
Vbsup bsup 0 5
Iibias bsup ibias 20u

* Regulator blocks, PG and VOUT held at the rest point
XBIAS ibias pd pdh tail vgp srcn sense vout adpn vpump 0 nahlo_bias
XBUF vref vrefb vrefb tail pdh vpump 0 nahlo_refbuf
XPAIR vrefb vout vgn vgp mirp mirn pdh 0 nahlo_cgpair
XMIRROR vpump mirp mirn pg vout vgn vrefb srcn sense adp adpn pdh 0 nahlo_mirror
XPASS vin pg vout adpp pdh 0 nahlo_pass

* Adaptive bias held at rest
* It follows the pass current within a few hundred ns, and in that time it doubles the drive
* that a 100 mV droop gives, so a table taken with it moving overstates the drive of a step.
Iadp adp 0 {iadp_rest}
Vadpp adpp 0 {adp_rest}

Vpd pd 0 0
Vpg pg 0 {pg_rest}
Vvout vout 0 {vout_rest}
