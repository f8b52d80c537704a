package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts collapse.tcl]
set cases [file join $root tests cases collapse]

proc steps {} { collapse::read_steps [file join $::cases collapse_steps.txt] }

# Window log of copies whose windows begin on edges 2 + copy + 32 m. The
# collapse spans edges 130 to 230, then 0.95 V to edge 390 and 1.20 V to 486.
# Copy k reads 60 in the windows that begin fewer than recovery(k) clocks
# after the return, and a window that straddles a step reads 150.
proc collapse_records {recoveries} {
    set records {}
    set copy 0
    foreach recovery $recoveries {
        for {set start [expr {2 + $copy}]} {$start + 32 <= 486} {incr start 32} {
            set end [expr {$start + 32}]
            if {$end <= 130} {
                set code 219
            } elseif {$start >= 130 && $end <= 230} {
                set code 3
            } elseif {$start >= 230 && $end <= 390} {
                set code [expr {$start - 230 < $recovery ? 60 : 88}]
            } elseif {$start >= 390} {
                set code 219
            } else {
                set code 150
            }
            lappend records [list $copy [expr {$end + 2}] $code 1 [expr {$code < 116}]]
        }
        incr copy
    }
    return $records
}

proc with_copies {count script} {
    set stair::copies $count
    try { uplevel 1 $script } finally { set stair::copies 32 }
}

test steps-read "the step file parses" -body {
    steps
} -result {collapse_edge 130 collapse_clocks 100 levels {0.95 1.20} level_clocks {160 96} settle_edge 66}

test steps-spans "levels follow the return" -body {
    collapse::level_spans [steps]
} -result {{230 390} {390 486}}

test steps-missing "a step file without level lengths fails" -body {
    collapse::read_steps [file join $cases no_level_clocks.txt]
} -returnCodes error -match glob -result {*has no level_clocks*}

test steps-garbled "a garbled number fails" -body {
    collapse::read_steps [file join $cases garbled.txt]
} -returnCodes error -match glob -result {*bad line*}

test steps-unpaired "levels without a length each fail" -body {
    collapse::read_steps [file join $cases unpaired.txt]
} -returnCodes error -match glob -result {*2 levels and 1 lengths*}

test steps-missing-file "a missing step file fails" -body {
    collapse::read_steps [file join $cases no_such.txt]
} -returnCodes error -match glob -result {*no such file*}

test span "the span is the datasheet codes from 0.90 to 1.40 V" -body {
    format %.2f [collapse::span_counts]
} -result 259.61

test flag-held "every window inside the collapse raises the flag" -body {
    with_copies 2 { collapse::flag_missed [steps] [collapse_records {20 20}] }
} -result 0

test flag-missed-copy-0 "a window of copy 0 without the flag is counted" -body {
    set records [collapse_records {20 20}]
    lset records [lsearch -exact $records {0 196 3 1 1}] 4 0
    with_copies 2 { collapse::flag_missed [steps] $records }
} -result 1

test flag-missed-copy-1 "a window of copy 1 without the flag is counted" -body {
    set records [collapse_records {20 20}]
    lset records [lsearch -exact $records {1 165 3 1 1}] 4 0
    with_copies 2 { collapse::flag_missed [steps] $records }
} -result 1

test flag-no-window "a copy without a window inside the collapse fails" -body {
    set records [lsearch -all -inline -not -index 2 [collapse_records {20 20}] 3]
    with_copies 2 { collapse::flag_missed [steps] $records }
} -returnCodes error -match glob -result {*copy 0 has no window inside the collapse*}

test settled "settled codes of the two levels" -body {
    with_copies 2 { collapse::settled_codes [steps] [collapse_records {70 20}] }
} -result {88.0 219.0}

test error-copy-0 "a slow recovery in copy 0 is found" -body {
    with_copies 2 {
        set rows [collapse::errors [steps] [collapse_records {70 20}]]
        list [format %.3f [collapse::error_pct $rows]] [collapse::recovery_clocks $rows]
    }
} -result {10.786 92}

test error-copy-1 "a slow recovery in copy 1 is found" -body {
    with_copies 2 {
        set rows [collapse::errors [steps] [collapse_records {20 70}]]
        list [format %.3f [collapse::error_pct $rows]] [collapse::recovery_clocks $rows]
    }
} -result {10.786 93}

test error-recovered "windows before 32 clocks do not count against the criterion" -body {
    with_copies 2 {
        set rows [collapse::errors [steps] [collapse_records {30 30}]]
        list [format %.3f [collapse::error_pct $rows]] [collapse::recovery_clocks $rows]
    }
} -result {0.000 61}

test error-high "a code above the settled one counts as much as one below" -body {
    set records [collapse_records {20 20}]
    lset records [lsearch -exact $records {0 324 88 1 1}] 2 116
    with_copies 2 {
        set rows [collapse::errors [steps] $records]
        list [format %.3f [collapse::error_pct $rows]] [collapse::recovery_clocks $rows]
    }
} -result {10.786 92}

test error-no-window "no window 32 clocks after its step fails" -body {
    collapse::error_pct {{0 0 10 0.5} {1 1 31 0.2}}
} -returnCodes error -match glob -result {*no window begins 32 clocks*}

test error-step-deficit "the last level's windows in its first 32 clocks are not judged" -body {
    set records [collapse_records {20 20}]
    lset records [lsearch -exact $records {0 452 219 1 0}] 2 200
    with_copies 2 {
        set rows [collapse::errors [steps] $records]
        list [format %.3f [collapse::error_pct $rows]] [collapse::recovery_clocks $rows]
    }
} -result {0.000 0}

test error-last-level "a later window of the last level is judged" -body {
    set records [collapse_records {20 20}]
    lset records [lsearch -exact $records {0 484 219 1 0}] 2 200
    with_copies 2 {
        set rows [collapse::errors [steps] $records]
        list [format %.3f [collapse::error_pct $rows]] [collapse::recovery_clocks $rows]
    }
} -result {3.659 0}

test flag-clear "clocks from the 1.20 V step to the flag's release" -body {
    with_copies 2 { collapse::flag_clear [steps] [collapse_records {20 20}] }
} -result {31 {}}

test flag-clear-copy-0 "a late release in copy 0 is the worst" -body {
    set records [collapse_records {20 20}]
    lset records [lsearch -exact $records {0 420 150 1 0}] 4 1
    with_copies 2 { collapse::flag_clear [steps] $records }
} -result {62 {}}

test flag-clear-copy-1 "a late release in copy 1 is the worst" -body {
    set records [collapse_records {20 20}]
    lset records [lsearch -exact $records {1 421 150 1 0}] 4 1
    with_copies 2 { collapse::flag_clear [steps] $records }
} -result {63 {}}

test flag-never-cleared "a copy that keeps the flag counts to its last close" -body {
    set records [lmap record [collapse_records {20 20}] {
        if {[lindex $record 0] == 1} { lset record 4 1 }
        set record
    }]
    with_copies 2 { collapse::flag_clear [steps] $records }
} -result {95 1}

cleanupTests
