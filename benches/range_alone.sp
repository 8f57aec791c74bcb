PISCO range switches alone: plate B gate's resistance over the output's swing, range high
* supplies, vref behind 50 ohm as from the chip's buffer
Vsup vdd 0 {vdd}
Vref vref_src 0 {vdd/2}
Rref vref_src vref 50
Cref vref 0 100p
* range high behind 500 ohm
Vrange range_src 0 {vdd}
Rrange range_src range 500

* bench plates: pb swept over the output's swing in integrate (vref -/+ 0.5 V at 1.62 V:
* 0.31 to 1.31 V), pb2 10 mV under it, so that the gate carries 10 mV over its
* resistance; pa and pa2 at vref
Vpb pb 0 0.81
Epb2 pb2_src 0 pb 0 1
Vpb2 pb2_src pb2 0.01
Epa pa 0 vref 0 1
Epa2 pa2 0 vref 0 1

xrange pa pb pa2 pb2 vref range vdd 0 pisco_range

.control
dc Vpb 0.31 1.31 0.01
* ron_b_ohm: the largest of 10 mV over the current from pb to pb2 over the sweep; no
* figure when the gate passes under 1 uA anywhere (an open gate, range low)
let ib = abs(i(vpb2))
let ibmin = vecmin(ib)
let rb = 0.01/ib
let rbmax = vecmax(rb)
let worst = rb ge rbmax
let vworst = mean(v(pb)*worst)/mean(worst)
if ibmin < 1e-6
  echo "ERROR: the plate B gate passes $&ibmin A: open; no figure"
else
  echo "info: plate B gate at most $&rbmax ohm, at pb = $&vworst V"
  echo "ron_b_ohm = $&rbmax"
end
.endc
.end
