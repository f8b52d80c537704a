package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts inl.tcl]

proc ring {period from to} {
    set edges {}
    for {set time $from} {$time <= $to} {set time [expr {$time + $period}]} { lappend edges $time }
    return $edges
}

test levels-known "frequencies, vctrl and sum error per level" -body {
    set values [dict create levels 3 \
        rail_0 0.9 from_0 1e-6 to_0 2e-6 sum_release_0 0.452 vcm_release_0 0.450 vctrl_0 0.80 \
        rail_1 1.15 from_1 3e-6 to_1 4e-6 sum_release_1 0.449 vcm_release_1 0.450 vctrl_1 0.75 \
        rail_2 1.4 from_2 5e-6 to_2 6e-6 sum_release_2 0.455 vcm_release_2 0.450 vctrl_2 0.70]
    # 10 MHz, 20 MHz and 40 MHz closed; 8, 16 and 40 MHz open
    set edges [concat [ring 100 1000 2000] [ring 50 3000 4000] [ring 25 5000 6000]]
    set open [concat [ring 125 1000 2000] [ring 62.5 3000 4000] [ring 25 5000 6000]]
    lmap row [inl::levels $values $edges $open] { lmap value $row { format %.3f $value } }
} -result {{0.900 0.800 10.000 8.000 2.000} {1.150 0.750 20.000 16.000 -1.000} {1.400 0.700 40.000 40.000 5.000}}

test figures-known "closed INL against the rail, open INL against vctrl" -body {
    set figures [inl::figures {{0.9 0.80 10 8 0} {1.15 0.75 26 16 0} {1.4 0.70 40 40 0}}]
    dict map {name value} $figures { format %.3f $value }
} -result {closed_pct 3.333 open_pct 25.000 f_1v40_mhz 40.000}

test figures-fall "a closed loop that bends down counts as much as one that bends up" -body {
    format %.3f [dict get [inl::figures {{0.9 0.80 10 8 0} {1.15 0.75 24 16 0} {1.4 0.70 40 40 0}}] closed_pct]
} -result 3.333

cleanupTests
