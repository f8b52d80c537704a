package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts flow.tcl]
set cases [file join $root tests cases flow]

# route violations
test drc-clean "an empty DRC report is a clean route" -body {
    flow::route_violations [file join $cases drc_clean.rpt]
} -result 0

test drc-count "each violation counts once, with its detail lines" -body {
    flow::route_violations [file join $cases drc_three.rpt]
} -result 3

test drc-garbled "a line that is no violation fails" -body {
    flow::route_violations [file join $cases drc_garbled.rpt]
} -returnCodes error -match glob -result {*bad line*Number of violations = 2.}

test drc-missing "a missing DRC report fails" -body {
    flow::route_violations [file join $cases no_such_report.rpt]
} -returnCodes error -match glob -result {flow: no DRC report*}

# power
test power-corners "total power of each corner in W" -body {
    flow::corner_powers [file join $cases finish.rpt]
} -result {slow 8.74e-04 fast 1.36e-03}

test power-worst "the larger corner in uW, whichever corner it is" -body {
    list [flow::power_uw [flow::corner_powers [file join $cases finish.rpt]] {slow fast}] \
        [flow::power_uw [flow::corner_powers [file join $cases power_swapped.rpt]] {slow fast}] \
        [flow::power_uw {slow 8.74e-04 fast 1.36e-03} {fast slow}]
} -result {1360.0 1360.0 1360.0}

test power-one-corner "a corner without power fails" -body {
    flow::power_uw [flow::corner_powers [file join $cases power_one_corner.rpt]] {slow fast}
} -returnCodes error -result {flow: no power at corner fast}

test power-none "a report without a power part fails" -body {
    flow::power_uw [flow::corner_powers [file join $cases sta_slow.log]] {slow fast}
} -returnCodes error -result {flow: no power at corner slow}

test power-garbled "a total that is no number fails" -body {
    flow::corner_powers [file join $cases power_garbled.rpt]
} -returnCodes error -match glob -result {flow: bad power line*n/a 100.0%}

test power-missing "a missing final report fails" -body {
    flow::corner_powers [file join $cases no_such_report.rpt]
} -returnCodes error -match glob -result {flow: no final report*}

# slack
test slack-corner "setup and hold slack of one corner" -body {
    flow::worst_slacks [measure::read_text [file join $cases sta_slow.log]] sta_slow.log
} -result {max 2.7058 min 0.3681}

test slack-cut "a timing log without its hold slack fails" -body {
    flow::worst_slacks [measure::read_text [file join $cases sta_cut.log]] sta_cut.log
} -returnCodes error -result {flow: no min slack in sta_cut.log}

test slack-garbled "an infinite or repeated slack fails" -body {
    list [catch {flow::worst_slacks "worst slack max INF\nworst slack min 0.1" log} one] $one \
        [catch {flow::worst_slacks "worst slack max 1.0\nworst slack max 2.0\nworst slack min 0.1" log} two] $two
} -result {1 {flow: bad slack in log: worst slack max INF} 1 {flow: max slack twice in log}}

test slack-worst "least setup slack over the corners, in both orders" -body {
    list [flow::worst_setup {slow {max 2.7058 min 0.3681} fast {max 2.8822 min 0.1042}}] \
        [flow::worst_setup {slow {max 2.8822 min 0.3681} fast {max -0.25 min 0.1042}}]
} -result {2.7058 -0.25}

test slack-flow "the flow's own setup slack over both corners" -body {
    flow::final_setup_slack [file join $cases finish.rpt]
} -result 2.71

test slack-flow-none "a final report without its setup slack fails" -body {
    flow::final_setup_slack [file join $cases power_swapped.rpt]
} -returnCodes error -match glob -result {flow: no single setup slack*}

cleanupTests
