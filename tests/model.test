package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts/model_spectrum.tcl]
source [file join $root scripts/model_fit.tcl]
source [file join $root scripts/model_bench.tcl]
set cases [file join $root tests/cases/model]

# 4096 codes of a tone on bin 131 with sines of the given amplitudes on other bins
proc record {amplitude spurs} {
    set values {}
    set pi [expr {acos(-1)}]
    for {set n 0} {$n < 4096} {incr n} {
        set value [expr {100 + $amplitude * sin(2 * $pi * 131 * $n / 4096.0)}]
        foreach {bin size} $spurs {
            set value [expr {$value + $size * sin(2 * $pi * $bin * $n / 4096.0 + 0.3)}]
        }
        lappend values $value
    }
    return $values
}
proc rounded {figures} {
    set result {}
    foreach name {sfdr_db sndr_db hd2_dbc spur_bin} {
        lappend result $name [format %.2f [dict get $figures $name]]
    }
    return $result
}

# spectrum
test spectrum-second "a second harmonic 40 dB down" -body {
    rounded [model_spectrum::figures [record 50 {262 0.5}] 131 1310]
} -result {sfdr_db 40.00 sndr_db 40.00 hd2_dbc -40.00 spur_bin 262.00}

test spectrum-larger-spur-after "the largest spur is found above the second harmonic" -body {
    rounded [model_spectrum::figures [record 50 {262 0.5 500 0.8}] 131 1310]
} -result {sfdr_db 35.92 sndr_db 34.49 hd2_dbc -40.00 spur_bin 500.00}

test spectrum-larger-spur-before "the largest spur is found at the second harmonic" -body {
    rounded [model_spectrum::figures [record 50 {262 0.8 500 0.5}] 131 1310]
} -result {sfdr_db 35.92 sndr_db 34.49 hd2_dbc -35.92 spur_bin 262.00}

test spectrum-out-of-band "a spur above the band is left out" -body {
    rounded [model_spectrum::figures [record 50 {262 0.5 1400 5}] 131 1310]
} -result {sfdr_db 40.00 sndr_db 40.00 hd2_dbc -40.00 spur_bin 262.00}

test spectrum-folded "a harmonic above half the rate folds back" -body {
    list [model_spectrum::folded 3000 4096] [model_spectrum::folded 262 4096] [model_spectrum::folded 4096 4096]
} -result {1096 262 0}

test spectrum-length "a record that is not a power of two fails" -body {
    model_spectrum::figures [lrange [record 50 {}] 0 4094] 131 1310
} -returnCodes error -match glob -result {*not a power of two}

test spectrum-band "a tone outside the band fails" -body {
    model_spectrum::figures [record 50 {}] 1400 1310
} -returnCodes error -match glob -result {*don't fit*}

test codes-garbled "a garbled code line fails" -body {
    model_spectrum::read_codes [file join $cases codes_garbled.txt]
} -returnCodes error -match glob -result {*line 2*}

test codes-missing "a missing code file fails" -body {
    model_spectrum::read_codes [file join $cases no_such_codes.txt]
} -returnCodes error -match glob -result {*no codes*}

# agreement
test agree-both-signs "agreement in % of span, either way round" -body {
    list [format %.3f [model_bench::agree_pct 210 212 60 320]] \
        [format %.3f [model_bench::agree_pct 212 210 60 320]]
} -result {0.769 0.769}

test agree-falling "a span that does not rise fails" -body {
    model_bench::agree_pct 210 212 320 60
} -returnCodes error -match glob -result {*don't rise*}

# fit
test fit-linear-errors "ramp error and dip tails at exp(x) = 2, and the finite gain" -body {
    set blocks [model_fit::read_blocks [file join $cases blocks_good.txt]]
    lassign [model_fit::linear_errors $blocks 1e7 0.70 86e-15 0.005] release mean
    format "%.3f %.3f" [expr {$release * 1e3}] [expr {$mean * 1e3}]
} -result {9.114 -0.250}

test fit-parameters "C1 per half unit and the residues of the packet run" -body {
    set lines [model_fit::parameters [model_fit::read_blocks [file join $cases blocks_good.txt]]]
    list [lsearch -inline -all $lines {ra *}] [lsearch -inline -all $lines {ring *}] \
        [lsearch -inline $lines {packet *}]
} -result {{{ra 0.90 80000} {ra 1.40 80500}} {{ring 0.50 3e7} {ring 0.70 1e6}} {packet 1e+07 8.6e-14 -0.00411359 -0.00075}}

test fit-missing "block figures without RB fail" -body {
    model_fit::read_blocks [file join $cases blocks_no_rb.txt]
} -returnCodes error -match glob -result {*has no rb}

test fit-garbled "a block figure that is not a number fails" -body {
    model_fit::read_blocks [file join $cases blocks_garbled.txt]
} -returnCodes error -match glob -result {*line 4*}

# the model itself
set vvp [file join $root build/model/model_run.vvp]
set finding4 [file join $cases finding4_parameters.txt]

test model-static-ideal "an ideal loop at 1.20 V gives 9.6 counts per MHz of (1.20 - V0) / (RA C1 Vcm)" -body {
    set folder [makeDirectory model_static]
    set codes [model_bench::run_model $vvp $finding4 1.20 16 [file join $folder codes.txt]]
    # i = 0.75 V / 80 kOhm - 0.45 V / 120 kOhm, f = i / (0.5241 pF * 0.45 V) = 23.850 MHz
    format %.1f [model_bench::mean $codes]
} -result {229.0}

test model-finding4-hd2 "the review's case: ideal exponential ring, V0 = 0.75 V, 53 MHz/V, g = 0.80, HD2 -46.8 +- 0.5 dBc" -body {
    set folder [makeDirectory model_finding4]
    set codes [model_bench::run_model $vvp $finding4 1.15 4096 [file join $folder codes.txt] \
                   +tone_volts=0.15 +tone_hz=[model_bench::tone_hz]]
    set hd2 [dict get [model_spectrum::figures $codes 131 1310] hd2_dbc]
    expr {abs($hd2 + 46.8) <= 0.5 ? "within" : "HD2 $hd2 dBc"}
} -result {within}

cleanupTests
