# Balqua cathode resistor and shorting switch, drawn from the kit's generators

set cell kswitch
cellname rename (UNNAMED) $cell
load $cell
snap internal

source layout/draw.tcl

proc track {x1 y1 x2 y2} {
    rect metal2 [expr {min($x1, $x2) - 0.16}] [expr {min($y1, $y2) - 0.16}] \
        [expr {max($x1, $x2) + 0.16}] [expr {max($y1, $y2) + 0.16}]
}

proc pin {name x y index} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name FreeSans 0.2um 0 0 0 c metal2
    port $name make $index
}

# A generator places its fixed box, the guard ring's centre line, with its
# lower left corner at the box; half is the ring's half size.
proc device {name type x y halfx halfy args} {
    box [expr {$x - $halfx}]um [expr {$y - $halfy}]um [expr {$x - $halfx}]um [expr {$y - $halfy}]um
    magic::gencell sky130::$type $name {*}$args
}

# Switch pMOS as two 3 um fingers, and its dummy as one more finger to the
# right. The rings coincide where the two meet. Stripes of the switch sit at
# x = -0.79 (K), 0 (VK) and 0.79 (K), those of the dummy at 2.13 and 2.92
# (both K); the gate contacts are 1.82 above the centre line.
device switch sky130_fd_pr__pfet_g5v0d10v5 0 0 1.46 2.51 \
    w 3 l 0.5 nf 2 guard 1 viagl 100
device dummy sky130_fd_pr__pfet_g5v0d10v5 2.525 0 1.065 2.51 \
    w 3 l 0.5 nf 1 guard 1

# R_KQ, its ring an n-tap in the same n-well, so its body is VK
device resistor sky130_fd_pr__res_high_po_0p35 -4 0 1.19 7.375 \
    w 0.35 l 9.08 guard 1 n_guard 1 hv_guard 1 viagr 100

# one n-well at VK under all three
rect nwell -5.6 -7.9 4.1 7.9

# SWG to both switch gates, SWD to the dummy gate, each from the top contact
# and straight up to the cell's top edge
via -0.395 1.82
via 0.395 1.82
track -0.395 1.82 0.395 1.82
track 0 1.82 0 8.3
via 2.525 1.82
track 2.525 1.82 2.525 8.3

# K: switch drains, both sides of the dummy, the resistor's upper end
foreach x {-0.79 0.79 2.13 2.92} { via $x 0.6 }
via -4 5.54
track -4 0.6 2.92 0.6
track -4 0.6 -4 5.54
track -6.0 0.6 -4 0.6

# VK: switch source, both rings, the resistor's lower end
foreach x {0 -1.46 -2.81} { via $x -0.6 }
via -4 -5.54
track -6.0 -0.6 0 -0.6
track -4 -5.54 -4 -0.6

pin K -6.0 0.6 1
pin SWG 0 8.3 2
pin SWD 2.525 8.3 3
pin VK -6.0 -0.6 4

# checks and output
select top cell
drc check
drc catchup
puts "kswitch: [drc list count total] DRC errors"
file mkdir build/layout
gds write build/layout/$cell.gds
quit -noprompt
