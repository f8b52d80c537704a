# Staircase figures from the phase counter bank's window log.

source [file join [file dirname [info script]] measure.tcl]

namespace eval stair {
    # datasheet line: code = 9.6 counts per MHz of f = (rail - v0) / (ra c1 vcm)
    variable counts_per_mhz 9.6
    variable ra 80e3
    variable rb 110e3
    variable c1 0.5136e-12
    variable vcm 0.45
    variable v0 [expr {$vcm * (1.0 + $ra / $rb)}]
    variable slope [expr {$counts_per_mhz / ($ra * $c1 * $vcm) / 1e6}]
    # phase counter: window length, and clocks from a ring sample to its use
    variable window 32
    variable latency 2
    variable copies 32
    variable read_copies {0 16}
}

proc stair::read_steps {path} {
    set steps [dict create]
    foreach line [measure::read_lines $path] {
        set key [lindex $line 0]
        switch -- $key {
            step_edge - level_clocks - settle_edge {
                set value [lindex $line 1]
                if {[llength $line] != 2 || ![string is integer -strict $value]} {
                    error "stair: bad line in $path: $line"
                }
                dict set steps $key $value
            }
            step_offset {
                set value [lindex $line 1]
                if {[llength $line] != 2 || ![string is double -strict $value]} {
                    error "stair: bad line in $path: $line"
                }
                dict set steps $key $value
            }
            levels {
                set values [lrange $line 1 end]
                foreach value $values {
                    if {![string is double -strict $value]} {
                        error "stair: bad level in $path: $line"
                    }
                }
                dict set steps levels $values
            }
            default { error "stair: unknown line in $path: $line" }
        }
    }
    foreach key {step_edge level_clocks levels settle_edge step_offset} {
        if {![dict exists $steps $key]} { error "stair: $path has no $key" }
    }
    return $steps
}

# Records {copy close_edge code valid brownout}, in file order.
proc stair::read_log {path} {
    set records {}
    foreach line [measure::read_lines $path] {
        if {[llength $line] != 5} { error "stair: bad line in $path: $line" }
        foreach value $line {
            if {![string is integer -strict $value]} { error "stair: bad line in $path: $line" }
        }
        lappend records $line
    }
    if {![llength $records]} { error "stair: $path holds no window" }
    return $records
}

# Records {edge phase_edges toggles summing shortest_gap_ps}, one a clock.
proc stair::read_counts {path} {
    set counts {}
    foreach line [measure::read_lines $path] {
        if {[llength $line] != 5 || ![string is double -strict [lindex $line 4]]} {
            error "stair: bad line in $path: $line"
        }
        foreach value [lrange $line 0 3] {
            if {![string is integer -strict $value]} { error "stair: bad line in $path: $line" }
        }
        if {[llength $counts] && [lindex $line 0] != [lindex $counts end 0] + 1} {
            error "stair: clock edges in $path do not follow each other at $line"
        }
        lappend counts $line
    }
    if {![llength $counts]} { error "stair: $path holds no clock" }
    return $counts
}

# The edge-count records of the clocks after edge first.
proc stair::counts_after {counts first} {
    set kept {}
    foreach record $counts {
        if {[lindex $record 0] > $first} { lappend kept $record }
    }
    if {![llength $kept]} { error "stair: no clock after edge $first" }
    return $kept
}

# Most ring edges in one clock, counted from the phases.
proc stair::max_edges {counts first} {
    set worst 0
    foreach record [stair::counts_after $counts $first] {
        set worst [expr {max($worst, [lindex $record 1])}]
    }
    return $worst
}

# Shortest time between two successive ring edges, in ps.
proc stair::min_edge_ps {counts first} {
    set shortest ""
    foreach record [stair::counts_after $counts $first] {
        set gap [lindex $record 4]
        if {$gap < 0} continue
        if {$shortest eq "" || $gap < $shortest} { set shortest $gap }
    }
    if {$shortest eq ""} { error "stair: no two ring edges after edge $first" }
    return $shortest
}

# Edges counted from the phases less the toggles that copy 0 summed. The
# toggles added on edge m are those of the phase edges logged on edge m - 2.
proc stair::lost_edges {counts} {
    variable latency
    set phase_edges [dict create]
    foreach record $counts {
        dict set phase_edges [lindex $record 0] [lindex $record 1]
    }
    set lost 0
    set clocks 0
    foreach record $counts {
        lassign $record edge - toggles summing
        if {!$summing} continue
        set source [expr {$edge - $latency}]
        if {![dict exists $phase_edges $source]} continue
        incr lost [expr {[dict get $phase_edges $source] - $toggles}]
        incr clocks
    }
    if {!$clocks} { error "stair: copy 0 summed no toggles" }
    return $lost
}

# Analysis time that ngspice reports after the transient, in s.
proc stair::cpu_seconds {path} {
    set file [open $path]
    set text [read $file]
    close $file
    if {![regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $text -> seconds]} {
        error "stair: $path has no analysis time"
    }
    return $seconds
}

proc stair::line_code {rail} {
    variable slope
    variable v0
    return [expr {$slope * ($rail - $v0)}]
}

# Code of the window of a copy whose ring samples lie wholly in a level.
proc stair::level_code {records copy first last} {
    variable window
    variable latency
    foreach record $records {
        lassign $record record_copy close code
        if {$record_copy != $copy} continue
        set start [expr {$close - $window - $latency}]
        set end [expr {$close - $latency}]
        if {$start >= $first && $end <= $last} { return $code }
    }
    error "stair: copy $copy has no whole window between edges $first and $last"
}

proc stair::level_span {steps index} {
    set first [expr {[dict get $steps step_edge] + $index * [dict get $steps level_clocks]}]
    return [list $first [expr {$first + [dict get $steps level_clocks]}]]
}

proc stair::min_rise {steps records} {
    variable read_copies
    set rises {}
    foreach copy $read_copies {
        set previous ""
        set count [llength [dict get $steps levels]]
        for {set index 0} {$index < $count} {incr index} {
            set code [stair::level_code $records $copy {*}[stair::level_span $steps $index]]
            if {$previous ne ""} { lappend rises [expr {$code - $previous}] }
            set previous $code
        }
    }
    return [tcl::mathfunc::min {*}$rises]
}

# Worst error of the level codes against the datasheet line, in mV at the rail.
proc stair::code_error {steps records} {
    variable read_copies
    variable slope
    set worst 0.0
    set index 0
    foreach level [dict get $steps levels] {
        foreach copy $read_copies {
            set code [stair::level_code $records $copy {*}[stair::level_span $steps $index]]
            set error_mv [expr {abs(($code - [stair::line_code $level]) / $slope * 1000.0)}]
            set worst [expr {max($worst, $error_mv)}]
        }
        incr index
    }
    return $worst
}

# Clocks from the first step to the first close that raises the flag, worst copy.
# A copy that never raises it counts the clocks to its last logged close.
# Returns {worst_clocks copies_never_raised copies_high_before}.
proc stair::flag_delay {steps records} {
    variable copies
    set step [dict get $steps step_edge]
    set worst 0
    set never {}
    set early {}
    for {set copy 0} {$copy < $copies} {incr copy} {
        set delay ""
        set last ""
        foreach record $records {
            lassign $record record_copy close code valid brownout
            if {$record_copy != $copy} continue
            set last $close
            if {$close <= $step} {
                if {$brownout} { lappend early $copy }
                continue
            }
            if {$brownout && $delay eq ""} { set delay [expr {$close - $step}] }
        }
        if {$last eq ""} { error "stair: copy $copy has no window in the log" }
        if {$delay eq ""} {
            lappend never $copy
            set delay [expr {$last - $step}]
        }
        set worst [expr {max($worst, $delay)}]
    }
    return [list $worst [lsort -integer -unique $never] [lsort -integer -unique $early]]
}

# {offset_ns min_rise} of each run folder of an offset sweep, by offset.
proc stair::offset_rises {folders} {
    set rows {}
    foreach folder $folders {
        set steps [stair::read_steps [file join $folder stair_steps.txt]]
        set records [stair::read_log [file join $folder phase_counter_bank.log]]
        set offset [expr {1e9 * [dict get $steps step_offset]}]
        lappend rows [list $offset [stair::min_rise $steps $records]]
    }
    if {![llength $rows]} { error "stair: no offset run" }
    return [lsort -real -index 0 $rows]
}

proc stair::smallest_rise {rows} {
    return [tcl::mathfunc::min {*}[lmap row $rows { lindex $row 1 }]]
}

proc stair::main {folder} {
    set steps [stair::read_steps [file join $folder stair_steps.txt]]
    set records [stair::read_log [file join $folder phase_counter_bank.log]]
    set counts [stair::read_counts [file join $folder edge_counts.txt]]
    set settle [dict get $steps settle_edge]
    lassign [stair::flag_delay $steps $records] flag never early
    puts [format "min_rise_counts = %d" [stair::min_rise $steps $records]]
    puts [format "flag_clocks = %d" $flag]
    puts [format "code_error_mv = %.2f" [stair::code_error $steps $records]]
    puts [format "max_edges = %d" [stair::max_edges $counts $settle]]
    puts [format "lost_edges = %d" [stair::lost_edges $counts]]
    puts [format "min_edge_ps = %.1f" [stair::min_edge_ps $counts $settle]]
    puts [format "cpu_s = %.1f" [stair::cpu_seconds [file join $folder run.log]]]
    puts "note: edge figures from clock edge [expr {$settle + 1}] on,\
          [expr {[dict get $steps step_edge] - $settle}] clocks before the first step"
    if {[llength $never]} { puts "note: copies that never raised the flag: $never" }
    if {[llength $early]} { puts "note: copies with the flag high before the step: $early" }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 1} {
        set folder [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    } else {
        puts stderr "usage: tclsh stair.tcl RUN_FOLDER"
        exit 2
    }
    if {[catch {stair::main $folder} message]} {
        puts stderr $message
        exit 1
    }
}
