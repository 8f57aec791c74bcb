.subckt pisco_chan vdd vss pd dmy outp outn vref ibias clk test_en itest
+ trim4 trim3 trim2 trim1 trim0 trk enable range
* one PISCO channel, the top level

* bias from the chip's 10 uA reference
xbias ibias vbp vbpc vbnc vbn_ref slp slpb vdd vss pisco_bias

* amplifier
* inn is the photodiode side, so charge drawn from pd drives outp up
xota dmy pd outp outn vcmfb vbp vbpc vbnc vdd vss pisco_ota

* common-mode feedback
xcmfb outp outn vref vbn_ref vcmfb phr phrb phi phib vdd vss pisco_cmfb

* phases and the ADC's track signal
xphase clk enable phr phrb phe pheb phi phib trk slp slpb vdd vss pisco_phase

* sleep hold of both outputs
xhold outp outn vref slp slpb vdd vss pisco_hold

* the trim code's bit lines, to all four banks
xtrimdec trim4 trim3 trim2 trim1 trim0 on4 on3 on2 on1 on0 on4_b on3_b on2_b on1_b on0_b vdd vss pisco_trimdec

* side N, photodiode
xflipn pd outp pa_n pb_n vref itest test_en vbp phr phrb phe pheb phi phib vdd vss pisco_flip
xtrimn pa_n pb_n vref on4 on3 on2 on1 on0 on4_b on3_b on2_b on1_b on0_b vdd vss pisco_trimcap
* bank 2 on the same code, joined by `range` (8 pC full scale), parked on vref otherwise
xrngn pa_n pb_n pa2_n pb2_n vref range vdd vss pisco_range
xtrim2n pa2_n pb2_n vref on4 on3 on2 on1 on0 on4_b on3_b on2_b on1_b on0_b vdd vss pisco_trimcap

* side P, dummy
* the same devices, its test steering held on vref and itest parked there
xflipp dmy outn pa_p pb_p vref vref vss vdd phr phrb phe pheb phi phib vdd vss pisco_flip
xtrimp pa_p pb_p vref on4 on3 on2 on1 on0 on4_b on3_b on2_b on1_b on0_b vdd vss pisco_trimcap
xrngp pa_p pb_p pa2_p pb2_p vref range vdd vss pisco_range
xtrim2p pa2_p pb2_p vref on4 on3 on2 on1 on0 on4_b on3_b on2_b on1_b on0_b vdd vss pisco_trimcap

* wire loads between the blocks, estimates until the top level is drawn
* about 0.1 fF/um of metal2 over field plus via stacks; lengths from the block plan
cw_pd    pd    vss 8f    $ OTA inn to flip N, about 60 um
cw_dmy   dmy   vss 8f    $ OTA inp to flip P, matched route
cw_outp  outp  vss 25f   $ OTA to flip N, CMFB, the hold and the output pin, about 200 um
cw_outn  outn  vss 25f   $ matched to outp
cw_vcmfb vcmfb vss 5f    $ CMFB to OTA sink gates
cw_ph    phr   vss 30f   $ each phase line runs to both flips and the CMFB, about 300 um
cw_phb   phrb  vss 30f
cw_pe    phe   vss 20f
cw_peb   pheb  vss 20f
cw_pi    phi   vss 30f
cw_pib   phib  vss 30f
cw_slp   slp   vss 20f   $ to the bias block and the hold gates, about 200 um
cw_slpb  slpb  vss 20f
cw_vbp   vbp   vss 40f   $ bias block to the OTA's tail and sources and flip N's test cell, about 400 um
cw_vbpc  vbpc  vss 15f   $ bias block to the OTA's PMOS cascodes, about 150 um
cw_vbnc  vbnc  vss 15f   $ bias block to the OTA's NMOS cascodes
cw_vbnr  vbn_ref vss 10f $ bias block to the CMFB, about 100 um
cw_ib    ibias vss 10f   $ the pin to the bias block
cw_pa_n  pa_n  vss 10f   $ flip N's pa to the range switches beside bank 2, about 100 um
cw_pb_n  pb_n  vss 10f
cw_pa_p  pa_p  vss 10f   $ matched to side N
cw_pb_p  pb_p  vss 10f
cw_pa2_n pa2_n vss 5f    $ range switches to bank 2's plates, about 50 um a side
cw_pb2_n pb2_n vss 5f
cw_pa2_p pa2_p vss 5f
cw_pb2_p pb2_p vss 5f
cw_range range vss 20f   $ the range line to both sides' switches, about 200 um
cw_on4   on4   vss 20f   $ each bit line to the four banks, about 200 um
cw_on3   on3   vss 20f
cw_on2   on2   vss 20f
cw_on1   on1   vss 20f
cw_on0   on0   vss 20f
cw_on4_b on4_b vss 20f
cw_on3_b on3_b vss 20f
cw_on2_b on2_b vss 20f
cw_on1_b on1_b vss 20f
cw_on0_b on0_b vss 20f
.ends pisco_chan
