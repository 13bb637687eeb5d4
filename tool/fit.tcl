# Fits the subthreshold parameters of tool/subvt.tcl (I0, Vth, n) per locked
# corner from ngspice operating points of one diode-connected finger, at the
# fingers the cells use (the divider's and the rectifier's), and for the hv
# devices the on-resistance of one finger as a switch; writes them to
# tool/data/subvt_fit.tcl. The sweep is diode-connected (Vds = Vgs) because
# that is how the divider runs, so any drain-induced lowering is folded into
# n where it is used.

namespace eval ::towcap::fit {
    # Per device kind: its polarity, the diode sweep (Vgs = Vds, magnitudes
    # in V), the bias where the model's Vth is read, and the points the
    # second simulation checks (slope_v, check_v) and the top of its
    # maximum-gm sweep (elr_top_v, within the device's rating).
    # sg13_lv_pmos: 140 to 260 mV. The divider sits at 200 mV a unit and
    # moves by tens of mV under mismatch or a missized unit (design review
    # R9); a wider range reaches moderate inversion at ff_hot and bends the
    # line.
    # The hv devices' thresholds are higher: 0.50 to 0.73 V (nmos) and 0.48
    # to 0.77 V (pmos) over the fitted fingers and corners. Decade slopes of
    # diode-connected fingers in 50 mV steps (ngspice .op at every locked
    # corner of 5/0.45 and 1/0.45 um nmos, 5/0.40, 1/0.40 and 1/1 um pmos;
    # run build/helper_fit/explore, not committed) set each range:
    # - sg13_hv_nmos, 250 to 400 mV: 62 to 67 mV/dec at ss_cold and
    #   ff_cold, 98 to 102 at ff_hot; below 250 mV a leakage floor at
    #   ss_cold (about 1e-15 A a finger) lifts it to 75 mV/dec, above 400 mV
    #   ff_hot leaves weak inversion (112 mV/dec from 400 to 450 mV, 132
    #   beyond).
    # - sg13_hv_pmos, 250 to 350 mV: 69 to 75 mV/dec at ss_cold, 107 to 114
    #   at ff_hot; below 250 mV the 1/1 um finger's ss_cold slope rises to
    #   81 to 96 mV/dec (the leakage floor), from 350 mV ff_hot bends (113
    #   to 130 mV/dec from 350 to 450 mV), 50 mV earlier than the nmos.
    # Each range's top stays 2.2 n Vt or more below the fitted Vth (the
    # closest: the 1/2 um nmos at ff_hot, 97 mV), an inversion coefficient
    # under about 0.1, and the fits' worst residual is 2.1% (tests/fit.test
    # holds both). Vth is read near mid-range, where the fit is centred.
    variable sweeps {
        sg13_lv_pmos {
            polarity p
            vgs_v {0.14 0.15 0.16 0.17 0.18 0.19 0.20 0.21 0.22 0.23 0.24 0.25 0.26}
            vth_bias_v 0.2 slope_v 0.25 check_v {0.15 0.25} elr_top_v 1.2
        }
        sg13_hv_nmos {
            polarity n
            vgs_v {0.25 0.26 0.27 0.28 0.29 0.30 0.31 0.32 0.33 0.34 0.35 0.36 0.37 0.38 0.39 0.40}
            vth_bias_v 0.3 slope_v 0.35 check_v {0.27 0.38} elr_top_v 2.5
        }
        sg13_hv_pmos {
            polarity p
            vgs_v {0.25 0.26 0.27 0.28 0.29 0.30 0.31 0.32 0.33 0.34 0.35}
            vth_bias_v 0.3 slope_v 0.32 check_v {0.26 0.34} elr_top_v 2.5
        }
    }
    # The switch's bias: the rectifier's gates are driven from VDC, lowest
    # at the LDO's minimum of 1.6 V (the locked rows' lowest vdcf; a test
    # holds the two equal); 50 mV keeps the channel in deep triode, where
    # the chord resistance is within 4% of the slope at the origin.
    variable switch_bias {vgs_v 1.6 vds_v 0.05}
}

# The sweep record of DEVICE, or an error naming it.
proc ::towcap::fit::sweep {device} {
    variable sweeps
    if {![dict exists $sweeps $device]} {
        error "no fit sweep is written for device '$device'; sweeps exist for [dict keys $sweeps]"
    }
    return [dict get $sweeps $device]
}

# The PSP instance inside the kit's subcircuit, for operating-point probes:
# the kit names it N<device> in both cornerMOSlv and cornerMOShv
# (sg13g2_moslv_mod.lib, sg13g2_moshv_mod.lib).
proc ::towcap::fit::psp_name {device {inst xm1}} {
    return "n.$inst.n$device"
}

# A diode-connected device INST of NG fingers on node NODE, fed by source
# SRC from ground: its two lines. The drain current is -i(SRC) for either
# polarity: the PMOS has its source and bulk on NODE, the NMOS its gate and
# drain, so the source's current leaves its plus terminal.
proc ::towcap::fit::diode_lines {device src node inst w_um l_um ng v} {
    set size "w=${w_um}u l=${l_um}u ng=$ng m=1"
    if {[dict get [sweep $device] polarity] eq "p"} {
        set mos "$inst 0 0 $node $node $device $size"
    } else {
        set mos "$inst $node $node 0 0 $device $size"
    }
    return [list "$src $node 0 $v" $mos]
}

# One finger, diode-connected at Vgs = Vds; prints its current at each
# point and the model's threshold at the sweep's Vth bias.
proc ::towcap::fit::sweep_deck {device corner w_um l_um} {
    set s [sweep $device]
    set bias [dict get $s vth_bias_v]
    set lines [list "* subthreshold fit sweep: $device $w_um/$l_um um, one finger, diode-connected" \
        [::towcap::spice::corner_header $corner] \
        {*}[diode_lines $device vsd s xm1 $w_um $l_um 1 $bias] \
        ".control" "set num_threads=1" \
        "alter vsd dc = $bias" "op" \
        "let vth = abs(@[psp_name $device]\[vth\])" {echo "vth_v = $&vth"}]
    set k 0
    foreach v [dict get $s vgs_v] {
        lappend lines "alter vsd dc = $v" "op" "let id = -i(vsd)" "echo \"id_$k = \$&id\""
        incr k
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# One finger as a switch in deep triode: |Vgs| and |Vds| from switch_bias,
# bulk on source; prints the magnitude of its drain current.
proc ::towcap::fit::switch_deck {device corner w_um l_um} {
    variable switch_bias
    set vg [dict get $switch_bias vgs_v]
    set vd [dict get $switch_bias vds_v]
    set size "w=${w_um}u l=${l_um}u ng=1 m=1"
    if {[dict get [sweep $device] polarity] eq "p"} {
        # Source on the gate drive, gate at ground: the drain source sits
        # Vds below it and the current leaves the source supply.
        set bench [list "vs s 0 $vg" "vd d 0 [expr {$vg - $vd}]" "xm1 d 0 s s $device $size"]
        set meas "let id = -i(vs)"
    } else {
        set bench [list "vg g 0 $vg" "vd d 0 $vd" "xm1 d g 0 0 $device $size"]
        set meas "let id = -i(vd)"
    }
    set lines [list "* switch fit: $device $w_um/$l_um um, one finger, |Vgs| $vg V, |Vds| $vd V" \
        [::towcap::spice::corner_header $corner] {*}$bench \
        ".control" "set num_threads=1" "op" $meas {echo "id_a = $&id"} ".endc" ".end"]
    return [join $lines \n]
}

# The chord on-resistance in ohm from the current at |Vds|: a current that
# is not positive means the switch was driven with the wrong polarity.
proc ::towcap::fit::chord_ron {vds_v id_a} {
    foreach v [list $vds_v $id_a] {
        if {![::towcap::spice::finite $v]} {
            error "the switch figure '$v' is not a number"
        }
    }
    if {$vds_v <= 0} {
        error "the switch's |Vds| of $vds_v V is not positive"
    }
    if {$id_a <= 0} {
        error "the switch gave a current of $id_a A at $vds_v V, not positive"
    }
    return [expr {double($vds_v) / $id_a}]
}

# Least-squares line through (x, y): returns {slope intercept}.
proc ::towcap::fit::line {xs ys} {
    set n [llength $xs]
    if {$n < 2 || $n != [llength $ys]} {
        error "a line fit needs two or more points of equal count, not [llength $xs] and [llength $ys]"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set den [expr {$n * $sxx - $sx * $sx}]
    if {$den == 0} {
        error "a line fit through points of one x has no slope"
    }
    set slope [expr {($n * $sxy - $sx * $sy) / $den}]
    return [list $slope [expr {($sy - $slope * $sx) / $n}]]
}

# From currents at the sweep points and the model's Vth, the parameters of
# I = I0 W/L exp((V - Vth)/(n Vt)) (1 - exp(-V/Vt)) with Vds = Vgs = V.
proc ::towcap::fit::parameters {vgs_list id_list vth_v temp_c w_um l_um} {
    set vt [::towcap::subvt::thermal_voltage $temp_c]
    set ys [list]
    foreach v $vgs_list i $id_list {
        if {$i <= 0} {
            error "the sweep gave a current of $i A at $v V, not positive"
        }
        lappend ys [expr {log($i / (double($w_um) / $l_um * (1.0 - exp(-$v / $vt))))}]
    }
    lassign [line $vgs_list $ys] slope intercept
    if {$slope <= 0} {
        error "the sweep's current does not rise with Vgs (slope $slope)"
    }
    set n [expr {1.0 / ($slope * $vt)}]
    set i0 [expr {exp($intercept + $vth_v * $slope)}]
    set worst 0.0
    foreach v $vgs_list i $id_list {
        set model [expr {$i0 * double($w_um) / $l_um * exp(($v - $vth_v) / ($n * $vt)) * (1.0 - exp(-$v / $vt))}]
        set err [expr {abs($model / double($i) - 1.0) * 100.0}]
        if {$err > $worst} { set worst $err }
    }
    return [dict create temp_c $temp_c i0_a $i0 vth_v $vth_v n $n resid_pct $worst]
}

# Runs the sweep (and for a switch device the switch deck) at every corner
# and returns the fit entry of DEVICE.
proc ::towcap::fit::device {device w_um l_um corners rundir} {
    variable switch_bias
    ::towcap::subvt::check_finger $device "fit finger $w_um/$l_um um of $device" $w_um $l_um
    set points [dict get [sweep $device] vgs_v]
    set expect [list vth_v]
    for {set k 0} {$k < [llength $points]} {incr k} { lappend expect id_$k }
    set fitted [dict create]
    dict for {name corner} $corners {
        set deck [sweep_deck $device $corner $w_um $l_um]
        set f [::towcap::spice::run [file join $rundir fit_$name] fit $deck $expect]
        set ids [list]
        for {set k 0} {$k < [llength $points]} {incr k} { lappend ids [dict get $f id_$k] }
        set p [parameters $points $ids [dict get $f vth_v] [dict get $corner temp_c] $w_um $l_um]
        if {[::towcap::subvt::is_switch $device]} {
            set s [::towcap::spice::run [file join $rundir fit_$name] switch \
                [switch_deck $device $corner $w_um $l_um] {id_a}]
            dict set p ron_ohm [chord_ron [dict get $switch_bias vds_v] [dict get $s id_a]]
        }
        dict set fitted $name $p
    }
    return [dict create w_um $w_um l_um $l_um corners $fitted]
}

# The fit file's text: a header naming its generator and run, then `fit`.
proc ::towcap::fit::file_text {fit command} {
    variable switch_bias
    set ng [::towcap::spice::version]
    set lines [list \
        "# Generated by tool/fit.tcl ($command) on [clock format [clock seconds] -format %Y-%m-%d -gmt 1]." \
        "# Run: ngspice operating points of one diode-connected finger per device and" \
        "# finger, at every corner of signoff/towcap.limits.toml, and for the hv" \
        "# devices the on-resistance (ron_ohm) of one finger at |Vgs| [dict get $switch_bias vgs_v] V," \
        "# |Vds| [expr {round([dict get $switch_bias vds_v] * 1000)}] mV, with $ng and the kit ihp-sg13g2 under PDK_ROOT." \
        "# Do not edit: rerun the command. Read by tool/subvt.tcl." \
        "set fit \{"]
    dict for {device fingers} $fit {
        lappend lines "    $device \{"
        dict for {key entry} $fingers {
            lappend lines "        $key \{" \
                "            w_um [dict get $entry w_um] l_um [dict get $entry l_um]" \
                "            corners \{"
            dict for {name p} [dict get $entry corners] {
                set ron ""
                if {[dict exists $p ron_ohm]} {
                    set ron [format " ron_ohm %.6e" [dict get $p ron_ohm]]
                }
                lappend lines [format "                %-8s {temp_c %s i0_a %.6e vth_v %.6f n %.6f resid_pct %.3f%s}" \
                    $name [dict get $p temp_c] [dict get $p i0_a] [dict get $p vth_v] \
                    [dict get $p n] [dict get $p resid_pct] $ron]
            }
            lappend lines "            \}" "        \}"
        }
        lappend lines "    \}"
    }
    lappend lines "\}"
    return [join $lines \n]
}

# Fits every finger of DEVICES ({device {{w l} ...} ...}) and writes PATH
# only once every corner of every finger has succeeded. Every finger is
# checked against the kit's range (R3) before the first simulation, so a
# bad finger costs no run.
proc ::towcap::fit::write {devices corners rundir path command} {
    foreach {device fingers} $devices {
        sweep $device
        foreach finger $fingers {
            lassign $finger w_um l_um
            ::towcap::subvt::check_finger $device "fit finger $w_um/$l_um um of $device" $w_um $l_um
        }
    }
    set fit [dict create]
    foreach {device fingers} $devices {
        foreach finger $fingers {
            lassign $finger w_um l_um
            set key [::towcap::subvt::finger_key $w_um $l_um]
            dict set fit $device $key \
                [device $device $w_um $l_um $corners [file join $rundir $device $key]]
        }
    }
    set text [file_text $fit $command]
    file mkdir [file dirname $path]
    set fh [open $path.tmp w]
    puts $fh $text
    close $fh
    file rename -force $path.tmp $path
    return $fit
}

# Each fitted figure against a second simulation, at one corner, tightly
# enough to catch a factor of 2 or a swapped sign:
# - n: the log slope of the diode current, d ln I / dV = (gm + gds) / I from
#   the model's own derivatives at the sweep's slope_v, against the fitted
#   expression;
# - I0: the current of four fingers at the two check_v points against the
#   fit's prediction (the fit ran one finger), which also checks the W
#   scaling;
# - Vth: against the classic maximum-gm linear extrapolation at |Vds| =
#   50 mV, a different definition that lands within tens of mV;
# - ron (hv): four fingers' 1/gds at Vds = 0 from the model's derivatives
#   against subvt::on_resistance of four fingers from the 50 mV chord of
#   one: the definitions differ by 3 to 4% (Vds/2 against Vgs - Vth).
namespace eval ::towcap::fit {
    variable check_tolerances {slope_pct 10 current_pct 10 vth_pct 20 ron_pct 10}
}

# The check voltage V as whole mV, for figure names.
proc ::towcap::fit::mv {v} {
    return [expr {round($v * 1000.0)}]
}

proc ::towcap::fit::second_deck {device corner w_um l_um} {
    set s [sweep $device]
    set psp [psp_name $device]
    lassign [dict get $s check_v] v_lo v_hi
    set top [dict get $s elr_top_v]
    set lines [list "* second simulation of the subthreshold fit: $device $w_um/$l_um um" \
        [::towcap::spice::corner_header $corner] \
        {*}[diode_lines $device vsd s xm1 $w_um $l_um 1 [dict get $s slope_v]] \
        {*}[diode_lines $device vs4 s4 xm4 [expr {4 * $w_um}] $l_um 4 $v_lo]]
    # The maximum-gm extrapolation at |Vds| = 50 mV, gate swept over the
    # whole range in the direction that turns the device on.
    if {[dict get $s polarity] eq "p"} {
        lappend lines "vsl sl 0 $top" "vdl dl 0 [expr {$top - 0.05}]" \
            "xml dl gl sl sl $device w=${w_um}u l=${l_um}u ng=1 m=1" "vgl gl 0 $top"
        set elr [list "dc vgl $top 0 -0.005" "let idl = -i(vsl)" "let gm = -deriv(idl)"]
        set vth_expr "$top - vg_at - id_at / gmmax - 0.05 / 2"
    } else {
        lappend lines "vdl dl 0 0.05" \
            "xml dl gl 0 0 $device w=${w_um}u l=${l_um}u ng=1 m=1" "vgl gl 0 0"
        set elr [list "dc vgl 0 $top 0.005" "let idl = -i(vdl)" "let gm = deriv(idl)"]
        set vth_expr "vg_at - id_at / gmmax - 0.05 / 2"
    }
    lappend lines ".control" "set num_threads=1" "op" \
        "let id = -i(vsd)" \
        "let slope = (abs(@$psp\[gm\]) + abs(@$psp\[gds\])) / id" \
        {echo "slope_per_v = $&slope"} \
        "let i4a = -i(vs4)" "echo \"i4_[mv $v_lo]_a = \$&i4a\"" \
        "alter vs4 dc = $v_hi" "op" \
        "let i4b = -i(vs4)" "echo \"i4_[mv $v_hi]_a = \$&i4b\"" \
        {*}$elr \
        "meas dc gmmax max gm" \
        "meas dc vg_at when gm=gmmax*0.99999 rise=1" \
        "meas dc id_at find idl when gm=gmmax*0.99999 rise=1" \
        "let vth_elr = $vth_expr" \
        {echo "vth_elr_v = $&vth_elr"} \
        ".endc" ".end"
    return [join $lines \n]
}

# The second simulation of the subthreshold fit of one finger at one corner:
# runs the deck and compares. Returns the figures and a list of misses.
proc ::towcap::fit::second_simulation {fit device w_um l_um corner_name corner rundir} {
    lassign [dict get [sweep $device] check_v] v_lo v_hi
    set deck [second_deck $device $corner $w_um $l_um]
    set s [::towcap::spice::run [file join $rundir check_fit $device \
        [::towcap::subvt::finger_key $w_um $l_um] $corner_name] check $deck \
        [list slope_per_v i4_[mv $v_lo]_a i4_[mv $v_hi]_a vth_elr_v]]
    return [compare $fit $device $w_um $l_um $corner_name $s]
}

# The fitted figures of one finger against the second simulation's S
# (slope_per_v, i4_<mV>_a at both check points, vth_elr_v).
proc ::towcap::fit::compare {fit device w_um l_um corner_name s} {
    variable check_tolerances
    set sw [sweep $device]
    lassign [dict get $sw check_v] v_lo v_hi
    set v [dict get $sw slope_v]
    set p [::towcap::subvt::params $fit $device $corner_name $w_um $l_um]
    set vt [::towcap::subvt::thermal_voltage [dict get $p temp_c]]
    set slope_fit [expr {1.0 / ([dict get $p n] * $vt) + exp(-$v / $vt) / ($vt * (1.0 - exp(-$v / $vt)))}]
    set lo [mv $v_lo]
    set hi [mv $v_hi]
    set i_lo [::towcap::subvt::current $fit $device $corner_name $w_um $l_um 4 $v_lo $v_lo 0]
    set i_hi [::towcap::subvt::current $fit $device $corner_name $w_um $l_um 4 $v_hi $v_hi 0]
    set out [dict create \
        slope_fit_per_v $slope_fit slope_sim_per_v [dict get $s slope_per_v] \
        i4_${lo}_fit_a $i_lo i4_${lo}_sim_a [dict get $s i4_${lo}_a] \
        i4_${hi}_fit_a $i_hi i4_${hi}_sim_a [dict get $s i4_${hi}_a] \
        vth_fit_v [dict get $p vth_v] vth_elr_v [dict get $s vth_elr_v]]
    set what "$device [::towcap::subvt::finger_key $w_um $l_um] at $corner_name"
    set misses [list]
    foreach {fig fitv simv tol} [list \
            slope $slope_fit [dict get $s slope_per_v] [dict get $check_tolerances slope_pct] \
            "current at $lo mV" $i_lo [dict get $s i4_${lo}_a] [dict get $check_tolerances current_pct] \
            "current at $hi mV" $i_hi [dict get $s i4_${hi}_a] [dict get $check_tolerances current_pct] \
            vth [dict get $p vth_v] [dict get $s vth_elr_v] [dict get $check_tolerances vth_pct]] {
        set miss [judge "$what: $fig" $fitv $simv $tol]
        if {$miss ne ""} { lappend misses $miss }
    }
    dict set out misses $misses
    return $out
}

# Four fingers at the switch's |Vgs| and Vds = 0: the model's gds.
proc ::towcap::fit::switch_second_deck {device corner w_um l_um} {
    variable switch_bias
    set vg [dict get $switch_bias vgs_v]
    set size "w=[expr {4 * $w_um}]u l=${l_um}u ng=4 m=1"
    if {[dict get [sweep $device] polarity] eq "p"} {
        set bench [list "vs4 s4 0 $vg" "vd4 d4 0 $vg" "xm4 d4 0 s4 s4 $device $size"]
    } else {
        set bench [list "vg4 g4 0 $vg" "vd4 d4 0 0" "xm4 d4 g4 0 0 $device $size"]
    }
    set lines [list "* second simulation of the switch fit: $device, four fingers of $w_um/$l_um um" \
        [::towcap::spice::corner_header $corner] {*}$bench \
        ".control" "set num_threads=1" "op" \
        "let gds4 = abs(@[psp_name $device xm4]\[gds\])" {echo "gds4_s = $&gds4"} \
        ".endc" ".end"]
    return [join $lines \n]
}

proc ::towcap::fit::switch_second_simulation {fit device w_um l_um corner_name corner rundir} {
    set s [::towcap::spice::run [file join $rundir check_fit $device \
        [::towcap::subvt::finger_key $w_um $l_um] $corner_name] check_switch \
        [switch_second_deck $device $corner $w_um $l_um] {gds4_s}]
    return [switch_compare $fit $device $w_um $l_um $corner_name $s]
}

# The fitted on-resistance of four fingers against the second simulation's
# S (gds4_s): a conductance that is zero or not a number is a miss.
proc ::towcap::fit::switch_compare {fit device w_um l_um corner_name s} {
    variable check_tolerances
    set r_fit [::towcap::subvt::on_resistance $fit $device $corner_name $w_um $l_um 4]
    set g [dict get $s gds4_s]
    set what "$device [::towcap::subvt::finger_key $w_um $l_um] at $corner_name: on-resistance of 4 fingers"
    if {![::towcap::spice::finite $g] || $g <= 0} {
        # An off switch or a failed probe: no resistance to compare.
        set r_sim $g
        set miss "$what: the second simulation's gds '$g' S is not a positive number"
    } else {
        set r_sim [expr {1.0 / $g}]
        set miss [judge $what $r_fit $r_sim [dict get $check_tolerances ron_pct]]
    }
    return [dict create ron4_fit_ohm $r_fit ron4_sim_ohm $r_sim \
        misses [expr {$miss eq "" ? {} : [list $miss]}]]
}

# One fitted figure against its second simulation: "" within TOL_PCT, else
# a sentence. A second value that is zero or not a number is a miss too.
proc ::towcap::fit::judge {what fitv simv tol_pct} {
    foreach v [list $fitv $simv] {
        if {![::towcap::spice::finite $v]} {
            return "$what: '$v' is not a number"
        }
    }
    if {$simv == 0} {
        return "$what: the second simulation gave zero"
    }
    set err [expr {abs(double($fitv) / $simv - 1.0) * 100.0}]
    if {$err <= $tol_pct} { return "" }
    return "$what fitted $fitv, second simulation $simv ([format %.2f $err]% > $tol_pct%)"
}
