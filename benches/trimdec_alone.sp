PISCO trim decoder alone: static supply current at every trim code
* supplies
Vsup vdd 0 {vdd}

* code
* bench-only sources, each bit a square wave at half the rate of the one below it, so
* that the 32 codes follow in 1 us steps, code k from k us (t0 toggles every 1 us)
Vt0 t0 0 pulse(0 {vdd} 1u 1n 1n 0.999u 2u)
Vt1 t1 0 pulse(0 {vdd} 2u 1n 1n 1.999u 4u)
Vt2 t2 0 pulse(0 {vdd} 4u 1n 1n 3.999u 8u)
Vt3 t3 0 pulse(0 {vdd} 8u 1n 1n 7.999u 16u)
Vt4 t4 0 pulse(0 {vdd} 16u 1n 1n 15.999u 32u)

* block under test
xdec t4 t3 t2 t1 t0 on4 on3 on2 on1 on0 on4_b on3_b on2_b on1_b on0_b vdd 0 pisco_trimdec

* bit-line loads
* the four banks' switch gates on each line, as kit capacitors: bit 4's 4 x 18 um of
* switch gate, about 0.1 pF, the largest; every line takes it here, so each edge has
* settled long before its step's second half
xcl4 on4 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcl3 on3 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcl2 on2 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcl1 on1 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcl0 on0 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcl4b on4_b 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcl3b on3_b 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcl2b on2_b 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcl1b on1_b 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcl0b on0_b 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* run
.save i(vsup) v(vdd) v(on4) v(on3) v(on2) v(on1) v(on0) v(on4_b) v(on3_b) v(on2_b) v(on1_b) v(on0_b)
.control
set noaskquit
tran 1n 32u
linearize
* each code's lines must sit at their levels at the end of its step (within a tenth of
* the supply), or the run gives no figure
let vs = v(vdd)[1000]
let bad = 0
let worst = 0
let worst_code = -1
let k = 0
while k < 32
  let ia = (k + 0.5)*1000
  let ib = (k + 0.99)*1000
  set ias = "$&ia"
  set ibs = "$&ib"
  * idd_static_na: the supply current from vdd, its mean over the second half of the
  * code's step; the figure is the largest over the 32 codes
  let seg = -i(vsup)[$ias,$ibs]
  let idd = mean(seg)
  if idd > worst
    let worst = idd
    let worst_code = k
  end
  let j = 0
  let rest = k
  while j < 5
    let bit = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    set js = "$&j"
    let hi = v(on{$js})[$ibs]
    let lo = v(on{$js}_b)[$ibs]
    if bit > 0.5
      if hi < 0.9*vs or lo > 0.1*vs
        let bad = bad + 1
      end
    else
      if lo < 0.9*vs or hi > 0.1*vs
        let bad = bad + 1
      end
    end
    let j = j + 1
  end
  let k = k + 1
end
if bad > 0
  echo "ERROR: $&bad bit lines off their levels at the end of a code's step: no figure"
else
  echo "info: largest static current at code $&worst_code"
  let worst_na = worst*1e9
  echo "idd_static_na = $&worst_na"
end
.endc
.end
