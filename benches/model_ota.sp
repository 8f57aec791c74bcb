PISCO model bench, OTA block: the open-loop DC transfer and the input capacitance
* supplies and references (bench-only ideal sources with their impedances)
Vsup vdd 0 {vdd}
Vref vref_src 0 {vdd/2}
Rref vref_src vref 50
Cref vref 0 100p
Iib 0 ibias 10u
Rib ibias 0 10meg
Cib ibias 0 1p

* the OTA with its bias block, fed as in the channel fixture
xbias ibias vbp vbpc vbnc vbn_ref 0 vdd vdd 0 pisco_bias
xota inp inn outp outn vcmfb vbp vbpc vbnc vdd 0 pisco_ota

* benches/model_bench.py includes the corner's header and the cells, and writes the input
* common-mode slope in place of the next line
* input common-mode slope, written in here by benches/model_bench.py

* held outputs (bench-only): vref -/+ vod/2 through ammeters, vod swept
Vod vod 0 dc 0
Bop op_h 0 v = v(vref) + v(vod)/2
Bon on_h 0 v = v(vref) - v(vod)/2
Vmp op_h outp 0
Vmn on_h outn 0
* servos (bench-only): at each point the differential input vid that leaves no differential
* current in the ammeters (the output would stay where it is held), and the sinks' gate
* vcmfb that leaves no common-mode current (the CMFB's job in the channel); each through
* 1 ohm and 1 F, so the AC analysis after the sweep sees both nodes held and no servo
* acts in it; 1e7 V/A, loop gains of about 1e3 with the pair's and the sinks' gm;
* vid held within -/+0.2 V, so that where the OTA can no longer hold its output the
* servo stops instead of driving the inputs to tens of volts (model_bench.py keeps the
* table only where vid stays within 50 mV)
Bvid vid_s 0 v = max(-0.2, min(0.2, 1e7*(i(Vmp) - i(Vmn))))
Rvid vid_s vid 1
Cvid vid 0 1
Bcm vcm_s 0 v = 0.6 - 1e7*(i(Vmp) + i(Vmn))
Rcm vcm_s vcmfb 1
Ccm vcmfb 0 1
* inputs at vicm -/+ vid/2, vicm = vref - mcm x vod falling as the output rises, as the
* summing nodes do in integrate (mcm = beta/2 from the feedback network's block
* simulation); an AC source in series with inn for the input capacitance
Bip inp 0 v = v(vref) - {mcm}*v(vod) + v(vid)/2
Bin inn_h 0 v = v(vref) - {mcm}*v(vod) - v(vid)/2
Vacn inn_h inn dc 0 ac 0

.control
set wr_singlescale
set numdgt=10
* ota_dc.dat: vod, vid, vcmfb and the residual currents over the sweep
dc Vod -1.6 1.6 0.025
let idm = (i(Vmp) - i(Vmn))/2
let icm = i(Vmp) + i(Vmn)
wrdata ota_dc.dat v(vid) v(vcmfb) idm icm
alter Vod dc = 0
alter @Vacn[acmag] = 1
op
echo "info: at vod 0: vid $&v(vid) vcmfb $&v(vcmfb) tail $&v(xota.tail) outp $&v(outp) outn $&v(outn)"
* ota_ac.dat: the current into inn for 1 V at 100 kHz, outputs held at vod = 0: the OTA's
* input capacitance there, pair and junctions
ac lin 1 100k 100k
let cin = -imag(i(Vacn))/(2*pi*real(frequency))
wrdata ota_ac.dat cin
.endc
.end
