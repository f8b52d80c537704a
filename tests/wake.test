package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts wake.tcl]

set values [dict create vdd 1.2 t_enable 1e-6 t_step 3.01e-6 i_disabled -10.05e-6 i_reference_disabled 10e-6 i_enabled -100e-6 \
                i_rail -10e-6 v_rail 1.2 vcm_max 0.452 vcm_min 0.447 vcm_nominal 0.45]

test power "supply and rail power add, delivered currents are negative" -body {
    format %.3f [wake::power_uw $values]
} -result 132.000

test power-missing "a missing current fails" -body {
    wake::power_uw [dict remove $values i_rail]
} -returnCodes error -match glob -result {*no value named i_rail*}

test disabled "the bench's reference current is taken out of the disabled current" -body {
    format %.4f [wake::disabled_ua $values]
} -result 0.0500

test vcm-low "the larger excursion below nominal is taken" -body {
    format %.3f [wake::vcm_excursion_mv $values]
} -result 3.000

test vcm-high "the larger excursion above nominal is taken" -body {
    format %.3f [wake::vcm_excursion_mv [dict replace $values vcm_max 0.454]]
} -result 4.000

test settle-from-enable "settling counts from the enable" -body {
    # 40 ns periods from 1000 ns except one 45 ns period ending at 1485 ns
    set edges {}
    for {set time 1000} {$time <= 1440} {incr time 40} { lappend edges $time }
    for {set time 1485} {$time <= 3005} {incr time 40} { lappend edges $time }
    lassign [wake::settle_us $values $edges] settle final
    list [format %.3f $settle] [format %.3f $final]
} -result {0.485 25.000}

test settle-before-enable "a record that settles before enable fails" -body {
    set edges {}
    for {set time 0} {$time <= 3000} {incr time 40} { lappend edges $time }
    wake::settle_us $values $edges
} -returnCodes error -match glob -result {*before it was enabled*}

test settle-late "a ring that moves inside the final window fails" -body {
    # 40 ns periods, then one 45 ns period ending at 2845 ns, in the last 400 ns
    set edges {}
    for {set time 1000} {$time <= 2800} {incr time 40} { lappend edges $time }
    for {set time 2845} {$time <= 3005} {incr time 40} { lappend edges $time }
    wake::settle_us $values $edges
} -returnCodes error -match glob -result {*still moving*}

test settle-step "edges after the rail step are left out" -body {
    # settled 40 ns periods up to the step, then 30 ns periods at 1.40 V
    set edges {}
    for {set time 1000} {$time <= 1440} {incr time 40} { lappend edges $time }
    for {set time 1485} {$time <= 3005} {incr time 40} { lappend edges $time }
    for {set time 3035} {$time <= 4000} {incr time 30} { lappend edges $time }
    lassign [wake::settle_us $values $edges] settle final
    list [format %.3f $settle] [format %.3f $final]
} -result {0.485 25.000}

test settle-missing-step "a record without the step time fails" -body {
    wake::settle_us [dict remove $values t_step] {1000 1040 1080}
} -returnCodes error -match glob -result {*no value named t_step*}

test ring-rest-high "a node sagging from vdda is found" -body {
    set ring [dict replace $values ring_nodes 3 ring_0 1.2 ring_1 0.0 ring_2 1.17]
    format %.3f [wake::ring_rest_mv $ring]
} -result 30.000

test ring-rest-low "a node lifted from vssa is found, whatever its place" -body {
    set ring [dict replace $values ring_nodes 3 ring_0 0.04 ring_1 1.2 ring_2 0.0]
    format %.3f [wake::ring_rest_mv $ring]
} -result 40.000

test ring-rest-missing "a missing ring node fails" -body {
    wake::ring_rest_mv [dict replace $values ring_nodes 2 ring_0 1.2]
} -returnCodes error -match glob -result {*no value named ring_1*}

test flags "raised flags are counted" -body {
    wake::flags_raised {{0 100 120 1 0} {1 101 90 1 1} {0 132 90 1 1}}
} -result 2

cleanupTests
