# tool/fit.tcl: the fit recovers known parameters from currents the
# equation itself made, the line fit's bad input, and the deck it writes.
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

test fit-recover {parameters made by the equation come back} -body {
    set vt [::towcap::subvt::thermal_voltage 85]
    set vs {0.14 0.17 0.20 0.23 0.26}
    set ids {}
    foreach v $vs {
        lappend ids [expr {2e-7 * 1.0 / 3.5 * exp(($v - 0.3) / (1.3 * $vt)) * (1 - exp(-$v / $vt))}]
    }
    set p [::towcap::fit::parameters $vs $ids 0.3 85 1.0 3.5]
    list [format %.4f [dict get $p n]] [format %.4e [dict get $p i0_a]] [expr {[dict get $p resid_pct] < 1e-6}]
} -result {1.3000 2.0000e-07 1}

test fit-integer-sizes {integer sizes give the same fit as reals} -body {
    set vs {0.14 0.20 0.26}
    set ids {1e-11 1e-10 1e-9}
    set a [::towcap::fit::parameters $vs $ids 0.3 27 1 4]
    set b [::towcap::fit::parameters $vs $ids 0.3 27 1.0 4.0]
    expr {[dict get $a i0_a] == [dict get $b i0_a]}
} -result 1

test fit-negative-current {a current that is not positive is an error} -body {
    ::towcap::fit::parameters {0.14 0.2} {1e-11 -1e-10} 0.3 27 1.0 3.5
} -returnCodes error -match glob -result {*not positive*}

test fit-falling {a current falling with Vgs (a swapped sense) is an error} -body {
    ::towcap::fit::parameters {0.14 0.2 0.26} {1e-9 1e-10 1e-11} 0.3 27 1.0 3.5
} -returnCodes error -match glob -result {*does not rise*}

test fit-line-count {unequal point counts are an error} -body {
    ::towcap::fit::line {1 2 3} {1 2}
} -returnCodes error -match glob -result {*equal count*}

test fit-line-vertical {points of one x are an error} -body {
    ::towcap::fit::line {1 1} {1 2}
} -returnCodes error -match glob -result {*no slope*}

test fit-deck-models {the sweep deck loads both MOS libraries and the corner's temperature (R5)} -body {
    set c [dict create process ss temp_c -40 res wcs cap bcs]
    set d [::towcap::fit::sweep_deck sg13_lv_pmos $c 1.0 3.5]
    list [regexp {cornerMOSlv.lib mos_ss} $d] [regexp {cornerMOShv.lib mos_ss} $d] \
        [regexp {\.temp -40} $d] [regexp {res_wcs} $d] [regexp {cap_bcs} $d]
} -result {1 1 1 1 1}

# The NMOS form: diode-connected with gate and drain on the swept node,
# source and bulk at 0, the current out of the source's plus terminal, the
# kit's PSP instance for the Vth probe, and the hv nmos range of 250 to 400
# mV (below its 0.53 V lowest threshold).
test fit-deck-nmos {the NMOS sweep deck is diode-connected with source and bulk at 0} -body {
    set c [dict create process tt temp_c 27 res typ cap typ]
    set d [::towcap::fit::sweep_deck sg13_hv_nmos $c 5.0 0.45]
    list [regexp -line {^vsd s 0 0.3$} $d] \
        [regexp -line {^xm1 s s 0 0 sg13_hv_nmos w=5.0u l=0.45u ng=1 m=1$} $d] \
        [regexp {@n\.xm1\.nsg13_hv_nmos\[vth\]} $d] [regexp {let id = -i\(vsd\)} $d] \
        [regexp {alter vsd dc = 0.25\n} $d] [regexp {alter vsd dc = 0.40\n} $d] \
        [regexp {alter vsd dc = 0.2[0-4]\n|alter vsd dc = 0.4[1-9]\n} $d] \
        [regexp {cornerMOSlv.lib mos_tt} $d] [regexp {cornerMOShv.lib mos_tt} $d]
} -result {1 1 1 1 1 1 0 1 1}

test fit-deck-hv-pmos {the hv PMOS sweep deck has its source and bulk on the swept node} -body {
    set c [dict create process ff temp_c 85 res bcs cap wcs]
    set d [::towcap::fit::sweep_deck sg13_hv_pmos $c 1.0 0.40]
    list [regexp -line {^xm1 0 0 s s sg13_hv_pmos w=1.0u l=0.40u ng=1 m=1$} $d] \
        [regexp {alter vsd dc = 0.25\n} $d] [regexp {alter vsd dc = 0.35\n} $d] \
        [regexp {alter vsd dc = 0.36\n} $d] [regexp {\.temp 85} $d]
} -result {1 1 1 0 1}

test fit-deck-unknown {a device with no sweep written is refused rather than run with a guessed polarity} -body {
    ::towcap::fit::sweep_deck sg13_lv_nmos {process tt temp_c 27 res typ cap typ} 1.0 1.0
} -returnCodes error -match glob -result {no fit sweep is written for device 'sg13_lv_nmos'*}

# The probe's instance name must exist inside the kit's subcircuits: a
# renamed instance would print no vth and the fit would stop.
test fit-psp-names {the kit's hv and lv subcircuits hold the PSP instances the probe names} -body {
    set out {}
    foreach {lib device} {sg13g2_moshv_mod.lib sg13_hv_nmos sg13g2_moshv_mod.lib sg13_hv_pmos
                          sg13g2_moslv_mod.lib sg13_lv_pmos} {
        set t [read_file [file join [::towcap::spice::kit_root] libs.tech ngspice models $lib]]
        regexp "\\.subckt $device .*?\\.ends" $t body
        set name [lindex [split [::towcap::fit::psp_name $device] .] end]
        lappend out [regexp -nocase -line "^\\s*$name d g s b " $body]
    }
    set out
} -result {1 1 1}

# The switch's gate drive is the LDO's lowest VDC, held in the locked rows.
test fit-switch-bias {the switch fit's |Vgs| is the locked rows' lowest VDC} -body {
    set at [dict get [::towcap::limits::spec_row $::limits_file vreg_dc_low] at]
    regexp {vdcf\s*=\s*\[([^\]]*)\]} $at -> vs
    set lowest [tcl::mathfunc::min {*}[split [string map {" " ""} $vs] ,]]
    expr {$lowest == [dict get $::towcap::fit::switch_bias vgs_v]}
} -result 1

test fit-deck-switch {the switch decks drive each polarity on, at 1.6 V and 50 mV} -body {
    set c [dict create process tt temp_c 27 res typ cap typ]
    set n [::towcap::fit::switch_deck sg13_hv_nmos $c 5.0 0.45]
    set p [::towcap::fit::switch_deck sg13_hv_pmos $c 5.0 0.40]
    list [regexp -line {^vg g 0 1.6$} $n] [regexp -line {^vd d 0 0.05$} $n] \
        [regexp -line {^xm1 d g 0 0 sg13_hv_nmos } $n] \
        [regexp -line {^vs s 0 1.6$} $p] [regexp -line {^vd d 0 1.55$} $p] \
        [regexp -line {^xm1 d 0 s s sg13_hv_pmos } $p]
} -result {1 1 1 1 1 1}

# Deep-triode currents made by I = nf beta (Vov Vds - Vds^2 / 2): the chord
# resistance of one finger comes back, and nf fingers give it over nf.
test fit-switch-recover {the on-resistance comes back from currents the triode equation made} -body {
    set beta 2e-3; set vov 0.9; set vds 0.05
    set i1 [expr {$beta * ($vov * $vds - $vds * $vds / 2.0)}]
    set ron [::towcap::fit::chord_ron $vds $i1]
    set f [dict create sg13_hv_nmos [dict create 5.000x0.450 [dict create w_um 5.0 l_um 0.45 \
        corners [dict create tt [dict create temp_c 27 i0_a 1e-7 vth_v 0.6 n 1.4 resid_pct 0 ron_ohm $ron]]]]]
    set r4 [::towcap::subvt::on_resistance $f sg13_hv_nmos tt 5.0 0.45 4]
    list [expr {abs($ron * $beta * ($vov - $vds / 2.0) - 1.0) < 1e-12}] \
        [expr {abs($r4 / ($vds / (4 * $i1)) - 1.0) < 1e-12}]
} -result {1 1}

test fit-switch-negative {a switch current that is not positive (a swapped drive) is an error} -body {
    ::towcap::fit::chord_ron 0.05 -8.9e-5
} -returnCodes error -match glob -result {*current of -8.9e-5 A*not positive*}
test fit-switch-garbled {a switch current that is not a number is an error} -body {
    ::towcap::fit::chord_ron 0.05 nan
} -returnCodes error -match glob -result {*'nan' is not a number*}

# The hv fits sit in weak inversion: the top of each range is 2 n Vt or
# more below the fitted Vth of every finger at every corner (an inversion
# coefficient under about 0.1), and the line holds within 3%.
test fit-hv-weak {the hv sweeps are below threshold and fit within 3% at every corner} -body {
    set fit [::towcap::subvt::load $::fit_file [::towcap::limits::corners $::limits_file]]
    set out {}
    foreach device {sg13_hv_nmos sg13_hv_pmos} {
        set top [tcl::mathfunc::max {*}[dict get [::towcap::fit::sweep $device] vgs_v]]
        set bad {}
        dict for {key entry} [dict get $fit $device] {
            dict for {name p} [dict get $entry corners] {
                set nvt [expr {[dict get $p n] * [::towcap::subvt::thermal_voltage [dict get $p temp_c]]}]
                if {[dict get $p vth_v] - $top < 2.0 * $nvt || [dict get $p resid_pct] > 3.0} {
                    lappend bad "$key $name"
                }
            }
        }
        lappend out $bad
    }
    set out
} -result {{} {}}

test fit-judge-in {9.99% off passes a 10% check} -body {
    ::towcap::fit::judge slope 10.999 10.0 10
} -result {}
test fit-judge-out {10.01% off fails a 10% check} -body {
    ::towcap::fit::judge slope 11.001 10.0 10
} -match glob -result {slope fitted 11.001*10.01% > 10%*}
test fit-judge-low {a figure below the second simulation fails the same} -body {
    ::towcap::fit::judge vth 0.5 1.0 20
} -match glob -result {vth fitted 0.5*50.00% > 20%*}
test fit-judge-garbled {a second value that is not a number is a miss} -body {
    ::towcap::fit::judge vth 0.5 nan 20
} -match glob -result {*not a number}

# The new judgements just inside and just past their tolerances, from
# second-simulation figures made out of the committed fit's own values.
set ::fit_corners [::towcap::limits::corners $::limits_file]
set ::fit_committed [::towcap::subvt::load $::fit_file $::fit_corners]
proc hv_finger {device} {
    return [lindex [::towcap::subvt::fingers $::fit_committed $device] 0]
}
# The figures a second simulation would print if it agreed exactly.
proc exact_second {device} {
    lassign [hv_finger $device] w l
    lassign [dict get [::towcap::fit::sweep $device] check_v] lo hi
    set lo [::towcap::fit::mv $lo]
    set hi [::towcap::fit::mv $hi]
    set s [dict create slope_per_v 1.0 i4_${lo}_a 1.0 i4_${hi}_a 1.0 vth_elr_v 1.0]
    set r [::towcap::fit::compare $::fit_committed $device $w $l tt $s]
    return [dict create slope_per_v [dict get $r slope_fit_per_v] \
        i4_${lo}_a [dict get $r i4_${lo}_fit_a] i4_${hi}_a [dict get $r i4_${hi}_fit_a] \
        vth_elr_v [dict get $r vth_fit_v]]
}
# Misses of DEVICE when FIGURE of the exact second simulation is divided by
# FACTOR (the fit then reads FACTOR - 1 high).
proc misses_scaled {device figure factor} {
    lassign [hv_finger $device] w l
    set s [exact_second $device]
    dict set s $figure [expr {[dict get $s $figure] / $factor}]
    return [dict get [::towcap::fit::compare $::fit_committed $device $w $l tt $s] misses]
}
foreach device {sg13_hv_nmos sg13_hv_pmos} {
    lassign [dict get [::towcap::fit::sweep $device] check_v] lo hi
    foreach {figure tol what} [list slope_per_v 10 slope i4_[::towcap::fit::mv $lo]_a 10 "current at [::towcap::fit::mv $lo] mV" \
            i4_[::towcap::fit::mv $hi]_a 10 "current at [::towcap::fit::mv $hi] mV" vth_elr_v 20 vth] {
        test fit-judge-$device-$figure-in "$device $what [expr {$tol - 0.01}]% off passes" -body {
            misses_scaled $device $figure [expr {1.0 + ($tol - 0.01) / 100.0}]
        } -result {}
        test fit-judge-$device-$figure-out "$device $what [expr {$tol + 0.01}]% off fails" -body {
            misses_scaled $device $figure [expr {1.0 + ($tol + 0.01) / 100.0}]
        } -match glob -result [list "$device * at tt: $what fitted *([format %.2f [expr {$tol + 0.01}]]% > $tol%)"]
    }
    test fit-judge-$device-vth-sign "$device: a Vth of the wrong sign fails" -body {
        set s [exact_second $device]
        dict set s vth_elr_v [expr {-[dict get $s vth_elr_v]}]
        lassign [hv_finger $device] w l
        dict get [::towcap::fit::compare $::fit_committed $device $w $l tt $s] misses
    } -match glob -result {{* at tt: vth fitted *(200.00% > 20%)}}
    # The on-resistance of four fingers: the second simulation's gds made
    # from the fit's own value, then scaled.
    foreach {pct ok} {9.99 1 10.01 0} {
        test fit-judge-$device-ron-$pct "$device on-resistance $pct% off, passes: $ok" -body {
            lassign [hv_finger $device] w l
            set r4 [::towcap::subvt::on_resistance $::fit_committed $device tt $w $l 4]
            set g [expr {(1.0 + $pct / 100.0) / $r4}]
            set m [dict get [::towcap::fit::switch_compare $::fit_committed $device $w $l tt [dict create gds4_s $g]] misses]
            expr {$ok ? $m eq "" : [string match "* at tt: on-resistance of 4 fingers fitted *($pct% > 10%)" [lindex $m 0]]}
        } -result 1
    }
    foreach g {0 -1e-3 nan} {
        test fit-judge-$device-ron-gds-$g "$device: a second gds of $g is a miss" -body {
            lassign [hv_finger $device] w l
            dict get [::towcap::fit::switch_compare $::fit_committed $device $w $l tt [dict create gds4_s $g]] misses
        } -match glob -result [list "* on-resistance of 4 fingers: the second simulation's gds '$g' S is not a positive number"]
    }
}

# The whole check: the committed fit passes, and a fit whose slope factor is
# doubled or whose on-resistance is doubled (a factor of 2) fails it.
test fit-check-pass {check-fit passes on the committed fit} -body {
    lindex [towcap_cli check-fit --rundir build/tests/fit/pass] 1
} -match glob -result {*check-fit PASS}
test fit-check-doubled {check-fit fails a fit whose n is doubled} -body {
    set d [scratch fit]
    set t [read_file $::fit_file]
    set t [regsub -all {n (1\.[0-9]+) } $t {n 2\1 }]
    write_file $d/doubled.tcl [string map {{n 21.} {n 2.}} $t]
    lassign [towcap_cli check-fit --fit $d/doubled.tcl --rundir build/tests/fit/doubled] rc out
    list $rc [string match "*MISS: sg13_lv_pmos 1.000x* at tt: slope*MISS: sg13_hv_nmos *at tt: slope*MISS: sg13_hv_pmos *at tt: slope*check-fit FAIL*" $out]
} -result {1 1}
test fit-check-ron-doubled {check-fit fails a fit whose on-resistance is doubled} -body {
    set d [scratch fit_ron]
    set t [read_file $::fit_file]
    while {[regexp -indices {ron_ohm ([0-9.e+-]+)\}} $t -> span]} {
        set v [string range $t {*}$span]
        set t [string replace $t {*}$span "X[expr {2.0 * $v}]"]
    }
    write_file $d/ron.tcl [string map {{ron_ohm X} {ron_ohm }} $t]
    lassign [towcap_cli check-fit --fit $d/ron.tcl --rundir build/tests/fit/ron] rc out
    # One miss for every rectifier finger, and none on the other figures.
    set n_rect [llength [concat {*}[dict values [::towcap::rect::fit_fingers]]]]
    list $rc [expr {[regexp -all {MISS: sg13_hv_[np]mos [0-9.x]+ at tt: on-resistance of 4 fingers fitted} $out] == $n_rect}] \
        [regexp {MISS: [^\n]*(slope|current|vth)} $out] [string match "*check-fit FAIL*" $out]
} -result {1 1 0 1}
test fit-check-stale {check-fit fails when a rectifier finger was not fitted} -body {
    set d [scratch fit_stale]
    set t [read_file $::fit_file]
    # Drop the last hv pmos finger the fit holds.
    lassign [lindex [::towcap::subvt::fingers $::fit_committed sg13_hv_pmos] end] w l
    set key [::towcap::subvt::finger_key $w $l]
    set fit [::towcap::subvt::load $::fit_file $::fit_corners]
    dict unset fit sg13_hv_pmos $key
    write_file $d/stale.tcl "set fit [list $fit]\n"
    lassign [towcap_cli check-fit --fit $d/stale.tcl --rundir build/tests/fit/stale] rc out
    list $rc [string match "*MISS: sg13_hv_pmos $key at tt: the subthreshold check could not run: *not fitted*check-fit FAIL*" $out]
} -result {1 1}

cleanupTests
