# Coarse replica left vbp_ref 7 to 9 mV high

The replica slice that sets vbp_ref in the coarse part of fast settle was drawn 4 % narrow so that it matched the loaded bank within 2 mV. Operating points of the front on 2026-12-20, taken in the coarse state, the fine state and the final state of one instance, showed that this no longer held. The coarse vbp_ref was 9.3 mV above its final value at tt, 6.7 mV at ss_cold, 6.6 mV at ss_hot and 9.1 mV at ff_hot, so the fine part began with the P slices too weak, x fell to about 0.4 V and the fine loop spent its 100 ns recovering. The match had been set before the slices were resized for noise and the bank extracted.

The replica pMOS is now 9.1 um wide (9 % narrow). The same operating points then give 2.7, 1.8, -0.1 and -1.0 mV at tt, ss_cold, ss_hot and ff_hot. Widths of 9.0 and 9.2 um moved the spread to 1.3 to -3.1 mV and 4.1 to 1.1 mV.
