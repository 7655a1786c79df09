# Fine common-mode loop measured in the wrong state

The bootstrapped switches have no operating point of their own in the on state, because their boost node is a charged capacitor. In the first analysis of the fine loop, gate_settle was left in its coarse state so that followers held the nMOS gates, but that also left the x hold at its coarse strength, ten times too stiff, and the loop showed 2 MHz and 80 deg. The transient rang with a period near 100 ns. An analysis with an 800 ohm stand-in for each switch and the fine hold gave 6 MHz and 15 deg.

bias_loops now measures the fine loop with gate_settle in its fine state. The nMOS gates then hang on R_B alone, which gave 57 deg at tt against 61 deg with the 800 ohm stand-in, so the figure is slightly pessimistic. The bank pair was narrowed so that x_sense carries little gate, and the loop crosses over at 1.4 to 3.1 MHz.
