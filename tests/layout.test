# layout/tc_div.tcl at sizes the kit allows but the sizing does not pick
# today, and with a width per device: the generator should draw them or say
# why, never write a bad cell.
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

# Per-device widths (device_w_um): equal ones draw what the one w_um drew,
# byte for byte; the bottom device eight times wider (design review R9's
# fault) is still drawn and written clean; a garbled width is refused.
set div_sizes {w_um 1.0 l_um 3.5 ng 1 units 2 devices {M1 M2 M3 M4 M5 M6}}

# The cell's .mag files of a scratch run, name -> text, without the lines
# that hold Magic's write time.
proc drawn_mags {name} {
    set out [dict create]
    foreach f [lsort [glob -directory [file join $::root build tests layout_$name mag] tc_div*.mag]] {
        set lines [lsearch -all -inline -not -regexp [split [read_file $f] \n] {^timestamp \d+$}]
        dict set out [file tail $f] [join $lines \n]
    }
    return $out
}

test layout-widths-equal {equal per-device widths draw what w_um alone drew, write times aside} -body {
    lassign [draw_divider one_w $div_sizes] rc1 gds1
    lassign [draw_divider per_w [dict merge $div_sizes \
        {device_w_um {M1 1.0 M2 1.0 M3 1.0 M4 1.0 M5 1.0 M6 1.0}}]] rc2 gds2
    set a [drawn_mags one_w]
    list $rc1 $gds1 $rc2 $gds2 [dict size $a] [expr {$a eq [drawn_mags per_w]}]
} -result {0 1 0 1 7 1}

test layout-widths-x8 {the bottom device eight times wider is drawn and written} -body {
    lassign [draw_divider wide_m6 [dict merge $div_sizes \
        {device_w_um {M1 1.0 M2 1.0 M3 1.0 M4 1.0 M5 1.0 M6 8.0}}]] rc gds out
    list $rc $gds [regexp -line {magic_drc_errors = 0$} $out]
} -result {0 1 1}

test layout-widths-garbled {a garbled per-device width is refused, naming the file and device} -body {
    lassign [draw_divider garbled_w [dict merge $div_sizes \
        {device_w_um {M1 1.0 M2 1.0 M3 1.0 M4 1.0 M5 1.0 M6 8.0x}}]] rc gds out
    list $rc $gds [regexp {device_w_um of M6 of tc_div in \S+/sizes.tcl is '8.0x'} $out]
} -result {1 0 1}

cleanupTests
