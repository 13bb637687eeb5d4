# tc_creg: the LDO's output capacitor, cap_cmim units over hv MOS capacitors

namespace eval ::towcap::creg {
    # MIM units in the cell
    variable units 36
    variable ports {VREG VSS}

    # One unit in tool/ldo.tcl's group form: the MIM, and under it the hv
    # NMOS capacitor's fingers in finger_rows x finger_columns, its gate on
    # the MIM's top plate and drain, source and body on the bottom plate.
    # Three rows and three columns fill the 30.6 um MIM pitch: 9.31 um of
    # gate between two 0.34 um diffusion ends leaves Act.b (0.21 um) to the
    # next finger, and 8.99 um of width leaves a row its p+ tap, 0.43 um
    # from the tap to the gate (pSD.j1 + pSD.c1) and the gate contact row.
    variable unit {
        CMIM {cap cap_cmim VREG VSS 30 30 1}
        MCAP {mos sg13_hv_nmos VSS VREG VSS VSS 8.99 9.31 9 1}
    }
    variable finger_rows 3
    variable finger_columns 3

    # cap_cmim as the kit's model computes it (capacitors_mod.lib, cmim_core
    # with cornerCAP.lib's cap_carea): CJ w l + 2 CJSW (w + l), times
    # 1 + TC1 dT + TC2 dT^2 from 27 C; the corner scales CJ alone.
    variable mim_cj_ff_um2 1.5
    variable mim_cjsw_ff_um 4.0e-8
    variable mim_tc1 3.6e-6
    variable mim_tc2 2.0e-9
    variable cap_scale {typ 1.0 bcs 0.9 wcs 1.1}

    # One finger's capacitance against VREG, fF, channel at 0, by
    # docs/probes/moscap_cv.sp (AC at each DC point) at tt and ss_cold.
    variable cv_table {
        w_um 8.99 l_um 9.31
        corners {
            tt {temp_c 27 cap typ c_ff {
                0.0 117.382 0.1 112.73 0.2 108.716 0.3 105.487 0.4 107.915
                0.5 161.503 0.6 260.134 0.7 306.799 0.8 327.377 0.9 338.463
                1.0 345.391 1.1 350.169 1.2 353.694 1.3 356.421}}
            ss_cold {temp_c -40 cap bcs c_ff {
                0.0 113.426 0.1 109.267 0.2 105.621 0.3 102.364 0.4 99.4918
                0.5 99.0031 0.6 150.457 0.7 267.433 0.8 309.735 0.9 326.15
                1.0 334.631 1.1 339.85 1.2 343.428 1.3 346.063}}
        }
    }
}

# The cell of COUNT units (the namespace's units unless given), checked:
# every group in the kit's range, only cap_cmim and hv MOS, the MOS gate on
# the MIM's top plate and all else on its bottom plate. Returns a dict of
# units, finger_rows, finger_columns and groups (tool/ldo.tcl's checked form,
# the MIM with m = units and the MOS with ng = all fingers).
proc ::towcap::creg::design {{count ""}} {
    variable units
    variable unit
    variable finger_rows
    variable finger_columns
    if {$count eq ""} { set count $units }
    if {![string is integer -strict $count] || $count < 1} {
        error "tc_creg's unit count '$count' is not a positive integer"
    }
    foreach {what v} [list finger_rows $finger_rows finger_columns $finger_columns] {
        if {![string is integer -strict $v] || $v < 1} {
            error "tc_creg's $what '$v' is not a positive integer"
        }
    }
    set one [::towcap::ldo::check_design tc_creg $unit]
    set mim [Only $one cap]
    set mos [Only $one mos]
    set c [dict get $one $mim]
    set m [dict get $one $mos]
    if {[dict get $c device] ne "cap_cmim" || [dict get $c units] != 1} {
        error "tc_creg's group $mim is not one cap_cmim unit"
    }
    if {![string match sg13_hv_* [dict get $m device]]} {
        error "tc_creg's group $mos is a [dict get $m device]; only hv devices hold VREG (their gates do not leak)"
    }
    set top [dict get $c p]
    set bottom [dict get $c m]
    if {[dict get $m g] ne $top || [lsort -unique [list [dict get $m d] [dict get $m s] [dict get $m b]]] ne $bottom} {
        error "tc_creg's group $mos must have its gate on $top and its drain, source and body on $bottom"
    }
    set per_unit [expr {$finger_rows * $finger_columns}]
    if {[dict get $m ng] != $per_unit || [dict get $m nser] != 1} {
        error "tc_creg's group $mos has [dict get $m ng] fingers a unit in [dict get $m nser] in series; the unit holds $finger_rows x $finger_columns in parallel"
    }
    dict set one $mim units $count
    dict set one $mos ng [expr {$count * $per_unit}]
    return [dict create units $count finger_rows $finger_rows finger_columns $finger_columns groups $one]
}

# The one group of KIND (cap or mos) in a checked unit.
proc ::towcap::creg::Only {groups kind} {
    set names [dict keys [dict filter $groups script {name g} { expr {[dict get $g kind] eq $kind} }]]
    if {[llength $names] != 1} {
        error "tc_creg's unit holds [llength $names] groups of kind $kind, not one"
    }
    return [lindex $names 0]
}

# build/sizes.tcl's lines of tc_creg.
proc ::towcap::creg::sizes_lines {design} {
    set lines [::towcap::ldo::sizes_lines tc_creg [dict get $design groups]]
    lappend lines "dict set sizes tc_creg finger_rows [dict get $design finger_rows]"
    lappend lines "dict set sizes tc_creg finger_columns [dict get $design finger_columns]"
    return $lines
}

proc ::towcap::creg::schematic_text {design command} {
    variable ports
    set mos [Only [dict get $design groups] mos]
    set mim [Only [dict get $design groups] cap]
    set lines [::towcap::ldo::Header $ports [list \
        "tc_creg: CREG (tool/creg.tcl). Generated by $command: do not edit, change tool/creg.tcl." \
        "[dict get $design units] units of $mim over the hv MOS capacitor $mos, [dict get $design finger_rows] x [dict get $design finger_columns] fingers a unit."]]
    set x 0
    dict for {name dev} [dict get $design groups] {
        lappend lines [::towcap::ldo::SchDevice $name $dev $x 0]
        incr x 200
    }
    return [join $lines \n]
}

# The symbol, through tool/ldo.tcl's writer, which takes the pins from
# its own table; tc_ldo places tc_creg by the same table.
proc ::towcap::creg::symbol_text {} {
    variable ports
    dict set ::towcap::ldo::symbol_pins tc_creg $ports
    return [::towcap::ldo::symbol_text tc_creg]
}

# Writes xschem/tc_creg.sch and .sym into DIR.
proc ::towcap::creg::write_views {dir command} {
    set sym [symbol_text]
    set sch [schematic_text [design] $command]
    ::towcap::ldo::WriteFile [file join $dir tc_creg.sym] $sym
    ::towcap::ldo::WriteFile [file join $dir tc_creg.sch] $sch
}

# --- the predicted capacitance ----------------------------------------------

# The table's corner CORNER, or an error naming it.
proc ::towcap::creg::TableCorner {corner} {
    variable cv_table
    if {![dict exists $cv_table corners $corner]} {
        error "the C-V table has no corner '$corner'; it holds [dict keys [dict get $cv_table corners]]"
    }
    return [dict get $cv_table corners $corner]
}

# One unit's MIM at CORNER, fF.
proc ::towcap::creg::mim_ff {design corner} {
    variable mim_cj_ff_um2
    variable mim_cjsw_ff_um
    variable mim_tc1
    variable mim_tc2
    variable cap_scale
    set c [dict get $design groups [Only [dict get $design groups] cap]]
    set t [TableCorner $corner]
    set w [dict get $c w_um]
    set l [dict get $c l_um]
    set dt [expr {[dict get $t temp_c] - 27.0}]
    set cj [expr {$mim_cj_ff_um2 * [dict get $cap_scale [dict get $t cap]]}]
    return [expr {($cj * $w * $l + 2.0 * $mim_cjsw_ff_um * ($w + $l)) * (1.0 + $mim_tc1 * $dt + $mim_tc2 * $dt * $dt)}]
}

# One finger at VREG_V and CORNER, fF, interpolated in the table; the
# design's finger must be the table's.
proc ::towcap::creg::finger_ff {design vreg_v corner} {
    variable cv_table
    set m [dict get $design groups [Only [dict get $design groups] mos]]
    if {abs([dict get $m w_um] - [dict get $cv_table w_um]) > 1e-6 \
            || abs([dict get $m l_um] - [dict get $cv_table l_um]) > 1e-6} {
        error "the C-V table holds a [dict get $cv_table w_um] x [dict get $cv_table l_um] um finger, the design a [dict get $m w_um] x [dict get $m l_um] um one: run docs/probes/moscap_cv.sp at its size"
    }
    set pts [dict get [TableCorner $corner] c_ff]
    set v0 [lindex $pts 0]
    set v1 [lindex $pts end-1]
    if {![string is double -strict $vreg_v] || $vreg_v < $v0 || $vreg_v > $v1} {
        error "VREG '$vreg_v' V is outside the C-V table's $v0 to $v1 V"
    }
    foreach {va ca} [lrange $pts 0 end-2] {vb cb} [lrange $pts 2 end] {
        if {$vreg_v <= $vb + 1e-12} {
            return [expr {$ca + ($cb - $ca) * ($vreg_v - $va) / ($vb - $va)}]
        }
    }
}

# The cell's capacitance at VREG_V and CORNER (tt or ss_cold): a dict of
# mim_pf, mos_pf and total_pf.
proc ::towcap::creg::capacitance_pf {design vreg_v {corner tt}} {
    set m [dict get $design groups [Only [dict get $design groups] mos]]
    set mim [expr {[dict get $design units] * [mim_ff $design $corner] / 1000.0}]
    set mos [expr {[dict get $m ng] * [finger_ff $design $vreg_v $corner] / 1000.0}]
    return [dict create mim_pf $mim mos_pf $mos total_pf [expr {$mim + $mos}]]
}
