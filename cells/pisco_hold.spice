.subckt pisco_hold outp outn vref slp slpb vdd vss

* side p
* transmission gate closed in sleep: it holds outp on vref, and through the closed reset
* short the summing node, so that ambient light keeps the photodiode biased, drawn from
* vref; up to 0.8 uA of ambient current from pd through the short; n and p both, since
* at 1.62 V, ss, 0 C vref sits in the dead zone where neither device alone is far above
* threshold; 4 um n and 8 um p hold the output within 13 mV of vref at ss_cold and
* 0.5 mV at ff_hot (the sleep bench's hold_mv), which the first reset after a wake takes
* back at once; minimum length, off in operation with at most 0.5 V across it
xmhn_p outp slp  vref vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmhp_p outp slpb vref vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* side n
* the same gate on outn, which carries only leakage
xmhn_n outn slp  vref vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmhp_n outn slpb vref vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends pisco_hold
