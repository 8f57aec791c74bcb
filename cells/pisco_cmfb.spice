.subckt pisco_cmfb outp outn vref vbn_ref vcmfb phr phrb phi phib vdd vss
* switched-capacitor common-mode feedback of the OTA: Cs is refreshed between vref and
* vbn_ref in integrate and joins Cc in reset

* side p
* a MIM's first terminal is its top plate: vcmfb and csb there, away from the
* substrate; the bottom plates on the driven outputs and cst (layout/pisco_cmfb.tcl)
* Cc = 2 fF/um2 x (12.25 um)^2 = 0.30 pF from outp to vcmfb, always in the loop; in sleep
* the phases rest in reset and vcmfb, joined to csb_p and csb_n by the reset switches, floats
* on Cc, Cs and the OTA's sink gates, so its charge, the CMFB's settled level, is kept
xcc_p vcmfb outp sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
* Cs = 2 fF/um2 x (7.07 um)^2 = 0.10 pF: Cs/(Cs+Cc) = 0.25 of the error corrected each cycle
xcs_p csb_p cst_p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
* reset switches: transmission gate to outp (mid-rail, so both devices), NMOS to vcmfb
* (0.56 to 0.64 V, Vgs about 1 V); minimum L, small W: Cs needs only a few ns, and
* small devices inject little charge
xmrn_p outp phr cst_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrp_p outp phrb cst_p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrb_p vcmfb phr csb_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* integrate switches: transmission gate to vref, NMOS to vbn_ref (same sizes, same reasons)
xmin_p vref phi cst_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmip_p vref phib cst_p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmib_p vbn_ref phi csb_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* side n
* Cc = 2 fF/um2 x (12.25 um)^2 = 0.30 pF from outn to vcmfb, always in the loop
xcc_n vcmfb outn sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
* Cs = 2 fF/um2 x (7.07 um)^2 = 0.10 pF: Cs/(Cs+Cc) = 0.25 of the error corrected each cycle
xcs_n csb_n cst_n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
* reset switches: transmission gate to outn (mid-rail, so both devices), NMOS to vcmfb
* (0.56 to 0.64 V, Vgs about 1 V); minimum L, small W: Cs needs only a few ns, and
* small devices inject little charge
xmrn_n outn phr cst_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrp_n outn phrb cst_n vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrb_n vcmfb phr csb_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* integrate switches: transmission gate to vref, NMOS to vbn_ref (same sizes, same reasons)
xmin_n vref phi cst_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmip_n vref phib cst_n vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmib_n vbn_ref phi csb_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends pisco_cmfb
