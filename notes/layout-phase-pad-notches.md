# pisco_phase layout: via pads wider than their wires left notches

Seen: Magic's `drc check` in the first cut of `layout/pisco_phase.tcl` counted 750
errors, all met3.2 (metal3 spacing) and met2.2 (metal2 spacing), in slivers 0.015 um
tall or wide beside the via pads.

Cause: the tracks were 0.3 um of metal3 and a via2's metal3 pad is 0.33 um, so every
pad stood 0.015 um proud of its track; two pads of one net 0.46 um apart left a notch
between them that the rule reads as a spacing. On metal2 the same came from a jog
0.26 um tall meeting a via1 pad 0.32 um tall where a drop turned beside it.

Fix: tracks are 0.34 um wide and a via3's metal3 pad is drawn as wide as the track;
jogs are 0.32 um tall, the height of the via1 pad, and drops 0.28 um wide, the width
of the via2 pad. The next run counted no errors, and signoff's DRC (KLayout's deck and
Magic's full rules) passed.
