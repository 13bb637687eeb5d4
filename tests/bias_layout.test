# layout/tc_bias.tcl: the VPRO generator is drawn from the sizes file's
# tc_bias record as tool/bias.tcl writes it, clean for Magic's DRC, with
# VDC, VPRO and VSS as its only ports; a record it cannot take (none, a
# device left out of its order or named there without a record, a kind or
# device it does not draw, a size garbled or one grid step past the kit's
# range, an NMOS body off the substrate) stops it with a sentence naming
# the sizes file, and leaves no GDS, not even one from an earlier run.
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval bias_layout_test {}

# Today's sizes dict with the tc_bias record as the tool writes it into
# build/sizes.tcl, from tool/bias.tcl's design.
proc bias_layout_test::today {} {
    set sizes [dict create]
    foreach line [::towcap::bias::sizes_lines [::towcap::bias::groups]] {
        eval $line
    }
    return $sizes
}

# Writes TEXT as the sizes file of a scratch folder that holds a stale
# GDS, and runs the generator there; returns {exit_code gds_written output
# sizes_path folder}.
proc bias_layout_test::draw_text {name text} {
    set d [scratch bias_layout_$name]
    set path [write_file $d/sizes.tcl $text]
    file mkdir $d/gds
    write_file $d/gds/tc_bias.gds "stale"
    lassign [run_generator $path $d tc_bias] rc out
    return [list $rc [file exists $d/gds/tc_bias.gds] $out $path $d]
}

# The generator on a sizes dict; see draw_text.
proc bias_layout_test::draw {name sizes} {
    return [draw_text $name "[list set sizes $sizes]\n"]
}

# {exit_code gds_written message_found} for a case that must fail: the
# message must match PATTERN with @ standing for the sizes file's path.
proc bias_layout_test::refused {name sizes pattern} {
    lassign [draw $name $sizes] rc gds out path
    set pattern [string map [list @ $path] $pattern]
    return [list $rc $gds [string match $pattern $out]]
}

# Today's sizes with one field of device NAME set to VALUE.
proc bias_layout_test::with {name key value} {
    set sizes [today]
    dict set sizes tc_bias dev $name $key $value
    return $sizes
}

# The port labels of a written tc_bias.mag, sorted.
proc bias_layout_test::ports {d} {
    set names {}
    set lines [split [read_file $d/mag/tc_bias.mag] \n]
    for {set i 0} {$i < [llength $lines] - 1} {incr i} {
        if {[regexp {^rlabel \S+ .* (\S+)$} [lindex $lines $i] -> label]
                && [string match "port *" [lindex $lines [expr {$i + 1}]]]} {
            lappend names $label
        }
    }
    return [lsort $names]
}

test bias-layout-today {today's record is drawn device for device, Magic finds nothing, and VDC, VPRO and VSS are the only ports} -body {
    set sizes [bias_layout_test::today]
    set n [llength [dict get $sizes tc_bias order]]
    lassign [bias_layout_test::draw today $sizes] rc gds out path d
    list $rc $gds [string match "*tc_bias.magic_drc_errors = 0*" $out] \
        [string match "*tc_bias.devices = $n\n*" $out] [bias_layout_test::ports $d]
} -result {0 1 1 1 {VDC VPRO VSS}}

test bias-layout-no-file {a sizes file that does not exist is refused} -body {
    set d [scratch bias_layout_no_file]
    file mkdir $d/gds
    write_file $d/gds/tc_bias.gds "stale"
    lassign [run_generator $d/none.tcl $d tc_bias] rc out
    list $rc [file exists $d/gds/tc_bias.gds] [string match "*$d/none.tcl does not exist or cannot be read*" $out]
} -result {1 0 1}

test bias-layout-garbled-file {a sizes file that is not Tcl is refused} -body {
    lassign [bias_layout_test::draw_text garbled_file "set sizes \[dict create\n"] rc gds out path
    list $rc $gds [string match "*sizes file $path could not be read*" $out]
} -result {1 0 1}

test bias-layout-no-record {a sizes file without a tc_bias record is refused} -body {
    set sizes [bias_layout_test::today]
    bias_layout_test::refused no_record [dict remove $sizes tc_bias] \
        "*sizes file @ has no tc_bias record in its dict sizes*"
} -result {1 0 1}

test bias-layout-not-in-order {a device missing from the order is refused} -body {
    set sizes [bias_layout_test::today]
    set order [dict get $sizes tc_bias order]
    dict set sizes tc_bias order [lsearch -all -inline -not -exact $order MNL_4]
    bias_layout_test::refused not_in_order $sizes \
        "*device MNL_4 of tc_bias in @ is missing from its order*"
} -result {1 0 1}

test bias-layout-order-unknown {an order naming a device without a record is refused} -body {
    set sizes [bias_layout_test::today]
    dict lappend sizes tc_bias order MX9
    bias_layout_test::refused order_unknown $sizes \
        "*the order of tc_bias in @ names MX9, which has no dev record*"
} -result {1 0 1}

test bias-layout-unknown-kind {a device of a kind the generator does not draw is refused} -body {
    bias_layout_test::refused unknown_kind [bias_layout_test::with MS3 kind res] \
        "*device MS3 of tc_bias in @ is of kind 'res'; the generator draws kinds mos and cap*"
} -result {1 0 1}

test bias-layout-group-empty {a floorplan group of NMOS that names no device of the record is refused} -body {
    set sizes [bias_layout_test::today]
    set order [lsearch -all -inline -not -glob [dict get $sizes tc_bias order] MNL_*]
    dict set sizes tc_bias order $order
    foreach name [dict keys [dict get $sizes tc_bias dev]] {
        if {[string match MNL_* $name]} { dict unset sizes tc_bias dev $name }
    }
    bias_layout_test::refused group_empty $sizes \
        "*an NMOS group of the floorplan (MNL_*) names no NMOS of the cell*"
} -result {1 0 1}

test bias-layout-quiet-missing {a quiet net of the floorplan that no device of the record is on is refused} -body {
    set sizes [bias_layout_test::today]
    dict for {name d} [dict get $sizes tc_bias dev] {
        foreach key {d g s b p m} {
            if {[dict exists $d $key] && [dict get $d $key] eq "H"} {
                dict set sizes tc_bias dev $name $key HX
            }
        }
    }
    bias_layout_test::refused quiet_missing $sizes \
        "*the floorplan's quiet net H is no net of the cell*"
} -result {1 0 1}

test bias-layout-unknown-device {a MOS the generator does not draw is refused} -body {
    bias_layout_test::refused unknown_device [bias_layout_test::with MPR1 device sg13_lv_pmos] \
        "*device MPR1 of tc_bias in @ is a 'sg13_lv_pmos'; the generator draws*"
} -result {1 0 1}

test bias-layout-garbled-size {a finger width that is not a number is refused} -body {
    bias_layout_test::refused garbled_size [bias_layout_test::with MPR1 w_um 0.3u] \
        "*MPR1 w_um of tc_bias in @ is '0.3u'; sg13_hv_pmos needs a number from 0.30 to 10.0 um*"
} -result {1 0 1}

test bias-layout-garbled-net {a net that is not one word is refused} -body {
    bias_layout_test::refused garbled_net [bias_layout_test::with MPR1 d {P G}] \
        "*d of MPR1 of tc_bias in @ is 'P G'; a net is one word*"
} -result {1 0 1}

test bias-layout-no-length {a MOS record without l_um is refused} -body {
    set sizes [bias_layout_test::today]
    dict unset sizes tc_bias dev MND l_um
    bias_layout_test::refused no_length $sizes "*device MND of tc_bias in @ gives no l_um*"
} -result {1 0 1}

test bias-layout-w-narrow {a finger of 0.295 um, one grid step under the kit's 0.30, is refused} -body {
    bias_layout_test::refused w_narrow [bias_layout_test::with MND w_um 0.295] \
        "*MND w_um of tc_bias in @ is '0.295'; sg13_hv_nmos needs a number from 0.30 to 10.0 um*"
} -result {1 0 1}

test bias-layout-nmos-l-short {an NMOS l of 0.445 um, one grid step under the kit's hv 0.45, is refused} -body {
    bias_layout_test::refused nmos_l_short [bias_layout_test::with MS1 l_um 0.445] \
        "*MS1 l_um of tc_bias in @ is '0.445'; sg13_hv_nmos needs a number from 0.45 to 10.0 um*"
} -result {1 0 1}

test bias-layout-l-long {a PMOS l of 10.005 um, one grid step over the kit's 10, is refused} -body {
    bias_layout_test::refused l_long [bias_layout_test::with MPF l_um 10.005] \
        "*MPF l_um of tc_bias in @ is '10.005'; sg13_hv_pmos needs a number from 0.40 to 10.0 um*"
} -result {1 0 1}

test bias-layout-off-grid {a length off the 5 nm grid is refused} -body {
    bias_layout_test::refused off_grid [bias_layout_test::with MF l_um 1.0025] \
        "*MF l_um of tc_bias in @ is 1.0025 um, which is off the 5 nm grid*"
} -result {1 0 1}

test bias-layout-ng-zero {an ng of 0 is refused} -body {
    bias_layout_test::refused ng_zero [bias_layout_test::with MPX ng 0] \
        "*MPX ng of tc_bias in @ is '0'; it must be a whole number of fingers, 1 or more*"
} -result {1 0 1}

test bias-layout-ng-past-max {an ng of 33, one past the generator's 32, is refused} -body {
    bias_layout_test::refused ng_33 [bias_layout_test::with MPX ng 33] \
        "*MPX ng of tc_bias in @ is 33; the generator draws 1 to 32 fingers*"
} -result {1 0 1}

test bias-layout-cap-small {a MIM side of 1.995 um, one grid step under cap_cmim's 2, is refused} -body {
    bias_layout_test::refused cap_small [bias_layout_test::with CB w_um 1.995] \
        "*CB w_um of tc_bias in @ is '1.995'; cap_cmim needs a number from 2.0 to 30.0 um*"
} -result {1 0 1}

test bias-layout-cap-large {a MIM side of 30.005 um, one grid step over cap_cmim's 30, is refused} -body {
    bias_layout_test::refused cap_large [bias_layout_test::with CA l_um 30.005] \
        "*CA l_um of tc_bias in @ is '30.005'; cap_cmim needs a number from 2.0 to 30.0 um*"
} -result {1 0 1}

test bias-layout-nmos-body {an NMOS body off the substrate's VSS is refused} -body {
    bias_layout_test::refused nmos_body [bias_layout_test::with MND b H] \
        "*device MND of tc_bias in @ has its body on H; an NMOS body is the substrate, VSS*"
} -result {1 0 1}

test bias-layout-port-missing {a record in which no device meets a port is refused} -body {
    set sizes [bias_layout_test::today]
    dict for {name d} [dict get $sizes tc_bias dev] {
        foreach key {d g s b p m} {
            if {[dict exists $d $key] && [dict get $d $key] eq "VPRO"} {
                dict set sizes tc_bias dev $name $key VPX
            }
        }
    }
    bias_layout_test::refused port_missing $sizes "*port VPRO of tc_bias meets no device of @*"
} -result {1 0 1}

cleanupTests
