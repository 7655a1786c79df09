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
4. A quiet ladder amplifier, in both ladders since they share the cell: boost tails always on, a 2 uA dead
   zone in both boost mirrors, and the second tail always on with a cascode bias that follows it (the mid
   offset in the operating point stays within 0.6 mV). The P mid then settles cleanly, but the N side still
   drives the loop: ss_hot 4.6 and 6.3 mV, ss_cold 3.4 and 10.4 mV (the N mid overshoots by 24 mV), tt 1.7
   and 2.3 mV.
   With the bank loop taking over at 120 ns as well: ss_hot 3.5 and 3.6 mV, ss_cold 3.3 and 10.2 mV, ff_hot
   3.1 and 5.2 mV.
5. A quiet P amplifier alone, the N amplifier unchanged: the changes of attempt 4 strapped in through the P
   amplifier's wide_tail pin. With the fine part at 85 ns: tt 2.8 and 4.0 mV, ss_cold 0.9 and 3.5 mV, ss_hot
   5.8 and 10.4 mV, ff_hot 0.7 and 2.0 mV, so the miss of attempt 4 at ss_cold came from the N amplifier's
   changes. With the whole fine part at 120 ns: ss_hot 0.8 and 4.8 mV, but ss_cold 4.2 and 9.4 mV and tt 3.5
   and 3.6 mV. ss_hot and ss_cold therefore want the fine part to start at different times. At ss_hot the
   ladders settle only by about 120 ns, while at ss_cold the coarse loop leaves vbp_ref 9 to 14 mV above its
   operating value at 85 ns, and only a fine loop that starts then removes that by the first LO pulse. A fine
   part that starts after 100 ns also moves the gate switches past the 100 ns of the fast-settle row.

   At ss_hot the P mid's pull-down boost steers little of its tail. Current probes in the front run show 118
   to 140 uA from the pull-down mirror, with its pair's tail doubled, against 68 to 75 uA from the bleed. The
   1:32 pair's wide side has its gate at vbp_ref, 0.75 V at ss_hot, and with the hot threshold it keeps most
   of the tail until the mid stands several hundred mV higher. The mid then falls by about 4 mV/ns and comes
   within 50 mV of vbp_ref only 65 to 70 ns after en. A stronger pull-down did not bring it in earlier. With
   the pair's tail doubled (boosts ramped as now): ss_hot 10.7 and 15.9 mV. With the quiet P amplifier and a
   pull-down mirror of 40 or 60 times instead of 20: ss_hot 6.5 and 11.1 mV, or 8.4 and 13.3 mV, and with 60
   times the mid rang between 28 and 37 mV above vbp_ref from 70 to 85 ns.
6. An early lower clamp on the ladder amplifiers' pass gate. The clamp's reference comes up only 30 to 40 ns
   after en at ss_hot and ss_cold (25 to 30 ns at tt, about 20 ns at ff_hot), because its 3 uA charges some
   0.15 pF of diode gates and starts only once the amplifier's pMOS reference is up. Until then the falling P
   mid drags the pass gate below ground (-0.38 V 20 ns after en at ss_hot), and the amplifier must then slew
   it up by some 0.7 V through the Miller capacitor, which feeds up to 70 uA back into the P mid (current
   probes, ss_hot). A kick of 15 uA into the clamp's reference while the boosts run brings it up within a few
   ns. On the P amplifier alone: ss_hot 5.0 and 6.6 mV, ss_cold 4.8 and 6.1 mV, tt 1.1 and 1.1 mV, ff_hot 0.4
   and 0.6 mV. On both amplifiers: ss_hot 0.3 and 2.7 mV, tt 1.4 and 2.2 mV, ff_hot 0.3 and 0.5 mV, but
   ss_cold 14.5 and 19.4 mV. With 15 uA on the P amplifier and 3 or 6 uA on the N amplifier: ss_hot 1.8 and
   1.1 mV or 0.9 and 1.8 mV, ss_cold 11.9 and 15.5 mV or 13.4 and 18.0 mV. The kick raises the clamp level
   while it runs, so at ss_cold the N pass gate is held some 40 mV above its operating value, the N mid stands
   19 to 25 mV low when the fine part begins, and the N loop takes some 100 ns to bring it back, which the
   fine loop reads as a strong P side. At ss_hot part of the gain is the same error cancelling the P mid's,
   which still stands 7 mV high at 85 ns. A 2 uA dead zone in the pull-up mirror as well made ss_cold worse
   (12.0 and 21.4 mV, or 18.7 and 31.4 mV). A kick that ends by itself, 0.45 or 0.65 pF from en onto the
   reference of both amplifiers, gave ss_hot 3.4 and 7.4 mV or 4.1 and 8.6 mV and ss_cold 19.7 and 28.0 mV or
   21.2 and 30.5 mV.

No attempt held every corner, so none was kept, and the design is unchanged. The row wake_up stays on the
pending list. Closing it needs a fine loop that does not see the ladders' settling, which means both ladders
settled before the fine part at every corner. At ss_hot that needs the P pass gate held near its level from
the start, which in the sixth attempt halved the P mid's error at 85 ns (8 mV against 15 mV) but did not
remove it. At ss_cold it also needs the N mid on its reference at 85 ns and a coarse loop that ends nearer its
final value (9 to 14 mV off at 85 ns there), two errors that the P mid's own transient has so far happened to
offset. A faster fine loop alone does not close the row. The integrated error sits on the 8 pF integrator,
which the loop empties no faster than its 1.7 MHz zero allows (about 100 ns). At ss_hot the trim pair's input
still stood 15.5 mV from its operating value 200 ns after en, against 19.9 mV at 160 ns.

In bias_loops the N gate switches' bootstrap node sits at vdda in the operating point (1.616 V at ss_hot), not
near vdda above the gate as in the transient, so in the loop's AC analysis those switches conduct little. With
that node held at the gate plus 0.9 vdda, as the bench already does for the trim gate hold, the fine loop
crosses over at 1.47, 1.96, 1.42 and 1.35 MHz with 80, 85, 83 and 93 deg at ss_hot, tt, ss_cold and ff_hot
(front AC runs of 2026-12-21), against the 1.2 MHz and 70 deg that the bench gives at ss_hot. The bench is
therefore pessimistic for that loop, and it was not changed.
