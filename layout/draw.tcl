# drawing procs that the block scripts share (each layout/pisco_*.tcl drawn with the
# channel's leaves sources this file): a rectangle, via1 and via2 with the kit's
# enclosures, a kit generator's cell placed by its centre, a port label, and the metal1
# gate bar and pad fill over a device's fingers; the devices come from the kit's
# generators and every wire is drawn by the block's own script; units um

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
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

# via2 at (x, y), its metal2 enclosure longer along d2 (v: a drop's end)
proc v2 {x y {d2 v}} {
    set a 0.14
    set b 0.185
    if {$d2 == "v"} {rect metal2 [expr {$x-$a}] [expr {$y-$b}] [expr {$x+$a}] [expr {$y+$b}]} \
    else {rect metal2 [expr {$x-$b}] [expr {$y-$a}] [expr {$x+$b}] [expr {$y+$a}]}
    rect metal3 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
    rect via2 [expr {$x-$a}] [expr {$y-$a}] [expr {$x+$a}] [expr {$y+$a}]
}

# a generator's cell, turned clockwise by rot degrees, its bounding box centred at (x, y)
proc place {gen inst p x y {rot 0}} {
    box 0 0 0 0
    magic::gencell sky130::$gen $inst {*}$p
    snap internal
    select cell $inst
    if {$rot != 0} {clockwise $rot}
    lassign [box values] bx1 by1 bx2 by2
    set dx [expr {round($x*200) - ($bx1+$bx2)/2}]
    set dy [expr {round($y*200) - ($by1+$by2)/2}]
    if {$dx >= 0} {move e $dx} else {move w [expr {-$dx}]}
    if {$dy >= 0} {move n $dy} else {move s [expr {-$dy}]}
    select clear
}

# a port: its label on LAYER over the box
proc pin {name layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make
}

# gate bar: metal1 over the gate pads on side t (top) or b (bottom) of a device D (the
# dict of its finger centres fx, pad width pw, pad centres pt and pb, and centre x),
# reaching 0.2 um past the centre; returns the bar's centre line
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

# the same bar from the first finger to the last, stretched to x1 and x2 when given
proc gbar_to {d side {x1 {}} {x2 {}}} {
    set fx [dict get $d fx]
    set h [expr {[dict get $d pw]/2.0}]
    set a [expr {[lindex $fx 0] - $h}]
    set b [expr {[lindex $fx end] + $h}]
    if {$x1 ne {}} {set a [expr {min($a, $x1)}]}
    if {$x2 ne {}} {set b [expr {max($b, $x2)}]}
    if {$side == "t"} {
        set yc [dict get $d pt]
        rect metal1 $a [expr {$yc-0.115}] $b [expr {$yc+0.145}]
        return [expr {$yc + 0.015}]
    } else {
        set yc [dict get $d pb]
        rect metal1 $a [expr {$yc+0.115}] $b [expr {$yc-0.145}]
        return [expr {$yc - 0.015}]
    }
}

# pad fill: the unused gate pads on side t or b grown to metal1's minimum area
# (notes/layout-flip-gate-pad-area.md)
proc padfill {d side} {
    set h [expr {[dict get $d pw]/2.0}]
    foreach x [dict get $d fx] {
        if {$side == "t"} {set y [dict get $d pt]; rect metal1 [expr {$x-$h}] [expr {$y-0.115}] [expr {$x+$h}] [expr {$y+0.185}]} \
        else {set y [dict get $d pb]; rect metal1 [expr {$x-$h}] [expr {$y+0.115}] [expr {$x+$h}] [expr {$y-0.185}]}
    }
}
