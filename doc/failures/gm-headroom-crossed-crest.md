# Transconductor headroom at fast process and the low supply

The run of the crossed corners on 2026-12-20 gave -35 mV of V_SD minus V_ov on the transconductor's input pair at ff, 85 C and 1.62 V (ff_hot_low). The cause is the bench, not yet known to be the circuit. gm_headroom picks its crest from a table keyed on supply and temperature, so a hot 1.62 V corner always gets the 550 mV crest of ss_hot, where the fast slices give less gain.

A conversion-gain run at -20 dBm at ff_hot_low gave 360 mV at the hold nodes, and a hand-edited copy of the deck with a 370 mV crest gave +90 mV of margin there. The case is kept as the row gm_headroom_fast_low_supply.

Fix: the bench's crest table gained a fast-process entry at the low supply, 370 mV, picked by the kit's nMOS threshold shift, which the fast corner files alone set below zero. signoff sim at ff_hot with vdd = 1.62 V gave +89.7 mV on 2026-12-20, and the row is met. The transconductor was not changed.
