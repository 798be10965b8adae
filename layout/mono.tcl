# Balqua cathode monostable, drawn from the kit's generators

set cell mono
cellname rename (UNNAMED) $cell
load $cell
snap internal

source layout/draw.tcl

# Rings: the nMOS rings' top sides line up on y = 0 and carry VKL, the pMOS
# rings' top sides line up on y = 9.03 and carry VK. A ring is l/2 + 0.815
# wide either side of the gate, and w/2 + 0.965 (nMOS) or w/2 + 1.01 (pMOS)
# high either side of the centre. Rings sit 0.77 apart: rings that share a
# side put their top contacts too close together.
set top(n) 0
set top(p) 9.03
proc device {name row cx w l} {
    global top place
    set halfx [expr {$l / 2.0 + 0.815}]
    if {$row eq "n"} {
        set type sky130_fd_pr__nfet_g5v0d10v5
        set halfy [expr {$w / 2.0 + 0.965}]
    } else {
        set type sky130_fd_pr__pfet_g5v0d10v5
        set halfy [expr {$w / 2.0 + 1.01}]
    }
    set cy [expr {$top($row) - $halfy}]
    box [expr {$cx - $halfx}]um [expr {$cy - $halfy}]um [expr {$cx - $halfx}]um [expr {$cy - $halfy}]um
    magic::gencell sky130::$type $name w $w l $l nf 1 guard 1 viagt 100
    set place($name) [list $row $cx $cy $w $l]
}

# Terminal of a device: L and R are the middles of its stripes, G its gate
# contact, on top for an nMOS and below for a pMOS.
proc at {name side} {
    global place
    lassign $place($name) row cx cy w l
    switch $side {
        L { return [list [expr {$cx - $l / 2.0 - 0.145}] $cy] }
        R { return [list [expr {$cx + $l / 2.0 + 0.145}] $cy] }
        G {
            if {$row eq "n"} { return [list $cx [expr {$cy + $w / 2.0 + 0.275}]] }
            return [list $cx [expr {$cy - $w / 2.0 - 0.32}]]
        }
    }
}

# Devices, left to right. The timer (RC, RS, RG) ends the nMOS row, so only
# RAMP, the node that its capacitor dominates, runs the length of the cell.
device GN1 n 1.065 3 0.5
device GN4 n 3.965 3 0.5
device GN3 n 6.865 0.42 0.5
device GN2 n 9.765 0.42 0.5
device LN1 n 12.665 0.42 0.5
device TN n 15.565 0.42 0.5
device LN2 n 18.465 0.5 0.5
device CN n 21.365 1 0.5
device RC n 24.265 0.42 0.5
device RS n 30.915 0.42 8
device RG n 38.315 2 2

device GP1 p 3.565 3 0.5
device GP3 p 6.465 0.42 0.5
device GP2 p 9.365 0.42 0.5
device LP1 p 12.265 0.42 0.5
device LP2 p 15.165 0.42 0.5
device CP p 18.315 0.42 1
device TP p 21.465 2 0.5
device RP p 24.365 0.84 0.5

# Wells: one deep n-well under the cell, n-well over it at VK, and a p-well
# opening at VKL around the nMOS row
rect dnwell -1.8 -6.73 41.93 10.1
rect nwell -2.2 -7.13 42.33 10.5
box -0.7um -5.63um 40.83um 1.4um
erase nwell

# Nets between neighbours, metal1 bars across the shared ring side
foreach {net from to} {GL {GN1 R} {GN4 L} GN {GN3 R} {GN2 L} STARVE {RC R} {RS L}
                       HOLD {GP3 R} {GP2 L} LATCH {LP1 R} {LP2 L}} {
    lassign [at {*}$from] x1 y
    lassign [at {*}$to] x2
    rect metal1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
}

# Rails along the rings' top sides, the VK one drawn on past the pMOS row
# to the long nMOS's gate. Each terminal goes up or down on metal2 to its
# ring's top side.
rect metal1 0 [expr {$top(n) - 0.115}] 40.1 [expr {$top(n) + 0.115}]
rect metal1 2.5 [expr {$top(p) - 0.115}] 31.2 [expr {$top(p) + 0.115}]
foreach {net y terminals} [list \
    VKL $top(n) {{GN4 R} {GN3 L} {LN1 L} {TN L} {LN2 L} {CN L} {RC L} {RG L} {RG R}} \
    VK $top(p) {{GP1 L} {GP2 R} {LP1 L} {CP R} {TP R} {RP R} {RS G}}] {
    foreach terminal $terminals {
        lassign [at {*}$terminal] x ty
        via $x $ty
        rect metal2 [expr {$x - 0.07}] [expr {min($ty, $y)}] [expr {$x + 0.07}] [expr {max($ty, $y)}]
        via $x $y
    }
}

# Signal tracks between the rows, metal1, each as long as its terminals.
# A column shared by an nMOS and a pMOS terminal of two nets has the pMOS
# net's track above the nMOS net's, so the two risers never overlap.
set tracks {
    CLRB 0.9 {{GN4 G} {GN3 G} {CN R} {GP1 G} {CP L}}
    LSK  1.5 {{GN1 G} {GP3 G}}
    SWG  2.1 {{GN1 L} {GN2 R} {LN1 G} {TN G} {GP1 R} {GP3 L} {LP1 G}}
    TRIP 2.7 {{TN R} {LN2 G} {CN G} {LP2 G} {CP G} {TP L}}
    SWD  3.3 {{GN2 G} {LN1 R} {LN2 R} {RC G} {GP2 G} {LP2 R} {RP G}}
    RAMP 3.9 {{RS R} {RG G} {TP G} {RP L}}
}
foreach {net y terminals} $tracks {
    # a riser that lands next to another of its net shares that one's via
    set xs {}
    foreach terminal $terminals {
        lassign [at {*}$terminal] x ty
        via $x $ty
        rect metal2 [expr {$x - 0.07}] [expr {min($ty, $y)}] [expr {$x + 0.07}] [expr {max($ty, $y)}]
        if {[lsearch -exact [lmap other $xs {expr {abs($other - $x) < 0.6}}] 1] < 0} {
            via $x $y
        }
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

# ports in the schematic's order, on metal1
set start(VK) [list 2.8 $top(p)]
set start(VKL) [list 0.6 $top(n)]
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
