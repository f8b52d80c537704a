package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts crossings.tcl]
set cases [file join $root tests cases crossings]

proc rounded {events} {
    set result {}
    foreach event $events {
        lassign $event time bit level
        lappend result [list [format %.4f $time] $bit $level]
    }
    return $result
}

test crossings-known "a rise and a fall at known times, in ns, in time order" -body {
    set rows [crossings::read_wave [file join $cases two_columns.txt] 2]
    rounded [crossings::events $rows 0.6 {7 3}]
} -result {{0.0000 7 0} {0.0000 3 1} {1.5000 7 1} {3.2500 3 0}}

test crossings-threshold "the threshold moves the crossing along the ramp" -body {
    set rows [crossings::read_wave [file join $cases two_columns.txt] 2]
    rounded [lrange [crossings::events $rows 0.9 {7 3}] 2 end]
} -result {{1.7500 7 1} {3.1250 3 0}}

test crossings-order "columns given in the other order keep their own times" -body {
    set rows [crossings::read_wave [file join $cases two_columns.txt] 2]
    rounded [lrange [crossings::events $rows 0.6 {3 7}] 2 end]
} -result {{1.5000 3 1} {3.2500 7 0}}

test crossings-eighteen "the decks' eighteen columns map to the bank's bits" -body {
    set target [makeFile {} events.txt]
    set count [crossings::main [file join $cases eighteen.txt] [file join $cases threshold.txt] $target]
    list $count [lrange [split [string trim [viewFile events.txt]] \n] 18 end]
} -result {2 {{2.0000 17 1} {5.0000 0 1}}} -cleanup { removeFile events.txt }

test crossings-garbled "a value that is no number fails" -body {
    crossings::read_wave [file join $cases garbled.txt] 2
} -returnCodes error -match glob -result {*bad line*}

test crossings-short-row "a row with a value missing fails" -body {
    crossings::read_wave [file join $cases short_row.txt] 2
} -returnCodes error -match glob -result {*bad line*}

test crossings-no-header "a file without its names line fails" -body {
    crossings::read_wave [file join $cases no_header.txt] 2
} -returnCodes error -match glob -result {*no header*}

test crossings-backwards "time that goes back fails" -body {
    crossings::read_wave [file join $cases backwards.txt] 2
} -returnCodes error -match glob -result {*time goes back*}

test crossings-missing "a missing wave file fails" -body {
    crossings::read_wave [file join $cases no_such_file.txt] 2
} -returnCodes error -match glob -result {*no such file*}

test crossings-no-threshold "a threshold file without the threshold fails" -body {
    crossings::main [file join $cases eighteen.txt] [file join $cases two_columns.txt] [file join [temporaryDirectory] unused.txt]
} -returnCodes error -match glob -result {*bad line*}

cleanupTests
