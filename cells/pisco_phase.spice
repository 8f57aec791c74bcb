* pisco_phase: non-overlapping phases from clk (high = reset), and the ADC's track signal
* the gaps come from long-channel delay pairs, and each feedback is taken from a driven line

.subckt pisco_phase clk phr phrb phe pheb phi phib trk vdd vss

* clock input
* local buffer on the block's own supply; clk arrives through 1 kohm with 2 ns edges, so
* minimum-length devices keep the pin near 3 fF, p twice n for equal edges
xin_b  clk   ck_b  vdd vss pisco_phase_inv wn=0.84 wp=1.68
xin    ck_b  ck    vdd vss pisco_phase_inv wn=0.84 wp=1.68

* cross-coupled nor pair
* rst_raw falls as soon as clk falls and rises only after phi has opened (fbi low);
* int_raw falls as soon as clk rises and rises only after phr has opened (fbr low)
xnor_r ck_b  fbi   rst_raw vdd vss pisco_phase_nor2
xnor_i ck    fbr   int_raw vdd vss pisco_phase_nor2

* early reset phe
* plate B's switch to vref; straight from rst_raw, so it opens first at clk falling and
* Cint is sampled while the unity-gain short still closes the loop
xspl_e rst_raw phe pheb vdd vss pisco_phase_drv

* reset phr
* the unity-gain short and plate A's switch to the output; one L = 2 pair after rst_raw,
* so phr opens at least 3 ns after phe
xdly_r1 rst_raw rst_d1 vdd vss pisco_phase_dly2 ll=2
xspl_r  rst_d1  phr phrb vdd vss pisco_phase_drv
* phr itself, one L = 1 pair later, releases the integrate NOR
xdly_fr phr fbr vdd vss pisco_phase_dly2 ll=1

* integrate phi
* an L = 2 and an L = 1 pair after int_raw: trk falls at least 3 ns before phi opens,
* and the phr-to-phi gap gains the same delay
xdly_i1 int_raw int_d1 vdd vss pisco_phase_dly2 ll=2
xdly_i2 int_d1  int_d2 vdd vss pisco_phase_dly2 ll=1
xspl_i  int_d2  phi phib vdd vss pisco_phase_drv
* phi itself through an L = 2 and an L = 1 pair releases the reset NOR: this delay is the
* gap from phi opening to phe and phr closing at clk rising
xdly_fi1 phi fbi1 vdd vss pisco_phase_dly2 ll=2
xdly_fi2 fbi1 fbi vdd vss pisco_phase_dly2 ll=1

* track signal
* trk = int_raw and phi delayed: rises an L = 2 and two L = 1 pairs after phi closes,
* falls with int_raw, before phi's own delayed path opens it
xdly_t1 phi phi_l1 vdd vss pisco_phase_dly2 ll=2
xdly_t2 phi_l1 phi_l2 vdd vss pisco_phase_dly2 ll=1
xdly_t3 phi_l2 phi_late vdd vss pisco_phase_dly2 ll=1
xnand_t int_raw phi_late trk_b vdd vss pisco_phase_nand2
* about 10 fF of ADC switch gates plus the pin wire: 1 um n, 2 um p at minimum length
xtrk   trk_b trk vdd vss pisco_phase_inv wn=1 wp=2

* wire loads, estimates until drawn
* about 0.1 fF/um of metal1/metal2; the block is about 60 x 40 um
cw_ck     ck      vss 2f    $ to the NOR and the splitters, about 20 um
cw_ckb    ck_b    vss 2f
cw_rst    rst_raw vss 2f
cw_int    int_raw vss 3f    $ also runs to the trk NAND
cw_fbr    fbr     vss 2f
cw_fbi    fbi     vss 3f    $ across the block, about 30 um
cw_trk    trk     vss 5f    $ to the block's edge, about 50 um (the pin wire is the top's)
.ends pisco_phase

* inverter
.subckt pisco_phase_inv a y vdd vss wn=0.42 wp=0.84
* minimum length; wn and wp from the instance, p twice n for about equal edges
xmn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends pisco_phase_inv

* two-input nor
.subckt pisco_phase_nor2 a b y vdd vss
* series pfets 1.68 um, twice an inverter's 0.84 for the stack; minimum parallel nfets;
* the load is one splitter or delay input, a few fF
xmpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xmpb y   b mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xmna y   a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnb y   b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends pisco_phase_nor2

* two-input nand
.subckt pisco_phase_nand2 a b y vdd vss
* series nfets 0.84 um, twice 0.42 for the stack; parallel pfets of the same width
xmna y   a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmpa y   a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmpb y   b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends pisco_phase_nand2

* delay pair
.subckt pisco_phase_dly2 a y vdd vss ll=1
* two inverters of channel length ll, 0.42 um n and 0.84 um p: the drive falls as 1/ll
* and the next gate's load rises as ll, so the delay goes as ll^2 and follows channel
* length more than the process corner, unlike minimum-length gates
xmn1 m a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l={ll} ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l={ll} ad=0.24 as=0.24 pd=2.26 ps=2.26
xmn2 y m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l={ll} ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp2 y m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l={ll} ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends pisco_phase_dly2

* phase and complement drivers
.subckt pisco_phase_drv a ph ph_b vdd vss
* pre-stage: an inverter to x_b and an always-on transmission gate of the same devices to
* x have about the same delay, so ph and ph_b switch together with no extra inverter on
* one side; 1 um n, 2 um p to drive the output stage
xmpre_n x_b a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpre_p x_b a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpass_n a vdd x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpass_p a vss x vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* output stage: up to about 0.5 pF of switch gate and wire a line (phr: the two flips'
* 120 um of nfet gate each, the CMFB's, 30 fF of wire); 4 um n (about 0.3 kohm) and
* 8 um p keep the edges under 1 ns at ss_cold
xmdrv_n  ph   x_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdrv_p  ph   x_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmdrvb_n ph_b x   vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdrvb_p ph_b x   vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends pisco_phase_drv
