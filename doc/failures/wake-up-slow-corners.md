# Wake-up gives no value at the slow corners

In the CI run of 2026-12-20 the wake-up was met at tt (204.6 ns) and ff_hot (207.3 ns), but at ss_cold and ss_hot the script gave no value: at the first LO pulse, 175 ns after en, slice gates on both ladders were outside their 5 mV band.

The wake-up runs of the same design made with signoff sim on 2026-12-20 show where. At 175 ns the N taps sit 11 to 19 mV above their final values and step down at the release, and the P taps are 10 to 18 mV off. The taps at both slow corners settle only by about 280 ns, well after the release at 190 ns. The P error follows from the late P mid (see ladder-p-mid-wake-up.md and p-tap-step-convergence.md). The cause of the N offset during fast settle was not traced in this round.

Not fixed. A later LO start would not help, because the sequence must release fast settle after the LO starts and the taps still step at the release. The ladders must reach their references before the fine part starts.
