# OTA figures from the broken-loop .ac sweep: phase margin and unity
# frequency of the loop, unity frequency and low-frequency gain of the OTA.

source [file join [file dirname [info script]] measure.tcl]

namespace eval ota {}

# Rows {f loop_mag loop_phase_deg ota_mag} from wrdata's pairs of columns.
proc ota::read_sweep {path} {
    set rows {}
    foreach line [measure::read_lines $path] {
        if {[llength $line] != 6} { error "ota: bad line in $path: $line" }
        foreach value $line {
            if {![string is double -strict $value]} { error "ota: bad line in $path: $line" }
        }
        lassign $line f loop_mag - loop_phase - ota_mag
        if {[llength $rows] && $f <= [lindex $rows end 0]} {
            error "ota: frequencies in $path do not increase at $f"
        }
        lappend rows [list $f $loop_mag $loop_phase $ota_mag]
    }
    if {[llength $rows] < 2} { error "ota: $path holds fewer than two points" }
    return $rows
}

# First fall of column through 1, interpolated in log-log; returns {f fraction
# index}, where the crossing lies the fraction from point index-1 to index.
proc ota::unity {rows column} {
    for {set index 1} {$index < [llength $rows]} {incr index} {
        set before [lindex $rows [expr {$index - 1}] $column]
        set after [lindex $rows $index $column]
        if {$before >= 1.0 && $after < 1.0} {
            set fraction [expr {log($before) / (log($before) - log($after))}]
            set f0 [lindex $rows [expr {$index - 1}] 0]
            set f1 [lindex $rows $index 0]
            return [list [expr {exp(log($f0) + $fraction * (log($f1) - log($f0)))}] $fraction $index]
        }
    }
    error "ota: no unity crossing in column $column"
}

proc ota::figures {rows} {
    lassign [ota::unity $rows 1] loop_unity fraction index
    set phase0 [lindex $rows [expr {$index - 1}] 2]
    set phase1 [lindex $rows $index 2]
    set margin [expr {180.0 + $phase0 + $fraction * ($phase1 - $phase0)}]
    set ota_unity [lindex [ota::unity $rows 3] 0]
    set gain [expr {20.0 * log10([lindex $rows 0 3])}]
    return [dict create pm_deg $margin loop_ugf_mhz [expr {$loop_unity / 1e6}] \
                gbw_mhz [expr {$ota_unity / 1e6}] gain_db $gain]
}

proc ota::main {folder} {
    set figures [ota::figures [ota::read_sweep [file join $folder ota_ac.txt]]]
    foreach name {pm_deg gbw_mhz gain_db loop_ugf_mhz} {
        puts [format "%s = %.3f" $name [dict get $figures $name]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ota::main [measure::folder $argv]} message]} {
        puts stderr $message
        exit 1
    }
}
