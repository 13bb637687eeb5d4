# tool/fe.tcl's second simulation of the settled clamp: the crossing of the
# shunt's current with the rectifier's line, the agreement limit, the
# stepped bias deck, each refused on garbled input; and the comparison run
# at tt on the schematic cells (design review R21).
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

# A falling line: 20 uA at 3.0 V, 10 uA at 3.5 V.
proc test_line {v} { expr {20e-6 - ($v - 3.0) * 20e-6} }

test fe-clamp-crossing {the crossing lies between the two points around it, linear in the difference} -body {
    format %.4f [::towcap::fe::clamp_crossing {{3.0 1e-6} {3.2 10e-6} {3.4 30e-6}} test_line]
} -result 3.2500

test fe-clamp-crossing-order {points in any order give the same crossing} -body {
    format %.4f [::towcap::fe::clamp_crossing {{3.4 30e-6} {3.0 1e-6} {3.2 10e-6}} test_line]
} -result 3.2500

test fe-clamp-crossing-none {a shunt that never reaches the line is refused} -body {
    ::towcap::fe::clamp_crossing {{3.0 1e-9} {3.6 2e-6}} test_line
} -returnCodes error -match glob -result {*does not cross the rectifier's between 3.0 and 3.6 V*}

test fe-clamp-crossing-one {one point is too few} -body {
    ::towcap::fe::clamp_crossing {{3.0 1e-9}} test_line
} -returnCodes error -match glob -result {*two or more points*}

test fe-clamp-crossing-garbled {a garbled point is refused, naming it} -body {
    ::towcap::fe::clamp_crossing {{3.0 1e-9} {3.2 10u}} test_line
} -returnCodes error -match glob -result {*'3.2 10u' is not {vdc_v ishunt_a}*}

test fe-clamp-agree-inside {49.9 mV either way agrees} -body {
    list [format %.1f [::towcap::fe::clamp_agree 3.3 3.3499]] [format %.1f [::towcap::fe::clamp_agree 3.3499 3.3]]
} -result {49.9 -49.9}

test fe-clamp-agree-past {50.1 mV either way is refused} -body {
    list [catch {::towcap::fe::clamp_agree 3.3 3.3501}] [catch {::towcap::fe::clamp_agree 3.3501 3.3}]
} -result {1 1}

test fe-clamp-agree-garbled {a voltage that is no number is refused} -body {
    ::towcap::fe::clamp_agree 3.3 {}
} -returnCodes error -match glob -result {*'' is not a number*}

test fe-clamp-sweep-deck {the bias deck steps VDC and prints the shunt at each step} -body {
    set t [::towcap::spice::read_text [file join $::root benches tb_bias.spice] bias]
    set d [::towcap::fe::sweep_deck $t [dict create process tt cap typ res typ temp_c 27] {3.0 3.1}]
    list [regexp -all {alter vdd dc=} $d] [regexp -all {echo "ish_[01] } $d] [string match "*mos_tt*" $d]
} -result {2 2 1}

test fe-clamp-sweep-no-source {a bias deck without its VDC source is refused} -body {
    ::towcap::fe::sweep_deck "* x\nvmsh a 0 0\nop\n" [dict create process tt cap typ res typ temp_c 27] {3.0}
} -returnCodes error -match glob -result {*does not hold VDC*}

test fe-clamp-sweep-no-op {a bias deck without an op line is refused} -body {
    ::towcap::fe::sweep_deck "* x\nvdd vdc 0 {vdcf}\nvmsh a 0 0\n" [dict create process tt cap typ res typ temp_c 27] {3.0}
} -returnCodes error -match glob -result {*no op line*}

test fe-clamp-fe-garbled {an fe bench that does not run 150 us is refused before any simulation} -body {
    set d [scratch fe_clamp_garbled]
    write_file $d/fe.spice "* tb_fe\n.control\ntran 2n 100u 0 10n\n.endc\n"
    ::towcap::fe::clamp_check [file join $::root benches tb_bias.spice] $d/fe.spice \
        [dict create process tt cap typ res typ temp_c 27] ::towcap::fe::nothing {3.0 3.1} $d
} -returnCodes error -match glob -result {*has no 'tran 2n 150u ' to run for twice as long*}

test fe-clamp-missing-bench {a bias bench that is not there is refused} -body {
    set d [scratch fe_clamp_missing]
    ::towcap::fe::clamp_check $d/none.spice [file join $::root benches tb_fe.spice] \
        [dict create process tt cap typ res typ temp_c 27] ::towcap::fe::nothing {3.0 3.1} $d
} -returnCodes error -match glob -result {*bias bench*}

test fe-clamp-tt {at tt the fe bench's settled zero-load VDC is within 50 mV of the DC clamp} -body {
    lassign [towcap_cli fe-clamp --rundir [scratch fe_clamp]] rc out
    list $rc [string match "*fe_clamp.tt.dc_v = *" $out] [lindex [split [string trim $out] \n] end]
} -result {0 1 PASS}

cleanupTests
