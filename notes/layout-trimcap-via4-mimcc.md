# pisco_trimcap layout: a via4 on a unit's top plate

Seen: Magic's `drc check` on the first cut of `layout/pisco_trimcap.tcl` (`make
build/gds/pisco_trimcap.gds`) flagged "Can't overlap those layers" and "This layer
can't abut or partially overlap between subcells" at every via4 that took pa from a
unit's top plate up to the metal5 straps, and at those on the fixed plates.

Cause: the kit's MIM generator fills its top plate with the MIM contact (mimcc,
via3 in the GDS) to 0.065 um of the metal4's edge, so no via4 fits on the top plate
without lying on the generator's contact, which Magic refuses across the hierarchy.
The metal4 cannot run north from a unit to the next row either: the quarter-turned
unit's bottom-plate contact strip crosses the column there on metal4.

Fix: the top plates of a row are joined on metal4 across the gaps between columns,
where no contact lies, and the via4 sit in those gaps under three metal5 straps, one
a gap; each fixed plate's top metal4 reaches out toward the array to a via4 of its
own, its centre 0.75 um beyond the plate's metal4 (at 0.4 um the via4 still reached
the plate's contact). The inner dummy's neighbours take a landing from their own side, 0.8 um
from the dummy's plate; that via4 sits 0.4 um off the strap's centre line, so the
straps are 2.4 um wide (met5.3 flagged them at 1.6 and 2.0 um). The next cut had no
Magic DRC error.
