# pisco_phase layout: the drivers' fingers had half their gates open

Seen: the first `signoff extract signoff/pisco_phase.toml pisco_phase` failed its
match: 84 nfets and 92 pfets in the layout against 76 and 76 in the schematic
(parallel ones as one), 104 nets against 80, and each phase line with one more nfet
and two more pfet sources or drains.

Cause: the phase drivers' output devices are drawn in fingers (4 um nfets as two of
2 um, 9.6 um pfets as four of 2.4 um, so that the driver row is no taller than the
3 um pfets of the other rows). At L = 0.15 and 0.18 um the kit's generator puts the
gate contacts of neighbouring fingers at opposite ends, since a contact is wider than
the finger pitch; the script joined only the contact row that faces the tracks, so
every other finger's gate was left open and each device split into pieces.

Fix: a device of several fingers takes a metal1 bar over both contact rows, joined
over the device on metal3 at its centre; the tracks of its row start above the far
bar. The match then held, 152 devices on each side (`signoff run
signoff/pisco_phase.toml`: LVS pass).
