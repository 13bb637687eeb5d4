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

# The hv bounds (cornerMOShv.lib: W 0.30 to 10 um, L 0.45 to 10 um nmos,
# 0.40 to 10 um pmos), just inside and just outside each, on the 5 nm grid.
foreach {id device w l ok} {
    1 sg13_hv_nmos 0.30 0.45 1   2 sg13_hv_nmos 0.295 0.45 0
    3 sg13_hv_nmos 10.0 0.45 1   4 sg13_hv_nmos 10.005 0.45 0
    5 sg13_hv_nmos 5.0 0.445 0   6 sg13_hv_nmos 5.0 10.005 0
    7 sg13_hv_pmos 0.30 0.40 1   8 sg13_hv_pmos 0.295 0.40 0
    9 sg13_hv_pmos 10.0 0.40 1  10 sg13_hv_pmos 10.005 0.40 0
   11 sg13_hv_pmos 5.0 0.395 0  12 sg13_hv_pmos 5.0 10.0 1
} {
    test subvt-range-hv-$id "finger $w/$l um of $device, inside: $ok" -body {
        ::towcap::subvt::check_finger $device XMN1 $w $l
    } -returnCodes [expr {$ok ? "ok" : "error"}] -match glob -result [expr {$ok ? "" : "instance XMN1:*of $device is outside the kit's range*"}]
}

# R3 on the path the fit takes: a rectifier finger outside the kit's range
# stops the merged list, naming the finger, and fit::write stops before
# any run and writes no file.
test subvt-rect-finger-range {a rectifier finger shorter than the hv nmos minimum is an error naming it} -body {
    # The rectifier's list stands in for one whose switch got too short.
    rename ::towcap::rect::fit_fingers ::towcap::rect::SavedFitFingers
    proc ::towcap::rect::fit_fingers {} { return {sg13_hv_nmos {{5.0 0.40}}} }
    set rc [catch {::towcap::size::fit_fingers} msg]
    rename ::towcap::rect::fit_fingers {}
    rename ::towcap::rect::SavedFitFingers ::towcap::rect::fit_fingers
    list $rc $msg
} -match glob -result {1 {instance fit finger 5.0/0.40 um of sg13_hv_nmos: length 0.40 um of sg13_hv_nmos is outside the kit's range 0.45 to 10 um}}
test subvt-fit-write-range {fit::write refuses an out-of-range finger before any run} -body {
    set rc [catch {::towcap::fit::write {sg13_hv_pmos {{5.0 0.40} {0.25 0.40}}} $corners \
        $dir/runs $dir/never.tcl test} msg]
    list $rc $msg [file exists $dir/never.tcl] [file exists $dir/runs]
} -match glob -result {1 {instance fit finger 0.25/0.40 um of sg13_hv_pmos: finger width 0.25 um*0.30 to 10 um} 0 0}

test subvt-ron-nf {nf fingers conduct in parallel: the on-resistance over nf} -body {
    lassign [lindex [::towcap::subvt::fingers $fit sg13_hv_nmos] 0] w l
    set r1 [::towcap::subvt::on_resistance $fit sg13_hv_nmos tt $w $l 1]
    set r4 [::towcap::subvt::on_resistance $fit sg13_hv_nmos tt $w $l 4]
    list [expr {$r1 > 0}] [expr {abs($r1 / $r4 - 4.0) < 1e-12}]
} -result {1 1}
foreach nf {0 2.5 x} {
    test subvt-ron-nf-$nf "a finger count of $nf is an error" -body {
        lassign [lindex [::towcap::subvt::fingers $fit sg13_hv_pmos] 0] w l
        ::towcap::subvt::on_resistance $fit sg13_hv_pmos tt $w $l $nf
    } -returnCodes error -match glob -result "*finger count '$nf' is not a whole number*"
}
test subvt-ron-range {the on-resistance of a finger outside the kit's range is an error naming it} -body {
    ::towcap::subvt::on_resistance $fit sg13_hv_nmos tt 5.0 0.40 1
} -returnCodes error -match glob -result {instance sg13_hv_nmos finger: length 0.40 um*0.45 to 10 um}
test subvt-ron-lv {an lv fit holds no on-resistance} -body {
    ::towcap::subvt::on_resistance $fit sg13_lv_pmos tt 1.0 3.5 1
} -returnCodes error -match glob -result {*sg13_lv_pmos 1.000x3.500 at tt holds no on-resistance*}

# A fit file whose hv entry at one corner lost its ron, or holds one that
# is garbled, zero or negative: an error naming the file, device, finger
# and corner.
set hv_key [::towcap::subvt::finger_key {*}[lindex [::towcap::subvt::fingers $fit sg13_hv_nmos] 0]]
foreach {id replace expect} [list \
        missing {} "has no on-resistance 'ron_ohm'" \
        garbled { ron_ohm 5.5e+02x} "has no number for 'ron_ohm' ('5.5e+02x')" \
        nan { ron_ohm nan} "has no number for 'ron_ohm' ('nan')" \
        zero { ron_ohm 0} "has on-resistance 0 ohm, not positive" \
        negative { ron_ohm -5.5e+02} "has on-resistance -5.5e+02 ohm, not positive"] {
    test subvt-ron-$id "a fit file with a $id ron is an error naming file, device, finger and corner" -body {
        set t [read_file $::fit_file]
        # The first ss_hot line with a ron is the first hv nmos finger's.
        regexp -indices {ss_hot +\{[^\}]*( ron_ohm [^\}]+)\}} $t -> span
        write_file $dir/ron_$id.tcl [string replace $t {*}$span $replace]
        ::towcap::subvt::load $dir/ron_$id.tcl $corners
    } -returnCodes error -match glob -result "fit file */ron_$id.tcl: sg13_hv_nmos $hv_key at ss_hot $expect"
}
test subvt-ron-lv-garbled {a ron in an lv entry is optional but checked} -body {
    set t [read_file $::fit_file]
    regexp -indices {resid_pct [0-9.]+(\})} $t -> span
    write_file $dir/ron_lv.tcl [string replace $t {*}$span " ron_ohm -1\}"]
    ::towcap::subvt::load $dir/ron_lv.tcl $corners
} -returnCodes error -match glob -result {fit file */ron_lv.tcl: sg13_lv_pmos 1.000x2.000 at tt has on-resistance -1 ohm, not positive}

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
