# Wake-up at ss_hot: the fine loop has not converged at the release

The wake-up bench took each slice bias's final value from the mean of the last 20 ns of its 410 ns run and
refused a run only when the taps drifted by more than 0.5 mV over the last 100 ns. At ss_hot the taps drift by
about 0.1 mV there, but the end of the run is itself some 7 mV from the unit's settled operating point, so the
bench gave 222.0 ns where the P gates truly settle only after microseconds.

The bench now settles the same unit in an operating point after the run (en high, fast_settle low,
fine_settle and lo_en high, the clock stopped) and takes each gate's final value from it. With that bench the
whole macro at ss_hot gives no value: 250 ns after en the P gates lie 7.3 to 7.6 mV under their operating
point, and at the end of the run 7.1 to 7.3 mV (signoff sim of wake_up, 2026-12-21, the design of commit
51737e4 with the corrected bench).

## Cause

At the release the trim gate is held with what the fine common-mode loop has integrated, and only the 30 nA
pair moves it afterwards. At ss_hot the fine loop integrates errors that are not the bank's: its x carries
the ladders' own settling during the fine part, and the loop crosses over at only 1.2 MHz there (70 deg,
bias_loops), too slow to unwind them by the release.

Runs of the front (bias, ladders, extracted bank, gate drive and mixer, LO stopped, fine part from 85 ns and
release 207 ns after en, each gate compared with an operating point of the same instance) on 2026-12-21 showed
where the errors come from.

- The P amplifier's pull-down boost idles at 10 to 18 uA in the coarse part at ss_hot, because its 1:32 pair
  feeds a 20:1 mirror. When it lets go, from about 115 to 140 ns, the pass device takes the current over and
  the P mid stands 8 to 12 mV above vbp_ref for some 40 ns.
- While the second tail runs, the P amplifier's nMOS mirror is in triode at ss_hot and the P mid stands about
  5 mV above vbp_ref. That offset goes as the tail ramps off.
- Ramping off, the boost tails raise each amplifier's ibias by 22 to 25 mV through their gate capacitance,
  and the boost pairs' gate charge kicks vbp_ref by 5 to 10 mV.
- The N mid overshoots and settles only by about 100 ns, and x's rise pushes charge through the 1 pF gate
  couplings into the N taps, which then stand 2 to 7 mV high.

The fine loop reads every one of these as a bank that needs a stronger pMOS, and drives vbp_ref 7 to 11 mV
below its operating value by 150 to 170 ns. The front then gave 7.5 mV at 250 ns and 11.1 mV just before the first
LO pulse at ss_hot, against 1.1, 0.9 and 0.5 mV at 250 ns at tt, ss_cold and ff_hot. An 8 us run of the same
front at ss_hot has the P gates 7.9 mV from their operating point at 1 us, within 5 mV from 3.0 us after en
and still 0.9 mV away at 8 us.

## Attempts

Each was run in the front at the four corners as above. The figures are the worst gate against its operating
point at 250 ns after en, then over the 5 ns before the first LO pulse (185 to 190 ns).

1. The boost tails on a diode of their own, so that ramping off they no longer kick ibias: ss_hot 1.9 and
   6.3 mV, but ss_cold 8.9 and 10.5 mV, because the boosts now start one mirror later and the P mid arrives
   late. The kick on vbp_ref through the boost pairs' gates remains.
2. A faster fine loop. Twice the bank pair's tail: ss_hot 6.2 and 12.1 mV. Half the integrator capacitance
   (zero kept) with half the x hold's tail: tt, ss_cold and ff_hot within 1.9 mV at 250 ns, ss_hot 5.3 and
   5.4 mV, and the fine loop's margin in bias_loops fell to 42, 45 and 42 deg at ss_hot, ss_cold and tt
   against the 60 deg of the bias-loop row. The loop's phase falls from -106 deg at 1 MHz to -142 deg at
   3 MHz at ss_hot, so a loop three times as fast has no margin.
3. The replica keeps vbp_ref until the ladders have settled, and the bank loop takes over at 135 ns (an
   ideal control in the front run): ss_hot 6.8 and 9.4 mV, ss_cold 1.8 and 5.9 mV. The replica still answers
   the kicks, and the P mid still stood 10 mV high when the bank loop took over.
4. A quiet P amplifier: boost tails always on, a 2 uA dead zone in both boost mirrors, and the second tail
   always on with a cascode bias that follows it (the mid offset in the operating point stays within 0.6 mV).
   The P mid then settles cleanly, but the N side still drives the loop: ss_hot 4.6 and 6.3 mV, ss_cold 3.4
   and 10.4 mV (the N mid overshoots by 24 mV without its pull-down's idle current), tt 1.7 and 2.3 mV.
   With the bank loop taking over at 120 ns as well: ss_hot 3.5 and 3.6 mV, ss_cold 3.3 and 10.2 mV, ff_hot
   3.1 and 5.2 mV.

No attempt held every corner, so none was kept, and the design is unchanged. The row wake_up stays on the
pending list. Closing it needs a fine loop that does not see the ladders' settling, for example ladders that
settle before the fine part at every corner, or a fine loop with a bandwidth near 4 MHz, which the present
x hold and trim path do not give with 60 deg.
