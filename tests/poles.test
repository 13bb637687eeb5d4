# tool/poles.tcl: the LDO's hand model on made-up operating points (no
# ngspice), its phase margin just past 45 deg each way, the worst-PM picker
# in both orders, a missing or garbled figure, and a failed run.
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
foreach f {ldo poles} { source [file join $::root tool $f.tcl] }

# A made-up point: A1 = 200e-6 / 2e-8 = 1e4; gm(MX)/gm(MD) = 1; T0 =
# 1e4 * 1e-4 / (3 * g_out). Every capacitance is zero but the few set;
# CREG is its MIM part alone, 1 pF, and CF 1 pF.
proc op_point {args} {
    set op [dict create mp2a_gm 100e-6 mp2b_gm 100e-6 mp2a_gds 0.5e-8 mp2b_gds 0.5e-8 \
        mn2_gds 1e-8 mxl_gm 0 mxl_gds 0 mx_gm 10e-6 md_gm 10e-6 mpp_gm 1e-4 mpp_gds 1e-7 mbl_gds 0 \
        mn1_gm 1e-6 mn2_gm 1e-6 man_gm 1e-8 idiv_a 1e-15 vreg_v 1.2]
    foreach dev {mp2a mp2b mn1 mn2 mxl mx mxc md mac man mat mpp mbl mcap} {
        foreach p {cgg cdd cjd cgdol cgsol} { dict set op ${dev}_$p 0 }
    }
    dict set op mx_cgg 1e-15
    dict set op mpp_cgg 1e-15
    dict set op mn1_cgg 1e-15
    return [dict merge $op $args]
}

test poles-model-hand {T0, the output pole and the crossover by hand} -body {
    # g_out = 1e-7 S (the divider's 1 fA adds nothing); T0 = 1e4 * 1e-4 /
    # 3e-7 = 3.33e6; p_o = 1e-7 / 1 pF = 1e5 rad/s; p_x = 2e-8 / 1 fF =
    # 2e7 rad/s and p_g = 1e-5 / 1 fF = 1e10 rad/s, far above.
    set h [::towcap::poles::model [op_point] 1e-12 1e-12 27]
    list [format %.4g [dict get $h t0]] [format %.4g [dict get $h p_o_rad]] \
        [format %.4g [dict get $h p_x_rad]] [format %.4g [dict get $h p_g_rad]]
} -result {3.333e+06 1e+05 2e+07 1e+10}

# With the gate pole out of the way (C_gate 1e-21 F: p_g = 1e16 rad/s), the
# margin is 45 deg where p_x equals the crossover, p_x = GBW / sqrt(2) =
# 3.333e11 / 1.414 = 2.357e11 rad/s, C_x = 2e-8 / 2.357e11 = 8.49e-20 F.
proc pm_at {c_x} {
    set h [::towcap::poles::model [op_point mx_cgg $c_x mpp_cgg 1e-21] 1e-12 1e-12 27]
    return [dict get $h pm_deg]
}

test poles-pm-45 {C_x = 8.49e-20 F gives a margin of 45 deg} -body {
    format %.1f [pm_at 8.485e-20]
} -result 45.0

test poles-pm-just-above-45 {C_x 2 % less: PM just above 45 deg} -body {
    set pm [pm_at 8.32e-20]
    expr {$pm > 45.0 && $pm < 46.0}
} -result 1

test poles-pm-just-below-45 {C_x 2 % more: PM just below 45 deg} -body {
    set pm [pm_at 8.66e-20]
    expr {$pm < 45.0 && $pm > 44.0}
} -result 1

test poles-crossover {T0 over one pole crosses 1 at T0 times the pole} -body {
    format %.4g [::towcap::poles::crossover 1000.0 {10.0 1e9 1e9}]
} -result 1e+04

test poles-crossover-none {T0 of 1 or less has no crossover} -body {
    ::towcap::poles::crossover 0.5 {10.0}
} -returnCodes error -match glob -result {*not above 1*}

test poles-missing {a missing figure is refused, named} -body {
    set op [op_point]
    dict unset op mn2_gds
    ::towcap::poles::model $op 1e-12 1e-12 27
} -returnCodes error -match glob -result {*no figure 'mn2_gds'*}

test poles-mxl {MXL's gm adds to X's conductance: g_x doubles, p_x doubles and A1 halves} -body {
    set h [::towcap::poles::model [op_point mxl_gm 2e-8] 1e-12 1e-12 27]
    list [format %.4g [dict get $h p_x_rad]] [format %.4g [dict get $h a1]]
} -result {4e+07 5000}

test poles-adaptive-hand {the filter's corner and the mirror's pole by hand} -body {
    # p_f = gm(MAN) / CF = 1e-8 / 1e-12 = 1e4 rad/s. C_D1 = cgg(MN1) +
    # (1 + gm(MN2)/g_x) cgdol(MN2) = 1e-15 + (1 + 1e-6/2e-8) 1e-16 = 6.1e-15 F,
    # p_m = 1e-6 / 6.1e-15 = 1.639e8 rad/s.
    set h [::towcap::poles::model [op_point mn2_cgdol 1e-16] 1e-12 1e-12 27]
    list [format %.4g [dict get $h p_f_rad]] [format %.4g [dict get $h p_m_rad]] \
        [format %.4g [dict get $h pf_over_pm]]
} -result {1e+04 1.639e+08 6.1e-05}

test poles-garbled {a garbled figure is refused, named} -body {
    ::towcap::poles::model [op_point md_gm 1o.0e-6] 1e-12 1e-12 27
} -returnCodes error -match glob -result {*'md_gm' is '1o.0e-6', not a number*}

test poles-nan {nan is not a number} -body {
    ::towcap::poles::model [op_point mpp_gm nan] 1e-12 1e-12 27
} -returnCodes error -match glob -result {*'mpp_gm' is 'nan'*}

test poles-zero-gm {a zero transconductance is refused, not divided by} -body {
    ::towcap::poles::model [op_point md_gm 0] 1e-12 1e-12 27
} -returnCodes error -match glob -result {*gm(MD) = 0*}

set rows [list \
    [dict create corner a vdc_v 1.6 load 0 hand {pm_deg 50.0}] \
    [dict create corner b vdc_v 3.6 load 30u hand {pm_deg 41.5}] \
    [dict create corner c vdc_v 1.6 load 1u hand {pm_deg 47.0}]]

test poles-worst-order {the lowest PM is picked in either order} -body {
    set w1 [::towcap::poles::worst_pm $rows]
    set w2 [::towcap::poles::worst_pm [lreverse $rows]]
    list [dict get $w1 corner] [dict get $w2 corner]
} -result {b b}

test poles-worst-garbled {a garbled PM is refused} -body {
    ::towcap::poles::worst_pm [list [dict create corner a hand {pm_deg 4x}]]
} -returnCodes error -match glob -result {*'pm_deg' is '4x'*}

test poles-worst-empty {an empty table is refused} -body {
    ::towcap::poles::worst_pm {}
} -returnCodes error -match glob -result {*no row*}

test poles-load {a load is written as ngspice reads it; a garbled one is refused} -body {
    list [format %.3g [::towcap::poles::load_amps 30u]] [::towcap::poles::load_amps 0] \
        [catch {::towcap::poles::load_amps 3ou} msg] $msg
} -result {3e-05 0.0 1 {load '3ou' is not a current such as 0, 10n or 30u}}

test poles-netlist-missing {a missing netlist is an error naming it} -body {
    ::towcap::poles::netlists [scratch poles_nonet]
} -returnCodes error -match glob -result {*poles_nonet/tc_ldo.spice is missing*}

test poles-cap-check {a capacitor of the design's size passes; one unit short, or none, is an error naming the netlist} -body {
    set dev [dict create w_um 15 l_um 15 units 1]
    set good [dict create tc_ea "XCF NA VSS cap_cmim w=15u l=15u m=1"]
    set short [dict create tc_ea "XCF NA VSS cap_cmim w=15u l=15u m=0"]
    set none [dict create tc_ea "XCSG SG VSS cap_cmim w=15u l=15u m=1"]
    list [::towcap::poles::CheckCap $good d tc_ea CF $dev here] \
        [catch {::towcap::poles::CheckCap $short d tc_ea CF $dev here} m1] $m1 \
        [catch {::towcap::poles::CheckCap $none d tc_ea CF $dev here} m2] $m2
} -result {{} 1 {netlist d/tc_ea.spice has XCF of 0 x 15 x 15 um, not here's design: run `tclsh tool/towcap.tcl schematics` and `make netlists`} 1 {netlist d/tc_ea.spice has no capacitor XCF}}

test poles-recovered {a recovered fallback is no failure; one that failed still is} -body {
    set ok "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nNote: True gmin stepping completed\nx = 1"
    set bad "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Transient op started\nError: Transient op failed, timestep too small"
    list [::towcap::spice::FirstError [::towcap::poles::without_recovered $ok]] \
        [::towcap::spice::FirstError [::towcap::poles::without_recovered $bad]]
} -result {{} {Warning: Dynamic gmin stepping failed}}

test poles-run-fails {a deck that cannot run is an error, never a zero} -body {
    set d [scratch poles_fail]
    set deck "* cannot run\nxm1 a a 0 0 nokit_pmos w=1u l=1u\nv1 a 0 1\n.control\nop\necho \"mpp_gm = 0\"\n.endc\n.end"
    set run [list $d ldo_op $deck {mpp_gm}]
    ::towcap::spice::run_parallel [list $run] 1
    lassign [::towcap::poles::judge $run] status msg
    list $status [string match {*ldo_op.sp*} $msg]
} -result {error 1}

cleanupTests
