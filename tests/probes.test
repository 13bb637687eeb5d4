# docs/probes/step_figures.py and ldo_study.py: figures on hand-made inputs
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

proc step_figures {name} {
    set out [exec python3 [file join $::root docs probes step_figures.py] \
        [file join $::root tests cases $name] 100e-6 200e-6 299e-6 2>@1]
    set figs [dict create]
    foreach {all k v} [regexp -all -inline -line {^(\w+) = (\S+)$} $out] { dict set figs $k $v }
    return $figs
}

test probes-step-ring {a dip of 100 mV that rings once past its settled value, and a release of 70 mV} -body {
    # Up: VREG 1.20 before, least 1.10, settled 1.18; the 10 mV past 1.18
    # is 12.5% of the 80 mV dip: two swings. Down: greatest 1.25 from 1.18,
    # settled 1.20: one swing.
    set f [step_figures step_ring.txt]
    list [dict get $f undershoot_mv] [dict get $f undershoot_past_settled_mv] [dict get $f swings_up] \
        [dict get $f overshoot_mv] [dict get $f overshoot_past_settled_mv] [dict get $f swings_down]
} -result {100.00 80.00 2 70.00 50.00 1}

test probes-step-order {the deepest dip and the highest peak are found in either order} -body {
    set a [step_figures step_order_a.txt]
    set b [step_figures step_order_b.txt]
    list [dict get $a undershoot_mv] [dict get $b undershoot_mv] [dict get $a overshoot_mv] [dict get $b overshoot_mv]
} -result {100.00 100.00 70.00 70.00}

test probes-step-garbled {a garbled line is an error naming it} -body {
    step_figures step_garbled.txt
} -returnCodes error -match glob -result {*step_garbled.txt:2: '99e-6 1.2o' is not TIME VREG*}

test probes-step-short {a run that does not cover both edges is an error} -body {
    step_figures step_short_run.txt
} -returnCodes error -match glob -result {*the run covers 0 to 0.00025 s*}

test probes-step-missing {a missing file is an error} -body {
    step_figures step_none.txt
} -returnCodes error -match glob -result {step_figures: *step_none.txt*}

proc study {code} {
    set dir [file join $::root docs probes]
    return [exec python3 -c "import sys; sys.path.insert(0, '$dir'); import ldo_study as L; $code" 2>@1]
}

test probes-study-worst {the least margin is picked in either order; a point with no margin is listed, not taken} -body {
    set a [study {print(L.pick_worst([(('tt', '1.6', '0'), {'pm_deg': 50.0}), (('ss_cold', '3.6', '30u'), {'pm_deg': 44.9}), (('ff_hot', '1.6', '1u'), {})], 'x'))}]
    set b [study {print(L.pick_worst([(('ss_cold', '3.6', '30u'), {'pm_deg': 44.9}), (('tt', '1.6', '0'), {'pm_deg': 50.0})], 'x'))}]
    list $a $b
} -result {{((44.9, 'ss_cold', '3.6', '30u', nan), ['ff_hot 1.6 V 1u'])} {((44.9, 'ss_cold', '3.6', '30u', nan), [])}}

test probes-study-none {no point with a margin is an error} -body {
    study {L.pick_worst([(('tt', '1.6', '0'), {})], 'x')}
} -returnCodes error -match glob -result {*no loop run printed pm_deg*}

test probes-study-seed-missing {a seed that printed no VREG is an error, never left out} -body {
    study {L.seed_values([{'vreg': 1.2}, {}, {'vreg': 1.21}], 'x')}
} -returnCodes error -match glob -result {*seed 2 printed no vreg*}

cleanupTests
