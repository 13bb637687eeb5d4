# The ideal capacitive step-down of *A fully integrated mains AC-DC
# interface with capacitive step-down*, Section III (Eqs. 2-7, Fig. 2), and
# the exact charge balance of an ideal bridge behind Cin feeding a DC sink.
#
# The paper's model: Vin(t) = sqrt(2) Vrms sin(2 pi f t), V1 = Vin - Vout,
# t1 and t2 the zero crossings of V1 in the positive half period,
# VOD = (2/T) * integral of V1 from t1 to t2 (the conducting interval only),
# ICin = VOD 2 pi f Cin, Pout = ICin Vout.
#
# The charge balance: an ideal bridge behind Cin into a fixed Vout moves
# Cin's voltage from -(Vp - Vout - 2 Vdrop) to +(Vp - Vout - 2 Vdrop) each
# half period, so Iout = 4 f Cin (Vp - Vout - 2 Vdrop). The paper's model
# falls below it as Vout/Vp grows; the model study (docs/model-study.md)
# says where each holds.

namespace eval ::towcap::model {
    # Simpson intervals over t1..t2: the integrand is one arc of a sine, so
    # the rule's error is far below the 1e-6 the model check allows.
    variable simpson_intervals 2000
    variable pi [expr {acos(-1.0)}]
}

# A plain decimal number (digits, a point, an exponent), or an error naming
# the input. Tcl alone would read 010 as octal 8 and 0x10 as 16, and take
# 1e400 as infinity; none of these is a figure a designer means.
proc ::towcap::model::Number {name value unit example} {
    if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $value]} {
        error "$name '$value' is not a number (give $unit as a plain decimal number, such as $example)"
    }
    # A leading zero is decimal here, not octal.
    regsub {^([+-]?)0+([0-9])} $value {\1\2} value
    set x [expr {double($value)}]
    if {$x != 0 && (abs($x) > 1e30 || abs($x) < 1e-30)} {
        error "$name '$value' is out of the model's range (1e-30 to 1e30 $unit)"
    }
    return $x
}

# The inputs of one point, checked against the model's domain: a source
# above 0 V RMS and 0 Hz, a capacitor above 0 F, and 0 <= Vout < Vp (at
# Vout >= Vp the bridge never conducts). Returns a dict with Vp added.
proc ::towcap::model::inputs {vrms f cin vout} {
    set vrms [Number vrms $vrms "volts RMS" 230]
    set f [Number f $f hertz 50]
    set cin [Number cin $cin farads 1e-9]
    set vout [Number vout $vout volts 3.3]
    if {$vrms <= 0} { error "vrms must be above 0 V, not $vrms V" }
    if {$f <= 0} { error "f must be above 0 Hz, not $f Hz" }
    if {$cin <= 0} { error "cin must be above 0 F, not $cin F" }
    if {$vout < 0} { error "vout must be 0 V or more, not $vout V" }
    set vp [peak $vrms]
    if {$vout >= $vp} {
        error "vout $vout V must be below the source's peak sqrt(2)*vrms = [format %.6g $vp] V: the bridge never conducts"
    }
    return [dict create vrms $vrms f $f cin $cin vout $vout vp $vp]
}

proc ::towcap::model::peak {vrms} {
    return [expr {sqrt(2.0) * $vrms}]
}

# Eq. 4: the zero crossings t1 < t2 of V1 = Vp sin(2 pi f t) - Vout in the
# first half period, in seconds.
proc ::towcap::model::crossings {vp vout f} {
    variable pi
    set theta1 [expr {asin($vout / $vp)}]
    set w [expr {2.0 * $pi * $f}]
    return [list [expr {$theta1 / $w}] [expr {($pi - $theta1) / $w}]]
}

# Eq. 5 by composite Simpson: VOD = (2/T) * integral of V1 over t1..t2.
proc ::towcap::model::vod_integral {vp vout f} {
    variable simpson_intervals
    variable pi
    lassign [crossings $vp $vout $f] t1 t2
    set n $simpson_intervals
    set h [expr {($t2 - $t1) / $n}]
    set w [expr {2.0 * $pi * $f}]
    set sum 0.0
    for {set k 0} {$k <= $n} {incr k} {
        set v1 [expr {$vp * sin($w * ($t1 + $k * $h)) - $vout}]
        if {$k == 0 || $k == $n} {
            set weight 1.0
        } elseif {$k % 2} {
            set weight 4.0
        } else {
            set weight 2.0
        }
        set sum [expr {$sum + $weight * $v1}]
    }
    set integral [expr {$sum * $h / 3.0}]
    return [expr {2.0 * $f * $integral}]
}

# Eq. 5 in closed form, with theta1 = asin(Vout/Vp):
# VOD = (2 Vp cos(theta1) - Vout (pi - 2 theta1)) / pi.
proc ::towcap::model::vod_closed {vp vout} {
    variable pi
    set theta1 [expr {asin($vout / $vp)}]
    return [expr {(2.0 * $vp * cos($theta1) - $vout * ($pi - 2.0 * $theta1)) / $pi}]
}

# What Eq. 5 would give over the whole half period instead of t1..t2:
# 2 Vp / pi - Vout. Only the model check uses it, to show how far apart
# the two are at its points.
proc ::towcap::model::vod_whole_half_period {vp vout} {
    variable pi
    return [expr {2.0 * $vp / $pi - $vout}]
}

# Eqs. 6 and 7.
proc ::towcap::model::icin {vod f cin} {
    variable pi
    return [expr {$vod * 2.0 * $pi * $f * $cin}]
}

# The charge balance of a bridge behind Cin into a fixed Vout, with a drop
# of VDROP across each of the two conducting devices; zero when the drops
# leave no overdrive (the bridge then never conducts).
proc ::towcap::model::iout_bridge {vp f cin vout {vdrop 0.0}} {
    set head [expr {$vp - $vout - 2.0 * $vdrop}]
    if {$head <= 0} { return 0.0 }
    return [expr {4.0 * $f * $cin * $head}]
}

# One point of the model: VOD from the integral (Eq. 5 as written) and
# from the closed form, ICin, Pout, and the bridge's charge balance.
proc ::towcap::model::point {vrms f cin vout} {
    set in [inputs $vrms $f $cin $vout]
    dict with in {}
    set vod [vod_integral $vp $vout $f]
    set icin [icin $vod $f $cin]
    set p [dict create vrms $vrms f $f cin $cin vout $vout vp $vp \
        vod_v $vod vod_closed_v [vod_closed $vp $vout] icin_a $icin \
        pout_w [expr {$icin * $vout}] iout_bridge_a [iout_bridge $vp $f $cin $vout]]
    dict for {k v} $p {
        if {![::towcap::spice::finite $v]} {
            error "the model's $k is '$v' at vrms $vrms, f $f, cin $cin, vout $vout: the inputs are out of its range"
        }
    }
    return $p
}

# Every point of a sweep over CINS and VOUTS, all checked before any is
# returned, so that a bad entry gives an error and no table.
proc ::towcap::model::sweep {vrms f cins vouts} {
    foreach {name list} [list cin $cins vout $vouts] {
        if {![string is list $list]} {
            error "the sweep's $name list '$list' is not a list of numbers"
        }
        if {![llength $list]} { error "the sweep's $name list is empty" }
    }
    set points [list]
    foreach cin $cins {
        foreach vout $vouts {
            lappend points [point $vrms $f $cin $vout]
        }
    }
    return $points
}

# The paper's current over the charge balance's, at Vout/Vp = A: both
# scale with f Cin Vp, so the ratio depends on A alone:
# (pi/2) (VOD/Vp) / (1 - A).
proc ::towcap::model::paper_over_bridge {a} {
    variable pi
    return [expr {0.5 * $pi * [vod_closed 1.0 $a] / (1.0 - $a)}]
}

# The largest Vout/Vp at which the paper's model is within TOL_PCT of the
# charge balance (the ratio falls with Vout/Vp from 1 at 0), by bisection.
proc ::towcap::model::domain_limit {tol_pct} {
    if {![::towcap::spice::finite $tol_pct] || $tol_pct <= 0 || $tol_pct >= 100} {
        error "the domain's tolerance must be a percentage above 0 and below 100, not '$tol_pct'"
    }
    set want [expr {1.0 - $tol_pct / 100.0}]
    set lo 0.0
    set hi 0.999999
    for {set k 0} {$k < 60} {incr k} {
        set mid [expr {0.5 * ($lo + $hi)}]
        if {[paper_over_bridge $mid] >= $want} { set lo $mid } else { set hi $mid }
    }
    return $lo
}
