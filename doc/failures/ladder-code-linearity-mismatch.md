# Ladder code linearity under mismatch

The rows ladder_tap_step_mismatch and ladder_code_linearity_mismatch run ladder_taps in 30 fixed-seed mismatch samples at ss_cold. The step holds in every sample (11.49 mV, seed 1, to 13.91 mV, seed 30). The code error misses its 5 % limit in 24 of the 30 samples, from 2.50 % to 21.06 % (seed 20), against 4.24 % without mismatch.

In seed 20 the outer-high step of the N ladder at the nominal code is 10.9 % of full scale off, while the outer-low step, which defines the unit, is exact by construction. The error is therefore the ratio of the sourcing and the sinking units. Each DAC bit is one instance with m copies, and the 64-unit reference diodes are eight instances of eight, so the model gives every bit, and each eighth of a diode, the full mismatch of one 0.5 um by 4 um unit at 0.3 uA, about 10 % of its current. The 16 units of bit 4 on the two sides then differ by some 14 % (one sigma) instead of 3.5 %.

Drawing every unit as its own instance makes the netlist about three times larger. bias_loops then took 364 s at tt instead of 66 s, and a ladder_taps sample about 75 s. One partial run of that netlist, with a longer source-line turn-around that had raised the nominal code error at ss_cold to 5.9 %, still missed the row (up to 21.7 %), so it was dropped and not run further. The row stays unmet. Closing it needs larger units or a calibrated ratio of the two lines, and a netlist that draws the units apart.

The mid error is not judged under mismatch, but it reaches 22 mV (seed 19) at ss_cold. Its source is the mismatch of the two 10 uA level-shift sinks across the 40 kohm shift resistors. Longer sinks (8 um by 4 um) were tried and left the P loop at ss_cold without drain headroom (nominal mid error 1.39 mV, loop crossover 3.6 MHz), so they were not kept.

A third attempt gave every parallel device its unit count as mult as well as m (for example m=16 mult=16). The kit's mismatch term divides by the square root of l, w and mult, so a device drawn as m copies of one unit now averages their mismatch instead of carrying one unit's mismatch m times. In the run of 2026-12-20 at ss_cold, 22 of 30 samples still exceeded 5 %, from 1.1 % to 21.6 %, so the units themselves are not the main source. The error follows the ratio of the sourcing and sinking lines, which the next attempt must make larger or match by design.

In the CI run of 2026-12-21 on commit b48829e the row gave 1.81 to 19.7 %, 24 of the 30 samples over 5 %. The DAC lines and the string did not change; the ladder amplifier and bias_gen, which share the bench, gained devices, so the same sample numbers draw different mismatch.

## What closing the row takes

The sink line copies eref through four pMOS units of 2 um by 0.5 um, and the source line through two such units and an nMOS turn-around of 4 um by 2 um. At about 5 uA a unit those copies sit near moderate inversion, so each line's current carries some 4 to 6 % (one sigma) from its copies alone, and the 16-unit bits and 64-unit diodes, in weak inversion at 0.3 uA a unit, add about 3 % more to the ratio of the two lines. For every one of 30 samples to stay within 5 %, the ratio's sigma must come under about 2 %, a quarter of today's. By the square-root law that needs some 16 times the gate area in the copies, the turn-around, the diodes and the bits. Larger copies on eref would also pull the unit current loop's mirror pole, now above 150 MHz, under its 10 to 24 MHz crossover, so the loop would need a new dominant pole and the ladders would wake up more slowly. That rework was not started in this round. The row stays pending, with its best figure of 1.1 to 21.5 % over the 30 samples at ss_cold (CI run of 2026-12-20 on commit 834b8cf).
