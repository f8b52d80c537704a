# Writes the wave files of tests/crossings.test into this folder.
# usage: tclsh make_cases.tcl

cd [file dirname [file normalize [info script]]]

proc write {name lines} {
    set file [open $name w]
    puts $file [join $lines \n]
    close $file
}

proc row {values} {
    set fields {}
    foreach value $values { lappend fields [format %.8e $value] }
    return " [join $fields]"
}

# a rises from 0 to 1.2 V over 1 to 2 ns, b falls from 1.2 V to 0 over 3 to 3.5 ns
set samples {{0.0 0.0 1.2} {1e-9 0.0 1.2} {2e-9 1.2 1.2} {3e-9 1.2 1.2} {3.5e-9 1.2 0.0} {4e-9 1.2 0.0}}
set rows {}
foreach sample $samples { lappend rows [row $sample] }
write two_columns.txt [linsert $rows 0 " time v(a) v(b)"]
write no_header.txt $rows
write garbled.txt {{ time v(a) v(b)} { 0.0 0.0 1.2} { 1e-9 0.0 oops} { 2e-9 1.2 1.2}}
write backwards.txt {{ time v(a) v(b)} { 0.0 0.0 1.2} { 2e-9 0.0 1.2} { 1e-9 1.2 1.2}}
write short_row.txt {{ time v(a) v(b)} { 0.0 0.0 1.2} { 1e-9 0.0} { 2e-9 1.2 1.2}}

# the decks' eighteen columns: rst rises at 2 ns, ph0 (the last column) at 5 ns
set names {v(rst) v(en) v(clk)}
for {set phase 14} {$phase >= 0} {incr phase -1} { lappend names v(ph$phase) }
set lines [list " time [join $names]"]
foreach {time rst ph0} {0 0 0 1e-9 0 0 3e-9 1.2 0 4e-9 1.2 0 6e-9 1.2 1.2} {
    lappend lines [row [concat $time $rst [lrepeat 16 0.0] $ph0]]
}
write eighteen.txt $lines
write threshold.txt {{threshold = 0.6}}
