# The CTLE of whipcord-rx, drawn: one Magic script for block ctle (ports
# inp inn outp outn c4 c3 c2 c1 c0 ib vdd vss). Devices come from the kit's
# own generators (sky130::*_draw); every wire is an explicit rectangle.
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ctle.tcl
#
# writes ctle.gds into the current folder (or to $CTLE_GDS) and quits; with CTLE_KEEP_OPEN set
# it leaves the session open instead. Check the GDS in a new session: a Magic DRC run before
# `gds write` in the same session drops the resistors' RPM layer from the file. Units are um;
# the manufacturing grid is 5 nm and every coordinate here is a multiple of it.

drc off
snap internal
catch {random seed 1}

# ---------------------------------------------------------------- drawing procs
# One rectangle, in um, shifted by the current block origin (OX, OY).
set OX 0.0
set OY 0.0
proc R {layer x1 y1 x2 y2} {
    box values [format %.3fum [expr {$x1 + $::OX}]] [format %.3fum [expr {$y1 + $::OY}]] \
               [format %.3fum [expr {$x2 + $::OX}]] [format %.3fum [expr {$y2 + $::OY}]]
    paint $layer
}
# A via between two metals over the rectangle where both overlap: both metals
# cover it and the cut layer sits 0.06 um inside (more than every enclosure rule).
proc V {cut lo hi x1 y1 x2 y2} {
    R $lo $x1 $y1 $x2 $y2
    R $hi $x1 $y1 $x2 $y2
    R $cut [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
}
proc V1 {x1 y1 x2 y2} { V via1 m1 m2 $x1 $y1 $x2 $y2 }
proc V2 {x1 y1 x2 y2} { V via2 m2 m3 $x1 $y1 $x2 $y2 }
proc V3 {x1 y1 x2 y2} { V via3 m3 m4 $x1 $y1 $x2 $y2 }
# A via1 onto a 0.23 um device strip at x: the strip's metal1 is widened to 0.32 there.
proc D1 {x y1 y2} {
    R m1 [expr {$x - 0.16}] [expr {$y1 + 0.03}] [expr {$x + 0.16}] [expr {$y2 - 0.03}]
    R via1 [expr {$x - 0.13}] [expr {$y1 + 0.06}] [expr {$x + 0.13}] [expr {$y2 - 0.06}]
}
# A substrate (psd) or n-well (nsd) tap bar with its li, mcon and metal1 (at least 0.6 um wide).
proc TAP {diff x1 y1 x2 y2} {
    set cont [expr {$diff eq "psd" ? "psc" : "nsc"}]
    R $diff $x1 $y1 $x2 $y2
    R $cont [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    R li $x1 $y1 $x2 $y2
    R mcon [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    R m1 $x1 $y1 $x2 $y2
}
proc RING {diff x1 y1 x2 y2 {t 0.6}} {
    TAP $diff $x1 $y1 $x2 [expr {$y1 + $t}]
    TAP $diff $x1 [expr {$y2 - $t}] $x2 $y2
    TAP $diff $x1 $y1 [expr {$x1 + $t}] $y2
    TAP $diff [expr {$x2 - $t}] $y1 $x2 $y2
}
# A port label on metal, in the top cell.
proc PORT {name layer x1 y1 x2 y2} {
    box values [format %.3fum [expr {$x1 + $::OX}]] [format %.3fum [expr {$y1 + $::OY}]] \
               [format %.3fum [expr {$x2 + $::OX}]] [format %.3fum [expr {$y2 + $::OY}]]
    label $name c $layer
}
# A device cell drawn once by the kit's generator (no guard ring unless asked), centred on its origin.
proc DEV {cell model params} {
    load $cell -silent
    box values 0 0 0 0
    sky130::${model}_draw [dict merge [sky130::${model}_defaults] {guard 0} $params]
    load ctle -silent
}
# Place a device cell with its origin at (x, y) of the current block.
proc PLACE {cell x y} {
    set px [format %.3fum [expr {$x + $::OX}]]
    set py [format %.3fum [expr {$y + $::OY}]]
    box values $px $py $px $py
    getcell $cell child 0 0 parent $px $py
}
# Centre of diffusion strip k (0..nf) and of gate finger j (0..nf-1) of an nf-finger device, pitch dx.
proc SX {nf dx k} { expr {($k - $nf / 2.0) * $dx} }
proc GX {nf dx j} { expr {($j - ($nf - 1) / 2.0) * $dx} }

# ================================================================ the bank's procs
# ctle_bank: the CTLE's unit-decoded source-node capacitor bank, drawn in Magic (SKY130).
#
#   source ctle_bank.tcl ; bank::draw        -> cell ctle_bank (and its four device cells)
#
# Circuit (per side P on sp, N on sn): C0 = 17 fixed MIMs to vss; 31 units of 2 MIMs, unit i switched to
# vss by MSP[i]/MSN[i] (nfet W=2 L=0.15) when t[i] = (ccode > i); t[i] is an OAI21 of the row lines
# ngt[a], ner[a] and the column line ncol[b] (a = i div 8, b = i mod 8), made by a static predecoder
# from c4..c0.  Every MIM is W=L=5.21 um (Cm, 57.5 fF).
#
# Floorplan (x right, y up, um; origin at the lower left corner):
#   - MIM grid of 24 columns (j) by 10 rows (r), pitch 8.3 x 8.0 (the dummy rows 2 um further out).
#     The outer ring (j = 0, 23; r = 0, 9) is dummies, both plates to vss, so that the outer units see
#     the same neighbours as the inner ones.  Inside, 4 unit rows (a) by 11 unit columns (k), a unit cell
#     being 2 x 2 MIMs: P at top-left and bottom-right, N at top-right and bottom-left, so the two
#     sides of one unit share a centroid.  Unit columns k = 1..4 hold b = 0..3, k = 6..9 hold b = 4..7;
#     k = 0 and 10 (both edges) hold the fixed C0: 8 cells, 16 Cm a side, placed symmetrically about
#     the array's centre column, so C0's centroid is the array's; the centre column k = 5 is dummies
#     (C0 went from 25 to 17 Cm after extraction: the drawn source nodes carry about 12 Cm of wiring,
#     fringe and off-unit load that moved every corner's code down by 5).  Slot 31 (a = 3, b = 7)
#     holds the 17th fixed Cm of each side (top row) and two dummies.
#   - Each unit row has a device band under its MIMs: switches, the unit gates, the rails
#     (vss with the substrate taps, vdd with the n-well taps), the row lines ngt[a] and ner[a] (met1).
#     The column lines ncol[b] run up the columns on met2.
#   - MIM top plates (via3 to met4) are gathered on met4 wires in the gaps between MIM rows, one wire
#     a gap, N and P gaps alternating (P wires to the left bus sp, N wires to the right bus sn); both
#     buses reach the top edge.
#     Bottom plates (met3) drop on met2 to their switch drains, or to vss.
#   - The predecoder is a row of static gates along the bottom edge; c4..c0, vdd and vss are met2 pins
#     on the bottom edge.  The row-line gates sit at the left and drive met2 trunks that climb the
#     left edge; each column-line gate sits under its column.
#
# Every device is drawn by the kit's own generators (sky130::*_draw) in a device cell of its own;
# wiring is explicit rectangles.  The sizes of the kit's drawings used below (um, about each origin):
#   nfet W=0.42, no poly contacts: diffusion y +-0.21, gate poly to +-0.34, S/D met1 strips at x +-0.22
#   pfet W=0.84, no poly contacts: diffusion y +-0.42, gate poly to +-0.55
#   nfet W=2, bottom poly contact: diffusion y -0.845..1.155, gate pad met1 y -1.235..-1.005, x +-0.145
#   MIM 5.21: met3 x +-3.535 y +-2.805; capm x -3.335..1.875 y +-2.605; top met4 x -3.14..1.68 y +-2.41;
#             the kit's bottom-plate contact: met3 tab to the right with met4 strip x 3.035..3.515 y +-2.745

namespace eval bank {
    # MIM grid: pitch 8.3 x 8.0.  x: the kit's MIM is 7.07 wide on met3 with its bottom-plate tab, and
    # capm.11 (1.34 from capm to another met3) sets 1.43 to the next capm.  y: each row gap holds one
    # met4 wire 0.6 um wide, 1.29 from the top plates on either side.
    variable PX 8.3
    variable PY 8.0
    variable X0 7.0    ;# centre of MIM column j = 0
    # The dummy rows 0 and 9 sit DY further out: the two outer gaps hold N wires (9 gaps, N P N .. N),
    # which run beside the vss dummies; at DY = 0 sn had 20 fF more to vss than sp, at DY = 2 it has 10.
    variable DY 2.0
    variable Y0 [expr {13.0 + $DY}]  ;# centre of MIM row r = 0 before DY (above the predecoder)
    variable NJ 24
    variable NR 10
    variable GP 1.4    ;# gate column pitch in a logic row
    # bus and trunk x (um)
    variable SPX  {0.0 2.5}
    variable SNX  {202.0 204.5}
    variable VSSL {3.5 4.5}
    variable VDDL {4.9 5.9}
    variable VDDR {197.4 198.4}
    variable VSSR {198.8 199.8}
    variable VSSEND 200.6  ;# vss rails reach past the right dummy column's drops (x 200.2)
    # top edge 4.0 above the top dummy row: its capm ends 1.395 below, so any met3 above the edge keeps
    # capm.11 (1.34)
    variable YMAX [expr {$Y0 + 72.0 + $DY + 4.0}]
}

# ---------------------------------------------------------------- primitives (um)
proc bank::f {v} { return [format %.3f $v] }

proc bank::r {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    box [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    paint $layer
}

# via1 (0.26 cut area) with 0.03 of met1 and met2 on every side
proc bank::v1 {x y} {
    r metal1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    r metal2 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    r via1   [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

# via2 (0.28) with 0.045 of met2 and 0.025 of met3 around it
proc bank::v2 {x y} {
    r metal2 [expr {$x-0.185}] [expr {$y-0.185}] [expr {$x+0.185}] [expr {$y+0.185}]
    r metal3 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
    r via2   [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}

# poly contact with li and mcon up to a met1 pad (the kit's own pad: poly 0.33 sq, li 0.33 x 0.17,
# met1 0.29 x 0.23)
proc bank::pcon {x y} {
    r poly     [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
    r locali   [expr {$x-0.165}] [expr {$y-0.085}] [expr {$x+0.165}] [expr {$y+0.085}]
    r polycont [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    r metal1   [expr {$x-0.145}] [expr {$y-0.115}] [expr {$x+0.145}] [expr {$y+0.115}]
    r viali    [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
}

# substrate (ptap) or n-well (ntap) tap row under a met1 rail: tap diffusion 0.5 tall, a licon, li and
# mcon every 0.6 um
proc bank::taprow {kind x1 x2 yc} {
    if {$kind eq "p"} {set d psubdiff; set c psubdiffcont} else {set d nsubdiff; set c nsubdiffcont}
    r $d $x1 [expr {$yc-0.25}] $x2 [expr {$yc+0.25}]
    r locali [expr {$x1+0.05}] [expr {$yc-0.085}] [expr {$x2-0.05}] [expr {$yc+0.085}]
    set n [expr {int(($x2-$x1-0.5)/0.6)}]
    for {set q 0} {$q <= $n} {incr q} {
        set x [expr {$x1+0.25+0.6*$q}]
        r $c    [expr {$x-0.085}] [expr {$yc-0.085}] [expr {$x+0.085}] [expr {$yc+0.085}]
        r viali [expr {$x-0.085}] [expr {$yc-0.085}] [expr {$x+0.085}] [expr {$yc+0.085}]
    }
}

# a pin: label on metal, made a port, numbered in the order of the CTLE's bank ports
proc bank::pin {name layer x1 y1 x2 y2 side} {
    set order {sp sn c4 c3 c2 c1 c0 vdd vss}
    box [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    label $name $side $layer
    port make [expr {[lsearch $order $name]+1}]
}

# a new empty cell, even if one of that name is in memory or on disk
proc bank::newcell {name} {
    if {[cellname list exists $name]} { cellname delete $name }
    cellname create $name
    load $name -silent
}

proc bank::place {cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [f $x]um [f $y]um
}

# ---------------------------------------------------------------- device cells (the kit's generators)
proc bank::devcells {} {
    # MIM W=L=5.21: Cm, 57.5 fF (C0 = 17 Cm, a unit 2 Cm a side); switch nfet W=2 L=0.15: 1 um per Cm
    # (Ron*Cm about 50 ps); gate devices at the minimum, nfet 0.42 and pfet 0.84 (ccode moves rarely).
    # No guard rings: the bands' tap rows tie substrate and wells.
    set cells [list \
        ctle_bank_mim sky130::sky130_fd_pr__cap_mim_m3_1_draw \
            [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 5.21 l 5.21}] \
        ctle_bank_nsw sky130::sky130_fd_pr__nfet_01v8_draw \
            [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] {w 2 l 0.15 guard 0 topc 0 botc 1}] \
        ctle_bank_n   sky130::sky130_fd_pr__nfet_01v8_draw \
            [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] {w 0.42 l 0.15 guard 0 topc 0 botc 0}] \
        ctle_bank_p   sky130::sky130_fd_pr__pfet_01v8_draw \
            [dict merge [sky130::sky130_fd_pr__pfet_01v8_defaults] {w 0.84 l 0.15 guard 0 topc 0 botc 0}] \
    ]
    foreach {name gen params} $cells {
        newcell $name
        box values 0 0 0 0
        $gen $params
    }
}

# ---------------------------------------------------------------- one static CMOS gate
# Columns at x0 + 1.4 c, each a pfet (W=0.84) above an nfet (W=0.42) joined by their gate poly, with a
# poly contact at the height of the column's input line (ys).  pch and nch name the nets of the
# diffusion positions 0..n between and beside the columns: equal neighbours are joined by met1 over the
# gap, vdd/vss positions drop to their rail, a net at two positions apart is joined by li beside the
# diffusion, and the output net is carried from the nfet row to the pfet row on met2 (with a jog at
# height jog when the two are not one above the other).  Returns {xn xp}: the output's met2 x in the
# two rows.
proc bank::gate {x0 R ys pch nch out jog} {
    variable GP
    set yn [dict get $R yn]; set yp [dict get $R yp]
    set n [llength $ys]
    for {set c 0} {$c < $n} {incr c} {
        set x [expr {$x0 + $GP*$c}]
        place ctle_bank_n $x $yn
        place ctle_bank_p $x $yp
        r poly [expr {$x-0.075}] [expr {$yn+0.34}] [expr {$x+0.075}] [expr {$yp-0.55}]
        pcon $x [lindex $ys $c]
    }
    set res {}
    foreach row {n p} nets [list $nch $pch] {
        if {$row eq "n"} {
            set y $yn; set hw 0.21; set rail vss
            set redge [lindex [dict get $R vss] 1]; set dedge [expr {$yn-0.21}]
            set jl [dict get $R lin]; set cedge [expr {$yn+0.19}]
        } else {
            set y $yp; set hw 0.42; set rail vdd
            set redge [lindex [dict get $R vdd] 0]; set dedge [expr {$yp+0.42}]
            set jl [dict get $R lip]; set cedge [expr {$yp+0.40}]
        }
        set pos {}
        for {set s 0} {$s <= $n} {incr s} {
            set st {}
            if {$s > 0}  {lappend st [expr {$x0 + $GP*($s-1) + 0.22}]}
            if {$s < $n} {lappend st [expr {$x0 + $GP*$s - 0.22}]}
            set net [lindex $nets $s]
            if {[llength $st] == 2} {
                r metal1 [expr {[lindex $st 0]-0.115}] [expr {$y-$hw}] [expr {[lindex $st 1]+0.115}] [expr {$y+$hw}]
                set xv [expr {([lindex $st 0]+[lindex $st 1])/2.0}]
            } else {
                set xv [lindex $st 0]
            }
            if {$net eq $rail} {
                foreach xs $st { r metal1 [expr {$xs-0.115}] $dedge [expr {$xs+0.115}] $redge }
            }
            dict lappend pos $net [list [lindex $st 0] $xv]
        }
        # li jumper for a net at two positions that are not neighbours
        set jumped 0
        dict for {net pl} $pos {
            if {$net eq $rail || [llength $pl] < 2} continue
            if {$jumped} { error "bank::gate: two li jumpers in one row" }
            set jumped 1
            set xs [lmap p $pl {lindex $p 0}]
            foreach xj $xs {
                r locali [expr {$xj-0.085}] $cedge [expr {$xj+0.085}] [lindex $jl 1]
            }
            r locali [expr {[lindex $xs 0]-0.085}] [lindex $jl 0] [expr {[lindex $xs end]+0.085}] [lindex $jl 1]
        }
        dict set res $row [lmap p [dict get $pos $out] {lindex $p 1}]
    }
    # output: the nearest pair of nfet-row and pfet-row positions
    set best {}
    foreach xa [dict get $res n] {
        foreach xb [dict get $res p] {
            set d [expr {abs($xa-$xb)}]
            if {$best eq "" || $d < [lindex $best 0]} { set best [list $d $xa $xb] }
        }
    }
    lassign $best d xn xp
    v1 $xn $yn
    v1 $xp $yp
    if {$d < 0.001} {
        r metal2 [expr {$xn-0.15}] $yn [expr {$xn+0.15}] $yp
    } else {
        r metal2 [expr {$xn-0.15}] $yn [expr {$xn+0.15}] [expr {$jog+0.3}]
        r metal2 [expr {$xn-0.15}] $jog [expr {$xp+0.15}] [expr {$jog+0.3}]
        r metal2 [expr {$xp-0.15}] $jog [expr {$xp+0.15}] $yp
    }
    return [list $xn $xp]
}

# ---------------------------------------------------------------- geometry helpers
proc bank::mx {j} { variable X0; variable PX; return [expr {$X0 + $PX*$j}] }
proc bank::my {r} {
    variable Y0; variable PY; variable NR; variable DY
    set y [expr {$Y0 + $PY*$r}]
    if {$r == 0} { set y [expr {$y - $DY}] }
    if {$r == $NR-1} { set y [expr {$y + $DY}] }
    return $y
}
# y of the met4 wire in gap g (between rows g and g+1): mid-gap, at the same place beside an active row
proc bank::gapy {g} { return [expr {$g == 0 ? [my 1]-4.0 : [my $g]+4.0}] }
# unit cell origin (lower left) of unit column k and unit row a
proc bank::ux {k} { return [expr {[mx [expr {2*$k+1}]] - 4.15}] }
proc bank::uy {a} { return [expr {[my [expr {2*$a+1}]] - 4.0}] }
# the band's logic row, relative to its bottom yb = uy + 2.5
proc bank::bandrow {yb} {
    return [dict create yn [expr {$yb+5.95}] yp [expr {$yb+9.0}] \
        vss [list [expr {$yb+4.3}] [expr {$yb+5.3}]] vdd [list [expr {$yb+9.8}] [expr {$yb+10.8}]] \
        lin [list [expr {$yb+6.4}] [expr {$yb+6.57}]] lip [list [expr {$yb+9.64}] [expr {$yb+9.81}]]]
}
# b of unit column k, or -1 for a fixed (C0) column
proc bank::colb {k} {
    if {$k >= 1 && $k <= 4} { return [expr {$k-1}] }
    if {$k >= 6 && $k <= 9} { return [expr {$k-2}] }
    return -1
}
# x of column line ncol[b]
proc bank::ncolx {b} {
    set k [expr {$b <= 3 ? $b+1 : $b+2}]
    return [expr {[ux $k] + 10.2}]
}
proc bank::isdummy {j r} {
    variable NJ; variable NR
    if {$j == 0 || $j == $NJ-1 || $r == 0 || $r == $NR-1} { return 1 }
    # the centre unit column (k = 5): dummies, the array's middle kept like its neighbours
    if {$j == 11 || $j == 12} { return 1 }
    # slot 31 (a = 3, b = 7: k = 9): its bottom row
    if {($j == 19 || $j == 20) && $r == 7} { return 1 }
    return 0
}
# a MIM is on sp when j + r is odd (top-left and bottom-right of each unit cell)
proc bank::isP {j r} { return [expr {($j + $r) % 2 == 1}] }

# ---------------------------------------------------------------- MIM array, top plates on met4
# One met4 wire, 0.6 um wide, along the middle of each gap between MIM rows: the gaps alternate N, P, N, ..
# from the bottom (gap g lies between rows g and g+1), so every row has a P gap on one side and an N gap
# on the other, and no P wire runs beside an N wire (two wires 0.4 apart in one gap coupled sp to sn by
# about 180 fF).  P wires run left to the sp bus, N wires right to the sn bus.
proc bank::gapnet {g} { return [expr {$g % 2 == 1 ? "P" : "N"}] }
proc bank::mims {} {
    variable NJ; variable NR; variable SPX; variable SNX; variable YMAX
    set ext [dict create]
    for {set r 0} {$r < $NR} {incr r} {
        set y [my $r]
        for {set j 0} {$j < $NJ} {incr j} {
            set x [mx $j]
            place ctle_bank_mim $x $y
            if {[isdummy $j $r]} {
                # dummy: top plate to the kit's bottom-plate strip, so both plates are one net (vss)
                r metal4 [expr {$x+1.6}] [expr {$y-1.0}] [expr {$x+3.1}] [expr {$y+1.0}]
                continue
            }
            set net [expr {[isP $j $r] ? "P" : "N"}]
            # its wire is in the gap above (g = r) or below (g = r - 1)
            set g [expr {[gapnet $r] eq $net ? $r : $r-1}]
            set yw [gapy $g]
            if {$g == $r} {
                r metal4 [expr {$x-1.2}] [expr {$y+2.3}] [expr {$x-0.2}] [expr {$yw+0.3}]
            } else {
                r metal4 [expr {$x-1.2}] [expr {$yw-0.3}] [expr {$x-0.2}] [expr {$y-2.3}]
            }
            if {$net eq "P"} {
                dict set ext $g [expr {max([dict exists $ext $g] ? [dict get $ext $g] : -1e9, $x-0.2)}]
            } else {
                dict set ext $g [expr {min([dict exists $ext $g] ? [dict get $ext $g] : 1e9, $x-1.2)}]
            }
        }
    }
    dict for {g xe} $ext {
        set yw [gapy $g]
        if {[gapnet $g] eq "P"} {
            r metal4 [lindex $SPX 0] [expr {$yw-0.3}] $xe [expr {$yw+0.3}]
        } else {
            r metal4 $xe [expr {$yw-0.3}] [lindex $SNX 1] [expr {$yw+0.3}]
        }
    }
    # buses: 2.5 um of met4 from the lowest wire (an N wire: sp's bus starts there too) to the top edge
    r metal4 [lindex $SPX 0] [expr {[gapy 0]-0.3}] [lindex $SPX 1] $YMAX
    r metal4 [lindex $SNX 0] [expr {[gapy 0]-0.3}] [lindex $SNX 1] $YMAX
}

# a bottom plate to vss: via2 on the kit's met3 tab (2.3 right of the MIM's centre), met2 to the rail
# (dummy rows: via2 1.2 above the centre; a unit row's lower MIM: 2.3 above, upper MIM: 2.3 below)
proc bank::drop_vss {j r yrail} {
    variable NR
    set x [expr {[mx $j] + 2.3}]
    set y [my $r]
    if {$r == 0 || $r == $NR-1} {
        set yv [expr {$y+1.2}]
    } elseif {$r % 2 == 1} {
        set yv [expr {$y+2.3}]
    } else {
        set yv [expr {$y-2.3}]
    }
    v2 $x $yv
    r metal2 [expr {$x-0.15}] $yv [expr {$x+0.15}] $yrail
    v1 $x $yrail
}

# ---------------------------------------------------------------- one switched unit
# Unit i at unit column k, row a.  Band (y from yb = uy + 2.5): N line 0-0.3, P line 0.8-1.1,
# t line 1.4-1.7 (met1), switches 2.0-4.0, vss rail 4.3-5.3, unit gate 5.7-9.5, vdd rail 9.8-10.8.
# The bottom-plate nodes are kept short and apart (they load the switched units when off).
proc bank::unit {k a b} {
    set ux [ux $k]; set uy [uy $a]; set yb [expr {$uy+2.5}]
    set R [bandrow $yb]
    # the unit gate: columns E (ner), C (ncol), G (ngt) at ux + 8.8, 10.2, 11.6
    set g [gate [expr {$ux+8.8}] $R [list [expr {$yb+8.1}] [expr {$yb+7.55}] [expr {$yb+7.0}]] \
        {vdd u t vdd} {k vss k t} t [expr {$yb+8.3}]]
    lassign $g xn xp
    # t down to the t line
    r metal2 [expr {$xn-0.15}] [expr {$yb+1.55}] [expr {$xn+0.15}] [expr {$yb+5.95}]
    v1 $xn [expr {$yb+1.55}]
    r metal1 [expr {$ux+6.085}] [expr {$yb+1.4}] [expr {$ux+15.225}] [expr {$yb+1.7}]
    # ncol: the C column's contact to the column line (b = 7: to vdd)
    set xc [expr {$ux+10.2}]
    v1 $xc [expr {$yb+7.55}]
    if {$b == 7} {
        r metal2 [expr {$xc-0.15}] [expr {$yb+7.55}] [expr {$xc+0.15}] [expr {$yb+10.3}]
        v1 $xc [expr {$yb+10.3}]
    }
    # switches MSP (drain at ux+6.45) and MSN (drain at ux+15.3), W=2: 1 um per Cm.  Gate pad to the
    # t line, source up to the vss rail, drain via1 onto the bottom-plate drop.
    foreach xs {6.23 15.08} {
        set x [expr {$ux+$xs}]
        place ctle_bank_nsw $x [expr {$yb+2.845}]
        r metal1 [expr {$x-0.145}] [expr {$yb+1.5}] [expr {$x+0.145}] [expr {$yb+1.75}]
        r metal1 [expr {$x-0.335}] [expr {$yb+3.9}] [expr {$x-0.105}] [expr {$yb+4.4}]
        v1 [expr {$x+0.22}] [expr {$yb+3.0}]
    }
    # bottom plates: TL (P) and TR (N) drop from above, BL (N) and BR (P) rise from below
    v2 [expr {$ux+6.45}] [expr {$uy+9.6}]
    r metal2 [expr {$ux+6.3}] [expr {$yb+0.95}] [expr {$ux+6.6}] [expr {$uy+9.6}]
    v1 [expr {$ux+6.45}] [expr {$yb+0.95}]
    v2 [expr {$ux+15.3}] [expr {$uy+9.6}]
    r metal2 [expr {$ux+15.15}] [expr {$yb+0.15}] [expr {$ux+15.45}] [expr {$uy+9.6}]
    v1 [expr {$ux+15.3}] [expr {$yb+0.15}]
    v2 [expr {$ux+7.0}] [expr {$uy+2.0}]
    r metal2 [expr {$ux+6.85}] [expr {$uy+2.0}] [expr {$ux+7.15}] [expr {$yb+0.15}]
    v1 [expr {$ux+7.0}] [expr {$yb+0.15}]
    v2 [expr {$ux+14.75}] [expr {$uy+2.0}]
    r metal2 [expr {$ux+14.6}] [expr {$uy+2.0}] [expr {$ux+14.9}] [expr {$yb+0.95}]
    v1 [expr {$ux+14.75}] [expr {$yb+0.95}]
    # P line (TL to BR) and N line (BL to TR), 0.5 apart
    r metal1 [expr {$ux+6.25}] [expr {$yb+0.8}] [expr {$ux+14.95}] [expr {$yb+1.1}]
    r metal1 [expr {$ux+6.8}]  [expr {$yb+0.0}]  [expr {$ux+15.5}]  [expr {$yb+0.3}]
}

# ---------------------------------------------------------------- predecoder
# Row along the bottom edge: vss rail 0.5-1.5, nfets at 2.15, input lines (met1) at 3.2 .. 5.6,
# pfets at 6.4, vdd rail 7.5-8.5.  Gates use minimum devices (nfet 0.42, pfet 0.84, stacks not widened:
# ccode moves rarely and the unit gates filter the slow edges).
proc bank::predec {} {
    variable VSSL; variable VDDL; variable VSSR; variable VDDR; variable VSSEND
    set R [dict create yn 2.15 yp 6.4 vss {0.5 1.5} vdd {7.5 8.5} lin {2.6 2.77} lip {7.04 7.21}]
    set s {3.2 3.8 4.4 5.0 5.6}
    lassign $s s0 s1 s2 s3 s4
    set jog 2.85
    set t [dict create]
    # left part: c4 (s0), c3 (s1), nc4 (s2), nc3 (s3), ngt0 (s4); outputs climb as the row-line trunks
    # nc4 = INV(c4) (= ngt1); nc3 = INV(c3); ngt0 = NOR2(c4, c3); ngt2 = NAND2(c4, c3);
    # ner0 = INV(ngt0); ner1 = NAND2(nc4, c3); ner2 = NAND2(c4, nc3).  Stacks in the schematic's order.
    dict set t nc4  [lindex [gate  8.5 $R [list $s0]     {vdd nc4}       {vss nc4}      nc4  $jog] 1]
    dict set t nc3  [lindex [gate  9.9 $R [list $s1]     {vdd nc3}       {vss nc3}      nc3  $jog] 1]
    dict set t ngt0 [lindex [gate 11.3 $R [list $s0 $s1] {vdd x0 ngt0}   {vss ngt0 vss} ngt0 $jog] 1]
    dict set t ngt2 [lindex [gate 14.1 $R [list $s0 $s1] {vdd ngt2 vdd}  {ngt2 x1 vss}  ngt2 $jog] 1]
    dict set t ner0 [lindex [gate 16.9 $R [list $s4]     {vdd ner0}      {vss ner0}     ner0 $jog] 1]
    dict set t ner1 [lindex [gate 18.3 $R [list $s2 $s1] {vdd ner1 vdd}  {ner1 x2 vss}  ner1 $jog] 1]
    dict set t ner2 [lindex [gate 21.1 $R [list $s0 $s3] {vdd ner2 vdd}  {ner2 x3 vss}  ner2 $jog] 1]
    # internal lines: outputs onto their input line
    v1 [dict get $t nc4] $s2
    v1 [dict get $t nc3] $s3
    v1 [dict get $t ngt0] $s4
    # left input lines
    r metal1 6.35 [expr {$s0-0.15}] 22.8 [expr {$s0+0.15}]
    r metal1 7.05 [expr {$s1-0.15}] 20.0 [expr {$s1+0.15}]
    r metal1 [expr {[dict get $t nc4]-0.2}] [expr {$s2-0.15}] 18.6 [expr {$s2+0.15}]
    r metal1 [expr {[dict get $t nc3]-0.2}] [expr {$s3-0.15}] 22.8 [expr {$s3+0.15}]
    r metal1 [expr {[dict get $t ngt0]-0.2}] [expr {$s4-0.15}] 17.2 [expr {$s4+0.15}]
    # right part: the column-line gates under their columns, inputs c2 (s0), c1 (s1), c0 (s2)
    # ncol0 = NOR3(c2, c1, c0); ncol1 = NOR2(c2, c1); ncol2 = AOI21 NOT(c1 c0 + c2) (pfet c2 at vdd);
    # ncol3 = INV(c2); ncol4 = OAI21 NOT((c1 + c0) c2) (columns c1, c0, c2; pfet c1 at vdd);
    # ncol5 = NAND2(c2, c1); ncol6 = NAND3(c2, c1, c0) (nfet c2 at the output); ncol7 = vdd.
    set X [lmap b {0 1 2 3 4 5 6} {ncolx $b}]
    set cx {}
    lappend cx [gate [expr {[lindex $X 0]-3.02}] $R [list $s0 $s1 $s2] {vdd y0 y1 ncol0} {vss ncol0 vss ncol0} ncol0 $jog]
    lappend cx [gate [expr {[lindex $X 1]-1.62}] $R [list $s0 $s1]     {vdd y2 ncol1}     {vss ncol1 vss}       ncol1 $jog]
    lappend cx [gate [expr {[lindex $X 2]-2.10}] $R [list $s0 $s1 $s2] {vdd y3 ncol2 y3}  {vss ncol2 y4 vss}    ncol2 $jog]
    lappend cx [gate [expr {[lindex $X 3]-0.22}] $R [list $s0]         {vdd ncol3}        {vss ncol3}           ncol3 $jog]
    lappend cx [gate [expr {[lindex $X 4]-2.10}] $R [list $s1 $s2 $s0] {vdd y5 ncol4 vdd} {y6 vss y6 ncol4}     ncol4 $jog]
    lappend cx [gate [expr {[lindex $X 5]-0.70}] $R [list $s0 $s1]     {vdd ncol5 vdd}    {ncol5 y7 vss}        ncol5 $jog]
    lappend cx [gate [expr {[lindex $X 6]+0.22}] $R [list $s0 $s1 $s2] {ncol6 vdd ncol6 vdd} {ncol6 y8 y9 vss} ncol6 $jog]
    foreach g $cx b {0 1 2 3 4 5 6} {
        if {abs([lindex $g 1]-[lindex $X $b]) > 0.001} { error "bank::predec: ncol$b output not under its column" }
    }
    set xend [expr {[lindex $X 6]+3.4}]
    foreach y [list $s0 $s1 $s2] { r metal1 26.35 [expr {$y-0.15}] $xend [expr {$y+0.15}] }
    # input pins c4..c0: met2 from the bottom edge to their line
    foreach {pin x y} [list c4 6.5 $s0 c3 7.2 $s1 c2 26.5 $s0 c1 27.2 $s1 c0 27.9 $s2] {
        r metal2 [expr {$x-0.15}] 0 [expr {$x+0.15}] $y
        v1 $x $y
        pin $pin metal2 [expr {$x-0.15}] 0 [expr {$x+0.15}] 0.3 s
    }
    # rails, taps, n-well
    r metal1 [lindex $VSSL 0] 0.5 $VSSEND 1.5
    r metal1 [lindex $VDDL 0] 7.5 [lindex $VDDR 1] 8.5
    taprow p 4.0 199.3 1.0
    taprow n 5.4 197.9 8.0
    r nwell 4.6 5.6 198.7 8.8
    return $t
}

# ---------------------------------------------------------------- the whole cell
proc bank::draw {} {
    variable NJ; variable NR; variable VSSL; variable VDDL; variable VSSR; variable VDDR; variable VSSEND
    variable SPX; variable SNX; variable YMAX
    devcells
    newcell ctle_bank
    mims
    set t [predec]
    # unit rows
    for {set a 0} {$a < 4} {incr a} {
        set yb [expr {[uy $a]+2.5}]
        set R [bandrow $yb]
        for {set k 0} {$k < 11} {incr k} {
            set b [colb $k]
            if {$b >= 0 && !($a == 3 && $b == 7)} {
                unit $k $a $b
            } else {
                # fixed C0 cell (or slot 31): the four bottom plates to vss
                foreach j [list [expr {2*$k+1}] [expr {2*$k+2}]] {
                    drop_vss $j [expr {2*$a+1}] [expr {$yb+4.8}]
                    drop_vss $j [expr {2*$a+2}] [expr {$yb+4.8}]
                }
            }
        }
        # dummy columns' bottom plates
        foreach j [list 0 [expr {$NJ-1}]] {
            drop_vss $j [expr {2*$a+1}] [expr {$yb+4.8}]
            drop_vss $j [expr {2*$a+2}] [expr {$yb+4.8}]
        }
        # rails, taps and well of the band
        r metal1 [lindex $VSSL 0] [expr {$yb+4.3}] $VSSEND [expr {$yb+5.3}]
        r metal1 [lindex $VDDL 0] [expr {$yb+9.8}] [lindex $VDDR 1] [expr {$yb+10.8}]
        taprow p 4.0 199.3 [expr {$yb+4.8}]
        taprow n 5.4 197.9 [expr {$yb+10.3}]
        r nwell 4.6 [expr {$yb+8.0}] 198.7 [expr {$yb+11.0}]
        # row lines ngt[a] (met1 at yb+7.0) and ner[a] (yb+8.1) from their trunks
        set xe [expr {[ux 9]+11.6+0.3}]
        switch $a {
            0 { set tg [dict get $t ngt0]; set te [dict get $t ner0] }
            1 { set tg [dict get $t nc4];  set te [dict get $t ner1] }
            2 { set tg [dict get $t ngt2]; set te [dict get $t ner2] }
            3 { set tg [expr {([lindex $VDDL 0]+[lindex $VDDL 1])/2.0}]; set te [dict get $t ngt2] }
        }
        foreach {xt y} [list $tg [expr {$yb+7.0}] $te [expr {$yb+8.1}]] {
            r metal1 [expr {$xt-0.2}] [expr {$y-0.15}] $xe [expr {$y+0.15}]
            v1 $xt $y
        }
        foreach v [list $VSSL $VSSR] {
            foreach x [list [expr {[lindex $v 0]+0.25}] [expr {[lindex $v 1]-0.25}]] {
                v1 $x [expr {$yb+4.6}]; v1 $x [expr {$yb+5.0}]
            }
        }
        foreach v [list $VDDL $VDDR] {
            foreach x [list [expr {[lindex $v 0]+0.25}] [expr {[lindex $v 1]-0.25}]] {
                v1 $x [expr {$yb+10.1}]; v1 $x [expr {$yb+10.5}]
            }
        }
    }
    # dummy rows 0 and 9: own vss rails
    foreach rr [list 0 [expr {$NR-1}]] {
        set y [my $rr]
        r metal1 [lindex $VSSL 0] [expr {$y-0.5}] $VSSEND [expr {$y+0.5}]
        for {set j 0} {$j < $NJ} {incr j} { drop_vss $j $rr $y }
        foreach v [list $VSSL $VSSR] {
            foreach x [list [expr {[lindex $v 0]+0.25}] [expr {[lindex $v 1]-0.25}]] {
                v1 $x [expr {$y-0.2}]; v1 $x [expr {$y+0.2}]
            }
        }
    }
    # predecoder rails to the trunks
    foreach v [list $VSSL $VSSR] {
        foreach x [list [expr {[lindex $v 0]+0.25}] [expr {[lindex $v 1]-0.25}]] { v1 $x 0.8; v1 $x 1.2 }
    }
    foreach v [list $VDDL $VDDR] {
        foreach x [list [expr {[lindex $v 0]+0.25}] [expr {[lindex $v 1]-0.25}]] { v1 $x 7.8; v1 $x 8.2 }
    }
    # trunks (met2): vss and vdd 1 um wide on both sides, the row lines on the left
    set ytop [my [expr {$NR-1}]]
    set yvdd [expr {[uy 3]+2.5+10.8}]
    r metal2 [lindex $VSSL 0] 0 [lindex $VSSL 1] [expr {$ytop+0.5}]
    r metal2 [lindex $VDDL 0] 0 [lindex $VDDL 1] $yvdd
    r metal2 [lindex $VSSR 0] 0.5 [lindex $VSSR 1] [expr {$ytop+0.5}]
    r metal2 [lindex $VDDR 0] 7.5 [lindex $VDDR 1] $yvdd
    foreach {net a y} {ngt0 0 7.0 ner0 0 8.1 nc4 1 7.0 ner1 1 8.1 ner2 2 8.1 ngt2 3 8.1} {
        set x [dict get $t $net]
        r metal2 [expr {$x-0.15}] 6.4 [expr {$x+0.15}] [expr {[uy $a]+2.5+$y}]
    }
    # trunks and column lines must clear the bottom-plate drops (MIM x + 2.3) by 0.44
    foreach x [concat [dict values $t] [lmap b {0 1 2 3 4 5 6} {ncolx $b}]] {
        for {set j 0} {$j < $NJ} {incr j} {
            if {abs($x - [mx $j] - 2.3) < 0.44} { error "bank::draw: met2 line at $x meets a drop" }
        }
    }
    # column lines ncol[0..6]: from the predecoder to the top unit row's contact
    foreach b {0 1 2 3 4 5 6} {
        set x [ncolx $b]
        r metal2 [expr {$x-0.15}] 6.4 [expr {$x+0.15}] [expr {[uy 3]+2.5+7.55}]
    }
    # pins
    pin sp  metal4 [lindex $SPX 0] [expr {$YMAX-0.5}] [lindex $SPX 1] $YMAX n
    pin sn  metal4 [lindex $SNX 0] [expr {$YMAX-0.5}] [lindex $SNX 1] $YMAX n
    pin vdd metal2 [lindex $VDDL 0] 0 [lindex $VDDL 1] 0.3 s
    pin vss metal2 [lindex $VSSL 0] 0 [lindex $VSSL 1] 0.3 s
    select top cell
    return ctle_bank
}
# ================================================================ end of the bank's procs

load ctle -silent

# ---------------------------------------------------------------- floorplan
# x = 0 is the block's axis of symmetry: the A half-circuit (inp, outn, sp, tp) lies left of it
# where it is not interleaved, the B half (inn, outp, sn, tn) right. From the top down: the loads
# RD1/RD2 with the vdd rail, the input pair, the source resistors, the cascodes, the tails, the
# vss strap, then the bank. The bias (M6, M5C, MB, MP1/MP2, RB) sits right of the rows. Each block's
# substrate ring shares its bar with the next one's, which makes one vss ring network.
set YRD   16.2   ;# loads: origin = centre of the bottom stage
set YRS  -20.8   ;# source resistors: centre
set YC   -35.5   ;# cascode row: centre
set YT   -46.6   ;# tail row: centre
set YB   -40.2   ;# bias nfets and pfets: bottom of their diffusions
set YRB  -24.2   ;# RB row: centre
set YM4  -59.2   ;# sp and sn metal4 wires to the bank: bottom edge (2 um wide)
set BX  -102.25  ;# the bank's lower left corner
set BY  -153.2
set rpx 1.89     ;# res_high_po 1.41 x 3.5 with its heads: column pitch (the generator's)
set rpy 8.18     ;# and the pitch of two stacked resistors (the generator's end spacing)
DEV ctle_rhpo sky130_fd_pr__res_high_po_1p41 {l 3.5 nx 1 m 1}

# ---------------------------------------------------------------- input pair
# M1 (inp, outn, sp) and M2 (inn, outp, sn): nfet_01v8_lvt W=100 L=0.15 each, split into
# four pieces of 4 x 6.25 um (S D S D S) per device, common centroid in two rows
# (A B B A over B A A B), a two-finger dummy at each row end, a substrate ring around.
# Inside each row four metal2 tracks carry sp, outn, outp, sn (sp and sn kept apart); the
# gates (contacts alternate top/bottom at L=0.15) join metal2 trunks above, between and below
# the rows. Metal3 columns at the sides join the rows: inp, outn, sp left; inn, outp, sn right.
DEV ctle_pair  sky130_fd_pr__nfet_01v8_lvt {w 6.25 l 0.15 nf 4}
DEV ctle_pairx sky130_fd_pr__nfet_01v8_lvt {w 6.25 l 0.15 nf 2}
set OX 0.0; set OY 0.0
set pdx 0.48
set rowy {4.75 -4.75}
set rowpieces {{x A B B A x} {x B A A B x}}
set piecex {-6.52 -4.2 -1.4 1.4 4.2 6.52}
# tracks, relative to the row centre
set ptrack [dict create sp {1.85 2.95} outn {0.25 1.35} outp {-1.35 -0.25} sn {-2.95 -1.85}]
# columns (metal3), x ranges; tp and tn join the cascodes to the tails
set pcol [dict create sp {-9.45 -8.65} outn {-10.55 -9.75} inp {-11.65 -10.85} tp {-12.6 -11.8} \
                      sn {8.65 9.45} outp {9.75 10.55} inn {10.85 11.65} tn {11.8 12.6}]
# gate trunks (metal2), y ranges in block coordinates
set ptrunk [list inp {8.75 9.35} inn {9.65 10.25} inn {0.15 0.75} inp {-0.75 -0.15} \
                 inn {-9.35 -8.75} inp {-10.25 -9.65}]
set pnets [dict create A {sp outn inp} B {sn outp inn}]
foreach cy $rowy row $rowpieces {
    foreach cx $piecex kind $row {
        if {$kind eq "x"} {
            PLACE ctle_pairx $cx $cy
            # dummy: one metal1 plate over strips and gate pads, out to the ring (vss)
            R m1 [expr {$cx < 0 ? -8.25 : 5.9}] [expr {$cy - 3.6}] [expr {$cx < 0 ? -5.9 : 8.25}] [expr {$cy + 3.6}]
            continue
        }
        PLACE ctle_pair $cx $cy
        lassign [dict get $pnets $kind] src drn gate
        for {set k 0} {$k <= 4} {incr k} {
            set net [expr {$k % 2 ? $drn : $src}]
            lassign [dict get $ptrack $net] t1 t2
            D1 [expr {$cx + [SX 4 $pdx $k]}] [expr {$cy + $t1}] [expr {$cy + $t2}]
        }
        # gate buses over the pads: odd fingers on top, even fingers below
        R m1 [expr {$cx - 0.385}] [expr {$cy + 3.285}] [expr {$cx + 0.865}] [expr {$cy + 3.515}]
        R m1 [expr {$cx - 0.865}] [expr {$cy - 3.515}] [expr {$cx + 0.385}] [expr {$cy - 3.285}]
        # stubs to the trunks: the top bus to the nearest trunk of its net above, the bottom bus below
        foreach side {1 -1} {
            set best ""
            foreach {net span} $ptrunk {
                lassign $span a b
                if {$net ne $gate} continue
                set d [expr {$side > 0 ? $a - $cy : $cy - $b}]
                if {$d > 3.5 && ($best eq "" || $d < $bestd)} { set best $span; set bestd $d }
            }
            lassign $best a b
            if {$side > 0} {
                set x1 [expr {$cy > 0 ? $cx + 0.04 : $cx + 0.52}]
                R m1 $x1 [expr {$cy + 3.285}] [expr {$x1 + 0.4}] $b
            } else {
                set x1 [expr {$cy > 0 ? $cx - 0.92 : $cx - 0.44}]
                R m1 $x1 $a [expr {$x1 + 0.4}] [expr {$cy - 3.285}]
            }
            V1 $x1 $a [expr {$x1 + 0.4}] $b
        }
    }
    # the row's tracks, out to their columns
    dict for {net span} $ptrack {
        lassign $span t1 t2
        lassign [dict get $pcol $net] c1 c2
        if {$c1 < 0} { R m2 $c1 [expr {$cy + $t1}] 5.32 [expr {$cy + $t2}] } \
        else         { R m2 -5.32 [expr {$cy + $t1}] $c2 [expr {$cy + $t2}] }
        V2 $c1 [expr {$cy + $t1}] $c2 [expr {$cy + $t2}]
    }
}
foreach {net span} $ptrunk {
    lassign $span a b
    lassign [dict get $pcol $net] c1 c2
    if {$c1 < 0} { R m2 $c1 $a 5.12 $b } else { R m2 -5.12 $a $c2 $b }
    V2 $c1 $a $c2 $b
}
foreach net {inp inn} {
    lassign [dict get $pcol $net] c1 c2
    R m3 $c1 -10.25 $c2 10.25
    PORT $net m3 $c1 -1 $c2 1
}
RING psd -8.25 -11.2 8.25 11.2

# ---------------------------------------------------------------- loads RD1, RD2
# Each load is 4 in series of 27 parallel res_high_po 1.41 x 3.5: here 27 columns of four
# stacked resistors per side, the columns of the two sides alternating (outn, outp, outn, ...),
# so that each side is the mirror of the other; a dummy column at each end (both ends on vdd,
# which LVS drops). Series joins stay inside a column (the same resistance as the schematic's
# joined nodes, the columns being equal). The outn columns sit 0.55 um higher than the outp
# columns: each output track (metal2, over the bottom heads) then covers only its own side's
# heads, which keeps outn-outp coupling down. vdd on a metal2 rail over the top heads.
set OX 0.0; set OY $YRD
set rdd 0.55
set rdtrack [dict create outn {-2.1 -1.2} outp {-4.3 -3.4}]
for {set c 0} {$c < 56} {incr c} {
    set x [expr {($c - 27.5) * $rpx}]
    set yo [expr {$c % 2 ? $rdd : -$rdd}]
    for {set s 0} {$s < 4} {incr s} { PLACE ctle_rhpo $x [expr {$s * $rpy + $yo}] }
    if {$c == 0 || $c == 55} {
        R m1 [expr {$x - 0.655}] [expr {$yo - 3.8}] [expr {$x + 0.655}] [expr {3 * $rpy + $yo + 3.8}]
    } else {
        for {set s 0} {$s < 3} {incr s} {
            R m1 [expr {$x - 0.655}] [expr {$s * $rpy + $yo + 1.695}] [expr {$x + 0.655}] [expr {($s + 1) * $rpy + $yo - 1.695}]
        }
        lassign [dict get $rdtrack [expr {$c % 2 ? "outn" : "outp"}]] t1 t2
        V1 [expr {$x - 0.655}] $t1 [expr {$x + 0.655}] $t2
    }
    V1 [expr {$x - 0.655}] [expr {3 * $rpy + $yo + 1.695}] [expr {$x + 0.655}] [expr {3 * $rpy + $yo + 3.8}]
}
set vy1 [expr {3 * $rpy - $rdd + 1.695}]
set vy2 [expr {3 * $rpy + $rdd + 3.8}]
R m2 -53.9 $vy1 53.9 $vy2
dict for {net span} $rdtrack { lassign $span t1 t2; R m2 -52.635 $t1 52.635 $t2 }
RING psd -53.9 -5.6 53.9 [expr {3 * $rpy + 6.2}]
# vdd: metal3 over the rail, joined along its length (3 mA enters here)
V2 -53.9 $vy1 53.9 $vy2
PORT vdd m3 -2.0 $vy1 2.0 $vy2
# outn, outp columns from the pair up to their tracks
set OY 0.0
foreach net {outn outp} {
    lassign [dict get $pcol $net] c1 c2
    lassign [dict get $rdtrack $net] t1 t2
    R m3 $c1 -8.0 $c2 [expr {$YRD + $t2}]
    V2 $c1 [expr {$YRD + $t1}] $c2 [expr {$YRD + $t2}]
    PORT $net m3 $c1 [expr {$YRD - 4.3}] $c2 [expr {$YRD - 3.4}]
}

# ---------------------------------------------------------------- source resistors RSA, RSB
# RSA (sm to sp) and RSB (sn to sm), 7 parallel res_high_po 1.41 x 3.5 each, in two rows of
# seven alternating columns (A B A B A B A over B A B A B A B), dummies at the row ends. The sm
# ends face each other in the middle under one metal1 plate. In each row one side's resistors sit
# 1.1 um further out than the other's (A in the top row, B in the bottom row, so the halves stay
# mirror images): its outer heads then pass the others', and the sp and sn tracks (metal2) each
# cover only their own heads. Interleaved heads under one shared track coupled sp to sn by 9 fF.
set OX 0.0; set OY $YRS
# per row: the y of its A and B resistors, and its tracks
set rsrow [list [dict create A 5.19 B 4.09 sp {8.05 8.95} sn {5.8 6.7}] \
                [dict create A -4.09 B -5.19 sp {-6.7 -5.8} sn {-8.95 -8.05}]]
set rspat {{x A B A B A B A x} {x B A B A B A B x}}
foreach row $rsrow pat $rspat {
    for {set c 0} {$c < 9} {incr c} {
        set x [expr {($c - 4) * $rpx}]
        set kind [lindex $pat $c]
        if {$kind eq "x"} { PLACE ctle_rhpo $x [dict get $row B]; continue }
        PLACE ctle_rhpo $x [dict get $row $kind]
        lassign [dict get $row [expr {$kind eq "A" ? "sp" : "sn"}]] t1 t2
        V1 [expr {$x - 0.655}] $t1 [expr {$x + 0.655}] $t2
    }
    foreach net {sp sn} {
        lassign [dict get $row $net] t1 t2
        lassign [dict get $pcol $net] c1 c2
        if {$c1 < 0} { R m2 $c1 $t1 6.325 $t2 } else { R m2 -6.325 $t1 $c2 $t2 }
        V2 $c1 $t1 $c2 $t2
    }
}
R m1 -6.325 -3.495 6.325 3.495
foreach x {-7.56 7.56} {
    R m1 [expr {$x - 0.655}] -8.99 [expr {$x + 0.655}] 7.89
    if {$x < 0} { R m1 -8.8 -1.0 -6.9 1.0 } else { R m1 6.9 -1.0 8.8 1.0 }
}
RING psd -9.4 -10.2 9.4 10.2

# ---------------------------------------------------------------- cascodes M3C, M4C
# nfet_01v8 W=56 L=0.25 each, as four pieces of 2 x 7 um (D S D) per device, in one row
# A B B A A B B A (A = M3C: sp, tp; B = M4C: sn, tn), two-finger dummies at the ends.
# Every gate is vcas: buses over the top and bottom pads, joined by bars at the row ends;
# vcas leaves on metal2 from the right bar.
DEV ctle_casc sky130_fd_pr__nfet_01v8 {w 7 l 0.25 nf 2}
set OX 0.0; set OY $YC
set cdx 0.54
set ctrack [dict create sp {1.85 2.95} tp {0.25 1.35} tn {-1.35 -0.25} sn {-2.95 -1.85}]
set cnets [dict create A {sp tp} B {sn tn}]
foreach cx {-7 -5 -3 -1 1 3 5 7} kind {A B B A A B B A} {
    PLACE ctle_casc $cx 0
    lassign [dict get $cnets $kind] drn src
    for {set k 0} {$k <= 2} {incr k} {
        lassign [dict get $ctrack [expr {$k % 2 ? $src : $drn}]] t1 t2
        D1 [expr {$cx + [SX 2 $cdx $k]}] $t1 $t2
    }
}
foreach cx {-9.6 9.6} {
    PLACE ctle_casc $cx 0
    if {$cx < 0} { R m1 -11.4 -3.9 -8.9 3.9 } else { R m1 8.9 -3.9 11.4 3.9 }
}
R m1 -8.25 3.66 8.25 3.89
R m1 -8.25 -3.89 8.25 -3.66
R m1 -8.25 -3.89 -7.85 3.89
R m1 7.85 -3.89 8.25 3.89
dict for {net span} $ctrack {
    lassign $span t1 t2
    lassign [dict get $pcol $net] c1 c2
    if {$c1 < 0} { R m2 $c1 $t1 7.7 $t2 } else { R m2 -7.7 $t1 $c2 $t2 }
    V2 $c1 $t1 $c2 $t2
}
V1 7.85 3.15 8.25 3.75
R m2 7.85 3.15 25.6 3.75
RING psd -11.4 -5.1 11.4 5.1

# ---------------------------------------------------------------- tails M3, M4 and the reference M5
# nfet_01v8 L=0.5, one diffusion of 52 fingers of 10 um: a dummy finger at each end, and
# between them 25 drains each shared by two fingers, A B B A ... M5 ... A B B A about the
# centre (A = M3: tp, B = M4: tn, 12 drains = 24 fingers = 240 um each; the centre drain is
# M5: nr, 2 fingers = 20 um, so the reference sees the tails' gradient). Sources (vss) run
# straight down to the ring on metal1; the gates (ib) have contacts on top only, joined by one
# bus that leaves on metal2 to the right, as does nr.
DEV ctle_tail sky130_fd_pr__nfet_01v8 {w 10 l 0.5 nf 52 botc 0}
set OX 0.0; set OY $YT
set tdx 0.79
set ttrack [dict create tp {2.4 4.4} tn {-1.0 1.0} nr {-4.4 -2.4}]
PLACE ctle_tail 0 0
set apos {0 3 4 7 8 11 13 16 17 20 21 24}
for {set k 0} {$k <= 52} {incr k} {
    set x [SX 52 $tdx $k]
    if {$k % 2 == 1 || $k == 0 || $k == 52} {
        R m1 [expr {$x - 0.115}] -5.6 [expr {$x + 0.115}] -4.9
        continue
    }
    set d [expr {($k - 2) / 2}]
    set net [expr {$d == 12 ? "nr" : ([lsearch $apos $d] >= 0 ? "tp" : "tn")}]
    lassign [dict get $ttrack $net] t1 t2
    D1 $x $t1 $t2
}
# gate bus (fingers 1..50) and the two dummy gates to the ring
R m1 [expr {[GX 52 $tdx 1] - 0.23}] 5.16 [expr {[GX 52 $tdx 50] + 0.23}] 5.6
foreach j {0 51} {
    set x [GX 52 $tdx $j]
    R m1 [expr {$x - 0.23}] 5.16 [expr {$x + 0.23}] 6.0
}
foreach net {tp tn} {
    lassign [dict get $ttrack $net] t1 t2
    lassign [dict get $pcol $net] c1 c2
    R m2 -19.9 $t1 19.9 $t2
    V2 $c1 $t1 $c2 $t2
}
R m2 -0.3 -4.4 27.4 -2.4
R m2 19.0 5.16 26.5 5.6
V1 19.0 5.16 19.6 5.6
PORT ib m2 23.0 5.16 24.5 5.6
RING psd -21.9 -6.2 21.9 6.6
# vss: a 3 um metal2 strap under the ring's bottom bar, where the sources land, joined along it
V1 -21.9 -6.2 21.9 -5.6
R m2 -21.9 -8.6 21.9 -5.6
PORT vss m2 -2.0 -8.6 2.0 -6.2
# the columns: tp, tn from the tails to the cascodes; sp, sn from the pair down past the tails
set OX 0.0; set OY 0.0
foreach net {tp tn} {
    lassign [dict get $pcol $net] c1 c2
    R m3 $c1 [expr {$YT + [lindex [dict get $ttrack $net] 0]}] $c2 [expr {$YC + [lindex [dict get $ctrack $net] 1]}]
}
foreach net {sp sn} {
    lassign [dict get $pcol $net] c1 c2
    R m3 $c1 $YM4 $c2 8.0
}

# ---------------------------------------------------------------- bias: M6, M5C, MB, MP1/MP2, RB[7:0]
# The reference and the vcas generator sit right of the rows. Each device has its gate
# contacts on top only and its strips run down on metal1 to five metal2 tracks below
# (pb, vcas, ib, nr, rb); a gate reaches its track on metal3. ib, vcas and nr arrive
# from the rows on metal2 and step onto the tracks through three metal3 columns.
# MP1/MP2 share their vdd source (D S D, gates pb) in an n-well ring; RB is eight
# resistors in series (a meander through top and bottom heads) with dummies.
DEV ctle_m6  sky130_fd_pr__nfet_01v8 {w 5 l 0.5 nf 1 botc 0}
DEV ctle_m5c sky130_fd_pr__nfet_01v8 {w 4.7 l 0.25 nf 1 botc 0}
DEV ctle_mb  sky130_fd_pr__nfet_01v8 {w 1.17 l 0.25 nf 1 botc 0}
DEV ctle_mp  sky130_fd_pr__pfet_01v8 {w 4 l 1 nf 2 botc 0}
set OX 0.0; set OY $YB
set btrack [dict create pb {-1.1 -0.5} vcas {-2.0 -1.4} ib {-2.9 -2.3} nr {-3.8 -3.2} rb {-4.7 -4.1}]
set bcol [dict create vcas {25.0 25.6} ib {25.9 26.5} nr {26.8 27.4}]
# where the lines from the rows arrive, in this block's coordinates
set bline [dict create vcas [list [expr {$YC + 3.15 - $YB}] [expr {$YC + 3.75 - $YB}]] \
                       ib   [list [expr {$YT + 5.16 - $YB}] [expr {$YT + 5.6 - $YB}]] \
                       nr   [list [expr {$YT - 4.4 - $YB}] [expr {$YT - 2.4 - $YB}]]]
dict for {net yline} $bline {
    lassign [dict get $bcol $net] c1 c2
    lassign [dict get $btrack $net] t1 t2
    lassign $yline l1 l2
    R m3 $c1 [expr {min($t1, $l1)}] $c2 [expr {max($t2, $l2)}]
    V2 $c1 $l1 $c2 $l2
    V2 $c1 $t1 $c2 $t2
    R m2 $c1 $t1 45.0 $t2
}
R m2 28.0 -1.1 44.0 -0.5
R m2 28.0 -4.7 37.0 -4.1
# nfets: {cell x w strip0 strip1 gate strip-offset}; a strip's net "vss" runs down to the ring
set bdev {
    {ctle_m6  30.0 5.0  pb   vss ib   0.395}
    {ctle_m5c 33.0 4.7  ib   nr  vcas 0.27}
    {ctle_mb  36.0 1.17 vcas rb  vcas 0.27}
}
foreach d $bdev {
    lassign $d cell x w n0 n1 g sx
    PLACE $cell $x [expr {$w / 2.0}]
    foreach net [list $n0 $n1] xs [list [expr {$x - $sx}] [expr {$x + $sx}]] {
        if {$net eq "vss"} { R m1 [expr {$xs - 0.115}] -5.3 [expr {$xs + 0.115}] 0.0; continue }
        lassign [dict get $btrack $net] t1 t2
        R m1 [expr {$xs - 0.115}] $t1 [expr {$xs + 0.115}] 0.0
        D1 $xs $t1 $t2
    }
    # gate: pad, stub up, via stack, metal3 down to its track (MB's gate meets its drain there)
    set yp [expr {$w + 0.275}]
    R m1 [expr {$x - 0.22}] [expr {$yp - 0.115}] [expr {$x + 0.22}] [expr {$yp + 0.7}]
    V1 [expr {$x - 0.22}] [expr {$yp + 0.1}] [expr {$x + 0.22}] [expr {$yp + 0.7}]
    V2 [expr {$x - 0.22}] [expr {$yp + 0.1}] [expr {$x + 0.22}] [expr {$yp + 0.7}]
    lassign [dict get $btrack $g] t1 t2
    R m3 [expr {$x - 0.22}] $t1 [expr {$x + 0.22}] [expr {$yp + 0.7}]
    V2 [expr {$x - 0.22}] $t1 [expr {$x + 0.22}] $t2
}
RING psd 27.6 -5.9 38.2 6.9
# vss: a bridge from this ring to the tail ring
R m1 21.9 -6.4 28.2 -5.6
# pfets MP1 (pb, diode), MP2 (vcas): D S D with a shared vdd source
set mx 42.0
PLACE ctle_mp $mx 2.0
foreach net {pb vdd vcas} xs [list [expr {$mx - 1.29}] $mx [expr {$mx + 1.29}]] {
    if {$net eq "vdd"} { R m1 [expr {$xs - 0.115}] -2.6 [expr {$xs + 0.115}] 0.0; continue }
    lassign [dict get $btrack $net] t1 t2
    R m1 [expr {$xs - 0.115}] $t1 [expr {$xs + 0.115}] 0.0
    D1 $xs $t1 $t2
}
R m1 [expr {$mx - 2.2}] 4.16 [expr {$mx + 1.125}] 4.39
V1 [expr {$mx - 2.2}] 4.16 [expr {$mx - 1.76}] 4.8
R m2 [expr {$mx - 2.2}] -1.1 [expr {$mx - 1.76}] 4.8
RING nsd 38.8 -3.2 45.4 5.6
R nwell 38.6 -3.4 45.6 5.8

# RB: columns 1..8 in series, rb at column 1's bottom head, vss at column 8's bottom head
set OX 0.0; set OY $YRB
set rbx0 38.0
for {set c 0} {$c < 10} {incr c} {
    set x [expr {$rbx0 + ($c - 4.5) * $rpx}]
    PLACE ctle_rhpo $x 0
    if {$c == 0 || $c == 9} { R m1 [expr {$x - 0.655}] -3.8 [expr {$x + 0.655}] 3.8; continue }
    if {$c < 8} {
        set y [expr {$c % 2 ? 1.695 : -3.8}]
        R m1 [expr {$x - 0.655}] $y [expr {$x + $rpx + 0.655}] [expr {$y + 2.105}]
    }
}
set x1 [expr {$rbx0 - 3.5 * $rpx}]
set x8 [expr {$rbx0 + 3.5 * $rpx}]
set x0 [expr {$rbx0 - 4.5 * $rpx}]
set x9 [expr {$rbx0 + 4.5 * $rpx}]
R m1 [expr {$x8 - 0.655}] -5.0 [expr {$x8 + 0.655}] -3.8
R m1 [expr {$x0 - 0.655}] -1.0 [expr {$x0 - 0.655 - 1.0}] 1.0
R m1 [expr {$x9 + 0.655}] -1.0 [expr {$x9 + 0.655 + 1.0}] 1.0
RING psd [expr {$x0 - 2.25}] -5.6 [expr {$x9 + 2.25}] 5.0
V1 [expr {$x1 - 0.655}] -3.8 [expr {$x1 + 0.655}] -2.2
V2 [expr {$x1 - 0.655}] -3.8 [expr {$x1 + 0.655}] -2.2
# vss: a bridge down to the bias ring
R m1 36.0 [expr {$YB + 6.6 - $YRB}] 37.0 -5.3
set OX 0.0; set OY 0.0
# rb down to its track
R m3 [expr {$x1 - 0.655}] [expr {$YB - 4.7}] [expr {$x1 + 0.655}] [expr {$YRB - 2.2}]
V2 [expr {$x1 - 0.655}] [expr {$YB - 4.7}] [expr {$x1 + 0.655}] [expr {$YB - 4.1}]
# vdd: a metal3 strap from the loads' rail down to the pfets' n-well ring
R m3 46.0 [expr {$YB + 0.5}] 47.5 [expr {$YRD + $vy2}]
V1 44.8 [expr {$YB + 0.5}] 45.4 [expr {$YB + 1.1}]
R m2 44.8 [expr {$YB + 0.5}] 47.5 [expr {$YB + 1.1}]
V2 46.0 [expr {$YB + 0.5}] 47.5 [expr {$YB + 1.1}]

# ---------------------------------------------------------------- the bank
# Drawn by bank::draw above as cell ctle_bank (204.5 x 93 um, origin at its lower left), centred under
# the core. Its sp and sn buses (metal4) end at its top corners; each is met by a 2 um metal4 wire from
# the foot of the pair's sp or sn column, the two wires mirror images of each other. vss and vdd reach
# the tops of its trunks on metal2 (vss both, vdd the right one); c4..c0 are its metal2 pins on the bottom edge.
bank::draw
load ctle -silent
set OX 0.0; set OY 0.0
PLACE ctle_bank $BX $BY
set btop [expr {$BY + 93.0}]
foreach net {sp sn} {
    lassign [dict get $pcol $net] c1 c2
    V3 $c1 $YM4 $c2 [expr {$YM4 + 2.0}]
    if {$net eq "sp"} {
        R m4 $BX $YM4 $c2 [expr {$YM4 + 2.0}]
        R m4 $BX [expr {$btop - 0.5}] [expr {$BX + 2.5}] [expr {$YM4 + 2.0}]
    } else {
        R m4 $c1 $YM4 [expr {-$BX}] [expr {$YM4 + 2.0}]
        R m4 [expr {-$BX - 2.5}] [expr {$btop - 0.5}] [expr {-$BX}] [expr {$YM4 + 2.0}]
    }
}
# vss: the tails' strap out to the tops of the bank's two vss trunks (metal2, x 3.5..4.5 and 198.8..199.8)
set vs [expr {$YT - 8.6}]
R m2 [expr {$BX + 3.5}] $vs [expr {$BX + 199.8}] [expr {$vs + 2.0}]
R m2 [expr {$BX + 3.5}] [expr {$btop - 6.0}] [expr {$BX + 4.5}] [expr {$vs + 2.0}]
R m2 [expr {$BX + 198.8}] [expr {$btop - 6.0}] [expr {$BX + 199.8}] [expr {$vs + 2.0}]
# vdd: the pfets' strap down and across to the top of the bank's right vdd trunk (metal2, x 197.4..198.4)
set vd [expr {$vs - 1.9}]
R m3 46.0 $vd 47.5 [expr {$YB + 0.5}]
R m3 46.0 $vd [expr {$BX + 198.4}] [expr {$vd + 0.9}]
V2 [expr {$BX + 197.4}] $vd [expr {$BX + 198.4}] [expr {$vd + 0.9}]
R m2 [expr {$BX + 197.4}] [expr {$BY + 75.0}] [expr {$BX + 198.4}] [expr {$vd + 0.9}]
foreach {pin x} {c4 6.5 c3 7.2 c2 26.5 c1 27.2 c0 27.9} {
    R m2 [expr {$BX + $x - 0.15}] $BY [expr {$BX + $x + 0.15}] [expr {$BY + 0.3}]
    PORT $pin m2 [expr {$BX + $x - 0.15}] $BY [expr {$BX + $x + 0.15}] [expr {$BY + 0.3}]
}

# ---------------------------------------------------------------- output
if {![info exists ::env(CTLE_KEEP_OPEN)]} {
    set out [expr {[info exists ::env(CTLE_GDS)] ? $::env(CTLE_GDS) : "ctle.gds"}]
    select top cell
    gds write $out
    quit -noprompt
}
