# Command bench for a plain deck that may stop on a timestep too small: the
# deck with the corner's header and netlist, one retry, then its measurement.
# usage: tclsh deck_bench.tcl DECK POST_SCRIPT

source [file join [file dirname [info script]] inl_bench.tcl]

namespace eval deck_bench {}
proc deck_bench::main {deck post} {
    global env
    set root [pwd]
    set folder $env(SIGNOFF_DIR)
    set run [file join $folder run.sp]
    inl_bench::write_deck [file join $root $deck] $run $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $root
    cd $folder
    inl_bench::simulate $folder $run run.log
    cd $root
    set status [catch {exec tclsh $post $folder 2>@1} output]
    puts $output
    if {$status} { error "deck_bench: $post failed" }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh deck_bench.tcl DECK POST_SCRIPT"
        exit 2
    }
    if {[catch {deck_bench::main {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
