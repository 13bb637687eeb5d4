# layout/tc_shunt.tcl: the shunt clamp is drawn from the sizes file's
# tc_shunt record and its GDS passes the guard-ring check; a record the
# kit's sg13_hv_pmos or the generator cannot take, or no record, stops the
# generator with a sentence and leaves no GDS, not even one from an earlier
# run. The planted fault shunt_gate_open still writes the cell, with the
# gate off VPRO in Magic's extraction.
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval shunt_layout_test {
    variable python python3
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        set python $::env(PYTHON_EXE)
    }
    # Today's provisional size, until the tool's clamp sweep sizes the shunt.
    variable today {w_um 2.0 l_um 1.0 ng 10}
    variable magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
}

# Writes TEXT as the sizes file of a scratch folder that holds a stale
# GDS, and runs the generator there; returns {exit_code gds_written output
# folder}.
proc shunt_layout_test::draw_text {name text} {
    set d [scratch shunt_layout_$name]
    write_file $d/sizes.tcl $text
    file mkdir $d/gds
    write_file $d/gds/tc_shunt.gds "stale"
    lassign [run_generator $d/sizes.tcl $d tc_shunt] rc out
    return [list $rc [file exists $d/gds/tc_shunt.gds] $out $d]
}

# A sizes file's text: today's record with CHANGES (key -> value) applied.
proc shunt_layout_test::sizes_text {{changes {}}} {
    variable today
    set rec [dict merge $today $changes]
    set lines [list "set sizes \[dict create\]"]
    dict for {k v} $rec { lappend lines [list dict set sizes tc_shunt $k $v] }
    return [join $lines \n]\n
}

# The generator on today's sizes with CHANGES; see draw_text.
proc shunt_layout_test::draw {name {changes {}}} {
    return [draw_text $name [sizes_text $changes]]
}

# {exit_code gds_written message_found} for a case that must fail.
proc shunt_layout_test::refused {name changes pattern} {
    lassign [draw $name $changes] rc gds out
    return [list $rc $gds [string match $pattern $out]]
}

# Runs checks/guard_ring.py on a folder's GDS; returns {exit_code last_line}.
proc shunt_layout_test::guard_ring {d} {
    variable python
    set rc [catch {exec $python [file join $::root checks guard_ring.py] \
        $d/gds/tc_shunt.gds tc_shunt 2>@1} out opts]
    regsub {\nchild process exited abnormally$} $out {} out
    return [list $rc [lindex [split $out \n] end]]
}

# Magic's flat extraction of a folder's mag/tc_shunt.mag: the sorted,
# distinct gate nets of its sg13_hv_pmos fingers. An extraction that
# writes no netlist or finds no finger is an error, never an empty answer.
proc shunt_layout_test::extracted_gates {d} {
    variable magicrc
    file mkdir $d/ext
    write_file $d/ext/extract.tcl [join [list \
        [list cd $d/mag] \
        "load tc_shunt -silent" \
        [list extract path $d/ext] \
        "extract all" \
        "ext2spice lvs" \
        "ext2spice hierarchy off" \
        [list ext2spice -p $d/ext -o $d/ext/tc_shunt.spice] \
        "quit -noprompt"] \n]\n
    catch {exec magic -dnull -noconsole -rcfile $magicrc $d/ext/extract.tcl < /dev/null 2>@1} out
    if {![file exists $d/ext/tc_shunt.spice]} {
        error "Magic wrote no extracted netlist of tc_shunt under $d/ext: $out"
    }
    set gates {}
    foreach line [split [read_file $d/ext/tc_shunt.spice] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 5] eq "sg13_hv_pmos"} {
            lappend gates [lindex $words 2]
        }
    }
    if {![llength $gates]} {
        error "the extracted netlist $d/ext/tc_shunt.spice holds no sg13_hv_pmos"
    }
    return [lsort -unique $gates]
}

test shunt-layout-today {today's size is drawn, Magic finds nothing, the GDS passes the guard-ring check and every finger's gate is on VPRO} -body {
    lassign [shunt_layout_test::draw today] rc gds out d
    list $rc $gds [string match "*tc_shunt.magic_drc_errors = 0*" $out] \
        [string match "*tc_shunt.ng = 10*" $out] \
        {*}[shunt_layout_test::guard_ring $d] [shunt_layout_test::extracted_gates $d]
} -result {0 1 1 1 0 PASS VPRO}

test shunt-layout-no-file {a sizes file that does not exist is refused} -body {
    set d [scratch shunt_layout_no_file]
    file mkdir $d/gds
    write_file $d/gds/tc_shunt.gds "stale"
    lassign [run_generator $d/none.tcl $d tc_shunt] rc out
    list $rc [file exists $d/gds/tc_shunt.gds] [string match "*none.tcl does not exist or cannot be read*" $out]
} -result {1 0 1}

test shunt-layout-no-record {a sizes file without a tc_shunt record is refused} -body {
    lassign [shunt_layout_test::draw_text no_record \
        "set sizes \[dict create\]\ndict set sizes tc_div units 2\n"] rc gds out
    list $rc $gds [string match "*has no tc_shunt record in its dict sizes*" $out]
} -result {1 0 1}

test shunt-layout-no-ng {a tc_shunt record without ng is refused} -body {
    lassign [shunt_layout_test::draw_text no_ng \
        "set sizes \[dict create\]\ndict set sizes tc_shunt w_um 2.0\ndict set sizes tc_shunt l_um 1.0\n"] rc gds out
    list $rc $gds [string match "*gives no ng for tc_shunt*" $out]
} -result {1 0 1}

test shunt-layout-garbled {a sizes file that is not Tcl is refused} -body {
    lassign [shunt_layout_test::draw_text garbled "set sizes \[dict create\n"] rc gds out
    list $rc $gds [string match "*could not be read*" $out]
} -result {1 0 1}

test shunt-layout-ng-zero {an ng of 0 is refused} -body {
    shunt_layout_test::refused ng_zero {ng 0} \
        "*ng of tc_shunt in * is '0'; it must be a whole number of fingers, 1 or more*"
} -result {1 0 1}

test shunt-layout-ng-past-max {an ng of 33, one past the generator's 32, is refused} -body {
    shunt_layout_test::refused ng_33 {ng 33} \
        "*ng of tc_shunt in * is 33; the shunt's generator draws 1 to 32 fingers*"
} -result {1 0 1}

test shunt-layout-ng-fraction {an ng of 2.5 is refused} -body {
    shunt_layout_test::refused ng_fraction {ng 2.5} \
        "*ng of tc_shunt in * is '2.5'; it must be a whole number of fingers, 1 or more*"
} -result {1 0 1}

test shunt-layout-l-short {an l of 0.395 um, one grid step under the kit's hv minimum, is refused} -body {
    shunt_layout_test::refused l_short {l_um 0.395} \
        "*l_um of tc_shunt in * is '0.395'; sg13_hv_pmos needs a number from 0.40 to 10.0 um*"
} -result {1 0 1}

test shunt-layout-l-long {an l of 10.005 um, one grid step over the kit's 10, is refused} -body {
    shunt_layout_test::refused l_long {l_um 10.005} \
        "*l_um of tc_shunt in * is '10.005'; sg13_hv_pmos needs a number from 0.40 to 10.0 um*"
} -result {1 0 1}

test shunt-layout-w-narrow {a finger of 0.295 um, one grid step under the kit's 0.30, is refused} -body {
    shunt_layout_test::refused w_narrow {w_um 0.295} \
        "*w_um of tc_shunt in * is '0.295'; sg13_hv_pmos needs a number from 0.30 to 10.0 um*"
} -result {1 0 1}

test shunt-layout-w-wide {a finger of 10.005 um, one grid step over the kit's 10, is refused} -body {
    shunt_layout_test::refused w_wide {w_um 10.005} \
        "*w_um of tc_shunt in * is '10.005'; sg13_hv_pmos needs a number from 0.30 to 10.0 um*"
} -result {1 0 1}

test shunt-layout-w-not-number {a finger width that is not a number is refused} -body {
    shunt_layout_test::refused w_word {w_um wide} \
        "*w_um of tc_shunt in * is 'wide'; sg13_hv_pmos needs a number from 0.30 to 10.0 um*"
} -result {1 0 1}

test shunt-layout-off-grid {a length off the 5 nm grid is refused} -body {
    shunt_layout_test::refused off_grid {l_um 1.0025} \
        "*l_um of tc_shunt in * is 1.0025 um, which is off the 5 nm grid*"
} -result {1 0 1}

# The planted fault (tests/faults/shunt_gate_open.patch) on a copy of
# layout/: the cell is still written with nothing for Magic's DRC, and in
# Magic's extraction no finger's gate is on VPRO (signoff's LVS is the
# fault's judge; this shows the cause cheaply).
test shunt-layout-fault {with the gate wire removed, the cell is written clean and the gate is off VPRO} -body {
    set d [scratch shunt_layout_fault]
    file copy [file join $::root layout] $d/layout
    exec patch -p1 -d $d -i [file join $::root tests faults shunt_gate_open.patch]
    set saved [array get ::env TOWCAP_*]
    set ::env(TOWCAP_SIZES) [write_file $d/sizes.tcl [shunt_layout_test::sizes_text]]
    set ::env(TOWCAP_BUILD) $d
    set rc [catch {exec magic -dnull -noconsole -rcfile $shunt_layout_test::magicrc \
        $d/layout/tc_shunt.tcl < /dev/null 2>@1} out]
    unset ::env(TOWCAP_SIZES) ::env(TOWCAP_BUILD)
    array set ::env $saved
    set gates [shunt_layout_test::extracted_gates $d]
    list $rc [file exists $d/gds/tc_shunt.gds] [string match "*tc_shunt.magic_drc_errors = 0*" $out] \
        [llength $gates] [expr {"VPRO" in $gates}]
} -result {0 1 1 1 0}

cleanupTests
