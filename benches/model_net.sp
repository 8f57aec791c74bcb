PISCO model bench, feedback network: Cint and its switches at every code, both ranges, the test path
* supplies, reference and the bias block (10 uA into ibias behind 10 Mohm and 1 pF)
Vsup vdd 0 {vdd}
Vref vref_src 0 {vdd/2}
Rref vref_src vref 50
Cref vref 0 100p
Iib 0 ibias 10u
Rib ibias 0 10meg
Cib ibias 0 1p
xbias ibias vbp vbpc vbnc vbn_ref slp slpb vdd 0 pisco_bias

* phases: integrate (clock low); both sides' pisco_flip, pisco_trimcap, pisco_range and
* bank 2 below as pisco_chan wires them
Vclk clk_src 0 0
Rclk clk_src clk 1k
xphase clk vdd phr phrb phe pheb phi phib trk slp slpb vdd 0 pisco_phase

* code bits behind 1 kohm, set by the loop
Vb4 b4_src 0 dc 0
Vb3 b3_src 0 dc 0
Vb2 b2_src 0 dc 0
Vb1 b1_src 0 dc 0
Vb0 b0_src 0 dc 0
Rb4 b4_src trim4 1k
Rb3 b3_src trim3 1k
Rb2 b2_src trim2 1k
Rb1 b1_src trim1 1k
Rb0 b0_src trim0 1k
Vten ten_src 0 dc 0
Rten ten_src test_en 1k
* range behind 1 kohm, set by the loop
Vrange range_src 0 dc 0
Rrange range_src range 1k
cw_range range 0 20f
* the trim code's bit lines to the four banks, and their wire estimates, as in pisco_chan
xtrimdec trim4 trim3 trim2 trim1 trim0 on4 on3 on2 on1 on0 on4_b on3_b on2_b on1_b on0_b vdd 0 pisco_trimdec
cw_on4 on4 0 20f
cw_on3 on3 0 20f
cw_on2 on2 0 20f
cw_on1 on1 0 20f
cw_on0 on0 0 20f
cw_on4_b on4_b 0 20f
cw_on3_b on3_b 0 20f
cw_on2_b on2_b 0 20f
cw_on1_b on1_b 0 20f
cw_on0_b on0_b 0 20f

* side N (photodiode): held `in` and `out`, AC magnitudes set by the loop; the fixture's
* photodiode and tester source (benches/pisco_tb.inc) and the wire estimates of
* cells/pisco_chan.spice
Vin_n in_n_h 0 dc {vdd/2} ac 0
Rin_n in_n_h in_n 1m
Vout_n out_n_h 0 dc {vdd/2} ac 0
Rout_n out_n_h out_n 1m
Cpd in_n 0 10p
Rpd in_n 0 10g
cw_in_n in_n 0 8f
cw_out_n out_n 0 25f
Iitest itest 0 dc 0
Ritest itest 0 10meg
Citest itest 0 2p
xflipn in_n out_n pa_n pb_n vref itest test_en vbp phr phrb phe pheb phi phib vdd 0 pisco_flip
xtrimn pa_n pb_n vref on4 on3 on2 on1 on0 on4_b on3_b on2_b on1_b on0_b vdd 0 pisco_trimcap
xrngn pa_n pb_n pa2_n pb2_n vref range vdd 0 pisco_range
xtrim2n pa2_n pb2_n vref on4 on3 on2 on1 on0 on4_b on3_b on2_b on1_b on0_b vdd 0 pisco_trimcap
cw_pa_n pa_n 0 10f
cw_pb_n pb_n 0 10f
cw_pa2_n pa2_n 0 5f
cw_pb2_n pb2_n 0 5f

* side P (dummy)
Vin_p in_p_h 0 dc {vdd/2} ac 0
Rin_p in_p_h in_p 1m
Vout_p out_p_h 0 dc {vdd/2} ac 0
Rout_p out_p_h out_p 1m
Cdmy in_p 0 10p
Rdmy in_p 0 10g
cw_in_p in_p 0 8f
cw_out_p out_p 0 25f
xflipp in_p out_p pa_p pb_p vref vref 0 vdd phr phrb phe pheb phi phib vdd 0 pisco_flip
xtrimp pa_p pb_p vref on4 on3 on2 on1 on0 on4_b on3_b on2_b on1_b on0_b vdd 0 pisco_trimcap
xrngp pa_p pb_p pa2_p pb2_p vref range vdd 0 pisco_range
xtrim2p pa2_p pb2_p vref on4 on3 on2 on1 on0 on4_b on3_b on2_b on1_b on0_b vdd 0 pisco_trimcap
cw_pa_p pa_p 0 10f
cw_pb_p pb_p 0 10f
cw_pa2_p pa2_p 0 5f
cw_pb2_p pb2_p 0 5f

* the ac runs' operating points fall back on gmin stepping (118 of 131 at tt): noopiter
* starts there, without the Newton attempt that fails first (tt: net.dat and net_high.dat
* identical, test.dat within 1e-7, in 109 s of CPU instead of 187 s)
.option noopiter

* run by benches/model_bench.py, which includes the corner's header and the cells
.control
set wr_singlescale
set numdgt=10
op
let vsup = v(vdd)
* the phases must hold integrate with the generator awake (its rest latch holds either
* state with clk at DC): phi high, phr, phe and slp low
let phase_off = abs(v(phi) - v(vdd)) + v(phr) + v(phe) + v(slp)
if phase_off > 0.1
  echo "ERROR: the phase generator does not hold integrate (phases $&phase_off V off their levels, at rest?)"
  quit 1
end
set vsupv = "$&vsup"
* loop state in variables: each op and ac run starts a new plot, without the old vectors;
* range low to net.dat, bank 2 parked on vref, then range high to net_high.dat
foreach rangev 0 1
  let lev = $rangev*$vsupv
  set levv = "$&lev"
  alter vrange dc = $levv
  set k = 0
  repeat 32
    let rest = $k
    let w = 16
    let n = 4
    while n >= 0
      let bit = floor(rest/w)
      let rest = rest - bit*w
      let lev = bit*$vsupv
      set levv = "$&lev"
      set nv = "$&n"
      alter vb$nv dc = $levv
      let w = w/2
      let n = n - 1
    end
    * each ac run finds its operating point at the code's levels first
    * cf = Im(I into the `in` source) / (2 pi f) with both outputs driven by 1 V and `in`
    * held: the charge that crosses from `out` to `in`, Cint and the flip's stray across it
    alter @Vout_n[acmag] = 1
    alter @Vout_p[acmag] = 1
    alter @Vin_n[acmag] = 0
    alter @Vin_p[acmag] = 0
    ac lin 1 100k 100k
    let cf_n = imag(i(Vin_n))/(2*pi*real(frequency))
    let cf_p = imag(i(Vin_p))/(2*pi*real(frequency))
    set cfnv = "$&cf_n"
    set cfpv = "$&cf_p"
    * cin = Im(I out of the `in` source) / (2 pi f) with `in` driven and the outputs held:
    * the summing node's whole capacitance, Cint, the off units parked on vref, the switches,
    * the photodiode and the wire (not the OTA's input: benches/model_ota.sp reads it)
    alter @Vout_n[acmag] = 0
    alter @Vout_p[acmag] = 0
    alter @Vin_n[acmag] = 1
    alter @Vin_p[acmag] = 1
    ac lin 1 100k 100k
    let cin_n = -imag(i(Vin_n))/(2*pi*real(frequency))
    let cin_p = -imag(i(Vin_p))/(2*pi*real(frequency))
    let cf_n = $cfnv
    let cf_p = $cfpv
    let code = $k
    if $rangev = 0
      wrdata net.dat code cf_n cf_p cin_n cin_p
    else
      wrdata net_high.dat code cf_n cf_p cin_n cin_p
    end
    set appendwrite
    let kn = $k + 1
    set k = "$&kn"
  end
  unset appendwrite
end

* test path, range low, code 15 = 01111, test_en high, `in` at vref - 70 mV (the summing
* node in a 4 pC window), `out` at vref + 0.5 V: the current the `in` source delivers with
* the tester's sink at 0 (i0, the cell's standing current) and at 4 uA (i4), to test.dat
alter vrange dc = 0
alter vb4 dc = 0
alter vb3 dc = $vsupv
alter vb2 dc = $vsupv
alter vb1 dc = $vsupv
alter vb0 dc = $vsupv
alter Vten dc = $vsupv
let vin = $vsupv/2 - 0.07
let vout = $vsupv/2 + 0.5
set vinv = "$&vin"
set voutv = "$&vout"
alter Vin_n dc = $vinv
alter Vout_n dc = $voutv
op
let i0 = -i(Vin_n)
set i0v = "$&i0"
alter Iitest dc = 4u
op
let i4 = -i(Vin_n)
let i0 = $i0v
echo "info: test path: itest $&v(itest) V, tsum $&v(xflipn.tsum) V"
wrdata test.dat i0 i4
.endc
.end
