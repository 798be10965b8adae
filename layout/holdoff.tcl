# Balqua hold-off timer, drawn as shared-diffusion strips into build/layout/holdoff.gds

drc off
snap internal
load holdoff
source layout/draw.tcl

# Strips: name, left x, bottom edge y, n or p, then node gate node ... where a
# gate is {net w l} or "-" for a break in the diffusion. Devices rise from the
# edge and have their gate contact 0.33 below it.
# The diode and the 14 mirror units are three rows point-symmetric about the
# middle row, with one dummy at each end of the array and IBIAS_CAP beside
# the diode. The code capacitors are one strip (2 1 0 2 2 C0 1 2), each group
# with its centroid in the middle, beside their selects.
set strips {
    row1 0 1.1 n {VSS {VSS 5 5} VSS {NB 5 5} DRAIN_A {NB 5 5} VSS - CAS {NB 5 5} SOURCE_B {NB 5 5} CAS - DRAIN_A {NB 5 5} VSS}
    row2 0 7.0 n {DRAIN_A {NB 5 5} VSS {NB 5 5} DRAIN_A - NB {NB 5 5} VSS {IBIAS 5 5} VSS {NB 5 5} DRAIN_A {NB 5 5} VSS}
    row3 0 12.9 n {DRAIN_A {NB 5 5} VSS - CAS {NB 5 5} SOURCE_B {NB 5 5} CAS - VSS {NB 5 5} DRAIN_A {NB 5 5} VSS {VSS 5 5} VSS}
    nbcap 0 18.85 n {VSS {NB 5 10} BLEED {NB 5 10} CAS}
    mirror 22.0 18.85 n {RAMP {IBIAS 4 0.5} CAS {START 2 0.5} DRAIN_A {START_N 0.42 1} VSS {START 1 0.5} SOURCE_B {START_N 0.42 1} CAS {IBIAS 4 0.5} RAMP}
    bias 29.2 18.85 n {IBIAS {IBIAS 0.42 0.5} NB}
    code 0 25.7 n {HO0_N {HO0 2 0.5} VSS {HO0_N 2 1} VSS {HO1_N 2 1} VSS {HO1 2 0.5} HO1_N - HO2_N {HO2 2 0.5} VSS {HO2_N 2 1} VSS {START 0.42 0.5} START_N}
    trip 9.5 25.7 n {TRIP_FOOT {START_N 0.42 0.5} VSS {TRIP_N 0.42 0.5} TRIP_FOOT {RAMP 2 0.5} TRIP - TRIP_N {TRIP 2 0.5} VSS {TRIP_N 1 0.5} DONE}
    logic 17.5 25.7 p {HO0_N {HO0 2 0.5} VDD {HO1 2 0.5} HO1_N - HO2_N {HO2 2 0.5} VDD {TRIP_N 2 0.5} DONE - TRIP_N {TRIP 0.42 0.5} VDD {START 0.84 0.5} START_N}
    units 0 33.0 n {VSS {UNIT2 2.5 2} VSS {UNIT1 2.5 2} VSS {UNIT0 2.5 2} VSS {UNIT2 2.5 2} VSS {UNIT2 2.5 2} VSS {RAMP 1.7 1.35} VSS {UNIT1 2.5 2} VSS {UNIT2 2.5 2} VSS}
    select 20.6 33.0 p {TRIP {RAMP 2 0.5} VQ {HO1 0.42 0.5} UNIT1 {HO1_N 2 0.5} RAMP {HO2_N 2 0.5} UNIT2 {HO2 0.42 0.5} VQ {START 1.7 0.5} RAMP {HO0_N 1 0.5} UNIT0 {HO0 0.42 0.5} VQ {START 1.7 0.5} RAMP {HO2_N 2 0.5} UNIT2}
}

# Straps on metal2: net, height and what it joins, that is strips (all their
# terminals of the net), an x it must reach, or @x for a via onto a metal1
# rail there. Terminals off the strap's height get a metal1 column to it.
# Between the logic rows, columns rise from below and drop from above on the
# same tracks, so the track order keeps each column clear of a different
# net's column at the same x.
set straps {
    NB 0.77 {row1 15.0}             VSS 1.6 {@-0.675 row1 @34.725}
    DRAIN_A 2.5 {row1 21.5}         CAS 3.4 {row1 20.7}
    SOURCE_B 4.3 {row1 19.9}
    NB 6.67 {row2 15.0}             VSS 7.5 {@-0.675 row2 @34.725}
    DRAIN_A 8.4 {row2 21.5}         IBIAS 9.3 {row2 19.1}
    NB 12.57 {row3 15.0}            VSS 13.4 {@-0.675 row3 @34.725}
    DRAIN_A 14.3 {row3 21.5}        CAS 15.2 {row3 20.7}
    SOURCE_B 16.1 {row3 19.9}
    NB 18.52 {nbcap bias 15.0}      START 19.35 {mirror 23.1}
    START_N 19.81 {mirror 23.9}     DRAIN_A 20.27 {mirror 21.5}
    SOURCE_B 20.73 {19.9 mirror}    CAS 21.19 {20.7 nbcap mirror}
    IBIAS 21.65 {19.1 mirror bias}  RAMP 22.11 {22.3 mirror}
    TRIP_N 26.25 {trip logic}       TRIP_FOOT 26.7 {trip}
    VDD 26.7 {@16.9 logic @25.16}   DONE 27.15 {trip logic}
    START_N 28.0 {code trip logic 23.9}
    HO2 28.46 {code logic select}   TRIP 28.92 {trip logic select}
    HO1_N 29.38 {code logic select} START 29.84 {code logic select 23.1}
    HO2_N 30.3 {code logic select}  RAMP 30.76 {trip 22.3}
    HO1 31.22 {code logic select}   HO0 31.68 {code logic select}
    HO0_N 32.14 {code logic select}
    UNIT2 33.5 {units select}       UNIT1 33.96 {units select}
    UNIT0 34.42 {units select}      RAMP 34.88 {units select 22.3}
}

# Metal1 drops of supply nodes onto their tap rails
set drops {
    VSS 24.6 {nbcap mirror code trip}   VSS 36.925 {units}   VQ 35.575 {select}
}

# Jumps on metal3: net, x and the strap heights it joins
set jumps {
    NB 15.0 {0.77 6.67 12.57 18.52}     IBIAS 19.1 {9.3 21.65}
    SOURCE_B 19.9 {4.3 16.1 20.73}      CAS 20.7 {3.4 15.2 21.19}
    DRAIN_A 21.5 {2.5 8.4 14.3 20.27}   RAMP 22.3 {22.11 30.76 34.88}
    START 23.1 {19.35 29.84}            START_N 23.9 {19.81 28.0}
}

# Ports in the schematic's order, on the left end of a strap (net and height)
# or on a rail (x y)
set ports {
    START 29.84  DONE 27.15  HO2 28.46  HO1 31.22  HO0 31.68  IBIAS 21.65  NB 18.52
    VQ {21.0 35.575}  VDD 26.7  VSS {-0.675 12.0}
}

proc column {x y1 y2} {
    rect metal1 [expr {$x - 0.13}] [expr {min($y1, $y2)}] [expr {$x + 0.13}] [expr {max($y1, $y2)}]
}

# Strips, token by token
set terms {}
foreach {strip x edge side tokens} $strips {
    set centres {}
    foreach token $tokens k [lsearch -all $tokens *] {
        set w [expr {$k % 2 ? ($token eq "-" ? 0.5 : [lindex $token 2]) : 0.34}]
        lappend centres [expr {$x + $w / 2.0}]
        set x [expr {$x + $w}]
    }
    set last [expr {[llength $tokens] - 1}]
    set box($strip) [list [expr {[lindex $centres 0] - 0.145}] $edge [expr {[lindex $centres end] + 0.145}] $edge]
    for {set k 0} {$k <= $last} {incr k} {
        set t [lindex $tokens $k]
        set xc [lindex $centres $k]
        if {$k % 2} {
            if {$t eq "-"} continue

            # gate: diffusion 0.25 past the poly, contact below the edge
            lassign $t net w l
            set x1 [expr {min([lindex $centres $k-1], $xc - $l / 2.0 - 0.25)}]
            set x2 [expr {max([lindex $centres $k+1], $xc + $l / 2.0 + 0.25)}]
            if {$k == 1 || [lindex $tokens $k-2] eq "-"} { set x1 [expr {[lindex $centres $k-1] - 0.145}] }
            if {$k == $last - 1 || [lindex $tokens $k+2] eq "-"} { set x2 [expr {[lindex $centres $k+1] + 0.145}] }
            rect mv${side}diff $x1 $edge $x2 [expr {$edge + $w}]
            lset box($strip) 3 [expr {max([lindex $box($strip) 3], $edge + $w)}]
            set gy [expr {$edge - 0.33}]
            rect poly [expr {$xc - $l / 2.0}] $gy [expr {$xc + $l / 2.0}] [expr {$edge + $w + 0.13}]
            around poly $xc $gy [expr {max($l / 2.0, 0.135)}] 0.165
            around polycont $xc $gy 0.085 0.085
            around locali $xc $gy 0.085 0.18
            around viali $xc $gy 0.085 0.085
            column $xc [expr {$gy - 0.2}] [expr {$gy + 0.2}]
            lappend terms [list $net $xc $gy $gy $strip g]
            continue
        }

        # node: contact over the narrower neighbour
        set w 100
        foreach j [list [expr {$k - 1}] [expr {$k + 1}]] {
            if {$j >= 0 && $j <= $last && [lindex $tokens $j] ne "-"} { set w [expr {min($w, [lindex $tokens $j 1])}] }
        }
        set y1 [expr {$edge + 0.06}]
        set y2 [expr {$edge + $w - 0.06}]
        rect mv${side}diffc [expr {$xc - 0.085}] $y1 [expr {$xc + 0.085}] $y2
        rect locali [expr {$xc - 0.085}] [expr {$y1 - 0.08}] [expr {$xc + 0.085}] [expr {$y2 + 0.08}]
        rect viali [expr {$xc - 0.085}] $y1 [expr {$xc + 0.085}] $y2
        column $xc $edge [expr {$edge + $w}]
        lappend terms [list $t $xc $edge [expr {$edge + $w}] $strip n]
    }
}

# Tap strip under its rail, a contact every 1.5 um or less
proc tap {kind x1 y1 x2 y2} {
    rect mv${kind}subdiff $x1 $y1 $x2 $y2
    set v [expr {$y2 - $y1 > $x2 - $x1}]
    set length [expr {$v ? $y2 - $y1 : $x2 - $x1}]
    set count [expr {int(($length - 0.5) / 1.5) + 2}]
    set xm [expr {($x1 + $x2) / 2.0}]
    set ym [expr {($y1 + $y2) / 2.0}]
    for {set i 0} {$i < $count} {incr i} {
        set t [expr {($v ? $y1 : $x1) + 0.25 + $i * ($length - 0.5) / ($count - 1)}]
        around mv${kind}subdiffcont [expr {$v ? $xm : $t}] [expr {$v ? $t : $ym}] 0.085 0.085
        around viali [expr {$v ? $xm : $t}] [expr {$v ? $t : $ym}] 0.085 0.085
    }
    set h [expr {$length / 2.0 - 0.08}]
    around locali $xm $ym [expr {$v ? 0.085 : $h}] [expr {$v ? $h : 0.085}]
    around metal1 $xm $ym [expr {$v ? 0.2 : $h + 0.08}] [expr {$v ? $h + 0.08 : 0.2}]
}

# VSS ring, with a tap row between the matched devices and the logic, and
# the two wells with their taps
set left -0.9
set right 34.95
set top 37.15
tap p $left -0.225 $right 0.225
tap p $left 24.375 $right 24.825
tap p $left [expr {$top - 0.45}] $right $top
foreach {y1 y2} [list 0.225 24.375 24.825 [expr {$top - 0.45}]] {
    tap p $left $y1 [expr {$left + 0.45}] $y2
    tap p [expr {$right - 0.45}] $y1 $right $y2
}
foreach x [list [expr {$left + 0.225}] [expr {$right - 0.225}]] { rect metal1 [expr {$x - 0.2}] -0.2 [expr {$x + 0.2}] [expr {$top - 0.025}] }
lassign $box(logic) x1 y1 x2 y2
tap n 16.675 $y1 17.125 $y2
tap n 24.935 $y1 25.385 $y2
rect nwell 16.345 [expr {$y1 - 0.33}] 25.715 [expr {$y2 + 0.33}]
lassign $box(select) x1 y1 x2 y2
tap n $x1 35.35 $x2 35.8
rect nwell [expr {$x1 - 0.33}] [expr {$y1 - 0.33}] [expr {$x2 + 0.33}] 36.13

# Drops, straps and jumps
foreach {net y strips_of} $drops {
    foreach t $terms {
        lassign $t tnet tx ylo yhi tstrip kind
        if {$tnet eq $net && $kind eq "n" && $tstrip in $strips_of} { column $tx $y [expr {$y < $ylo ? $ylo : $yhi}] }
    }
}
foreach {net y refs} $straps {
    set xs {}
    foreach ref $refs {
        if {[string is double $ref]} { lappend xs $ref; continue }
        if {[string index $ref 0] eq "@"} {
            set x [string range $ref 1 end]
            lappend xs $x
            around via1 $x $y 0.13 0.13
            continue
        }
        foreach t $terms {
            lassign $t tnet tx ylo yhi tstrip
            if {$tnet ne $net || $tstrip ne $ref} continue
            lappend xs $tx
            if {$y < $ylo - 0.05 || $y > $yhi + 0.05} { column $tx $y [expr {$y < $ylo ? $ylo : $yhi}] }
            around via1 $tx $y 0.13 0.13
            around metal1 $tx $y 0.13 0.16
        }
    }
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.17}] [expr {$y - 0.13}] [expr {[tcl::mathfunc::max {*}$xs] + 0.17}] [expr {$y + 0.13}]
}
foreach {net x ys} $jumps {
    rect metal3 [expr {$x - 0.17}] [expr {[tcl::mathfunc::min {*}$ys] - 0.17}] [expr {$x + 0.17}] [expr {[tcl::mathfunc::max {*}$ys] + 0.17}]
    foreach y $ys { around metal2 $x $y 0.185 0.14; around via2 $x $y 0.14 0.14 }
}

# Ports
set index 1
foreach {net at} $ports {
    if {[llength $at] == 2} {
        lassign $at x y
        set layer metal1
    } else {
        set y $at
        set x 1000
        foreach {snet sy refs} $straps {
            if {$snet ne $net || abs($sy - $y) > 0.01} continue
            foreach t $terms {
                lassign $t tnet tx
                if {$tnet eq $net && [lindex $t 4] in $refs} { set x [expr {min($x, $tx)}] }
            }
            foreach r $refs { if {[string is double $r]} { set x [expr {min($x, $r)}] } }
        }
        set layer metal2
    }
    box ${x}um ${y}um ${x}um ${y}um
    label $net FreeSans 0.2um 0 0 0 c $layer
    port $net make $index
    incr index
}

# Checks and output
select top cell
drc check
drc catchup
puts "holdoff: [drc list count total] DRC errors"
puts [drc listall why]
file mkdir build/layout
gds write build/layout/holdoff.gds
quit -noprompt
