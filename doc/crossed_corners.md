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

Every run was made on 2026-12-20. The runs of bias_loops, ladder_taps and fast_settle were repeated after the last changes to the ladder amplifier, the gate drive and the replica, and gm_headroom after its bench's crest table gained a fast-process entry. The other benches do not contain those blocks. The limits are those of the rows that each bench serves.

| Bench (block) | Figure | Limit | tt_x | ff_hot_low | ff_cold | ss_cold_rlow | ff_hot_rhigh | ss_hot_high |
|---|---|---|---|---|---|---|---|---|
| start_up (bias_gen) | core start (ns) | ≤ 100 | 6.4 | 8.0 | 4.1 | 10.3 | 4.8 | 5.9 |
| bias_loops (bias_gen, ladders) | lowest phase margin (deg) | ≥ 60 | 67.8 | 68.2 | 63.4 | 65.9 | 68.2 | 68.3 |
| ladder_taps (offset_ladder, ladder_amp) | tap step (mV) | 10 to 15 | 12.33 | 12.40 | 12.45 | 13.01 | 11.74 | 12.40 |
| ladder_taps | code error (%) | ≤ 5 | 1.94 | 1.01 | 3.22 | 4.63 | 2.72 | 2.74 |
| ladder_taps | mid hold (mV) | ≤ 2 | 0.17 | 0.37 | 0.19 | 0.24 | 0.43 | 0.18 |
| slice_loop (slice_bank) | phase margin (deg) | ≥ 45 | 89.8 | 90.1 | 90.6 | 89.5 | 90.2 | 87.6 |
| fast_settle (gate_settle) | gate against tap at 100 ns (mV) | ≤ 2 | 0.61 | 2.30 | 0.59 | 2.54 | 2.05 | 0.38 |
| mixer_switch (sampling_mixer) | lowest switch overdrive (mV) | ≥ 200 | 509 | 315 | 737 | 263 | 770 | 710 |
| divider_toggle (lo_gen) | division ratio | 1.999 to 2.001 | 2.000 | 2.000 | 2.000 | 2.000 | 2.000 | 2.000 |
| divider_toggle | I lead over Q (deg) | 80 to 100 | 89.9 | 88.2 | 90.8 | 94.5 | 88.5 | 88.5 |
| gm_headroom (bb_gm) | V_SD minus V_ov (mV) | ≥ 0 | 112 | 90 | 183 | 103 | 89 | 119 |

## What failed

Two benches missed at a crossing in the first runs, and one still does.

fast_settle first missed its 2 mV at ss_cold_rlow (9.8 mV), ff_hot_low (2.35 mV) and ff_hot_rhigh (2.05 mV). After the gate followers' output cascodes, the replica width and the P ladder amplifier's second tail were mended (doc/failures/gate-follower-cascode-pass.md, replica-width-drift.md, ladder-amp-release-kicks.md) it gives 2.54, 2.30 and 2.05 mV there. The row also misses at the locked ss_cold corner (2.17 mV), for the same reason, a P ladder mid that still reaches its reference late in the window at slow and low-supply corners, and it stays on the pending list.

gm_headroom first gave -35 mV at ff_hot_low, where the transconductor's input pair leaves saturation at the crest. The bench then took its crest from a table keyed on supply and temperature only, so at ff_hot_low it drove the 550 mV crest of ss_hot. A conversion-gain run at -20 dBm at ff_hot_low (2026-12-20) gave a crest of 360 mV at the hold nodes. The bench's table now has a fast-process entry at the low supply, 370 mV (that crest rounded up), and picks it from the kit's nMOS threshold shift, which only the fast corner files set below zero. signoff sim of gm_headroom at ff_hot with vdd = 1.62 V and at ff_hot_low (2026-12-20) then gave +89.7 mV, and the run at ss_hot still gave its 36.1 mV. The case stays as the row gm_headroom_fast_low_supply (corner ff_hot at 1.62 V), which is met. The transconductor was not changed.

Every other bench met its limit at every crossing. The wake-up, conversion-gain and noise benches were not run at the crossings, because each takes 10 to 25 minutes of a core.
