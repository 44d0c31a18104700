* Nahlo PMOS fold mirror ratio at 100 uA
XDUT vpump mirp mirn pg vout vgn vrefb srcn sense adp adpn pd 0 nahlo_mirror

* Supply and held nodes through their source resistance
Vvpump vpump_s 0 {vpump}
Rvpump vpump_s vpump 1
Vvout vout_s 0 1.8
Rvout vout_s vout 10
Vvrefb vrefb_s 0 1.8
Rvrefb vrefb_s vrefb 1k
Vvgn vgn_s 0 2.8
Rvgn vgn_s vgn 10k
Vpd pd_s 0 0
Rpd pd_s pd 1k
Rmirn mirn 0 10k
Radpn adpn 0 100k

* Bias sinks, so that the boost stays off
Isrcn srcn 0 2u
Isense sense 0 4u
Iadp adp 0 10u

* Mirror input, 100 uA from a source of 100 Mohm
Imirp mirp_i 0 100u
Rmirp mirp_i 0 100meg
Vimirp mirp mirp_i 0

* PG held at 3 V, its current read in a 0 V source
Vpg pg_s 0 3
Rpg pg_s pg_m 100
Vipg pg pg_m 0

.control
set num_threads=1
save mirp pg i(vimirp) i(vipg)
op
let ratio = i(vipg)/i(vimirp)
let input_ua = 1e6*i(vimirp)
echo "mirp_input_ua = $&input_ua"
echo "mirror_ratio = $&ratio"
.endc
.end
