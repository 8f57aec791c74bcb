PISCO phase bench: non-overlap gaps and the ADC track margins of pisco_phase
* pisco_phase driven from the bench clock (1 kohm, 2 ns edges, 100 kHz, 50 %) with its
* real loads: both pisco_flip and both pisco_trimcap wired as in pisco_chan, the
* pisco_cmfb, the top level's estimated phase-line wires, and the ADC's track switch
* and 2 pF kit MIM per output as in the bench fixture. The OTA is not in this bench:
* its outputs are held at vref through 1 kohm, and the CMFB's vcmfb and vbn_ref at
* 0.6 V (their settled level, 0.57 to 0.64 V over the corners) through 1 kohm each.
* The supply ramps from zero over the first 10 us with every node at zero; the
* edges measured are clk rising at 30 us (integrate -> reset) and clk falling at
* 35 us (reset -> integrate).
*
* Printed (ns, schematic):
*   gap_ns      the shortest non-overlap gap of either clock edge. A switch's
*               opening time is the later of its phase and complement crossing
*               vdd/2; a closing time is the earlier of the two. At clk falling:
*               phi closing minus phr opening; at clk rising: the earliest of phe
*               and phr closing minus phi opening. gap_ns is the smaller
*               (gap_rise_ns and gap_fall_ns are the two edges apart).
*   early_ns    phe's lead at clk falling: phr's first crossing minus phe's opening
*   trk_lead_ns trk rising through vdd/2 minus phi's closing (clk falling)
*   trk_lag_ns  phi's first opening crossing minus trk falling through vdd/2 (clk rising)
*   skew_ns     the largest |phase - complement| crossing difference of the six edges
* The block's supply current is part of the channel's, which the chan bench measures.
* The deck fails (exit 1, no figures) unless every phase and trk sit at the right
* level in the middle of the reset and integrate phases around the measured edges.

* supplies
* the phase generator and its loads on separate 1 ohm feeds from one source, which
* ramps as the bench fixture's supply
Vsup vdd_src 0 pwl(0 0 10u {vdd})
Rsph vdd_src vdd_ph 1
Rssw vdd_src vdd_sw 1

* reference
* vdd/2 from the chip's buffer, 50 ohm and 100 pF
Vref vref_src 0 pwl(0 0 10u {vdd/2})
Rref vref_src vref 50
Cref vref 0 100p

* clock
* 100 kHz, 50 %, high = reset, 2 ns edges behind 1 kohm
Vclk clk_src 0 pulse(0 {vdd} 0 2n 2n 4.998u 10u)
Rclk clk_src clk 1k

* block under test
xphase clk phr phrb phe pheb phi phib trk vdd_ph 0 pisco_phase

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
xtrimn pa_n pb_n vref trim4 trim3 trim2 trim1 trim0 vdd_sw 0 pisco_trimcap
xflipp dmy outn pa_p pb_p vref vref 0 vdd_sw phr phrb phe pheb phi phib vdd_sw 0 pisco_flip
xtrimp pa_p pb_p vref trim4 trim3 trim2 trim1 trim0 vdd_sw 0 pisco_trimcap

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

.save v(clk) v(phr) v(phrb) v(phe) v(pheb) v(phi) v(phib) v(trk) v(vdd_src)
* 20 ns steps at most: the edges set their own steps, and the gaps agree within
* 0.02 ns with a 2 ns bound (tt and ff_hot, notes/phase-bench-time.md)
.tran 50p 40u 0 20n uic

.control
set noaskquit
run
* supply at the measured cycle, and vdd/2
meas tran vsup find v(vdd_src) at=30u > /dev/null
let vh = vsup/2

* levels
* every phase toggles (mid-integrate 27.5 us and 37.5 us, mid-reset 32.5 us)
let ok = 1
let hi = 0.9*vsup
let lo = 0.1*vsup
* in reset: phr, phe, phib high; phrb, pheb, phi, trk low. In integrate the reverse.
meas tran a_phr  find v(phr)  at=27.5u > /dev/null
meas tran a_phrb find v(phrb) at=27.5u > /dev/null
meas tran a_phe  find v(phe)  at=27.5u > /dev/null
meas tran a_pheb find v(pheb) at=27.5u > /dev/null
meas tran a_phi  find v(phi)  at=27.5u > /dev/null
meas tran a_phib find v(phib) at=27.5u > /dev/null
meas tran a_trk  find v(trk)  at=27.5u > /dev/null
meas tran b_phr  find v(phr)  at=32.5u > /dev/null
meas tran b_phrb find v(phrb) at=32.5u > /dev/null
meas tran b_phe  find v(phe)  at=32.5u > /dev/null
meas tran b_pheb find v(pheb) at=32.5u > /dev/null
meas tran b_phi  find v(phi)  at=32.5u > /dev/null
meas tran b_phib find v(phib) at=32.5u > /dev/null
meas tran b_trk  find v(trk)  at=32.5u > /dev/null
meas tran c_phr  find v(phr)  at=37.5u > /dev/null
meas tran c_phrb find v(phrb) at=37.5u > /dev/null
meas tran c_phe  find v(phe)  at=37.5u > /dev/null
meas tran c_pheb find v(pheb) at=37.5u > /dev/null
meas tran c_phi  find v(phi)  at=37.5u > /dev/null
meas tran c_phib find v(phib) at=37.5u > /dev/null
meas tran c_trk  find v(trk)  at=37.5u > /dev/null
let good_a = (a_phr lt lo) and (a_phe lt lo) and (a_phib lt lo) and (a_phrb gt hi) and (a_pheb gt hi) and (a_phi gt hi) and (a_trk gt hi)
let good_b = (b_phr gt hi) and (b_phe gt hi) and (b_phib gt hi) and (b_phrb lt lo) and (b_pheb lt lo) and (b_phi lt lo) and (b_trk lt lo)
let good_c = (c_phr lt lo) and (c_phe lt lo) and (c_phib lt lo) and (c_phrb gt hi) and (c_pheb gt hi) and (c_phi gt hi) and (c_trk gt hi)
if good_a = 0
  echo "phase: ERROR wrong level in integrate at 27.5 us: phr $&a_phr phrb $&a_phrb phe $&a_phe pheb $&a_pheb phi $&a_phi phib $&a_phib trk $&a_trk"
  let ok = 0
end
if good_b = 0
  echo "phase: ERROR wrong level in reset at 32.5 us: phr $&b_phr phrb $&b_phrb phe $&b_phe pheb $&b_pheb phi $&b_phi phib $&b_phib trk $&b_trk"
  let ok = 0
end
if good_c = 0
  echo "phase: ERROR wrong level in integrate at 37.5 us: phr $&c_phr phrb $&c_phrb phe $&c_phe pheb $&c_pheb phi $&c_phi phib $&c_phib trk $&c_trk"
  let ok = 0
end
if ok = 0
  echo "phase: ERROR the phase generator does not toggle; no figures"
  quit 1
end

* clk rising at 30 us
* trk falls, phi opens, then phe and phr close
meas tran r_trk   when v(trk)=$&vh  fall=1 td=29.9u > /dev/null
meas tran r_phi   when v(phi)=$&vh  fall=1 td=29.9u > /dev/null
meas tran r_phib  when v(phib)=$&vh rise=1 td=29.9u > /dev/null
meas tran r_phe   when v(phe)=$&vh  rise=1 td=29.9u > /dev/null
meas tran r_pheb  when v(pheb)=$&vh fall=1 td=29.9u > /dev/null
meas tran r_phr   when v(phr)=$&vh  rise=1 td=29.9u > /dev/null
meas tran r_phrb  when v(phrb)=$&vh fall=1 td=29.9u > /dev/null
* clk falling at 35 us
* phe opens, phr opens, phi closes, trk rises
meas tran f_phe   when v(phe)=$&vh  fall=1 td=34.9u > /dev/null
meas tran f_pheb  when v(pheb)=$&vh rise=1 td=34.9u > /dev/null
meas tran f_phr   when v(phr)=$&vh  fall=1 td=34.9u > /dev/null
meas tran f_phrb  when v(phrb)=$&vh rise=1 td=34.9u > /dev/null
meas tran f_phi   when v(phi)=$&vh  rise=1 td=34.9u > /dev/null
meas tran f_phib  when v(phib)=$&vh fall=1 td=34.9u > /dev/null
meas tran f_trk   when v(trk)=$&vh  rise=1 td=34.9u > /dev/null

* opening = later crossing of phase and complement, closing = earlier
let r_iopen  = max(r_phi, r_phib)
let r_iopen1 = min(r_phi, r_phib)
let r_close  = min(min(r_phe, r_pheb), min(r_phr, r_phrb))
let f_eopen  = max(f_phe, f_pheb)
let f_ropen  = max(f_phr, f_phrb)
let f_ropen1 = min(f_phr, f_phrb)
let f_iclose = min(f_phi, f_phib)
let f_iclosed = max(f_phi, f_phib)
let gap_r = r_close - r_iopen
let gap_f = f_iclose - f_ropen
let gap = min(gap_r, gap_f)
let early = f_ropen1 - f_eopen
let lead = f_trk - f_iclosed
let lag = r_iopen1 - r_trk
let sk = max(max(max(abs(r_phi-r_phib), abs(r_phe-r_pheb)), max(abs(r_phr-r_phrb), abs(f_phe-f_pheb))), max(abs(f_phr-f_phrb), abs(f_phi-f_phib)))
let gap_ns = gap*1e9
let gap_rise_ns = gap_r*1e9
let gap_fall_ns = gap_f*1e9
let early_ns = early*1e9
let trk_lead_ns = lead*1e9
let trk_lag_ns = lag*1e9
let skew_ns = sk*1e9
echo "gap_ns = $&gap_ns"
echo "gap_rise_ns = $&gap_rise_ns"
echo "gap_fall_ns = $&gap_fall_ns"
echo "early_ns = $&early_ns"
echo "trk_lead_ns = $&trk_lead_ns"
echo "trk_lag_ns = $&trk_lag_ns"
echo "skew_ns = $&skew_ns"
.endc
.end
