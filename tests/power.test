package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts power.tcl]
set cases [file join $root tests cases power]

# the nodes of every X line of the split core, by name
proc split_nodes {path} {
    lassign [power::split [power::read_core $path]] lines counts
    set nodes [dict create]
    foreach line $lines {
        if {[string match X* $line]} {
            lassign [power::instance $line] name list
            dict set nodes $name $list
        }
    }
    return [list $lines $nodes $counts]
}

test split-ports "core_split gets one supply port a block, in rule order" -body {
    lassign [split_nodes [file join $cases core_small.spice]] lines
    list [lindex $lines 0] [lindex $lines end]
} -result {{.subckt core_split vdda vssa vctrl sum ibias en ph0 ph7 vdda_vco_bias vdda_ring vdda_phase_buffers vdda_clock_buffers vdda_nopg vdda_switches} {.ends core_split}}

test split-blocks "every vdda end lands on the block that its other end names" -body {
    lassign [split_nodes [file join $cases core_small.spice]] lines nodes
    lmap name {X0 X1 X2 X3 X4 X5 X6 X7 X8 X9 X10 X11 X12} { dict get $nodes $name }
} -result {{vbn vctrl vdda_vco_bias vdda} {vdda_vco_bias xvi_pf xvi_pf vdda} {xstage3_vp vbp vdda_ring vdda} {vdda_ring ring2 ring3 vdda} {vdda_phase_buffers xbuffer7_mid2 ph7 vdda} {xbuffer0_mid1 ring0 vdda_phase_buffers vdda} {xclock_buffer1_mid1 ring7 vdda_clock_buffers vdda} {vdda_clock_buffers xclock_buffer0_mid2 fb_clk0 vdda} {xnopg0_y1 en vdda_nopg vdda} {vdda_nopg xnopg2_y2 phi1b_2 vdda} {phi1_0 xnopg0_q1 vdda_nopg vdda} {xswitch0_topa phi1b_0 vdda_switches vdda} {vdda_switches phi2b_1 topb_1 vdda}}

test split-counts "transistors moved per block" -body {
    lassign [split_nodes [file join $cases core_small.spice]] lines nodes counts
    set counts
} -result {vco_bias 2 ring 2 phase_buffers 2 clock_buffers 2 nopg 3 switches 2}

test split-untouched "gates, bulks, capacitors and devices off vdda stay" -body {
    lassign [split_nodes [file join $cases core_small.spice]] lines nodes
    list [dict get $nodes X13] [dict get $nodes X14] [dict get $nodes X15] [dict get $nodes X17] \
        [lsearch -inline $lines {Cw0 *}]
} -result {{ring13 vdda xstage13_vp vdda} {ring4 ring3 xstage4_x vssa} {vdda vdda vdda vdda} {vdda vssa} {Cw0 vdda ring3 1.2e-15}}

test split-parameters "parameters survive, continuation lines joined" -body {
    lassign [split_nodes [file join $cases core_small.spice]] lines
    lsearch -inline $lines {X5 *}
} -result {X5 xbuffer0_mid1 ring0 vdda_phase_buffers vdda sg13_lv_pmos w=0.6u l=0.13u}

test split-unknown "a transistor on vdda that fits no block fails" -body {
    power::split [power::read_core [file join $cases core_unknown.spice]]
} -returnCodes error -match glob -result {*X11 between vdda and xmystery_n1 fits no block}

test split-garbled "a line that can't be read fails" -body {
    power::split [power::read_core [file join $cases core_garbled.spice]]
} -returnCodes error -match glob -result {*line 11 can't be read: X4 vdda xbuffer7_mid2 w=1.2u*}

test split-resistor "a resistor in the core fails, on vdda or not" -body {
    list [catch {power::split {{1 {.subckt core vdda vssa}} {2 {R0 a b 10}} {3 .ends}}} one] $one \
        [catch {power::split {{1 {.subckt core vdda vssa}} {2 {X0 a b vssa rppd w=1u l=2u}} {3 .ends}}} two] $two
} -result {1 {power: line 2 can't be read: R0 a b 10} 1 {power: line 2 can't be read: X0 a b vssa rppd w=1u l=2u}}

test split-missing "a missing netlist fails" -body {
    power::read_core [file join $cases no_such_netlist.spice]
} -returnCodes error -match glob -result {power: no netlist at *no_such_netlist.spice}

test split-no-core "a netlist without subcircuit core fails" -body {
    power::read_core [file join $root tests cases values_good.txt]
} -returnCodes error -match glob -result {power: *values_good.txt holds no subcircuit core}

test block-ambiguous "a net that two rules name fails" -setup {
    set saved $power::rules
    dict set power::rules nopg {^xnopg[0-9]+_ ^ph}
} -body {
    power::block_of ph7
} -cleanup {
    set power::rules $saved
} -returnCodes error -result {power: net ph7 fits blocks phase_buffers, nopg}

# 1.2 V supply, rail at 1.40 V; sensors read positive, sources negative
set values [dict create vdd 1.2 v_rail 1.4 t_first 2.3e-6 t_second 2.33e-6 t_last 3.2e-6 \
                i_total -100e-6 i_rail -10e-6 i_reference 10e-6 i_bias 5e-6 i_integrator 50e-6 \
                i_core 0.0 i_vco_bias 4e-6 i_ring 10e-6 i_phase_buffers 12e-6 i_clock_buffers 2e-6 \
                i_nopg 7e-6 i_switches 0.0 i_total_window -101e-6 i_rail_window -10e-6]

test parts-known "each part in uW, the rail at its own voltage" -body {
    lmap {name value} [power::parts $values] { format "%s %.2f" $name $value }
} -result {{reference 12.00} {bias 6.00} {integrator 60.00} {vco_bias 4.80} {ring 12.00} {phase_buffers 14.40} {clock_buffers 2.40} {nopg 8.40} {switches 0.00} {core_rest 0.00} {rail 14.00}}

test report-known "parts, total and the wake window" -body {
    power::report $values
} -result {{reference_uw = 12.00} {bias_uw = 6.00} {integrator_uw = 60.00} {vco_bias_uw = 4.80} {ring_uw = 12.00} {phase_buffers_uw = 14.40} {clock_buffers_uw = 2.40} {nopg_uw = 8.40} {switches_uw = 0.00} {core_rest_uw = 0.00} {rail_uw = 14.00} {parts_uw = 134.00} {total_uw = 134.00} {window_total_uw = 135.20} {ring_mhz = 33.333}}

test report-sign "a sensor read with the wrong sign breaks the sum" -body {
    power::report [dict replace $values i_ring -10e-6]
} -returnCodes error -result {power: the parts add up to 110.00 uW against a total of 134.00 uW}

test report-tolerance "parts within 0.5 % of the total pass, beyond it fail" -body {
    list [catch {power::report [dict replace $values i_core 0.5e-6]}] \
        [catch {power::report [dict replace $values i_core 0.6e-6]}]
} -result {0 1}

test report-missing "a missing current fails" -body {
    power::report [dict remove $values i_nopg]
} -returnCodes error -match glob -result {*no value named i_nopg*}

test ring-partial "a window that is not whole periods fails" -body {
    power::ring_mhz [dict replace $values t_last 3.215e-6]
} -returnCodes error -match glob -result {*not a whole number of ring periods*}

test instance-check "the deck's core instance must end on the block supplies" -body {
    power::check_instance [file join $root benches power.sp]
} -result {}

cleanupTests
