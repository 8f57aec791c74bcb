* pisco_flip: one side of the PISCO channel's flip-switch network, with the
* test-charge input.
*
* in  = the OTA input of this side (on side N also the photodiode pin pd)
* out = the OTA output of this side; pa, pb = plates A and B of the integration
* capacitor (pisco_trimcap: its MIM top plate on pa).
*   phe: unity-gain short in-out (opens first: bottom-plate sampling)
*   phr: reset, pa-out and pb-vref (the capacitor stores v(out) - vref)
*   phi: integrate, pa-in and pb-out (the capacitor flipped across the OTA)
* Test cell (R1, R10): a regulated (gain-boosted) common-gate NMOS, source itest (the
* tester's current sink), gate driven by a common-source amplifier that senses itest,
* so itest holds still from 0 to 4 uA; its drain tsum is steered break-before-make to
* in (ten high) or to vref (ten low), so the tester's current flows all the time and
* the itest pin never moves when ten toggles; the pin's 2 to 30 pF stays off `in`.
* The dummy side is the same block with ten = vss (input-side steering held off),
* itest = vref and vbp = vdd (amplifier off, cell off): matched devices on dmy.
* Supply 1.62 to 1.98 V, 0 to 70 C. One static path: the test cell's amplifier,
* 1.6 to 1.75 uA on side N, none on the dummy side (the 4 uA is the tester's, drawn
* from in or vref).
*
* Switches are transmission gates of 10 um fingers at minimum length. At 1.62 V,
* ss, 0 C the nfet and pfet thresholds (with body effect) add up to more than the
* supply, so a gate has a dead zone near 0.9 V; switches that only ever sit at vref
* (or between vref - 0.14 V and vref) are nfet-heavy, the one that follows the
* output (pb-out) is wide on both sides.
* Ron, kohm (schematic, scratch Ron deck at ss_cold, signal 0.31 / 0.81 / 1.31 V,
* and the worst over 0.31 to 1.31 V, at 0.91 V):
*   short in-out (phe)   0.016 / 0.64 / 0.19, worst 4.6 (only ever settles at vref)
*   pa-out, pb-vref (phr) 0.031 / 1.28 / 0.38, worst 9.3 (settle at vref)
*   pa-in (phi)          0.031 / 1.28 / 0.38 (in stays within 0.67 to 0.81 V)
*   pb-out (phi)         0.016 / 0.63 / 0.10, worst 3.0
* Ron x C at the settled level: short x 10.5 pF 6.7 ns; reset pair x 4.64 pF 12 ns;
* integrate pair x 4.64 pF 9 ns, 20 ns while the output crosses 0.91 V.
* Test cell, schematic, tester's source = ideal sink + 10 Mohm + 2 or 30 pF:
*   itest (scratch op deck; 0 / 4 uA): 0.500 / 0.498 V at tt, 0.537 / 0.536 V at
*   ss_cold, 0.449 / 0.447 V at ff_hot. xmcg saturated at 1.62 V, ss, 0 C: Vds 0.13 V
*   against Vdsat 0.09 V with its drain held at vref - 0.14 V; through the steering
*   switch with `in` there, tsum sits at 0.64 V: Vds 0.10 V, only 13 mV above Vdsat.
*   Loop (scratch loop deck, the cell's devices with tsum held, 45 nA to 4 uA, 2 and
*   30 pF): gain about 40 dB; phase margin 39 deg or more (worst 30 pF with no
*   current at ss_cold; 44 deg at ff_hot, 54 deg at tt).
*   ten toggling (scratch steering deck at tt; bench timing, `in` falling 0.14 V over
*   the 4 pC window): itest moves 0.04 / 0.003 mV with no current (2 / 30 pF), 1.9 /
*   0.28 mV at 4 uA during the break-before-make gaps, settled within the window;
*   break before make 0.26 ns (ten rising) and 1.08 ns (ten falling), 0.34 / 1.58 ns
*   at ss_cold. Charge drawn from `in` (4 pC less 0 pC window, the dummy side's
*   charge subtracted) against 4 pC: -0.040 % (2 pF), -0.095 % (30 pF); at 1.62 V,
*   ss, 0 C -0.10 % and -0.33 % (xmcg at the edge of saturation; the tester reads the
*   test path at 1.8 V, 27 C only).
*   Trim bench (`signoff sim signoff/dev_b2.toml trim --corner tt`): path_err_pct
*   -0.040 % (2 pF) and -0.072 % (30 pF); --corner ss_cold: -0.055 % and -0.092 %.
* Unmatched capacitance on `in` between the sides, only while ten is high (scratch
* AC deck, schematic, 1 MHz, 4 uA): 10.8 fF at tt, 11.0 fF at ss_cold, 10.5 fF at
* ff_hot; 0 with ten low.
* Current: the test cell's amplifier on side N (1.66 uA at tt; the chan bench's
* idd_ua went from 108.2 to 109.8 uA at tt), otherwise leakage only (the phase bench
* before this cell: both flips and trim arrays together 0.003 uA at tt, 0.25 uA at
* ff_hot).

.subckt pisco_flip in out pa pb vref itest ten vbp phr phrb phe pheb phi phib vdd vss

* unity-gain short on phr, only ever closed at vref
* C on `in` about 10.5 pF (photodiode): 80 um nfet gives about 0.65 kohm at 0.81 V,
* ss_cold (Ron x C about 7 ns; its pole near 25 MHz keeps the reset loop's phase);
* 40 um pfet for the transient from full scale and to cancel part of the nfet's
* clock feedthrough. Drains (fewer stripes) on `in`.
xmshort_n in phr  out vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xmshort_p in phrb out vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* reset: pa-out on phr, pb-vref on phe
* pb-vref opens first, while the short still closes the loop, so Cint is sampled
* in closed loop and the open-loop gap before phr opens reaches Cint only through
* pb's bottom-plate parasitic. Each in series with Cint (up to 4.64 pF): 40 um
* nfet, about 1.3 kohm at 0.81 V ss_cold; 20 um pfet for the start of reset, when
* out (and pb) come from full scale
xmra_n pa phr  out vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xmra_p pa phrb out vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmrb_n pb phe  vref vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xmrb_p pb pheb vref vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* ---- integrate on phi: pa-in (in sits within vref - 0.14 V .. vref) ----
* 40 um nfet as for reset; 20 um pfet matches the reset pair's loading on pa
xmia_n pa phi  in vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xmia_p pa phib in vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* ---- integrate on phi: pb-out, follows the output over 0.31 to 1.31 V ----
* the dead zone near 0.9 V at ss_cold: 80 um each side keeps it near 3 kohm there
* (Ron x Cint about 14 ns, only while the output passes); 0.65 kohm at 0.81 V
xmib_n pb phi  out vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xmib_p pb phib out vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* ---- test cell: regulated (gain-boosted) common-gate NMOS from the tester's sink ----
* xmcg passes the tester's current from tsum to itest; xmamp senses itest and drives
* xmcg's gate vg, so itest sits at xmamp's Vgs whatever the current (loop gain about
* 40 dB). The loop's two poles, itest (2 to 30 pF against xmcg's 1 to 130 uS) and vg,
* sweep past each other over 0 to 4 uA: the series xmzr-xcz branch on vg adds a zero
* that keeps the phase margin at 39 deg or more.
* xmcg: 4 uA, weak to moderate inversion; W = 10 um in two fingers (shared drain,
* 1.45 um2, small on tsum and so on `in`) keeps Vdsat near 0.09 V; L = 2 um: a longer
* channel adds Cgd, which couples the fall of `in` into vg (worse, not better)
xmcg tsum vg itest vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* xmamp: the sense amplifier, common source at 1.6 uA; weak inversion (gm/Id near 25:
* the most gm for the current, which sets how fast vg follows) so itest = its Vgs,
* 0.45 to 0.54 V; 40/1 in four fingers: wide for a low Vgs (xmcg's headroom), L = 1 um
* for a steady threshold; drains on vg
xmamp vg itest vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* xmload: the amplifier's load, 12/1 on vbp (12/40 of the bias block's 5 uA source
* replica): 1.6 to 1.75 uA over the corners; off on the dummy side (vbp port on vdd)
xmload vg vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* xmzr + xcz: the compensation zero on vg; 0.42/0.6 PMOS in triode (gate on vss, no DC
* current), tens of kohm, in series with 1.8 pF MIM (30 x 30 um); a smaller xcz speeds
* the loop but costs phase margin at 2 pF (ff_hot) and at 30 pF with no current (ss_cold)
xmzr vz vss vg vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcz vz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* steering switches: carry 4 uA; 1/0.15 nfets (what the NOR gates are sized for): at
* 1.62 V, ss, 0 C the on switch saturates (gate at vdd) and sets tsum near vdd - Vgs;
* 1 um holds tsum at 0.64 V with `in` at vref - 0.14 V, above itest + xmcg's Vdsat
* (0.42 um gave 0.565 V: xmcg in triode, and 68 fF more on `in`); still small, so
* that tsum and the on channel add only about 11 fF to `in` (R1)
xmtin  in   g_in  tsum vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtref vref g_ref tsum vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- ten logic on the block's own supply (R10: both gates driven) ----
* ten_b: the local inverter for ten; ten_buf; then two inverters of L = 1 um
* (about 0.5 ns each) give ten_db and ten_d, the delayed copies.
* g_in  = NOR(ten_b, ten_db):  rises only after the delay, falls at once;
* g_ref = NOR(ten_buf, ten_d): falls at once, rises only after the delay:
* break before make both ways (0.3 to 1.6 ns over the corners: short, so tsum falls
* little while both switches are open; the charge it loses is refilled from the side
* that closes)
xten_b   ten     ten_b   vdd vss pisco_flip_inv l=0.15
xten_buf ten_b   ten_buf vdd vss pisco_flip_inv l=0.15
xten_db  ten_buf ten_db  vdd vss pisco_flip_inv l=1
xten_d   ten_db  ten_d   vdd vss pisco_flip_inv l=1
xnor_in  ten_b   ten_db  g_in  vdd vss pisco_flip_nor2
xnor_ref ten_buf ten_d   g_ref vdd vss pisco_flip_nor2

* ---- estimated wire loads inside the block (estimates, not extracted) ----
* about 0.1 fF/um of metal1/metal2; the switch row is about 100 x 30 um
cw_in   in    vss 4f    $ short, pa switch and test switch, about 40 um
cw_out  out   vss 4f
cw_pa   pa    vss 3f
cw_pb   pb    vss 3f
cw_tsum tsum  vss 1f    $ three devices side by side, about 10 um
cw_gin  g_in  vss 1f
cw_gref g_ref vss 1f
cw_itest itest vss 2f   $ to the block's edge
cw_vg   vg    vss 2f    $ xmamp, xmload, xmzr, xmcg gate, about 20 um
cw_vz   vz    vss 1f
.ends pisco_flip

* ---- helper: inverter of the ten logic ----
.subckt pisco_flip_inv a y vdd vss l=0.15
* 0.42/l n, 0.84/l p: drives one NOR input and one inverter; l = 1 um in the delay
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l={l} ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l={l} ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends pisco_flip_inv

* ---- helper: 2-input NOR of the ten logic ----
.subckt pisco_flip_nor2 a b y vdd vss
* series pfets 1.68/0.15 (twice the inverter's), parallel nfets 0.42/0.15; drives one
* 1 um switch gate
xmpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xmpb y   b mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xmna y   a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnb y   b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends pisco_flip_nor2
