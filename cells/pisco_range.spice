.subckt pisco_range pa pb pa2 pb2 vref range vdd vss

* plate A switch, pa to pa2
* range high joins bank 2 (pa2, pb2) in parallel with bank 1 (pa, pb): Cint doubles
* pa is the summing node in integrate (down to vref - 0.24 V) and the output in reset,
* from full scale (0.31 to 1.31 V) back to vref: a transmission gate, the size of the
* flip's pa-out reset pair (40 um n, 20 um p) so that bank 2's path adds no more than
* the flip's own Ron x Cint, a few ns at ss_cold against a settling of about a us;
* drains (fewer stripes) on pa, which the summing node carries in both ranges
xmsa_n pa on   pa2 vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=6.6 as=9.5 pd=41.32 ps=61.9
xmsa_p pa on_b pa2 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=3.3 as=6.2 pd=20.66 ps=41.24

* plate B switch, pb to pb2
* pb follows the output in integrate (0.31 to 1.31 V, through the dead zone near 0.9 V at
* ss_cold where neither device is far above threshold) and sits on vref in reset: half
* the flip's integrate pair (120 um n, 200 um p), since it carries half of Cint's current;
* drains on pb, which the output drives in both ranges
xmsb_n pb on   pb2 vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=9.9 as=12.8 pd=61.98 ps=82.56
xmsb_p pb on_b pb2 vdd sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=10 ad=16.5 as=19.4 pd=103.3 ps=123.88

* parking switches, range low
* bank 2 off both the summing node and the output, so range low keeps its noise gain
* pa2 and pb2 to vref: they only ever sit at vref and carry no current but leakage, as the
* trim array's parking switches (nfet 4 um, pfet 2 um); in range high they are off, gate
* at its rail, with 0.5 V below vref to 1.31 V on the bank's side
xmpa_n pa2 on_b vref vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpa_p pa2 on   vref vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpb_n pb2 on_b vref vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpb_p pb2 on   vref vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* local buffer of the range pin, on the block's own supply
* the pin is static, set in a reset a cycle before use, so no switch moves in a cycle;
* on_b = not range, on = range buffered, each on about 0.3 pF of switch gate
xinv_b range on_b vdd vss pisco_range_inv
xinv   on_b  on   vdd vss pisco_range_inv
.ends pisco_range

* range buffer inverter
.subckt pisco_range_inv a y vdd vss
* 1 um n, 2 um p: 0.3 pF turned in a few ns; static gate, so the pfet is L = 0.25 um (off
* leakage below 1 pA/um at ff, 70 C; 29 nA/um at L = 0.15 um)
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends pisco_range_inv
