# Layout of the core: V-to-I, folded 15-stage ring, phase buffers, three feedback units and C1

# sizes
set cap_w 7.25
set cap_l 7.25
set track_pitch 0.46
set slot_pitch 0.7
set level_pitch 0.6
set out_dir build/layout

# geometry helpers
proc g {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [g $x1] [g $y1] [g $x2] [g $y2]
    paint $layer
}

proc via {layer x y {half 0.1}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Wires run 0.15 past both end points, so a 0.2 via on an end point keeps 0.05 of metal beyond it.
proc vwire {layer x y1 y2 {w 0.2}} {
    rect $layer [expr {$x - $w / 2}] [expr {min($y1, $y2) - 0.15}] \
        [expr {$x + $w / 2}] [expr {max($y1, $y2) + 0.15}]
}

proc hwire {layer y x1 x2 {w 0.2}} {
    rect $layer [expr {min($x1, $x2) - 0.15}] [expr {$y - $w / 2}] \
        [expr {max($x1, $x2) + 0.15}] [expr {$y + $w / 2}]
}

proc label_at {name layer x y} {
    box values [g [expr {$x - 0.05}]] [g [expr {$y - 0.05}]] [g [expr {$x + 0.05}]] [g [expr {$y + 0.05}]]
    label $name c $layer
}

proc point {spec} {
    findlabel $spec
    set b [box values]
    return [list [lindex $b 0] [lindex $b 1]]
}

# Top-level metal4 legs and metal5 levels are claimed here, so two nets that would touch stop the run.
set claims {}
proc claim {layer x1 y1 x2 y2 net} {
    global claims
    foreach c $claims {
        lassign $c l a1 b1 a2 b2 n
        if {$l ne $layer || $n eq $net} continue
        if {$x1 < $a2 + 0.3 && $a1 < $x2 + 0.3 && $y1 < $b2 + 0.3 && $b1 < $y2 + 0.3} {
            error "$layer of $net at $x1 $y1 $x2 $y2 meets $n"
        }
    }
    lappend claims [list $layer $x1 $y1 $x2 $y2 $net]
}

# A leg shorter than 0.5 um is lengthened upwards to keep the metal4 minimum area.
proc leg {net x y1 y2} {
    set lo [expr {min($y1, $y2)}]
    set hi [expr {max($y1, $y2, $lo + 0.5)}]
    claim m4 $x $lo $x $hi $net
    vwire m4 $x $lo $hi
}

proc level {net y x1 x2} {
    claim m5 [expr {min($x1, $x2)}] $y [expr {max($x1, $x2)}] $y $net
    hwire m5 $y $x1 $x2
}

# Row cell
# Devices sit in one row with their gates up. Each terminal rises (or falls, for nets below the
# row) on its own metal2 line to a metal3 track of its net. Source and drain lines step 0.2 um
# outwards first, because the gate pad sits closer than the metal2 space. Full-width tracks reach
# both cell edges and join the neighbours by abutment; the others stay 0.6 um inside.
proc row_cell {name devices above below full rowtop {zone {}} {attach {}}} {
    global track_pitch slot_pitch
    load $name
    set x 0.6
    set m2_right 0.0
    set bb_right 0.0
    set terminals {}
    set wells {}
    set well {}
    set slots {}
    set index 0
    foreach entry $devices {
        set kind [lindex $entry 0]
        switch $kind {
            gap { set x [expr {max($x, $bb_right, $m2_right) + [lindex $entry 1]}] ; continue }
            to { set x [lindex $entry 1] ; continue }
            slots {
                # leg positions over the devices that follow, which take no room of their own
                set zx [expr {max($x, $m2_right) + 0.3}]
                foreach net [lrange $entry 1 end] {
                    lappend slots [list $net $zx]
                    set zx [expr {$zx + $slot_pitch}]
                }
                continue
            }
            ptap - ntap {
                set cx [expr {max($x, $bb_right + 0.3, $m2_right + 0.36)}]
                if {$kind eq "ptap"} { set diff psd ; set cont psc } else { set diff nsd ; set cont nsc }
                rect $diff [expr {$cx - 0.25}] 0.2 [expr {$cx + 0.25}] 1.4
                rect $cont [expr {$cx - 0.08}] 0.27 [expr {$cx + 0.08}] 1.33
                rect m1 [expr {$cx - 0.13}] 0.22 [expr {$cx + 0.13}] 1.38
                via via1 $cx 0.8
                lappend terminals [list [lindex $entry 1] $cx 0.8]
                if {$kind eq "ntap"} {
                    lappend well [list [expr {$cx - 0.6}] -0.2 [expr {$cx + 0.6}] 1.8]
                }
                set m2_right [expr {$cx + 0.1}]
                set bb_right [expr {$cx + 0.25}]
                set x $bb_right
            }
            n - p {
                lassign $entry kind w l d gate s
                incr index
                set inst M$index
                set x0 [expr {max($x, $bb_right + ($kind eq "n" ? 0.25 : 0.0))}]
                box values [g $x0] 0 [g $x0] 0
                # Below 0.6 um the generator's gate via lands within the metal space of the
                # source and drain vias, so narrow devices get their poly contact further out.
                set extra {}
                if {$w < 0.6} { set extra {gate_to_polycont 0.4} }
                magic::gencell sg13g2::sg13_lv_${kind}mos $inst w $w l $l nf 1 topc 1 botc 0 {*}$extra
                load $name
                lassign [point $inst/D] dx dy
                # Metal2 lines of 0.2 um count as wide (M2.e), so they keep 0.26 um apart.
                set need [expr {$m2_right + 0.26 - ($dx - 0.3)}]
                if {$need > 0} {
                    select cell $inst
                    move e [g [expr {$need + 0.005}]]
                    lassign [point $inst/D] dx dy
                }
                lassign [point $inst/S] sx sy
                lassign [point $inst/G] gx gy
                select cell $inst
                set bb [box values]
                if {[lindex $bb 3] > $rowtop} { error "$name: $inst is taller than the row" }
                if {$w < 0.6} {
                    # metal1 minimum area on the short contacts
                    foreach {cx cy} [list $dx $dy $sx $sy] {
                        rect m1 [expr {$cx - 0.15}] [expr {$cy - 0.25}] [expr {$cx + 0.15}] [expr {$cy + 0.1}]
                    }
                }
                # source and drain step outwards
                rect m2 [expr {$dx - 0.3}] [expr {$dy - 0.1}] [expr {$dx + 0.1}] [expr {$dy + 0.1}]
                rect m2 [expr {$sx - 0.1}] [expr {$sy - 0.1}] [expr {$sx + 0.3}] [expr {$sy + 0.1}]
                lappend terminals [list $d [expr {$dx - 0.2}] $dy] [list $gate $gx $gy] \
                    [list $s [expr {$sx + 0.2}] $sy]
                if {$kind eq "p"} { lappend well $bb }
                set m2_right [expr {$sx + 0.3}]
                set bb_right [lindex $bb 2]
                set x $bb_right
            }
        }
        # close a well group at a change of type
        if {$kind in {n ptap} && [llength $well]} { lappend wells $well ; set well {} }
    }
    if {[llength $well]} { lappend wells $well }
    foreach group $wells {
        set x1 1e9 ; set y1 1e9 ; set x2 -1e9 ; set y2 -1e9
        foreach b $group {
            set x1 [expr {min($x1, [lindex $b 0])}]
            set y1 [expr {min($y1, [lindex $b 1])}]
            set x2 [expr {max($x2, [lindex $b 2])}]
            set y2 [expr {max($y2, [lindex $b 3])}]
        }
        rect nwell $x1 $y1 $x2 $y2
    }

    # port zone at the right end
    set zx [expr {max($x, $m2_right) + 0.5}]
    foreach net $zone {
        lappend slots [list $net $zx]
        set zx [expr {$zx + $slot_pitch}]
    }
    set width [g [expr {$zx + 0.4}]]
    foreach a $attach { lappend slots $a }

    # tracks: above bottom to top, then the vdda rail; below nearest first, then the vssa rail
    set tracks [dict create]
    set y [expr {$rowtop + 0.7}]
    foreach net $above {
        dict set tracks $net $y
        set y [expr {$y + $track_pitch}]
    }
    set top [expr {$y + 0.3 - $track_pitch + 0.4}]
    dict set tracks vdda $top
    set y -0.7
    foreach net $below {
        dict set tracks $net $y
        set y [expr {$y - $track_pitch}]
    }
    set bottom [expr {$y - 0.3 + $track_pitch - 0.4}]
    dict set tracks vssa $bottom

    set spans [dict create]
    foreach t [concat $terminals $slots] {
        set net [lindex $t 0]
        if {$net eq "-" || ![dict exists $tracks $net]} { error "$name: no track for $net" }
        set tx [lindex $t 1]
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] a b
            dict set spans $net [list [expr {min($a, $tx)}] [expr {max($b, $tx)}]]
        } else {
            dict set spans $net [list $tx $tx]
        }
    }
    foreach t $terminals {
        lassign $t net tx ty
        set yt [dict get $tracks $net]
        vwire m2 $tx $ty $yt
        via via2 $tx $yt
    }
    dict for {net yt} $tracks {
        if {$net eq "-"} continue
        set w [expr {$net in {vdda vssa} ? 0.6 : 0.2}]
        if {$net in $full} {
            rect m3 0 [expr {$yt - $w / 2}] $width [expr {$yt + $w / 2}]
            label_at $net m3 0.3 $yt
        } elseif {[dict exists $spans $net]} {
            lassign [dict get $spans $net] a b
            hwire m3 $yt $a $b $w
            label_at $net m3 $a $yt
        }
    }
    select top cell
    set bb [box values]
    return [dict create width $width tracks $tracks slots $slots \
        top [expr {$top + 0.3}] bottom [expr {$bottom - 0.3}] bbox $bb]
}

# Place a cell so that its own coordinates shift by (x, y).
proc place {cell inst info x y} {
    lassign [dict get $info bbox] bx by
    box values [g [expr {$x + $bx}]] [g [expr {$y + $by}]] [g [expr {$x + $bx}]] [g [expr {$y + $by}]]
    getcell $cell
    identify $inst
}

proc slot_x {info net {which 0}} {
    set found {}
    foreach s [dict get $info slots] {
        if {[lindex $s 0] eq $net} { lappend found [lindex $s 1] }
    }
    return [lindex $found $which]
}

proc track_y {info net} { return [dict get [dict get $info tracks] $net] }

# ring stage: vco_cell and its phase buffer
# The NAND enable gates go to the en track in stage 0 and to vdda in the others, so stage 0
# differs from the others only where those two gates meet a track.
# The NAND's output devices and the buffer's input gates face each other across the n-to-p
# boundary, where the ring legs land, so the ring node's own wire is a few microns long. The
# 4 um starving PMOS is drawn as two 2 um devices to keep the row low.
proc stage_devices {enable} {
    return [list \
        {ptap vssa} \
        {n 1 0.13 ph mid2 vssa} \
        {n 0.3 0.13 mid2 mid1 vssa} \
        {n 2 0.26 nb vbn vssa} \
        [list n 0.6 0.13 x $enable nb] \
        {n 0.6 0.13 out in x} \
        {n 0.3 0.13 mid1 out vssa} \
        {slots in out out out} \
        {gap 0.9} \
        {p 0.6 0.13 mid1 out vdda} \
        {p 1 0.13 out in vp} \
        [list p 1 0.13 out $enable vp] \
        {p 2 0.26 vp vbp vdda} \
        {p 2 0.26 vp vbp vdda} \
        {p 0.6 0.13 mid2 mid1 vdda} \
        {p 2 0.13 ph mid2 vdda} \
        {ntap vdda}]
}

set ring_full {vbn vbp en vdda vssa}
# row height of the tallest device, shared by every ring-row cell
set ring_rowtop 3.3
# Empty tracks part the ring input from the output and the bias rails from each other and from
# en, where neighbouring tracks coupled 2 fF between ring nodes and 80 fF onto vbp.
set stage_above {in - out vbn - vbp - en x nb vp mid1 mid2 ph}
set stage_zone {ph ph}

set stage_info [row_cell stage [stage_devices vdda] $stage_above {} $ring_full $ring_rowtop $stage_zone]
set stage0_info [row_cell stage0 [stage_devices en] $stage_above {} $ring_full $ring_rowtop $stage_zone]

# clock buffers of the feedback units
# Each sits beside its ring node, so the tap on the ring stays short and the long run to the
# feedback row is driven. The buffer for ring7 fills the free top-row column above stage 7 and
# lands on the stage's slots; those for ring2 and ring12 sit in the gap under column 2.
set clock_devices {
    {ptap vssa}
    {n 0.3 0.13 mid1 ckin vssa}
    {n 0.3 0.13 mid2 mid1 vssa}
    {n 1 0.13 fbclk mid2 vssa}
    {gap 0.9}
    {p 2 0.13 fbclk mid2 vdda}
    {p 0.6 0.13 mid2 mid1 vdda}
    {p 0.6 0.13 mid1 ckin vdda}
    {ntap vdda}
}
set clock_above {ckin mid1 mid2 fbclk}
set clock_info [row_cell clock $clock_devices $clock_above {} {vssa} 3.0 {ckin fbclk vdda vssa}]
set stage_width [dict get $stage_info width]
set clock_top_info [row_cell clock_top \
    [concat $clock_devices [list [list to [expr {$stage_width - 0.9}]]]] $clock_above {} {vssa} 3.0 {} \
    [list [list ckin [slot_x $stage_info in]] [list fbclk [slot_x $stage_info out 1]] \
        [list vdda [slot_x $stage_info out 2]]]]

# V-to-I
# The 20 um floor device and the 4 um mirror lie along the row, which sets the cell's width. The
# 5 um input PMOS and the 4 um enable switch are drawn as two devices each to keep the row low.
set bias_devices {
    {ptap vssa}
    {n 0.5 0.26 vbn vbn sn1}
    {n 2 0.13 sn1 en vssa}
    {n 0.5 0.26 vbp vbn sn2}
    {n 2 0.13 sn2 en vssa}
    {n 0.5 0.13 vbp enb vssa}
    {n 0.3 0.13 enb en vssa}
    {n 0.15 20 pf ibias sf}
    {ptap vssa}
    {n 0.3 0.13 sf en vssa}
    {gap 0.9}
    {p 2.5 0.13 vbn vctrl vdda}
    {p 2.5 0.13 vbn vctrl vdda}
    {p 1 0.26 vbp vbp sp}
    {p 2 0.13 sp enb vdda}
    {p 2 0.13 sp enb vdda}
    {p 0.5 0.13 vbn en vdda}
    {p 0.6 0.13 enb en vdda}
    {p 1 1 pf pf vdda}
    {p 0.15 4 vbn pf vdda}
    {ntap vdda}
}
set bias_above {vctrl - ibias vbn - vbp - en sn1 sn2 sp enb pf sf}
set bias_info [row_cell vi $bias_devices $bias_above {} $ring_full $ring_rowtop {vctrl ibias}]

# feedback unit: non-overlapping clock generator
# The 2-finger drivers are drawn as two single-finger devices side by side.
set unit_devices {
    {ptap vssa}
    {n 0.5 0.13 ckb fbclk vssa}
    {n 0.5 0.13 ck ckb vssa}
    {n 1 0.13 y1 ck g1x1}
    {n 1 0.13 g1x1 en g1x2}
    {n 1 0.13 g1x2 q2 vssa}
    {n 1 0.13 phi1 y1 vssa}
    {n 1 0.13 phi1 y1 vssa}
    {n 1 0.13 phi1b phi1 vssa}
    {n 0.5 0.5 d1 phi1b vssa}
    {n 0.5 0.5 q1 d1 vssa}
    {n 1 0.13 y2 ckb g2x1}
    {n 1 0.13 g2x1 en g2x2}
    {n 1 0.13 g2x2 q1 vssa}
    {n 1 0.13 phi2 y2 vssa}
    {n 1 0.13 phi2 y2 vssa}
    {n 1 0.13 phi2b phi2 vssa}
    {n 0.5 0.5 d2 phi2b vssa}
    {n 0.5 0.5 q2 d2 vssa}
    {ptap vssa}
    {gap 0.9}
    {ntap vdda}
    {p 1 0.13 ckb fbclk vdda}
    {p 1 0.13 ck ckb vdda}
    {p 1 0.13 y1 ck vdda}
    {p 1 0.13 y1 en vdda}
    {p 1 0.13 y1 q2 vdda}
    {p 2 0.13 phi1 y1 vdda}
    {p 2 0.13 phi1 y1 vdda}
    {p 2 0.13 phi1b phi1 vdda}
    {p 1 0.5 d1 phi1b vdda}
    {p 1 0.5 q1 d1 vdda}
    {ntap vdda}
    {p 1 0.13 y2 ckb vdda}
    {p 1 0.13 y2 en vdda}
    {p 1 0.13 y2 q1 vdda}
    {p 2 0.13 phi2 y2 vdda}
    {p 2 0.13 phi2 y2 vdda}
    {p 2 0.13 phi2b phi2 vdda}
    {p 1 0.5 d2 phi2b vdda}
    {p 1 0.5 q2 d2 vdda}
    {ntap vdda}
}
# One empty track on top matches the switch row, which carries en past its 18 tracks.
set unit_above {en fbclk ckb ck y1 g1x1 g1x2 q2 phi1 phi1b d1 q1 y2 g2x1 g2x2 phi2 phi2b d2 -}
set unit_info [row_cell feedback $unit_devices $unit_above {-} {en vdda vssa} 3.0 \
    {fbclk phi1 phi1b phi2 phi2b}]
# the unit right of the switches takes its clocks at its left end
set unit_left_info [row_cell feedback_left [concat {{slots fbclk phi1 phi1b phi2 phi2b}} $unit_devices] \
    $unit_above {-} {en vdda vssa} 3.0]

# switches of the three units, under their capacitors
# Each unit's devices are spread over two capacitor pitches, so topa and topb drop straight down.
# The groups follow the units' order in the row (0, 2, switches, 1), each with its phase legs
# at its own left end.
set switch_order {0 2 1}
# The bottom plates stand 0.3 um apart and join through a strip above them. Abutted plates
# would bring the top plates within the 1.64 um TopMetal1 space (TM1.b).
set cap_pitch [expr {$cap_w + 1.5}]
set switch_devices {}
set switch_above {}
set unit_start 1.0
for {set p 0} {$p < 3} {incr p} {
    set k [lindex $switch_order $p]
    lappend switch_devices [list to [expr {$unit_start + 2 * $p * $cap_pitch}]] \
        [list slots phi1_$k phi1b_$k phi2_$k phi2b_$k] {ptap vssa}
    foreach side {a b} clock {phi2 phi1} erase {phi1 phi2} {
        lappend switch_devices \
            [list n 1.5 0.13 top${side}$k ${clock}_$k sum] \
            [list n 1.5 0.13 top${side}$k ${clock}_$k sum] \
            [list n 1 0.13 top${side}$k ${erase}_$k vssa] \
            [list n 1.5 0.13 sum ${clock}b_$k sum]
    }
    lappend switch_above phi1_$k phi1b_$k phi2_$k phi2b_$k topa$k topb$k
}
lappend switch_devices [list to [expr {$unit_start + 6 * $cap_pitch}]]
set switch_attach {}
for {set p 0} {$p < 3} {incr p} {
    set k [lindex $switch_order $p]
    lappend switch_attach \
        [list topa$k [expr {$unit_start + (2 * $p + 0.5) * $cap_pitch}]] \
        [list topb$k [expr {$unit_start + (2 * $p + 1.5) * $cap_pitch}]]
}
lappend switch_attach [list sum [expr {$unit_start + 3 * $cap_pitch}]]
# The en track passes through the switch row to the unit beyond it, and empty tracks keep the
# rails level with the units' rails.
while {[llength $switch_above] < [llength $unit_above] - 1} { set switch_above [linsert $switch_above 0 -] }
set switch_above [linsert $switch_above 0 en]
set switch_info [row_cell switches $switch_devices $switch_above {sum} {en vdda vssa} 3.0 \
    {} $switch_attach]

# Top cell
load core
set left 4.5
set spine [dict create vssa 0.6 vdda 1.5 en 2.3 vbn 3.0 vbp 3.7]
set unit_width [dict get $unit_info width]
set bias_width [dict get $bias_info width]

# feedback row: units 0 and 2, the switches, unit 1
set row_y(feedback) 2.5
set unit_x(0) $left
set unit_x(2) [expr {$left + $unit_width}]
set switch_x [expr {$left + 2 * $unit_width}]
set unit_x(1) [expr {$switch_x + [dict get $switch_info width]}]
set unit_cell(0) $unit_info
set unit_cell(2) $unit_info
set unit_cell(1) $unit_left_info
place feedback unit0 $unit_info $unit_x(0) $row_y(feedback)
place feedback unit2 $unit_info $unit_x(2) $row_y(feedback)
place switches switch $switch_info $switch_x $row_y(feedback)
place feedback_left unit1 $unit_left_info $unit_x(1) $row_y(feedback)

# capacitor row, dummy at each end
set cap_y [expr {$row_y(feedback) + [lindex [dict get $unit_info bbox] 3] + 6.5}]
set plate [expr {($cap_w + 1.2) / 2}]
for {set i 0} {$i < 8} {incr i} {
    set cap_x($i) [expr {$switch_x + $unit_start + ($i - 0.5) * $cap_pitch}]
    box values [g [expr {$cap_x($i) - $plate}]] [g [expr {$cap_y - $plate}]] \
        [g [expr {$cap_x($i) - $plate}]] [g [expr {$cap_y - $plate}]]
    magic::gencell sg13g2::cap_cmim C$i w $cap_w l $cap_l
    load core
}

# Top plates leave on TopMetal1 to a TopVia1 placed 1.12 um clear of the MIM contact (MIM.c, MIM.d).
foreach i {0 1 2 3 4 5 6 7} {
    set x $cap_x($i)
    set via_y [expr {$cap_y - 5.0}]
    rect m6 [expr {$x - 0.82}] [expr {$via_y - 0.63}] [expr {$x + 0.82}] [expr {$cap_y - 3.0}]
    via via5 $x $via_y 0.31
    if {$i == 0 || $i == 7} {
        # dummy: top plate tied to the bottom plate
        rect m5 [expr {$x - 0.31}] $via_y [expr {$x + 0.31}] [expr {$cap_y - $plate + 0.1}]
        continue
    }
    set k [lindex $switch_order [expr {($i - 1) / 2}]]
    set net [expr {$i % 2 ? "topa$k" : "topb$k"}]
    rect m5 [expr {$x - 0.31}] [expr {$via_y - 1.2}] [expr {$x + 0.31}] $via_y
    via via4 $x [expr {$via_y - 0.9}]
    set track [expr {$row_y(feedback) + [track_y $switch_info $net]}]
    leg $net $x [expr {$via_y - 0.9}] $track
    via via3 $x $track
}

# ring rows
set row_y(bottom) [expr {$cap_y + $plate + 1.2 - [lindex [dict get $stage_info bbox] 1] + 0.6}]
set row_height [expr {[dict get $stage_info top] - [dict get $stage_info bottom]}]
set row_y(top) [expr {$row_y(bottom) + $row_height + 0.4}]
place vi vi $bias_info $left $row_y(bottom)
for {set k 0} {$k < 8} {incr k} {
    set column_x($k) [expr {$left + $bias_width + $k * $stage_width}]
}
# stage k sits in column k of the bottom row, or in column 14 - k of the top row
for {set k 0} {$k < 15} {incr k} {
    if {$k < 8} {
        set stage_row($k) bottom
        set stage_x($k) $column_x($k)
    } else {
        set stage_row($k) top
        set stage_x($k) $column_x([expr {14 - $k}])
    }
    set cell [expr {$k == 0 ? "stage0" : "stage"}]
    place $cell stage$k $stage_info $stage_x($k) $row_y($stage_row($k))
}

# bottom plates to vssa, through a strip above the row clear of the MIM by more than 0.81 um (MIM.i)
set strip_y [expr {$cap_y + $plate}]
rect m5 [expr {$cap_x(0) - $plate}] $strip_y [expr {$cap_x(7) + $plate}] [expr {$strip_y + 1.0}]
set vssa_y [expr {$row_y(bottom) + [track_y $stage_info vssa]}]
foreach i {0 2} {
    set x [expr {$cap_x($i) - 2.0}]
    via via4 $x [expr {$strip_y + 0.6}]
    leg vssa $x [expr {$strip_y + 0.6}] $vssa_y
    via via3 $x $vssa_y
}

# Three-point route: a metal4 leg from a track to a metal5 level, along it, and a leg to the other track.
proc route {net x1 y1 level x2 y2} {
    via via3 $x1 $y1
    leg $net $x1 $y1 $level
    via via4 $x1 $level
    level $net $level $x1 $x2
    via via4 $x2 $level
    leg $net $x2 $level $y2
    via via3 $x2 $y2
}

# ring nodes
# Every node leaves its stage at the same slot and enters the next at the same slot, so the
# nodes within a row have equal length; the two nodes at the fold run one row height more.
proc stage_point {k net which} {
    global stage_x row_y stage_row stage_info
    set x [expr {$stage_x($k) + [slot_x $stage_info $net $which]}]
    set y [expr {$row_y($stage_row($k)) + [track_y $stage_info $net]}]
    return [list $x $y]
}
# Ring hops alternate between two metal5 levels under the stage's input track, so neighbouring
# hops in the top row, which overlap by one slot, never share a level.
proc hop_y {k row} {
    global row_y level_pitch stage_info
    return [expr {$row_y($row) + [track_y $stage_info in] - 1.2 + ($k % 2) * $level_pitch}]
}
for {set k 0} {$k < 15} {incr k} {
    set next [expr {($k + 1) % 15}]
    lassign [stage_point $k out 0] x1 y1
    lassign [stage_point $next in 0] x2 y2
    if {$k == 14} {
        # above the output track, clear of the hop that leaves the same slot of stage 0
        set level [expr {$row_y(bottom) + [track_y $stage_info out] + 1.0}]
    } else {
        set level [hop_y $k $stage_row($next)]
    }
    via via3 $x1 $y1
    leg ring$k $x1 $y1 $level
    via via4 $x1 $level
    level ring$k $level $x1 $x2
    via via4 $x2 $level
    leg ring$k $x2 $level $y2
    via via3 $x2 $y2
}

# phase outputs leave on the top edge
set top_y [expr {$row_y(top) + [dict get $stage_info top] + 0.8}]
for {set k 0} {$k < 15} {incr k} {
    lassign [stage_point $k ph [expr {$stage_row($k) eq "bottom" ? 0 : 1}]] x y
    via via3 $x $y
    leg ph$k $x $y $top_y
    label_at ph$k m4 $x [expr {$top_y + 0.05}]
}

# clock buffers: ring7 above stage 7, ring2 and ring12 under column 2
place clock_top clock1 $clock_top_info $column_x(7) $row_y(top)
set clock_width [dict get $clock_info width]
set clock_y [expr {$row_y(feedback) + [lindex [dict get $unit_info bbox] 3] + 0.8 \
    - [lindex [dict get $clock_info bbox] 1]}]
# left of the capacitor row, and clear of the taps that come down in the column
set clock_x(2) [expr {min($column_x(2) + $stage_width - $clock_width - 2.5, \
    $cap_x(0) - $plate - 4.5 - $clock_width)}]
set clock_x(0) [expr {$clock_x(2) - $clock_width}]
foreach k {0 2} stage {2 12} which {1 2} {
    place clock clock$k $clock_info $clock_x($k) $clock_y
    lassign [stage_point $stage out $which] x1 y1
    set x2 [expr {$clock_x($k) + [slot_x $clock_info ckin]}]
    set y2 [expr {$clock_y + [track_y $clock_info ckin]}]
    route ring$stage $x1 $y1 [expr {$row_y(bottom) - 2.0 - $k * $level_pitch / 2}] $x2 $y2
    set clock_out($k) [list [expr {$clock_x($k) + [slot_x $clock_info fbclk]}] \
        [expr {$clock_y + [track_y $clock_info fbclk]}]]
    # supplies from the rails of the rows above and below
    set x [expr {$clock_x($k) + [slot_x $clock_info vdda]}]
    set y1 [expr {$clock_y + [track_y $clock_info vdda]}]
    set y2 [expr {$row_y(feedback) + [track_y $unit_info vdda]}]
    via via3 $x $y1
    leg vdda $x $y1 $y2
    via via3 $x $y2
    set x [expr {$clock_x($k) + [slot_x $clock_info vssa]}]
    set y1 [expr {$clock_y + [track_y $clock_info vssa]}]
    set y2 [expr {$row_y(bottom) + [track_y $stage_info vssa]}]
    via via3 $x $y1
    leg vssa $x $y1 $y2
    via via3 $x $y2
}

# The ring7 buffer takes its input from the fold leg of ring7, which passes its column.
set x1 [expr {$column_x(7) + [slot_x $clock_top_info ckin]}]
set y1 [expr {$row_y(top) + [track_y $clock_top_info ckin]}]
set x2 [expr {$column_x(7) + [slot_x $stage_info out 0]}]
set level [expr {$row_y(top) + [track_y $stage_info in] - 1.8}]
via via3 $x1 $y1
leg ring7 $x1 $y1 $level
via via4 $x1 $level
level ring7 $level $x1 $x2
via via4 $x2 $level
set clock_out(1) [list [expr {$column_x(7) + [slot_x $clock_top_info fbclk]}] \
    [expr {$row_y(top) + [track_y $clock_top_info fbclk]}]]
# its vdda from the top row's rail, carried over the free column
set x [expr {$column_x(7) + [slot_x $clock_top_info vdda]}]
set y1 [expr {$row_y(top) + [track_y $clock_top_info vdda]}]
set y2 [expr {$row_y(top) + [track_y $stage_info vdda]}]
rect m3 [expr {$column_x(7) - 0.1}] [expr {$y2 - 0.3}] [expr {$x + 0.3}] [expr {$y2 + 0.3}]
via via3 $x $y1
leg vdda $x $y1 $y2
via via3 $x $y2

# feedback clocks and phases on metal5 levels over the feedback row
proc feedback_level {i} {
    global row_y level_pitch
    return [expr {$row_y(feedback) + 4.0 + $i * $level_pitch}]
}
foreach k {0 1 2} {
    lassign $clock_out($k) x1 y1
    set x2 [expr {$unit_x($k) + [slot_x $unit_cell($k) fbclk]}]
    set y2 [expr {$row_y(feedback) + [track_y $unit_info fbclk]}]
    route fb_clk$k $x1 $y1 [feedback_level $k] $x2 $y2
}
set i 3
foreach k {0 1 2} {
    foreach phase {phi1 phi1b phi2 phi2b} {
        set net ${phase}_$k
        set x1 [expr {$unit_x($k) + [slot_x $unit_cell($k) $phase]}]
        set y1 [expr {$row_y(feedback) + [track_y $unit_info $phase]}]
        set x2 [expr {$switch_x + [slot_x $switch_info $net]}]
        set y2 [expr {$row_y(feedback) + [track_y $switch_info $net]}]
        route $net $x1 $y1 [feedback_level $i] $x2 $y2
        incr i
    }
}

# sum leaves on the bottom edge
set x [expr {$switch_x + [slot_x $switch_info sum]}]
set y [expr {$row_y(feedback) + [track_y $switch_info sum]}]
via via3 $x $y
leg sum $x $y 0
label_at sum m4 $x 0.05

# rails, enable and starving biases to the spine on the left edge
set rows [list [list feedback $unit_info $left {vssa vdda en}] \
    [list bottom $stage_info $left {vssa vdda en vbn vbp}] \
    [list top $stage_info $column_x(0) {vssa vdda en vbn vbp}]]
set spine_span [dict create]
foreach r $rows {
    lassign $r row info x_end nets
    foreach net $nets {
        set y [expr {$row_y($row) + [track_y $info $net]}]
        set w [expr {$net in {vdda vssa} ? 0.6 : 0.2}]
        rect m3 0 [expr {$y - $w / 2}] $x_end [expr {$y + $w / 2}]
        set x [dict get $spine $net]
        via via3 $x $y
        dict lappend spine_span $net $y
    }
}
dict for {net ys} $spine_span {
    set x [dict get $spine $net]
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    set w [expr {$net in {vdda vssa} ? 0.6 : 0.2}]
    claim m4 $x $y1 $x $y2 $net
    vwire m4 $x $y1 $y2 $w
    label_at $net m4 $x $y1
}
foreach net {vctrl ibias} {
    set y [expr {$row_y(bottom) + [track_y $bias_info $net]}]
    hwire m3 $y 0.15 [expr {$left + [slot_x $bias_info $net]}]
    label_at $net m3 0.2 $y
}

# output
select top cell
puts "core bbox [box values]"
file mkdir $out_dir
cd $out_dir
writeall force
gds write core.gds
quit -noprompt
