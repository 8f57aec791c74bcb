.subckt pisco_trimdec t4 t3 t2 t1 t0 on4 on3 on2 on1 on0 on4_b on3_b on2_b on1_b on0_b vdd vss

* bit buffers
* on_k = t_k buffered, on_k_b its complement, to all four banks
* the code is static (set once by the trim, changed only in a reset), so minimum devices:
* bit 4's lines carry 4 x 18 um of switch gate, about 0.1 pF, turned in a few ns
xinv4_b t4    on4_b vdd vss pisco_trimdec_inv
xinv4   on4_b on4   vdd vss pisco_trimdec_inv
xinv3_b t3    on3_b vdd vss pisco_trimdec_inv
xinv3   on3_b on3   vdd vss pisco_trimdec_inv
xinv2_b t2    on2_b vdd vss pisco_trimdec_inv
xinv2   on2_b on2   vdd vss pisco_trimdec_inv
xinv1_b t1    on1_b vdd vss pisco_trimdec_inv
xinv1   on1_b on1   vdd vss pisco_trimdec_inv
xinv0_b t0    on0_b vdd vss pisco_trimdec_inv
xinv0   on0_b on0   vdd vss pisco_trimdec_inv
.ends pisco_trimdec

* bit buffer inverter
.subckt pisco_trimdec_inv a y vdd vss
* minimum nfet, pfet twice as wide for about equal edges; static gates, so the pfet takes
* L = 0.25 um: at L = 0.15 um its off leakage (29 nA/um at ff, 70 C) would be a quarter of
* the channel's current in sleep
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends pisco_trimdec_inv
