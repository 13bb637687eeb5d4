# layout/tc_rect.tcl: the rectifier is drawn from the sizes file's tc_rect
# record and its GDS passes the guard-ring check; a record the kit's hv
# devices cannot take, or no record, stops the generator with a sentence
# and leaves no GDS, not even one from an earlier run.
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval rect_layout_test {
    variable python python3
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        set python $::env(PYTHON_EXE)
    }
    # Today's sizes of tool/rect.tcl's variant c.
    variable today {
        mn {w_um 5.0 l_um 0.45 ng 4}
        mp {w_um 5.0 l_um 0.40 ng 8}
        mb {w_um 1.0 l_um 0.40 ng 1}
        md {w_um 5.0 l_um 0.40 ng 8}
    }
}

# Writes TEXT as the sizes file of a scratch folder that holds a stale
# GDS, and runs the generator there; returns {exit_code gds_written output
# folder}.
proc rect_layout_test::draw_text {name text} {
    set d [scratch rect_layout_$name]
    write_file $d/sizes.tcl $text
    file mkdir $d/gds
    write_file $d/gds/tc_rect.gds "stale"
    lassign [run_generator $d/sizes.tcl $d tc_rect] rc out
    return [list $rc [file exists $d/gds/tc_rect.gds] $out $d]
}

# A sizes file's text: today's sizes with CHANGES (group -> key -> value)
# applied.
proc rect_layout_test::sizes_text {{changes {}}} {
    variable today
    set sizes $today
    dict for {g kv} $changes {
        dict for {k v} $kv { dict set sizes $g $k $v }
    }
    set lines [list "set sizes \[dict create\]"]
    dict for {g rec} $sizes { lappend lines [list dict set sizes tc_rect $g $rec] }
    return [join $lines \n]\n
}

# The generator on today's sizes with CHANGES; see draw_text.
proc rect_layout_test::draw {name {changes {}}} {
    return [draw_text $name [sizes_text $changes]]
}

# {exit_code gds_written message_found} for a case that must fail.
proc rect_layout_test::refused {name changes pattern} {
    lassign [draw $name $changes] rc gds out
    return [list $rc $gds [string match $pattern $out]]
}

# Runs checks/guard_ring.py on a folder's GDS; returns {exit_code last_line}.
proc rect_layout_test::guard_ring {d} {
    variable python
    set rc [catch {exec $python [file join $::root checks guard_ring.py] \
        $d/gds/tc_rect.gds tc_rect 2>@1} out opts]
    regsub {\nchild process exited abnormally$} $out {} out
    return [list $rc [lindex [split $out \n] end]]
}

test rect-layout-today {today's sizes are drawn, Magic finds nothing, and the GDS passes the guard-ring check} -body {
    lassign [rect_layout_test::draw today] rc gds out d
    list $rc $gds [string match "*tc_rect.magic_drc_errors = 0*" $out] \
        {*}[rect_layout_test::guard_ring $d]
} -result {0 1 1 0 PASS}

# The toolkit names a PCell by a hash of its parameters: 1.0 um x 1 and
# 5.0 um x 2 fingers of sg13_hv_pmos hash alike, and the generator must
# keep the two apart.
test rect-layout-two-fingers {mp and md with 2 fingers, whose PCell's name is mb's, are drawn} -body {
    lassign [rect_layout_test::draw two_fingers {mp {ng 2} md {ng 2}}] rc gds out d
    list $rc $gds {*}[rect_layout_test::guard_ring $d]
} -result {0 1 0 PASS}

test rect-layout-no-record {a sizes file without a tc_rect record is refused} -body {
    lassign [rect_layout_test::draw_text no_record \
        "set sizes \[dict create\]\ndict set sizes tc_div units 2\n"] rc gds out
    list $rc $gds [string match "*has no tc_rect record in its dict sizes*" $out]
} -result {1 0 1}

test rect-layout-no-group {a tc_rect record without the md group is refused} -body {
    lassign [rect_layout_test::draw_text no_group \
        "set sizes \[dict create\]\ndict set sizes tc_rect mn {w_um 5.0 l_um 0.45 ng 4}\ndict set sizes tc_rect mp {w_um 5.0 l_um 0.40 ng 8}\ndict set sizes tc_rect mb {w_um 1.0 l_um 0.40 ng 1}\n"] rc gds out
    list $rc $gds [string match "*gives no md for tc_rect*" $out]
} -result {1 0 1}

test rect-layout-garbled {a sizes file that is not Tcl is refused} -body {
    lassign [rect_layout_test::draw_text garbled "set sizes \[dict create\n"] rc gds out
    list $rc $gds [string match "*could not be read*" $out]
} -result {1 0 1}

test rect-layout-ng-zero {an ng of 0 is refused} -body {
    rect_layout_test::refused ng_zero {mp {ng 0}} \
        "*mp ng of tc_rect in * is '0'; it must be a whole number of fingers, 1 or more*"
} -result {1 0 1}

test rect-layout-ng-past-max {an ng of 17, one past the generator's 16, is refused} -body {
    rect_layout_test::refused ng_17 {md {ng 17}} \
        "*md ng of tc_rect in * is 17; the rectifier's generator draws 1 to 16 fingers*"
} -result {1 0 1}

test rect-layout-pmos-l-short {a PMOS l of 0.395 um, one grid step under the kit's hv minimum, is refused} -body {
    rect_layout_test::refused pmos_l_short {mp {l_um 0.395}} \
        "*mp l_um of tc_rect in * is '0.395'; sg13_hv_pmos needs a number from 0.40 to 10.0 um*"
} -result {1 0 1}

test rect-layout-nmos-l-short {an NMOS l of 0.445 um, one grid step under the kit's hv minimum, is refused} -body {
    rect_layout_test::refused nmos_l_short {mn {l_um 0.445}} \
        "*mn l_um of tc_rect in * is '0.445'; sg13_hv_nmos needs a number from 0.45 to 10.0 um*"
} -result {1 0 1}

test rect-layout-w-narrow {a finger of 0.295 um, under the kit's 0.30, is refused} -body {
    rect_layout_test::refused w_narrow {mb {w_um 0.295}} \
        "*mb w_um of tc_rect in * is '0.295'; sg13_hv_pmos needs a number from 0.30 to 10.0 um*"
} -result {1 0 1}

test rect-layout-w-wide {a finger of 10.005 um, over the kit's 10, is refused} -body {
    rect_layout_test::refused w_wide {mn {w_um 10.005}} \
        "*mn w_um of tc_rect in * is '10.005'; sg13_hv_nmos needs a number from 0.30 to 10.0 um*"
} -result {1 0 1}

test rect-layout-off-grid {a length off the 5 nm grid is refused} -body {
    rect_layout_test::refused off_grid {md {w_um 5.0025}} \
        "*md w_um of tc_rect in * is 5.0025 um, which is off the 5 nm grid*"
} -result {1 0 1}

# The planted fault (tests/faults/guard_ring_removed.patch) on a copy of
# layout/: the cell is still written, and the guard-ring check fails on it
# with its sentence.
test rect-layout-fault {with the p+ ring removed, the cell is written and the guard-ring check fails} -body {
    set d [scratch rect_layout_fault]
    file copy [file join $::root layout] $d/layout
    exec patch -p1 -d $d -i [file join $::root tests faults guard_ring_removed.patch]
    set saved [array get ::env TOWCAP_*]
    set ::env(TOWCAP_SIZES) [write_file $d/sizes.tcl [rect_layout_test::sizes_text]]
    set ::env(TOWCAP_BUILD) $d
    set rc [catch {exec magic -dnull -noconsole \
        -rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc] \
        $d/layout/tc_rect.tcl < /dev/null 2>@1} out]
    unset ::env(TOWCAP_SIZES) ::env(TOWCAP_BUILD)
    array set ::env $saved
    lassign [rect_layout_test::guard_ring $d] grc last
    list $rc [file exists $d/gds/tc_rect.gds] $grc $last
} -result {0 1 1 {FAIL: cell tc_rect has no p+ substrate tap (Activ under pSD, outside NWell, not under GatPoly)}}

cleanupTests
