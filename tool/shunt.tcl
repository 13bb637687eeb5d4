# The shunt clamp tc_shunt (architecture section 1; section 3, step 2): one
# sg13_hv_pmos from VDC to VSS, gate on VPRO. The sizing:
# - the rectifier's delivered current as a line through the study's two
#   held points (1.6 and 2.5 V), scaled to the sized Cin, gives per corner
#   the zero-load VDC without the shunt (where the line reaches zero), the
#   surplus at 3.6 V, and VDC with the 30 and 34 uA sinks;
# - an ngspice DC sweep of the shunt at every corner gives the VSG it needs
#   to sink that corner's surplus (the clamp) and the VSG at which it draws
#   its leakage share, 15 nA (off);
# - per corner, VPRO must lie in a window: at most 3.6 V less a margin less
#   the clamp VSG, at least VDC at 30 uA (ripple peak) less the off VSG.
#   The corner with the highest clamp VSG bounds VPRO from above (design
#   review R6); the fingers are chosen for the widest worst-case window.
# tc_bias (tool/bias.tcl) must put VPRO in that window at every corner; the
# fe bench judges the result.

namespace eval ::towcap::shunt {
    variable finger {device sg13_hv_pmos instance MSH w_um 10.0 l_um 1.0}
    # Candidate finger counts; of those whose worst-case window is within
    # tie_v of the widest, the fewest fingers: every finger adds gate
    # capacitance that VPRO must drive while VDC rises (design review R17).
    variable candidates {5 10 20 40}
    variable tie_v 0.010
    variable setting {
        vdc_max_v 3.6 margin_v 0.05 ioff_a 15e-9 iload_a 30e-6 imin_a 34e-6
        vdc_min_v 1.6 vdc_points {1.6 2.5} cdc_units 74 cdc_w_um 30.0 cdc_l_um 30.0
    }
}

# The shunt's sizes: {device instance w_um l_um ng}, its finger checked
# against the kit's range (design review R3).
proc ::towcap::shunt::sizes {ng} {
    variable finger
    if {![string is integer -strict $ng] || $ng < 1} {
        error "the shunt's finger count '$ng' is not a positive whole number"
    }
    ::towcap::subvt::check_finger [dict get $finger device] [dict get $finger instance] \
        [dict get $finger w_um] [dict get $finger l_um]
    return [dict merge $finger [dict create ng $ng]]
}

# The delivered current in A at VDC_V as the line through the study's two
# held points, scaled from the study's Cin to the sized one. ROW is the
# chosen study row at the corner; SCALE is the sized over the study's Cin.
proc ::towcap::shunt::line_a {row scale vdc_v} {
    variable setting
    lassign [dict get $setting vdc_points] v1 v2
    foreach key {idc_low_ua idc_high_ua} {
        if {![dict exists $row $key] || ![string is double -strict [dict get $row $key]]} {
            error "the study row has no number '$key' to draw the rectifier's line"
        }
    }
    set i1 [expr {[dict get $row idc_low_ua] * 1e-6 * $scale}]
    set i2 [expr {[dict get $row idc_high_ua] * 1e-6 * $scale}]
    if {$i2 >= $i1 || $i2 <= 0} {
        error "the study row's currents ($i1 A at $v1 V, $i2 A at $v2 V) do not fall with VDC: no line to size the shunt with"
    }
    return [expr {$i1 + ($vdc_v - $v1) * ($i2 - $i1) / ($v2 - $v1)}]
}

# The VDC in V at which the line delivers I_A.
proc ::towcap::shunt::line_vdc {row scale i_a} {
    variable setting
    lassign [dict get $setting vdc_points] v1 v2
    set a1 [line_a $row $scale $v1]
    set a2 [line_a $row $scale $v2]
    return [expr {$v1 + ($i_a - $a1) * ($v2 - $v1) / ($a2 - $a1)}]
}

# Per corner: zero-load VDC without the shunt, surplus at 3.6 V, VDC with
# the 30 and 34 uA sinks and the ripple on CDC. ROWS are the study's rows
# (rect::load_record), FRONT what rect::size returned.
# The sized Cin over the study's, by which the study's currents scale;
# FRONT is what rect::size returned.
proc ::towcap::shunt::cin_scale {front} {
    set study_units [lindex $::towcap::rect::study_cin 2]
    return [expr {double([dict get $front cin units]) / $study_units}]
}

proc ::towcap::shunt::rectifier_points {corners rows front} {
    variable setting
    set out [dict create]
    set scale [cin_scale $front]
    dict for {name corner} $corners {
        set row [::towcap::rect::chosen_row $rows $name]
        set cdc [::towcap::rect::cmim_farad [dict get $corner cap] [dict get $setting cdc_w_um] \
            [dict get $setting cdc_l_um] [dict get $setting cdc_units]]
        set f [dict get $::towcap::rect::setting f_hz]
        set r30 [::towcap::rect::ripple_v [dict get $setting iload_a] $f $cdc]
        set r34 [::towcap::rect::ripple_v [dict get $setting imin_a] $f $cdc]
        dict set out $name [dict create \
            vdc_open_v [line_vdc $row $scale 0.0] \
            surplus_a [line_a $row $scale [dict get $setting vdc_max_v]] \
            vdc30_peak_v [expr {[line_vdc $row $scale [dict get $setting iload_a]] + $r30 / 2.0}] \
            vdc34_trough_v [expr {[line_vdc $row $scale [dict get $setting imin_a]] - $r34 / 2.0}]]
    }
    return $out
}

# The deck of the shunt's DC sweep at one corner: VSG from 0 to 1.5 V with
# VDS at 3 V, printing VSG where the drain current crosses each current of
# CURRENTS (names vsg_<k>, k their index).
proc ::towcap::shunt::sweep_deck {corner sizes currents} {
    set w [expr {[dict get $sizes w_um] * [dict get $sizes ng]}]
    set lines [list "* tc_shunt VSG sweep (generated by tool/shunt.tcl)" \
        [::towcap::spice::corner_header $corner] \
        "vs s 0 3.0" "vg g 0 3.0" "vd d 0 0" \
        "xsh d g s s [dict get $sizes device] w=${w}u l=[dict get $sizes l_um]u ng=[dict get $sizes ng]" \
        ".control" "set num_threads=1" "dc vg 3.0 1.5 -0.001" "let id = i(vd)" "let vsg = 3.0 - v(g)"]
    set k 0
    foreach i $currents {
        lappend lines "meas dc vsg_$k find vsg when id=$i cross=1" "echo \"vsg_$k = \$&vsg_$k\""
        incr k
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Runs the sweep of NG fingers at every corner: per corner {on_v off_v} the
# VSG at that corner's surplus and at the off current.
proc ::towcap::shunt::sweep {corners points ng rundir jobs} {
    variable setting
    set runs [list]
    set sizes [sizes $ng]
    dict for {name corner} $corners {
        set cur [list [dict get $points $name surplus_a] [dict get $setting ioff_a]]
        lappend runs [list [file join $rundir shunt_$ng] ${name} [sweep_deck $corner $sizes $cur] {vsg_0 vsg_1}]
    }
    set res [::towcap::spice::run_parallel $runs $jobs]
    set out [dict create]
    set i 0
    foreach name [dict keys $corners] {
        lassign [lindex $res $i] status r
        if {$status ne "ok"} {
            error "the shunt sweep of $ng fingers at $name failed: $r"
        }
        dict set out $name [dict create on_v [dict get $r vsg_0] off_v [dict get $r vsg_1]]
        incr i
    }
    return $out
}

# The VPRO window per corner from the rectifier's points and a sweep, and
# the corner with the highest clamp VSG (R6). Returns {corners {name
# {vpro_min_v vpro_max_v slack_v}} clamp_corner NAME worst_slack_v X}.
proc ::towcap::shunt::window {points sweep} {
    variable setting
    set per [dict create]
    set clamp_corner ""
    set clamp_vsg -1.0
    set worst ""
    dict for {name s} $sweep {
        if {![dict exists $points $name]} {
            error "the shunt sweep has corner $name that the rectifier's points lack"
        }
        foreach k {on_v off_v} {
            set v [dict get $s $k]
            if {![string is double -strict $v] || $v <= 0} {
                error "the shunt sweep at $name has $k '$v', not a positive voltage"
            }
        }
        set p [dict get $points $name]
        set hi [expr {[dict get $setting vdc_max_v] - [dict get $setting margin_v] - [dict get $s on_v]}]
        set lo [expr {[dict get $p vdc30_peak_v] - [dict get $s off_v]}]
        dict set per $name [dict create vpro_min_v $lo vpro_max_v $hi slack_v [expr {$hi - $lo}]]
        if {[dict get $s on_v] > $clamp_vsg} {
            set clamp_vsg [dict get $s on_v]
            set clamp_corner $name
        }
        if {$worst eq "" || $hi - $lo < $worst} { set worst [expr {$hi - $lo}] }
    }
    if {![dict size $per]} {
        error "the shunt sweep holds no corner"
    }
    return [dict create corners $per clamp_corner $clamp_corner clamp_vsg_v $clamp_vsg \
        vpro_max_v [expr {[dict get $setting vdc_max_v] - [dict get $setting margin_v] - $clamp_vsg}] \
        worst_slack_v $worst]
}

# Of WINDOWS (ng -> window), the fewest fingers whose worst-case window is
# within tie_v of the widest.
proc ::towcap::shunt::choose {windows} {
    variable tie_v
    if {![dict size $windows]} {
        error "no shunt candidate to choose from"
    }
    set widest ""
    dict for {ng w} $windows {
        set s [dict get $w worst_slack_v]
        if {$widest eq "" || $s > $widest} { set widest $s }
    }
    foreach ng [lsort -integer [dict keys $windows]] {
        if {[dict get $windows $ng worst_slack_v] >= $widest - $tie_v} {
            return $ng
        }
    }
}

# The clamp VDC predicted at CORNER for VPRO_V: VPRO plus the VSG that
# sinks the surplus (the sweep's on_v).
proc ::towcap::shunt::clamp_v {sweep corner vpro_v} {
    if {![dict exists $sweep $corner on_v]} {
        error "the shunt sweep has no corner '$corner'"
    }
    return [expr {$vpro_v + [dict get $sweep $corner on_v]}]
}

# CDC's check against the ripple budget: VDC's trough with the 34 uA sink
# at or above 1.6 V at every corner. Returns {ok 0|1 worst_corner X
# worst_trough_v Y}.
proc ::towcap::shunt::cdc_check {points} {
    variable setting
    set worst ""
    set wv ""
    dict for {name p} $points {
        set t [dict get $p vdc34_trough_v]
        if {$wv eq "" || $t < $wv} { set wv $t; set worst $name }
    }
    return [dict create ok [expr {$wv >= [dict get $setting vdc_min_v]}] worst_corner $worst worst_trough_v $wv]
}
