* Nahlo model characterisation: boost past its trip point with the gate held
.include model/decks/held.spice

* SENSE held, then stepped past the trip point and back
Vsns sense 0 dc {sense_rest} pwl(0 {sense_rest} {step_at} {sense_rest} {step_at + 1e-9} {sense_rest + step_drop}
+ {step_at + 40e-9} {sense_rest + step_drop} {step_at + 41e-9} {sense_rest})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Drive SENSE a little past the trip point
alter @vsns[dc] = $&sense_on
alter @vsns[acmag] = 1
ac dec 10 100k 1g
wrdata boost_ac.txt i(vpg)

* Step SENSE down and back for the trip node's delay
alter @vsns[dc] = $&sense_rest
alter @vsns[acmag] = 0
tran 20p 100n
wrdata boost_step.txt i(vpg) v(sense)
.endc
.end
