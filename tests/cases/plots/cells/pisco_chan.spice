* a small channel for tests/test_plots.py: pisco_blk twice (drawn) and pisco_sch (schematic)
.subckt pisco_chan a1 a2 b y vdd vss
xblk1 a1 b y vdd vss pisco_blk
xblk2 a2 b y vdd vss pisco_blk
xsch y vdd vss pisco_sch
.ends pisco_chan
