# PD at its highest valid low

The pin table allows PD to sit at up to 0.4 V while the regulator runs. Before the fix, a `load_step` run at ff_hot, VIN 3.6 V with PD at 0.4 V through the 1 kohm of the fixture drooped 206 mV against 174 mV with PD at 0 V (extracted core, scratch copy of commit 09b8298).

## Cause

PD drove the gates of every clamp directly. At 125 C on the ff corner, XMENN (W/L 4/0.5) leaks about 0.2 uA at a gate voltage of 0.4 V, as much as the pull-up MENP gives the boost enable EN. EN then rested at 2.70 V instead of VPUMP, the switch MDSW pinned DETC at 1.81 V, and TRIP fell only to 4.45 V during the droop, so the boost gave a fraction of its charge. The other clamps (on VGN, VGP, VREFB, PG, SENSE and ADPN) leaked too and moved the output at rest by about -11 mV.

## Fix

A receiver in `nahlo_bias` compares PD with a current. XMRXN (W/L 2/1, gate PD) pulls the node PDB low against XMRXP, a 1 uA copy of the MPB diode, and an inverter on VPUMP turns PDB into PDH, which swings from VSS to VPUMP and drives every clamp in place of PD. A PD low of 0.4 V leaks under 0.02 uA through XMRXN at ff, 125 C, so PDB stays at VPUMP and each clamp gate sits at exactly 0 V. A PD high of 1.6 V at ss, -40 C gives XMRXN well over 1 uA, and once the bias has stopped the pull-up carries nothing, so the receiver draws no current in power-down.

The bias stop XMPDB stays on the raw PD. The receiver's pull-up is a copy of the bias, so a bias stopped by PDH could never release itself. XMPDB was already sized to stop the bias at a PD high of 1.6 V, and at 0.4 V it takes only about 0.1 uA of the 20 uA at IBIAS.

## Result

On the extracted core at ff_hot, VIN 3.6 V, the step with PD at 0.4 V droops 0.3 mV more than with PD at 0 V (`signoff sim` of `load_step` on a scratch copy of the final circuit: 172.7 against 172.4 mV). Rows `droop_pd_low` (load step with PD at 0.4 V) and `powerdown_vout_pd_min`, `powerdown_vin_current_pd_min` and `powerdown_vpump_current_pd_min` (bench `pd_high`, PD held at 1.6 V) hold both levels at every corner. PDH follows a rising PD within 2 ns, and releases 0.7 us after PD falls, because the bias must restart before XMRXP pulls PDB up. That delay adds to the start-up time.
