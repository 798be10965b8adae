# Balqua anode AQC layout from the kit's device generators, written to build/layout/aqc.gds

drc off
snap internal
load aqc

# name type w l drain gate source
set devices {
    {MN_SENSE         n 4    0.5 SENSE_MID    A         VSS}
    {MN_SENSE_CASCODE n 4    0.5 SN           VDD       SENSE_MID}
    {MN_RESET         n 3    0.5 A            RG        VSS}
    {MN_KEEPER        n 2.5  5   A            NB        VSS}
    {MN_FLAG_N_DONE   n 1    0.5 FLAG_N       DONE      VSS}
    {MN_FLAG_N        n 1    0.5 FLAG_N       FLAG      VSS}
    {MN_FLAG_CLEAR    n 1.2  0.5 FLAG         CLEAR     VSS}
    {MN_FLAG          n 0.84 0.5 FLAG         FLAG_N    VSS}
    {MN_SENSED_LATCH  n 1    0.5 SENSED       LATCH_N   SENSED_STACK}
    {MN_SENSED_SN     n 1    0.5 SENSED_STACK SN        VSS}
    {MN_LATCH_FLAG_N  n 1.5  0.5 LATCH_N      FLAG_N    LATCH_STACK}
    {MN_LATCH_SENSED  n 1.5  0.5 LATCH_STACK  SENSED    VSS}
    {MN_LATCH_CLAMP   n 0.42 0.5 LATCH_STACK  FLAG      VSS}
    {MN_LATCH         n 2.5  0.5 LATCH        LATCH_N   VSS}
    {MN_QG            n 3    0.5 QG           LATCH     VSS}
    {MN_START         n 1    0.5 START        LATCH_N   VSS}
    {MN_OUT           n 0.6  0.5 OUT          LATCH_N   VSS}
    {MN_TIME1         n 1    0.5 TIME1        FLAG      TIME1_STARVE}
    {MN_TIME1_STARVE  n 1    0.5 TIME1_STARVE VQ        VSS}
    {MN_TIME2         n 0.42 0.8 TIME2        TIME1     VSS}
    {MN_TIME3         n 0.42 0.5 TIME3_STARVE TIME2     VSS}
    {MN_TIME3_STARVE  n 0.42 0.5 TIME3        VQ        TIME3_STARVE}
    {MN_CLEAR         n 0.84 0.5 CLEAR        TIME3     VSS}
    {MN_LSP_END       n 0.42 1.5 LSP_END      TIME1     VSS}
    {MN_LSP_DONE_N    n 0.42 0.5 LSP          DONE_N    VSS}
    {MN_DONE_N        n 0.42 0.5 DONE_N       DONE      VSS}
    {MN_LSP_STOP      n 1    0.5 LSP          LSP_END   VSS}
    {MN_RG_SET_QUENCH n 1    0.5 RG_N         QG        RG_SET_QUENCH}
    {MN_RG_SET_END    n 1    0.5 RG_SET_QUENCH TIME3    RG_SET_STACK}
    {MN_RG_SET_START  n 1    0.5 RG_SET_STACK FLAG      VSS}
    {MN_RG_CLAMP      n 0.42 0.5 RG_SET_STACK CLEAR     VSS}
    {MN_RG            n 0.42 0.6 RG           RG_N      VSS}
    {MN_RG_HOLD       n 0.84 1   VSS          RG        VSS}
    {MP_SENSE_LOAD    p 0.42 8   SN           LATCH     VDD}
    {MP_RECOVER       p 0.5  0.5 SN           TIME3     VDD}
    {MP_FLAG_N        p 0.42 0.5 FLAG_N       FLAG      VDD}
    {MP_FLAG          p 0.6  0.5 FLAG         FLAG_N    VDD}
    {MP_SENSED_SN     p 0.6  0.5 SENSED       SN        VDD}
    {MP_SENSED_LATCH  p 0.42 0.5 SENSED       LATCH_N   VDD}
    {MP_LATCH_SENSED  p 1.5  0.5 LATCH_N      SENSED    VDD}
    {MP_LATCH_FLAG_N  p 2.4  0.5 LATCH_N      FLAG_N    VDD}
    {MP_LATCH         p 3    0.5 LATCH        LATCH_N   VDD}
    {MP_START         p 2    0.5 START        LATCH_N   VDD}
    {MP_OUT           p 1.2  0.5 OUT          LATCH_N   VDD}
    {MP_TIME1         p 0.42 0.5 TIME1        FLAG      VDD}
    {MP_TIME2         p 1.5  0.5 TIME2        TIME1     VDD}
    {MP_TIME3         p 0.84 0.5 TIME3_RISE   TIME2     VDD}
    {MP_TIME3_RISE    p 0.42 1   TIME3        VSS       TIME3_RISE}
    {MP_CLEAR         p 0.42 0.5 CLEAR_STARVE TIME3     VDD}
    {MP_CLEAR_STARVE  p 0.42 3   CLEAR        VSS       CLEAR_STARVE}
    {MP_LSP_END       p 1.5  0.5 LSP_END      TIME1     VDD}
    {MP_LSP_END_STACK p 2    0.5 LSP_STACK    LSP_END   VDD}
    {MP_LSP_DONE_N    p 2    0.5 LSP          DONE_N    LSP_STACK}
    {MP_DONE_N        p 0.84 0.5 DONE_N       DONE      VDD}
    {MP_RG_SET_START  p 1    0.5 RG_N         FLAG      VDD}
    {MP_RG_SET_END    p 1    0.5 RG_N         TIME3     VDD}
    {MP_RG            p 3    0.5 RG           RG_N      VDD}
    {MQ_QG            p 3    0.5 QG           LATCH     VQ}
    {MQ_QUENCH        p 10   0.5 A            QG        VQ}
}
set ports {A DONE START LSP OUT NB VQ VDD VSS}
set probed {QG RG SN FLAG}

# rules and spacings, um
set gap 0.6
set well_gap 4.0
set track_pitch 0.6
set track_width 0.3
set line_width 0.23
set strap_pitch 1.0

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

# vertical metal1 from a terminal to a track, with its via
proc riser {x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect metal1 [expr {$x - $h}] [expr {min($y1, $y2)}] [expr {$x + $h}] [expr {max($y1, $y2)}]
    via1 $x $y2
}

# placement order, left to right
# Each row is ordered on its own so that the devices of a net sit together
# and its track stays short. The quench devices open the pMOS row in the VQ
# well, the rest sit in the VDD well.
set row_n {
    MN_QG MN_KEEPER MN_SENSE MN_SENSE_CASCODE MN_SENSED_SN MN_LATCH
    MN_SENSED_LATCH MN_START MN_OUT MN_LATCH_SENSED MN_FLAG_N_DONE
    MN_LATCH_FLAG_N MN_DONE_N MN_LSP_DONE_N MN_LSP_STOP MN_LATCH_CLAMP MN_TIME1_STARVE
    MN_TIME1 MN_LSP_END MN_TIME2 MN_RG_SET_START MN_TIME3 MN_TIME3_STARVE
    MN_RG_SET_END MN_RG_SET_QUENCH MN_RG MN_RESET MN_FLAG_N MN_FLAG MN_CLEAR MN_FLAG_CLEAR
    MN_RG_CLAMP MN_RG_HOLD
}
set row_p {
    MQ_QG MQ_QUENCH MP_SENSE_LOAD MP_LATCH MP_START MP_OUT MP_SENSED_LATCH
    MP_SENSED_SN MP_LATCH_SENSED MP_LATCH_FLAG_N MP_LSP_END_STACK
    MP_LSP_DONE_N MP_DONE_N MP_FLAG_N MP_FLAG MP_TIME1 MP_LSP_END MP_TIME2
    MP_RG_SET_START MP_RG MP_TIME3 MP_TIME3_RISE MP_RECOVER MP_RG_SET_END
    MP_CLEAR MP_CLEAR_STARVE
}

# nMOS row, tops aligned under the lower band, and the x of every pMOS
# Every terminal gets a riser toward the other row, to a metal2 track in the
# band between the rows: nMOS terminals to the lower band, pMOS terminals to
# the upper one. Source and drain risers run on the outer edge of their
# contact strips, which clears the gate contact by the metal1 spacing.
set top_n 0.0
set bottom_n 0.0
set terms {}
set pterms {}
set pmos {}
set xn 0.0
set xp 0.0
set in_vq 1
foreach name [concat $row_n $row_p] {
    if {$in_vq && [string match MP_* $name]} {
        set well(VQ) [list 0.0 [expr {$xp - $gap / 2.0}]]
        set xp [expr {$xp + $well_gap}]
        set vdd_start $xp
        set in_vq 0
    }
    set dev [lsearch -inline -index 0 $devices $name]
    lassign $dev name type w l drain gate source
    if {$type eq "n"} {
        set hx [expr {$l / 2.0 + 0.29}]
        set cx [expr {$xn + $hx}]
        set cy [expr {-$w / 2.0 - 0.285}]
        set xn [expr {$cx + $hx + $gap}]
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_g5v0d10v5 \
            w $w l $l nf 1 guard 0 topc 1 botc 0]
        box [expr {$cx - $hx}]um [expr {$cy - $w / 2.0 - 0.285}]um \
            [expr {$cx - $hx}]um [expr {$cy - $w / 2.0 - 0.285}]um
        getcell $cell
        identify $name
        set ydiff [expr {$cy - 0.155}]
        lappend terms [list $source nl [expr {$cx - $l / 2.0 - 0.19}] [expr {$ydiff + $w / 2.0 - 0.1}] 0.14]
        lappend terms [list $drain nl [expr {$cx + $l / 2.0 + 0.19}] [expr {$ydiff + $w / 2.0 - 0.1}] 0.14]
        lappend terms [list $gate nl $cx [expr {$cy + $w / 2.0 + 0.12}] $line_width]
        set top_n 0.3
        set bottom_n [expr {min($bottom_n, $ydiff - $w / 2.0)}]
    } else {
        set hx [expr {$l / 2.0 + 0.47}]
        set cx [expr {$xp + $hx}]
        lappend pmos [list $name $w $l $cx]
        lappend pterms [list $source pu [expr {$cx - $l / 2.0 - 0.19}] sd $w]
        lappend pterms [list $drain pu [expr {$cx + $l / 2.0 + 0.19}] sd $w]
        lappend pterms [list $gate pu $cx gate $w]
        set xp [expr {$cx + $hx + $gap / 2.0}]
    }
}
set well(VDD) [list $vdd_start [expr {$xp - $gap / 2.0}]]
set row_end [expr {max($xn, $xp)}]

# tap terminals
set ytap_n [expr {$bottom_n - 0.9}]
lappend terms [list VSS nl -0.4 $ytap_n $line_width]
foreach group {VQ VDD} {
    lassign $well($group) x1 x2
    lappend pterms [list $group pu [expr {$x1 - 0.4}] tap 0]
}

# track spans
foreach t [concat $terms $pterms] {
    lassign $t net band tx
    set key "$band,$net"
    if {[info exists span($key)]} {
        lassign $span($key) a b
        set span($key) [list [expr {min($a, $tx)}] [expr {max($b, $tx)}]]
    } else {
        set span($key) [list $tx $tx]
    }
}
set all_nets {}
foreach key [lsort [array names span]] {
    set net [lindex [split $key ,] 1]
    if {[lsearch $all_nets $net] < 0} { lappend all_nets $net }
}

# metal3 straps between the bands
# Each sits inside its net's spans where it can, a strap pitch clear of the
# others. The anode's sits left of the rows, beside the quench switch.
set strap_xs {}
foreach net $all_nets {
    set bands {}
    set lo {}
    set hi {}
    foreach band {nl pu} {
        if {[info exists span($band,$net)]} {
            lappend bands $band
            lassign $span($band,$net) a b
            lappend lo $a
            lappend hi $b
        }
    }
    if {[llength $bands] < 2} continue
    if {$net eq "A"} {
        set xs -2.0
    } else {
        set xs [expr {([tcl::mathfunc::max {*}$lo] + [tcl::mathfunc::min {*}$hi]) / 2.0}]
        set k 0
        while {1} {
            set clash 0
            foreach other $strap_xs {
                if {abs($other - $xs) < $strap_pitch} { set clash 1 }
            }
            if {!$clash} break
            incr k
            set xs [expr {$xs + ($k % 2 ? 1 : -1) * $k * $strap_pitch / 2.0}]
        }
    }
    lappend strap_xs $xs
    set strap($net) $xs
    foreach band $bands {
        lassign $span($band,$net) a b
        set span($band,$net) [list [expr {min($a, $xs)}] [expr {max($b, $xs)}]]
    }
}

# track rows, shared by nets whose spans are apart
foreach band {nl pu} {
    set items {}
    foreach net $all_nets {
        if {[info exists span($band,$net)]} {
            lassign $span($band,$net) a b
            lappend items [list $net $a $b]
        }
    }
    set ends {}
    foreach item [lsort -real -index 1 $items] {
        lassign $item net a b
        set row -1
        for {set i 0} {$i < [llength $ends]} {incr i} {
            if {[lindex $ends $i] + 1.2 < $a} { set row $i; break }
        }
        if {$row < 0} {
            set row [llength $ends]
            lappend ends $b
        } else {
            lset ends $row $b
        }
        set track($band,$net) $row
    }
    set rows($band) [llength $ends]
    puts "tracks $band $rows($band)"
}

# band heights
set base(nl) [expr {$top_n + 0.4}]
set base(pu) [expr {$base(nl) + $rows(nl) * $track_pitch + 0.6}]
set top_pg [expr {$base(pu) + $rows(pu) * $track_pitch}]
proc track_y {band net} {
    global base track_pitch track
    return [expr {$base($band) + $track($band,$net) * $track_pitch}]
}

# pMOS row, bottoms aligned over the upper band
set ybottom [expr {$top_pg + 0.6}]
set top_p 0.0
foreach p $pmos {
    lassign $p name w l cx
    set hx [expr {$l / 2.0 + 0.47}]
    set cy [expr {$ybottom + $w / 2.0 + 0.32}]
    set ypmos [expr {$cy + 0.18}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_g5v0d10v5 \
        w $w l $l nf 1 guard 0 topc 0 botc 1]
    box [expr {$cx - $hx}]um [expr {$cy - $w / 2.0 - 0.32}]um \
        [expr {$cx - $hx}]um [expr {$cy - $w / 2.0 - 0.32}]um
    getcell $cell
    identify $name
    set top_p [expr {max($top_p, $ypmos + $w / 2.0)}]
}
set ytap_p [expr {$top_p + 0.9}]
foreach t $pterms {
    lassign $t net band tx kind w
    switch $kind {
        sd { lappend terms [list $net $band $tx [expr {$ybottom + 0.6}] 0.14] }
        gate { lappend terms [list $net $band $tx [expr {$ybottom + 0.18}] $line_width] }
        tap { lappend terms [list $net $band $tx $ytap_p $line_width] }
    }
}

# wells and taps
foreach group {VQ VDD} {
    lassign $well($group) x1 x2
    rect nwell [expr {$x1 - 1.0}] [expr {$top_pg + 0.3}] [expr {$x2 + 0.7}] [expr {$ytap_p + 0.75}]
    rect mvnsubdiff [expr {$x1 - 0.6}] [expr {$ytap_p - 0.25}] $x2 [expr {$ytap_p + 0.25}]
    rect mvnsubdiffcont [expr {$x1 - 0.5}] [expr {$ytap_p - 0.085}] [expr {$x2 - 0.1}] [expr {$ytap_p + 0.085}]
    rect locali [expr {$x1 - 0.58}] [expr {$ytap_p - 0.17}] $x2 [expr {$ytap_p + 0.17}]
    set xt [expr {$x1 - 0.4}]
    rect viali [expr {$xt - 0.085}] [expr {$ytap_p - 0.085}] [expr {$xt + 0.085}] [expr {$ytap_p + 0.085}]
    rect metal1 [expr {$xt - 0.15}] [expr {$ytap_p - 0.15}] [expr {$xt + 0.15}] [expr {$ytap_p + 0.15}]
}
rect mvpsubdiff -0.6 [expr {$ytap_n - 0.25}] $row_end [expr {$ytap_n + 0.25}]
rect mvpsubdiffcont -0.5 [expr {$ytap_n - 0.085}] [expr {$row_end - 0.1}] [expr {$ytap_n + 0.085}]
rect locali -0.58 [expr {$ytap_n - 0.17}] $row_end [expr {$ytap_n + 0.17}]
rect viali -0.485 [expr {$ytap_n - 0.085}] -0.315 [expr {$ytap_n + 0.085}]
rect metal1 -0.55 [expr {$ytap_n - 0.15}] -0.25 [expr {$ytap_n + 0.15}]

# risers, tracks and straps
foreach t $terms {
    lassign $t net band tx ty width
    riser $tx $ty [track_y $band $net] $width
}
set hw [expr {$track_width / 2.0}]
foreach key [array names span] {
    lassign [split $key ,] band net
    lassign $span($key) a b
    set y [track_y $band $net]
    rect metal2 [expr {$a - 0.3}] [expr {$y - $hw}] [expr {$b + 0.3}] [expr {$y + $hw}]
}
foreach net [array names strap] {
    set xs $strap($net)
    set ys {}
    foreach band {nl pu} {
        if {[info exists span($band,$net)]} { lappend ys [track_y $band $net] }
    }
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    rect metal3 [expr {$xs - 0.15}] [expr {$y1 - 0.4}] [expr {$xs + 0.15}] [expr {$y2 + 0.4}]
    foreach y $ys { via2 $xs $y }
}

# labels
foreach net [concat $ports $probed] {
    foreach band {nl pu} {
        if {[info exists span($band,$net)]} break
    }
    lassign $span($band,$net) a b
    set y [track_y $band $net]
    box [expr {$a - 0.3}]um [expr {$y - $hw}]um [expr {$a + 0.3}]um [expr {$y + $hw}]um
    label $net c metal2
    if {[lsearch $ports $net] >= 0} { port make }
}

select top cell
file mkdir build/layout
gds write build/layout/aqc.gds
quit -noprompt
