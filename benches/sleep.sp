PISCO sleep: supply current asleep and the cycles to a valid reading after each wake
.param tb_citest=2p
.include cells/pisco_chan.spice
.include benches/pisco_tb.inc
.param tb_ibias_kit=1 tb_settled=1

* sleeps
* each falls 1.5 us into an integrate; rises inside a reset, 0.5 us before clk falls and
* inside an integrate, 50.5 to 58 us later. sleeps (a row's `at`, 3 unless set) = 1 runs
* the first alone and stops after its wake's readings, for the sleep current
.param sleeps=3
.param tb_en_fall1=106.5u tb_en_rise1=162u
.param tb_en_fall2={sleeps==3 ? 206.5u : 3} tb_en_rise2={sleeps==3 ? 264.5u : 4}
.param tb_en_fall3={sleeps==3 ? 306.5u : 5} tb_en_rise3={sleeps==3 ? 357u : 6}
.param tstop={sleeps==3 ? 390u : 200u}

* code 15 = 01111
Vb4 b4_src 0 0
Vb3 b3_src 0 {vdd}
Vb2 b2_src 0 {vdd}
Vb1 b1_src 0 {vdd}
Vb0 b0_src 0 {vdd}

* light
* the largest ambient, throughout: 0.8 uA is the 4 pC full scale over an integrate, so
* every reading is a full-scale one and every reset restores it
Iamb pd 0 dc 0.8u
Vten ten_src 0 0
Iitest itest 0 0

* Gear integration: the trapezoidal rule rings point to point on the switched-capacitor
* nodes after each edge (notes/bench-trap-ringing.md)
.option method=gear reltol=1e-4
.save v(outp) v(outn) v(vref) i(vsup) i(vibias) v(xchan.slp) v(trk) v(ibias)
.tran 5n {tstop} 0 250n
.control
run
wrdata sleep.dat v(outp) v(outn) v(vref) i(vsup) i(vibias) v(xchan.slp) v(trk) v(ibias)
.endc
.end
