PISCO output hold alone: the held outputs' distance from vref under ambient current
* supplies, vref behind 50 ohm as from the chip's buffer
Vsup vdd 0 {vdd}
Vref vref_src 0 {vdd/2}
Rref vref_src vref 50
Cref vref 0 100p

* asleep: slp high, held at DC behind 500 ohm
Vslp slp_src 0 {vdd}
Vslpb slpb_src 0 0
Rslp slp_src slp 500
Rslpb slpb_src slpb 500

xhold outp outn vref slp slpb vdd 0 pisco_hold
* bench ambient currents: the largest, 0.8 uA (a 4 pC full scale over an integrate), drawn
* out of outp as the photodiode draws it through the closed reset short, and pushed into
* outn, so that each gate is tried in one direction
Iambp outp 0 dc 0.8u
Iambn 0 outn dc 0.8u

.control
op
* hold_mv: the larger of |outp - vref| and |outn - vref|, the held output's distance from
* vref; no figure beyond 0.5 V (a gate that does not close)
let dp = abs(v(outp) - v(vref))*1e3
let dn = abs(v(outn) - v(vref))*1e3
let hold = dp
if dn > dp
  let hold = dn
end
echo "info: outp $&v(outp) V, outn $&v(outn) V, vref $&v(vref) V"
if hold > 500
  echo "ERROR: an output sits $&hold mV off vref: the hold is open; no figure"
else
  echo "hold_mv = $&hold"
end
.endc
.end
