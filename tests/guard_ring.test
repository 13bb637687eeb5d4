# checks/guard_ring.py: a closed p+ ring on Metal1, tied to VSS, around every
# Activ passes; one grid step past each part of the rule fails and names the
# place; where the check picks a widest gap, a ring or a first piece, the
# order of the shapes in the file does not decide; every input it cannot
# judge fails with a sentence naming the input and exit 2.
# The cases are written at test time by tests/cases/guard_ring_cases.py.
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval guard_ring_test {
    variable python python3
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        set python $::env(PYTHON_EXE)
    }
    variable check [file join $::root checks guard_ring.py]
    variable dir [scratch guard_ring]
}

# Runs the check; returns {exit_code output} with stderr in the output.
proc guard_ring_test::run {args} {
    variable python
    variable check
    set rc [catch {exec $python $check {*}$args 2>@1} out opts]
    regsub {\nchild process exited abnormally$} $out {} out
    if {!$rc} { return [list 0 $out] }
    set code [lindex [dict get $opts -errorcode] 2]
    if {$code eq ""} { set code 1 }
    return [list $code $out]
}

# The value of one `name = value` line of the check's output.
proc guard_ring_test::figure {out name} {
    if {![regexp -line "^$name = (.*)$" $out -> v]} {
        error "the check printed no $name"
    }
    return $v
}

proc guard_ring_test::last {out} {
    return [lindex [split $out \n] end]
}

proc guard_ring_test::case {name} {
    variable dir
    return [file join $dir $name.gds]
}

# Runs the check on a case's cell "rect"; returns {exit_code output}.
proc guard_ring_test::on {name args} {
    return [run [case $name] rect {*}$args]
}

test guard-ring-cases {the case generator writes its GDS files} -body {
    exec $guard_ring_test::python [file join $::root tests cases guard_ring_cases.py] $guard_ring_test::dir
    lsort [lmap f [glob -directory $guard_ring_test::dir *.gds] {file rootname [file tail $f]}]
} -result {gap_5nm gaps_wide_first gaps_wide_last garbled good inner_5nm label_elsewhere m1_gap_5nm no_cont no_label no_m1 no_ring outer_5nm outside_one outside_two_first outside_two_last rings_big_first rings_big_last shorted stack_top}

test guard-ring-good {a closed ring on Metal1, tied to VSS, round two devices passes} -body {
    lassign [guard_ring_test::on good] code out
    set f {}
    foreach n {pass closed gap_um m1_closed net_connected inside_count outside_count} {
        lappend f [guard_ring_test::figure $out $n]
    }
    list $code $f [guard_ring_test::last $out]
} -result {0 {1 1 0.000 1 1 3 0} PASS}

test guard-ring-gap {a gap of one grid step (0.005 um) in the ring's Activ fails and is named} -body {
    lassign [guard_ring_test::on gap_5nm] code out
    list $code [guard_ring_test::figure $out closed] [guard_ring_test::figure $out gap_um] \
        [guard_ring_test::figure $out pass] \
        [string match "FAIL: *open*0.005 um at (10.000, 0.000) to (10.005, 0.500) um*" [guard_ring_test::last $out]]
} -result {1 0 0.005 0 1}

test guard-ring-gap-order {the widest of two gaps is named, its pieces written first or last} -body {
    set seen {}
    foreach c {gaps_wide_first gaps_wide_last} {
        lassign [guard_ring_test::on $c] code out
        set f [list $code]
        foreach n {gap_um gap_count gap_x0_um gap_y0_um} {
            lappend f [guard_ring_test::figure $out $n]
        }
        lappend seen $f
    }
    set seen
} -result {{1 0.010 2 20.000 19.500} {1 0.010 2 20.000 19.500}}

test guard-ring-m1-gap {Metal1 broken by one grid step along the ring fails} -body {
    lassign [guard_ring_test::on m1_gap_5nm] code out
    list $code [guard_ring_test::figure $out m1_closed] [guard_ring_test::figure $out m1_gap_um] \
        [string match "FAIL: Metal1 does not run the whole way round*0.005 um at (0.050, 8.000)*" [guard_ring_test::last $out]]
} -result {1 0 0.005 1}

test guard-ring-no-m1 {a ring not under Metal1 fails} -body {
    lassign [guard_ring_test::on no_m1] code out
    list $code [guard_ring_test::figure $out m1_closed] \
        [string match "FAIL: *is not under Metal1*" [guard_ring_test::last $out]]
} -result {1 0 1}

test guard-ring-no-cont {a ring with no Cont fails} -body {
    lassign [guard_ring_test::on no_cont] code out
    list $code [guard_ring_test::figure $out cont_count] \
        [string match "FAIL: *has no Cont between its Activ and its Metal1*" [guard_ring_test::last $out]]
} -result {1 0 1}

test guard-ring-outside {a device left outside the ring fails, named with its place} -body {
    lassign [guard_ring_test::on outside_one] code out
    list $code [guard_ring_test::figure $out outside_count] [guard_ring_test::figure $out outside_x0_um] \
        [string match "FAIL: 1 Activ piece(s)*outside*(33.000, 3.000) to (36.000, 4.000) um (from dev_n)" [guard_ring_test::last $out]]
} -result {1 1 33.000 1}

test guard-ring-outer-5nm {a device one grid step past the ring's outer edge fails} -body {
    lassign [guard_ring_test::on outer_5nm] code out
    list $code [guard_ring_test::figure $out outside_x0_um] \
        [string match "*(30.005, 3.000) to (33.005, 4.000) um (from dev_n)" [guard_ring_test::last $out]]
} -result {1 30.005 1}

test guard-ring-inner-5nm {a device one grid step inside the ring's inner edge passes} -body {
    lassign [guard_ring_test::on inner_5nm] code out
    list $code [guard_ring_test::figure $out outside_count] [guard_ring_test::last $out]
} -result {0 0 PASS}

test guard-ring-outside-order {of two devices outside, the lower is named, written first or last} -body {
    set seen {}
    foreach c {outside_two_first outside_two_last} {
        lassign [guard_ring_test::on $c] code out
        lappend seen [list $code [guard_ring_test::figure $out outside_count] \
            [guard_ring_test::figure $out outside_x0_um] [guard_ring_test::figure $out outside_y0_um] \
            [regexp {\(from (\S+)\)$} [guard_ring_test::last $out] -> cell] $cell]
    }
    set seen
} -result {{1 3 33.500 3.500 1 dev_p} {1 3 33.500 3.500 1 dev_p}}

test guard-ring-rings-order {of two closed p+ rings the outer is the ring, written first or last} -body {
    set seen {}
    foreach c {rings_big_first rings_big_last} {
        lassign [guard_ring_test::on $c] code out
        set f [list $code]
        foreach n {ring_count ring_x0_um ring_y0_um ring_x1_um ring_y1_um inside_count} {
            lappend f [guard_ring_test::figure $out $n]
        }
        lappend f [guard_ring_test::last $out]
        lappend seen $f
    }
    set seen
} -result {{0 2 0.000 0.000 30.000 20.000 4 PASS} {0 2 0.000 0.000 30.000 20.000 4 PASS}}

test guard-ring-no-label {a cell with no VSS label fails} -body {
    lassign [guard_ring_test::on no_label] code out
    list $code [guard_ring_test::figure $out net_labels] \
        [string match "FAIL: cell rect has no text label VSS on any metal" [guard_ring_test::last $out]]
} -result {1 0 1}

test guard-ring-label-elsewhere {a VSS label that the ring's metal does not reach fails and is named} -body {
    lassign [guard_ring_test::on label_elsewhere] code out
    list $code [guard_ring_test::figure $out net_labels] [guard_ring_test::figure $out net_connected] \
        [string match "FAIL: *not connected to the VSS label at (32.000, 10.000) um on Metal3" [guard_ring_test::last $out]]
} -result {1 1 0 1}

test guard-ring-other-net {asked for on VDC (--net), the ring fails: no VDC label, and it is on VSS} -body {
    lassign [guard_ring_test::on good --net VDC] code out
    list $code [string match "FAIL: cell rect has no text label VDC on any metal;*label(s) VSS*" [guard_ring_test::last $out]]
} -result {1 1}

test guard-ring-shorted {a ring on the VSS net and on a VDC label fails as a short} -body {
    lassign [guard_ring_test::on shorted] code out
    list $code [guard_ring_test::figure $out net_connected] [guard_ring_test::figure $out other_labels] \
        [string match "FAIL: *also on the net of label(s) VDC*" [guard_ring_test::last $out]]
} -result {1 1 1 1}

test guard-ring-stack-top {a VSS label on TopMetal1, through every via of the stack, passes} -body {
    lassign [guard_ring_test::on stack_top] code out
    list $code [guard_ring_test::figure $out net_connected] [guard_ring_test::last $out]
} -result {0 1 PASS}

test guard-ring-no-ring {a cell with no p+ tap fails} -body {
    lassign [guard_ring_test::on no_ring] code out
    list $code [guard_ring_test::figure $out ptap_count] \
        [string match "FAIL: cell rect has no p+ substrate tap*" [guard_ring_test::last $out]]
} -result {1 0 1}

test guard-ring-bench-fail {under --bench a judged fail exits 0 with pass = 0 and its sentence} -body {
    lassign [guard_ring_test::run [guard_ring_test::case outside_one] rect --bench] code out
    list $code [guard_ring_test::figure $out pass] [string match "FAIL: 1 Activ piece(s)*" [guard_ring_test::last $out]]
} -result {0 0 1}

test guard-ring-bench-pass {under --bench a good ring passes with pass = 1} -body {
    lassign [guard_ring_test::run [guard_ring_test::case good] rect --bench] code out
    list $code [guard_ring_test::figure $out pass] [guard_ring_test::last $out]
} -result {0 1 PASS}

test guard-ring-bench-unjudged {under --bench a missing GDS still fails with exit 2} -body {
    set f [file join $guard_ring_test::dir absent.gds]
    lassign [guard_ring_test::run $f rect --bench] code out
    list $code [string equal "FAIL: GDS file $f does not exist" [guard_ring_test::last $out]]
} -result {2 1}

# The extracted netlist's ports (--netlist, as signoff gives it): the ring's
# net must be a port of the cell there.
test guard-ring-netlist-port {VSS a port of the cell in the netlist passes} -body {
    set n [write_file [file join $guard_ring_test::dir port.spice] "* made here\n.subckt rect A\n+ B VSS\n.ends\n"]
    lassign [guard_ring_test::on good --netlist $n] code out
    list $code [guard_ring_test::figure $out net_is_port] [guard_ring_test::last $out]
} -result {0 1 PASS}

test guard-ring-netlist-no-port {VSS not a port of the cell in the netlist fails and says so} -body {
    set n [write_file [file join $guard_ring_test::dir noport.spice] "* made here\n.subckt rect A B VSSX\n.ends\n"]
    lassign [guard_ring_test::on good --netlist $n] code out
    list $code [guard_ring_test::figure $out net_is_port] \
        [string match "FAIL: VSS is not a port of rect in *noport.spice (ports: A B VSSX)" [guard_ring_test::last $out]]
} -result {1 0 1}

test guard-ring-netlist-no-subckt {a netlist without the cell's subcircuit cannot be judged} -body {
    set n [write_file [file join $guard_ring_test::dir other.spice] "* made here\n.subckt other VSS\n.ends\n"]
    lassign [guard_ring_test::on good --netlist $n] code out
    list $code [string match "FAIL: netlist *other.spice holds no .subckt rect" [guard_ring_test::last $out]]
} -result {2 1}

test guard-ring-netlist-missing {a missing netlist cannot be judged} -body {
    lassign [guard_ring_test::on good --netlist [file join $guard_ring_test::dir absent.spice]] code out
    list $code [string match "FAIL: netlist *absent.spice does not exist" [guard_ring_test::last $out]]
} -result {2 1}

test guard-ring-missing-gds {a missing GDS fails and names the file} -body {
    set f [file join $guard_ring_test::dir absent.gds]
    lassign [guard_ring_test::run $f rect] code out
    list $code [string equal "FAIL: GDS file $f does not exist" [guard_ring_test::last $out]]
} -result {2 1}

test guard-ring-garbled {a file that is not GDS fails and names the file} -body {
    set f [guard_ring_test::case garbled]
    lassign [guard_ring_test::run $f rect] code out
    list $code [string match "FAIL: $f cannot be read as GDS*" [guard_ring_test::last $out]]
} -result {2 1}

test guard-ring-missing-cell {a cell that is not in the GDS fails and names it} -body {
    lassign [guard_ring_test::run [guard_ring_test::case good] tc_nothing] code out
    list $code [string match "FAIL: cell tc_nothing is not in *good.gds" [guard_ring_test::last $out]]
} -result {2 1}

test guard-ring-missing-argument {a missing CELL, or no argument at all, fails and says which} -body {
    lassign [guard_ring_test::run [guard_ring_test::case good]] code1 out1
    lassign [guard_ring_test::run] code2 out2
    list $code1 [string match "FAIL: missing argument CELL (usage:*" [guard_ring_test::last $out1]] \
        $code2 [string match "FAIL: missing argument GDS and CELL (usage:*" [guard_ring_test::last $out2]]
} -result {2 1 2 1}

test guard-ring-net-no-value {--net with no name fails and says so} -body {
    lassign [guard_ring_test::on good --net] code out
    list $code [string match "FAIL: --net needs a net name*" [guard_ring_test::last $out]]
} -result {2 1}

# The divider as drawn has the same kind of ring: the tool's sizes into a
# scratch copy, the generator run on them, and the check on the GDS that
# Magic wrote.
test guard-ring-tc-div {the generated tc_div's ring passes} -body {
    set d [scratch guard_ring_tc_div]
    file copy [file join $::root xschem tc_div.sch] $d/tc_div.sch
    lassign [towcap_cli schematics --sch $d/tc_div.sch --sizes $d/sizes.tcl] rc out
    if {$rc} { error "the tool wrote no sizes: $out" }
    lassign [run_generator $d/sizes.tcl $d] rc mout
    if {$rc} { error "the generator failed: $mout" }
    lassign [guard_ring_test::run $d/gds/tc_div.gds tc_div --net VSS] code out
    set f [list $code]
    foreach n {closed m1_closed net_connected other_labels outside_count} {
        lappend f [guard_ring_test::figure $out $n]
    }
    lappend f [guard_ring_test::last $out]
} -result {0 1 1 1 0 0 PASS}

namespace delete guard_ring_test
cleanupTests
