# rows of gates with shared rails, bottom to top: vdd rail, pfets, nfets, vss rail;
# each net of a row runs on one metal3 track over the row, every terminal drops onto it
# on metal2; a net used by more than one row climbs between them on metal4. pfet
# terminals sit on even multiples of 0.46 um, nfet terminals on odd ones, so no two
# metal2 drops share a column. clk and enable enter on the left edge; the phase and
# sleep lines and trk leave at the top edge, over the drivers' row, each on its metal4
# column, so that no line runs along the block beside another; units um

# helpers (and those of layout/draw.tcl)
source layout/draw.tcl
snap internal

# via3 at (x, y)
proc v3 {x y} {
    rect metal3 [expr {$x-0.25}] [expr {$y-0.17}] [expr {$x+0.25}] [expr {$y+0.17}]
    rect metal4 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

# finger pitch: the generator stretches short fingers to 0.185 um of gate
proc pitch {l nf} {
    if {$nf > 1 && $l < 0.26} {return 0.48} else {return [expr {$l + 0.29}]}
}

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

# drain or source stripes (parity 0: the outer set, 1: the inner set) joined on a
# metal2 strap at height y; returns the strap's x extent
proc sd {d parity y} {
    set xl {}
    set k 0
    foreach x [dict get $d xs] {
        if {$k % 2 == $parity} {v1 $x $y v h; lappend xl $x}
        incr k
    }
    set x1 [expr {[lindex $xl 0] - 0.16}]
    set x2 [expr {[lindex $xl end] + 0.16}]
    rect metal2 $x1 [expr {$y-0.13}] $x2 [expr {$y+0.13}]
    return [list $x1 $x2]
}

# grid
# U: the drop pitch; a device's outer drops stand A from its centre, A a multiple of
# 2U beyond its outer stripe; H its half footprint (rings 0.5 um apart, drops 2U)
set U 0.46
proc slot {l nf} {
    global U
    set outer [expr {$nf * [pitch $l $nf] / 2.0}]
    if {$nf > 1} {set outer [expr {$outer + 0.43}]}
    return [expr {2*$U*ceil($outer/(2*$U) - 1e-6)}]
}
proc half {l nf} {
    global U
    set ring [expr {$nf * [pitch $l $nf] / 2.0 + 0.655}]
    return [expr {max($ring + 0.25, [slot $l $nf] + $U)}]
}

# the netlist, as the schematic's subcircuits: each gate's pfets and nfets, each device
# as inst w l nf left-stripe gate right-stripe (for several fingers: the outer stripes,
# which go to the rail, and the inner ones); short pfets L = 0.18 um, short nfets 0.15 um
proc inv {name a y wn wp} {
    return [list "${name}_p $wp 0.18 1 vdd $a $y" "${name}_n $wn 0.15 1 vss $a $y"]
}
proc dly {name a y ll} {
    set m ${name}_m
    return [list "${name}_p1 0.84 $ll 1 vdd $a $m ${name}_p2 0.84 $ll 1 vdd $m $y" \
                 "${name}_n1 0.42 $ll 1 vss $a $m ${name}_n2 0.42 $ll 1 vss $m $y"]
}
proc nor2 {name a b y} {
    set m ${name}_mid
    return [list "${name}_pa 2.02 0.18 1 vdd $a $m ${name}_pb 2.02 0.18 1 $m $b $y" \
                 "${name}_na 0.42 0.15 1 $y $a vss ${name}_nb 0.42 0.15 1 vss $b $y"]
}
proc nand2 {name a b y} {
    set m ${name}_mid
    return [list "${name}_pa 1.01 0.18 1 $y $a vdd ${name}_pb 1.01 0.18 1 vdd $b $y" \
                 "${name}_na 0.84 0.15 1 $y $a $m ${name}_nb 0.84 0.15 1 $m $b vss"]
}
proc drv {name a ph phb} {
    set x ${name}_x; set xb ${name}_xb
    return [list "${name}_prep 2.4 0.18 1 vdd $a $xb ${name}_passp 2.4 0.18 1 $a vss $x ${name}_drvp 2.4 0.18 4 vdd $xb $ph ${name}_drvbp 2.4 0.18 4 vdd $x $phb" \
                 "${name}_pren 1 0.15 1 vss $a $xb ${name}_passn 1 0.15 1 $a vdd $x ${name}_drvn 2 0.15 2 vss $xb $ph ${name}_drvbn 2 0.15 2 vss $x $phb"]
}

set rows {}
# row 0: inputs, the clock's late copy and the rest latch
set g {}
lappend g [inv xin_b clk ck_b 0.84 2.02] [inv xin ck_b ck 0.84 2.02]
lappend g [inv xen_b enable en_b 0.42 1.01] [inv xen en_b en 0.42 1.01]
lappend g [dly xdly_ck ck ck_late 0.8] [nor2 xnor_ck ck ck_late ck_low]
lappend g [list "xarm_pa 1.01 0.18 1 vdd en armed_b xarm_ph 0.42 1 1 armed_b armed xarm_pm xarm_pc 2.02 0.18 1 xarm_pm ck_low vdd xarm_ip 2.02 0.18 1 vdd armed_b armed" \
                "xarm_na 0.84 0.15 1 vss en xarm_nm xarm_nh 0.84 0.15 1 xarm_nm armed armed_b xarm_nc 0.84 0.15 1 armed_b ck_low xarm_nm xarm_in 0.42 1 1 vss armed_b armed"]
lappend g [list "xawake_pa 1.01 0.18 1 vdd en rest xawake_ph 0.42 1 1 rest awake xawake_pm xawake_pc 2.02 0.18 1 xawake_pm ck vdd xawake_pd 2.02 0.18 1 vdd ck_late xawake_pm xawake_pr 2.02 0.18 1 xawake_pm armed vdd xawake_ip 2.02 0.18 1 vdd rest awake" \
                "xawake_na 1.68 0.15 1 vss en xawake_n1 xawake_nh 0.84 0.15 1 xawake_n1 awake rest xawake_nr 1.68 0.15 1 xawake_n1 armed xawake_n2 xawake_nc 1.68 0.15 1 xawake_n2 ck xawake_n3 xawake_nd 1.68 0.15 1 xawake_n3 ck_late rest xawake_in 0.42 1 1 vss rest awake"]
lappend rows $g
# row 1: rest forcing, the clock gate, the nor pair, trk and the sleep request
set g {}
lappend g [list "xforce_pa 1.01 0.18 1 vdd rest force_b xforce_pc 2.02 0.18 1 force_b phi_later xforce_pm xforce_pb 2.02 0.18 1 xforce_pm rst_raw vdd" \
                "xforce_na 0.84 0.15 1 force_b rest xforce_mid xforce_nb 0.84 0.15 1 xforce_mid rst_raw vss xforce_nc 0.84 0.15 1 vss phi_later xforce_mid"]
lappend g [nand2 xckg ck_b force_b ckg] [inv xckg_b ckg ckg_b 0.84 2.02]
lappend g [nor2 xnor_r ckg_b fbi rst_raw] [nor2 xnor_i ckg fbr int_raw]
lappend g [nand2 xnand_t int_raw phi_late trk_b] [inv xtrk trk_b trk 1 2.4]
lappend g [list "xslp_pa 3.02 0.18 1 vdd force_b xslp_m1 xslp_pb 3.02 0.18 1 xslp_m1 pheb xslp_m2 xslp_pc 3.02 0.18 1 xslp_m2 phrb sleep_in" \
                "xslp_na 0.42 0.15 1 sleep_in force_b vss xslp_nb 0.42 0.15 1 vss pheb sleep_in xslp_nc 0.42 0.15 1 sleep_in phrb vss"]
lappend rows $g
# rows 2 and 3: the long-channel delay pairs (L = 0.8 and 1.6 um, shorter than the
# schematic's first 1 and 2 um by the wiring that they carry drawn), each pair's two
# inverters side by side so that its middle node stays a short wire
set g {}
lappend g [dly xdly_r1 rst_raw rst_d1 1.6] [dly xdly_fr phr fbr 0.8]
lappend g [dly xdly_i1 int_raw int_d1 1.6] [dly xdly_i2 int_d1 int_d2 0.8]
lappend g [dly xdly_fi1 phi fbi1 1.6] [dly xdly_fi2 fbi1 fbi 0.8]
lappend rows $g
set g {}
lappend g [dly xdly_t1 phi phi_l1 1.6] [dly xdly_t2 phi_l1 phi_l2 0.8] [dly xdly_t3 phi_l2 phi_late 0.8]
lappend g [dly xdly_l1 phi_late phi_l3 0.8] [dly xdly_l2 phi_l3 phi_l4 1.6] [dly xdly_l3 phi_l4 phi_later 0.8]
lappend g [dly xdly_s sleep_in sleep_late 0.8]
lappend rows $g
# row 4: the four phase drivers under the top edge, where their lines leave
set g {}
lappend g [drv xspl_r rst_d1 phr phrb] [drv xspl_e rst_raw phe pheb]
lappend g [drv xspl_i int_d2 phi phib] [drv xspl_s sleep_late slp slpb]
lappend rows $g

set left_ports {clk enable}
set top_ports {phr phrb phe pheb phi phib trk slp slpb}

# placement along x
# each gate's pfets and nfets start together; pfet centres on even multiples of U,
# nfet centres on odd ones
set x0 2.8
set devs {}
set pins [dict create]
proc pin_at {r net x} {
    upvar pins pins
    if {$net == "vdd" || $net == "vss"} {set net tie_$net}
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
# rail straps at the left edge, vdd then vss, on metal2
set strap_vdd 0.5
set strap_vss 1.3
# the drivers' always-on pass gates: tie_vdd and tie_vss reach the straps
foreach n {tie_vdd tie_vss} {
    if {[dict exists $pins $n]} {
        set r [lindex [dict get $pins $n] 0 0]
        pin_at $r [string range $n 4 end] [set strap_[string range $n 4 end]]
    }
}
foreach n $left_ports {pin_at [lindex [dict get $pins $n] 0 0] $n 0}

# metal4 columns: one per net found in more than one row or leaving at the top edge,
# near the mean of its drops, 0.92 um apart
set climb [dict create]
set used {}
dict for {net pl} $pins {
    set rs {}; set sum 0
    foreach p $pl {lassign $p r x; if {$r ni $rs} {lappend rs $r}; set sum [expr {$sum + $x}]}
    set top [expr {$net in $top_ports}]
    if {[llength $rs] < 2 && !$top} continue
    set want [expr {max(3.0, min($xend - 0.5, $sum/[llength $pl]))}]
    set k0 [expr {round(($want - 0.23)/(2*$U))}]
    set best ""
    for {set k 0} {$k < 200 && $best == ""} {incr k} {
        foreach s {1 -1} {
            set i [expr {$k0 + $s*$k}]
            set c [expr {0.23 + 2*$U*$i}]
            if {$best == "" && $c > 2.5 && $c < $xend && $i ni $used} {set best $c; lappend used $i}
        }
    }
    dict set climb $net [list $best [tcl::mathfunc::min {*}$rs] [tcl::mathfunc::max {*}$rs] $top]
    foreach r $rs {pin_at $r $net $best}
}

# tracks: each row's nets packed left to right onto the fewest metal3 tracks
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

# rows along y
# vdd rail, pfets on it (ring bottoms 0.5 um above), tracks from above the pfets' jogs to
# below the nfets', nfets under the vss rail; the next row's vdd rail 0.6 um higher
set Y 0
for {set r 0} {$r < $nrows} {incr r} {
    set wp 0; set jp 0; set wn 0; set jn 0
    foreach d $devs {
        lassign $d rr side inst w l nf
        if {$rr != $r} continue
        # how far the device's metal2 and metal3 reach toward the tracks: a jog at its
        # centre, or for several fingers the far gate bar
        set j [expr {$nf > 1 ? $w + 0.5 : 0.5*$w}]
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
    if {$net == "vdd" || $net == "vss"} {set net tie_$net}
    return [expr {$ytrk0($r) + 0.8*[lindex [dict get $track "$r $net"] 0]}]
}

# the top cell
load pisco_phase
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
        set yo [expr {$nf > 1 ? [gbar $dd b] : ""}]
        if {$l < 0.26 && $nf == 1} {padfill $dd b}
        # ring to the rail
        rect metal1 [expr {[dict get $dd rl]+0.1}] [expr {$ybase($r)+0.8}] [expr {[dict get $dd rr]-0.1}] [dict get $dd rb]
    } else {
        set y [expr {$ntop($r) - 0.785 - $w/2.0}]
        set dd [mos $inst nfet_01v8 $w $l $nf $x $y {viagt 100}]
        set rail vss; set yr [expr {$ntop($r) + 0.9}]; set dir -1
        set yg [gbar $dd b]
        set yo [expr {$nf > 1 ? [gbar $dd t] : ""}]
        if {$l < 0.26 && $nf == 1} {padfill $dd t}
        rect metal1 [expr {[dict get $dd rl]+0.1}] [dict get $dd rt] [expr {[dict get $dd rr]-0.1}] [expr {$ntop($r)+0.5}]
    }
    # gate: a drop from the contact bar to its track
    v1 $x $yg h v
    set yt [ty $r $gn]
    rect metal2 [expr {$x-0.14}] $yg [expr {$x+0.14}] $yt
    v2 $x $yt
    # several short fingers take their gate contacts at alternate ends: the far bar
    # joins the near one on metal3 over the device, below the tracks
    if {$yo != ""} {
        v1 $x $yo h v
        v2 $x $yo
        v2 $x $yg
        rect metal3 [expr {$x-0.165}] $yo [expr {$x+0.165}] $yg
    }
    # stripes: a jog at the device's height (or a strap across its fingers) to the drop
    # beside it, then down to the rail or up to the track
    set xs [dict get $dd xs]
    if {$nf == 1} {
        set terms [list [lindex $xs 0] [expr {$x-$a}] $y $ln [lindex $xs 1] [expr {$x+$a}] $y $rn]
        foreach {xs0 xd yj net} $terms {v1 $xs0 $yj v v}
    } else {
        if {$ln != $rail} {error "$inst: outer stripes not on $rail"}
        set ys [expr {$y - $dir*$w/4.0}]
        set yd [expr {$y + $dir*$w/4.0}]
        lassign [sd $dd 0 $ys] s1 s2
        lassign [sd $dd 1 $yd] d1 d2
        set terms [list $s1 [expr {$x-$a}] $ys $ln $d2 [expr {$x+$a}] $yd $rn]
    }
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

# tracks on metal3, columns on metal4
dict for {key v} $track {
    lassign $key r net
    lassign $v t a b
    set y [expr {$ytrk0($r) + 0.8*$t}]
    rect metal3 $a [expr {$y-0.17}] $b [expr {$y+0.17}]
}
dict for {net v} $climb {
    lassign $v x r1 r2 top
    set y2 [expr {$top ? $ymax : [ty $r2 $net]}]
    rect metal4 [expr {$x-0.15}] [ty $r1 $net] [expr {$x+0.15}] $y2
    for {set r $r1} {$r <= $r2} {incr r} {
        if {[dict exists $track "$r $net"]} {v3 $x [ty $r $net]}
    }
}

# rails and straps
for {set r 0} {$r < $nrows} {incr r} {
    rect metal1 0 $ybase($r) $xmax [expr {$ybase($r)+0.8}]
    rect metal1 0 [expr {$ntop($r)+0.5}] $xmax [expr {$ntop($r)+1.3}]
    v1 $strap_vdd [expr {$ybase($r)+0.4}] h v
    v1 $strap_vss [expr {$ntop($r)+0.9}] h v
}
rect metal2 [expr {$strap_vdd-0.2}] 0 [expr {$strap_vdd+0.2}] $ymax
rect metal2 [expr {$strap_vss-0.2}] 0 [expr {$strap_vss+0.2}] $ymax
foreach n {vdd vss} {
    if {[dict exists $pins tie_$n]} {
        set r [lindex [dict get $pins tie_$n] 0 0]
        v2 [set strap_$n] [ty $r $n]
    }
}

# ports
proc port_on {name layer x1 y1 x2 y2} {
    box [format %.3f $x1]um [format %.3f $y1]um [format %.3f $x2]um [format %.3f $y2]um
    label $name c $layer
    port make
}
foreach n $left_ports {
    set y [ty [lindex [dict get $pins $n] 0 0] $n]
    port_on $n metal3 0 [expr {$y-0.15}] 0.3 [expr {$y+0.15}]
}
foreach n $top_ports {
    set x [lindex [dict get $climb $n] 0]
    port_on $n metal4 [expr {$x-0.15}] [expr {$ymax-0.3}] [expr {$x+0.15}] $ymax
}
port_on vdd metal1 0 0 0.3 0.8
port_on vss metal1 0 [expr {$ntop(0)+0.5}] 0.3 [expr {$ntop(0)+1.3}]

# Magic's own rules, for a quick look (signoff runs the kit's decks)
select top cell
drc check
drc catchup
set n 0
foreach {why boxes} [drc listall why] {incr n [llength $boxes]; puts "pisco_phase drc: $why"}
puts "pisco_phase: [expr {[box width]/200.0}] x [expr {[box height]/200.0}] um, $n Magic DRC errors"
gds write build/gds/pisco_phase.gds
