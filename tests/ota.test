package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts ota.tcl]
set cases [file join $root tests cases]

# Loop K/(jf (1 + jf/fp)) with fp at the crossing fc and K = sqrt(2) fc:
# |L(fc)| = 1 and the phase there is -135 degrees, a margin of 45.
# The OTA column is a pure integrator with unity at fo.
proc sweep {fc fo} {
    set rows {}
    for {set decade 0.0} {$decade <= 8.0} {set decade [expr {$decade + 0.01}]} {
        set f [expr {10.0 ** (1.0 + $decade)}]
        set x [expr {$f / $fc}]
        set mag [expr {sqrt(2.0) * $fc / ($f * sqrt(1.0 + $x * $x))}]
        set phase [expr {-90.0 - 180.0 / acos(-1) * atan($x)}]
        lappend rows [list $f $mag $phase [expr {$fo / $f}]]
    }
    return $rows
}

test known-loop "45 degrees at a crossing of 100 MHz, OTA unity at 300 MHz" -body {
    set figures [ota::figures [sweep 100e6 300e6]]
    list [format %.1f [dict get $figures pm_deg]] [format %.1f [dict get $figures loop_ugf_mhz]] \
         [format %.1f [dict get $figures gbw_mhz]] [format %.1f [dict get $figures gain_db]]
} -result {45.0 100.0 300.0 149.5}

test known-loop-low "the crossing is found at a lower frequency too" -body {
    set figures [ota::figures [sweep 1e6 300e6]]
    list [format %.1f [dict get $figures pm_deg]] [format %.2f [dict get $figures loop_ugf_mhz]]
} -result {45.0 1.00}

test no-crossing "a loop that never falls through 1 fails" -body {
    ota::figures [lmap row [sweep 100e6 300e6] { lset row 1 2.0; set row }]
} -returnCodes error -match glob -result {*no unity crossing*}

test garbled "a garbled sweep file fails" -body {
    ota::read_sweep [file join $cases ota_garbled.txt]
} -returnCodes error -match glob -result {*bad line*}

test missing "a missing sweep file fails" -body {
    ota::read_sweep [file join $cases no_such_sweep.txt]
} -returnCodes error -match glob -result {*no such file*}

test read-columns "wrdata pairs are read as f, loop magnitude, loop phase, OTA magnitude" -body {
    lmap row [ota::read_sweep [file join $cases ota_sweep.txt]] {
        lmap value $row { format %.1f $value }
    }
} -result {{10.0 100.0 -90.0 1000.0} {100.0 10.0 -95.0 100.0}}

cleanupTests
