# Slice bank layout: poly resistors extracted as generic poly

The layout script first ran Magic's DRC check and then wrote the GDS. The DRC check loads its own CIF output style, and the GDS written after it had no RPM implant on the resistor cells, only the piece in the top cell where the bias resistors' implants merge. The extraction then found sky130_fd_pr__res_generic_po in place of res_high_po for every resistor, and LVS failed. The script now writes the GDS before it runs the DRC check.
