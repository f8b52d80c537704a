package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts inl_bench.tcl]

# rail, one period from 1 us within a level that ends at 1.2 us, vctrl,
# vcm and sum all at 0.45 V
proc level {values index rail period vctrl} {
    dict set values rail_$index $rail
    dict set values first_$index 1e-6
    dict set values last_$index [expr {1e-6 + $period}]
    dict set values end_$index 1.2e-6
    dict set values vctrl_$index $vctrl
    foreach name {sum_mean sum_release vcm_mean vcm_release} {
        dict set values ${name}_$index 0.45
    }
    return $values
}

set values [dict create levels 3]
set values [level $values 0 0.90 100e-9 0.80]
set values [level $values 1 1.15 50e-9 0.75]
set values [level $values 2 1.40 25e-9 0.70]

test closed-known "frequency from one period, values per level" -body {
    lmap row [inl::closed_levels $values] {
        format "%.3f %.3f %.2f" [dict get $row rail] [dict get $row f] [dict get $row vctrl]
    }
} -result {{0.900 10.000 0.80} {1.150 20.000 0.75} {1.400 40.000 0.70}}

test closed-backwards "a period that ends before it starts fails" -body {
    inl::closed_levels [dict replace $values last_1 0.5e-6]
} -returnCodes error -match glob -result {*does not follow*}

test closed-past-end "a period that runs past the next rail step fails" -body {
    inl::closed_levels [dict replace $values last_2 1.25e-6]
} -returnCodes error -match glob -result {*runs past the next rail step*}

test closed-no-end "a level without its end fails" -body {
    inl::closed_levels [dict remove $values end_1]
} -returnCodes error -match glob -result {*no value named end_1*}

test closed-order "rail levels out of order fail" -body {
    inl::closed_levels [dict replace $values rail_1 0.85]
} -returnCodes error -match glob -result {*do not rise*}

test closed-missing "a missing level value fails" -body {
    inl::closed_levels [dict remove $values sum_release_2]
} -returnCodes error -match glob -result {*no value named sum_release_2*}

test open-count "an open loop with another number of levels fails" -body {
    inl::open_levels [dict create levels 2 first_0 0 last_0 1e-7 first_1 0 last_1 1e-7] \
        [inl::closed_levels $values]
} -returnCodes error -match glob -result {*another number of levels*}

test errors-known "vcm, mean and release errors of one level" -body {
    # vcm 1 mV high, mean of sum 2 mV and release 3 mV below vcm, at 1.20 V
    set row [dict create rail 1.2 f 20 vcm_mean 0.451 vcm_release 0.451 \
                 sum_mean 0.449 sum_release 0.448]
    dict map {term value} [inl::level_errors $row] { format %.5f $value }
} -result {vcm -0.00631 mean 0.00817 release 0.00667}

test errors-below "a rail below V0 fails" -body {
    inl::level_errors [dict create rail 0.7 f 1 vcm_mean 0.45 vcm_release 0.45 \
                           sum_mean 0.45 sum_release 0.45]
} -returnCodes error -match glob -result {*below V0*}

# levels whose frequency carries only a release error at the middle level
proc bowed {release_error} {
    set v0 [expr {0.45 * (1.0 + 80.0 / 110.0)}]
    set rows {}
    foreach rail {0.9 1.15 1.4} error [list 0 $release_error 0] {
        set relative [expr {-$error / 0.45}]
        lappend rows [dict create rail $rail f [expr {($rail - $v0) * (1.0 + $relative)}] \
                          vcm_mean 0.45 vcm_release 0.45 sum_mean 0.45 \
                          sum_release [expr {0.45 + $error}]]
    }
    return $rows
}

test budget-release "a release error bows the transfer, and nothing is left" -body {
    dict map {term value} [inl::budget [bowed -0.0045]] { format %.4f $value }
} -result {vcm 0.0000 mean 0.0000 release 0.7455 rest 0.0000}

test budget-sign "a release error of the other sign counts alike" -body {
    format %.4f [dict get [inl::budget [bowed 0.0045]] release]
} -result 0.7455

test budget-rest "a bow with no error of sum is left in the rest" -body {
    set rows [bowed 0]
    lset rows 1 [dict replace [lindex $rows 1] f [expr {[dict get [lindex $rows 1] f] * 1.02}]]
    format %.4f [dict get [inl::budget $rows] rest]
} -result 1.4909

test figures-known "closed INL against the rail, open INL against vctrl" -body {
    set rows [inl::closed_levels [dict replace $values last_1 [expr {1e-6 + 1e-6 / 26}]]]
    dict map {name value} [inl::figures $rows {8 16 40}] { format %.3f $value }
} -result {closed_pct 3.333 open_pct 25.000 f_1v40_mhz 40.000}

test figures-fall "a transfer bent down counts as much as one bent up" -body {
    set rows [inl::closed_levels [dict replace $values last_1 [expr {1e-6 + 1e-6 / 24}]]]
    format %.3f [dict get [inl::figures $rows {8 16 40}] closed_pct]
} -result 3.333

test figures-top "a record that does not end at 1.40 V fails" -body {
    inl::figures [inl::closed_levels [dict replace $values rail_2 1.35]] {8 16 40}
} -returnCodes error -match glob -result {*not 1.40 V*}

test figures-closed-only "with no open loop only the closed-loop figures are given" -body {
    dict keys [inl::figures [inl::closed_levels $values] {}]
} -result {closed_pct f_1v40_mhz}

test figures-open-short "an open loop with a level missing fails" -body {
    inl::figures [inl::closed_levels $values] {8 16}
} -returnCodes error -match glob -result {*do not match*}

test stimulus "open levels start at 150 ns and are spaced by 1.15 slowed periods and 60 ns" -body {
    set rows [inl::closed_levels $values]
    set text [inl_bench::open_stimulus $rows]
    list [regexp -inline {start_1=\S+} $text] [regexp -inline {stop=\S+} $text]
} -result {start_1=3.4800e-07 stop=5.1150e-07}

test open-periods "a level is timed on the first phase to rise after its start" -body {
    # phase 3 rises first after 100 ns, phase 5 next, phase 3 again 50 ns on
    set events {{90.0 3 1} {101.0 7 0} {102.0 3 1} {110.0 5 1} {120.0 3 0}
                {152.0 3 1} {160.0 5 1} {300.0 5 1} {320.0 2 1} {340.0 5 1}}
    inl_bench::open_periods $events {100e-9 250e-9}
} -result {{levels = 2} {first_0 = 1.020000e-07} {last_0 = 1.520000e-07} {first_1 = 3.000000e-07} {last_1 = 3.400000e-07}}

test open-periods-short "a level without a whole period fails" -body {
    inl_bench::open_periods {{110.0 3 1} {150.0 4 1}} {100e-9}
} -returnCodes error -match glob -result {*no whole period*}

test open-starts "level starts are read in order from the stimulus" -body {
    inl_bench::open_starts {{.param vctrl_0=0.9} {.param start_0=2.5000e-07} {.param start_1=4.8800e-07}}
} -result {2.5000e-07 4.8800e-07}

test open-starts-order "a start out of order fails" -body {
    inl_bench::open_starts {{.param start_1=4.8800e-07} {.param start_0=2.5000e-07}}
} -returnCodes error -match glob -result {*out of order*}

test open-starts-none "a stimulus without starts fails" -body {
    inl_bench::open_starts {{.param vctrl_0=0.9}}
} -returnCodes error -match glob -result {*no level start*}

test log-time "the analysis time is read from a clean log" -body {
    inl_bench::check_log "No. of Data Rows : 10\nTotal analysis time (seconds) = 12.5\n" run.log
} -result 12.5

test log-failed "a failed measure fails the run" -body {
    inl_bench::check_log " meas tran first when v(ph0)=0.6 rise=1 failed!\nTotal analysis time (seconds) = 1\n" run.log
} -returnCodes error -match glob -result {*failed!*}

test log-no-time "a log without the analysis time fails" -body {
    inl_bench::check_log "No. of Data Rows : 10\n" run.log
} -returnCodes error -match glob -result {*no analysis time*}

test stopped-found "a stopped run is recognised" -body {
    list [inl_bench::stopped "doAnalyses: TRAN:  Timestep too small; time = 1e-6"] \
        [inl_bench::stopped "Total analysis time (seconds) = 12.5"]
} -result {1 0}

test stop-time "the stop time is read from the log" -body {
    inl_bench::stop_time {doAnalyses: TRAN:  Timestep too small; time = 2.32561e-06, timestep = 1.25e-21: trouble with node "ibias"}
} -result 2.32561e-06

test stop-time-missing "a log with no stop time fails" -body {
    inl_bench::stop_time "Total analysis time (seconds) = 12.5"
} -returnCodes error -match glob -result {*no stop time*}

test paused-deck-one "one stop: pause 1 ns before it, then resume" -body {
    inl_bench::paused_deck {title .control {tran 1n 3u} {rusage time}} {2.5e-6}
} -result {title .control {stop when time > 2.499000e-06} {tran 1n 3u} {delete all} resume {rusage time}}

test paused-deck-no-tran "a deck without its tran line fails" -body {
    inl_bench::paused_deck {.control {op} .endc} {1e-6}
} -returnCodes error -match glob -result {*exactly one tran*}


test trip-between "rail of a code between two levels" -body {
    set rows [list [dict create rail 0.90 f 6.0] [dict create rail 1.00 f 11.0] [dict create rail 1.10 f 16.0]]
    format %.4f [inl::rail_at_code $rows 120]
} -result {1.0300}

test trip-first-pair "rail of a code between the first two levels" -body {
    set rows [list [dict create rail 0.90 f 6.0] [dict create rail 1.00 f 11.0] [dict create rail 1.10 f 16.0]]
    format %.4f [inl::rail_at_code $rows 76.8]
} -result {0.9400}

test trip-outside "a code above every level fails" -body {
    set rows [list [dict create rail 0.90 f 6.0] [dict create rail 1.00 f 11.0]]
    inl::rail_at_code $rows 200
} -returnCodes error -match glob -result {*outside the levels}

test trip-falling "codes that fall with the rail fail" -body {
    set rows [list [dict create rail 0.90 f 11.0] [dict create rail 1.00 f 6.0] [dict create rail 1.10 f 16.0]]
    inl::rail_at_code $rows 150
} -returnCodes error -match glob -result {*do not rise*}

cleanupTests
