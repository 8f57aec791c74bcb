.subckt pisco_trimcap pa pb vref on4 on3 on2 on1 on0 on4_b on3_b on2_b on1_b on0_b vdd vss

* fixed part
* MIM top plates on pa, the summing-node side
* two 29 x 29 um plates: 2 fF/um2 x (29 + 0.15)^2 = 1.70 pF each at tt; large plates
* keep to the area term, about -12 %/+13 % over the kit's cap corners
xcfix1 pa pb sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcfix2 pa pb sky130_fd_pr__cap_mim_m3_1 w=29 l=29

* trim units
* 4.32 x 4.32 um: 2 fF/um2 x 4.47^2 = 40 fF at tt, about 1 % of Cint a code; the edge
* term is 7 % of a unit, so a unit moves -15 %/+16 % over the corners; 2^k separate
* instances for bit k, so that each unit draws its own mismatch
* bit 0
xcu0_0 pa b0 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
* bit 1
xcu1_0 pa b1 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcu1_1 pa b1 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
* bit 2
xcu2_0 pa b2 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcu2_1 pa b2 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcu2_2 pa b2 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcu2_3 pa b2 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
* bit 3
xcu3_0 pa b3 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcu3_1 pa b3 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcu3_2 pa b3 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcu3_3 pa b3 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcu3_4 pa b3 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcu3_5 pa b3 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcu3_6 pa b3 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcu3_7 pa b3 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
* bit 4
xcu4_0 pa b4 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcu4_1 pa b4 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcu4_2 pa b4 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcu4_3 pa b4 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcu4_4 pa b4 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcu4_5 pa b4 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcu4_6 pa b4 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcu4_7 pa b4 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcu4_8 pa b4 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcu4_9 pa b4 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcu4_10 pa b4 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcu4_11 pa b4 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcu4_12 pa b4 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcu4_13 pa b4 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcu4_14 pa b4 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xcu4_15 pa b4 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32

* bit switches
* gates on the bit lines from pisco_trimdec, shared by the channel's four banks
* the on switch ties plate B to pb, which follows the output over 0.31 to 1.31 V:
* transmission gates of 2^k um n and p, so every bit has the same Ron x C, about
* 15 kohm x 40 fF a unit in the dead zone near 0.9 V at ss_cold. The parking switch
* only ever sits at vref, where the nfet conducts: a quarter of that width, the pfet
* half of that (minimum 0.42 um)
xmon4_n  b4 on4   pb   vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmon4_p  b4 on4_b pb   vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmpk4_n  b4 on4_b vref vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpk4_p  b4 on4   vref vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmon3_n  b3 on3   pb   vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmon3_p  b3 on3_b pb   vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpk3_n  b3 on3_b vref vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpk3_p  b3 on3   vref vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmon2_n  b2 on2   pb   vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmon2_p  b2 on2_b pb   vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpk2_n  b2 on2_b vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpk2_p  b2 on2   vref vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmon1_n  b1 on1   pb   vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmon1_p  b1 on1_b pb   vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpk1_n  b1 on1_b vref vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpk1_p  b1 on1   vref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmon0_n  b0 on0   pb   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmon0_p  b0 on0_b pb   vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpk0_n  b0 on0_b vref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpk0_p  b0 on0   vref vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends pisco_trimcap

