# Prints the staircase codes and flag delays of one stair run folder, or the
# smallest rise of each run of the sub-clock offset sweep.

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
        set line [expr {round([stair::line_code $level])}]
        puts [format "%-8s %-9s %-9s %s" $level {*}$codes $line]
        incr index
    }
    lassign [stair::flag_delay $steps $records] worst never early
    puts "worst flag delay: $worst clocks (threshold [expr {round([stair::line_code 1.00])}])"
    if {[llength $never]} { puts "never raised: $never" }
    if {[llength $early]} { puts "raised before the step: $early" }
}

proc report_offsets {folders} {
    puts [format "%-10s %s" offset_ns min_rise_counts]
    set rises [stair::offset_rises $folders]
    foreach row $rises {
        puts [format "%-10.2f %d" {*}$row]
    }
    puts "smallest rise over all offsets: [stair::smallest_rise $rises] counts"
}

if {[lindex $argv 0] eq "-offsets" && [llength $argv] > 1} {
    set status [catch {report_offsets [lrange $argv 1 end]} message]
} elseif {[llength $argv] == 1} {
    set status [catch {report [lindex $argv 0]} message]
} else {
    puts stderr "usage: tclsh stair_report.tcl RUN_FOLDER | -offsets RUN_FOLDER..."
    exit 2
}
if {$status} {
    puts stderr $message
    exit 1
}
