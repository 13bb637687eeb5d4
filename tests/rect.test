# tool/rect.tcl: the rectifier's sizing arithmetic against hand
# calculations, the worst corner picked in either order, the study's record
# read or refused, and the cell's instances equal to the study's variant c.
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval rect_test {
    variable corners [::towcap::limits::corners $::limits_file]
    variable fit [::towcap::subvt::load $::fit_file $corners]
    variable dir [scratch rect]
}

# --- hand calculations ------------------------------------------------------

test rect-ripple-hand {34 uA on 100 pF refilled at 2 MHz: 0.17 V p-p} -body {
    format %.4f [::towcap::rect::ripple_v 34e-6 1e6 100e-12]
} -result 0.1700

test rect-predicted-hand {ratio 0.8, 4 x 1 MHz x 4 pF x (5 - 1.6 - 0.03) V = 43.136 uA} -body {
    format %.3f [expr {[::towcap::rect::predicted_a 0.8 1e6 4e-12 5.0 1.6 0.03] * 1e6}]
} -result 43.136

test rect-predicted-no-head {VDC and drops at the source's peak leave no current: an error} -body {
    ::towcap::rect::predicted_a 0.8 1e6 4e-12 5.0 4.98 0.03
} -returnCodes error -match glob -result {*does not exceed VDC*}

test rect-cmim-hand {one 30 x 30 um cap_cmim at typ: 1.5 fF/um2 x 900 + 40 aF/um x 120 um} -body {
    format %.4e [::towcap::rect::cmim_farad typ 30.0 30.0 1]
} -result 1.3548e-12

test rect-cmim-low {at bcs the area term is 10% low, the perimeter term unchanged} -body {
    format %.4e [::towcap::rect::cmim_farad bcs 30.0 30.0 3]
} -result 3.6594e-12

test rect-cmim-unknown {a capacitor corner the kit does not have is an error} -body {
    ::towcap::rect::mim_carea nokit
} -returnCodes error -match glob -result {*gives no cap_carea for corner cap_nokit*}

# The drop of one low-side and one high-side switch at pi/2 times 34 uA,
# by hand from the fitted on-resistance at ss_hot.
test rect-drops-hand {switch drops at ss_hot against the fitted on-resistances by hand} -body {
    set g [::towcap::rect::sized_groups $rect_test::fit $rect_test::corners]
    set rn [dict get $rect_test::fit sg13_hv_nmos 5.000x0.450 corners ss_hot ron_ohm]
    set rp [dict get $rect_test::fit sg13_hv_pmos 5.000x0.400 corners ss_hot ron_ohm]
    set hand [expr {3.14159265 / 2 * 34e-6 * ($rn / [dict get $g mn ng] + $rp / [dict get $g mp ng])}]
    expr {abs([::towcap::rect::drops_v $rect_test::fit ss_hot $g 34e-6] / $hand - 1) < 1e-6}
} -result 1

# --- the switches' finger count -----------------------------------------------

# A made-up fit with on-resistances that put the bound between 3 and 4
# low-side fingers: 1000 and 2000 ohm a finger give (1000/ng + 2000/(2 ng))
# x pi/2 x 34 uA = 106.8 mV / ng, 35.6 mV at 3 and 26.7 mV at 4.
proc rect_test::fake_fit {rn rp} {
    set c [dict create tt [dict create temp_c 27 i0_a 1e-7 vth_v 0.6 n 1.4 resid_pct 1 ron_ohm $rn]]
    set p [dict create tt [dict create temp_c 27 i0_a 1e-7 vth_v 0.6 n 1.4 resid_pct 1 ron_ohm $rp]]
    return [dict create \
        sg13_hv_nmos [dict create 5.000x0.450 [dict create w_um 5.0 l_um 0.45 corners $c]] \
        sg13_hv_pmos [dict create 5.000x0.400 [dict create w_um 5.0 l_um 0.40 corners $p]]]
}

test rect-switch-just-past {drops of 35.6 mV at 3 fingers are past 30 mV: 4 are taken} -body {
    lrange [::towcap::rect::switch_fingers [rect_test::fake_fit 1000 2000] \
        [dict create tt [dict get $rect_test::corners tt]]] 0 1
} -result {4 8}

test rect-switch-sized {the fitted kit gives the study's 4 and 8 fingers} -body {
    lrange [::towcap::rect::switch_fingers $rect_test::fit $rect_test::corners] 0 1
} -result {4 8}

test rect-switch-worst-order {the worst corner is the same with the corners in either order} -body {
    set fwd [lindex [::towcap::rect::switch_fingers $rect_test::fit $rect_test::corners] 2]
    set rev [dict create]
    foreach k [lreverse [dict keys $rect_test::corners]] { dict set rev $k [dict get $rect_test::corners $k] }
    set back [lindex [::towcap::rect::switch_fingers $rect_test::fit $rev] 2]
    list [expr {$fwd eq $back}] $fwd
} -result {1 ss_hot}

# --- the study's record and the sizing ----------------------------------------

# A record of variant c at every corner with ratio RATIO_AT at corner AT and
# 0.80 elsewhere, written in the given corner order.
proc rect_test::record {path order at ratio_at} {
    set rows [list]
    foreach c $order {
        set cap [dict get $rect_test::corners $c cap]
        set cin [expr {[::towcap::rect::cmim_farad $cap 30.0 30.0 5] * 1e12}]
        set r [expr {$c eq $at ? $ratio_at : 0.80}]
        set g [::towcap::rect::sized_groups $rect_test::fit $rect_test::corners]
        set drops [::towcap::rect::drops_v $rect_test::fit $c $g 60e-6]
        # The current this ratio gives at 1.6 V, drops taken at 60 uA.
        set i [expr {$r * 4e6 * $cin * 1e-12 * (5.0 - 1.6 - $drops)}]
        set row [list variant c corner $c]
        foreach k $::towcap::rect::row_fields { lappend row $k 1.0 }
        dict set row cin_pf $cin
        dict set row idc_low_ua [expr {$i * 1e6}]
        dict set row design [::towcap::rect::design_key c $g]
        lappend rows $row
    }
    write_file $path "set study [list $rows]\n"
    return $path
}

test rect-size-worst-order {the lowest ratio's corner sets Cin, the record in either order} -body {
    set names [dict keys $rect_test::corners]
    set out {}
    foreach order [list $names [lreverse $names]] tag {fwd rev} {
        set rows [::towcap::rect::load_record [rect_test::record $rect_test::dir/$tag.tcl $order ff_cold 0.40] $rect_test::corners]
        set s [::towcap::rect::size $rect_test::fit $rect_test::corners $rows]
        lappend out [dict get $s cin worst_corner]
    }
    set out
} -result {ff_cold ff_cold}

test rect-size-meets-target {the sized Cin delivers at least 34 uA at every corner, predicted} -body {
    set rows [::towcap::rect::load_record [rect_test::record $rect_test::dir/meet.tcl [dict keys $rect_test::corners] tt 0.80] $rect_test::corners]
    set s [::towcap::rect::size $rect_test::fit $rect_test::corners $rows]
    set low 1e9
    dict for {c p} [dict get $s predictions] { set low [expr {min($low, [dict get $p idc_pred_ua])}] }
    expr {$low >= 34.0}
} -result 1

test rect-record-missing {a missing record is an error naming the command that writes it} -body {
    ::towcap::rect::load_record $rect_test::dir/absent.tcl $rect_test::corners
} -returnCodes error -match glob -result {*cannot be read: run tclsh tool/towcap.tcl rect-study}

test rect-record-garbled {a record that is not Tcl is an error} -body {
    ::towcap::rect::load_record [write_file $rect_test::dir/garbled.tcl "set study \{ unclosed\n"] $rect_test::corners
} -returnCodes error -match glob -result {*is garbled*}

test rect-record-no-figure {a row without a number for a figure is an error naming it} -body {
    set p [rect_test::record $rect_test::dir/nofig.tcl [dict keys $rect_test::corners] tt 0.8]
    set text [string map {"eff_pct 1.0" "eff_pct nan"} [read_file $p]]
    ::towcap::rect::load_record [write_file $p $text] $rect_test::corners
} -returnCodes error -match glob -result {*has no number for eff_pct}

test rect-record-unknown-variant {a row of an unknown variant is an error} -body {
    ::towcap::rect::load_record [write_file $rect_test::dir/unk.tcl "set study {{variant z corner tt}}\n"] $rect_test::corners
} -returnCodes error -match glob -result {*unknown variant 'z'*}

test rect-record-failed-run {the chosen variant's failed run stops the sizing} -body {
    set rows [list [dict create variant c corner tt error "timestep too small"]]
    ::towcap::rect::chosen_row $rows tt
} -returnCodes error -match glob -result {*failed: timestep too small}

test rect-record-stale-switches {a study run at other switch sizes stops the sizing} -body {
    set p [rect_test::record $rect_test::dir/stale.tcl [dict keys $rect_test::corners] tt 0.8]
    set g [::towcap::rect::sized_groups $rect_test::fit $rect_test::corners]
    dict set g mn ng 3
    set rows [lmap r [::towcap::rect::load_record $p $rect_test::corners] {dict set r design [::towcap::rect::design_key c $g]}]
    ::towcap::rect::size $rect_test::fit $rect_test::corners $rows
} -returnCodes error -match glob -result {*rerun tclsh tool/towcap.tcl rect-study}

test rect-record-stale-diode {a study run with another blocking device stops the sizing} -body {
    set p [rect_test::record $rect_test::dir/stale_md.tcl [dict keys $rect_test::corners] tt 0.8]
    set g [::towcap::rect::sized_groups $rect_test::fit $rect_test::corners]
    dict set g md l_um 0.5
    set rows [lmap r [::towcap::rect::load_record $p $rect_test::corners] {dict set r design [::towcap::rect::design_key c $g]}]
    ::towcap::rect::size $rect_test::fit $rect_test::corners $rows
} -returnCodes error -match glob -result {*another design*rerun tclsh tool/towcap.tcl rect-study}

test rect-record-no-design {a row that does not say which design it ran is refused} -body {
    set p [rect_test::record $rect_test::dir/nodesign.tcl [dict keys $rect_test::corners] tt 0.8]
    set rows [::towcap::spice::generated_data $p study test]
    set rows [lmap r $rows {dict unset r design}]
    ::towcap::rect::load_record [write_file $rect_test::dir/nodesign2.tcl "set study [list $rows]\n"] $rect_test::corners
} -returnCodes error -match glob -result {*does not say which design*}

test rect-record-twice {a corner written twice is refused, in either order} -body {
    set p [rect_test::record $rect_test::dir/twice.tcl [concat [dict keys $rect_test::corners] tt] tt 0.8]
    ::towcap::rect::load_record $p $rect_test::corners
} -returnCodes error -match glob -result {*holds variant c at tt twice}

test rect-size-negative {a chosen variant that delivered nothing stops the sizing, naming the corner} -body {
    set p [rect_test::record $rect_test::dir/neg.tcl [dict keys $rect_test::corners] ss_hot -0.01]
    ::towcap::rect::size $rect_test::fit $rect_test::corners [::towcap::rect::load_record $p $rect_test::corners]
} -returnCodes error -match glob -result {*delivered -*uA at ss_hot*no ratio*}

# --- the study's figures --------------------------------------------------------

proc rect_test::figures {vds_a vds_b pin} {
    return [dict create idc_low_a 60e-6 idc_high_a 40e-6 vdc_open_v 4.4 vdc_open_early_v 4.39 \
        vdc_load_v 3.0 vdc_load_min_v 2.9 pin_load_w $pin vds_op_xmn1 $vds_a vds_op_xmd $vds_b]
}

test rect-row-stress-order {the largest hv Vds is found in either order} -body {
    set g [::towcap::rect::sized_groups $rect_test::fit $rect_test::corners]
    set tt [dict get $rect_test::corners tt]
    set a [::towcap::rect::study_row c tt $tt [rect_test::figures 4.8 3.1 120e-6] $g]
    set b [::towcap::rect::study_row c tt $tt [rect_test::figures 3.1 4.8 120e-6] $g]
    list [dict get $a hv_vds_max_v] [dict get $a hv_vds_at] [dict get $b hv_vds_max_v] [dict get $b hv_vds_at]
} -result {4.8 op_xmn1 4.8 op_xmd}

test rect-row-efficiency-hand {30 uA at 3.0 V from 120 uW of source power is 75%} -body {
    set g [::towcap::rect::sized_groups $rect_test::fit $rect_test::corners]
    set r [::towcap::rect::study_row c tt [dict get $rect_test::corners tt] [rect_test::figures 4 3 120e-6] $g]
    format %.2f [dict get $r eff_pct]
} -result 75.00

test rect-row-no-power {a source that gives no power (a swapped sign) is an error} -body {
    set g [::towcap::rect::sized_groups $rect_test::fit $rect_test::corners]
    ::towcap::rect::study_row c tt [dict get $rect_test::corners tt] [rect_test::figures 4 3 -120e-6] $g
} -returnCodes error -match glob -result {*not a positive power*}

# --- the cell ---------------------------------------------------------------------

test rect-cell-instances {tc_rect's instances are variant c's devices} -body {
    set names {}
    foreach {name d s} [::towcap::rect::mos_pairs [::towcap::rect::subckt c $::towcap::rect::groups]] {
        lappend names [string toupper $name]
    }
    expr {[lsort $names] eq [lsort [lmap n [dict keys $::towcap::rect::cell_instances] {string cat X $n}]]}
} -result 1

test rect-unknown-variant {an unknown variant is an error naming it} -body {
    ::towcap::rect::subckt z $::towcap::rect::groups
} -returnCodes error -match glob -result {unknown rectifier variant 'z'*}

test rect-fit-fingers {the fit covers the chosen variant's fingers only} -body {
    ::towcap::rect::fit_fingers
} -result {sg13_hv_nmos {{5.0 0.45}} sg13_hv_pmos {{5.0 0.40} {1.0 0.40}}}

test rect-xschem-width {the schematic's w is ng fingers of w_um} -body {
    set g [::towcap::rect::sized_groups $rect_test::fit $rect_test::corners]
    set up [::towcap::xschem::rect_updates [dict create groups $g instances $::towcap::rect::cell_instances]]
    list [dict get $up MP1 w] [dict get $up MP1 ng] [dict get $up MB1A w]
} -result {40u 8 1u}

test rect-xschem-finger-range {a finger below the hv PMOS's 0.40 um length names the instance} -body {
    set g [::towcap::rect::sized_groups $rect_test::fit $rect_test::corners]
    dict set g md l_um 0.35
    ::towcap::xschem::rect_updates [dict create groups $g instances $::towcap::rect::cell_instances]
} -returnCodes error -match glob -result {instance MD: length 0.35 um*outside*}

# A hand calculation of variant c's efficiency at 30 uA and tt against the
# study's record: the diode-connected PMOS's drop by the square law, with
# k from the fitted on-resistance (k = 1 / (Ron (1.6 V - Vth)) a finger) at
# the mean conduction current pi/2 x 30 uA, plus the switches' drops:
# efficiency = VDC / (VDC + Vdiode + drops). 80.2% against 77.9% on
# 2026-12-20; 5% catches a factor of 2 in the source's power or a swapped
# sign.
test rect-efficiency-hand {variant c's efficiency at tt against a hand calculation} -body {
    set rows [::towcap::rect::load_record [file join $::root tool data rect_study.tcl] $rect_test::corners]
    set r [::towcap::rect::chosen_row $rows tt]
    set md [dict get $::towcap::rect::groups md]
    set p [::towcap::subvt::params $rect_test::fit sg13_hv_pmos tt [dict get $md w_um] [dict get $md l_um]]
    set k [expr {1.0 / ([dict get $p ron_ohm] * (1.6 - [dict get $p vth_v]))}]
    set i [expr {acos(-1) / 2.0 * 30e-6}]
    set vdiode [expr {[dict get $p vth_v] + sqrt(2.0 * $i / ([dict get $md ng] * $k))}]
    set g [::towcap::rect::sized_groups $rect_test::fit $rect_test::corners]
    set vdc [dict get $r vdc_load_v]
    set hand [expr {100.0 * $vdc / ($vdc + $vdiode + [::towcap::rect::drops_v $rect_test::fit tt $g 30e-6])}]
    expr {abs([dict get $r eff_pct] / $hand - 1.0) < 0.05}
} -result 1

# --- rect-pred: the prediction against a rect bench's log ---------------------

proc rect_test::pred {args} {
    return [towcap_cli rect-pred {*}$args]
}

test rect-pred-tt {a bench log of 43.7067 uA at tt: the error is the prediction over it, less one} -body {
    set log [write_file $rect_test::dir/tt.log "idc_ua = 43.7067\nvdc_open_v = 4.33\n"]
    lassign [rect_test::pred --log $log --corner tt] code out
    regexp -line {^idc_pred_ua = (\S+)$} $out -> pred
    regexp -line {^idc_pred_err_pct = (\S+)$} $out -> err
    list $code [expr {$pred > 35 && $pred < 55}] [expr {abs($err - ($pred / 43.7067 - 1) * 100) < 1e-3}]
} -result {0 1 1}

test rect-pred-vdd {a source peak other than the tool's 5 V is an error under signoff} -body {
    set d [file join $rect_test::dir signoff_vdd]
    file mkdir $d
    write_file $d/run.log "idc_ua = 43.7\n"
    set saved [array get ::env SIGNOFF_*]
    array set ::env [list SIGNOFF_DIR $d SIGNOFF_CORNER tt SIGNOFF_VDCF 1.6 SIGNOFF_VDD 4.5]
    lassign [rect_test::pred --signoff] code out
    foreach k {SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDCF SIGNOFF_VDD} { unset -nocomplain ::env($k) }
    array set ::env $saved
    list $code [string match "*peak 4.5 V*5.0 V*" $out]
} -result {1 1}

test rect-pred-no-log {a missing log is an error} -body {
    lassign [rect_test::pred --log $rect_test::dir/absent.log --corner tt] code out
    list $code [string match "*cannot be read*" $out]
} -result {1 1}

test rect-pred-no-figure {a log without idc_ua is an error naming it} -body {
    set log [write_file $rect_test::dir/nofig.log "vdc_open_v = 4.33\n"]
    lassign [rect_test::pred --log $log --corner tt] code out
    list $code [string match "*printed no figure 'idc_ua'*" $out]
} -result {1 1}

test rect-pred-nan {a garbled idc_ua is an error} -body {
    set log [write_file $rect_test::dir/nan.log "idc_ua = nan\n"]
    lassign [rect_test::pred --log $log --corner tt] code out
    list $code [string match "*not a number*" $out]
} -result {1 1}

test rect-pred-no-current {a bench that delivered nothing is an error, never a pass} -body {
    set log [write_file $rect_test::dir/zero.log "idc_ua = 0\n"]
    lassign [rect_test::pred --log $log --corner tt] code out
    list $code [string match "*no current to compare with*" $out]
} -result {1 1}

test rect-pred-corner {an unknown corner is an error} -body {
    set log [write_file $rect_test::dir/tt2.log "idc_ua = 43.7\n"]
    lassign [rect_test::pred --log $log --corner nokit_corner] code out
    list $code [string match "*unknown corner 'nokit_corner'*" $out]
} -result {1 1}

test rect-pred-signoff-env {--signoff outside signoff is an error naming the variable} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach k [array names ::env SIGNOFF_*] { unset ::env($k) }
    lassign [rect_test::pred --signoff] code out
    array set ::env $saved
    list $code [string match "*SIGNOFF_DIR*not set*" $out]
} -result {1 1}

test rect-schottky-corners {variant d loads the kit's diode corner of the MOS process, tt for sf and fs} -body {
    set out {}
    foreach c {ss_cold ff_hot sf} {
        set deck [::towcap::rect::study_deck d [dict get $rect_test::corners $c] {30 30 5} {30 30 74}]
        regexp -line {^\.lib cornerDIO\.lib (\S+)$} $deck -> lib
        lappend out $lib
    }
    set out
} -result {dio_ss dio_ff dio_tt}

test rect-schottky-only-d {only variant d loads the diode corners} -body {
    string match "*cornerDIO*" [::towcap::rect::study_deck c [dict get $rect_test::corners tt] {30 30 5} {30 30 74}]
} -result 0

# The netlisted cell (xschem/tc_rect.sch, as benches/tb_rect.spice holds
# it) and the study's variant c at the sized groups: the same devices on
# the same nets with the same sizes. The study, the sizing and the bench
# then speak of one circuit; LVS holds the layout to the schematic.
proc rect_test::subckt_lines {text name} {
    set out {}
    set in 0
    foreach line [split $text \n] {
        if {[regexp "^\\.subckt $name\\s" $line]} { set in 1; continue }
        if {$in && [regexp {^\.ends} $line]} { break }
        if {$in && [regexp {^XM} $line]} { lappend out [regsub -all {\s+} [string trim $line] " "] }
    }
    return [lsort $out]
}

test rect-schematic-is-study {tc_rect's netlist equals variant c of the study, device by device} -body {
    set g [::towcap::rect::sized_groups $rect_test::fit $rect_test::corners]
    set study [rect_test::subckt_lines [::towcap::rect::subckt c $g] rect_c]
    set bench [rect_test::subckt_lines [read_file [file join $::root benches tb_rect.spice]] tc_rect]
    list [llength $study] [expr {$study eq $bench}]
} -result {11 1}

# The bench's stress figure reads every device's drain-source pair in each
# copy (the pairs are written by hand in benches/tb_rect.sch).
test rect-bench-stress-pairs {the rect bench reads Vds of every device of tc_rect in each copy} -body {
    set text [read_file [file join $::root benches tb_rect.spice]]
    set pairs [regexp -all -inline -line {^let hv_vds_max_v = max\(hv_vds_max_v, vecmax\(abs\((\S+) - (\S+)\)\)\)$} $text]
    set missing {}
    foreach c {h op ld} {
        set have {}
        foreach {- a b} $pairs {
            set map [list v(xr_$c. "" _$c) "" v( "" ) ""]
            if {![string match *_$c* $a$b]} { continue }
            lappend have [lsort [list [string map $map $a] [string map $map $b]]]
        }
        foreach {name d s} [::towcap::rect::mos_pairs [::towcap::rect::subckt c $::towcap::rect::groups]] {
            set pair [lsort [list [string map {vss 0} $d] [string map {vss 0} $s]]]
            if {$pair ni $have} { lappend missing $c:$name }
        }
    }
    set missing
} -result {}

cleanupTests
