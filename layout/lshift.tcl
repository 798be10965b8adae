# Balqua level shifter, drawn from the kit's generators

set cell lshift
cellname rename (UNNAMED) $cell
load $cell
snap internal

source layout/draw.tcl

# A generator places its fixed box, the guard ring's centre line, with its
# lower left corner at the box; half is the ring's half size.
proc device {name type x y halfx halfy args} {
    box [expr {$x - $halfx}]um [expr {$y - $halfy}]um [expr {$x - $halfx}]um [expr {$y - $halfy}]um
    magic::gencell sky130::$type $name {*}$args
}

# Devices. Stripes sit l/2 + 0.145 either side of a gate, the gate contact
# w/2 + 0.275 (nMOS) or w/2 + 0.32 (pMOS) above the centre line, and the
# ring's top w/2 + 0.965 (nMOS) or w/2 + 1.01 (pMOS) above it.

# sink and cascode in the substrate, p-tap rings at VSS
device sink sky130_fd_pr__nfet_g5v0d10v5 0 0 1.065 1.265 w 0.6 l 0.5 nf 1 guard 1 viagt 100
device cascode sky130_fd_pr__nfet_g5v0d10v5 2.9 0 1.065 1.465 w 1 l 0.5 nf 1 guard 1 viagt 100

# cathode domain: the pMOS in the n-well at VK, the receiver nMOS in the
# p-well at VKL, both inside one deep n-well. SHIFT is the slow node, so the
# devices on it sit close together and the long pull-up goes last.
device load sky130_fd_pr__pfet_g5v0d10v5 7.6 0 1.065 1.76 w 1.5 l 0.5 nf 1 guard 1 viagt 100
device receive_p sky130_fd_pr__pfet_g5v0d10v5 10.5 0 1.065 2.01 w 2 l 0.5 nf 1 guard 1 viagt 100
device receive_n sky130_fd_pr__nfet_g5v0d10v5 14.3 0 1.315 1.175 w 0.42 l 1 nf 1 guard 1 viagt 100
device pull sky130_fd_pr__pfet_g5v0d10v5 19.35 0 2.315 1.22 w 0.42 l 3 nf 1 guard 1 viagt 100

# deep n-well, covered by n-well except for the receiver nMOS's p-well
rect dnwell 5.5 -3.0 22.8 3.0
rect nwell 5.1 -3.4 23.2 3.4
box 12.3um -1.9um 16.3um 1.9um
erase nwell

# SINK, a metal1 bar between the two stripes, under the rings' side contacts
rect metal1 0.28 -0.115 2.62 0.115

# LSP, up from the sink's gate contact
via 0 0.575
rect metal2 -0.07 0.575 0.07 1.8

# Nets: each terminal goes up on metal2 to its net's metal1 track above the
# devices. Terminals are {x y}: stripes at y = 0, gate and ring contacts on
# their top side.
set tracks {
    VSS    2.7 {{-0.395 0} {-0.815 1.265} {2.085 1.465}}
    SHIFT  2.7 {{3.295 0} {7.205 0} {7.6 1.07} {10.5 1.32} {14.3 0.485} {17.705 0}}
    LSK    3.5 {{10.105 0} {13.655 0}}
    VKL    4.3 {{2.9 0.775} {14.945 0} {15.365 1.175} {19.35 0.53}}
    VK     5.1 {{7.995 0} {8.415 1.76} {10.895 0} {11.315 2.01} {20.995 0} {21.415 1.22}}
}
foreach {net y terminals} $tracks {
    foreach terminal $terminals {
        lassign $terminal x ty
        via $x $ty
        rect metal2 [expr {$x - 0.07}] $ty [expr {$x + 0.07}] $y
        via $x $y
    }

    # close the gap between landing pads of one net that sit side by side
    set xs [lsort -real [lmap terminal $terminals {lindex $terminal 0}]]
    foreach x1 [lrange $xs 0 end-1] x2 [lrange $xs 1 end] {
        if {$x2 - $x1 < 0.6} {
            rect metal1 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}]
            rect metal2 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}]
        }
    }
    rect metal1 [lindex $xs 0] [expr {$y - 0.1}] [lindex $xs end] [expr {$y + 0.1}]
    set start($net) [list [lindex $xs 0] $y]
}

# ports
set index 1
foreach {net layer} {LSP metal2 LSK metal1 VK metal1 VKL metal1 VSS metal1} {
    if {$net eq "LSP"} {
        box 0um 1.8um 0um 1.8um
    } else {
        lassign $start($net) x y
        box ${x}um ${y}um ${x}um ${y}um
    }
    label $net FreeSans 0.2um 0 0 0 c $layer
    port $net make $index
    incr index
}

# checks and output
select top cell
drc check
drc catchup
puts "lshift: [drc list count total] DRC errors"
puts [drc listall why]
file mkdir build/layout
gds write build/layout/$cell.gds
quit -noprompt
