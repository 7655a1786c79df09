# Ladder amplifiers kick the taps at the fast-settle release

With the gate followers mended and a second tail in the P amplifier, runs of the front on 2026-12-20 (bias, ladders, extracted bank, gate drive and mixer, LO stopped) still had the gates at ss_hot settling only about 240 ns after en, and the P taps some 10 mV from their final values at the first LO pulse at ss_cold. Both came from the release. Switching the boost tails off kicked the amplifiers' ibias node by 40 mV through the tails' gate-source capacitance. The level-shift sink on inp follows ibias at once, while its return through the pMOS reference follows only later, so for a few ns some 12 uA flowed out of vbp_ref and it stepped by 26 mV at ss_hot. The mids also stepped when the second tail and the boost mirrors let go (up to 40 mV on the P mid at ss_hot, 20 mV on the N mid), and the gates took some 60 ns more to follow through R_B.

A version with the boost tails running all the time, the second tail steered to ground instead of switched, and the boosts and second tail stopped at the start of the fine part instead of at the release was built and run with the wake-up bench. It gave 205.7 and 209.7 ns at ss_hot in two runs (with a 3.4 and a 5 kohm zero resistor), where the committed design gives no value, but at tt the disturbance at the start of the fine part set the fine loop ringing, and the P gates were still 5.2 mV from their final values at the first LO pulse, so tt lost its value. It was not kept, because tt must not be traded for ss_hot. Faster fine loops (two and three times the bank pair's tail) made the release step larger, because the loop's proportional part, which vanishes at the release, grows with them.

The second tail raised another limit. The bias-loop bench runs the amplifiers with their boosts and second tail in while fast_settle is high, and gave the P ladder loop 56.6 deg at ff_hot (54 MHz crossover). The amplifier's zero resistor went from 3.4 to 5 kohm, which gives 61.5 deg there and at least 65.9 deg at the other corners (signoff sim runs of 2026-12-20); 7 kohm gave 58.4 deg at ff_hot.

The release kicks are not removed. Removing them without upsetting tt needs the boosts to let go gradually, or a hand-over of the fine loop's proportional part at the release (see wake-up-slow-corners.md).

## Fix

The boosts and the second tail now stop at the start of the fine part, 85 ns after en, instead of at the release, and ladder_amp takes fine_settle as a port. The boost tails' switches close along a ramp of some 30 ns (ff_hot) to 50 ns (ss_hot), set by a long device discharging a 0.14 pF gate, and the mirror holds and the second tail's switch follow along ramps of their own; the mirror holds are weak devices that take the mirror gates only as the tails let go. Hard cuts of the mirrors at the end of the tails' ramp, tried first, still kicked the mids by 6 to 8 mV. The ramps' lengths were set in front runs of 2026-12-21: with the boosts stopped at the release, a 20 um discharge device ended the ramp some 100 ns later, inside the wake-up's drift window, and pull-ups of 8 um brought the pull-down hold and the second tail's switch in only about 110 ns after the release, where at ss_hot they moved the taps by 0.64 mV over the last 90 ns of the run; pull-ups of 2 um at the release made the mids step again. With the boosts stopped at the start of the fine part, 8 um for the falling ramp and 3 um for the rising ones end every ramp by about 140 ns. With the ramps the mids have settled on their pass devices by about 140 ns, and the release leaves them alone. The fine loop's proportional part no longer reaches vbp_ref at the release either (wake-up-slow-corners.md, fifth attempt). The P ladder loop keeps 62.5 deg at ff_hot with the boosts and the second tail in (bias_loops, signoff sim, 2026-12-21).
