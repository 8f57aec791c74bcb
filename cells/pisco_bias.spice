.subckt pisco_bias ibias vbp vbpc vbnc vbn_ref slp slpb vdd vss

* input switch
* transmission gate from the pin, open in sleep, so that the chip's 10 uA is neither
* taken nor dumped to vss and the pin rises to its source's compliance; n and p both,
* since the pin sits near 0.8 V, where at 1.62 V, ss, 0 C neither device alone is far
* above threshold; L = 0.5 um, since in sleep the whole supply stands across it (a
* minimum-length pfet leaks 29 nA/um at ff, 70 C); 10 uA drops tens of mV across it,
* outside the mirror
xmsw_n ibias slpb ibias_i vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsw_p ibias slp  ibias_i vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input branch
* the OTA's bias voltages from replicas of its devices at fixed fractions of their
* current, no self-biased loop; 10 uA from the pin: a quarter-scale OTA sink (72/3 at
* 40 uA); its gate is vbn_ref, the level at which a sink carries its 40 uA
* n_in floats in sleep between xmin and xmcin, both off
xmin n_in ibias_i vss vss sky130_fd_pr__nfet_01v8 w=18 l=3 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
* the OTA's NMOS cascode at its own 10 uA (186/3.5), so that xmin sits at the sinks' Vds;
* wide-swing connection, the gate of xmin on this drain
xmcin ibias_i vbnc n_in vss sky130_fd_pr__nfet_01v8 w=186 l=3.5 nf=2 ad=26.97 as=53.94 pd=0.58 ps=187.16

* vbpc branch
* 5 uA mirror of xmin, 8 % narrower than half for its larger Vds
xmnpc vbpc ibias_i vss vss sky130_fd_pr__nfet_01v8 w=8.3 l=3 nf=1 ad=2.407 as=2.407 pd=17.18 ps=17.18
* diode: half-scale OTA PMOS cascode (80/2 at 10 uA); pcm floats in sleep between
* xmppc1 and xmppc2, both off
xmppc1 vbpc vbpc pcm vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* triode device: its Vsd of 0.15 V is the OTA sources' Vsd
xmppc2 pcm vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=1 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38

* vbp branch
* 5 uA mirror of xmin, as xmnpc
xmnpb vbp ibias_i vss vss sky130_fd_pr__nfet_01v8 w=8.3 l=3 nf=1 ad=2.407 as=2.407 pd=17.18 ps=17.18
* wide-swing cascoded diode: half-scale OTA PMOS cascode (gate vbpc) on the source replica
xmppk vbp vbpc pbm vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* the source replica, 40/1 at 5 uA: the OTA's sources are two units, its tail twelve;
* pbm floats in sleep between xmppk and xmpps, both off
xmpps pbm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* vbnc branch
* 5 uA from a cascoded copy of the source replica; nsm floats in sleep between xmpns
* and xmpnk, both off
xmpns nsm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmpnk vbnc vbpc nsm vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* diode: half-scale OTA NMOS cascode (186/3.5 at 10 uA)
xmnc1 vbnc vbnc ncm vss sky130_fd_pr__nfet_01v8 w=93 l=3.5 nf=1 ad=26.97 as=26.97 pd=186.58 ps=186.58
* triode device: its Vds, 0.17 to 0.20 V, is the sinks' Vds, which splits the 0.31 V floor
* at vref - 0.5 V between the sink's and the cascode's margins (notes/ota-output-margin.md);
* ncm floats in sleep between xmnc1 and xmnc2, both off
xmnc2 ncm vbnc vss vss sky130_fd_pr__nfet_01v8 w=2.3 l=2 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18

* vbn_ref filter
* always-on NMOS (0.5/10, gate on vdd, tens of kohm, no DC current) and 0.2 pF MIM,
* so that the CMFB's Cs refresh does not kick the mirror
xmrref ibias_i vdd vbn_hold vss sky130_fd_pr__nfet_01v8 w=0.5 l=10 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* hold switch: opens in sleep and leaves vbn_ref floating on xcref near its active
* level (it droops 10 to 18 mV a millisecond at 70 C, and xmrref restores it in the first
* reset after a wake), so the CMFB's refresh switch, off, never sees vbn_ref at vss; a
* small device apart from xmrref, whose 0.5/10 channel would dump about 12 fC (60 mV) by
* hand onto xcref at turn-off, against about 1 fC for 0.42/0.5; xmrref's RC holds vbn_ref
* while ibias_i falls
xmhold vbn_hold slpb vbn_ref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcref vbn_ref vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* sleep pulls
* the mirrors' gate to vss and vbnc to vss, vbp and vbpc to vdd: the OTA's tail,
* sources and both cascodes and the test cells' loads turn off, so its sinks carry no
* current with their gate (vcmfb) untouched; minimum devices, nothing to carry but the
* nodes' charge at the entry, a few pF in tens of ns
xmoff_in  ibias_i slp  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmoff_bnc vbnc    slp  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmoff_bp  vbp     slpb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmoff_bpc vbpc    slpb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends pisco_bias
