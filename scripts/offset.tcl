# Offset referred to the rail, from the drift of vctrl with the loop clocked
# at the datasheet frequency: a net current I into sum ramps vctrl down at
# I/C2, and the loop would take I*RA of rail to cancel it.

source [file join [file dirname [info script]] measure.tcl]

namespace eval offset {
    variable ra 80e3
    variable c2 1.85e-12
}

proc offset::rail_mv {values} {
    variable ra
    variable c2
    set span [expr {[measure::value $values t_second] - [measure::value $values t_first]}]
    if {$span <= 0} { error "offset: the second window does not follow the first" }
    set slope [expr {([measure::value $values vctrl_second] - [measure::value $values vctrl_first]) / $span}]
    return [expr {-1000.0 * $ra * $c2 * $slope}]
}

proc offset::main {folder} {
    set values [measure::read_values [file join $folder offset_values.txt]]
    puts [format "rail_mv = %.3f" [offset::rail_mv $values]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {offset::main [measure::folder $argv]} message]} {
        puts stderr $message
        exit 1
    }
}
