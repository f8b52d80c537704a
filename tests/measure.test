package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
set cases [file join $root tests cases]

test edges-period "25 ns edges give 40 MHz" -body {
    set edges [measure::read_edges [file join $cases edges_25ns.txt]]
    format %.6f [measure::mean_frequency $edges 0 200]
} -result 40.000000

test edges-window "only edges inside the window count" -body {
    measure::mean_frequency {0 10 20 30 60 90 120} 25 125
} -result [expr {1000.0 * 3 / 90}]

test edges-too-few "fewer than three edges in the window fail" -body {
    measure::mean_frequency {0 10 20 30} 15 25
} -returnCodes error -match glob -result {*fewer than three*}

test edges-garbled "a garbled edge file fails" -body {
    measure::read_edges [file join $cases edges_garbled.txt]
} -returnCodes error -match glob -result {*bad line*}

test edges-backwards "edge times that go back fail" -body {
    measure::read_edges [file join $cases edges_backwards.txt]
} -returnCodes error -match glob -result {*do not increase*}

test edges-missing "a missing edge file fails" -body {
    measure::read_edges [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {*no such file*}

test values-good "values parse with their signs" -body {
    set values [measure::read_values [file join $cases values_good.txt]]
    list [measure::value $values a] [measure::value $values b]
} -result {1.5 -2e-6}

test values-garbled "a value that is no number fails" -body {
    measure::read_values [file join $cases values_garbled.txt]
} -returnCodes error -match glob -result {*bad line*}

test values-missing-name "a missing value fails" -body {
    measure::value [dict create a 1] b
} -returnCodes error -match glob -result {*no value named b*}

test inl-worst-late "the worst deviation is found late in the record" -body {
    format %.4f [measure::endpoint_inl {{0 0} {1 1.1} {2 2.3} {3 3} {4 4}}]
} -result 7.5000

test inl-worst-early "the worst deviation is found early in the record" -body {
    format %.4f [measure::endpoint_inl {{0 0} {1 1.3} {2 2.1} {3 3} {4 4}}]
} -result 7.5000

test inl-sign "a deviation below the line counts as much as one above" -body {
    format %.4f [measure::endpoint_inl {{0 0} {1 0.7} {2 2} {3 3} {4 4}}]
} -result 7.5000

test inl-straight "a straight line has no INL" -body {
    format %.4f [measure::endpoint_inl {{0.9 6.8} {1.0 12.45} {1.4 35.05}}]
} -result 0.0000

test inl-no-span "end points with no span fail" -body {
    measure::endpoint_inl {{0 1} {1 2} {2 1}}
} -returnCodes error -match glob -result {*no span*}

test inl-errors-signed "each point's error keeps its sign, in % of span" -body {
    lmap error [measure::endpoint_errors {{0 0} {1 1.3} {2 1.4} {4 4}}] { format %.2f $error }
} -result {0.00 7.50 -15.00 0.00}

test inl-errors-falling "a falling transfer has its errors against the same line" -body {
    lmap error [measure::endpoint_errors {{0 4} {1 3.3} {2 2} {4 0}}] { format %.2f $error }
} -result {0.00 7.50 0.00 0.00}

test inl-errors-too-few "fewer than three points fail" -body {
    measure::endpoint_errors {{0 0} {1 1}}
} -returnCodes error -match glob -result {*at least three*}

test settle-known "settling ends where the last period off by more than 1% ends" -body {
    # periods: 50 50 50 then 40 ns for the rest; final 25 MHz
    set edges {0 50 100 150}
    for {set time 190} {$time <= 1150} {incr time 40} { lappend edges $time }
    lassign [measure::settle_time $edges 400 0.01] settled final
    list $settled [format %.3f $final]
} -result {150 25.000}

test settle-late-excursion "a late excursion moves the settling time" -body {
    set edges {0 40 80 120 160 210 250 290 330 370 410 450 490 530 570}
    lindex [measure::settle_time $edges 200 0.01] 0
} -result 210

cleanupTests
