# Balqua hold-off timer, drawn from the kit's generators into build/layout/holdoff.gds

drc off
snap internal
load holdoff
source layout/draw.tcl

proc via1 {x y} {
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    rect via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.23}] [expr {$y - 0.23}] [expr {$x + 0.23}] [expr {$y + 0.23}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Rows, left to right: name w l drain gate source. Every nMOS row has its
# tops at the given y and its terminals rise to the channel above it; the
# pMOS row has its bottoms at the given y and its terminals drop to pu.
# The matched array is two rows of ten 5/5 units, point-symmetric about its
# centre: each mirror group has its centroid there, the diode sits beside it
# and a dummy closes each end of each row. NB_CAP is drawn as two halves.
set array_a {
    {DUMMY_A1 5 5 VSS VSS VSS} {MIRROR_A1 5 5 DRAIN_A NB VSS} {MIRROR_B1 5 5 CAS NB SOURCE_B}
    {MIRROR_A2 5 5 DRAIN_A NB VSS} {MIRROR_A3 5 5 DRAIN_A NB VSS} {DIODE 5 5 NB NB VSS}
    {MIRROR_A4 5 5 DRAIN_A NB VSS} {MIRROR_B2 5 5 CAS NB SOURCE_B} {MIRROR_A5 5 5 DRAIN_A NB VSS}
    {DUMMY_A2 5 5 VSS VSS VSS} {NB_CAP_1 5 10 VSS NB VSS}
}
set array_b {
    {DUMMY_B1 5 5 VSS VSS VSS} {MIRROR_A6 5 5 DRAIN_A NB VSS} {MIRROR_B3 5 5 CAS NB SOURCE_B}
    {MIRROR_A7 5 5 DRAIN_A NB VSS} {DUMMY_B2 5 5 VSS VSS VSS} {MIRROR_A8 5 5 DRAIN_A NB VSS}
    {MIRROR_A9 5 5 DRAIN_A NB VSS} {MIRROR_B4 5 5 CAS NB SOURCE_B} {MIRROR_A10 5 5 DRAIN_A NB VSS}
    {DUMMY_B3 5 5 VSS VSS VSS} {NB_CAP_2 5 10 VSS NB VSS}
}
# The trip stage, C0, the cascode and the mirror switches sit between the
# code inverters and the capacitors, to keep RAMP, START and TRIP short. The
# code groups (2 1 2 0 2 1 2) share one centroid.
set logic_n {
    {IBIAS_CAP 5 5 VSS IBIAS VSS} {CASCODE_BIAS 0.42 0.5 IBIAS IBIAS NB}
    {HO0_N_CAP 2 1 VSS HO0_N VSS} {HO0_N 2 0.5 HO0_N HO0 VSS} {HO1_N_CAP 2 1 VSS HO1_N VSS}
    {HO1_N 2 0.5 HO1_N HO1 VSS} {HO2_N_CAP 2 1 VSS HO2_N VSS} {HO2_N 2 0.5 HO2_N HO2 VSS}
    {DONE 1 0.5 DONE TRIP_N VSS} {TRIP_N 2 0.5 VSS TRIP TRIP_N} {TRIP_IDLE 0.42 0.5 VSS START_N TRIP_FOOT}
    {TRIP_FOOT 0.42 0.5 VSS TRIP_N TRIP_FOOT} {TRIP 2 0.5 TRIP RAMP TRIP_FOOT} {C0 1.2 1 VSS RAMP VSS}
    {CASCODE_1 4 0.5 RAMP IBIAS CAS} {CASCODE_2 4 0.5 CAS IBIAS RAMP} {SWITCH_A 2 0.5 CAS START DRAIN_A} {IDLE_A 0.42 1 DRAIN_A START_N VSS}
    {START_N 0.42 0.5 START_N START VSS} {SWITCH_B 1 0.5 VSS START SOURCE_B} {IDLE_B 0.42 1 SOURCE_B START_N CAS}
    {UNIT2_1 2.5 2 VSS UNIT2 VSS} {UNIT1_1 2.5 2 VSS UNIT1 VSS}
    {UNIT2_2 2.5 2 VSS UNIT2 VSS} {UNIT0_1 2.5 2 VSS UNIT0 VSS} {UNIT2_3 2.5 2 VSS UNIT2 VSS}
    {UNIT1_2 2.5 2 VSS UNIT1 VSS} {UNIT2_4 2.5 2 VSS UNIT2 VSS}
}
# VDD well over the code inverters, then the VQ well with each select over
# its own units; SELECT2 is drawn as two halves
set logic_p {
    {HO0_N_P 2 0.5 HO0_N HO0 VDD} {HO1_N_P 2 0.5 HO1_N HO1 VDD} {HO2_N_P 2 0.5 HO2_N HO2 VDD}
    {DONE_P 2 0.5 DONE TRIP_N VDD} {TRIP_N_P 0.42 0.5 VDD TRIP TRIP_N} {START_N_P 0.84 0.5 START_N START VDD}
    WELL
    {TRIP_P 2 0.5 VQ RAMP TRIP} {PRECHARGE 0.84 0.5 VQ START RAMP} {SELECT2_1 2 0.5 UNIT2 HO2_N RAMP}
    {HOLD2 0.42 0.5 UNIT2 HO2 VQ} {SELECT1 2 0.5 UNIT1 HO1_N RAMP} {HOLD1 0.42 0.5 UNIT1 HO1 VQ}
    {SELECT0 1 0.5 RAMP HO0_N UNIT0} {HOLD0 0.42 0.5 VQ HO0 UNIT0} {SELECT2_2 2 0.5 RAMP HO2_N UNIT2}
}

# Channels: the y of the lowest track and each net's track, by hand
set pitch 0.6
set base(a) 7.3
set base(b) 17.7
set base(n) 27.9
set channel(a) {VSS 0 NB 1 DRAIN_A 2 CAS 3 SOURCE_B 4}
set channel(b) {VSS 0 NB 1 DRAIN_A 2 CAS 3 SOURCE_B 4}
set channel(n) {
    VSS 0 IBIAS 1 UNIT0 1 NB 2 HO0_N 2 HO2_N 2 TRIP_FOOT 2 CAS 2 UNIT2 2
    HO0 3 HO1 3 TRIP_N 3 START 3 HO1_N 4 HO2 4 TRIP 4 DRAIN_A 4 UNIT1 4
    DONE 5 RAMP 5 SOURCE_B 5 START_N 6
}
set base(p) 32.7
set channel(p) {
    VDD 0 VQ 0 DONE 1 START_N 1 RAMP 1 TRIP_N 2 UNIT2 2 TRIP 3 UNIT1 3 START 4 UNIT0 4
    HO2_N 5 HO2 6 HO1_N 7 HO1 8 HO0_N 9 HO0 10
}
set pmos_bottom 39.3

# Straps: metal3 across the channels at the x given, one net each
set straps {
    VSS -0.4 NB 6.6 VDD 7.6 HO0_N 8.8 HO0 10.0 HO1_N 11.2 HO1 12.4 HO2_N 13.6 DONE 14.8
    HO2 16.0 VDD 17.2 START_N 18.4 TRIP_N 19.6 TRIP 22.0 RAMP 29.0 VQ 30.2 START 31.4
    CAS 32.6 DRAIN_A 33.8 SOURCE_B 38.6 UNIT1 39.8 UNIT0 42.0 UNIT2 43.2 VQ 45.6 VSS 68.0
}

# Devices and their terminals
set terms {}
proc place_n {row top channel} {
    global terms
    set x 0.0
    foreach device $row {
        lassign $device name w l drain gate source
        set hx [expr {$l / 2.0 + 0.29}]
        set cx [expr {$x + $hx}]
        set cy [expr {$top - $w / 2.0 - 0.285}]
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_g5v0d10v5 \
            w $w l $l nf 1 guard 0 topc 1 botc 0]
        box [expr {$cx - $hx}]um [expr {$cy - $w / 2.0 - 0.285}]um [expr {$cx - $hx}]um [expr {$cy - $w / 2.0 - 0.285}]um
        getcell $cell
        identify MN_$name
        set ys [expr {$cy - 0.155 + $w / 2.0 - 0.1}]
        lappend terms [list $source $channel [expr {$cx - $l / 2.0 - 0.19}] $ys 0.14]
        lappend terms [list $drain $channel [expr {$cx + $l / 2.0 + 0.19}] $ys 0.14]
        lappend terms [list $gate $channel $cx [expr {$cy + $w / 2.0 + 0.12}] 0.23]
        set x [expr {$cx + $hx + 0.6}]
    }
    return $x
}
set right [place_n $array_a 6.6 a]
place_n $array_b 17.0 b
place_n $logic_n 27.2 n

set x 8.0
set wells {}
set well_start $x
set top_p 0.0
foreach device [concat $logic_p WELL] {
    if {$device eq "WELL"} {
        lappend wells [list $well_start [expr {$x - 0.3}]]
        set x [expr {max($x + 4.0, 30.0)}]
        set well_start $x
        continue
    }
    lassign $device name w l drain gate source
    set hx [expr {$l / 2.0 + 0.47}]
    set cx [expr {$x + $hx}]
    set cy [expr {$pmos_bottom + $w / 2.0 + 0.32}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_g5v0d10v5 \
        w $w l $l nf 1 guard 0 topc 0 botc 1]
    box [expr {$cx - $hx}]um ${pmos_bottom}um [expr {$cx - $hx}]um ${pmos_bottom}um
    getcell $cell
    identify MP_$name
    lappend terms [list $source p [expr {$cx - $l / 2.0 - 0.19}] [expr {$pmos_bottom + 0.6}] 0.14]
    lappend terms [list $drain p [expr {$cx + $l / 2.0 + 0.19}] [expr {$pmos_bottom + 0.6}] 0.14]
    lappend terms [list $gate p $cx [expr {$pmos_bottom + 0.18}] 0.23]
    set top_p [expr {max($top_p, $cy + 0.18 + $w / 2.0)}]
    set x [expr {$cx + $hx + 0.3}]
}

# Rails: a VSS p+ ring round the cell, an n-tap strip along the top of each
# well, contacts every 1 um and the metal2 rail over the bottom and well strips
set ring_left -2.0
set ring_right [expr {$right + 1.0}]
set ytap_p [expr {$top_p + 0.9}]
set ring_top [expr {$ytap_p + 2.2}]
proc strip {diff cont x1 y1 x2 y2} {
    rect $diff $x1 $y1 $x2 $y2
    rect $cont [expr {$x1 + 0.13}] [expr {$y1 + 0.13}] [expr {$x2 - 0.13}] [expr {$y2 - 0.13}]
    rect locali $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        for {set x [expr {$x1 + 1.0}]} {$x < $x2 - 0.8} {set x [expr {$x + 1.0}]} {
            set yc [expr {($y1 + $y2) / 2.0}]
            rect viali [expr {$x - 0.085}] [expr {$yc - 0.085}] [expr {$x + 0.085}] [expr {$yc + 0.085}]
        }
    } else {
        for {set y [expr {$y1 + 1.0}]} {$y < $y2 - 0.8} {set y [expr {$y + 1.0}]} {
            set xc [expr {($x1 + $x2) / 2.0}]
            rect viali [expr {$xc - 0.085}] [expr {$y - 0.085}] [expr {$xc + 0.085}] [expr {$y + 0.085}]
        }
    }
}
strip mvpsubdiff mvpsubdiffcont $ring_left -0.25 $ring_right 0.25
# two more tap rows across the cell keep every nMOS within the latch-up reach
strip mvpsubdiff mvpsubdiffcont $ring_left 10.3 $ring_right 10.8
strip mvpsubdiff mvpsubdiffcont $ring_left 20.7 $ring_right 21.2
strip mvpsubdiff mvpsubdiffcont $ring_left [expr {$ring_top - 0.25}] $ring_right [expr {$ring_top + 0.25}]
strip mvpsubdiff mvpsubdiffcont $ring_left -0.25 [expr {$ring_left + 0.5}] [expr {$ring_top + 0.25}]
strip mvpsubdiff mvpsubdiffcont [expr {$ring_right - 0.5}] -0.25 $ring_right [expr {$ring_top + 0.25}]
rect metal2 $ring_left -0.15 $ring_right 0.15
for {set x [expr {$ring_left + 0.5}]} {$x < $ring_right} {set x [expr {$x + 2.0}]} { via1 $x 0 }
foreach well $wells net {VDD VQ} {
    lassign $well x1 x2
    rect nwell [expr {$x1 - 1.0}] [expr {$pmos_bottom - 0.3}] [expr {$x2 + 0.7}] [expr {$ytap_p + 0.75}]
    strip mvnsubdiff mvnsubdiffcont [expr {$x1 - 0.3}] [expr {$ytap_p - 0.25}] $x2 [expr {$ytap_p + 0.25}]
    for {set x [expr {$x1 + 0.2}]} {$x < $x2} {set x [expr {$x + 2.0}]} { via1 $x $ytap_p }
    set tap($net) $ytap_p
    set tap_span($net) [list [expr {$x1 - 0.3}] $x2]
}

# Risers from every terminal to its track, then the tracks
proc track_y {channel net} {
    global base pitch
    upvar #0 channel($channel) table
    return [expr {$base($channel) + [dict get $table $net] * $pitch}]
}
foreach t $terms {
    lassign $t net ch tx ty width
    set y [track_y $ch $net]
    set h [expr {$width / 2.0}]
    rect metal1 [expr {$tx - $h}] [expr {min($ty, $y)}] [expr {$tx + $h}] [expr {max($ty, $y)}]
    via1 $tx $y
    lappend span($ch,$net) $tx
}
foreach {net xs} $straps {
    foreach ch {a b n p} {
        if {[info exists span($ch,$net)]} { lappend span($ch,$net) $xs }
    }
}
foreach key [array names span] {
    lassign [split $key ,] ch net
    set y [track_y $ch $net]
    set xs [lsort -real $span($key)]
    rect metal2 [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.15}]
}
foreach {net xs} $straps {
    set ys {}
    foreach ch {a b n p} {
        if {[info exists span($ch,$net)]} { lappend ys [track_y $ch $net] }
    }
    if {$net eq "VSS"} { lappend ys 0.0 }
    if {[info exists tap($net)]} {
        lappend ys $tap($net)
        lappend tap_span($net) $xs
    }
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    rect metal3 [expr {$xs - 0.15}] [expr {$y1 - 0.2}] [expr {$xs + 0.15}] [expr {$y2 + 0.2}]
    foreach y $ys { via2 $xs $y }
}

foreach net [array names tap_span] {
    set xs [lsort -real $tap_span($net)]
    rect metal2 [expr {[lindex $xs 0] - 0.3}] [expr {$tap($net) - 0.15}] [expr {[lindex $xs end] + 0.3}] [expr {$tap($net) + 0.15}]
}

# Ports, in the schematic's order, on their metal2 tracks
set index 1
foreach {net ch} {START n DONE n HO2 n HO1 n HO0 n IBIAS n NB n VQ p VDD p VSS n} {
    set xs [lsort -real $span($ch,$net)]
    set x [lindex $xs 0]
    set y [track_y $ch $net]
    box [expr {$x - 0.3}]um [expr {$y - 0.15}]um [expr {$x + 0.3}]um [expr {$y + 0.15}]um
    label $net FreeSans 0.2um 0 0 0 c metal2
    port $net make $index
    incr index
}

# checks and output
select top cell
drc check
drc catchup
puts "holdoff: [drc list count total] DRC errors"
file mkdir build/layout
gds write build/layout/holdoff.gds
quit -noprompt
