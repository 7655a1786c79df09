# Slice bank layout: port labels on a subcell's metal

The labels rf_in and x were first placed over the bottom plates of C_dc and of the gate capacitors, which belong to the generated cells. The extraction refused them, since a port's label must lie on a shape drawn in the top cell. Each now sits on a small piece of metal 3 drawn in the top cell over the plate, or on the landing of x.
