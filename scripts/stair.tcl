# Staircase figures from the phase counter bank's window log.

source [file join [file dirname [info script]] measure.tcl]

namespace eval stair {
    # datasheet transfer: code = slope * (rail - v0)
    variable slope 541.9
    variable v0 0.78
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
            step_edge - level_clocks {
                set value [lindex $line 1]
                if {[llength $line] != 2 || ![string is integer -strict $value]} {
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
    foreach key {step_edge level_clocks levels} {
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
    variable v0
    set worst 0.0
    set index 0
    foreach level [dict get $steps levels] {
        foreach copy $read_copies {
            set code [stair::level_code $records $copy {*}[stair::level_span $steps $index]]
            set error_mv [expr {abs(($code / $slope + $v0 - $level) * 1000.0)}]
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

proc stair::main {folder} {
    set steps [stair::read_steps [file join $folder stair_steps.txt]]
    set records [stair::read_log [file join $folder phase_counter_bank.log]]
    lassign [stair::flag_delay $steps $records] flag never early
    puts [format "min_rise_counts = %d" [stair::min_rise $steps $records]]
    puts [format "flag_clocks = %d" $flag]
    puts [format "code_error_mv = %.2f" [stair::code_error $steps $records]]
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
