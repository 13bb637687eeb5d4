# tool/size.tcl: the divider against its budget, its worst corner picked in
# either order, its mismatch against a hand calculation, and design review
# R9's VREG shift.
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
set corners [::towcap::limits::corners $::limits_file]
set fit [::towcap::subvt::load $::fit_file $corners]
set div [::towcap::size::divider $fit $corners 25 2]

test size-budget {the divider's current stays inside 25 nA / margin at every corner} -body {
    set worst 0
    dict for {c p} [dict get $div predictions] {
        if {[dict get $p idiv_na] > $worst} { set worst [dict get $p idiv_na] }
    }
    expr {$worst <= 25.0 / 1.2 && $worst > 0.5 * 25.0 / 1.2}
} -result 1

test size-worst-corner {the sizing's worst corner is ff_hot, the fastest and hottest} -body {
    dict get $div worst_corner
} -result ff_hot

# Design review R9, the divider's half: the bottom unit 8 times wider moves
# VREG by 2 n Vt ln 8, which must exceed the 60 mV margin at every corner.
foreach c [dict keys $corners] {
    test size-r9-$c "R9: bottom unit x8 moves VREG by more than 60 mV at $c" -body {
        expr {[dict get $div predictions $c vreg_shift_x8_mv] > 60.0}
    } -result 1
}

# Hand calculation at tt: 2 n Vt ln 8 with the fitted n. The solver includes the
# (1 - exp(-Vds/Vt)) factor, so agreement within 3% is expected.
test size-r9-hand {R9 shift against 2 n Vt ln 8 at tt} -body {
    set p [::towcap::subvt::params $fit sg13_lv_pmos tt [dict get $div w_um] [dict get $div l_um]]
    set hand [expr {2 * [dict get $p n] * [::towcap::subvt::thermal_voltage 27] * log(8) * 1000}]
    expr {abs([dict get $div predictions tt vreg_shift_x8_mv] / $hand - 1) < 0.03}
} -result 1

# A second simulation at tt: the sized stack with the bottom unit's fingers
# times 8, VSENSE driven by a high-gain source that holds the tap at 0.4 V,
# against the same stack unscaled. Catches a factor of 2 or a wrong sign.
test size-r9-sim {R9 shift against ngspice at tt} -body {
    set w [dict get $div w_um]
    set l [dict get $div l_um]
    set ng [dict get $div ng]
    set m [dict get $div units]
    set vs {}
    foreach k {1 8} {
        set nb [expr {$ng * $k}]
        set lines [list "* R9 second simulation: bottom unit x$k" \
            [::towcap::spice::corner_header [dict get $corners tt]]]
        set nets {vs n1 n2 n3 tap n5 0}
        for {set i 0} {$i < 6} {incr i} {
            set f [expr {$i == 5 ? $nb : $ng}]
            lappend lines "xm$i [lindex $nets [expr {$i + 1}]] [lindex $nets [expr {$i + 1}]] [lindex $nets $i] [lindex $nets $i] sg13_lv_pmos w=[expr {$w * $f}]u l=${l}u ng=$f m=$m"
        }
        lappend lines "vr ref 0 0.4" "e1 vs 0 ref tap 1e4" ".control" "op" \
            {echo "vsense_v = $&v(vs)"} ".endc" ".end"
        set r [::towcap::spice::run [scratch r9_x$k] r9 [join $lines \n] {vsense_v}]
        lappend vs [dict get $r vsense_v]
    }
    set sim_mv [expr {([lindex $vs 1] - [lindex $vs 0]) * 1000}]
    set pred_mv [dict get $div predictions tt vreg_shift_x8_mv]
    list [expr {$sim_mv > 60}] [expr {abs($pred_mv / $sim_mv - 1) < 0.10}] [format %.0f $sim_mv]
} -match glob -result {1 1 *}

# Hand calculation: two units below a tap of six, sigma_tap = sqrt(12/9) sigma_vt;
# with the kit's 2.2 mV um and 2 x 1 x 3.5 um2, sigma_vt = 0.8315 mV and the
# tap's sigma is 0.9601 mV, 0.240% of 0.4 V.
test size-mismatch-hand {tap mismatch against a hand calculation} -body {
    format %.3f [::towcap::size::divider_mismatch 3.5 1]
} -result 0.240

# Unequal currents in both orders: the picker must find the hot corner
# whether it comes first or last.
proc fake_fit {order} {
    set corners {}
    set c {}
    foreach {name i0} $order {
        dict set corners $name [dict create temp_c 27 i0_a $i0 vth_v 0.35 n 1.25 resid_pct 0]
        dict set c $name [dict create process tt temp_c 27 res typ cap typ]
    }
    set entries {}
    foreach l {2.0 2.5 3.0 3.5 4.0 5.0 6.0} {
        dict set entries [::towcap::subvt::finger_key 1.0 $l] [dict create w_um 1.0 l_um $l corners $corners]
    }
    return [list [dict create sg13_lv_pmos $entries] $c]
}
test size-order-1 {the worst corner first} -body {
    lassign [fake_fit {hot 1e-6 cold 1e-7}] f c
    lindex [::towcap::size::divider_fingers $f $c 25] 2
} -result hot
test size-order-2 {the worst corner last} -body {
    lassign [fake_fit {cold 1e-7 hot 1e-6}] f c
    lindex [::towcap::size::divider_fingers $f $c 25] 2
} -result hot

# The views' per-device widths: today every device has the sized finger.
test size-device-widths {every divider device carries the one sized width} -body {
    set ws [dict get $div device_w_um]
    list [dict keys $ws] [lsort -unique [dict values $ws]] [dict get $div w_um]
} -result {{M1 M2 M3 M4 M5 M6} 1.0 1.0}

test size-none {no finger inside the budget is an error} -body {
    ::towcap::size::divider $fit $corners 0.01 2
} -returnCodes error -match glob -result {no fitted divider finger*}

test size-mc {a mismatch share too small for the gate area is an error} -body {
    ::towcap::size::divider $fit $corners 25 0.5
} -returnCodes error -match glob -result {divider tap mismatch sigma*}

cleanupTests
