# pisco_range layout: a wide ring tie too close to the gate bar, and close via pads

Seen: Magic's `drc check` in the first cut of `layout/pisco_range.tcl` flagged met1.3b
(spacing of metal1 wider than 3 um, 0.28 um) between plate B's pfet gate bar and the
metal1 above its ring, and met2.2 (metal2 spacing) between the two via pads on the
stripes of the small parking pfets and of the buffer's nfets.

Cause: the rings were tied to the rails by metal1 as wide as the device less 1 um; over
plate B's 10-finger pfet that tie, the ring's own metal1 and the rail made one shape
more than 3 um wide, which must keep 0.28 um from other metal1, and the gate bar sits
0.25 um from the ring's metal1. The small devices' two stripes are 0.44 um apart, and
via pads drawn with their metal2 long across the stripes left 0.12 um between them.

Fix: each tie is 1 um wide at the ring's left end, as `layout/pisco_flip.tcl` ties its
pfets, so no metal1 there is wide; on the one-finger devices the via pads are drawn
with their metal2 long along the stripe. Magic's DRC then found no error.
