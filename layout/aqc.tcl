# Balqua anode AQC, drawn as rows of shared-diffusion strips, written to build/layout/aqc.gds

drc off
snap internal
load aqc
source layout/draw.tcl

# Devices, as strips placed at x in a row, where n tokens and p tokens share
# columns. A node is a net, "." or ":" for a shared node without contact (0.3
# or 0.5 um, the wider one where the two widths differ) or "-" for no
# diffusion; a gate is {net w l} or "-". Gates of one net on both sides share
# one poly with its contact in the gap.
set strips {
    anode 0 a {QG {LATCH 3 0.5} VSS {RG 3 0.5} A - A {NB 2.5 5} VSS - VSS {A 4 0.5} . {VDD 4 0.5} SN}
    {QG {LATCH 3 0.5} VQ {QG 5 0.5} A {QG 5 0.5} VQ - - - - - - - -}
    outputs 14.2 a {START {LATCH_N 1 0.5} VSS {LATCH_N 1.25 0.5} LATCH {LATCH_N 1.25 0.5} VSS {LATCH_N 0.6 0.5} OUT}
    {START {LATCH_N 2 0.5} VDD {LATCH_N 1.5 0.5} LATCH {LATCH_N 1.5 0.5} VDD {LATCH_N 1.2 0.5} OUT}
    latch +0.4 a {SENSED {LATCH_N 1 0.5} . {SN 1 0.5} VSS {SENSED 1.5 0.5} LATCH_STACK {FLAG_N 1.5 0.5} LATCH_N}
    {VDD {LATCH_N 0.42 0.5} SENSED {SN 0.6 0.5} VDD {SENSED 1.5 0.5} LATCH_N {FLAG_N 1.5 0.5} VDD}
    clamp +0.4 a {LATCH_STACK {FLAG 0.42 0.5} VSS}
    {- - -}
    flag +0.4 a {VSS {CLEAR 1.2 0.5} FLAG {FLAG_N 0.84 0.5} VSS}
    {VDD {CLEAR 0.84 0.5} . {FLAG_N 0.84 0.5} FLAG}
    flag_n +0.4 a {DONE_N {DONE 0.42 0.5} VSS {DONE 1 0.5} FLAG_N {FLAG 0.42 0.5} VSS}
    {DONE_N {DONE 0.84 0.5} VDD {DONE 0.84 0.5} . {FLAG 0.84 0.5} FLAG_N}
    time1 +0.4 a {TIME1 {FLAG 1 0.5} : {VQ 0.42 3} VSS {FLAG_N 0.42 0.5} TIME2 {TIME1 0.42 4} VSS}
    {TIME1 {FLAG 0.42 0.5} VDD - - - VDD {TIME1 1.5 0.5} TIME2}
    rg_n 14.2 b {RG_N {QG 0.42 0.5} . {FLAG 0.42 0.5} . {TIME3 0.42 0.5} VSS}
    {- - RG_N {FLAG 1 0.5} VDD {TIME3 1 0.5} RG_N}
    reset +0.4 b {RG {RG_N 0.42 0.6} VSS - VSS {RG 0.84 1} VSS - -}
    {RG {RG_N 1.5 0.5} VDD {TIME3 0.5 0.5} SN {VSS 0.42 7.5} . {LATCH 0.42 0.5} VDD}
    clear +0.4 b {VSS {TIME3 0.42 0.5} CLEAR {FLAG_N 0.42 0.5} VSS}
    {VDD {TIME3 0.42 0.5} . {VSS 0.42 3} CLEAR}
    time3 +0.4 b {TIME3 {VQ 0.42 0.75} . {TIME2 0.42 0.5} VSS {DONE_N 0.42 0.5} LSP {TIME2 1 0.5} VSS}
    {TIME3 {VSS 0.42 1} : {TIME2 0.84 0.5} VDD {DONE_N 2 0.5} . {TIME2 2 0.5} LSP}
}

# Rows: the n and p edges that face the gap, the direction from n to p, and
# the n-side and p-side rails. The quench devices have their own VQ rail.
set rows {a {4.6 6.2 1 0.0 9.1} b {14.2 12.6 -1 15.8 9.1}}
set anode_rail 11.7

# Straps on metal2: net, height, and the strips (or one side of a strip) whose
# terminals of that net it joins; a number is where a jump lands
set straps {
    QG 5.87 {anode 12.3}                TIME2 5.75 {time1 37.3}
    LATCH 5.4 {anode outputs 16.5}      FLAG 5.4 {22.5 clamp flag flag_n time1}
    LATCH_N 5.75 {latch.n latch.p}      NB 4.93 {5.1 anode 5.6}
    A 4.3 {anode}                       LATCH_N 4.3 {outputs latch.g latch.n}
    DONE 4.3 {flag_n}                   TIME1 4.3 {time1}
    SN 3.85 {anode latch 20.1}          RG 3.4 {anode 13.0}
    SENSED 3.4 {latch}                  VQ 2.95 {3.8 time1 33.1}
    LATCH_STACK 2.5 {latch clamp}       FLAG_N 6.5 {latch.g flag.g flag_n time1 32.2}
    CLEAR 6.95 {flag 34.0}              DONE_N 7.4 {flag_n 40.7}
    OUT 7.0 {outputs 18.1}              START 7.85 {14.0 outputs}
    VDD 9.1 {anode.g outputs.p}         VQ 11.7 {2.2 3.8}
    QG 13.4 {12.3 rg_n}                 TIME2 13.4 {time3 37.3}
    DONE_N 13.87 {time3 40.7}           RG 13.87 {13.0 reset}
    FLAG_N 13.87 {32.2 clear}           LATCH 12.93 {16.5 reset}
    RG_N 12.3 {rg_n reset}              SN 12.3 {20.1 reset}
    CLEAR 12.3 {34.0 clear}             LSP 12.3 {time3}
    FLAG 11.85 {rg_n 22.5}              VSS 11.85 {reset.g clear.g time3.g edge}
    TIME3 11.4 {rg_n reset clear time3} VQ 14.95 {33.1 time3}
}

# Jumps on metal3 between the two rows: net, x and the two strap heights
set jumps {
    VQ 3.8 11.7 2.95       QG 12.3 5.87 13.4       RG 13.0 3.4 13.87
    LATCH 16.5 5.4 12.93   SN 20.1 3.85 12.3       FLAG 22.5 5.4 11.85
    FLAG_N 32.2 6.5 13.87  VQ 33.1 2.95 14.95      CLEAR 34.0 6.95 12.3
    TIME2 37.3 5.75 13.4   DONE_N 40.7 7.4 13.87
}

# Labels on the left end of a strap (net and height) or on a rail (x y), with
# the port index
set labels {
    A 4.3 1  DONE 4.3 2  START 7.85 3  LSP 12.3 4  OUT 7.0 5  NB 4.93 6
    VQ {1.8 11.7} 7  VDD {20.0 9.1} 8  VSS {5.0 0.0} 9
    FLAG 11.85 0  QG 13.4 0  RG 3.4 0  SN 3.85 0
}

# metal1 column of a terminal
proc column {net x y1 y2} {
    rect metal1 [expr {$x - 0.13}] [expr {min($y1, $y2)}] [expr {$x + 0.13}] [expr {max($y1, $y2)}]
}

# strips, column by column
set terms {}
foreach {strip x rowname ntokens ptokens} $strips {
    lassign [dict get $rows $rowname] ny py dir nrail prail
    if {[string index $x 0] eq "+"} { set x [expr {$last_end($rowname) + [string range $x 1 end]}] }
    set centres {}
    foreach nt $ntokens pt $ptokens k [lsearch -all $ntokens *] {
        set w [expr {$k % 2 ? 0.5 : 0.3}]
        foreach t [list $nt $pt] {
            if {$k % 2 && $t ne "-"} { set w [expr {max($w, [lindex $t 2])}] }
            if {$k % 2 == 0} { set w [expr {max($w, $t eq ":" ? 0.5 : ($t in {. -} ? 0.3 : 0.34))}] }
        }
        lappend centres [expr {$x + $w / 2.0}]
        set x [expr {$x + $w}]
    }
    set last_end($rowname) $x
    foreach side {n p} tokens [list $ntokens $ptokens] edge [list $ny $py] sign [list [expr {-$dir}] $dir] {
        set last [expr {[llength $tokens] - 1}]
        set box($strip,$side) {}
        for {set k 0} {$k <= $last} {incr k} {
            set t [lindex $tokens $k]
            set xc [lindex $centres $k]
            if {$t in {- . :}} continue
            if {$k % 2} {
                # gate: diffusion 0.25 past the poly or to the end of the strip
                lassign $t net w l
                set x1 [expr {min([lindex $centres $k-1], $xc - $l / 2.0 - 0.25)}]
                set x2 [expr {max([lindex $centres $k+1], $xc + $l / 2.0 + 0.25)}]
                if {$k == 1 || [lindex $tokens $k-2] eq "-"} { set x1 [expr {[lindex $centres $k-1] - 0.145}] }
                if {$k == $last - 1 || [lindex $tokens $k+2] eq "-"} { set x2 [expr {[lindex $centres $k+1] + 0.145}] }
                set far [expr {$edge + $sign * $w}]
                rect mv${side}diff $x1 [expr {min($edge, $far)}] $x2 [expr {max($edge, $far)}]
                lappend box($strip,$side) $x1 $x2 $edge $far
                set shared [expr {[lindex [expr {$side eq "n" ? $ptokens : $ntokens}] $k 0] eq $net}]
                set gy [expr {$shared ? ($ny + $py) / 2.0 : $edge - $sign * 0.33}]
                set tip [expr {$far + $sign * 0.13}]
                rect poly [expr {$xc - $l / 2.0}] [expr {min($tip, $gy)}] [expr {$xc + $l / 2.0}] [expr {max($tip, $gy)}]
                if {$shared && $side eq "p"} continue
                around poly $xc $gy [expr {max($l / 2.0, 0.135)}] 0.165
                around polycont $xc $gy 0.085 0.085
                around locali $xc $gy 0.085 0.18
                around viali $xc $gy 0.085 0.085
                column $net $xc [expr {$gy - 0.2}] [expr {$gy + 0.2}]
                lappend terms [list $net $xc $gy $gy $strip g]
                continue
            }

            # node: contacts over the narrower neighbour; power nodes run to their rail
            set w 100
            foreach j [list [expr {$k - 1}] [expr {$k + 1}]] {
                if {$j >= 0 && $j <= $last && [lindex $tokens $j] ne "-"} { set w [expr {min($w, [lindex $tokens $j 1])}] }
            }
            set y1 [expr {min($edge + $sign * 0.06, $edge + $sign * ($w - 0.06))}]
            set y2 [expr {max($edge + $sign * 0.06, $edge + $sign * ($w - 0.06))}]
            rect mv${side}diffc [expr {$xc - 0.085}] $y1 [expr {$xc + 0.085}] $y2
            rect locali [expr {$xc - 0.085}] [expr {$y1 - 0.08}] [expr {$xc + 0.085}] [expr {$y2 + 0.08}]
            rect viali [expr {$xc - 0.085}] $y1 [expr {$xc + 0.085}] $y2
            set rail [expr {$side eq "n" ? $nrail : ($strip eq "anode" ? $anode_rail : $prail)}]
            set ylo [expr {$t in {VSS VDD VQ} ? min($y1 - 0.06, $rail) : $y1 - 0.06}]
            set yhi [expr {$t in {VSS VDD VQ} ? max($y2 + 0.06, $rail) : $y2 + 0.06}]
            column $t $xc $ylo $yhi
            lappend terms [list $t $xc [expr {$y1 - 0.06}] [expr {$y2 + 0.06}] $strip $side]
            if {$side eq "p" && [lindex $ntokens $k] eq $t} { column $t $xc $ny $py }
        }
    }
}

# bounding box of one side of some strips
proc span {names side} {
    set xs {}
    set ys {}
    foreach name $names { foreach {x1 x2 y1 y2} $::box($name,$side) { lappend xs $x1 $x2; lappend ys $y1 $y2 } }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

# tap strip under its rail, a contact every 1.5 um or less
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
    set h [expr {$length / 2.0 + ($v ? 0.25 : -0.08)}]
    around locali $xm $ym [expr {$v ? 0.085 : $h}] [expr {$v ? $h : 0.085}]
    around metal1 $xm $ym [expr {$v ? 0.2 : $h - 0.02}] [expr {$v ? $h : 0.2}]
}

# wells, taps and the VSS ring around the anode devices
lassign [span anode p] qx1 qy1 qx2 qy2
lassign [span {outputs latch clamp flag flag_n time1 rg_n reset clear time3} p] vx1 vy1 vx2 vy2
lassign [span anode n] ax1 ay1 ax2 ay2
set right [expr {$vx2 + 1.1}]
set rx1 [expr {min($ax1, $qx1) - 1.25}]
set rx2 [expr {$ax2 + 0.82}]
set ry2 [expr {$anode_rail + 1.45}]
rect nwell [expr {$qx1 - 0.33}] [expr {$qy1 - 0.33}] [expr {$qx2 + 0.33}] [expr {$anode_rail + 0.56}]
rect nwell [expr {$vx1 - 0.33}] [expr {$vy1 - 0.33}] [expr {$vx2 + 0.33}] [expr {$vy2 + 0.33}]
tap n $qx1 [expr {$anode_rail - 0.225}] $qx2 [expr {$anode_rail + 0.225}]
tap n $vx1 8.875 $vx2 9.325
tap p $rx1 -0.225 [expr {$right + 0.225}] 0.225
tap p $rx1 0.225 [expr {$rx1 + 0.45}] [expr {$ry2 - 0.45}]
tap p $rx1 [expr {$ry2 - 0.45}] $rx2 $ry2
tap p [expr {$rx2 - 0.45}] 0.225 $rx2 [expr {$ry2 - 0.45}]
tap p [expr {$vx1 - 0.6}] 15.575 [expr {$right + 0.225}] 16.025
tap p [expr {$right - 0.225}] 0.225 [expr {$right + 0.225}] 15.575

# straps, with a via on each terminal they join, and the jumps between them
lappend terms [list VQ 2.2 $anode_rail $anode_rail rail p] [list VSS $right 11.85 11.85 rail p]
set spans {}
foreach {net y refs} $straps {
    set xs {}
    foreach ref [string map [list edge $right] $refs] {
        set rail [string is double $ref]
        if {$rail} { lappend xs $ref }
        lassign [split [expr {$rail ? "rail" : $ref}] .] name part
        foreach t $terms {
            lassign $t tnet tx ylo yhi tstrip tside
            if {$tnet ne $net || $tstrip ne $name || $part ni [list "" $tside] || ($rail && abs($tx - $ref) > 0.02)} continue
            lappend xs $tx
            if {$y < $ylo - 0.05 || $y > $yhi + 0.05} { column $net $tx $y [expr {$y < $ylo ? $ylo : $yhi}] }
            around via1 $tx $y 0.13 0.13
            around metal1 $tx $y 0.13 0.16
        }
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.17}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.17}]
    rect metal2 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
    lappend spans [list $net $y $x1 $x2]
}
foreach {net x y1 y2} $jumps {
    rect metal3 [expr {$x - 0.17}] [expr {min($y1, $y2) - 0.17}] [expr {$x + 0.17}] [expr {max($y1, $y2) + 0.17}]
    foreach y [list $y1 $y2] { around metal2 $x $y 0.185 0.14; around via2 $x $y 0.14 0.14 }
}

# labels
foreach {net at index} $labels {
    lassign [expr {[llength $at] == 2 ? [concat $at metal1] : [list [expr {[lindex [lsearch -inline -index 1 -real [lsearch -all -inline -index 0 $spans $net] $at] 2] + 0.2}] $at metal2]}] x y layer
    box ${x}um ${y}um ${x}um ${y}um
    label $net FreeSans 0.2um 0 0 0 c $layer
    if {$index > 0} { port $net make $index }
}

select top cell
drc check
drc catchup
puts "aqc: [drc list count total] DRC errors"
puts [drc listall why]
file mkdir build/layout
gds write build/layout/aqc.gds
quit -noprompt
