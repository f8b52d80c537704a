# Block runs for the real-number model, and the monitor's own run at 1.20 V.
# usage: tclsh model_blocks.tcl ?settle?

source [file join [file dirname [info script]] inl_bench.tcl]
source [file join [file dirname [info script]] ota.tcl]

namespace eval model_blocks {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable vcm 0.45
    variable rails {0.90 1.15 1.40}
    variable phases 15
    variable phase_bits {14 13 12 11 10 9 8 7 6 5 4 3 2 1 0}

    # nominal values, used only to place levels and start the servo
    variable c1_nominal 0.516e-12
    variable c2 1.85e-12

    # ring levels, in fractions of the in-cycle peak
    variable peak_factor 2.5
    variable ring_fractions {0.125 0.25 0.5 1.0}
    variable ring_rows 14
    # frequency per tail current at tt and 1.2 V, falling at high current
    variable k_low 3.25e12
    variable k_knee 150e-6
    variable ring_startup 30e-9
    variable ring_ramp 20e-9
    variable ring_settle_min 15e-9
    # one period after the first rising edge, which comes within 1/15 of a
    # period, and room for a level placed 15 % slow
    variable ring_span 1.25
    # The scaled curve is printed against the lowest level left out. It came
    # within 0.3 % at tt but 3.1 % at ss_hot and 1.8 % at ff_cold, so only a
    # gross miss stops the run.
    variable ring_check_limit 0.05

    variable packet_frequencies {6e6 10e6 16.5e6 27e6 45e6}
    variable packet_settle 4
    variable servo_crossover 1.5

    # windows of 32 clocks of 100 MHz
    variable window 320e-9
    variable agree_schedule {t_first 0.985e-6 windows 4}
    variable settle_schedule {t_first 0.025e-6 windows 8}
}

# Generic helpers

# Linear interpolation in points {{x y} ...} with x ascending.
proc model_blocks::interpolate {points x} {
    if {[llength $points] < 2} { error "model_blocks: fewer than two points to interpolate" }
    for {set index 1} {$index < [llength $points]} {incr index} {
        if {[lindex $points $index 0] <= [lindex $points [expr {$index - 1}] 0]} {
            error "model_blocks: points do not ascend at [lindex $points $index 0]"
        }
    }
    set first [lindex $points 0 0]
    set last [lindex $points end 0]
    if {$x < $first || $x > $last} { error "model_blocks: $x lies outside $first to $last" }
    for {set index 1} {$index < [llength $points]} {incr index} {
        lassign [lindex $points [expr {$index - 1}]] x0 y0
        lassign [lindex $points $index] x1 y1
        if {$x <= $x1} { return [expr {$y0 + ($x - $x0) * ($y1 - $y0) / ($x1 - $x0)}] }
    }
}

# The same with log(y) linear in x; every y must be positive.
proc model_blocks::log_interpolate {points x} {
    set logs {}
    foreach point $points {
        lassign $point px py
        if {$py <= 0} { error "model_blocks: $py is not positive" }
        lappend logs [list $px [expr {log($py)}]]
    }
    return [expr {exp([model_blocks::interpolate $logs $x])}]
}

# Largest magnitude of a list.
proc model_blocks::worst {values} {
    if {![llength $values]} { error "model_blocks: worst of nothing" }
    set worst 0.0
    foreach value $values { set worst [expr {max($worst, abs($value))}] }
    return $worst
}

proc model_blocks::mean {values} {
    if {![llength $values]} { error "model_blocks: mean of nothing" }
    set sum 0.0
    foreach value $values { set sum [expr {$sum + $value}] }
    return [expr {$sum / [llength $values]}]
}

# Runs

# A deck from benches/, with the corner's header and netlist, run in the
# current folder; returns its analysis seconds.
proc model_blocks::simulate {folder name} {
    variable root
    global env
    set deck [file join $folder $name.sp]
    inl_bench::write_deck [file join $root benches $name.sp] $deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $root
    return [inl_bench::simulate $folder $deck $name.log]
}

proc model_blocks::write_file {path text} {
    set file [open $path w]
    puts $file $text
    close $file
}

# Rows of a wrdata file with one scale column and the given value columns.
proc model_blocks::read_table {path columns} {
    return [crossings::read_wave $path $columns]
}

# RA and RB

# From rows {rail ra_current sum_current}: RA at each rail and RB, with sum
# at vcm. The sum source carries RA's current less RB's.
proc model_blocks::resistances {rows} {
    variable vcm
    variable rails
    if {[llength $rows] != [llength $rails]} {
        error "model_blocks: [llength $rows] rail points, not [llength $rails]"
    }
    set ra {}
    set rb {}
    foreach row $rows rail $rails {
        lassign $row voltage ra_current sum_current
        if {abs($voltage - $rail) > 1e-6} { error "model_blocks: rail point $voltage is not $rail V" }
        set rb_current [expr {$ra_current - $sum_current}]
        if {$ra_current <= 0 || $rb_current <= 0} {
            error "model_blocks: RA or RB carries no current at $rail V"
        }
        lappend ra [list $rail [expr {($rail - $vcm) / $ra_current}]]
        lappend rb [expr {$vcm / $rb_current}]
    }
    return [dict create ra $ra rb [model_blocks::mean $rb]]
}

proc model_blocks::ra_at {ra rail} {
    return [model_blocks::interpolate $ra $rail]
}

# Rail at which the packets balance RA and RB at frequency f, with the sum
# voltage at release at vcm.
proc model_blocks::balance_rail {ra rb c1 f} {
    variable vcm
    set resistance [model_blocks::ra_at $ra 1.15]
    return [expr {$vcm + $resistance * ($vcm / $rb + $f * $c1 * $vcm)}]
}

# Frequency that the node equation gives at a rail.
proc model_blocks::rail_frequency {ra rb c1 rail} {
    variable vcm
    set resistance [model_blocks::ra_at $ra $rail]
    set v0 [expr {$vcm * (1.0 + $resistance / $rb)}]
    return [expr {($rail - $v0) / ($resistance * $c1 * $vcm)}]
}

# OTA

# The OTA deck with its operating point written out and its analysis time
# printed.
proc model_blocks::ota_deck {lines} {
    set op [lsearch -all -regexp $lines {^op\s*$}]
    set finish [lsearch -regexp $lines {^\.endc}]
    if {[llength $op] != 1 || $finish < [lindex $op 0]} {
        error "model_blocks: the OTA deck has no single op ahead of its .endc"
    }
    set lines [linsert $lines $finish "rusage time"]
    return [linsert $lines [expr {[lindex $op 0] + 1}] \
        "let out_op = v(out)" "let vcm_op = v(vcm)" "let sum_op = v(sum)" \
        "echo \"out = \$&out_op\" > ota_op.txt" \
        "echo \"vcm = \$&vcm_op\" >> ota_op.txt" \
        "echo \"sum = \$&sum_op\" >> ota_op.txt"]
}

# DC gain, loop unity-gain frequency and the output at which the input error
# is zero, extrapolated with the DC gain from the deck's operating point. The
# OTA alone rests against a rail with no input error, so the extrapolation is
# the straight line that holds around the loop's operating point.
proc model_blocks::ota_figures {figures op} {
    set gain [expr {10.0 ** ([dict get $figures gain_db] / 20.0)}]
    set error [expr {[measure::value $op vcm] - [measure::value $op sum]}]
    return [dict create gain $gain ugf [expr {1e6 * [dict get $figures loop_ugf_mhz]}] \
                vq [expr {[measure::value $op out] - $gain * $error}] \
                out [measure::value $op out] error $error]
}

proc model_blocks::ota {folder} {
    variable root
    global env
    set deck [file join $folder ota.sp]
    inl_bench::write_deck [file join $root benches ota.sp] $deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $root
    model_blocks::write_file $deck [join [model_blocks::ota_deck [measure::read_raw $deck]] \n]
    set seconds [inl_bench::simulate $folder $deck ota.log]
    set figures [ota::figures [ota::read_sweep [file join $folder ota_ac.txt]]]
    set result [model_blocks::ota_figures $figures [measure::read_values [file join $folder ota_op.txt]]]
    dict set result seconds $seconds
    return $result
}

# Starving current {vctrl current} of the V-to-I from rows {vctrl tail}, the
# current of a replica of a stage's tail device.
proc model_blocks::starving_current {rows} {
    if {[llength $rows] < 10} { error "model_blocks: the V-to-I sweep holds fewer than ten points" }
    set points {}
    foreach row $rows {
        lassign $row vctrl tail
        if {$tail <= 0} { error "model_blocks: no starving current at vctrl $vctrl" }
        if {[llength $points] && $vctrl <= [lindex $points end 0]} {
            error "model_blocks: vctrl does not ascend at $vctrl"
        }
        lappend points [list $vctrl $tail]
    }
    return $points
}

# The vctrl at which a falling curve (rows of vctrl and a current or a
# frequency, ascending in vctrl) takes the given value, interpolated in log.
proc model_blocks::vctrl_for_current {points current} {
    set logs {}
    foreach point [lreverse $points] {
        lassign $point vctrl value
        lappend logs [list [expr {log($value)}] $vctrl]
    }
    return [model_blocks::interpolate $logs [expr {log($current)}]]
}

# First guess of the frequency per current, for placing levels.
proc model_blocks::k_guess {current supply} {
    variable k_low
    variable k_knee
    return [expr {$k_low / (1.0 + $current / $k_knee) * 1.2 / $supply}]
}

proc model_blocks::vctrl_for_frequency {points f supply} {
    # a few rounds, since the guess of k depends on the current
    set current [expr {$f / [model_blocks::k_guess 1e-6 $supply]}]
    for {set round 0} {$round < 4} {incr round} {
        set current [expr {$f / [model_blocks::k_guess $current $supply]}]
    }
    return [model_blocks::vctrl_for_current $points $current]
}

# Timing of the ring levels {vctrl f_guess}, in ascending frequency. Returns
# a dict: starts (when each level is read), ramps (when the next ramp
# starts), stop and the stimulus lines.
proc model_blocks::ring_stimulus {levels enable} {
    variable ring_startup
    variable ring_ramp
    variable ring_settle_min
    variable ring_span
    set starts {}
    set ramps {}
    set source {}
    set time [expr {$enable + $ring_startup}]
    set index 0
    foreach level $levels {
        lassign $level vctrl f
        set period [expr {1.0 / $f}]
        if {$index == 0} {
            lappend source 0 $vctrl
            set start [expr {$time + $period}]
        } else {
            set ramp_end [expr {$time + $ring_ramp}]
            lappend source $time [lindex $source end] $ramp_end $vctrl
            set start [expr {$ramp_end + max($ring_settle_min, $period)}]
        }
        lappend starts $start
        set time [expr {$start + $ring_span * $period}]
        lappend ramps $time
        incr index
    }
    set lines {}
    set index 0
    foreach start $starts {
        lappend lines [format ".param start_%d=%.4e" $index $start]
        incr index
    }
    set pairs {}
    foreach {time value} $source { lappend pairs [format "%.4e %.5f" $time $value] }
    lappend lines "vctrl_src vctrl_src 0 pwl("
    foreach pair $pairs { lappend lines "+ $pair" }
    lappend lines "+ )"
    lappend lines [format ".csparam stop=%.4e" [lindex $ramps end]]
    return [dict create starts $starts ramps $ramps stop [lindex $ramps end] lines $lines]
}

# Frequency of each level from the 'first_N' and 'last_N' values of
# inl_bench::open_periods; every period must end before the next ramp.
proc model_blocks::level_frequencies {values ramps} {
    set frequencies {}
    set index 0
    foreach ramp $ramps {
        set first [measure::value $values first_$index]
        set last [measure::value $values last_$index]
        if {$last <= $first} { error "model_blocks: ring level $index has no period" }
        if {$last > $ramp} { error "model_blocks: the period of ring level $index runs into the next ramp" }
        lappend frequencies [expr {1.0 / ($last - $first)}]
        incr index
    }
    return $frequencies
}

# Frequency per current at the measured levels {vctrl f}, as {current k} in
# ascending current.
proc model_blocks::scale_points {points levels} {
    set scale {}
    foreach level $levels {
        lassign $level vctrl f
        set current [model_blocks::log_interpolate $points $vctrl]
        lappend scale [list $current [expr {$f / $current}]]
    }
    return [lsort -real -index 0 $scale]
}

# k at a current: log k linear in log current between the levels, and held
# at the nearest level outside them.
proc model_blocks::scale_at {scale current} {
    set low [lindex $scale 0]
    set high [lindex $scale end]
    if {$current <= [lindex $low 0]} { return [lindex $low 1] }
    if {$current >= [lindex $high 0]} { return [lindex $high 1] }
    set logs {}
    foreach point $scale {
        lassign $point x k
        lappend logs [list [expr {log($x)}] $k]
    }
    return [model_blocks::log_interpolate $logs [expr {log($current)}]]
}

# Dense curve {vctrl f} from the starving current scaled by k, from the
# lowest vctrl given up to the end of the sweep.
proc model_blocks::scaled_curve {points scale from} {
    set curve {}
    set first [model_blocks::log_interpolate $points $from]
    lappend curve [list $from [expr {[model_blocks::scale_at $scale $first] * $first}]]
    foreach point $points {
        lassign $point vctrl current
        if {$vctrl <= $from + 1e-9} continue
        lappend curve [list $vctrl [expr {[model_blocks::scale_at $scale $current] * $current}]]
    }
    return $curve
}

# Rows of the curve such that log f, interpolated linearly between them,
# stays within tolerance of every point of the curve. The fixed vctrl values
# are always rows.
proc model_blocks::select_rows {curve fixed tolerance} {
    set rows [list [lindex $curve 0]]
    set anchor 0
    set count [llength $curve]
    for {set index 1} {$index < $count} {incr index} {
        set candidate [lindex $curve $index]
        set keep [expr {$index == $count - 1}]
        foreach vctrl $fixed {
            if {abs([lindex $candidate 0] - $vctrl) < 1e-9} { set keep 1 }
        }
        if {!$keep && $index + 1 < $count} {
            # would the next point still be reached from the anchor?
            lassign [lindex $curve $anchor] x0 f0
            lassign [lindex $curve [expr {$index + 1}]] x1 f1
            for {set inner [expr {$anchor + 1}]} {$inner <= $index} {incr inner} {
                lassign [lindex $curve $inner] x f
                set line [expr {log($f0) + ($x - $x0) * (log($f1) - log($f0)) / ($x1 - $x0)}]
                if {abs(log($f) - $line) > $tolerance} { set keep 1; break }
            }
        }
        if {$keep} {
            lappend rows $candidate
            set anchor $index
        }
    }
    return $rows
}

# The ring table from the scaled curve, with at least the given number of
# rows; the tolerance is halved until there are enough.
proc model_blocks::ring_table {curve fixed minimum} {
    set tolerance 0.005
    for {set round 0} {$round < 10} {incr round} {
        set rows [model_blocks::select_rows $curve $fixed $tolerance]
        if {[llength $rows] >= $minimum} { return $rows }
        set tolerance [expr {$tolerance / 2.0}]
    }
    error "model_blocks: the curve gives fewer than $minimum rows"
}

# Curve with the fixed vctrl values as points of their own.
proc model_blocks::curve_with {curve levels} {
    foreach level $levels {
        lassign $level vctrl f
        set inside {}
        foreach point $curve {
            if {abs([lindex $point 0] - $vctrl) > 1e-9} { lappend inside $point }
        }
        lappend inside [list $vctrl $f]
        set curve [lsort -real -index 0 $inside]
    }
    return $curve
}

# vctrl at which the ring table runs at f; rows ascend in vctrl.
proc model_blocks::ring_vctrl {ring f} {
    return [model_blocks::vctrl_for_current $ring $f]
}

proc model_blocks::ring {folder resistors supply} {
    variable c1_nominal
    variable peak_factor
    variable ring_fractions
    variable ring_rows
    variable phases
    variable phase_bits
    variable ring_check_limit

    set seconds [model_blocks::simulate $folder model_vtoi]
    set points [model_blocks::starving_current [model_blocks::read_table [file join $folder vtoi.txt] 1]]

    set f_top [model_blocks::rail_frequency [dict get $resistors ra] [dict get $resistors rb] $c1_nominal 1.40]
    set levels {}
    foreach fraction $ring_fractions {
        set f [expr {$fraction * $peak_factor * $f_top}]
        lappend levels [list [model_blocks::vctrl_for_frequency $points $f $supply] $f]
    }
    set stimulus [model_blocks::ring_stimulus $levels 10e-9]
    model_blocks::write_file [file join $folder ring_levels.spice] [join [dict get $stimulus lines] \n]
    set seconds [expr {$seconds + [model_blocks::simulate $folder model_ring]}]

    set threshold [measure::value [measure::read_values [file join $folder ring_threshold.txt]] threshold]
    set wave [crossings::read_wave [file join $folder ring_phases.txt] $phases]
    set events [crossings::events $wave $threshold $phase_bits]
    inl_bench::write_open_periods [file join $folder ring_periods.txt] $events [dict get $stimulus starts]
    set frequencies [model_blocks::level_frequencies \
        [measure::read_values [file join $folder ring_periods.txt]] [dict get $stimulus ramps]]

    set measured {}
    foreach level $levels f $frequencies { lappend measured [list [lindex $level 0] $f] }
    set scale [model_blocks::scale_points $points $measured]

    # The lowest level, left out, shows how far the scaled curve holds below
    # the levels that set it.
    lassign [lindex $measured 0] check_vctrl check_f
    set check_current [model_blocks::log_interpolate $points $check_vctrl]
    set upper [model_blocks::scale_points $points [lrange $measured 1 end]]
    set check_error [expr {[model_blocks::scale_at $upper $check_current] * $check_current / $check_f - 1.0}]
    if {abs($check_error) > $ring_check_limit} {
        error [format "model_blocks: the DC-scaled ring is %.2f %% off the transient at %.1f MHz" \
                   [expr {100.0 * $check_error}] [expr {1e-6 * $check_f}]]
    }

    set peak_vctrl [lindex $measured end 0]
    set curve [model_blocks::curve_with [model_blocks::scaled_curve $points $scale $peak_vctrl] $measured]
    set fixed [lmap level $measured { lindex $level 0 }]
    set table [model_blocks::ring_table $curve $fixed $ring_rows]
    return [dict create table $table levels $measured scale $scale check_error $check_error \
                check [list $check_vctrl $check_f] seconds $seconds]
}

# Packets

# From a packet run's values: f, vctrl, rail, release error (the mean over
# the six releases of sum less vcm), mean error (mean of sum less vcm over
# the period) and C1 (charge that the units took out of sum over the period
# over the mean sum voltage at release).
proc model_blocks::packet_row {values} {
    set from [measure::value $values t_from]
    set to [measure::value $values t_to]
    set sums {}
    set errors {}
    foreach unit {0 1 2} {
        foreach clock {phi1 phi2} {
            set name ${clock}_$unit
            set time [measure::value $values release_time_$name]
            if {$time < $from || $time >= $to} {
                error "model_blocks: release of $name at $time lies outside the period"
            }
            set sum [measure::value $values release_sum_$name]
            lappend sums $sum
            lappend errors [expr {$sum - [measure::value $values release_vcm_$name]}]
        }
    }
    set charge 0.0
    foreach unit {0 1 2} {
        set unit_charge [measure::value $values charge_$unit]
        if {$unit_charge <= 0} { error "model_blocks: unit $unit took no charge out of sum" }
        set charge [expr {$charge + $unit_charge}]
    }
    set release [model_blocks::mean $sums]
    if {$release <= 0} { error "model_blocks: sum at release is not positive" }
    return [dict create \
        f [measure::value $values frequency] \
        vctrl [measure::value $values vctrl_mean] \
        rail [measure::value $values rail] \
        release_error [model_blocks::mean $errors] \
        mean_error [expr {[measure::value $values sum_mean] - [measure::value $values vcm_mean]}] \
        c1 [expr {$charge / $release}] \
        vctrl_target [measure::value $values vctrl_target] \
        vctrl_drift [expr {[measure::value $values vctrl_to] - [measure::value $values vctrl_from]}]]
}

proc model_blocks::packet_point {f vctrl rail resistance} {
    variable c2
    variable packet_settle
    variable servo_crossover
    set period [expr {1.0 / $f}]
    set gain [expr {$servo_crossover * $resistance * $c2 * $f}]
    set filter [expr {1.0 / (3.0 * $servo_crossover * $f)}]
    set measure [expr {5e-9 + $packet_settle * $period}]
    return [join [list \
        [format ".param frequency=%.6e period=%.6e vctrl_target=%.6f rail_start=%.6f" $f $period $vctrl $rail] \
        [format ".param servo_gain=%.5f servo_filter=%.5e" $gain $filter] \
        [format ".csparam frequency=%.6e period=%.6e vctrl_target=%.6f" $f $period $vctrl] \
        [format ".csparam t_measure=%.6e t_stop=%.6e" $measure [expr {$measure + $period + 2e-9}]]] \n]
}

proc model_blocks::packets {folder resistors ring} {
    variable c1_nominal
    variable packet_frequencies
    set ra [dict get $resistors ra]
    set rb [dict get $resistors rb]
    set c1 $c1_nominal
    set offset 0.0
    set rows {}
    set seconds 0.0
    set index 0
    foreach f $packet_frequencies {
        set vctrl [model_blocks::ring_vctrl $ring $f]
        set rail [expr {[model_blocks::balance_rail $ra $rb $c1 $f] + $offset}]
        model_blocks::write_file [file join $folder packet_point.spice] \
            [model_blocks::packet_point $f $vctrl $rail [model_blocks::ra_at $ra 1.15]]
        set seconds [expr {$seconds + [model_blocks::simulate $folder model_packet]}]
        file rename -force [file join $folder model_packet.log] [file join $folder model_packet_$index.log]
        file rename -force [file join $folder packet_values.txt] [file join $folder packet_values_$index.txt]
        set row [model_blocks::packet_row [measure::read_values [file join $folder packet_values_$index.txt]]]
        lappend rows $row

        # the next level starts from this one's C1 and offset
        set c1 [dict get $row c1]
        set offset [expr {[dict get $row rail] - [model_blocks::balance_rail $ra $rb $c1 $f]}]
        incr index
    }
    return [dict create rows $rows seconds $seconds]
}

# Jitter

# Rms edge-time jitter of one edge from the output noise density {f V/rtHz}
# at the switching point and the edge's slew (V/s). The noise that a white
# current builds on the node during an edge of duration t = supply/slew is
# the density integrated from 1/(2 pi^2 t) up, because above the node's pole
# the density falls as 1/f.
proc model_blocks::edge_jitter {spectrum slew supply} {
    set slew [expr {abs($slew)}]
    if {$slew <= 0 || $supply <= 0} { error "model_blocks: no edge rate" }
    set low [expr {$slew / (2.0 * acos(-1) ** 2 * $supply)}]
    if {$low < [lindex $spectrum 0 0] || $low >= [lindex $spectrum end 0]} {
        error "model_blocks: the noise sweep does not reach [format %.3g $low] Hz"
    }
    set power 0.0
    set previous {}
    foreach row $spectrum {
        lassign $row f density
        if {$density < 0} { error "model_blocks: negative noise density at $f Hz" }
        if {$previous ne ""} {
            lassign $previous f0 density0
            if {$f <= $f0} { error "model_blocks: noise frequencies do not ascend at $f" }
            if {$f > $low} {
                # the part of the step above low, with the density interpolated
                set from [expr {max($f0, $low)}]
                set fraction [expr {($from - $f0) / ($f - $f0)}]
                set start [expr {$density0 + $fraction * ($density - $density0)}]
                set power [expr {$power + ($f - $from) * ($start ** 2 + $density ** 2) / 2.0}]
            }
        }
        set previous $row
    }
    return [expr {sqrt($power) / $slew}]
}

# Rms over the rising and the falling edge.
proc model_blocks::stage_jitter {spectrum rise fall supply} {
    set rising [model_blocks::edge_jitter $spectrum $rise $supply]
    set falling [model_blocks::edge_jitter $spectrum $fall $supply]
    return [expr {sqrt(($rising ** 2 + $falling ** 2) / 2.0)}]
}

# Capacitance from the capacitors of a netlist that touch a node, with the
# far ends taken as ground. Values are plain numbers or carry f or p.
proc model_blocks::node_capacitance {path node} {
    set total 0.0
    set found 0
    foreach line [measure::read_lines $path] {
        if {![regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> one two value]} continue
        if {$one ne $node && $two ne $node} continue
        if {[regexp -nocase {^([0-9.eE+-]+)(f|p)?$} $value -> number unit]
            && [string is double -strict $number]} {
            set scale [dict get {"" 1.0 f 1e-15 F 1e-15 p 1e-12 P 1e-12} $unit]
            set total [expr {$total + $number * $scale}]
            incr found
        } else {
            error "model_blocks: bad capacitor in $path: $line"
        }
    }
    if {!$found} { error "model_blocks: no capacitor on $node in $path" }
    return $total
}

proc model_blocks::jitter {folder vctrl supply wire} {
    model_blocks::write_file [file join $folder jitter_point.spice] \
        [format ".param vctrl_stage=%.6f ring_wire=%.4e" $vctrl $wire]
    set seconds [model_blocks::simulate $folder model_jitter]
    set values [measure::read_values [file join $folder jitter_values.txt]]
    set spectrum [model_blocks::read_table [file join $folder jitter_noise.txt] 1]
    set jitter [model_blocks::stage_jitter $spectrum [measure::value $values rise_slew] \
                    [measure::value $values fall_slew] $supply]
    set delays [expr {[measure::value $values rise_delay] + [measure::value $values fall_delay]}]
    return [dict create jitter $jitter seconds $seconds values $values f_stage [expr {1.0 / (15.0 * $delays)}]]
}

# blocks.txt

namespace eval model_blocks {
    # keyword, fields, least and most rows
    variable layout {
        vdd      1 1 1
        temp     1 1 1
        ring     2 14 1000
        ota_gain 1 1 1
        ota_ugf  1 1 1
        ota_vq   1 1 1
        ra       2 3 3
        rb       1 1 1
        packet   6 5 1000
        jitter   1 1 1
    }
}

proc model_blocks::write_blocks {path blocks comments} {
    variable layout
    set lines {}
    foreach comment $comments { lappend lines "# $comment" }
    foreach {keyword fields least most} $layout {
        if {![dict exists $blocks $keyword]} { error "model_blocks: no $keyword to write" }
        set rows [dict get $blocks $keyword]
        if {$fields == 1 && $least == 1} { set rows [list $rows] }
        foreach row $rows {
            if {[llength $row] != $fields} { error "model_blocks: $keyword row '$row' needs $fields values" }
            lappend lines [format "%-8s %s" $keyword [join [lmap value $row { format %.6g $value }]]]
        }
    }
    model_blocks::write_file $path [join $lines \n]
}

proc model_blocks::read_blocks {path} {
    variable layout
    set blocks [dict create]
    set text [measure::read_text $path]
    foreach line [split $text \n] {
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        set keyword [lindex $fields 0]
        set row [lrange $fields 1 end]
        set found 0
        foreach {name count least most} $layout {
            if {$name ne $keyword} continue
            set found 1
            if {[llength $row] != $count} { error "model_blocks: bad line in $path: $line" }
            foreach value $row {
                if {![string is double -strict $value]} { error "model_blocks: bad line in $path: $line" }
            }
            dict lappend blocks $keyword $row
        }
        if {!$found} { error "model_blocks: unknown keyword in $path: $line" }
    }
    foreach {keyword fields least most} $layout {
        if {![dict exists $blocks $keyword]} { error "model_blocks: $path has no $keyword" }
        set rows [dict get $blocks $keyword]
        if {[llength $rows] < $least || [llength $rows] > $most} {
            error "model_blocks: $path has [llength $rows] $keyword lines"
        }
        if {$fields == 1 && $most == 1} { dict set blocks $keyword [lindex $rows 0 0] }
    }
    foreach keyword {ring packet ra} {
        set previous {}
        foreach row [dict get $blocks $keyword] {
            if {$previous ne "" && [lindex $row 0] <= $previous} {
                error "model_blocks: $keyword lines of $path do not ascend at [lindex $row 0]"
            }
            set previous [lindex $row 0]
        }
    }
    foreach row [dict get $blocks ring] {
        if {[lindex $row 1] <= 0} { error "model_blocks: ring frequency [lindex $row 1] is not positive" }
    }
    return $blocks
}

# The block runs

proc model_blocks::run {folder} {
    global env
    set here [pwd]
    cd $folder
    set status [catch {model_blocks::run_blocks $folder} result options]
    cd $here
    return -options $options $result
}

proc model_blocks::run_blocks {folder} {
    variable rails
    global env
    set supply $env(SIGNOFF_VDD)
    set seconds {}

    set ota [model_blocks::ota $folder]
    dict set seconds ota [dict get $ota seconds]

    dict set seconds resistors [model_blocks::simulate $folder model_resistors]
    set resistors [model_blocks::resistances [model_blocks::read_table [file join $folder resistors.txt] 2]]

    set ring [model_blocks::ring $folder $resistors $supply]
    dict set seconds ring [dict get $ring seconds]

    set packets [model_blocks::packets $folder $resistors [dict get $ring table]]
    dict set seconds packet [dict get $packets seconds]

    set c1 [model_blocks::mean [lmap row [dict get $packets rows] { dict get $row c1 }]]
    set f_mid [model_blocks::rail_frequency [dict get $resistors ra] [dict get $resistors rb] $c1 1.15]
    set stage_vctrl [model_blocks::ring_vctrl [dict get $ring table] $f_mid]
    # ring5 carries no clock buffer, so it is a plain ring node
    set wire [model_blocks::node_capacitance $env(SIGNOFF_NETLIST) ring5]
    set jitter [model_blocks::jitter $folder $stage_vctrl $supply $wire]
    dict set seconds jitter [dict get $jitter seconds]

    set blocks [dict create vdd $supply temp $env(SIGNOFF_TEMP) ring [dict get $ring table] \
        ota_gain [dict get $ota gain] ota_ugf [dict get $ota ugf] ota_vq [dict get $ota vq] \
        ra [dict get $resistors ra] rb [dict get $resistors rb] \
        packet [lmap row [dict get $packets rows] {
            lmap name {f vctrl rail release_error mean_error c1} { dict get $row $name }
        }] \
        jitter [dict get $jitter jitter]]

    set total 0.0
    dict for {name value} $seconds { set total [expr {$total + $value}] }
    lassign [dict get $ring check] check_vctrl check_f
    set comments [list \
        "hushrail block parameters at $env(SIGNOFF_CORNER)" \
        "ring: the open ring's levels at [join [lmap level [dict get $ring levels] { format %.2f [expr {1e-6 * [lindex $level 1]}] }] {, }] MHz set the frequency per tail current, and the other rows are the V-to-I's DC sweep scaled by it, held at the lowest level's value below it" \
        [format "ring check: at %.2f MHz (vctrl %.4f V) the curve scaled from the upper levels alone is %+.2f %% off the transient" \
             [expr {1e-6 * $check_f}] $check_vctrl [expr {100.0 * [dict get $ring check_error]}]] \
        "packet: f vctrl vrail release_error mean_error C1; vctrl is the servo's mean over the measured period" \
        [format "packet servo: vctrl within %.2f mV of the ring's level for f, and moved by at most %.1f uV over the period" \
             [expr {1e3 * [model_blocks::worst [lmap row [dict get $packets rows] { expr {[dict get $row vctrl] - [dict get $row vctrl_target]} }]]}] \
             [expr {1e6 * [model_blocks::worst [lmap row [dict get $packets rows] { dict get $row vctrl_drift }]]}]] \
        [format "jitter: an estimate from .noise at the switching point of one stage at vctrl %.4f V (%.2f MHz) with %.2f fF of ring wiring, not a periodic noise analysis" \
             $stage_vctrl [expr {1e-6 * $f_mid}] [expr {1e15 * $wire}]] \
        [format "jitter stage: its two delays would make a ring of %.2f MHz" [expr {1e-6 * [dict get $jitter f_stage]}]] \
        [format "analysis seconds: %s, %.1f in all" \
             [join [lmap {name value} $seconds { format "%s %.1f" $name $value }] {, }] $total]]
    model_blocks::write_blocks [file join $folder blocks.txt] $blocks $comments
    return [dict create blocks $blocks seconds $seconds total $total ring $ring packets $packets jitter $jitter]
}

# The whole monitor at 1.20 V

# Ring edges of all phases in each window between successive boundaries
# (ns). The first 'phases' events are the levels at the record's start, and
# each phase must then cross alternately up and down.
proc model_blocks::window_counts {events phases boundaries end} {
    if {[llength $events] < $phases} { error "model_blocks: fewer events than phases" }
    if {[llength $boundaries] < 2} { error "model_blocks: fewer than two window boundaries" }
    set start [lindex $events 0 0]
    foreach event [lrange $events 0 [expr {$phases - 1}]] {
        lassign $event time bit level
        if {$time != $start || $bit < 0 || $bit >= $phases || [info exists levels($bit)]} {
            error "model_blocks: the events do not begin with one level for each phase"
        }
        set levels($bit) $level
    }
    set previous {}
    foreach boundary $boundaries {
        if {$previous ne "" && $boundary <= $previous} { error "model_blocks: window boundaries do not ascend" }
        set previous $boundary
    }
    if {[lindex $boundaries 0] < $start || [lindex $boundaries end] > $end} {
        error "model_blocks: the windows reach outside the record"
    }
    set counts [lrepeat [expr {[llength $boundaries] - 1}] 0]
    foreach event [lrange $events $phases end] {
        lassign $event time bit level
        if {![info exists levels($bit)]} { error "model_blocks: unknown phase $bit" }
        if {$level == $levels($bit)} {
            error "model_blocks: phase $bit crosses the same way twice, at $time ns"
        }
        set levels($bit) $level
        for {set index 0} {$index < [llength $counts]} {incr index} {
            if {$time >= [lindex $boundaries $index] && $time < [lindex $boundaries [expr {$index + 1}]]} {
                lset counts $index [expr {[lindex $counts $index] + 1}]
                break
            }
        }
    }
    return $counts
}

proc model_blocks::boundaries {first window count} {
    set boundaries {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend boundaries [expr {1e9 * ($first + $index * $window)}]
    }
    return $boundaries
}

# The agreement deck with its schedule replaced.
proc model_blocks::scheduled_deck {lines schedule} {
    dict for {name value} $schedule {
        set index [lsearch -regexp $lines "^\\.csparam $name="]
        if {$index < 0} { error "model_blocks: the agreement deck has no $name" }
        lset lines $index ".csparam $name=$value"
    }
    return $lines
}

proc model_blocks::agree {folder {schedule ""}} {
    variable root
    variable phases
    variable phase_bits
    variable agree_schedule
    variable window
    global env
    if {$schedule eq ""} { set schedule $agree_schedule }
    set here [pwd]
    cd $folder
    set status [catch {
        set deck [file join $folder model_agree.sp]
        inl_bench::write_deck [file join $root benches model_agree.sp] $deck \
            $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $root
        model_blocks::write_file $deck [join [model_blocks::scheduled_deck [measure::read_raw $deck] $schedule] \n]
        set seconds [inl_bench::simulate $folder $deck model_agree.log]

        set values [measure::read_values [file join $folder agree_values.txt]]
        set count [expr {int([measure::value $values windows])}]
        set first [measure::value $values t_first]
        if {abs([measure::value $values window] - $window) > 1e-12} { error "model_blocks: the deck's window is not 320 ns" }
        set threshold [measure::value [measure::read_values [file join $folder agree_threshold.txt]] threshold]
        set wave [crossings::read_wave [file join $folder agree_phases.txt] $phases]
        set events [crossings::events $wave $threshold $phase_bits]
        set counts [model_blocks::window_counts $events $phases \
            [model_blocks::boundaries $first $window $count] [expr {1e9 * [lindex $wave end 0]}]]
        set result [dict create counts $counts code [model_blocks::mean $counts] seconds $seconds t_first $first]
        foreach name {vcm sum vctrl} {
            dict set result $name [lmap index [lsearch -all $counts *] { measure::value $values ${name}_$index }]
        }
        set result
    } result options]
    cd $here
    return -options $options $result
}

proc model_blocks::report_agree {agree} {
    set index 0
    foreach count [dict get $agree counts] vcm [dict get $agree vcm] sum [dict get $agree sum] {
        puts [format "agree_count_%d = %d" $index $count]
        puts [format "agree_vcm_mv_%d = %.4f" $index [expr {1e3 * $vcm}]]
        puts [format "agree_sum_mv_%d = %.4f" $index [expr {1e3 * $sum}]]
        incr index
    }
    puts [format "agree_code = %.3f" [dict get $agree code]]
    puts [format "agree_seconds = %.1f" [dict get $agree seconds]]
}

proc model_blocks::main {mode} {
    variable settle_schedule
    global env
    set folder $env(SIGNOFF_DIR)
    if {$mode eq "settle"} {
        model_blocks::report_agree [model_blocks::agree $folder $settle_schedule]
        return
    }
    set blocks [model_blocks::run $folder]
    foreach line [split [string trim [measure::read_text [file join $folder blocks.txt]]] \n] {
        puts "blocks: $line"
    }
    dict for {name value} [dict get $blocks seconds] { puts [format "block_seconds_%s = %.1f" $name $value] }
    puts [format "block_seconds = %.1f" [dict get $blocks total]]
    puts [format "ring_check_pct = %.3f" [expr {100.0 * [dict get $blocks ring check_error]}]]
    model_blocks::report_agree [model_blocks::agree $folder]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set mode all
    if {[llength $argv] == 1 && [lindex $argv 0] eq "settle"} {
        set mode settle
    } elseif {[llength $argv]} {
        puts stderr "usage: tclsh model_blocks.tcl ?settle?"
        exit 2
    }
    if {[catch {model_blocks::main $mode} message]} {
        puts stderr $message
        exit 1
    }
}
