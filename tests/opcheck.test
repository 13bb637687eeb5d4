# tool/opcheck.tcl: the worst error in both orders, missing or garbled
# values, forced nodes (design review R4), and the limit's edge.
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

test opcheck-worst-1 {the worse figure named first} -body {
    set r [::towcap::opcheck::compare {a 10 b 1} {a 13 b 1.01} {a b}]
    list [dict get $r worst_key] [format %.1f [dict get $r worst_pct]]
} -result {a 30.0}
test opcheck-worst-2 {the worse figure named last} -body {
    set r [::towcap::opcheck::compare {a 10 b 1} {a 10.1 b 0.7} {a b}]
    list [dict get $r worst_key] [format %.1f [dict get $r worst_pct]]
} -result {b 30.0}
test opcheck-sign {an error below the prediction counts as much as above} -body {
    set r [::towcap::opcheck::compare {a 10} {a 5} {a}]
    format %.1f [dict get $r worst_pct]
} -result 50.0
test opcheck-missing-sim {a figure missing from the simulation fails} -body {
    ::towcap::opcheck::compare {a 10 b 1} {a 10} {a b}
} -returnCodes error -match glob -result {*simulated operating point has no 'b'*}
test opcheck-missing-pred {a figure missing from the prediction fails} -body {
    ::towcap::opcheck::compare {a 10} {a 10 b 1} {a b}
} -returnCodes error -match glob -result {*predicted operating point has no 'b'*}
test opcheck-garbled {a value that is not a number fails} -body {
    ::towcap::opcheck::compare {a 10} {a nan} {a}
} -returnCodes error -match glob -result {*'nan', not a number*}
test opcheck-zero {a zero prediction fails rather than dividing} -body {
    ::towcap::opcheck::compare {a 0} {a 1} {a}
} -returnCodes error -match glob -result {*is zero*}
test opcheck-none {comparing nothing fails} -body {
    ::towcap::opcheck::compare {a 1} {a 1} {}
} -returnCodes error -match glob -result {*compares nothing*}
test opcheck-forced {a forced node cannot be compared (R4)} -body {
    ::towcap::opcheck::guard_forced {tap VSENSE} {vsense}
} -returnCodes error -match glob -result {*node VSENSE is forced*}
test opcheck-corners-1 {the worst corner first} -body {
    ::towcap::opcheck::worst_of {x {worst_pct 12 worst_key a} y {worst_pct 3 worst_key b}}
} -result {x a 12}
test opcheck-corners-2 {the worst corner last} -body {
    ::towcap::opcheck::worst_of {y {worst_pct 3 worst_key b} x {worst_pct 12 worst_key a}}
} -result {x a 12}
test opcheck-corners-none {no corner result fails} -body {
    ::towcap::opcheck::worst_of {}
} -returnCodes error -match glob -result {*no corner result*}
test opcheck-limit-in {19.99% is inside the 20% row} -body {
    ::towcap::opcheck::within 19.99 20
} -result 1
test opcheck-limit-out {20.01% is past the 20% row} -body {
    ::towcap::opcheck::within 20.01 20
} -result 0
test opcheck-limit-garbled {a garbled worst fails} -body {
    ::towcap::opcheck::within {} 20
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
