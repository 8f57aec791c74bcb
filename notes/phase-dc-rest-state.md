# pisco_phase: a DC operating point may find the rest state

Seen: with balanced latches (holds of minimum length), a DC operating point of the
block with enable high and clk held found rest (phases in reset, slp high) or a
metastable point (awake at 0.6 to 0.85 V) at ss_cold, ss_hot, sf_cold, sf_hot, fs_cold
and fs_hot, in scratch op decks of the block alone and with the bias block and the hold
(schematic). Benches that hold clk at a level (ota, model, stab, noise) need it awake.

Cause: with enable high the rest latch holds either state, since the pending wake
after enable rises is a real state: no DC solution is unique, and ngspice's Newton,
gmin stepping or source stepping picks one. The pick is fragile: rounding the latch's
junction areas (0.12 to 0.122 um2) moved an op of the whole channel at ss_hot, clk low,
from awake to a metastable point.

Fix, partial: the rest side of each half of the latch is held weakly (0.42/1 um) and
the awake side strongly (1.68 um). A supply ramp with enable high then brings the block
up awake at the four corners (the phase bench). The ota bench (`signoff sim
signoff/pisco.toml ota --corner C`, tt, ss_cold, ss_hot, ff_hot) and model_net.sp
(scratch runs with each corner's header and cells) find it awake. The scratch op decks
find it awake in 28 of 32 cases (8 corners, clk low and high, two decks); at ss_cold
with clk high both find rest, and an op of the whole channel in the bench fixture found
rest at ss_hot with clk high. Not fixed: a bench that takes an operating point with clk
held must set the phase generator's nets itself, as benches/pisco_ac.py does with
.nodeset from a settled transient.
