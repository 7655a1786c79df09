# P taps step at the fast-settle release

The row p_tap_step asks that the P taps move by at most 2.5 mV between the fast-settle release and the final operating point of the same instance, in each of 30 mismatch samples at ss_cold. It is not met. Each attempt below was run with the tap_step bench on the schematic (the bank extracted where noted in the README), without mismatch unless said.

1. First cut: the replica slice alone set vbp_ref during fast settle and the 30 nA pair took over at the release. The step was about 13 mV in the worst of 30 samples at ss_cold, the difference between the replica and the bank.
2. Coarse and fine parts: the replica sets vbp_ref in the coarse part, then gate_settle holds x through about 0.5 kohm and a pair on x_sense closes the loop around the bank itself. In the CI run of 2026-12-20 before this round the step was 11.5 to 39.6 mV over the 30 samples at ss_cold, and 6.2 mV at tt without mismatch.
3. This round: the P ladder mid is pulled down harder at wake-up, the fine loop has its zero under its crossover (66 deg or more at every corner), and the slew boosts stop at the release. The step is 3.5 mV at tt and 10.9 mV at ss_cold without mismatch (signoff sim runs of 2026-12-20). Starting the fine part at 105 ns or 120 ns instead of 90 ns gave 12.4 and 9.1 mV at ss_cold and 6.2 and 7.0 mV at tt.

4. A later round mended the gate followers' output cascodes (gate-follower-cascode-pass.md) and the replica width (replica-width-drift.md), and gave the P amplifier a second tail during fast settle. Without mismatch the step at ss_cold is then 6.3 mV and the gate error 1.3 mV. The 30 samples at ss_cold give 3.3 to 33.9 mV, every one over 2.5 mV, and a gate error of 0.05 to 2.88 mV, 5 of them over 2 mV (signoff sim runs of 2026-12-20). A version that also stopped the boosts at the start of the fine part gave 0.9 mV without mismatch and 1.0 to 23.3 mV over the samples, but it cost the wake-up its value at tt (ladder-amp-release-kicks.md) and was not kept. The mismatch between the replica and the bank still starts the fine part some mV from balance, and the fine loop does not remove that within 100 ns.

5. This round holds the trim pair's gate on a capacitor from the release on (wake-up-slow-corners.md, fifth attempt), so vbp_ref no longer steps at the release. The row still compares the taps at the release with the operating point that the 30 nA pair reaches after microseconds, and that point differs by what the fine loop has not removed by the release: 3.5 mV at ss_cold without mismatch, with a gate error of 0.84 mV (signoff sim of tap_step, 2026-12-21, release 207 ns after en as the sequencer now gives it). Over the 30 samples at ss_cold it is 2.07 to 23.1 mV, 28 of them over 2.5 mV, and the gate error at the release 0.07 to 2.00 mV, within its 2 mV by 0.3 uV (CI run of 2026-12-21 on commit b48829e). The difference now comes as a slow drift after ready rather than as a step, but it is not bounded within the row's 2.5 mV.

What limited the first three: at ss_cold the P mid reaches its reference only at about 120 ns, so x falls some 250 mV below vmid early in the fine part, the fine loop integrates that excursion, and with its 1.6 MHz crossover (a time constant near 100 ns) it has not unwound it by the release at 190 ns. The coarse replica is itself some 9 mV of vbp_ref away from the bank's final value at ss_cold, because the N mid is still 10 to 20 mV off at 90 ns. A faster fine loop costs phase margin against the bias-loop row, and a longer fast settle costs wake-up time. Closing the row needs the ladders settled before the fine part, for instance mids that start at a stored level rather than at the rails.
