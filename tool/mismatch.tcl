# The LDO's VREG spread from the kit's Pelgrom coefficients.

namespace eval ::towcap::mismatch {
    # The amplifier's matched devices, by tool/ldo.tcl's names
    variable pair_sides {{MP1A MP1B} {MP2A MP2B}}
    variable mirror {MN1 MN2}
    # The rows whose points are predicted, and their corner
    variable rows {vreg_dc_mc_low vreg_dc_mc_high}
    variable corner tt
    variable sweep_step_v 0.2
    variable target_mv 15.0
    # The netlists of a tc_ldo run, each with the subcircuit of its name
    variable cells {tc_ldo tc_ea tc_div tc_creg}
}

# --- the devices and their coefficients ----------------------------------

# Device name -> A_VT in V um, from the kit's mismatch libraries.
proc ::towcap::mismatch::coefficients {devices} {
    set out [dict create]
    foreach device [lsort -unique $devices] {
        dict set out $device [::towcap::size::pelgrom_vt $device]
    }
    return $out
}

# One side of a matched pair, NAMES from GROUPS (ldo::ea_groups): its
# device and its gate area in um2, the sum over its devices.
proc ::towcap::mismatch::side {groups names} {
    set device ""
    set area 0.0
    foreach name $names {
        if {![dict exists $groups $name]} {
            error "tc_ea has no device $name, which the offset prediction reads"
        }
        set g [dict get $groups $name]
        if {[dict get $g kind] ne "mos"} {
            error "tc_ea's $name is not a MOS device"
        }
        # A series chain has no single Pelgrom area.
        if {[dict get $g nser] != 1} {
            error "tc_ea's $name is a chain of [dict get $g nser] in series, not one device"
        }
        if {$device ne "" && [dict get $g device] ne $device} {
            error "tc_ea's side {$names} mixes $device and [dict get $g device]"
        }
        set device [dict get $g device]
        set area [expr {$area + [dict get $g w_um] * [dict get $g ng] * [dict get $g l_um]}]
    }
    return [dict create names $names device $device area_um2 $area]
}

# The pair's two sides and the mirror's two devices from GROUPS.
proc ::towcap::mismatch::matched {groups} {
    variable pair_sides
    variable mirror
    set sides [lmap names $pair_sides { side $groups $names }]
    set halves [lmap name $mirror { side $groups [list $name] }]
    foreach two [list $sides $halves] {
        lassign $two a b
        if {[dict get $a device] ne [dict get $b device]} {
            error "tc_ea's {[dict get $a names]} are [dict get $a device] and {[dict get $b names]} [dict get $b device]: not a matched pair"
        }
    }
    return [dict create pair $sides mirror $halves]
}

# --- the offset -----------------------------------------------------------

# Sigma of the threshold difference of two halves, mV.
proc ::towcap::mismatch::threshold_sigma_mv {avt_v_um area1_um2 area2_um2} {
    foreach a [list $area1_um2 $area2_um2] {
        if {$a <= 0} {
            error "gate area $a um2 is not above zero"
        }
    }
    return [expr {1000.0 * $avt_v_um * sqrt(1.0 / $area1_um2 + 1.0 / $area2_um2)}]
}

# Two halves' transconductance as one: twice their series value. The
# pair nulls a difference current at X through its two sides in series,
# and the mirror turns its threshold difference into one through its two
# devices the same way. Matched halves give gm of one half; at 30 uA
# MXL's current parts them by about a tenth.
proc ::towcap::mismatch::halves_gm {gm1 gm2} {
    foreach g [list $gm1 $gm2] {
        if {$g <= 0} {
            error "transconductance $g S is not above zero"
        }
    }
    return [expr {2.0 * $gm1 * $gm2 / ($gm1 + $gm2)}]
}

# The summed gm in S of the devices NAMES, from GMS (name -> gm).
proc ::towcap::mismatch::side_gm {gms names} {
    set sum 0.0
    foreach name $names {
        if {![dict exists $gms $name]} {
            error "no transconductance of $name was given"
        }
        set sum [expr {$sum + [dict get $gms $name]}]
    }
    return $sum
}

# The input terms at one point: MATCHED from `matched`, AVTS from
# `coefficients`, GMS device name -> gm in S. Returns the pair's and the
# mirror's sigma at the input in mV, the mirror's gm ratio, and Vos.
proc ::towcap::mismatch::input_terms {matched avts gms} {
    lassign [dict get $matched pair] s1 s2
    lassign [dict get $matched mirror] n1 n2
    set pair_mv [threshold_sigma_mv [dict get $avts [dict get $s1 device]] \
        [dict get $s1 area_um2] [dict get $s2 area_um2]]
    set gm_pair [halves_gm [side_gm $gms [dict get $s1 names]] [side_gm $gms [dict get $s2 names]]]
    set gm_mirror [halves_gm [side_gm $gms [dict get $n1 names]] [side_gm $gms [dict get $n2 names]]]
    set ratio [expr {$gm_mirror / $gm_pair}]
    set mirror_mv [expr {$ratio * [threshold_sigma_mv [dict get $avts [dict get $n1 device]] \
        [dict get $n1 area_um2] [dict get $n2 area_um2]]}]
    return [dict create pair_mv $pair_mv mirror_mv $mirror_mv gm_ratio $ratio \
        gm_pair_s $gm_pair gm_mirror_s $gm_mirror vos_mv [expr {hypot($pair_mv, $mirror_mv)}]]
}

# The divider's share at VREG, mV: its tap sigma in % of VREG.
proc ::towcap::mismatch::divider_share_mv {sigma_tap_pct vreg_v} {
    return [expr {$sigma_tap_pct / 100.0 * $vreg_v * 1000.0}]
}

# Sigma of VREG in mV: Vos times the divider's gain, and the divider's
# share, in quadrature.
proc ::towcap::mismatch::vreg_sigma_mv {vos_mv gain divider_mv} {
    return [expr {hypot($gain * $vos_mv, $divider_mv)}]
}

proc ::towcap::mismatch::meets_target {sigma_mv} {
    variable target_mv
    return [expr {$sigma_mv <= $target_mv}]
}

# The row of the largest sigma(VREG); ties keep the first.
proc ::towcap::mismatch::worst {rows} {
    if {![llength $rows]} {
        error "no predicted point to pick the worst sigma(VREG) from"
    }
    set out ""
    foreach row $rows {
        if {$out eq "" || [dict get $row sigma_vreg_mv] > [dict get $out sigma_vreg_mv]} {
            set out $row
        }
    }
    return $out
}

# --- the points and their runs ----------------------------------------------

# The rows' points as {vdc_v load} pairs, load as the rows write it (0,
# 30u); both rows must name the same points.
proc ::towcap::mismatch::points {config} {
    variable rows
    set out ""
    foreach name $rows {
        set row [::towcap::limits::spec_row $config $name]
        if {![dict exists $row at]} {
            error "spec row $name in $config has no 'at', the points to predict"
        }
        set lists [dict create]
        foreach key {iload vdcf} {
            set re [format {\m%s\s*=\s*\[([^\]]*)\]} $key]
            if {![regexp $re [dict get $row at] -> items]} {
                error "spec row $name in $config gives no list of $key in its 'at'"
            }
            dict set lists $key [lmap item [split $items ,] { string trim $item " \""}]
        }
        set here [list]
        foreach v [dict get $lists vdcf] {
            if {![string is double -strict $v] || $v <= 0} {
                error "spec row $name in $config has vdcf '$v', not a positive number of volts"
            }
            foreach load [dict get $lists iload] {
                ::towcap::poles::load_amps $load
                lappend here [list $v $load]
            }
        }
        if {$out ne "" && $here ne $out} {
            error "spec rows $rows in $config name different points: $out and $here"
        }
        set out $here
    }
    return $out
}

# The devices read in a run: name -> {path model}, the path of the PSP
# instance inside the kit's subcircuit.
proc ::towcap::mismatch::probes {matched} {
    set out [dict create]
    foreach s [concat [dict get $matched pair] [dict get $matched mirror]] {
        foreach name [dict get $s names] {
            dict set out $name [list xdut.xea.x[string tolower $name] [dict get $s device]]
        }
    }
    return $out
}

# tc_ldo's subcircuits from DIR, each read device of tc_ea checked
# against GROUPS: a netlist older than the design would give another
# device's gm unseen.
proc ::towcap::mismatch::netlists {dir groups probes} {
    variable cells
    set blocks [dict create]
    foreach cell $cells {
        dict set blocks $cell [::towcap::poles::subckt_text $dir $cell]
    }
    set where [file join $dir tc_ea.spice]
    foreach name [dict keys $probes] {
        set dev [dict get $groups $name]
        set got [::towcap::poles::NetlistDevice [dict get $blocks tc_ea] $name $where]
        if {[dict get $got device] ne [dict get $dev device]
            || abs([dict get $got w_um] - [dict get $dev w_um] * [dict get $dev ng]) > 1e-6
            || abs([dict get $got l_um] - [dict get $dev l_um]) > 1e-6
            || [dict get $got ng] != [dict get $dev ng]} {
            error "netlist $where has X$name as '$got', not tool/ldo.tcl's design: run `tclsh tool/towcap.tcl schematics` and `make netlists`"
        }
    }
    return $blocks
}

# The figures a run prints.
proc ::towcap::mismatch::expected {probes} {
    set out [lmap name [dict keys $probes] { string cat [string tolower $name] _gm }]
    return [concat $out {vreg_v vdc_end_v}]
}

# The deck of one point: tc_ldo with VSENSE on VREG, VDC swept up from
# 0 V to VDC_V as in tool/poles.tcl (a plain .op does not converge), the
# devices read at the sweep's last point.
proc ::towcap::mismatch::deck {corner vdc_v load_a vref_v blocks probes} {
    variable sweep_step_v
    variable cells
    set lines [list "* LDO operating point for the offset prediction (tool/mismatch.tcl)" \
        [::towcap::spice::corner_header $corner]]
    foreach cell $cells { lappend lines [dict get $blocks $cell] }
    lappend lines "xdut vdc vref vreg vreg 0 tc_ldo" \
        "vdd vdc 0 $vdc_v" "vref vref 0 $vref_v" "iload vreg 0 $load_a" \
        ".option gmin=1e-15 itl1=500" \
        ".control" "set num_threads=1" \
        "dc vdd 0 $vdc_v $sweep_step_v" \
        "let last = length(v(vreg)) - 1" \
        "let vreg_v = v(vreg)\[last\]" "let vdc_end_v = v(vdc)\[last\]" \
        "echo \"vreg_v = \$&vreg_v\"" "echo \"vdc_end_v = \$&vdc_end_v\""
    dict for {name pr} $probes {
        lassign $pr path model
        set key [string tolower $name]_gm
        lappend lines "let $key = @n.$path.n$model\[gm\]" "echo \"$key = \$&$key\""
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# One figure of a run as a number above zero, or an error naming it.
proc ::towcap::mismatch::figure {op key where} {
    if {![dict exists $op $key]} {
        error "the operating point at $where has no figure '$key'"
    }
    set v [dict get $op $key]
    if {![::towcap::spice::finite $v] || $v <= 0} {
        error "the operating point at $where gives $key = '$v', not a number above zero"
    }
    return [expr {double($v)}]
}

# Device name -> gm in S from one run's figures.
proc ::towcap::mismatch::gms {op probes where} {
    set out [dict create]
    foreach name [dict keys $probes] {
        dict set out $name [figure $op [string tolower $name]_gm $where]
    }
    return $out
}

# Runs every point, JOBS at a time, one folder each under RUNDIR/mismatch.
# Returns {vdc_v load op} dicts in the points' order; a failed run is an
# error naming its point.
proc ::towcap::mismatch::run_points {corner_name corner points vref_v blocks probes rundir jobs} {
    set runs [list]
    foreach pt $points {
        lassign $pt v load
        set dir [file join $rundir mismatch ${corner_name}_${v}V_$load]
        lappend runs [list $dir ldo_op [deck $corner $v [::towcap::poles::load_amps $load] \
            $vref_v $blocks $probes] [expected $probes]]
    }
    set out [list]
    foreach pt $points run $runs res [::towcap::spice::run_parallel $runs $jobs] {
        lassign $pt v load
        lassign $res status r
        # ngspice's recovered fallbacks on the sweep's low points are no failure.
        if {$status ne "ok"} {
            lassign [::towcap::poles::judge $run] status r
        }
        if {$status ne "ok"} {
            error "the LDO's operating point at $corner_name, VDC $v V, load $load failed: $r"
        }
        if {abs([dict get $r vdc_end_v] - $v) > 1e-6} {
            error "the LDO's operating point at $corner_name, VDC $v V, load $load: the sweep ended at [dict get $r vdc_end_v] V, not at $v V"
        }
        lappend out [dict create vdc_v $v load $load op $r]
    }
    return $out
}

# --- the prediction -----------------------------------------------------------

# Each run's point with its terms: OPS from run_points, MATCHED, AVTS,
# the divider's GAIN (VREG over the tap) and its share at VREG in mV.
proc ::towcap::mismatch::predict {ops matched avts probes gain divider_mv} {
    variable corner
    set rows [list]
    foreach p $ops {
        set where "$corner, VDC [dict get $p vdc_v] V, load [dict get $p load]"
        set t [input_terms $matched $avts [gms [dict get $p op] $probes $where]]
        dict set t sigma_vreg_mv [vreg_sigma_mv [dict get $t vos_mv] $gain $divider_mv]
        dict set t vdc_v [dict get $p vdc_v]
        dict set t load [dict get $p load]
        dict set t vreg_v [figure [dict get $p op] vreg_v $where]
        lappend rows $t
    }
    return $rows
}

# The whole prediction at the rows' points: CONFIG and CORNERS as the
# sizing reads them, DIV the divider's design (size::divider_design), its
# tap sigma in %, netlists from NETDIR.
proc ::towcap::mismatch::prediction {config corners div sigma_tap_pct netdir rundir jobs} {
    variable corner
    if {![dict exists $corners $corner]} {
        error "the locked corners hold no $corner, where the mismatch rows are run"
    }
    set groups [::towcap::ldo::ea_groups]
    set matched [matched $groups]
    set probes [probes $matched]
    set devices [lmap s [concat [dict get $matched pair] [dict get $matched mirror]] { dict get $s device }]
    set avts [coefficients [concat $devices [list [dict get $div device]]]]
    set n [llength [dict get $div instances]]
    set below [dict get $div below_tap]
    set vreg_v [dict get $div vsense_v]
    set gain [expr {double($n) / $below}]
    set divider_mv [divider_share_mv $sigma_tap_pct $vreg_v]
    set blocks [netlists $netdir $groups $probes]
    set ops [run_points $corner [dict get $corners $corner] [points $config] \
        [expr {$vreg_v / $gain}] $blocks $probes $rundir $jobs]
    set rows [predict $ops $matched $avts $probes $gain $divider_mv]
    return [dict create corner $corner avts $avts matched $matched gain $gain \
        sigma_tap_pct $sigma_tap_pct divider_mv $divider_mv rows $rows worst [worst $rows]]
}

# The prediction's lines: ldo.mismatch.* = value, then a Markdown table.
proc ::towcap::mismatch::report_lines {pred} {
    variable target_mv
    set lines [list]
    dict for {device avt} [dict get $pred avts] {
        lappend lines "ldo.mismatch.avt.$device.mv_um = [format %.4g [expr {$avt * 1000.0}]]"
    }
    set first [lindex [dict get $pred rows] 0]
    lappend lines "ldo.mismatch.pair_mv = [format %.3f [dict get $first pair_mv]]" \
        "ldo.mismatch.divider_vreg_mv = [format %.3f [dict get $pred divider_mv]]"
    foreach row [dict get $pred rows] {
        set key ldo.mismatch.[dict get $pred corner].[dict get $row vdc_v].[dict get $row load]
        lappend lines "$key.mirror_mv = [format %.3f [dict get $row mirror_mv]]" \
            "$key.vos_mv = [format %.3f [dict get $row vos_mv]]" \
            "$key.sigma_vreg_mv = [format %.2f [dict get $row sigma_vreg_mv]]"
    }
    set w [dict get $pred worst]
    lappend lines "ldo.mismatch.worst_sigma_vreg_mv = [format %.2f [dict get $w sigma_vreg_mv]]" \
        "ldo.mismatch.worst_at = [dict get $pred corner] [dict get $w vdc_v] [dict get $w load]" \
        "ldo.mismatch.target_mv = [format %g $target_mv]" \
        "ldo.mismatch.target_met = [meets_target [dict get $w sigma_vreg_mv]]"
    lappend lines "" "| VDC (V) | load | gm(MN)/gm(MP side) | pair (mV) | mirror (mV) | Vos (mV) | divider at VREG (mV) | sigma(VREG) (mV) |" \
        "|---|---|---|---|---|---|---|---|"
    foreach row [dict get $pred rows] {
        lappend lines [format "| %s | %s | %.3f | %.2f | %.2f | %.2f | %.2f | %.2f |" \
            [dict get $row vdc_v] [dict get $row load] [dict get $row gm_ratio] [dict get $row pair_mv] \
            [dict get $row mirror_mv] [dict get $row vos_mv] [dict get $pred divider_mv] \
            [dict get $row sigma_vreg_mv]]
    }
    return $lines
}
