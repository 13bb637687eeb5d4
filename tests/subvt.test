# tool/subvt.tcl: finger ranges (design review R3), no body term (R5), the
# current equation at one point against a hand calculation, and bad fit
# files.
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
set dir [scratch subvt]
set corners [::towcap::limits::corners $::limits_file]
set fit [::towcap::subvt::load $::fit_file $corners]

# Cases just inside and just outside each bound of sg13_lv_pmos (0.15 to 10
# um wide a finger, 0.13 to 10 um long), on the 5 nm grid.
foreach {id w l ok} {
    1 0.15 1.0 1   2 0.145 1.0 0   3 10.0 1.0 1   4 10.005 1.0 0
    5 1.0 0.13 1   6 1.0 0.125 0   7 1.0 10.0 1   8 1.0 10.005 0
} {
    test subvt-range-$id "finger $w/$l um of sg13_lv_pmos, inside: $ok" -body {
        ::towcap::subvt::check_finger sg13_lv_pmos XM7 $w $l
    } -returnCodes [expr {$ok ? "ok" : "error"}] -match glob -result [expr {$ok ? "" : "instance XM7:*outside the kit's range*"}]
}

test subvt-range-hv {an hv PMOS finger under 0.40 um long is refused} -body {
    ::towcap::subvt::check_finger sg13_hv_pmos XM9 1.0 0.35
} -returnCodes error -match glob -result {instance XM9:*0.40 to 10 um*}

test subvt-nokit {an unknown device (wrong kit) is an error} -body {
    ::towcap::subvt::check_finger nokit_lv_pmos XM1 1.0 1.0
} -returnCodes error -match glob -result {unknown device 'nokit_lv_pmos'*}

test subvt-vsb {a nonzero Vsb is an error: the model has no body term (R5)} -body {
    ::towcap::subvt::current $fit sg13_lv_pmos tt 1.0 3.5 1 0.2 0.2 0.05
} -returnCodes error -match glob -result {*Vsb = 0.05 V*no body term*}

test subvt-vsb-neg {a negative Vsb is refused too} -body {
    ::towcap::subvt::current $fit sg13_lv_pmos tt 1.0 3.5 1 0.2 0.2 -0.001
} -returnCodes error -match glob -result {*no body term*}

# Hand calculation: I0 = 1e-7 A, W/L = 1/3.5, Vth = 0.35 V, n = 1.25 at 27 C
# (Vt = 25.865 mV): I(0.2, 0.2) = 1e-7 / 3.5 * exp(-0.15 / 0.032332)
# * (1 - exp(-7.7325)) = 2.8571e-8 * 9.6618e-3 * 0.99956 = 2.7593e-10 A.
test subvt-hand {the equation at one point against a hand calculation} -body {
    set f {sg13_lv_pmos {1.000x3.500 {w_um 1.0 l_um 3.5 corners {tt {temp_c 27 i0_a 1e-7 vth_v 0.35 n 1.25 resid_pct 0}}}}}
    set i [::towcap::subvt::current $f sg13_lv_pmos tt 1.0 3.5 1 0.2 0.2 0]
    expr {abs($i / 2.7593e-10 - 1) < 0.002}
} -result 1

test subvt-integers {sizes given as integers divide as reals} -body {
    set f {sg13_lv_pmos {1.000x4.000 {w_um 1 l_um 4 corners {tt {temp_c 27 i0_a 1e-7 vth_v 0.35 n 1.25 resid_pct 0}}}}}
    expr {[::towcap::subvt::current $f sg13_lv_pmos tt 1 4 1 0.2 0.2 0] > 0}
} -result 1

test subvt-diode {diode_vgs inverts the current} -body {
    set i [::towcap::subvt::current $fit sg13_lv_pmos tt 1.0 3.5 2 0.2 0.2 0]
    format %.6f [::towcap::subvt::diode_vgs $fit sg13_lv_pmos tt 1.0 3.5 2 $i]
} -result 0.200000

test subvt-unfitted {a finger the fit does not hold is an error} -body {
    ::towcap::subvt::current $fit sg13_lv_pmos tt 1.0 3.3 1 0.2 0.2 0
} -returnCodes error -match glob -result {*not fitted at a 1.0/3.3 um finger*}

test subvt-garbled {a garbled fit file is an error naming it} -body {
    write_file $dir/garbled.tcl "set fit \{sg13_lv_pmos \{ 1.000x3.500 \{w_um 1.0"
    ::towcap::subvt::load $dir/garbled.tcl $corners
} -returnCodes error -match glob -result {fit file */garbled.tcl is garbled*}

test subvt-missing-corner {a fit without one locked corner is an error} -body {
    set t [read_file $::fit_file]
    regsub -all -line {^\s*ss_hot .*$} $t {} t
    write_file $dir/nocorner.tcl $t
    ::towcap::subvt::load $dir/nocorner.tcl $corners
} -returnCodes error -match glob -result {*has no fit at corner ss_hot*}

test subvt-bad-number {a field that is not a number is an error} -body {
    set t [read_file $::fit_file]
    regsub {n 1\.[0-9]+ } $t {n x1.2 } t
    write_file $dir/badn.tcl $t
    ::towcap::subvt::load $dir/badn.tcl $corners
} -returnCodes error -match glob -result {*no number for 'n'*}

test subvt-nokit-fit {a fit of an unknown device is an error} -body {
    set t [string map {sg13_lv_pmos nokit_pmos} [read_file $::fit_file]]
    write_file $dir/nokit.tcl $t
    ::towcap::subvt::load $dir/nokit.tcl $corners
} -returnCodes error -match glob -result {unknown device 'nokit_pmos'*}

test subvt-unsafe {a fit file cannot run commands} -body {
    write_file $dir/exec.tcl "exec touch $dir/ran\nset fit {}"
    catch {::towcap::subvt::load $dir/exec.tcl $corners}
    file exists $dir/ran
} -result 0

cleanupTests
