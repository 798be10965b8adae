# Balqua anode AQC, drawn as rows of shared-diffusion strips, written to build/layout/aqc.gds

drc off
snap internal
load aqc
source layout/draw.tcl

# Devices, as strips placed at x in a row: n tokens and p tokens share columns.
# A node is a net, "." for a shared node without contact or "-" for no
# diffusion; a gate is {net w l} or "-". Gates of one net on both sides share
# one poly.
set strips {
    anode 0 a
    {QG {LATCH 3 0.5} VSS {RG 3 0.5} A - A {NB 2.5 5} VSS - VSS {A 4 0.5} . {VDD 4 0.5} SN}
    {QG {LATCH 3 0.5} VQ {QG 5 0.5} A {QG 5 0.5} VQ - - - - - - - -}

    outputs 14.2 a
    {START {LATCH_N 1 0.5} VSS {LATCH_N 1.25 0.5} LATCH {LATCH_N 1.25 0.5} VSS {LATCH_N 0.6 0.5} OUT}
    {START {LATCH_N 2 0.5} VDD {LATCH_N 1.5 0.5} LATCH {LATCH_N 1.5 0.5} VDD {LATCH_N 1.2 0.5} OUT}
    latch +0.4 a
    {SENSED {LATCH_N 1 0.5} . {SN 1 0.5} VSS {SENSED 1.5 0.5} LATCH_STACK {FLAG_N 1.5 0.5} LATCH_N}
    {VDD {LATCH_N 0.42 0.5} SENSED {SN 0.6 0.5} VDD {SENSED 1.5 0.5} LATCH_N {FLAG_N 1.5 0.5} VDD}
    clamp +0.4 a
    {LATCH_STACK {FLAG 0.42 0.5} VSS}
    {- - -}
    flag +0.4 a
    {VSS {CLEAR 1.2 0.5} FLAG {FLAG_N 0.84 0.5} VSS}
    {VDD {CLEAR 0.84 0.5} . {FLAG_N 0.84 0.5} FLAG}
    flag_n +0.4 a
    {DONE_N {DONE 0.42 0.5} VSS {DONE 1 0.5} FLAG_N {FLAG 0.42 0.5} VSS}
    {DONE_N {DONE 0.84 0.5} VDD {DONE 0.84 0.5} . {FLAG 0.84 0.5} FLAG_N}
    time1 +0.4 a
    {TIME1 {FLAG 1 0.5} . {VQ 0.42 3} VSS {TIME1 1 1.5} VSS {FLAG_N 0.42 0.5} TIME2}
    {TIME1 {FLAG 0.42 0.5} VDD - VDD {TIME1 1.5 0.5} TIME2 - -}

    rg_n 14.2 b
    {RG_N {QG 0.42 0.65} . {FLAG 0.42 0.65} . {TIME3 0.42 0.65} VSS}
    {- - RG_N {FLAG 1 0.5} VDD {TIME3 1 0.5} RG_N}
    reset +0.4 b
    {RG {RG_N 0.42 0.6} VSS - VSS {RG 0.84 1} VSS - - - -}
    {RG {RG_N 1.2 0.5} VDD {TIME3 0.6 0.5} . {RG 0.6 0.5} SN {LATCH 0.42 0.5} . {VSS 0.42 7.5} VDD}
    clear +0.4 b
    {- - VSS {FLAG_N 0.42 0.5} CLEAR}
    {VDD {TIME3 0.42 0.5} . {VSS 0.42 3} CLEAR}
    time3 +0.4 b
    {TIME3 {VQ 0.42 1.3} . {TIME2 0.42 0.5} VSS {TIME2 1 0.5} LSP {DONE_N 0.42 0.5} VSS}
    {TIME3 {VSS 0.42 1} . {TIME2 0.84 0.5} VDD {TIME2 2 0.5} . {DONE_N 2 0.5} LSP}
}

# Rows: the n and p edges that face the gap between them, the direction from
# n to p, the n-side rail and the p-side rail, each at its centre.
set rows {
    a 4.6 6.2 1 0.0 9.1
    b 14.2 12.6 -1 15.8 9.1
}
set anode_rail 11.7

# Straps on metal2: net, height and the x of each terminal it joins (or of a
# jump that lands on it)
set straps {
    QG 5.87 {anode 12.3}
    TIME2 5.87 {time1 37.3}
    LATCH 5.4 {anode outputs 16.5}
    FLAG 5.4 {22.5 clamp flag flag_n time1}
    LATCH_N 5.75 {latch.n latch.p}
    NB 4.93 {5.1 anode 5.6}
    A 4.3 {anode}
    LATCH_N 4.3 {outputs latch.g latch.n}
    DONE 4.3 {flag_n}
    TIME1 4.3 {time1}
    SN 3.85 {anode latch 20.1}
    RG 3.4 {anode 13.0}
    SENSED 3.4 {latch}
    VQ 2.95 {3.8 time1 33.1}
    LATCH_STACK 2.5 {latch clamp}
    FLAG_N 6.5 {latch.g flag.g flag_n time1 32.2}
    CLEAR 6.95 {flag 34.0}
    DONE_N 7.4 {flag_n 40.7}
    OUT 7.0 {outputs 18.1}
    START 7.85 {14.0 outputs}
    VDD 9.1 {anode.g outputs.p}
    VQ 11.7 {2.2 3.8}
    QG 13.4 {12.3 rg_n}
    TIME2 13.4 {time3 37.3}
    DONE_N 13.4 {time3 40.7}
    RG 13.87 {13.0 reset}
    FLAG_N 13.87 {32.2 clear}
    LATCH 12.93 {16.5 reset}
    RG_N 12.3 {rg_n reset}
    SN 12.3 {20.1 reset}
    CLEAR 12.3 {34.0 clear}
    LSP 12.3 {time3}
    FLAG 11.85 {rg_n 22.5}
    VSS 11.85 {reset.g clear.g time3.g edge}
    TIME3 11.4 {rg_n reset clear time3}
    VQ 14.95 {33.1 time3}
}

# Jumps on metal3 between straps: net x y1 y2
set jumps {
    VQ 3.8 11.7 2.95
    QG 12.3 5.87 13.4
    RG 13.0 3.4 13.87
    LATCH 16.5 5.4 12.93
    SN 20.1 3.85 12.3
    FLAG 22.5 5.4 11.85
    FLAG_N 32.2 6.5 13.87
    VQ 33.1 2.95 14.95
    CLEAR 34.0 6.95 12.3
    TIME2 37.3 5.87 13.4
    DONE_N 40.7 7.4 13.4
}

# Labels on the left end of a strap (net, height) or on a rail (net, x, y),
# with the port index
set labels {
    A 4.3 1
    DONE 4.3 2
    START 7.85 3
    LSP 12.3 4
    OUT 7.0 5
    NB 4.93 6
    VQ {1.8 11.7} 7
    VDD {20.0 9.1} 8
    VSS {5.0 0.0} 9
    FLAG 11.85 0
    QG 13.4 0
    RG 3.4 0
    SN 3.85 0
}

# rules, um
set node_width 0.34
set gap_width 0.5
set pc_offset 0.33
set half_m1 0.13

foreach {name ny py dir nrail prail} $rows {
    set row($name) [list $ny $py $dir $nrail $prail]
}

# metal1 column of a terminal, kept for the risers and the spacing check
set columns {}
proc column {net x y1 y2} {
    global columns half_m1
    set lo [expr {min($y1, $y2)}]
    set hi [expr {max($y1, $y2)}]
    rect metal1 [expr {$x - $half_m1}] $lo [expr {$x + $half_m1}] $hi
    lappend columns [list $net $x $lo $hi]
}

proc contact {layer x y1 y2} {
    rect $layer [expr {$x - 0.085}] [expr {min($y1, $y2)}] [expr {$x + 0.085}] [expr {max($y1, $y2)}]
}

# poly contact with its li and metal1 pads
proc gate_contact {net x y l} {
    global terms
    set h [expr {max($l / 2.0, 0.135)}]
    rect poly [expr {$x - $h}] [expr {$y - 0.165}] [expr {$x + $h}] [expr {$y + 0.165}]
    contact polycont $x [expr {$y - 0.085}] [expr {$y + 0.085}]
    contact locali $x [expr {$y - 0.18}] [expr {$y + 0.18}]
    contact viali $x [expr {$y - 0.085}] [expr {$y + 0.085}]
    column $net $x [expr {$y - 0.2}] [expr {$y + 0.2}]
    lappend terms [list $net $x $y $y $::strip g]
}

# one strip: both sides, column by column
set terms {}
set extent {}
foreach {name x rowname ntokens ptokens} $strips {
    set strip $name
    lassign $row($rowname) ny py dir nrail prail
    if {[string index $x 0] eq "+"} { set x [expr {$last_end($rowname) + [string range $x 1 end]}] }

    # column centres
    set centres {}
    set cx $x
    foreach nt $ntokens pt $ptokens k [lsearch -all $ntokens *] {
        if {$k % 2 == 0} {
            set w $node_width
            if {$nt eq "." || $pt eq "."} {
                foreach tokens [list $ntokens $ptokens] {
                    set a [lindex $tokens [expr {$k - 1}] 1]
                    set b [lindex $tokens [expr {$k + 1}] 1]
                    if {[lindex $tokens $k] eq "." && $a != $b} { set w 0.5 }
                }
                if {$w < 0.5 && ($nt in {. -} && $pt in {. -})} { set w 0.3 }
            }
        } else {
            set w $gap_width
            foreach t [list $nt $pt] { if {$t ne "-"} { set w [expr {max($w, [lindex $t 2])}] } }
        }
        lappend centres [expr {$cx + $w / 2.0}]
        set cx [expr {$cx + $w}]
    }
    set last_end($rowname) $cx
    lappend extent [list $name $x $cx]
    set box($name,n) {}
    set box($name,p) {}

    foreach side {n p} tokens [list $ntokens $ptokens] edge [list $ny $py] sign [list [expr {-$dir}] $dir] {
        set diff [expr {$side eq "n" ? "mvndiff" : "mvpdiff"}]
        set cont [expr {$side eq "n" ? "mvndiffc" : "mvpdiffc"}]
        set rail [expr {$side eq "n" ? $nrail : $prail}]
        set last [expr {[llength $tokens] - 1}]
        for {set k 0} {$k <= $last} {incr k} {
            set t [lindex $tokens $k]
            set xc [lindex $centres $k]
            if {$k % 2 == 1} {
                # gate: diffusion from node centre to node centre, poly over it
                if {$t eq "-"} continue
                lassign $t net w l
                set gl [expr {$xc - $l / 2.0}]
                set gr [expr {$xc + $l / 2.0}]
                set x1 [expr {min([lindex $centres [expr {$k - 1}]], $gl - 0.25)}]
                set x2 [expr {max([lindex $centres [expr {$k + 1}]], $gr + 0.25)}]
                if {$k == 1 || [lindex $tokens [expr {$k - 2}]] eq "-"} { set x1 [expr {[lindex $centres [expr {$k - 1}]] - 0.145}] }
                if {$k == $last - 1 || [lindex $tokens [expr {$k + 2}]] eq "-"} { set x2 [expr {[lindex $centres [expr {$k + 1}]] + 0.145}] }
                set far [expr {$edge + $sign * $w}]
                rect $diff $x1 [expr {min($edge, $far)}] $x2 [expr {max($edge, $far)}]
                lappend box($name,$side) $x1 $x2 $edge $far
                set other [lindex [expr {$side eq "n" ? $ptokens : $ntokens}] $k]
                set shared [expr {$other ne "-" && [lindex $other 0] eq $net}]
                set gy [expr {$shared ? ($ny + $py) / 2.0 : $edge - $sign * $pc_offset}]
                set tip [expr {$far + $sign * 0.13}]
                rect poly [expr {$xc - $l / 2.0}] [expr {min($tip, $gy)}] [expr {$xc + $l / 2.0}] [expr {max($tip, $gy)}]
                if {!$shared || $side eq "n"} { gate_contact $net $xc $gy $l }
                continue
            }

            # node: contact column, li and metal1 over the narrower neighbour
            if {$t eq "-" || $t eq "."} continue
            set w 100
            foreach j [list [expr {$k - 1}] [expr {$k + 1}]] {
                if {$j >= 0 && $j <= $last && [lindex $tokens $j] ne "-"} { set w [expr {min($w, [lindex $tokens $j 1])}] }
            }
            set y1 [expr {$edge + $sign * 0.06}]
            set y2 [expr {$edge + $sign * ($w - 0.06)}]
            contact $cont $xc $y1 $y2
            contact locali $xc [expr {$y1 - $sign * 0.08}] [expr {$y2 + $sign * 0.08}]
            contact viali $xc $y1 $y2
            set ylo [expr {min($y1, $y2) - 0.06}]
            set yhi [expr {max($y1, $y2) + 0.06}]
            if {$t eq "VSS" || $t eq "VDD" || $t eq "VQ"} {
                set r [expr {$rowname eq "a" && $name eq "anode" && $side eq "p" ? $::anode_rail : $rail}]
                column $t $xc [expr {min($ylo, $r)}] [expr {max($yhi, $r)}]
            } else {
                column $t $xc $ylo $yhi
            }
            lappend terms [list $t $xc $ylo $yhi $name $side]

            # the same net on both sides of one column is joined across the gap
            if {$side eq "p" && [lindex $ntokens $k] eq $t} {
                column $t $xc [expr {min($ny, $py)}] [expr {max($ny, $py)}]
            }
        }
    }
}
foreach e $extent { puts "strip $e" }

# bounding box of one side of some strips
proc span {names side} {
    global box
    set xs {}
    set ys {}
    foreach name $names {
        foreach {x1 x2 y1 y2} $box($name,$side) { lappend xs $x1 $x2; lappend ys $y1 $y2 }
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

# tap strip with its rail; a contact every 1.5 um
proc tap {kind x1 y1 x2 y2} {
    set diff [expr {$kind eq "n" ? "mvnsubdiff" : "mvpsubdiff"}]
    set cont [expr {$kind eq "n" ? "mvnsubdiffcont" : "mvpsubdiffcont"}]
    rect $diff $x1 $y1 $x2 $y2
    set vertical [expr {$y2 - $y1 > $x2 - $x1}]
    set length [expr {$vertical ? $y2 - $y1 : $x2 - $x1}]
    set count [expr {max(2, int(($length - 0.5) / 1.5) + 1)}]
    set step [expr {($length - 0.5) / ($count - 1)}]
    set xm [expr {($x1 + $x2) / 2.0}]
    set ym [expr {($y1 + $y2) / 2.0}]
    for {set i 0} {$i < $count} {incr i} {
        set t [expr {($vertical ? $y1 : $x1) + 0.25 + $i * $step}]
        set cx [expr {$vertical ? $xm : $t}]
        set cy [expr {$vertical ? $t : $ym}]
        rect $cont [expr {$cx - 0.085}] [expr {$cy - 0.085}] [expr {$cx + 0.085}] [expr {$cy + 0.085}]
        rect viali [expr {$cx - 0.085}] [expr {$cy - 0.085}] [expr {$cx + 0.085}] [expr {$cy + 0.085}]
    }
    if {$vertical} {
        rect locali [expr {$xm - 0.085}] [expr {$y1 - 0.25}] [expr {$xm + 0.085}] [expr {$y2 + 0.25}]
        rect metal1 [expr {$xm - 0.2}] [expr {$y1 - 0.25}] [expr {$xm + 0.2}] [expr {$y2 + 0.25}]
    } else {
        rect locali [expr {$x1 + 0.08}] [expr {$ym - 0.085}] [expr {$x2 - 0.08}] [expr {$ym + 0.085}]
        rect metal1 [expr {$x1 + 0.1}] [expr {$ym - 0.2}] [expr {$x2 - 0.1}] [expr {$ym + 0.2}]
    }
}

# wells and taps
set seq_a {outputs latch clamp flag flag_n time1}
set seq_b {reset rg_n clear time3}
lassign [span anode p] qx1 qy1 qx2 qy2
lassign [span [concat $seq_a $seq_b] p] vx1 vy1 vx2 vy2
set right [expr {$vx2 + 1.1}]
rect nwell [expr {$qx1 - 0.33}] [expr {$qy1 - 0.33}] [expr {$qx2 + 0.33}] [expr {$anode_rail + 0.56}]
rect nwell [expr {$vx1 - 0.33}] [expr {$vy1 - 0.33}] [expr {$vx2 + 0.33}] [expr {$vy2 + 0.33}]
tap n $qx1 [expr {$anode_rail - 0.225}] $qx2 [expr {$anode_rail + 0.225}]
tap n $vx1 8.875 $vx2 9.325
lassign [span anode n] ax1 ay1 ax2 ay2
set ring_x1 [expr {min($ax1, $qx1) - 1.25}]
set ring_x2 [expr {$ax2 + 0.82}]
set ring_y2 [expr {$anode_rail + 1.45}]
tap p $ring_x1 -0.225 [expr {$right + 0.225}] 0.225
tap p $ring_x1 0.225 [expr {$ring_x1 + 0.45}] [expr {$ring_y2 - 0.45}]
tap p $ring_x1 [expr {$ring_y2 - 0.45}] $ring_x2 $ring_y2
tap p [expr {$ring_x2 - 0.45}] 0.225 $ring_x2 [expr {$ring_y2 - 0.45}]
tap p [expr {$vx1 - 0.6}] 15.575 [expr {$right + 0.225}] 16.025
tap p [expr {$right - 0.225}] 0.225 [expr {$right + 0.225}] 15.575

# straps: a via on every terminal of the net in each listed strip (or on
# one side of it), and a number marks where a jump lands
lappend terms [list VQ 2.2 $anode_rail $anode_rail rail p] [list VSS $right 11.85 11.85 rail p]
set spans {}
foreach {net y refs} $straps {
    set xs {}
    foreach ref $refs {
        if {$ref eq "edge"} { set ref $right }
        if {[string is double $ref]} {
            lappend xs $ref
            set ref rail
        }
        lassign [split $ref .] sname sside
        foreach t $terms {
            lassign $t tnet tx ylo yhi tstrip tside
            if {$tnet ne $net || $tstrip ne $sname || ($sside ne "" && $sside ne $tside)} continue
            if {$tstrip eq "rail" && abs($tx - [lindex $xs end]) > 0.02} continue
            lappend xs $tx
            if {$y < $ylo - 0.05 || $y > $yhi + 0.05} { column $net $tx $y [expr {$y < $ylo ? $ylo : $yhi}] }
            rect via1 [expr {$tx - 0.13}] [expr {$y - 0.13}] [expr {$tx + 0.13}] [expr {$y + 0.13}]
            rect metal1 [expr {$tx - 0.13}] [expr {$y - 0.16}] [expr {$tx + 0.13}] [expr {$y + 0.16}]
        }
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.17}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.17}]
    rect metal2 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
    foreach other $spans {
        lassign $other onet oy ox1 ox2
        if {$onet ne $net && abs($oy - $y) < 0.4 && $ox1 < $x2 + 0.14 && $x1 < $ox2 + 0.14} { puts "strap clash $net $onet at $y" }
    }
    lappend spans [list $net $y $x1 $x2]
    puts [format "strap %s %.2f %.2f %.2f" $net $y $x1 $x2]
}
foreach {net x y1 y2} $jumps {
    rect metal3 [expr {$x - 0.17}] [expr {min($y1, $y2) - 0.17}] [expr {$x + 0.17}] [expr {max($y1, $y2) + 0.17}]
    foreach y [list $y1 $y2] {
        rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
        rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    }
}

# metal1 columns of different nets must clear each other
foreach a $columns {
    foreach b $columns {
        lassign $a na xa la ha
        lassign $b nb xb lb hb
        if {$na ne $nb && abs($xa - $xb) < 0.4 && $la < $hb + 0.14 && $lb < $ha + 0.14} {
            puts "clash $na $nb at x $xa $xb"
        }
    }
}

# labels
foreach {net at index} $labels {
    if {[llength $at] == 2} {
        lassign $at x y
        set layer metal1
    } else {
        set y $at
        set x [expr {[lindex [lsearch -inline -index 1 -real [lsearch -all -inline -index 0 $spans $net] $y] 2] + 0.2}]
        set layer metal2
    }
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
