# pisco_hold layout: ring contacts too close where the rings meet on the axis

Seen: Magic's `drc check` in the first cut of `layout/pisco_hold.tcl` flagged met1.2
(metal1 spacing) and mcon.2 (contact spacing) at the bottom corners of the two nfets'
rings and the top corners of the two pfets' rings, 0.1 um either side of the axis.

Cause: the two gates sit 0.79 um from the axis so that their guard rings' sides lie on
each other there (as in notes/layout-cmfb-axis-ring.md), and each ring was tied on
metal1 along its rail side with contacts over its whole length (`viagb 100` on the
nfets, `viagt 100` on the pfets). Each ring's last contact ends near the shared corner,
and the two rings' contacts and their metal1 came out 0.17 um apart, under the 0.19 um
and 0.14 um minimums.

Fix: the tied sides carry contacts over 70 % of their length (`viagb 70`, `viagt 70`),
centred, which keeps them clear of the shared corners; the metal1 down to the rails
stays inside that span. Magic's DRC then found no error, and signoff's KLayout and
Magic decks passed.
