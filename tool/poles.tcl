# The LDO's pole table: a hand model of the loop on ngspice operating points

namespace eval ::towcap::poles {
    variable vdc_v {1.6 3.6}
    variable loads {0 10n 100n 1u 10u 30u}
    variable vref_v 0.4
    # The sweep converges at every corner, but at the cold ones only
    # through ngspice's fallback at most of its points below about 1 V
    # (gmin and source stepping fail, a transient .op succeeds), some 3 s
    # each: 0.2 V steps take 5 of them at ss_cold where 0.05 V steps took
    # 20, and the last points of the two agreed within 0.2 % (gm, gds) and
    # 0.1 mV (VREG) at all 84 points.
    variable sweep_step_v 0.2
    # ngspice's fallbacks for one point: a step that fails prints a
    # warning and hands on to the next; a step that succeeds ends it.
    variable fallback_steps {
        {Note: Starting dynamic gmin stepping} {Warning: Dynamic gmin stepping failed}
        {Note: Starting true gmin stepping} {Warning: True gmin stepping failed}
        {Note: Starting source stepping} {Warning: source stepping failed}
        {Note: Transient op started}
    }
    variable fallback_ends {
        {Note: Dynamic gmin stepping completed} {Note: True gmin stepping completed}
        {Note: Source stepping completed} {Note: Transient op finished successfully}
    }
    # The divider's six diode-connected units in weak inversion: its small-
    # signal conductance is its current over 6 n Vt.
    variable div_units 6
    variable div_n 1.3
    # The devices read, by the path of their PSP instance in the flat run
    # (the kit's subcircuit holds one N device named after it).
    variable probes {
        mp2a {xdut.xea.xmp2a sg13_hv_pmos}
        mp2b {xdut.xea.xmp2b sg13_hv_pmos}
        mn1  {xdut.xea.xmn1 sg13_hv_nmos}
        mn2  {xdut.xea.xmn2 sg13_hv_nmos}
        mxl  {xdut.xea.xmxl sg13_hv_nmos}
        mx   {xdut.xea.xmx sg13_hv_nmos}
        mxc  {xdut.xea.xmxc sg13_hv_nmos}
        md   {xdut.xea.xmd sg13_hv_pmos}
        mac  {xdut.xea.xmac sg13_hv_pmos}
        man  {xdut.xea.xman sg13_hv_nmos}
        mat  {xdut.xea.xmat sg13_hv_nmos}
        mpp  {xdut.xmpp sg13_hv_pmos}
        mbl  {xdut.xmbl sg13_hv_nmos}
        mcap {xdut.xcreg.xmcap sg13_hv_nmos}
    }
    variable params {gm gds cgg cdd cjd cgdol cgsol}
    # The netlists the runs read, each with the subcircuit of its name.
    variable cells {tc_ldo tc_ea tc_div tc_creg}
}

# --- the runs ---------------------------------------------------------------

# The subcircuit CELL as written in DIR/CELL.spice; a missing file or a file
# without that subcircuit is an error naming it.
proc ::towcap::poles::subckt_text {dir cell} {
    set path [file join $dir $cell.spice]
    if {![file exists $path]} {
        error "netlist $path is missing: run `tclsh tool/towcap.tcl schematics` and `make netlists`"
    }
    set text [::towcap::spice::read_text $path "netlist"]
    set block [list]
    foreach line [split $text \n] {
        if {![llength $block]} {
            if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} { lappend block $line }
            continue
        }
        lappend block $line
        if {[regexp -nocase {^\.ends\M} $line]} {
            return [join $block \n]
        }
    }
    if {[llength $block]} {
        error "netlist $path does not close subcircuit $cell with .ends"
    }
    error "netlist $path holds no subcircuit $cell"
}

# The device line of instance X<NAME> in a subcircuit's text, as a dict
# {nets {d g s b} device w_um l_um ng}, or an error naming the netlist.
proc ::towcap::poles::NetlistDevice {text name where} {
    set re "(?im)^X$name\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\\s+w=(\\S+)u\\s+l=(\\S+)u\\s+ng=(\\d+)"
    if {![regexp $re $text -> d g s b device w l ng]} {
        error "netlist $where has no device X$name"
    }
    return [dict create nets [list $d $g $s $b] device $device w_um $w l_um $l ng $ng]
}

# The devices the table reads, in the netlist against tool/ldo.tcl's design:
# the hand model takes CREG from the design, the runs take the netlist, and
# a netlist older than the design would make the two disagree unseen.
proc ::towcap::poles::check_netlists {blocks dir} {
    set want [list tc_ea [::towcap::ldo::ea_groups] tc_ldo [::towcap::ldo::ldo_groups]]
    set read {tc_ea {MP2A MP2B MN1 MN2 MXL MX MXC MD MAC MAN MAT} tc_ldo {MPP MBL}}
    dict for {cell names} $read {
        set where [file join $dir $cell.spice]
        foreach name $names {
            set dev [dict get $want $cell $name]
            set got [NetlistDevice [dict get $blocks $cell] $name $where]
            set w_total [expr {[dict get $dev w_um] * [dict get $dev ng]}]
            if {[dict get $got nets] ne [list [dict get $dev d] [dict get $dev g] [dict get $dev s] [dict get $dev b]]
                || [dict get $got device] ne [dict get $dev device]
                || abs([dict get $got w_um] - $w_total) > 1e-6
                || abs([dict get $got l_um] - [dict get $dev l_um]) > 1e-6
                || [dict get $got ng] != [dict get $dev ng]} {
                error "netlist $where has X$name as '$got', not tool/ldo.tcl's design: run `tclsh tool/towcap.tcl schematics` and `make netlists`"
            }
        }
    }
    CheckCap $blocks $dir tc_ea CF [dict get $want tc_ea CF] tool/ldo.tcl
    CheckCap $blocks $dir tc_creg CMIM [dict get [::towcap::creg::design] groups CMIM] tool/creg.tcl
}

# Capacitor X<NAME> of CELL's netlist against its design group DEV (from
# FROM): the same unit and unit count, or an error naming the netlist.
proc ::towcap::poles::CheckCap {blocks dir cell name dev from} {
    set re "(?im)^X$name\\s+(\\S+)\\s+(\\S+)\\s+cap_cmim\\s+w=(\\S+)u\\s+l=(\\S+)u\\s+m=(\\d+)"
    set where [file join $dir $cell.spice]
    if {![regexp $re [dict get $blocks $cell] -> p m w l units]} {
        error "netlist $where has no capacitor X$name"
    }
    if {abs($w - [dict get $dev w_um]) > 1e-6 || abs($l - [dict get $dev l_um]) > 1e-6
        || $units != [dict get $dev units]} {
        error "netlist $where has X$name of $units x $w x $l um, not $from's design: run `tclsh tool/towcap.tcl schematics` and `make netlists`"
    }
}

# The four subcircuits from DIR (build/spice), checked against the design.
proc ::towcap::poles::netlists {dir} {
    variable cells
    set blocks [dict create]
    foreach cell $cells {
        dict set blocks $cell [subckt_text $dir $cell]
    }
    check_netlists $blocks $dir
    return $blocks
}

# A load as the deck writes it and the table names it: 0, 10n ... 30u.
proc ::towcap::poles::load_amps {load} {
    if {![regexp {^([0-9.]+)([npu]?)$} $load -> v unit] || ![string is double -strict $v]} {
        error "load '$load' is not a current such as 0, 10n or 30u"
    }
    return [expr {$v * [dict get {"" 1.0 n 1e-9 p 1e-12 u 1e-6} $unit]}]
}

# The figures a run prints: per device of `probes` each of `params` as
# NAME_PARAM, the divider's current, VREG and the sweep's last VDC.
proc ::towcap::poles::expected {} {
    variable probes
    variable params
    set out [list]
    foreach name [dict keys $probes] {
        foreach p $params { lappend out ${name}_$p }
    }
    return [concat $out {idiv_a vreg_v vdc_end_v}]
}

# The deck of one point: CORNER (limits::corners), VDC in V, LOAD as
# written in `loads`, BLOCKS from `netlists`.
proc ::towcap::poles::deck {corner vdc load blocks} {
    variable vref_v
    variable sweep_step_v
    variable probes
    variable params
    set lines [list "* LDO operating point for the pole table (generated by tool/poles.tcl)" \
        [::towcap::spice::corner_header $corner] \
        [dict get $blocks tc_ldo] [dict get $blocks tc_ea] [dict get $blocks tc_div] [dict get $blocks tc_creg] \
        "xdut vdc vref vreg vsense 0 tc_ldo" \
        "vdd vdc 0 $vdc" "vref vref 0 $vref_v" \
        "iload vreg 0 [load_amps $load]" \
        "* VSENSE on VREG through 0 V: its current is the divider's" \
        "vsen vreg vsense 0" \
        ".option gmin=1e-15 itl1=500" \
        ".control" "set num_threads=1" \
        "dc vdd 0 $vdc $sweep_step_v" \
        "let last = length(v(vreg)) - 1" \
        "let vreg_v = v(vreg)\[last\]" "let vdc_end_v = v(vdc)\[last\]" \
        "let idiv_a = i(vsen)\[last\]" \
        "echo \"vreg_v = \$&vreg_v\"" "echo \"vdc_end_v = \$&vdc_end_v\"" \
        "echo \"idiv_a = \$&idiv_a\""]
    # After the sweep the devices hold the state of its last point.
    dict for {name pr} $probes {
        lassign $pr path model
        foreach p $params {
            lappend lines "let ${name}_$p = @n.$path.n$model\[$p\]" \
                "echo \"${name}_$p = \$&${name}_$p\""
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# OUT, ngspice's output, without the failure warnings of each fallback that
# ended in a step that succeeded; a fallback that did not (a transient .op
# that failed) keeps its lines, and spice::Judge voids the run.
proc ::towcap::poles::without_recovered {out} {
    variable fallback_steps
    variable fallback_ends
    set lines [list]
    set block [list]
    foreach line [split [string map {\r \n} $out] \n] {
        set bare [string trim $line]
        if {$bare in $fallback_steps} {
            lappend block $line
            continue
        }
        if {$bare in $fallback_ends && [llength $block]} {
            # Recovered: the block's notes stay, its warnings go.
            foreach b $block {
                if {![string match Warning:* [string trim $b]]} { lappend lines $b }
            }
            lappend lines $line
            set block [list]
            continue
        }
        lappend lines {*}$block $line
        set block [list]
    }
    return [join [concat $lines $block] \n]
}

# One run judged as spice::Judge judges it, its recovered fallbacks aside.
proc ::towcap::poles::judge {run} {
    lassign $run dir name deck expect
    set rc [string trim [::towcap::spice::read_text [file join $dir $name.rc] "the exit status of a run"]]
    set out [::towcap::spice::read_text [file join $dir $name.out] "the output of a run"]
    set exit_note [expr {$rc eq "0" ? "" : "it exited with status $rc"}]
    return [::towcap::spice::Judge [file join $dir $name.sp] $name [without_recovered $out] $exit_note $expect]
}

# The runs: tc_ldo from the schematic netlists that `make netlists` wrote
# (build/spice/tc_ldo.spice, tc_ea.spice, tc_div.spice, tc_creg.spice;
# each gives the subcircuit of its own name), at every locked corner, VDC
# held at 1.6 and 3.6 V, and six loads sunk from VREG with VSENSE on VREG
# and VREF at 0.4 V. VDC is swept up from 0 V and the sweep's last point is
# the operating point, where the devices' small-signal figures are read.
# Runs every point, JOBS at a time, one folder per run under RUNDIR/poles,
# the coldest corners first (their sweeps fall back most and take longest).
# Returns a list of dicts {corner vdc_v load op} in the corners' order; any
# failed run is an error naming its point, never a row of zeros.
proc ::towcap::poles::run_all {corners netdir rundir jobs} {
    variable vdc_v
    variable loads
    set blocks [netlists $netdir]
    set byname [dict create]
    dict for {name corner} $corners {
        lappend byname [list $name [dict get $corner temp_c]]
    }
    set runs [list]
    set points [list]
    foreach nt [lsort -real -index 1 $byname] {
        set name [lindex $nt 0]
        foreach v $vdc_v {
            foreach load $loads {
                set dir [file join $rundir poles ${name}_${v}V_$load]
                lappend runs [list $dir ldo_op [deck [dict get $corners $name] $v $load $blocks] [expected]]
                lappend points [list $name $v $load]
            }
        }
    }
    set results [::towcap::spice::run_parallel $runs $jobs]
    set got [dict create]
    foreach pt $points run $runs res $results {
        lassign $pt name v load
        lassign $res status r
        if {$status ne "ok"} {
            lassign [judge $run] status r
        }
        if {$status ne "ok"} {
            error "the LDO's operating point at $name, VDC $v V, load $load failed: $r"
        }
        if {abs([dict get $r vdc_end_v] - $v) > 1e-6} {
            error "the LDO's operating point at $name, VDC $v V, load $load: the sweep ended at [dict get $r vdc_end_v] V, not at $v V"
        }
        dict set got $pt $r
    }
    set rows [list]
    foreach name [dict keys $corners] {
        foreach v $vdc_v {
            foreach load $loads {
                lappend rows [dict create corner $name vdc_v $v load $load \
                    op [dict get $got [list $name $v $load]]]
            }
        }
    }
    return $rows
}

# --- the hand model -----------------------------------------------------------

# One figure of OP as a finite number, or an error naming it.
proc ::towcap::poles::figure {op key} {
    if {![dict exists $op $key]} {
        error "the operating point has no figure '$key'"
    }
    set v [dict get $op $key]
    if {![::towcap::spice::finite $v]} {
        error "the operating point's figure '$key' is '$v', not a number"
    }
    return [expr {double($v)}]
}

# A figure that must be above zero (a conductance, a node's capacitance).
proc ::towcap::poles::positive {what v} {
    if {$v <= 0} {
        error "the operating point gives $what = $v, not above zero"
    }
    return $v
}

# PSP reports its intrinsic charges (cgg, cdd) apart from the overlaps
# (cgsol, cgdol) and the junctions (cjd); a gate's capacitance is taken as
# cgg + cgsol + cgdol and a drain's as cdd + cjd + cgdol. At the diode MD,
# whose gate is its drain, both are counted: an upper bound by its overlap.
proc ::towcap::poles::gate_cap {op dev} {
    return [expr {[figure $op ${dev}_cgg] + [figure $op ${dev}_cgsol] + [figure $op ${dev}_cgdol]}]
}

proc ::towcap::poles::drain_cap {op dev} {
    return [expr {[figure $op ${dev}_cdd] + [figure $op ${dev}_cjd] + [figure $op ${dev}_cgdol]}]
}

# The divider's conductance in S: its current over 6 n Vt at TEMP_C.
proc ::towcap::poles::g_div {idiv_a temp_c} {
    variable div_units
    variable div_n
    set vt [expr {1.380649e-23 * ($temp_c + 273.15) / 1.602176634e-19}]
    return [expr {$idiv_a / ($div_units * $div_n * $vt)}]
}

# The hand model, the output pole the lowest:
#   g_x  = gds(MP2) + gds(MN2) + gm(MXL)              X's conductance
#   A1   = gm(MP2) / g_x                              the pair into X
#   the gate drive in current: gm(MX) / gm(MD) times gm(MPP)
#   g_out = gds(MPP) + gds(MBL) + g_div                at VREG
#   T0   = A1 gm(MX)/gm(MD) gm(MPP) / (3 g_out)        tap = VSENSE / 3
#   p_o  = g_out / CREG,  GBW = T0 p_o                 CREG: MIM and MOS
#   p_x  = g_x / C_x                                   X: MP2's, MN2's and
#                                                      MXL's drains, MX's
#                                                      and MXL's gates
#   p_g  = gm(MD) / C_gate                             GATE: MPP's, MD's and
#                                                      MAC's gates, MD's and
#                                                      MXC's drains
#   UGF  where |T| = 1 with all three poles, and
#   PM   = 180 - atan(UGF/p_o) - atan(UGF/p_x) - atan(UGF/p_g)
# Beside the loop, the adaptive path's two figures: the mirror's pole
# p_m = gm(MN1) / C_D1 (both mirror gates, MN1's drain, and MN2's overlap
# to X times 1 + gm(MN2)/g_x) and the filter's corner p_f = gm(MAN) / C_NA
# (CF, MAN's and MAT's gates, MAC's drain), which must stay a tenth of p_m
# or less at 30 uA.
# One point: OP the run's figures, MIM_F CREG's MIM part and CF_F the
# filter's capacitor in F, TEMP_C the corner's temperature. Returns a dict of the
# model's figures (rad/s and kHz, dB, degrees).
proc ::towcap::poles::model {op mim_f cf_f temp_c} {
    set pi [expr {acos(-1.0)}]
    set gm_p2 [positive gm(MP2) [expr {[figure $op mp2a_gm] + [figure $op mp2b_gm]}]]
    set gm_xl [figure $op mxl_gm]
    set g_x [positive "gds(MP2) + gds(MN2) + gm(MXL)" \
        [expr {[figure $op mp2a_gds] + [figure $op mp2b_gds] + [figure $op mn2_gds] + $gm_xl + [figure $op mxl_gds]}]]
    set gm_x [positive gm(MX) [figure $op mx_gm]]
    set gm_d [positive gm(MD) [figure $op md_gm]]
    set gm_pp [positive gm(MPP) [figure $op mpp_gm]]
    set idiv [positive "the divider's current" [figure $op idiv_a]]
    set gdiv [g_div $idiv $temp_c]
    set g_out [positive g_out [expr {[figure $op mpp_gds] + [figure $op mbl_gds] + $gdiv}]]
    set creg_f [positive CREG [expr {$mim_f + [gate_cap $op mcap]}]]
    set c_x [positive C_x [expr {[drain_cap $op mp2a] + [drain_cap $op mp2b] + [drain_cap $op mn2]
        + [drain_cap $op mxl] + [gate_cap $op mxl] + [gate_cap $op mx]}]]
    set c_g [positive C_gate [expr {[gate_cap $op mpp] + [gate_cap $op md] + [gate_cap $op mac]
        + [drain_cap $op md] + [drain_cap $op mxc]}]]
    set a1 [expr {$gm_p2 / $g_x}]
    set t0 [expr {$a1 * $gm_x / $gm_d * $gm_pp / (3.0 * $g_out)}]
    set p_o [expr {$g_out / $creg_f}]
    set gbw [expr {$t0 * $p_o}]
    set p_x [expr {$g_x / $c_x}]
    set p_g [expr {$gm_d / $c_g}]
    set ugf [crossover $t0 [list $p_o $p_x $p_g]]
    set pm [expr {180.0 - 180.0 / $pi * (atan($ugf / $p_o) + atan($ugf / $p_x) + atan($ugf / $p_g))}]
    # The adaptive path: the mirror's pole, MN2's overlap to X by Miller
    set miller [expr {1.0 + [figure $op mn2_gm] / $g_x}]
    set c_d1 [positive C_D1 [expr {[gate_cap $op mn1] + [drain_cap $op mn1] + [figure $op mn2_cgg]
        + [figure $op mn2_cgsol] + $miller * [figure $op mn2_cgdol]}]]
    set p_m [expr {[positive gm(MN1) [figure $op mn1_gm]] / $c_d1}]
    set c_na [positive C_NA [expr {$cf_f + [gate_cap $op man] + [drain_cap $op man] + [gate_cap $op mat]
        + [drain_cap $op mac]}]]
    set p_f [expr {[positive gm(MAN) [figure $op man_gm]] / $c_na}]
    set khz [expr {1.0 / (2.0 * $pi * 1e3)}]
    return [dict create a1 $a1 t0 $t0 t0_db [expr {20.0 * log10($t0)}] g_out_s $g_out g_div_s $gdiv \
        g_x_s $g_x c_x_f $c_x c_gate_f $c_g creg_f $creg_f c_d1_f $c_d1 c_na_f $c_na \
        p_o_rad $p_o gbw_rad $gbw ugf_rad $ugf p_x_rad $p_x p_g_rad $p_g p_m_rad $p_m p_f_rad $p_f \
        gbw_khz [expr {$gbw * $khz}] ugf_khz [expr {$ugf * $khz}] px_khz [expr {$p_x * $khz}] \
        pg_khz [expr {$p_g * $khz}] po_khz [expr {$p_o * $khz}] pm_khz [expr {$p_m * $khz}] \
        pf_khz [expr {$p_f * $khz}] pf_over_pm [expr {$p_f / $p_m}] px_over_ugf [expr {$p_x / $ugf}] \
        pm_deg $pm creg_pf [expr {$creg_f * 1e12}]]
}

# The angular frequency in rad/s at which T0 over POLES (rad/s) falls to 1,
# by bisection in log frequency: |T| falls monotonically. T0 at or below 1
# has no crossover and is an error.
proc ::towcap::poles::crossover {t0 poles} {
    if {$t0 <= 1.0} {
        error "the loop gain T0 = $t0 is not above 1: the loop has no crossover"
    }
    set lo [expr {log(min([tcl::mathfunc::min {*}$poles], 1.0) * 1e-3)}]
    set hi [expr {log($t0 * [tcl::mathfunc::max {*}$poles])}]
    for {set i 0} {$i < 200} {incr i} {
        set mid [expr {($lo + $hi) / 2.0}]
        set w [expr {exp($mid)}]
        set mag $t0
        foreach p $poles { set mag [expr {$mag / sqrt(1.0 + ($w / $p) ** 2)}] }
        if {$mag > 1.0} { set lo $mid } else { set hi $mid }
    }
    return [expr {exp(($lo + $hi) / 2.0)}]
}

# The MIM parts at CORNER's capacitor corner, in F: CREG's (tool/creg.tcl)
# and the filter's CF (tc_ea's design). CREG's MOS part comes from each
# point's operating point.
proc ::towcap::poles::creg_mim_f {corner} {
    set c [dict get [::towcap::creg::design] groups CMIM]
    return [::towcap::rect::cmim_farad [dict get $corner cap] [dict get $c w_um] [dict get $c l_um] \
        [dict get $c units]]
}

proc ::towcap::poles::cf_f {corner} {
    set c [dict get [::towcap::ldo::ea_groups] CF]
    return [::towcap::rect::cmim_farad [dict get $corner cap] [dict get $c w_um] [dict get $c l_um] \
        [dict get $c units]]
}

# The hand model on every row of run_all: each row gains `hand`.
proc ::towcap::poles::table {rows corners} {
    set out [list]
    foreach row $rows {
        set corner [dict get $corners [dict get $row corner]]
        dict set row hand [model [dict get $row op] [creg_mim_f $corner] [cf_f $corner] [dict get $corner temp_c]]
        lappend out $row
    }
    return $out
}

# The row of the lowest phase margin; ties keep the first.
proc ::towcap::poles::worst_pm {rows} {
    if {![llength $rows]} {
        error "the pole table holds no row to pick the worst phase margin from"
    }
    set worst ""
    foreach row $rows {
        set pm [figure [dict get $row hand] pm_deg]
        if {$worst eq "" || $pm < [dict get $worst hand pm_deg]} {
            set worst $row
        }
    }
    return $worst
}

# The table's lines: ldo.CORNER.VDC.LOAD.FIGURE = value, then Markdown.
proc ::towcap::poles::report_lines {rows} {
    set lines [list]
    foreach row $rows {
        set key ldo.[dict get $row corner].[dict get $row vdc_v].[dict get $row load]
        set h [dict get $row hand]
        foreach {fig fmt} {t0_db %.1f gbw_khz %.4g ugf_khz %.4g pm_deg %.1f px_khz %.4g pg_khz %.4g pf_khz %.4g pm_khz %.4g pf_over_pm %.4f px_over_ugf %.3f creg_pf %.1f} {
            lappend lines "$key.$fig = [format $fmt [dict get $h $fig]]"
        }
        if {[dict exists $row op vreg_v]} {
            lappend lines "$key.vreg_v = [format %.4f [dict get $row op vreg_v]]" \
                "$key.idiv_na = [format %.4g [expr {[dict get $row op idiv_a] * 1e9}]]"
        }
    }
    lappend lines "" "| corner | VDC | load | T0 dB | UGF kHz | p_x kHz | p_g kHz | PM deg | p_f kHz | p_m kHz |" \
        "|---|---|---|---|---|---|---|---|---|---|"
    foreach row $rows {
        set h [dict get $row hand]
        lappend lines [format "| %s | %s | %s | %.1f | %.4g | %.4g | %.4g | %.1f | %.4g | %.4g |" \
            [dict get $row corner] [dict get $row vdc_v] [dict get $row load] \
            [dict get $h t0_db] [dict get $h ugf_khz] [dict get $h px_khz] [dict get $h pg_khz] \
            [dict get $h pm_deg] [dict get $h pf_khz] [dict get $h pm_khz]]
    }
    # At 30 uA, per corner: the filter's corner against the mirror's pole,
    # the X pole against the crossover
    lappend lines "" "| corner | VDC | p_f / p_m at 30 uA | p_x / UGF at 30 uA |" "|---|---|---|---|"
    foreach row $rows {
        if {[dict get $row load] ne "30u"} { continue }
        set h [dict get $row hand]
        lappend lines [format "| %s | %s | %.3f | %.2f |" [dict get $row corner] [dict get $row vdc_v] \
            [dict get $h pf_over_pm] [dict get $h px_over_ugf]]
    }
    set w [worst_pm $rows]
    lappend lines "" "ldo.worst_pm_deg = [format %.1f [dict get $w hand pm_deg]]" \
        "ldo.worst_pm_at = [dict get $w corner] [dict get $w vdc_v] [dict get $w load]"
    return $lines
}
