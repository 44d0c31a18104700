* Nahlo model characterisation: gate drive and boost with the gate held
.include model/decks/held.spice

* SENSE held at rest
Vsns sense 0 {sense_rest}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Sweep VOUT for the drive table
let lo = vout_rest - 0.3
let hi = vout_rest + 0.3
dc Vvout $&lo $&hi 5m
wrdata drive_dc.txt i(vpg) i(vvout) i(vvin)

* Sweep VOUT again with the adaptive bias and the PG of a 5 mA load
alter @iadp[dc] = $&iadp_5m
alter @vpg[dc] = $&pg_5m
dc Vvout $&lo $&hi 5m
wrdata drive_dc_high.txt i(vpg) i(vvout) i(vvin)
alter @iadp[dc] = $&iadp_rest
alter @vpg[dc] = $&pg_rest

* Sweep SENSE down for the detector and the boost
let lo = sense_rest - 0.3
let hi = sense_rest + 0.02
dc Vsns $&lo $&hi 5m
wrdata boost_dc.txt i(vpg) i(vsns)

* Step PG for its output resistance
let lo = pg_rest - 0.02
let hi = pg_rest + 0.02
dc Vpg $&lo $&hi 0.02
wrdata pg_dc.txt i(vpg)

* Drive VOUT at rest, where the gates VGN and VGP follow it through their hold capacitors
alter @vvout[acmag] = 1
ac dec 10 10k 1g
wrdata drive_ac_rest.txt i(vpg) i(vvout) i(vsns) v(vgn) v(vgp)

* Drive VOUT 100 and 200 mV either side of rest, for the mirror pole against its current
let shift = vout_rest - 0.1
alter @vvout[dc] = $&shift
ac dec 10 100k 1g
wrdata drive_ac_fall1.txt i(vpg)
let shift = vout_rest - 0.2
alter @vvout[dc] = $&shift
ac dec 10 100k 1g
wrdata drive_ac_fall2.txt i(vpg)
let shift = vout_rest + 0.1
alter @vvout[dc] = $&shift
ac dec 10 100k 1g
wrdata drive_ac_rise1.txt i(vpg)
let shift = vout_rest + 0.2
alter @vvout[dc] = $&shift
ac dec 10 100k 1g
wrdata drive_ac_rise2.txt i(vpg)

* Drive VOUT at rest with the adaptive bias of 5 mA
alter @vvout[dc] = $&vout_rest
alter @iadp[dc] = $&iadp_5m
ac dec 10 100k 1g
wrdata drive_ac_loaded.txt i(vpg)
alter @iadp[dc] = $&iadp_rest

* Drive the adaptive bias 30 mV below rest, where MNC carries more than its rest current
alter @vvout[acmag] = 0
let below = vout_rest - 0.03
alter @vvout[dc] = $&below
alter @iadp[acmag] = 1
ac dec 10 10k 1g
wrdata adapt_ac.txt i(vpg)
alter @iadp[dc] = $&iadp_5m
ac dec 10 10k 1g
wrdata adapt_ac_loaded.txt i(vpg)
alter @iadp[dc] = $&iadp_rest
alter @iadp[acmag] = 0

* Drive SENSE alone
alter @vvout[dc] = $&vout_rest
alter @vvout[acmag] = 0
alter @vsns[acmag] = 1
ac dec 10 100k 1g
wrdata sense_ac.txt i(vsns)

* Drive PG alone, every block's capacitance on it
alter @vsns[acmag] = 0
alter @vpg[acmag] = 1
ac dec 10 100k 1g
wrdata pg_ac.txt i(vpg)
.endc
.end
