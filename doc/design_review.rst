Design review
=============

The plan of swath-front was reviewed twice before design by reviewers who had no part in it. They worked
concrete cases by hand at the worst corner, and each finding below gives its failing case, the fix now in
the design and the test or run that covers it. A case that no run covers yet says so.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Rail-driven transmission gates are off between about 0.65 and 1.1 V at ss_cold, so code switches in series
       with N-ladder segments ignore their code and dV doubles.
     - Serious
     - Each segment is a fixed resistor whose step is set by a 5-bit current DAC with its switches in the
       source legs at the rails.
     - ``ladder_taps`` bench, rows ``ladder_tap_step`` and ``ladder_code_linearity`` at every corner
   * - DR-2
     - lo_gen stops clk_seq while en is low, so a sequencer that sees en only through a clocked synchroniser
       is never reset and starts the LO before the bias at the next wake-up.
     - Serious
     - en is the asynchronous reset of every sequencer flop and of the dividers, and its release is
       synchronised by two flops on clk_seq.
     - ``tests/test_sequencer.py`` and bench ``sequencer_bench`` (row ``sequencer_reset``); the synthesised
       sequencer runs as transistors in ``power_down`` and ``wake_up``
   * - DR-3
     - The slice outputs' common mode has a DC gain of 15 to 20 with no feedback, so a few mV of offset moves
       the outer slices out of their linear range at ss_cold.
     - Serious
     - A slice common-mode loop compares the low-passed X with vdda/2 and sets the P-ladder reference.
     - ``bias_loops`` (slice common-mode loop margins with fast_settle high and low), ``slice_spread`` at
       ss_cold with 30 samples
   * - DR-4
     - At ss_cold the transconductor's pMOS pair at 0.45 V leaves its tails 0.1 to 0.2 V, and at ff_hot
       resistor loads lift the output common mode into the pair's triode region.
     - Serious
     - vcm_mix = 0.25 V, wells tied to sources, current-sink loads with common-mode feedback. The feedback
       reference is 0.37 of the input pair's source midpoint rather than a fixed 0.5 V, because a 0.5 V output
       put the input pair into triode at the ff_hot crest. The outputs sit at 0.32 V (ff_hot) to 0.46 V
       (ss_cold).
     - ``gm_headroom`` bench, row ``gm_headroom``; ``conversion_gain`` at every corner
   * - DR-5
     - A static divide-by-two at 1.83 GHz has no margin at ss_cold, and without it there is no LO and no
       clk_seq.
     - Serious
     - One CML divide-by-two that toggles at 2.2 GHz at ss_cold, reset while en is low.
     - ``divider_toggle`` bench, rows ``divider_ratio`` and ``divider_iq_order``
   * - DR-6
     - The first noise budget left out R_F and the feedback factor, and reached 4.8 to 5.2 dB at ss_hot.
     - Serious
     - Bank G_m near 32 mS with a slice gain near 4, budgeted with the full shunt-feedback expression.
     - ``noise`` bench, row ``noise_figure``; ``conversion_gain`` (``power_mw``)
   * - DR-7
     - A final value taken from the last 20 ns of a run that still drifts lets a late gate pass.
     - Serious
     - A gate's final value is its value in the settled operating point of the same unit, and a run whose
       common modes drift by more than 0.5 mV over the last 100 ns gives no value.
     - ``scripts/wake_up.py`` and ``tests/test_wake_up.py`` (slow-tail cases); row ``wake_up``
   * - DR-8
     - With the LO stopped, C_s and C_H float towards 0 V, and the recombiner pulls their charge from the
       slices at lo_en.
     - Minor
     - Precharge switches hold C_s, C_H and m_k at vcm_mix while fast_settle is high, and lo_en rises before
       fast_settle falls.
     - ``wake_up`` (baseband common modes within 5 mV)
   * - DR-9
     - A whole run with faults was estimated at 35 to 50 minutes.
     - Minor
     - Model figures come from a bench that does not rerun the transistor chain, and the long benches are
       kept to 60 ns and 400 ns.
     - The wall time of CI, recorded in the README
   * - DR-10
     - At a 0.45 V common mode the mixer switches keep 0.33 V of overdrive at ss_cold and 0.14 V at a
       -20 dBm peak.
     - Minor
     - vcm_mix = 0.25 V, drivers sized for ss_cold edges.
     - ``mixer_switch`` bench

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - A one-way pass device at the ladder mid node cannot hold it when the DAC currents above and below mid
       differ, as they do at unequal codes (31/16/0 puts about 31 units into mid) and with mirror mismatch.
     - Serious
     - The ladder amplifier's output stage has a standing pull-up and boost pairs that both source and sink,
       larger than the worst code imbalance.
     - ``ladder_taps`` bench at extreme unequal codes, row ``ladder_mid_hold``
   * - R2-2
     - Fast-settle transmission gates on the nMOS gates, which sit near 1.0 V at ss_cold, are off, so the
       gates charge through R_B with the slices' Miller feedback and miss 250 ns.
     - Serious
     - While fast_settle is high, each nMOS gate is driven by a cascoded tap-following follower whose enable
       switches sit at the rails, and the slice common-mode loop closes around a replica slice inside bias_gen,
       so the taps settle without the slices' Miller feedback. The pMOS gates keep wide transmission gates,
       which conduct there.
     - ``fast_settle`` bench, row ``fast_settle_gates`` (still missed at ss_cold and ss_hot, on the pending
       list); ``wake_up``
   * - R2-3
     - If the LO never starts after wake-up, the outputs stay quiet and the wake-up figure passes more easily.
     - Serious
     - The wake-up script gives no value unless all four phases run at 915 MHz at the end, ready is high and
       the first phase pulse follows the slice biases' settling.
     - ``scripts/wake_up.py`` and ``tests/test_wake_up.py``
   * - R2-4
     - Gain and noise are judged on the schematic slice bank, while the specification asks for the extracted
       one, which adds routing resistance and bottom-plate capacitance at X.
     - Serious
     - Not built yet. The slice bank will be drawn and extracted, and both benches will then simulate its
       extracted netlist.
     - Open, on the pending list (``slice_bank_layout``)
   * - R2-5
     - The tap at the end of the run is taken as a gate's final value even if the taps themselves still drift.
     - Serious
     - Each gate is compared with the settled operating point of the same unit, so a tap that still drifts
       cannot pass.
     - ``scripts/wake_up.py`` and ``tests/test_wake_up.py`` (slow tap tail and hidden tail cases)

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - FC-1
     - After the fast-settle release only the 30 nA pair on x_sense set vbp_ref, so any difference between
       the replica slice and the bank stepped the P taps and decayed over microseconds, about 13 mV in the
       worst of 30 samples at ss_cold.
     - Serious
     - Fast settle has a coarse part, in which the replica sets vbp_ref, and a fine part, in which gate_settle
       holds x through about 0.5 kohm and a pair on x_sense closes the loop around the bank itself. The nMOS
       gates end on their taps through bootstrapped switches, so the bank is at its own balance at the
       release. The trim pair takes its gate from a capacitor that follows the integrator through a
       bootstrapped switch during fast settle and holds it afterwards, so the fine loop's proportional part
       does not step vbp_ref at the release.
     - ``tap_step`` bench (the P taps at the release against the final operating point of the same instance),
       row ``p_tap_step`` with 30 samples at ss_cold; ``bias_loops`` (replica and bank loops); ``wake_up``.
       Not yet met: with the trim gate held the taps no longer step at the release, but they still drift
       towards the slow pair's operating point over microseconds, by 3.5 mV at ss_cold without mismatch and
       2.07 to 23.1 mV over the 30 samples (signoff sim runs of 2026-12-21; 6.3 mV and 3.3 to 33.9 mV before
       the hold), because the fine loop has not converged at the release. The gate error at the release,
       row ``gate_settle_mismatch``, is met in those 30 samples, at 1.9997 mV against its 2 mV, so other draws
       may well miss it. The row is on the pending list with its attempts in
       ``doc/failures/p-tap-step-convergence.md``
   * - FC-2
     - The 24 pF of the mixer drained through R_mix alone after the release, with a 66 ns time constant, so a
       few mV of release step showed as drift in the last 100 ns of the wake-up run.
     - Serious
     - The hold and sampling nodes are precharged from m_k through resistors, so they carry no step at the
       release, R_mix is 4.4 kohm and C_ac 0.5 pF.
     - ``mixer_release`` bench, ``wake_up`` (drift of the baseband common modes)
   * - FC-3
     - Extraction puts the MIM bottom plates and the wiring on x and the gates, and the noise figure had
       0.16 dB of margin at ss_hot.
     - Serious
     - The slices were sized up by a third, R_F raised to 3.5 kohm and R_B to 12 kohm, C_dc's bottom plate
       moved to the pad side, and the shunt capacitor at x cut to 0.2 pF once the drawn bank and the x hold
       carry the rest.
     - ``noise`` on the extracted bank at every corner, with the largest contributors printed; ``bank_gain``
   * - FC-4
     - The ladder amplifier was two current-mirror pairs, not the telescopic op-amp that the specification
       names.
     - Serious
     - A telescopic stage with a level-shifted pMOS pair, pMOS cascodes and a cascoded nMOS mirror drives the
       pass device, with the pull-up and slew boost around it. The boosts and, on the P ladder, a
       second tail run only in the coarse part of fast settle and let go along ramps of some 30 to 50 ns,
       so that neither moves the mids after the LO has started.
     - ``bias_loops`` (N and P ladder loops), ``ladder_taps`` (``ladder_mid_hold``)
   * - FC-5
     - The DAC unit current came from the constant-gm reference, so the step followed 1/(mu R) and was 9.4 mV
       at ss_cold and 16.1 mV at ff_hot.
     - Serious
     - A loop inside offset_ladder forces a flat gate-source voltage across 66 of the string's own units and
       feeds both DAC lines from it.
     - ``ladder_taps`` (``ladder_tap_step`` at every corner, 12.2 to 12.7 mV in the signoff sim runs of
       2026-12-20, and under mismatch), ``bias_loops`` (unit current loops)
   * - FC-6
     - Stray output files at the repository root.
     - Minor
     - Removed.
     - Repository listing
   * - FC-7
     - ladder_taps held 510 alter lines, and the front was written out again in five benches.
     - Minor
     - ladder_taps loops over its cases, segments and bits, and the front is one include,
       ``benches/include/front.spice``.
     - The benches themselves
   * - FC-8
     - The conversion-gain window sat on a settling common mode.
     - Minor
     - Follows from FC-2. The gain was measured once with the window moved 50 ns later.
     - The record of that run in ``doc/records/conversion-gain-window.md``

Found later
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - WU-1
     - At ss_hot the fine loop integrates the ladders' settling, so the P gates end fast settle 7 mV from
       the operating point that the 30 nA pair reaches microseconds later.
     - Serious
     - None yet, six attempts recorded.
     - ``wake_up``, on the pending list
