* PISCO bench fixture: the chip around one channel (the deck sets tb_citest before it)
* bench-only ideal elements: supplies, reference, current sources, the photodiode's and
* dummy's 10 pF and leakage, the source impedances and the settle servo

* set by a deck after this file, where the last .param of a name wins: the clock's DC
* level and the diodes' leakage for .op, .ac and .noise; tb_settled (the settle servo)
.param tb_clk_dc=0 tb_rleak=10g tb_settled=0

* supply: ramps from zero over one clock period (flat when settled), 1 ohm of package and wiring
Vsup vdd_src 0 dc {vdd} pwl(0 {vdd*tb_settled} 10u {vdd})
Rsup vdd_src vdd 1

* reference: vdd/2 from the chip's buffer, 50 ohm and 100 pF
Vref vref_src 0 dc {vdd/2} pwl(0 {vdd/2*tb_settled} 10u {vdd/2})
Rref vref_src vref 50
Cref vref 0 100p

* bias current: 10 uA into the ibias pin, 10 Mohm and 1 pF source. tb_ibias_kit=1 (set
* by the deck after this file) moves the 10 uA to a mirror of kit devices on its own
* supply, whose compliance ends at that supply; Vibias reads the pin's current
.param tb_ibias_kit=0
Iib 0 ib_src dc {10u*(1-tb_ibias_kit)} pwl(0 {10u*(1-tb_ibias_kit)*tb_settled} 10u {10u*(1-tb_ibias_kit)})
Vibsup vdd_ib 0 dc {vdd} pwl(0 {vdd*tb_settled} 10u {vdd})
Iibref ib_d 0 dc {10u*tb_ibias_kit} pwl(0 {10u*tb_ibias_kit*tb_settled} 10u {10u*tb_ibias_kit})
xibd ib_d ib_d vdd_ib vdd_ib sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xibo ib_src ib_d vdd_ib vdd_ib sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
Rib ib_src 0 10meg
Cib ib_src 0 1p
Vibias ib_src ibias 0

* clock: 100 kHz, high (reset) from 10n to 10n+5 us, n = 0, 1, 2 ...; 2 ns edges behind
* 1 kohm; when settled it starts high instead of rising over the first 2 ns, its DC value
* high too
Vclk clk_src 0 dc {tb_clk_dc*(1-tb_settled) + vdd*tb_settled}
+ pulse({vdd*tb_settled} {vdd*(1-tb_settled)} {5u*tb_settled} 2n 2n 4.998u 10u)
Rclk clk_src clk 1k

* enable behind 1 kohm: high with the supply; a deck may set tb_en_fall1 < tb_en_rise1 <
* tb_en_fall2 ... (after 10 us, after this file) for up to three sleeps
.param tb_en_fall1=1 tb_en_rise1=2 tb_en_fall2=3 tb_en_rise2=4 tb_en_fall3=5 tb_en_rise3=6
Ven en_src 0 dc {vdd} pwl(0 {vdd*tb_settled} 10u {vdd}
+ {tb_en_fall1} {vdd} {tb_en_fall1+2n} 0 {tb_en_rise1} 0 {tb_en_rise1+2n} {vdd}
+ {tb_en_fall2} {vdd} {tb_en_fall2+2n} 0 {tb_en_rise2} 0 {tb_en_rise2+2n} {vdd}
+ {tb_en_fall3} {vdd} {tb_en_fall3+2n} 0 {tb_en_rise3} 0 {tb_en_rise3+2n} {vdd})
Ren en_src enable 1k

* range behind 1 kohm, static: low (4 pC full scale) unless a row's `at` or a deck after
* this file sets range=1 (8 pC); it moves with the supply
.param range=0
Vrange range_src 0 dc {vdd*range} pwl(0 {vdd*range*tb_settled} 10u {vdd*range})
Rrange range_src range 1k

* test_en behind 1 kohm (the deck drives ten_src)
Rten ten_src test_en 1k

* trim code behind 1 kohm (the deck drives b4_src .. b0_src)
Rb4 b4_src trim4 1k
Rb3 b3_src trim3 1k
Rb2 b2_src trim2 1k
Rb1 b1_src trim1 1k
Rb0 b0_src trim0 1k

* tester's current source: 10 Mohm and tb_citest in parallel with the deck's sink
Ritest itest 0 10meg
Citest itest 0 {tb_citest}

* photodiode: 10 pF and 10 Gohm leakage (the deck adds its current); matched dummy
Cpd pd 0 10p
Rpd pd 0 {tb_rleak}
Cdmy dmy 0 10p
Rdmy dmy 0 {tb_rleak}

* the channel
xchan vdd 0 pd dmy outp outn vref ibias clk test_en itest
+ trim4 trim3 trim2 trim1 trim0 trk enable range pisco_chan

* ADC load: a CMOS sampling switch of kit devices and 2 pF MIM per output, tracking
* while trk is high. Its inverter runs from its own supply so that the channel's
* supply current excludes it.
Vadc vdda 0 dc {vdd} pwl(0 {vdd*tb_settled} 10u {vdd})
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

* settle servo: a deck sets tb_settled=1 and runs its transient without uic; supplies are
* flat and clk high from t = 0, this servo sets the CMFB's charge at the operating point
* alone, and the deck checks its last warm-up cycles (pisco_meas.settle_change)
* in reset every node but vcmfb has a DC path; 1 kohm to vbn_ref + (vcm - vref), held
* within 0.2 to 1.2 V, gives Cs the same charge in reset as in integrate, the steady state
Bsettle 0 xchan.vcmfb i = {tb_settled}*(time > 0 ? 0 : (max(0.2, min(1.2, v(xchan.vbn_ref)
+ + (v(outp)+v(outn))/2 - v(vref))) - v(xchan.vcmfb))/1k)
* with clk and enable high the phase generator's rest latch holds either state at DC
* (notes/phase-dc-rest-state.md); this one, at the operating point alone too, starts it
* awake, as a running channel is in reset
Bawake 0 xchan.xphase.awake i = {tb_settled}*(time > 0 ? 0 : ({vdd} - v(xchan.xphase.awake))/1k)
