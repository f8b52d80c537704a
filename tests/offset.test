package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts offset.tcl]

test falling-vctrl "vctrl falling means current into sum, a positive rail offset" -body {
    format %.4f [offset::rail_mv [dict create t_first 0.3e-6 t_second 1.3e-6 \
                                      vctrl_first 0.70 vctrl_second 0.69]]
} -result 1.4800

test rising-vctrl "vctrl rising gives a negative rail offset" -body {
    format %.4f [offset::rail_mv [dict create t_first 0.3e-6 t_second 0.8e-6 \
                                      vctrl_first 0.69 vctrl_second 0.70]]
} -result -2.9600

test windows-swapped "windows out of order fail" -body {
    offset::rail_mv [dict create t_first 1.3e-6 t_second 0.3e-6 vctrl_first 0.7 vctrl_second 0.7]
} -returnCodes error -match glob -result {*does not follow*}

cleanupTests
