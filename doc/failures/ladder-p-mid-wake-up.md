# P ladder mid came down from vdda too slowly at wake-up

After the telescopic ladder amplifier was merged, fast_settle gave 26 mV at ss_cold and 12 mV at ss_hot between the P gates and their taps 100 ns after en, and tap_step gave 14 mV at ss_cold. A rerun with the amplifier's currents saved showed why. The P taps start at vdda, where the clamped P gates hold them through R_B, and the mid has to come down by 1.1 V at ss_cold. The pass device stayed off until about 110 ns: its gate o started at ground, the Miller capacitor dragged it to -0.25 V as the mid fell, and the telescopic stage, with about 20 uA at ss_cold, raised it at only 9 mV/ns against that pull. Until then only the pull-down boost sank current, at most 0.1 mA, so the mid reached its reference at about 160 ns.

The pull-down boost mirror went from 5 to 20 times its diode, so it sinks up to 0.4 mA, and the lower clamp on o went from 0.5 um to 4 um, so it sources the Miller current of a falling mid without letting o fall far under its level. In the rerun of 2026-12-20 at ss_cold the P mid was within 10 mV of its reference by 120 ns and fast_settle gave 3.0 mV (26 mV before); at ff_hot 2.2 mV.

A low-threshold pass device was tried first. It gave 3.6 mV at ss_cold, but at ff_hot it put o so low that the telescopic stage lost gain and the mid hold at extreme codes rose to 3.3 mV, against 2 mV; it is also outside the device set of the specification, so it was not kept. A pull-down pair with twice the tail, and one with a 12:1 instead of a 32:1 imbalance, each gave 5.9 mV at ss_cold and were not kept.
