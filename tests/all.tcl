# Runs every *.test file of this folder; exits non-zero on any failure.
package require tcltest 2
namespace import tcltest::*
configure -testdir [file dirname [file normalize [info script]]] -singleproc 1
set failed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    upvar 2 failed failed
    incr failed $numTests(Failed)
}
runAllTests
if {$failed} { exit 1 }
