PISCO pd_max: the largest photodiode current that the channel follows, full scale in ever shorter pulses
.param tb_citest=2p
.include cells/pisco_chan.spice
.include benches/pisco_tb.inc
* from the settled channel, six warm-up cycles
.param tb_settled=1
.option method=gear reltol=1e-4

* code 15 = 01111
Vb4 b4_src 0 0
Vb3 b3_src 0 {vdd}
Vb2 b2_src 0 {vdd}
Vb1 b1_src 0 {vdd}
Vb0 b0_src 0 {vdd}

* light
* a 0 pC cycle (6), then full scale q_fs (4 or 8 pC: range, a row's `at` or --at, 0 unless
* set) in cycles 7 to 10 in pulses of 1000, 500, 250 and 125 ns, each ending 1 us before
* clk rises (79, 89, 99 and 109 us), 10 ns edges centred on its start and end, so its
* area is exactly q_fs; benches/pd_max_post.py compares each reading with the 1 us pulse's
.param q_fs={4p*(1+range)}
Ipd1 pd 0 pwl(0 0 77.995u 0 78.005u {q_fs/1000n} 78.995u {q_fs/1000n} 79.005u 0)
Ipd2 pd 0 pwl(0 0 88.495u 0 88.505u {q_fs/500n} 88.995u {q_fs/500n} 89.005u 0)
Ipd3 pd 0 pwl(0 0 98.745u 0 98.755u {q_fs/250n} 98.995u {q_fs/250n} 99.005u 0)
Ipd4 pd 0 pwl(0 0 108.87u 0 108.88u {q_fs/125n} 108.995u {q_fs/125n} 109.005u 0)
* the full-scale charge, read back by the post as a voltage (bench only, loads nothing)
Vqfs qfs 0 {q_fs}
Rqfs qfs 0 1meg
Vten ten_src 0 0
Iitest itest 0 0

.save v(outp) v(outn) v(vref) v(pd) v(qfs)
.control
tran 5n 110u 0 50n
wrdata pd_max.dat v(outp) v(outn) v(vref) v(pd) v(qfs)
.endc
.end
