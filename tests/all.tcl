# Runs every tests/*.test file with tcltest and ends with one line,
# "N passed, N failed", which `make test` and .ci/run read.
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
configure -testdir $here -singleproc 1 -verbose {}
if {[llength $argv]} { configure {*}$argv }

# Totals are collected from each file's cleanupTests, which tcltest reports
# through these counters; a file that cannot be sourced counts as a failure.
set ::towcap_passed 0
set ::towcap_failed 0
proc ::tcltest::cleanupTestsHook {} {
    incr ::towcap_passed $::tcltest::numTests(Passed)
    incr ::towcap_failed $::tcltest::numTests(Failed)
}
foreach f [lsort [glob -nocomplain -directory $here *.test]] {
    if {[catch {source $f} msg]} {
        puts "ERROR sourcing [file tail $f]: $msg"
        incr ::towcap_failed
    }
}
puts "$::towcap_passed passed, $::towcap_failed failed"
exit [expr {$::towcap_failed == 0 ? 0 : 1}]
