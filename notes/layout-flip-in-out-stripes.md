# pisco_flip layout: the switches' own stripes put capacitance across Cint

Seen: the first extracted channel (`signoff sim signoff/dev_hflip2.toml chan --corner
tt`, pisco_flip from `layout/pisco_flip.tcl`) read a full scale below the
schematic's, by about as much as the extracted netlist's capacitance from out to in
and from out to pa came to against Cint.

Cause: in a multi-finger switch the source and drain stripes alternate at 0.48 um
pitch, each with its local-interconnect contact and the generator's full-length
metal1, 0.25 um from its neighbour. The short (in to out, 12 fingers of 10 um)
and pa-out (6 fingers) switches face out's stripes to in's and pa's over every
finger's whole length; while integrating, pa sits on in through the closed pa-in
switch, so both capacitances sit in parallel with Cint and lower the gain. The
schematic's device models carry the junctions and gate overlaps but none of this
metal. The other switches' stripe capacitance (pb to out, pb to vref, pa to in) is
shorted or on a held node while integrating.

Fix: the short and pa-out switches take the generator's metal1 over half of each
stripe (`viadrn -50 viasrc +50`: out's stripes carry metal1 over their top half,
in's and pa's over the bottom half, where their tracks run), so no two metal1
stripes of different nets face each other; the local interconnect carries the
current over the other half. This halved the capacitance from out to in and pa,
and the full-scale error against the schematic with it. What remains is mostly the
local interconnect and the diffusion contacts, fixed by the kit's finger pitch.
The extra stripe resistance adds to the reset switches' Ron; the cycle bench's
settling at ss_cold (`signoff sim signoff/dev_hflip2.toml cycle --corner ss_cold`)
stayed with the schematic's. pb-out and pa-in, which carry the ambient current
while the ADC samples, keep full metal1.
