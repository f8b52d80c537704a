# Prints the staircase codes and flag delays of one stair run folder.

source [file join [file dirname [info script]] stair.tcl]

proc report {folder} {
    set steps [stair::read_steps [file join $folder stair_steps.txt]]
    set records [stair::read_log [file join $folder phase_counter_bank.log]]
    puts [format "%-8s %-9s %-9s %s" level copy_0 copy_16 line]
    set index 0
    foreach level [dict get $steps levels] {
        set span [stair::level_span $steps $index]
        set codes {}
        foreach copy $stair::read_copies {
            lappend codes [stair::level_code $records $copy {*}$span]
        }
        set line [expr {round($stair::slope * ($level - $stair::v0))}]
        puts [format "%-8s %-9s %-9s %s" $level {*}$codes $line]
        incr index
    }
    lassign [stair::flag_delay $steps $records] worst never early
    puts "worst flag delay: $worst clocks (threshold $::stair_threshold)"
    if {[llength $never]} { puts "never raised: $never" }
    if {[llength $early]} { puts "raised before the step: $early" }
}

set stair_threshold 119
if {[llength $argv] != 1} {
    puts stderr "usage: tclsh stair_report.tcl RUN_FOLDER"
    exit 2
}
if {[catch {report [lindex $argv 0]} message]} {
    puts stderr $message
    exit 1
}
