# one cell for all four banks of the channel (side N, side P, and bank 2 of each), so
# nothing in it depends on where it sits; west to east: supply and vref drops, the bit
# switches, the collectors, the unit array in its ring of dummies, with a fixed plate
# above and below it; units um
# m1 vertical inside the switch rows, m2 horizontal (channels, switch lines), m3
# vertical (drops, collectors) and the bottom plates, m4 the top plates, m5 pa

load pisco_trimcap
snap internal
box 0 0 0 0

# helpers (and those of layout/draw.tcl)
source layout/draw.tcl

# via4 (0.8 um cut) at (x, y) from a top plate to the pa straps
proc v4 {x y} {
    rect metal4 [expr {$x-0.59}] [expr {$y-0.59}] [expr {$x+0.59}] [expr {$y+0.59}]
    rect via4 [expr {$x-0.59}] [expr {$y-0.59}] [expr {$x+0.59}] [expr {$y+0.59}]
}

# a single-finger switch centred at (x, y); returns its geometry: stripes xs (west,
# east), gate contact rows pt/pb, the guard ring's centre lines rl rr rb rt and its
# outer edges bl br bb bt
proc mos {inst type w x y {extra {}}} {
    set p [dict merge [sky130::sky130_fd_pr__${type}_defaults] \
        [list w $w l 0.15 nf 1 guard 1] $extra]
    place sky130_fd_pr__$type $inst $p $x $y
    if {$type == "nfet_01v8"} {set gp 0.275; set gr 0.785; set bb 0.21} \
    else {set gp 0.32; set gr 0.83; set bb 0.265}
    set hx 0.79
    set hy [expr {$w/2.0 + $gr}]
    return [dict create x $x y $y w $w xs [list [expr {$x-0.22}] [expr {$x+0.22}]] \
        pt [expr {$y + $w/2.0 + $gp}] pb [expr {$y - $w/2.0 - $gp}] \
        rl [expr {$x - $hx}] rr [expr {$x + $hx}] rb [expr {$y - $hy}] rt [expr {$y + $hy}] \
        bl [expr {$x - $hx - $bb}] br [expr {$x + $hx + $bb}] \
        bb [expr {$y - $hy - $bb}] bt [expr {$y + $hy + $bb}]]
}

# the bottom gate contact's metal1 bar; returns its centre y
proc gbar1 {d} {
    set x [dict get $d x]
    set yc [dict get $d pb]
    rect metal1 [expr {$x-0.2}] [expr {$yc+0.115}] [expr {$x+0.2}] [expr {$yc-0.145}]
    return [expr {$yc - 0.015}]
}

# the unused top gate contact: its metal1 grown to the minimum area
proc padfill1 {d} {
    set x [dict get $d x]
    set y [dict get $d pt]
    rect metal1 [expr {$x-0.145}] [expr {$y-0.115}] [expr {$x+0.145}] [expr {$y+0.185}]
}

# the unit array
# units of 4.32 um turned a quarter, so that each bottom plate's contact strip lies
# north of its plate; pitch 5.92 x 7.38 (metal3 1.2 apart, capm.2b); relative to a
# unit's centre its capm spans x +-2.16, y -2.89 to 1.43, the metal3 north of the
# capm (1.43 to 3.09) is where its bit node leaves
set px 5.92
set py 7.38
proc ux {c} {global px; expr {$c * $px}}
proc uy {r} {global py; expr {$r * $py}}
set unit [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 4.32 l 4.32}]
# 4 columns by 8 rows, each bit's units in pairs mirrored through the array's centre;
# bit 0 beside the centre, its mirror slot a dummy (D), and the channel north of each
# row carries its three or four nets; rows from the bottom, columns from the west
set plan {
    {4 3 4 4}
    {3 4 4 2}
    {4 3 2 4}
    {3 0 1 4}
    {4 1 D 3}
    {4 2 3 4}
    {2 4 4 3}
    {4 4 3 4}
}
# channel tracks above each row, at least 0.14 um off the capm (capm.11), the lowest
# three under the unit's own metal3 and the fourth through its edge
set tracks {1.72 2.14 2.56 2.98}
set ntrack [dict create]
for {set r 0} {$r < 8} {incr r} {
    set nets {}
    foreach b [lindex $plan $r] {
        set n [expr {$b eq "D" ? "vss" : "b$b"}]
        if {[lsearch $nets $n] < 0} {lappend nets $n}
    }
    set k 0
    foreach n $nets {dict set ntrack $r $n [lindex $tracks $k]; incr k}
}
# collectors west of the ring, 1.34 um or more from any capm: one vertical metal3 line
# a bit, and pb's beyond them toward the switches
set xring [expr {[ux -1] - 2.36}]
set bcol [dict create b4 -9.8 b3 -10.5 b2 -11.2 b1 -11.9 b0 -12.6]
set pbcol -13.4
set reach [dict create]
proc reach {n y} {
    upvar reach reach
    if {[dict exists $reach $n]} {
        lassign [dict get $reach $n] a b
        dict set reach $n [list [expr {min($a,$y)}] [expr {max($b,$y)}]]
    } else {dict set reach $n [list $y $y]}
}
for {set c -1} {$c <= 4} {incr c} {
    for {set r -1} {$r <= 8} {incr r} {
        set x [ux $c]
        set y [uy $r]
        set ring [expr {$c < 0 || $c > 3 || $r < 0 || $r > 7}]
        set b [expr {$ring ? "D" : [lindex $plan $r $c]}]
        set name [expr {$ring ? "xdr_${c}_$r" : "xcu_${c}_$r"}]
        place sky130_fd_pr__cap_mim_m3_1 [string map {- m} $name] $unit $x $y 270
        if {$b eq "D"} {
            # dummy: top plate onto its own contact strip, both plates on vss
            rect metal4 [expr {$x-1.9}] [expr {$y+1.0}] [expr {$x+1.9}] [expr {$y+2.8}]
        }
        if {!$ring} {
            # the bit node down to its track, which runs west to its collector
            set n [expr {$b eq "D" ? "vss" : "b$b"}]
            set yt [expr {$y + [dict get $ntrack $r $n]}]
            v2 $x $yt h
        }
    }
}
# the tracks: from the collector (or, for the inner dummy, the west ring column) to
# the row's last unit on that net
for {set r 0} {$r < 8} {incr r} {
    dict for {n yrel} [dict get $ntrack $r] {
        set y [expr {[uy $r] + $yrel}]
        set xe -1e9
        for {set c 0} {$c < 4} {incr c} {
            set b [lindex $plan $r $c]
            if {($b eq "D" && $n eq "vss") || "b$b" eq $n} {set xe [ux $c]}
        }
        if {$n eq "vss"} {
            set xw [ux -1]
            v2 $xw $y h
        } else {
            set xw [dict get $bcol $n]
            v2 $xw $y h
            reach $n $y
        }
        rect metal2 [expr {$xw-0.185}] [expr {$y-0.14}] [expr {$xe+0.185}] [expr {$y+0.14}]
    }
}
# pa: the top plates of a row joined on metal4 across the gaps between columns (the
# contact strips block the way north), a via4 in each gap, where no mimcc lies under
# it; a dummy's neighbour takes a landing of its own, 0.8 um from the dummy's plate
set ycap -0.73
for {set r 0} {$r < 8} {incr r} {
    for {set c 0} {$c < 3} {incr c} {
        set a [expr {[lindex $plan $r $c] ne "D"}]
        set b [expr {[lindex $plan $r [expr {$c+1}]] ne "D"}]
        set y [expr {[uy $r] + $ycap}]
        set xl [expr {[ux $c] + 1.9}]
        set xr [expr {[ux [expr {$c+1}]] - 1.9}]
        if {$a && $b} {
            rect metal4 $xl [expr {$y-1.8}] $xr [expr {$y+1.8}]
            v4 [expr {[ux $c] + $px/2}] $y
        } elseif {$a} {
            v4 [expr {$xl + 0.655}] $y
        } elseif {$b} {
            v4 [expr {$xr - 0.655}] $y
        }
    }
}

# the ring: the dummies' metal3 joined into one frame, and their metal4 with it; both
# plates on vss, the substrate's own net, so the frame's capacitance to the substrate
# loads no node (on vref it would load the reference that the parked bits share)
set ax1 $xring
set ax2 [expr {[ux 4] + 2.36}]
set ay1 [expr {[uy -1] - 3.09}]
set ay2 [expr {[uy 8] + 3.09}]
foreach layer {metal3 metal4} {
    set e [expr {$layer eq "metal3" ? 0 : 0.25}]
    rect $layer $ax1 $ay1 $ax2 [expr {[uy -1] + 3.09 - $e}]
    rect $layer $ax1 [expr {[uy 8] - 3.09 + $e}] $ax2 $ay2
    rect $layer $ax1 $ay1 [expr {[ux -1] + 2.36 - $e}] $ay2
    rect $layer [expr {[ux 4] - 2.36 + $e}] $ay1 $ax2 $ay2
}

# the fixed plates, 29 um, one above and one below the array, their capm centres
# mirrored through the array's centre (capm centre 0.73 um west of the cell's centre)
set fix [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 29 l 29}]
set cx [expr {([ux 0] + [ux 3]) / 2.0}]
set cy [expr {([uy 0] + [uy 7]) / 2.0 - 0.73}]
set fxc [expr {$cx + 0.73}]
set fny [expr {$ay2 + 1.6 + 14.7}]
set fsy [expr {2*$cy - $fny}]
place sky130_fd_pr__cap_mim_m3_1 xcfix1 $fix $fxc $fny
place sky130_fd_pr__cap_mim_m3_1 xcfix2 $fix $fxc $fsy
set fl [expr {$fxc - 15.43}]

# pa: one metal5 strap over each gap between columns, from plate to plate, 2.4 um wide
# to enclose the offset via4 beside the inner dummy too; each plate's top metal4
# reaches out toward the array to a via4 clear of its mimcc
set yls [expr {$fsy + 14.7 - 0.395 + 0.75}]
set yln [expr {$fny - 14.7 + 0.395 - 0.75}]
for {set c 0} {$c < 3} {incr c} {
    set x [expr {[ux $c] + $px/2}]
    rect metal5 [expr {$x-1.2}] [expr {$yls-0.8}] [expr {$x+1.2}] [expr {$yln+0.8}]
    rect metal4 [expr {$x-0.59}] [expr {$yls-1.0}] [expr {$x+0.59}] $yls
    rect metal4 [expr {$x-0.59}] $yln [expr {$x+0.59}] [expr {$yln+1.0}]
    v4 $x $yls
    v4 $x $yln
}
# the middle strap runs on over both plates to the block's edges, where pa is taken
set xpa [expr {[ux 1] + $px/2}]
rect metal5 [expr {$xpa-1.2}] [expr {$fsy-14.7}] [expr {$xpa+1.2}] [expr {$fny+14.7}]

# pb: both plates' metal3 out west to the pb collector
foreach yp [list $fsy $fny] {
    set yb [expr {$yp - 14.7}]
    rect metal3 [expr {$pbcol-0.25}] $yb [expr {$fl + 0.15}] [expr {$yb + 1.0}]
}
rect metal3 [expr {$pbcol-0.25}] [expr {$fsy-14.7}] [expr {$pbcol+0.25}] [expr {$fny-13.7}]

# the bit switches, a row a bit, west of the collectors
# per row, west to east: the parking pfet and nfet (to vref), the transmission gate's
# nfet and pfet (to pb); each a single finger, as the schematic, with its gate contact
# at the bottom. Above the row: y1 on metal2 (vref, and b_k out to its collector) and y2
# on metal3 (b_k between the parking devices, pb out to its collector); below: the gate
# lines on_k and on_k_b and the rails vss and vdd, on metal2 from the west edge
set sizes {
    4 {16 16 4 2}
    3 {8 8 2 1}
    2 {4 4 1 0.5}
    1 {2 2 0.5 0.42}
    0 {1 1 0.42 0.42}
}
# the channels' tracks cross the collectors: a row's y1 line keeps clear of them
set busy {}
for {set r 0} {$r < 8} {incr r} {
    dict for {n yrel} [dict get $ntrack $r] {if {$n ne "vss"} {lappend busy [expr {[uy $r] + $yrel}]}}
}
proc clear_of {y busy} {
    set moved 1
    while {$moved} {
        set moved 0
        foreach t $busy {if {abs($y - $t) < 0.5} {set y [expr {$t + 0.5}]; set moved 1}}
    }
    return $y
}
set xe [expr {$pbcol - 0.25 - 0.6}]
set xtgp [expr {$xe - 1.06}]
set xtgn [expr {$xtgp - 1.06 - 0.4 - 1.0}]
set xpkn [expr {$xtgn - 2.0 - 0.4}]
set xpkp [expr {$xpkn - 1.0 - 0.4 - 1.06}]
set xvref [expr {$xpkp - 1.06 - 0.7}]
set xvdd [expr {$xvref - 0.9}]
set xvss [expr {$xvdd - 0.9}]
set xw [expr {$xvss - 0.6}]
set ytop [expr {$fsy - 14.7 + 1.6}]
set rails [dict create vss {} vdd {} vref {}]
foreach {k ws} $sizes {
    lassign $ws wn wp wkn wkp
    set wmax [expr {max($wn, $wp)}]
    set y6 [expr {$ytop + 0.3}]
    set y5 [expr {$y6 + 0.6}]
    set y4 [expr {$y5 + 0.6}]
    set y3 [expr {$y4 + 0.6}]
    set yc [expr {$y3 + 0.5 + 1.1 + $wmax/2.0}]
    set y1 [clear_of [expr {$yc + $wmax/2.0 + 1.1 + 0.5}] $busy]
    set y2 [expr {$y1 + 0.7}]
    set ytop [expr {$y2 + 0.6}]
    set pkp [mos xmpk${k}_p pfet_01v8 $wkp $xpkp $yc {viagl 100}]
    set pkn [mos xmpk${k}_n nfet_01v8 $wkn $xpkn $yc {viagl 100}]
    set tgn [mos xmon${k}_n nfet_01v8 $wn $xtgn $yc {viagl 100}]
    set tgp [mos xmon${k}_p pfet_01v8 $wp $xtgp $yc {viagl 100}]
    # stripes: the west one up on metal2 to y1, the east one up on metal3 to y2
    foreach d [list $pkp $pkn $tgn $tgp] {
        lassign [dict get $d xs] s0 s1
        v1 $s0 $yc v v
        rect metal2 [expr {$s0-0.13}] $yc [expr {$s0+0.13}] $y1
        v1 $s1 $yc v v
        v2 $s1 $yc v
        rect metal3 [expr {$s1-0.165}] $yc [expr {$s1+0.165}] $y2
        padfill1 $d
    }
    # gates: on_k to the parking pfet and the nfet of the gate, on_k_b to the others
    foreach d [list $pkp $pkn $tgn $tgp] yg [list $y3 $y4 $y3 $y4] {
        set x [dict get $d x]
        set yb [gbar1 $d]
        rect metal1 [expr {$x-0.115}] $yg [expr {$x+0.115}] $yb
        v1 $x $yg v h
    }
    foreach yg [list $y3 $y4] n [list on$k on${k}_b] {
        rect metal2 $xw [expr {$yg-0.14}] [expr {$xtgp+0.2}] [expr {$yg+0.14}]
        pin $n metal2 $xw [expr {$yg-0.14}] [expr {$xw+0.3}] [expr {$yg+0.14}]
    }
    # body ties: each ring's west side down to its rail
    foreach d [list $pkp $pkn $tgn $tgp] yr [list $y6 $y5 $y5 $y6] {
        set x [dict get $d rl]
        rect metal1 [expr {$x-0.115}] $yr [expr {$x+0.115}] [dict get $d y]
        v1 $x $yr v h
    }
    rect metal2 $xvss [expr {$y5-0.14}] [dict get $tgn rl] [expr {$y5+0.14}]
    rect metal2 $xvdd [expr {$y6-0.14}] [dict get $tgp rl] [expr {$y6+0.14}]
    v2 $xvss $y5 h
    v2 $xvdd $y6 h
    # y1: vref from the west drop to the parking devices; b_k from the parking nfet's
    # east stripe out to the collector
    set s [lindex [dict get $pkn xs] 0]
    rect metal2 $xvref [expr {$y1-0.14}] [expr {$s+0.13}] [expr {$y1+0.14}]
    v2 $xvref $y1 h
    set s [lindex [dict get $pkn xs] 1]
    set xb [dict get $bcol b$k]
    rect metal2 [expr {$s-0.14}] [expr {$y1-0.14}] [expr {$xb+0.185}] [expr {$y1+0.14}]
    v2 $s $y1 v
    v2 $xb $y1 h
    reach b$k $y1
    # y2: b_k between the parking devices, pb from the gate out to its collector
    rect metal3 [expr {[lindex [dict get $pkp xs] 1]-0.165}] [expr {$y2-0.165}] \
        [expr {[lindex [dict get $pkn xs] 1]+0.165}] [expr {$y2+0.165}]
    rect metal3 [expr {[lindex [dict get $tgn xs] 1]-0.165}] [expr {$y2-0.165}] \
        $pbcol [expr {$y2+0.165}]
    foreach n {vss vdd vref} y [list $y5 $y6 $y1] {dict lappend rails $n $y}
}
# the collectors
dict for {n yy} $reach {
    lassign $yy y1 y2
    set x [dict get $bcol $n]
    rect metal3 [expr {$x-0.15}] [expr {$y1-0.165}] [expr {$x+0.15}] [expr {$y2+0.165}]
}

# the dummies' frame to vss: one metal2 line from the ring's top row to the vss drop
set yv [expr {[uy 8] + 2.14}]
v2 [ux -1] $yv h
rect metal2 $xvss [expr {$yv-0.14}] [ux -1] [expr {$yv+0.14}]
v2 $xvss $yv h
dict lappend rails vss $yv

# the west drops, and the ports
set ybot [expr {$fsy - 14.7}]
dict for {n yy} $rails {
    set x [set x$n]
    set y2 [tcl::mathfunc::max {*}$yy]
    rect metal3 [expr {$x-0.25}] $ybot [expr {$x+0.25}] [expr {$y2+0.165}]
    pin $n metal3 [expr {$x-0.25}] $ybot [expr {$x+0.25}] [expr {$ybot+0.5}]
}
pin pb metal3 [expr {$pbcol-0.25}] [expr {$fsy-14.7}] [expr {$pbcol+0.25}] [expr {$fsy-14.2}]
pin pa metal5 [expr {$xpa-1.2}] [expr {$fny+13.7}] [expr {$xpa+1.2}] [expr {$fny+14.7}]

# Magic's own rules, for a quick look (signoff runs the kit's decks)
select top cell
drc check
drc catchup
set n 0
foreach {why boxes} [drc listall why] {incr n [llength $boxes]; puts "pisco_trimcap drc: $why ([llength $boxes])"}
puts "pisco_trimcap: [expr {[box width]/200.0}] x [expr {[box height]/200.0}] um, $n Magic DRC errors"
gds write build/gds/pisco_trimcap.gds
