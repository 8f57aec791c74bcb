PISCO OTA alone: open-loop DC gain, outputs at the common mode
* supplies, reference and the bench-only DC search source on the sinks' gates
Vsup vdd 0 {vdd}
Vref vref_src 0 {vdd/2}
Rref vref_src vref 50
Cref vref 0 100p
Vcm vcmfb 0 0.6

* bench bias replica: vbp, vbpc, vbnc as pisco_bias makes them
Ipb vbp 0 5u
xrpk vbp vbpc pbm vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrps pbm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
Ipc vbpc 0 5u
xrpc1 vbpc vbpc pcm vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrpc2 pcm vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
Inc 0 vbnc 5u
xrnc1 vbnc vbnc ncm 0 sky130_fd_pr__nfet_01v8 w=93 l=3.5 ad=26.97 as=26.97 pd=186.58 ps=186.58
xrnc2 ncm vbnc 0 0 sky130_fd_pr__nfet_01v8 w=2.3 l=2 ad=0.667 as=0.667 pd=5.18 ps=5.18

xota inp inn outp outn vcmfb vbp vbpc vbnc vdd 0 pisco_ota
* bench-only DC loop, as benches/ota.sp holds its operating point: 1 Tohm from each
* output to the input that drives it inverting
Rfp outp inn 1e12
Rfn outn inp 1e12
* AC drive through 1 F (bench only) and 1 kohm, the 10 pF of photodiode and dummy
Vacp acp 0 dc 0 ac 0.5
Eacn acn 0 acp 0 -1
Cfp acn srcn 1
Cfn acp srcp 1
Rsn srcn inn 1k
Rsp srcp inp 1k
Cpd inn 0 10p
Cdmy inp 0 10p
* output load: 5.5 pF of MIM each (Cint, the ADC's 2 pF, the CMFB)
xlp1 outp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xlp2 outp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xlp3 outp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xln1 outn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xln2 outn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xln3 outn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.control
* bisection on vcmfb, 30 operating points: the output common mode at vref + 20 mV
op
let t = v(vref) + 0.02
set tgt = "$&t"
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
set cmev = "$&cmerr"
let idd = -i(vsup)*1e6
echo "info: vcmfb $midv outp $&v(outp) outn $&v(outn) vbp $&v(vbp) vbpc $&v(vbpc) vbnc $&v(vbnc) supply $&idd uA"
* a0_db: (outp - outn)/(inp - inn) at 10 Hz; no figure when the search fails or the
* gain is below 20 dB
ac dec 10 1 100
let addb = db((v(outp) - v(outn))/(v(inp) - v(inn)))
let meas_a0_db = 0
meas ac meas_a0_db find addb at=10
let a0 = meas_a0_db
if $cmev > 1e-3
  echo "ERROR: the DC search did not hold the output common mode (error $cmev V): no figure"
else
  if a0 < 20
    echo "ERROR: open-loop gain below 20 dB: OTA dead; no figure"
  else
    echo "a0_db = $&a0"
  end
end
.endc
.end
