# scamp: the switched-capacitor amplifier of sukdecade, drawn from the kit's
# device generators (sky130::<device>_draw) with plain-paint wiring.
# Run by `make layout` in build/layout/ (Magic, batch): writes scamp.mag and
# scamp.gds there, and one small cell for each generated device (dev_*).
#
# Floor plan (um, origin at the lower left; y up; 101.9 x 87.7 um):
#   west    the capacitor array at the bottom: 7 x 7 unit MIMs (5 x 5 um) at
#           the minimum pitch (capm.11), Cf at the centre, the 24 Cs units
#           around it, a ring of 24 dummies (both plates on vss, so LVS drops
#           them); above it Cc (2 x 2 MIMs of 19.3 um) and, east of Cc, Rz
#           and the switches S2, S1 and the p1e inverter (I1N, I1P).
#   middle  the channel: vertical metal3 trunks; every terminal reaches its
#           trunk on metal2 (the stack from the east, the switches from the
#           west), metal1 (the bias resistors RB and RA, which lie under the
#           channel) or metal4 (Cc, Rz). West to east: vss (under x's way
#           up), the phase lines, vdd, a, iin, vrst, then the amplifier's
#           nets, which share lanes where their heights do not overlap.
#   east    the device stack, 28 um wide, one row a band: M6, the sinks
#           M11/M12 (four rows of 4 fingers, each row ABBA, the replica MNB
#           abutted at the east end of the top one), the cascodes M13 | M14
#           (abutted, one gate bar), S3's dummy, the input pair M1/M2 (two
#           rows of 24 fingers, each ABBA, common source; the upper row
#           mirrored so that both rows' x gates face each other), S3, the
#           PMOS cascodes M17 | M18, the mirror M15/M16 (ABBA), the vbp mirror
#           array (MB, MBN, M5, M7 as fingers of one device, MB in the
#           middle). Abutted devices share a ring side; the east ring of
#           each row meets the vdd or vss rail at the east edge.
# x (the summing node: Cs and Cf top plates, the pair's inm gates, S3 and
# its dummy) never enters the channel: the top plates join on metal4 inside
# the array, x leaves it on metal4 between rows 5 and 6, goes up to metal5
# over the vss trunk (the channel's west lane), runs east over a metal4 vss
# shield (over the channel and the stack) and comes down at the foot of its
# own metal3 column east of the pair, where S3 (above the pair) and its
# dummy (below it) sit as a mirrored pair. The Cs bottom plates (a) join on
# metal3 beside each column and on metal2 under rows 1 and 5 (under their
# own plates); Cf's bottom plate (vout) leaves east on metal2 under row 3's
# Cs plates; no phase line runs near x.
# Ports: labels on the metal3 trunks at the bottom edge (iin vout vrst p1
# p1e p2 ib vdd vss); x and a are labelled too. vss: one ground; S2's source
# reaches the vss trunk (the channel's west lane), whose foot on the bottom
# edge is where the bank's vss meets scamp's, at one point.

set SNAP [snap]
foreach f [glob -nocomplain dev_*.mag scamp.mag] { file delete -force $f }

# ---- two passes ----
# The device stack is run twice: pass 0 draws nothing and records, for each
# trunk net, the heights where it is tapped; the lanes are assigned from
# those; pass 1 draws.
set DRAW 0
# metal2 shapes drawn through R2/V with a net: {net x1 y1 x2 y2}, checked for
# shorts at the end
set SEGS {}

# ---- helpers ----
proc R {layer x1 y1 x2 y2} {
    if {!$::DRAW} return
    set xa [expr {min($x1,$x2)}]; set xb [expr {max($x1,$x2)}]
    set ya [expr {min($y1,$y2)}]; set yb [expr {max($y1,$y2)}]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}
# metal2 with its net, recorded for the short check
proc R2 {net x1 y1 x2 y2} {
    if {!$::DRAW} return
    lappend ::SEGS [list $net [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]]
    R metal2 $x1 $y1 $x2 $y2
}
# a square contact area centred at (x, y), with the metals above and
# below grown around it (the kit's enclosure rules)
array set VM {via1 {metal1 metal2 0.06} via2 {metal2 metal3 0.06} via3 {metal3 metal4 0.06} via4 {metal4 metal5 0.13}}
proc V {layer x y s {net ""}} {
    global VM
    set h [expr {$s/2.0}]
    if {[info exists VM($layer)]} {
        foreach {lo hi m} $VM($layer) break
        set g [expr {$h + $m}]
        foreach ly [list $lo $hi] {
            if {$ly eq "metal2" && $net ne ""} {
                R2 $net [expr {$x-$g}] [expr {$y-$g}] [expr {$x+$g}] [expr {$y+$g}]
            } else {
                R $ly [expr {$x-$g}] [expr {$y-$g}] [expr {$x+$g}] [expr {$y+$g}]
            }
        }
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
    if {!$::DRAW} return
    load $name -force
    set p [sky130::${dev}_defaults]
    foreach {k v} $params { dict set p $k $v }
    sky130::${dev}_draw $p
    save $name
}
proc place {name x y} {
    if {!$::DRAW} return
    load scamp
    box values 0 0 0 0
    getcell $name child 0 0 parent ${x}um ${y}um
}

# ---- the channel ----
# a tap: net reaches its trunk at height y (pass 0 records it)
proc tap {net y} {
    global TAPY
    lappend TAPY($net) $y
}
# metal2 from a device (x0) west to its trunk, with via2 on the trunk
proc toTrunkM2 {net x0 yc h} {
    global XT
    tap $net $yc
    if {!$::DRAW} return
    set xt $XT($net)
    R2 $net [expr {$xt-0.32}] [expr {$yc-$h/2.0}] $x0 [expr {$yc+$h/2.0}]
    R via2 [expr {$xt-0.2}] [expr {$yc-0.2}] [expr {$xt+0.2}] [expr {$yc+0.2}]
}
# metal2 from an element west of the channel (x0) east to its trunk
proc fromWestM2 {net x0 yc h} {
    global XT
    tap $net $yc
    if {!$::DRAW} return
    set xt $XT($net)
    R2 $net $x0 [expr {$yc-$h/2.0}] [expr {$xt+0.32}] [expr {$yc+$h/2.0}]
    R via2 [expr {$xt-0.2}] [expr {$yc-0.2}] [expr {$xt+0.2}] [expr {$yc+0.2}]
}
# metal4 from an element west of the channel (x0) east to its trunk, via3
proc toTrunkM4 {net x0 yc} {
    global XT
    tap $net $yc
    if {!$::DRAW} return
    set xt $XT($net)
    R metal4 $x0 [expr {$yc-0.3}] [expr {$xt+0.3}] [expr {$yc+0.3}]
    V via3 $xt $yc 0.38
}
# metal1 from a point under the channel (x0) to its trunk, via1 and via2 there
proc m1ToTrunk {net x0 yc} {
    global XT
    tap $net $yc
    if {!$::DRAW} return
    set xt $XT($net)
    R metal1 $x0 [expr {$yc-0.22}] $xt [expr {$yc+0.22}]
    V via1 $xt $yc 0.32 $net
    V via2 $xt $yc 0.38 $net
}
# a via stack from metal1 to metal4 at (x, y)
proc stack14 {x y} {
    V via1 $x $y 0.32
    V via2 $x $y 0.4
    V via3 $x $y 0.4
}
# may a metal2 box of net go here? No other net's metal2 within 0.2 um; the
# net's own metal2 either overlaps it (they merge) or keeps 0.2 um away
proc m2ok {net x1 y1 x2 y2} {
    foreach s $::SEGS {
        foreach {n a b c d} $s break
        set over [expr {$a < $x2 && $c > $x1 && $b < $y2 && $d > $y1}]
        if {$over && $n eq $net} continue
        if {$a < $x2 + 0.2 && $c > $x1 - 0.2 && $b < $y2 + 0.2 && $d > $y1 - 0.2} { return 0 }
    }
    return 1
}

# ---- capacitor array: 7 x 7 units, Cf at (3,3) ----
# Pitch 8.1 x 6.6 um: every MIM 1.34 um from any other unit's metal3
# (capm.11).
set PX 8.1
set PY 6.6
set AX0 3.43
set AY0 2.7
proc ux {c} { global AX0 PX; return [expr {$AX0 + $c*$PX}] }
proc uy {r} { global AY0 PY; return [expr {$AY0 + $r*$PY}] }
proc isCs {c r} { expr {$c >= 1 && $c <= 5 && $r >= 1 && $r <= 5 && !($c == 3 && $r == 3)} }
set XARR [expr {[ux 6] + 3.43}]
set YARR [expr {[uy 6] + 2.7}]
# the x joining line (metal4) in the gap between rows 5 and 6
set ygx [expr {[uy 5] + $PY/2.0}]
# x's way up to metal5, over the vss trunk (the channel's west lane)
set XL0 [expr {$XARR + 1.25}]
set xx5 $XL0

# ---- Cc and Rz (above the array) ----
# Cc's unit: metal3 +-10.58 x +-9.85, MIM -10.38..8.92 x +-9.65; pitch 22.3 x
# 20.84 um keeps capm.11 between units; the bottom row 1.35 um above the
# array's metal3, with cz's metal4 line between.
set CX0 10.58; set CY0 56.05; set CPX 22.3; set CPY 20.84
set ycz [expr {$CY0 - 10.55}]
set ycv [expr {$CY0 + $CPY + 10.45}]
set XRZ [expr {$CX0 + $CPX + 14.0}]
set YRZ [expr {$CY0 + 4.0}]
# Rz's contact heads from its centre: L/2 + 1 um (L = 9 um)
set RZH 5.5

# ---- the device stack ----
set GNN 0.4
set GPP 0.3
set GNP 0.9
set GP1E 0.15
proc hhn {w} { expr {$w/2.0 + 0.715} }
proc hhp {w} { expr {$w/2.0 + 0.74} }
proc hwx {l nf} { expr {$nf*($l+0.29)/2.0 + 0.655} }
# the next row: tap half height hh, tap-to-tap gap below it
proc nextrow {hh gap} {
    global y
    set yc [expr {$y + $gap + $hh}]
    set y [expr {$yc + $hh}]
    return $yc
}

# mosrow: a one-finger device alone in its row (S3 and its dummy).
# nets: one net a source/drain strip; every strip net but x gets a metal2
# bar, west to its trunk; the gate pad (top) takes a metal1 bar, west to the
# gate net's trunk. The ring's east side (metal1) reaches the vdd or vss
# rail on metal1 (ring e), or its bottom side's east end does (ring b). gy:
# the gate's bar runs at that height as far as the vout trunk (S3, below).
proc mosrow {name dev w l nf xc yc nets gate body {ring e} {gy ""}} {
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
            R2 $n1 [expr {$xs1-0.13}] [expr {$yc-0.16}] [expr {$xs1+0.5}] [expr {$yc+0.16}]
            R2 $n1 [expr {$xs1+0.18}] [expr {$yc-0.16}] [expr {$xs1+0.5}] [expr {$ye+0.16}]
            toTrunkM2 $n1 [expr {$xs1+0.5}] $ye 0.32
        }
    }
    # gate: metal1 bar over the top pads, west past the ring, via1, metal2 west
    if {$gate ne ""} {
        set xg [expr {$xc + ($nf - 0.5 - $nf/2.0)*$p}]
        set yg [expr {$yc + $hw + 0.295}]
        R metal1 [expr {$xl - 1.0}] [expr {$yg-0.085}] [expr {$xg + $l/2.0 - 0.02}] [expr {$yg+0.085}]
        R metal1 [expr {$xl - 1.0}] [expr {$yg-0.085}] [expr {$xl - 0.5}] [expr {$yg+0.32}]
        V via1 [expr {$xl - 0.75}] [expr {$yg+0.12}] 0.26 $gate
        if {$gy eq ""} {
            toTrunkM2 $gate [expr {$xl - 0.6}] [expr {$yg+0.12}] 0.38
        } else {
            # the gate's bar at height gy from the via west to just east
            # of the vout trunk, then up to its usual height
            global XT
            set xj [expr {$XT(vout) + 0.9}]
            R2 $gate [expr {$xl - 0.94}] [expr {$gy-0.19}] [expr {$xl - 0.56}] [expr {$yg+0.31}]
            R2 $gate [expr {$xj - 0.19}] [expr {$gy-0.19}] [expr {$xl - 0.56}] [expr {$gy+0.19}]
            R2 $gate [expr {$xj - 0.19}] [expr {$gy-0.19}] [expr {$xj + 0.19}] [expr {$yg+0.31}]
            toTrunkM2 $gate [expr {$xj + 0.19}] [expr {$yg+0.12}] 0.38
        }
    }
    if {$ring eq "e"} {
        set xr [expr {$xc + ($nf/2.0)*$p + 0.57}]
        set yr $yc0
    } else {
        set xr [expr {$xc + ($nf/2.0)*$p}]
        set yr [expr {$yc0 - $hw - 0.63}]
    }
    bodyline $body $xr $yr
}
# a body ring (metal1 at xr, yr) east to its rail
proc bodyline {body xr yr} {
    global XRVDD XRVSS
    set xrail [expr {$body eq "vdd" ? $XRVDD : $XRVSS}]
    R metal1 [expr {$xr - 0.08}] [expr {$yr - 0.1}] [expr {$xrail + 0.2}] [expr {$yr + 0.1}]
    R metal1 [expr {$xrail - 0.2}] [expr {$yr - 0.17}] [expr {$xrail + 0.2}] [expr {$yr + 0.17}]
    V via1 $xrail $yr 0.32 $body
}

# devrow: devices of one width abutted west to east from x0 (their rings
# share a side), with one gate bar over all their top pads.
#   devs   {name type l nf nets} for each device, type nfet_01v8 etc.
#   order  the bar nets, bottom to top; a strip on the gate net is tied to
#          the gate bar (a diode)
# The east device's ring reaches the rail.
proc devrow {devs w x0 yc0 gate order body} {
    set pf [string match *pfet* [lindex [lindex $devs 0] 1]]
    set yc [expr {$yc0 - ($pf ? 0.18 : 0.155)}]
    set x $x0
    set strips {}
    set pads {}
    set nd [llength $devs]
    set i 0
    foreach d $devs {
        foreach {name type l nf nets} $d break
        set p [expr {$l + 0.29}]
        set hx [hwx $l $nf]
        set xc [expr {$x + $hx}]
        set vr [expr {$i == $nd - 1 ? 100 : 0}]
        mkdev dev_$name sky130_fd_pr__$type [list w $w l $l nf $nf guard 1 botc 0 viagr $vr viagl 0 viagt 0 viagb 0]
        place dev_$name $xc $yc0
        for {set k 0} {$k <= $nf} {incr k} {
            lappend strips [list [expr {$xc + ($k - $nf/2.0)*$p}] [lindex $nets $k]]
        }
        for {set f 0} {$f < $nf} {incr f} {
            lappend pads [list [expr {$xc + ($f + 0.5 - $nf/2.0)*$p}] $l]
        }
        set xr [expr {$xc + ($nf/2.0)*$p + 0.57}]
        set x [expr {$xc + $hx - 0.17}]
        incr i
    }
    set hw [expr {$w/2.0}]
    # bars: the usable strip length w - 0.2, one slot a net
    set nb [llength $order]
    set slot [expr {($w - 0.2)/$nb}]
    set bh [expr {min(0.4, $slot - 0.18)}]
    if {$bh < 0.32} { error "devrow: $nb bars do not fit in w = $w" }
    set i 0
    foreach n $order {
        set yb [expr {$yc - $hw + 0.1 + ($i + 0.5)*$slot}]
        set xw 1e9; set xe -1e9
        foreach s $strips {
            foreach {xs sn} $s break
            if {$sn eq $n} {
                SV $xs $yb $bh
                if {$xs < $xw} { set xw $xs }
                if {$xs > $xe} { set xe $xs }
            }
        }
        R2 $n $xw [expr {$yb-$bh/2.0}] [expr {$xe+0.2}] [expr {$yb+$bh/2.0}]
        toTrunkM2 $n [expr {$xw+0.13}] $yb $bh
        incr i
    }
    # gate: metal1 bar over the pads, west past the ring, via1, metal2 west
    set yg [expr {$yc + $hw + 0.295}]
    set xge -1e9
    foreach pd $pads {
        foreach {xg l} $pd break
        set xge [expr {max($xge, $xg + $l/2.0 - 0.02)}]
    }
    foreach s $strips {
        foreach {xs sn} $s break
        if {$sn eq $gate && [lsearch $order $sn] < 0} {
            # a diode: via1 at the strip's top, metal2 up over the pads and
            # west along the gate's metal2 to its via
            SV $xs [expr {$yc+$hw-0.25}] 0.32
            R2 $gate [expr {$xs-0.16}] [expr {$yc+$hw-0.41}] [expr {$xs+0.16}] [expr {$yg+0.31}]
            R2 $gate [expr {$x0-0.6}] [expr {$yg-0.07}] [expr {$xs+0.16}] [expr {$yg+0.31}]
        }
    }
    R metal1 [expr {$x0 - 1.0}] [expr {$yg-0.085}] $xge [expr {$yg+0.085}]
    R metal1 [expr {$x0 - 1.0}] [expr {$yg-0.085}] [expr {$x0 - 0.5}] [expr {$yg+0.32}]
    V via1 [expr {$x0 - 0.75}] [expr {$yg+0.12}] 0.26 $gate
    toTrunkM2 $gate [expr {$x0 - 0.6}] [expr {$yg+0.12}] 0.38
    bodyline $body $xr $yc0
}

# pairrow: 24 fingers of the input pair, ABBA; A = M1 (gate x, drain fa),
# B = M2 (gate vrst, drain fb), sources on tail. flip 0: A gates on the top
# pads, B on the bottom ones; flip 1 the other way round. Returns the height
# of the x gate bar.
proc pairrow {name xc yc flip} {
    global XX XRVDD
    set w 10; set l 0.8; set nf 24; set p [expr {$l+0.29}]
    mkdev dev_$name sky130_fd_pr__pfet_01v8_lvt [list w $w l $l nf $nf guard 1 viagr 100 viagl 0 viagt 0 viagb 0]
    place dev_$name $xc $yc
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
                set xs [expr {$xc + ($k - $nf/2.0)*$p}]
                SV $xs $yb 0.4
                if {$xs < $xw} { set xw $xs }
                if {$xs > $xe} { set xe $xs }
            }
            incr k
        }
        R2 $n $xw [expr {$yb-0.2}] [expr {$xe+0.2}] [expr {$yb+0.2}]
        toTrunkM2 $n [expr {$xw+0.13}] $yb 0.4
        incr i
    }
    set ygt [expr {$yc + $w/2.0 + 0.4}]
    set ygb [expr {$yc - $w/2.0 - 0.4}]
    if {$flip} { set yA $ygb; set yB $ygt } else { set yA $ygt; set yB $ygb }
    set xBe -1e9
    for {set f 0} {$f < $nf} {incr f} {
        set d [expr {$f % 2 ? $f + 1 : $f}]
        set xg [expr {$xc + ($f + 0.5 - $nf/2.0)*$p}]
        set isA [expr {($d/2) % 2 == 0}]
        set yv [expr {$isA ? $yA : $yB}]
        if {$yv > $yc} {
            R metal1 [expr {$xg-0.3}] [expr {$yc+$w/2.0+0.205}] [expr {$xg+0.3}] [expr {$yc+$w/2.0+0.6}]
        } else {
            R metal1 [expr {$xg-0.3}] [expr {$yc-$w/2.0-0.6}] [expr {$xg+0.3}] [expr {$yc-$w/2.0-0.205}]
        }
        R via1 [expr {$xg-0.13}] [expr {$yv-0.13}] [expr {$xg+0.13}] [expr {$yv+0.13}]
        if {!$isA} { set xBe [expr {max($xBe, $xg)}] }
    }
    set xpl [expr {$xc - $nf/2.0*$p - 0.655}]
    # A gates: a metal2 bar east to the x column; B gates west to vrst
    R2 x [expr {$xpl + 0.5}] [expr {$yA-0.16}] [expr {$XX+0.3}] [expr {$yA+0.16}]
    R2 vrst [expr {$xpl - 0.2}] [expr {$yB-0.16}] [expr {$xBe + 0.3}] [expr {$yB+0.16}]
    toTrunkM2 vrst [expr {$xpl}] $yB 0.32
    # ring to the vdd rail
    set xr [expr {$xc + ($nf/2.0)*$p + 0.57}]
    R metal1 [expr {$xr - 0.08}] [expr {$yc - 0.2}] [expr {$XRVDD + 0.2}] [expr {$yc + 0.2}]
    V via1 $XRVDD $yc 0.32 vdd
    return $yA
}

# westrow: a one-finger switch west of the channel, its terminals east to
# their trunks on metal2 (they cross only the vss lane and the phase and
# input lanes). nets {W E}: the east strip's bar runs east at the channel
# centre's height; the west strip's bar jogs west and over the ring into the
# gap above the row. The gate bar runs east past the ring; the ring's bottom
# side (metal1) reaches the body's trunk on its own bar.
proc westrow {name dev w xc yc0 nets gate body} {
    set p 0.44
    mkdev dev_$name $dev [list w $w l 0.15 nf 1 guard 1 botc 0 viagr 0 viagl 0 viagt 0 viagb 100]
    place dev_$name $xc $yc0
    set hw [expr {$w/2.0}]
    set yc [expr {$yc0 + ([string match *pfet* $dev] ? -0.18 : -0.155)}]
    set xr [expr {$xc + 0.5*$p + 0.655}]
    foreach {nW nE} $nets break
    set xs0 [expr {$xc - 0.5*$p}]; set xs1 [expr {$xc + 0.5*$p}]
    SV $xs1 $yc 0.32
    fromWestM2 $nE [expr {$xs1-0.13}] $yc 0.32
    set ye [expr {$yc + $hw + 1.2}]
    SV $xs0 $yc 0.32
    R2 $nW [expr {$xs0-0.5}] [expr {$yc-0.16}] [expr {$xs0+0.13}] [expr {$yc+0.16}]
    R2 $nW [expr {$xs0-0.5}] [expr {$yc-0.16}] [expr {$xs0-0.18}] [expr {$ye+0.16}]
    fromWestM2 $nW [expr {$xs0-0.5}] $ye 0.32
    set yg [expr {$yc + $hw + 0.295}]
    R metal1 [expr {$xc - 0.055}] [expr {$yg-0.085}] [expr {$xr + 1.0}] [expr {$yg+0.085}]
    R metal1 [expr {$xr + 0.5}] [expr {$yg-0.085}] [expr {$xr + 1.0}] [expr {$yg+0.32}]
    V via1 [expr {$xr + 0.75}] [expr {$yg+0.12}] 0.26 $gate
    fromWestM2 $gate [expr {$xr + 0.6}] [expr {$yg+0.12}] 0.38
    set yr [expr {$yc0 - $hw - 0.63}]
    R metal1 [expr {$xs1 - 0.08}] [expr {$yr - 0.1}] [expr {$xr + 0.7}] [expr {$yr + 0.1}]
    R metal1 [expr {$xr + 0.3}] [expr {$yr - 0.17}] [expr {$xr + 0.7}] [expr {$yr + 0.17}]
    V via1 [expr {$xr + 0.5}] $yr 0.32 $body
    fromWestM2 $body [expr {$xr + 0.3}] $yr 0.32
}
# the switches S2, S1 and the p1e inverter, west of the channel above the
# array (beside Rz), one a row from YW up
proc westsw {} {
    global XWS YW Y
    set NF sky130_fd_pr__nfet_01v8
    set PF sky130_fd_pr__pfet_01v8
    set yw $YW
    foreach {name dev w nets gate body} [list \
        s2 $NF 1 {a vss} p2 vss  s1 $NF 1 {iin a} p1 vss \
        i1n $NF 0.42 {vss p1eb} p1e vss  i1p $PF 0.84 {vdd p1eb} p1e vdd] {
        set hh [expr {[string match *pfet* $dev] ? [hhp $w] : [hhn $w]}]
        set Y($name) [expr {$yw + $hh}]
        westrow $name $dev $w $XWS $Y($name) $nets $gate $body
        set yw [expr {$Y($name) + $hh + 1.3}]
    }
}

# the whole stack, bottom to top, from y = 3.6 (above the vss rail's link
# to its trunk); XD is its west edge, XX the x column's
proc stack {} {
    global XD XX XRVDD XRVSS Y y GNN GPP GNP GP1E
    set y 3.6
    set PAIRHW [hwx 0.8 24]
    set XPAIR [expr {$XD + $PAIRHW}]
    set XX [expr {$XPAIR + $PAIRHW + 0.6}]
    set XRVDD [expr {$XX + 0.9}]
    set XRVSS [expr {$XX + 1.6}]
    set NF sky130_fd_pr__nfet_01v8

    set Y(m6) [nextrow [hhn 4] 0]
    devrow {{m6 nfet_01v8 0.5 4 {vss vout vss vout vss}}} 4 $XD $Y(m6) n1 {vss vout} vss
    # the sinks: four rows of four fingers, ABBA (fa vss fb vss fa); MNB,
    # the replica of one finger, abutted at the east end of the top row
    foreach k {1 2 3 4} {
        set Y(sink$k) [nextrow [hhn 1.725] $GNN]
        set devs [list [list sink$k nfet_01v8 4 4 {fa vss fb vss fa}]]
        if {$k == 4} { lappend devs {mnb nfet_01v8 4 1 {vss vbn}} }
        devrow $devs 1.725 $XD $Y(sink$k) vbn {fa vss fb} vss
    }
    set Y(m13) [nextrow [hhn 5] $GNN]
    devrow {{m13 nfet_01v8 0.5 4 {fa c1 fa c1 fa}} {m14 nfet_01v8 0.5 4 {fb n1 fb n1 fb}}} \
        5 $XD $Y(m13) vcn {fa c1 fb n1} vss
    # S3's dummy: strips {x x}, gate p1eb, its x strips facing the x column
    set XS3 [expr {$XX - 2.2}]
    set Y(s3d) [nextrow [hhn 0.42] $GNN]
    mosrow s3d $NF 0.42 0.15 1 $XS3 $Y(s3d) {x x} p1eb vss b
    set Y(paira) [nextrow [expr {10/2.0 + 0.915}] $GNP]
    set yxa [pairrow paira $XPAIR $Y(paira) 0]
    set Y(pairb) [nextrow [expr {10/2.0 + 0.915}] $GPP]
    set yxb [pairrow pairb $XPAIR $Y(pairb) 1]
    # S3: strips {vout x}, gate p1e. Its gate bar runs GP1E (0.15 um) above
    # its vout bar from S3 to the vout trunk (p1e-vout 3.7 fF). It was drawn
    # so for the benches' former 2 ns p1e edge, on which S3 still conducted
    # while p1e's kick on vout reached x; on clkgen's 60 to 90 ps fall S3 is
    # off first, and the 3.7 fF moves the pedestal by +0.27 mV only
    # (scratch, tt, extracted). The dummy's 0.42 um is centred with it.
    set Y(s3) [nextrow [hhn 1] $GNP]
    mosrow s3 $NF 1 0.15 1 $XS3 $Y(s3) {vout x} p1e vss b [expr {$Y(s3) - 0.155 + 0.16 + $GP1E + 0.19}]
    set Y(m17) [nextrow [hhp 5] $GNP]
    devrow {{m17 pfet_01v8_lvt 0.5 4 {p1o c1 p1o c1 p1o}} {m18 pfet_01v8_lvt 0.5 4 {p2o n1 p2o n1 p2o}}} \
        5 $XD $Y(m17) ib {p1o c1 p2o n1} vdd
    set Y(m15) [nextrow [hhp 4] $GPP]
    devrow {{m15 pfet_01v8_lvt 1 4 {p1o vdd p2o vdd p1o}}} 4 $XD $Y(m15) c1 {p1o vdd p2o} vdd
    set Y(pmir) [nextrow [hhp 5] $GPP]
    devrow {{pmir pfet_01v8_lvt 1 20 \
        {vcn vdd tail vdd vout vdd tail vdd tail vdd vbp vdd tail vdd tail vdd vout vdd tail vdd vout}}} \
        5 $XD $Y(pmir) vbp {vcn vdd tail vout vbp} vdd

    # ---- x column (metal3) east of the pair: S3's source, the dummy, the A gates ----
    set ys3 [expr {$Y(s3) - 0.155}]
    set ys3d [expr {$Y(s3d) - 0.155}]
    set p3 0.44
    set xs3x [expr {$XS3 + 0.5*$p3}]
    R metal1 [expr {$xs3x-0.115}] [expr {$ys3-0.16}] [expr {$XX+0.16}] [expr {$ys3+0.16}]
    V via1 $XX $ys3 0.32 x
    set xdl [expr {$XS3 - 0.5*$p3}]
    R metal1 [expr {$xdl-0.115}] [expr {$ys3d-0.2}] [expr {$XX+0.16}] [expr {$ys3d}]
    R metal1 [expr {$XX-0.16}] [expr {$ys3d-0.26}] [expr {$XX+0.16}] [expr {$ys3d+0.06}]
    V via1 $XX [expr {$ys3d-0.1}] 0.32 x
    foreach yy [list $ys3 [expr {$ys3d-0.1}] $yxa $yxb] {
        R2 x [expr {$XX-0.25}] [expr {$yy-0.25}] [expr {$XX+0.25}] [expr {$yy+0.25}]
        V via2 $XX $yy 0.4 x
    }
    set yxd [expr {$ys3d - 1.8}]
    R metal3 [expr {$XX-0.3}] [expr {$yxd-0.8}] [expr {$XX+0.3}] [expr {$ys3+0.6}]
    if {$::DRAW} {
        box values [expr {$XX-0.3}]um [expr {$Y(paira)}]um [expr {$XX+0.3}]um [expr {$Y(paira)+0.5}]um
        label x c metal3
    }
    return $yxd
}

# ---- pass 0: the heights of every tap ----
array set XT {}
set TRUNKS {vbp ib vcn vbn n1 vout a iin vrst tail fa fb c1 p1o p2o vdd vss p1 p2 p1e p1eb}
foreach n $TRUNKS { set XT($n) 0 }
set XD 0
set XWS [expr {$XARR - 2.0}]
set YW [expr {$YARR + 1.2}]
stack
westsw
set YSTK $y
# the vdd rail's link to its trunk runs just above the stack
set YVL [expr {$YSTK + 0.55}]
set YTOP [expr {max($YVL + 0.25, $ycv + 0.5)}]
# taps outside the stack (their heights as drawn in pass 1)
tap a 1.7
tap vout [uy 3]
tap vout $ycv
tap n1 [expr {$YRZ + $RZH}]
tap vss [uy 0]
tap vss [expr {$ygx - 2.0}]
tap vss 0.75
tap vdd $YVL
# the bias resistors under the channel: RB (vbp at the top end, ib at the
# bottom), RA (vcn top, vbn bottom); each terminal reaches its trunk at the
# nearest clear height (pass 1), a little off these
set YRB [expr {$Y(pmir) - 26.0}]
set YRA [expr {$Y(pmir) - 28.0}]
foreach {n yy} [list vbp [expr {$YRB+26.0}] ib [expr {$YRB-26.0}] vcn [expr {$YRA+26.0}] vbn [expr {$YRA-26.0}]] {
    tap $n $yy
}

# ---- lanes ----
# Every port's trunk reaches the bottom edge. West to east, in a fixed
# order: vss (lane 0, under x's via), the phase lines (p1e, p1eb, p1, p2),
# vdd as a shield, a, iin (between a and vrst: no phase line and no
# amplifier node beside the input), vrst; then the amplifier's nets, where a
# net takes the first lane free over its heights. No phase line runs beside
# an amplifier node, vout, a or iin.
set PORTS {iin vout vrst p1 p1e p2 ib vdd vss}
foreach n $TRUNKS {
    set lo [::tcl::mathfunc::min {*}$TAPY($n)]
    set hi [::tcl::mathfunc::max {*}$TAPY($n)]
    if {[lsearch $PORTS $n] >= 0} { set lo 0.0 }
    set LO($n) [expr {max(0.0, $lo - 0.6)}]
    set HI($n) [expr {$hi + 0.6}]
}
set NLANE 0
proc packgroup {nets {fixed 0}} {
    global LO HI LANE LANEHI NLANE
    if {$fixed} {
        foreach n $nets { set LANE($n) $NLANE; set LANEHI($NLANE) $HI($n); incr NLANE }
        return
    }
    set first $NLANE
    set rest {}
    foreach n $nets { lappend rest [list $n $LO($n) [expr {$HI($n) - $LO($n)}]] }
    # the longest first, then by their lower ends
    set rest [lsort -real -decreasing -index 2 $rest]
    set top [lindex $rest 0]
    set rest [lsort -real -index 1 [lrange $rest 1 end]]
    foreach e [concat [list $top] $rest] {
        set n [lindex $e 0]
        set got -1
        for {set i $first} {$i < $NLANE} {incr i} {
            if {$LANEHI($i) + 0.6 < $LO($n)} { set got $i; break }
        }
        if {$got < 0} { set got $NLANE; incr NLANE }
        set LANE($n) $got
        set LANEHI($got) $HI($n)
    }
}
set FIXED {vss p1e p1eb p1 p2 vdd a iin vrst}
packgroup $FIXED 1
set amp {}
foreach n $TRUNKS { if {[lsearch $FIXED $n] < 0} { lappend amp $n } }
packgroup $amp
proc lanex {i} { global XL0; expr {$i == 0 ? $XL0 : $XL0 + 1.2 + $i*0.8} }
foreach n $TRUNKS { set XT($n) [lanex $LANE($n)] }
set XCHE [expr {[lanex [expr {$NLANE-1}]] + 0.25}]
set XD [expr {$XCHE + 1.0}]
puts "scamp: $NLANE lanes for [llength $TRUNKS] trunks"
foreach n $TRUNKS { puts [format "  lane %2d %-5s %6.2f .. %6.2f" $LANE($n) $n $LO($n) $HI($n)] }

# ---- pass 1: draw ----
set DRAW 1
array unset TAPY
load scamp -force
set yxd [stack]
westsw
puts "scamp: stack top $y, array top $YARR, Cc top $ycv, YTOP $YTOP"

# ---- capacitor array ----
mkdev dev_cu sky130_fd_pr__cap_mim_m3_1 {w 5 l 5}
# Cf: the same unit; its bottom plate's metal4 contact strip, which Cf does
# not use (vout leaves on metal2), is cut to 1 um about the centre, so that
# Cf's stray to x (the strip beside its own top plate and the next unit's,
# and S3's source and drain strips) equals a Cs unit's stray to x on average
# (extraction: x-vout 3.11 fF against x-a 74.7 fF / 24)
set LPCF 1.0
if {$DRAW} {
    load dev_cf -force
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w 5; dict set p l 5
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $p
    foreach {ya yb} [list [expr {$LPCF/2.0}] 2.7 -2.7 [expr {-$LPCF/2.0}]] {
        box values 2.8um ${ya}um 3.43um ${yb}um
        erase via3
        erase metal4
        paint metal3
    }
    save dev_cf
}
for {set c 0} {$c < 7} {incr c} {
    for {set r 0} {$r < 7} {incr r} {
        place [expr {$c == 3 && $r == 3 ? "dev_cf" : "dev_cu"}] [ux $c] [uy $r]
        if {$c == 0 || $c == 6 || $r == 0 || $r == 6} {
            # dummy: top plate to its own bottom-plate strip (shorted) and,
            # through via2 and via1 beside the MIM, to a metal1 ring on vss
            R metal4 [expr {[ux $c]+1.3}] [expr {[uy $r]-1.0}] [expr {[ux $c]+3.1}] [expr {[uy $r]+1.0}]
            V via2 [expr {[ux $c]+2.3}] [uy $r] 0.4 vss
            V via1 [expr {[ux $c]+2.3}] [uy $r] 0.32 vss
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
m1ToTrunk vss [expr {[ux 6]+2.1}] [uy 0]
# a: the Cs bottom plates joined by metal3 beside each column's MIMs (on the
# plates' strip side, 1.36 um from the MIM edge) and by metal2 lines under
# rows 1 and 5 (under the Cs plates themselves)
for {set c 1} {$c <= 5} {incr c} {
    set xb0 [expr {[ux $c]+3.13}]; set xb1 [expr {[ux $c]+3.43}]
    for {set r 1} {$r < 5} {incr r} {
        if {[isCs $c $r] && [isCs $c [expr {$r+1}]]} {
            R metal3 $xb0 [expr {[uy $r]+2.5}] $xb1 [expr {[uy [expr {$r+1}]]-2.5}]
        }
    }
    foreach r {1 5} { V via2 [expr {[ux $c]+2.6}] [uy $r] 0.4 a }
}
foreach r {1 5} {
    R2 a [expr {[ux 1]+2.34}] [expr {[uy $r]-0.25}] [expr {[ux 5]+2.86}] [expr {[uy $r]+0.25}]
}
# a out: down under column 5 (under its Cs plate and the dummy below it),
# east under the bottom row of dummies
set ya 1.7
set xa [expr {[ux 5]+1.0}]
R2 a [expr {$xa-0.3}] [expr {$ya-0.25}] [expr {$xa+0.3}] [uy 1]
fromWestM2 a [expr {$xa-0.3}] $ya 0.5
# x: top plates of columns 1..5 joined on metal4 through rows 1..5 and up
# into the gap between rows 5 and 6, where one metal4 line joins them
for {set c 1} {$c <= 5} {incr c} {
    R metal4 [expr {[ux $c]-2.4}] [expr {[uy 1]+2.0}] [expr {[ux $c]+0.2}] [expr {$ygx+0.2}]
}
# vout (Cf's bottom plate): via2 on Cf's strip, east on metal2 under row 3's
# Cs plates and the dummy; its height is the first one free in the channel
set yv ""
foreach dy {-1.0 1.0 -1.3 1.3 -1.6 1.6 -1.9 1.9 -0.7 0.7} {
    set yy [expr {[uy 3] + $dy}]
    if {[m2ok vout [expr {[ux 3]+2.3}] [expr {$yy-0.25}] [expr {$XT(vout)+0.32}] [expr {$yy+0.25}]]} { set yv $yy; break }
}
if {$yv eq ""} { error "scamp: no free height for vout out of the array" }
V via2 [expr {[ux 3]+2.6}] $yv 0.4 vout
fromWestM2 vout [expr {[ux 3]+2.34}] $yv 0.5

# ---- Cc: 2 x 2 units of 19.3 um above the array ----
# Tops (cz) joined on metal4 down each column and along one line under the
# bottom row (between Cc and the array), east to Rz; bottoms (vout) through
# each unit's own strip, joined on metal4 up each column and over the top
# row, east to the vout trunk.
mkdev dev_cc sky130_fd_pr__cap_mim_m3_1 {w 19.3 l 19.3}
foreach c {0 1} {
    foreach r {0 1} {
        place dev_cc [expr {$CX0 + $c*$CPX}] [expr {$CY0 + $r*$CPY}]
    }
    set xc [expr {$CX0 + $c*$CPX}]
    R metal4 [expr {$xc-6.0}] [expr {$ycz-0.2}] [expr {$xc-4.0}] [expr {$CY0+$CPY-5.0}]
    R metal4 [expr {$xc+10.1}] [expr {$CY0}] [expr {$xc+10.5}] [expr {$ycv+0.2}]
}
R metal4 [expr {$CX0-6.0}] [expr {$ycz-0.2}] [expr {$XRZ+0.3}] [expr {$ycz+0.2}]
R metal4 [expr {$CX0+10.1}] [expr {$ycv-0.2}] [expr {$CX0+$CPX+10.5}] [expr {$ycv+0.2}]
toTrunkM4 vout [expr {$CX0+$CPX+10.3}] $ycv
# Rz east of Cc: cz at the bottom (down to cz's line), n1 at the top
# (L = 9 um, heads 5.5 um either side of its centre: the phase margin with
# the third comparator on vout at the crossings, spice/scamp.spice)
mkdev dev_rz sky130_fd_pr__res_high_po_0p69 {l 9 guard 0}
place dev_rz $XRZ $YRZ
foreach {yy net} [list [expr {$YRZ-$RZH}] cz [expr {$YRZ+$RZH}] n1] {
    R metal1 [expr {$XRZ-0.3}] [expr {$yy-0.45}] [expr {$XRZ+0.3}] [expr {$yy+0.45}]
    stack14 $XRZ $yy
}
R metal4 [expr {$XRZ-0.3}] [expr {$ycz-0.2}] [expr {$XRZ+0.3}] [expr {$YRZ-$RZH}]
toTrunkM4 n1 $XRZ [expr {$YRZ+$RZH}]

# ---- the bias resistors under the channel ----
# (no guard ring; the substrate is tapped by the rows' rings). RB lies
# beside ib's lane, RA beside vbn's; each
# head reaches its trunk on metal1 at the nearest height where the via pad
# is clear of every other net's metal2.
mkdev dev_rb sky130_fd_pr__res_high_po_0p69 {l 50 guard 0}
mkdev dev_ra sky130_fd_pr__res_high_po_0p35 {l 50 guard 0}
set XRB [expr {$XT(ib) + 0.45}]
set XRA [expr {$XT(vbn) + 0.45}]
# the two apart, and no head's metal1 across the other resistor
foreach {xa na xb} [list $XRB ib $XRA $XRB vbp $XRA $XRA vbn $XRB $XRA vcn $XRB] {
    if {abs($xa - $xb) < 2.3 || ($xb - $xa)*($xb - $XT($na)) < 0} {
        error "scamp: the bias resistors' lanes moved ($na)"
    }
}
proc rhead {net xr yh} {
    global XT
    set xt $XT($net)
    for {set k 0} {$k <= 200} {incr k} {
        foreach yy [list [expr {$yh + 0.05*$k}] [expr {$yh - 0.05*$k}]] {
            if {[m2ok $net [expr {$xt-0.25}] [expr {$yy-0.25}] [expr {$xt+0.25}] [expr {$yy+0.25}]]} {
                R metal1 [expr {$xr-0.2}] [expr {min($yy,$yh)-0.2}] [expr {$xr+0.2}] [expr {max($yy,$yh)+0.2}]
                m1ToTrunk $net $xr $yy
                return
            }
        }
    }
    error "scamp: no clear height for $net near $yh"
}
place dev_rb $XRB $YRB
rhead vbp $XRB [expr {$YRB + 26.0}]
rhead ib $XRB [expr {$YRB - 26.0}]
place dev_ra $XRA $YRA
rhead vcn $XRA [expr {$YRA + 26.0}]
rhead vbn $XRA [expr {$YRA - 26.0}]

# ---- x: out of the array, up to metal5 over the vss trunk, east over a
# metal4 vss shield (over the channel and the stack), down the x column ----
R metal4 [expr {[ux 1]-2.4}] [expr {$ygx-0.2}] [expr {$xx5+0.8}] [expr {$ygx+0.2}]
R metal4 [expr {$xx5-0.8}] [expr {$ygx-0.8}] [expr {$xx5+0.8}] [expr {$ygx+0.8}]
V via4 $xx5 $ygx 1.6
R metal5 [expr {$xx5-0.93}] [expr {$ygx-0.93}] [expr {$XX+0.93}] [expr {$ygx+0.93}]
R metal5 [expr {$XX-0.93}] [expr {min($ygx,$yxd)-0.93}] [expr {$XX+0.93}] [expr {max($ygx,$yxd)+0.93}]
R metal4 [expr {$XX-0.8}] [expr {$yxd-0.8}] [expr {$XX+0.8}] [expr {$yxd+0.8}]
V via4 $XX $yxd 1.6
V via3 $XX $yxd 0.5
# the shield: metal4 on vss under metal5's run, tied to the vss trunk below
# x's via
R metal4 [expr {$xx5+1.5}] [expr {$ygx-1.4}] [expr {$XX-1.6}] [expr {$ygx+1.4}]
R metal4 [expr {$xx5-0.3}] [expr {$ygx-2.6}] [expr {$xx5+2.5}] [expr {$ygx-1.4}]
V via3 $xx5 [expr {$ygx-2.0}] 0.5
tap vss [expr {$ygx-2.0}]

# ---- rails (metal2) east of the stack ----
R2 vdd [expr {$XRVDD-0.25}] [expr {$Y(paira)-6.5}] [expr {$XRVDD+0.25}] [expr {$YVL+0.25}]
R2 vss [expr {$XRVSS-0.25}] 0.5 [expr {$XRVSS+0.25}] [expr {$YVL+0.25}]
# vdd rail to its trunk above the stack, vss below it
R2 vdd [expr {$XT(vdd)-0.3}] [expr {$YVL-0.25}] [expr {$XRVDD+0.25}] [expr {$YVL+0.25}]
V via2 $XT(vdd) $YVL 0.38
tap vdd $YVL
R2 vss [expr {$XT(vss)-0.3}] 0.5 [expr {$XRVSS+0.25}] 1.0
V via2 $XT(vss) 0.75 0.38
tap vss 0.75

# ---- trunks ----
foreach n $TRUNKS {
    set lo [::tcl::mathfunc::min {*}$TAPY($n)]
    set hi [::tcl::mathfunc::max {*}$TAPY($n)]
    if {[lsearch $PORTS $n] >= 0} { set lo 0.0 }
    if {$lo < $LO($n) || $hi > $HI($n)} { puts "scamp: WARNING $n tapped outside its planned span" }
    R metal3 [expr {$XT($n)-0.25}] [expr {max(0.0, $lo-0.4)}] [expr {$XT($n)+0.25}] [expr {$hi+0.4}]
}
foreach n $PORTS {
    box values [expr {$XT($n)-0.25}]um 0um [expr {$XT($n)+0.25}]um 1um
    label $n c metal3
}
box values [expr {$XT(a)-0.25}]um 1.5um [expr {$XT(a)+0.25}]um 1.9um
label a c metal3

# ---- metal2 short check ----
set ns [llength $SEGS]
set bad 0
for {set i 0} {$i < $ns} {incr i} {
    foreach {n1 a1 b1 c1 d1} [lindex $SEGS $i] break
    for {set j [expr {$i+1}]} {$j < $ns} {incr j} {
        foreach {n2 a2 b2 c2 d2} [lindex $SEGS $j] break
        if {$n1 eq $n2} continue
        if {$a1 < $c2 + 0.14 && $c1 > $a2 - 0.14 && $b1 < $d2 + 0.14 && $d1 > $b2 - 0.14} {
            puts "scamp: METAL2 CONFLICT $n1 ($a1 $b1 $c1 $d1) / $n2 ($a2 $b2 $c2 $d2)"
            incr bad
        }
    }
}
puts "scamp: $bad metal2 conflicts"

# ---- save ----
load scamp
select top cell
save scamp
gds write scamp.gds
snap $SNAP
quit -noprompt
