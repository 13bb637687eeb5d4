# layout/tc_ea.tcl on flat_cell.tcl, and its floorplan options' refusals
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
if {[info commands ::towcap::ldo::all_sizes_lines] eq ""} {
    source [file join $::root tool ldo.tcl]
}
namespace eval ea_layout_test {}

# Today's sizes dict with the tc_ea record as the tool writes it.
proc ea_layout_test::today {} {
    set sizes [dict create]
    foreach line [::towcap::ldo::all_sizes_lines] {
        eval $line
    }
    return [dict create tc_ea [dict get $sizes tc_ea]]
}

# Runs layout/tc_ea.tcl on SIZES in scratch folder NAME, with the
# floorplan options EDIT (key value ...) set over its spec's when given;
# returns {exit_code gds_written output sizes_path folder}.
proc ea_layout_test::draw {name sizes {edit {}}} {
    set d [scratch ea_layout_$name]
    file mkdir $d/gds $d/mag
    write_file $d/gds/tc_ea.gds "stale"
    set path [write_file $d/sizes.tcl "[list set sizes $sizes]\n"]
    set script [file join $::root layout tc_ea.tcl]
    if {[llength $edit]} {
        set text [read_file $script]
        set text [string map [list {[file dirname [file normalize [info script]]]} \
            [list [file join $::root layout]]] $text]
        if {![string match "*short_risers 1\]*" $text]} {
            error "layout/tc_ea.tcl's spec no longer ends in short_risers 1: mend ea_layout_test::draw"
        }
        set text [string map [list "short_risers 1\]" "short_risers 1 $edit\]"] $text]
        set script [write_file $d/tc_ea.tcl $text]
    }
    set saved [array get ::env TOWCAP_*]
    set ::env(TOWCAP_SIZES) $path
    set ::env(TOWCAP_BUILD) $d
    set rc [catch {exec magic -dnull -noconsole \
        -rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc] \
        $script < /dev/null 2>@1} out]
    unset ::env(TOWCAP_SIZES) ::env(TOWCAP_BUILD)
    array set ::env $saved
    return [list $rc [file exists $d/gds/tc_ea.gds] $out $path $d]
}

# {exit_code gds_written message_found} for a case that must fail: the
# message must match PATTERN with @ standing for the sizes file's path.
proc ea_layout_test::refused {name sizes pattern {edit {}}} {
    lassign [draw $name $sizes $edit] rc gds out path
    return [list $rc $gds [string match [string map [list @ $path] $pattern] $out]]
}

# The written tc_ea.mag's port labels (name -> {x y}, um) and its
# instances (name -> {x y} of the placement), from the file's lines.
proc ea_layout_test::mag_places {d} {
    set lines [split [read_file $d/mag/tc_ea.mag] \n]
    set scale 1.0
    set ports [dict create]
    set insts [dict create]
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set line [lindex $lines $i]
        regexp {^magscale (\d+) (\d+)} $line -> a b
        if {[info exists a]} { set scale [expr {0.01 * $a / $b}]; unset a }
        if {[regexp {^rlabel \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> x0 y0 x1 y1 name]} {
            dict set ports $name [list [expr {($x0 + $x1) / 2.0 * $scale}] [expr {($y0 + $y1) / 2.0 * $scale}]]
        }
        if {[regexp {^use \S+\s+(\S+)$} $line -> inst]} {
            for {set k [expr {$i + 1}]} {$k < $i + 4} {incr k} {
                if {[regexp {^transform -?\d+ -?\d+ (-?\d+) -?\d+ -?\d+ (-?\d+)$} [lindex $lines $k] -> tx ty]} {
                    dict set insts $inst [list [expr {$tx * $scale}] [expr {$ty * $scale}]]
                    break
                }
            }
        }
    }
    return [list $ports $insts]
}

test ea-layout-today {today's record is drawn clean for Magic, with its six ports, and GATE leaves by the west edge within a few um of MD} -body {
    lassign [ea_layout_test::draw today [ea_layout_test::today]] rc gds out path d
    lassign [ea_layout_test::mag_places $d] ports insts
    lassign [dict get $ports GATE] xg yg
    lassign [dict get $insts MD] xm ym
    list $rc $gds [string match "*tc_ea.magic_drc_errors = 0*" $out] [lsort [dict keys $ports]] \
        [expr {$xg < 0.0}] [expr {$xm - $xg < 5.0 && abs($ym - $yg) < 5.0}]
} -result {0 1 1 {GATE NB TAP VDC VREF VSS} 1 1}

test ea-layout-beside-no-device {a port set beside a device the record does not hold is refused, naming the device} -body {
    set sizes [ea_layout_test::today]
    dict set sizes tc_ea dev MDX [dict get $sizes tc_ea dev MD]
    dict unset sizes tc_ea dev MD
    dict set sizes tc_ea order [lmap n [dict get $sizes tc_ea order] { expr {$n eq "MD" ? "MDX" : $n} }]
    ea_layout_test::refused beside_no_device $sizes \
        "*the floorplan of tc_ea sets port GATE beside MD, which is no device of @*"
} -result {1 0 1}

test ea-layout-beside-off-net {a port set beside a device that is not on its net is refused, naming both} -body {
    set sizes [ea_layout_test::today]
    dict set sizes tc_ea dev MD d GATX
    dict set sizes tc_ea dev MD g GATX
    ea_layout_test::refused beside_off_net $sizes \
        "*the floorplan of tc_ea sets port GATE beside MD, which is not on GATE in @*"
} -result {1 0 1}

test ea-layout-beside-no-port {a port set beside a device that is no port of the cell is refused, naming it} -body {
    ea_layout_test::refused beside_no_port [ea_layout_test::today] \
        "*the floorplan of tc_ea sets port GATX beside MD, but GATX is no port of tc_ea*" \
        {port_beside {GATX MD}}
} -result {1 0 1}

test ea-layout-well-group-empty {a PMOS group of the floorplan that names no PMOS is refused} -body {
    ea_layout_test::refused well_group_empty [ea_layout_test::today] \
        "*a PMOS group of the floorplan (MQ*) names no PMOS of the cell*" \
        {well_groups {{MD MAC} {MQ*}}}
} -result {1 0 1}

test ea-layout-well-group-bulk {a PMOS group of two bulk nets is refused: a well is one net's} -body {
    ea_layout_test::refused well_group_bulk [ea_layout_test::today] \
        "*a PMOS group of the floorplan (MD MAC MPA) holds PMOS of bulk nets VDC and Y; a well is one net's*" \
        {well_groups {{MD MAC MPA}}}
} -result {1 0 1}

test ea-layout-rows-unknown {rows that name a device no block holds are refused, naming it} -body {
    ea_layout_test::refused rows_unknown [ea_layout_test::today] \
        "*the floorplan of tc_ea names CSG in its rows, which no block of the cell holds*" \
        {rows {{MRT MP1A} {MD CSG}}}
} -result {1 0 1}

test ea-layout-rows-twice {rows that name one block twice are refused} -body {
    ea_layout_test::refused rows_twice [ea_layout_test::today] \
        "*the floorplan of tc_ea names the block of MAC twice in its rows*" \
        {rows {{MRT MP1A} {MD MAC}}}
} -result {1 0 1}

test ea-layout-caps-over-not-cap {caps over the rows that name no cap are refused, naming it} -body {
    ea_layout_test::refused caps_over_not_cap [ea_layout_test::today] \
        "*the floorplan of tc_ea draws MD over its rows, but MD is no cap of @*" \
        {caps_over {CRST MD}}
} -result {1 0 1}

# riser_band alone: flat_cell.tcl's procs that draw nothing load in tclsh.
source [file join $::root layout flat_cell.tcl]

test ea-layout-short-risers {short_risers sets a row's tracks where its risers are shortest, low over short devices, and centres them when the row is too low for them} -body {
    set points {{A 0 0.0 1.0} {B 5 0.0 1.0} {A 9 0.0 12.0}}
    list [towcap_flat::riser_band 2 12.0 $points {A 0 B 1}] \
        [towcap_flat::riser_band 3 1.0 $points {A 0 B 1}]
} -result {{0.2 0.9} {-0.2 0.5 1.2}}

cleanupTests
