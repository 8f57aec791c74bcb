# OTA layout: via1 on the generator's stripes broke via.5a

Seen (`make build/gds/pisco_ota.gds`, Magic's `drc check` in the script, first cut):
"Metal1 overlap of Via1 < 0.06 in one direction (via.5a - via.4a)" at every via1
placed on a source or drain stripe or a gate stub.

Cause: the kit's MOS generator draws each stripe's metal1 0.23 um wide, and Magic's
via1 is 0.26 um square with its metal1 enclosure inside; the stripe, narrower than
the via, did not reach past it on two opposite sides by the extra 0.03 um.

Fix: the script's `via` proc paints a metal1 pad 0.26 by 0.32 um under each via1,
so metal1 reaches 0.03 um past the via along the stripe. At the pair's 0.48 um
stripe pitch the pad keeps 0.235 um from the next stripe (0.14 needed).
