# Command bench logic: the phase counter's self-checking testbench around the
# model, with the model's parameters from a committed table (the bench has no
# corner, so it makes no block runs of its own).

namespace eval logic_bench {}

# failures and unknown_outputs from the testbench's log; a log that did not
# reach its end, or lacks either figure, fails.
proc logic_bench::figures {text} {
    if {[string first "logic_bench: done" $text] < 0} {
        error "logic_bench: the testbench did not run to its end"
    }
    set figures [dict create]
    foreach name {failures unknown_outputs} {
        set found [regexp -all -inline -line "^$name = (\\S+)$" $text]
        if {[llength $found] != 2 || ![string is integer -strict [lindex $found 1]]} {
            error "logic_bench: no single whole number for $name"
        }
        dict set figures $name [lindex $found 1]
    }
    return $figures
}

proc logic_bench::main {vvp parameters} {
    global env
    foreach file [list $vvp $parameters] {
        if {![file exists $file]} { error "logic_bench: $file is missing" }
    }
    set log [file join $env(SIGNOFF_DIR) logic.log]
    catch {exec vvp -n $vvp +model_parameters=[file normalize $parameters] > $log 2>@1}
    set file [open $log]
    set text [read $file]
    close $file
    foreach line [split $text \n] {
        if {[string match "logic_bench: *" $line]} { puts "note: [string range $line 13 end]" }
    }
    dict for {name value} [figures $text] {
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh logic_bench.tcl VVP PARAMETERS"
        exit 2
    }
    if {[catch {logic_bench::main {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
