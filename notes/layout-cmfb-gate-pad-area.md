# pisco_cmfb layout: unused gate pads under metal1's minimum area

Seen: Magic's DRC in the first cut of `layout/pisco_cmfb.tcl` flagged met1.6
(metal1 area under 0.083 um2) on every switch, at the gate contact that faces the
neighbouring switch in the stacked pairs.

Cause: the kit's generator draws a poly contact at both ends of the gate (topc 1,
botc 1) with a 0.29 x 0.23 um metal1 pad, which is legal only once a wire joins
it. Each switch uses one pad (reset switches up to phr/phrb, integrate switches
down to phi/phib); the other stays a lone pad.

Fix: the script grows each unused pad by 0.06 um toward the shared ring (0.29 x
0.29 um). Turning the unused contact off instead (topc 0 or botc 0) would move the
device within its cell and break the exact ring overlap of the stacked pairs.
