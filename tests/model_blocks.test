package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_blocks.tcl]
set cases [file join $root tests cases model_blocks]

proc rounded {values {format %.4g}} {
    return [lmap value $values { format $format $value }]
}

# Events of a ring with 30 edges a period: edge n at 0.4 ns + n P/30 on
# phase n mod 15, every phase starting low.
proc ring_events {period stop} {
    set events {}
    for {set phase 0} {$phase < 15} {incr phase} { lappend events [list 0.0 $phase 0] }
    set levels [lrepeat 15 0]
    for {set n 0} {0.4 + $n * $period / 30.0 < $stop} {incr n} {
        set phase [expr {$n % 15}]
        lset levels $phase [expr {1 - [lindex $levels $phase]}]
        lappend events [list [expr {0.4 + $n * $period / 30.0}] $phase [lindex $levels $phase]]
    }
    return $events
}

# interpolation

test interpolate-known "linear and logarithmic interpolation between points" -body {
    list [model_blocks::interpolate {{0 1} {2 5}} 0.5] \
         [format %.6f [model_blocks::log_interpolate {{0 1} {2 100}} 1]]
} -result {2.0 10.000000}

test interpolate-outside "a point outside the table fails" -body {
    model_blocks::interpolate {{0 1} {2 5}} 2.5
} -returnCodes error -match glob -result {*outside*}

test interpolate-order "points that do not ascend fail" -body {
    model_blocks::interpolate {{0 1} {2 5} {1 7}} 1.5
} -returnCodes error -match glob -result {*do not ascend*}

test worst "the largest magnitude, in either order and sign" -body {
    list [model_blocks::worst {0.1 -0.3 0.2}] [model_blocks::worst {-0.3 0.2 0.1}] [model_blocks::worst {0.2 0.1 -0.3}]
} -result {0.3 0.3 0.3}

test worst-empty "the worst of nothing fails" -body {
    model_blocks::worst {}
} -returnCodes error -match glob -result {*worst of nothing*}

# RA and RB

proc rail_rows {ra rb} {
    lmap rail {0.90 1.15 1.40} {
        set ra_current [expr {($rail - 0.45) / $ra}]
        list $rail $ra_current [expr {$ra_current - 0.45 / $rb}]
    }
}

test resistances-known "80 kOhm and 110 kOhm from the rail and sum currents" -body {
    set result [model_blocks::resistances [rail_rows 80e3 110e3]]
    list [lmap row [dict get $result ra] { rounded $row %.6g }] [format %.6g [dict get $result rb]]
} -result {{{0.9 80000} {1.15 80000} {1.4 80000}} 110000}

test resistances-sign "the sum current is RA's less RB's, so a sign slip moves RB" -body {
    set rows [lmap row [rail_rows 80e3 110e3] { lset row 2 [expr {-[lindex $row 2]}]; set row }]
    expr {abs([dict get [model_blocks::resistances $rows] rb] - 110e3) > 10e3}
} -result 1

test resistances-rails "a sweep at other rails fails" -body {
    model_blocks::resistances [lmap row [rail_rows 80e3 110e3] { lset row 0 [expr {[lindex $row 0] + 0.1}]; set row }]
} -returnCodes error -match glob -result {*is not 0.90 V*}

test resistances-short "a sweep with a rail missing fails" -body {
    model_blocks::resistances [model_blocks::read_table [file join $cases rails_short.txt] 2]
} -returnCodes error -match glob -result {*2 rail points*}

test node-equation "balance rail and frequency undo each other" -body {
    set ra {{0.90 80e3} {1.15 80e3} {1.40 80e3}}
    set rail [model_blocks::balance_rail $ra 110e3 0.5e-12 20e6]
    list [format %.5f $rail] [format %.4f [expr {1e-6 * [model_blocks::rail_frequency $ra 110e3 0.5e-12 $rail]}]]
} -result {1.13727 20.0000}

# OTA

test ota-vq "the output extrapolated with the DC gain to zero input error" -body {
    set op [dict create out 0.838 vcm 0.45 sum 0.448]
    set figures [model_blocks::ota_figures [dict create gain_db [expr {20.0 * log10(500.0)}] loop_ugf_mhz 91.7] $op]
    rounded [list [dict get $figures gain] [dict get $figures ugf] [dict get $figures vq] [dict get $figures error]]
} -result {500 9.17e+07 -0.162 0.002}

test ota-vq-sign "sum above vcm puts the zero-error output above the operating point" -body {
    set op [dict create out 0.838 vcm 0.448 sum 0.45]
    format %.3f [dict get [model_blocks::ota_figures [dict create gain_db [expr {20.0 * log10(500.0)}] loop_ugf_mhz 91.7] $op] vq]
} -result 1.838

test ota-op-missing "an operating point without sum fails" -body {
    model_blocks::ota_figures [dict create gain_db 50.0 loop_ugf_mhz 91.7] [dict create out 0.838 vcm 0.45]
} -returnCodes error -match glob -result {*no value named sum*}

test ota-deck "the OTA deck gets its operating point written after op, and rusage" -body {
    set lines [model_blocks::ota_deck {title .control op {print v(out)} {ac dec 10 1 1g} .endc .end}]
    list [lindex $lines 3] [lindex $lines end-2]
} -result {{let out_op = v(out)} {rusage time}}

test ota-deck-no-op "an OTA deck without its op fails" -body {
    model_blocks::ota_deck {title .control {ac dec 10 1 1g} .endc .end}
} -returnCodes error -match glob -result {*no single op*}

# ring

test starving-garbled "a V-to-I sweep with a word for a number fails" -body {
    model_blocks::starving_current [model_blocks::read_table [file join $cases vtoi.txt] 1]
} -returnCodes error -match glob -result {*bad line*}

test starving-few "a V-to-I sweep of fewer than ten points fails" -body {
    model_blocks::starving_current {{0.8 4e-5} {0.85 1e-5}}
} -returnCodes error -match glob -result {*fewer than ten*}

test vctrl-for-current "vctrl found on a current falling tenfold every 100 mV" -body {
    set points [lmap index {0 1 2 3 4 5 6 7 8 9 10} { list [expr {0.7 + 0.05 * $index}] [expr {1e-4 * 10 ** (-0.5 * $index)}] }]
    format %.4f [model_blocks::vctrl_for_current $points 1e-6]
} -result 0.9000

test ring-stimulus "levels read one period after the startup, or after the ramp and the settling" -body {
    set stimulus [model_blocks::ring_stimulus {{0.90 10e6} {0.85 20e6} {0.80 100e6}} 10e-9]
    list [rounded [dict get $stimulus starts]] [rounded [dict get $stimulus ramps]] \
         [lrange [dict get $stimulus lines] 3 end]
} -result {{1.4e-07 3.35e-07 4.325e-07} {2.65e-07 3.975e-07 4.45e-07} {{vctrl_src vctrl_src 0 pwl(} {+ 0.0000e+00 0.90000} {+ 2.6500e-07 0.90000} {+ 2.8500e-07 0.85000} {+ 3.9750e-07 0.85000} {+ 4.1750e-07 0.80000} {+ )} {.csparam stop=4.4500e-07}}}

test level-frequencies "one period a level" -body {
    set values [dict create first_0 1e-7 last_0 2e-7 first_1 3e-7 last_1 3.5e-7]
    rounded [model_blocks::level_frequencies $values {2.5e-7 4e-7}]
} -result {1e+07 2e+07}

test level-into-ramp "a period that runs into the next ramp fails" -body {
    model_blocks::level_frequencies [dict create first_0 1e-7 last_0 2e-7] {1.9e-7}
} -returnCodes error -match glob -result {*runs into the next ramp*}

test level-missing "a level without its period fails" -body {
    model_blocks::level_frequencies [dict create first_0 1e-7 last_0 2e-7] {2.5e-7 4e-7}
} -returnCodes error -match glob -result {*no value named first_1*}

# a ring whose frequency is 3e12 Hz/A times a current falling tenfold every 100 mV
set points [lmap index [lsearch -all [lrepeat 501 x] x] { list [expr {0.7 + 0.001 * $index}] [expr {1e-4 * 10 ** (-10.0 * 0.001 * $index)}] }]

test scale-known "k from measured levels, held below the lowest and interpolated between" -body {
    set scale [model_blocks::scale_points $points {{0.80 30e6} {0.75 60e6}}]
    list [lmap point $scale { rounded $point %.4g }] \
         [rounded [list [model_blocks::scale_at $scale 1e-6] [model_blocks::scale_at $scale 5e-6] \
                       [model_blocks::scale_at $scale [expr {sqrt(1e-5 * 3.16228e-5)}]]]]
} -result {{{1e-05 3e+12} {3.162e-05 1.897e+12}} {3e+12 3e+12 2.386e+12}}

test rows-exponential "an exponential curve needs only its ends and the fixed rows" -body {
    set curve [lmap point $points { list [lindex $point 0] [expr {3e12 * [lindex $point 1]}] }]
    lmap row [model_blocks::select_rows $curve {0.9} 0.001] { format %.3f [lindex $row 0] }
} -result {0.700 0.900 1.200}

test rows-bent "a curve that flattens into a floor gets rows where it bends" -body {
    set curve [lmap point $points { list [lindex $point 0] [expr {3e12 * ([lindex $point 1] + 1e-8)}] }]
    set rows [model_blocks::select_rows $curve {} 0.005]
    set spacing [lmap a [lrange $rows 0 end-1] b [lrange $rows 1 end] { expr {[lindex $b 0] - [lindex $a 0]} }]
    list [expr {[llength $rows] > 4}] [expr {[lindex $spacing 0] > 0.1}] [format %.3f [lindex $rows end 0]]
} -result {1 1 1.200}

test ring-table-minimum "the tolerance tightens until the table has enough rows" -body {
    set curve [lmap point $points { list [lindex $point 0] [expr {3e12 * ([lindex $point 1] + 1e-8)}] }]
    expr {[llength [model_blocks::ring_table $curve {} 14]] >= 14}
} -result 1

test ring-vctrl "vctrl of a frequency, log f interpolated" -body {
    format %.4f [model_blocks::ring_vctrl {{0.80 1e8} {0.90 1e7} {1.00 1e6}} 3.16228e7]
} -result 0.8500

test ring-vctrl-outside "a frequency above the table fails" -body {
    model_blocks::ring_vctrl {{0.80 1e8} {0.90 1e7}} 2e8
} -returnCodes error -match glob -result {*outside*}

# packets

# One period from 1 us: the six releases 10 ns apart, sum 0.452 V at each with
# vcm at 0.4501 V, mean sum 0.4485 V, and 0.1 pC taken by each unit.
proc packet_values {} {
    set values [dict create frequency 6e6 vctrl_target 0.91 t_from 1e-6 t_to [expr {1e-6 + 1.0 / 6e6}] \
        rail 0.8857 vctrl_mean 0.914 vctrl_from 0.906 vctrl_to 0.9061 sum_mean 0.4485 vcm_mean 0.4501 \
        charge_0 1e-13 charge_1 1e-13 charge_2 1e-13]
    set time 1.01e-6
    foreach unit {0 1 2} {
        foreach clock {phi1 phi2} {
            dict set values release_time_${clock}_$unit $time
            dict set values release_sum_${clock}_$unit 0.452
            dict set values release_vcm_${clock}_$unit 0.4501
            set time [expr {$time + 10e-9}]
        }
    }
    return $values
}

test packet-known "release error, mean error and C1 of one period" -body {
    set row [model_blocks::packet_row [packet_values]]
    rounded [lmap name {f vctrl rail release_error mean_error c1 vctrl_drift} { dict get $row $name }]
} -result {6e+06 0.914 0.8857 0.0019 -0.0016 6.637e-13 0.0001}

test packet-mean-of-releases "the release error is the mean over the six releases" -body {
    set values [dict replace [packet_values] release_sum_phi2_1 0.4580]
    format %.4f [dict get [model_blocks::packet_row $values] release_error]
} -result 0.0029

test packet-outside "a release outside the period fails" -body {
    model_blocks::packet_row [dict replace [packet_values] release_time_phi2_2 0.99e-6]
} -returnCodes error -match glob -result {*outside the period*}

test packet-no-charge "a unit that took no charge fails" -body {
    model_blocks::packet_row [dict replace [packet_values] charge_1 -1e-13]
} -returnCodes error -match glob -result {*took no charge*}

test packet-missing "a period without one unit's release fails" -body {
    model_blocks::packet_row [dict remove [packet_values] release_sum_phi1_2]
} -returnCodes error -match glob -result {*no value named release_sum_phi1_2*}

test packet-point "servo gain and filter scale with the frequency" -body {
    set lines [split [model_blocks::packet_point 10e6 0.9 0.96 80e3] \n]
    list [lindex $lines 1] [lindex $lines 3]
} -result {{.param servo_gain=2.22000 servo_filter=2.22222e-08} {.csparam t_measure=4.050000e-07 t_stop=5.070000e-07}}

# jitter

# A white 0.1 uV/rtHz from 1 MHz to 10 GHz; a 1 V/ns edge on 1.2 V starts
# the band at 1e9 / (2 pi^2 1.2) = 42.22 MHz.
set white [lmap f {1e6 1e7 1e8 1e9 1e10} { list $f 1e-7 }]

test jitter-white "sigma_v over the band above the edge's corner, over the slew" -body {
    format %.4f [expr {1e12 * [model_blocks::edge_jitter $white 1e9 1.2]}]
} -result [format %.4f [expr {1e12 * 1e-7 * sqrt(1e10 - 1e9 / (2 * acos(-1) ** 2 * 1.2)) / 1e9}]]

test jitter-slew "twice the slew gives less than half the jitter, and a falling edge counts the same" -body {
    set slow [model_blocks::edge_jitter $white 1e9 1.2]
    set fast [model_blocks::edge_jitter $white -2e9 1.2]
    list [expr {$fast < 0.5 * $slow}] [format %.4f [expr {$fast / $slow}]]
} -result [list 1 [format %.4f [expr {sqrt(1e10 - 2e9 / (2 * acos(-1) ** 2 * 1.2)) / sqrt(1e10 - 1e9 / (2 * acos(-1) ** 2 * 1.2)) / 2}]]]

test jitter-stage "rms over a rising and a falling edge" -body {
    set rising [model_blocks::edge_jitter $white 1e9 1.2]
    set falling [model_blocks::edge_jitter $white 2e9 1.2]
    expr {abs([model_blocks::stage_jitter $white 1e9 -2e9 1.2] - sqrt(($rising ** 2 + $falling ** 2) / 2)) < 1e-18}
} -result 1

test jitter-short-sweep "a noise sweep that starts above the band fails" -body {
    model_blocks::edge_jitter [lrange $white 2 end] 1e9 1.2
} -returnCodes error -match glob -result {*does not reach*}

test jitter-no-slew "an edge without slew fails" -body {
    model_blocks::edge_jitter $white 0 1.2
} -returnCodes error -match glob -result {*no edge rate*}

test jitter-negative "a negative noise density fails" -body {
    model_blocks::edge_jitter [lreplace $white 3 3 {1e9 -1e-7}] 1e9 1.2
} -returnCodes error -match glob -result {*negative noise density*}

test node-capacitance "capacitors on a node add up, in any unit and at either end" -body {
    format %.3g [model_blocks::node_capacitance [file join $cases core_caps.spice] ring5]
} -result 4e-15

test node-capacitance-missing "a node without capacitors fails" -body {
    model_blocks::node_capacitance [file join $cases core_caps.spice] ring7
} -returnCodes error -match glob -result {*no capacitor on ring7*}

test node-capacitance-garbled "a capacitor value that is no number fails" -body {
    model_blocks::node_capacitance [file join $cases core_caps_garbled.spice] ring5
} -returnCodes error -match glob -result {*bad capacitor*}

# blocks.txt

test blocks-read "every keyword read, scalars as numbers and tables as rows" -body {
    set blocks [model_blocks::read_blocks [file join $cases blocks_good.txt]]
    list [dict get $blocks vdd] [llength [dict get $blocks ring]] [lindex [dict get $blocks ring] 0] \
         [dict get $blocks rb] [llength [dict get $blocks packet]] [lindex [dict get $blocks packet] 4] \
         [dict get $blocks jitter]
} -result {1.2 14 {0.7800 8e+07} 110267 5 {4.5e7 0.85 1.1 0.0012 -0.0021 5.15e-13} 3.75e-12}

test blocks-round-trip "written and read back, the values stand to six digits" -body {
    set blocks [model_blocks::read_blocks [file join $cases blocks_good.txt]]
    set path [file join [temporaryDirectory] blocks_round.txt]
    model_blocks::write_blocks $path $blocks {{written by the test}}
    set again [model_blocks::read_blocks $path]
    file delete $path
    set same 1
    foreach keyword {vdd temp ring ota_gain ota_ugf ota_vq ra rb packet jitter} {
        foreach a [concat {*}[dict get $blocks $keyword]] b [concat {*}[dict get $again $keyword]] {
            if {abs($a - $b) > 1e-6 * abs($a)} { set same 0 }
        }
    }
    set same
} -result 1

foreach {name file message} {
    garbled     blocks_garbled.txt     {*bad line*}
    no-jitter   blocks_no_jitter.txt   {*has no jitter*}
    short-line  blocks_short_line.txt  {*bad line*}
    unknown     blocks_unknown.txt     {*unknown keyword*}
    few-rings   blocks_few_rings.txt   {*13 ring lines*}
    backwards   blocks_backwards.txt   {*do not ascend*}
    missing     no_such_blocks.txt     {*no such file*}
} {
    test blocks-$name "blocks.txt that is $name fails" -body {
        model_blocks::read_blocks [file join $cases $file]
    } -returnCodes error -match glob -result $message
}

test blocks-write-missing "writing blocks without the packets fails" -body {
    set blocks [dict remove [model_blocks::read_blocks [file join $cases blocks_good.txt]] packet]
    model_blocks::write_blocks [file join [temporaryDirectory] unused.txt] $blocks {}
} -returnCodes error -match glob -result {*no packet*}

# window counts

test windows-25ns "a 25 ns ring on 15 phases gives 384 edges each 320 ns" -body {
    model_blocks::window_counts [ring_events 25.0 1000.0] 15 {0 320 640 960} 1000.0
} -result {384 384 384}

test windows-12ns "twice the frequency gives twice the count" -body {
    model_blocks::window_counts [ring_events 12.5 1000.0] 15 {0.5 320.5 640.5} 1000.0
} -result {768 768}

test windows-shifted "windows placed anywhere on the ring count the same" -body {
    model_blocks::window_counts [ring_events 25.0 1000.0] 15 {17.3 337.3 657.3} 1000.0
} -result {384 384}

test windows-direction "a phase that crosses the same way twice fails" -body {
    set events [ring_events 25.0 1000.0]
    lset events 40 2 [expr {1 - [lindex $events 40 2]}]
    model_blocks::window_counts $events 15 {0 320 640} 1000.0
} -returnCodes error -match glob -result {*crosses the same way twice*}

test windows-outside "windows that run past the record fail" -body {
    model_blocks::window_counts [ring_events 25.0 1000.0] 15 {0 320 640 960 1280} 1000.0
} -returnCodes error -match glob -result {*outside the record*}

test windows-order "boundaries that do not ascend fail" -body {
    model_blocks::window_counts [ring_events 25.0 1000.0] 15 {0 640 320} 1000.0
} -returnCodes error -match glob -result {*do not ascend*}

test windows-no-levels "events that do not begin with a level for every phase fail" -body {
    model_blocks::window_counts [lrange [ring_events 25.0 1000.0] 1 end] 15 {0 320} 1000.0
} -returnCodes error -match glob -result {*one level for each phase*}

test windows-file "crossings of a phase file, counted by window" -body {
    set wave [crossings::read_wave [file join $cases phases_short.txt] 15]
    set events [crossings::events $wave 0.6 $model_blocks::phase_bits]
    model_blocks::window_counts $events 15 {0 5 9} 9.0
} -result {2 1}

test boundaries "window boundaries in ns from the first window's start" -body {
    rounded [model_blocks::boundaries 0.705e-6 320e-9 2] %.1f
} -result {705.0 1025.0 1345.0}

test schedule "the agreement deck's schedule is replaced" -body {
    model_blocks::scheduled_deck {title {.csparam t_first=0.7u} {.csparam windows=4}} {windows 8}
} -result {title {.csparam t_first=0.7u} {.csparam windows=8}}

test schedule-missing "a schedule name that the deck lacks fails" -body {
    model_blocks::scheduled_deck {title {.csparam t_first=0.7u}} {windows 8}
} -returnCodes error -match glob -result {*has no windows*}

cleanupTests
