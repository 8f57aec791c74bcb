# pisco_bias layout: metal3 beside the MIM, and vias too close on the small devices

Seen: Magic's `drc check` in the first full cut of `layout/pisco_bias.tcl` flagged
capm.11 (MIM capacitor spacing to unrelated metal3, 2.68 um) at the left edge of
xcref, met2.2 at the two stripes of each 0.42 and 0.84 um switch, and via.2 and via2.2
at the right edge, where two via stacks joined the vss rail.

Cause: xmrref's ring (vss) reached the MIM's bottom plate by a metal3 drop and an arm
into the plate's edge; the drop stood 0.16 um from the plate and 1.2 um from the capm,
and Magic counts metal3 that only meets the plate round a corner as unrelated. On the
small switches the drop's via2 pad (0.37 um of metal2 across the stripe) came within
0.13 um of the other stripe's via pad. The two rail stacks were 0.3 um apart.

Fix: xmrref's ring goes on metal2, under the channel's lines, to the metal3 strip at
the right edge that already joins the plate to the vss rail; no metal3 but the vbn_ref
riser (2.8 um above the capm, reached on metal4) comes near the MIM. The small devices'
via pads lie along their stripes, and the rail has one stack. Magic's DRC then found
no error.
