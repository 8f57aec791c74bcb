# pisco_flip layout: the in and vref tracks stopped short of the test switches

Seen: the first `signoff extract signoff/pisco_flip.toml pisco_flip` failed its match:
two nets more in the layout than in the schematic, `in` and `vref` each lacking one
nfet source/drain, and two unmatched one-terminal nets at the outer stripes of
xmtin and xmtref.

Cause: `layout/pisco_flip.tcl` painted the row's metal2 tracks from the extents its
switches had collected, and only then placed xmtin and xmtref at the row's end and
grew the in and vref extents to their stripes; the grown extents were never drawn,
so the two vias landed on stubs of metal2 alone.

Fix: the tracks are painted after the steering switches are placed, from the final
extents. The match then held, 52 devices and 28 nets on both sides.
