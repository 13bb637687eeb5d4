# The step-down model (tool/model.tcl) against ngspice transients of an
# ideal source, an ideal-diode bridge behind Cin and a DC voltage sink:
#   (a) Pout from the transient against the paper's model within 3% where
#       the paper's model applies, and against the charge balance everywhere;
#   (b) Pout linear in Cin at fixed Vout (residual and intercept);
#   (c) VOD from the integral against the closed form at Vout/Vp = 0.3, 0.6,
#       0.9, where the whole half period would give another figure;
#   (d) the charge balance's drop term against a transient with a fixed
#       drop in series with each diode, at one point on chip.
# Every deviation is a figure against the transient: figure / transient - 1.
# The domain of (a) is set by construction from the closed forms (where the
# paper's model is within 3% of the charge balance), so (a) follows from the
# charge balance's agreement; what it adds is that the tool's integral
# lands where the closed forms say, over a grid of Cin.
# Each judgement is a proc of its own over plain numbers, so that the tests
# can feed it cases just past each bound; `check` runs them all and returns
# the lines to print and the misses.

namespace eval ::towcap::modelcheck {
    # The check's source: the mains, where the paper's model is meant to hold.
    variable vrms 230.0
    variable f_hz 50.0
    variable cins_f {0.25e-9 0.5e-9 1e-9 2e-9}
    variable vouts_v {1 3.3 10 15 30 50}
    # Linearity in Cin is read at 3.3 V, the paper's regulated output
    # (Section IV), taken here as a Vout inside the domain.
    variable linear_vout_v 3.3
    variable paper_tol_pct 3.0
    variable bridge_tol_pct 0.5
    variable settle_tol_pct 0.1
    variable residual_max_pct 0.1
    variable intercept_max_pct 0.1
    variable closed_tol_pct 1e-4
    variable closed_ratios {0.3 0.6 0.9}
    # (d) the drop term of the charge balance, on chip: 5 V peak, 1 MHz,
    # 5 pF into 1.6 V (the LDO's lowest VDC) through 0.3 V drops.
    variable drop_point {vrms 3.5355339059327378 f_hz 1e6 cin_f 5e-12 vout_v 1.6 vdrop_v 0.3}
    variable drop_tol_pct 0.5
    # The transient: steps a period, periods in all; the window is set from
    # the sink's settling (window below).
    variable steps_per_period 2000
    variable periods 5
    # The "ideal diode" of the model in a form ngspice solves: about 3 mV
    # forward at these currents, 1 nA backwards. A steeper one (n = 0.001)
    # stalled ngspice's step control for over ten minutes at 2 nF and 16 V.
    variable diode_model ".model dideal d(is=1e-9 n=0.01)"
    # The study's two settings (the mains, and 5 V peak at 1 MHz on chip)
    # and its values of Vout/Vp.
    variable study_settings {
        mains {vrms 230.0 f_hz 50.0 cin_f 1e-9}
        chip {vrms 3.5355339059327378 f_hz 1e6 cin_f 5e-12}
    }
    variable study_ratios {0.01 0.02 0.05 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9}
}

# The measuring window. The sink is a fixed voltage, so Cin's swing is
# periodic once Cin has been charged to one peak and discharged to the
# other: from the first negative peak, 0.75 of a period after t = 0. The
# window skips the whole periods that contain it and one more, and ends
# with the run; returns a dict with the periods skipped and the times.
proc ::towcap::modelcheck::window {f_hz periods} {
    set settle_periods 0.75
    set skip [expr {int(ceil($settle_periods)) + 1}]
    if {$periods < $skip + 2} {
        error "a transient of $periods periods leaves fewer than two periods after the $skip it skips"
    }
    set t [expr {1.0 / $f_hz}]
    return [dict create settle_periods $settle_periods skip $skip periods $periods \
        t0_s [expr {$skip * $t}] tstop_s [expr {$periods * $t}] period_s $t]
}

# The deck of one point; it prints iout_a (the sink's mean current over the
# window), the first and last period of the window, and the largest
# voltage from the bridge input to the sink in the window. The source's
# peak is sqrt(2) VRMS in the deck's own words, not the model's, so that
# an error in the model's peak shows as a miss. VDROP_V puts a fixed drop
# (a DC source) in series with each diode, for the charge balance's drop
# term.
proc ::towcap::modelcheck::deck {vrms f_hz cin_f vout_v {vdrop_v 0}} {
    variable steps_per_period
    variable periods
    variable diode_model
    set w [window $f_hz $periods]
    set tstep [expr {[dict get $w period_s] / $steps_per_period}]
    set t0 [dict get $w t0_s]
    set tstop [dict get $w tstop_s]
    set t1 [expr {$t0 + [dict get $w period_s]}]
    set tlast [expr {$tstop - [dict get $w period_s]}]
    return [join [list \
        "* towcap check-model: ideal source, ideal-diode bridge behind Cin, DC voltage sink" \
        ".param vpeak = {sqrt(2) * $vrms}" \
        "vs acp acm sin(0 {vpeak} $f_hz)" \
        "cin acp x $cin_f" \
        "d1 x n1 dideal" \
        "vdr1 n1 out $vdrop_v" \
        "d2 acm n2 dideal" \
        "vdr2 n2 out $vdrop_v" \
        "vdr3 0 n3 $vdrop_v" \
        "d3 n3 x dideal" \
        "vdr4 0 n4 $vdrop_v" \
        "d4 n4 acm dideal" \
        "vsink out 0 $vout_v" \
        $diode_model \
        ".control" \
        "set num_threads=1" \
        "tran $tstep $tstop 0 $tstep" \
        "meas tran iout_a avg i(vsink) from=$t0 to=$tstop" \
        "meas tran ifirst_a avg i(vsink) from=$t0 to=$t1" \
        "meas tran ilast_a avg i(vsink) from=$tlast to=$tstop" \
        "let vd1 = v(x) - v(out)" \
        "meas tran vdrop_v max vd1 from=$t0 to=$tstop" \
        "echo \"iout_a = \$&iout_a\"" \
        "echo \"ifirst_a = \$&ifirst_a\"" \
        "echo \"ilast_a = \$&ilast_a\"" \
        "echo \"vdrop_v = \$&vdrop_v\"" \
        ".endc" \
        ".end"] \n]
}

# One transient: returns the model's point with the transient's figures
# added (pout_tran_w = Vout times the sink's mean current) and the charge
# balance with the deck's series drop (iout_bridge_drop_a).
proc ::towcap::modelcheck::transient {vrms f_hz cin_f vout_v rundir name {vdrop_v 0}} {
    set p [::towcap::model::point $vrms $f_hz $cin_f $vout_v]
    set r [::towcap::spice::run [file join $rundir $name] $name \
        [deck $vrms $f_hz $cin_f $vout_v $vdrop_v] {iout_a ifirst_a ilast_a vdrop_v}]
    dict for {k v} $r { dict set p $k $v }
    dict set p pout_tran_w [expr {$vout_v * [dict get $r iout_a]}]
    dict set p iout_bridge_drop_a [::towcap::model::iout_bridge [dict get $p vp] $f_hz $cin_f $vout_v $vdrop_v]
    return $p
}

# GOT against REF: "" within TOL_PCT, else a sentence. A figure that is not
# a number or a zero reference is a miss, never a pass.
proc ::towcap::modelcheck::judge {what got ref tol_pct} {
    foreach v [list $got $ref] {
        if {![::towcap::spice::finite $v]} {
            return "$what: '$v' is not a number"
        }
    }
    if {$ref == 0} {
        return "$what: the reference is zero"
    }
    set err [deviation_pct $got $ref]
    if {abs($err) <= $tol_pct} { return "" }
    return "$what: [format %.6g $got] against [format %.6g $ref] ([format %+.4f $err]%, limit ±$tol_pct%)"
}

proc ::towcap::modelcheck::deviation_pct {got ref} {
    return [expr {(double($got) / $ref - 1.0) * 100.0}]
}

# The entry of largest magnitude in a list of {label value}; an empty list
# or a value that is not a number is an error.
proc ::towcap::modelcheck::worst {pairs} {
    if {![llength $pairs]} { error "no figures to take the worst of" }
    set best ""
    foreach pair $pairs {
        lassign $pair label value
        if {![::towcap::spice::finite $value]} {
            error "figure '$label' is '$value', not a number"
        }
        if {$best eq "" || abs($value) > abs([lindex $best 1])} {
            set best [list $label [expr {double($value)}]]
        }
    }
    return $best
}

# (b): a line through CINS and POUTS; the residual and the intercept as
# percentages of the largest Pout, each judged against its bound. Returns
# a dict with slope, intercept_w, residual_pct, intercept_pct and misses.
proc ::towcap::modelcheck::linearity {cins pouts residual_max_pct intercept_max_pct} {
    if {[llength $cins] < 3} {
        error "linearity in Cin needs three or more points, not [llength $cins]"
    }
    foreach v [concat $cins $pouts] {
        if {![::towcap::spice::finite $v]} {
            error "linearity in Cin: '$v' is not a number"
        }
    }
    lassign [::towcap::fit::line $cins $pouts] slope intercept
    set top 0.0
    foreach p $pouts { if {abs($p) > $top} { set top [expr {abs($p)}] } }
    if {$top == 0} { error "linearity in Cin: every Pout is zero" }
    set resid 0.0
    foreach c $cins p $pouts {
        set r [expr {abs($p - ($slope * $c + $intercept)) / $top * 100.0}]
        if {$r > $resid} { set resid $r }
    }
    set icpt [expr {abs($intercept) / $top * 100.0}]
    set misses [list]
    if {$slope <= 0} {
        lappend misses "linearity: Pout falls as Cin grows (slope [format %.4g $slope] W/F)"
    }
    if {$resid > $residual_max_pct} {
        lappend misses "linearity: residual [format %.4f $resid]% of the largest Pout exceeds $residual_max_pct%"
    }
    if {$icpt > $intercept_max_pct} {
        lappend misses "linearity: intercept [format %.4f $icpt]% of the largest Pout exceeds $intercept_max_pct%"
    }
    return [dict create slope $slope intercept_w $intercept residual_pct $resid \
        intercept_pct $icpt misses $misses]
}

# (c) at one Vout/Vp: the VOD the model prints (its integral) against the
# closed form. VOD does not depend on Cin; the point takes 1 nF.
proc ::towcap::modelcheck::closed_form {vrms f_hz ratio tol_pct} {
    set vp [::towcap::model::peak $vrms]
    set p [::towcap::model::point $vrms $f_hz 1e-9 [expr {$ratio * $vp}]]
    set integral [dict get $p vod_v]
    set closed [dict get $p vod_closed_v]
    set whole [::towcap::model::vod_whole_half_period $vp [dict get $p vout]]
    set miss [judge "vod_integral_vs_closed at Vout/Vp = $ratio" $integral $closed $tol_pct]
    return [dict create ratio $ratio vod_integral_v $integral vod_closed_v $closed \
        vod_whole_v $whole whole_dev_pct [deviation_pct $whole $closed] miss $miss]
}

# Everything: returns a dict {lines LIST misses LIST}. An ngspice failure
# is an error (the caller prints it as a failure), never a pass.
proc ::towcap::modelcheck::check {rundir} {
    variable vrms
    variable f_hz
    variable cins_f
    variable vouts_v
    variable linear_vout_v
    variable paper_tol_pct
    variable bridge_tol_pct
    variable settle_tol_pct
    variable residual_max_pct
    variable intercept_max_pct
    variable closed_tol_pct
    variable closed_ratios
    variable periods
    set lines [list]
    set misses [list]
    set vp [::towcap::model::peak $vrms]
    set a_max [::towcap::model::domain_limit $paper_tol_pct]
    set w [window $f_hz $periods]
    variable diode_model
    variable drop_point
    variable drop_tol_pct
    lappend lines "# source: [format %g $vrms] V RMS (Vp [format %.3f $vp] V), [format %g $f_hz] Hz; a bridge of ideal diodes ($diode_model) behind Cin into a DC voltage sink"
    lappend lines "# grid: Cin [join $cins_f {, }] F x Vout [join $vouts_v {, }] V ([expr {[llength $cins_f] * [llength $vouts_v]}] transients)"
    lappend lines "# domain of the paper's model: Vout/Vp <= [format %.4f $a_max] (Vout <= [format %.2f [expr {$a_max * $vp}]] V), set by construction where its closed form is within $paper_tol_pct% of the charge balance; outside it the deviation is printed, not judged"
    lappend lines "# deviations are each figure against the transient: figure / transient - 1"
    lappend lines "# window: periods [expr {[dict get $w skip] + 1}] to $periods (t = [format %g [expr {[dict get $w t0_s] * 1e3}]] to [format %g [expr {[dict get $w tstop_s] * 1e3}]] ms); the sink is a fixed voltage, so Cin's swing repeats from the first negative peak at [dict get $w settle_periods] period, and [dict get $w skip] periods are skipped; the first and last period of the window must agree within $settle_tol_pct%"
    set paper_devs [list]
    set bridge_devs [list]
    set linear_cins [list]
    set linear_pouts [list]
    foreach cin $cins_f {
        foreach vout $vouts_v {
            set tag "cin=[format %g $cin] vout=$vout"
            set name [format "point_%g_%g" [expr {$cin * 1e12}] $vout]
            set p [transient $vrms $f_hz $cin $vout $rundir $name]
            set a [expr {$vout / $vp}]
            set inside [expr {$a <= $a_max}]
            set pd [deviation_pct [dict get $p pout_w] [dict get $p pout_tran_w]]
            set bd [deviation_pct [expr {$vout * [dict get $p iout_bridge_a]}] \
                [dict get $p pout_tran_w]]
            lappend lines [format "point %-22s vout/vp = %.4f  pout_tran_w = %.6e  pout_model_w = %.6e  model_dev_pct = %+.3f%s  bridge_dev_pct = %+.4f  vdrop_v = %.2e" \
                $tag $a [dict get $p pout_tran_w] [dict get $p pout_w] $pd \
                [expr {$inside ? "" : " (outside the domain)"}] $bd [dict get $p vdrop_v]]
            if {$inside} {
                set m [judge "paper's model at $tag" [dict get $p pout_w] [dict get $p pout_tran_w] $paper_tol_pct]
                if {$m ne ""} { lappend misses $m }
                lappend paper_devs [list $tag $pd]
            }
            set m [judge "charge balance at $tag" [expr {$vout * [dict get $p iout_bridge_a]}] \
                [dict get $p pout_tran_w] $bridge_tol_pct]
            if {$m ne ""} { lappend misses $m }
            lappend bridge_devs [list $tag $bd]
            set m [judge "settling at $tag (first against last period of the window)" \
                [dict get $p ifirst_a] [dict get $p ilast_a] $settle_tol_pct]
            if {$m ne ""} { lappend misses $m }
            if {$vout == $linear_vout_v} {
                lappend linear_cins $cin
                lappend linear_pouts [dict get $p pout_tran_w]
            }
        }
    }
    lassign [worst $paper_devs] at dev
    lappend lines "model.worst_in_domain_dev_pct = [format %.4f $dev]"
    lappend lines "model.worst_in_domain_at = $at"
    lassign [worst $bridge_devs] at dev
    lappend lines "bridge.worst_dev_pct = [format %.4f $dev]"
    lappend lines "bridge.worst_at = $at"

    set lin [linearity $linear_cins $linear_pouts $residual_max_pct $intercept_max_pct]
    lappend lines "# linearity: Pout from the transients at Vout = $linear_vout_v V over Cin [join $linear_cins {, }] F"
    lappend lines "linearity.slope_w_per_f = [format %.6e [dict get $lin slope]]"
    lappend lines "linearity.intercept_w = [format %.4e [dict get $lin intercept_w]]"
    lappend lines "# bounds: intercept and residual each at most $intercept_max_pct% and $residual_max_pct% of the largest Pout"
    lappend lines "linearity.intercept_pct = [format %.5f [dict get $lin intercept_pct]]"
    lappend lines "linearity.residual_pct = [format %.5f [dict get $lin residual_pct]]"
    lappend misses {*}[dict get $lin misses]

    lappend lines "# VOD: Simpson integral over t1..t2 against the closed form (tolerance $closed_tol_pct%); the whole half period shown beside"
    foreach ratio $closed_ratios {
        set c [closed_form $vrms $f_hz $ratio $closed_tol_pct]
        lappend lines [format "vod at vout/vp = %.1f: integral %.9g V, closed form %.9g V, whole half period %.6g V (%+.1f%%)" \
            $ratio [dict get $c vod_integral_v] [dict get $c vod_closed_v] \
            [dict get $c vod_whole_v] [dict get $c whole_dev_pct]]
        if {[dict get $c miss] ne ""} { lappend misses [dict get $c miss] }
    }

    dict with drop_point {}
    set d [transient $vrms $f_hz $cin_f $vout_v $rundir drop $vdrop_v]
    set want [dict get $d iout_bridge_drop_a]
    lappend lines "# drop term: [format %g [::towcap::model::peak $vrms]] V peak, [format %g $f_hz] Hz, Cin [format %g $cin_f] F into $vout_v V through $vdrop_v V in series with each diode"
    lappend lines "drop.iout_tran_a = [format %.6e [dict get $d iout_a]]"
    lappend lines "drop.iout_bridge_drop_a = [format %.6e $want]"
    lappend lines "drop.dev_pct = [format %.4f [deviation_pct $want [dict get $d iout_a]]]"
    set m [judge "charge balance with drops at Vout = $vout_v V, Vdrop = $vdrop_v V" \
        $want [dict get $d iout_a] $drop_tol_pct]
    if {$m ne ""} { lappend misses $m }
    return [dict create lines $lines misses $misses]
}

# The study (docs/model-study.md): the paper's model, the charge balance and
# the ideal-diode transient side by side over Vout/Vp, at the mains and in
# the on-chip form. Both models scale with f Cin Vp, so each setting's
# currents are also given over 4 f Cin Vp. Returns a list of row dicts, one
# per setting and Vout/Vp.
proc ::towcap::modelcheck::study {rundir} {
    variable study_settings
    variable study_ratios
    set rows [list]
    dict for {setting s} $study_settings {
        dict with s {}
        set vp [::towcap::model::peak $vrms]
        set scale [expr {4.0 * $f_hz * $cin_f * $vp}]
        foreach a $study_ratios {
            set vout [expr {$a * $vp}]
            set p [transient $vrms $f_hz $cin_f $vout $rundir [format "study_%s_%g" $setting $a]]
            set paper [dict get $p icin_a]
            set bridge [dict get $p iout_bridge_a]
            set tran [dict get $p iout_a]
            lappend rows [dict create setting $setting vrms $vrms vp $vp f_hz $f_hz cin_f $cin_f \
                ratio $a vout_v $vout iout_paper_a $paper iout_bridge_a $bridge iout_tran_a $tran \
                paper_norm [expr {$paper / $scale}] bridge_norm [expr {$bridge / $scale}] \
                tran_norm [expr {$tran / $scale}] \
                paper_dev_pct [deviation_pct $paper $tran] \
                bridge_dev_pct [deviation_pct $bridge $tran] \
                settle_dev_pct [deviation_pct [dict get $p ifirst_a] [dict get $p ilast_a]] \
                vdrop_v [dict get $p vdrop_v]]
        }
    }
    return $rows
}

# The largest Vout/Vp of a setting's rows up to which every row's paper
# deviation stays within TOL_PCT; 0 if the first one is already outside.
proc ::towcap::modelcheck::study_reach {rows setting tol_pct} {
    set reach 0.0
    foreach r $rows {
        if {[dict get $r setting] ne $setting} { continue }
        if {abs([dict get $r paper_dev_pct]) > $tol_pct} { break }
        set reach [dict get $r ratio]
    }
    return $reach
}
