# Runs every tests/*.test file with tcltest and ends with one line,
# "N passed, N failed", which `make test` and .ci/run read. A test named in
# tests/misses is a listed miss: it runs and is printed, and its failure
# does not fail the run (a case that fails stays in; it is never swapped for
# one that passes).
package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
::tcltest::configure -testdir $here -singleproc 1 -verbose {}
if {[llength $argv]} { ::tcltest::configure {*}$argv }

# Totals are counted per test name (below); a file that cannot be sourced
# counts as a failure.
# The listed misses: one test name a line, then its reason.
set ::towcap_misses [dict create]
set fh [open [file join $here misses] r]
foreach line [split [read $fh] \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} { continue }
    regexp {^(\S+)\s*(.*)$} $line -> name reason
    dict set ::towcap_misses $name $reason
}
close $fh

# Each test's outcome by name, from tcltest's own counters around it.
set ::towcap_outcome [dict create]
rename ::tcltest::test ::tcltest::TowcapInnerTest
proc ::tcltest::test {name args} {
    set failed $::tcltest::numTests(Failed)
    set passed $::tcltest::numTests(Passed)
    uplevel 1 [list ::tcltest::TowcapInnerTest $name {*}$args]
    if {$::tcltest::numTests(Failed) > $failed} {
        dict set ::towcap_outcome $name failed
    } elseif {$::tcltest::numTests(Passed) > $passed} {
        dict set ::towcap_outcome $name passed
    }
}
namespace import ::tcltest::*

set source_errors 0
foreach f [lsort [glob -nocomplain -directory $here *.test]] {
    if {[catch {source $f} msg]} {
        puts "ERROR sourcing [file tail $f]: $msg"
        incr source_errors
    }
}

set passed 0
set failed $source_errors
set missed [list]
dict for {name outcome} $::towcap_outcome {
    if {$outcome eq "passed"} {
        incr passed
        if {[dict exists $::towcap_misses $name]} {
            puts "listed miss $name now passes: take it off tests/misses"
        }
    } elseif {[dict exists $::towcap_misses $name]} {
        lappend missed $name
    } else {
        incr failed
    }
}
# A listed miss that no test ran is a stale list, unless a filter was given.
dict for {name reason} $::towcap_misses {
    if {![llength $argv] && ![dict exists $::towcap_outcome $name]} {
        puts "tests/misses names $name, which no test file ran"
        incr failed
    }
}
foreach name $missed {
    puts "listed miss: $name ([dict get $::towcap_misses $name])"
}
puts "[llength $missed] listed misses"
puts "$passed passed, $failed failed"
exit [expr {$failed == 0 ? 0 : 1}]
