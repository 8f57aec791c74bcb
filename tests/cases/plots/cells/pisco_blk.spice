* the schematic of the drawn test block of tests/test_plots.py: one device a case
.subckt pisco_blk a b y vdd vss
* drain and source swapped in the extraction
xmn1 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* two devices on the same nets: an extracted device matches both
xmpar1 y b n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpar2 y b n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsw n1 bb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* a subcircuit: its devices are xinv.xmn and xinv.xmp
xinv b bb vdd vss pisco_blk_inv
xc y vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends pisco_blk
.subckt pisco_blk_inv a y vdd vss
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends pisco_blk_inv
