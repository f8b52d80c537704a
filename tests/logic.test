package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts/logic_bench.tcl]
set cases [file join $root tests/cases/logic]

proc log {name} {
    set file [open [file join $::cases $name]]
    set text [read $file]
    close $file
    return $text
}

test logic-figures "failures and unknown outputs from a whole log" -body {
    logic_bench::figures [log log_one_failure.txt]
} -result {failures 1 unknown_outputs 0}

test logic-cut "a log that stops before its end fails" -body {
    logic_bench::figures [log log_cut.txt]
} -returnCodes error -match glob -result {*did not run to its end}

test logic-garbled "a figure that is not a whole number fails" -body {
    logic_bench::figures [log log_garbled.txt]
} -returnCodes error -match glob -result {*unknown_outputs}

cleanupTests
