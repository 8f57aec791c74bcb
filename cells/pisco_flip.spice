.subckt pisco_flip in out pa pb vref itest ten vbp phr phrb phe pheb phi phib vdd vss
* one side's flip network (reset short, Cint's four switches) and the test cell that
* steers the tester's current onto `in`; the dummy side is the same block held off
* (ten = vss, itest = vref, vbp = vdd)
* drawn in layout/pisco_flip.tcl: every switch finger is 10 um, the row's height; the
* switches' junction areas and perimeters are those of the drawn stripes

* unity-gain short on phr
* holds the reset loop closed after plate B's switch to vref opens on phe, so Cint is
* sampled in closed loop; only ever settles at vref. 80 um nfet: aims at Ron x 10.5 pF
* (photodiode and `in`) under 10 ns at ss_cold, a pole far above the reset loop's
* crossover; 40 um pfet for the return from full scale and to cancel part of the
* nfet's clock feedthrough; drains (fewer stripes) on `in`
xmshort_n in phr  out vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8 ad=13.2 as=16.1 pd=82.64 ps=103.2
xmshort_p in phrb out vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=6.6 as=9.5 pd=41.32 ps=61.9

* reset, pa-out and pb-vref
* pa-out on phr; pb-vref on phe, which opens first, while the short still holds the
* loop: the open-loop gap before phr opens reaches Cint only through pb's
* bottom-plate parasitic. Each in series with Cint (up to 4.64 pF): 40 um nfet, aimed
* at Ron x Cint of a few ns at vref, ss_cold; 20 um pfet for the start of reset, when
* out (and pb) come from full scale
xmra_n pa phr  out vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=6.6 as=9.5 pd=41.32 ps=61.9
xmra_p pa phrb out vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=3.3 as=6.2 pd=20.66 ps=41.24
xmrb_n pb phe  vref vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=6.6 as=9.5 pd=41.32 ps=61.9
xmrb_p pb pheb vref vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=3.3 as=6.2 pd=20.66 ps=41.24

* integrate, pa-in
* `in` stays within vref - 0.14 V and vref, where the nfet conducts; 80 um keeps the
* drop of steady ambient current small (notes/flip-ambient-switch-drop.md); 20 um pfet
* matches the reset pair's loading on pa
xmia_n pa phi  in vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8 ad=13.2 as=16.1 pd=82.64 ps=103.2
xmia_p pa phib in vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=3.3 as=6.2 pd=20.66 ps=41.24

* integrate, pb-out
* follows the output over 0.31 to 1.31 V, through the dead zone near 0.9 V at ss_cold
* (nfet and pfet thresholds with body effect add up to more than 1.62 V); ambient
* current still flows through it when the ADC samples, so its Ron there moves a reading
* (notes/flip-ambient-switch-drop.md): 120 um nfet, and 200 um pfet, which carries there
* (20 fingers of 10 um)
xmib_n pb phi  out vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=12 ad=19.8 as=22.7 pd=124 ps=144.5
xmib_p pb phib out vdd sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=20 ad=33 as=35.9 pd=206.6 ps=227.2

* test cell, regulated common gate
* xmcg passes the tester's current and the cell's standing current from tsum to itest;
* xmamp senses itest and drives xmcg's gate vg, so itest sits at xmamp's Vgs whatever
* the current; the zero of xmzr and xcz on vg holds the loop's margin while itest's pole
* moves with 2 to 30 pF and 0 to 4 uA (R17; notes/flip-test-loop-margin.md)
* xmcg: 0.5 to 4.5 uA, weak to moderate inversion; 6 um in two fingers (shared drain:
* small on tsum, and so on `in`), Vdsat near 0.1 V; narrower than 10 um for less gate
* capacitance on vg, whose pole with xmzr sets the margin at 2 pF and 4 uA; L = 2 um:
* shorter lowers its gm ro, and itest then follows the fall of tsum in the window;
* longer adds Cgd, which couples that fall into vg (notes/flip-itest-regulation.md)
xmcg tsum vg itest vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* xmamp: common source at xmload's 1.6 uA, weak inversion (gm/Id near 25, the most gm
* for the current); 40/1 in four fingers: wide for a low Vgs (itest, its Vgs, then
* leaves xmcg its headroom), L = 1 um for a steady threshold; drains on vg
xmamp vg itest vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* xmload: current-source load on vbp, 12/1 (12/40 of the bias block's 5 uA replica,
* about 1.6 uA), for a high gain; off on the dummy side (vbp on vdd), and in sleep on
* both sides, which leaves vg and, through xmzr, vz floating
xmload vg vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* xmzr + xcz: the zero on vg. 0.42/0.8 PMOS in triode (gate on vss, no DC current),
* tens of kohm: higher puts vg's parasitic pole too near the fastest case's crossover
* (2 pF, 4 uA), lower takes the zero's lead from the slowest (30 pF, no tester
* current); 30 x 30 um MIM, about 1.9 pF: a larger one slows the loop over the 4 pC
* window, and itest droops there at the cost of the 30 pF reading
* (notes/flip-test-loop-margin.md)
xmzr vz vss vg vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcz vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* standing current in xmcg
* without it xmcg carries only the tester's 10 Mohm current (about 50 nA) at 0 uA and
* itest's pole falls to kilohertz with 30 pF; the 0 pC reading, with the same test_en
* window, carries the same charge and cancels it (R17). xmsp: 2/1 on vbp, about
* 0.5 uA (narrow channel: more than 2/12 of xmload's current); xmsd diode and xmss
* sink 1/4 (L = 4 um: high output resistance on itest); off on the dummy side, and in
* sleep on both, where sd floats above xmsd
xmsp sd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsd sd sd vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmss itest sd vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* test steering, break before make
* tsum to `in` (ten high) or to vref (ten low), so the tester's current flows all the
* time and itest does not move when ten toggles; the pin's 2 to 30 pF stays off `in`.
* 1/0.15 nfets carry up to 4.5 uA (what the NOR gates are sized for): at 1.62 V, ss,
* 0 C the on switch saturates and sets tsum near vdd - Vgs, and 1 um keeps tsum above
* itest + xmcg's Vdsat with `in` at vref - 0.14 V (0.42 um did not,
* notes/flip-itest-regulation.md); still small, so tsum adds little to `in` (R1)
xmtin  in   g_in  tsum vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtref vref g_ref tsum vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ten logic, both gates driven
* ten_b, ten_buf, then two inverters of L = 1 um (about 0.5 ns each) give the delayed
* copies ten_db and ten_d (R10). g_in = NOR(ten_b, ten_db) rises only after the delay
* and falls at once; g_ref = NOR(ten_buf, ten_d) falls at once and rises only after the
* delay: break before make both ways, short, so tsum falls little while both are open
xten_b   ten     ten_b   vdd vss pisco_flip_inv l=0.15
xten_buf ten_b   ten_buf vdd vss pisco_flip_inv l=0.15
xten_db  ten_buf ten_db  vdd vss pisco_flip_inv l=1
xten_d   ten_db  ten_d   vdd vss pisco_flip_inv l=1
xnor_in  ten_b   ten_db  g_in  vdd vss pisco_flip_nor2
xnor_ref ten_buf ten_d   g_ref vdd vss pisco_flip_nor2

.ends pisco_flip

* ten logic inverter
.subckt pisco_flip_inv a y vdd vss l=0.15
* 0.42/l n, 0.84/l p: drives one NOR input and one inverter; l = 1 um in the delay
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l={l} ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l={l} ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends pisco_flip_inv

* ten logic nor gate
.subckt pisco_flip_nor2 a b y vdd vss
* series pfets 1.68/0.15 (twice the inverter's), parallel nfets 0.42/0.15; drives one
* 1 um switch gate
xmpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xmpb y   b mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xmna y   a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnb y   b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends pisco_flip_nor2
