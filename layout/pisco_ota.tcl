# mirrored about x = 0, side p left and side n right, so fold_p and fold_n, outp and
# outn see the same wiring; rows top to bottom: tail, pair, pair cascodes and sinks,
# nmos cascodes, pmos sources and cascodes, output mims; units um
# m1 inside the devices, m2 horizontal straps and channels, m3 vertical drops and
# supplies, m4 only at the mim top plates

load pisco_ota
drc off
snap internal
box 0 0 0 0

# helpers
# place a generator device with its centre at (xc, yc) um and keep what the wiring
# needs to know about it; the generators draw finger k between diffusion stripes k
# and k+1, stripes at one pitch, a poly contact on each finger end, and a guard ring
proc dev {name gen xc yc pars {flip 0}} {
    global D
    set p [dict merge [sky130::${gen}_defaults] $pars]
    box 0 0 0 0
    magic::gencell sky130::$gen $name {*}$p
    select cell $name
    if {$flip} {sideways}
    lassign [box values] x0 y0 x1 y1
    move to [format %.3fum [expr {$xc - ($x1 - $x0) / 400.0}]] [format %.3fum [expr {$yc - ($y1 - $y0) / 400.0}]]
    select clear
    set fb [cellname property [instance list celldef $name] FIXED_BBOX]
    set d [dict create xc $xc yc $yc hx [expr {[lindex $fb 2] / 200.0}] hy [expr {[lindex $fb 3] / 200.0}]]
    if {[dict exists $p nf]} {
        set l [dict get $p l]
        set pitch [expr {($l < 0.19 ? 0.19 : $l) + 0.29}]
        set gpc [expr {[string match *pfet* $gen] ? 0.32 : 0.275}]
        set px [expr {(($l - 0.16 < 0.17) ? 0.17 : $l - 0.16) / 2.0 + 0.06}]
        dict set d nf [dict get $p nf]
        dict set d w [dict get $p w]
        dict set d pitch $pitch
        dict set d pad [expr {[dict get $p w] / 2.0 + $gpc}]
        dict set d px $px
    }
    dict set D $name $d
}
proc g {name key} {global D; return [dict get $D $name $key]}
# x of diffusion stripe r and of finger k
proc rx {name r} {expr {[g $name xc] + ($r - [g $name nf] / 2.0) * [g $name pitch]}}
proc fx {name k} {expr {[g $name xc] + ($k - ([g $name nf] - 1) / 2.0) * [g $name pitch]}}

proc rect {layer x0 y0 x1 y1} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}
proc via {layer x y} {
    set h [dict get {via1 0.13 via2 0.14 via3 0.16} $layer]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    # the lower metal reaches past the via on two opposite sides (via.5a)
    if {$layer eq "via1"} {rect metal1 [expr {$x - $h}] [expr {$y - $h - 0.03}] [expr {$x + $h}] [expr {$y + $h + 0.03}]}
}
proc m2h {x0 x1 y {h 0.4}} {rect metal2 [expr {min($x0,$x1) - 0.2}] [expr {$y - $h/2}] [expr {max($x0,$x1) + 0.2}] [expr {$y + $h/2}]}
proc m3v {x y0 y1 {w 0.5}} {rect metal3 [expr {$x - $w/2}] [expr {min($y0,$y1) - 0.25}] [expr {$x + $w/2}] [expr {max($y0,$y1) + 0.25}]}
# metal1 stub from a gate bar or pad out to a metal2 line at y1, with its via
proc stub {x y0 y1 {w 0.3}} {
    rect metal1 [expr {$x - $w/2}] [expr {min($y0,$y1)}] [expr {$x + $w/2}] [expr {max($y0,$y1)}]
    via via1 $x $y1
}
# metal2 strap across a device at y, with a via on each listed stripe (and on the
# guard ring's sides if ring); x0 x1 stretch it beyond
proc strap {name y regs {ring 0} {x0 {}} {x1 {}}} {
    set xs {}
    foreach r $regs {lappend xs [rx $name $r]}
    if {$ring} {
        lappend xs [expr {[g $name xc] - [g $name hx]}] [expr {[g $name xc] + [g $name hx]}]
    }
    foreach x $xs {via via1 $x $y}
    if {$x0 ne {}} {lappend xs $x0}
    if {$x1 ne {}} {lappend xs $x1}
    m2h [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y
}
# metal1 bar over every gate contact on one end (side 1 top, -1 bottom); returns its y
proc gbar {name side} {
    set y [expr {[g $name yc] + $side * [g $name pad]}]
    set nf [g $name nf]
    rect metal1 [expr {[fx $name 0] - [g $name px]}] [expr {$y - 0.115}] [expr {[fx $name [expr {$nf - 1}]] + [g $name px]}] [expr {$y + 0.115}]
    return $y
}
proc evens {nf} {set l {}; for {set r 0} {$r <= $nf} {incr r 2} {lappend l $r}; return $l}
proc odds {nf} {set l {}; for {set r 1} {$r < $nf} {incr r 2} {lappend l $r}; return $l}
proc lbl {name layer x y} {
    box [format %.3fum [expr {$x - 0.1}]] [format %.3fum [expr {$y - 0.1}]] [format %.3fum [expr {$x + 0.1}]] [format %.3fum [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

set pfet sky130_fd_pr__pfet_01v8
set nfet sky130_fd_pr__nfet_01v8
# rings tapped on metal1 along their sides only, so gate stubs cross the top and bottom
set ring {guard 1 viagl 100 viagr 100 viagt 0 viagb 0}

# row centres (um)
set yA 0.0
set yB -24.0
set yC -48.0
set yD -75.5
set yE -102.0
set yF -141.0
set xedge 36.0

# tail source
# 24 fingers of 20 um; drains (tail, the 12 inner stripes) face the pair below
dev xmtail $pfet 0 $yA [dict merge $ring {w 20 l 1 nf 24}]
strap xmtail [expr {$yA + 4}] [evens 24] 1 [expr {-$xedge + 2}] [expr {$xedge - 2}]
strap xmtail [expr {$yA - 4}] [odds 24]
set y [gbar xmtail 1]
stub 0 $y [expr {$yA + 11.8}]
rect metal2 -0.2 [expr {$yA + 11.6}] 0.2 [expr {$yA + 12.8}]
via via2 0 [expr {$yA + 12.6}]

# input pair
# between the tail and its cascodes, so tail, pc_p and pc_n are short vertical drops;
# the outputs start two rows below its gates
# one row of 124 fingers of 18 um: 60 for each side, in units of two fingers around a
# drain stripe, in the order ABBA repeated fifteen times (A = xminn, gate inn, drain
# pc_p; B = xminp), which is symmetric about the row's centre, so both sides have
# their centroid there; sources (tail) on the even stripes. Two dummy fingers at each
# end have gate, source and drain on tail, the well's own net, so the end fingers see
# the same neighbours as the inner ones and LVS drops the dummies.
dev xpair $pfet 0 $yB [dict merge $ring {w 18 l 0.15 nf 124}]
set units {}
for {set u 0} {$u < 60} {incr u} {lappend units [expr {($u % 4 == 0 || $u % 4 == 3) ? "A" : "B"}]}
# drains: stripe 2u+3 of unit u; metal2 buses across the row: tail above the centre
# (towards the tail source), pc_p and pc_n below it (towards their cascodes)
set dA {}; set dB {}
for {set u 0} {$u < 60} {incr u} {
    if {[lindex $units $u] eq "A"} {lappend dA [expr {2 * $u + 3}]} else {lappend dB [expr {2 * $u + 3}]}
}
set tails {0 1 123 124}
foreach r [evens 124] {if {$r >= 2 && $r <= 122} {lappend tails $r}}
strap xpair [expr {$yB + 4}] $tails 1
strap xpair [expr {$yB - 2}] $dA
strap xpair [expr {$yB - 6}] $dB
# gates: each finger has one poly contact, odd fingers on top, even at the bottom, so
# each unit has one of each. Two metal2 buses on each end; inn takes the near one on
# top and the far one below, inp the reverse, so both gates see the same wire.
set ytop [expr {$yB + [g xpair pad]}]
set ybot [expr {$yB - [g xpair pad]}]
set tn [expr {$yB + [g xpair hy] + 0.9}]
set tf [expr {$yB + [g xpair hy] + 1.7}]
set bn [expr {$yB - [g xpair hy] - 0.9}]
set bf [expr {$yB - [g xpair hy] - 1.7}]
array set bus [list top,inn $tn top,inp $tf bot,inn $bf bot,inp $bn]
array set ends {top,inn {} top,inp {} bot,inn {} bot,inp {}}
for {set k 2} {$k <= 121} {incr k} {
    set net [expr {[lindex $units [expr {($k - 2) / 2}]] eq "A" ? "inn" : "inp"}]
    set end [expr {$k % 2 ? "top" : "bot"}]
    set x [fx xpair $k]
    stub $x [expr {$end eq "top" ? $ytop - 0.1 : $ybot + 0.1}] $bus($end,$net) 0.17
    lappend ends($end,$net) $x
}
# dummy gates: each contact bridged on metal1 to the tail stripes beside it
foreach k {0 1 122 123} {
    set side [expr {$k % 2 ? 1 : -1}]
    set y0 [expr {$yB + $side * 8.9}]
    set y1 [expr {$yB + $side * ([g xpair pad] + 0.115)}]
    rect metal1 [expr {[rx xpair $k] - 0.115}] [expr {min($y0,$y1)}] [expr {[rx xpair [expr {$k + 1}]] + 0.115}] [expr {max($y0,$y1)}]
}
# inn closes its loop round the left end, inp round the right end, each bus no
# longer than its last stub towards the other end
set xl [expr {-[g xpair hx] - 1.2}]
m2h $xl [tcl::mathfunc::max {*}$ends(top,inn)] $tn
m2h $xl [tcl::mathfunc::max {*}$ends(bot,inn)] $bf
m2h [tcl::mathfunc::min {*}$ends(top,inp)] [expr {-$xl}] $tf
m2h [tcl::mathfunc::min {*}$ends(bot,inp)] [expr {-$xl}] $bn
rect metal2 [expr {$xl - 0.2}] [expr {$bf - 0.2}] [expr {$xl + 0.2}] [expr {$tn + 0.2}]
rect metal2 [expr {-$xl - 0.2}] [expr {$bn - 0.2}] [expr {-$xl + 0.2}] [expr {$tf + 0.2}]
m2h [expr {-$xedge}] $xl $yB
m2h $xedge [expr {-$xl}] $yB
lbl inn metal2 [expr {-$xedge + 0.3}] $yB
lbl inp metal2 [expr {$xedge - 0.3}] $yB

# tail: two drops from the tail source's drains to the pair's sources
foreach x {-8 8} {
    via via2 $x [expr {$yA - 4}]
    via via2 $x [expr {$yB + 4}]
    m3v $x [expr {$yA - 4}] [expr {$yB + 4}]
}

# one side's branch; side p at s = -1, side n at s = 1
proc branch {s t pc out} {
    global pfet nfet ring yA yB yC yD yE yF xedge
    # pair cascode: own well on its source; sources (even stripes) and ring up to the
    # pair's drain bus, drains (odd) down to the fold node
    dev xmpc_$t $pfet [expr {$s * 7.5}] $yC [dict merge $ring {w 20 l 0.5 nf 14}]
    strap xmpc_$t [expr {$yC + 6}] [evens 14] 1
    # nmos sink beside it
    dev xmsink_$t $nfet [expr {$s * 23.75}] $yC [dict merge $ring {w 18 l 3 nf 4}]
    strap xmsink_$t [expr {$yC + 6}] [evens 4] 1 [expr {$s * 30}]
    # fold node: one metal2 line through the sink's and the cascode's drains and one
    # drop to the nmos cascode's sources, the shortest join of the three
    set xs {}
    foreach r [odds 14] {lappend xs [rx xmpc_$t $r]}
    foreach r [odds 4] {lappend xs [rx xmsink_$t $r]}
    foreach x $xs {via via1 $x [expr {$yC - 6}]}
    m2h [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] [expr {$yC - 6}]
    # nmos cascode: sources (fold, the 4 inner stripes) up, drains (out) down
    dev xmncas_$t $nfet [expr {$s * 17.23}] $yD [dict merge $ring {w 23.25 l 3.5 nf 8}]
    strap xmncas_$t [expr {$yD + 8}] [odds 8]
    strap xmncas_$t [expr {$yD - 8}] [evens 8]
    strap xmncas_$t $yD {} 1 [expr {$s * 30}]
    set xf [expr {$s * 10}]
    via via2 $xf [expr {$yC - 6}]
    via via2 $xf [expr {$yD + 8}]
    m3v $xf [expr {$yC - 6}] [expr {$yD + 8}]
    # pc drop from the pair's bus
    set xp [expr {$s * 6}]
    set yp [expr {$pc eq "pc_p" ? $yB - 2 : $yB - 6}]
    via via2 $xp $yp
    via via2 $xp [expr {$yC + 6}]
    m3v $xp $yp [expr {$yC + 6}]
    # gates: sinks to vcmfb, pair cascodes to vss, nmos cascodes to vbnc (channel lines)
    stub [expr {$s * 23.75}] [gbar xmsink_$t -1] [expr {$yC - 11.7}]
    stub [expr {$s * 7.5}] [gbar xmpc_$t -1] [expr {$yC - 12.6}]
    stub [expr {$s * 17.23}] [gbar xmncas_$t 1] [expr {$yC - 13.5}]
    # pmos source (inner) and pmos cascode (outer), one vdd well each
    dev xmsrc_$t $pfet [expr {$s * 5}] $yE [dict merge $ring {w 20 l 1 nf 4}]
    dev xmpcas_$t $pfet [expr {$s * 15.3}] $yE [dict merge $ring {w 20 l 2 nf 4}]
    # vdd: sources' outer stripes and both rings, out to the side's vdd drop
    set xs [list [expr {$s * 34}]]
    foreach r [evens 4] {lappend xs [rx xmsrc_$t $r]}
    foreach n {xmsrc xmpcas} {
        lappend xs [expr {[g ${n}_$t xc] - [g ${n}_$t hx]}] [expr {[g ${n}_$t xc] + [g ${n}_$t hx]}]
    }
    foreach x [lrange $xs 1 end] {via via1 $x [expr {$yE + 3}]}
    m2h [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] [expr {$yE + 3}]
    # src node: the source's drains to the cascode's sources, side by side
    set xs {}
    foreach r [odds 4] {lappend xs [rx xmsrc_$t $r]}
    foreach r [evens 4] {lappend xs [rx xmpcas_$t $r]}
    foreach x $xs {via via1 $x [expr {$yE - 3}]}
    m2h [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] [expr {$yE - 3}]
    # output: cascode drains
    strap xmpcas_$t [expr {$yE + 7}] [odds 4]
    stub [expr {$s * 5}] [gbar xmsrc_$t 1] [expr {$yE + 12.6}]
    stub [expr {$s * 15.3}] [gbar xmpcas_$t 1] [expr {$yE + 11.7}]
    # output mim: two units of 24.89 um (notes in cells/pisco_ota.spice); the top plate
    # takes the output, the bottom plate (metal3) vss
    set xm [expr {$s * 14.6}]
    dev xcl_$t sky130_fd_pr__cap_mim_m3_1 $xm $yF {w 24.89 l 24.89 nx 1 ny 2} [expr {$s < 0}]
    set xo [expr {$xm - $s * 0.73}]
    # metal3 keeps 2.68 um from the mim (capm.11): the last step down is on metal4
    set yo [expr {$yF + 28.9}]
    rect metal4 [expr {$xo - 0.26}] [expr {$yF + 26.0}] [expr {$xo + 0.26}] [expr {$yo + 0.3}]
    via via3 $xo $yo
    via via2 $xo [expr {$yD - 8}]
    via via2 $xo [expr {$yE + 7}]
    m3v $xo [expr {$yD - 8}] $yo
    lbl $out metal3 $xo [expr {$yo + 0.1}]
    # supplies: vss drop from the sink's source strap to the mim's bottom plate; vdd
    # drop from the tail's strap to the branch's sources
    m3v [expr {$s * 30}] [expr {$yC + 6}] $yF
    rect metal3 [expr {min($s * 30, $s * 27.5)}] [expr {$yF - 2}] [expr {max($s * 30, $s * 27.5)}] [expr {$yF + 2}]
    foreach y [list [expr {$yC + 6}] $yD [expr {$yC - 12.6}]] {via via2 [expr {$s * 30}] $y}
    m3v [expr {$s * 34}] [expr {$yA + 4}] [expr {$yE + 3}]
    foreach y [list [expr {$yA + 4}] [expr {$yE + 3}]] {via via2 [expr {$s * 34}] $y}
}
branch -1 p pc_p outp
branch 1 n pc_n outn

# channel lines between the rows, across both sides; bias lines run out to the left edge
m2h [expr {-$xedge}] 23.75 [expr {$yC - 11.7}]
m2h -30 30 [expr {$yC - 12.6}]
m2h [expr {-$xedge}] 17.23 [expr {$yC - 13.5}]
m2h [expr {-$xedge}] 15.3 [expr {$yE + 11.7}]
m2h -5 5 [expr {$yE + 12.6}]
lbl vcmfb metal2 [expr {-$xedge + 0.3}] [expr {$yC - 11.7}]
lbl vbnc metal2 [expr {-$xedge + 0.3}] [expr {$yC - 13.5}]
lbl vbpc metal2 [expr {-$xedge + 0.3}] [expr {$yE + 11.7}]
# vbp: one metal3 drop on the axis, from the tail's gates to the sources' gates
via via2 0 [expr {$yE + 12.6}]
m3v 0 [expr {$yA + 12.6}] [expr {$yE + 12.6}]
lbl vbp metal3 0 [expr {$yA + 12.7}]
lbl vdd metal3 -34 [expr {$yA + 4}]
lbl vss metal3 -30 [expr {$yF}]

select top cell
drc on
drc check
drc catchup
drc count total
gds write build/gds/pisco_ota.gds
