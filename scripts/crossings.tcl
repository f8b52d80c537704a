# Threshold crossings of the counter's inputs, for the Icarus replay of the
# phase counter bank (benches/cosim/phase_replay.sv).
# usage: tclsh crossings.tcl WAVE THRESHOLD_FILE EVENTS

source [file join [file dirname [info script]] measure.tcl]

namespace eval crossings {
    # column order of the wave file, as the decks write it, and the input
    # bit of the bank that each column drives
    variable bits {17 16 15 14 13 12 11 10 9 8 7 6 5 4 3 2 1 0}
}

# Samples of an ngspice wrdata file with one time column and a header line
# of vector names. Every row must hold the time and one value a column.
proc crossings::read_wave {path columns} {
    set lines [measure::read_raw $path]
    if {[llength $lines] < 3} { error "crossings: $path holds fewer than two samples" }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $header] != $columns + 1 || [string is double -strict [lindex $header 0]]} {
        error "crossings: $path has no header of [expr {$columns + 1}] names"
    }
    set rows {}
    set previous -1.0
    foreach line [lrange $lines 1 end] {
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != $columns + 1} { error "crossings: bad line in $path: $line" }
        foreach field $row {
            if {![string is double -strict $field]} { error "crossings: bad line in $path: $line" }
        }
        if {[lindex $row 0] < $previous} {
            error "crossings: time goes back in $path at [lindex $row 0]"
        }
        set previous [lindex $row 0]
        lappend rows $row
    }
    return $rows
}

# Events {time_ns bit level}: the level of every column at the first sample,
# then each crossing of the threshold, placed by linear interpolation between
# the two samples around it and sorted by time.
proc crossings::events {rows threshold bits} {
    set events {}
    set first [lindex $rows 0]
    set levels {}
    foreach bit $bits value [lrange $first 1 end] {
        set level [expr {$value >= $threshold ? 1 : 0}]
        lappend levels $level
        lappend events [list [expr {1e9 * [lindex $first 0]}] $bit $level]
    }
    set before $first
    foreach row [lrange $rows 1 end] {
        set time0 [lindex $before 0]
        set time1 [lindex $row 0]
        for {set column 0} {$column < [llength $bits]} {incr column} {
            set value0 [lindex $before [expr {$column + 1}]]
            set value1 [lindex $row [expr {$column + 1}]]
            set level [expr {$value1 >= $threshold ? 1 : 0}]
            if {$level == [lindex $levels $column]} continue
            lset levels $column $level
            set fraction [expr {$value1 == $value0 ? 1.0
                                : ($threshold - $value0) / ($value1 - $value0)}]
            set time [expr {$time0 + $fraction * ($time1 - $time0)}]
            lappend events [list [expr {1e9 * $time}] [lindex $bits $column] $level]
        }
        set before $row
    }
    return [lsort -real -index 0 $events]
}

proc crossings::write_events {path events} {
    set file [open $path w]
    foreach event $events {
        lassign $event time bit level
        puts $file [format "%.4f %d %d" $time $bit $level]
    }
    close $file
}

proc crossings::main {wave threshold_file target} {
    variable bits
    set threshold [measure::value [measure::read_values $threshold_file] threshold]
    set rows [crossings::read_wave $wave [llength $bits]]
    set events [crossings::events $rows $threshold $bits]
    crossings::write_events $target $events
    return [expr {[llength $events] - [llength $bits]}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh crossings.tcl WAVE THRESHOLD_FILE EVENTS"
        exit 2
    }
    if {[catch {crossings::main {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
    puts "crossings: $message"
}
