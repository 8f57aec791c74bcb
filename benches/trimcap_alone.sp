PISCO trim array alone: Cint of pisco_trimcap at every code, switch lines from the bench
* supply and reference
Vsup vdd_src 0 dc {vdd}
Rsup vdd_src vdd 1
Vref vref_src 0 dc {vdd/2}
Rref vref_src vref 50
Cref vref 0 100p

* the ten switch lines through 1 kohm (no decoder), set by the loop (bench-only ideal
* sources)
Von4 on4_src 0 dc 0
Von3 on3_src 0 dc 0
Von2 on2_src 0 dc 0
Von1 on1_src 0 dc 0
Von0 on0_src 0 dc 0
Vonb4 onb4_src 0 dc {vdd}
Vonb3 onb3_src 0 dc {vdd}
Vonb2 onb2_src 0 dc {vdd}
Vonb1 onb1_src 0 dc {vdd}
Vonb0 onb0_src 0 dc {vdd}
Ron4 on4_src on4 1k
Ron3 on3_src on3 1k
Ron2 on2_src on2 1k
Ron1 on1_src on1 1k
Ron0 on0_src on0 1k
Ronb4 onb4_src on4_b 1k
Ronb3 onb3_src on3_b 1k
Ronb2 onb2_src on2_b 1k
Ronb1 onb1_src on1_b 1k
Ronb0 onb0_src on0_b 1k

* plates: pa driven, pb held, both at vdd/2 (bench instrument)
Vpa pa 0 dc {vdd/2} ac 1
Vpb pb 0 dc {vdd/2}

xtrim pa pb vref on4 on3 on2 on1 on0 on4_b on3_b on2_b on1_b on0_b vdd 0 pisco_trimcap

.control
set appendwrite
set wr_singlescale
set wr_vecnames
set numdgt=10
* for each code 0 to 31 an operating point reads the switch lines and one AC run reads
* Cint into trimcap.dat, which benches/trimcap_post.py checks as the trimcap bench's
let k = 0
op
let vsup = v(vdd_src)
set vsupv = "$&vsup"
while k < 32

  * bits of the code: on_k at the supply when bit k is 1, on_k_b the other way
  let rest = k
  let w = 16
  let n = 4
  while n >= 0
    let bit = floor(rest/w)
    let rest = rest - bit*w
    let lev = bit*$vsupv
    let levb = (1-bit)*$vsupv
    set levv = "$&lev"
    set levbv = "$&levb"
    set nv = "$&n"
    alter von$nv dc = $levv
    alter vonb$nv dc = $levbv
    let w = w/2
    let n = n - 1
  end

  * switch lines
  op
  let l4 = v(on4)
  let l3 = v(on3)
  let l2 = v(on2)
  let l1 = v(on1)
  let l0 = v(on0)
  set l4v = "$&l4"
  set l3v = "$&l3"
  set l2v = "$&l2"
  set l1v = "$&l1"
  set l0v = "$&l0"

  * capacitance: pa driven with 1 V, pb held; Cint = Im(I(Vpb)) / (2 pi f), the charge
  * that crosses from plate A to plate B (the current into pa would also count the off
  * bits' units, whose plate B is parked on vref, and pa's wiring to vss)
  ac lin 1 100k 100k
  let code = k
  let cint = imag(i(vpb))/(2*pi*real(frequency))
  let on4 = $l4v
  let on3 = $l3v
  let on2 = $l2v
  let on1 = $l1v
  let on0 = $l0v
  let vdd = $vsupv
  wrdata trimcap.dat code cint on4 on3 on2 on1 on0 vdd
  unset wr_vecnames
  let k = k + 1
end
.endc
.end
