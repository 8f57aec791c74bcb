PISCO chan: the whole channel from a supply ramp: full scale, supply current, start-up, zero
* Figures (post: benches/chan_post.py, which reads chan.dat):
*   fs_v          vout(4 pC) - vout(0 pC) at the end of integrate, code 15, photodiode path
*   half_v        vout(2 pC) - vout(0 pC), the same cycle pattern
*   zero_mv       vout at the end of the 0 pC integrate, mV
*   idd_ua        mean vdd-pin current over settled cycle 29 plus the ibias input, uA
*   start_cycles  cycles from the ramp until the output common mode stays within
*                 -/+50 mV of vref (sampled at the end of each phase of cycles 0..29)
*   ten_zero_mv   vout of a cycle with test_en toggled and no tester current, against
*                 the 0 pC cycle, mV: the test cell's own standing current (about
*                 0.5 uA) over the 1 us window and no more; a steering switch that
*                 joined pd to vref would read far beyond it (R10)
*   amb_err_pct   2 pC read on top of steady ambient light, against the same 2 pC
*                 without it: (v36 - v35)/(v32 - v30) - 1, in % (R16)
*   amb_v         the ambient charge's own reading, v35 - v30
* Cycles: 0..29 warm-up from the ramp; 30: 0 pC; 31: 4 pC; 32: 2 pC; 33: test_en high
* for 1 us with no tester current; from 340 us on, 0.2 uA of ambient light through
* reset and integrate (1 pC over integrate); 34: settles; 35: ambient alone; 36:
* ambient and 2 pC. Light pulses last 1 us and end 1 us before clk rises (the pd pin
* contract), 10 ns edges, area exactly I x 1 us.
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

Ipd pd 0 pwl(0 0 318u 0 318.01u 4u 319u 4u 319.01u 0
+ 328u 0 328.01u 2u 329u 2u 329.01u 0
+ 368u 0 368.01u 2u 369u 2u 369.01u 0)
* ambient light, steady from the start of cycle 34's reset
Iamb pd 0 pwl(0 0 340u 0 340.01u 0.2u)
Vten ten_src 0 pwl(0 0 338u 0 338.002u {vdd} 339u {vdd} 339.002u 0)
Iitest itest 0 0

.tran 5n 370u 0 250n uic
.save v(outp) v(outn) v(vref) i(vsup)
.control
run
wrdata chan.dat v(outp) v(outn) v(vref) i(vsup)
.endc
.end
