# Sizes the cells from the specification at the worst corner of each figure.
# For now the feedback divider tc_div (architecture section 3, step 3): six
# diode-connected sg13_lv_pmos from VSENSE to VSS, tap at 2/6, each unit in
# its own n-well with the bulk on its own source, so the subthreshold model
# needs no body term (design review R5).

namespace eval ::towcap::size {
    # The divider's candidate fingers: 1 um wide, 2 to 6 um long. Lengths of
    # 2 um and more keep drain-induced lowering small at 200 mV a unit, and
    # give each device (two units) 4 um2 of gate or more, so the tap's
    # mismatch stays well inside its 2% share (checked against the kit's
    # Pelgrom coefficient in divider_mismatch). The sizing takes the finger
    # and count that carry the most current inside the budget: the divider
    # is the LDO's only path from VSENSE down, and more current is faster.
    variable divider {
        device sg13_lv_pmos
        instances {M1 M2 M3 M4 M5 M6}
        below_tap 2
        finger_w_um 1.0
        lengths_um {2.0 2.5 3.0 3.5 4.0 5.0 6.0}
        units 2
        vsense_v 1.2
        current_margin 1.2
        samples 40
        sample_sigmas 4.0
    }
    # Where the divider's budget and mismatch share are written (own rows).
    variable current_row div_current
    variable mc_row div_tap_mc
}

proc ::towcap::size::divider_design {} {
    variable divider
    return $divider
}

# The fingers each device kind is fitted at: {device {{w_um l_um} ...}},
# the divider's candidates and the rectifier's fingers (tool/rect.tcl),
# each finger once (the same key in both lists is fitted once).
proc ::towcap::size::fit_fingers {} {
    variable divider
    set merged [dict create]
    set seen [dict create]
    set lv [list]
    foreach l [dict get $divider lengths_um] {
        lappend lv [list [dict get $divider finger_w_um] $l]
    }
    foreach {device fingers} [list [dict get $divider device] $lv {*}[::towcap::rect::fit_fingers]] {
        foreach f $fingers {
            # R3 before anything else reads the sizes.
            lassign $f w_um l_um
            ::towcap::subvt::check_finger $device "fit finger $w_um/$l_um um of $device" $w_um $l_um
            set key [::towcap::subvt::finger_key $w_um $l_um]
            if {[dict exists $seen $device $key]} { continue }
            dict set seen $device $key 1
            dict lappend merged $device [list $w_um $l_um]
        }
    }
    return $merged
}

# Current in A of one divider device (all its fingers) at VSENSE/6 a unit.
proc ::towcap::size::unit_current {fit corner_name d l_um ng} {
    set v [expr {double([dict get $d vsense_v]) / [llength [dict get $d instances]]}]
    set nf [expr {$ng * [dict get $d units]}]
    return [::towcap::subvt::current $fit [dict get $d device] $corner_name \
        [dict get $d finger_w_um] $l_um $nf $v $v 0]
}

# Of the fitted lengths and finger counts, the one whose current at its
# worst corner is the highest inside the budget divided by the margin.
# Returns {l_um ng worst_corner worst_a}.
proc ::towcap::size::divider_fingers {fit corners budget_na} {
    variable divider
    set d $divider
    set limit_a [expr {double($budget_na) * 1e-9 / [dict get $d current_margin]}]
    set best ""
    set best_a 0.0
    foreach l [dict get $d lengths_um] {
        for {set ng 1} {$ng <= 16} {incr ng} {
            set peak 0.0
            set at ""
            dict for {name corner} $corners {
                set i [unit_current $fit $name $d $l $ng]
                if {$i > $peak} { set peak $i; set at $name }
            }
            if {$peak > $limit_a} { break }
            if {$peak > $best_a} {
                set best_a $peak
                set best [list $l $ng $at $peak]
            }
        }
    }
    if {$best eq ""} {
        error "no fitted divider finger ([dict get $d finger_w_um] um wide, [dict get $d lengths_um] um long) stays inside $budget_na nA / [dict get $d current_margin] at its worst corner: fit longer fingers"
    }
    return $best
}

# The kit's Pelgrom coefficient for the threshold of DEVICE, in V um, read
# from the mismatch library of its oxide so that a new kit release is
# followed; LIBRARY, a path, reads another file in its place.
proc ::towcap::size::pelgrom_vt {device {library ""}} {
    if {![regexp {^sg13_(lv|hv)_[np]mos$} $device -> oxide]} {
        error "device '$device' is none of the kit's lv or hv MOS, which have a Pelgrom coefficient"
    }
    if {$library eq ""} {
        set where sg13g2_mos${oxide}_mismatch.lib
        set text [::towcap::spice::kit_model_text $where "mismatch library"]
    } else {
        set where $library
        set text [::towcap::spice::read_text $library "mismatch library"]
    }
    set key [string map {sg13_ sg13g2_} $device]_delvto_mm
    if {![regexp -line "^\\.param\\s+$key\\s*=\\s*(\\S+)" $text -> v]} {
        error "the mismatch library $where has no parameter $key"
    }
    if {![::towcap::spice::finite $v] || $v <= 0} {
        error "the mismatch library $where gives $key = '$v', not a positive number"
    }
    return [expr {double($v)}]
}

# Standard deviation of the tap ratio in percent from threshold mismatch:
# with equal currents the tap moves by (2/3)(dV5 + dV6) - (1/3)(dV1..dV4),
# so sigma_tap = sqrt(12/9) sigma_vt for two units below a tap of six.
proc ::towcap::size::divider_mismatch {l_um ng} {
    variable divider
    set d $divider
    set avt [pelgrom_vt [dict get $d device]]
    set area [expr {[dict get $d finger_w_um] * $l_um * $ng * [dict get $d units]}]
    set sigma_vt [expr {$avt / sqrt($area)}]
    set n [llength [dict get $d instances]]
    set b [dict get $d below_tap]
    set a [expr {$n - $b}]
    # Coefficients: each unit below the tap weighs a/n, each above b/n.
    set var [expr {$b * pow(double($a) / $n, 2) + $a * pow(double($b) / $n, 2)}]
    set sigma_tap_v [expr {sqrt($var) * $sigma_vt}]
    set tap_v [expr {double([dict get $d vsense_v]) * $b / $n}]
    return [expr {$sigma_tap_v / $tap_v * 100.0}]
}

# Solves the stack with the bottom unit (last instance) carrying K times the
# fingers and the rest as sized, for the VSENSE that holds the tap at its
# nominal voltage: the VREG an LDO would settle to with that fault (design
# review R9). Returns VREG in V.
proc ::towcap::size::vreg_with_bottom_scaled {fit corner_name l ng k} {
    variable divider
    set d $divider
    set dev [dict get $d device]
    set w [dict get $d finger_w_um]
    set nf [expr {$ng * [dict get $d units]}]
    set n [llength [dict get $d instances]]
    set b [dict get $d below_tap]
    set tap_v [expr {double([dict get $d vsense_v]) * $b / $n}]
    # Tap = (b-1) normal units + the scaled bottom unit; bisect on log current.
    set lo -80.0
    set hi -5.0
    for {set i 0} {$i < 100} {incr i} {
        set mid [expr {0.5 * ($lo + $hi)}]
        set cur [expr {exp($mid)}]
        set v_norm [::towcap::subvt::diode_vgs $fit $dev $corner_name $w $l $nf $cur]
        set v_bot [::towcap::subvt::diode_vgs $fit $dev $corner_name $w $l [expr {$nf * $k}] $cur]
        set tap [expr {($b - 1) * $v_norm + $v_bot}]
        if {$tap < $tap_v} { set lo $mid } else { set hi $mid }
    }
    set cur [expr {exp(0.5 * ($lo + $hi))}]
    set v_norm [::towcap::subvt::diode_vgs $fit $dev $corner_name $w $l $nf $cur]
    set v_bot [::towcap::subvt::diode_vgs $fit $dev $corner_name $w $l [expr {$nf * $k}] $cur]
    return [expr {($n - 1) * $v_norm + $v_bot}]
}

# The finger width of each device, instance -> um. The tap is the ratio of
# unit counts only while every device has the one sized finger; the views
# take this record, so that a device of another width reaches the
# schematic, the sizes file and the layout alike.
proc ::towcap::size::device_widths {d} {
    set out [dict create]
    foreach inst [dict get $d instances] {
        dict set out $inst [dict get $d finger_w_um]
    }
    return $out
}

# Sizes the divider. Returns a dict: the sizes the views take, and the
# predictions per corner (current in nA, tap in V, the R9 shift in mV).
proc ::towcap::size::divider {fit corners budget_na mc_limit_pct} {
    variable divider
    set d $divider
    lassign [divider_fingers $fit $corners $budget_na] l ng worst
    set device_w [device_widths $d]
    dict for {inst w} $device_w {
        ::towcap::subvt::check_finger [dict get $d device] $inst $w $l
    }
    set sigma_pct [divider_mismatch $l $ng]
    set allowed [expr {double($mc_limit_pct) / [dict get $d sample_sigmas]}]
    if {$sigma_pct > $allowed} {
        error "divider tap mismatch sigma [format %.3f $sigma_pct]% exceeds $mc_limit_pct% / [dict get $d sample_sigmas] sigmas: widen the finger's gate area"
    }
    set n [llength [dict get $d instances]]
    set preds [dict create]
    dict for {name corner} $corners {
        set i [unit_current $fit $name $d $l $ng]
        set vreg8 [vreg_with_bottom_scaled $fit $name $l $ng 8]
        dict set preds $name [dict create \
            idiv_na [expr {$i * 1e9}] \
            vtap_v [expr {[dict get $d vsense_v] * [dict get $d below_tap] / double($n)}] \
            vreg_shift_x8_mv [expr {($vreg8 - [dict get $d vsense_v]) * 1000.0}]]
    }
    return [dict create \
        device [dict get $d device] instances [dict get $d instances] \
        w_um [dict get $d finger_w_um] device_w_um $device_w l_um $l \
        ng $ng units [dict get $d units] worst_corner $worst \
        sigma_tap_pct $sigma_pct vsense_v [dict get $d vsense_v] \
        predictions $preds]
}
