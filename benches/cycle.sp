PISCO cycle: residual offset, settling and output common mode around a full-scale cycle
* Two runs in one deck (one mismatch sample throughout):
*  run 1: 6 warm-up cycles, then 0 pC (cycle 6) and 2 pC (cycle 7) at code 15; the
*         full-scale charge is 2 pC x 1.0 V / (vout7 - vout6), so that the measured
*         cycle reaches 1.0 V at this corner (R8). Half scale keeps the reading
*         linear where 4 pC at code 15 would drive the outputs past their range
*         (cap low at 1.62 V gives 1.14 V); the common mode still settling there
*         moves it by about 0.5 % (swing_v shows the swing reached), and a short
*         run keeps the 40 mismatch runs cheap;
*  run 2: 30 warm-up cycles from the ramp, cycle 30 at full scale, cycle 31 at 0 pC.
* Figures (post: benches/cycle_post.py, which reads cycle.dat of run 2):
*   vos_mv   vout at the end of the 0 pC integrate (cycle 31), mV
*   ts_us    the longer settling of two edges, from the clk edge to the last entry
*            into -/+1 mV of vout at the end of that phase: the reset after full
*            scale (clk rises at 310 us) and the flip into the 0 pC cycle while the
*            ADC's capacitors still hold full scale (clk falls at 315 us)
*   cm_mv    the larger-magnitude signed (outp+outn)/2 - vref at the ends of the
*            phases of cycles 30 and 31, mV
*   swing_v  vout(full scale) - vout(0 pC): the swing the measured cycle reached
.param tb_citest=2p
.param iq1=2u ifs=4u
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

* light: 1 us pulses ending 1 us before clk rises, area exactly I x 1 us
Ipd1 pd 0 pwl(0 0 78u 0 78.01u {iq1} 79u {iq1} 79.01u 0)
Ipd2 pd 0 pwl(0 0 308u 0 308.01u {ifs} 309u {ifs} 309.01u 0)
Vten ten_src 0 0

* time grid (bench only, drives nothing but its resistor): edges every 20 ns over the
* 2.1 us from 0.1 us before each measured edge (reset at 310 us, flip at 315 us), where
* the settling row's 1.5 us lies; elsewhere steps up to 250 ns
Vgrid1 grid1 0 pulse(0 1 309.9u 1n 1n 19n 40n 53)
Rgrid1 grid1 0 1meg
Vgrid2 grid2 0 pulse(0 1 314.9u 1n 1n 19n 40n 53)
Rgrid2 grid2 0 1meg
Iitest itest 0 0

.save v(outp) v(outn) v(vref)
.control
tran 5n 80u 0 250n uic
let vd1 = v(outp) - v(outn)
meas tran vz1 find vd1 at=69.995u
meas tran vf1 find vd1 at=79.995u
let gain1 = vf1 - vz1
if gain1 < 0.1
  echo "cycle: the channel gives $&gain1 V for 2 pC in run 1; no full-scale scaling from a dead channel"
  quit 1
end
let ifs_new = 2u * 1.0 / gain1
echo "half_run1_v = $&gain1"
alterparam iq1 = 0
alterparam ifs = $&ifs_new
reset
tran 5n 320u 0 250n uic
wrdata cycle.dat v(outp) v(outn) v(vref)
.endc
.end
