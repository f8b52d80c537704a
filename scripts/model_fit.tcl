# The model's parameters from the block runs at one corner. Every figure comes
# from blocks.txt and the C2 run; only the feedback units' count and Vcm, the
# bench's own reference voltage, are the design's.

namespace eval model_fit {
    variable vcm 0.45
    variable units 3
    variable stages 15
}

# blocks.txt as a dict: single items as values, table rows as lists of rows.
proc model_fit::read_blocks {path} {
    if {![file readable $path]} { error "model_fit: no block runs in $path" }
    set file [open $path]
    set blocks [dict create]
    set number 0
    set columns {vdd 1 temp 1 ota_gain 1 ota_ugf 1 ota_vq 1 rb 1 jitter 1 c2 1 ring 2 ra 2 packet 6}
    while {[gets $file line] >= 0} {
        incr number
        set line [string trim [lindex [split $line #] 0]]
        if {$line eq ""} continue
        set key [lindex $line 0]
        set values [lrange $line 1 end]
        if {![dict exists $columns $key] || [llength $values] != [dict get $columns $key]} {
            close $file
            error "model_fit: line $number of $path is not a block figure: $line"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                close $file
                error "model_fit: line $number of $path has no number: $line"
            }
        }
        if {$key ni {ring ra packet}} {
            dict set blocks $key [lindex $values 0]
        } else {
            dict lappend blocks $key $values
        }
    }
    close $file
    foreach key {vdd ota_gain ota_ugf ota_vq rb jitter c2 ring ra packet} {
        if {![dict exists $blocks $key]} { error "model_fit: $path has no $key" }
    }
    return $blocks
}

# Release and mean error of sum that the model's own linear OTA gives at a
# steady frequency f: the ramp error and the tails of the earlier dips at
# each release, and at the mean only the finite gain.
proc model_fit::linear_errors {blocks frequency vctrl c1x release} {
    variable vcm
    variable units
    set c2 [dict get $blocks c2]
    set omega [expr {2 * acos(-1) * [dict get $blocks ota_ugf]}]
    set gain_error [expr {-($vctrl - [dict get $blocks ota_vq]) / [dict get $blocks ota_gain]}]
    set dip [expr {$c1x * ($vcm + $release) / $c2}]
    set spacing [expr {$omega / (2 * $units * $frequency)}]
    set ramp [expr {$dip * (1.0 / $spacing - 1.0 / (exp($spacing) - 1.0))}]
    return [list [expr {$gain_error + $ramp}] $gain_error]
}

# Parameter file of the model.
proc model_fit::parameters {blocks} {
    variable vcm
    variable units
    set lines [list "# model parameters, written by scripts/model_fit.tcl from the block runs"]
    foreach key {vdd c2 ota_gain ota_ugf ota_vq rb jitter} {
        lappend lines "$key [dict get $blocks $key]"
    }
    lappend lines "vcm $vcm" "units $units"
    foreach row [lsort -real -index 0 [dict get $blocks ra]] {
        lappend lines "ra [join $row]"
    }
    foreach row [lsort -real -index 0 [dict get $blocks ring]] {
        lassign $row vctrl frequency
        if {$frequency <= 0} { error "model_fit: the ring table has a frequency of $frequency" }
        lappend lines "ring $vctrl $frequency"
    }
    foreach row [lsort -real -index 0 [dict get $blocks packet]] {
        lassign $row frequency vctrl rail release mean c1
        set c1x [expr {$c1 / (2.0 * $units)}]
        lassign [linear_errors $blocks $frequency $vctrl $c1x $release] release_linear mean_linear
        lappend lines [format "packet %.6g %.6g %.6g %.6g" $frequency $c1x \
                           [expr {$release - $release_linear}] [expr {$mean - $mean_linear}]]
    }
    return $lines
}

proc model_fit::write {blocks_path target} {
    set file [open $target w]
    puts $file [join [parameters [read_blocks $blocks_path]] \n]
    close $file
}
