# Balqua cathode monostable, drawn from the kit's generators

set cell mono
cellname rename (UNNAMED) $cell
load $cell
snap internal

source layout/draw.tcl

# Rings: the nMOS rings' top sides line up on y = 0 (first row) and
# y = -4.2 (the timer's row below it) and carry VKL, the pMOS rings' bottom
# sides line up on y = 3.9 and carry VK. A ring is l/2 + 0.815 wide either
# side of the gate, and w/2 + 0.965 (nMOS) or w/2 + 1.01 (pMOS) high either
# side of the centre. Rings sit 0.77 apart: rings that share a side put
# their contacts too close together.
set edge(n) 0
set edge(m) -4.2
set edge(p) 3.9
proc device {name row cx w l} {
    global edge place
    set halfx [expr {$l / 2.0 + 0.815}]
    if {$row eq "p"} {
        set halfy [expr {$w / 2.0 + 1.01}]
        set cy [expr {$edge(p) + $halfy}]
        set options {viagb 100}
        set type sky130_fd_pr__pfet_g5v0d10v5
    } else {
        set halfy [expr {$w / 2.0 + 0.965}]
        set cy [expr {$edge($row) - $halfy}]
        set options {viagt 100}
        set type sky130_fd_pr__nfet_g5v0d10v5
    }
    box [expr {$cx - $halfx}]um [expr {$cy - $halfy}]um [expr {$cx - $halfx}]um [expr {$cy - $halfy}]um
    magic::gencell sky130::$type $name w $w l $l nf 1 guard 1 {*}$options
    set place($name) [list $row $cx $cy $w $l]
}

# Terminal of a device: L and R are the middles of its stripes, G its gate
# contact, on top for an nMOS and below for a pMOS
proc at {name side} {
    global place
    lassign $place($name) row cx cy w l
    switch $side {
        L { return [list [expr {$cx - $l / 2.0 - 0.145}] $cy] }
        R { return [list [expr {$cx + $l / 2.0 + 0.145}] $cy] }
        G {
            if {$row eq "p"} { return [list $cx [expr {$cy - $w / 2.0 - 0.32}]] }
            return [list $cx [expr {$cy + $w / 2.0 + 0.275}]]
        }
    }
}

# metal2 from one point to another, with a via at each end given
proc riser {x y1 y2 {vias {1 1}}} {
    if {[lindex $vias 0]} { via $x $y1 }
    rect metal2 [expr {$x - 0.07}] [expr {min($y1, $y2)}] [expr {$x + 0.07}] [expr {max($y1, $y2)}]
    if {[lindex $vias 1]} { via $x $y2 }
}

# Devices, left to right. The timer's long nMOS and its capacitor sit in a
# row of their own under the logic, with the long nMOS's STARVE end under
# RC's, so only RAMP travels.
device GN1 n 1.065 3 0.5
device GN4 n 3.965 3 0.5
device RC n 6.865 0.42 0.5
device GN3 n 9.765 0.42 0.5
device GN2 n 12.665 0.42 0.5
device LN1 n 15.565 0.42 0.5
device TN n 18.465 0.42 0.5
device LN2 n 21.365 1 0.5
device CN n 24.265 1 0.5

device RS m 10.405 0.42 6
device RG m 16.805 2 0.8

device GP3 p 3.815 0.42 0.5
device GP2 p 6.715 0.42 0.5
device GP1 p 9.615 3 0.5
device RP p 12.515 0.84 0.5
device LP1 p 15.415 0.42 0.5
device LP2 p 18.315 0.42 0.5
device TP p 21.215 2 0.5
device CP p 24.365 0.42 1

# Wells: one deep n-well under the cell, n-well over it at VK, and a p-well
# opening at VKL around both nMOS rows
rect dnwell -1.8 -9.93 27.13 9.6
rect nwell -2.2 -10.33 27.53 10.0
box -0.7um -8.83um 26.03um 1.4um
erase nwell

# Nets between neighbours: metal1 bars across the gap between two rings,
# and STARVE straight down from RC to the long nMOS
foreach {from to} {{GN1 R} {GN4 L} {GN3 R} {GN2 L} {GP3 R} {GP2 L} {LP1 R} {LP2 L}} {
    lassign [at {*}$from] x1 y
    lassign [at {*}$to] x2
    rect metal1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
}
lassign [at RC R] x y1
riser $x $y1 [lindex [at RS L] 1]

# Rails along the rings' contacted sides. Each terminal goes on metal2 to
# its ring's side; the long nMOS's gate goes up to the VK rail, and two
# straps tie the timer's row to the first row's VKL rail.
rect metal1 0 -0.115 25.33 0.115
rect metal1 6.6 -4.315 20.1 -4.085
rect metal1 2.75 3.785 25.68 4.015
foreach {net y terminals} {
    VKL 0 {{GN4 R} {RC L} {GN3 L} {LN1 L} {TN L} {LN2 L} {CN L}}
    VKL -4.2 {{RG L} {RG R}}
    VK 3.9 {{GP2 R} {GP1 L} {LP1 L} {CP R}}
} {
    foreach terminal $terminals {
        lassign [at {*}$terminal] x ty
        riser $x $ty $y
    }
}
riser 11.215 [lindex [at RS G] 1] 3.9
riser 8.315 -4.2 0
riser 19.95 -4.2 0

# RAMP joins the long nMOS and the capacitor below the first row, then
# rises between LN1 and TN to its track
lassign [at RS R] x1 y1
lassign [at RG G] x2 y2
riser $x1 $y1 -3.6 {1 0}
riser $x2 $y2 -3.6 {1 0}
rect metal2 $x1 -3.74 17.085 -3.46

# Signal tracks between the rows, metal1, each as long as its terminals.
# A column shared by an nMOS and a pMOS terminal of two nets has the pMOS
# net's track above the nMOS net's, so the two risers never overlap.
set tracks {
    CLRB 0.85 {{GN4 G} {GN3 G} {CN R} {GP1 G} {CP L}}
    LSK  1.35 {{GN1 G} {GP3 G}}
    SWG  1.85 {{GN1 L} {GN2 R} {LN1 G} {TN G} {GP3 L} {GP1 R} {LP1 G}}
    TRIP 2.35 {{TN R} {LN2 G} {CN G} {LP2 G} {TP L} {CP G}}
    SWD  2.85 {{RC G} {GN2 G} {LN1 R} {LN2 R} {GP2 G} {LP2 R}}
    RAMP 3.35 {{17.015 -3.6} {TP G} {RP R}}
}
foreach {net y terminals} $tracks {
    # a riser that lands next to another of its net shares that one's via
    set xs {}
    foreach terminal $terminals {
        if {[string is double [lindex $terminal 0]]} {
            lassign $terminal x ty
            set first 0
        } else {
            lassign [at {*}$terminal] x ty
            set first 1
        }
        set near [lsearch -exact [lmap other $xs {expr {abs($other - $x) < 0.6}}] 1]
        riser $x $ty $y [list $first [expr {$near < 0}]]
        lappend xs $x
    }
    set xs [lsort -real $xs]

    # close the gap between landing pads of one net that sit side by side
    foreach x1 [lrange $xs 0 end-1] x2 [lrange $xs 1 end] {
        if {$x2 - $x1 < 0.6} {
            rect metal1 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}]
            rect metal2 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}]
        }
    }
    rect metal1 [lindex $xs 0] [expr {$y - 0.1}] [lindex $xs end] [expr {$y + 0.1}]
    set start($net) [list [lindex $xs 0] $y]
}

# HOLD and LATCH on metal2 above the pMOS row, to the precharge's source
# and upper gate contact, and to the trip pMOS. HOLD runs higher to clear
# the vias in the middle of GP1's stripes.
lassign [at GP2 L] x1 y1
lassign [at RP L] x2 y2
riser $x1 $y1 7.2 {1 0}
riser $x2 $y2 7.2 {1 0}
rect metal2 [expr {$x1 - 0.07}] 7.13 [expr {$x2 + 0.07}] 7.27

lassign [at RP G] x0 y0
set y0 [expr {2 * [lindex $place(RP) 2] - $y0}]
lassign [at LP2 L] x1 y1
lassign [at TP R] x2 y2
riser $x0 $y0 6.6 {1 0}
riser $x1 $y1 6.6 {1 0}
riser $x2 $y2 6.6 {1 0}
rect metal2 [expr {$x0 - 0.07}] 6.53 [expr {$x2 + 0.07}] 6.67

# ports in the schematic's order, on metal1
set start(VK) [list 3.0 3.9]
set start(VKL) [list 0.6 0]
set index 1
foreach net {LSK SWG SWD VK VKL} {
    lassign $start($net) x y
    box ${x}um ${y}um ${x}um ${y}um
    label $net FreeSans 0.2um 0 0 0 c metal1
    port $net make $index
    incr index
}

# checks and output
select top cell
drc check
drc catchup
puts "mono: [drc list count total] DRC errors"
puts [drc listall why]
file mkdir build/layout
gds write build/layout/$cell.gds
quit -noprompt
