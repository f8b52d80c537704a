package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts inl.tcl]

proc level {values index rail vctrl closed_period open_period sum} {
    # edge times in s: three closed-loop periods from 1 us, one open-loop
    # period from 2 us, sum against vcm = 0.45 V
    dict set values rail_$index $rail
    dict set values vctrl_$index $vctrl
    dict set values closed_first_$index 1e-6
    dict set values closed_last_$index [expr {1e-6 + 3 * $closed_period}]
    dict set values open_first_$index 2e-6
    dict set values open_last_$index [expr {2e-6 + $open_period}]
    dict set values sum_release_$index $sum
    dict set values vcm_release_$index 0.45
    return $values
}

set values [dict create levels 3 periods 3 open_periods 1]
set values [level $values 0 0.9 0.80 100e-9 125e-9 0.452]
set values [level $values 1 1.15 0.75 50e-9 62.5e-9 0.449]
set values [level $values 2 1.4 0.70 25e-9 25e-9 0.455]

test levels-known "frequencies, vctrl and sum error per level" -body {
    lmap row [inl::levels $values] { lmap value $row { format %.3f $value } }
} -result {{0.900 0.800 10.000 8.000 2.000} {1.150 0.750 20.000 16.000 -1.000} {1.400 0.700 40.000 40.000 5.000}}

test levels-backwards "edge times out of order fail" -body {
    inl::levels [dict replace $values closed_last_1 0.5e-6]
} -returnCodes error -match glob -result {*does not follow*}

test levels-missing "a missing level value fails" -body {
    inl::levels [dict remove $values open_last_2]
} -returnCodes error -match glob -result {*no value named open_last_2*}

test figures-known "closed INL against the rail, open INL against vctrl" -body {
    set figures [inl::figures {{0.9 0.80 10 8 0} {1.15 0.75 26 16 0} {1.4 0.70 40 40 0}}]
    dict map {name value} $figures { format %.3f $value }
} -result {closed_pct 3.333 open_pct 25.000 f_1v40_mhz 40.000}

test figures-fall "a closed loop that bends down counts as much as one that bends up" -body {
    format %.3f [dict get [inl::figures {{0.9 0.80 10 8 0} {1.15 0.75 24 16 0} {1.4 0.70 40 40 0}}] closed_pct]
} -result 3.333

cleanupTests
