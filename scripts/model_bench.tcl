# Command bench model: the block runs at the corner, the fit, the model in
# Icarus at static rails and in the ripple case, and one short transistor run
# of the whole monitor at 1.20 V that the model's code is held against.

source [file join [file dirname [info script]] inl_bench.tcl]
source [file join [file dirname [info script]] model_blocks.tcl]
source [file join [file dirname [info script]] model_fit.tcl]
source [file join [file dirname [info script]] model_spectrum.tcl]

namespace eval model_bench {
    # coherent record: 131 whole cycles of the tone in 4096 codes (99.945 kHz)
    variable record 4096
    variable cycles 131
    variable code_rate 3.125e6
    variable band_hz 1e6
    variable tone_level 1.15
    variable tone_volts 0.15

    # Static codes are the mean of 16 windows, after 8 qualified windows in
    # which the loop has settled from the enable.
    variable static_codes 16
    variable skip 8
    variable span_rails {0.90 1.40}
    variable agree_rail 1.20
}

proc model_bench::mean {values} {
    if {[llength $values] == 0} { error "model_bench: no values to average" }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Codes of one model run; a run that ends without its codes fails.
proc model_bench::run_model {vvp parameters rail codes target args} {
    variable skip
    set log [file rootname $target].log
    if {[catch {exec vvp -n $vvp +model_parameters=$parameters +rail=$rail +codes=$codes \
                    +skip=$skip +out=$target {*}$args > $log 2>@1}]} {
        error "model_bench: the model run for $target failed; see $log"
    }
    set values [model_spectrum::read_codes $target]
    if {[llength $values] != $codes} {
        error "model_bench: $target holds [llength $values] codes, not $codes"
    }
    return $values
}

# The model's code against the transistors', in % of the model's span from
# 0.90 to 1.40 V.
proc model_bench::agree_pct {model transistor low high} {
    set span [expr {$high - $low}]
    if {$span <= 0} { error "model_bench: the model's codes don't rise with the rail" }
    return [expr {100.0 * abs($model - $transistor) / $span}]
}

proc model_bench::tone_hz {} {
    variable record
    variable cycles
    variable code_rate
    return [expr {$cycles * $code_rate / $record}]
}

# C2 from its own run, appended to the block figures.
proc model_bench::capacitor {folder root} {
    global env
    inl_bench::write_deck [file join $root benches/model_c2.sp] [file join $folder c2.sp] \
        $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $root
    catch {exec ngspice -b c2.sp > c2.log 2>@1}
    if {![file exists model_c2.txt]} { error "model_bench: the C2 run wrote nothing; see c2.log" }
    set c2 [expr {abs([measure::value [measure::read_values model_c2.txt] c2])}]
    if {$c2 < 0.5e-12 || $c2 > 5e-12} { error "model_bench: C2 of $c2 F is not the integrator's" }
    set file [open blocks.txt a]
    puts $file "c2 $c2"
    close $file
    return $c2
}

proc model_bench::main {} {
    global env
    variable record
    variable cycles
    variable band_hz
    variable code_rate
    variable tone_level
    variable tone_volts
    variable static_codes
    variable span_rails
    variable agree_rail
    set root [pwd]
    set folder $env(SIGNOFF_DIR)
    set vvp [file join $root build/model/model_run.vvp]
    set vvp_fixed_sum [file join $root build/model/model_run_fixed_sum.vvp]
    foreach file [list $vvp $vvp_fixed_sum] {
        if {![file exists $file]} { error "model_bench: $file is not built (make model)" }
    }

    # block runs and the fit
    set block_seconds [dict get [model_blocks::run $folder] total]
    cd $folder
    set c2 [model_bench::capacitor $folder $root]
    model_fit::write blocks.txt model_parameters.txt
    puts [format "block_cpu_s = %.1f" $block_seconds]
    puts [format "c2_pf = %.4f" [expr {$c2 * 1e12}]]

    # static codes
    lassign $span_rails low_rail high_rail
    set low [mean [run_model $vvp model_parameters.txt $low_rail $static_codes static_low.txt]]
    set high [mean [run_model $vvp model_parameters.txt $high_rail $static_codes static_high.txt]]
    set model_code [mean [run_model $vvp model_parameters.txt $agree_rail $static_codes static_agree.txt]]
    set fixed_sum [mean [run_model $vvp_fixed_sum model_parameters.txt $agree_rail $static_codes static_fixed_sum.txt]]
    puts [format "model_code_1v20 = %.3f" $model_code]
    puts [format "model_span_counts = %.3f" [expr {$high - $low}]]
    puts [format "sum_term_counts = %.3f" [expr {$fixed_sum - $model_code}]]

    # ripple
    set codes [run_model $vvp model_parameters.txt $tone_level $record ripple.txt \
                   +tone_volts=$tone_volts +tone_hz=[tone_hz]]
    set band [expr {int($band_hz * $record / $code_rate)}]
    set figures [model_spectrum::figures $codes $cycles $band]
    foreach name {sfdr_db sndr_db hd2_dbc} {
        puts [format "%s = %.2f" $name [dict get $figures $name]]
    }
    puts [format "spur_khz = %.1f" [expr {[dict get $figures spur_bin] * $code_rate / $record / 1e3}]]

    # transistors at 1.20 V
    set agree [model_blocks::agree $folder]
    set transistor_code [dict get $agree code]
    set agree_seconds [dict get $agree seconds]
    puts "note: transistor window counts [dict get $agree counts]"
    puts [format "agree_cpu_s = %.1f" $agree_seconds]
    puts [format "transistor_code_1v20 = %.3f" $transistor_code]
    puts [format "agree_pct = %.3f" [agree_pct $model_code $transistor_code $low $high]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model_bench::main} message]} {
        puts stderr $message
        exit 1
    }
}
