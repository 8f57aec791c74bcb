# one row, left to right: plate A's parking switches, plate A's gate (n, p), plate B's
# gate (n, p), plate B's parking switches, the two buffer inverters; pa and pb leave on
# metal3 at the top edge (toward bank 1's flip), pa2 and pb2 at the bottom edge
# (toward bank 2); drawn once, side P's is this cell mirrored at the top level
# m1 device exits and rails, m2 straps and lines, m3 drops; units um

load pisco_range
snap internal
box 0 0 0 0

# helpers (and those of layout/draw.tcl)
source layout/draw.tcl
proc stack {x y} {
    v1 $x $y h h
    v2 $x $y h
}
# a device from the kit's generator centred at (x, y); returns its stripe centres xs,
# finger centres fx, gate contact rows pt and pb, guard ring centre lines rb rt, and
# half its width with the ring's implant (hw)
proc mos {inst type w l nf x y {extra {}}} {
    set p [dict merge [sky130::sky130_fd_pr__${type}_defaults] [list w $w l $l nf $nf guard 1] $extra]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $inst {*}$p
    select cell $inst
    lassign [box values] bx1 by1 bx2 by2
    set dx [expr {round($x*200) - ($bx1+$bx2)/2}]
    set dy [expr {round($y*200) - ($by1+$by2)/2}]
    if {$dx >= 0} {move e $dx} else {move w [expr {-$dx}]}
    if {$dy >= 0} {move n $dy} else {move s [expr {-$dy}]}
    select clear
    # finger pitch: the generator stretches short fingers to 0.185 um of gate
    if {$nf > 1 && $l < 0.26} {set pitch 0.48} else {set pitch [expr {$l + 0.29}]}
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} {lappend xs [expr {$x + ($k - $nf/2.0)*$pitch}]}
    set fx {}
    for {set k 0} {$k < $nf} {incr k} {lappend fx [expr {$x + ($k + 0.5 - $nf/2.0)*$pitch}]}
    if {$type == "nfet_01v8"} {set gp 0.275; set gr 0.785; set bb 0.21} \
    else {set gp 0.32; set gr 0.83; set bb 0.265}
    if {$l < 0.26} {set pw 0.29} else {set pw [expr {$l - 0.04}]}
    return [dict create x $x y $y xs $xs fx $fx pw $pw \
        pt [expr {$y + $w/2.0 + $gp}] pb [expr {$y - $w/2.0 - $gp}] \
        rb [expr {$y - $w/2.0 - $gr}] rt [expr {$y + $w/2.0 + $gr}] \
        hw [expr {$nf/2.0*$pitch + 0.57 + $bb}]]
}
# half the width of a device as mos draws it, before it is placed
proc half {type l nf} {
    if {$nf > 1 && $l < 0.26} {set pitch 0.48} else {set pitch [expr {$l + 0.29}]}
    expr {$nf/2.0*$pitch + 0.57 + ($type == "nfet_01v8" ? 0.21 : 0.265)}
}
# an unused gate contact of a one-finger device grown to metal1's minimum area
# (notes/layout-flip-gate-pad-area.md)
proc padfill_first {d side} {
    set h [expr {[dict get $d pw]/2.0}]
    set x [lindex [dict get $d fx] 0]
    if {$side == "t"} {set y [dict get $d pt]; rect metal1 [expr {$x-$h}] [expr {$y-0.115}] [expr {$x+$h}] [expr {$y+0.185}]} \
    else {set y [dict get $d pb]; rect metal1 [expr {$x-$h}] [expr {$y+0.115}] [expr {$x+$h}] [expr {$y-0.185}]}
}
# stripes k of device d to metal2 at height y, metal2 longer along d2; returns their x
proc vias {d ks y {d2 h}} {
    set out {}
    foreach k $ks {
        set x [lindex [dict get $d xs] $k]
        v1 $x $y v $d2
        lappend out $x
    }
    return $out
}
# extents of the nets' metal2 lines, painted once at the end
set ext [dict create]
proc grow {name args} {
    upvar ext ext
    foreach x $args {
        if {[dict exists $ext $name]} {
            lassign [dict get $ext $name] a b
            dict set ext $name [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
        } else {dict set ext $name [list $x $x]}
    }
}

# heights: the gates' 10 um fingers centred on y = 0 with the drains' straps (pa, pb)
# above the centre and the sources' (pa2, pb2) below it; the small devices' nfets
# below and pfets above y = 0; on and on_b above the row, vref below it
set ytrk [dict create pa 3.5 pb 3.5 pa2 -3.5 pb2 -3.5]
set yon 7.0; set yonb 7.8
set vdd_y0 8.6; set vdd_y1 9.4
set yref -6.45
set vss_y0 -8.0; set vss_y1 -7.2
set ytop 10.3; set ybot -8.9
set ysn -3.2; set ysp 2.5
set ygap -0.5

# plate A's parking switches: pa2 on the right stripes (toward the gate), vref on the left
set cx 0.0
set x [expr {$cx + [half pfet_01v8 0.15 1]}]
set pan [mos xmpa_n nfet_01v8 4 0.15 1 $x $ysn {viagb 70}]
set pap [mos xmpa_p pfet_01v8 2 0.15 1 $x $ysp {viagt 70}]
set cx [expr {$x + [half pfet_01v8 0.15 1] + 0.4}]
set parks [list a $pan $pap 1 0 pa2]

# the two gates, 10 um fingers (the schematic's finger), rows of nf n then p
set gates {
    xmsa_n nfet_01v8  4 pa pa2 on
    xmsa_p pfet_01v8  2 pa pa2 on_b
    xmsb_n nfet_01v8  6 pb pb2 on
    xmsb_p pfet_01v8 10 pb pb2 on_b
}
set drop [dict create]
foreach {inst type nf dnet snet g} $gates {
    if {$type == "nfet_01v8"} {set tie {viagb 70}} else {set tie {viagt 70}}
    set x [expr {$cx + [half $type 0.15 $nf]}]
    set d [mos $inst $type 10 0.15 $nf $x 0 $tie]
    set cx [expr {$x + [half $type 0.15 $nf] + 0.4}]
    # drains on the inner stripes, sources on the outer ones
    set inner {}; set outer {}
    for {set k 0} {$k <= $nf} {incr k} {if {$k % 2} {lappend inner $k} else {lappend outer $k}}
    grow $dnet {*}[vias $d $inner [dict get $ytrk $dnet]]
    grow $snet {*}[vias $d $outer [dict get $ytrk $snet]]
    # gate: the generator puts the fingers' contacts at alternate ends, so both rows are
    # barred and stacked to one metal3 strap up to the gate's line
    set yt [gbar_to $d t]
    set yb [gbar_to $d b]
    stack $x $yt
    stack $x $yb
    set yg [expr {$g == "on" ? $yon : $yonb}]
    rect metal3 [expr {$x-0.165}] [expr {$yb-0.165}] [expr {$x+0.165}] [expr {$yg+0.165}]
    v2 $x $yg h
    grow $g $x
    # body ties: nfets' rings down to vss, pfets' rings up to vdd, 1 um wide at the
    # ring's left end (a wider tie makes wide metal1, 0.28 um from the gate bar)
    set xl [expr {$x-[dict get $d hw]+0.6}]
    if {$type == "nfet_01v8"} {
        rect metal1 $xl $vss_y1 [expr {$xl+1.0}] [dict get $d rb]
    } else {
        rect metal1 $xl [dict get $d rt] [expr {$xl+1.0}] $vdd_y0
    }
    # the gap after each n device: where its plate's drops leave
    if {$type == "nfet_01v8"} {dict set drop $dnet [expr {$cx - 0.2}]; dict set drop $snet [expr {$cx - 0.2}]}
}

# plate B's parking switches: pb2 on the left stripes (toward the gate), vref on the right
set x [expr {$cx + [half pfet_01v8 0.15 1]}]
set pbn [mos xmpb_n nfet_01v8 4 0.15 1 $x $ysn {viagb 70}]
set pbp [mos xmpb_p pfet_01v8 2 0.15 1 $x $ysp {viagt 70}]
set cx [expr {$x + [half pfet_01v8 0.15 1] + 0.4}]
lappend parks b $pbn $pbp 0 1 pb2
set nwell_x0 [expr {$x - [half pfet_01v8 0.15 1] - 0.5}]

foreach {k dn dp kd kr net} $parks {
    set x [dict get $dn x]
    # the drain to the plate's source strap, up to the pfet's drain
    set xd [lindex [vias $dn $kd [dict get $ytrk $net]] 0]
    grow $net $xd
    vias $dp $kd $ysp v
    rect metal2 [expr {$xd-0.13}] [dict get $ytrk $net] [expr {$xd+0.13}] $ysp
    # vref: both sources down to the vref line
    set xr [lindex [vias $dn $kr [expr {$ysn-1.3}]] 0]
    vias $dp $kr $ysp v
    rect metal2 [expr {$xr-0.13}] $yref [expr {$xr+0.13}] $ysp
    grow vref $xr
    # gates: the nfet's (on_b) from its top contact, the pfet's (on) from its bottom one,
    # on metal3 either side of the column up to their lines
    set yg [gbar_to $dn t [expr {$x-0.86}]]
    stack [expr {$x-0.7}] $yg
    rect metal3 [expr {$x-0.865}] [expr {$yg-0.165}] [expr {$x-0.535}] [expr {$yonb+0.165}]
    v2 [expr {$x-0.7}] $yonb h
    grow on_b [expr {$x-0.7}]
    set yg [gbar_to $dp b {} [expr {$x+0.86}]]
    stack [expr {$x+0.7}] $yg
    rect metal3 [expr {$x+0.535}] [expr {$yg-0.165}] [expr {$x+0.865}] [expr {$yon+0.165}]
    v2 [expr {$x+0.7}] $yon h
    grow on [expr {$x+0.7}]
    padfill_first $dn b
    padfill_first $dp t
    rect metal1 [expr {$x-0.5}] $vss_y1 [expr {$x+0.5}] [dict get $dn rb]
    rect metal1 [expr {$x-0.5}] [dict get $dp rt] [expr {$x+0.5}] $vdd_y0
}

# buffer: xinv (on_b to on) then xinv_b (range to on_b), outputs on their left stripes,
# sources on the right ones; each gate one metal1 line from the nfet's top contact to
# the pfet's bottom one, with a tab to the right at ygap for its input
set inv {}
foreach {inst out} {xinv on xinv_b on_b} {
    set x [expr {$cx + [half pfet_01v8 0.25 1]}]
    set dn [mos ${inst}_n nfet_01v8 1 0.15 1 $x $ysn {viagb 70}]
    set dp [mos ${inst}_p pfet_01v8 2 0.25 1 $x $ysp {viagt 70}]
    set cx [expr {$x + [half pfet_01v8 0.25 1] + 0.4}]
    padfill_first $dn b
    padfill_first $dp t
    rect metal1 [expr {$x-0.115}] [expr {[dict get $dn pt]-0.115}] [expr {$x+0.115}] [expr {[dict get $dp pb]+0.115}]
    rect metal1 [expr {$x-0.115}] [expr {$ygap-0.13}] [expr {$x+0.61}] [expr {$ygap+0.13}]
    v1 [expr {$x+0.45}] $ygap h h
    # sources to the rings' ties
    set xs [lindex [vias $dn 1 $ysn v] 0]
    rect metal2 [expr {$xs-0.13}] [dict get $dn rb] [expr {$xs+0.13}] $ysn
    v1 $xs [dict get $dn rb] h v
    set xs [lindex [vias $dp 1 $ysp v] 0]
    rect metal2 [expr {$xs-0.13}] $ysp [expr {$xs+0.13}] [dict get $dp rt]
    v1 $xs [dict get $dp rt] h v
    # output: the left stripes joined on metal2, up on metal3 to its line
    set xa [lindex [vias $dn 0 $ysn v] 0]
    set xb [lindex [vias $dp 0 $ysp v] 0]
    rect metal2 [expr {$xb-0.13}] $ysn [expr {$xa+0.13}] $ysp
    v2 $xb $ysp
    set yl [expr {$out == "on" ? $yon : $yonb}]
    rect metal3 [expr {$xb-0.165}] $ysp [expr {$xb+0.165}] [expr {$yl+0.165}]
    v2 $xb $yl h
    grow $out $xb
    rect metal1 [expr {$x-0.5}] $vss_y1 [expr {$x+0.5}] [dict get $dn rb]
    rect metal1 [expr {$x-0.5}] [dict get $dp rt] [expr {$x+0.5}] $vdd_y0
    lappend inv $x $xa
}
lassign $inv x_inv xa_inv x_invb xa_invb
# on_b from xinv_b's output to xinv's input tab; range from the right edge to xinv_b's
set xend [expr {$cx - 0.4}]
rect metal2 [expr {$x_inv+0.29}] [expr {$ygap-0.13}] [expr {$xa_invb+0.13}] [expr {$ygap+0.13}]
rect metal2 [expr {$x_invb+0.29}] [expr {$ygap-0.13}] $xend [expr {$ygap+0.13}]
# one n-well over the small pfets from plate B's gate on
rect nwell $nwell_x0 [expr {$ysp-1.0-0.83-0.265}] [expr {$xend}] [expr {$ysp+1.0+0.83+0.265}]

# lines and straps
foreach n {on on_b} y [list $yon $yonb] {
    lassign [dict get $ext $n] x1 x2
    rect metal2 [expr {$x1-0.2}] [expr {$y-0.2}] [expr {$x2+0.2}] [expr {$y+0.2}]
}
lassign [dict get $ext vref] x1 x2
rect metal2 0 [expr {$yref-0.15}] [expr {$x2+0.13}] [expr {$yref+0.15}]
foreach n {pa pb pa2 pb2} {
    set y [dict get $ytrk $n]
    grow $n [dict get $drop $n]
    lassign [dict get $ext $n] x1 x2
    rect metal2 [expr {$x1-0.16}] [expr {$y-0.15}] [expr {$x2+0.16}] [expr {$y+0.15}]
    # the plate's drop, in the gap after its nfet gate
    set x [dict get $drop $n]
    v2 $x $y
    if {$y > 0} {set ye $ytop} else {set ye $ybot}
    rect metal3 [expr {$x-0.165}] $y [expr {$x+0.165}] $ye
    pin $n metal3 [expr {$x-0.165}] [expr {$ye - ($y > 0 ? 0.33 : 0)}] [expr {$x+0.165}] [expr {$ye + ($y > 0 ? 0 : 0.33)}]
}

# rails and the remaining pins
rect metal1 0 $vss_y0 $xend $vss_y1
rect metal1 0 $vdd_y0 $xend $vdd_y1
pin vss metal1 0 $vss_y0 0.3 $vss_y1
pin vdd metal1 0 $vdd_y0 0.3 $vdd_y1
pin vref metal2 0 [expr {$yref-0.15}] 0.3 [expr {$yref+0.15}]
pin range metal2 [expr {$xend-0.3}] [expr {$ygap-0.13}] $xend [expr {$ygap+0.13}]

# Magic's own rules, for a quick look (signoff runs the kit's decks)
select top cell
drc check
drc catchup
set n 0
foreach {why boxes} [drc listall why] {incr n [llength $boxes]; puts "pisco_range drc: $why"}
puts "pisco_range: [expr {[box width]/200.0}] x [expr {[box height]/200.0}] um, $n Magic DRC errors"
gds write build/gds/pisco_range.gds
