# two transmission gates mirrored about x = 0, side p (outp) left and side n (outn)
# right; each gate a column, nfet below and pfet above, their guard rings shared on
# the axis; outp, vref and outn leave on metal3 at the top edge, vref on the axis
# m1 device exits and rails, m2 gate lines and straps, m3 the three signal drops; units um

load pisco_hold
snap internal
box 0 0 0 0

# helpers (and those of layout/draw.tcl)
source layout/draw.tcl
# a one-finger device from the kit's generator centred at (x, y); returns its stripe
# centres xs, gate contact rows pt and pb, and guard ring centre lines rb rt
proc mos {inst type w x y extra} {
    set p [dict merge [sky130::sky130_fd_pr__${type}_defaults] [list w $w l 0.15 nf 1 guard 1] $extra]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $inst {*}$p
    select cell $inst
    lassign [box values] bx1 by1 bx2 by2
    set dx [expr {round($x*200) - ($bx1+$bx2)/2}]
    set dy [expr {round($y*200) - ($by1+$by2)/2}]
    if {$dx >= 0} {move e $dx} else {move w [expr {-$dx}]}
    if {$dy >= 0} {move n $dy} else {move s [expr {-$dy}]}
    select clear
    if {$type == "nfet_01v8"} {set gp 0.275; set gr 0.785} else {set gp 0.32; set gr 0.83}
    return [dict create xs [list [expr {$x-0.22}] [expr {$x+0.22}]] \
        pt [expr {$y + $w/2.0 + $gp}] pb [expr {$y - $w/2.0 - $gp}] \
        rb [expr {$y - $w/2.0 - $gr}] rt [expr {$y + $w/2.0 + $gr}]]
}

# the columns: centres 0.79 um from the axis, so that the mirrored rings' sides lie
# exactly on each other there (notes/layout-cmfb-axis-ring.md); the nfets (4 um)
# under the pfets (8 um), the gate lines between them
set xc 0.79
set yn 0.0
set yp 10.4
set yslp 3.9
set yslpb 4.7
set vss_y0 -4.1; set vss_y1 -3.3
set vdd_y0 15.5; set vdd_y1 16.3
set ytop 17.2
# the stripes: out on the outer one, vref on the inner one (toward the axis)
foreach side {p n} s {-1 1} {
    set x [expr {$s*$xc}]
    set n [mos xmhn_$side nfet_01v8 4 $x $yn {viagb 70}]
    set p [mos xmhp_$side pfet_01v8 8 $x $yp {viagt 70}]
    # rings: the nfets' down to vss, the pfets' up to vdd
    rect metal1 [expr {$x-0.5}] $vss_y1 [expr {$x+0.5}] [dict get $n rb]
    rect metal1 [expr {$x-0.5}] [dict get $p rt] [expr {$x+0.5}] $vdd_y0
    # gates: the nfet's top contact up to slp, the pfet's bottom one down to slpb
    set yg [dict get $n pt]
    rect metal1 [expr {$x-0.2}] [expr {$yg-0.115}] [expr {$x+0.2}] [expr {$yg+0.145}]
    v1 $x [expr {$yg+0.015}] h v
    rect metal2 [expr {$x-0.13}] $yg [expr {$x+0.13}] $yslp
    set yg [dict get $p pb]
    rect metal1 [expr {$x-0.2}] [expr {$yg+0.115}] [expr {$x+0.2}] [expr {$yg-0.145}]
    v1 $x [expr {$yg-0.015}] h v
    rect metal2 [expr {$x-0.13}] $yg [expr {$x+0.13}] $yslpb
    # the unused gate contacts grown to metal1's minimum area (notes/layout-flip-gate-pad-area.md)
    set yg [dict get $n pb]
    rect metal1 [expr {$x-0.145}] [expr {$yg+0.115}] [expr {$x+0.145}] [expr {$yg-0.185}]
    set yg [dict get $p pt]
    rect metal1 [expr {$x-0.145}] [expr {$yg-0.115}] [expr {$x+0.145}] [expr {$yg+0.185}]
    # out: the outer stripes near their top ends, on one metal3 drop to the top edge
    set xo [lindex [dict get $n xs] [expr {$s > 0 ? 1 : 0}]]
    foreach y [list [expr {$yn + 1.5}] [expr {$yp + 3.5}]] {
        v1 $xo $y v v
        v2 $xo $y
    }
    rect metal3 [expr {$xo-0.165}] [expr {$yn+1.3}] [expr {$xo+0.165}] $ytop
    # vref: the inner stripes near their bottom ends, strapped across the axis
    set xi [lindex [dict get $n xs] [expr {$s > 0 ? 0 : 1}]]
    foreach y [list [expr {$yn - 1.5}] [expr {$yp - 3.5}]] {
        v1 $xi $y v h
        rect metal2 0 [expr {$y-0.13}] $xi [expr {$y+0.13}]
    }
}
# vref on the axis: both straps onto one metal3 drop
foreach y [list [expr {$yn - 1.5}] [expr {$yp - 3.5}]] {v2 0 $y}
rect metal3 -0.165 [expr {$yn-1.7}] 0.165 $ytop

# gate lines and rails, full width, pins at the left edge
set xl -2.4
set xr 2.4
rect metal2 $xl [expr {$yslp-0.15}] $xr [expr {$yslp+0.15}]
rect metal2 $xl [expr {$yslpb-0.15}] $xr [expr {$yslpb+0.15}]
rect metal1 $xl $vss_y0 $xr $vss_y1
rect metal1 $xl $vdd_y0 $xr $vdd_y1
pin slp metal2 $xl [expr {$yslp-0.15}] [expr {$xl+0.3}] [expr {$yslp+0.15}]
pin slpb metal2 $xl [expr {$yslpb-0.15}] [expr {$xl+0.3}] [expr {$yslpb+0.15}]
pin vss metal1 $xl $vss_y0 [expr {$xl+0.3}] $vss_y1
pin vdd metal1 $xl $vdd_y0 [expr {$xl+0.3}] $vdd_y1
pin outp metal3 -1.175 [expr {$ytop-0.3}] -0.845 $ytop
pin vref metal3 -0.165 [expr {$ytop-0.3}] 0.165 $ytop
pin outn metal3 0.845 [expr {$ytop-0.3}] 1.175 $ytop

# Magic's own rules, for a quick look (signoff runs the kit's decks)
select top cell
drc check
drc catchup
set n 0
foreach {why boxes} [drc listall why] {incr n [llength $boxes]; puts "pisco_hold drc: $why"}
puts "pisco_hold: [expr {[box width]/200.0}] x [expr {[box height]/200.0}] um, $n Magic DRC errors"
gds write build/gds/pisco_hold.gds
