# pisco_trimcap layout: pb's collector against bit 0's via2

Seen: Magic's `drc check` on the first cut of `layout/pisco_trimcap.tcl` flagged met3.2
(metal3 spacing under 0.3 um) between pb's vertical metal3 collector and bit 0's
collector, at the height where bit 0's switch row meets its collector.

Cause: the collectors stood at a 0.7 um pitch with pb's 0.5 um wide, 0.3 um from bit
0's line: enough for the lines, not for the via2's 0.33 um metal3 pad where bit 0's
metal2 line lands on its collector, which left 0.285 um.

Fix: pb's collector moved 0.1 um west (x = -13.4 um), 0.385 um from that pad.
