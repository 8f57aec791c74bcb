.subckt pisco_phase clk enable phr phrb phe pheb phi phib trk slp slpb vdd vss
* non-overlapping phases from clk (high = reset), the ADC's track signal and sleep's rest;
* the gaps come from long-channel delay pairs, and each feedback is taken from a driven line
* every short pfet here is L = 0.18 um and 1.2 times the width it would have at 0.15 um:
* in sleep the off ones leak 1.2 nA/um at ff, 70 C against 29 nA/um at 0.15 um, where the
* block alone drew 1.25 uA against the channel's 1 uA limit (notes/phase-sleep-leakage.md)

* clock input
* local buffer on the block's own supply; clk arrives through 1 kohm with 2 ns edges, so
* short devices keep the pin near 3 fF, p about twice n for equal edges
xin_b  clk   ck_b  vdd vss pisco_phase_inv
xin    ck_b  ck    vdd vss pisco_phase_inv
* ck_late is ck a short pair later and ck_low = not (ck or ck_late): at clk rising the
* rest latch's armed half closes with ck and its awake half opens only with ck_late,
* once ck_b is low; at clk falling the awake half closes with ck and the armed half
* opens only after ck_late: the two halves are never open together
xdly_ck ck ck_late vdd vss pisco_phase_dly_short
* the pfets' middle node floats while clk is high, asleep or not
xnor_ck ck ck_late ck_low vdd vss pisco_phase_nor2

* enable input
* enable arrives through 1 kohm with 2 ns edges, asynchronous to clk; minimum gates
xen_b  enable en_b vdd vss pisco_phase_inv_small
xen    en_b   en   vdd vss pisco_phase_inv_small

* rest latch
* armed is set while clk is low (ck_low high) with enable high and held through clk
* high; awake is set by armed at the clk rise (ck and ck_late high) and held while enable
* stays high; enable low clears both at once. rest (not awake) thus lasts from enable
* falling to the first clk rise after enable rose, and the channel wakes in reset
xarm   en ck_low armed vdd vss pisco_phase_arm
xawake en ck ck_late armed awake rest vdd vss pisco_phase_awake

* rest forcing
* force holds the nor pair's clock at its reset level. In reset (rst_raw high) it
* follows rest at once; once an integrate has begun it waits for phi_later, a short, a
* long and a short pair after trk's own delayed phi, so that trk and phi stay closed at
* least a gap and the rest is entered with the gaps of a clk rise; rst_raw rises before
* phi_later falls
xforce  rest rst_raw phi_later force_b vdd vss pisco_phase_oai21
xdly_l1 phi_late phi_l3 vdd vss pisco_phase_dly_short
xdly_l2 phi_l3 phi_l4 vdd vss pisco_phase_dly_long
xdly_l3 phi_l4 phi_later vdd vss pisco_phase_dly_short
* ckg = ck or force, a nand of ck_b and force_b; the nfets' middle node floats while clk
* is high in sleep
xckg   ck_b force_b ckg vdd vss pisco_phase_nand2
xckg_b ckg ckg_b vdd vss pisco_phase_inv

* cross-coupled nor pair
* rst_raw falls as soon as ckg falls and rises only after phi has opened (fbi low);
* int_raw falls as soon as ckg rises and rises only after phr has opened (fbr low)
xnor_r ckg_b fbi   rst_raw vdd vss pisco_phase_nor2
* in sleep ckg and fbr are high and the pfets' middle node floats between them
xnor_i ckg   fbr   int_raw vdd vss pisco_phase_nor2

* early reset phe
* plate B's switch to vref; straight from rst_raw, so it opens first at clk falling and
* Cint is sampled while the unity-gain short still closes the loop
xspl_e rst_raw phe pheb vdd vss pisco_phase_drv

* reset phr
* the unity-gain short and plate A's switch to the output; one long pair after rst_raw,
* so phr opens at least 3 ns after phe
xdly_r1 rst_raw rst_d1 vdd vss pisco_phase_dly_long
xspl_r  rst_d1  phr phrb vdd vss pisco_phase_drv
* phr itself, one short pair later, releases the integrate NOR
xdly_fr phr fbr vdd vss pisco_phase_dly_short

* integrate phi
* a long and a short pair after int_raw: trk falls at least 3 ns before phi opens,
* and the phr-to-phi gap gains the same delay
xdly_i1 int_raw int_d1 vdd vss pisco_phase_dly_long
xdly_i2 int_d1  int_d2 vdd vss pisco_phase_dly_short
xspl_i  int_d2  phi phib vdd vss pisco_phase_drv
* phi itself through a long and a short pair releases the reset NOR: this delay is the
* gap from phi opening to phe and phr closing at clk rising
xdly_fi1 phi fbi1 vdd vss pisco_phase_dly_long
xdly_fi2 fbi1 fbi vdd vss pisco_phase_dly_short

* track signal
* trk = int_raw and phi delayed: rises a long and two short pairs after phi closes,
* falls with int_raw, before phi's own delayed path opens it
xdly_t1 phi phi_l1 vdd vss pisco_phase_dly_long
xdly_t2 phi_l1 phi_l2 vdd vss pisco_phase_dly_short
xdly_t3 phi_l2 phi_late vdd vss pisco_phase_dly_short
* in sleep int_raw and phi_late are low and the nfets' middle node floats between them
xnand_t int_raw phi_late trk_b vdd vss pisco_phase_nand2
xtrk   trk_b trk vdd vss pisco_phase_inv_trk

* sleep lines
* slp = force with phe and phr closed (pheb, phrb low), a short pair later: it rises
* only once both switches are fully closed (their loaded lines cross a fraction of a ns
* after the complements) and falls soon after rest ends at the clk rise. About 10 um of
* bias gates, 24 um of hold gates and 20 fF of wire a line: a phase driver, slp and slpb
* together
xslp   force_b pheb phrb sleep_in vdd vss pisco_phase_nor3
xdly_s sleep_in sleep_late vdd vss pisco_phase_dly_short
xspl_s sleep_late slp slpb vdd vss pisco_phase_drv

.ends pisco_phase

* inverters, one subcircuit a size: netgen, which signoff's LVS runs, takes a
* subcircuit's default parameters and not an instance's, so the sizes are written out
.subckt pisco_phase_inv a y vdd vss
* clock input and the clock gate: short devices keep the pin near 3 fF; p about 2.4
* times n (2.02 um at L = 0.18 um) for about equal edges
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2.02 l=0.18 ad=0.586 as=0.586 pd=4.62 ps=4.62
.ends pisco_phase_inv

.subckt pisco_phase_inv_small a y vdd vss
* enable input, asynchronous to clk: minimum gates
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.01 l=0.18 ad=0.293 as=0.293 pd=2.6 ps=2.6
.ends pisco_phase_inv_small

.subckt pisco_phase_inv_trk a y vdd vss
* trk's output: about 10 fF of ADC switch gates plus the pin wire, 1 um n, 2.4 um p
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38
.ends pisco_phase_inv_trk

* two-input nor
.subckt pisco_phase_nor2 a b y vdd vss
* series pfets 2.02 um, twice an inverter's 1.01 for the stack; minimum parallel nfets;
* the load is one splitter or delay input, a few fF
xmpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=2.02 l=0.18 ad=0.586 as=0.586 pd=4.62 ps=4.62
xmpb y   b mid vdd sky130_fd_pr__pfet_01v8 w=2.02 l=0.18 ad=0.586 as=0.586 pd=4.62 ps=4.62
xmna y   a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnb y   b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends pisco_phase_nor2

* two-input nand
.subckt pisco_phase_nand2 a b y vdd vss
* series nfets 0.84 um, twice 0.42 for the stack; parallel pfets 1.01 um
xmna y   a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmpa y   a vdd vdd sky130_fd_pr__pfet_01v8 w=1.01 l=0.18 ad=0.293 as=0.293 pd=2.6 ps=2.6
xmpb y   b vdd vdd sky130_fd_pr__pfet_01v8 w=1.01 l=0.18 ad=0.293 as=0.293 pd=2.6 ps=2.6
.ends pisco_phase_nand2

* or-and-invert gate
.subckt pisco_phase_oai21 a b c y vdd vss
* y = not (a and (b or c)); series nfets 0.84 um and series pfets 2.02 um, twice the
* minimum for their stacks; a's pfet alone 1.01 um
xmna y   a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmnc mid c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmpa y   a vdd vdd sky130_fd_pr__pfet_01v8 w=1.01 l=0.18 ad=0.293 as=0.293 pd=2.6 ps=2.6
xmpb pm  b vdd vdd sky130_fd_pr__pfet_01v8 w=2.02 l=0.18 ad=0.586 as=0.586 pd=4.62 ps=4.62
xmpc y   c pm  vdd sky130_fd_pr__pfet_01v8 w=2.02 l=0.18 ad=0.586 as=0.586 pd=4.62 ps=4.62
.ends pisco_phase_oai21

* arm half of the rest latch
.subckt pisco_phase_arm en ck_low armed vdd vss
* armed_b = not (en and (ck_low or armed)), en at the stack's foot so that enable rising
* shares no charge onto armed_b; series nfets 0.84 um, twice the minimum for the stack
* (nm floats between them while clk is high in sleep); en's pfet alone 1.01 um
xmnc armed_b ck_low  nm  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmnh armed_b armed   nm  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmna nm      en      vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmpa armed_b en      vdd vdd sky130_fd_pr__pfet_01v8 w=1.01 l=0.18 ad=0.293 as=0.293 pd=2.6 ps=2.6
xmpc pm      ck_low  vdd vdd sky130_fd_pr__pfet_01v8 w=2.02 l=0.18 ad=0.586 as=0.586 pd=4.62 ps=4.62
* armed low is held weakly (0.42/1 um), armed high strongly (2.02 um): a supply ramp
* with enable high comes up armed, and so mostly does a DC operating point (which may
* find either state, notes/phase-dc-rest-state.md); the set and clear are full strength
xmph armed_b armed   pm  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmin armed   armed_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmip armed   armed_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.02 l=0.18 ad=0.586 as=0.586 pd=4.62 ps=4.62
.ends pisco_phase_arm

* awake half of the rest latch
.subckt pisco_phase_awake en ck ck_late armed awake rest vdd vss
* rest = not (en and (ck_late and ck and armed or awake)), en at the stack's foot and
* ck_late, the last to rise, at its head, so that no input but the set shares charge
* onto rest; nfets 1.68 um on the four-high path, the hold's 0.84 um; en's pfet alone
* 1.01 um, the three in parallel 2.02 um. In sleep n1 floats between xmnr, xmnh and
* xmna, all off, and n2 and n3 float while clk is low
xmnd rest ck_late n3  vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xmnc n3   ck      n2  vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xmnr n2   armed   n1  vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xmnh rest awake   n1  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmna n1   en      vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xmpa rest en      vdd vdd sky130_fd_pr__pfet_01v8 w=1.01 l=0.18 ad=0.293 as=0.293 pd=2.6 ps=2.6
xmpc pm   ck      vdd vdd sky130_fd_pr__pfet_01v8 w=2.02 l=0.18 ad=0.586 as=0.586 pd=4.62 ps=4.62
xmpd pm   ck_late vdd vdd sky130_fd_pr__pfet_01v8 w=2.02 l=0.18 ad=0.586 as=0.586 pd=4.62 ps=4.62
xmpr pm   armed   vdd vdd sky130_fd_pr__pfet_01v8 w=2.02 l=0.18 ad=0.586 as=0.586 pd=4.62 ps=4.62
* rest is held weakly (0.42/1 um), awake strongly (2.02 um): a supply ramp with enable
* high comes up awake, and so do the DC operating points of the ota and model benches at
* the four corners; a DC operating point may still find either state, so a bench that
* holds clk at a level sets the latch's nets (notes/phase-dc-rest-state.md)
xmph rest awake   pm  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmin awake rest   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmip awake rest   vdd vdd sky130_fd_pr__pfet_01v8 w=2.02 l=0.18 ad=0.586 as=0.586 pd=4.62 ps=4.62
.ends pisco_phase_awake

* three-input nor
.subckt pisco_phase_nor3 a b c y vdd vss
* series pfets 3.02 um, three times an inverter's 1.01; minimum parallel nfets; the load
* is one driver input
xmpa m1 a vdd vdd sky130_fd_pr__pfet_01v8 w=3.02 l=0.18 ad=0.876 as=0.876 pd=6.62 ps=6.62
xmpb m2 b m1  vdd sky130_fd_pr__pfet_01v8 w=3.02 l=0.18 ad=0.876 as=0.876 pd=6.62 ps=6.62
xmpc y  c m2  vdd sky130_fd_pr__pfet_01v8 w=3.02 l=0.18 ad=0.876 as=0.876 pd=6.62 ps=6.62
xmna y  a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnb y  b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnc y  c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends pisco_phase_nor3

* delay pairs, one subcircuit a channel length (as the inverters, for netgen)
.subckt pisco_phase_dly_short a y vdd vss
* two inverters of channel length 0.8 um, 0.42 um n and 0.84 um p: the drive falls as 1/L
* and the next gate's load rises as L, so the delay goes as L^2 and follows channel
* length more than the process corner, unlike minimum-length gates. L = 0.8 um, not the
* 1 um of the schematic before the layout: drawn, each pair carries about 4 fF of
* wiring on its middle node and 5 to 15 fF on its output, which made the extracted
* generator's gaps about 40 % longer (6.9 against 4.9 ns at tt); at 0.8 and 1.6 um the
* extracted gaps read as the 1 and 2 um schematic's (notes/layout-phase-delay-wiring.md)
xmn1 m a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.8 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmn2 y m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp2 y m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.8 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends pisco_phase_dly_short

.subckt pisco_phase_dly_long a y vdd vss
* the same pair at L = 1.6 um (2 um before the layout, as the short pair), about four
* times the delay
xmn1 m a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.6 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.6 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmn2 y m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.6 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp2 y m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.6 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends pisco_phase_dly_long

* phase and complement drivers
.subckt pisco_phase_drv a ph ph_b vdd vss
* pre-stage: an inverter to x_b and an always-on transmission gate of the same devices to
* x have about the same delay, so ph and ph_b switch together with no extra inverter on
* one side; 1 um n, 2.4 um p to drive the output stage
xmpre_n x_b a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpre_p x_b a vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmpass_n a vdd x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpass_p a vss x vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38
* output stage: up to about 0.5 pF of switch gate and wire a line (phr: the two flips'
* 120 um of nfet gate each, the CMFB's, 30 fF of wire); 4 um n (about 0.3 kohm) and
* 9.6 um p keep the edges under 1 ns at ss_cold
xmdrv_n  ph   x_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdrv_p  ph   x_b vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=0.18 ad=2.784 as=2.784 pd=19.78 ps=19.78
xmdrvb_n ph_b x   vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdrvb_p ph_b x   vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=0.18 ad=2.784 as=2.784 pd=19.78 ps=19.78
.ends pisco_phase_drv
