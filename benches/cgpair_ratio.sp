* Nahlo input pair current ratio at rest
XMATCH vrefb vout vgn vgp mirp mirn pd 0 nahlo_cgpair
XFOLD vrefb vout fvgn fvgp fmirp fmirn pd 0 nahlo_cgpair

* Buffered reference and output, both at 1.8 V
Vvrefb vrefb_s 0 1.8
Rvrefb vrefb_s vrefb 100
Vvout vout_s 0 1.8
Rvout vout_s vout 1

* Diode feeds of 2 uA each, as the bias gives them
Vfeed feed 0 5
Ifeedn feed vgn 2u
Ifeedp vgp 0 2u
Ifoldn feed fvgn 2u
Ifoldp fvgp 0 2u

* Drains of MNC and MPC held at their diodes' gates, so that only the drawn sizes count
Emirp mirp_e 0 vgn 0 1
Vimirp mirp_e mirp_m 0
Rmirp mirp_m mirp 1
Emirn mirn_e 0 vgp 0 1
Vimirn mirn_m mirn_e 0
Rmirn mirn mirn_m 1

* Drains of the second copy at the fold mirror diodes, as at rest in the regulator
Vfmirp fmirp_s 0 {vpump-0.8}
Rfmirp fmirp_s fmirp 1
Vfmirn fmirn_s 0 0.7
Rfmirn fmirn_s fmirn 1

* Power-down released
Vpd pd_s 0 0
Rpd pd_s pd 1k

.control
set num_threads=1
save vgn vgp i(vimirp) i(vimirn) i(vfmirp) i(vfmirn)
op
let ratio_n = i(vimirp)/2u
let ratio_p = i(vimirn)/2u
let rest_ratio_n = -i(vfmirp)/2u
let rest_ratio_p = i(vfmirn)/2u
let vgs_n_mv = 1000*(v(vgn) - 1.8)
let vsg_p_mv = 1000*(1.8 - v(vgp))
echo "vgs_n_mv = $&vgs_n_mv"
echo "vsg_p_mv = $&vsg_p_mv"
echo "ratio_n = $&ratio_n"
echo "ratio_p = $&ratio_p"
echo "rest_ratio_n = $&rest_ratio_n"
echo "rest_ratio_p = $&rest_ratio_p"
.endc
.end
