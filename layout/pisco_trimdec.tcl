# one row of ten inverters with shared rails: vdd rail, pfets on it, nfets under the
# vss rail; each net runs on one metal3 track over the row, every terminal drops onto it
# on metal2 (pfet terminals on even multiples of 0.46 um, nfet terminals on odd ones).
# The code t4..t0 comes up from the bottom edge and the bit lines leave at the top edge
# on metal4 columns, in the order of pisco_trimcap's ports: on4..on0, then on4_b..on0_b;
# units um

# helpers (and those of layout/draw.tcl)
source layout/draw.tcl
snap internal

# via3 at (x, y)
proc v3 {x y} {
    rect metal3 [expr {$x-0.25}] [expr {$y-0.17}] [expr {$x+0.25}] [expr {$y+0.17}]
    rect metal4 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

# finger pitch of one finger
proc pitch {l nf} {return [expr {$l + 0.29}]}

# a device from the kit's generator with its guard ring, centred at (x, y); returns its
# stripe centres xs, finger centres fx, gate contact rows pt/pb (y) and ring lines
proc mos {inst type w l nf x y {extra {}}} {
    set p [dict merge [sky130::sky130_fd_pr__${type}_defaults] \
        [list w $w l $l nf $nf guard 1] $extra]
    place sky130_fd_pr__$type $inst $p $x $y
    set pf [pitch $l $nf]
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} {lappend xs [expr {$x + ($k - $nf/2.0)*$pf}]}
    set fx {}
    for {set k 0} {$k < $nf} {incr k} {lappend fx [expr {$x + ($k + 0.5 - $nf/2.0)*$pf}]}
    if {$type == "nfet_01v8"} {set gp 0.275; set gr 0.785; set bb 0.21} \
    else {set gp 0.32; set gr 0.83; set bb 0.265}
    set hx [expr {$nf/2.0*$pf + 0.57}]
    set hy [expr {$w/2.0 + $gr}]
    if {$l < 0.26} {set pw 0.29} else {set pw [expr {$l - 0.04}]}
    return [dict create x $x y $y w $w l $l nf $nf xs $xs fx $fx pw $pw \
        pt [expr {$y + $w/2.0 + $gp}] pb [expr {$y - $w/2.0 - $gp}] \
        rl [expr {$x - $hx}] rr [expr {$x + $hx}] rb [expr {$y - $hy}] rt [expr {$y + $hy}] \
        bl [expr {$x - $hx - $bb}] br [expr {$x + $hx + $bb}] \
        bb [expr {$y - $hy - $bb}] bt [expr {$y + $hy + $bb}]]
}

# grid
# U: the drop pitch; a device's outer drops stand A from its centre, A a multiple of
# 2U beyond its outer stripe; H its half footprint (rings 0.5 um apart, drops 2U)
set U 0.46
proc slot {l nf} {
    global U
    set outer [expr {$nf * [pitch $l $nf] / 2.0}]
    return [expr {2*$U*ceil($outer/(2*$U) - 1e-6)}]
}
proc half {l nf} {
    global U
    set ring [expr {$nf * [pitch $l $nf] / 2.0 + 0.655}]
    return [expr {max($ring + 0.25, [slot $l $nf] + $U)}]
}

# the netlist: each inverter's pfet and nfet as inst w l nf left-stripe gate
# right-stripe; pfets 0.84/0.25 um, nfets 0.42/0.15 um as the schematic's
proc inv {name a y} {
    return [list "${name}_p 0.84 0.25 1 vdd $a $y" "${name}_n 0.42 0.15 1 vss $a $y"]
}
# the true bits' inverters on the left, in the bit lines' order, then the complements'
set g {}
foreach k {4 3 2 1 0} {lappend g [inv xinv$k on${k}_b on$k]}
foreach k {4 3 2 1 0} {lappend g [inv xinv${k}_b t$k on${k}_b]}
set rows [list $g]
set bottom_ports {t4 t3 t2 t1 t0}
set top_ports {on4 on3 on2 on1 on0 on4_b on3_b on2_b on1_b on0_b}

# placement along x
# each inverter's pfet and nfet side by side; pfet centres on even multiples of U,
# nfet centres on odd ones
set x0 0.6
set devs {}
set pins [dict create]
proc pin_at {r net x} {
    upvar pins pins
    dict lappend pins $net [list $r $x]
}
set xend 0
set r 0
foreach g $rows {
    set cur(p) $x0; set cur(n) $x0
    foreach gate $g {
        set start [expr {max($cur(p), $cur(n))}]
        set cur(p) $start; set cur(n) $start
        foreach side {p n} list $gate {
            set par [expr {$side == "p" ? 0 : 1}]
            foreach {inst w l nf ln gn rn} $list {
                set h [half $l $nf]
                set k [expr {int(ceil(($cur($side) + $h)/$U - 1e-6))}]
                if {$k % 2 != $par} {incr k}
                set x [expr {$k*$U}]
                set cur($side) [expr {$x + $h}]
                set a [slot $l $nf]
                lappend devs [list $r $side $inst $w $l $nf $x $ln $gn $rn]
                set rail [expr {$side == "p" ? "vdd" : "vss"}]
                if {$gn != $rail} {pin_at $r $gn $x}
                if {$ln != $rail} {pin_at $r $ln [expr {$x - $a}]}
                if {$rn != $rail} {pin_at $r $rn [expr {$x + $a}]}
            }
        }
    }
    set xend [expr {max($xend, $cur(p), $cur(n))}]
    incr r
}
set nrows $r
set xmax [expr {$xend + 0.6}]
# port columns on metal4, 0.92 um apart and in the order of the port lists: a bit line's
# at or right of its last drop, an input's at or right of its gate
set column [dict create]
set last -1
foreach n $top_ports {
    set xs {}
    foreach p [dict get $pins $n] {lappend xs [lindex $p 1]}
    set i [expr {max($last + 1, round(([tcl::mathfunc::max {*}$xs] - 0.23)/(2*$U)))}]
    dict set column $n [expr {0.23 + 2*$U*$i}]
    set last $i
}
set last -1
foreach n $bottom_ports {
    set xs {}
    foreach p [dict get $pins $n] {lappend xs [lindex $p 1]}
    set i [expr {max($last + 1, round(([tcl::mathfunc::min {*}$xs] - 0.23)/(2*$U)))}]
    while {[lsearch -real [dict values $column] [expr {0.23 + 2*$U*$i}]] >= 0} {incr i}
    dict set column $n [expr {0.23 + 2*$U*$i}]
    set last $i
}
dict for {n x} $column {
    pin_at 0 $n $x
    set xmax [expr {max($xmax, $x + 0.6)}]
}

# tracks: the row's nets packed left to right onto the fewest metal3 tracks
set track [dict create]
for {set r 0} {$r < $nrows} {incr r} {
    set iv {}
    dict for {net pl} $pins {
        set xs {}
        foreach p $pl {if {[lindex $p 0] == $r} {lappend xs [lindex $p 1]}}
        if {$xs == {}} continue
        lappend iv [list [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] $net]
    }
    set iv [lsort -real -index 0 $iv]
    set ends {}
    foreach i $iv {
        lassign $i a b net
        set t -1
        for {set k 0} {$k < [llength $ends]} {incr k} {
            if {[lindex $ends $k] + 0.35 <= $a} {set t $k; break}
        }
        if {$t < 0} {set t [llength $ends]; lappend ends $b} else {lset ends $t $b}
        dict set track "$r $net" [list $t $a $b]
    }
    set ntrk($r) [llength $ends]
}

# the row along y
# vdd rail, pfets on it (ring bottoms 0.5 um above), tracks from above the pfets' jogs to
# below the nfets', nfets under the vss rail
set Y 0
for {set r 0} {$r < $nrows} {incr r} {
    set wp 0; set jp 0; set wn 0; set jn 0
    foreach d $devs {
        lassign $d rr side inst w l nf
        if {$rr != $r} continue
        # how far the device's metal2 reaches toward the tracks: a jog at its centre
        set j [expr {0.5*$w}]
        if {$side == "p"} {set wp [expr {max($wp,$w)}]; set jp [expr {max($jp,$j)}]} \
        else {set wn [expr {max($wn,$w)}]; set jn [expr {max($jn,$j)}]}
    }
    set ybase($r) $Y
    set pbase($r) [expr {$Y + 1.3}]
    set t0 [expr {$pbase($r) + 0.83 + $jp + 0.6}]
    set ytrk0($r) $t0
    set tlast [expr {$t0 + 0.8*($ntrk($r) - 1)}]
    # n ring tops: clear of the tracks' last drop and of the pfets' n-well
    set a [expr {$tlast + 0.6 + $jn + 0.785}]
    set b [expr {$pbase($r) + 1.66 + $wp + 0.265 + 0.6 + 1.57 + $wn}]
    set ntop($r) [expr {max($a, $b)}]
    set Y [expr {$ntop($r) + 1.3 + 0.6}]
}
set ymax [expr {$Y - 0.6}]
proc ty {r net} {
    global track ytrk0
    return [expr {$ytrk0($r) + 0.8*[lindex [dict get $track "$r $net"] 0]}]
}

# the top cell
load pisco_trimdec
snap internal

# devices
foreach d $devs {
    lassign $d r side inst w l nf x ln gn rn
    set a [slot $l $nf]
    if {$side == "p"} {
        set y [expr {$pbase($r) + 0.83 + $w/2.0}]
        set dd [mos $inst pfet_01v8 $w $l $nf $x $y {viagb 100}]
        set rail vdd; set yr [expr {$ybase($r) + 0.4}]; set dir 1
        set yg [gbar $dd t]
        if {$l < 0.26} {padfill $dd b}
        # ring to the rail
        rect metal1 [expr {[dict get $dd rl]+0.1}] [expr {$ybase($r)+0.8}] [expr {[dict get $dd rr]-0.1}] [dict get $dd rb]
    } else {
        set y [expr {$ntop($r) - 0.785 - $w/2.0}]
        set dd [mos $inst nfet_01v8 $w $l $nf $x $y {viagt 100}]
        set rail vss; set yr [expr {$ntop($r) + 0.9}]; set dir -1
        set yg [gbar $dd b]
        if {$l < 0.26} {padfill $dd t}
        rect metal1 [expr {[dict get $dd rl]+0.1}] [dict get $dd rt] [expr {[dict get $dd rr]-0.1}] [expr {$ntop($r)+0.5}]
    }
    # gate: a drop from the contact bar to its track
    v1 $x $yg h v
    set yt [ty $r $gn]
    rect metal2 [expr {$x-0.14}] $yg [expr {$x+0.14}] $yt
    v2 $x $yt
    # stripes: a jog at the device's height to the drop
    # beside it, then down to the rail or up to the track
    set xs [dict get $dd xs]
    set terms [list [lindex $xs 0] [expr {$x-$a}] $y $ln [lindex $xs 1] [expr {$x+$a}] $y $rn]
    foreach {xs0 xd yj net} $terms {v1 $xs0 $yj v v}
    foreach {xs0 xd yj net} $terms {
        rect metal2 $xs0 [expr {$yj-0.16}] $xd [expr {$yj+0.16}]
        if {$net == $rail} {
            rect metal2 [expr {$xd-0.14}] $yj [expr {$xd+0.14}] $yr
            v1 $xd $yr h v
        } else {
            set yt [ty $r $net]
            rect metal2 [expr {$xd-0.14}] $yj [expr {$xd+0.14}] $yt
            v2 $xd $yt
        }
    }
}

# n-wells, one over each row's pfets
for {set r 0} {$r < $nrows} {incr r} {
    set top 0
    foreach d $devs {
        lassign $d rr side inst w
        if {$rr == $r && $side == "p"} {set top [expr {max($top, $pbase($r) + 1.66 + $w + 0.265)}]}
    }
    rect nwell [expr {$x0 - 0.3}] [expr {$pbase($r) - 0.265}] [expr {$xend + 0.3}] $top
}

# tracks on metal3, the port columns on metal4 to the edges
dict for {key v} $track {
    lassign $key r net
    lassign $v t a b
    set y [expr {$ytrk0($r) + 0.8*$t}]
    rect metal3 $a [expr {$y-0.17}] $b [expr {$y+0.17}]
}
proc port_on {name layer x1 y1 x2 y2} {
    box [format %.3f $x1]um [format %.3f $y1]um [format %.3f $x2]um [format %.3f $y2]um
    label $name c $layer
    port make
}
dict for {n x} $column {
    set y [ty 0 $n]
    v3 $x $y
    if {$n in $top_ports} {set ye $ymax} else {set ye 0}
    rect metal4 [expr {$x-0.15}] $y [expr {$x+0.15}] $ye
    set y0 [expr {min($y, $ye)}]
    port_on $n metal4 [expr {$x-0.15}] [expr {$ye == 0 ? 0 : $ye-0.3}] [expr {$x+0.15}] [expr {$ye == 0 ? 0.3 : $ye}]
}

# n-well over the pfets, rails
set top 0
foreach d $devs {
    lassign $d rr side inst w
    if {$side == "p"} {set top [expr {max($top, $pbase(0) + 1.66 + $w + 0.265)}]}
}
rect nwell [expr {$x0 - 0.3}] [expr {$pbase(0) - 0.265}] [expr {$xend + 0.3}] $top
rect metal1 0 0 $xmax 0.8
rect metal1 0 [expr {$ntop(0)+0.5}] $xmax [expr {$ntop(0)+1.3}]
port_on vdd metal1 0 0 0.3 0.8
port_on vss metal1 0 [expr {$ntop(0)+0.5}] 0.3 [expr {$ntop(0)+1.3}]

# Magic's own rules, for a quick look (signoff runs the kit's decks)
select top cell
drc check
drc catchup
set n 0
foreach {why boxes} [drc listall why] {incr n [llength $boxes]; puts "pisco_trimdec drc: $why"}
puts "pisco_trimdec: [expr {[box width]/200.0}] x [expr {[box height]/200.0}] um, $n Magic DRC errors"
gds write build/gds/pisco_trimdec.gds
