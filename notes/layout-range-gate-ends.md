# pisco_range layout: the gates' fingers contacted at alternate ends

Seen: the first `signoff run signoff/pisco_range.toml --only lvs,drc` on
`layout/pisco_range.tcl` failed LVS: 8 nfets and 8 pfets in the layout against 6 and 6 in
the schematic, and 14 nets against 10; the plate A and plate B gates came back as two
devices each, half their fingers on the `on` or `on_b` line and half on a gate net of
their own.

Cause: at L = 0.15 um and the 0.48 um finger pitch the kit's generator puts each finger's
poly contact at one end only, odd fingers on top and even fingers at the bottom. The
script barred both contact rows but took only the top bar up to the gate line, so the
bottom bar joined the even fingers to nothing else.

Fix: both bars are stacked to metal3 and one metal3 strap runs from the bottom bar through
the top one to the gate line, as `layout/pisco_flip.tcl` does for its switch row. LVS
then matched and Magic's and KLayout's DRC stayed clean.
