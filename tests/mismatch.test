# tool/mismatch.tcl: sigma(VREG) from the Pelgrom coefficients.
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
foreach f {poles mismatch} { source [file join $::root tool $f.tcl] }

# Made-up groups in ea_groups's form
proc mos {device w l} {
    return [dict create kind mos device $device d D g G s S b B w_um $w l_um $l ng 1 nser 1]
}
proc fake_groups {args} {
    set g [dict create \
        MP1A [mos sg13_hv_pmos 4 1] MP1B [mos sg13_hv_pmos 4 1] \
        MP2A [mos sg13_hv_pmos 4 1] MP2B [mos sg13_hv_pmos 4 1] \
        MN1 [mos sg13_hv_nmos 2 4] MN2 [mos sg13_hv_nmos 2 4]]
    return [dict merge $g $args]
}
set avts {sg13_hv_pmos 0.0045 sg13_hv_nmos 0.007}

# Hand calculation: sides of 2 x 4 x 1 um2, mirror 2 x 4 um2.
# pair = 4.5 sqrt(1/8 + 1/8) = 2.25 mV; mirror = 0.8 x 7 sqrt(2/8) = 2.80 mV;
# Vos = 3.592 mV; 3 Vos = 10.776 mV; the divider's 0.24 % of 1.2 V is
# 2.88 mV; sigma(VREG) = sqrt(10.776^2 + 2.88^2) = 11.154 mV.
test mismatch-hand {sigma(VREG) at one point by hand} -body {
    set gms {MP1A 0.5e-6 MP1B 0.5e-6 MP2A 0.5e-6 MP2B 0.5e-6 MN1 0.8e-6 MN2 0.8e-6}
    set t [::towcap::mismatch::input_terms [::towcap::mismatch::matched [fake_groups]] $avts $gms]
    set div [::towcap::mismatch::divider_share_mv 0.24 1.2]
    list [format %.3f [dict get $t pair_mv]] [format %.3f [dict get $t mirror_mv]] \
        [format %.3f [dict get $t vos_mv]] [format %.3f $div] \
        [format %.3f [::towcap::mismatch::vreg_sigma_mv [dict get $t vos_mv] 3 $div]]
} -result {2.250 2.800 3.592 2.880 11.154}

# Unequal halves: sides 1.0 and 1.5 uS give 2 x 1.5 / 2.5 = 1.2 uS; mirror
# 0.8 and 1.2 uS give 0.96 uS; the ratio is 0.8 as above.
test mismatch-unequal-halves {halves parted by MXL's current} -body {
    set gms {MP1A 0.5e-6 MP1B 0.5e-6 MP2A 0.75e-6 MP2B 0.75e-6 MN1 0.8e-6 MN2 1.2e-6}
    set t [::towcap::mismatch::input_terms [::towcap::mismatch::matched [fake_groups]] $avts $gms]
    list [format %.4f [dict get $t gm_ratio]] [format %.3f [dict get $t mirror_mv]]
} -result {0.8000 2.800}

test mismatch-side-area {a side's area is the sum of its devices'} -body {
    set s [::towcap::mismatch::side [fake_groups MP1B [mos sg13_hv_pmos 8 2]] {MP1A MP1B}]
    list [dict get $s device] [dict get $s area_um2]
} -result {sg13_hv_pmos 20.0}

test mismatch-device-missing {a named device missing is an error} -body {
    ::towcap::mismatch::matched [dict remove [fake_groups] MN2]
} -returnCodes error -match glob -result {tc_ea has no device MN2*}

test mismatch-side-mixed {a side of two device kinds is an error} -body {
    ::towcap::mismatch::matched [fake_groups MP1B [mos sg13_hv_nmos 4 1]]
} -returnCodes error -match glob -result {*mixes sg13_hv_pmos and sg13_hv_nmos*}

test mismatch-pair-unlike {sides of unlike devices are no pair} -body {
    ::towcap::mismatch::matched [fake_groups MN2 [mos sg13_hv_pmos 2 4]]
} -returnCodes error -result {tc_ea's {MN1} are sg13_hv_nmos and {MN2} sg13_hv_pmos: not a matched pair}

test mismatch-gm-missing {a device without gm is an error} -body {
    ::towcap::mismatch::input_terms [::towcap::mismatch::matched [fake_groups]] $avts \
        {MP1A 1e-6 MP1B 1e-6 MP2A 1e-6 MP2B 1e-6 MN1 1e-6}
} -returnCodes error -match glob -result {*transconductance of MN2*}

# The coefficient reader
set libdir [scratch mismatch_lib]
test mismatch-avt-good {a well-formed library gives its coefficient} -body {
    set lib [write_file [file join $libdir good.lib] \
        "* mismatch\n.param sg13g2_hv_nmos_delvto_mm  = 0.007\n.param sg13g2_hv_pmos_delvto_mm  = 0.0045\n"]
    list [::towcap::size::pelgrom_vt sg13_hv_nmos $lib] [::towcap::size::pelgrom_vt sg13_hv_pmos $lib]
} -result {0.007 0.0045}

test mismatch-avt-garbled {a garbled coefficient is an error naming it} -body {
    set lib [write_file [file join $libdir garbled.lib] ".param sg13g2_hv_pmos_delvto_mm = 0.00x45\n"]
    ::towcap::size::pelgrom_vt sg13_hv_pmos $lib
} -returnCodes error -match glob -result {*sg13g2_hv_pmos_delvto_mm = '0.00x45', not a positive number}

test mismatch-avt-nan {nan is no coefficient} -body {
    set lib [write_file [file join $libdir nan.lib] ".param sg13g2_hv_pmos_delvto_mm = nan\n"]
    ::towcap::size::pelgrom_vt sg13_hv_pmos $lib
} -returnCodes error -match glob -result {*not a positive number}

test mismatch-avt-missing-param {a missing coefficient is an error naming it} -body {
    set lib [write_file [file join $libdir other.lib] ".param sg13g2_hv_pmos_delvto_mm = 0.0045\n"]
    ::towcap::size::pelgrom_vt sg13_hv_nmos $lib
} -returnCodes error -match glob -result {*has no parameter sg13g2_hv_nmos_delvto_mm}

test mismatch-avt-missing-file {a missing library is an error} -body {
    ::towcap::size::pelgrom_vt sg13_hv_nmos [file join $libdir absent.lib]
} -returnCodes error -match glob -result {*absent.lib cannot be read}

test mismatch-avt-kit {the kit's hv coefficients are read from its hv library} -body {
    set c [::towcap::mismatch::coefficients {sg13_hv_nmos sg13_hv_pmos sg13_hv_nmos}]
    list [dict keys $c] [expr {[dict get $c sg13_hv_nmos] > 0 && [dict get $c sg13_hv_pmos] > 0}]
} -result {{sg13_hv_nmos sg13_hv_pmos} 1}

# The target, just past it each way
test mismatch-target-below {14.99 mV meets 15 mV} -body {
    ::towcap::mismatch::meets_target 14.99
} -result 1

test mismatch-target-above {15.01 mV misses 15 mV} -body {
    ::towcap::mismatch::meets_target 15.01
} -result 0

# The worst point in both orders
test mismatch-worst-last {the larger sigma last} -body {
    dict get [::towcap::mismatch::worst {{load 0 sigma_vreg_mv 9.2} {load 30u sigma_vreg_mv 12.1}}] load
} -result 30u

test mismatch-worst-first {the larger sigma first} -body {
    dict get [::towcap::mismatch::worst {{load 30u sigma_vreg_mv 12.1} {load 0 sigma_vreg_mv 9.2}}] load
} -result 30u

test mismatch-worst-none {no rows is an error} -body {
    ::towcap::mismatch::worst {}
} -returnCodes error -match glob -result {no predicted point*}

# A run's figures
set probes {MN1 {xdut.xea.xmn1 sg13_hv_nmos} MN2 {xdut.xea.xmn2 sg13_hv_nmos}}
test mismatch-op-missing {a missing gm is an error, never a zero} -body {
    ::towcap::mismatch::gms {mn1_gm 1e-6 vreg_v 1.2} $probes "tt, VDC 1.6 V, load 0"
} -returnCodes error -result {the operating point at tt, VDC 1.6 V, load 0 has no figure 'mn2_gm'}

test mismatch-op-zero {a gm of zero is an error} -body {
    ::towcap::mismatch::gms {mn1_gm 1e-6 mn2_gm 0} $probes "tt, VDC 1.6 V, load 0"
} -returnCodes error -match glob -result {*mn2_gm = '0', not a number above zero}

test mismatch-deck-probes {the deck reads each device's gm at the sweep's end} -body {
    set d [::towcap::mismatch::deck [dict create process tt temp_c 27 res typ cap typ] 1.6 30e-6 0.4 \
        {tc_ldo {} tc_ea {} tc_div {} tc_creg {}} $probes]
    list [regexp {let mn2_gm = @n\.xdut\.xea\.xmn2\.nsg13_hv_nmos\[gm\]} $d] \
        [regexp {dc vdd 0 1.6 0.2} $d] [regexp {iload vreg 0 30e-6} $d] [regexp {set num_threads=1} $d]
} -result {1 1 1 1}

test mismatch-expected {a run must print every gm, VREG and the sweep's end} -body {
    ::towcap::mismatch::expected $probes
} -result {mn1_gm mn2_gm vreg_v vdc_end_v}

# A failed run names its point: tc_ldo here holds no devices.
test mismatch-run-failed {a run that cannot give its figures is an error} -body {
    set blocks {tc_ldo ".subckt tc_ldo VDC VREF VREG VSENSE VSS\n.ends" tc_ea "" tc_div "" tc_creg ""}
    ::towcap::mismatch::run_points tt [dict create process tt temp_c 27 res typ cap typ] {{1.6 0}} 0.4 \
        $blocks $probes [scratch mismatch_run] 1
} -returnCodes error -match glob -result {the LDO's operating point at tt, VDC 1.6 V, load 0 failed:*}

# The rows' points
test mismatch-points {the four points of the mismatch rows} -body {
    ::towcap::mismatch::points $::config_file
} -result {{1.6 0} {1.6 30u} {3.6 0} {3.6 30u}}

proc mc_rows {low_at high_at} {
    set t ""
    foreach {name at} [list vreg_dc_mc_low $low_at vreg_dc_mc_high $high_at] {
        append t "\[\[spec\]\]\nname = \"$name\"\nfigure = \"regdc.vreg\"\n"
        if {$at ne ""} { append t "at = $at\n" }
    }
    return [write_file [file join [scratch mismatch_rows] towcap.toml] $t]
}

test mismatch-points-differ {the two rows at other points is an error} -body {
    ::towcap::mismatch::points [mc_rows {{iload = ["0", "30u"], vdcf = [1.6, 3.6]}} \
        {{iload = ["0"], vdcf = [1.6, 3.6]}}]
} -returnCodes error -match glob -result {*name different points*}

test mismatch-points-none {a row without points is an error} -body {
    ::towcap::mismatch::points [mc_rows {{iload = ["0"], vdcf = [1.6]}} ""]
} -returnCodes error -match glob -result {spec row vreg_dc_mc_high * has no 'at'*}

test mismatch-points-garbled {a load that is no current is an error} -body {
    ::towcap::mismatch::points [mc_rows {{iload = ["30 uA"], vdcf = [1.6]}} {{iload = ["30 uA"], vdcf = [1.6]}}]
} -returnCodes error -match glob -result {load '30 uA' is not a current*}

# A netlist older than the design
test mismatch-netlist-stale {a netlist whose MP1A is not the design's is an error} -body {
    set dir [scratch mismatch_netlist]
    foreach cell {tc_ldo tc_div tc_creg} {
        write_file [file join $dir $cell.spice] ".subckt $cell A B\n.ends\n"
    }
    write_file [file join $dir tc_ea.spice] \
        ".subckt tc_ea VDC VREF TAP GATE NB VSS\nXMP1A D1 VREFS T T sg13_hv_pmos w=2u l=1u ng=1 m=1\n.ends\n"
    ::towcap::mismatch::netlists $dir [fake_groups] {MP1A {xdut.xea.xmp1a sg13_hv_pmos}}
} -returnCodes error -match glob -result {netlist */tc_ea.spice has XMP1A as *not tool/ldo.tcl's design*}

cleanupTests
