# side p left of the axis x = 0, side n right: each shape is drawn once in side n's
# coordinates and painted twice through the sign S, so the two sides match
# m1 device exits, m2 buses, m3 bottom plates, m4 top plates and vcmfb; units um

load pisco_cmfb
box 0 0 0 0

set S 1
proc f {v} { return [format %.3f $v] }
# paint LAYER over x1..x2, y1..y2 in side n's coordinates, mirrored by S
proc rect {layer x1 y1 x2 y2} {
    global S
    set a [expr {$S * $x1}]
    set b [expr {$S * $x2}]
    if {$a > $b} { set t $a; set a $b; set b $t }
    box [f $a]um [f $y1]um [f $b]um [f $y2]um
    paint $layer
}
proc sq {layer x y h} { rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
# vias with the kit's enclosures (Magic's contact sizes include the cut's surround)
proc mcon {x y} { sq viali $x $y 0.085; rect m1 [expr {$x-0.115}] [expr {$y-0.145}] [expr {$x+0.115}] [expr {$y+0.145}] }
proc v1 {x y} { sq m1 $x $y 0.16; sq m2 $x $y 0.16; sq via1 $x $y 0.13 }
proc v2 {x y} { sq m2 $x $y 0.19; sq m3 $x $y 0.25; sq via2 $x $y 0.14 }
proc v3 {x y} { sq m3 $x $y 0.25; sq m4 $x $y 0.25; sq via3 $x $y 0.16 }
proc label_on {name layer x1 y1 x2 y2} {
    box [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    label $name c $layer
    port make
}

# place a kit device with its cell origin at (x, y) of side n, mirrored on side p
proc dev {gen name params x y} {
    global S
    box 0 0 0 0
    magic::gencell sky130::$gen $name {*}[dict merge [sky130::${gen}_defaults] $params]
    # gencell puts the cell's FIXED_BBOX lower left at the box: move its origin to x, y
    set fb [cellname list property [instance list celldef $name] FIXED_BBOX]
    set dx [expr {$S * $x + [lindex $fb 0] * 0.005}]
    set dy [expr {$y + [lindex $fb 1] * 0.005}]
    select cell $name
    if {$dx >= 0} { move e [f $dx]um } else { move w [f [expr {-$dx}]]um }
    if {$dy >= 0} { move n [f $dy]um } else { move s [f [expr {-$dy}]]um }
    if {$S < 0} { sideways }
    select clear
}
set NFET {w 1 l 0.15 nf 1 guard 1}
set PFET {w 2 l 0.15 nf 1 guard 1}
# as the kit's generator draws them, from the cell origin: nfet w 1 source/drain m1
# at x +-(0.105..0.335), y +-0.5, gate pads at y +-(0.66..0.89), p-tap ring to
# x +-0.875, y +-1.37; pfet w 2: y +-1.0, gate pads +-(1.205..1.435), n-tap ring
# y +-1.915, n-well +-2.095

set yc 7.75          ;# centre line of row B (the vdd bus ends at y = 0)
set c1 0.79          ;# mrb and mib: their rings overlap exactly on the axis
set cn 13.6          ;# TG nfets
set cp 16.2          ;# TG pfets (their n-well 0.67 from the nfets' p-tap ring)
set xg [expr {$cn + 1.3}]   ;# cst column between the TG's nfets and pfets
set ycs $yc          ;# Cs centre
set ycc [expr {$yc + 12.65}] ;# Cc centre (bottom plate from yc + 6.4)
# buses (centre, half height)
set B(phrb)    [list [expr {$yc + 5.75}] 0.15]
set B(phr)     [list [expr {$yc + 5.15}] 0.15]
set B(vss)     [list [expr {$yc - 4.35}] 0.2]
set B(phi)     [list [expr {$yc - 5.05}] 0.15]
set B(phib)    [list [expr {$yc - 5.65}] 0.15]
set B(vref)    [list [expr {$yc - 6.25}] 0.15]
set B(vbn_ref) [list [expr {$yc - 6.85}] 0.15]
set B(vdd)     [list [expr {$yc - 7.55}] 0.2]
set xbus 17.8
proc by {n} { global B; return [lindex $B($n) 0] }

foreach side {p n} s {-1 1} {
    set S $s
    if {$side eq "p"} { set out outp } else { set out outn }

    # capacitors: bottom-plate strip (the generator's m3-to-m4 contact) on the outer side
    # The bottom plates (m3, with the substrate parasitic) take the driven nodes, the
    # output and cst; the top plates take vcmfb and csb. A parasitic on csb would be
    # charged to vbn_ref in integrate and shared with vcmfb in reset, weakening the
    # correction.
    dev sky130_fd_pr__cap_mim_m3_1 xcc_$side {w 12.1 l 12.1} [expr {0.6 + 6.98}] $ycc
    dev sky130_fd_pr__cap_mim_m3_1 xcs_$side {w 6.92 l 6.92} [expr {3.0 + 4.39}] $ycs

    # switches on csb beside the axis: mrb on top (vcmfb short), mib below
    dev sky130_fd_pr__nfet_01v8 xmrb_$side $NFET $c1 [expr {$yc + 1.285}]
    dev sky130_fd_pr__nfet_01v8 xmib_$side $NFET $c1 [expr {$yc - 1.285}]
    # transmission gates at the outer edge: reset (to the output) on top, integrate
    # (to vref) below; cst in the column between nfets and pfets
    dev sky130_fd_pr__nfet_01v8 xmrn_$side $NFET $cn [expr {$yc + 1.285}]
    dev sky130_fd_pr__nfet_01v8 xmin_$side $NFET $cn [expr {$yc - 1.285}]
    dev sky130_fd_pr__pfet_01v8 xmrp_$side $PFET $cp [expr {$yc + 1.83}]
    dev sky130_fd_pr__pfet_01v8 xmip_$side $PFET $cp [expr {$yc - 1.83}]

    # vcmfb: mrb sources joined across the axis, a via stack on the axis, m4 up the axis
    # to the bridge between the Cc top plates; no output net comes near it but through Cc
    set y [expr {$yc + 1.285}]
    rect m1 0 [expr {$y-0.15}] [expr {$c1-0.105}] [expr {$y+0.15}]
    v1 0 $y; v2 0 $y; v3 0 $y
    rect m4 0 [expr {$y-0.25}] 0.3 [expr {$ycc-6.25+1.4}]
    rect m4 0 [expr {$ycc-6.25+0.4}] 1.6 [expr {$ycc-6.25+1.4}]

    # vbn_ref: mib sources joined across the axis, m1 down the axis to its bus
    set y [expr {$yc - 1.285}]
    rect m1 0 [expr {$y-0.15}] [expr {$c1-0.105}] [expr {$y+0.15}]
    rect m1 0 [by vbn_ref] 0.15 $y
    v1 0 [by vbn_ref]

    # csb: mrb and mib drains, one m1 column, a stack to m4 and the Cs top plate
    foreach y [list [expr {$yc + 1.285}] [expr {$yc - 1.285}]] {
        rect m1 [expr {$c1+0.105}] [expr {$y-0.15}] 1.7 [expr {$y+0.15}]
    }
    # (its m3 pad 1.34 um from Cs's capm: capm.11)
    rect m1 1.4 [expr {$yc-1.435}] 1.7 [expr {$yc+1.435}]
    v1 1.55 $yc; v2 1.55 $yc; v3 1.55 $yc
    rect m4 1.3 [expr {$yc-0.25}] 3.8 [expr {$yc+0.25}]

    # gates: reset switches up to phr/phrb, integrate switches down to phi/phib
    foreach {x ytop bus} [list $c1 [expr {$yc+1.945}] phr  $cn [expr {$yc+1.945}] phr  $cp [expr {$yc+1.83+1.205}] phrb] {
        rect m1 [expr {$x-0.145}] $ytop [expr {$x+0.145}] [by $bus]
        v1 $x [by $bus]
    }
    foreach {x ybot bus} [list $c1 [expr {$yc-1.945}] phi  $cn [expr {$yc-1.945}] phi  $cp [expr {$yc-1.83-1.205}] phib] {
        rect m1 [expr {$x-0.145}] [by $bus] [expr {$x+0.145}] $ybot
        v1 $x [by $bus]
    }

    # ties: p-tap rings to vss, the pfets' n-tap ring to vdd, one contact each
    foreach {x yr bus} [list [expr {$c1+0.5}] [expr {$yc-2.57}] vss  [expr {$cn-0.45}] [expr {$yc-2.57}] vss  [expr {$cp+0.45}] [expr {$yc-3.66}] vdd] {
        mcon $x $yr
        rect m1 [expr {$x-0.115}] [by $bus] [expr {$x+0.115}] $yr
        v1 $x [by $bus]
    }

    # the gate pads left unused (toward the shared ring) grown to m1's minimum area
    foreach {x y h} [list $c1 $yc 1.285  $cn $yc 1.285  $cp $yc 1.83] {
        set g [expr {$h == 1.285 ? 0.66 : 1.205}]
        rect m1 [expr {$x-0.145}] [expr {$y+$h-$g-0.29}] [expr {$x+0.145}] [expr {$y+$h-$g}]
        rect m1 [expr {$x-0.145}] [expr {$y-$h+$g}] [expr {$x+0.145}] [expr {$y-$h+$g+0.29}]
    }

    # cst: TG drains to the column at xg, a stack to m3 and the Cs bottom plate
    foreach y [list [expr {$yc + 1.285}] [expr {$yc - 1.285}]] {
        rect m1 [expr {$cn+0.105}] [expr {$y-0.15}] [expr {$xg+0.15}] [expr {$y+0.15}]
    }
    foreach y [list [expr {$yc + 1.83}] [expr {$yc - 1.83}]] {
        rect m1 [expr {$xg-0.15}] [expr {$y-0.15}] [expr {$cp-0.105}] [expr {$y+0.15}]
    }
    rect m1 [expr {$xg-0.15}] [expr {$yc-1.98}] [expr {$xg+0.15}] [expr {$yc+1.98}]
    v1 $xg $yc; v2 $xg $yc
    rect m3 11.6 [expr {$yc-0.25}] [expr {$xg+0.25}] [expr {$yc+0.25}]

    # output: reset TG sources up to an m2 bar, and an m3 drop from the Cc bottom plate
    set yo [expr {$yc + 4.45}]
    set y [expr {$yc + 1.285}]
    rect m1 [expr {$cn-1.46}] [expr {$y-0.15}] [expr {$cn-0.105}] [expr {$y+0.15}]
    v1 [expr {$cn-1.3}] $y
    rect m2 [expr {$cn-1.45}] $y [expr {$cn-1.15}] $yo
    set y [expr {$yc + 1.83}]
    rect m1 [expr {$cp+0.105}] [expr {$y-0.15}] [expr {$cp+1.46}] [expr {$y+0.15}]
    v1 [expr {$cp+1.3}] $y
    rect m2 [expr {$cp+1.15}] $y [expr {$cp+1.45}] $yo
    rect m2 [expr {$cn-1.46}] [expr {$yo-0.2}] [expr {$cp+1.46}] [expr {$yo+0.2}]
    v2 13.5 $yo
    rect m3 13.0 [expr {$yo-0.25}] 14.0 [expr {$ycc-6.25+0.5}]
    label_on $out metal3 [expr {$S*13.5}] [expr {$yc+5.4}] [expr {$S*13.5}] [expr {$yc+5.4}]

    # vref: integrate TG sources down to the vref bus
    set y [expr {$yc - 1.285}]
    rect m1 [expr {$cn-1.45}] [expr {$y-0.15}] [expr {$cn-0.105}] [expr {$y+0.15}]
    rect m1 [expr {$cn-1.45}] [by vref] [expr {$cn-1.15}] [expr {$y+0.15}]
    v1 [expr {$cn-1.3}] [by vref]
    set y [expr {$yc - 1.83}]
    rect m1 [expr {$cp+0.105}] [expr {$y-0.15}] [expr {$cp+1.45}] [expr {$y+0.15}]
    rect m1 [expr {$cp+1.15}] [by vref] [expr {$cp+1.45}] [expr {$y+0.15}]
    v1 [expr {$cp+1.3}] [by vref]

    # buses, full width
    foreach n [array names B] {
        lassign $B($n) y h
        rect m2 0 [expr {$y-$h}] $xbus [expr {$y+$h}]
    }
}
set S 1

foreach n [array names B] {
    lassign $B($n) y h
    label_on $n metal2 -$xbus [f [expr {$y-$h}]] [expr {-$xbus+0.3}] [f [expr {$y+$h}]]
}
label_on vcmfb metal4 -0.3 [f [expr {$ycc-6.25+0.5}]] 0.3 [f [expr {$ycc-6.25+1.3}]]

select clear
drc check
drc catchup
puts "pisco_cmfb: magic drc count [drc list count total]"
gds write build/gds/pisco_cmfb.gds
