Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and the plan. They worked cases by hand and with small behavioural models, so the figures in the failing cases are estimates. A second reading of the plan later added cases C1 and C2. The table gives each finding, the fix that went into the plan or the circuit, and the row or test that now covers it. Rows are those of ``signoff/nahlo.toml`` and its included limits, and every row named here runs in CI through ``signoff run``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - P0
     - A constant sink on PG leaves the pass gate high after a 5 mA to 50 uA release, so VOUT rises by the frozen-gate Vgs swing (estimated 230 mV at 27 C, 300 mV at 125 C).
     - Serious
     - Complementary PMOS common-gate half (MPR, MPC) folded through the NMOS mirror MND, MNO, whose current grows exponentially with a rise of VOUT.
     - Rows ``overshoot`` and ``recovery`` at every corner.
   * - R1
     - In power-down VGN kept about 3.1 V, so MNC carried the 50 uA load from VPUMP and held VOUT near 1.72 V.
     - Serious
     - PD also pulls VGN, VGP and VREFB to VSS (MSN, MSP in ``nahlo_cgpair``, the VREFB switch in ``nahlo_refbuf``).
     - Bench ``function``: rows ``powerdown_vout``, ``powerdown_vin_current``, ``powerdown_vpump_current``. The post script withholds every start-up figure when a power-down phase exceeds 100 mV or 1 uA.
   * - R2
     - Droop scales with Ut, so a 160 mV typical budget becomes about 212 mV at ff, 125 C.
     - Serious
     - Budgets closed at ff, 125 C, Ib near 2 uA, about 55 uA of standing sink on VOUT (now a 25 uA bleed and the 29 uA of MNX), pass device at W/L 4000. The first cut still misses at ff_hot (see ``doc/notes/droop-ff-hot.md``).
     - Row ``droop`` at ff_hot, VIN 2.3 and 3.6 V (pending).
   * - R3
     - The linear settling tail after slewing has a load-independent time constant of 137 to 177 ns at 125 C.
     - Serious
     - Adaptive bias: MNS at 1/500 of the pass device adds Ipass/N to both replica branches through MPA, MPA1, MPA2 and the NMOS copy in ``nahlo_bias``.
     - Row ``settle`` at ff_hot, VIN 2.3 and 3.6 V.
   * - R4
     - A unity-gain frequency at 0.6 times the light-load pole, plus the fold-mirror poles, leaves 46 to 53 degrees before extraction.
     - Minor
     - Unity-gain frequency near 0.45 times the pole, mirror poles counted in the phase.
     - Row ``phase_margin`` at 50 uA, 500 uA and 5 mA.
   * - R5
     - The buffer's systematic offset, (VPUMP minus Vsg minus VREFB) over its gain, reaches 13 to 26 mV at ff, 125 C.
     - Minor
     - Long channels in the buffer for 55 dB or more.
     - Rows ``dc_error`` (VIN 2.3 and 3.6 V) and ``buffer_phase_margin``.
   * - R6
     - Cgd of MNP over C_G at 1/12 gives an estimated 23 dB of VIN rejection at 1 MHz.
     - Minor
     - Cgd over C_G at most 1/25, with the drain conductance at VIN 2.3 V, 5 mA.
     - Row ``psrr_vin_1m``.
   * - R7
     - The gate-slew formula with n Ut overstated the early drive by 1.3 to 1.9 times.
     - Minor
     - omega_u (1 + eta) (Ut/2) exp(dV/Ut) in the sizing script.
     - ``tests/test_sizing.py`` checks the formula on a known case.
   * - R8
     - A fixed 50 uA sink in power-down drags VOUT to about -0.45 V and forward-biases MPC's well.
     - Minor
     - The ``function`` bench load falls with VOUT.
     - Bench ``function``.
   * - R9
     - VIN rising while PD is low drives PG near VPUMP with VOUT near 0 V, so MNP sees up to 5.3 V of Vgs.
     - Minor
     - PD must be high whenever VIN is below its range. The datasheet says so.
     - No bench covers it.
   * - R10
     - VREFB carried under 1 pF, so the buffer gave no soft start.
     - Minor
     - About 20 pF of MIM on VREFB.
     - Rows ``startup`` and ``startup_overshoot``.
   * - R11
     - At ss, -40 C the buffer tail node sits near 0.6 V and the MPR sink near 0.85 V.
     - Minor
     - Low-voltage cascodes in ``nahlo_bias``.
     - Every row at ss_cold.
   * - C1
     - A 5 mA step soon after a release finds PG over-discharged, because MNO keeps sinking while VOUT falls back. The schematic droops 266 mV at tt and 354 mV at ff_hot (VIN 3.6 V) for a step after a release, against 181 mV and 236 mV from rest (``signoff run`` at commit 0a1392f).
     - Serious
     - Fixed at the cause: MNX copies MPC's current into VOUT, so the output falls back with the gate, and the bleed fell from 55 to 25 uA. An ideal PG clamp was tried first and reached only 205 mV at tt. A step after a release now droops within 2 mV of a step from rest: 181 mV at tt, 232 mV at ff_hot (``signoff run`` at commit c795e94, ``doc/notes/droop-after-release.md``).
     - Row ``droop_after_release`` (bench ``load_burst``, steps 50 ns to 2 us after a release), met at tt and ss_cold, pending at ff_hot with row ``droop``.
   * - C2
     - A power-down pin that does nothing passes every start-up row, because VOUT is already at 1.8 V when PD falls, and PD is never asserted while the regulator runs.
     - Serious
     - The ``function`` bench asserts PD again after the load steps. Its post script fails, and prints no start-up figure, unless VOUT is under 100 mV and both supply currents under 1 uA at the end of each power-down phase.
     - Bench ``function`` and the three ``powerdown_*`` rows.

Review of the first circuit
---------------------------

The whole regulator was read as netlists and waveforms of ``load_step`` at ff_hot, VIN 3.6 V, after it first ran at three corners. A trial gate drive was then reviewed by a reviewer who had only the specification and a description of it. Trials ran on scratch copies outside the project, and their figures are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - At ff_hot, VIN 3.6 V, VOUT reaches its minimum 19 ns after the edge begins and PG has not yet risen. The droop is the frozen-gate swing, 232 mV at ff_hot and 238 mV at ss, 125 C. A resistor in series with C_G made it worse, and bias and sizes alone reached 178 mV only with 99.3 uA of quiescent current.
     - Serious
     - The droop boost in ``nahlo_mirror``: XCC couples VOUT onto SENSE, the weak-inversion detector XMDET trips against the feed XMFEED, and XMBST charges PG from VPUMP for about 10 ns. TRIP is drawn short (7.9 fF of extracted wiring).
     - Rows ``droop``, ``droop_after_release``, ``droop_step_size`` and ``droop_mismatch``, on the extracted core.
   * - D2
     - The trial's trip PMOS worked at 0.1 to 0.4 V of Vsd against its reference at 3.5 to 4.5 V. At ss, -40 C, VPUMP 5.5 V a sink-pair offset of 10 to 20 mV turned the boost on at rest, and VOUT settled 17 to 60 mV high.
     - Serious
     - Feed and diode no longer compare copies of one current. The feed XMFEED (L 4 um, 8 uA) fills TRIP through the triode device XMFC, and the sink is 4 uA, so the detector must carry twice its rest current before TRIP falls. TRIP rests about 0.3 V under VPUMP.
     - Rows ``dc_error_mismatch_vpump_high`` and ``boost_off_mismatch`` (the rest Vsg of XMTD over mismatch at ss, -40 C, VPUMP 5.5 V).
   * - D3
     - Power-down entry fired the trial's boost, because VREFB falls over about 60 ns while the SENSE clamp draws current through the detector. At tt with a 5 mA load, VIN drew 12 mA at its peak and PG stayed above 1 V for 82 ns.
     - Minor
     - The switch XMDSW on EN opens the detector path, and XMENN pulls EN low within 2 ns of PD. With EN tied to VPUMP the same bench draws 280 to 294 pC.
     - Row ``pd_entry_charge`` (bench ``pd_entry``, 50 uA load, first 200 ns).
   * - D4
     - With a minimal PATH the system Python refused ``pip install``, so neither set-up command in the README worked on a fresh machine.
     - Minor
     - The Makefile makes a virtual environment under ``build/`` and puts it first on PATH. CI installs ``make`` and ``python3-venv`` with apt.
     - ``.ci/run`` on a clean clone with an empty HOME and a minimal PATH.

Review of the droop boost
-------------------------

The boost as first drawn was reviewed by a reviewer who had only the specification and a description of the boost, and who simulated the schematic in a scratch copy (89 ngspice runs). The review came after the first layout of ``nahlo_mirror``, because an earlier review run had been stopped without a report, so the fixes below were drawn afterwards. Figures of failing cases are the reviewer's, and figures of fixes are from scratch runs of the named bench at the named corner.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - B1
     - With VPUMP up, PD low and VIN absent, the adaptive bias pushes VREFB to 1.93 to 2.34 V, so the thin-oxide detector's gate and drain sit above its 1.95 V rating. On a 1 us VIN ramp at ff_hot its gate reached 2.36 V, its drain 2.99 V and its source 3.18 V.
     - Serious
     - MDET is a native 5 V device (nfet_05v0_nvt, w=50, l=1). With it and the wider MFC of B3, the droop at ff_hot, VIN 3.6 V is 170 mV on the schematic and 174 mV on the extracted core, against 179 mV on the schematic with a g5v0d10v5 detector (``doc/notes/detector-rating.md``).
     - LVS in ``signoff/nahlo_mirror.toml`` holds the device kind. Rows ``droop`` and ``droop_mismatch`` hold the cost.
   * - B2
     - DETD rose to 1.95 to 2.02 V after a 5 mA release, after 100 ns pulses, in bursts and in start-up at 5 mA, because the cascode then carries only leakage.
     - Minor
     - As B1. DETD is now on a 5 V device.
     - As B1.
   * - B3
     - The rest drop across MFC is largest at ss, 125 C with VPUMP at 4.5 V, where MTD's source-gate voltage read 498 to 515 mV over 10 samples, against the 500 mV of the row ``boost_off_mismatch``, which ran only at ss, -40 C, VPUMP 5.5 V. The boost then fed 108 nA into PG at rest.
     - Serious
     - MFC widened from 0.5 to 0.7 um, which parks TRIP closer to VPUMP (about 5 mV more droop at ff_hot).
     - Row ``boost_off_mismatch``, now at ss, -40 and 125 C, VPUMP 4.5 and 5.5 V, 30 samples each. Its worst is 392 mV at ss, 125 C, VPUMP 4.5 V on the extracted core.
   * - B4
     - Bursts of 50 uA to 5 mA steps at 5 and 10 MHz raise the mean VOUT by 25 to 33 mV at ff_hot, with peaks up to 1.953 V, because each step leaves about 4 pC in PG that only MNO removes.
     - Minor
     - None yet. A release-side detector that pulls PG down was suggested and not tried, and narrowing MBST to 30 um left the mean at 1.833 V. The peaks stay within the 200 mV of the overshoot row.
     - Fixed later as E2. Rows ``clocked_mean_error``, ``clocked_droop`` and ``clocked_peak`` hold the mean, droop and peak under a clocked load from 1 to 25 MHz.
   * - B5
     - PD asserted during a 5 mA step drove SENSE to -0.32 V at tt and -0.34 V at ff_hot, because the 1 um clamp XMSCL could not hold it against the fall of VOUT through CC.
     - Minor
     - XMSCL (and XMENN, drawn on the same gate) widened to 4 um. SENSE then stayed above -0.12 V at ff_hot with PD 20 ns into the step.
     - Not covered by a row. The bench ``pd_entry`` runs at 50 uA.
   * - B6
     - The comment on MBST gave 4 to 5 pC and 0.94 mA a step, but at ss, 125 C the boost gave 7.9 pC at 1.14 mA and at ff, -40 C only 2 pC.
     - Cosmetic
     - The comment gives the figures of the native detector over the corners, 0.7 to 1.0 mA and 2 to 6 pC.
     - None needed.
   * - B7
     - A VIN ramp with VPUMP up and PD low lifts VOUT to 2.41 V for a 1 us ramp at ff_hot, with or without the boost.
     - Minor
     - Outside the conditions of use. PD must be high whenever VIN is below its range, as in R9, and the datasheet says so.
     - No bench covers it, as for R9.

Review of the model
-------------------

The Verilog-A model was built against the transistor load step at each corner, and its early failures are in ``doc/notes/model-droop-agreement.md`` (M1 to M4). It was then reviewed by a reviewer who had the specification, the plan, the circuit and the model's sources, and who made three runs of the ``model`` bench or of scratch decks copied from it (M5 to M16). Figures of failing cases are from those runs. Figures of fixes are from the run named in the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - M1
     - The drive table was taken with the adaptive bias free, which doubles the drive of a 100 mV droop, so the model drooped 92.9 mV against 133.2 mV at tt (-30%).
     - Serious
     - The drive bench holds the sense device's drain and feeds MPA its rest current. A second table is taken with the 5 mA level of the adaptive bias.
     - Row ``model_agreement``.
   * - M2
     - The boost followed its static table through one lag and acted about 2 ns early, because the trip node first has to leave its parked level (-15.5% at tt).
     - Serious
     - The trip node is a state of the model, fitted to the boost pole and to the half time of a SENSE step in the block bench.
     - Row ``model_agreement``.
   * - M3
     - A second equal lag on the boost gave the droop but stretched the end of the pulse, so VOUT rose 120 mV above rest after the droop at tt.
     - Serious
     - As M2. The turn-off then follows from MTD's own current.
     - Row ``model_agreement``. No row holds the model's settling.
   * - M4
     - The model's operating point did not converge, because the tables held their end values and left VOUT with no conductance at the first iteration.
     - Minor
     - The tables go on past their ends with 1 nA a grid step.
     - ``tests/test_model_va.py`` compiles the model and checks its operating point.
   * - M5
     - The droop agrees only because the minimum comes before the model departs from the transistors. After it the model's PG runs 54 mV ahead and its settling reads 19 against 116 ns at ff_hot, 15 against 78 ns at tt.
     - Serious
     - The model now carries the share of VOUT that the gate hold capacitors pass to VGN and VGP (0.25 above 0.29 MHz at tt). The settling still reads short (16 against 78 ns at tt), because the model's boost leaves about 10% more charge on PG than the transistors. Not fixed further. The datasheet says the model is not for settling.
     - No row. The datasheet's model table gives the model's and the transistors' overshoot side by side.
   * - M6
     - The burst figure was checked against transistors only over the first 4 us at tt, while it is set 15 us into the record. At ff_hot over the whole record the transistors drooped 170.4 mV against the model's 164.6 mV.
     - Serious
     - None in CI, because a transistor run of the burst at ff_hot takes longer than the CI budget allows. The comparison was run again by hand on the final burst, and its figures are in the datasheet.
     - By-hand run, recorded in ``doc/notes/model-droop-agreement.md``.
   * - M7
     - With a 5 mA load the model's operating point could converge to VOUT 3.6 V and PG 4908 V, because the adaptive share went below zero and the tables ran on in straight lines.
     - Serious
     - The share is held at zero or above, the tables end flat (M4), and PG is held between VSS and VPUMP. The model now takes VPUMP from its corner.
     - ``tests/test_model_va.py`` checks the operating point at 50 uA, at 5 mA and at VIN 2.05 V.
   * - M8
     - The 5 mA level of the adaptive bias was scaled linearly from rest and came out 34% high, so the model's 5 mA output sat 4 to 6 mV low.
     - Minor
     - The rest deck takes the sense-device current, the pass current and PG from an operating point at 5 mA, and the second tables are taken there. A coarse table also moved the zero crossing of the 5 mA table by 7 mV, so each table now has its own interpolation scale. The model's 5 mA output at tt is 1.7984 V against 1.7990 V for the transistors.
     - ``tests/test_model.py`` (the 5 mA level comes from the rest point).
   * - M9
     - The adaptive pole and the mirror pole were taken at rest only, and the mirror pole ran up to 1.37 GHz by linear extrapolation at the end of the table.
     - Minor
     - Both poles are also taken at the 5 mA level, and the mirror pole goes through points at 100 and 200 mV on each side and stays flat beyond.
     - ``tests/test_model.py``.
   * - M10
     - The drain term is taken at one current and Cgd was lumped to VSS, so a card is good only at its own VIN and has no path from VIN to PG.
     - Minor
     - Cgd now goes to VIN. The drain term is not tabulated against current, and the datasheet says that a card is valid at its own corner and VIN only.
     - None.
   * - M11
     - The tables stopped at 200 mV although 300 mV was swept, so droops near the limit ran on extrapolation.
     - Minor
     - The tables span the whole sweep.
     - ``tests/test_model.py``.
   * - M12
     - A boost that fires at rest would not show, because the SENSE sweep is taken relative to its rest value.
     - Minor
     - The bench fails when raising SENSE above rest lowers the boost current by 10 uA or more.
     - Row ``boost_off_mismatch`` on the transistors. ``tests/test_model.py`` for the check.
   * - M13
     - The planted fault was caught by 7 mV on the burst row at ff_hot only, and the model's loss of its boost showed only in a progress line.
     - Minor
     - An own row ``model_boost_peak`` (at least 500 uA at ff_hot) holds the model's boost, and the fault is aimed at it.
     - Row ``model_boost_peak`` and the fault ``sense_sink_gate_on_pd``.
   * - M14
     - Three of nine mutations of the extraction survived the tests, and no test touched the Verilog-A.
     - Minor
     - ``tests/test_model_va.py`` compiles the model with OpenVAF and checks its operating points against the synthetic block data, and the trip node's hold current and time constant are tested against closed forms.
     - ``tests/test_model_va.py`` and ``tests/test_model.py``.
   * - M15
     - The burst was an uncorrelated staircase, its first 13 bits were zero, and it never reached full activity at a burst's start.
     - Note
     - Each burst has an activity from 1/8 to 1, the first runs at full activity, and the PRBS31 generator skips its first 256 bits. The cycle-mean load is still a staircase with 5 ns edges, not charge packets.
     - ``tests/test_burst.py``.
   * - M16
     - The model rows run only at each corner's own VIN, and the card follows the simulator temperature while its tables are fixed.
     - Note
     - None. The datasheet says that a card is valid at its own corner, VIN and temperature.
     - None.
   * - P1
     - The datasheet's new curve of the rejection from VIN at 50 uA shows 21.8 dB at 1 MHz at ff_hot, VIN 2.3 V, under the 25 dB that the specification asks at 5 mA.
     - Minor
     - None at first. The specification holds the rejection at 5 mA, where it is 35.9 dB or more. The datasheet gives the 50 uA figures. Taken up again as E3.
     - Row ``psrr_vin_band_50u`` (E3), unmet and pending.

Review of the drawn core
------------------------

The regulator with its core drawn and extracted was run in scratch copies with cases that no testbench held: PD at the edges of its logic levels, clocked loads, short pulses, supply dips and rejection from 1 to 10 MHz (E1 to E6). The gate drive that fixed E1 and E2 was then reviewed by a reviewer who had only the specification and a description of the change, and who ran 48 scratch simulations of the schematic (G1 to G3). Figures of failing cases are from those runs. Figures of fixes are from ``signoff sim`` of the named testbench on the circuit of commit b36af04, with the core extracted, unless a figure says schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - E1
     - With PD at 0.4 V, the highest valid low, XMENN leaked as much as MENP at ff_hot, so EN rested at 2.70 V, the boost gave part of its charge and the step drooped 206 mV. The other clamps moved the output at rest by about -11 mV.
     - Serious
     - A PD receiver in ``nahlo_bias``: XMRXN against a 1 uA bias copy, then an inverter on VPUMP, gives PDH, which swings from VSS to VPUMP and drives every clamp. The bias stop XMPDB stays on the raw PD. The step with PD at 0.4 V droops 172.7 mV at ff_hot, VIN 3.6 V, against 172.4 mV with PD at 0 V (``doc/notes/pd-logic-level.md``).
     - Rows ``droop_pd_low`` (PD at 0.4 V), ``powerdown_vout_pd_min``, ``powerdown_vin_current_pd_min`` and ``powerdown_vpump_current_pd_min`` (PD at 1.6 V), at every corner.
   * - E2
     - A load clocked between 50 uA and 5 mA held the mean VOUT up to 33.9 mV above 1.8 V at ff_hot, VIN 3.6 V, 5 MHz, because after each release only MNO, at a few microamps, took the gate back down.
     - Serious
     - The sense device MNS went from 1/500 to 1/286 of MNP, so MPC keeps a larger bias through the release and MNO empties PG faster. The bleed fell from 22 to 10 uA to hold the quiescent current (G1), and CC went from 4.0 to 4.9 pF to hold the droop. Three release-side detectors were tried first and dropped (``doc/notes/clocked-load-rectification.md``). The 5 MHz mean at ff_hot is 19.6 mV.
     - Rows ``clocked_mean_error`` (within 30 mV), ``clocked_droop`` and ``clocked_peak`` (at most 200 mV) at 1, 2.5, 5, 10 and 25 MHz at every corner, and ``clocked_mean_error`` at 5 MHz in the crossings.
   * - E3
     - The rejection from VIN fell to 19.8 dB at 10 MHz at 5 mA, and was 21.7 dB at 1 MHz at 50 uA (ff_hot, VIN 2.3 V), while the converter that feeds VIN switches at 1 to 3 MHz.
     - Minor
     - Not fixed. Above the loop's crossover the drain conductance of MNP at 0.5 V of VIN headroom sets the rejection. A larger C_G, a longer MNP, and a longer MNP with a wider MNS were tried. Only the last met 25 dB, at the cost of the droop margin or of settling over 200 ns (``doc/notes/psrr-band.md`` and its three attempt records). The worst of the band is 21.5 dB at 5 mA and 22.6 dB at 50 uA.
     - Rows ``psrr_vin_band`` and ``psrr_vin_band_50u``, unmet and pending with three recorded attempts.
   * - E4
     - 5 mA pulses with flat tops of 10 to 100 ns overshot 128 to 132 mV at ff_hot, against 109 mV after a settled release.
     - Minor
     - None needed. The overshoot stays well under 200 mV.
     - Row ``pulse_overshoot`` (flat tops of 10, 30 and 100 ns) at every corner.
   * - E5
     - A 100 ns PD pulse at ff_hot with 50 uA pulled VOUT to 0.28 V and it came back within 18 mV after 8.4 us. A 1 V VPUMP dip with 50 ns edges moved VOUT by -49 and +46 mV at 5 mA.
     - Minor
     - None. A PD pulse is a full restart, now with every clamp driven to VPUMP, and the datasheet states both responses.
     - Rows ``restart``, ``vpump_dip_low`` and ``vpump_dip_high`` of ``events/nahlo_events.toml``, run outside CI by ``make events``.
   * - E6
     - With PD low and VPUMP 5.5 V, VOUT stayed at 2.05 V after VIN dipped below 2.05 V and returned (ss, -40 C).
     - Minor
     - PD must be high whenever VIN is below its range.
     - No bench covers it.
   * - G1
     - The larger adaptive bias raised MNX's rest current most at low VIN, because MNS's drain at ADP sits far above MNP's. With MNS at 1/250 and a 16 uA bleed, the quiescent current at tt was 88.6 uA at VIN 3.3 V but 105.4 uA at VIN 2.3 V (schematic).
     - Serious
     - MNS at 1/286 and the bleed at 10 uA. The quiescent current at tt is 81.1 uA at VIN 3.3 V and 95.7 uA at VIN 2.3 V.
     - Row ``quiescent_vin_range`` (tt, VIN 2.3 and 3.6 V), beside the locked row ``quiescent`` at VIN 3.3 V.
   * - G2
     - With MNS at 1/250, the two adaptive copies into VREFB differ by about 1 uA at 5 mA and ff_hot, VIN 2.3 V, so the step kicked VREFB 21 mV and VOUT settled in 166 ns. Four mismatch samples gave 155 to 183 ns, and MPA2 made 1.25% wider than MPA1 gave 234 ns (schematic).
     - Minor
     - MNS at 1/286 gives 147 ns there. The copies are not cascoded, so the settling at low VIN and ff_hot has the least margin of the design.
     - Row ``settle`` at VIN 2.3 and 3.6 V at every corner. No row holds the settling over mismatch, because ten more extracted load steps would take CI past its budget.
   * - G3
     - VPUMP edges of 1 V in 2 to 10 ns at 5 mA move VOUT by -42 to +39 mV through VREFB, because the buffer runs on VPUMP (ss_cold and ff_hot, schematic).
     - Minor
     - None. The move is well inside the droop row, and it predates the change.
     - Rows ``vpump_dip_low`` and ``vpump_dip_high`` of ``events/nahlo_events.toml`` for 50 ns edges.
