* Nahlo regulation loop gain by double injection at PG
.include cells/nahlo_cgpair.spice
.include cells/nahlo_mirror.spice
.include cells/nahlo_pass.spice
.include benches/fixture.spice

* Regulator built from its blocks, opened at PG
XBIAS ibias pd pdh tail vgp srcn sense vout adpn vpump 0 nahlo_bias
XBUF vref vrefb vrefb tail pdh vpump 0 nahlo_refbuf
XPAIR vrefb vout vgn vgp mirp mirn pdh 0 nahlo_cgpair
XMIRROR vpump mirp mirn mx vout vgn vrefb srcn sense adp adpn pdh 0 nahlo_mirror
XPASS vin py vout adp pdh 0 nahlo_pass

* Injection between the mirror output (lx) and the pass gate (ly)
Vix lx mx 0
Viy ly py 0
Vinj ly lx dc 0 ac 1
Iinj 0 lx dc 0 ac 0

Vpd pd_s 0 0
Rpd pd_s pd 1k
Iload vout 0 {iload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Inject voltage
ac dec 20 1k 1g

* Inject current
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 1k 1g
wrdata loop.txt ac1.v(lx) ac1.v(ly) i(vix) i(viy)
.endc
.end
