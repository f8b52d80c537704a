package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts stair.tcl]
set cases [file join $root tests cases stair]

proc steps {} { stair::read_steps [file join $::cases stair_steps.txt] }
proc records {} { stair::read_log [file join $::cases phase_counter_bank.log] }

test steps-read "the step file parses" -body {
    steps
} -result {step_edge 322 level_clocks 48 levels {0.95 1.10 1.25 1.40}}

test steps-missing-levels "a step file without levels fails" -body {
    stair::read_steps [file join $cases no_levels.txt]
} -returnCodes error -match glob -result {*has no levels*}

test log-short-line "a log line with a missing field fails" -body {
    stair::read_log [file join $cases short_line.log]
} -returnCodes error -match glob -result {*bad line*}

test log-garbled "a log line with a garbled number fails" -body {
    stair::read_log [file join $cases garbled.log]
} -returnCodes error -match glob -result {*bad line*}

test log-missing "a missing log fails" -body {
    stair::read_log [file join $cases no_such.log]
} -returnCodes error -match glob -result {*no such file*}

test level-code-whole-window "each level takes the window wholly inside it" -body {
    set records [records]
    set codes {}
    foreach copy {0 16} {
        foreach index {0 1 2 3} {
            lappend codes [stair::level_code $records $copy {*}[stair::level_span [steps] $index]]
        }
    }
    set codes
} -result {92 173 254 336 93 170 255 335}

test min-rise "smallest rise over both copies" -body {
    stair::min_rise [steps] [records]
} -result 77

test min-rise-other-copy "the smallest rise is found in copy 0 too" -body {
    set records [lmap record [records] {
        if {[lindex $record 0] == 0 && [lindex $record 1] == 452} { lset record 2 240 }
        set record
    }]
    stair::min_rise [steps] $records
} -result 67

test min-rise-fall "a falling level gives a negative rise" -body {
    set records [lmap record [records] {
        if {[lindex $record 1] == 516} { lset record 2 250 }
        set record
    }]
    stair::min_rise [steps] $records
} -result -4

test code-error "worst level against the datasheet line, in mV" -body {
    format %.3f [stair::code_error [steps] [records]]
} -result 6.289

test code-error-copy-0 "the worst level is found in copy 0 too" -body {
    set records [lmap record [records] {
        if {[lindex $record 0] == 0 && [lindex $record 1] == 516} { lset record 2 320 }
        set record
    }]
    format %.3f [stair::code_error [steps] $records]
} -result 29.485

test missing-window "a level without a whole window fails" -body {
    set records [lsearch -all -inline -not -index 1 [records] 404]
    stair::min_rise [steps] $records
} -returnCodes error -match glob -result {*no whole window*}

proc flag_records {delays} {
    # one copy a delay: the copy raises the flag on its close at step + delay
    set records {}
    set copy 0
    foreach delay $delays {
        foreach close [list 300 [expr {322 + $delay - 10}] [expr {322 + $delay}] 500] {
            lappend records [list $copy $close 100 1 [expr {$close == 322 + $delay}]]
        }
        incr copy
    }
    return $records
}

test flag-worst-last "worst flag delay when the slow copy comes last" -body {
    set stair::copies 2
    stair::flag_delay [steps] [flag_records {34 59}]
} -cleanup { set stair::copies 32 } -result {59 {} {}}

test flag-worst-first "worst flag delay when the slow copy comes first" -body {
    set stair::copies 2
    stair::flag_delay [steps] [flag_records {59 34}]
} -cleanup { set stair::copies 32 } -result {59 {} {}}

test flag-never "a copy that never raises the flag counts to its last window" -body {
    set stair::copies 2
    set records [flag_records {34 40}]
    set records [lmap record $records {
        if {[lindex $record 0] == 1} { lset record 4 0 }
        set record
    }]
    stair::flag_delay [steps] $records
} -cleanup { set stair::copies 32 } -result {178 1 {}}

test flag-early "a flag before the step is reported" -body {
    set stair::copies 2
    set records [flag_records {34 40}]
    lset records 0 4 1
    stair::flag_delay [steps] $records
} -cleanup { set stair::copies 32 } -result {40 {} 0}

test flag-missing-copy "a copy missing from the log fails" -body {
    stair::flag_delay [steps] [flag_records {34 40}]
} -returnCodes error -match glob -result {*copy 2 has no window*}

cleanupTests
