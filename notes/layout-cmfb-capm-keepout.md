# pisco_cmfb layout: metal3 too close to a MIM

Seen: Magic's DRC in the first cut of `layout/pisco_cmfb.tcl` flagged capm.11
("MiM cap spacing to unrelated metal3 < 1.34um") beside Cs_p and Cs_n: the via
stack that takes csb from the mrb/mib drains up to Cs's top plate had its metal3
landing pad 0.9 um from Cs's capm.

Cause: a metal3 shape that is not the MIM's own bottom plate must stay 1.34 um
from capm, much more than metal3's own spacing (0.3 um). The csb stack lands on
metal3 on its way to metal4, and that pad is not the bottom plate (cst).

Fix: the stack moved 0.5 um toward the axis (pad edge 1.34 um from capm). The
same rule sets the gap between the two Cc: each bottom plate stops 0.6 um from the
axis, so the other side's capm is 1.4 um away.
