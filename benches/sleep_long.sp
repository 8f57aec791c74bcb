PISCO sleep_long: a 10 ms sleep, the floating nodes' droop and the wake after it
.param tb_citest=2p
.include cells/pisco_chan.spice
.include benches/pisco_tb.inc
.param tb_ibias_kit=1 tb_settled=1

* sleep
* falls 1.5 us into the integrate of cycle 10, rises inside the reset of cycle 1011
.param tb_en_fall1=106.5u tb_en_rise1=10.112m

* code 15 = 01111
Vb4 b4_src 0 0
Vb3 b3_src 0 {vdd}
Vb2 b2_src 0 {vdd}
Vb1 b1_src 0 {vdd}
Vb0 b0_src 0 {vdd}

* light
* the largest ambient throughout, as the sleep bench
Iamb pd 0 dc 0.8u
Vten ten_src 0 0
Iitest itest 0 0

* Gear integration, tolerance and step bound as the sleep bench: with steps up to 1 us
* the rest latch read as waking at the clk fall after enable rose (notes/sleep-long-cm-droop.md)
.option method=gear reltol=1e-4
.save v(outp) v(outn) v(vref) i(vsup) i(vibias) v(xchan.slp) v(trk) v(ibias) v(xchan.vcmfb) v(xchan.vbn_ref)
.control
tran 5n 10.15m 0 250n
wrdata sleep_long.dat v(outp) v(outn) v(vref) i(vsup) i(vibias) v(xchan.slp) v(trk) v(ibias) v(xchan.vcmfb) v(xchan.vbn_ref)
.endc
.end
