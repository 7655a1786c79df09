# Wake-up gives no value at the slow corners

In the CI run of 2026-12-20 on commit ada1235 the wake-up was met at tt (204.6 ns) and ff_hot (207.3 ns), but at ss_cold and ss_hot the script gave no value: at the first LO pulse, 175 ns after en, slice gates on both ladders were outside their 5 mV band.

The wake-up runs of the same design made with signoff sim on 2026-12-20 show where. At 175 ns the N taps sit 11 to 19 mV above their final values and step down at the release, and the P taps are 10 to 18 mV off. The taps at both slow corners settle only by about 280 ns, well after the release at 190 ns. The P error follows from the late P mid (see ladder-p-mid-wake-up.md and p-tap-step-convergence.md). The cause of the N offset during fast settle was not traced in this round.

Not fixed. A later LO start would not help, because the sequence must release fast settle after the LO starts and the taps still step at the release. The ladders must reach their references before the fine part starts.

## Fourth attempt: where the slow corners lose the time

Runs of the front (bias, ladders, extracted bank, gate drive and mixer, LO stopped, fine part from 90 ns, release at 195 ns, to 400 or 450 ns) on 2026-12-20, with the ladder amplifiers' currents and the ladder resistor currents saved, traced the N offset that the third attempt had left open and the late P mid.

- The N taps' offset is charge from x. x sat at 0.44 V instead of about 0.8 V through most of the fine part and rose at some 4 mV/ns towards the release. Through each 1 pF gate coupling that pushed about 4 uA into every N gate, which reached the ladder through the closed gate switch, so the outer taps rose by three times the inner ones, 16 mV against 5 mV.
- x was low because the bank left the coarse part far from balance. Three faults added up: the gate followers' output cascodes never turned on at ss_cold (gate-follower-cascode-pass.md), the coarse replica left vbp_ref 7 to 9 mV high (replica-width-drift.md), and the P mid reached its reference only at about 130 ns, because at ss_cold the telescopic stage's tail sits in triode at 22 uA and the P boost pair loses its headroom under 0.95 V.
- The ladder amplifiers then kicked the taps at the release (ladder-amp-release-kicks.md).

The first two are mended: the followers' nMOS cascodes take their bias directly and the replica is 9 % narrow. The P amplifier has a second 40 uA tail while the boosts run, and its zero resistor went to 5 kohm to keep the P loop at 62 deg at ff_hot with that tail in. The release kicks remain (ladder-amp-release-kicks.md). With these changes the wake-up bench gave 196.9 ns at tt and 209.2 ns at ff_hot, fast_settle gave 2.17, 2.00, 0.61 and 1.44 mV at ss_cold, ss_hot, tt and ff_hot (3.34, 4.35, 0.93 and 1.63 before), and ss_cold and ss_hot still gave no value, with the P gates outside their band at the first LO pulse (signoff sim runs of 2026-12-20). A version that stopped the boosts at the start of the fine part gave 209.7 ns at ss_hot but lost tt, and was not kept. Variants that were tried and not kept: pMOS boost pairs on the level-shifted inputs (a 0.5 um small side carries only 1 to 2 uA at ss_cold), a pass device of twice the width (no change), the bleed cut during fast settle (the bank left fast settle at 0.94 V), the P gate switches closed for the whole of fast settle (no gain), a third tail (ringing at ss_hot), twice the shift resistance and a doubled pMOS reference (both worse at every corner), a later fine part or a later release (no gain at ss_cold), and a faster fine loop (a larger release step).

ss_cold still gives no value. There the P gates are about 10 mV from their values at the end of the run when the LO starts. The fine loop has not brought x to vmid by the release (x_sense some 13 mV low), so the proportional part of its integrator, about 13 mV across the 12 kohm zero resistor, is still present and vanishes at the release. vbp_ref then rises by some 5 mV over 100 ns, and the slice gates follow it only slowly, since the 1 pF coupling to x, which moves with the gates at high gain, multiplies their R_B time constant. The state at the end of a 450 ns run is itself some 14 mV of vbp_ref from the final operating point, which the slow loop reaches only after microseconds. Closing the row at ss_cold needs a fine part that ends with x at vmid there, for instance gate drive that works at ss_cold from the start of fast settle so that x does not collapse when the gates arrive, or a hand-over of the proportional part into the integrator at the release. That is beyond this round; wake_up stays pending at ss_cold.

## Fifth attempt: met at every corner

Runs of the front on 2026-12-21 (as in the fourth attempt, LO stopped) with the fine pair's and the x hold's currents saved showed three things that the fourth attempt had not separated.

- The release step was the fine loop's proportional part. bias_gen's trim pair now takes its gate from a 4 pF capacitor that follows the integrator through a bootstrapped switch during fast settle and holds it afterwards (the bootstrapped switch moved out of gate_settle into a leaf of its own, boost_switch, so that both blocks use it). A plain transmission gate was tried first: at the integrator's 0.85 V it measured 137 kohm at ss_cold and 1.62 V, and the loop lost its zero. A switch in series with the zero resistor, leaving the 2 pF at cm_out as the hold, removed the step but let the fast pairs' mirror, which relaxes for some 50 ns after the release, drive that small capacitor, so vbp_ref drifted by 4 mV at tt. The slow pair now has a mirror of its own into the held gate.
- The mids moved at the release and again when the boosts' mirrors let go, because the boosts' idle currents and the P amplifier's second tail were cut hard. They now stop at the start of the fine part and let go along ramps of some 30 to 50 ns (ladder-amp-release-kicks.md). Stopping them at the fine part's start with a hard cut had cost ss_cold 3 mV at the first LO pulse; with the ramps the mids have settled on their pass devices by about 140 ns.
- At ss_cold the coarse loop slewed its integrator at about 1 mV/ns, and its trim point lies 44 mV from the integrator's starting level there, so vbp_ref was still 16 mV high when the fine part began. The coarse pairs' tails went from 12 to 24 uA each.

With these the gates were within 5 mV of their final values from about 191 ns after en at every corner, but at ss_cold the outer taps were still 5 to 6 mV off at the first LO pulse, 171 ns after en, because x was still rising and its 1 pF couplings pushed current through the closed gate switches into the ladders. The sequencer now raises lo_en one count later and releases fast settle one count later (LO_COUNT 9, SETTLE_COUNT 10): the first LO pulse comes 189 to 193 ns after en and ready still rises at about 240 ns. Two variants were run and not kept: a fine pair 1.5 and 2 times as strong (the gates at ss_hot were then 5.5 and 6.7 mV from their final values at the first LO pulse, because the fine loop moved vbp_ref further between the LO start and the release), and a nMOS mirror of 32 um in the P amplifier, which removed a 4 mV offset of the P mid at ss_hot while the second tail runs but cost the P ladder loop its margin at ff_hot (ladder-amp-wide-mirror-margin.md).

The wake-up bench with signoff sim on 2026-12-21 (schematic, working tree of this round) gave 190.6 ns at tt, 178.0 ns at ss_cold, 222.0 ns at ss_hot (the slowest node the I baseband common mode) and 209.5 ns at ff_hot, with at most 0.27 mV of drift over the last 100 ns. The worst slice gate over the 5 ns before the first LO pulse, read from the same raw files, was 1.38, 3.56, 4.39 and 0.43 mV from its final value at the four corners, so ss_hot keeps only 0.6 mV of margin on that condition. A version that also stopped the trim gate's tracking at lo_en instead of at the release gave 0.8 mV at ss_hot but 3.3 mV at ss_cold in the front runs, no clear gain for an extra port, and was not kept.
