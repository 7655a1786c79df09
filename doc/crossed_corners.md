# Crossed corners

The four locked corners pair slow process with the low supply and fast process with the high supply, and the passives follow the transistors. The operating ranges allow other pairings, so each block's shortest bench was run once, outside CI, at six crossings. You can repeat a run with `signoff sim` on a configuration that holds the benches of `signoff/swath_front.toml` and the corners below.

| Crossing | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| tt_x | tt | 1.8 | 27 | nominal |
| ff_hot_low | ff | 1.62 | 85 | low |
| ff_cold | ff | 1.98 | -40 | low |
| ss_cold_rlow | ss | 1.62 | -40 | low |
| ff_hot_rhigh | ff | 1.98 | 85 | high |
| ss_hot_high | ss | 1.98 | 85 | high |

The last three put the passives against the transistors. The slice bank was simulated from its capacitance-only extraction.

## Results

The runs of start_up, bias_loops, ladder_taps, slice_loop and fast_settle were made on 2026-12-21, after the trim gate hold in bias_gen, the boost ramps in the ladder amplifier and the later LO start (doc/failures/wake-up-slow-corners.md, fifth attempt); those benches contain the changed blocks. gm_headroom was run on 2026-12-20 after its bench's crest table gained a fast-process entry, and the other benches on 2026-12-20; they contain none of the changed blocks. The limits are those of the rows that each bench serves.

| Bench (block) | Figure | Limit | tt_x | ff_hot_low | ff_cold | ss_cold_rlow | ff_hot_rhigh | ss_hot_high |
|---|---|---|---|---|---|---|---|---|
| start_up (bias_gen) | core start (ns) | ≤ 100 | 6.4 | 7.9 | 4.1 | 10.3 | 4.8 | 5.9 |
| bias_loops (bias_gen, ladders) | lowest phase margin (deg) | ≥ 60 | 67.8 | 68.2 | 63.3 | 62.6 | 68.2 | 68.3 |
| ladder_taps (offset_ladder, ladder_amp) | tap step (mV) | 10 to 15 | 12.33 | 12.40 | 12.45 | 13.01 | 11.74 | 12.40 |
| ladder_taps | code error (%) | ≤ 5 | 1.94 | 1.01 | 3.22 | 4.63 | 2.72 | 2.74 |
| ladder_taps | mid hold (mV) | ≤ 2 | 0.17 | 0.37 | 0.19 | 0.24 | 0.43 | 0.18 |
| slice_loop (slice_bank) | phase margin (deg) | ≥ 45 | 88.3 | 89.3 | 90.3 | 87.7 | 89.4 | 87.3 |
| fast_settle (gate_settle) | gate against tap at 100 ns (mV) | ≤ 2 | 0.90 | 2.98 | 2.45 | 2.36 | 2.30 | 0.81 |
| mixer_switch (sampling_mixer) | lowest switch overdrive (mV) | ≥ 200 | 509 | 315 | 737 | 263 | 770 | 710 |
| divider_toggle (lo_gen) | division ratio | 1.999 to 2.001 | 2.000 | 2.000 | 2.000 | 2.000 | 2.000 | 2.000 |
| divider_toggle | I lead over Q (deg) | 80 to 100 | 89.9 | 88.2 | 90.8 | 94.5 | 88.5 | 88.5 |
| gm_headroom (bb_gm) | V_SD minus V_ov (mV) | ≥ 0 | 112 | 90 | 183 | 103 | 89 | 119 |

## What failed

Three benches missed at a crossing in a first run (fast_settle, bias_loops and gm_headroom), and one, fast_settle, still does.

fast_settle first missed its 2 mV at ss_cold_rlow (9.8 mV), ff_hot_low (2.35 mV) and ff_hot_rhigh (2.05 mV). After the gate followers' output cascodes, the replica width and the P ladder amplifier's second tail were mended (doc/failures/gate-follower-cascode-pass.md, replica-width-drift.md) it gave 2.54, 2.30 and 2.05 mV there on 2026-12-20. Since the ladder amplifiers' boosts now let go along ramps from the start of the fine part, 85 ns after en, the taps still move at 100 ns, and the runs of 2026-12-21 give 2.98 mV at ff_hot_low, 2.45 mV at ff_cold, 2.36 mV at ss_cold_rlow and 2.30 mV at ff_hot_rhigh, against 0.90 to 1.95 mV at the four locked corners (signoff sim runs of the same day). The gate drive was not changed for these crossings; the misses are listed here and on the pending list (crossed_fast_settle), and not kept as rows.

While the first bias_loops runs of 2026-12-21 were made, the trim gate hold's bootstrapped switch sat at the level that an operating point gives it, with its gate near vdda, where at ss_cold_rlow and ff_cold it barely conducts; the replica loop then had no crossover at ss_cold_rlow and the fine loop 46 deg at ff_cold. The bench now holds that gate at its bootstrapped level during fast settle (benches/bias_loops.sp), and the reruns above meet 60 deg at every crossing.

gm_headroom first gave -35 mV at ff_hot_low, where the transconductor's input pair leaves saturation at the crest. The bench then took its crest from a table keyed on supply and temperature only, so at ff_hot_low it drove the 550 mV crest of ss_hot. A conversion-gain run at -20 dBm at ff_hot_low (2026-12-20) gave a crest of 360 mV at the hold nodes. The bench's table now has a fast-process entry at the low supply, 370 mV (that crest rounded up), and picks it from the kit's nMOS threshold shift, which only the fast corner files set below zero. signoff sim of gm_headroom at ff_hot with vdd = 1.62 V and at ff_hot_low (2026-12-20) then gave +89.7 mV, and the run at ss_hot still gave its 36.1 mV. The case stays as the row gm_headroom_fast_low_supply (corner ff_hot at 1.62 V), which is met. The transconductor was not changed.

Every other bench met its limit at every crossing. The wake-up, conversion-gain and noise benches were not run at the crossings, because each takes 10 to 25 minutes of a core.
