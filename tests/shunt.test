# tool/shunt.tcl: the rectifier's line, the VPRO window per corner, the
# choice of fingers in either order, CDC's ripple check just past its
# limit, garbled inputs, and design review R18 (the shunt cut after sizing
# lifts the predicted ss_cold clamp above 3.6 V).
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

# A study row's two held points: 60 uA at 1.6 V and 42 uA at 2.5 V.
set row {idc_low_ua 60.0 idc_high_ua 42.0}

test shunt-line-hand {the line through two points: zero at 1.6 + 60/20 = 4.6 V, 20 uA/V} -body {
    set v [::towcap::shunt::line_vdc $row 1.0 0.0]
    set i [::towcap::shunt::line_a $row 1.0 3.6]
    list [format %.4f $v] [format %.3f [expr {$i * 1e6}]]
} -result {4.6000 20.000}

test shunt-line-scale {the line scales with Cin: 3 of 5 units deliver 0.6 times the current} -body {
    format %.3f [expr {[::towcap::shunt::line_a $row 0.6 1.6] * 1e6}]
} -result 36.000

test shunt-line-rising {currents that rise with VDC are refused} -body {
    ::towcap::shunt::line_a {idc_low_ua 40.0 idc_high_ua 42.0} 1.0 3.0
} -returnCodes error -match glob -result {*do not fall with VDC*}

test shunt-line-missing {a row without its high point is refused} -body {
    ::towcap::shunt::line_a {idc_low_ua 40.0} 1.0 3.0
} -returnCodes error -match glob -result {*no number 'idc_high_ua'*}

test shunt-line-garbled {a garbled current is refused} -body {
    ::towcap::shunt::line_a {idc_low_ua 4o.0 idc_high_ua 20.0} 1.0 3.0
} -returnCodes error -match glob -result {*no number 'idc_low_ua'*}

# Two corners: a the higher clamp VSG, b the higher VDC at 30 uA.
set points {a {vdc30_peak_v 2.2} b {vdc30_peak_v 2.8}}
set sweep {a {on_v 0.80 off_v 0.60} b {on_v 0.55 off_v 0.20}}

test shunt-window-hand {VPRO between 3.6 - 0.05 - on and VDC30 - off, per corner} -body {
    set w [::towcap::shunt::window $points $sweep]
    list [format %.3f [dict get $w corners a vpro_max_v]] [format %.3f [dict get $w corners a vpro_min_v]] \
        [format %.3f [dict get $w corners b vpro_max_v]] [format %.3f [dict get $w corners b vpro_min_v]] \
        [dict get $w clamp_corner] [format %.3f [dict get $w worst_slack_v]]
} -result {2.750 1.600 3.000 2.600 a 0.400}

test shunt-window-order {the highest clamp is found in either order (design review R6)} -body {
    set rev [dict create b [dict get $sweep b] a [dict get $sweep a]]
    dict get [::towcap::shunt::window $points $rev] clamp_corner
} -result a

test shunt-window-negative {a corner whose window closes shows a negative slack} -body {
    set tight {a {on_v 0.80 off_v 0.60} b {on_v 0.55 off_v 0.20}}
    set pts {a {vdc30_peak_v 2.2} b {vdc30_peak_v 3.4}}
    expr {[dict get [::towcap::shunt::window $pts $tight] worst_slack_v] < 0}
} -result 1

test shunt-window-garbled {a sweep value that is not a voltage is refused} -body {
    ::towcap::shunt::window $points {a {on_v 0.8x off_v 0.6}}
} -returnCodes error -match glob -result {*on_v '0.8x'*}

test shunt-window-unknown-corner {a swept corner the rectifier's points lack is refused} -body {
    ::towcap::shunt::window $points {c {on_v 0.8 off_v 0.6}}
} -returnCodes error -match glob -result {*corner c that the rectifier's points lack*}

test shunt-window-empty {an empty sweep is refused} -body {
    ::towcap::shunt::window $points {}
} -returnCodes error -match glob -result {*holds no corner*}

test shunt-choose-widest {the widest window wins when the others trail by more than 10 mV} -body {
    ::towcap::shunt::choose {5 {worst_slack_v 0.30} 10 {worst_slack_v 0.35} 20 {worst_slack_v 0.33}}
} -result 10

test shunt-choose-order {the same choice whatever the order of the candidates} -body {
    ::towcap::shunt::choose {20 {worst_slack_v 0.33} 10 {worst_slack_v 0.35} 5 {worst_slack_v 0.30}}
} -result 10

test shunt-choose-tie {within 10 mV of the widest, the fewer fingers (less gate charge)} -body {
    ::towcap::shunt::choose {40 {worst_slack_v 0.400} 20 {worst_slack_v 0.391}}
} -result 20

test shunt-choose-just-past {11 mV short of the widest is not a tie} -body {
    ::towcap::shunt::choose {40 {worst_slack_v 0.400} 20 {worst_slack_v 0.389}}
} -result 40

test shunt-choose-empty {no candidate is an error} -body {
    ::towcap::shunt::choose {}
} -returnCodes error -match glob -result {*no shunt candidate*}

test shunt-cdc-just-below {a 34 uA trough 1 mV under 1.6 V fails the ripple budget} -body {
    dict get [::towcap::shunt::cdc_check {a {vdc34_trough_v 1.700} b {vdc34_trough_v 1.599}}] ok
} -result 0

test shunt-cdc-just-above {a trough 1 mV over 1.6 V passes, and the worst corner is named} -body {
    set c [::towcap::shunt::cdc_check {b {vdc34_trough_v 1.601} a {vdc34_trough_v 1.700}}]
    list [dict get $c ok] [dict get $c worst_corner]
} -result {1 b}

test shunt-sizes-garbled {a finger count that is not a whole number is refused} -body {
    ::towcap::shunt::sizes 2.5
} -returnCodes error -match glob -result {*not a positive whole number*}

test shunt-sweep-garbled-output {an ngspice sweep that prints no figure is an error naming the deck} -body {
    set d [scratch shunt_garbled]
    set corners [::towcap::limits::corners $::limits_file]
    set c [dict create tt [dict get $corners tt]]
    # A surplus no shunt reaches below 1.5 V of VSG: the measure fails.
    ::towcap::shunt::sweep $c {tt {surplus_a 1.0}} 1 $d 1
} -returnCodes error -match glob -result {*shunt sweep of 1 fingers at tt failed*}

# Design review R18: the shunt cut after sizing (1 finger of the 20 it was
# sized with, a twentieth), VPRO left where the sizing allows it at
# ss_cold. The predicted clamp there must exceed 3.6 V: the tool's half of
# R18. The planted fault shunt_width_cut (a quarter, 5 fingers) is caught
# on spec:bias_clamp, the DC clamp row (signoff/towcap.toml).
test shunt-r18-cut {R18: with 1 of 20 fingers the ss_cold clamp at the sized VPRO is above 3.6 V} -body {
    set d [scratch shunt_r18]
    set corners [::towcap::limits::corners $::limits_file]
    set c [dict create ss_cold [dict get $corners ss_cold]]
    set pts {ss_cold {surplus_a 7.9e-6 vdc30_peak_v 2.21}}
    set full [::towcap::shunt::sweep $c $pts 20 $d 1]
    set cut [::towcap::shunt::sweep $c $pts 1 $d 1]
    set vpro [dict get [::towcap::shunt::window $pts $full] vpro_max_v]
    set clamp [::towcap::shunt::clamp_v $cut ss_cold $vpro]
    expr {$clamp > 3.6}
} -result 1

cleanupTests
