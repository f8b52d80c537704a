# Static transfer figures: closed- and open-loop INL, 1.40 V frequency, and the
# closed-loop INL split by mechanism.

source [file join [file dirname [info script]] measure.tcl]

namespace eval inl {
    variable vcm 0.45
    # RA/RB, and V0 = Vcm (1 + RA/RB)
    variable ratio [expr {80.0 / 110.0}]
    variable top_rail 1.40
}

proc inl::frequency_mhz {values first last} {
    set span [expr {[measure::value $values $last] - [measure::value $values $first]}]
    if {$span <= 0} { error "inl: $last does not follow $first" }
    return [expr {1e-6 / $span}]
}

# One dict a level: rail vctrl f sum_mean sum_release vcm_mean vcm_release.
proc inl::closed_levels {values} {
    set rows {}
    set count [measure::value $values levels]
    if {$count < 3} { error "inl: fewer than three levels" }
    for {set index 0} {$index < $count} {incr index} {
        set row [dict create f [inl::frequency_mhz $values first_$index last_$index]]
        if {[measure::value $values last_$index] > [measure::value $values end_$index]} {
            error "inl: the period of level $index runs past the next rail step"
        }
        foreach name {rail vctrl sum_mean sum_release vcm_mean vcm_release} {
            dict set row $name [measure::value $values ${name}_$index]
        }
        if {[llength $rows] && [dict get $row rail] <= [dict get [lindex $rows end] rail]} {
            error "inl: rail levels do not rise at level $index"
        }
        lappend rows $row
    }
    return $rows
}

# Open-loop frequency of each closed-loop level.
proc inl::open_levels {values rows} {
    if {[measure::value $values levels] != [llength $rows]} {
        error "inl: the open loop has another number of levels"
    }
    set frequencies {}
    for {set index 0} {$index < [llength $rows]} {incr index} {
        lappend frequencies [inl::frequency_mhz $values first_$index last_$index]
    }
    return $frequencies
}

# Relative frequency errors of one level, first order, from the node
# equation f = (rail - (1 + RA/RB) sum_mean) / (RA C1 sum_release):
# the vcm source's own error, the mean of sum against vcm (which RA and RB
# see), and sum at packet release against vcm (ramp error and settling).
proc inl::level_errors {row} {
    variable vcm
    variable ratio
    set gain [expr {1.0 + $ratio}]
    set headroom [expr {[dict get $row rail] - $gain * $vcm}]
    if {$headroom <= 0} { error "inl: rail [dict get $row rail] is below V0" }
    set vcm_error [expr {[dict get $row vcm_mean] - $vcm}]
    set mean_error [expr {[dict get $row sum_mean] - [dict get $row vcm_mean]}]
    set release_error [expr {[dict get $row sum_release] - [dict get $row vcm_release]}]
    return [dict create \
        vcm [expr {-$gain * $vcm_error / $headroom - $vcm_error / $vcm}] \
        mean [expr {-$gain * $mean_error / $headroom}] \
        release [expr {-$release_error / $vcm}]]
}

# INL of each mechanism alone, and of what the three leave.
proc inl::budget {rows} {
    variable vcm
    variable ratio
    set v0 [expr {(1.0 + $ratio) * $vcm}]
    set budget [dict create]
    foreach term {vcm mean release rest} { dict set points $term {} }
    foreach row $rows {
        set rail [dict get $row rail]
        set errors [inl::level_errors $row]
        set total 0.0
        foreach term {vcm mean release} {
            set error [dict get $errors $term]
            set total [expr {$total + $error}]
            dict lappend points $term [list $rail [expr {($rail - $v0) * (1.0 + $error)}]]
        }
        dict lappend points rest [list $rail [expr {[dict get $row f] / (1.0 + $total)}]]
    }
    foreach term {vcm mean release rest} {
        dict set budget $term [measure::endpoint_inl [dict get $points $term]]
    }
    return $budget
}

# The open-loop INL is left out when no open-loop frequencies are given.
proc inl::figures {rows open_frequencies} {
    variable top_rail
    set closed {}
    set open {}
    foreach row $rows frequency $open_frequencies {
        lappend closed [list [dict get $row rail] [dict get $row f]]
        if {$frequency ne ""} { lappend open [list [dict get $row vctrl] $frequency] }
    }
    set top [lindex $rows end]
    if {abs([dict get $top rail] - $top_rail) > 1e-6} { error "inl: the last level is not $top_rail V" }
    set figures [dict create closed_pct [measure::endpoint_inl $closed]]
    if {[llength $open_frequencies]} {
        if {[llength $open] != [llength $rows]} { error "inl: open-loop frequencies do not match the levels" }
        dict set figures open_pct [measure::endpoint_inl $open]
    }
    dict set figures f_1v40_mhz [dict get $top f]
    return $figures
}

proc inl::report {rows open_frequencies} {
    variable vcm
    set figures [inl::figures $rows $open_frequencies]
    dict for {name value} $figures {
        puts [format "%s = %.4f" $name $value]
    }
    dict for {term value} [inl::budget $rows] {
        puts [format "budget_%s_pct = %.4f" $term $value]
    }
    set worst_vcm 0.0
    set index 0
    foreach row $rows frequency $open_frequencies {
        set vcm_error [expr {1000.0 * ([dict get $row vcm_mean] - $vcm)}]
        set worst_vcm [expr {max($worst_vcm, abs($vcm_error))}]
        puts [format "f_closed_mhz_%d = %.4f" $index [dict get $row f]]
        if {$frequency ne ""} { puts [format "f_open_mhz_%d = %.4f" $index $frequency] }
        puts [format "vctrl_v_%d = %.4f" $index [dict get $row vctrl]]
        puts [format "vcm_error_mv_%d = %.4f" $index $vcm_error]
        puts [format "sum_mean_error_mv_%d = %.3f" $index \
                  [expr {1000.0 * ([dict get $row sum_mean] - [dict get $row vcm_mean])}]]
        puts [format "sum_release_error_mv_%d = %.3f" $index \
                  [expr {1000.0 * ([dict get $row sum_release] - [dict get $row vcm_release])}]]
        incr index
    }
    puts [format "vcm_error_max_mv = %.4f" $worst_vcm]
}

# Rail at which the code (9.6 counts per MHz) crosses a threshold, between
# the two closed-loop levels that bracket it.
proc inl::rail_at_code {rows code} {
    set codes [lmap row $rows { expr {9.6 * [dict get $row f]} }]
    if {[lsort -real $codes] ne $codes} { error "inl: codes do not rise with the rail" }
    set previous {}
    foreach row $rows level $codes {
        if {$previous ne "" && $level >= $code} {
            lassign $previous rail_low code_low
            set rail [dict get $row rail]
            return [expr {$rail_low + ($code - $code_low) * ($rail - $rail_low) / ($level - $code_low)}]
        }
        set previous [list [dict get $row rail] $level]
    }
    error "inl: code $code lies outside the levels"
}
