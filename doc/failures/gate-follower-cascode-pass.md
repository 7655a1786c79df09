# Gate followers' output cascodes stayed off at ss_cold

Runs of the front at ss_cold on 2026-12-20 (bias, ladders, extracted bank, gate drive and mixer, LO stopped) showed the P gates 60 to 100 mV above their taps for the whole coarse part, while an operating point of the same coarse state put them within 4 mV. The gate-side nMOS cascode of the pMOS follower took its 0.81 V bias through a pMOS pass with its gate at ground and its n-well at vdda. At 1.62 V and -40 C that pass had almost no gate drive, its output sat at -0.05 to -0.1 V, and the cascode never turned on, so the follower could source into the P gate but not sink from it. The N follower's cascode had the same pass for its 0.9 V bias and turned on only about 80 ns after en at ss_cold (40 ns at tt).

Both passes are gone. The two nMOS cascodes of each follower take ncas or ncasq directly, and a small nMOS pulls that bias to ground once the coarse part ends, which turns the follower's output off as the pass did. The pMOS cascodes keep their nMOS passes, which carry a 0.2 V bias with ample drive.
