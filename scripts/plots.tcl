# Datasheet plots from the stair, inl and model runs of a sign-off run.
# usage: tclsh plots.tcl SPEC_FOLDER OUTPUT_FOLDER

source [file join [file dirname [info script]] stair.tcl]
source [file join [file dirname [info script]] inl.tcl]
source [file join [file dirname [info script]] model_spectrum.tcl]

proc write_lines {path lines} {
    set file [open $path w]
    puts $file [join $lines \n]
    close $file
}

namespace eval plots {
    variable corners {tt ss_cold ss_hot ff_cold}
}

# Closed- and open-loop error of each level against its end-point line, in
# % of span, at the level's rail: closed loop against the rail, open loop
# against the level's mean vctrl.
proc plots::error_lines {inl_folder} {
    set rows [inl::closed_levels [measure::read_values [file join $inl_folder inl_closed.txt]]]
    set open [inl::open_levels [measure::read_values [file join $inl_folder inl_open.txt]] $rows]
    set closed_errors [measure::endpoint_errors [lmap row $rows {
        list [dict get $row rail] [dict get $row f]
    }]]
    set open_errors [measure::endpoint_errors [lmap row $rows frequency $open {
        list [dict get $row vctrl] $frequency
    }]]
    return [lmap row $rows closed $closed_errors opened $open_errors {
        list [dict get $row rail] $closed $opened
    }]
}

proc plot {spec_folder output} {
    set work [file join $output .plotdata]
    file mkdir $work
    set stair_folder [file join $spec_folder stair tt]
    set inl_folder [file join $spec_folder inl tt]

    # staircase: copy 0 and copy 16 codes over the windows they close, rail and vctrl
    set records [stair::read_log [file join $stair_folder phase_counter_bank.log]]
    foreach copy {0 16} {
        set lines {}
        foreach record $records {
            lassign $record record_copy close code valid
            if {$record_copy == $copy && $valid} {
                lappend lines "[expr {(15 + 10.0 * $close) / 1000.0}] $code"
            }
        }
        write_lines [file join $work codes_$copy.txt] $lines
    }
    file copy -force [file join $stair_folder stair_wave.txt] [file join $work wave.txt]
    set end_us [expr {1e6 * [lindex [lindex [measure::read_lines [file join $work wave.txt]] end] 0]}]

    # transfer: closed loop against the rail, open loop against vctrl
    set rows [inl::closed_levels [measure::read_values [file join $inl_folder inl_closed.txt]]]
    set open [inl::open_levels [measure::read_values [file join $inl_folder inl_open.txt]] $rows]
    write_lines [file join $work transfer.txt] [lmap row $rows frequency $open {
        list [dict get $row rail] [dict get $row vctrl] [dict get $row f] $frequency
    }]

    # rail at which the flag trips with the threshold at the datasheet's 1.00 V code
    foreach corner $plots::corners {
        set corner_rows [inl::closed_levels [measure::read_values [file join $spec_folder inl $corner inl_closed.txt]]]
        puts [format "flag trips below %.3f V at %s (threshold 116)" [inl::rail_at_code $corner_rows 116] $corner]
    }

    # errors against the end-point lines at every corner
    set closed_plots {}
    set open_plots {}
    foreach corner $plots::corners {
        set path [file join $work error_$corner.txt]
        write_lines $path [plots::error_lines [file join $spec_folder inl $corner]]
        lappend closed_plots "'$path' using 1:2 with linespoints title '$corner'"
        lappend open_plots "'$path' using 1:3 with linespoints title '$corner'"
    }

    # ripple spectrum of the model at ss_hot, in dB against the tone, to 1 MHz
    set codes [model_spectrum::read_codes [file join $spec_folder model ss_hot ripple.txt]]
    set powers [model_spectrum::bin_powers $codes]
    set count [llength $codes]
    set tone [lindex $powers 131]
    set lines {}
    for {set k 1} {$k * 3125.0 / $count <= 1000.0} {incr k} {
        set power [expr {max([lindex $powers $k], 1e-30 * $tone)}]
        lappend lines "[expr {$k * 3125.0 / $count}] [expr {10 * log10($power / $tone)}]"
    }
    write_lines [file join $work spectrum.txt] $lines

    # wrdata writes one time column, then rail, vctrl and sum
    set script [file join $work plots.gp]
    write_lines $script [list \
        "set terminal pngcairo size 720,480 font 'sans,10' noenhanced" \
        "set output '[file join $output stair_tt.png]'" \
        "set multiplot layout 2,1" \
        "set ylabel 'code'" \
        "set xrange \[1.0:$end_us\]" \
        "set key left top" \
        "plot '[file join $work codes_0.txt]' with fsteps title 'copy 0', '[file join $work codes_16.txt]' with fsteps title 'copy 16'" \
        "set xlabel 'time (us)'" \
        "set ylabel 'V'" \
        "plot '[file join $work wave.txt]' using (\$1*1e6):2 with lines title 'rail', '' using (\$1*1e6):3 with lines title 'vctrl'" \
        "unset multiplot" \
        "set terminal pngcairo size 800,640 font 'sans,10' noenhanced" \
        "set output '[file join $output transfer_tt.png]'" \
        "set xrange \[*:*\]" \
        "set multiplot layout 2,2" \
        "set xlabel 'rail (V)'" \
        "set ylabel 'ring frequency (MHz)'" \
        "set key left top" \
        "plot '[file join $work transfer.txt]' using 1:3 with linespoints title 'closed loop, tt'" \
        "set xlabel 'vctrl (V)'" \
        "set key right top" \
        "plot '[file join $work transfer.txt]' using 2:4 with linespoints title 'open loop, tt'" \
        "set xlabel 'rail (V)'" \
        "set ylabel 'closed-loop error (% of span)'" \
        "set key left bottom" \
        "plot [join $closed_plots {, }]" \
        "set ylabel 'open-loop error (% of span)'" \
        "set key right bottom" \
        "plot [join $open_plots {, }]" \
        "unset multiplot" \
        "set terminal pngcairo size 720,400 font 'sans,10' noenhanced" \
        "set output '[file join $output ripple_ss_hot.png]'" \
        "set xlabel 'frequency (kHz)'" \
        "set ylabel 'dB against the tone'" \
        "set xrange \[0:1000\]" \
        "set yrange \[-120:5\]" \
        "unset key" \
        "plot '[file join $work spectrum.txt]' with impulses"]
    exec gnuplot $script
    file delete -force $work
}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh plots.tcl SPEC_FOLDER OUTPUT_FOLDER"
    exit 2
}
if {[catch {plot {*}$argv} message]} {
    puts stderr $message
    exit 1
}
