# tool/fit.tcl: the fit recovers known parameters from currents the
# equation itself made, the line fit's bad input, and the deck it writes.
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

test fit-recover {parameters made by the equation come back} -body {
    set vt [::towcap::subvt::thermal_voltage 85]
    set vs {0.14 0.17 0.20 0.23 0.26}
    set ids {}
    foreach v $vs {
        lappend ids [expr {2e-7 * 1.0 / 3.5 * exp(($v - 0.3) / (1.3 * $vt)) * (1 - exp(-$v / $vt))}]
    }
    set p [::towcap::fit::parameters $vs $ids 0.3 85 1.0 3.5]
    list [format %.4f [dict get $p n]] [format %.4e [dict get $p i0_a]] [expr {[dict get $p resid_pct] < 1e-6}]
} -result {1.3000 2.0000e-07 1}

test fit-integer-sizes {integer sizes give the same fit as reals} -body {
    set vs {0.14 0.20 0.26}
    set ids {1e-11 1e-10 1e-9}
    set a [::towcap::fit::parameters $vs $ids 0.3 27 1 4]
    set b [::towcap::fit::parameters $vs $ids 0.3 27 1.0 4.0]
    expr {[dict get $a i0_a] == [dict get $b i0_a]}
} -result 1

test fit-negative-current {a current that is not positive is an error} -body {
    ::towcap::fit::parameters {0.14 0.2} {1e-11 -1e-10} 0.3 27 1.0 3.5
} -returnCodes error -match glob -result {*not positive*}

test fit-falling {a current falling with Vgs (a swapped sense) is an error} -body {
    ::towcap::fit::parameters {0.14 0.2 0.26} {1e-9 1e-10 1e-11} 0.3 27 1.0 3.5
} -returnCodes error -match glob -result {*does not rise*}

test fit-line-count {unequal point counts are an error} -body {
    ::towcap::fit::line {1 2 3} {1 2}
} -returnCodes error -match glob -result {*equal count*}

test fit-line-vertical {points of one x are an error} -body {
    ::towcap::fit::line {1 1} {1 2}
} -returnCodes error -match glob -result {*no slope*}

test fit-deck-models {the sweep deck loads both MOS libraries and the corner's temperature (R5)} -body {
    set c [dict create process ss temp_c -40 res wcs cap bcs]
    set d [::towcap::fit::sweep_deck sg13_lv_pmos $c 1.0 3.5]
    list [regexp {cornerMOSlv.lib mos_ss} $d] [regexp {cornerMOShv.lib mos_ss} $d] \
        [regexp {\.temp -40} $d] [regexp {res_wcs} $d] [regexp {cap_bcs} $d]
} -result {1 1 1 1 1}

test fit-nmos {an NMOS sweep is refused rather than run with the wrong polarity} -body {
    ::towcap::fit::sweep_deck sg13_hv_nmos {process tt temp_c 27 res typ cap typ} 1.0 1.0
} -returnCodes error -match glob -result {*PMOS only*}

test fit-judge-in {9.99% off passes a 10% check} -body {
    ::towcap::fit::judge slope 10.999 10.0 10
} -result {}
test fit-judge-out {10.01% off fails a 10% check} -body {
    ::towcap::fit::judge slope 11.001 10.0 10
} -match glob -result {slope fitted 11.001*10.01% > 10%*}
test fit-judge-low {a figure below the second simulation fails the same} -body {
    ::towcap::fit::judge vth 0.5 1.0 20
} -match glob -result {vth fitted 0.5*50.00% > 20%*}
test fit-judge-garbled {a second value that is not a number is a miss} -body {
    ::towcap::fit::judge vth 0.5 nan 20
} -match glob -result {*not a number}

# The whole check: the committed fit passes, and a fit whose slope factor is
# doubled (a factor of 2) fails it.
test fit-check-pass {check-fit passes on the committed fit} -body {
    lindex [towcap_cli check-fit --rundir build/tests/fit/pass] 1
} -match glob -result {*check-fit PASS}
test fit-check-doubled {check-fit fails a fit whose n is doubled} -body {
    set d [scratch fit]
    set t [read_file $::fit_file]
    set t [regsub -all {n (1\.[0-9]+) } $t {n 2\1 }]
    write_file $d/doubled.tcl [string map {{n 21.} {n 2.}} $t]
    lassign [towcap_cli check-fit --fit $d/doubled.tcl --rundir build/tests/fit/doubled] rc out
    list $rc [string match "*MISS: sg13_lv_pmos at tt: slope*check-fit FAIL*" $out]
} -result {1 1}

cleanupTests
