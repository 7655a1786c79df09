# Ladder step outside 10 to 15 mV at two corners

The nominal step is 12.7 mV at tt but 9.4 mV at ss_cold and 16.1 mV at ff_hot (ladder_taps). The DAC unit current comes from the constant-gm reference, which scales as 1/(mu R^2), so the step I R scales as 1/(mu R), and mobility and the poly sheet both rise at ss_cold and fall at ff_hot.
A unit current set by a gate-source voltage across a res_high_po of the string's width would hold the step within about 6 % over the corners (the gate-source voltage of a 4/2 nMOS at the bias current varies only 0.75 to 0.77 V). It could not be built without an amplifier. The follower that copies the voltage onto the resistor must drive a pMOS diode for the sourcing units, and at ss_cold the stack of about 1.1 V of pMOS source-gate voltage, 0.1 V of drain voltage and 0.67 V of reference exceeds 1.62 V. Moving the resistor under the nMOS diode turns the reference into a difference of two gate-source voltages, which varied 2:1. The fix took that route: a loop inside offset_ladder forces the gate-source voltage of a 2/1 nMOS at the bias current across 66 of the string's own units, and the step is now 12.45 to 12.92 mV over the four corners (see the note on the ladder's unit current loop).
