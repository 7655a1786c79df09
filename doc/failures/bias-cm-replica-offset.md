# Replica offset stepped the P reference at the release

While fast_settle was high, the slice common-mode loop closed around a 1/8 replica slice, and after the release the slow loop on x_sense took over. Any difference between the replica and the bank became a step of the P taps that the slow loop removed over microseconds. Without mismatch the difference was 1 to 11 mV over the corners (tap_step with both states as operating points), and the kit's mismatch gives the replica about 6.5 mV of sigma, so no replica of sensible size meets 2.5 mV in every sample.

Fast settle now has two parts. In the coarse part the replica sets vbp_ref quickly. In the fine part the loop is handed to the bank itself: gate_settle holds x towards vmid through about 0.5 kohm, so any imbalance of the slice currents shows on x, and a pair on x_sense drives the same integrator. At the release the bank is already at its own balance. The replica's width was then set 4 % under scale, which brings its offset at the end of the coarse part within 2 mV of the bank at every corner.
