# tool/creg.tcl and layout/tc_creg.tcl: CREG of cap_cmim over hv MOS capacitors.
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root tool creg.tcl]

namespace eval creg_test {}

# BODY with the unit's groups set to UNIT, restored afterwards.
proc creg_test::with_unit {unit body} {
    set saved $::towcap::creg::unit
    set ::towcap::creg::unit $unit
    set rc [catch {uplevel 1 $body} out opts]
    set ::towcap::creg::unit $saved
    return -options $opts $out
}

# The sizes lines read as build/sizes.tcl reads them: tc_creg's record.
proc creg_test::sizes_record {design} {
    set interp [interp create -safe]
    $interp eval {set sizes [dict create]}
    foreach line [::towcap::creg::sizes_lines $design] { $interp eval $line }
    set rec [$interp eval {dict get $sizes tc_creg}]
    interp delete $interp
    return $rec
}

# A tc_creg sizes file with the MOS record's fields MOS_FIELDS changed.
proc creg_test::draw {name mos_fields} {
    set d [scratch creg_layout_$name]
    set rec [sizes_record [::towcap::creg::design]]
    set mos [dict merge [dict get $rec dev MCAP] $mos_fields]
    set lines [list "set sizes \[dict create\]"]
    foreach key {finger_rows finger_columns order} {
        lappend lines [list dict set sizes tc_creg $key [dict get $rec $key]]
    }
    lappend lines [list dict set sizes tc_creg dev CMIM [dict get $rec dev CMIM]]
    lappend lines [list dict set sizes tc_creg dev MCAP $mos]
    write_file $d/sizes.tcl [join $lines \n]\n
    lassign [run_generator $d/sizes.tcl $d tc_creg] rc out
    return [list $rc [file exists $d/gds/tc_creg.gds] $out]
}

test creg-only-hv-and-mim {the cell holds only cap_cmim and hv MOS (R10)} -body {
    lsort [lmap g [dict values [dict get [::towcap::creg::design] groups]] { dict get $g device }]
} -result {cap_cmim sg13_hv_nmos}

test creg-nets {the MOS gate and the MIM's top plate on VREG, all else on VSS} -body {
    set g [dict get [::towcap::creg::design] groups]
    list [dict get $g CMIM p] [dict get $g CMIM m] [dict get $g MCAP g] \
        [dict get $g MCAP d] [dict get $g MCAP s] [dict get $g MCAP b]
} -result {VREG VSS VREG VSS VSS VSS}

test creg-fingers-in-range {each finger lies in the kit's hv NMOS range, nine a unit} -body {
    set d [::towcap::creg::design]
    set m [dict get $d groups MCAP]
    ::towcap::subvt::check_finger sg13_hv_nmos MCAP [dict get $m w_um] [dict get $m l_um]
    list [dict get $m w_um] [dict get $m l_um] [dict get $m ng] [dict get $d units]
} -result {8.99 9.31 324 36}

test creg-finger-too-long {a finger 5 nm longer than the kit's 10 um is refused, naming the group} -body {
    creg_test::with_unit {
        CMIM {cap cap_cmim VREG VSS 30 30 1}
        MCAP {mos sg13_hv_nmos VSS VREG VSS VSS 8.99 10.005 9 1}
    } { ::towcap::creg::design }
} -returnCodes error -result {instance MCAP: length 10.005 um of sg13_hv_nmos is outside the kit's range 0.45 to 10 um}

test creg-finger-too-wide {a finger 5 nm wider than the kit's 10 um is refused, naming the group} -body {
    creg_test::with_unit {
        CMIM {cap cap_cmim VREG VSS 30 30 1}
        MCAP {mos sg13_hv_nmos VSS VREG VSS VSS 10.005 9.31 9 1}
    } { ::towcap::creg::design }
} -returnCodes error -result {instance MCAP: finger width 10.005 um of sg13_hv_nmos is outside the kit's range 0.30 to 10 um}

test creg-lv-refused {an lv MOS capacitor is refused: its gate leaks (R10)} -body {
    creg_test::with_unit {
        CMIM {cap cap_cmim VREG VSS 30 30 1}
        MCAP {mos sg13_lv_nmos VSS VREG VSS VSS 8.99 9.31 9 1}
    } { ::towcap::creg::design }
} -returnCodes error -match glob -result {tc_creg's group MCAP is a sg13_lv_nmos;*}

test creg-gate-off-rail {a MOS whose gate is not on the MIM's top plate is refused} -body {
    creg_test::with_unit {
        CMIM {cap cap_cmim VREG VSS 30 30 1}
        MCAP {mos sg13_hv_nmos VREG VSS VREG VSS 8.99 9.31 9 1}
    } { ::towcap::creg::design }
} -returnCodes error -result {tc_creg's group MCAP must have its gate on VREG and its drain, source and body on VSS}

test creg-garbled-missing-field {a MOS group missing its length is refused, naming it} -body {
    creg_test::with_unit {
        CMIM {cap cap_cmim VREG VSS 30 30 1}
        MCAP {mos sg13_hv_nmos VSS VREG VSS VSS 8.99 9 1}
    } { ::towcap::creg::design }
} -returnCodes error -result {tc_creg group MCAP: a MOS group has 10 fields, not 9}

test creg-garbled-no-mim {a unit without its MIM is refused} -body {
    creg_test::with_unit {
        MCAP {mos sg13_hv_nmos VSS VREG VSS VSS 8.99 9.31 9 1}
    } { ::towcap::creg::design }
} -returnCodes error -result {tc_creg's unit holds 0 groups of kind cap, not one}

test creg-garbled-units {a unit count that is no positive whole number is refused} -body {
    ::towcap::creg::design 2.5
} -returnCodes error -result {tc_creg's unit count '2.5' is not a positive integer}

test creg-units-variable {the unit count scales the MIM's m and the fingers} -body {
    set g [dict get [::towcap::creg::design 20] groups]
    list [dict get $g CMIM units] [dict get $g MCAP ng]
} -result {20 180}

test creg-views-agree {the schematic holds the MIM with m = units and the MOS with all fingers, w their total; the symbol's pins are the ports} -body {
    set d [scratch creg-views]
    ::towcap::creg::write_views $d test
    set text [read_file [file join $d tc_creg.sch]]
    set out {}
    foreach {inst keys} {CMIM {w l m} MCAP {w l ng m model}} {
        regexp "name=$inst\n(\[^\}\]*)\}" $text -> body
        foreach k $keys {
            regexp -line "^$k=(.*)$" $body -> v
            lappend out $inst.$k=$v
        }
    }
    lappend out [dict keys [::towcap::ldo::symbol_pin_places [file join $d tc_creg.sym]]]
} -result {CMIM.w=30u CMIM.l=30u CMIM.m=36 MCAP.w=2912.76u MCAP.l=9.31u MCAP.ng=324 MCAP.m=1 MCAP.model=sg13_hv_nmos {VREG VSS}}

test creg-sizes-agree {the sizes lines give the layout the design's devices, nets and finger grid} -body {
    set rec [creg_test::sizes_record [::towcap::creg::design]]
    list [dict get $rec order] [dict get $rec dev CMIM] [dict get $rec dev MCAP] \
        [dict get $rec finger_rows] [dict get $rec finger_columns]
} -result {{CMIM MCAP} {kind cap p VREG m VSS w_um 30 l_um 30 units 36} {kind mos device sg13_hv_nmos d VSS g VREG s VSS b VSS w_um 8.99 l_um 9.31 ng 324} 3 3}

test creg-capacitance-hand {at 1.2 V, tt: 36 x 30 x 30 um x 1.5 fF/um2 and 324 fingers of 353.694 fF} -body {
    set c [::towcap::creg::capacitance_pf [::towcap::creg::design] 1.2 tt]
    list [format %.4f [dict get $c mim_pf]] [format %.4f [dict get $c mos_pf]] \
        [expr {abs([dict get $c total_pf] - (48.6 + 324 * 0.353694)) < 1e-4}]
} -result {48.6000 114.5969 1}

test creg-capacitance-between {between the table's points: 1.15 V at ss_cold, MIM at cap bcs and -40 C} -body {
    set c [::towcap::creg::capacitance_pf [::towcap::creg::design] 1.15 ss_cold]
    set mim [expr {36 * 900 * 1.5 * 0.9 * (1 + 3.6e-6 * -67 + 2e-9 * 67 * 67) / 1000.0}]
    set mos [expr {324 * (339.85 + 343.428) / 2.0 / 1000.0}]
    list [expr {abs([dict get $c mim_pf] - $mim) < 1e-4}] [expr {abs([dict get $c mos_pf] - $mos) < 1e-4}]
} -result {1 1}

test creg-capacitance-off-table {a VREG beyond the measured 0 to 1.3 V is refused} -body {
    ::towcap::creg::capacitance_pf [::towcap::creg::design] 1.5 tt
} -returnCodes error -result {VREG '1.5' V is outside the C-V table's 0.0 to 1.3 V}

test creg-capacitance-other-finger {a finger the table was not measured on is refused} -body {
    creg_test::with_unit {
        CMIM {cap cap_cmim VREG VSS 30 30 1}
        MCAP {mos sg13_hv_nmos VSS VREG VSS VSS 8 9.31 9 1}
    } { ::towcap::creg::capacitance_pf [::towcap::creg::design] 1.2 tt }
} -returnCodes error -match glob -result {the C-V table holds a 8.99 x 9.31 um finger, the design a 8 x 9.31 um one*}

test creg-capacitance-corner {a corner the table does not hold is refused} -body {
    ::towcap::creg::capacitance_pf [::towcap::creg::design] 1.2 ff_hot
} -returnCodes error -result {the C-V table has no corner 'ff_hot'; it holds tt ss_cold}

test creg-layout-finger-too-big {a finger that does not fit its slot under the unit stops the generator, no GDS} -body {
    lassign [creg_test::draw too_big {w_um 9.5}] rc gds out
    list $rc $gds [string match "*a 9.5 x 9.31 um finger takes*" $out]
} -result {1 0 1}

test creg-layout-finger-count {a finger count that is not the units' is refused} -body {
    lassign [creg_test::draw count {ng 320}] rc gds out
    list $rc $gds [string match "*has 320 fingers; 36 units of 9 make 324*" $out]
} -result {1 0 1}

# The merged extraction (`make merged`) at tt and 1.2 V against the
# prediction plus the wiring Magic extracted between VREG and VSS.
test creg-extracted {the merged tc_creg's capacitance at 1.2 V, tt, within 2% of the prediction and its wiring} -body {
    set rc [catch {exec make -C $::root -s build/merged/tc_creg.spice 2>@1} out]
    if {$rc} { error "make build/merged/tc_creg.spice failed: $out" }
    set netlist [file join $::root build merged tc_creg.spice]
    set wiring_pf 0.0
    foreach {- a b c} [regexp -all -inline -line {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)$} [read_file $netlist]] {
        if {[lsort [list $a $b]] eq {VREG VSS}} {
            set wiring_pf [expr {$wiring_pf + $c * 1e12}]
        }
    }
    set corner [dict get [::towcap::limits::corners $::limits_file] tt]
    set deck [join [list "* tc_creg merged, AC at 1.2 V" [::towcap::spice::corner_header $corner] \
        ".include $netlist" "xc vreg 0 tc_creg" "vreg vreg 0 dc 1.2 ac 1" \
        ".control" "set num_threads=1" "ac lin 1 1e3 1e3" \
        "let c_pf = -imag(i(vreg)) / (2 * pi * 1e3) * 1e12" {echo "c_pf = $&c_pf"} ".endc" ".end"] \n]
    set figures [::towcap::spice::run [scratch creg-extracted] creg $deck {c_pf}]
    set predicted [expr {[dict get [::towcap::creg::capacitance_pf [::towcap::creg::design] 1.2 tt] total_pf] + $wiring_pf}]
    set err [expr {abs([dict get $figures c_pf] - $predicted) / $predicted}]
    if {$err > 0.02} { error "extracted [dict get $figures c_pf] pF against $predicted pF" }
    expr {$wiring_pf > 0}
} -result 1

cleanupTests
