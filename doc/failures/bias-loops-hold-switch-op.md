# The bias-loop bench saw the trim gate hold's switch nearly off

The first bias_loops runs after the trim gate hold was added (signoff sim at the crossings ss_cold_rlow and ff_cold, 2026-12-21) reported no crossover for the replica loop at ss_cold_rlow (its loop gain peaked at 0.25) and 46 deg for the fine loop at ff_cold, while ff_hot gave 62.5 deg and crossovers as before.

Cause: the bench takes its AC analyses at an operating point, and an operating point holds no charge on the bootstrapped switch's capacitor. An operating point of bias_gen alone with fast_settle high (2026-12-21) put the switch's gate at 1.39 to 1.98 V, about vdda, so the switch had only vdda less its input as gate drive, and with its input near 0.85 V in the loop bench it barely conducted at cold and low supply and its resistance with the 4 pF hold put a low pole inside both loops. In the transient runs the gate sits 0.91 to 0.93 of vdda above the input (front runs of the same day), where the switch is 0.8 kohm at ss_cold.

Fix: boost_switch makes its boosted gate a port, bias_gen_core brings it out as hold_gate (bias_gen leaves it internal), and the bench drives it from a behavioural source at the input plus 0.92 vdda while fast_settle is high and at ground after it. The reruns of 2026-12-21 meet 60 deg at the four corners and the six crossings (lowest 62.5 deg at ff_hot and 62.6 deg at ss_cold_rlow).
