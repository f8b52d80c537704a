package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts stair.tcl]
set cases [file join $root tests cases stair]

proc steps {} { stair::read_steps [file join $::cases stair_steps.txt] }
proc records {} { stair::read_log [file join $::cases phase_counter_bank.log] }

test steps-read "the step file parses" -body {
    steps
} -result {step_edge 322 level_clocks 48 levels {0.95 1.10 1.25 1.40} settle_edge 258 step_offset 0}

test steps-missing-offset "a step file without the step offset fails" -body {
    stair::read_steps [file join $cases no_offset.txt]
} -returnCodes error -match glob -result {*has no step_offset*}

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

test datasheet-line "the datasheet line at 1.00 V and its span from 0.90 to 1.40 V" -body {
    list [format %.2f [stair::line_code 1.00]] \
        [format %.2f [expr {[stair::line_code 1.40] - [stair::line_code 0.90]}]]
} -result {115.64 259.61}

test code-error "worst level against the datasheet line, in mV, worst in copy 0" -body {
    format %.3f [stair::code_error [steps] [records]]
} -result 24.409

test code-error-copy-16 "the worst level is found in copy 16 too" -body {
    set records [lmap record [records] {
        if {[lindex $record 0] == 16 && [lindex $record 1] == 500} { lset record 2 350 }
        set record
    }]
    format %.3f [stair::code_error [steps] $records]
} -result 51.373

test code-error-low "a code below the line counts as much as one above it" -body {
    set records [lmap record [records] {
        if {[lindex $record 0] == 0 && [lindex $record 1] == 516} { lset record 2 297 }
        set record
    }]
    format %.3f [stair::code_error [steps] $records]
} -result 50.705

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

proc counts {} { stair::read_counts [file join $::cases edge_counts.txt] }

test max-edges "most edges in one clock after the settle edge" -body {
    stair::max_edges [counts] 4
} -result 14

test max-edges-all "an earlier clock counts once the settle edge allows it" -body {
    stair::max_edges [counts] 1
} -result 15

test min-edge "shortest gap after the settle edge, clocks without edges skipped" -body {
    stair::min_edge_ps [counts] 4
} -result 455.5

test min-edge-all "an earlier gap counts once the settle edge allows it" -body {
    stair::min_edge_ps [counts] 1
} -result 310.0

test min-edge-none "no gap after the settle edge fails" -body {
    stair::min_edge_ps [lrange [counts] 0 0] 0
} -returnCodes error -match glob -result {*no two ring edges*}

test lost-edges "edges two clocks earlier against the toggles summed" -body {
    stair::lost_edges [counts]
} -result 2

test lost-edges-none "matching toggles lose nothing" -body {
    set records [counts]
    lset records 7 2 14
    stair::lost_edges $records
} -result 0

test lost-edges-not-summing "a copy that sums nothing fails" -body {
    stair::lost_edges [lmap record [counts] { lset record 3 0 }]
} -returnCodes error -match glob -result {*summed no toggles*}

test counts-garbled "an edge count with a garbled number fails" -body {
    stair::read_counts [file join $cases counts_garbled.txt]
} -returnCodes error -match glob -result {*bad line*}

test counts-short-line "an edge count line with a missing field fails" -body {
    stair::read_counts [file join $cases counts_short_line.txt]
} -returnCodes error -match glob -result {*bad line*}

test counts-skipped-edge "a missing clock in the edge counts fails" -body {
    stair::read_counts [file join $cases counts_skipped_edge.txt]
} -returnCodes error -match glob -result {*do not follow*}

test counts-empty "edge counts without a clock fail" -body {
    stair::read_counts [file join $cases counts_empty.txt]
} -returnCodes error -match glob -result {*holds no clock*}

test counts-missing "a missing edge count file fails" -body {
    stair::read_counts [file join $cases no_such.txt]
} -returnCodes error -match glob -result {*no such file*}

test max-edges-late-settle "a settle edge after the last clock fails" -body {
    stair::max_edges [counts] 12
} -returnCodes error -match glob -result {*no clock after edge 12*}

test cpu-seconds "analysis time from the ngspice log" -body {
    stair::cpu_seconds [file join $cases run.log]
} -result 612.34

test cpu-seconds-missing "a log without the analysis time fails" -body {
    stair::cpu_seconds [file join $cases run_no_time.log]
} -returnCodes error -match glob -result {*no analysis time*}

test offset-rises "smallest rise of each offset run, sorted by offset" -body {
    stair::offset_rises [list [file join $cases offset_6] [file join $cases offset_0]]
} -result {{0.0 77} {6.25 70}}

test smallest-rise-last "the smallest rise over all offsets, found last" -body {
    stair::smallest_rise {{0.0 77} {6.25 70}}
} -result 70

test smallest-rise-first "the smallest rise over all offsets, found first" -body {
    stair::smallest_rise {{0.0 70} {6.25 77}}
} -result 70

test offset-missing-run "a missing offset run fails" -body {
    stair::offset_rises [list [file join $cases offset_0] [file join $cases offset_9]]
} -returnCodes error -match glob -result {*no such file*}

cleanupTests
