PISCO chan: the whole channel from a supply ramp: full scale, supply current, start-up, zero
.param tb_citest=2p
.include cells/pisco_chan.spice
.include benches/pisco_tb.inc
* Gear integration: the trapezoidal rule rings point to point (-/+1.6 mV) on the
* switched-capacitor nodes after each edge (notes/bench-trap-ringing.md)
.option method=gear

* code 15 = 01111
Vb4 b4_src 0 0
Vb3 b3_src 0 {vdd}
Vb2 b2_src 0 {vdd}
Vb1 b1_src 0 {vdd}
Vb0 b0_src 0 {vdd}

* light: 30 warm-up cycles at code 15 in the dark, then the cycles that
* benches/chan_post.py reads; 1 us pulses ending 1 us before clk rises, 10 ns edges,
* area exactly I x 1 us;
* cycle 30: 0 pC, 31: 4 pC, 32: 2 pC, 33: test_en high for 1 us with no tester current,
* 34: settles on the ambient, 35: ambient alone, 36: ambient and 2 pC
Ipd pd 0 pwl(0 0 318u 0 318.01u 4u 319u 4u 319.01u 0
+ 328u 0 328.01u 2u 329u 2u 329.01u 0
+ 368u 0 368.01u 2u 369u 2u 369.01u 0)
* ambient light, 0.2 uA (1 pC over an integrate), steady from the start of cycle 34's reset
Iamb pd 0 pwl(0 0 340u 0 340.01u 0.2u)
Vten ten_src 0 pwl(0 0 338u 0 338.002u {vdd} 339u {vdd} 339.002u 0)
Iitest itest 0 0

* from the supply ramp with empty CMFB capacitors (start-up is measured)
.tran 5n 370u 0 250n uic
.save v(outp) v(outn) v(vref) i(vsup)
.control
run
wrdata chan.dat v(outp) v(outn) v(vref) i(vsup)
.endc
.end
