# pisco_cmfb layout: guard rings that touch on the axis

Seen: Magic's DRC in the first cut of `layout/pisco_cmfb.tcl` (the script's own
`drc check`) flagged the p-tap rings of mrb_p/mrb_n and mib_p/mib_n: "This layer
can't abut or partially overlap between subcells". The four switches sat with
their ring edges touching on the axis (centres 0.875 um from it).

Cause: two generator cells whose tap only abuts are not one shape for Magic; it
accepts the same layer from two subcells only where it overlaps exactly. The rings
of the stacked switches (mrb over mib, mrn over min, mrp over mip) did not fail:
their ring sides lie exactly on top of each other.

Fix: the axis switches are centred 0.79 um from the axis, so the mirrored cells'
ring sides coincide. That left no room for the column's vss contact between the
vbn_ref drop on the axis and the gate drop (met1.2, flagged in the same run):
the contact moved to the ring's outer half, beyond the gate drop.
