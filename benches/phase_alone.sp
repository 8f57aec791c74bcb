PISCO phase generator alone: gaps, track margins and shortest pulse into kit capacitors
* supplies
* bench-only source, ramped as the channel's phase bench
Vsup vdd 0 pwl(0 0 10u {vdd})

* clock
* 100 kHz, 50 %, high = reset, 2 ns edges behind 1 kohm, as benches/phase.sp
Vclk clk_src 0 pulse(0 {vdd} 0 2n 2n 4.998u 10u)
Rclk clk_src clk 1k

* enable
* a bench-only source behind 1 kohm with 2 ns edges: the eight sleeps of benches/phase.sp,
* each edge placed against a clk edge, so that benches/phase_post.py checks the rest state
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
xphase clk enable phr phrb phe pheb phi phib trk slp slpb vdd 0 pisco_phase

* line loads
* each line's switch gates in the channel (cells/pisco_flip.spice twice, pisco_cmfb.spice,
* pisco_bias.spice, pisco_hold.spice), at the charge that a full-swing gate edge puts on
* a kit switch with its source and drain at vdd/2, divided by vdd (0.84 fF/um of nfet,
* 0.62 fF/um of pfet at L = 0.15 um, tt: a 10 um nfet and pfet in ngspice, each gate
* ramped 0 to 1.8 V in 1 ns), plus the capacitance that make pex puts on the line in the
* drawn flips and CMFB and the channel's estimated top-level wire (20 to 30 fF, as
* benches/phase.sp), rounded up by about a tenth. MIMs to ground: (w + 0.15)^2 um2 x
* 2 fF/um2 at the nominal corner
* phr: two flips' 120 um of nfet and the CMFB's 4 um, 205 fF; wiring 68 fF: 0.3 pF
xcl_phr phr 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
* phrb: 124 um of pfet, 77 fF; wiring 63 fF: 0.15 pF
xcl_phrb phrb 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
* phe: 80 um of nfet, 67 fF; wiring 29 fF: 0.1 pF
xcl_phe phe 0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
* pheb: 40 um of pfet, 25 fF; wiring 28 fF: 0.06 pF
xcl_pheb pheb 0 sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
* phi: 404 um of nfet, 339 fF; wiring 83 fF: 0.45 pF
xcl_phi phi 0 sky130_fd_pr__cap_mim_m3_1 w=14.85 l=14.85
* phib: 444 um of pfet, 275 fF; wiring 86 fF: 0.4 pF
xcl_phib phib 0 sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* slp: the hold's 8 um and the bias block's 0.84 um of nfet, its 4 um pfet at L = 0.5 um
* (about 3.3 times the charge a um), 16 fF; 20 fF of wire: 0.04 pF
xcl_slp slp 0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
* slpb: the hold's 16 um and 1.68 um of pfet, 4.4 um of nfet at L = 0.5 um, 23 fF; 20 fF
* of wire: 0.05 pF
xcl_slpb slpb 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
* trk: the ADC's track switches and their inverter, 5 um of nfet and 2 um of pfet, 5 fF;
* 10 fF of pin wire: 0.02 pF
xcl_trk trk 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* run
* as benches/phase.sp: 100 ns steps at most, reltol 3e-4 (notes/phase-bench-edge-noise.md);
* the figures and the rest-state checks are benches/phase_post.py's, from phase.dat
.option reltol=3e-4
.save v(vdd) v(clk) v(enable) v(phe) v(pheb) v(phr) v(phrb) v(phi) v(phib) v(trk) v(slp) v(slpb)
.tran 50p 180.2u 0 100n uic

.control
set noaskquit
run
wrdata phase.dat v(vdd) v(clk) v(enable) v(phe) v(pheb) v(phr) v(phrb) v(phi) v(phib)
+ v(trk) v(slp) v(slpb)
.endc
.end
