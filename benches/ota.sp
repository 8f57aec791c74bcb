PISCO OTA block bench: open-loop gain, unity-gain frequency, input and output margins
* supplies and references (bench-only ideal sources with their impedances)
Vsup vdd 0 {vdd}
Vref vref_src 0 {vdd/2}
Rref vref_src vref 50
Cref vref 0 100p
Iib 0 ibias 10u
Rib ibias 0 10meg
Cib ibias 0 1p
* bench-only DC search source on the sinks' gates
Vcm vcmfb 0 0.6

xbias ibias vbp vbpc vbnc vbn_ref slp slpb vdd 0 pisco_bias

* instance A: gain, ugf, input margin; open loop, with its next stage of the integrate
* phase as its load
xota inp inn outp outn vcmfb vbp vbpc vbnc vdd 0 pisco_ota
* bench-only DC loop: 1 Tohm from each output to the input that drives it inverting, so
* that its inputs sit at the output common mode; the AC drive below passes 1 F in series,
* so the AC analysis is open loop above 1 Hz
Rfp outp inn 1e12
Rfn outn inp 1e12
* AC drive: 1 F DC block (bench-only) and 1 kohm source impedance per input
Vacp acp 0 dc 0 ac 0.5
Eacn acn 0 acp 0 -1
Cfp acn srcn 1
Cfn acp srcp 1
Rsn srcn inn 1k
Rsp srcp inp 1k
* source model: the photodiode's and the dummy's 10 pF (plain capacitors, as the fixture)
Cpd inn 0 10p
Cdmy inp 0 10p

* next stage of instance A, as in the channel's integrate phase, all kit devices and MIM:
* on each output a pisco_flip with its pisco_trimcap at code 15 (plate B's switch to the
* output and plate A's to `in` closed), both wired as the channel's side P, and bank 2
* parked behind its range switches (range low); the CMFB's Cc
* and the ADC's switch with 2 pF, tracking (trk high in integrate)
* phases: the phase generator with its clock held low (integrate) through 1 kohm
Vclk clk_src 0 0
Rclk clk_src clk 1k
xphase clk vdd phr phrb phe pheb phi phib trk slp slpb vdd 0 pisco_phase
* the summing nodes of the flips: bench-only sources at the inputs' operating level, so
* that Cint loads the output to an AC ground instead of closing the loop
Esum sum 0 icm_b 0 1
* code 15 = 01111, behind 1 kohm
Vb4 b4_src 0 0
Vb1 b1_src 0 {vdd}
Rb4 b4_src trim4 1k
Rb3 b1_src trim3 1k
Rb2 b1_src trim2 1k
Rb1 b1_src trim1 1k
Rb0 b1_src trim0 1k
xtrimdec trim4 trim3 trim2 trim1 trim0 on4 on3 on2 on1 on0 on4_b on3_b on2_b on1_b on0_b vdd 0 pisco_trimdec
xflipn sum outp pa_n pb_n vref vref 0 vdd phr phrb phe pheb phi phib vdd 0 pisco_flip
xtrimn pa_n pb_n vref on4 on3 on2 on1 on0 on4_b on3_b on2_b on1_b on0_b vdd 0 pisco_trimcap
xflipp sum outn pa_p pb_p vref vref 0 vdd phr phrb phe pheb phi phib vdd 0 pisco_flip
xtrimp pa_p pb_p vref on4 on3 on2 on1 on0 on4_b on3_b on2_b on1_b on0_b vdd 0 pisco_trimcap
* bank 2 in range low, as in the channel: parked on vref, its switches' junctions on pa, pb
xrngn pa_n pb_n pa2_n pb2_n vref 0 vdd 0 pisco_range
xtrim2n pa2_n pb2_n vref on4 on3 on2 on1 on0 on4_b on3_b on2_b on1_b on0_b vdd 0 pisco_trimcap
xrngp pa_p pb_p pa2_p pb2_p vref 0 vdd 0 pisco_range
xtrim2p pa2_p pb2_p vref on4 on3 on2 on1 on0 on4_b on3_b on2_b on1_b on0_b vdd 0 pisco_trimcap
xcmfb outp outn vref vbn_ref vcmfb phr phrb phi phib vdd 0 pisco_cmfb
* the ADC: a CMOS sampling switch of kit devices and 2 pF MIM per output (as the fixture)
xadc_ip trk_b trk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xadc_in trk_b trk 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xadc_snp outp trk adcp 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xadc_spp outp trk_b adcp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xadc_snn outn trk adcn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xadc_spn outn trk_b adcn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xadc_cp1 adcp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xadc_cp2 adcp 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xadc_cn1 adcn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xadc_cn2 adcn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* instance B: output margin, its outputs held at full scale, vref -/+ 0.5 V, by bench sources
xotb icm_b icm_b outp_b outn_b vcmfb vbp vbpc vbnc vdd 0 pisco_ota
Eicm icm_b 0 vref 0 1
Vop_b outp_b vhi 0
Von_b outn_b vlo 0
Ehi vhi 0 vref 0 1
Elo vlo 0 vref 0 1

.control
* instance B: inputs at vref + 20 mV and outputs at vref -/+ 0.5 V, set as gains on vref
op
let t = v(vref) + 0.02
set tgt = "$&t"
let vh = v(vref) + 0.5
let vl = v(vref) - 0.5
let ka = (v(vref)+0.02)/v(vref)
let kh = vh/v(vref)
let kl = vl/v(vref)
set kav = "$&ka"
set khv = "$&kh"
set klv = "$&kl"
alter @Eicm[gain] = $kav
alter @Ehi[gain] = $khv
alter @Elo[gain] = $klv
* bisection on vcmfb (30 operating points): the sinks' gate level that puts the output
* common mode at vref + 20 mV, the budgeted common-mode error; no amplifier in the OTA's path
set lo = 0.2
set hi = 1.2
repeat 30
  let mid = ($lo + $hi)/2
  set midv = "$&mid"
  alter Vcm dc = $midv
  destroy all
  op
  let cm = (v(outp) + v(outn))/2
  if cm > $tgt
    set lo = "$midv"
  else
    set hi = "$midv"
  end
end
let cmerr = abs((v(outp) + v(outn))/2 - $tgt)
* the last operating point, the AC run's, must hold integrate with the phase generator
* awake (its rest latch holds either state with clk at DC): phi high, phr, phe, slp low
let phase_off = abs(v(phi) - v(vdd)) + v(phr) + v(phe) + v(slp)
set phoffv = "$&phase_off"
* device figures, written in here by benches/ota_bench.py: itail (uA), inm and outm (mV)
* itail_ua: xota's tail current (about 60 uA intended); in_margin_mv: xota's tail |Vds| -
* Vdsat with both inputs at vref + 20 mV; out_margin_mv: the smallest |Vds| - Vdsat of
* xotb's eight output-stack devices (sinks, NMOS and PMOS cascodes, PMOS sources), outputs
* at vref -/+ 0.5 V: the two sides are identical, so this covers both swing directions
echo "info: outp $&v(outp) outn $&v(outn) inp $&v(inp) inn $&v(inn) vcmfb $midv tail $&v(xota.tail) fold_p $&v(xota.fold_p)"
let idd = -i(vsup)*1e6
echo "info: vbp $&v(vbp) vbpc $&v(vbpc) vbnc $&v(vbnc) vbn_ref $&v(vbn_ref) vdd current of both instances and bias $&idd uA"
set itv = "$&itail"
set inmv = "$&inm"
set outmv = "$&outm"
set cmev = "$&cmerr"
* a0_db: (outp - outn)/(inp - inn) of xota at 10 Hz; ugf_mhz: where it crosses 0 dB, the
* next stage as load; pm_ugf_deg: 180 + its phase there, for unity feedback (beta = 1);
* vcmfb_v: the sink gate level that the search found
ac dec 40 1 1g
let ad = (v(outp) - v(outn))/(v(inp) - v(inn))
let addb = db(ad)
let adph = 180/pi*cph(ad)
* the measures print their own lines too, named with their units (meas_...)
let meas_a0_db = 0
let meas_ugf_hz = 0
let meas_phase_deg = 0
meas ac meas_a0_db find addb at=10
meas ac meas_ugf_hz when addb=0
meas ac meas_phase_deg find adph at=meas_ugf_hz
let a0 = meas_a0_db
let pm = 180 + meas_phase_deg
let ugfm = meas_ugf_hz/1e6
* no figure when the search fails, the tail current is outside 20 to 90 uA or the gain is
* below 20 dB (a dead OTA)
if $phoffv > 0.1
  echo "ERROR: the phase generator does not hold integrate (phases $phoffv V off their levels, at rest?); no figures"
else
  if $cmev > 1e-3
    echo "ERROR: the DC search did not hold the output common mode (error $cmev V): OTA dead or railed; no figures"
  else
    if $itv < 20
      echo "ERROR: tail current $itv uA: OTA not biased; no figures"
    else
      if $itv > 90
        echo "ERROR: tail current $itv uA: bias wrong; no figures"
      else
        if a0 < 20
          echo "ERROR: open-loop gain below 20 dB: OTA dead; no figures"
        else
          echo "itail_ua = $itv"
          echo "vcmfb_v = $midv"
          echo "a0_db = $&a0"
          echo "ugf_mhz = $&ugfm"
          echo "pm_ugf_deg = $&pm"
          echo "in_margin_mv = $inmv"
          echo "out_margin_mv = $outmv"
        end
      end
    end
  end
end
.endc
.end
