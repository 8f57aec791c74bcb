PISCO cycle: residual offset, settling and output common mode around a full-scale cycle
.param tb_citest=2p
.include cells/pisco_chan.spice
.include benches/pisco_tb.inc
* half scale and full scale, 2 and 4 pC in range low, 4 and 8 pC in range high (range, a
* row's `at`, 0 unless set)
.param iq1={2u*(1+range)} ifs={4u*(1+range)}
* one mismatch sample, two runs from the settled channel (benches/pisco_tb.inc): run 1
* scales the full-scale charge to 1.0 V at this corner (R8), benches/cycle_post.py reads
* run 2
.param tb_settled=1
* Gear integration: the trapezoidal rule rings point to point (-/+1.6 mV) on the
* switched-capacitor nodes after each edge (notes/bench-trap-ringing.md); reltol 1e-4:
* at 1e-3 the common mode stepped by 0.13 mV in a warm-up cycle (notes/ci-cm-steps.md)
.option method=gear reltol=1e-4

* code 15 = 01111
Vb4 b4_src 0 0
Vb3 b3_src 0 {vdd}
Vb2 b2_src 0 {vdd}
Vb1 b1_src 0 {vdd}
Vb0 b0_src 0 {vdd}

* light: 1 us pulses ending 1 us before clk rises, area exactly I x 1 us
* run 1: 0 pC in cycle 0, iq1 x 1 us in cycle 1; run 2: six warm-up cycles, ifs x 1 us
* in cycle 6, 0 pC in cycle 7
Ipd1 pd 0 pwl(0 0 18u 0 18.01u {iq1} 19u {iq1} 19.01u 0)
Ipd2 pd 0 pwl(0 0 68u 0 68.01u {ifs} 69u {ifs} 69.01u 0)
* run 1's current, read back by the control block as a voltage (bench only, loads nothing)
Vq1 q1 0 {iq1}
Rq1 q1 0 1meg
Vten ten_src 0 0

* time grid (bench only, drives nothing but its resistor): edges every 20 ns over the
* 2.1 us from 0.1 us before each measured edge (reset at 70 us, flip at 75 us), where
* the settling row's 1.5 us lies; elsewhere steps up to 250 ns
Vgrid1 grid1 0 pulse(0 1 69.9u 1n 1n 19n 40n 53)
Rgrid1 grid1 0 1meg
Vgrid2 grid2 0 pulse(0 1 74.9u 1n 1n 19n 40n 53)
Rgrid2 grid2 0 1meg
Iitest itest 0 0

.save v(outp) v(outn) v(vref) v(q1)
.control
tran 5n 20u 0 250n
let vd1 = v(outp) - v(outn)
meas tran vz1 find vd1 at=9.995u
meas tran vf1 find vd1 at=19.995u
* half_run1_v: vout of the iq1 cycle less that of the 0 pC cycle; half scale keeps the
* reading linear where 4 pC at code 15 would drive the outputs past their range (cap
* low at 1.62 V gives 1.14 V)
let gain1 = vf1 - vz1
if gain1 < 0.1
  echo "cycle: the channel gives $&gain1 V for half scale in run 1; no full-scale scaling from a dead channel"
  quit 1
end
meas tran iq1_a find v(q1) at=1u
let ifs_new = iq1_a * 1.0 / gain1
echo "half_run1_v = $&gain1"
alterparam iq1 = 0
alterparam ifs = $&ifs_new
reset
tran 5n 80u 0 250n
wrdata cycle.dat v(outp) v(outn) v(vref)
.endc
.end
