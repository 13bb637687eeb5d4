# layout/tc_div.tcl at sizes the kit allows but the sizing does not pick
# today: the generator should draw them or say why, never write a bad cell.
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

# Runs the generator on SIZES (a dict of tc_div's layout sizes) in a scratch
# folder; returns {exit_code gds_written output}.
proc draw_divider {name sizes} {
    set d [scratch layout_$name]
    set lines [list "set sizes \[dict create\]"]
    dict for {k v} $sizes { lappend lines [list dict set sizes tc_div $k $v] }
    write_file $d/sizes.tcl [join $lines \n]\n
    lassign [run_generator $d/sizes.tcl $d] rc out
    return [list $rc [file exists $d/gds/tc_div.gds] $out]
}

test layout-four-units {four units a device, two fingers each, are drawn} -body {
    lrange [draw_divider four {w_um 1.0 l_um 2.0 ng 2 units 4 devices {M1 M2 M3 M4 M5 M6}}] 0 1
} -result {0 1}

test layout-odd-units {an odd unit count is refused: no common centroid in two orientations} -body {
    lassign [draw_divider odd {w_um 1.0 l_um 2.0 ng 1 units 3 devices {M1 M2 M3 M4 M5 M6}}] rc gds out
    list $rc $gds
} -result {1 0}

# The kit's narrowest lv finger is 0.15 um; the generator's drain and source
# straps then break Metal1 spacing (M1.b) and it stops. Listed in
# tests/misses until the generator narrows its straps.
test layout-narrowest-finger {the narrowest lv finger, 0.15/1 um, is drawn} -body {
    lrange [draw_divider narrow {w_um 0.15 l_um 1.0 ng 1 units 2 devices {M1 M2 M3 M4 M5 M6}}] 0 1
} -result {0 1}

cleanupTests
