# layout/tc_cin.tcl: the input capacitor's array is drawn from the sizes
# file's tc_cin record, and a record the kit's cap_cmim cannot take stops
# the generator with a sentence and no GDS.
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval cin_test {}

# Writes TEXT as the sizes file of a scratch folder and runs the generator
# there; returns {exit_code gds_written output folder}.
proc cin_test::draw_text {name text} {
    set d [scratch cin_layout_$name]
    write_file $d/sizes.tcl $text
    lassign [run_generator $d/sizes.tcl $d tc_cin] rc out
    return [list $rc [file exists $d/gds/tc_cin.gds] $out $d]
}

# The same from a dict of tc_cin's sizes.
proc cin_test::draw {name sizes} {
    set lines [list "set sizes \[dict create\]"]
    dict for {k v} $sizes { lappend lines [list dict set sizes tc_cin $k $v] }
    return [draw_text $name [join $lines \n]\n]
}

# {exit_code gds_written message_found} for a case that must fail.
proc cin_test::refused {name sizes pattern} {
    lassign [draw $name $sizes] rc gds out
    return [list $rc $gds [string match $pattern $out]]
}

test cin-layout-five {five 30 x 30 um units are drawn, one instance of the kit's cell each} -body {
    lassign [cin_test::draw five {unit_w_um 30.0 unit_l_um 30.0 units 5}] rc gds out d
    set uses [regexp -all -line {^use cap_cmim_\S+ +U\d+$} [read_file $d/mag/tc_cin.mag]]
    list $rc $gds $uses [string match "*tc_cin.units = 5*" $out]
} -result {0 1 5 1}

test cin-layout-limits {a unit at both ends of the kit's range, 2 x 30 um, is drawn} -body {
    lrange [cin_test::draw limits {unit_w_um 2.0 unit_l_um 30.0 units 1}] 0 1
} -result {0 1}

test cin-layout-no-record {a sizes file without a tc_cin record is refused} -body {
    lrange [cin_test::draw_text no_record \
        "set sizes \[dict create\]\ndict set sizes tc_div units 2\n"] 0 1
} -result {1 0}

test cin-layout-no-record-says {the refusal names the missing record} -body {
    lassign [cin_test::draw_text no_record_says \
        "set sizes \[dict create\]\ndict set sizes tc_div units 2\n"] rc gds out
    string match "*has no tc_cin record in its dict sizes*" $out
} -result 1

test cin-layout-no-file {a sizes file that does not exist is refused} -body {
    set d [scratch cin_layout_no_file]
    lassign [run_generator $d/none.tcl $d tc_cin] rc out
    list $rc [file exists $d/gds/tc_cin.gds] [string match "*does not exist or cannot be read*" $out]
} -result {1 0 1}

test cin-layout-garbled {a sizes file Tcl cannot read is refused} -body {
    lassign [cin_test::draw_text garbled "set sizes \[dict create\n"] rc gds out
    list $rc $gds [string match "*could not be read*" $out]
} -result {1 0 1}

test cin-layout-no-units {a record without units is refused} -body {
    cin_test::refused no_units {unit_w_um 30.0 unit_l_um 30.0} "*gives no units for tc_cin*"
} -result {1 0 1}

test cin-layout-zero-units {units 0 is refused} -body {
    cin_test::refused zero_units {unit_w_um 30.0 unit_l_um 30.0 units 0} \
        "*units of tc_cin in * is '0'; it must be a whole number of MIM units, 1 or more*"
} -result {1 0 1}

test cin-layout-fractional-units {units 2.5 is refused} -body {
    cin_test::refused half_units {unit_w_um 30.0 unit_l_um 30.0 units 2.5} \
        "*units of tc_cin*whole number*"
} -result {1 0 1}

test cin-layout-off-grid {a unit width off the 5 nm grid is refused} -body {
    cin_test::refused off_grid {unit_w_um 20.002 unit_l_um 30.0 units 1} \
        "*unit_w_um of tc_cin in * is 20.002 um, which is off the 5 nm grid*"
} -result {1 0 1}

test cin-layout-too-narrow {a unit width one grid step under 2 um is refused} -body {
    cin_test::refused narrow {unit_w_um 1.995 unit_l_um 30.0 units 1} \
        "*unit_w_um of tc_cin in * is '1.995'; cap_cmim needs a number from 2.0 to 30.0 um*"
} -result {1 0 1}

test cin-layout-too-wide {a unit width one grid step over 30 um is refused} -body {
    cin_test::refused wide {unit_w_um 30.005 unit_l_um 30.0 units 1} \
        "*unit_w_um of tc_cin*cap_cmim needs a number from 2.0 to 30.0 um*"
} -result {1 0 1}

test cin-layout-too-long {a unit length one grid step over 30 um is refused} -body {
    cin_test::refused long {unit_w_um 30.0 unit_l_um 30.005 units 1} \
        "*unit_l_um of tc_cin*cap_cmim needs a number from 2.0 to 30.0 um*"
} -result {1 0 1}

test cin-layout-too-short {a unit length one grid step under 2 um is refused} -body {
    cin_test::refused short {unit_w_um 30.0 unit_l_um 1.995 units 1} \
        "*unit_l_um of tc_cin*cap_cmim needs a number from 2.0 to 30.0 um*"
} -result {1 0 1}

test cin-layout-not-a-number {a unit width that is not a number is refused} -body {
    cin_test::refused nan {unit_w_um 30um unit_l_um 30.0 units 1} \
        "*unit_w_um of tc_cin in * is '30um'; cap_cmim needs a number*"
} -result {1 0 1}

test cin-layout-stale {a refused run leaves no GDS of an earlier run behind} -body {
    lassign [cin_test::draw stale {unit_w_um 10.0 unit_l_um 10.0 units 2}] rc0 gds0 out0 d
    write_file $d/sizes.tcl "set sizes \[dict create\]\ndict set sizes tc_cin units 0\n"
    lassign [run_generator $d/sizes.tcl $d tc_cin] rc1 out1
    list $rc0 $gds0 $rc1 [file exists $d/gds/tc_cin.gds] [file exists $d/mag/tc_cin.mag]
} -result {0 1 1 0 0}

namespace delete cin_test
cleanupTests
