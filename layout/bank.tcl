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
#   top     power row: R0 (five segments), R1..R4, gates down. Each source
#           column (vss) and drain column (iin) is a 1.2 um metal1 strip
#           over its diffusion; a vss strap (bottom half of the row) and an
#           iin strap (top half) run the whole row on metal2 to metal5,
#           joined by via arrays. A p-tap strip under the gate buses.
#   channel P: one metal1 track for each power gate (g0a..g0d, g0, g1..g4).
#   row A   R0's select logic and gate drivers; row B: the drivers of
#           R1..R4. PMOS on the left in an n-well under a vdd tap rail,
#           NMOS on the right under a vss tap rail; gates down.
#   channels A and B: one metal1 track for each net of the row above;
#           each terminal drops to its track on a metal2 stub.
#   risers: metal3, right of the rows (a net on more than one channel, and
#           the input pins), and one for vdd on the left.
# Pins: vss on the left edge of the power row, iin on its top edge over the
#   middle of R0 (metal2 of the straps): the scamp sits to the left, and its
#   S2 vss meets the bank's vss there, at one point (x = 0, the vss strap);
#   sel0..sel4, en and vdd at the bottom edge on metal3.
# Units: Magic internal units (0.005 um); U converts from um.

snap internal
set ROOT ../..
proc U {x} { return [expr {round($x * 200.0)}] }
proc bx {layer x1 y1 x2 y2} {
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
    while {[gets $f line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> lay]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend r $lay [list $a $b $c $d]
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
# terminal anchors: list of {net channel x y} for stubs; rails; risers
set stubs {}
proc place {cell x y} {
    box values $x $y $x $y
    getcell $cell child 0 0 parent $x $y
}
# via1 with its metal1 and metal2 pads (0.26 x 0.32, long in y)
proc via1 {x y} {
    bx metal1 [expr {$x-26}] [expr {$y-32}] [expr {$x+26}] [expr {$y+32}]
    bx metal2 [expr {$x-26}] [expr {$y-32}] [expr {$x+26}] [expr {$y+32}]
    bx via1 [expr {$x-26}] [expr {$y-26}] [expr {$x+26}] [expr {$y+26}]
}

# ---------------------------------------------------------------- logic rows
# A row: devices gates down, diffusion tops 0.6 um under the tap rail; PMOS
# first (left) in an n-well under a vdd rail, then NMOS under a vss rail.
# Each terminal not on the rail's net gets a via1 and a stub to its track.
set PITCH 88 ;# 0.44 um between stubs
proc drawrow {ch yrail names} {
    global dev geo stubs rowx PITCH rails
    set x $rowx
    set prevtype ""
    set pend {}
    set ytop [expr {$yrail - [U 0.6]}]
    set ybot $ytop
    set seg {}
    foreach n $names {
        set d $dev($n)
        set type [dict get $d type]
        set l [dict get $d l]; set nf [dict get $d nf]
        set cell [devcell $type [pwidth $d] $l $nf]
        set g $geo($cell)
        set cols [dict get $g cols]
        set c0 [lindex $cols 0 0]
        set cN [lindex $cols end 0]
        set ptype [string range $type 0 0]
        if {$prevtype ne "" && $ptype ne $prevtype} {
            # n-well edge: 1.6 um between the last PMOS stub and the first NMOS
            lappend seg [list $prevtype $segx0 [expr {$x - [U 0.3]}]]
            set x [expr {$x + [U 1.6]}]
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
        # columns: left = d, right = s (nf = 1)
        set k 0
        foreach c $cols {
            lassign $c cx cy my1 my2
            set net [dict get $d [expr {$k == 0 ? "d" : "s"}]]
            set X [expr {$ox + $cx}]
            if {$net eq $rail} {
                bx metal1 [expr {$X-23}] [expr {$oy+$my1}] [expr {$X+23}] $yrail
            } else {
                set Y [expr {$oy + $cy}]
                via1 $X $Y
                lappend stubs [list $net $ch $X $Y]
            }
            incr k
        }
        # gate: at its contact when L >= 0.6 um, else jogged on metal1 to
        # 0.44 um right of the last column
        lassign [lindex [dict get $g gates] 0] gx gy ga gb gc gd
        set net [dict get $d g]
        set Y [expr {$oy + $gy}]
        if {$l >= 0.6} {
            set X [expr {$ox + $gx}]
            set xnext [expr {$ox + $cN + $PITCH}]
        } else {
            set X [expr {$ox + $cN + $PITCH}]
            bx metal1 [expr {$ox + $ga}] [expr {$Y-23}] $X [expr {$Y+23}]
            set xnext [expr {$X + $PITCH}]
        }
        via1 $X $Y
        lappend stubs [list $net $ch $X $Y]
        set x [expr {max($xnext, $ox + $cN + [U 0.6])}]
    }
    lappend seg [list $prevtype $segx0 [expr {$x - [U 0.3]}]]
    # tap rails and the n-well
    foreach s $seg {
        lassign $s pt x1 x2
        set x1 [expr {$x1 - [U 0.5]}]
        set tap [expr {$pt eq "p" ? "nsubdiff" : "psubdiff"}]
        set tc [expr {$pt eq "p" ? "nsc" : "psc"}]
        bx $tap $x1 [expr {$yrail-50}] $x2 [expr {$yrail+50}]
        bx $tc [expr {$x1+20}] [expr {$yrail-17}] [expr {$x2-20}] [expr {$yrail+17}]
        bx locali [expr {$x1+20}] [expr {$yrail-34}] [expr {$x2-20}] [expr {$yrail+34}]
        bx viali [expr {$x1+40}] [expr {$yrail-17}] [expr {$x2-40}] [expr {$yrail+17}]
        bx metal1 $x1 [expr {$yrail-46}] $x2 [expr {$yrail+46}]
        if {$pt eq "p"} {
            bx nwell [expr {$x1-[U 0.3]}] [expr {$ybot-[U 0.2]}] [expr {$x2+[U 0.3]}] [expr {$yrail+[U 0.45]}]
        }
        lappend rails [list [expr {$pt eq "p" ? "vdd" : "vss"}] $x1 $x2 $yrail]
    }
    return [list $x $ybot]
}

# ---------------------------------------------------------------- power row
# Devices side by side, gates down, diffusion bottoms at yb; contact columns
# alternate vss (even) and iin (odd). Returns the gate stubs' anchors.
set HS [U 5.5]   ;# vss strap: yb .. yb+5.5 um; iin strap: yb+6.1 .. yb+12.2 um
set HI0 [U 6.1]
set HT [U 12.2]
proc powerrow {x yb names} {
    global dev geo stubs HS HI0 HT gbus
    set xfirst $x
    set vsscols {}
    foreach n $names {
        set d $dev($n)
        set nf [dict get $d nf]
        set cell [devcell [dict get $d type] [pwidth $d] [dict get $d l] $nf]
        set g $geo($cell)
        set cols [dict get $g cols]
        set ox [expr {$x - [lindex $cols 0 0]}]
        set oy [expr {$yb - [lindex [dict get $g diff] 1]}]
        place $cell $ox $oy
        set dtop [expr {$oy + [lindex [dict get $g diff] 3]}]
        set k 0
        foreach c $cols {
            set X [expr {$ox + [lindex $c 0]}]
            if {$k % 2 == 0} {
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
        # gate bus: metal1 along the gate contacts, 0.6 um tall; one stub
        set gs [dict get $g gates]
        set ga [expr {$ox + [lindex $gs 0 2]}]
        set gc [expr {$ox + [lindex $gs end 4]}]
        set gt [expr {$oy + [lindex $gs 0 5]}]
        # (its via 0.45 um under the vss strap: wide-metal2 spacing)
        bx metal1 $ga [expr {$gt-120}] $gc $gt
        set gx [expr {$ox + [lindex $gs [expr {[llength $gs]/2}] 0]}]
        via1 $gx [expr {$gt-90}]
        lappend stubs [list [dict get $d g] P $gx [expr {$gt-90}]]
        lappend gbus [list [dict get $d g] $ga [expr {$gt-120}] $gt]
        set x [expr {$ox + [lindex $cols end 0] + [U 2.79]}]
    }
    set xlast [expr {$x - [U 2.79]}]
    return [list $xfirst $xlast $vsscols]
}

# ---------------------------------------------------------------- channels
# Each channel: one metal1 track (0.26 um, pitch 0.42 um) for each net with a
# stub in it, in order of first use; ytop is the centre of the first track.
set TP 84
proc chantracks {ch ytop} {
    global stubs track TP
    set k 0
    foreach s $stubs {
        lassign $s net c
        if {$c ne $ch || [info exists track($ch,$net)]} continue
        set track($ch,$net) [expr {$ytop - $k * $TP}]
        incr k
    }
    return [expr {$ytop - ($k - 1) * $TP}]
}

# ---------------------------------------------------------------- the cell
# every kind of device first (each is drawn in a cell of its own), then the
# top cell
proc pwidth {d} {
    set nf [dict get $d nf]
    return [expr {round([dict get $d w] / double($nf) * 200.0) / 200.0}]
}
foreach n $devs {
    set d $dev($n)
    devcell [dict get $d type] [pwidth $d] [dict get $d l] [dict get $d nf]
}
load bank_h
set rowx [U 3.0]

# power row: R0 from the left edge (nearest the pins), then R0's smaller
# segments, then R1..R4
set PNAMES {XR0 XR0D XR0C XR0B XR0A XR1 XR2 XR3 XR4}
lassign [powerrow [U 3.0] 0 $PNAMES] pxa pxb vsscols
set pxl [expr {$pxa - [U 0.6]}]
set pxr [expr {$pxb + [U 0.6]}]
# p-tap strip under the gate buses, joined to the vss strap by metal2 links
set ytap [U -1.2]
bx psubdiff $pxl [expr {$ytap-50}] $pxr [expr {$ytap+50}]
bx psc [expr {$pxl+20}] [expr {$ytap-17}] [expr {$pxr-20}] [expr {$ytap+17}]
bx locali [expr {$pxl+20}] [expr {$ytap-34}] [expr {$pxr-20}] [expr {$ytap+34}]
bx viali [expr {$pxl+40}] [expr {$ytap-17}] [expr {$pxr-40}] [expr {$ytap+17}]
bx metal1 $pxl [expr {$ytap-46}] $pxr [expr {$ytap+46}]
foreach X $vsscols {
    set clear 1
    foreach s $stubs { if {abs([lindex $s 2] - $X) < [U 1.0]} { set clear 0 } }
    if {!$clear} continue
    via1 $X $ytap
    bx metal2 [expr {$X-60}] [expr {$ytap-32}] [expr {$X+60}] 10
}
set yP [chantracks P [U -1.85]]

# logic rows
set ANAMES {XPEN XPO1 XPO2 XPO3 XPO4 XPN1 XPN2 XPN3 XPB1 XPB2
    XPA0A XPA0B XPXA XPB0A XPB0B XPXB XPC0A XPC0B XPXC XPD0A XPD0B XPXD
    XPE0A XPE0B XPXH XPF0A XPF0B XPD0 XPE0 XPK1 XPK2 XCK
    XNEN XNO1 XNO2 XNO3 XNO4 XNN1 XNN2 XNN3 XNB1 XNB2
    XNXA XNXB XNXC XNXD XNXH XNA0A XNA0B XNB0A XNB0B XNC0A XNC0B
    XND0A XND0B XNG0A XNG0B XND0 XCD0 XNE0 XNK1 XNK2}
set BNAMES {}
set BN {}
foreach k {1 2 3 4} {
    lappend BNAMES XPS${k}A XPS${k}B XPD$k XPE$k XPG${k}A XPG${k}B
    lappend BN XNS${k}A XNS${k}B XND$k XNH$k XCD$k XNE$k XNG${k}A XNG${k}B
}
set BNAMES [concat $BNAMES $BN]
# every device is placed once
set placed [concat $PNAMES $ANAMES $BNAMES]
foreach n $devs {
    if {[lsearch -exact $placed $n] < 0} { error "device $n has no place in the layout" }
}
if {[llength $placed] != [llength $devs]} { error "a device is placed twice" }

set rails {}
set yA [expr {$yP - [U 0.85]}]
lassign [drawrow A $yA $ANAMES] axr aybot
set yAb [chantracks A [expr {$aybot - [U 0.45]}]]
set yB [expr {$yAb - [U 0.85]}]
lassign [drawrow B $yB $BNAMES] bxr bybot
set yBb [chantracks B [expr {$bybot - [U 0.45]}]]
set ybottom [expr {$yBb - [U 0.6]}]

# ---------------------------------------------------------------- risers
# A net with tracks in more than one channel, or an input pin, gets a metal3
# riser right of the rows; vdd's is left of them. vss's riser lands on both
# vss rails and reaches up into the vss strap of the power row.
set PINS {sel0 sel1 sel2 sel3 sel4 en}
set chans {P A B}
set rnets {}
foreach key [lsort [array names track]] {
    lassign [split $key ,] ch net
    dict lappend chof $net $ch
}
foreach net [dict keys $chof] {
    if {[llength [dict get $chof $net]] > 1 || [lsearch -exact $PINS $net] >= 0 || $net eq "vss"} {
        lappend rnets $net
    }
}
if {[lsearch -exact $rnets vss] < 0} { lappend rnets vss }
foreach p $PINS { if {[lsearch -exact $rnets $p] < 0} { error "pin $p has no track" } }
set xr0 [expr {max($axr, $bxr) + [U 1.0]}]
if {$xr0 + [llength $rnets] * 140 > $pxr - [U 1.0]} { error "risers run past the power row" }
set k 0
foreach net $rnets {
    set riser($net) [expr {$xr0 + $k * 140}]
    incr k
}
set riser(vdd) [U 1.2]

proc landing {x y} {
    bx metal2 [expr {$x-40}] [expr {$y-40}] [expr {$x+40}] [expr {$y+40}]
    bx via1 [expr {$x-26}] [expr {$y-26}] [expr {$x+26}] [expr {$y+26}]
    bx via2 [expr {$x-28}] [expr {$y-28}] [expr {$x+28}] [expr {$y+28}]
}
# tracks and stubs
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
    }
    if {[info exists riser($net)]} {
        lappend xs $riser($net)
        landing $riser($net) $yt
        lappend ylands($net) $yt
    }
    set xs [lsort -integer $xs]
    bx metal1 [expr {[lindex $xs 0]-32}] [expr {$yt-26}] [expr {[lindex $xs end]+32}] [expr {$yt+26}]
}
# rails on their risers
foreach r $rails {
    lassign $r net x1 x2 y
    set X $riser($net)
    bx metal1 [expr {min($x1,$X-32)}] [expr {$y-46}] [expr {max($x2,$X+32)}] [expr {$y+46}]
    landing $X $y
    lappend ylands($net) $y
}
foreach net [array names ylands] {
    set X $riser($net)
    set ys [lsort -integer $ylands($net)]
    set y1 [lindex $ys 0]
    set y2 [lindex $ys end]
    if {[lsearch -exact [concat $PINS vdd] $net] >= 0} { set y1 $ybottom }
    if {$net eq "vss"} { set y2 [U 1.0] }
    bx metal3 [expr {$X-40}] [expr {$y1-40}] [expr {$X+40}] [expr {$y2+40}]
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
# over them as a plate (to channel A's last track), so that R0's source
# current spreads over ~35 um of height instead of 5.5 um
set yv [expr {$yAb - [U 0.5]}]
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
set xi [expr {($pxa + $pxb) / 2 - [U 30]}]
pin iin metal2 [expr {$xi - [U 0.5]}] [expr {$HT - [U 1.0]}] [expr {$xi + [U 0.5]}] $HT 1
set i 2
foreach p $PINS {
    set X $riser($p)
    pin $p metal3 [expr {$X-40}] [expr {$ybottom-40}] [expr {$X+40}] [expr {$ybottom+40}] $i
    incr i
}
set X $riser(vdd)
pin vdd metal3 [expr {$X-40}] [expr {$ybottom-40}] [expr {$X+40}] [expr {$ybottom+40}] 8
pin vss metal2 0 20 [U 1.0] [expr {$HS - 20}] 9
foreach b $gbus {
    lassign $b net x1 y1 y2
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
