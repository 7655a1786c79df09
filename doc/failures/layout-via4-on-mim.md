# Slice bank layout: via4 refused on a MIM top plate

A via4 drawn onto the top plate of a generated MIM unit is a DRC error in Magic, because the plate is its own contact type (the MIM contact), and two contacts may not overlap across cells. The two columns of C_dc now join on metal 5 through via4s that sit on metal 4 in the gap between the unit rows, where no plate contact lies.
