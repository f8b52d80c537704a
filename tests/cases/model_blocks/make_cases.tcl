# Writes the input files of tests/model_blocks.test into this folder.
# usage: tclsh make_cases.tcl

cd [file dirname [file normalize [info script]]]

proc write {name lines} {
    set file [open $name w]
    puts $file [join $lines \n]
    close $file
}

# blocks.txt as the block runs write it, with fourteen ring rows
set lines {{# hushrail block parameters at tt} {vdd      1.2} {temp     27}}
for {set index 0} {$index < 14} {incr index} {
    set vctrl [expr {0.78 + 0.03 * $index}]
    lappend lines [format "ring     %.4f %.6g" $vctrl [expr {8e7 * exp(-12.0 * ($vctrl - 0.78))}]]
}
lappend lines {ota_gain 585.3} {ota_ugf  9.17e+07} {ota_vq   -0.2838}
lappend lines {ra       0.9 80180.3} {ra       1.15 80180.8} {ra       1.4 80181.6} {rb       110267}
foreach f {6e6 1e7 1.65e7 2.7e7 4.5e7} {
    lappend lines "packet   $f 0.85 1.1 0.0012 -0.0021 5.15e-13  # f vctrl vrail release mean C1"
}
lappend lines {jitter   3.75e-12}
write blocks_good.txt $lines

set garbled $lines
lset garbled 19 {ota_vq   -0.28x}
write blocks_garbled.txt $garbled
write blocks_no_jitter.txt [lrange $lines 0 end-1]
set short $lines
lset short 23 {rb}
write blocks_short_line.txt $short
write blocks_unknown.txt [linsert $lines 3 {gain     2}]
write blocks_few_rings.txt [lreplace $lines 3 3]
set backwards $lines
lset backwards 4 {ring     0.7000 9e7}
write blocks_backwards.txt $backwards

# wrdata files: the V-to-I sweep, the rail sweep and a noise sweep
write vtoi.txt {{ v-sweep tail} { 0.80 4e-5} { 0.85 1e-5} { 0.90 oops}}
write rails_short.txt {{ v-sweep ra_current sum_current} { 0.90 5.6e-6 1.5e-6} { 1.15 8.7e-6 4.7e-6}}

# A phase file of the agreement deck: ph0 rises at 2 ns and falls at 6 ns,
# ph14 falls at 4 ns, every other phase rests low.
set names {}
for {set phase 14} {$phase >= 0} {incr phase -1} { lappend names v(ph$phase) }
set wave [list " time [join $names]"]
foreach {time ph14 ph0} {0 1.2 0 1e-9 1.2 0 3e-9 1.2 1.2 5e-9 0 1.2 7e-9 0 0 9e-9 0 0} {
    lappend wave " [join [concat $time $ph14 [lrepeat 13 0.0] $ph0]]"
}
write phases_short.txt $wave

# capacitors of an extracted core: ring5 carries 1.5 fF, 2 fF and 0.5 fF
write core_caps.spice {
    {.subckt core vdda vssa ring4 ring5 ring6}
    {X0 ring5 ring4 vssa vssa sg13_lv_nmos w=0.6u l=0.13u}
    {Cw1 ring4 ring5 1.5e-15}
    {Cw2 ring5 vssa 2f}
    {Cw3 vdda ring5 0.0005p}
    {Cw4 ring4 vssa 9e-15}
    {Cw5 ring55 vssa 9e-15}
    {.ends core}
}
write core_caps_garbled.spice {
    {.subckt core vdda vssa ring5}
    {Cw1 ring5 vssa 1.5q}
    {.ends core}
}
