# checks/centroid.py: a common-centroid array passes, a device one grid step
# past the limit fails, the worst device does not depend on the order of
# the units, and every input it cannot judge is a failure naming the input.
# The cases are written at test time by tests/cases/centroid_cases.py.
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval centroid_test {
    variable python python3
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        set python $::env(PYTHON_EXE)
    }
    variable check [file join $::root checks centroid.py]
    variable dir [scratch centroid]
}

# Runs the check; returns {exit_code output} with stderr in the output.
proc centroid_test::run {args} {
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
proc centroid_test::figure {out name} {
    if {![regexp -line "^[string map {. \\.} $name] = (.*)$" $out -> v]} {
        error "the check printed no $name"
    }
    return $v
}

proc centroid_test::case {name} {
    variable dir
    return [file join $dir $name.gds]
}

test centroid-cases {the case generator writes its GDS files} -body {
    exec $centroid_test::python [file join $::root tests cases centroid_cases.py] $centroid_test::dir
    lsort [lmap f [glob -directory $centroid_test::dir *.gds] {file rootname [file tail $f]}]
} -result {centred garbled no_gate no_units odd off_10nm off_5nm unplaced worst_first worst_last worst_named}

test centroid-centred {a common-centroid array passes with no offset} -body {
    lassign [centroid_test::run [centroid_test::case centred] arr] code out
    list $code [centroid_test::figure $out centroid.spread_um] [lindex [split $out \n] end]
} -result {0 0.0000 PASS}

test centroid-on-grid {a device one grid step (0.005 um) off passes} -body {
    lassign [centroid_test::run [centroid_test::case off_5nm] arr] code out
    list $code [centroid_test::figure $out centroid.spread_um] [lindex [split $out \n] end]
} -result {0 0.0050 PASS}

test centroid-past-limit {a device two grid steps (0.010 um) off fails and is the worst} -body {
    lassign [centroid_test::run [centroid_test::case off_10nm] arr] code out
    list $code [centroid_test::figure $out centroid.worst_device] \
        [centroid_test::figure $out centroid.worst_offset_um] [lindex [split $out \n] end]
} -result {1 C 0.0100 FAIL}

test centroid-order {the worst device is the same with its units written first or last} -body {
    set seen {}
    foreach c {worst_first worst_last} {
        lassign [centroid_test::run [centroid_test::case $c] arr] code out
        lappend seen [list $code [centroid_test::figure $out centroid.worst_device] \
            [centroid_test::figure $out centroid.worst_offset_um]]
    }
    set seen
} -result {{1 C 0.0100} {1 C 0.0100}}

test centroid-order-name {a worst device that sorts first by name is still found} -body {
    lassign [centroid_test::run [centroid_test::case worst_named] arr] code out
    list $code [centroid_test::figure $out centroid.worst_device]
} -result {1 A}

test centroid-missing-gds {a missing GDS fails and names the file} -body {
    set f [file join $centroid_test::dir absent.gds]
    lassign [centroid_test::run $f arr] code out
    list $code [string match "*GDS file $f does not exist*" $out] [lindex [split $out \n] end]
} -result {1 1 FAIL}

test centroid-garbled {a file that is not GDS fails and names the file} -body {
    set f [centroid_test::case garbled]
    lassign [centroid_test::run $f arr] code out
    list $code [string match "*$f cannot be read as GDS*" $out] [lindex [split $out \n] end]
} -result {1 1 FAIL}

test centroid-missing-cell {a cell that is not in the GDS fails and names it} -body {
    lassign [centroid_test::run [centroid_test::case centred] tc_nothing] code out
    list $code [string match "*cell tc_nothing is not in *centred.gds*" $out]
} -result {1 1}

test centroid-no-devices {a cell with no unit cells fails} -body {
    lassign [centroid_test::run [centroid_test::case no_units] arr] code out
    list $code [string match "*no unit cells named arr_unit_<device>*no_units.gds*" $out]
} -result {1 1}

test centroid-odd {a device with an odd number of units fails} -body {
    lassign [centroid_test::run [centroid_test::case odd] arr] code out
    list $code [string match "*device B has 3 units*even count*" $out]
} -result {1 1}

test centroid-unplaced {a unit cell placed nowhere is a device with no units} -body {
    lassign [centroid_test::run [centroid_test::case unplaced] arr] code out
    list $code [string match "*device D has no units*" $out]
} -result {1 1}

test centroid-absent-device {a device asked for on the command line must have units} -body {
    lassign [centroid_test::run [centroid_test::case centred] arr A B C E] code out
    list $code [string match "*device E has no units*" $out]
} -result {1 1}

test centroid-no-gate {a unit with no gate fails and names the device} -body {
    lassign [centroid_test::run [centroid_test::case no_gate] arr] code out
    list $code [string match "*unit of C (arr_unit_C)*no gate*" $out]
} -result {1 1}

# The divider as drawn: the tool's sizes into a scratch copy, the generator
# run on them, and the check on the GDS that Magic wrote.
test centroid-tc-div {the generated tc_div passes with every device of the sizes file} -body {
    set d [scratch centroid_tc_div]
    file copy [file join $::root xschem tc_div.sch] $d/tc_div.sch
    lassign [towcap_cli schematics --sch $d/tc_div.sch --sizes $d/sizes.tcl] rc out
    if {$rc} { error "the tool wrote no sizes: $out" }
    lassign [run_generator $d/sizes.tcl $d] rc mout
    if {$rc} { error "the generator failed: $mout" }
    set i [interp create]
    $i eval [list source $d/sizes.tcl]
    set devices [$i eval {dict get $sizes tc_div devices}]
    interp delete $i
    lassign [centroid_test::run $d/gds/tc_div.gds tc_div {*}$devices] code out
    list $code [centroid_test::figure $out centroid.devices] [lindex [split $out \n] end]
} -result {0 6 PASS}

# The error amplifier's input pair as drawn: tool/ldo.tcl's tc_ea record
# into a scratch sizes file, layout/tc_ea.tcl run on it, and the check on
# the GDS that Magic wrote. Its units are tc_ea_unit_MP1 (MP1A, MP1B) and
# tc_ea_unit_MP2 (MP2A, MP2B).
source [file join $::root tool ldo.tcl]

# Today's tc_ea record, with its pair's order set to ORDER unless empty.
proc centroid_test::ea_sizes {{order {}}} {
    set sizes [dict create]
    foreach line [::towcap::ldo::all_sizes_lines] {
        eval $line
    }
    set sizes [dict create tc_ea [dict get $sizes tc_ea]]
    if {[llength $order]} {
        dict set sizes tc_ea pair $order
    }
    return $sizes
}

# Draws tc_ea from SIZES in scratch folder NAME; returns {exit_code
# output folder}.
proc centroid_test::draw_ea {name sizes} {
    set d [scratch centroid_$name]
    write_file $d/sizes.tcl "[list set sizes $sizes]\n"
    lassign [run_generator $d/sizes.tcl $d tc_ea] rc out
    return [list $rc $out $d]
}

test centroid-tc-ea {the generated tc_ea's pair, drawn A B B A, passes} -body {
    lassign [centroid_test::draw_ea tc_ea [centroid_test::ea_sizes]] rc mout d
    if {$rc} { error "the generator failed: $mout" }
    lassign [centroid_test::run $d/gds/tc_ea.gds tc_ea MP1 MP2] code out
    list $code [centroid_test::figure $out centroid.devices] \
        [centroid_test::figure $out centroid.MP1.units] [centroid_test::figure $out centroid.MP2.units] \
        [centroid_test::figure $out centroid.spread_um] [lindex [split $out \n] end]
} -result {0 2 2 2 0.0000 PASS}

test centroid-tc-ea-aabb {the same pair drawn A A B B fails} -body {
    lassign [centroid_test::draw_ea tc_ea_aabb [centroid_test::ea_sizes {MP1A MP1B MP2A MP2B}]] rc mout d
    if {$rc} { error "the generator failed: $mout" }
    lassign [centroid_test::run $d/gds/tc_ea.gds tc_ea MP1 MP2] code out
    list $code [expr {[centroid_test::figure $out centroid.spread_um] > 0.005}] \
        [lindex [split $out \n] end]
} -result {1 1 FAIL}

test centroid-tc-ea-halves {a pair whose halves differ in width is refused by the generator, which writes no GDS} -body {
    set sizes [centroid_test::ea_sizes]
    set w [dict get $sizes tc_ea dev MP1B w_um]
    dict set sizes tc_ea dev MP1B w_um [expr {$w + 0.005}]
    lassign [centroid_test::draw_ea tc_ea_halves $sizes] rc out d
    list $rc [file exists $d/gds/tc_ea.gds] \
        [string match "*device MP1B of the pair of tc_ea in $d/sizes.tcl has w_um*the pair's devices are of one size*" $out]
} -result {1 0 1}

namespace delete centroid_test
cleanupTests
