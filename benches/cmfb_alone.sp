PISCO CMFB alone: common-mode error of the switched-capacitor CMFB at full-scale output
* supplies, vbn_ref behind 20 kohm (the bias filter's order), outputs at vref -/+ 0.5 V
Vsup vdd 0 {vdd}
Vref vref_src 0 {vdd/2}
Rref vref_src vref 50
Cref vref 0 100p
Vbn vbn_src 0 0.6
Rbn vbn_src vbn_ref 20k
Ehi ohi 0 vref 0 1
Vhi outp_src ohi 0.5
Rop outp_src outp 100
Elo olo 0 vref 0 1
Vlo outn_src olo -0.5
Ron outn_src outn 100

* phases: bench pulses with 1 ns edges behind 500 ohm, 10 ns apart; phr 5 ns to 4.995 us
* (reset), phi 5.005 us to 9.995 us (integrate), and their complements
Vphr phr_src 0 pulse(0 {vdd} 5n 1n 1n 4.989u 10u)
Vphrb phrb_src 0 pulse({vdd} 0 5n 1n 1n 4.989u 10u)
Vphi phi_src 0 pulse(0 {vdd} 5.005u 1n 1n 4.989u 10u)
Vphib phib_src 0 pulse({vdd} 0 5.005u 1n 1n 4.989u 10u)
Rphr phr_src phr 500
Rphrb phrb_src phrb 500
Rphi phi_src phi 500
Rphib phib_src phib 500

xcmfb outp outn vref vbn_ref vcmfb phr phrb phi phib vdd 0 pisco_cmfb
* next stage: the OTA's two sinks' gates, kit nfets sized as the OTA's
Vfold fold 0 0.19
xsk_p fold vcmfb 0 0 sky130_fd_pr__nfet_01v8 w=72 l=3 nf=4 ad=10.44 as=15.66 pd=1.16 ps=37.74
xsk_n fold vcmfb 0 0 sky130_fd_pr__nfet_01v8 w=72 l=3 nf=4 ad=10.44 as=15.66 pd=1.16 ps=37.74

* vcmfb starts 150 mV below vbn_ref, so a CMFB that does not correct gives no figure
.ic v(vcmfb)=0.45
.option method=gear
.tran 10n 1.5m
.save v(vcmfb) v(vbn_ref)
.control
run
* cm_err_mv: vbn_ref - vcmfb at the end of the last integrate phase, the output common-
* mode error that the CMFB puts into the channel's loop; with the outputs held and only
* capacitors on vcmfb the CMFB settles vcmfb at vbn_ref - (vcm - vref) less what its
* switches inject, about 6 % of the error a cycle; after 150 cycles a working one keeps
* 0.02 mV of the 150 mV start at ff_hot; no figure beyond 100 mV (a dead CMFB)
let err = (v(vbn_ref) - v(vcmfb))*1e3
meas tran cmerr find err at=1499.99u
if abs(cmerr) > 100
  echo "ERROR: vcmfb is $&cmerr mV off vbn_ref: CMFB dead; no figure"
else
  echo "cm_err_mv = $&cmerr"
end
.endc
.end
