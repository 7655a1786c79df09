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
