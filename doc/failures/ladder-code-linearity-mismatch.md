# Ladder code linearity under mismatch

The rows ladder_tap_step_mismatch and ladder_code_linearity_mismatch run ladder_taps in 30 fixed-seed mismatch samples at ss_cold. The step holds in every sample (11.49 mV, seed 1, to 13.91 mV, seed 30). The code error misses its 5 % limit in 24 of the 30 samples, from 2.50 % to 21.06 % (seed 20), against 4.24 % without mismatch.

In seed 20 the outer-high step of the N ladder at the nominal code is 10.9 % of full scale off, while the outer-low step, which defines the unit, is exact by construction. The error is therefore the ratio of the sourcing and the sinking units. Each DAC bit is one instance with m copies, and the 64-unit reference diodes are eight instances of eight, so the model gives every bit, and each eighth of a diode, the full mismatch of one 0.5 um by 4 um unit at 0.3 uA, about 10 % of its current. The 16 units of bit 4 on the two sides then differ by some 14 % (one sigma) instead of 3.5 %.

Drawing every unit as its own instance makes the netlist about three times larger. bias_loops then took 364 s at tt instead of 66 s, and a ladder_taps sample about 75 s. One partial run of that netlist, with a longer source-line turn-around that had raised the nominal code error at ss_cold to 5.9 %, still missed the row (up to 21.7 %), so it was dropped and not run further. The row stays unmet. Closing it needs larger units or a calibrated ratio of the two lines, and a netlist that draws the units apart.

The mid error is not judged under mismatch, but it reaches 22 mV (seed 19) at ss_cold. Its source is the mismatch of the two 10 uA level-shift sinks across the 40 kohm shift resistors. Longer sinks (8 um by 4 um) were tried and left the P loop at ss_cold without drain headroom (nominal mid error 1.39 mV, loop crossover 3.6 MHz), so they were not kept.

A third attempt gave every parallel device its unit count as mult as well as m (for example m=16 mult=16). The kit's mismatch term divides by the square root of l, w and mult, so a device drawn as m copies of one unit now averages their mismatch instead of carrying one unit's mismatch m times. In the run of 2026-12-20 at ss_cold, 22 of 30 samples still exceeded 5 %, from 1.1 % to 21.6 %, so the units themselves are not the main source. The error follows the ratio of the sourcing and sinking lines, which the next attempt must make larger or match by design.
