# bank: the decade resistor bank of sukdecade, drawn in Magic from the kit's
# device generators (sky130::<device>_draw on the dict of
# sky130::<device>_defaults), wired with plain boxes.
#
# Run by `make layout` in build/layout/:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/bank.tcl
# It reads the devices and their nets from spice/bank.spice (one drawn device
# for each X line, so that the layout and the schematic cannot drift apart),
# and writes bank.mag and bank.gds here (flat: one cell, bank).
#
# Floorplan (y up):
#   top     power row: R1, R0's segments a, b and c, R0, segment d, R2, R3,
#           R4 (each gate bus over or near its driver), then R0h..R3h and
#           R4h's chain of three, gates down, side by side 0.6 um apart,
#           each device's end column on the same net as its neighbour's (the
#           two metal1 strips merge; a chain's inner nodes are such merged
#           strips). Each source column
#           (vss) and drain column (iin) is a 1.2 um metal1 strip over its
#           diffusion; a vss strap (bottom half of the row) and an iin strap
#           (top half) run the whole row on metal2 to metal5, joined by via
#           arrays. A p-tap strip under the gate buses.
#   channel P: metal1 tracks for the power gates (g0a..g0d, g0, g1..g4,
#           g0h..g4h).
#   row A   R0's select logic (with the NOR5 of sel0h..sel4h) and gate
#           drivers, the interlock, then the drivers of R0h and R1h; row B:
#           the drivers of R1..R4, the NOR4 of the selects, and R2h..R4h's.
#           The power row's straps run on to the longer logic row's end. Devices gates down in small
#           groups, one group a function (en's inverter, the NOR3, each
#           segment's drive, ...), each group's PMOS and NMOS side by side
#           and every other group mirrored, so that like wells meet and few
#           nets cross a group. One tap rail a row over its devices: vdd
#           over the PMOS (n-well), vss over the NMOS; a metal2 vdd bus along
#           the rail's upper half (via1 on the vdd pieces), and via stacks
#           from the vss pieces up to the metal4 vss plate.
#   channels A and B: metal1 tracks for the nets of the row above; each
#           terminal drops to its net's track on a metal2 stub. Nets whose
#           spans do not overlap share a track (left-edge packing).
#   risers: metal3, one for each net on more than one channel and for each
#           input pin, at a free place (no other net's stub near it) where
#           the channels need the fewest tracks; vdd's on the left edge.
#   over the logic: the vss strap's metal4 and metal5 go on down to the
#           bottom edge as a plate (R0's source current spreads over it).
# Pins: vss on the left edge of the power row, iin on its top edge over the
#   middle of R0 (metal2 of the straps): the scamp sits to the left, and its
#   S2 vss meets the bank's vss there, at one point (x = 0, the vss strap);
#   sel0..sel4, sel0h..sel4h, en and vdd at the bottom edge on metal3.
# Units: Magic internal units (0.005 um); U converts from um.

snap internal
set ROOT ../..
# a cell left by an earlier run would be loaded instead of drawn anew
foreach f [glob -nocomplain d_*.mag bank.mag bank_h.mag] { file delete -force $f }
proc U {x} { return [expr {round($x * 200.0)}] }
# DRY: lay out in x only (nothing painted), to learn the rows' stubs before
# the channels are sized
set DRY 0
proc bx {layer x1 y1 x2 y2} {
    global DRY
    if {$DRY} return
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

# ---------------------------------------------------------------- netlist
set devs {}
set f [open $ROOT/spice/bank.spice]
while {[gets $f line] >= 0} {
    if {![string match X* $line]} continue
    set t [regexp -all -inline {\S+} $line]
    set p [dict create nf 1]
    foreach kv [lrange $t 6 end] { lassign [split $kv =] k v; dict set p $k $v }
    set name [lindex $t 0]
    dict set dev($name) d [lindex $t 1]
    dict set dev($name) g [lindex $t 2]
    dict set dev($name) s [lindex $t 3]
    dict set dev($name) type [string map {sky130_fd_pr__ ""} [lindex $t 5]]
    foreach k {w l nf} { dict set dev($name) $k [dict get $p $k] }
    lappend devs $name
}
close $f

# ---------------------------------------------------------------- device cells
# One cell for each kind of device, drawn by the kit's generator at the origin
# (no guard ring; poly contacts on one side only), then read back from its
# .mag: the contact columns (ndiffc/pdiffc), the gate contacts (polycont) and
# the metal1 and diffusion extents.
proc readmag {cell} {
    set r [dict create]
    set f [open $cell.mag]
    set lay ""
    # a .mag file without "magscale 1 2" is in 0.01 um units (Magic writes
    # it so when every coordinate is on that grid): scale to 0.005 um
    set k 2
    while {[gets $f line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)} $line -> ma mb]} { set k [expr {2 * $ma / $mb}]; continue }
        if {[regexp {^<< (\S+) >>} $line -> lay]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend r $lay [list [expr {$a*$k}] [expr {$b*$k}] [expr {$c*$k}] [expr {$d*$k}]]
        }
    }
    close $f
    return $r
}
proc ovl {a b} {
    lassign $a a1 a2 a3 a4; lassign $b b1 b2 b3 b4
    return [expr {$a1 <= $b3 && $b1 <= $a3 && $a2 <= $b4 && $b2 <= $a4}]
}
proc bbox {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
        set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}
proc devcell {type w l nf} {
    global geo
    set name [string map {. p} "d_${type}_w${w}_l${l}_n${nf}"]
    if {[info exists geo($name)]} { return $name }
    load $name
    set p [sky130::sky130_fd_pr__${type}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p guard 0
    dict set p topc 0
    dict set p botc 1
    box values 0 0 0 0
    sky130::sky130_fd_pr__${type}_draw $p
    save $name
    set r [readmag $name]
    # metal1 includes the mcon (viali) areas, which carry metal1 too
    set m1all [concat [dict get $r metal1] [dict get $r viali]]
    set pc [expr {[string match n* $type] ? "ndiffc" : "pdiffc"}]
    set df [expr {[string match n* $type] ? {ndiff ndiffc nmos} : {pdiff pdiffc pmos}}]
    # contact columns, left to right: centre x, centre y, metal1 y extent
    set cols {}
    foreach c [dict get $r $pc] {
        lassign $c a b cc d
        set m1 {}
        foreach m $m1all { if {[ovl $m $c]} { lappend m1 $m } }
        lassign [bbox $m1] -> my1 -> my2
        lappend cols [list [expr {($a+$cc)/2}] [expr {($b+$d)/2}] $my1 $my2]
    }
    set cols [lsort -integer -index 0 $cols]
    # gate contacts, left to right: centre of the metal1 over each polycont
    set gates {}
    foreach c [dict get $r polycont] {
        set m1 {}
        foreach m $m1all { if {[ovl $m $c]} { lappend m1 $m } }
        if {$m1 eq ""} { error "$name: no metal1 on a gate contact" }
        lassign [bbox $m1] a b cc d
        lappend gates [list [expr {($a+$cc)/2}] [expr {($b+$d)/2}] $a $b $cc $d]
    }
    set gates [lsort -integer -index 0 $gates]
    set dr {}
    foreach lay $df { if {[dict exists $r $lay]} { lappend dr {*}[dict get $r $lay] } }
    set geo($name) [dict create cols $cols gates $gates diff [bbox $dr] \
        all [bbox [concat {*}[dict values [dict remove $r checkpaint]]]]]
    return $name
}

# ---------------------------------------------------------------- drawing state
# stubs: {net channel x y}, a terminal's via1 that drops on metal2 to its
# net's track in the channel under its row
set stubs {}
proc place {cell x y} {
    global DRY
    if {$DRY} return
    box values $x $y $x $y
    getcell $cell child 0 0 parent $x $y
}
# via1 with its metal1 and metal2 pads (0.26 x 0.32, long in y)
proc via1 {x y} {
    bx metal1 [expr {$x-26}] [expr {$y-32}] [expr {$x+26}] [expr {$y+32}]
    bx metal2 [expr {$x-26}] [expr {$y-32}] [expr {$x+26}] [expr {$y+32}]
    bx via1 [expr {$x-26}] [expr {$y-26}] [expr {$x+26}] [expr {$y+26}]
}
proc pwidth {d} {
    set nf [dict get $d nf]
    return [expr {round([dict get $d w] / double($nf) * 200.0) / 200.0}]
}

# ---------------------------------------------------------------- logic rows
# A row: devices gates down, diffusion tops 0.6 um under the tap rail; a well
# change costs 1.6 um between the last stub of one kind and the first column
# of the other. Columns alternate drain and source (left = drain); a terminal
# on the rail's net rises to the rail on metal1, any other gets a via1 and a
# stub. Gates of several fingers are joined by a metal1 bar along their
# contacts. Returns {x_end y_bottom stubs rails}.
set PITCH 88 ;# 0.44 um between stubs
set WELLGAP 0.9
proc drawrow {ch yrail names} {
    global dev geo PITCH
    set x [U 3.0]
    set prevtype ""
    set ytop [expr {$yrail - [U 0.6]}]
    set ybot $ytop
    set seg {}
    set st {}
    # a short-channel device of several fingers is drawn as that many
    # one-finger devices side by side (the kit's generator staggers the gate
    # contacts of short fingers above and below the diffusion)
    set units {}
    foreach n $names {
        set d $dev($n)
        set nf [dict get $d nf]
        if {$nf > 1 && [dict get $d l] < 0.6} {
            dict set d w [expr {[pwidth $d]}]
            dict set d nf 1
            for {set k 0} {$k < $nf} {incr k} { lappend units $n $d }
        } else {
            lappend units $n $d
        }
    }
    foreach {n d} $units {
        set type [dict get $d type]
        set l [dict get $d l]; set nf [dict get $d nf]
        set cell [devcell $type [pwidth $d] $l $nf]
        set g $geo($cell)
        set cols [dict get $g cols]
        set c0 [lindex $cols 0 0]
        set cN [lindex $cols end 0]
        set ptype [string range $type 0 0]
        if {$prevtype ne "" && $ptype ne $prevtype} {
            # well edge: 1.6 um between the last stub of one kind and the
            # first column of the other
            lappend seg [list $prevtype $segx0 [expr {$x - [U 0.3]}]]
            set x [expr {$x + [U $::WELLGAP]}]
            set segx0 $x
        }
        if {$prevtype eq ""} { set segx0 $x }
        set prevtype $ptype
        # origin so that the first column sits at x, diffusion top at ytop
        set ox [expr {$x - $c0}]
        set oy [expr {$ytop - [lindex [dict get $g diff] 3]}]
        place $cell $ox $oy
        set ybot [expr {min($ybot, $oy + [lindex [dict get $g all] 1])}]
        set rail [expr {$ptype eq "p" ? "vdd" : "vss"}]
        set k 0
        foreach c $cols {
            lassign $c cx cy my1 my2
            set net [dict get $d [expr {$k % 2 == 0 ? "d" : "s"}]]
            set X [expr {$ox + $cx}]
            if {$net eq $rail} {
                bx metal1 [expr {$X-23}] [expr {$oy+$my1}] [expr {$X+23}] $yrail
            } else {
                set Y [expr {$oy + $cy}]
                via1 $X $Y
                lappend st [list $net $ch $X $Y]
            }
            incr k
        }
        # gate: at its contact when L >= 0.6 um, else jogged on metal1 to
        # 0.44 um right of the last column; several fingers' contacts are
        # joined by a metal1 bar
        set gs [dict get $g gates]
        lassign [lindex $gs 0] gx gy ga gb gc gd
        set gc [lindex $gs end 4]
        set net [dict get $d g]
        set Y [expr {$oy + $gy}]
        if {$l >= 0.6} {
            set X [expr {$ox + [lindex $gs [expr {[llength $gs] / 2}] 0]}]
            if {[llength $gs] > 1} { bx metal1 [expr {$ox + $ga}] [expr {$oy + $gb}] [expr {$ox + $gc}] [expr {$oy + $gd}] }
            set xnext [expr {$ox + $cN + $PITCH}]
        } else {
            set X [expr {$ox + $cN + $PITCH}]
            bx metal1 [expr {$ox + $ga}] [expr {$Y-23}] $X [expr {$Y+23}]
            set xnext [expr {$X + $PITCH}]
        }
        if {$net eq $rail} { error "$n: gate on its own rail" }
        via1 $X $Y
        lappend st [list $net $ch $X $Y]
        set x [expr {max($xnext, $ox + $cN + [U 0.6])}]
    }
    lappend seg [list $prevtype $segx0 [expr {$x - [U 0.3]}]]
    # tap rail pieces and the n-wells
    set rl {}
    foreach s $seg {
        lassign $s pt x1 x2
        set x1 [expr {$x1 - [U 0.5]}]
        set tap [expr {$pt eq "p" ? "nsubdiff" : "psubdiff"}]
        set tc [expr {$pt eq "p" ? "nsc" : "psc"}]
        bx $tap $x1 [expr {$yrail-50}] $x2 [expr {$yrail+50}]
        bx $tc [expr {$x1+20}] [expr {$yrail-17}] [expr {$x2-20}] [expr {$yrail+17}]
        bx locali [expr {$x1+20}] [expr {$yrail-34}] [expr {$x2-20}] [expr {$yrail+34}]
        bx viali [expr {$x1+40}] [expr {$yrail-17}] [expr {$x2-40}] [expr {$yrail+17}]
        # (the rail's metal1 reaches up to carry the vdd bus's via1 and the
        # vss stacks' via1 above the tap)
        bx metal1 $x1 [expr {$yrail-60}] $x2 [expr {$yrail+100}]
        if {$pt eq "p"} {
            bx nwell [expr {$x1-[U 0.3]}] [expr {$ybot-[U 0.2]}] [expr {$x2+[U 0.3]}] [expr {$yrail+[U 0.45]}]
        }
        lappend rl [list [expr {$pt eq "p" ? "vdd" : "vss"}] $x1 $x2 $yrail]
    }
    return [list $x $ybot $st $rl]
}
# the row's devices in their groups: {PMOS NMOS} each, every other group
# mirrored (NMOS first) so that like wells meet
proc grouprow {groups} {
    set names {}
    set k 0
    foreach gr $groups {
        lassign $gr ps ns
        if {$k % 2 == 0} { lappend names {*}$ps {*}$ns } else { lappend names {*}$ns {*}$ps }
        incr k
    }
    return $names
}

# ---------------------------------------------------------------- power row
# Devices side by side, gates down, diffusion bottoms at yb; contact columns
# alternate the device's two nets (vss and iin, or a node of a series
# chain), and each device starts on the net its neighbour ends on, its first
# column 0.6 um from that one (their metal1 strips merge); a device that has
# no net of its neighbour's last column starts 2 um from it. A column on a
# chain's inner node is a metal1 strip over its diffusion alone. Such a
# device ends on a net of the device after it where it can (a chain's inner
# nodes are joined only by neighbouring columns).
# Returns the first and last column and the vss columns.
set HS [U 5.5]   ;# vss strap: yb .. yb+5.5 um; iin strap: yb+6.1 .. yb+12.2 um
set HI0 [U 6.1]
set HT [U 12.2]
proc powerrow {x yb names} {
    global dev geo HS HI0 HT gbus
    set xfirst $x
    set vsscols {}
    set prev vss ;# the net of the last column
    set i 0
    foreach n $names {
        set d $dev($n)
        set nf [dict get $d nf]
        set nets [list [dict get $d d] [dict get $d s]]
        incr i
        if {[lsearch -exact $nets $prev] >= 0} {
            set other [lindex $nets [expr {1 - [lsearch -exact $nets $prev]}]]
            set cn [list $prev $other]
        } else {
            set x [expr {$x + [U 1.4]}]
            set cn $nets
            # an even number of columns ends on the net it starts with
            set ncol [expr {$nf + 1}]
            set last [lindex $cn [expr {($ncol - 1) % 2}]]
            if {$i < [llength $names]} {
                set dn $dev([lindex $names $i])
                if {[lsearch -exact [list [dict get $dn d] [dict get $dn s]] $last] < 0} {
                    set cn [lreverse $cn]
                }
            }
        }
        set cell [devcell [dict get $d type] [pwidth $d] [dict get $d l] $nf]
        set g $geo($cell)
        set cols [dict get $g cols]
        set ox [expr {$x - [lindex $cols 0 0]}]
        set oy [expr {$yb - [lindex [dict get $g diff] 1]}]
        place $cell $ox $oy
        if {!$::DRY} { puts "power: $n at [expr {$x/200.0}] um, cols [llength $cols], nets $cn" }
        set dtop [expr {$oy + [lindex [dict get $g diff] 3]}]
        set k 0
        foreach c $cols {
            set X [expr {$ox + [lindex $c 0]}]
            set net [lindex $cn [expr {$k % 2}]]
            set prev $net
            if {$net ne "vss" && $net ne "iin"} {
                # inner node of a series chain: metal1 over the diffusion
                bx metal1 [expr {$X-120}] $yb [expr {$X+120}] $dtop
            } elseif {$net eq "vss"} {
                # vss column: metal1 over the diffusion, via1 up to the strap
                bx metal1 [expr {$X-120}] $yb [expr {$X+120}] $dtop
                bx via1 [expr {$X-114}] [expr {$yb+6}] [expr {$X+114}] [expr {min($dtop, $yb+$HS)-6}]
                lappend vsscols $X
            } else {
                # iin column: metal1 up to the top of the iin strap
                bx metal1 [expr {$X-120}] $yb [expr {$X+120}] [expr {$yb+$HT}]
                bx via1 [expr {$X-114}] [expr {$yb+$HI0+6}] [expr {$X+114}] [expr {$yb+$HT-6}]
            }
            incr k
        }
        # gate bus: metal1 along the gate contacts, 0.6 um tall (its stub's
        # via 0.45 um under the vss strap: wide-metal2 spacing)
        set gs [dict get $g gates]
        set ga [expr {$ox + [lindex $gs 0 2]}]
        set gc [expr {$ox + [lindex $gs end 4]}]
        set gt [expr {$oy + [lindex $gs 0 5]}]
        bx metal1 $ga [expr {$gt-120}] $gc $gt
        lappend gbus [list [dict get $d g] $ga $gc [expr {$gt-120}] $gt]
        set x [expr {$ox + [lindex $cols end 0] + [U 0.6]}]
    }
    set xlast [expr {$x - [U 0.6]}]
    return [list $xfirst $xlast $vsscols]
}

# ---------------------------------------------------------------- the cell
# every kind of device first (each is drawn in a cell of its own), then the
# top cell
foreach n $devs {
    set d $dev($n)
    set nf [dict get $d nf]
    if {$nf > 1 && [dict get $d l] < 0.6} { set nf 1 }
    devcell [dict get $d type] [pwidth $d] [dict get $d l] $nf
}
load bank_h

set PNAMES {XR1 XR0A XR0B XR0C XR0 XR0D XR2 XR3 XR4 XR0H XR1H XR2H XR3H XR4HA XR4HB XR4HC}
# power row: R1, then R0's segments a, b and c, R0, segment d, R2, R3, R4,
# so that each gate bus lies over or near its driver; then the half-decades
# R0h..R3h and R4h's chain of three (iin, r4h1, r4h2, vss: R3h ends on iin
# since R0 has 47 fingers), right of R0 so
# that R0's wiring is as before
# row A: the delay of R0's fall; segments a and b; the select (en's
# inverter, the NOR3, the buffers); segments c, d and e; the interlock
# r0ok. A group is a few devices, so that the nets that cross from its PMOS
# to its NMOS are few.
set AGROUPS [list \
    {{XPD0 XPE0} {XNH0 XND0 XCD0 XNE0}} \
    {{XPA0A XPA0B XPXA} {XNXA XNA0A XNA0B}} \
    {{XPB0A XPB0B XPXB} {XNXB XNB0A XNB0B}} \
    {{XPEN} {XNEN}} \
    {{XPQ1 XPQ2 XPQ3 XPQ4 XPQ5} {XNQ5 XNQ4 XNQ3 XNQ2 XNQ1}} \
    {{XPN1 XPN2 XPN3 XPN4} {XNN4 XNN3 XNN2 XNN1}} \
    {{XPB1 XPB2} {XNB1 XNB2}} \
    {{XPC0A XPC0B XPXC} {XNXC XNC0A XNC0B}} \
    {{XPD0A XPD0B XPXD} {XNXD XND0A XND0B}} \
    {{XPE0A XPE0B XPXH XPF0A XPF0B} {XNXH XNG0A XNG0B}} \
    {{XPK1 XPK2 XPK3 XPK4 XCK} {XNK1 XNK2 XNK3 XNK4}} \
    {{XPS0HA XPS0HB XPB0H} {XNB0H XNS0HA XNS0HB}} \
    {{XPD0H XPE0H} {XNH0H XND0H XCD0H XNE0H}} \
    {{XPG0HA XPXHH XPF0HA XPF0HB} {XNXHH XNG0HA XNG0HB}} \
    {{XPS1HA XPS1HB} {XNS1HA XNS1HB}} \
    {{XPD1H XPE1H} {XNH1H XND1H XCD1H XNE1H}} \
    {{XPG1HA XPG1HB} {XNG1HA XNG1HB}}]
# row B: the drivers of R1..R4, each as its NAND of sel and en, its delay,
# and its output NAND; the NOR4 of sel1..sel4 in the middle, among the
# selects' other loads
set BGROUPS {}
foreach k {1 2 3 4} {
    lappend BGROUPS [list [list XPS${k}A XPS${k}B] [list XNS${k}A XNS${k}B]]
    lappend BGROUPS [list [list XPD$k XPE$k] [list XNH$k XND$k XCD$k XNE$k]]
    lappend BGROUPS [list [list XPG${k}A XPG${k}B] [list XNG${k}A XNG${k}B]]
    if {$k == 2} { lappend BGROUPS {{XPO1 XPO2 XPO3 XPO4} {XNO4 XNO3 XNO2 XNO1}} }
}
# then R2h..R4h's, as R1..R4's (R1h's at the end of row A)
foreach k {2 3 4} {
    lappend BGROUPS [list [list XPS${k}HA XPS${k}HB] [list XNS${k}HA XNS${k}HB]]
    lappend BGROUPS [list [list XPD${k}H XPE${k}H] [list XNH${k}H XND${k}H XCD${k}H XNE${k}H]]
    lappend BGROUPS [list [list XPG${k}HA XPG${k}HB] [list XNG${k}HA XNG${k}HB]]
}
set ANAMES [grouprow $AGROUPS]
set BNAMES [grouprow $BGROUPS]
# every device is placed once
set placed [concat $PNAMES $ANAMES $BNAMES]
foreach n $devs {
    if {[lsearch -exact $placed $n] < 0} { error "device $n has no place in the layout" }
}
if {[llength $placed] != [llength $devs]} { error "a device is placed twice" }

# ---- in x first: the rows' stubs (their x does not depend on y)
set DRY 1
set gbus {}
lassign [powerrow [U 1.0] 0 $PNAMES] pxa pxb vsscols
lassign [drawrow A 0 $ANAMES] axr - ast
lassign [drawrow B 0 $BNAMES] bxr - bst
set DRY 0
set pxl [expr {$pxa - [U 0.6]}]
set pxr [expr {$pxb + [U 0.6]}]
set xend [expr {max($axr, $bxr)}]
# the logic rows may run past the power row: its straps (and the vss plate
# over the rows) then go on to their end
puts "bank: rows A [expr {$axr/200.0}] um, B [expr {$bxr/200.0}] um, power devices [expr {$pxr/200.0}] um"
if {$xend + [U 0.6] > $pxr} { set pxr [expr {$xend + [U 0.6]}] }

# ---------------------------------------------------------------- channels
# Left-edge packing: each net's span in the channel (its stubs and its riser)
# goes on the highest track where it clears the last span by 0.5 um. Nothing
# else constrains the order: every stub comes down from the row above and
# ends on its own track. Tracks 0.17 um (0.26 um at a via), pitch 0.36 um.
# Returns the number of tracks, sets tslot(ch,net) (0 = top) and plen (the
# spans' total length).
set TP 72
proc packtracks {ch st} {
    global tslot riser chof plen
    set span [dict create]
    foreach s $st {
        lassign $s net c X
        if {$c ne $ch} continue
        dict lappend span $net $X
    }
    set iv {}
    foreach net [dict keys $span] {
        set xs [dict get $span $net]
        if {[info exists riser($net)]} { lappend xs $riser($net) }
        set xs [lsort -integer $xs]
        lappend iv [list $net [lindex $xs 0] [lindex $xs end]]
    }
    set iv [lsort -integer -index 1 $iv]
    set ends {}
    set plen 0
    foreach v $iv {
        lassign $v net lo hi
        incr plen [expr {$hi - $lo}]
        set t 0
        while {$t < [llength $ends] && [lindex $ends $t] + 100 > $lo} { incr t }
        if {$t == [llength $ends]} { lappend ends $hi } else { lset ends $t $hi }
        set tslot($ch,$net) $t
    }
    return [llength $ends]
}
# ---------------------------------------------------------------- risers
# A net with stubs in more than one channel (the power gates: channel P and
# their driver's), an input pin, or vss under a row gets a metal3 riser at a
# free place: no other net's stub within 0.5 um in a channel where it lands,
# no other riser within 0.75 um. First as close as can be to the middle of
# its stubs, then moved to where the channels need the fewest tracks. A
# power gate's stub on its bus is then put over its riser where the bus
# reaches.
set PINS {sel0 sel1 sel2 sel3 sel4 sel0h sel1h sel2h sel3h sel4h en}
set CHANS {P A B}
set xstubs [concat $ast $bst]
foreach b $gbus {
    lassign $b net x1 x2
    dict lappend chof $net P
    set busof($net) [list $x1 $x2]
}
foreach s $xstubs {
    lassign $s net ch X
    if {![dict exists $chof $net] || [lsearch -exact [dict get $chof $net] $ch] < 0} {
        dict lappend chof $net $ch
    }
    lappend sx($net) $X
}
set rnets {}
foreach net [dict keys $chof] {
    if {[llength [dict get $chof $net]] > 1 || [lsearch -exact $PINS $net] >= 0 || $net eq "vss"} {
        lappend rnets $net
    }
}
foreach p $PINS { if {[lsearch -exact $rnets $p] < 0} { error "pin $p has no stub" } }
# a riser's span of channels: index of its top and bottom channel (pins: 3,
# the bottom edge)
proc rspan {net} {
    global chof CHANS PINS
    set ix {}
    foreach c [dict get $chof $net] { lappend ix [lsearch -exact $CHANS $c] }
    set ix [lsort -integer $ix]
    set lo [lindex $ix 0]; set hi [lindex $ix end]
    if {[lsearch -exact $PINS $net] >= 0} { set hi 3 }
    return [list $lo $hi]
}
set RCLR 100  ;# riser landing (0.4 um metal2) to another net's stub
set RPITCH 150 ;# riser to riser (metal3 0.3 um apart, a lone landing's pad 0.5 um)
proc rfree {net X} {
    global xstubs chof RCLR RPITCH riser rext
    set lands [dict get $chof $net]
    foreach s $xstubs {
        lassign $s n c x
        if {$n ne $net && [lsearch -exact $lands $c] >= 0 && abs($x - $X) < $RCLR} { return 0 }
    }
    lassign [rspan $net] lo hi
    foreach r [array names riser] {
        lassign $rext($r) rlo rhi
        if {$rlo <= $hi && $lo <= $rhi && abs($riser($r) - $X) < $RPITCH} { return 0 }
    }
    return 1
}
# the most constrained first: longest span, then fewest stubs
set order {}
foreach net $rnets {
    lassign [rspan $net] lo hi
    set n [expr {[info exists sx($net)] ? [llength $sx($net)] : 0}]
    lappend order [list $net [expr {$hi - $lo}] $n]
}
set order [lsort -integer -index 2 $order]
set order [lsort -integer -decreasing -index 1 $order]
set xlo [U 2.0]
foreach o $order {
    set net [lindex $o 0]
    # the middle of its stubs in the rows
    set xs [expr {[info exists sx($net)] ? $sx($net) : {}}]
    if {$xs eq ""} { error "riser $net has no stub in a row" }
    set xs [lsort -integer $xs]
    set want [lindex $xs [expr {[llength $xs] / 2}]]
    set best ""
    for {set dx 0} {$dx < $xend} {incr dx 10} {
        foreach X [list [expr {$want - $dx}] [expr {$want + $dx}]] {
            if {$X < $xlo || $X > $xend} continue
            if {[rfree $net $X]} { set best $X; break }
        }
        if {$best ne ""} break
    }
    if {$best eq ""} { error "no place for the riser of $net" }
    set riser($net) $best
    set rext($net) [rspan $net]
}
# then each riser in turn moved to the free place that needs the fewest
# tracks in all (the shortest wiring among equals), twice over
proc pstubs {} {
    global gbus riser
    set r {}
    foreach b $gbus {
        lassign $b net x1 x2
        lappend r [list $net P [expr {max($x1 + 60, min($x2 - 60, $riser($net)))}] 0]
    }
    return $r
}
proc layoutcost {} {
    global ast bst plen
    set len 0
    set n 0
    foreach ch {P A B} st [list [pstubs] $ast $bst] {
        incr n [packtracks $ch $st]
        incr len $plen
    }
    return [expr {$n * 1000000 + $len}]
}
for {set pass 0} {$pass < 2} {incr pass} {
    foreach o $order {
        set net [lindex $o 0]
        set best $riser($net)
        set bc [layoutcost]
        unset riser($net)
        for {set X $xlo} {$X <= $xend} {incr X 100} {
            if {![rfree $net $X]} continue
            set riser($net) $X
            set c [layoutcost]
            unset riser($net)
            if {$c < $bc} { set bc $c; set best $X }
        }
        set riser($net) $best
    }
}
# power gate stubs on their buses, over their risers where the bus reaches,
# clear of the other risers that land in channel P
set pst {}
foreach b $gbus {
    lassign $b net x1 x2 yb1 yb2
    set want [expr {max($x1 + 60, min($x2 - 60, $riser($net)))}]
    set best ""
    for {set dx 0} {$dx < $x2 - $x1} {incr dx 10} {
        foreach X [list [expr {$want - $dx}] [expr {$want + $dx}]] {
            if {$X < $x1 + 60 || $X > $x2 - 60} continue
            set ok 1
            foreach r [array names riser] {
                if {$r ne $net && [lindex $rext($r) 0] == 0 && abs($riser($r) - $X) < $RCLR} { set ok 0 }
            }
            if {$ok} { set best $X; break }
        }
        if {$best ne ""} break
    }
    if {$best eq ""} { error "no place for the stub of $net on its bus" }
    lappend pst [list $net P $best [expr {$yb2 - 90}]]
}

set nP [packtracks P $pst]
set nA [packtracks A $ast]
set nB [packtracks B $bst]

# ---------------------------------------------------------------- in y
set ytap [U -1.2]
set yP0 [U -1.85]
set yA [expr {$yP0 - ($nP - 1) * $TP - [U 0.85]}]
set stubs $pst
set rails {}
set gbus {}
lassign [powerrow [U 1.0] 0 $PNAMES] pxa pxb vsscols
lassign [drawrow A $yA $ANAMES] axr aybot st rl
lappend stubs {*}$st; lappend rails {*}$rl
set yA0 [expr {$aybot - [U 0.3]}]
set yB [expr {$yA0 - ($nA - 1) * $TP - [U 0.85]}]
lassign [drawrow B $yB $BNAMES] bxr bybot st rl
lappend stubs {*}$st; lappend rails {*}$rl
set yB0 [expr {$bybot - [U 0.3]}]
set ybottom [expr {$yB0 - ($nB - 1) * $TP - [U 0.6]}]
foreach ch {P A B} y0 [list $yP0 $yA0 $yB0] {
    foreach key [array names tslot $ch,*] {
        set track($key) [expr {$y0 - $tslot($key) * $TP}]
    }
}
puts "bank: tracks P $nP, A $nA, B $nB; rows A [expr {$axr/200.0}] um, B [expr {$bxr/200.0}] um, power [expr {$pxr/200.0}] um"

# p-tap strip under the gate buses, joined to the vss strap by metal2 links
bx psubdiff $pxl [expr {$ytap-50}] $pxr [expr {$ytap+50}]
bx psc [expr {$pxl+20}] [expr {$ytap-17}] [expr {$pxr-20}] [expr {$ytap+17}]
bx locali [expr {$pxl+20}] [expr {$ytap-34}] [expr {$pxr-20}] [expr {$ytap+34}]
bx viali [expr {$pxl+40}] [expr {$ytap-17}] [expr {$pxr-40}] [expr {$ytap+17}]
bx metal1 $pxl [expr {$ytap-46}] $pxr [expr {$ytap+46}]
foreach X $vsscols {
    set clear 1
    foreach s $pst { if {abs([lindex $s 2] - $X) < [U 1.0]} { set clear 0 } }
    if {!$clear} continue
    via1 $X $ytap
    bx metal2 [expr {$X-60}] [expr {$ytap-32}] [expr {$X+60}] 10
}
foreach s $pst { via1 [lindex $s 2] [lindex $s 3] }

# ---------------------------------------------------------------- wiring
proc landing {x y} {
    bx metal2 [expr {$x-40}] [expr {$y-40}] [expr {$x+40}] [expr {$y+40}]
    bx via1 [expr {$x-26}] [expr {$y-26}] [expr {$x+26}] [expr {$y+26}]
    bx via2 [expr {$x-28}] [expr {$y-28}] [expr {$x+28}] [expr {$y+28}]
}
# tracks, stubs and landings
foreach key [array names track] {
    lassign [split $key ,] ch net
    set yt $track($key)
    set xs {}
    foreach s $stubs {
        lassign $s n c X Y
        if {$n ne $net || $c ne $ch} continue
        lappend xs $X
        bx metal2 [expr {$X-26}] [expr {$yt-32}] [expr {$X+26}] [expr {$Y+32}]
        bx via1 [expr {$X-26}] [expr {$yt-26}] [expr {$X+26}] [expr {$yt+26}]
        bx metal1 [expr {$X-32}] [expr {$yt-26}] [expr {$X+32}] [expr {$yt+26}]
    }
    if {[info exists riser($net)]} {
        set X $riser($net)
        # an own stub close by: one metal2 piece with the landing, whose
        # via1 is then the stub's
        set near 0
        foreach x $xs {
            if {abs($x - $X) < $RCLR} { bx metal2 $x [expr {$yt-40}] $X [expr {$yt+40}]; set near 1 }
        }
        if {$near} {
            bx metal2 [expr {$X-40}] [expr {$yt-40}] [expr {$X+40}] [expr {$yt+40}]
            bx via2 [expr {$X-28}] [expr {$yt-28}] [expr {$X+28}] [expr {$yt+28}]
        } else {
            landing $X $yt
            bx metal1 [expr {$X-32}] [expr {$yt-26}] [expr {$X+32}] [expr {$yt+26}]
        }
        lappend ylands($net) $yt
        lappend xs $X
    }
    set xs [lsort -integer $xs]
    bx metal1 [expr {[lindex $xs 0]-32}] [expr {$yt-17}] [expr {[lindex $xs end]+32}] [expr {$yt+17}]
    # two pads of the net on its track closer than 0.14 um + their width
    # would leave a notch in the metal1 between them: fill it
    foreach xa [lrange $xs 0 end-1] xb [lrange $xs 1 end] {
        if {$xb - $xa < 100} { bx metal1 $xa [expr {$yt-26}] $xb [expr {$yt+26}] }
    }
}
# risers: from their top landing to their bottom one, pins to the bottom
# edge; vss's lands on the metal4 plate through via3 at each landing
foreach net [array names ylands] {
    set X $riser($net)
    set ys [lsort -integer $ylands($net)]
    set y1 [lindex $ys 0]
    set y2 [lindex $ys end]
    if {[lsearch -exact $PINS $net] >= 0} { set y1 $ybottom }
    # (one landing alone: 0.5 um square, metal3's least area)
    set h [expr {$y1 == $y2 ? 50 : 40}]
    bx metal3 [expr {$X-$h}] [expr {$y1-$h}] [expr {$X+$h}] [expr {$y2+$h}]
    if {$net eq "vss"} {
        foreach y $ys { bx via3 [expr {$X-32}] [expr {$y-32}] [expr {$X+32}] [expr {$y+32}] }
    }
}
# rails: a metal2 vdd bus along each row's rail (upper half), via1 onto the
# vdd pieces, and to vdd's riser on the left edge; the vss pieces up to the
# metal4 plate through via stacks (lower half), clear of the risers
set riser(vdd) [U 1.2]
foreach yr [list $yA $yB] xr [list $axr $bxr] {
    bx metal2 [expr {$riser(vdd)-60}] [expr {$yr+40}] $xr [expr {$yr+102}]
    bx via2 [expr {$riser(vdd)-28}] [expr {$yr+43}] [expr {$riser(vdd)+28}] [expr {$yr+99}]
}
bx metal3 [expr {$riser(vdd)-40}] [expr {$ybottom-40}] [expr {$riser(vdd)+40}] [expr {$yA+130}]
foreach r $rails {
    lassign $r net x1 x2 y
    for {set X [expr {$x1 + 60}]} {$X <= $x2 - 60} {incr X [U 2.0]} {
        if {$net eq "vdd"} {
            bx via1 [expr {$X-26}] [expr {$y+46}] [expr {$X+26}] [expr {$y+98}]
            continue
        }
        set ok 1
        foreach rn [array names riser] {
            if {abs($riser($rn) - $X) < 150} { set ok 0 }
        }
        if {!$ok} continue
        set yc [expr {$y - 30}]
        bx metal2 [expr {$X-40}] [expr {$yc-40}] [expr {$X+40}] [expr {$yc+40}]
        bx via1 [expr {$X-26}] [expr {$yc-26}] [expr {$X+26}] [expr {$yc+26}]
        bx via2 [expr {$X-28}] [expr {$yc-28}] [expr {$X+28}] [expr {$yc+28}]
        bx metal3 [expr {$X-50}] [expr {$yc-50}] [expr {$X+50}] [expr {$yc+50}]
        bx via3 [expr {$X-32}] [expr {$yc-32}] [expr {$X+32}] [expr {$yc+32}]
    }
}

# ---------------------------------------------------------------- straps
# vss and iin straps over the whole power row, metal2 to metal5, from the
# left edge (x = 0, the pins) to the row's right end
set sx1 0
set sx2 $pxr
# The via arrays are drawn in 3 um pieces (2.5 um of cuts, 0.5 um apart), so
# that a resistance extraction, which takes each via area as one node, sees
# them spread along the straps as they are.
foreach {net y1 y2 m5a m5b} [list vss 0 $HS 0 [U 5.2] iin $HI0 $HT [U 6.8] $HT] {
    foreach m {metal2 metal3 metal4} { bx $m $sx1 $y1 $sx2 $y2 }
    bx metal5 $sx1 $m5a $sx2 $m5b
    for {set x $sx1} {$x + [U 2.5] <= $sx2} {incr x [U 3.0]} {
        set xe [expr {$x + [U 2.5]}]
        bx via2 [expr {$x+10}] [expr {$y1+10}] [expr {$xe-10}] [expr {$y2-10}]
        bx via3 [expr {$x+10}] [expr {$y1+10}] [expr {$xe-10}] [expr {$y2-10}]
        bx via4 [expr {$x+26}] [expr {$m5a+26}] [expr {$xe-26}] [expr {$m5b-26}]
    }
}

# metal4 and metal5 are free over the logic rows: the vss strap goes on down
# over them as a plate to the bottom edge, so that R0's source current
# spreads over the whole height, and the vss rails' stacks land on it
set yv $ybottom
bx metal4 $sx1 $yv $sx2 $HS
bx metal5 $sx1 $yv $sx2 [U 5.2]
for {set x $sx1} {$x + [U 2.5] <= $sx2} {incr x [U 3.0]} {
    for {set y [expr {$yv + 26}]} {$y + [U 2.5] <= 0} {incr y [U 3.0]} {
        bx via4 [expr {$x+26}] $y [expr {$x+[U 2.5]-26}] [expr {$y+[U 2.5]-52}]
    }
}

# ---------------------------------------------------------------- labels
# ports on metal in the top cell, and the inner nets that benches probe
proc pin {name layer x1 y1 x2 y2 idx} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make $idx
}
# vss on the straps' metal2 at the left edge, iin on the top edge of the iin
# strap over the middle of R0 (where half its current is either side). Both
# on metal2: with the ports on metal5 Magic's resistance extraction tied each
# to the far end of its strap through one resistor of the strap's whole
# length (2.7 ohm of wiring, against 1.3 ohm with the same ports on metal2;
# the strap is the same metal2 to metal5 stack either way)
lassign [lsearch -inline -index 0 $gbus g0] - r0a r0b
set xi [expr {($r0a + $r0b) / 2}]
pin iin metal2 [expr {$xi - [U 0.5]}] [expr {$HT - [U 1.0]}] [expr {$xi + [U 0.5]}] $HT 1
set i 2
foreach p $PINS {
    set X $riser($p)
    pin $p metal3 [expr {$X-40}] [expr {$ybottom-40}] [expr {$X+40}] [expr {$ybottom+40}] $i
    incr i
}
set X $riser(vdd)
pin vdd metal3 [expr {$X-40}] [expr {$ybottom-40}] [expr {$X+40}] [expr {$ybottom+40}] $i
pin vss metal2 0 20 [U 1.0] [expr {$HS - 20}] [expr {$i + 1}]
foreach b $gbus {
    lassign $b net x1 x2 y1 y2
    box values $x1 $y1 [expr {$x1 + 60}] $y2
    label $net c metal1
}

# ---------------------------------------------------------------- write
save bank_h
flatten bank
load bank
select top cell
puts "bank: bbox [select bbox] (internal units, 0.005 um)"
save bank
gds write bank
drc check
drc catchup
puts "bank: drc [drc listall count]"
quit -noprompt
