# Datasheet plots from the typical-corner runs of the stair and inl benches.
# usage: tclsh plots.tcl STAIR_RUN_FOLDER INL_RUN_FOLDER OUTPUT_FOLDER

source [file join [file dirname [info script]] stair.tcl]
source [file join [file dirname [info script]] inl.tcl]

proc write_lines {path lines} {
    set file [open $path w]
    puts $file [join $lines \n]
    close $file
}

proc plot {stair_folder inl_folder output} {
    set work [file join $output .plotdata]
    file mkdir $work

    # staircase: copy 0 and copy 16 codes against the close edge, rail and vctrl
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

    # transfer: closed loop against the rail, open loop against vctrl
    set rows [inl::closed_levels [measure::read_values [file join $inl_folder inl_closed.txt]]]
    set open [inl::open_levels [measure::read_values [file join $inl_folder inl_open.txt]] $rows]
    write_lines [file join $work transfer.txt] [lmap row $rows frequency $open {
        list [dict get $row rail] [dict get $row vctrl] [dict get $row f] $frequency
    }]

    set script [file join $work plots.gp]
    write_lines $script [list \
        "set terminal pngcairo size 720,480 font 'sans,10'" \
        "set output '[file join $output stair_tt.png]'" \
        "set multiplot layout 2,1" \
        "set ylabel 'code'" \
        "set xrange \[1.0:*\]" \
        "set key left top" \
        "plot '[file join $work codes_0.txt]' with steps title 'copy 0', '[file join $work codes_16.txt]' with steps title 'copy 16'" \
        "set xlabel 'time (us)'" \
        "set ylabel 'V'" \
        "plot '[file join $work wave.txt]' using (\$1*1e6):2 with lines title 'rail', '' using (\$3*1e6):4 with lines title 'vctrl'" \
        "unset multiplot" \
        "set output '[file join $output transfer_tt.png]'" \
        "set xrange \[*:*\]" \
        "set multiplot layout 1,2" \
        "set xlabel 'rail (V)'" \
        "set ylabel 'ring frequency (MHz)'" \
        "set key left top" \
        "plot '[file join $work transfer.txt]' using 1:3 with linespoints title 'closed loop'" \
        "set xlabel 'vctrl (V)'" \
        "plot '[file join $work transfer.txt]' using 2:4 with linespoints title 'open loop'" \
        "unset multiplot"]
    exec gnuplot $script
    file delete -force $work
}

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh plots.tcl STAIR_RUN_FOLDER INL_RUN_FOLDER OUTPUT_FOLDER"
    exit 2
}
if {[catch {plot {*}$argv} message]} {
    puts stderr $message
    exit 1
}
