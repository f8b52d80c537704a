# Rail collapse figures from the phase counter bank's window log.

source [file join [file dirname [info script]] stair.tcl]

namespace eval collapse {
    # windows judged from this many clocks after each step, and their tolerance
    variable recover_clocks 32
    variable tolerance_pct 1.0
}

proc collapse::read_steps {path} {
    set steps [dict create]
    foreach line [measure::read_lines $path] {
        set key [lindex $line 0]
        set values [lrange $line 1 end]
        switch -- $key {
            collapse_edge - collapse_clocks - settle_edge - level_clocks {
                set type integer
            }
            levels { set type double }
            default { error "collapse: unknown line in $path: $line" }
        }
        if {![llength $values]} { error "collapse: bad line in $path: $line" }
        foreach value $values {
            if {![string is $type -strict $value]} { error "collapse: bad line in $path: $line" }
        }
        dict set steps $key $values
    }
    foreach key {collapse_edge collapse_clocks levels level_clocks settle_edge} {
        if {![dict exists $steps $key]} { error "collapse: $path has no $key" }
    }
    if {[llength [dict get $steps levels]] != [llength [dict get $steps level_clocks]]} {
        error "collapse: $path gives [llength [dict get $steps levels]] levels\
            and [llength [dict get $steps level_clocks]] lengths"
    }
    return $steps
}

proc collapse::return_edge {steps} {
    return [expr {[dict get $steps collapse_edge] + [dict get $steps collapse_clocks]}]
}

# {first last} sample edges of each level after the return.
proc collapse::level_spans {steps} {
    set first [collapse::return_edge $steps]
    set spans {}
    foreach clocks [dict get $steps level_clocks] {
        lappend spans [list $first [expr {$first + $clocks}]]
        incr first $clocks
    }
    return $spans
}

# Sample edges {start end} of the window that a log record closes.
proc collapse::window {record} {
    set close [lindex $record 1]
    set end [expr {$close - $stair::latency}]
    return [list [expr {$end - $stair::window}] $end]
}

proc collapse::inside {window span} {
    lassign $window start end
    lassign $span first last
    return [expr {$start >= $first && $end <= $last}]
}

proc collapse::span_counts {} {
    return [expr {[stair::line_code 1.40] - [stair::line_code 0.90]}]
}

# Windows wholly inside the collapse that do not raise the flag, over all
# copies. A copy without such a window fails.
proc collapse::flag_missed {steps records} {
    set collapse [list [dict get $steps collapse_edge] [collapse::return_edge $steps]]
    set missed 0
    for {set copy 0} {$copy < $stair::copies} {incr copy} {
        set windows 0
        foreach record $records {
            if {[lindex $record 0] != $copy} continue
            if {![collapse::inside [collapse::window $record] $collapse]} continue
            incr windows
            if {![lindex $record 4]} { incr missed }
        }
        if {!$windows} { error "collapse: copy $copy has no window inside the collapse" }
    }
    return $missed
}

# Settled code of a span: the mean over the copies of each copy's last
# window wholly inside it.
proc collapse::settled_code {records span} {
    set sum 0
    for {set copy 0} {$copy < $stair::copies} {incr copy} {
        set code ""
        foreach record $records {
            if {[lindex $record 0] != $copy} continue
            if {[collapse::inside [collapse::window $record] $span]} { set code [lindex $record 2] }
        }
        if {$code eq ""} { error "collapse: copy $copy has no whole window between edges $span" }
        incr sum $code
    }
    return [expr {double($sum) / $stair::copies}]
}

proc collapse::settled_codes {steps records} {
    return [lmap span [collapse::level_spans $steps] { collapse::settled_code $records $span }]
}

# Every window wholly inside a level after the return, as
# {copy level start error_pct}: start in clocks after the level's own step,
# error against the level's settled code.
proc collapse::errors {steps records} {
    set span_counts [collapse::span_counts]
    set rows {}
    set level 0
    foreach span [collapse::level_spans $steps] settled [collapse::settled_codes $steps $records] {
        foreach record $records {
            set window [collapse::window $record]
            if {![collapse::inside $window $span]} continue
            set error [expr {100.0 * abs([lindex $record 2] - $settled) / $span_counts}]
            lappend rows [list [lindex $record 0] $level [expr {[lindex $window 0] - [lindex $span 0]}] $error]
        }
        incr level
    }
    return $rows
}

# Worst error of the windows that begin recover_clocks or more after their
# level's step. The rule holds for the step to the last level too, whose
# first windows carry the loop's ordinary step deficit.
proc collapse::error_pct {rows} {
    variable recover_clocks
    set worst ""
    foreach row $rows {
        lassign $row copy level start error
        if {$start < $recover_clocks} continue
        if {$worst eq "" || $error > $worst} { set worst $error }
    }
    if {$worst eq ""} { error "collapse: no window begins $recover_clocks clocks after its step" }
    return $worst
}

# Clocks from the return to the end of the last window of the first level
# outside the tolerance, worst copy; 0 if none is.
proc collapse::recovery_clocks {rows} {
    variable tolerance_pct
    set worst 0
    foreach row $rows {
        lassign $row copy level start error
        if {$level == 0 && $error > $tolerance_pct} {
            set worst [expr {max($worst, $start + $stair::window)}]
        }
    }
    return $worst
}

# Clocks from the step to the last level to the first close with the flag
# low, worst copy. A copy that keeps the flag counts to its last close.
# Returns {worst_clocks copies_never_cleared}.
proc collapse::flag_clear {steps records} {
    set step [lindex [collapse::level_spans $steps] end 0]
    set worst 0
    set never {}
    for {set copy 0} {$copy < $stair::copies} {incr copy} {
        set clear ""
        set last ""
        foreach record $records {
            lassign $record record_copy close code valid brownout
            if {$record_copy != $copy || $close <= $step} continue
            set last $close
            if {!$brownout && $clear eq ""} { set clear [expr {$close - $step}] }
        }
        if {$last eq ""} { error "collapse: copy $copy has no window after edge $step" }
        if {$clear eq ""} {
            lappend never $copy
            set clear [expr {$last - $step}]
        }
        set worst [expr {max($worst, $clear)}]
    }
    return [list $worst $never]
}

proc collapse::main {folder} {
    set steps [collapse::read_steps [file join $folder collapse_steps.txt]]
    set records [stair::read_log [file join $folder phase_counter_bank.log]]
    set counts [stair::read_counts [file join $folder edge_counts.txt]]
    set settle [dict get $steps settle_edge]
    set rows [collapse::errors $steps $records]
    lassign [collapse::flag_clear $steps $records] clear never
    puts [format "flag_missed = %d" [collapse::flag_missed $steps $records]]
    puts [format "error_pct = %.2f" [collapse::error_pct $rows]]
    puts [format "recovery_clocks = %d" [collapse::recovery_clocks $rows]]
    puts [format "flag_clear_clocks = %d" $clear]
    puts [format "max_edges = %d" [stair::max_edges $counts $settle]]
    puts [format "lost_edges = %d" [stair::lost_edges $counts]]
    puts [format "min_edge_ps = %.1f" [stair::min_edge_ps $counts $settle]]
    puts [format "cpu_s = %.1f" [stair::cpu_seconds [file join $folder run.log]]]
    set before [list [dict get $steps settle_edge] [dict get $steps collapse_edge]]
    puts "note: code before the collapse [format %.1f [collapse::settled_code $records $before]]"
    foreach level [dict get $steps levels] code [collapse::settled_codes $steps $records] {
        puts "note: settled code at $level V after the collapse [format %.1f $code]"
    }
    if {[llength $never]} { puts "note: copies that kept the flag at the last level: $never" }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {collapse::main [measure::folder $argv]} message]} {
        puts stderr $message
        exit 1
    }
}
