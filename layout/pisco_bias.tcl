# two rows facing a channel of metal2 lines: the pmos replicas below (vdd rail at the
# bottom, the edge toward the OTA, where vbp, vbpc and vbnc leave), the nmos replicas
# above (vss rail at the top); the vbn_ref filter (xmrref, xmhold and the MIM) beside
# the pmos row, vbn_ref out at the right edge (toward the CMFB); ibias in at the left
# edge with the sleep lines
# m1 device exits and rails, m2 straps and channel lines, m3 drops, m4 the MIM's
# top plate; units um

load pisco_bias
snap internal
box 0 0 0 0

# helpers (and those of layout/draw.tcl)
source layout/draw.tcl
proc v3 {x y} {
    rect metal3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect metal4 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}
# metal1 to metal3 at (x, y)
proc stack {x y} {
    v1 $x $y h h
    v2 $x $y h
}
# a metal3 drop at x from y0 to y1
proc m3v {x y0 y1} {rect metal3 [expr {$x-0.165}] $y0 [expr {$x+0.165}] $y1}
# a device from the kit's generator centred at (x, y); returns its stripe centres xs,
# finger centres fx, gate contact rows pt and pb, guard ring centre lines rb rt
proc mos {inst type w l nf x y extra} {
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
    set pitch [expr {$l + 0.29}]
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} {lappend xs [expr {$x + ($k - $nf/2.0)*$pitch}]}
    set fx {}
    for {set k 0} {$k < $nf} {incr k} {lappend fx [expr {$x + ($k + 0.5 - $nf/2.0)*$pitch}]}
    if {$type == "nfet_01v8"} {set gp 0.275; set gr 0.785} else {set gp 0.32; set gr 0.83}
    if {$l < 0.26} {set pw 0.29} else {set pw [expr {$l - 0.04}]}
    return [dict create x $x y $y l $l xs $xs fx $fx pw $pw \
        y0 [expr {$y - $w/2.0}] y1 [expr {$y + $w/2.0}] \
        pt [expr {$y + $w/2.0 + $gp}] pb [expr {$y - $w/2.0 - $gp}] \
        rb [expr {$y - $w/2.0 - $gr}] rt [expr {$y + $w/2.0 + $gr}]]
}
# half the drawn width of a device, with its ring's implant
proc half {type l nf} {
    expr {$nf/2.0*($l + 0.29) + 0.57 + ($type == "nfet_01v8" ? 0.21 : 0.265)}
}
# the kit's MIM, its bounding box (the bottom plate's metal3) centred at (x, y)
proc place_mim {inst w x y} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $inst {*}[dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $w]]
    select cell $inst
    lassign [box values] bx1 by1 bx2 by2
    set dx [expr {round($x*200) - ($bx1+$bx2)/2}]
    set dy [expr {round($y*200) - ($by1+$by2)/2}]
    if {$dx >= 0} {move e $dx} else {move w [expr {-$dx}]}
    if {$dy >= 0} {move n $dy} else {move s [expr {-$dy}]}
    select clear
}
# extents: of the metal2 straps (net@level) and of the channel lines
set ext [dict create]
proc grow {key args} {
    upvar ext ext
    foreach x $args {
        if {[dict exists $ext $key]} {
            lassign [dict get $ext $key] a b
            dict set ext $key [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
        } else {dict set ext $key [list $x $x]}
    }
}

# heights
# pmos stripes end at y = 10 (gate contacts on top), nmos stripes start at y = 17.3
# (gate contacts below); the channel's metal2 lines between them, each device's gate
# and each node that leaves its row dropping to its line on metal3
set y1p 10.0
set y0n 17.3
set line [dict create vbp 11.6 vbpc 12.3 slpb 13.0 slp 13.7 ibias_i 14.4 vbnc 15.1 \
    vbn_ref 15.8]
set vdd_y0 -12.4; set vdd_y1 -11.6
set vss_y0 42.1; set vss_y1 42.9
set ybot -13.0

# the rows: inst w l nf, the nets of its stripes left to right, its gate and the
# x offset of the gate's drop from the device's centre; a stripe's net is joined at a
# height above y0n (nmos) or below y1p (pmos) from the table that follows
# each replica is drawn in the finger and direction of the OTA device it copies
# (layout/pisco_ota.tcl: sinks 18/3, nmos cascodes 23.25/3.5, pmos sources 20/1, pmos
# cascodes 20/2, vertical fingers), so that it tracks it: xmcin (186/3.5) is 8 fingers,
# xmnc1 (93/3.5) 4, the pmos 40 um devices 2 each; LVS merges the fingers, and W/nf
# stays in the schematic's model bin (7 to 100 um)
set nrow {
    xmsw_n    4     0.5  1 {ibias ibias_i}                  slpb    1.15
    xmoff_in  0.42  0.15 1 {ibias_i vss}                    slp     0.65
    xmnpb     8.3   3    1 {vss vbp}                        ibias_i 0
    xmnpc     8.3   3    1 {vbpc vss}                       ibias_i 0
    xmin      18    3    1 {vss n_in}                       ibias_i 0
    xmcin     23.25 3.5  8 {n_in ibias_i n_in ibias_i n_in ibias_i n_in ibias_i n_in} vbnc 0
    xmnc1     23.25 3.5  4 {ncm vbnc ncm vbnc ncm}          vbnc    0
    xmnc2     2.3   2    1 {ncm vss}                        vbnc    0
    xmoff_bnc 0.42  0.15 1 {vbnc vss}                       slp     0.65
}
set prow {
    xmsw_p    4     0.5  1 {ibias ibias_i}                  slp     -1.15
    xmoff_bp  0.84  0.15 1 {vbp vdd}                        slpb    0.65
    xmppk     20    2    2 {pbm vbp pbm}                    vbpc    -1.145
    xmpps     20    1    2 {vdd pbm vdd}                    vbp     -0.645
    xmpns     20    1    2 {vdd nsm vdd}                    vbp     0.645
    xmpnk     20    2    2 {nsm vbnc nsm}                   vbpc    1.145
    xmppc1    20    2    2 {pcm vbpc pcm}                   vbpc    -1.145
    xmppc2    2.4   1    1 {pcm vdd}                        vbpc    0
    xmoff_bpc 0.84  0.15 1 {vbpc vdd}                       slpb    0.65
}
# net: height from the row's stripe end, and whether it drops to its channel line
set at {
    ibias {2.0 no}  ibias_i {3.0 line}  vbp {3.0 line}  vbpc {3.0 line}  n_in {1.0 no}
    ncm {1.0 no}  vbnc {3.0 line}  pbm {1.0 no}  nsm {1.0 no}  pcm {1.0 no}
}
# the small devices: their one stripe height
set small {xmoff_in 0.21 xmoff_bnc 0.21 xmoff_bp 0.42 xmoff_bpc 0.42}

set dev [dict create]
set gaps {}
# the rows start so that xmsw_n and xmsw_p share their stripes' x
foreach {rowname row type y tie cx} [list n $nrow nfet_01v8 $y0n {viagt 100} 0.6 \
        p $prow pfet_01v8 $y1p {viagb 100} 0.545] {
    foreach {inst w l nf nets g gdx} $row {
        set x [expr {$cx + [half $type $l $nf]}]
        set yc [expr {$rowname == "n" ? $y + $w/2.0 : $y - $w/2.0}]
        set d [mos $inst $type $w $l $nf $x $yc $tie]
        set cx [expr {$x + [half $type $l $nf] + 0.4}]
        # the gaps where vbp, vbpc and vbnc leave for the OTA are wider
        if {$inst == "xmsw_p" || $inst == "xmpps" || $inst == "xmpnk"} {
            set cx [expr {$cx + 0.6}]
            lappend gaps [expr {$cx - 0.5}]
        }
        dict set dev $inst $d
        set sgn [expr {$rowname == "n" ? 1 : -1}]
        # stripes
        set k 0
        foreach n $nets {
            set xk [lindex [dict get $d xs] $k]
            incr k
            if {$n == "vss" || $n == "vdd"} {
                # supply: a metal2 drop from the stripe's far end to the ring's tied side
                set ys [expr {$y + $sgn*($w - ([dict exists $small $inst] ? [dict get $small $inst] : 1.0))}]
                set yr [dict get $d [expr {$rowname == "n" ? "rt" : "rb"}]]
                v1 $xk $ys v v
                rect metal2 [expr {$xk-0.13}] $ys [expr {$xk+0.13}] $yr
                v1 $xk $yr h v
                continue
            }
            set h [expr {[dict exists $small $inst] ? [dict get $small $inst] : [lindex [dict get $at $n] 0]}]
            set ys [expr {$y + $sgn*$h}]
            v1 $xk $ys v [expr {[dict exists $small $inst] ? "v" : "h"}]
            if {[lindex [dict get $at $n] 1] == "line"} {
                # one drop from the device's last stripe of the net to its line
                set key "$n@$ys@$inst"
                if {[lsearch -start $k $nets $n] < 0} {
                    set yl [dict get $line $n]
                    v2 $xk $ys v
                    m3v $xk [expr {min($ys,$yl)-0.165}] [expr {max($ys,$yl)+0.165}]
                    v2 $xk $yl h
                    grow "line $n" $xk
                }
            } else {set key "$n@$ys"}
            grow $key $xk
        }
        # gate: a bar on the channel side, stacked to metal3 at the gate's drop
        set gx [expr {$x + $gdx}]
        set yg [gbar_to $d [expr {$rowname == "n" ? "b" : "t"}] [expr {$gx-0.16}] [expr {$gx+0.16}]]
        # the gate pads of the minimum-length devices grown to metal1's minimum area
        if {$l <= 0.26} {padfill $d [expr {$rowname == "n" ? "t" : "b"}]}
        stack $gx $yg
        set yl [dict get $line $g]
        m3v $gx [expr {min($yg,$yl)-0.165}] [expr {max($yg,$yl)+0.165}]
        v2 $gx $yl h
        grow "line $g" $gx
        # body tie: 1 um of metal1 from the ring's tied side to the rail
        set xl [expr {$x - [half $type $l $nf] + 0.6}]
        if {$rowname == "n"} {
            rect metal1 $xl [dict get $d rt] [expr {$xl+1.0}] $vss_y0
        } else {
            rect metal1 $xl [dict get $d rb] [expr {$xl+1.0}] $vdd_y1
        }
    }
    set end_$rowname [expr {$cx - 0.4}]
}

# vbn_ref filter beside the pmos row: xmrref (0.5/10) and xmhold top-aligned with the
# pmos stripes, vbn_hold one metal2 strap between them, the MIM right of them;
# xmrref's gate runs down on metal1 to the vdd rail, xmhold's up to slpb
set xr [expr {$end_p + 1.5 + [half nfet_01v8 10 1]}]
set rref [mos xmrref nfet_01v8 0.5 10 1 $xr [expr {$y1p - 0.25}] {viagt 100}]
set xrr [expr {$xr + [half nfet_01v8 10 1]}]
set xh [expr {$xrr + 0.4 + [half nfet_01v8 0.5 1]}]
set hold [mos xmhold nfet_01v8 0.42 0.5 1 $xh [expr {$y1p - 0.21}] {viagt 100}]
set xhr [expr {$xh + [half nfet_01v8 0.5 1]}]
set yg [gbar_to $rref b [expr {$xr-0.16}] [expr {$xr+0.16}]]
rect metal1 [expr {$xr-0.15}] $vdd_y1 [expr {$xr+0.15}] $yg
set ys [expr {$y1p - 0.23}]
set xk [lindex [dict get $rref xs] 0]
v1 $xk $ys v h
v2 $xk $ys h
m3v $xk [expr {$ys-0.165}] [expr {[dict get $line ibias_i]+0.165}]
v2 $xk [dict get $line ibias_i] h
grow "line ibias_i" $xk
set xa [lindex [dict get $rref xs] 1]
set xb [lindex [dict get $hold xs] 0]
v1 $xa $ys v h
v1 $xb $ys v h
rect metal2 $xa [expr {$ys-0.15}] $xb [expr {$ys+0.15}]
set yg [gbar_to $hold b [expr {$xh+1.0}] [expr {$xh+1.3}]]
stack [expr {$xh+1.15}] $yg
m3v [expr {$xh+1.15}] [expr {$yg-0.165}] [expr {[dict get $line slpb]+0.165}]
v2 [expr {$xh+1.15}] [dict get $line slpb] h
grow "line slpb" [expr {$xh+1.15}]

# the MIM, 10 x 10 um (0.2 pF): top plate vbn_ref (metal4), bottom plate vss (metal3)
# the generator's cell for 10 um: bottom plate 11.86 x 10.4 um, the capm 0.2 um inside
# it on the left, top and bottom
set xm [expr {$xhr + 1.6 + 5.93}]
set ym -2.0
place_mim xcref 10 $xm $ym
set capy1 [expr {$ym + 5.0}]
# vbn_ref: a metal4 tab from the top plate up to a via3 2.8 um above the capm (capm.11),
# and a metal3 riser to its line
set xt [expr {$xm - 2.0}]
set yv [expr {$capy1 + 2.8}]
rect metal4 [expr {$xt-0.3}] [expr {$capy1-1.0}] [expr {$xt+0.3}] [expr {$yv+0.25}]
v3 $xt $yv
m3v $xt [expr {$yv-0.25}] [expr {[dict get $line vbn_ref]+0.165}]
v2 $xt [dict get $line vbn_ref] h
grow "line vbn_ref" $xt
# xmhold's vbn_ref stripe over to the riser
set xk [lindex [dict get $hold xs] 1]
v1 $xk $ys v h
rect metal2 $xk [expr {$ys-0.15}] $xt [expr {$ys+0.15}]
v2 $xt $ys h

# ibias: the two input switches' pin stripes on one metal3 line, out to the left edge
set d [dict get $dev xmsw_p]
set xi [lindex [dict get $d xs] 0]
set yi0 [expr {$y1p - 2.0}]
set yi1 [expr {$y0n + 2.0}]
v2 $xi $yi0 h
v2 $xi $yi1 h
m3v $xi [expr {$yi0-0.165}] [expr {$yi1+0.165}]
rect metal3 0 [expr {$yi0-0.165}] $xi [expr {$yi0+0.165}]

# the right edge: past the nmos row and the MIM; a metal3 strip there joins the plate
# (vss) to the vss rail
set xe [expr {max($end_n, $xm + 5.93) + 1.2}]
set xv [expr {$xe - 0.5}]
rect metal3 [expr {$xm+5.0}] [expr {$ym-1.0}] [expr {$xv+0.165}] [expr {$ym+1.0}]
m3v $xv [expr {$ym-1.0}] [expr {($vss_y0+$vss_y1)/2}]
stack $xv [expr {($vss_y0+$vss_y1)/2}]
# xmrref's and xmhold's rings (vss) over to the strip on metal2, under the channel's
# lines
set yt [dict get $rref rt]
v1 [expr {$xrr-0.45}] $yt h h
v1 [expr {$xh-0.3}] [dict get $hold rt] h h
rect metal2 [expr {$xrr-0.45}] [expr {$yt-0.15}] $xv [expr {$yt+0.15}]
v2 $xv $yt h

# the OTA's lines leave at the bottom edge through the wide gaps of the pmos row
foreach n {vbp vbpc vbnc} x $gaps {
    set yl [dict get $line $n]
    m3v $x $ybot [expr {$yl+0.165}]
    v2 $x $yl h
    grow "line $n" $x
    pin $n metal3 [expr {$x-0.165}] $ybot [expr {$x+0.165}] [expr {$ybot+0.33}]
}

# straps and lines
dict for {key xx} $ext {
    lassign $xx x1 x2
    if {[string match "line *" $key]} {
        set n [lindex $key 1]
        set y [dict get $line $n]
        if {$n == "slp" || $n == "slpb"} {set x1 0}
        if {$n == "vbn_ref"} {set x2 $xe}
        rect metal2 [expr {$x1 == 0 ? 0 : $x1-0.2}] [expr {$y-0.15}] [expr {$x2 == $xe ? $xe : $x2+0.2}] [expr {$y+0.15}]
    } else {
        set y [lindex [split $key @] 1]
        rect metal2 [expr {$x1-0.16}] [expr {$y-0.15}] [expr {$x2+0.16}] [expr {$y+0.15}]
    }
}

# one n-well over the pmos row
rect nwell 0.545 [expr {$y1p-20.0-0.83-0.265}] $end_p [expr {$y1p+0.83+0.265}]

# rails and pins
rect metal1 0 $vdd_y0 $xe $vdd_y1
rect metal1 0 $vss_y0 $xe $vss_y1
pin vdd metal1 0 $vdd_y0 0.3 $vdd_y1
pin vss metal1 0 $vss_y0 0.3 $vss_y1
foreach n {slp slpb} {
    set y [dict get $line $n]
    pin $n metal2 0 [expr {$y-0.15}] 0.3 [expr {$y+0.15}]
}
pin ibias metal3 0 [expr {$yi0-0.165}] 0.3 [expr {$yi0+0.165}]
set y [dict get $line vbn_ref]
pin vbn_ref metal2 [expr {$xe-0.3}] [expr {$y-0.15}] $xe [expr {$y+0.15}]

# Magic's own rules, for a quick look (signoff runs the kit's decks)
select top cell
drc check
drc catchup
set n 0
foreach {why boxes} [drc listall why] {incr n [llength $boxes]; puts "pisco_bias drc: $why"}
puts "pisco_bias: [expr {[box width]/200.0}] x [expr {[box height]/200.0}] um, $n Magic DRC errors"
gds write build/gds/pisco_bias.gds
