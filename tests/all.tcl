# Runs every *.test file of this folder. A failure fails the run unless the
# test stands in tests/misses, the list of known misses, which is printed.
package require tcltest 2
namespace import tcltest::*
set here [file dirname [file normalize [info script]]]
set report [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] tcltest_[pid].txt]
configure -testdir $here -singleproc 1 -outfile $report
runAllTests

set file [open $report]
set text [read $file]
close $file
file delete $report
puts $text

set misses [dict create]
set file [open [file join $here misses]]
while {[gets $file line] >= 0} {
    if {[regexp {^\s*(#|$)} $line]} continue
    dict set misses [lindex $line 0] [string trim [join [lrange $line 1 end]]]
}
close $file

set failed {}
foreach {all name} [regexp -all -inline -line {^==== (\S+) .* FAILED$} $text] {
    lappend failed $name
}
set unlisted 0
foreach name $failed {
    if {[dict exists $misses $name]} {
        puts "listed miss: $name ([dict get $misses $name])"
    } else {
        puts "failed: $name"
        incr unlisted
    }
}
dict for {name reason} $misses {
    if {$name ni $failed} { puts "listed miss that passed or did not run: $name" ; incr unlisted }
}
if {[string first "Test file error" $text] >= 0} {
    puts "failed: a test file did not run whole"
    incr unlisted
}
if {$unlisted || [string first "Total" $text] < 0} { exit 1 }
