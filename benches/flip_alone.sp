PISCO flip network alone: the test path's current gain
* supplies; `in` held at vref - 70 mV (a 4 pC window's summing node), `out` at vref + 0.5 V
Vsup vdd 0 {vdd}
Vref vref_src 0 {vdd/2}
Rref vref_src vref 50
Cref vref 0 100p
Ein in_src 0 vref 0 1
Vin in_src in_hold -0.07
Rin in_hold in 1
Eout out_src 0 vref 0 1
Vout out_src out_hold 0.5
Rout out_hold out 1

* bench bias replica: vbp from a copy of the bias block's source device
Ipb vbp 0 5u
xrps vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* integrate phase held at DC, test_en high, so that the test cell steers the tester's
* current onto `in`
Vphr phr_src 0 0
Vphrb phrb_src 0 {vdd}
Vphe phe_src 0 0
Vpheb pheb_src 0 {vdd}
Vphi phi_src 0 {vdd}
Vphib phib_src 0 0
Vten ten_src 0 {vdd}
Rphr phr_src phr 500
Rphrb phrb_src phrb 500
Rphe phe_src phe 500
Rpheb pheb_src pheb 500
Rphi phi_src phi 500
Rphib phib_src phib 500
Rten ten_src ten 1k

xflip in out pa pb vref itest ten vbp phr phrb phe pheb phi phib vdd 0 pisco_flip
* tester: current sink with 10 Mohm and 2 pF
Iitest itest 0 0
Ritest itest 0 10meg
Citest itest 0 2p

.control
* the tester sinks 0 and then 4 uA
op
let i0 = i(vin)
let v0 = v(itest)
set i0v = "$&i0"
set v0v = "$&v0"
alter Iitest dc = 4u
op
let i1 = i(vin)
let v1 = v(itest)
* test_gain_err_pct: (i(in) at 4 uA - i(in) at 0 uA) / 4 uA - 1, the charge that the test
* path delivers to `in` against what the tester draws, after the 0 pC reading has taken
* out the standing current; no figure when less than half the current arrives
let gerr = ((i1 - $i0v)/4e-6 - 1)*100
echo "info: i(in) $i0v A at 0 uA, $&i1 A at 4 uA; itest $v0v V, $&v1 V; tsum $&v(xflip.tsum) V"
if abs(gerr) > 50
  echo "ERROR: the test path passes $&gerr % off the tester's current: dead; no figure"
else
  echo "test_gain_err_pct = $&gerr"
end
.endc
.end
