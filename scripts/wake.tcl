# Wake-up figures: settling from enable, power, disabled current, vcm and flags.

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] stair.tcl]

namespace eval wake {
    variable tolerance 0.01
    variable final_ns 400.0
}

# Supply currents as ngspice reports them: negative while a source delivers.
proc wake::power_uw {values} {
    set vdd [measure::value $values vdd]
    set supply [expr {-[measure::value $values i_enabled] * $vdd}]
    set rail [expr {-[measure::value $values i_rail] * [measure::value $values v_rail]}]
    return [expr {1e6 * ($supply + $rail)}]
}

# Settling at 1.2 V uses the edges before the rail steps to 1.40 V. A ring
# still moving when the final window begins has not shown that it settled.
proc wake::settle_us {values edges} {
    variable tolerance
    variable final_ns
    set enable_ns [expr {1e9 * [measure::value $values t_enable]}]
    set step_ns [expr {1e9 * [measure::value $values t_step]}]
    set before {}
    foreach edge $edges {
        if {$edge <= $step_ns} { lappend before $edge }
    }
    if {[llength $before] < 2} { error "wake: no ring edges before the rail step" }
    lassign [measure::settle_time $before $final_ns $tolerance] settled final
    if {$settled < $enable_ns} { error "wake: ring settled before it was enabled" }
    if {$settled > [lindex $before end] - $final_ns} {
        error "wake: ring still moving in the final [format %.0f $final_ns] ns before the rail step"
    }
    return [list [expr {($settled - $enable_ns) / 1000.0}] $final]
}

# The IP's own supply current while disabled, without the bench's reference.
proc wake::disabled_ua {values} {
    set supply [expr {-[measure::value $values i_disabled]}]
    return [expr {1e6 * ($supply - [measure::value $values i_reference_disabled])}]
}

proc wake::vcm_excursion_mv {values} {
    set nominal [measure::value $values vcm_nominal]
    set high [expr {[measure::value $values vcm_max] - $nominal}]
    set low [expr {$nominal - [measure::value $values vcm_min]}]
    return [expr {1000.0 * max($high, $low)}]
}

# Largest distance of a disabled ring node from its nearer rail, in mV.
proc wake::ring_rest_mv {values} {
    set vdd [measure::value $values vdd]
    set worst 0.0
    for {set index 0} {$index < [measure::value $values ring_nodes]} {incr index} {
        set level [measure::value $values ring_$index]
        set worst [expr {max($worst, min(abs($level), abs($vdd - $level)))}]
    }
    return [expr {1000.0 * $worst}]
}

proc wake::flags_raised {records} {
    set count 0
    foreach record $records {
        if {[lindex $record 4]} { incr count }
    }
    return $count
}

proc wake::main {folder} {
    set values [measure::read_values [file join $folder wake_values.txt]]
    set edges [measure::read_edges [file join $folder edges.txt]]
    set records [stair::read_log [file join $folder phase_counter_bank.log]]
    lassign [wake::settle_us $values $edges] settle final
    puts [format "settle_us = %.3f" $settle]
    puts [format "final_mhz = %.3f" $final]
    puts [format "power_uw = %.1f" [wake::power_uw $values]]
    puts [format "disabled_ua = %.4f" [wake::disabled_ua $values]]
    puts [format "vcm_excursion_mv = %.2f" [wake::vcm_excursion_mv $values]]
    puts [format "ring_rest_mv = %.3f" [wake::ring_rest_mv $values]]
    puts [format "flags_raised = %d" [wake::flags_raised $records]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {wake::main [measure::folder $argv]} message]} {
        puts stderr $message
        exit 1
    }
}
