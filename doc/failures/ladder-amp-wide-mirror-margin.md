# A wider nMOS mirror cost the P ladder loop its margin

While the second tail runs, the P ladder amplifier's nMOS mirror (8 um) sits in triode at ss_hot, and the P mid then stood 4.3 mV under vbp_ref until the tail let go. In front runs of 2026-12-21 that put the P gates 4 to 5 mV from their final values at the first LO pulse at ss_hot, when the second tail still ran at the LO start. Widening the mirror to 16 and 32 um cut the offset to 2.0 and 0.4 mV.

The bias-loop bench with signoff sim at ff_hot on 2026-12-21 then gave the P ladder loop 59.7 deg with the boosts and the second tail in (crossover 71 MHz), under the 60 deg of the bias-loop row, against 62.5 deg with the 8 um mirror. The fast_settle bench at ss_cold gave 3.51 mV with the 32 um mirror and 1.95 mV with the 8 um one (signoff sim, same day).

Fix: the mirror stays at 8 um. Once the second tail lets go at the start of the fine part instead of at the release, its offset at ss_hot lasts only through the coarse part and no longer reaches the first LO pulse, where the gates at ss_hot were then 3.3 mV from their final values in the same front runs.
