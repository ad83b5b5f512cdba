# GERCAP amplifier core layout

units microns

# Drawing helpers

proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# One cut between metal k and k+1, with landing pads. The 0.4 um pads meet
# the minimum metal area of Metal2 to Metal5. TopVia1 needs a 0.62 um box
# (0.42 um cut, 0.1 um of Metal5 around it) and 0.42 um of TopMetal1 around
# the cut, so TopMetal1 gets a 1.64 um pad, its minimum width.
proc via {k x y} {
    if {$k < 5} {
        square metal$k $x $y 0.4
        square metal[expr {$k + 1}] $x $y 0.4
        square via$k $x $y 0.2
    } else {
        square metal5 $x $y 1.0
        square metal6 $x $y 1.64
        square via5 $x $y 0.62
    }
}

proc stack {x y low high} {
    for {set k $low} {$k < $high} {incr k} {
        via $k $x $y
    }
}

proc pin {name layer x y} {
    square $layer $x $y 0.4
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name FreeSans 0.5 0 0 0 c $layer
    port make
}

proc range {first last {step 1}} {
    set values {}
    for {set i $first} {$i <= $last} {incr i $step} {
        lappend values $i
    }
    return $values
}

# Place one kit transistor with its guard ring. The generator's w is one
# finger's width. Gate contacts stay on both ends, because with one end
# only the generator puts its ring too close to the gates (pSD.i, pSD.j).
# Returns the source-drain stripe centres, the gate pads and the ring's bars.
proc mos {type name x y w l nf} {
    set parameters [sg13g2::${type}_defaults]
    dict set parameters w $w
    dict set parameters l $l
    dict set parameters nf $nf
    dict set parameters guard 1
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    magic::gencell sg13g2::$type $name {*}$parameters

    select cell $name
    set bounds [box values]
    findlabel $name/D0
    set x0 [lindex [box values] 0]
    set yc [lindex [box values] 1]
    findlabel $name/S1
    set pitch [expr {[lindex [box values] 0] - $x0}]
    set stripes {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend stripes [expr {$x0 + $i * $pitch}]
    }
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        findlabel $name/G$i
        lappend gates [lindex [box values] 0]
    }
    set gate_y [lindex [box values] 1]
    select clear
    return [dict create stripes $stripes gates $gates \
        gate_top $gate_y gate_bottom [expr {2 * $yc - $gate_y}] \
        bottom [expr {[lindex $bounds 1] + 0.46}] top [expr {[lindex $bounds 3] - 0.46}] \
        right [expr {[lindex $bounds 2] - 0.46}]]
}

proc stripe {device index} {
    return [lindex [dict get $device stripes] $index]
}

# Join the listed stripes with a Metal3 strap from x1 to x2
proc strap {device indices y x1 x2} {
    rect metal3 $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    foreach i $indices {
        square via2 [stripe $device $i] $y 0.2
    }
}

# Join the gate pads first to last on Metal2, on both ends. The pads alone
# lack Metal2 area (M2.d). The bar spans from 0.04 um inside the pad
# centres to 0.26 um outside them, so that it keeps 0.21 um from the
# stripes' ends, which stop 0.25 um short of the pad centres. Dummy pads
# get a stub outwards for the same reason, and Metal1 up to the ring.
proc gate_bus {device first last {dummies {}}} {
    set gates [dict get $device gates]
    foreach {y inner outer} [list [dict get $device gate_top] -0.04 0.26 \
            [dict get $device gate_bottom] -0.26 0.04] {
        rect metal2 [expr {[lindex $gates $first] - 0.1}] [expr {$y + $inner}] \
            [expr {[lindex $gates $last] + 0.1}] [expr {$y + $outer}]
        foreach i $dummies {
            set x [lindex $gates $i]
            set side [expr {$i == 0 ? -1 : 1}]
            rect metal2 [expr {$x - 0.14 * $side}] [expr {$y + $inner}] [expr {$x + 0.6 * $side}] [expr {$y + $outer}]
        }
    }
    foreach i $dummies {
        set x [lindex $gates $i]
        rect metal1 [expr {$x - 0.215}] [dict get $device gate_top] [expr {$x + 0.215}] \
            [expr {[dict get $device top] + 0.08}]
    }
}

# Run Metal2 up from one gate across the ring, to height y
proc gate_exit {device index y} {
    set x [lindex [dict get $device gates] $index]
    rect metal2 [expr {$x - 0.1}] [dict get $device gate_top] [expr {$x + 0.1}] $y
    return $x
}

# mf_unit: Mf beside Cf, one orientation for the core and every pole-zero unit
load mf_unit -silent
set mf [mos sg13_lv_pmos mf 0.46 0.46 15 0.3 4]

# place Cf with 0.8 um of Metal5 between its plate and the in island
set parameters [sg13g2::cap_cmim_defaults]
dict set parameters w 25.8
dict set parameters l 25.8
set plate_x 5.7
box values ${plate_x}um 0um ${plate_x}um 0um
magic::gencell sg13g2::cap_cmim cf {*}$parameters

# collect the drains low on Mf and lift them to the top plate (d)
# The stack stands over the ring's side, clear of the stripes' Metal2, and
# the TopMetal1 tab is 2.2 um tall to take the via's 1.64 um pad.
set in_x 4.4
set in_y 2.0
strap $mf {1 3} $in_y 1.3 [expr {$in_x + 0.2}]
stack $in_x $in_y 3 6
rect metal6 3.5 0.8 [expr {$plate_x + 1.0}] 3.0
pin d metal4 $in_x $in_y

# join the sources and the n-well ring, and bring them to the bottom plate (s)
# The ring's via sits 0.1 um outside its bar, so that its Metal1 keeps its
# distance from the outer stripe.
set out_y 13.25
strap $mf {0 2 4} $out_y 0.7 6.6
set ring_x [expr {[dict get $mf right] + 0.1}]
rect metal1 [expr {$ring_x - 0.18}] [expr {$out_y - 0.2}] [expr {$ring_x + 0.2}] [expr {$out_y + 0.2}]
square via1 $ring_x $out_y 0.2
via 2 $ring_x $out_y
stack 6.2 $out_y 3 5
pin s metal5 [expr {$plate_x + 26.0}] 13.5

# join the gates and bring them out above the ring (g)
gate_bus $mf 0 3
set x [gate_exit $mf 1 [expr {[dict get $mf top] + 1.2}]]
pin g metal2 $x [expr {[dict get $mf top] + 1.0}]

# csa_core: NMOS row on the vss rail, PMOS row on the vdd rail above it,
# mf_unit over M1, Rc and Cc at the right, Rs above Rc
load csa_core -silent

# place the NMOS row, every ring's bottom bar on y = 0
# M1 has 32 fingers: the outer two are dummies tied to vss. The rings stand
# about 1.4 um apart to let the Metal3 and Metal4 risers pass between them.
set m1 [mos sg13_lv_nmos m1 0 0 20 0.5 32]
set m4 [mos sg13_lv_nmos m4 31.5 0 10 0.3 6]
set m6 [mos sg13_lv_nmos m6 39 0 10 0.5 10]
set m5 [mos sg13_lv_nmos m5 51 0 20 0.5 15]

# place the PMOS row, rings on y = 29
# The 7 um channel under it carries the x bus on Metal3 and out on Metal5.
set m2 [mos sg13_lv_pmos m2 38 29 10 1 14]
set m3 [mos sg13_lv_pmos m3 60.66 29 10 1 6]

# place Rc, bar contacts off (CntB.h1)
set parameters [sg13g2::rppd_defaults]
dict set parameters w 1
dict set parameters l 1
dict set parameters bar 0
box values 67.5um 17um 67.5um 17um
magic::gencell sg13g2::rppd rc {*}$parameters

# place Rs between Rc and the vdd rail, right of M5
dict set parameters w 4
dict set parameters l 2.04
box values 66.3um 22.18um 66.3um 22.18um
magic::gencell sg13g2::rppd rs {*}$parameters

# place Cc, 45 um square beyond the generator's 30 um default limit
set parameters [sg13g2::cap_cmim_defaults]
dict set parameters w 45
dict set parameters l 45
dict set parameters wmax 45
dict set parameters lmax 45
box values 72um 0um 72um 0um
magic::gencell sg13g2::cap_cmim cc {*}$parameters

# place mf_unit over M1, its drains 4 um above M1's gates
set unit_y 23.5
box values 0um ${unit_y}um 0um ${unit_y}um
getcell mf_unit
identify unit

# draw the supply rails under the rings' bottom bars
rect metal1 -1.2 -1.5 118.2 0
rect metal1 37.5 27.6 70.9 29
pin vss metal1 0.5 -0.75
pin vdd metal1 38.5 28.3

# join the gates, M1's dummies to the ring
gate_bus $m1 1 30 {0 31}
gate_bus $m4 0 5
gate_bus $m6 0 9
gate_bus $m5 0 14
gate_bus $m2 0 13
gate_bus $m3 0 5

# join the sources to the rails
strap $m1 [concat 0 [range 1 31 2] 32] 1.5 -1.0 [expr {[stripe $m1 32] + 0.3}]
rect metal3 -1.0 -0.95 -0.5 1.75
stack -0.75 -0.75 1 3
strap $m6 [range 0 10 2] 1.5 38.1 [expr {[stripe $m6 10] + 0.3}]
rect metal3 38.1 -0.95 38.5 1.75
stack 38.3 -0.75 1 3
strap $m2 [range 0 14 2] 30.6 [expr {[stripe $m2 0] - 0.3}] [expr {[stripe $m2 14] + 0.3}]
strap $m3 [range 0 6 2] 30.6 59.11 [expr {[stripe $m3 6] + 0.3}]
rect metal3 59.11 28.1 59.51 30.85
stack 59.31 28.3 1 3

# route in from M1's gates up to the unit's drain stack
set x [gate_exit $m1 4 22.6]
stack $x 22.4 2 4
rect metal4 4.17 22.2 4.7 [expr {$unit_y + $in_y + 0.2}]
pin in metal4 4.43 23.2

# route d1 from M1 and M4 up to M2
strap $m1 [range 2 30 2] 3.3 [expr {[stripe $m1 2] - 0.3}] 38.05
strap $m4 [range 0 6 2] 3.3 [stripe $m4 0] [stripe $m4 6]
via 3 37.8 3.3
rect metal4 37.55 3.3 38.05 33.5
via 3 37.8 33.5
strap $m2 [range 1 13 2] 33.5 37.55 [expr {[stripe $m2 13] + 0.3}]

# route x from M4 to M5's gates, M3 and Rc
strap $m4 [range 1 5 2] 7.3 [expr {[stripe $m4 1] - 0.3}] 35.8
via 3 35.6 7.3
rect metal4 35.35 7.3 35.85 22.45
via 3 35.6 22.45
rect metal3 35.4 22.2 69 22.7
set x [gate_exit $m5 7 22.6]
via 2 $x 22.45
via 3 63 22.45
rect metal4 62.75 22.45 63.25 33.5
via 3 63 33.5
strap $m3 [range 1 5 2] 33.5 [expr {[stripe $m3 1] - 0.3}] [expr {[stripe $m3 5] + 0.3}]
rect metal3 68.31 19.07 68.81 22.7
via 2 68.56 19.27

# route out from M6 and M5 to the unit's bottom plate on Metal5
strap $m6 [range 1 9 2] 7.3 [expr {[stripe $m6 1] - 0.3}] [expr {[stripe $m5 14] + 0.3}]
strap $m5 [range 0 14 2] 7.3 [stripe $m5 0] [stripe $m5 14]
via 3 49.9 7.3
rect metal4 49.65 7.3 50.15 24.75
via 4 49.9 24.75
rect metal5 32 24 50.2 25.5
pin out metal5 45 24.75

# route M5's drain up to the vdd rail
strap $m5 [range 1 15 2] 14.3 [expr {[stripe $m5 1] - 0.3}] 66.6
via 3 66.35 14.3
rect metal4 66.1 14.3 66.6 28.3
stack 66.35 28.3 1 4

# route M2's source (s2) on Metal5 down to the lower end of Rs, two
# cuts a level for its 0.7 mA
# The stacks stand right of the x bus's end, 0.4 um clear of its Metal3.
foreach x {45.7 46.5} {
    stack $x 30.6 3 5
}
rect metal5 45.4 30.1 70.9 31.1
findlabel rs/R2
set y [lindex [box values] 1]
rect metal5 69.1 [expr {$y - 0.3}] 70.9 31.1
foreach x {69.6 70.4} {
    stack $x $y 2 5
}

# feed the upper end of Rs from the vdd rail
findlabel rs/R1
set y [lindex [box values] 1]
rect metal2 67.2 $y 69.0 28.5
foreach x {67.6 68.4} {
    via 1 $x 28.3
}

# tie the ring of Rs to vss through the ring of Rc
rect metal1 67.85 19.95 68.2 22.3

# tie Rc's ring to vss and lift its lower end to Cc's top plate
rect metal1 68.3 -1.5 68.8 17
stack 68.56 17.71 2 6
rect metal6 67.7 16.7 72.9 18.75

# tie Cc's bottom plate to the vss rail every 10 um
rect metal5 72 -1.5 118.2 0.2
foreach x {74 84 94 104 114} {
    stack $x -0.75 1 5
}

# bring the bias gates out
set x [gate_exit $m4 2 13]
pin vcas metal2 $x 12.8
set x [gate_exit $m6 4 13]
pin vbn6 metal2 $x 12.8
set x [gate_exit $m2 3 42.5]
pin vbp2 metal2 $x 42.3
set x [gate_exit $m3 3 42.5]
pin vbp3 metal2 $x 42.3

# bring vgf from the unit's gate to the top edge
findlabel unit/g
set x [lindex [box values] 0]
set y [lindex [box values] 1]
rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] 50.5
pin vgf metal2 $x 50.3

# write both cells
load mf_unit
gds write build/layout/mf_unit.gds
load csa_core
gds write build/layout/csa_core.gds
quit -noprompt
