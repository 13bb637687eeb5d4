# layout/tc_ldo.tcl: today's record, and the records it refuses naming the sizes file
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
if {[info commands ::towcap::ldo::all_sizes_lines] eq ""} {
    source [file join $::root tool ldo.tcl]
}

namespace eval ldo_layout_test {}

# The sub-cells' layouts as make draws them, drawn here where they are
# missing (a clean clone runs make test before make); a failed make fails
# the case that needs them rather than skipping it.
proc ldo_layout_test::subcells {} {
    if {[catch {exec make -C $::root -s build/mag/tc_ea.mag build/mag/tc_div.mag build/mag/tc_creg.mag 2>@1} out]} {
        error "make could not draw tc_ea, tc_div and tc_creg: $out"
    }
}

# Today's sizes dict with the tc_ldo record as the tool writes it into
# build/sizes.tcl.
proc ldo_layout_test::today {} {
    set sizes [dict create]
    foreach line [::towcap::ldo::all_sizes_lines] {
        eval $line
    }
    return $sizes
}

# A scratch folder holding a stale GDS and, with SUBCELLS 1, a copy of
# build/mag's cells other than tc_ldo's, where the sub-cells are read.
proc ldo_layout_test::folder {name subcells} {
    set d [scratch ldo_layout_$name]
    file mkdir $d/gds $d/mag
    write_file $d/gds/tc_ldo.gds "stale"
    if {$subcells} {
        foreach f [glob -nocomplain -directory [file join $::root build mag] *.mag] {
            if {![string match tc_ldo* [file tail $f]]} {
                file copy $f $d/mag
            }
        }
    }
    return $d
}

# Writes SIZES as the sizes file of a scratch folder (see folder) and runs
# the generator there; returns {exit_code gds_written output sizes_path
# folder}.
proc ldo_layout_test::draw {name sizes {subcells 0}} {
    set d [folder $name $subcells]
    set path [write_file $d/sizes.tcl "[list set sizes $sizes]\n"]
    lassign [run_generator $path $d tc_ldo] rc out
    return [list $rc [file exists $d/gds/tc_ldo.gds] $out $path $d]
}

# {exit_code gds_written message_found} for a case that must fail: the
# message must match PATTERN with @ standing for the sizes file's path and
# % for the scratch folder.
proc ldo_layout_test::refused {name sizes pattern {subcells 0}} {
    lassign [draw $name $sizes $subcells] rc gds out path d
    set pattern [string map [list @ $path % $d] $pattern]
    return [list $rc $gds [string match $pattern $out]]
}

# The port labels of a written tc_ldo.mag, sorted.
proc ldo_layout_test::ports {d} {
    set names {}
    set lines [split [read_file $d/mag/tc_ldo.mag] \n]
    for {set i 0} {$i < [llength $lines] - 1} {incr i} {
        if {[regexp {^rlabel \S+ .* (\S+)$} [lindex $lines $i] -> label]
                && [string match "port *" [lindex $lines [expr {$i + 1}]]]} {
            lappend names $label
        }
    }
    return [lsort $names]
}

test ldo-layout-today {today's record is drawn with its three sub-cells and C1 and C2 over tc_div, Magic finds nothing, the ports are VDC VREF VREG VSENSE VSS, and the sub-cells' files are left as they were} -body {
    ldo_layout_test::subcells
    set d [ldo_layout_test::folder today 1]
    set before [file mtime $d/mag/tc_div.mag]
    after 1100
    set path [write_file $d/sizes.tcl "[list set sizes [ldo_layout_test::today]]\n"]
    lassign [run_generator $path $d tc_ldo] rc out
    list $rc [file exists $d/gds/tc_ldo.gds] [string match "*tc_ldo.magic_drc_errors = 0*" $out] \
        [string match "*tc_ldo.subcells = 3\n*" $out] [string match "*tc_ldo.caps_over = tc_div {C1 C2}\n*" $out] \
        [ldo_layout_test::ports $d] \
        [expr {[file mtime $d/mag/tc_div.mag] == $before}]
} -result {0 1 1 1 1 {VDC VREF VREG VSENSE VSS} 1}

test ldo-layout-no-record {a sizes file without a tc_ldo record is refused} -body {
    ldo_layout_test::refused no_record [dict remove [ldo_layout_test::today] tc_ldo] \
        "*sizes file @ has no tc_ldo record in its dict sizes*"
} -result {1 0 1}

test ldo-layout-no-subcells {a record without its subcells entry is refused} -body {
    set sizes [ldo_layout_test::today]
    dict unset sizes tc_ldo subcells
    ldo_layout_test::refused no_subcells $sizes "*sizes file @ gives no subcells for tc_ldo*"
} -result {1 0 1}

test ldo-layout-garbled-subcell {a sub-cell entry that is not {cell nets} is refused} -body {
    set sizes [ldo_layout_test::today]
    dict set sizes tc_ldo subcells xea tc_ea
    ldo_layout_test::refused garbled_subcell $sizes \
        "*sub-cell xea of tc_ldo in @ is 'tc_ea'; it must be {cell {nets in port order}}*"
} -result {1 0 1}

test ldo-layout-subcell-net {a sub-cell net that is not one word is refused} -body {
    set sizes [ldo_layout_test::today]
    dict set sizes tc_ldo subcells xdiv {tc_div {VSENSE {T AP} VSS}}
    ldo_layout_test::refused subcell_net $sizes \
        "*a port net of xdiv of tc_ldo in @ is 'T AP'; a net is one word*"
} -result {1 0 1}

test ldo-layout-subcell-missing {a sub-cell whose layout is not made yet is refused} -body {
    ldo_layout_test::refused subcell_missing [ldo_layout_test::today] \
        "*sub-cell xea of tc_ldo (tc_ea) has no layout %/mag/tc_ea.mag; make build/mag/tc_ea.mag first*"
} -result {1 0 1}

test ldo-layout-subcell-ports {a sub-cell given more or fewer nets than its layout has ports is refused} -body {
    ldo_layout_test::subcells
    set sizes [ldo_layout_test::today]
    dict set sizes tc_ldo subcells xdiv {tc_div {VSENSE TAP}}
    ldo_layout_test::refused subcell_ports $sizes \
        "*sub-cell xdiv of tc_ldo in @ gives 2 nets, but %/mag/tc_div.mag has 3 ports*" 1
} -result {1 0 1}

test ldo-layout-units-garbled {a cap's units that are not a whole number are refused} -body {
    set sizes [ldo_layout_test::today]
    dict set sizes tc_ldo dev C2 units 2.5
    ldo_layout_test::refused units_garbled $sizes \
        "*C2 units of tc_ldo in @ is '2.5'; it must be a whole number of MIM units, 1 or more*"
} -result {1 0 1}

test ldo-layout-units-many {a cap of more than one unit is refused: the floorplan draws each as one MIM} -body {
    set sizes [ldo_layout_test::today]
    dict set sizes tc_ldo dev C2 units 2
    ldo_layout_test::refused units_many $sizes \
        "*cap C2 of tc_ldo in @ has 2 units; tc_ldo draws each cap as one MIM*"
} -result {1 0 1}

test ldo-layout-subcell-unplaced {a sub-cell of a cell that the floorplan has no place for is refused} -body {
    set sizes [ldo_layout_test::today]
    dict set sizes tc_ldo subcells xbias {tc_bias {VDC VREF VSS}}
    ldo_layout_test::refused subcell_unplaced $sizes \
        "*sub-cell xbias of tc_ldo in @ is a tc_bias, which the floorplan places nowhere*"
} -result {1 0 1}

test ldo-layout-cap-over-missing {a cap that the floorplan draws over tc_div and the record lacks is refused, naming it} -body {
    set sizes [ldo_layout_test::today]
    dict set sizes tc_ldo dev C9 [dict get $sizes tc_ldo dev C1]
    dict unset sizes tc_ldo dev C1
    dict set sizes tc_ldo order [string map {C1 C9} [dict get $sizes tc_ldo order]]
    ldo_layout_test::refused cap_over_missing $sizes \
        "*the floorplan draws C1 over tc_div, but C1 is no cap of tc_ldo in @*"
} -result {1 0 1}

test ldo-layout-cap-plates {a cap with both plates on one net is refused} -body {
    set sizes [ldo_layout_test::today]
    dict set sizes tc_ldo dev C1 m TAP
    ldo_layout_test::refused cap_plates $sizes "*device C1 of tc_ldo in @ has both plates on TAP*"
} -result {1 0 1}

test ldo-layout-garbled-size {a finger width that is not a number is refused} -body {
    set sizes [ldo_layout_test::today]
    dict set sizes tc_ldo dev MPP w_um 10u
    ldo_layout_test::refused garbled_size $sizes \
        "*MPP w_um of tc_ldo in @ is '10u'; sg13_hv_pmos needs a number from 0.30 to 10.0 um*"
} -result {1 0 1}

test ldo-layout-port-missing {a record in which nothing meets a port is refused} -body {
    set sizes [ldo_layout_test::today]
    dict set sizes tc_ldo dev C1 m VSX
    dict set sizes tc_ldo subcells xdiv {tc_div {VSX TAP VSS}}
    ldo_layout_test::refused port_missing $sizes \
        "*port VSENSE of tc_ldo meets no device or sub-cell of @*"
} -result {1 0 1}

cleanupTests
