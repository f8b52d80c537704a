# Shared measurements on ring edge times and bench value files.

namespace eval measure {}

proc measure::read_text {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# Every line of a file as it stands.
proc measure::read_raw {path} {
    return [split [string trimright [measure::read_text $path] \n] \n]
}

# The trimmed lines of a file, without blank lines and '#' comments.
proc measure::read_lines {path} {
    set text [measure::read_text $path]
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend lines $line
    }
    return $lines
}

# Rising-edge times in ns, one a line, as edge_logger writes them.
proc measure::read_edges {path} {
    set edges {}
    foreach line [measure::read_lines $path] {
        if {![string is double -strict $line]} { error "measure: bad line in $path: $line" }
        if {[llength $edges] && $line <= [lindex $edges end]} {
            error "measure: edge times in $path do not increase at $line"
        }
        lappend edges $line
    }
    if {[llength $edges] < 2} { error "measure: $path holds fewer than two edges" }
    return $edges
}

# Lines 'name = number' written by a deck; every line must parse.
proc measure::read_values {path} {
    set values [dict create]
    foreach line [measure::read_lines $path] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)$} $line -> name value]
            || ![string is double -strict $value]} {
            error "measure: bad line in $path: $line"
        }
        dict set values $name $value
    }
    return $values
}

proc measure::value {values name} {
    if {![dict exists $values $name]} { error "measure: no value named $name" }
    return [dict get $values $name]
}

# Mean frequency in MHz over whole periods between the first and the last
# edge inside [from, to] (ns).
proc measure::mean_frequency {edges from to} {
    set inside {}
    foreach edge $edges {
        if {$edge >= $from && $edge <= $to} { lappend inside $edge }
    }
    if {[llength $inside] < 3} {
        error "measure: fewer than three edges between $from and $to ns"
    }
    set periods [expr {[llength $inside] - 1}]
    return [expr {1000.0 * $periods / ([lindex $inside end] - [lindex $inside 0])}]
}

# Signed distance of each point from the line through the first and the
# last, in percent of the span between them; positive above the line.
# Points are {x y} pairs in order.
proc measure::endpoint_errors {points} {
    if {[llength $points] < 3} { error "measure: INL needs at least three points" }
    lassign [lindex $points 0] x0 y0
    lassign [lindex $points end] x1 y1
    if {$x1 == $x0 || $y1 == $y0} { error "measure: INL end points have no span" }
    set slope [expr {($y1 - $y0) / double($x1 - $x0)}]
    set errors {}
    foreach point $points {
        lassign $point x y
        lappend errors [expr {100.0 * ($y - ($y0 + $slope * ($x - $x0))) / abs($y1 - $y0)}]
    }
    return $errors
}

# Largest distance of points from that line, in percent of the span.
proc measure::endpoint_inl {points} {
    set worst 0.0
    foreach error [measure::endpoint_errors $points] {
        set worst [expr {max($worst, abs($error))}]
    }
    return $worst
}

# Time (ns) after which every full period lies within tolerance (a fraction)
# of the final frequency, the mean over the last final_ns of the record.
proc measure::settle_time {edges final_ns tolerance} {
    set end [lindex $edges end]
    set final [measure::mean_frequency $edges [expr {$end - $final_ns}] $end]
    set settled [lindex $edges 0]
    for {set index 1} {$index < [llength $edges]} {incr index} {
        set start [lindex $edges [expr {$index - 1}]]
        set stop [lindex $edges $index]
        set frequency [expr {1000.0 / ($stop - $start)}]
        if {abs($frequency - $final) > $tolerance * $final} { set settled $stop }
    }
    return [list $settled $final]
}

proc measure::folder {argv} {
    global env
    if {[llength $argv] == 1} { return [lindex $argv 0] }
    if {[info exists env(SIGNOFF_DIR)]} { return $env(SIGNOFF_DIR) }
    error "usage: tclsh SCRIPT RUN_FOLDER"
}
