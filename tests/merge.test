# tool/merge.tcl: identical parallel fingers become one instance with m;
# fingers that differ in one parameter, one net or their length stay apart;
# drain and source in either order merge with their junctions swapped; MOS
# capacitors merge whatever their shorted junctions; a series chain does
# not merge; MIM units merge only plate for plate; a garbled instance, a
# missing file and an empty subcircuit fail naming the input; and each
# drawn cell's merged netlist holds the same MOS width on each net
# quadruple as Magic's extraction (`make merged`, counted here by the
# test's own reading, not the tool's).
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::root tool merge.tcl]

namespace eval merge_test {}

# A subcircuit holding LINES, merged; returns the merged text's device
# lines (comments and the subcircuit's frame left out).
proc merge_test::devices {lines} {
    set text ".subckt t A B C VSS\n[join $lines \n]\n.ends t\n"
    lassign [::towcap::merge::merge_text $text "case"] out counts
    set devs {}
    foreach l [split $out \n] {
        if {[regexp {^[XxCcRr]} $l]} { lappend devs $l }
    }
    return $devs
}

set p1 {sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u pre_layout=0}

test merge-two-fingers {two equal fingers on the same nets become one with m=2} -body {
    merge_test::devices [list "X0 A B C A $p1" "X1 A B C A $p1"]
} -result [list "X0 A B C A $p1 m=2"]

test merge-m-sums {fingers that already carry m add up} -body {
    merge_test::devices [list "X0 A B C A $p1 m=3" "X1 A B C A $p1" "X2 A B C A $p1 m=2"]
} -result [list "X0 A B C A $p1 m=6"]

test merge-one-parameter {fingers that differ in ad alone stay apart} -body {
    llength [merge_test::devices [list "X0 A B C A $p1" \
        "X1 A B C A sg13_hv_pmos ad=3.4p pd=10.38u as=1.9p ps=10.38u w=10u l=1u pre_layout=0"]]
} -result 2

test merge-one-net {fingers that differ in the gate alone stay apart} -body {
    llength [merge_test::devices [list "X0 A B C A $p1" "X1 A VSS C A $p1"]]
} -result 2

test merge-bulk {fingers that differ in the bulk alone stay apart} -body {
    llength [merge_test::devices [list "X0 A B C A $p1" "X1 A B C C $p1"]]
} -result 2

test merge-length {a parallel pair of different lengths does not merge} -body {
    llength [merge_test::devices [list "X0 A B C A $p1" \
        "X1 A B C A sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2u pre_layout=0"]]
} -result 2

test merge-mos-capacitor {fingers with drain, source and bulk on one net merge whatever their junctions, whose totals stay} -body {
    merge_test::devices [list \
        "X0 VSS B VSS VSS sg13_hv_nmos ad=3p pd=18u as=9p ps=60u w=9u l=9u pre_layout=0" \
        "X1 VSS B VSS VSS sg13_hv_nmos ad=3p pd=18u as=0 ps=0 w=9u l=9u pre_layout=0 m=2"]
} -result {{X0 VSS B VSS VSS sg13_hv_nmos ad=3e-12 pd=1.8e-05 as=3e-12 ps=2e-05 w=9u l=9u pre_layout=0 m=3}}

test merge-mos-capacitor-bulk {drain and source on one net, the bulk on another: junctions that differ stay apart} -body {
    llength [merge_test::devices [list \
        "X0 A B A VSS sg13_hv_nmos ad=3p pd=18u as=9p ps=60u w=9u l=9u pre_layout=0" \
        "X1 A B A VSS sg13_hv_nmos ad=3p pd=18u as=0 ps=0 w=9u l=9u pre_layout=0"]]
} -result 2

test merge-model {an NMOS and a PMOS of the same size on the same nets stay apart} -body {
    llength [merge_test::devices [list "X0 A B C VSS $p1" \
        "X1 A B C VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u pre_layout=0"]]
} -result 2

# The end finger's larger junction (3.4p on C) with drain and source in
# both orders: each pair merges, its junctions moved with the nets, and the
# merged instance names the lesser net, A, as its drain.
set end_as {sg13_hv_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=1u pre_layout=0}
set end_ad {sg13_hv_pmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=1u pre_layout=0}

test merge-swapped-first-ordered {drain A source C, then drain C source A with the junctions swapped: one instance} -body {
    merge_test::devices [list "X0 A B C A $end_as" "X1 C B A A $end_ad"]
} -result [list "X0 A B C A $end_as m=2"]

test merge-swapped-first-reversed {drain C source A first: written with A first and its junctions swapped} -body {
    merge_test::devices [list "X0 C B A A $end_ad" "X1 A B C A $end_as"]
} -result [list "X0 A B C A $end_as m=2"]

test merge-swapped-junction-differs {drain and source swapped without their junctions: the end finger differs, stays apart} -body {
    llength [merge_test::devices [list "X0 A B C A $end_as" "X1 C B A A $end_as"]]
} -result 2

test merge-series {a series chain of equal fingers does not merge} -body {
    llength [merge_test::devices [list "X0 A B n1 VSS $p1" "X1 n1 B n2 VSS $p1" "X2 n2 B C VSS $p1"]]
} -result 3

test merge-mim {equal MIM units plate for plate merge; one with its plates the other way round stays apart} -body {
    merge_test::devices [list "X0 A B cap_cmim l=30u w=30u" "X1 A B cap_cmim l=30u w=30u" \
        "X2 B A cap_cmim l=30u w=30u" "X3 A B cap_cmim l=20u w=30u"]
} -result [list "X0 A B cap_cmim l=30u w=30u m=2" "X2 B A cap_cmim l=30u w=30u" "X3 A B cap_cmim l=20u w=30u"]

test merge-pass-through {wiring capacitances, resistors and other subcircuits pass through as written} -body {
    merge_test::devices [list "Cw0 A B 3.5e-14" "Rfloat0 C 0 1e15" "X5 A B other_cell" "X6 A B other_cell"]
} -result [list "Cw0 A B 3.5e-14" "Rfloat0 C 0 1e15" "X5 A B other_cell" "X6 A B other_cell"]

test merge-continuation {a finger written over two lines merges with one written on one} -body {
    merge_test::devices [list "X0 A B C A sg13_hv_pmos ad=1.9p pd=10.38u" "+ as=1.9p ps=10.38u w=10u l=1u pre_layout=0" \
        "X1 A B C A $p1"]
} -result [list "X0 A B C A $p1 m=2"]

test merge-counts {the counts of MOS and MIM instances before and after} -body {
    set text ".subckt t A B C\nX0 A B C A $p1\nX1 C B A A $p1\nX2 A A C A $p1\nX3 A B cap_cmim l=30u w=30u\nX4 A B cap_cmim l=30u w=30u\n.ends t\n"
    lindex [::towcap::merge::merge_text $text case] 1
} -result {mos_in 3 mos_out 2 cap_in 2 cap_out 1}

test merge-garbled-bare-word {a bare word among a finger's parameters is refused, naming the input} -body {
    merge_test::devices [list "X0 A B C A sg13_hv_pmos w=10u junk l=1u"]
} -returnCodes error -result {case: instance 'X0' has a word 'junk' among its parameters}

test merge-garbled-nets {a MOS finger with three nets is refused} -body {
    merge_test::devices [list "X0 A B C sg13_hv_pmos w=10u l=1u"]
} -returnCodes error -result {case: MOS instance 'X0' has 3 nets, not 4}

test merge-garbled-value {a parameter with no value is refused} -body {
    merge_test::devices [list "X0 A B C A sg13_hv_pmos w= l=1u"]
} -returnCodes error -result {case: instance 'X0' has a parameter 'w=' that is not key=value}

test merge-garbled-model {an instance with a name alone is refused} -body {
    merge_test::devices [list "X0"]
} -returnCodes error -result {case: instance 'X0' has no nets or no model}

test merge-garbled-m {m that is not a positive whole number is refused} -body {
    merge_test::devices [list "X0 A B C A $p1 m=0.5"]
} -returnCodes error -result {case: instance 'X0' has m=0.5, not a positive whole number}

test merge-empty-subckt {a subcircuit with no devices is refused} -body {
    ::towcap::merge::merge_text ".subckt t A B\n* nothing here\n.ends t\n" case
} -returnCodes error -result {case: the subcircuit has no devices}

test merge-no-subckt {a file with no subcircuit is refused} -body {
    ::towcap::merge::merge_text "* tc_x, extracted by Magic\n" case
} -returnCodes error -result {case: no .subckt}

test merge-no-ends {a subcircuit with no .ends is refused} -body {
    ::towcap::merge::merge_text ".subckt t A B\nX0 A B C A $p1\n" case
} -returnCodes error -result {case: the subcircuit has no .ends}

test merge-missing-file {a missing extracted netlist is refused, naming it} -body {
    set d [scratch merge_missing]
    ::towcap::merge::file_merge $d/tc_none.spice $d/out.spice tc_none
} -returnCodes error -match glob -result {the extracted netlist */tc_none.spice of tc_none is missing*}

test merge-garbled-width {a width that is not a number fails the width check} -body {
    set d [scratch merge_width]
    write_file $d/in.spice ".subckt t A B C\nX0 A B C A sg13_hv_pmos w=10x l=1u\n.ends t\n"
    ::towcap::merge::file_merge $d/in.spice $d/out.spice t
} -returnCodes error -match glob -result "*/merge_width/in.spice: '10x' is not a number"

test merge-cli-no-cell {the command without a cell is refused} -body {
    towcap_cli merge
} -match glob -result {1 *merge needs a cell*}

# The drawn cells as `make merged` writes them: Magic's extraction and the
# merged netlist, read here by a counter of the test's own.
proc merge_test::widths {path} {
    set fh [open $path r]
    set text [string map {"\n+" " "} [read $fh]]
    close $fh
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    set totals [dict create]
    set count 0
    foreach line [split $text \n] {
        if {![regexp {^[Xx]\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:hv|lv)_[np]mos)\s(.*)$} $line -> d g s b model rest]} {
            continue
        }
        regexp {(?:^|\s)w=([0-9.]+)([fpnum]?)} $rest -> w ws
        regexp {(?:^|\s)l=(\S+)} $rest -> l
        set m 1
        regexp {(?:^|\s)m=([0-9]+)} $rest -> m
        set ds [lsort [list $d $s]]
        set key [list $model {*}$ds $g $b $l]
        set add [expr {$w * ($ws eq "" ? 1 : [dict get $scale $ws]) * 1e6 * $m}]
        dict set totals $key [expr {([dict exists $totals $key] ? [dict get $totals $key] : 0) + $add}]
        incr count $m
    }
    return [list $count $totals]
}

test merge-cells {each drawn cell: the merged netlist has Magic's MOS width on every quadruple, and as many fingers by m} -body {
    set rc [catch {exec make -C $::root -s merged 2>@1} out]
    if {$rc} { error "make merged failed: $out" }
    set bad {}
    foreach cell {tc_div tc_cin tc_rect tc_shunt tc_bias tc_ea tc_ldo tc_creg} {
        lassign [merge_test::widths [file join $::root build magic $cell.spice]] n_magic w_magic
        lassign [merge_test::widths [file join $::root build merged $cell.spice]] n_merged w_merged
        if {$n_magic != $n_merged} { lappend bad "$cell: $n_magic fingers against $n_merged" }
        if {[lsort [dict keys $w_magic]] ne [lsort [dict keys $w_merged]]} {
            lappend bad "$cell: the quadruples differ"
            continue
        }
        dict for {k w} $w_magic {
            if {abs($w - [dict get $w_merged $k]) > 1e-6 * $w} { lappend bad "$cell $k: $w against [dict get $w_merged $k] um" }
        }
    }
    set bad
} -result {}

cleanupTests
