PISCO bias block alone: the drain-source margin that vbnc leaves an OTA sink
* supplies, awake
Vsup vdd 0 {vdd}
Vslp slp 0 0
Vslpb slpb 0 {vdd}
* bench-only ideal source: the chip's 10 uA reference into ibias
Iibias vdd ibias dc 10u

xbias ibias vbp vbpc vbnc vbn_ref slp slpb vdd 0 pisco_bias

* bench copy of one OTA output branch (cells/pisco_ota.spice, notes/ota-output-margin.md):
* the sink with its gate on vbn_ref, the level at which the CMFB holds vcmfb, under the
* NMOS cascode on vbnc
xsink fold vbn_ref 0 0 sky130_fd_pr__nfet_01v8 w=72 l=3 nf=4 ad=10.44 as=15.66 pd=1.16 ps=37.74
xncas out vbnc fold 0 sky130_fd_pr__nfet_01v8 w=186 l=3.5 nf=8 ad=33.7125 as=26.97 pd=49.4 ps=2.32
* bench-only ideal sources: the input pair's 30 uA into the fold node, so that the sink
* carries its 40 uA and the cascode its 10 uA as in the OTA; the output at vref
Ipair vdd fold dc 30u
Vcm out 0 {vdd/2}

.control
op
* sink_margin_mv: Vds - Vdsat of the sink copy, the drain-source voltage that vbnc leaves
* it above what its saturation needs; no figure unless the sink carries 30 to 50 uA (a
* bias block that does not hold vbn_ref at a sink's 40 uA)
let isink = @m.xsink.msky130_fd_pr__nfet_01v8[id]*1e6
let vds = @m.xsink.msky130_fd_pr__nfet_01v8[vds]
let vdsat = @m.xsink.msky130_fd_pr__nfet_01v8[vdsat]
let margin = (vds - vdsat)*1e3
let icas = @m.xncas.msky130_fd_pr__nfet_01v8[id]*1e6
echo "info: vbp $&v(vbp) vbpc $&v(vbpc) vbnc $&v(vbnc) vbn_ref $&v(vbn_ref) V; sink $&isink uA, Vds $&vds V, Vdsat $&vdsat V; cascode $&icas uA; ibias pin $&v(ibias) V"
if isink < 30 or isink > 50
  echo "ERROR: the sink copy carries $&isink uA, not about 40: no figure"
else
  echo "sink_margin_mv = $&margin"
end
.endc
.end
