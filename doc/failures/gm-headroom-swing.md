# Headroom bench drove less than the real -20 dBm swing

gm_headroom drove the transconductor with 431 mV of differential peak about a fixed 0.25 V. Once the slices were sized up, the unit's conversion-gain deck at -20 dBm gave 480 mV at tt, 560 mV at ss_cold, 550 mV at ss_hot and 390 mV at ff_hot at the hold nodes. vcm_mix sits at 0.19 V at ss_cold and 0.31 V at ff_hot, and the running LO holds the hold nodes up to 7.5 mV below it. At 484 mV about 0.25 V the input pair kept only 6 mV at ff_hot.

The bench now takes vcm_mix and the bias current from bias_gen, drives the inputs about vcm_mix less 7.5 mV, and picks each corner's crest from a table keyed on the supply and temperature. mixer_switch takes the slices' -20 dBm amplitude (280, 320, 330 and 240 mV) and vcm_mix in the same way. The transconductor itself was not changed. Its lowest margin is now 114 mV at tt, 152 mV at ss_cold, 51 mV at ss_hot (input pair) and 91 mV at ff_hot. The table must be taken again when the slice bank or the mixer changes its gain.
