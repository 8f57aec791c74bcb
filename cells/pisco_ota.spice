.subckt pisco_ota inp inn outp outn vcmfb vbp vbpc vbnc vdd vss
* fully differential folded cascode, PMOS input pair, one stage; inn drives outp
* inverting and inp drives outn; vcmfb from pisco_cmfb gates the sinks

* tail current source
* 60 uA, twelve units of the bias block's 40/1 source replica at 5 uA; L = 1 um for output
* resistance, wide for the low Vdsat (0.07 to 0.08 V) that the input common-mode margin needs;
* off in sleep (vbp on vdd), which leaves tail floating above the pair
xmtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=480 l=1 nf=24 ad=69.6 as=75.4 pd=6.96 ps=47.54

* input pair
* 30 uA each, three times the branch current, so that the sinks' noise current falls
* against the pair's gm (notes/ota-noise-split.md); L = 0.15 um, the only length where the
* pfet threshold leaves the tail its Vds (notes/ota-input-pair.md); weak inversion, gm/Id
* at its ceiling of about 14 for any wider W; 60 fingers of 18 um each, drawn as one
* common-centroid row (ABBA fifteen times, units of two fingers around a drain): 30
* units a side is even, so the pattern is symmetric and both centroids sit at the centre;
* every drain and source stripe is 0.33 um and shared between two fingers; two dummy
* fingers at each end of the row have every terminal on tail (LVS drops them)
xminn pc_p inn tail tail sky130_fd_pr__pfet_01v8 w=1080 l=0.15 nf=60 ad=178.2 as=178.2 pd=19.8 ps=19.8
xminp pc_n inp tail tail sky130_fd_pr__pfet_01v8 w=1080 l=0.15 nf=60 ad=178.2 as=178.2 pd=19.8 ps=19.8

* pair cascodes
* 30 uA, gate on vss: its Vsg parks the pair's drain near 0.9 V and lifts the fold node's
* resistance over the short pair's gm*ro of about 8; L = 0.5 um, W in step with the current;
* in sleep no current flows, and pc_p and pc_n float between the pair and these devices
xmpc_inn fold_p vss pc_p pc_p sky130_fd_pr__pfet_01v8 w=280 l=0.5 nf=14 ad=40.6 as=46.4 pd=4.06 ps=44.64
xmpc_inp fold_n vss pc_n pc_n sky130_fd_pr__pfet_01v8 w=280 l=0.5 nf=14 ad=40.6 as=46.4 pd=4.06 ps=44.64

* nmos sinks
* 40 uA each (pair plus branch), gate vcmfb; W/L = 24 for gm/Id about 15 and a Vdsat of
* 0.11 to 0.13 V inside their Vds of 0.17 to 0.20 V; L = 3 um for ro (the gain); 216 um2
* of gate for flicker and no more, since the gates load vcmfb and slow the CMFB's start-up
* (notes/ota-noise-attempt-1.md). In sleep their gate vcmfb is never driven: it floats on
* Cc and Cs of the CMFB and these gates, and its charge holds the CMFB's level for the wake
xmsink_p fold_p vcmfb vss vss sky130_fd_pr__nfet_01v8 w=72 l=3 nf=4 ad=10.44 as=15.66 pd=1.16 ps=37.74
xmsink_n fold_n vcmfb vss vss sky130_fd_pr__nfet_01v8 w=72 l=3 nf=4 ad=10.44 as=15.66 pd=1.16 ps=37.74

* nmos cascodes
* 10 uA, weak inversion, Vdsat 0.06 to 0.07 V for the swing down to vref - 0.5 V;
* L = 3.5 um for gm*ro, which sets the gain with the sinks' ro (notes/ota-noise-attempt-2.md);
* the fold node takes the four inner stripes, the output the five outer ones (less
* junction on the fold node, whose pole sits above the unity-gain frequency)
xmncas_p outp vbnc fold_p vss sky130_fd_pr__nfet_01v8 w=186 l=3.5 nf=8 ad=33.7125 as=26.97 pd=49.4 ps=2.32
xmncas_n outn vbnc fold_n vss sky130_fd_pr__nfet_01v8 w=186 l=3.5 nf=8 ad=33.7125 as=26.97 pd=49.4 ps=2.32

* pmos cascodes
* 10 uA, twice the bias block's 40/2 replica at 5 uA; L = 2 um for gm*ro; off in sleep
* (vbpc on vdd), as are the sources below (vbp on vdd): src_p and src_n float between them
xmpcas_p outp vbpc src_p vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=4 ad=11.6 as=17.4 pd=1.16 ps=41.74
xmpcas_n outn vbpc src_n vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=4 ad=11.6 as=17.4 pd=1.16 ps=41.74

* pmos sources
* 10 uA, two units of the 40/1 replica: the branch below the pair current (noise), and
* enough for the 4 uA photocurrent plus the load's share while integrating; Vsd 0.15 V
xmsrc_p src_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=4 ad=11.6 as=17.4 pd=1.16 ps=41.74
xmsrc_n src_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=4 ad=11.6 as=17.4 pd=1.16 ps=41.74

* band-limiting loads
* 2.5 pF MIM on each output, half the 5.5 pF output load again: a narrower noise band in
* integrate, paid in settling (notes/ota-noise-split.md); drawn as two parallel units of
* 24.89 um a side (the generator's largest is 30 um), the area of one 35.2 um square
xcl_p0 outp vss sky130_fd_pr__cap_mim_m3_1 w=24.89 l=24.89
xcl_p1 outp vss sky130_fd_pr__cap_mim_m3_1 w=24.89 l=24.89
xcl_n0 outn vss sky130_fd_pr__cap_mim_m3_1 w=24.89 l=24.89
xcl_n1 outn vss sky130_fd_pr__cap_mim_m3_1 w=24.89 l=24.89

.ends pisco_ota
