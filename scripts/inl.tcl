# Static transfer figures: closed- and open-loop INL, 1.40 V frequency, sum error.

source [file join [file dirname [info script]] measure.tcl]

namespace eval inl {}

# One {rail vctrl f_closed f_open sum_error_mv} row a level.
proc inl::levels {values edges open_edges} {
    set rows {}
    set count [measure::value $values levels]
    for {set index 0} {$index < $count} {incr index} {
        set from [expr {1e9 * [measure::value $values from_$index]}]
        set to [expr {1e9 * [measure::value $values to_$index]}]
        set closed [measure::mean_frequency $edges $from $to]
        set open [measure::mean_frequency $open_edges $from $to]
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
    set edges [measure::read_edges [file join $folder edges.txt]]
    set open_edges [measure::read_edges [file join $folder edges_open.txt]]
    set rows [inl::levels $values $edges $open_edges]
    set figures [inl::figures $rows]
    if {abs([lindex $rows end 0] - 1.40) > 1e-6} { error "inl: the last level is not 1.40 V" }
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
