# drawn once and used twice by the channel (side N live, side P the dummy), so the two
# sides match by construction; rails: vss along the bottom and the top (substrate
# ties), vdd between the switch row and the upper band (n-well ties); units um

# helpers
snap internal

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# via1 at (x, y); the metal enclosure's longer side runs along d1 (metal1) and d2
# (metal2), h or v
proc v1 {x y {d1 v} {d2 h}} {
    set a 0.13
    set b 0.16
    if {$d1 == "v"} {rect metal1 [expr {$x-$a}] [expr {$y-$b}] [expr {$x+$a}] [expr {$y+$b}]} \
    else {rect metal1 [expr {$x-$b}] [expr {$y-$a}] [expr {$x+$b}] [expr {$y+$a}]}
    if {$d2 == "v"} {rect metal2 [expr {$x-$a}] [expr {$y-$b}] [expr {$x+$a}] [expr {$y+$b}]} \
    else {rect metal2 [expr {$x-$b}] [expr {$y-$a}] [expr {$x+$b}] [expr {$y+$a}]}
    rect via1 [expr {$x-$a}] [expr {$y-$a}] [expr {$x+$a}] [expr {$y+$a}]
}

# via2 at (x, y), metal2 enclosure longer along d2
proc v2 {x y {d2 h}} {
    set a 0.14
    set b 0.185
    if {$d2 == "v"} {rect metal2 [expr {$x-$a}] [expr {$y-$b}] [expr {$x+$a}] [expr {$y+$b}]} \
    else {rect metal2 [expr {$x-$b}] [expr {$y-$a}] [expr {$x+$b}] [expr {$y+$a}]}
    rect metal3 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
    rect via2 [expr {$x-$a}] [expr {$y-$a}] [expr {$x+$a}] [expr {$y+$a}]
}

# a device from the kit's generator, centred at (x, y); returns its geometry: stripe
# centres xs (drain and source metal1, left to right, from y0 to y1), gate contact
# rows pt/pb (y), finger centres fx, the guard ring's centre lines rl rr rb rt
# a generator's cell, its bounding box centred at (x, y)
proc place {gen inst p x y} {
    box 0 0 0 0
    magic::gencell sky130::$gen $inst {*}$p
    snap internal
    select cell $inst
    lassign [box values] bx1 by1 bx2 by2
    set dx [expr {round($x*200) - ($bx1+$bx2)/2}]
    set dy [expr {round($y*200) - ($by1+$by2)/2}]
    if {$dx >= 0} {move e $dx} else {move w [expr {-$dx}]}
    if {$dy >= 0} {move n $dy} else {move s [expr {-$dy}]}
    select clear
}

proc mos {inst type w l nf x y {extra {}}} {
    set p [dict merge [sky130::sky130_fd_pr__${type}_defaults] \
        [list w $w l $l nf $nf guard 1] $extra]
    place sky130_fd_pr__$type $inst $p $x $y
    # finger pitch: the generator stretches short fingers to 0.185 um of gate
    if {$nf > 1 && $l < 0.26} {set pitch 0.48} else {set pitch [expr {$l + 0.29}]}
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} {lappend xs [expr {$x + ($k - $nf/2.0)*$pitch}]}
    set fx {}
    for {set k 0} {$k < $nf} {incr k} {lappend fx [expr {$x + ($k + 0.5 - $nf/2.0)*$pitch}]}
    if {$type == "nfet_01v8"} {set gp 0.275; set gr 0.785; set bb 0.21} \
    else {set gp 0.32; set gr 0.83; set bb 0.265}
    set hx [expr {$nf/2.0*$pitch + 0.57}]
    set hy [expr {$w/2.0 + $gr}]
    if {$l < 0.26} {set pw 0.29} else {set pw [expr {$l - 0.04}]}
    return [dict create x $x y $y w $w l $l nf $nf xs $xs fx $fx pw $pw \
        y0 [expr {$y - $w/2.0}] y1 [expr {$y + $w/2.0}] \
        pt [expr {$y + $w/2.0 + $gp}] pb [expr {$y - $w/2.0 - $gp}] \
        rl [expr {$x - $hx}] rr [expr {$x + $hx}] rb [expr {$y - $hy}] rt [expr {$y + $hy}] \
        bl [expr {$x - $hx - $bb}] br [expr {$x + $hx + $bb}] \
        bb [expr {$y - $hy - $bb}] bt [expr {$y + $hy + $bb}]]
}

# drain or source stripes (parity 0: the outer set, 1: the inner set) joined on a
# metal2 strap at height y; returns the strap's x extent
proc sd {d parity y {hw 0.15}} {
    set xl {}
    set k 0
    foreach x [dict get $d xs] {
        if {$k % 2 == $parity} {v1 $x $y v h; lappend xl $x}
        incr k
    }
    set x1 [expr {[lindex $xl 0] - 0.16}]
    set x2 [expr {[lindex $xl end] + 0.16}]
    rect metal2 $x1 [expr {$y-$hw}] $x2 [expr {$y+$hw}]
    return [list $x1 $x2]
}

# one stripe k to metal2 at height y, enclosure along d2
proc sdk {d k y {d2 h}} {
    set x [lindex [dict get $d xs] $k]
    v1 $x $y v $d2
    return $x
}

# metal1 bar over a row of gate contacts (side t or b), widened outwards to hold a
# via1; spans the device; returns its centre y
proc gbar {d side} {
    set fx [dict get $d fx]
    set h [expr {[dict get $d pw]/2.0}]
    set x1 [expr {min([lindex $fx 0] - $h, [dict get $d x] - 0.2)}]
    set x2 [expr {max([lindex $fx end] + $h, [dict get $d x] + 0.2)}]
    if {$side == "t"} {
        set yc [dict get $d pt]
        rect metal1 $x1 [expr {$yc-0.115}] $x2 [expr {$yc+0.145}]
        return [expr {$yc + 0.015}]
    } else {
        set yc [dict get $d pb]
        rect metal1 $x1 [expr {$yc+0.115}] $x2 [expr {$yc-0.145}]
        return [expr {$yc - 0.015}]
    }
}

# an unused gate contact row of a short device: its metal1 grown to the minimum area
proc padfill {d side} {
    set h [expr {[dict get $d pw]/2.0}]
    foreach x [dict get $d fx] {
        if {$side == "t"} {set y [dict get $d pt]; rect metal1 [expr {$x-$h}] [expr {$y-0.115}] [expr {$x+$h}] [expr {$y+0.185}]} \
        else {set y [dict get $d pb]; rect metal1 [expr {$x-$h}] [expr {$y+0.115}] [expr {$x+$h}] [expr {$y-0.185}]}
    }
}

# metal1 to metal3 at (x, y)
proc stack {x y} {
    v1 $x $y h h
    v2 $x $y h
}

# the top cell
load pisco_flip
snap internal

# switch row
# metal2 tracks over the row's 10 um fingers: out on top, in at the bottom, vref and
# pa between them, so that out and in never run side by side; pb shares pa's height
# left of ra, where pa does not reach
set trk [dict create out 3.5 vref 1.2 pb -1.2 pa -1.2 in -3.5]
# phase lines above the row, outside the fingers, where the tracks do not run
set bus [dict create phr 7.0 phrb 7.8 phe 8.6 pheb 9.4 phi 10.2 phib 11.0]
set vss_y0 -7.4; set vss_y1 -6.6
set vdd_y0 12.0; set vdd_y1 12.8
set vst_y0 23.6; set vst_y1 24.4

# inst type nf gate inner-stripe net (the schematic's drain) outer-stripe net, and
# the metal1 over the stripes: full, or split (outer stripes' metal1 over their top
# half, inner stripes' over the bottom half). The short and pa-out switches are split:
# their out stripes would otherwise face in's and pa's over the whole finger, and
# that capacitance sits across Cint while integrating
set row {
    xmrb_n nfet_01v8  4 phe  pb vref full
    xmrb_p pfet_01v8  2 pheb pb vref full
    xmib_n nfet_01v8 12 phi  pb out  full
    xmib_p pfet_01v8 20 phib pb out  full
    xmra_n nfet_01v8  4 phr  pa out  split
    xmra_p pfet_01v8  2 phrb pa out  split
    xmshort_n nfet_01v8 8 phr  in out split
    xmshort_p pfet_01v8 4 phrb in out split
    xmia_n nfet_01v8  8 phi  pa in   full
    xmia_p pfet_01v8  2 phib pa in   full
}
set cx 0.6
set ext [dict create]
proc grow {name x1 x2} {
    upvar ext ext
    if {[dict exists $ext $name]} {
        lassign [dict get $ext $name] a b
        dict set ext $name [list [expr {min($a,$x1)}] [expr {max($b,$x2)}]]
    } else {dict set ext $name [list $x1 $x2]}
}
foreach {inst type nf g dnet snet m1} $row {
    if {$type == "nfet_01v8"} {set bb 0.21; set tie {viagb 100}} else {set bb 0.265; set tie {viagt 100}}
    if {$m1 == "split"} {lappend tie viadrn -50 viasrc +50}
    set half [expr {$nf/2.0*0.48 + 0.57 + $bb}]
    set x [expr {$cx + $half}]
    set d [mos $inst $type 10 0.15 $nf $x 0 $tie]
    set cx [expr {$x + $half + 0.4}]
    grow $dnet {*}[sd $d 1 [dict get $trk $dnet]]
    grow $snet {*}[sd $d 0 [dict get $trk $snet]]
    # gate: both contact rows to the phase line on one metal3 strap at the centre
    set yt [gbar $d t]
    set yb [gbar $d b]
    stack $x $yt
    stack $x $yb
    set yg [dict get $bus $g]
    rect metal3 [expr {$x-0.165}] [expr {$yb-0.165}] [expr {$x+0.165}] [expr {$yg+0.165}]
    v2 $x $yg h
    grow $g 0 [expr {$x+0.2}]
    # body ties: nfets' rings down to vss, pfets' rings up to vdd
    if {$type == "nfet_01v8"} {
        rect metal1 [expr {[dict get $d rl]+0.1}] $vss_y1 [expr {[dict get $d rr]-0.1}] [expr {[dict get $d rb]}]
    } else {
        rect metal1 [expr {[dict get $d rl]+0.1}] [dict get $d rt] [expr {[dict get $d rl]+1.1}] $vdd_y0
    }
}
set row_end $cx
foreach n {phr phrb phe pheb phi phib} {
    lassign [dict get $ext $n] x1 x2
    set y [dict get $bus $n]
    rect metal2 $x1 [expr {$y-0.2}] $x2 [expr {$y+0.2}]
}

# test steering and the test cell
# xmtin at the end of the in track, xmtref above it at the end of the vref track;
# tsum is one short metal2 line between them and xmcg's shared drain
set xa [expr {$row_end + 1.0}]
set tin  [mos xmtin  nfet_01v8 1 0.15 1 $xa [dict get $trk in] {viagr 100}]
set tref [mos xmtref nfet_01v8 1 0.15 1 $xa [dict get $trk vref] {viagr 100}]
padfill $tin b
padfill $tref b
set x [sdk $tin 0 [dict get $trk in] h];  grow in $x [expr {$x+0.16}]
set x [sdk $tref 0 [dict get $trk vref] h]; grow vref $x [expr {$x+0.16}]
set ts_x [sdk $tin 1 [dict get $trk in] v]
sdk $tref 1 [dict get $trk vref] v
rect metal2 [expr {$ts_x-0.13}] [dict get $trk in] [expr {$ts_x+0.13}] [dict get $trk vref]
foreach n {out vref pb pa in} {
    lassign [dict get $ext $n] x1 x2
    set y [dict get $trk $n]
    rect metal2 $x1 [expr {$y-0.15}] $x2 [expr {$y+0.15}]
}
# both rings to the rail down their right sides
rect metal1 [expr {[dict get $tin rr]-0.115}] $vss_y1 [expr {[dict get $tin rr]+0.115}] [dict get $tref rt]
# xmcg: 6/2 in two fingers, drain (tsum) in the middle
set xb [expr {$xa + 1.0 + 0.5 + 3.07}]
set cg [mos xmcg nfet_01v8 3 2 2 $xb -1.2 {viagb 100}]
set ycg_ts -0.7; set ycg_it -1.7
sdk $cg 1 $ycg_ts h
rect metal2 $ts_x [expr {$ycg_ts-0.13}] $xb [expr {$ycg_ts+0.13}]
lassign [sd $cg 0 $ycg_it 0.13] it_x1 it_x2
rect metal1 [expr {[dict get $cg rl]+0.1}] $vss_y1 [expr {[dict get $cg rr]-0.1}] [dict get $cg rb]
set ycg_g [gbar $cg t]
v1 $xb $ycg_g h v
# xmamp: 40/1 in four fingers, drains (vg) on the inner stripes
set xc [expr {$xb + 3.07 + 0.5 + 3.36}]
set amp [mos xmamp nfet_01v8 10 1 4 $xc 0 {viagb 100}]
set yvg 3.5
sd $amp 1 $yvg
sd $amp 0 -3.5
rect metal1 [expr {[dict get $amp rl]+0.1}] $vss_y1 [expr {[dict get $amp rr]-0.1}] [dict get $amp rb]
rect metal2 [expr {$xc-0.13}] -3.5 [expr {$xc+0.13}] [expr {[dict get $amp rb]-0.4}]
v1 $xc [expr {[dict get $amp rb]-0.4}] v v
set yamp_g [gbar $amp t]
stack $xc $yamp_g
# itest: xmcg's sources to xmamp's gate on metal3 up through xmamp
rect metal2 $it_x1 [expr {$ycg_it-0.13}] $xc [expr {$ycg_it+0.13}]
v2 $xc $ycg_it h
# xmload: 12/1 pfet on vbp, drain vg on the left
set xd [expr {$xc + 3.36 + 0.5 + 1.48}]
set load [mos xmload pfet_01v8 12 1 1 $xd 0.9 {viagt 100}]
sdk $load 0 $yvg h
rect metal2 [expr {$xb-0.13}] [expr {$yvg-0.15}] [expr {[lindex [dict get $load xs] 0]+0.16}] [expr {$yvg+0.15}]
rect metal2 [expr {$xb-0.13}] $ycg_g [expr {$xb+0.13}] $yvg
set x [sdk $load 1 5.0 v]
rect metal2 [expr {$x-0.13}] 5.0 [expr {$x+0.13}] [expr {[dict get $load rt]+0.3}]
v1 $x [expr {[dict get $load rt]+0.3}] v v
set yload_g [gbar $load t]
stack $xd $yload_g
# xmzr: the zero's resistor, abutting xmload's n-well; vg on the left, vz on the right
set xe [expr {$xd + 1.48 + 1.38}]
set zr [mos xmzr pfet_01v8 0.42 0.8 1 $xe $yvg {viagt 100}]
sdk $zr 0 $yvg h
rect metal2 [lindex [dict get $load xs] 0] [expr {$yvg-0.15}] [lindex [dict get $zr xs] 0] [expr {$yvg+0.15}]
set vz_x [sdk $zr 1 $yvg v]
set yzr_g [gbar $zr t]
stack $xe $yzr_g
foreach d [list $load $zr] {
    rect metal1 [expr {[dict get $d rl]+0.1}] [dict get $d rt] [expr {[dict get $d rr]-0.1}] $vdd_y0
}

# the MIM: vz on the top plate (metal4), vss on the bottom plate (metal3)
set xm [expr {$xe + 1.38 + 4.0 + 15.93}]
set ym 8.5
place sky130_fd_pr__cap_mim_m3_1 xcz [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 30 l 30}] $xm $ym
set m3l [expr {$xm - 15.93}]
# vz: metal4 tab from the top plate to a via3 clear of the capacitor's metal3
set yvz 2.2
rect metal4 [expr {$m3l-2.2}] [expr {$yvz-0.3}] [expr {$xm-15.0}] [expr {$yvz+0.3}]
rect metal3 [expr {$m3l-2.6}] [expr {$yvz-0.2}] [expr {$m3l-1.6}] [expr {$yvz+0.2}]
rect via3 [expr {$m3l-2.06}] [expr {$yvz-0.16}] [expr {$m3l-1.74}] [expr {$yvz+0.16}]
v2 [expr {$m3l-2.4}] $yvz h
rect metal2 $vz_x [expr {$yvz-0.14}] [expr {$m3l-2.4}] [expr {$yvz+0.14}]
rect metal2 [expr {$vz_x-0.13}] $yvz [expr {$vz_x+0.13}] $yvg
# xmzr's gate (vss) straight onto the bottom plate
rect metal3 $xe [expr {$yzr_g-0.165}] [expr {$m3l+0.5}] [expr {$yzr_g+0.165}]
# the bottom plate to both vss rails
foreach {ya yb} [list $vss_y0 $vss_y1 $vst_y0 $vst_y1] {
    rect metal3 [expr {$m3l-1.2}] $ya [expr {$m3l+0.5}] $yb
    for {set k 0} {$k < 2} {incr k} {
        set x [expr {$m3l - 1.0 + 0.5*$k}]
        v1 $x [expr {($ya+$yb)/2}] h h
        v2 $x [expr {($ya+$yb)/2}] h
    }
    rect metal2 [expr {$m3l-1.2}] [expr {$ya+0.2}] [expr {$m3l-0.3}] [expr {$yb-0.2}]
}

# upper band: ten logic and the standing-current mirror
# pfets on the vdd rail, nfets under a second vss rail; between them five metal3
# tracks carry the logic's nets, and g_in, g_ref drop to the test switches beside
# the row's end, away from the phase lines
set yp0 13.3; set yn1 23.3
set lt [dict create T1 20.4 T2 19.7 T3 19.0 T4 18.3 T5 17.6]
# column: inst l kind in-track in-net out-track out-net
set cols {
    xten_b     0.15 inv  T2 ten     T1 ten_b
    xten_buf   0.15 inv  T1 ten_b   T2 ten_buf
    xten_db    1    inv  T2 ten_buf T3 ten_db
    xten_d     1    inv  T3 ten_db  T4 ten_d
    xnor_in_a  0.15 nora T1 ten_b   T5 g_in
    xnor_in_b  0.15 norb T3 ten_db  T5 g_in
    xnor_ref_a 0.15 nora T2 ten_buf T1 g_ref
    xnor_ref_b 0.15 norb T4 ten_d   T1 g_ref
}
set wsum 0
foreach {inst l kind ti ni to no} $cols {set wsum [expr {$wsum + ($l < 0.26 ? 2.3 : 3.15)}]}
set cx [expr {$xa - 0.8 - $wsum}]
set lx0 $cx
set lnet [dict create]
proc lgrow {key x} {
    upvar lnet lnet
    if {[dict exists $lnet $key]} {
        lassign [dict get $lnet $key] a b
        dict set lnet $key [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
    } else {dict set lnet $key [list $x $x]}
}
set pbt 0
foreach {inst l kind ti ni to no} $cols {
    set half [expr {$l < 0.26 ? 1.15 : 1.575}]
    set x [expr {$cx + $half}]
    set cx [expr {$x + $half}]
    set pw [expr {$kind == "inv" ? 0.84 : 1.68}]
    set pd [mos ${inst}_p pfet_01v8 $pw $l 1 $x [expr {$yp0 + $pw/2.0 + 0.83}] {viagb 100}]
    set nd [mos ${inst}_n nfet_01v8 0.42 $l 1 $x [expr {$yn1 - 0.21 - 0.785}] {viagt 100}]
    set pbt [expr {max($pbt, [dict get $pd bt])}]
    if {$l < 0.26} {padfill $pd b; padfill $nd t}
    if {$inst == "xten_b"} {set pbl [dict get $pd bl]}
    set yp [dict get $pd y]; set yn [dict get $nd y]
    # gate: one metal1 line from the pfet's top contact to the nfet's bottom one
    rect metal1 [expr {$x-0.115}] [dict get $pd pt] [expr {$x+0.115}] [dict get $nd pb]
    set yi [dict get $lt $ti]
    rect metal1 [expr {$x-0.61}] [expr {$yi-0.13}] [expr {$x+0.115}] [expr {$yi+0.13}]
    stack [expr {$x-0.45}] $yi
    lgrow "$ti $ni" [expr {$x-0.45}]
    # sources to the rails: pfet's left stripe down, nfet's left stripe up
    set ps [lindex [dict get $pd xs] 0]; set pr [lindex [dict get $pd xs] 1]
    set ns [lindex [dict get $nd xs] 0]; set nr [lindex [dict get $nd xs] 1]
    rect metal1 [expr {[dict get $pd rl]+0.1}] $vdd_y1 [expr {[dict get $pd rr]-0.1}] [dict get $pd rb]
    rect metal1 [expr {[dict get $nd rl]+0.1}] [dict get $nd rt] [expr {[dict get $nd rr]-0.1}] $vst_y0
    v1 $ns $yn v v
    rect metal2 [expr {$ns-0.13}] $yn [expr {$ns+0.13}] [expr {$yn1+0.25}]
    v1 $ns [expr {$yn1+0.25}] v v
    set yo [dict get $lt $to]
    v1 $nr $yn v v
    if {$kind == "norb"} {
        # series pfets: mid from the a column's right stripe to this left one
        v1 $ps [expr {$yp+0.4}] v v
        rect metal2 $pmid [expr {$yp+0.27}] $ps [expr {$yp+0.53}]
    } else {
        v1 $ps $yp v v
        rect metal2 [expr {$ps-0.13}] $yp [expr {$ps+0.13}] [expr {$yp0-0.25}]
        v1 $ps [expr {$yp0-0.25}] v v
    }
    if {$kind == "nora"} {
        v1 $pr [expr {$yp+0.4}] v v
        set pmid $pr
        rect metal2 [expr {$nr-0.13}] $yo [expr {$nr+0.13}] $yn
    } else {
        v1 $pr $yp v v
        rect metal2 [expr {$nr-0.13}] $yp [expr {$nr+0.13}] $yn
    }
    v2 $nr $yo v
    lgrow "$to $no" $nr
}
set lx1 $cx
# one n-well over the logic's pfets
rect nwell $pbl 13.035 [expr {$lx1 - 0.05}] $pbt
# ten comes in on a short metal3 stub at the left
lgrow "T2 ten" [expr {$lx0 - 0.8}]
# g_in and g_ref run on to the test switches
lgrow "T5 g_in" [expr {$xa - 1.1}]
lgrow "T1 g_ref" [expr {$xa - 0.45}]
dict for {key xx} $lnet {
    lassign $key t n
    lassign $xx x1 x2
    set y [dict get $lt $t]
    rect metal3 [expr {$x1-0.165}] [expr {$y-0.165}] [expr {$x2+0.165}] [expr {$y+0.165}]
}
# g_ref onto xmtref's top gate contact, g_in onto xmtin's
set y [dict get $tref pt]
rect metal1 [expr {$xa-0.61}] [expr {$y-0.115}] [expr {$xa+0.145}] [expr {$y+0.145}]
stack [expr {$xa-0.45}] [expr {$y+0.015}]
rect metal3 [expr {$xa-0.615}] [expr {$y+0.015}] [expr {$xa-0.285}] [dict get $lt T1]
set y [dict get $tin pt]
rect metal1 [expr {$xa-1.26}] [expr {$y-0.115}] [expr {$xa+0.145}] [expr {$y+0.145}]
stack [expr {$xa-1.1}] [expr {$y+0.015}]
rect metal3 [expr {$xa-1.265}] [expr {$y+0.015}] [expr {$xa-0.935}] [dict get $lt T5]

# mirror: xmsd and xmss under the top rail, their gates on one metal1 bar; xmsp
# below xmsd's drain, so sd is one straight metal2 line
set xsd [expr {$xc - 6.2}]
set msd [mos xmsd nfet_01v8 1 4 1 $xsd [expr {$yn1 - 0.5 - 0.785}] {viagt 100}]
set mss [mos xmss nfet_01v8 1 4 1 $xc  [expr {$yn1 - 0.5 - 0.785}] {viagt 100}]
set xsp [expr {$xsd + 2.145 + 0.645}]
set msp [mos xmsp pfet_01v8 2 1 1 $xsp [expr {$yp0 + 1.0 + 0.83}] {viagb 100}]
set yb [dict get $msd pb]
rect metal1 [expr {$xsd-1.98}] [expr {$yb-0.145}] [expr {$xc+1.98}] [expr {$yb+0.115}]
set ysd [dict get $msd y]
set xsdd [lindex [dict get $msd xs] 1]
v1 $xsdd $ysd v v
v1 $xsdd [expr {$yb-0.015}] h v
sdk $msp 0 [dict get $msp y] v
rect metal2 [expr {$xsdd-0.13}] [dict get $msp y] [expr {$xsdd+0.13}] $ysd
foreach {d k} [list $msd 0 $mss 1] {
    set x [lindex [dict get $d xs] $k]
    v1 $x [dict get $d y] v v
    rect metal2 [expr {$x-0.13}] [dict get $d y] [expr {$x+0.13}] [expr {$yn1+0.25}]
    v1 $x [expr {$yn1+0.25}] v v
    rect metal1 [expr {[dict get $d rl]+0.1}] [dict get $d rt] [expr {[dict get $d rr]-0.1}] $vst_y0
}
set x [lindex [dict get $msp xs] 1]
v1 $x [dict get $msp y] v v
rect metal2 [expr {$x-0.13}] [dict get $msp y] [expr {$x+0.13}] [expr {$yp0-0.25}]
v1 $x [expr {$yp0-0.25}] v v
rect metal1 [expr {[dict get $msp rl]+0.1}] $vdd_y1 [expr {[dict get $msp rr]-0.1}] [dict get $msp rb]
# itest: xmcg's sources, xmamp's gate and xmss's drain on one metal3 line
set yss [dict get $mss y]
rect metal3 [expr {$xc-0.165}] [expr {$ycg_it-0.165}] [expr {$xc+0.165}] [expr {$yss+0.165}]
set x [lindex [dict get $mss xs] 0]
rect metal3 $x [expr {$yss-0.165}] $xc [expr {$yss+0.165}]
stack $x $yss
# vbp: xmsp's gate to xmload's
set yg [gbar $msp t]
v1 $xsp $yg h h
rect metal2 $xsp [expr {$yg-0.13}] $xd [expr {$yg+0.13}]
v2 $xd $yg h
rect metal3 [expr {$xd-0.165}] $yload_g [expr {$xd+0.165}] $yg

# rails and ports
rect metal1 0 $vss_y0 [expr {$m3l-0.3}] $vss_y1
rect metal1 0 $vdd_y0 [expr {$xe+1.0}] $vdd_y1
rect metal1 [expr {$lx0-1.0}] $vst_y0 [expr {$m3l-0.3}] $vst_y1
proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}
pin vss metal1 0 $vss_y0 0.8 $vss_y1
pin vdd metal1 0 $vdd_y0 0.8 $vdd_y1
foreach n {out vref pb pa in} {
    lassign [dict get $ext $n] x1 x2
    set y [dict get $trk $n]
    pin $n metal2 $x1 [expr {$y-0.15}] [expr {$x1+0.3}] [expr {$y+0.15}]
}
foreach n {phr phrb phe pheb phi phib} {
    set y [dict get $bus $n]
    pin $n metal2 0 [expr {$y-0.2}] 0.4 [expr {$y+0.2}]
}
pin itest metal2 [expr {$xc-1.0}] [expr {$ycg_it-0.13}] [expr {$xc-0.7}] [expr {$ycg_it+0.13}]
pin vbp metal2 [expr {$xd-0.6}] [expr {$yg-0.13}] [expr {$xd-0.3}] [expr {$yg+0.13}]
set y [dict get $lt T2]
pin ten metal3 [expr {$lx0-0.95}] [expr {$y-0.165}] [expr {$lx0-0.65}] [expr {$y+0.165}]

# Magic's own rules, for a quick look (signoff runs the kit's decks)
select top cell
drc check
drc catchup
set n 0
foreach {why boxes} [drc listall why] {incr n [llength $boxes]; puts "pisco_flip drc: $why"}
puts "pisco_flip: [expr {[box width]/200.0}] x [expr {[box height]/200.0}] um, $n Magic DRC errors"
gds write build/gds/pisco_flip.gds
