# OTA layout: the output drop on metal3 too near the mim

Seen (`make build/gds/pisco_ota.gds`, Magic's `drc check` in the script, first cut):
"MiM cap spacing to unrelated metal3 < 2.68 (capm.11)" where the output's metal3
drop came down to the mim unit's top-plate stub.

Cause: the drop ended with its via3 on the generator's top-plate stub, 0.15 um above
the capm; metal3 that is not the mim's own bottom plate must keep 2.68 um from it.

Fix: the metal3 drop ends about 2.96 um above the capm and the top-plate stub is
carried up to it on metal4, where the via3 sits.
