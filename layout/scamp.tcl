# scamp: the switched-capacitor amplifier of sukdecade, drawn from the kit's
# device generators (sky130::<device>_draw) with plain-paint wiring.
# Run by `make layout` in build/layout/ (Magic, batch): writes scamp.mag and
# scamp.gds there, and one small cell for each generated device (dev_*).
#
# Floor plan (um, origin at the lower left; y up):
#   west    the capacitor array: 7 x 7 unit MIMs (5 x 5 um), Cf at the
#           centre, the 24 Cs units around it, a ring of 24 dummies (both
#           plates on vss, so LVS drops them); above it Cc (2 x 2 MIMs of
#           19.3 um), and east of it the poly resistors RB, RA, Rz.
#   middle  the channel: one vertical metal3 trunk a net; every device's
#           terminal reaches its trunk on metal2 (from the east) or metal4
#           (from the west), so nothing crosses on one layer.
#   east    the device stack, one device a row: S2, S1, the p1e inverter,
#           M6, MNB, the sinks M11/M12 (one 16-finger array, ABBA), the
#           cascodes M13 and M14, S3's dummy, the input pair M1/M2 (one
#           48-finger array, ABBA: interdigitated, common source), S3, the
#           PMOS cascodes M17 and M18, the mirror M15/M16 (ABBA), and the
#           vbp mirror array (MB, MBN, M5, M7 as fingers of one device, MB in
#           the middle). The body rings meet vdd and vss rails at the east
#           edge.
# x (the summing node: Cs and Cf top plates, the pair's inm gates, S3 and
# its dummy) never enters the channel: the top plates join on metal4 inside
# the array, x leaves it on metal4 between rows 5 and 6, goes up to metal5
# east of the array, runs east over a metal4 vss shield (over the resistors,
# the channel and the stack) and north along the stack's east side, and comes
# down at the foot of its own metal3 column east of the pair, where S3 (above
# the pair) and its dummy (below it) sit as a mirrored pair. The Cs bottom plates (a) and Cf's (vout) sit
# under x's metal4 and leave southwards on metal2, under the plates; no
# phase line runs near x.
# Ports: labels on the metal3 trunks at the bottom edge (iin vout vrst p1
# p1e p2 ib vdd vss); x and a are labelled too. vss: one ground; S2's source
# (the bottom row) reaches the vss trunk, whose foot on the bottom edge
# (x = 89 um, y = 0) is where the bank's vss meets scamp's, at one point.

set SNAP [snap]
foreach f [glob -nocomplain dev_*.mag scamp.mag] { file delete -force $f }

# ---- helpers ----
proc R {layer x1 y1 x2 y2} {
    set xa [expr {min($x1,$x2)}]; set xb [expr {max($x1,$x2)}]
    set ya [expr {min($y1,$y2)}]; set yb [expr {max($y1,$y2)}]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}
# a square contact area centred at (x, y), with the metals above and
# below grown around it (the kit's enclosure rules)
array set VM {via1 {metal1 metal2 0.06} via2 {metal2 metal3 0.06} via3 {metal3 metal4 0.06} via4 {metal4 metal5 0.13}}
proc V {layer x y s} {
    global VM
    set h [expr {$s/2.0}]
    if {[info exists VM($layer)]} {
        foreach {lo hi m} $VM($layer) break
        set g [expr {$h + $m}]
        R $lo [expr {$x-$g}] [expr {$y-$g}] [expr {$x+$g}] [expr {$y+$g}]
        R $hi [expr {$x-$g}] [expr {$y-$g}] [expr {$x+$g}] [expr {$y+$g}]
    }
    R $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}
# via1 on a source/drain strip (metal1 0.23 wide): bar height h
proc SV {xs yb h} {
    R metal1 [expr {$xs-0.13}] [expr {$yb-$h/2.0-0.06}] [expr {$xs+0.13}] [expr {$yb+$h/2.0+0.06}]
    set hv [expr {max(0.26, $h - 0.08)/2.0}]
    R via1 [expr {$xs-0.13}] [expr {$yb-$hv}] [expr {$xs+0.13}] [expr {$yb+$hv}]
}
# the kit's generator draws at the origin: one cell a device, placed by its origin
proc mkdev {name dev params} {
    load $name -force
    set p [sky130::${dev}_defaults]
    foreach {k v} $params { dict set p $k $v }
    sky130::${dev}_draw $p
    save $name
}
proc place {name x y} {
    load scamp
    box values 0 0 0 0
    getcell $name child 0 0 parent ${x}um ${y}um
}

# ---- the channel: metal3 trunks ----
set TRUNKS {cz vbp ib vcn vbn n1 vout a iin vrst tail fa fb c1 p1o p2o vdd vss p1 p2 p1e p1eb}
set XCH 72.0
set TP 1.0
set i 0
foreach n $TRUNKS { set XT($n) [expr {$XCH + $i*$TP}]; incr i }
set XCHE [expr {$XCH + $i*$TP}]
# device stack: rings start at XD
set XD [expr {$XCHE + 3.0}]

# metal2 from a device (x0) west to its trunk, with via2 on the trunk
proc toTrunkM2 {net x0 yc h} {
    global XT
    set xt $XT($net)
    R metal2 [expr {$xt-0.32}] [expr {$yc-$h/2.0}] $x0 [expr {$yc+$h/2.0}]
    R via2 [expr {$xt-0.2}] [expr {$yc-0.2}] [expr {$xt+0.2}] [expr {$yc+0.2}]
}
# metal4 from an element (x0) east to its trunk, with via3 on the trunk
proc toTrunkM4 {net x0 yc} {
    global XT
    set xt $XT($net)
    R metal4 $x0 [expr {$yc-0.3}] [expr {$xt+0.3}] [expr {$yc+0.3}]
    V via3 $xt $yc 0.4
}
# a via stack from metal1 to metal4 at (x, y)
proc stack14 {x y} {
    V via1 $x $y 0.32
    V via2 $x $y 0.4
    V via3 $x $y 0.4
}

load scamp -force

# ---- MOS rows ----
# mosrow NAME DEVICE W L NF XC YC STRIPNETS GATENET TYPE
# STRIPNETS: one net a source/drain strip (nf+1); every strip net but x gets
# a metal2 bar at its own height inside the device, west to its trunk; the
# gate pads (top) join on a metal1 bar, west to the gate net's trunk. The
# ring's east side (metal1) reaches the vdd or vss rail on metal1.
set XRVDD 0
set XRVSS 0
set ROWS {}
proc mosrow {name dev w l nf xc yc nets gate body {ring e}} {
    global XD ROWS XRVDD XRVSS
    set p [expr {$l + 0.29}]
    if {$ring eq "e"} {
        set params [list w $w l $l nf $nf guard 1 botc 0 viagr 100 viagl 0 viagt 0 viagb 0]
    } else {
        set params [list w $w l $l nf $nf guard 1 botc 0 viagr 0 viagl 0 viagt 0 viagb 100]
    }
    mkdev dev_$name $dev $params
    place dev_$name $xc $yc
    set hw [expr {$w/2.0}]
    # with no bottom gate contact the generator shifts the channel down
    set yc0 $yc
    set yc [expr {$yc + ([string match *pfet* $dev] ? -0.18 : -0.155)}]
    set xl [expr {$xc - ($nf/2.0)*$p - 0.655}]
    # distinct nets that take a bar (x is wired apart)
    set bn {}
    foreach n $nets { if {$n ne "x" && [lsearch $bn $n] < 0} { lappend bn $n } }
    set nb [llength $bn]
    if {$nf == 1} {
        # one finger: the west strip's bar at the centre; the east strip's
        # bar jogs east and over the ring into the gap above the row
        set n0 [lindex $nets 0]; set n1 [lindex $nets 1]
        set xs0 [expr {$xc - 0.5*$p}]; set xs1 [expr {$xc + 0.5*$p}]
        if {$n0 ne "x"} {
            SV $xs0 $yc 0.32
            toTrunkM2 $n0 [expr {$xs0+0.13}] $yc 0.32
        }
        if {$n1 ne "x" && $n1 ne $n0} {
            set ye [expr {$yc + $hw + 1.2}]
            SV $xs1 $yc 0.32
            R metal2 [expr {$xs1-0.13}] [expr {$yc-0.16}] [expr {$xs1+0.5}] [expr {$yc+0.16}]
            R metal2 [expr {$xs1+0.18}] [expr {$yc-0.16}] [expr {$xs1+0.5}] [expr {$ye+0.16}]
            toTrunkM2 $n1 [expr {$xs1+0.5}] $ye 0.32
        }
    } elseif {$nb > 0} {
        # bar heights: the usable strip length w - 0.2, split into nb slots
        set slot [expr {($w - 0.2)/$nb}]
        set bh [expr {min(0.4, $slot - 0.18)}]
        if {$bh < 0.32} { set bh 0.32 }
        set i 0
        foreach n $bn {
            set yb [expr {$yc - $hw + 0.1 + ($i + 0.5)*$slot}]
            set k 0
            set xw 1e9
            foreach sn $nets {
                if {$sn eq $n} {
                    set xs [expr {$xc + ($k - $nf/2.0)*$p}]
                    SV $xs $yb $bh
                    set xe $xs
                    if {$xs < $xw} { set xw $xs }
                }
                incr k
            }
            R metal2 $xw [expr {$yb-$bh/2.0}] [expr {$xe+0.2}] [expr {$yb+$bh/2.0}]
            toTrunkM2 $n [expr {$xw+0.13}] $yb $bh
            incr i
        }
    }
    # gate: metal1 bar over the top pads, west past the ring, via1, metal2 west
    if {$gate ne ""} {
        set xg [expr {$xc + ($nf - 0.5 - $nf/2.0)*$p}]
        set yg [expr {$yc + $hw + 0.295}]
        R metal1 [expr {$xl - 1.0}] [expr {$yg-0.085}] [expr {$xg + $l/2.0 - 0.02}] [expr {$yg+0.085}]
        R metal1 [expr {$xl - 1.0}] [expr {$yg-0.085}] [expr {$xl - 0.5}] [expr {$yg+0.32}]
        V via1 [expr {$xl - 0.75}] [expr {$yg+0.12}] 0.26
        toTrunkM2 $gate [expr {$xl - 0.6}] [expr {$yg+0.12}] 0.38
    }
    # body ring to its rail on metal1: from the east side at the centre, or
    # from the bottom side's east end
    set xrail [expr {$body eq "vdd" ? $XRVDD : $XRVSS}]
    if {$ring eq "e"} {
        set xr [expr {$xc + ($nf/2.0)*$p + 0.57}]
        set yr $yc0
    } else {
        set xr [expr {$xc + ($nf/2.0)*$p}]
        set yr [expr {$yc0 - $hw - 0.63}]
    }
    R metal1 [expr {$xr - 0.08}] [expr {$yr - 0.1}] [expr {$xrail + 0.2}] [expr {$yr + 0.1}]
    R metal1 [expr {$xrail - 0.2}] [expr {$yr - 0.17}] [expr {$xrail + 0.2}] [expr {$yr + 0.17}]
    V via1 $xrail $yr 0.32
    lappend ROWS $name
}

# ---- device stack geometry: centres ----
# heights: ring outer y = w/2 + 0.915, wells 0.18 more; rows 2.2 apart
set GAP 2.4
set y 8.0
proc nextrow {w} {
    global y GAP
    set yc [expr {$y + $w/2.0 + 1.1}]
    set y [expr {$yc + $w/2.0 + 1.1 + $GAP}]
    return $yc
}
# x centre so that the west ring edge sits at XD
proc xcen {l nf} {
    global XD
    return [expr {$XD + ($nf/2.0)*($l+0.29) + 0.7}]
}
# the sinks' array (16 fingers at L = 4) fixes the stack's east edge
set PAIRHW [expr {24*1.09 + 0.7}]
set XPAIR [expr {$XD + $PAIRHW}]
set XX [expr {$XD + 2*(8*4.29 + 0.7) + 1.2}]
set XRVDD [expr {$XX + 2.0}]
set XRVSS [expr {$XX + 3.2}]

set Y(s2) [nextrow 1]
set Y(s1) [nextrow 1]
set Y(i1n) [nextrow 0.42]
set Y(i1p) [nextrow 0.84]
set Y(m6) [nextrow 4]
set Y(mnb) [nextrow 1.725]
set Y(sink) [nextrow 1.725]
set Y(m13) [nextrow 5]
set Y(m14) [nextrow 5]
set Y(s3d) [nextrow 0.54]
set Y(pair) [nextrow 10]
set Y(s3) [nextrow 1]
set Y(m17) [nextrow 5]
set Y(m18) [nextrow 5]
set Y(m15) [nextrow 4]
set Y(pmir) [nextrow 5]
set YTOP [expr {$y + 1.0}]

set NF nfet_01v8
set PF pfet_01v8_lvt
mosrow s2 sky130_fd_pr__nfet_01v8 1 0.15 1 [xcen 0.15 1] $Y(s2) {a vss} p2 vss
mosrow s1 sky130_fd_pr__nfet_01v8 1 0.15 1 [xcen 0.15 1] $Y(s1) {iin a} p1 vss
mosrow i1n sky130_fd_pr__nfet_01v8 0.42 0.15 1 [xcen 0.15 1] $Y(i1n) {p1eb vss} p1e vss
mosrow i1p sky130_fd_pr__pfet_01v8 0.84 0.15 1 [xcen 0.15 1] $Y(i1p) {p1eb vdd} p1e vdd
mosrow m6 sky130_fd_pr__nfet_01v8 4 0.5 4 [xcen 0.5 4] $Y(m6) {vss vout vss vout vss} n1 vss
mosrow mnb sky130_fd_pr__nfet_01v8 1.725 4 1 [xcen 4 1] $Y(mnb) {vbn vss} vbn vss
mosrow sink sky130_fd_pr__nfet_01v8 1.725 4 16 [xcen 4 16] $Y(sink) \
    {fa vss fb vss fa vss fb vss fa vss fb vss fa vss fb vss fa} vbn vss
mosrow m13 sky130_fd_pr__nfet_01v8 5 0.5 4 [xcen 0.5 4] $Y(m13) {fa c1 fa c1 fa} vcn vss
mosrow m14 sky130_fd_pr__nfet_01v8 5 0.5 4 [xcen 0.5 4] $Y(m14) {fb n1 fb n1 fb} vcn vss
mosrow m17 sky130_fd_pr__pfet_01v8_lvt 5 0.5 4 [xcen 0.5 4] $Y(m17) {p1o c1 p1o c1 p1o} ib vdd
mosrow m18 sky130_fd_pr__pfet_01v8_lvt 5 0.5 4 [xcen 0.5 4] $Y(m18) {p2o n1 p2o n1 p2o} ib vdd
mosrow m15 sky130_fd_pr__pfet_01v8_lvt 4 1 4 [xcen 1 4] $Y(m15) {p1o vdd p2o vdd p1o} c1 vdd
mosrow pmir sky130_fd_pr__pfet_01v8_lvt 5 1 20 [xcen 1 20] $Y(pmir) \
    {vcn vdd tail vdd vout vdd tail vdd tail vdd vbp vdd tail vdd tail vdd vout vdd tail vdd vout} vbp vdd

# ---- S3 and its dummy: the east end of their rows, mirrored about the pair ----
# S3: strips {vout x}, gate p1e; the dummy: strips {x x}, gate p1eb. Their x
# strips face the x column.
set XS3 [expr {$XX - 2.2}]
mosrow s3 sky130_fd_pr__nfet_01v8 1 0.15 1 $XS3 $Y(s3) {vout x} p1e vss b
mosrow s3d sky130_fd_pr__nfet_01v8 0.54 0.15 1 $XS3 $Y(s3d) {x x} p1eb vss b

# ---- the input pair: 48 fingers, ABBA; A = M1 (gate x, drain fa), B = M2
# (gate vrst, drain fb), sources on tail ----
set w 10; set l 0.8; set nf 48; set p [expr {$l+0.29}]
mkdev dev_pair sky130_fd_pr__pfet_01v8_lvt [list w $w l $l nf $nf guard 1 viagr 100 viagl 0 viagt 0 viagb 0]
place dev_pair $XPAIR $Y(pair)
set yc $Y(pair)
set nets {}
for {set k 0} {$k <= $nf} {incr k} {
    if {$k % 2} { lappend nets tail } elseif {($k/2) % 2 == 0} { lappend nets fa } else { lappend nets fb }
}
set i 0
foreach n {fa tail fb} {
    set yb [expr {$yc - 3.0 + $i*3.0}]
    set xw 1e9; set xe -1e9
    set k 0
    foreach sn $nets {
        if {$sn eq $n} {
            set xs [expr {$XPAIR + ($k - $nf/2.0)*$p}]
            SV $xs $yb 0.4
            if {$xs < $xw} { set xw $xs }
            if {$xs > $xe} { set xe $xs }
        }
        incr k
    }
    R metal2 $xw [expr {$yb-0.2}] [expr {$xe+0.2}] [expr {$yb+0.2}]
    toTrunkM2 $n [expr {$xw+0.13}] $yb 0.4
    incr i
}
# gates: A pads (top) on a metal2 bar east to the x column; B pads (bottom)
# on a metal2 bar west to the vrst trunk
set ygt [expr {$yc + $w/2.0 + 0.4}]
set ygb [expr {$yc - $w/2.0 - 0.4}]
for {set f 0} {$f < $nf} {incr f} {
    set d [expr {$f % 2 ? $f + 1 : $f}]
    set xg [expr {$XPAIR + ($f + 0.5 - $nf/2.0)*$p}]
    if {($d/2) % 2 == 0} {
        R metal1 [expr {$xg-0.3}] [expr {$yc+$w/2.0+0.205}] [expr {$xg+0.3}] [expr {$yc+$w/2.0+0.6}]
        R via1 [expr {$xg-0.13}] [expr {$ygt-0.13}] [expr {$xg+0.13}] [expr {$ygt+0.13}]
    } else {
        R metal1 [expr {$xg-0.3}] [expr {$yc-$w/2.0-0.6}] [expr {$xg+0.3}] [expr {$yc-$w/2.0-0.205}]
        R via1 [expr {$xg-0.13}] [expr {$ygb-0.13}] [expr {$xg+0.13}] [expr {$ygb+0.13}]
    }
}
set xpl [expr {$XPAIR - $PAIRHW}]
R metal2 [expr {$xpl + 0.5}] [expr {$ygt-0.16}] [expr {$XX+0.3}] [expr {$ygt+0.16}]
R metal2 [expr {$xpl - 0.2}] [expr {$ygb-0.16}] [expr {$XPAIR + 26.2}] [expr {$ygb+0.16}]
toTrunkM2 vrst [expr {$xpl}] $ygb 0.32
# pair ring to the vdd rail
set xr [expr {$XPAIR + ($nf/2.0)*$p + 0.57}]
R metal1 [expr {$xr - 0.08}] [expr {$yc - 0.2}] [expr {$XRVDD + 0.2}] [expr {$yc + 0.2}]
V via1 $XRVDD $yc 0.32

# ---- x column (metal3) east of the pair: S3's source, the dummy, the A gates ----
set ys3 [expr {$Y(s3) - 0.155}]
set ys3d [expr {$Y(s3d) - 0.155}]
set p3 0.44
# S3's x strip (east) and the dummy's strips: metal1 east to the column
set xs3x [expr {$XS3 + 0.5*$p3}]
R metal1 [expr {$xs3x-0.115}] [expr {$ys3-0.16}] [expr {$XX+0.16}] [expr {$ys3+0.16}]
V via1 $XX $ys3 0.32
set xdl [expr {$XS3 - 0.5*$p3}]
set xdr [expr {$XS3 + 0.5*$p3}]
R metal1 [expr {$xdl-0.115}] [expr {$ys3d-0.2}] [expr {$XX+0.16}] [expr {$ys3d}]
R metal1 [expr {$XX-0.16}] [expr {$ys3d-0.26}] [expr {$XX+0.16}] [expr {$ys3d+0.06}]
V via1 $XX [expr {$ys3d-0.1}] 0.32
foreach yy [list $ys3 [expr {$ys3d-0.1}] $ygt] {
    V metal2 $XX $yy 0.5
    V via2 $XX $yy 0.4
}
R metal3 [expr {$XX-0.3}] [expr {$ys3d-2.6}] [expr {$XX+0.3}] [expr {$ys3+0.6}]
box values [expr {$XX-0.3}]um [expr {$Y(pair)}]um [expr {$XX+0.3}]um [expr {$Y(pair)+0.5}]um
label x c metal3

# ---- rails (metal2) east of the stack ----
R metal2 [expr {$XRVDD-0.25}] 4.0 [expr {$XRVDD+0.25}] $YTOP
R metal2 [expr {$XRVSS-0.25}] 2.0 [expr {$XRVSS+0.25}] $YTOP
# vdd rail to its trunk above the stack, vss below it
R metal2 [expr {$XT(vdd)-0.3}] [expr {$YTOP-0.5}] [expr {$XRVDD+0.25}] $YTOP
V via2 $XT(vdd) [expr {$YTOP-0.25}] 0.4
R metal2 [expr {$XT(vss)-0.3}] 2.0 [expr {$XRVSS+0.25}] 2.5
V via2 $XT(vss) 2.25 0.4

# ---- trunks ----
foreach n $TRUNKS {
    R metal3 [expr {$XT($n)-0.3}] 0 [expr {$XT($n)+0.3}] $YTOP
}
foreach n {iin vout vrst p1 p1e p2 ib vdd vss a} {
    box values [expr {$XT($n)-0.3}]um 0um [expr {$XT($n)+0.3}]um 1um
    label $n c metal3
}

# ---- capacitor array: 7 x 7 units, Cf at (3,3) ----
# Pitch 8.1 x 6.6 um keeps every MIM 1.34 um from any other unit's metal3
# (capm.11); the gaps between rows 0 and 1 and between rows 5 and 6 are
# 3.5 um, room for one metal3 line of a each.
mkdev dev_cu sky130_fd_pr__cap_mim_m3_1 {w 5 l 5}
set PX 8.1
set AX0 4.0
set UY {12.0 20.5 27.1 33.7 40.3 46.9 55.4}
proc ux {c} { global AX0 PX; return [expr {$AX0 + $c*$PX}] }
proc uy {r} { global UY; return [lindex $UY $r] }
proc isCs {c r} { expr {$c >= 1 && $c <= 5 && $r >= 1 && $r <= 5 && !($c == 3 && $r == 3)} }
for {set c 0} {$c < 7} {incr c} {
    for {set r 0} {$r < 7} {incr r} {
        place dev_cu [ux $c] [uy $r]
        if {$c == 0 || $c == 6 || $r == 0 || $r == 6} {
            # dummy: top plate to its own bottom-plate strip (shorted) and,
            # through via2 and via1 beside the MIM, to a metal1 ring on vss
            R metal4 [expr {[ux $c]+1.3}] [expr {[uy $r]-1.0}] [expr {[ux $c]+3.1}] [expr {[uy $r]+1.0}]
            V via2 [expr {[ux $c]+2.3}] [uy $r] 0.4
            V via1 [expr {[ux $c]+2.3}] [uy $r] 0.32
        }
    }
}
foreach r {0 6} {
    R metal1 [expr {[ux 0]+2.1}] [expr {[uy $r]-0.2}] [expr {[ux 6]+2.5}] [expr {[uy $r]+0.2}]
}
foreach c {0 6} {
    R metal1 [expr {[ux $c]+2.1}] [expr {[uy 0]-0.2}] [expr {[ux $c]+2.5}] [expr {[uy 6]+0.2}]
}
# the dummies' ring to the vss trunk on metal1
R metal1 [expr {[ux 6]+2.1}] [expr {[uy 0]-0.2}] [expr {$XT(vss)+0.3}] [expr {[uy 0]+0.2}]
V via1 $XT(vss) [uy 0] 0.32
V via2 $XT(vss) [uy 0] 0.4
# a: the Cs bottom plates joined by metal3 beside each column's MIMs (on the
# plates' strip side, 1.36 um from the MIM edge) and by one metal3 line in
# each of the two wide gaps
set yab [expr {([uy 0] + [uy 1])/2.0}]
set yat [expr {([uy 5] + [uy 6])/2.0}]
for {set c 1} {$c <= 5} {incr c} {
    set xb0 [expr {[ux $c]+3.13}]; set xb1 [expr {[ux $c]+3.43}]
    for {set r 1} {$r < 5} {incr r} {
        if {[isCs $c $r] && [isCs $c [expr {$r+1}]]} {
            R metal3 $xb0 [expr {[uy $r]+2.5}] $xb1 [expr {[uy [expr {$r+1}]]-2.5}]
        }
    }
    R metal3 $xb0 [expr {$yab-0.3}] $xb1 [expr {[uy 1]-2.5}]
    R metal3 $xb0 [expr {[uy 5]+2.5}] $xb1 [expr {$yat+0.3}]
}
R metal3 [expr {[ux 1]+3.13}] [expr {$yab-0.3}] [expr {[ux 5]+3.43}] [expr {$yab+0.3}]
R metal3 [expr {[ux 1]+3.13}] [expr {$yat-0.3}] [expr {[ux 5]+3.43}] [expr {$yat+0.3}]
# x: top plates of columns 1..5 joined on metal4 through rows 1..5 and up
# into the upper gap, where one metal4 line (above a's metal3 line) joins them
set ygx [expr {[uy 5] + 5.2}]
for {set c 1} {$c <= 5} {incr c} {
    R metal4 [expr {[ux $c]-2.4}] [expr {[uy 1]+2.0}] [expr {[ux $c]+0.2}] [expr {$ygx+0.2}]
}

# ---- other elements west of the channel ----
# resistors (no guard ring; the substrate is tapped by the rows' rings)
set XRB [expr {$XCH - 9.0}]
set XRA [expr {$XCH - 6.0}]
set XRZ [expr {$XCH - 3.0}]
set YR 45.0
mkdev dev_rb sky130_fd_pr__res_high_po_0p69 {l 50 guard 0}
mkdev dev_ra sky130_fd_pr__res_high_po_0p35 {l 50 guard 0}
mkdev dev_rz sky130_fd_pr__res_high_po_0p69 {l 7 guard 0}
place dev_rb $XRB $YR
place dev_ra $XRA $YR
set YRZ 85.0
place dev_rz $XRZ $YRZ
proc rterm {x y net} {
    R metal1 [expr {$x-0.3}] [expr {$y-0.45}] [expr {$x+0.3}] [expr {$y+0.45}]
    stack14 $x $y
    toTrunkM4 $net $x $y
}
rterm $XRB [expr {$YR+26.6}] vbp
rterm $XRB [expr {$YR-26.6}] ib
rterm $XRA [expr {$YR+25.6}] vcn
rterm $XRA [expr {$YR-25.6}] vbn
rterm $XRZ [expr {$YRZ+4.5}] cz
rterm $XRZ [expr {$YRZ-4.5}] n1

# Cc: 2 x 2 units of 19.3 um above the array. Tops (cz) joined on metal4
# down each column and under the bottom row; bottoms (vout) through each
# unit's own strip, joined on metal4 up each column and over the top row.
mkdev dev_cc sky130_fd_pr__cap_mim_m3_1 {w 19.3 l 19.3}
set CX0 12.0; set CY0 72.0; set CPX 23.0; set CPY 21.0
foreach c {0 1} {
    foreach r {0 1} {
        place dev_cc [expr {$CX0 + $c*$CPX}] [expr {$CY0 + $r*$CPY}]
    }
    set xc [expr {$CX0 + $c*$CPX}]
    R metal4 [expr {$xc-6.0}] [expr {$CY0-11.5}] [expr {$xc-4.0}] [expr {$CY0+$CPY-5.0}]
    R metal4 [expr {$xc+10.1}] [expr {$CY0}] [expr {$xc+10.5}] [expr {$CY0+$CPY+11.5}]
}
R metal4 [expr {$CX0-6.0}] [expr {$CY0-11.5}] [expr {$CX0+$CPX-4.0}] [expr {$CY0-10.5}]
R metal4 [expr {$CX0+10.1}] [expr {$CY0+$CPY+10.5}] [expr {$CX0+$CPX+10.5}] [expr {$CY0+$CPY+11.5}]
toTrunkM4 cz [expr {$CX0+$CPX-4.5}] [expr {$CY0-11.0}]
toTrunkM4 vout [expr {$CX0+$CPX+10.3}] [expr {$CY0+$CPY+11.0}]

# ---- the array's nets out, south on metal2 under the plates ----
# vout: beside Cf's MIM down to metal2, south, east below the stack
set yout 6.0
set xv [expr {[ux 3]-1.0}]
V via2 [expr {[ux 3]+2.5}] [uy 3] 0.4
R metal2 [expr {$xv-0.3}] [expr {[uy 3]-0.3}] [expr {[ux 3]+2.8}] [expr {[uy 3]+0.3}]
R metal2 [expr {$xv-0.3}] [expr {$yout-0.25}] [expr {$xv+0.3}] [uy 3]
R metal2 [expr {$xv-0.3}] [expr {$yout-0.25}] [expr {$XT(vout)+0.3}] [expr {$yout+0.25}]
V via2 $XT(vout) $yout 0.4
# a: from the lower a line (column 2) south, east
set ya 4.5
set xa [expr {[ux 2]+3.28}]
V via2 $xa $yab 0.4
R metal2 [expr {$xa-0.3}] [expr {$ya-0.25}] [expr {$xa+0.3}] $yab
R metal2 [expr {$xa-0.3}] [expr {$ya-0.25}] [expr {$XT(a)+0.3}] [expr {$ya+0.25}]
V via2 $XT(a) $ya 0.4
# x: the joining line east out of the array, up to metal5 east of the
# array, metal5 east over a metal4 vss shield (over the resistors, the
# channel and the stack), then north along the x column's east side to its
# foot under the dummy, down to metal3 there
set xx5 58.0
R metal4 [expr {[ux 1]-2.4}] [expr {$ygx-0.2}] [expr {$xx5+0.8}] [expr {$ygx+0.2}]
R metal4 [expr {$xx5-0.8}] [expr {$ygx-0.8}] [expr {$xx5+0.8}] [expr {$ygx+0.8}]
V via4 $xx5 $ygx 1.6
set yxd [expr {$ys3d - 1.8}]
R metal5 [expr {$xx5-0.8}] [expr {$ygx-0.8}] [expr {$XX+0.8}] [expr {$ygx+0.8}]
R metal5 [expr {$XX-0.8}] [expr {$ygx-0.8}] [expr {$XX+0.8}] [expr {$yxd+0.8}]
R metal4 [expr {$XX-0.8}] [expr {$yxd-0.8}] [expr {$XX+0.8}] [expr {$yxd+0.8}]
V via4 $XX $yxd 1.6
V via3 $XX $yxd 0.5
# the shield: metal4 on vss under metal5's run east of the array
R metal4 [expr {$xx5+1.5}] [expr {$ygx-1.4}] [expr {$XX-1.6}] [expr {$ygx+1.4}]
V via3 $XT(vss) $ygx 0.5

# ---- save ----
load scamp
select top cell
save scamp
gds write scamp.gds
snap $SNAP
quit -noprompt
