# TOWCAP: sizes the capacitively coupled supply interface from the
# specification and compares its predictions with ngspice.
#
#   tclsh tool/towcap.tcl size         sizes and prints predicted figures
#   tclsh tool/towcap.tcl fit          refits tool/data/subvt_fit.tcl (ngspice)
#   tclsh tool/towcap.tcl check-fit    each fitted figure against a second simulation
#   tclsh tool/towcap.tcl schematics   writes sizes into xschem/*.sch and build/sizes.tcl
#   tclsh tool/towcap.tcl opcheck      predicted against ngspice .op of a netlist
#   tclsh tool/towcap.tcl model        the step-down model at one point
#   tclsh tool/towcap.tcl sweep        the model over lists of Cin and Vout
#   tclsh tool/towcap.tcl check-model  the model against ideal-diode transients (ngspice)
#   tclsh tool/towcap.tcl study        the model's domain at the mains and on chip (ngspice)
#   tclsh tool/towcap.tcl rect-study   rectifier variants at every corner (ngspice)
#   tclsh tool/towcap.tcl fe-study     the front end's cold start at three corners (ngspice)
#   tclsh tool/towcap.tcl fe-clamp     the fe bench's settled VDC against the DC clamp (ngspice)
#   tclsh tool/towcap.tcl merge CELL   identical parallel fingers of CELL's extracted
#                                      netlist as one instance with m (build/merged/CELL.spice)
#
# Options of the sizing commands: --limits FILE (the locked specification),
# --config FILE (the project's configuration with its own rows), --fit FILE,
# --rundir DIR. schematics: --sch FILE --sizes FILE. opcheck: --netlist FILE
# --corner NAME|all, or --signoff to run as a signoff bench command.
# model: --vrms V --f HZ --cin F --vout V (plain numbers). sweep: the same
# with lists for --cin and --vout, and --csv FILE. check-model: --rundir.
# study: --rundir --csv FILE. fe-clamp: the sizing's options with
# --bias-bench, --fe-bench, --corner NAME and --rundir. merge: --in FILE
# (default build/magic/CELL.spice, Magic's extraction as `make merged` has
# signoff extract write it) --out FILE.

set towcap_dir [file dirname [file normalize [info script]]]
foreach f {limits spice subvt fit size rect shunt bias ldo creg poles mismatch fe xschem opcheck model modelcheck merge} {
    source [file join $towcap_dir $f.tcl]
}

namespace eval ::towcap::cli {
    variable sizing_defaults {
        --limits signoff/towcap.limits.toml
        --config signoff/towcap.toml
        --fit tool/data/subvt_fit.tcl
        --rundir build/runs
        --sch xschem/tc_div.sch
        --sizes build/sizes.tcl
        --netlist build/spice/tc_div.spice
        --corner all
        --study tool/data/rect_study.tcl
        --cin-sch xschem/tc_cin.sch
        --rect-sch xschem/tc_rect.sch
        --shunt-sch xschem/tc_shunt.sch
        --bias-sch xschem/tc_bias.sch
        --jobs 2
    }
    # A chosen point at the mains: 3.3 V is the paper's regulated output
    # (Section IV), taken here as Vout, and 1 nF gives 64 uA there by Eq. 6,
    # the order of the 208 uW the paper measured at 3.3 V (Section V). The
    # paper's text gives no value of Cin.
    variable model_defaults {--vrms 230 --f 50 --cin 1e-9 --vout 3.3}
    # The paper's text does not give the axes of its Fig. 3; Vout up to 50 V
    # covers its sentence on VDC below 50 V (Section III), and Cin spans the
    # chosen 1 nF by a factor of 10 down and 2 up.
    variable sweep_defaults {
        --vrms 230 --f 50
        --cin {0.1e-9 0.2e-9 0.5e-9 1e-9 2e-9}
        --vout {1 2 3.3 5 10 20 30 50}
        --csv build/model_sweep.csv
    }
    variable command_defaults
    set command_defaults [dict create \
        size $sizing_defaults fit $sizing_defaults check-fit $sizing_defaults \
        schematics $sizing_defaults opcheck $sizing_defaults \
        model $model_defaults sweep $sweep_defaults \
        check-model {--rundir build/runs} \
        fe-study {--limits signoff/towcap.limits.toml --bench benches/tb_fe.spice
                  --rundir build/fe_study --jobs 2 --corners {ss_cold tt ff_hot} --loads {0 34e-6}} \
        study {--rundir build/runs --csv build/model_study.csv} \
        fe-clamp [dict merge $sizing_defaults {--bias-bench benches/tb_bias.spice
                  --fe-bench benches/tb_fe.spice --corner tt --rundir build/fe_clamp}] \
        merge {--in "" --out ""} \
        rect-pred [dict merge $sizing_defaults {--log "" --vdcf 1.6}] \
        rect-study {--limits signoff/towcap.limits.toml --fit tool/data/subvt_fit.tcl
                    --rundir build/runs --jobs 2 --record tool/data/rect_study.tcl
                    --csv build/rect_study.csv}]
    variable command_flags {opcheck {--signoff} rect-pred {--signoff}}
}

proc ::towcap::cli::options {cmd argv} {
    variable command_defaults
    variable command_flags
    set defaults [dict get $command_defaults $cmd]
    set flags [expr {[dict exists $command_flags $cmd] ? [dict get $command_flags $cmd] : {}}]
    set opts $defaults
    foreach f $flags { dict set opts $f 0 }
    while {[llength $argv]} {
        set argv [lassign $argv key]
        if {$key in $flags} {
            dict set opts $key 1
            continue
        }
        if {![dict exists $defaults $key]} {
            error "unknown option '$key' for $cmd; options are [dict keys $defaults] $flags"
        }
        if {![llength $argv]} {
            error "option $key needs a value"
        }
        set argv [lassign $argv value]
        dict set opts $key $value
    }
    return $opts
}

proc ::towcap::cli::emit {name value {fmt %.6g}} {
    puts "$name = [format $fmt $value]"
}

# Everything the sizing reads, checked before anything runs.
proc ::towcap::cli::inputs {opts} {
    set corners [::towcap::limits::corners [dict get $opts --limits]]
    set fit [::towcap::subvt::load [dict get $opts --fit] $corners]
    set budget [::towcap::limits::spec_bound [dict get $opts --config] $::towcap::size::current_row max]
    set mc [::towcap::limits::spec_bound [dict get $opts --config] $::towcap::size::mc_row max]
    return [dict create corners $corners fit $fit budget_na $budget mc_pct $mc]
}

# Cin and the rectifier, sized from the fit and the study's record.
proc ::towcap::cli::sized_front {opts {in ""}} {
    if {$in eq ""} { set in [inputs $opts] }
    set rows [::towcap::rect::load_record [dict get $opts --study] [dict get $in corners]]
    return [::towcap::rect::size [dict get $in fit] [dict get $in corners] $rows]
}

proc ::towcap::cli::sized_divider {opts} {
    set in [inputs $opts]
    return [::towcap::size::divider [dict get $in fit] [dict get $in corners] \
        [dict get $in budget_na] [dict get $in mc_pct]]
}

proc ::towcap::cli::cmd_size {opts} {
    set div [sized_divider $opts]
    set in [inputs $opts]
    set front [sized_front $opts $in]
    puts "# tc_div: [llength [dict get $div instances]] x [dict get $div device], [dict get $div units] units x [dict get $div ng] finger(s) of [dict get $div w_um]/[dict get $div l_um] um, VSENSE [dict get $div vsense_v] V"
    emit div.ng [dict get $div ng]
    emit div.units [dict get $div units]
    emit div.sigma_tap_pct [dict get $div sigma_tap_pct] %.4f
    puts "div.worst_corner = [dict get $div worst_corner]"
    dict for {name p} [dict get $div predictions] {
        emit div.$name.idiv_na [dict get $p idiv_na] %.4g
        emit div.$name.vtap_v [dict get $p vtap_v] %.6f
        emit div.$name.vreg_shift_x8_mv [dict get $p vreg_shift_x8_mv] %.2f
    }
    ReportFront $front
    ReportShunt [sized_shunt $opts $front $in]
    ReportMismatch $div $in $opts
    ReportPoles [dict get $in corners] $opts
}

# sigma(VREG) from the kit's Pelgrom coefficients on ngspice operating
# points of the schematic netlists in build/spice (tool/mismatch.tcl).
proc ::towcap::cli::ReportMismatch {div in opts} {
    set design [::towcap::size::divider_design]
    set sigma_tap_pct [::towcap::size::divider_mismatch [dict get $div l_um] [dict get $div ng]]
    set pred [::towcap::mismatch::prediction [dict get $opts --config] [dict get $in corners] \
        $design $sigma_tap_pct build/spice [dict get $opts --rundir] [dict get $opts --jobs]]
    puts "# tc_ldo offset at [dict get $pred corner]: Pelgrom terms on ngspice operating points of build/spice/tc_ldo.spice; sigma(VREG) = sqrt(([format %g [dict get $pred gain]] Vos)^2 + divider^2)"
    puts [join [::towcap::mismatch::report_lines $pred] \n]
}

# The LDO's pole table: the hand model on ngspice operating points of the
# schematic netlists in build/spice (tool/poles.tcl).
proc ::towcap::cli::ReportPoles {corners opts} {
    set rows [::towcap::poles::run_all $corners build/spice [dict get $opts --rundir] [dict get $opts --jobs]]
    puts "# tc_ldo pole table: hand model on ngspice operating points of build/spice/tc_ldo.spice, tc_ea.spice, tc_div.spice"
    puts [join [::towcap::poles::report_lines [::towcap::poles::table $rows $corners]] \n]
}

# The shunt: the rectifier's points per corner, a VSG sweep of every
# candidate at every corner, each candidate's VPRO window, and the chosen
# fingers (architecture section 3, step 2; design review R6).
proc ::towcap::cli::sized_shunt {opts front {in ""}} {
    if {$in eq ""} { set in [inputs $opts] }
    set corners [dict get $in corners]
    set rows [::towcap::rect::load_record [dict get $opts --study] $corners]
    set points [::towcap::shunt::rectifier_points $corners $rows $front]
    set windows [dict create]
    set sweeps [dict create]
    foreach ng $::towcap::shunt::candidates {
        set sw [::towcap::shunt::sweep $corners $points $ng [dict get $opts --rundir] [dict get $opts --jobs]]
        dict set sweeps $ng $sw
        dict set windows $ng [::towcap::shunt::window $points $sw]
    }
    set ng [::towcap::shunt::choose $windows]
    return [dict create points $points windows $windows sweeps $sweeps chosen $ng \
        sizes [::towcap::shunt::sizes $ng] cdc [::towcap::shunt::cdc_check $points]]
}

proc ::towcap::cli::ReportShunt {sh} {
    dict for {name p} [dict get $sh points] {
        emit fe.$name.vdc_open_pred_v [dict get $p vdc_open_v] %.3f
        emit fe.$name.surplus_ua [expr {[dict get $p surplus_a] * 1e6}] %.2f
        emit fe.$name.vdc30_peak_v [dict get $p vdc30_peak_v] %.3f
        emit fe.$name.vdc34_trough_v [dict get $p vdc34_trough_v] %.3f
    }
    dict for {ng w} [dict get $sh windows] {
        puts "shunt.$ng.clamp_corner = [dict get $w clamp_corner]"
        emit shunt.$ng.vpro_max_v [dict get $w vpro_max_v] %.3f
        emit shunt.$ng.worst_slack_v [dict get $w worst_slack_v] %.3f
        dict for {name c} [dict get $w corners] {
            emit shunt.$ng.$name.vpro_min_v [dict get $c vpro_min_v] %.3f
            emit shunt.$ng.$name.vpro_max_v [dict get $c vpro_max_v] %.3f
        }
    }
    emit shunt.chosen_ng [dict get $sh chosen]
    set cdc [dict get $sh cdc]
    emit cdc.ok [dict get $cdc ok]
    puts "cdc.worst_corner = [dict get $cdc worst_corner]"
    emit cdc.worst_trough_v [dict get $cdc worst_trough_v] %.3f
}

proc ::towcap::cli::ReportFront {front} {
    set cin [dict get $front cin]
    puts "# tc_cin: [dict get $cin units] cap_cmim of [dict get $cin unit_w_um] x [dict get $cin unit_l_um] um, sized at [dict get $cin worst_corner]; tc_rect variant $::towcap::rect::chosen"
    emit cin.units [dict get $cin units]
    emit cin.area_um2 [dict get $cin area_um2] %.1f
    puts "cin.worst_corner = [dict get $cin worst_corner]"
    dict for {g p} [dict get $front groups] {
        if {$g ni [dict values [dict get $front instances]]} { continue }
        emit rect.$g.ng [dict get $p ng]
    }
    dict for {name p} [dict get $front predictions] {
        emit cin.$name.cin_pf [dict get $p cin_pf] %.4f
        emit rect.$name.ratio [dict get $p ratio] %.4f
        emit rect.$name.units_needed [dict get $p units_needed] %.3f
        emit rect.$name.idc_pred_ua [dict get $p idc_pred_ua] %.3f
    }
}

# The tool's predicted current with VDC held against what the rect bench
# delivered at that corner (a second simulation of the sizing's model).
# Under signoff it runs as the rect bench's post script: the log is
# $SIGNOFF_DIR/run.log, the corner and vdcf are signoff's.
proc ::towcap::cli::cmd_rect_pred {opts} {
    set corner [dict get $opts --corner]
    set vdcf [dict get $opts --vdcf]
    set log [dict get $opts --log]
    if {[dict get $opts --signoff]} {
        foreach v {SIGNOFF_DIR SIGNOFF_CORNER} {
            if {![info exists ::env($v)] || $::env($v) eq ""} {
                error "rect-pred --signoff runs under signoff, which sets $v; it is not set"
            }
        }
        set corner $::env(SIGNOFF_CORNER)
        set log [file join $::env(SIGNOFF_DIR) run.log]
        set vdcf ""
        foreach v {SIGNOFF_VDCF SIGNOFF_vdcf} {
            if {[info exists ::env($v)]} { set vdcf $::env($v) }
        }
        if {$vdcf eq ""} {
            error "rect-pred --signoff needs the bench's parameter vdcf (SIGNOFF_VDCF); it is not set"
        }
        # The prediction is for the tool's source; another peak would read
        # as a disagreement of the model, not of the source.
        set vp [dict get $::towcap::rect::setting vp_v]
        if {[info exists ::env(SIGNOFF_VDD)] && abs($::env(SIGNOFF_VDD) - $vp) > 1e-9} {
            error "signoff runs the bench at a source peak $::env(SIGNOFF_VDD) V; the tool predicts for $vp V"
        }
    }
    if {$log eq ""} {
        error "rect-pred needs --log, the rect bench's output"
    }
    if {![string is double -strict $vdcf] || $vdcf <= 0} {
        error "vdcf '$vdcf' is not a positive number of volts"
    }
    set in [inputs $opts]
    if {![dict exists [dict get $in corners] $corner]} {
        error "unknown corner '$corner'; corners are [dict keys [dict get $in corners]]"
    }
    set sim [::towcap::rect::bench_idc_ua $log]
    set front [sized_front $opts $in]
    set pred [expr {[::towcap::rect::predicted_idc [dict get $in fit] $front $corner $vdcf] * 1e6}]
    if {$sim <= 0} {
        error "the rect bench delivered $sim uA at $corner: no current to compare with"
    }
    emit idc_pred_ua $pred %.4f
    emit idc_pred_err_pct [expr {($pred / $sim - 1.0) * 100.0}] %.4f
    # The zero-load VDC without the shunt, from the shunt sizing's line
    # through the study's two held points, against the bench's open copy.
    set rows [::towcap::rect::load_record [dict get $opts --study] [dict get $in corners]]
    set points [::towcap::shunt::rectifier_points [dict get $in corners] $rows $front]
    set open_sim [::towcap::spice::number [::towcap::spice::parse \
        [::towcap::spice::read_text $log "the rect bench's log"]] vdc_open_v $log]
    set open_pred [dict get $points $corner vdc_open_v]
    emit vdc_open_pred_v $open_pred %.4f
    emit vdc_open_pred_err_pct [expr {($open_pred / $open_sim - 1.0) * 100.0}] %.4f
}

# The front end's start-up study: the fe bench's deck at the chosen
# corners and loads; prints each run's figures, leaves the waves in
# --rundir for docs/front_end_plot.py.
proc ::towcap::cli::cmd_fe_study {opts} {
    set corners [::towcap::limits::corners [dict get $opts --limits]]
    set res [::towcap::fe::study [dict get $opts --bench] $corners [dict get $opts --corners] \
        [dict get $opts --loads] [dict get $opts --rundir] [dict get $opts --jobs]]
    dict for {name byload} $res {
        dict for {il figs} $byload {
            set tag fe.$name.[format %g [expr {$il * 1e6}]]ua
            dict for {k v} $figs { emit $tag.$k $v %.5g }
        }
    }
}

# The second simulation of the settled clamp (design review R21): the fe
# bench's zero-load VDC at --corner against the crossing of the bias
# bench's shunt current with the sizing's rectifier line, from 3.0 to
# 3.6 V in 10 mV steps; within 50 mV, or the command fails.
proc ::towcap::cli::cmd_fe_clamp {opts} {
    set in [inputs $opts]
    set corner [dict get $opts --corner]
    if {![dict exists [dict get $in corners] $corner]} {
        error "unknown corner '$corner'; corners are [dict keys [dict get $in corners]]"
    }
    set front [sized_front $opts $in]
    set rows [::towcap::rect::load_record [dict get $opts --study] [dict get $in corners]]
    set row [::towcap::rect::chosen_row $rows $corner]
    set scale [::towcap::shunt::cin_scale $front]
    set vdcs {}
    for {set k 0} {$k <= 60} {incr k} { lappend vdcs [format %.2f [expr {3.0 + 0.01 * $k}]] }
    file mkdir [dict get $opts --rundir]
    lassign [::towcap::fe::clamp_check [dict get $opts --bias-bench] [dict get $opts --fe-bench] \
        [dict get [dict get $in corners] $corner] [list ::towcap::shunt::line_a $row $scale] $vdcs \
        [dict get $opts --rundir]] dc fe
    emit fe_clamp.$corner.dc_v $dc %.4f
    emit fe_clamp.$corner.fe_v $fe %.4f
    emit fe_clamp.$corner.diff_mv [expr {($fe - $dc) * 1000.0}] %.1f
    ::towcap::fe::clamp_agree $dc $fe
    puts PASS
}

# The rectifier study: every variant at every corner, its record for the
# sizing (committed, with its generator named), a CSV for the plot, and a
# Markdown table for docs/rectifier-study.md.
proc ::towcap::cli::cmd_rect_study {opts} {
    set corners [::towcap::limits::corners [dict get $opts --limits]]
    set fit [::towcap::subvt::load [dict get $opts --fit] $corners]
    set groups [::towcap::rect::sized_groups $fit $corners]
    set rows [::towcap::rect::study $corners [file join [dict get $opts --rundir] rect] \
        [dict get $opts --jobs] $groups]
    set record [dict get $opts --record]
    set text [::towcap::rect::record_text $rows "tclsh tool/towcap.tcl rect-study"]
    set fh [open $record.tmp w]
    puts $fh $text
    close $fh
    file rename -force $record.tmp $record
    set fields $::towcap::rect::row_fields
    set csv [dict get $opts --csv]
    file mkdir [file dirname $csv]
    set fh [open $csv w]
    puts $fh [join [list variant corner {*}$fields] ,]
    foreach r $rows {
        if {[dict exists $r error]} { continue }
        puts $fh [join [list [dict get $r variant] [dict get $r corner] {*}[lmap k $fields {format %.6g [dict get $r $k]}]] ,]
    }
    close $fh
    puts "| variant | corner | Cin (pF) | I at 1.6 V (uA) | I at 2.5 V (uA) | delivered/ideal at 1.6 V | zero-load VDC (V) | VDC at 30 uA (V) | efficiency at 30 uA (%) | largest hv Vds (V) | bias (uA) |"
    puts "|---|---|---|---|---|---|---|---|---|---|---|"
    set failed 0
    foreach r $rows {
        if {[dict exists $r error]} {
            puts "| [dict get $r variant] | [dict get $r corner] | run failed: [dict get $r error] |||||||||"
            incr failed
            continue
        }
        puts [format "| %s | %s | %.2f | %.1f | %.1f | %.3f | %.2f | %.2f | %.1f | %.2f | %.2f |" \
            [dict get $r variant] [dict get $r corner] [dict get $r cin_pf] [dict get $r idc_low_ua] \
            [dict get $r idc_high_ua] [dict get $r ratio_low] [dict get $r vdc_open_v] \
            [dict get $r vdc_load_v] [dict get $r eff_pct] [dict get $r hv_vds_max_v] [dict get $r bias_ua]]
    }
    puts "# wrote $record and $csv; $failed run(s) failed"
}

proc ::towcap::cli::cmd_fit {opts} {
    set corners [::towcap::limits::corners [dict get $opts --limits]]
    set fit [::towcap::fit::write [::towcap::size::fit_fingers] $corners \
        [dict get $opts --rundir] [dict get $opts --fit] "tclsh tool/towcap.tcl fit"]
    dict for {device fingers} $fit {
        dict for {key entry} $fingers {
            dict for {name p} [dict get $entry corners] {
                foreach k {i0_a vth_v n resid_pct ron_ohm} {
                    if {[dict exists $p $k]} {
                        emit fit.$device.$key.$name.$k [dict get $p $k]
                    }
                }
            }
        }
    }
}

# At tt against a second simulation: the divider's sized finger, and each
# rectifier finger's subthreshold figures and on-resistance. A finger that
# could not be checked (its run failed) is a miss, never a skip.
proc ::towcap::cli::cmd_check_fit {opts} {
    set in [inputs $opts]
    set div [sized_divider $opts]
    set fit [dict get $in fit]
    set tt [dict get $in corners tt]
    set rundir [dict get $opts --rundir]
    set checks [list [list [dict get $div device] [dict get $div w_um] [dict get $div l_um]]]
    dict for {device fingers} [::towcap::rect::fit_fingers] {
        foreach f $fingers {
            lassign $f w l
            ::towcap::subvt::check_finger $device "rectifier finger $w/$l um of $device" $w $l
            lappend checks [list $device $w $l]
        }
    }
    set misses [list]
    foreach c $checks {
        lassign $c device w l
        set key [::towcap::subvt::finger_key $w $l]
        puts "# finger $w/$l um of $device at tt"
        set steps [list subthreshold [list ::towcap::fit::second_simulation $fit $device $w $l tt $tt $rundir]]
        if {[::towcap::subvt::is_switch $device]} {
            lappend steps on-resistance [list ::towcap::fit::switch_second_simulation $fit $device $w $l tt $tt $rundir]
        }
        foreach {what step} $steps {
            if {[catch {{*}$step} r]} {
                lappend misses "$device $key at tt: the $what check could not run: $r"
                continue
            }
            dict for {k v} $r {
                if {$k ne "misses"} { emit check_fit.$device.$key.$k $v }
            }
            lappend misses {*}[dict get $r misses]
        }
    }
    Verdict check-fit $misses
}

# Each miss on a line of its own, then the verdict; exit 1 on any miss.
proc ::towcap::cli::Verdict {check misses} {
    foreach miss $misses { puts "MISS: $miss" }
    if {[llength $misses]} {
        puts "$check FAIL: [llength $misses] miss(es)"
        exit 1
    }
    puts "$check PASS"
}

proc ::towcap::cli::cmd_schematics {opts} {
    set div [sized_divider $opts]
    set in [inputs $opts]
    set front [sized_front $opts $in]
    set shunt [dict get [sized_shunt $opts $front $in] sizes]
    set cin [dict get $front cin]
    set rect [dict create groups [dict get $front groups] instances [dict get $front instances]]
    set schematics [list \
        [dict get $opts --sch] [::towcap::xschem::divider_updates $div] \
        [dict get $opts --cin-sch] [::towcap::xschem::cin_updates $cin] \
        [dict get $opts --rect-sch] [::towcap::xschem::rect_updates $rect] \
        [dict get $opts --shunt-sch] [::towcap::xschem::shunt_updates $shunt]]
    set bias [::towcap::bias::groups]
    ::towcap::xschem::write_views $schematics [dict get $opts --sizes] \
        [::towcap::xschem::sizes_text $div "tclsh tool/towcap.tcl schematics" \
            [concat [::towcap::xschem::front_sizes_lines $cin $rect $shunt] \
                [::towcap::bias::sizes_lines $bias] [::towcap::ldo::all_sizes_lines] \
                [::towcap::creg::sizes_lines [::towcap::creg::design]]]]
    ::towcap::bias::write_schematic [dict get $opts --bias-sch] $bias "tclsh tool/towcap.tcl schematics"
    ::towcap::ldo::write_views [file dirname [dict get $opts --bias-sch]] "tclsh tool/towcap.tcl schematics"
    ::towcap::creg::write_views [file dirname [dict get $opts --bias-sch]] "tclsh tool/towcap.tcl schematics"
    puts "wrote [join [dict keys $schematics] {, }], [dict get $opts --bias-sch], the LDO's and CREG's schematics and symbols and [dict get $opts --sizes]"
}

# opcheck on a netlist at one or all corners; under signoff, on the netlist
# and corner that signoff gives, printing the worst error for its row.
proc ::towcap::cli::cmd_opcheck {opts} {
    set div [sized_divider $opts]
    set corners [::towcap::limits::corners [dict get $opts --limits]]
    if {[dict get $opts --signoff]} {
        foreach v {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_CORNER SIGNOFF_DIR} {
            if {![info exists ::env($v)] || $::env($v) eq ""} {
                error "opcheck --signoff runs under signoff, which sets $v; it is not set"
            }
        }
        set name $::env(SIGNOFF_CORNER)
        if {![dict exists $corners $name]} {
            error "signoff's corner '$name' is not a locked corner"
        }
        set header ".include [file normalize $::env(SIGNOFF_HEADER)]"
        set r [::towcap::opcheck::divider_corner $div $name $header $::env(SIGNOFF_NETLIST) \
            [file join $::env(SIGNOFF_DIR) towcap]]
        Report $name $r
        emit worst_err_pct [dict get $r worst_pct] %.4f
        return
    }
    set which [dict get $opts --corner]
    if {$which eq "all"} {
        set names [dict keys $corners]
    } elseif {[dict exists $corners $which]} {
        set names [list $which]
    } else {
        error "unknown corner '$which'; corners are [dict keys $corners]"
    }
    set netlist [dict get $opts --netlist]
    if {![file readable $netlist]} {
        error "netlist $netlist cannot be read"
    }
    set results [dict create]
    foreach name $names {
        set header [::towcap::spice::corner_header [dict get $corners $name]]
        set r [::towcap::opcheck::divider_corner $div $name $header $netlist \
            [file join [dict get $opts --rundir] opcheck]]
        Report $name $r
        dict set results $name $r
    }
    lassign [::towcap::opcheck::worst_of $results] at key pct
    puts "opcheck.worst = $at $key"
    emit opcheck.worst_err_pct $pct %.4f
    set limit [::towcap::limits::spec_bound [dict get $opts --config] div_op_agreement max]
    if {![::towcap::opcheck::within $pct $limit]} {
        puts "opcheck FAIL: [format %.2f $pct]% at $at ($key) exceeds $limit%"
        exit 1
    }
    puts "opcheck PASS: worst [format %.2f $pct]% at $at ($key), limit $limit%"
}

proc ::towcap::cli::Report {name r} {
    foreach k {idiv_na vtap_v} {
        emit op.$name.$k.predicted [dict get $r predicted $k]
        emit op.$name.$k.simulated [dict get $r simulated $k]
        emit op.$name.$k.err_pct [dict get $r errors $k] %.4f
    }
}

# The model at one point: everything is computed before the first line, so
# an input out of the domain gives an error and no output.
proc ::towcap::cli::cmd_model {opts} {
    set p [::towcap::model::point [dict get $opts --vrms] [dict get $opts --f] \
        [dict get $opts --cin] [dict get $opts --vout]]
    foreach k {vod_v icin_a pout_w iout_bridge_a} {
        emit $k [dict get $p $k] %.8g
    }
}

proc ::towcap::cli::cmd_sweep {opts} {
    set points [::towcap::model::sweep [dict get $opts --vrms] [dict get $opts --f] \
        [dict get $opts --cin] [dict get $opts --vout]]
    set cols {cin_f vout_v vod_v icin_a pout_w iout_bridge_a}
    set rows [list]
    foreach p $points {
        lappend rows [list [dict get $p cin] [dict get $p vout] [dict get $p vod_v] \
            [dict get $p icin_a] [dict get $p pout_w] [dict get $p iout_bridge_a]]
    }
    set csv [dict get $opts --csv]
    file mkdir [file dirname $csv]
    set fh [open $csv w]
    puts $fh "# written by tclsh tool/towcap.tcl sweep: the paper's model (Eqs. 2-7) and the ideal bridge's charge balance"
    puts $fh [join $cols ,]
    foreach r $rows { puts $fh [join [lmap v $r {format %.8g $v}] ,] }
    close $fh
    set p0 [lindex $points 0]
    puts "# [format %g [dict get $p0 vrms]] V RMS (Vp [format %.4g [dict get $p0 vp]] V), [format %g [dict get $p0 f]] Hz: the paper's model (VOD, ICin, Pout) and the ideal bridge's charge balance (iout_bridge_a); also in $csv"
    puts [format "%-10s %-8s %-12s %-12s %-12s %-12s" {*}$cols]
    foreach r $rows {
        puts [format "%-10.4g %-8.4g %-12.6g %-12.6g %-12.6g %-12.6g" {*}$r]
    }
}

# check-model: every line, then each miss; exit 1 on any miss or on a run
# that could not be made (an ngspice failure is never a pass).
proc ::towcap::cli::cmd_check_model {opts} {
    set rundir [file join [dict get $opts --rundir] model]
    if {[catch {::towcap::modelcheck::check $rundir} r]} {
        Verdict check-model [list "check-model could not run: $r"]
    }
    foreach line [dict get $r lines] { puts $line }
    Verdict check-model [dict get $r misses]
}

# study: the rows as a CSV (for docs/model_study_plot.py) and a Markdown
# table for docs/model-study.md.
proc ::towcap::cli::cmd_study {opts} {
    set rows [::towcap::modelcheck::study [file join [dict get $opts --rundir] model]]
    set cols {setting vrms f_hz cin_f ratio vout_v iout_paper_a iout_bridge_a iout_tran_a
              paper_norm bridge_norm tran_norm paper_dev_pct bridge_dev_pct settle_dev_pct vdrop_v}
    set csv [dict get $opts --csv]
    file mkdir [file dirname $csv]
    set fh [open $csv w]
    puts $fh [join $cols ,]
    foreach r $rows {
        puts $fh [join [lmap c $cols {
            expr {$c eq "setting" ? [dict get $r $c] : [format %.8g [dict get $r $c]]}
        }] ,]
    }
    close $fh
    puts "| setting | Vout/Vp | Vout (V) | paper (uA) | charge balance (uA) | transient (uA) | paper against transient | charge balance against transient |"
    puts "|---|---|---|---|---|---|---|---|"
    foreach r $rows {
        puts [format "| %s | %.2f | %.4g | %.5g | %.5g | %.5g | %+.2f%% | %+.3f%% |" \
            [dict get $r setting] [dict get $r ratio] [dict get $r vout_v] \
            [expr {[dict get $r iout_paper_a] * 1e6}] [expr {[dict get $r iout_bridge_a] * 1e6}] \
            [expr {[dict get $r iout_tran_a] * 1e6}] [dict get $r paper_dev_pct] [dict get $r bridge_dev_pct]]
    }
    foreach setting {mains chip} {
        emit study.$setting.paper_within_3pct_to_ratio \
            [::towcap::modelcheck::study_reach $rows $setting 3.0] %.2f
    }
    emit study.closed_form_3pct_ratio [::towcap::model::domain_limit 3.0] %.4f
    puts "# wrote $csv"
}

proc ::towcap::cli::cmd_merge {opts} {
    set cell [dict get $opts cell]
    foreach {key path} [list --in build/magic/$cell.spice --out build/merged/$cell.spice] {
        if {[dict get $opts $key] eq ""} { dict set opts $key $path }
    }
    set counts [::towcap::merge::file_merge [dict get $opts --in] [dict get $opts --out] $cell]
    puts [format "%s: %d MOS instances became %d, %d MIM units became %d; wrote %s" $cell \
        [dict get $counts mos_in] [dict get $counts mos_out] \
        [dict get $counts cap_in] [dict get $counts cap_out] [dict get $opts --out]]
}

proc ::towcap::cli::main {argv} {
    set argv [lassign $argv cmd]
    variable command_defaults
    set commands [dict keys $command_defaults]
    if {$cmd ni $commands} {
        error "unknown command '$cmd'; commands are $commands"
    }
    if {$cmd eq "merge"} {
        set argv [lassign $argv cell]
        if {$cell eq "" || [string index $cell 0] eq "-"} {
            error "merge needs a cell: tclsh tool/towcap.tcl merge CELL"
        }
        set opts [options $cmd $argv]
        dict set opts cell $cell
        cmd_merge $opts
        return
    }
    set opts [options $cmd $argv]
    cmd_[string map {- _} $cmd] $opts
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::towcap::cli::main $argv} msg]} {
        puts stderr "towcap: $msg"
        exit 1
    }
}
