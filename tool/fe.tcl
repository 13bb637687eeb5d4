# The front end's start-up study (docs/front-end.md): the fe bench's own
# deck (benches/tb_fe.spice, the schematic cells) run from a cold start at
# chosen corners and loads, each run writing VDC, VPRO and the shunt's
# current for the plot and printing the bench's figures.

namespace eval ::towcap::fe {
    variable wave_vectors {v(vdc) v(vpro) i(vmsh) i(vmb)}
}

# The bench deck with its parameters filled in, the corner's model lines
# on top and a wrdata of the waves after the transient. A deck without its
# transient or a parameter left unfilled is an error naming the bench.
proc ::towcap::fe::deck {bench_text corner vdd_v iload_a wave_file} {
    variable wave_vectors
    set t [string map [list "{vdd}" $vdd_v "{iload}" $iload_a] $bench_text]
    if {[regexp {\{(vdd|iload)\}} $t -> p]} {
        error "the fe bench still names the parameter {$p} after it was filled in"
    }
    set lines [split $t \n]
    set i [lsearch -regexp $lines {^tran }]
    if {$i < 0} {
        error "the fe bench has no tran line to run"
    }
    set lines [linsert $lines [expr {$i + 1}] "wrdata $wave_file $wave_vectors"]
    return [join [linsert $lines 1 [::towcap::spice::corner_header $corner]] \n]
}

# Runs the study: every corner of NAMES at every load of LOADS_A, JOBS at a
# time. Returns {corner {load figures}}; the waves are in RUNDIR.
proc ::towcap::fe::study {bench corners names loads_a rundir jobs} {
    set text [::towcap::spice::read_text $bench "the fe bench"]
    set runs [list]
    set keys [list]
    foreach name $names {
        if {![dict exists $corners $name]} {
            error "unknown corner '$name'; corners are [dict keys $corners]"
        }
        foreach il $loads_a {
            set tag ${name}_[format %g [expr {$il * 1e6}]]ua
            lappend runs [list $rundir $tag [deck $text [dict get $corners $name] 5.0 $il $tag.txt] \
                {vdc_max_v vdc_min_v t_up_us ishunt_ua ibias_na vpro_v hv_vds_max_v}]
            lappend keys $name $il
        }
    }
    set res [::towcap::spice::run_parallel $runs $jobs]
    set out [dict create]
    foreach {name il} $keys r $res {
        lassign $r status figs
        if {$status ne "ok"} {
            error "the start-up run at $name with $il A failed: $figs"
        }
        dict set out $name $il $figs
    }
    return $out
}

# --- The second simulation of the settled clamp (design review R21) --------
#
# The fe bench's settled zero-load VDC at a corner against the clamp that
# the bias bench's operating points give: the shunt's current with VPRO
# from tc_bias, over VDC held, crosses the rectifier's delivered current
# (the sizing's line, tool/shunt.tcl) where the front end settles. The
# two come from different simulations (a transient with the rectifier, and
# DC points without it), so they agree only if both are right.

# The bias bench's deck with VDC stepped over VDCS (V), an operating point
# at each, printing ish_<k> (A, the shunt's drain current) for each k. The
# bench must hold VDC on a source vdd at {vdcf} and read the shunt on vmsh.
proc ::towcap::fe::sweep_deck {bench_text corner vdcs} {
    if {![regexp -line {^vdd vdc 0 \{vdcf\}$} $bench_text]} {
        error "the bias bench does not hold VDC on 'vdd vdc 0 \{vdcf\}'"
    }
    if {![regexp -line {^vmsh } $bench_text]} {
        error "the bias bench has no vmsh to read the shunt's current on"
    }
    if {![llength $vdcs]} {
        error "no VDC to step the bias bench over"
    }
    set t [string map [list "{vdcf}" [lindex $vdcs 0]] $bench_text]
    set lines [split $t \n]
    set i [lsearch -exact $lines op]
    if {$i < 0} {
        error "the bias bench has no op line to step"
    }
    set body [list]
    set k 0
    foreach v $vdcs {
        lappend body "alter vdd dc=$v" op "let ish = i(vmsh)" "echo \"ish_$k = \$&ish\""
        incr k
    }
    set lines [lreplace $lines $i $i {*}$body]
    return [join [linsert $lines 1 [::towcap::spice::corner_header $corner]] \n]
}

# The VDC in V where the shunt's current POINTS ({vdc_v ishunt_a} each, in
# any order) first reaches the rectifier's current, LINE a command that
# takes VDC and returns the delivered current in A: linear between the two
# points around the crossing. No crossing in the points' span is an error.
proc ::towcap::fe::clamp_crossing {points line} {
    if {[llength $points] < 2} {
        error "the clamp needs two or more points of the shunt's current, not [llength $points]"
    }
    foreach p $points {
        if {[llength $p] != 2 || ![string is double -strict [lindex $p 0]] \
                || ![string is double -strict [lindex $p 1]]} {
            error "a point of the shunt's current '$p' is not {vdc_v ishunt_a}"
        }
    }
    set pts [lsort -real -index 0 $points]
    set prev {}
    foreach p $pts {
        lassign $p v i
        set d [expr {$i - [{*}$line $v]}]
        if {$prev ne "" && [lindex $prev 1] < 0 && $d >= 0} {
            lassign $prev v0 d0
            return [expr {$v0 + ($v - $v0) * (0.0 - $d0) / ($d - $d0)}]
        }
        set prev [list $v $d]
    }
    error "the shunt's current does not cross the rectifier's between [lindex $pts 0 0] and [lindex $pts end 0] V"
}

# The agreement of the fe bench's settled VDC FE_V with the DC clamp
# DC_V: their difference in mV, at most LIMIT_MV either way, or an error.
proc ::towcap::fe::clamp_agree {dc_v fe_v {limit_mv 50.0}} {
    foreach v [list $dc_v $fe_v] {
        if {![string is double -strict $v]} {
            error "a clamp voltage '$v' is not a number"
        }
    }
    set diff [expr {($fe_v - $dc_v) * 1000.0}]
    if {abs($diff) > $limit_mv} {
        error "the fe bench settles at $fe_v V, [format %.1f $diff] mV from the DC clamp at $dc_v V: more than $limit_mv mV"
    }
    return $diff
}

# Runs the comparison at CORNER: the bias sweep over VDCS and the fe bench
# at zero load for 300 us, both on the benches' schematic cells, in
# RUNDIR. LINE as in clamp_crossing. Returns {dc_v fe_v}; clamp_agree
# judges them.
proc ::towcap::fe::clamp_check {bias_bench fe_bench corner line vdcs rundir} {
    set bias [::towcap::spice::read_text $bias_bench "the bias bench"]
    set fe [::towcap::spice::read_text $fe_bench "the fe bench"]
    # Twice the bench's 150 us, its windows moved with it: the schematic
    # cells reach their clamp more slowly than the extracted ones that
    # signoff simulates (docs/front-end.md), and the comparison wants the
    # settled value.
    foreach must {"tran 2n 150u " "from=145u to=150u" "from=135u to=140u"} {
        if {[string first $must $fe] < 0} {
            error "the fe bench has no '$must' to run for twice as long"
        }
    }
    set fe [string map {"tran 2n 150u " "tran 2n 300u " "from=145u to=150u" "from=295u to=300u"
        "from=135u to=140u" "from=285u to=290u"} $fe]
    set sweep [sweep_deck $bias $corner $vdcs]
    set names [list]
    for {set k 0} {$k < [llength $vdcs]} {incr k} { lappend names ish_$k }
    set figs [::towcap::spice::run $rundir clamp_sweep $sweep $names]
    set points [list]
    foreach v $vdcs n $names { lappend points [list $v [dict get $figs $n]] }
    set dc [clamp_crossing $points $line]
    set text [string map [list "{vdd}" 5.0 "{iload}" 0] $fe]
    set deck [join [linsert [split $text \n] 1 [::towcap::spice::corner_header $corner]] \n]
    set ff [::towcap::spice::run $rundir clamp_fe $deck {vdc_avg_v}]
    return [list $dc [dict get $ff vdc_avg_v]]
}
