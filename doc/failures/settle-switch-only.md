# Switches alone overloaded the N ladder at wake-up

A first version joined the nMOS gates to their taps with bootstrapped switches from en onwards, with no followers. The four gates then drew their charge from the N taps, about 4 pC, and at ss_cold the N taps overshot their final value by 50 mV 40 ns after en and were still 12 mV high at 124 ns. The slices, whose gates followed the taps, pulled x and the outputs far from mid supply.

The followers were kept for the coarse part of fast settle, so the gate charge comes from vdda, and the switches take over only in the fine part, where they carry the followers' few mV of offset.
