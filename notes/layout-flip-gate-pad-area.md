# pisco_flip layout: lone gate contacts and close via stacks in Magic's DRC

Seen: Magic's `drc check` on the first full cut of `layout/pisco_flip.tcl` flagged
met1.6 (metal1 under 0.083 um2) on the ten logic's 0.15 um devices and on xmtin and
xmtref, and met2.2 (metal2 spacing) at the via stacks that tie the MIM's bottom plate
to the two vss rails.

Cause: the kit's generator draws a poly contact at both ends of a single-finger gate,
each with a 0.29 x 0.23 um metal1 pad; the script wires one end (the pfet's top, the
nfet's bottom, the gate line between the logic's rows), and the other pad stays
alone under the minimum area. The plate's stacks sat 0.5 um apart, and their
metal2 pads (0.37 um) left 0.13 um between them.

Fix: a `padfill` proc grows each unused pad by 0.07 um outwards (0.29 x 0.3 um),
still 0.2 um from the guard ring's metal1; the stacks share one metal2 patch.
The devices keep both contacts, so the generator's cell and its guard ring stay
where the script's geometry expects them.
