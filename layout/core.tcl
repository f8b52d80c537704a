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
# Devices sit in one row. Each terminal rises or falls on its own metal2 line to a metal3 track of
# its net: above lists the tracks over the row from the nearest up, below those under it from the
# nearest down, where the rails go unless they are listed. An entry "-" is an empty track, and
# nets joined by "/" share one track at different places along it. A gate whose track is below
# gets its contact at the bottom. A source or drain line that leaves toward the gate pad's side
# steps 0.2 um outwards first, because the pad sits closer than the metal2 space; the others leave
# straight from their contacts. Neighbours whose drain and source share a net join them on one
# line, and neighbours whose gates share a net share one gate line where nothing between them
# leaves toward the pads. A net left with one terminal needs no track. Full-width tracks reach
# both cell edges and join the neighbours by abutment ("net>" only the right edge); the others end
# at their outermost terminals.
proc track_stack {entries start dir} {
    global track_pitch
    set tracks [dict create]
    set edge $start
    set previous {}
    foreach entry $entries {
        set rail [expr {$entry in {vdda vssa}}]
        set w [expr {$rail ? 0.6 : 0.2}]
        set space [expr {$previous eq "" ? 0 : ($rail || $previous ? 0.3 : $track_pitch - 0.2)}]
        set y [expr {$edge + $dir * ($space + $w / 2)}]
        foreach net [split $entry /] { dict set tracks $net $y }
        set edge [expr {$y + $dir * $w / 2}]
        set previous $rail
    }
    return [list $tracks $edge]
}

# Two contacts join on a metal2 bar at the middle of the narrower device, moved into the wider
# one's via column, if it still meets the narrower one's via. Every diffusion starts at 0.2 um.
# The joint line rises from the via column of a device whose gate pad is on the other side.
proc joins {prev entry below_nets} {
    lassign $entry kind w l d gate
    if {![dict size $prev] || [dict get $prev kind] ne $kind || [dict get $prev s] ne $d} { return 0 }
    set narrow [expr {min($w, [dict get $prev w])}]
    set wide [expr {max($w, [dict get $prev w])}]
    set reach [expr {max(0.0, $wide / 2.0 - 0.235)}]
    set line_down [expr {$d in $below_nets}]
    return [expr {abs($narrow / 2.0 - $wide / 2.0) - $reach <= 0.1 + 1e-9 \
        && ([dict get $prev gate_down] != $line_down || ($gate in $below_nets) != $line_down)}]
}

proc row_cell {name devices above below full rowtop {zone {}} {attach {}}} {
    global track_pitch slot_pitch
    foreach rail {vssa vdda} {
        if {$rail ni [concat $above $below]} { lappend below $rail }
    }
    set below_nets [split [join $below /] /]
    load $name
    set x 0.6
    set m2_right 0.0
    set bb_right 0.0
    set terminals {}
    set wells {}
    set well {}
    set slots {}
    set index 0
    set prev {}
    set pending {}
    foreach entry [concat $devices {{end}}] {
        set kind [lindex $entry 0]
        if {[llength $pending] && !($kind in {n p} && [joins $prev $entry $below_nets])} {
            # the previous device's source on its own line
            lassign $pending net sx sy step
            if {$step} {
                rect m2 [expr {$sx - 0.1}] [expr {$sy - 0.1}] [expr {$sx + 0.3}] [expr {$sy + 0.1}]
                lappend terminals [list $net [expr {$sx + 0.2}] $sy]
            } else {
                lappend terminals [list $net $sx $sy]
            }
            set pending {}
        }
        if {$kind ni {n p}} { set prev {} }
        switch $kind {
            end { break }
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
                set cx [expr {max($x, $bb_right + 0.5, $m2_right + 0.36)}]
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
                # A line that leaves toward the gate pad's side steps 0.2 um outwards first,
                # because the pad sits closer than the metal2 space; one that leaves the other
                # way rises straight from its contact.
                set gate_down [expr {$gate in $below_nets}]
                set d_step [expr {($d in $below_nets) == $gate_down}]
                set s_step [expr {($s in $below_nets) == $gate_down}]
                # A drain on the net of the previous device's source joins it on one line.
                set merge [joins $prev $entry $below_nets]
                if {$merge} { set pending {} }
                # A PMOS box holds its own well, 0.31 um beyond the diffusion, so two PMOS overlap.
                if {$kind eq "p" && [dict size $prev] && [dict get $prev kind] eq "p"} {
                    set x0 [expr {$bb_right - 0.37}]
                } else {
                    set x0 [expr {max($x, $bb_right + 0.25)}]
                }
                box values [g $x0] 0 [g $x0] 0
                # Below 0.6 um the generator's gate via lands within the metal space of the
                # source and drain vias, so narrow devices get their poly contact further out.
                set extra {}
                if {$w < 0.6} { set extra {gate_to_polycont 0.4} }
                if {$gate_down} { set contacts {topc 0 botc 1} } else { set contacts {topc 1 botc 0} }
                magic::gencell sg13g2::sg13_lv_${kind}mos $inst w $w l $l nf 1 {*}$contacts {*}$extra
                load $name
                # every diffusion starts 0.2 um up, wherever the gate pad is
                lassign [point $inst/D] dx dy
                select cell $inst
                move n [g [expr {0.2 - ($dy - $w / 2.0)}]]
                lassign [point $inst/D] dx dy
                # Metal2 lines of 0.2 um count as wide (M2.e), so they keep 0.26 um apart; joined
                # contacts keep their metal1 (0.18 um) and diffusion apart.
                if {$merge} {
                    set need [expr {[dict get $prev sx] + 0.52 - $dx}]
                } else {
                    set need [expr {$m2_right + 0.26 - ($dx - ($d_step ? 0.3 : 0.1))}]
                }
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
                if {$merge} {
                    # a bar between the two contacts, at the middle of the narrower one
                    set psx [dict get $prev sx]
                    set psy [dict get $prev sy]
                    set pw [dict get $prev w]
                    lassign [expr {$w < $pw ? [list $dy $psy $pw] : [list $psy $dy $w]}] bar wide_y wide_w
                    set reach [expr {max(0.0, $wide_w / 2.0 - 0.235)}]
                    set narrow_y $bar
                    set bar [expr {min(max($bar, $wide_y - $reach), $wide_y + $reach)}]
                    if {abs($bar - $narrow_y) > 0.1} { error "$name: $inst cannot join its neighbour" }
                    rect m2 [expr {$psx - 0.1}] [expr {$bar - 0.1}] [expr {$dx + 0.1}] [expr {$bar + 0.1}]
                    set line_x [expr {[dict get $prev gate_down] != ($d in $below_nets) ? $psx : $dx}]
                    lappend terminals [list $d $line_x $bar]
                } elseif {$d_step} {
                    rect m2 [expr {$dx - 0.3}] [expr {$dy - 0.1}] [expr {$dx + 0.1}] [expr {$dy + 0.1}]
                    lappend terminals [list $d [expr {$dx - 0.2}] $dy]
                } else {
                    lappend terminals [list $d $dx $dy]
                }
                # Two neighbours with the same gate net and pads on the same side, with nothing
                # between them that leaves toward the pads, share one gate line.
                set strap [expr {[dict size $prev] && [dict get $prev kind] eq $kind && [dict get $prev gate] eq $gate \
                    && [dict get $prev gate_down] == $gate_down && abs([dict get $prev gy] - $gy) < 0.01 \
                    && ([dict get $prev s] in $below_nets) != $gate_down && ($d in $below_nets) != $gate_down}]
                if {$strap} {
                    set pgx [dict get $prev gx]
                    rect m2 [expr {$pgx - 0.1}] [expr {$gy - 0.1}] [expr {$gx + 0.1}] [expr {$gy + 0.1}]
                    set terminals [lreplace $terminals [dict get $prev gate_index] [dict get $prev gate_index] \
                        [list $gate [expr {($pgx + $gx) / 2}] $gy]]
                    set gate_index [dict get $prev gate_index]
                } else {
                    set gate_index [llength $terminals]
                    lappend terminals [list $gate $gx $gy]
                }
                # the source waits for the next device, which may join it
                set pending [list $s $sx $sy $s_step]
                if {$kind eq "p"} { lappend well $bb }
                set m2_right [expr {$sx + ($s_step ? 0.3 : 0.1)}]
                set bb_right [lindex $bb 2]
                set x $bb_right
                set prev [dict create kind $kind s $s sx $sx sy $sy w $w gate $gate gx $gx gy $gy \
                    gate_down $gate_down gate_index $gate_index]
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

    lassign [track_stack $above [expr {$rowtop + 0.6}] 1] tracks top
    lassign [track_stack $below -0.6 -1] below_tracks bottom
    set tracks [dict merge $tracks $below_tracks]
    dict unset tracks -

    # A net whose terminals all joined into one needs no track.
    set count [dict create]
    foreach t [concat $terminals $slots] { dict incr count [lindex $t 0] }
    set lone {}
    foreach t $terminals {
        set net [lindex $t 0]
        if {![dict exists $tracks $net] && [dict get $count $net] == 1} { lappend lone $net }
    }
    set spans [dict create]
    foreach t [concat $terminals $slots] {
        set net [lindex $t 0]
        if {$net in $lone} continue
        if {$net eq "-" || ![dict exists $tracks $net]} { error "$name: no track for $net" }
        set tx [lindex $t 1]
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] a b
            dict set spans $net [list [expr {min($a, $tx)}] [expr {max($b, $tx)}]]
        } else {
            dict set spans $net [list $tx $tx]
        }
    }
    # nets that share a track must keep apart along it
    dict for {net span} $spans {
        dict for {other other_span} $spans {
            if {$other eq $net || [dict get $tracks $other] != [dict get $tracks $net]} continue
            if {[lindex $span 0] < [lindex $other_span 1] + 0.6 && [lindex $other_span 0] < [lindex $span 1] + 0.6} {
                error "$name: $net and $other meet on their shared track"
            }
        }
    }
    foreach t $terminals {
        lassign $t net tx ty
        if {$net in $lone} continue
        set yt [dict get $tracks $net]
        vwire m2 $tx $ty $yt
        via via2 $tx $yt
    }
    dict for {net yt} $tracks {
        set w [expr {$net in {vdda vssa} ? 0.6 : 0.2}]
        if {$net in $full} {
            rect m3 0 [expr {$yt - $w / 2}] $width [expr {$yt + $w / 2}]
            label_at $net m3 0.3 $yt
        } elseif {"$net>" in $full} {
            # from the first terminal to the right edge
            set a [lindex [dict get $spans $net] 0]
            rect m3 [expr {$a - 0.15}] [expr {$yt - $w / 2}] $width [expr {$yt + $w / 2}]
            label_at $net m3 $a $yt
        } elseif {[dict exists $spans $net]} {
            lassign [dict get $spans $net] a b
            # metal3 minimum area (M3.d) on a short track
            set short [expr {max(0.0, 0.45 - ($b - $a)) / 2}]
            hwire m3 $yt [expr {$a - $short}] [expr {$b + $short}] $w
            label_at $net m3 $a $yt
        }
    }
    select top cell
    set bb [box values]
    return [dict create width $width tracks $tracks slots $slots spans $spans \
        top $top bottom $bottom bbox $bb]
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
# buffer's other two inverters face each other across a second boundary at the left end, where
# the phase output leaves; their well starts 0.15 um in to keep the NWell space (NW.b) to the
# stage on the left. The 4 um starving PMOS is drawn as two 2 um devices to keep the row low.
proc stage_devices {enable} {
    return [list \
        {slots ph ph} \
        {gap 0.15} \
        {ntap vdda} \
        {p 1.2 0.13 ph mid2 vdda} \
        {p 0.6 0.13 vdda mid1 mid2} \
        {gap 0.9} \
        {ptap vssa} \
        {n 0.3 0.13 mid2 mid1 vssa} \
        {n 0.6 0.13 vssa mid2 ph} \
        {n 2 0.26 vssa vbn nb} \
        [list n 0.6 0.13 nb $enable x] \
        {n 0.6 0.13 x in out} \
        {n 0.3 0.13 vssa out mid1} \
        {slots in out in out out} \
        {gap 0.9} \
        {p 0.6 0.13 mid1 out vdda} \
        {p 1 0.13 out in vp} \
        [list p 1 0.13 vp $enable out] \
        {p 2 0.26 vdda vbp vp} \
        {p 2 0.26 vp vbp vdda} \
        {ntap vdda}]
}

# row height of the tallest device, shared by every ring-row cell
set ring_rowtop 3.3
# The ring output is the track nearest the devices and the input the next but one. Under the row
# lie the rails, so no supply line runs up beside a signal line, the buffer's first inner node
# mid1, whose lines so leave away from the ring lines, and, with empty tracks around each, the
# enable and the starving biases; gates on those nets take their contacts at the bottom. Each
# NAND's series nodes join their two contacts on a bar and need no track, and the two starving
# PMOS share one gate line. Empty tracks part the buffer's output from its input and from the
# next row's biases.
set stage_above {out - in - vp mid2 - ph -}
set ring_below {vdda - mid1 - vssa - en - - vbn - - - - vbp - -}
set ring_full {vbn vbp vdda vssa}

set stage_info [row_cell stage [stage_devices vdda] $stage_above $ring_below $ring_full $ring_rowtop]
set stage0_info [row_cell stage0 [stage_devices en] $stage_above $ring_below [concat $ring_full en] \
    $ring_rowtop]
set stage_width [dict get $stage_info width]

# clock buffers of the feedback units
# The input gates face each other across the n-to-p boundary, where the tap from the ring lands,
# the input is the track nearest the devices, and mid1 lies under the row as in the stages.
set clock_n {
    {n 0.6 0.13 fbclk mid2 vssa}
    {n 0.3 0.13 vssa mid1 mid2}
    {n 0.3 0.13 vssa ckin mid1}
}
set clock_p {
    {p 0.6 0.13 mid1 ckin vdda}
    {p 0.6 0.13 vdda mid1 mid2}
    {p 1.2 0.13 vdda mid2 fbclk}
}
set clock_above {ckin - mid2 - fbclk}
set clock_below {vdda - mid1 - vssa}
set clock_devices [concat {{ptap vssa}} $clock_n {{slots ckin} {gap 0.9}} $clock_p {{ntap vdda}}]
set clock_info [row_cell clock $clock_devices $clock_above $clock_below {vdda vssa} 3.0 {fbclk vssa vdda}]
# the ring12 buffer over the top row takes its supplies and gives its output at its left end,
# clear of the phase legs
set clock_hi_info [row_cell clock_hi [concat {{slots fbclk vssa vdda}} $clock_devices] $clock_above $clock_below \
    {vdda vssa} 3.0]
# The buffer for ring7 fills the free top-row column above stage 7, with its input where the
# fold leg of ring7 passes, and its rails level with the ring rows' rails.
set clock_top_info [row_cell clock_top \
    [concat {{ptap vssa}} $clock_n {{gap 0.9}} $clock_p {{ntap vdda}} \
        [list [list to [expr {[slot_x $stage_info out 0] + 0.6}]]]] \
    $clock_above $clock_below {vdda vssa} $ring_rowtop {fbclk} \
    [list [list ckin [slot_x $stage_info out 0]]]]

# V-to-I
# The 20 um floor device and the 4 um mirror lie along the row, which sets the cell's width. The
# 5 um input PMOS and the 4 um enable switch are drawn as two devices each to keep the row low.
set bias_devices {
    {ptap vssa}
    {n 0.15 20 pf ibias sf}
    {n 0.3 0.13 sf en vssa}
    {n 0.3 0.13 vssa en enb}
    {n 0.5 0.13 vssa enb vbp}
    {n 2 0.13 vssa en sn2}
    {n 0.5 0.26 sn2 vbn vbp}
    {n 0.5 0.26 vbn vbn sn1}
    {n 2 0.13 sn1 en vssa}
    {ptap vssa}
    {gap 0.9}
    {p 0.6 0.13 enb en vdda}
    {p 1 1 vdda pf pf}
    {p 0.15 4 vdda pf vbn}
    {p 0.5 0.13 vbn en vdda}
    {p 2.5 0.13 vdda vctrl vbn}
    {p 2.5 0.13 vbn vctrl vdda}
    {p 1 0.26 vbp vbp sp}
    {p 2 0.13 sp enb vdda}
    {p 2 0.13 vdda enb sp}
    {ntap vdda}
}
set bias_above {vctrl - ibias - pf enb sp}
set bias_info [row_cell vi $bias_devices $bias_above $ring_below {vbn> vbp> vdda vssa en} $ring_rowtop]

# feedback unit: non-overlapping clock generator
# The gates are placed in signal order, each as an n and p group facing its neighbour across an
# n-to-p boundary, with neighbouring groups mirrored so that wells and substrate zones alternate:
# clock inverters, NAND1, the phi2 delay, the phi1 driver, the phase ports, the phi2 driver, the
# phi1 delay and NAND2. Every inner node but ckb then spans a few devices and fits one of six
# short tracks; ckb runs the length of the unit to NAND2.
set unit_devices {
    {ptap vssa}
    {n 0.5 0.13 ckb fbclk vssa}
    {n 0.5 0.13 vssa ckb ck}
    {slots fbclk}
    {gap 0.9}
    {p 1 0.13 ck ckb vdda}
    {p 1 0.13 vdda fbclk ckb}
    {p 1 0.13 y1 ck vdda}
    {p 1 0.13 vdda en y1}
    {p 1 0.13 y1 q2 vdda}
    {ntap vdda}
    {gap 0.9}
    {ptap vssa}
    {n 1 0.13 y1 ck g1x1}
    {n 1 0.13 g1x1 en g1x2}
    {n 1 0.13 g1x2 q2 vssa}
    {n 0.5 0.2 vssa d2 q2}
    {n 0.5 0.2 d2 phi2b vssa}
    {gap 0.9}
    {p 1 0.2 d2 phi2b vdda}
    {p 1 0.2 vdda d2 q2}
    {p 2 0.13 phi1 y1 vdda}
    {p 2 0.13 vdda y1 phi1}
    {p 2 0.13 phi1b phi1 vdda}
    {ntap vdda}
    {gap 0.9}
    {ptap vssa}
    {n 1 0.13 phi1b phi1 vssa}
    {n 1 0.13 vssa y1 phi1}
    {n 1 0.13 phi1 y1 vssa}
    {slots phi1 phi1b phi2 phi2b}
    {gap 2.3}
    {n 1 0.13 vssa y2 phi2}
    {n 1 0.13 phi2 y2 vssa}
    {n 1 0.13 vssa phi2 phi2b}
    {ptap vssa}
    {gap 0.9}
    {p 2 0.13 phi2b phi2 vdda}
    {p 2 0.13 vdda y2 phi2}
    {p 2 0.13 phi2 y2 vdda}
    {p 1 0.2 vdda phi1b d1}
    {p 1 0.2 q1 d1 vdda}
    {ntap vdda}
    {gap 0.9}
    {ptap vssa}
    {n 0.5 0.2 q1 d1 vssa}
    {n 0.5 0.2 vssa phi1b d1}
    {n 1 0.13 y2 ckb g2x1}
    {n 1 0.13 g2x1 en g2x2}
    {n 1 0.13 g2x2 q1 vssa}
    {gap 0.9}
    {p 1 0.13 y2 q1 vdda}
    {p 1 0.13 vdda en y2}
    {p 1 0.13 y2 ckb vdda}
    {ntap vdda}
}
# The unit right of the switches is the same row mirrored, with each device's drain and source
# swapped so that neighbours still join, and its ports in mirrored order ahead of their room.
proc mirror_row {devices} {
    set mirrored {}
    foreach entry [lreverse $devices] {
        if {[lindex $entry 0] in {n p}} {
            lassign $entry kind w l d gate s
            set entry [list $kind $w $l $s $gate $d]
        } elseif {[lindex $entry 0] eq "slots"} {
            set entry [concat slots [lreverse [lrange $entry 1 end]]]
        }
        # the room that follows a port zone stays after it
        if {[lindex $entry 0] eq "slots" && [lindex $mirrored end 0] eq "gap"} {
            set mirrored [linsert $mirrored end-1 $entry]
        } else {
            lappend mirrored $entry
        }
    }
    return $mirrored
}
set unit_left_devices [mirror_row $unit_devices]
set unit_above {y1/y2 phi1/phi2 q2/phi1b ck/phi2b/q1 fbclk/d2/d1 ckb}
set feedback_below {vssa vdda - - - en}
set unit_info [row_cell feedback $unit_devices $unit_above $feedback_below {en vdda vssa} 3.0]
set unit_left_info [row_cell feedback_left $unit_left_devices $unit_above $feedback_below {en vdda vssa} 3.0]
set unit_width [dict get $unit_info width]

# switches of the three units, under their capacitors
# Each unit's devices are spread over two capacitor pitches, so topa and topb drop straight down.
# The groups follow the units' order in the row (2, 0, 1): unit 2 lies left of the row, unit 1
# right of it and unit 0 under it, so the phase ports of the left group sit at its left end, those
# of the right group at its right end and those of the middle group over the ports of the unit
# under it. Unit 0 takes its clock from the ring2 buffer under the ring rows, and unit 2 from the
# ring12 buffer over them, whose line is the longest. Each phase and plate
# track is shared by the three groups.
set switch_order {2 0 1}
# The bottom plates stand 0.3 um apart and join through a strip above them. Abutted plates
# would bring the top plates within the 1.64 um TopMetal1 space (TM1.b).
set cap_pitch [expr {$cap_w + 1.5}]
set unit_start 1.0
proc switch_group {k} {
    set devices {}
    foreach side {a b} clock {phi2 phi1} erase {phi1 phi2} {
        lappend devices \
            [list n 1.5 0.13 top${side}$k ${clock}_$k sum] \
            [list n 1.5 0.13 top${side}$k ${clock}_$k sum] \
            [list n 1 0.13 top${side}$k ${erase}_$k vssa] \
            [list n 1.5 0.13 sum ${clock}b_$k sum]
    }
    return $devices
}
set switch_devices {}
for {set p 0} {$p < 3} {incr p} {
    set k [lindex $switch_order $p]
    set ports [list slots phi1_$k phi1b_$k phi2_$k phi2b_$k]
    lappend switch_devices [list to [expr {$unit_start + 2 * $p * $cap_pitch}]] {ptap vssa}
    switch $p {
        0 { set switch_devices [concat $switch_devices [list $ports] [switch_group $k]] }
        1 {
            set group [switch_group $k]
            set switch_devices [concat $switch_devices [lrange $group 0 3] [list $ports] [lrange $group 4 end]]
        }
        2 {
            set switch_devices [concat $switch_devices [switch_group $k] [list {gap 0.3} $ports]]
        }
    }
}
lappend switch_devices [list to [expr {$unit_start + 6 * $cap_pitch}]]
set switch_attach {}
for {set p 0} {$p < 3} {incr p} {
    set k [lindex $switch_order $p]
    lappend switch_attach \
        [list topa$k [expr {$unit_start + (2 * $p + 0.5) * $cap_pitch}]] \
        [list topb$k [expr {$unit_start + (2 * $p + 1.5) * $cap_pitch}]]
}
set switch_above {}
foreach net {phi1 - phi2 - phi1b - phi2b - topa - topb} {
    if {$net eq "-"} { lappend switch_above - ; continue }
    set shared {}
    foreach k $switch_order {
        lappend shared [expr {[string match top* $net] ? "$net$k" : "${net}_$k"}]
    }
    lappend switch_above [join $shared /]
}
set switch_info [row_cell switches $switch_devices $switch_above {vssa vdda - sum - en} {en vdda vssa} 3.0 \
    {} $switch_attach]

# Top cell
load core
set left 4.5
set spine [dict create vssa 0.6 vdda 1.5 en 2.3]
set bias_width [dict get $bias_info width]
set clock_width [dict get $clock_info width]
proc cell_top {info} { return [dict get $info top] }
proc cell_bottom {info} { return [dict get $info bottom] }

# ring columns
for {set k 0} {$k < 8} {incr k} {
    set column_x($k) [expr {$left + $bias_width + $k * $stage_width}]
}
proc stage_slot {k net which} {
    global column_x stage_info
    return [expr {$column_x($k) + [slot_x $stage_info $net $which]}]
}

# The ring2 buffer sits under column 2 with its input under the tap slot; the capacitor row
# starts right of it, with the feedback rows under the capacitors.
set clock_x(0) [expr {[stage_slot 2 out 1] - [slot_x $clock_info ckin]}]
set plate [expr {($cap_w + 1.2) / 2}]
set switch_x [expr {$clock_x(0) + $clock_width + 2.0 + $plate + 0.5 * $cap_pitch - $unit_start}]
lassign $switch_order unit_left unit_under unit_right
set unit_x($unit_left) [expr {$switch_x - $unit_width}]
set unit_x($unit_right) [expr {$switch_x + [dict get $switch_info width]}]
set unit_x($unit_under) [expr {$switch_x + [slot_x $switch_info phi1_$unit_under] - [slot_x $unit_info phi1]}]
set unit_cell($unit_left) $unit_info
set unit_cell($unit_right) $unit_left_info
set unit_cell($unit_under) $unit_info

# rows from the bottom: the unit under the switches, then the others beside the switches
set row_y(under) [expr {0.6 - [cell_bottom $unit_info]}]
set row_y(feedback) [expr {$row_y(under) + [cell_top $unit_info] - [cell_bottom $switch_info] + 1.2}]
place feedback unit$unit_under $unit_info $unit_x($unit_under) $row_y(under)
place feedback unit$unit_left $unit_info $unit_x($unit_left) $row_y(feedback)
place switches switch $switch_info $switch_x $row_y(feedback)
place feedback_left unit$unit_right $unit_left_info $unit_x($unit_right) $row_y(feedback)
set unit_y($unit_left) $row_y(feedback)
set unit_y($unit_right) $row_y(feedback)
set unit_y($unit_under) $row_y(under)
set feedback_top [expr {$row_y(feedback) + max([cell_top $unit_info], [cell_top $switch_info])}]

# capacitor row, dummy at each end
# Top plates leave on TopMetal1 to a TopVia1 placed 1.12 um clear of the MIM contact (MIM.c, MIM.d),
# and metal5 takes them down to the legs onto their tracks. Levels for the feedback clocks run
# between the feedback row and those metal5 pieces.
set fb_level_base [expr {$feedback_top + 0.6}]
proc fb_level {i} {
    global fb_level_base
    return [expr {$fb_level_base + $i * 0.9}]
}
set cap_y [expr {[fb_level 2] + 0.6 + 1.2 + 5.0}]
for {set i 0} {$i < 8} {incr i} {
    set cap_x($i) [expr {$switch_x + $unit_start + ($i - 0.5) * $cap_pitch}]
    box values [g [expr {$cap_x($i) - $plate}]] [g [expr {$cap_y - $plate}]] \
        [g [expr {$cap_x($i) - $plate}]] [g [expr {$cap_y - $plate}]]
    magic::gencell sg13g2::cap_cmim C$i w $cap_w l $cap_l
    load core
}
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
    claim m5 [expr {$x - 0.31}] [expr {$via_y - 1.2}] [expr {$x + 0.31}] $via_y $net
    rect m5 [expr {$x - 0.31}] [expr {$via_y - 1.2}] [expr {$x + 0.31}] $via_y
    via via4 $x [expr {$via_y - 0.9}]
    set track [expr {$row_y(feedback) + [track_y $switch_info $net]}]
    leg $net $x [expr {$via_y - 0.9}] $track
    via via3 $x $track
}

# ring rows over the capacitors
set row_y(bottom) [expr {$cap_y + $plate + 1.0 + 0.8 - [cell_bottom $stage_info]}]
set row_height [expr {[cell_top $stage_info] - [cell_bottom $stage_info]}]
set row_y(top) [expr {$row_y(bottom) + $row_height + 0.4}]
place vi vi $bias_info $left $row_y(bottom)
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
claim m5 [expr {$cap_x(0) - $plate}] $strip_y [expr {$cap_x(7) + $plate}] [expr {$strip_y + 1.0}] vssa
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
# Every node leaves its stage at the same slot, on a metal5 level over the devices, and enters the
# next stage at the input slot 0.7 um before it in the bottom row or the one 0.7 um after it in the
# top row, so every hop within a row spans one column less 0.7 um; the two nodes at the fold run
# one row height more.
proc stage_point {k net which} {
    global stage_x row_y stage_row stage_info
    set x [expr {$stage_x($k) + [slot_x $stage_info $net $which]}]
    set y [expr {$row_y($stage_row($k)) + [track_y $stage_info $net]}]
    return [list $x $y]
}
# Hops alternate between two levels, so neighbouring hops in the top row, which overlap by one
# slot, never share a level.
proc hop_y {k row} {
    global row_y ring_rowtop level_pitch
    return [expr {$row_y($row) + $ring_rowtop + 0.2 - ($k % 2) * $level_pitch}]
}
for {set k 0} {$k < 15} {incr k} {
    set next [expr {($k + 1) % 15}]
    set which [expr {$k == 14 ? 1 : 0}]
    lassign [stage_point $k out $which] x1 y1
    lassign [stage_point $next in [expr {$stage_row($next) eq "top" ? 1 : 0}]] x2 y2
    if {$k == 14} {
        # down the fold to the empty track between the output and input tracks of stage 0
        set level [expr {$row_y(bottom) + ([track_y $stage_info out] + [track_y $stage_info in]) / 2}]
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

# ring7 buffer in the free top-row column, its input on the fold leg of ring7
place clock_top clock1 $clock_top_info $column_x(7) $row_y(top)
set x [stage_slot 7 out 0]
set y1 [hop_y 7 top]
set y2 [expr {$row_y(top) + [track_y $clock_top_info ckin]}]
leg ring7 $x $y1 $y2
via via3 $x $y2
set clock_out(1) [list [expr {$column_x(7) + [slot_x $clock_top_info fbclk]}] \
    [expr {$row_y(top) + [track_y $clock_top_info fbclk]}]]

# ring2 buffer under column 2, ring12 buffer over column 2, each on its own tap slot
set clock_y(0) [expr {$row_y(bottom) + [cell_bottom $stage_info] - 0.4 - [cell_top $clock_info]}]
set clock_x(2) $clock_x(0)
set clock_y(2) [expr {$row_y(top) + [cell_top $stage_info] + 0.4 - [cell_bottom $clock_info]}]
set clock_cell(0) clock
set clock_cell(2) clock_hi
set clk_info(0) $clock_info
set clk_info(2) $clock_hi_info
foreach k {0 2} stage {2 12} {
    place $clock_cell($k) clock$k $clk_info($k) $clock_x($k) $clock_y($k)
    lassign [stage_point $stage out 1] x y1
    set y2 [expr {$clock_y($k) + [track_y $clk_info($k) ckin]}]
    via via3 $x $y1
    leg ring$stage $x $y1 $y2
    via via3 $x $y2
    set clock_out($k) [list [expr {$clock_x($k) + [slot_x $clk_info($k) fbclk]}] \
        [expr {$clock_y($k) + [track_y $clk_info($k) fbclk]}]]
}
# supplies of the buffers from the rails of the ring row beside them
foreach k {0 2} row {bottom top} {
    foreach net {vssa vdda} {
        set x [expr {$clock_x($k) + [slot_x $clk_info($k) $net]}]
        set y1 [expr {$clock_y($k) + [track_y $clk_info($k) $net]}]
        set y2 [expr {$row_y($row) + [track_y $stage_info $net]}]
        via via3 $x $y1
        leg $net $x $y1 $y2
        via via3 $x $y2
    }
}

# phase outputs leave on the top edge
set top_y [expr {$clock_y(2) + [cell_top $clock_info] + 0.8}]
for {set k 0} {$k < 15} {incr k} {
    lassign [stage_point $k ph [expr {$stage_row($k) eq "bottom" ? 0 : 1}]] x y
    via via3 $x $y
    leg ph$k $x $y $top_y
    label_at ph$k m4 $x [expr {$top_y + 0.05}]
}

# feedback clocks on levels over the feedback row; the unit under the switches takes its clock
# through the row above it
foreach k {0 1 2} i {0 1 2} {
    lassign $clock_out($k) x1 y1
    set x2 [expr {$unit_x($k) + [slot_x $unit_cell($k) fbclk]}]
    set y2 [expr {$unit_y($k) + [track_y $unit_cell($k) fbclk]}]
    route fb_clk$k $x1 $y1 [fb_level $i] $x2 $y2
}

# phases: the units beside the switches on levels over the devices of their row, the unit under
# them straight up
proc phase_level {i} {
    global row_y
    return [expr {$row_y(feedback) + 3.3 - $i * 0.9}]
}
# A phase and its complement switch together in opposite directions, so their levels are not
# neighbours.
foreach k [list $unit_left $unit_right] {
    foreach phase {phi1 phi2 phi1b phi2b} i {0 1 2 3} {
        set net ${phase}_$k
        set x1 [expr {$unit_x($k) + [slot_x $unit_cell($k) $phase]}]
        set y1 [expr {$unit_y($k) + [track_y $unit_info $phase]}]
        set x2 [expr {$switch_x + [slot_x $switch_info $net]}]
        set y2 [expr {$row_y(feedback) + [track_y $switch_info $net]}]
        route $net $x1 $y1 [phase_level $i] $x2 $y2
    }
}
foreach phase {phi1 phi1b phi2 phi2b} {
    set net ${phase}_$unit_under
    set x [expr {$unit_x($unit_under) + [slot_x $unit_info $phase]}]
    set y1 [expr {$unit_y($unit_under) + [track_y $unit_info $phase]}]
    set y2 [expr {$row_y(feedback) + [track_y $switch_info $net]}]
    via via3 $x $y1
    leg $net $x $y1 $y2
    via via3 $x $y2
}

# sum is labelled on its own track under the switches
set y [expr {$row_y(feedback) + [track_y $switch_info sum]}]
label_at sum m3 [expr {$switch_x + [slot_x $switch_info phi1_0] + 1.0}] $y

# rails and enable to the spine on the left edge; the top row's biases join the bottom row's
# at its left end
set rows [list [list under $unit_info $unit_x($unit_under) {vssa vdda en}] \
    [list feedback $unit_info $unit_x($unit_left) {vssa vdda en}] \
    [list bottom $stage_info $left {vssa vdda en}] \
    [list top $stage_info $column_x(0) {vssa vdda}]]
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
foreach net {vbn vbp} dx {2.6 3.3} {
    set x [expr {$column_x(0) + $dx}]
    set y1 [expr {$row_y(bottom) + [track_y $stage_info $net]}]
    set y2 [expr {$row_y(top) + [track_y $stage_info $net]}]
    via via3 $x $y1
    leg $net $x $y1 $y2
    via via3 $x $y2
}
foreach net {vctrl ibias} {
    set y [expr {$row_y(bottom) + [track_y $bias_info $net]}]
    label_at $net m3 [expr {$left + [lindex [dict get $bias_info spans $net] 0]}] $y
}

# output
select top cell
puts "core bbox [box values]"
file mkdir $out_dir
cd $out_dir
writeall force
gds write core.gds
quit -noprompt
