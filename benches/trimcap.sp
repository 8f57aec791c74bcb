PISCO trim array bench: Cint of pisco_trimcap at every code
* supply and reference
Vsup vdd_src 0 dc {vdd}
Rsup vdd_src vdd 1
Vref vref_src 0 dc {vdd/2}
Rref vref_src vref 50
Cref vref 0 100p

* bits through 1 kohm, set by the loop
Vb4 b4_src 0 dc 0
Vb3 b3_src 0 dc 0
Vb2 b2_src 0 dc 0
Vb1 b1_src 0 dc 0
Vb0 b0_src 0 dc 0
Rb4 b4_src t4 1k
Rb3 b3_src t3 1k
Rb2 b2_src t2 1k
Rb1 b1_src t1 1k
Rb0 b0_src t0 1k

* plates: pa driven, pb held, both at vdd/2 (bench instrument)
Vpa pa 0 dc {vdd/2} ac 1
Vpb pb 0 dc {vdd/2}

* the bank with its bit lines from the channel's decoder
xtrimdec t4 t3 t2 t1 t0 on4 on3 on2 on1 on0 on4_b on3_b on2_b on1_b on0_b vdd 0 pisco_trimdec
xtrim pa pb vref on4 on3 on2 on1 on0 on4_b on3_b on2_b on1_b on0_b vdd 0 pisco_trimcap

* for each code 0 to 31 an operating point reads the switch controls and one AC run at
* 100 kHz reads Cint into trimcap.dat; benches/trimcap_post.py checks every code and
* defines the figures
.control
set appendwrite
set wr_singlescale
set wr_vecnames
set numdgt=10
let k = 0
op
let vsup = v(vdd_src)
set vsupv = "$&vsup"
while k < 32

  * bits of the code
  let rest = k
  let w = 16
  let n = 4
  while n >= 0
    let bit = floor(rest/w)
    let rest = rest - bit*w
    let lev = bit*$vsupv
    set levv = "$&lev"
    set nv = "$&n"
    alter vb$nv dc = $levv
    let w = w/2
    let n = n - 1
  end

  * switch controls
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
