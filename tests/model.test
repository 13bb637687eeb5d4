# tool/model.tcl and tool/modelcheck.tcl: the step-down model against a hand
# calculation, the bounds of its domain, its command line, each judgement of
# check-model just inside and just past its bound, and check-model itself on
# the clean tree, under the planted fault and with ngspice failing.
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
set dir [scratch model]

# Runs the command line with stdout and stderr apart: {exit_code stdout stderr}.
proc towcap_split {args} {
    set here [pwd]
    cd $::root
    set errfile [file join $::dir stderr.txt]
    set rc [catch {exec tclsh tool/towcap.tcl {*}$args 2>$errfile} out]
    cd $here
    regsub {\nchild process exited abnormally$} $out {} out
    if {$rc && $out eq "child process exited abnormally"} { set out "" }
    return [list $rc $out [string trim [read_file $errfile]]]
}
proc rel {a b} { expr {abs(double($a) / $b - 1.0)} }

# The hand calculation, 230 V RMS, 50 Hz, Cin 1 nF, Vout 3.3 V:
#   Vp = 230 sqrt(2) = 325.2691 V; theta1 = asin(3.3 / 325.2691) = 0.0101457
#   VOD = (2 Vp cos(theta1) - Vout (pi - 2 theta1)) / pi
#       = (650.5048 - 3.3 x 3.1213012) / pi = (650.5048 - 10.3003) / pi = 203.783 V
#   ICin = VOD 2 pi f Cin = 203.783 x 3.14159e-7 = 64.020 uA
#   Pout = ICin Vout = 211.27 uW
#   Iout (charge balance) = 4 f Cin (Vp - Vout) = 2e-7 x 321.969 = 64.394 uA
# 0.1% catches a factor of 2 and a swapped Vout sign (+Vout gives 210.3 V, 3.2% off).
test model-hand {the model at 3.3 V and 1 nF against the hand calculation} -body {
    set p [::towcap::model::point 230 50 1e-9 3.3]
    list [expr {[rel [dict get $p vod_v] 203.783] < 1e-3}] \
        [expr {[rel [dict get $p icin_a] 64.020e-6] < 1e-3}] \
        [expr {[rel [dict get $p pout_w] 211.27e-6] < 1e-3}] \
        [expr {[rel [dict get $p iout_bridge_a] 64.394e-6] < 1e-3}]
} -result {1 1 1 1}

test model-hand-cli {the command line prints the four figures of the hand calculation} -body {
    lassign [towcap_split model --vrms 230 --f 50 --cin 1e-9 --vout 3.3] rc out err
    set got [dict create]
    foreach line [split $out \n] {
        regexp {^(\S+) = (\S+)$} $line -> k v
        dict set got $k $v
    }
    list $rc [dict keys $got] [expr {[rel [dict get $got pout_w] 211.27e-6] < 1e-3}] $err
} -result {0 {vod_v icin_a pout_w iout_bridge_a} 1 {}}

# Iout = 4 f Cin (Vp - Vout - 2 Vdrop): 5 V, 1 MHz, 5 pF, 1.6 V, 0.3 V drops:
# 4 x 1e6 x 5e-12 x (5 - 1.6 - 0.6) = 2e-5 x 2.8 = 56 uA.
test model-drop-hand {the charge balance with a rectifier drop against the hand calculation} -body {
    format %.4g [::towcap::model::iout_bridge 5.0 1e6 5e-12 1.6 0.3]
} -result 5.6e-05

test model-drop-none {drops that leave no overdrive give no current, never a negative one} -body {
    ::towcap::model::iout_bridge 5.0 1e6 5e-12 4.0 0.6
} -result 0.0

test model-closed {the integral and the closed form agree from Vout = 0 to near Vp} -body {
    set vp [::towcap::model::peak 230]
    set worst 0.0
    foreach a {0.0 0.01 0.3 0.6 0.9 0.99} {
        set v [expr {$a * $vp}]
        set d [rel [::towcap::model::vod_integral $vp $v 50] [::towcap::model::vod_closed $vp $v]]
        if {$d > $worst} { set worst $d }
    }
    expr {$worst < 1e-9}
} -result 1

test model-whole-half-period {the whole half period differs from Eq. 5 by 7.9, 76 and 1481% at 0.3, 0.6, 0.9} -body {
    set vp [::towcap::model::peak 230]
    lmap a {0.3 0.6 0.9} {
        set v [expr {$a * $vp}]
        format %.1f [::towcap::modelcheck::deviation_pct \
            [::towcap::model::vod_whole_half_period $vp $v] [::towcap::model::vod_closed $vp $v]]
    }
} -result {-7.9 -76.4 -1480.6}

# The domain: each bound just inside and just past.
set vp230 [::towcap::model::peak 230]
test model-vout-at-vp {Vout equal to Vp is out of the domain} -body {
    ::towcap::model::point 230 50 1e-9 $vp230
} -returnCodes error -match glob -result {vout * must be below the source's peak*}
test model-vout-below-vp {Vout just below Vp gives a small positive VOD} -body {
    set p [::towcap::model::point 230 50 1e-9 [expr {$vp230 * (1 - 1e-6)}]]
    expr {[dict get $p vod_v] > 0 && [dict get $p vod_v] < 1e-3}
} -result 1
test model-vout-negative {Vout just below 0 V is out of the domain} -body {
    ::towcap::model::point 230 50 1e-9 -1e-12
} -returnCodes error -match glob -result {vout must be 0 V or more*}
test model-vout-zero {Vout = 0 V gives VOD = 2 Vp / pi and no power} -body {
    set p [::towcap::model::point 230 50 1e-9 0]
    list [expr {[rel [dict get $p vod_v] [expr {2 * $vp230 / acos(-1)}]] < 1e-9}] [dict get $p pout_w]
} -result {1 0.0}
test model-cin-zero {Cin = 0 F is out of the domain} -body {
    ::towcap::model::point 230 50 0 3.3
} -returnCodes error -match glob -result {cin must be above 0 F*}
test model-cin-tiny {Cin of 1 aF is in the domain} -body {
    expr {[dict get [::towcap::model::point 230 50 1e-18 3.3] icin_a] > 0}
} -result 1
test model-f-zero {f = 0 Hz is out of the domain} -body {
    ::towcap::model::point 230 0 1e-9 3.3
} -returnCodes error -match glob -result {f must be above 0 Hz*}
test model-f-negative {a negative f is out of the domain} -body {
    ::towcap::model::point 230 -1e-9 1e-9 3.3
} -returnCodes error -match glob -result {f must be above 0 Hz*}
test model-vrms-zero {a source of 0 V RMS is out of the domain} -body {
    ::towcap::model::point 0 50 1e-9 0
} -returnCodes error -match glob -result {vrms must be above 0 V*}
foreach {name bad} {text abc exponent 1e nan nan inf inf empty {} unit 1n} {
    test model-garbled-$name "a garbled cin ('$bad') is an error naming the input" -body {
        ::towcap::model::point 230 50 $bad 3.3
    } -returnCodes error -match glob -result "cin '$bad' is not a number*"
}

test model-leading-zero {a leading zero is decimal, not octal: 010 is 10 V} -body {
    expr {[dict get [::towcap::model::point 230 50 1e-9 010] vout] == 10.0}
} -result 1
foreach {name bad} {hex 0x10 octal 0o3 binary 0b11 space { 3} list {1 2}} {
    test model-not-decimal-$name "'$bad' is not a plain decimal number" -body {
        ::towcap::model::point 230 50 1e-9 $bad
    } -returnCodes error -match glob -result "vout '$bad' is not a number*"
}
test model-huge {a value past the model's range is an error naming the input} -body {
    ::towcap::model::point 230 50 1e400 3.3
} -returnCodes error -match glob -result {cin '1e400' is out of the model's range*}
test model-just-in-range {1e30 F is the top of the range and still gives figures} -body {
    expr {[dict get [::towcap::model::point 230 50 1e30 3.3] pout_w] > 0}
} -result 1
test model-just-past-range {1.1e30 F is past the top of the range} -body {
    ::towcap::model::point 230 50 1.1e30 3.3
} -returnCodes error -match glob -result {cin '1.1e30' is out of the model's range*}

test model-cli-out-of-domain {an input out of the domain: exit 1, an error, nothing on stdout} -body {
    lassign [towcap_split model --vout 400] rc out err
    list $rc $out $err
} -match glob -result {1 {} {towcap: vout 400* must be below the source's peak*}}

test model-cli-garbled {a garbled number on the command line: exit 1, nothing on stdout} -body {
    lassign [towcap_split model --f 50Hz] rc out err
    list $rc $out $err
} -match glob -result {1 {} {towcap: f '50Hz' is not a number*}}

test model-cli-unknown-option {an option of another command is refused} -body {
    lassign [towcap_split model --corner tt] rc out err
    list $rc $out $err
} -match glob -result {1 {} {towcap: unknown option '--corner' for model*}}

test sweep-cli {the sweep prints a row and writes a CSV line per Cin and Vout} -body {
    set csv [file join $dir sweep.csv]
    lassign [towcap_split sweep --cin {1e-9 2e-9} --vout {3.3 10} --csv $csv] rc out err
    set lines [split [string trim [read_file $csv]] \n]
    list $rc [llength [split [string trim $out] \n]] [llength $lines] [lindex $lines 1] \
        [expr {[rel [lindex [split [lindex $lines 2] ,] 4] 211.27e-6] < 1e-3}]
} -result {0 6 6 cin_f,vout_v,vod_v,icin_a,pout_w,iout_bridge_a 1}

test sweep-cli-bad-entry {one bad entry in a list: exit 1, no table, no CSV} -body {
    set csv [file join $dir sweep_bad.csv]
    file delete -force $csv
    lassign [towcap_split sweep --cin {1e-9 2e-9} --vout {3.3 400} --csv $csv] rc out err
    list $rc $out [file exists $csv] [string match {towcap: vout 400*} $err]
} -result {1 {} 0 1}

test sweep-empty {an empty list is an error} -body {
    ::towcap::model::sweep 230 50 {} {3.3}
} -returnCodes error -result {the sweep's cin list is empty}

test model-domain-limit {the 3% domain ends where the paper's current is 0.97 of the charge balance} -body {
    set a [::towcap::model::domain_limit 3]
    list [format %.4f $a] [format %.6f [::towcap::model::paper_over_bridge $a]]
} -result {0.0522 0.970000}

test model-domain-limit-bad {a tolerance of 0% or a word is an error} -body {
    list [catch {::towcap::model::domain_limit 0}] [catch {::towcap::model::domain_limit three}]
} -result {1 1}

# The judgements of check-model, just inside and just past each bound.
test judge-in {2.99% passes a 3% check} -body {
    ::towcap::modelcheck::judge x 1.0299 1.0 3
} -result {}
test judge-out {3.01% fails a 3% check} -body {
    ::towcap::modelcheck::judge x 1.0301 1.0 3
} -match glob -result {x: 1.0301 against 1 (+3.0100%, limit ±3%)}
test judge-out-low {-3.01% fails the same} -body {
    ::towcap::modelcheck::judge x 0.9699 1.0 3
} -match glob -result {x: * (-3.0100%, limit ±3%)}
test judge-sign {a current of the wrong sign fails} -body {
    ::towcap::modelcheck::judge x -1.0 1.0 3
} -match glob -result {x: * (-200.0000%*}
test judge-nan {nan is a miss, never a pass} -body {
    ::towcap::modelcheck::judge x nan 1.0 3
} -result {x: 'nan' is not a number}
test judge-zero-ref {a zero reference is a miss} -body {
    ::towcap::modelcheck::judge x 0.0 0.0 3
} -result {x: the reference is zero}

test worst-order-a {the worst of unequal deviations, larger last} -body {
    ::towcap::modelcheck::worst {{a 1.0} {b -2.0}}
} -result {b -2.0}
test worst-order-b {the worst of unequal deviations, larger first} -body {
    ::towcap::modelcheck::worst {{b -2.0} {a 1.0}}
} -result {b -2.0}
test worst-empty {no figures is an error} -body {
    ::towcap::modelcheck::worst {}
} -returnCodes error -result {no figures to take the worst of}
test worst-garbled {a figure that is not a number is an error} -body {
    ::towcap::modelcheck::worst {{a 1.0} {b nan}}
} -returnCodes error -match glob -result {figure 'b' is 'nan'*}

# Linearity: y = 100 x + d (+1, -1, -1, +1) leaves the fitted line as it is
# (the pattern is orthogonal to 1 and to x), so the residual is d / (400 + d).
proc bumped {d} { lmap x {1 2 3 4} s {1 -1 -1 1} { expr {100.0 * $x + $d * $s} } }
test linear-exact {a line through the origin passes} -body {
    dict get [::towcap::modelcheck::linearity {1 2 3 4} {100 200 300 400} 0.1 0.1] misses
} -result {}
test linear-residual-in {a residual of 0.099% passes a 0.1% bound} -body {
    dict get [::towcap::modelcheck::linearity {1 2 3 4} [bumped 0.39639] 0.1 0.1] misses
} -result {}
test linear-residual-out {a residual of 0.101% fails a 0.1% bound} -body {
    dict get [::towcap::modelcheck::linearity {1 2 3 4} [bumped 0.40441] 0.1 0.1] misses
} -match glob -result {{linearity: residual 0.1010% *}}
test linear-intercept-in {an intercept of 0.099% passes} -body {
    set b [expr {0.00099 * 400 / (1 - 0.00099)}]
    dict get [::towcap::modelcheck::linearity {1 2 3 4} [lmap x {1 2 3 4} {expr {100.0 * $x + $b}}] 0.1 0.1] misses
} -result {}
test linear-intercept-out {an intercept of 0.101% fails} -body {
    set b [expr {0.00101 * 400 / (1 - 0.00101)}]
    dict get [::towcap::modelcheck::linearity {1 2 3 4} [lmap x {1 2 3 4} {expr {100.0 * $x + $b}}] 0.1 0.1] misses
} -match glob -result {{linearity: intercept 0.1010% *}}
test linear-falling {Pout falling with Cin fails} -body {
    dict get [::towcap::modelcheck::linearity {1 2 3 4} {400 300 200 100} 0.1 200] misses
} -match glob -result {{linearity: Pout falls*}*}
test linear-garbled {a garbled Pout is an error} -body {
    ::towcap::modelcheck::linearity {1 2 3} {1 nan 3} 0.1 0.1
} -returnCodes error -match glob -result {*'nan' is not a number}
test linear-two {two points are too few to show a line} -body {
    ::towcap::modelcheck::linearity {1 2} {1 2} 0.1 0.1
} -returnCodes error -match glob -result {*three or more points*}

# The measuring window starts after the sink has settled (0.75 period).
test window-after-settling {the window skips the settling period and one more} -body {
    set w [::towcap::modelcheck::window 50 5]
    list [dict get $w skip] [expr {[dict get $w t0_s] > 0.75 / 50.0}] [dict get $w t0_s] [dict get $w tstop_s]
} -result {2 1 0.04 0.1}
test window-too-short {a run too short for two periods after the skip is an error} -body {
    ::towcap::modelcheck::window 50 3
} -returnCodes error -match glob -result {*fewer than two periods*}
test deck-peak {the deck makes its own peak from Vrms, so a wrong peak in the model shows} -body {
    set d [::towcap::modelcheck::deck 230 50 1e-9 3.3]
    list [regexp {\.param vpeak = \{sqrt\(2\) \* 230\}} $d] [regexp {vs acp acm sin\(0 \{vpeak\} 50\)} $d]
} -result {1 1}
test deck-drop {the deck's drop sits in series with each diode, in its sense} -body {
    set d [::towcap::modelcheck::deck 230 50 1e-9 3.3 0.3]
    list [regexp {vdr1 n1 out 0.3} $d] [regexp {vdr3 0 n3 0.3} $d] [regexp {d3 n3 x dideal} $d]
} -result {1 1 1}
test deck-window {the deck measures over the window and nowhere else} -body {
    set d [::towcap::modelcheck::deck 230 50 1e-9 3.3]
    list [regexp {meas tran iout_a avg i\(vsink\) from=0.04 to=0.1} $d] \
        [regexp {meas tran ifirst_a avg i\(vsink\) from=0.04 to=0.06} $d] \
        [regexp {meas tran ilast_a avg i\(vsink\) from=0.08 to=0.1} $d]
} -result {1 1 1}

test study-reach {the reach stops at the first row past the tolerance} -body {
    set rows [lmap a {0.1 0.2 0.3 0.4} d {-1 -2 -4 -1} {dict create setting s ratio $a paper_dev_pct $d}]
    list [::towcap::modelcheck::study_reach $rows s 3] [::towcap::modelcheck::study_reach $rows s 5] \
        [::towcap::modelcheck::study_reach [lreverse $rows] s 3]
} -result {0.2 0.4 0.4}

# check-model itself: passes on the clean tree, fails under the planted
# fault, and fails when ngspice fails or prints no figure.
test check-model-clean {check-model passes on the clean tree and names its window} -body {
    lassign [towcap_split check-model --rundir build/tests/model/clean] rc out err
    list $rc [string match "*check-model PASS" $out] [regexp {# window: periods 3 to 5 \(t = 40 to 100 ms\)} $out] \
        [regexp {domain of the paper's model: Vout/Vp <= 0.0522} $out] \
        [regexp {model.worst_in_domain_dev_pct = -2.6} $out] [regexp {drop.dev_pct = } $out]
} -result {0 1 1 1 1 1}

proc fault_copy {name} {
    set copy [file join $::dir $name]
    file delete -force $copy
    file mkdir $copy
    file copy [file join $::root tool] [file join $copy tool]
    return $copy
}
test check-model-fault {under the planted fault check-model fails on (c)} -body {
    set copy [fault_copy fault]
    exec patch -d $copy -p1 -s -i [file join $::root tests faults model_whole_half_period.patch]
    set rc [catch {exec tclsh [file join $copy tool towcap.tcl] check-model \
        --rundir [file join $copy runs] 2>@1} out]
    list $rc [regexp -all {MISS: vod_integral_vs_closed} $out] [string match "*check-model FAIL*" $out]
} -result {1 3 1}

# A stand-in ngspice first on PATH: one that fails, one that prints no
# figure, one that prints nan.
proc with_fake_ngspice {body_text} {
    set bin [file join $::dir fakebin]
    file delete -force $bin
    file mkdir $bin
    write_file [file join $bin ngspice] "#!/bin/sh\n$body_text\n"
    file attributes [file join $bin ngspice] -permissions 0755
    set saved $::env(PATH)
    set ::env(PATH) "$bin:$saved"
    set r [towcap_split check-model --rundir build/tests/model/fake]
    set ::env(PATH) $saved
    return $r
}
test check-model-ngspice-fails {an ngspice that exits 1 fails check-model} -body {
    lassign [with_fake_ngspice "echo 'stand-in'; exit 1"] rc out err
    list $rc [string match "*could not run: ngspice failed*check-model FAIL: 1 miss(es)" $out]
} -result {1 1}
test check-model-ngspice-silent {an ngspice that prints no figure fails check-model} -body {
    lassign [with_fake_ngspice "exit 0"] rc out err
    list $rc [string match "*printed no figure 'iout_a'*check-model FAIL: 1 miss(es)" $out]
} -result {1 1}
test check-model-ngspice-nan {an ngspice that prints nan fails check-model} -body {
    lassign [with_fake_ngspice "printf 'iout_a = nan\\nifirst_a = 1\\nilast_a = 1\\nvdrop_v = 0\\n'"] rc out err
    list $rc [string match "*'iout_a = nan', which is not a number*check-model FAIL: 1 miss(es)" $out]
} -result {1 1}

cleanupTests
