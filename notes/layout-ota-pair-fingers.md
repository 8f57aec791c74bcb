# OTA layout: 54 fingers a side cannot be drawn common-centroid

Seen (layout/pisco_ota.tcl, first floor plan): the pair as planned, 54 fingers of
20 um a side (cells/pisco_ota.spice before the layout), in one row of the kit's
pfet generator with the tail on the shared sources. Neighbouring fingers share a
diffusion stripe, so a drain stripe has a finger of the same side on each of its
two edges: each side is 27 units of two fingers. A row of 54 units with 27 of each
side has no common centroid (the positions of one side would have to add up to
27 x 26.5, not a whole number), nor has a two-row array (13.5 units of each side
a row).

Cause: an odd number of units a side. Units at the row's ends with a single finger
and an end drain stripe would balance it, but then the dummy beyond each end sits
on pc_p or pc_n instead of tail, and the two end fingers, both of one side, see a
different neighbour from the rest.

Fix: 60 fingers of 18 um a side (W 1080 um and L 0.15 um unchanged; the per-finger
width stays in the same model bin, 7 to 100 um): 30 units a side in the order ABBA
fifteen times, which is symmetric about the centre of the row, so both sides have
their centroid there exactly. Sources (tail) on the even stripes, all shared; two
dummy fingers at each end on tail. The schematic's nf, ad, as, pd and ps follow the
drawn stripes (0.33 um each at L = 0.15 um, every one shared by two fingers).
