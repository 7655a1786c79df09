# Slice bank layout: gate wiring over 20 fF

The first floor plan put the four inverters in a tight row at a 12 um pitch, the eight gate bias resistors in a block beside it, and the gate capacitors in two rows of four 22 um units above, joined to the gates by a channel of metal 2 tracks up to 57 um long. Its extraction gave up to 30 fF of wiring on an nMOS gate and 35 fF on a pMOS gate, not counting the 43 fF that Magic extracts between a unit's own plates.
The second plan gave each slice a column at the capacitors' pitch, so that each gate ran straight up, but a pMOS gate then had to leave on metal 5 over its slice's nMOS unit. That coupled the two gates by 6.3 fF and left them at 19 and 24 fF.
The gate units are now 11 um by 43.85 um, which the kit's model gives within 0.22 % of a 22 um square at every corner, in one row in slice order. Each gate drops straight onto its own unit, and the wiring is at most 14.6 fF on an nMOS gate and 17.3 fF on a pMOS gate, not counting the 44.8 fF between a unit's own plates.
