# Gate followers left the nMOS gates several mV off their taps

In eight mismatch samples at ss_cold the followers that precharged the nMOS gates left the worst gate 0.8 to 9.2 mV from its tap 100 ns after en (fast_settle), against 2.2 mV without mismatch. Each follower's input pair (50/0.15) and pMOS mirror carry a few mV of offset, and after the release the gate then relaxed to its tap through R_B with the slices' Miller feedback, over more than 100 ns.

The followers now act only in the coarse part of fast settle, where they carry the gate charge from vdda. In the fine part each nMOS gate is joined to its tap by a bootstrapped switch, whose gate sits one vdda above the tap, so it conducts at the 0.9 V tap of ss_cold and leaves no offset. The switch is 1/0.15 um, so its charge moves a gate by under 1 mV at the release.
