PISCO phase bench: gaps, track margins, shortest pulse and the rest state of pisco_phase
* supplies
* bench-only sources: the phase generator and its loads on separate 1 ohm feeds from one
* source, which ramps as the bench fixture's supply
Vsup vdd_src 0 pwl(0 0 10u {vdd})
Rsph vdd_src vdd_ph 1
Rssw vdd_src vdd_sw 1

* reference
* vdd/2 from the chip's buffer, 50 ohm and 100 pF
Vref vref_src 0 pwl(0 0 10u {vdd/2})
Rref vref_src vref 50
Cref vref 0 100p

* clock
* 100 kHz, 50 %, high = reset, 2 ns edges behind 1 kohm: rises at n x 10 us, falls at
* n x 10 us + 5 us
Vclk clk_src 0 pulse(0 {vdd} 0 2n 2n 4.998u 10u)
Rclk clk_src clk 1k

* enable
* a bench-only source behind 1 kohm with 2 ns edges, high with the supply; eight sleeps,
* each edge placed against a clk edge (offsets between the edges' starts; both cross
* vdd/2 1 ns after their start)
* sleep 1: falls 3 ns after clk falls (25 us), rises 3 ns before clk rises (40 us)
* sleep 2: falls 8 ns after clk falls (45 us), rises 3 ns after clk rises (50 us)
* sleep 3: falls 14 ns after clk falls (65 us), rises 3 ns before clk falls (75 us)
* sleep 4: falls 1 ns after clk falls (85 us), rises inside that integrate
* sleep 5: falls 3 ns after clk rises (100 us), rises 3 ns after clk falls (105 us)
* sleep 6: falls 3 ns before clk rises (120 us), rises inside that reset
* sleep 7: falls 3 ns before clk falls (135 us), rises with clk's rise (140 us)
* sleep 8: falls inside an integrate (157.5 us), rises inside a reset (162.5 us)
Ven en_src 0 pwl(0 0 10u {vdd}
+ 25.003u {vdd} 25.005u 0 39.997u 0 39.999u {vdd}
+ 45.008u {vdd} 45.010u 0 50.003u 0 50.005u {vdd}
+ 65.014u {vdd} 65.016u 0 74.997u 0 74.999u {vdd}
+ 85.001u {vdd} 85.003u 0 87.5u 0 87.502u {vdd}
+ 100.003u {vdd} 100.005u 0 105.003u 0 105.005u {vdd}
+ 119.997u {vdd} 119.999u 0 122.5u 0 122.502u {vdd}
+ 134.997u {vdd} 134.999u 0 140u 0 140.002u {vdd}
+ 157.5u {vdd} 157.502u 0 162.5u 0 162.502u {vdd})
Ren en_src enable 1k

* block under test
xphase clk enable phr phrb phe pheb phi phib trk slp slpb vdd_ph 0 pisco_phase

* flips and trim arrays, both sides as in pisco_chan
* the OTA is not in this bench: its outputs are held at vref through 1 kohm
Rop outp vref 1k
Ron outn vref 1k
* photodiode and dummy: 10 pF and 10 Gohm each
Cpd pd 0 10p
Rpd pd 0 10g
Cdmy dmy 0 10p
Rdmy dmy 0 10g
* tester's current sink: 4 uA with 10 Mohm and 2 pF; test_en low through 1 kohm
Iitest itest 0 pwl(0 0 10u 4u)
Ritest itest 0 10meg
Citest itest 0 2p
Rten test_en 0 1k
* the test cell's regulation amplifier: its load gate (vbp port) on the flips' own
* supply, which turns the amplifier off; this bench uses the flips as switch loads only
* trim code 15 through 1 kohm
Vb1 b_hi 0 pwl(0 0 10u {vdd})
Rb4 trim4 0 1k
Rb3 b_hi trim3 1k
Rb2 b_hi trim2 1k
Rb1 b_hi trim1 1k
Rb0 b_hi trim0 1k
xflipn pd outp pa_n pb_n vref itest test_en vdd_sw phr phrb phe pheb phi phib vdd_sw 0 pisco_flip
xtrimdec trim4 trim3 trim2 trim1 trim0 on4 on3 on2 on1 on0 on4_b on3_b on2_b on1_b on0_b vdd_sw 0 pisco_trimdec
xtrimn pa_n pb_n vref on4 on3 on2 on1 on0 on4_b on3_b on2_b on1_b on0_b vdd_sw 0 pisco_trimcap
xflipp dmy outn pa_p pb_p vref vref 0 vdd_sw phr phrb phe pheb phi phib vdd_sw 0 pisco_flip
xtrimp pa_p pb_p vref on4 on3 on2 on1 on0 on4_b on3_b on2_b on1_b on0_b vdd_sw 0 pisco_trimcap

* the CMFB on phr, phrb, phi, phib as in pisco_chan, on the switches' supply
Vcmb vcm_src 0 pwl(0 0 10u 0.6)
Rvcmfb vcm_src vcmfb 1k
Rvbnref vcm_src vbn_ref 1k
xcmfb outp outn vref vbn_ref vcmfb phr phrb phi phib vdd_sw 0 pisco_cmfb
* the top level's estimated phase-line wires (as in pisco_chan)
Cw_ph  phr  0 30f
Cw_phb phrb 0 30f
Cw_pe  phe  0 20f
Cw_peb pheb 0 20f
Cw_pi  phi  0 30f
Cw_pib phib 0 30f

* sleep-line loads as in pisco_chan
* the bias block's sleep gates are a pisco_bias instance, fed 10 uA into ibias from a
* bench-only source through a mirror of kit devices on its own supply, as the
* fixture's (an opened pin rises only to that supply); its bias lines drive nothing
* here, and its vbn_ref is its own node, apart from the CMFB's held one above
Vibsup vdd_ib 0 pwl(0 0 10u {vdd})
Iibref ib_d 0 pwl(0 0 10u 10u)
xibd ib_d ib_d vdd_ib vdd_ib sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xibo ibias ib_d vdd_ib vdd_ib sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
Rib ibias 0 10meg
Cib ibias 0 1p
xbias ibias vbp vbpc vbnc vbn_bias slp slpb vdd_sw 0 pisco_bias
* the output hold on the bench's outputs
xhold outp outn vref slp slpb vdd_sw 0 pisco_hold
* the top level's estimated sleep-line wires (as in pisco_chan)
Cw_slp  slp  0 20f
Cw_slpb slpb 0 20f

* ADC track switches
* as in the bench fixture, on their own supply
Vadc vdda 0 pwl(0 0 10u {vdd})
xadc_ip trk_b trk vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xadc_in trk_b trk 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xadc_snp outp trk adcp 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xadc_spp outp trk_b adcp vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xadc_snn outn trk adcn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xadc_spn outn trk_b adcn vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2 x 1.0 pF: (22.2 + 0.15)^2 um2 x 2 fF/um2 each at the nominal corner
xadc_cp1 adcp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xadc_cp2 adcp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xadc_cn1 adcn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xadc_cn2 adcn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
* trk pin wire at the top level, about 100 um
Cw_trk trk 0 10f

* run
* 100 ns steps at most: the edges set their own steps (notes/phase-bench-time.md);
* reltol 3e-4: at the default 1e-3 the same gap read 4.46 to 5.27 ns from edge to edge
* at tt (notes/phase-bench-edge-noise.md). The figures and the rest-state checks are
* benches/phase_post.py's, from phase.dat
.option reltol=3e-4
.save v(vdd_src) v(clk) v(enable) v(phe) v(pheb) v(phr) v(phrb) v(phi) v(phib) v(trk) v(slp) v(slpb)
.tran 50p 180.2u 0 100n uic

.control
set noaskquit
run
wrdata phase.dat v(vdd_src) v(clk) v(enable) v(phe) v(pheb) v(phr) v(phrb) v(phi) v(phib)
+ v(trk) v(slp) v(slpb)
.endc
.end
