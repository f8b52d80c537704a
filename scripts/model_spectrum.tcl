# Ripple spectrum of the model's codes: SFDR, SNDR and HD2 in a band, from a
# coherent record (a whole number of tone cycles, no window).

package require math::fourier

namespace eval model_spectrum {}

# One code a line, as "time_ns code"; anything else fails.
proc model_spectrum::read_codes {path} {
    if {![file readable $path]} { error "model_spectrum: no codes in $path" }
    set file [open $path]
    set codes {}
    set number 0
    while {[gets $file line] >= 0} {
        incr number
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]]
            || ![string is integer -strict [lindex $line 1]]} {
            close $file
            error "model_spectrum: line $number of $path is not 'time code'"
        }
        lappend codes [lindex $line 1]
    }
    close $file
    if {[llength $codes] == 0} { error "model_spectrum: $path holds no codes" }
    return $codes
}

# Power in each bin from 0 to N/2, from tcllib's transform.
proc model_spectrum::bin_powers {values} {
    set count [llength $values]
    if {$count < 8 || ($count & ($count - 1)) != 0} {
        error "model_spectrum: $count values, not a power of two"
    }
    set powers {}
    set bins [math::fourier::dft $values]
    for {set k 0} {$k <= $count / 2} {incr k} {
        lassign [lindex $bins $k] real imaginary
        lappend powers [expr {$real * $real + $imaginary * $imaginary}]
    }
    return $powers
}

# Bin of a harmonic, folded into 0 to N/2.
proc model_spectrum::folded {bin count} {
    set bin [expr {$bin % $count}]
    if {$bin > $count / 2} { set bin [expr {$count - $bin}] }
    return $bin
}

# SFDR and SNDR over bins 1 to band (DC left out), and HD2, in dB.
proc model_spectrum::figures {values tone band} {
    set count [llength $values]
    if {$tone < 1 || $tone >= $band || $band > $count / 2} {
        error "model_spectrum: tone bin $tone and band $band don't fit $count values"
    }
    set powers [bin_powers $values]
    set fundamental [lindex $powers $tone]
    if {$fundamental <= 0} { error "model_spectrum: no tone in bin $tone" }

    set largest 0.0
    set spur_bin 0
    set rest 0.0
    for {set k 1} {$k <= $band} {incr k} {
        if {$k == $tone} continue
        set power [lindex $powers $k]
        set rest [expr {$rest + $power}]
        if {$power > $largest} {
            set largest $power
            set spur_bin $k
        }
    }
    set second [lindex $powers [folded [expr {2 * $tone}] $count]]
    if {$largest <= 0 || $second <= 0} { error "model_spectrum: an empty spectrum" }
    return [dict create \
        sfdr_db [expr {10 * log10($fundamental / $largest)}] \
        sndr_db [expr {10 * log10($fundamental / $rest)}] \
        hd2_dbc [expr {10 * log10($second / $fundamental)}] \
        spur_bin $spur_bin]
}
