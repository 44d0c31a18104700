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
     - PD must stay high until VIN is valid. The datasheet says so.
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
