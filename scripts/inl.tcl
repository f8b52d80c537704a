# Static transfer figures: closed- and open-loop INL, 1.40 V frequency, sum error.

source [file join [file dirname [info script]] measure.tcl]

namespace eval inl {}

proc inl::frequency_mhz {values periods first last} {
    set span [expr {[measure::value $values $last] - [measure::value $values $first]}]
    if {$span <= 0} { error "inl: $last does not follow $first" }
    return [expr {1e-6 * $periods / $span}]
}

# One {rail vctrl f_closed f_open sum_error_mv} row a level.
proc inl::levels {values} {
    set rows {}
    set periods [measure::value $values periods]
    set open_periods [measure::value $values open_periods]
    if {$periods < 1 || $open_periods < 1} { error "inl: no whole period measured" }
    set count [measure::value $values levels]
    for {set index 0} {$index < $count} {incr index} {
        set closed [inl::frequency_mhz $values $periods closed_first_$index closed_last_$index]
        set open [inl::frequency_mhz $values $open_periods open_first_$index open_last_$index]
        set sum_error [expr {1000.0 * ([measure::value $values sum_release_$index]
                                       - [measure::value $values vcm_release_$index])}]
        lappend rows [list [measure::value $values rail_$index] \
                          [measure::value $values vctrl_$index] $closed $open $sum_error]
    }
    return $rows
}

proc inl::figures {rows} {
    set closed {}
    set open {}
    foreach row $rows {
        lassign $row rail vctrl f_closed f_open
        lappend closed [list $rail $f_closed]
        lappend open [list $vctrl $f_open]
    }
    return [dict create \
        closed_pct [measure::endpoint_inl $closed] \
        open_pct [measure::endpoint_inl $open] \
        f_1v40_mhz [lindex $rows end 2]]
}

proc inl::main {folder} {
    set values [measure::read_values [file join $folder inl_values.txt]]
    set rows [inl::levels $values]
    if {abs([lindex $rows end 0] - 1.40) > 1e-6} { error "inl: the last level is not 1.40 V" }
    set figures [inl::figures $rows]
    puts [format "closed_pct = %.4f" [dict get $figures closed_pct]]
    puts [format "open_pct = %.4f" [dict get $figures open_pct]]
    puts [format "f_1v40_mhz = %.3f" [dict get $figures f_1v40_mhz]]
    set index 0
    foreach row $rows {
        lassign $row rail vctrl f_closed f_open sum_error
        puts [format "f_closed_mhz_%d = %.4f" $index $f_closed]
        puts [format "f_open_mhz_%d = %.4f" $index $f_open]
        puts [format "vctrl_v_%d = %.4f" $index $vctrl]
        puts [format "sum_error_mv_%d = %.3f" $index $sum_error]
        incr index
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {inl::main [measure::folder $argv]} message]} {
        puts stderr $message
        exit 1
    }
}
