# Fine common-mode loop and P ladder loop under 60 degrees at the slow corners

Once the telescopic ladder amplifier was merged, bias_loops gave 46.7 deg at ss_cold and 49.0 deg at ss_hot for the slice common-mode loop in the fine part of fast settle, and 59.0 deg for the P ladder loop with fast_settle high at ss_cold, against the 60 deg of the bias-loop stability row.

An AC run of the loop opened at vbp_ref, printing each node against the injected signal, showed where the phase went. The trim pair compares cm_out with vhalf, and the integrator capacitors hang between the two, so vhalf's 6 kohm divider adds nothing that the pair sees; the pair sees only the integrator, whose 8 kohm zero sat at 5 MHz, above the 1.8 MHz crossover, and the slices' own poles near 4 MHz then took the phase. Comparing with vmid instead gave the zero (63 deg) but raised the loop gain near 12 MHz, which took the P ladder loop down to 47 deg.

The integrator went from 4 pF to 8 pF and its zero resistor from 8 kohm to 12 kohm, which puts the zero near 1.7 MHz without more gain above it. The ladder amplifier's zero resistor went from 2.3 kohm to 3.4 kohm. bias_loops then gave at least 66.0 deg on every loop at tt, ss_cold, ss_hot and ff_hot (fine loop 72.9, 70.6, 72.0 and 98.1 deg; P ladder with fast_settle high 80.6, 66.0, 82.1 and 75.0 deg), in runs of 2026-12-20 on the schematic. A 16 kohm zero resistor gave 59.8 deg on the fine loop at tt, where it crosses over at 4.2 MHz, and was not kept.
