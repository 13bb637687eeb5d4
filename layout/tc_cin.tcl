# tc_cin: layout generator for the series input capacitor Cin of TOWCAP.
#
# Cin is the die's only isolation from the AC source (architecture section
# 1): top plates on ACP, bottom plates on RIN, the rectifier's input. It is
# `units` equal cap_cmim units drawn by the kit's generator, in rows of
# about square aspect filled from the bottom, each row from the left, so
# that only the top row may be short. Neighbouring MIMs stand at the MIM
# spacing rule, which makes the Metal5 bottom plates overlap (Metal5 reaches
# 0.6 um past the MIM, MIM.c) and leaves the TopMetal1 plates about 1 um
# apart, below TM1.b: TopMetal1 therefore fills every gap between two units
# that face each other, and the plates of the whole array are one piece of
# TopMetal1 (ACP) over one piece of Metal5 (RIN). The cell holds no via:
# the level above meets ACP on TopMetal1 and RIN on Metal5 at the cell's
# west edge, and a Via4 to RIN belongs outside the cell, since Magic's
# MIM.i keeps Via4 0.81 um from a MIM.
#
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/tc_cin.tcl
# TOWCAP_SIZES names the sizes file (default build/sizes.tcl) and
# TOWCAP_BUILD the build folder (default build); the script writes
# <build>/mag/tc_cin.mag with the kit's unit cell and <build>/gds/tc_cin.gds.
# Coordinates are microns on the kit's 5 nm grid; the primitives are
# layout/lib.tcl's.

source [file join [file dirname [file normalize [info script]]] lib.tcl]

namespace eval tc_cin {
    namespace import ::towcap_layout::*
    variable cell tc_cin

    # MIM.b of the IHP SG13G2 layout rules, "Min. MIM space = 0.60" (the
    # kit's KLayout deck, sg13g2_maximal.drc; Magic's tech has the same
    # rule under that name).
    variable mim_space_um 0.60

    # The kit's cap_cmim range for a unit's w and l (its PCell's wmin, lmin,
    # wmax, lmax; the schematic's model takes the same).
    variable unit_min_um 2.0
    variable unit_max_um 30.0

    # Port label boxes: along the west edge, this wide.
    variable label_um 1.0
}

# --- the sizes --------------------------------------------------------------

# The tc_cin record of the sizes file, every field checked.
proc tc_cin::read_sizes {path} {
    variable cell
    variable unit_min_um
    variable unit_max_um
    set rec [towcap_layout::read_sizes $path $cell {unit_w_um unit_l_um units}]
    set w [dict get $rec unit_w_um]
    set l [dict get $rec unit_l_um]
    set units [dict get $rec units]
    towcap_layout::check_length $path $cell unit_w_um $w cap_cmim $unit_min_um $unit_max_um
    towcap_layout::check_length $path $cell unit_l_um $l cap_cmim $unit_min_um $unit_max_um
    towcap_layout::check_whole $path $cell units $units "MIM units" 1
    return [dict create unit_w_um [snap $w] unit_l_um [snap $l] units $units]
}

# --- the cell ----------------------------------------------------------------

proc tc_cin::generate {sizes_file build} {
    variable cell
    variable mim_space_um
    variable label_um
    # A run that fails leaves no earlier layout behind to be judged.
    lassign [towcap_layout::start_cell $build $cell] mag_dir gds_dir
    set sizes [read_sizes $sizes_file]
    set units [dict get $sizes units]

    load $cell -silent
    set unit [towcap_layout::draw_mim_unit [dict get $sizes unit_w_um] [dict get $sizes unit_l_um] U0]
    lassign [dict get $unit mim] mx0 my0 mx1 my1
    set pitch_x [snap [expr {$mx1 - $mx0 + $mim_space_um}]]
    set pitch_y [snap [expr {$my1 - $my0 + $mim_space_um}]]
    set gr [towcap_layout::array_grid $units $pitch_x $pitch_y]
    towcap_layout::place_mim_units $unit $gr $pitch_x $pitch_y U

    # TopMetal1 rows meet across the MIM gap from top plate to top plate;
    # Metal5 rows across the gap between the MIMs.
    towcap_layout::join_mim_plates m6 tm1 tm1 $unit $gr $pitch_x $pitch_y
    towcap_layout::join_mim_plates m5 m5 mim $unit $gr $pitch_x $pitch_y

    # Ports on the west edge of the bottom row: RIN on the Metal5 margin
    # left of the MIM, ACP on the TopMetal1 plate.
    lassign [dict get $unit m5] bx0 by0 bx1 by1
    lassign [dict get $unit tm1] tx0 ty0 tx1 ty1
    set y_mid [snap [expr {($my0 + $my1) / 2.0}]]
    label_port RIN metal5 w $bx0 $y_mid $label_um [expr {$mx0 - $bx0}]
    label_port ACP metal6 w $tx0 $y_mid $label_um $label_um

    # The Metal5 plates' outline is the cell's boundary.
    set ncols [dict get $gr ncols]
    set nrows [dict get $gr nrows]
    set x_hi [expr {$bx1 + ($ncols - 1) * $pitch_x}]
    set y_hi [expr {$by1 + ($nrows - 1) * $pitch_y}]
    towcap_layout::write_cell $cell [list $bx0 $by0 $x_hi $y_hi] $sizes_file $mag_dir $gds_dir
    puts "tc_cin.units = $units"
    puts "tc_cin.columns = $ncols"
    puts "tc_cin.rows = $nrows"
    puts [format "tc_cin.mim_area_um2 = %.1f" [expr {$units * ($mx1 - $mx0) * ($my1 - $my0)}]]
}

towcap_layout::run tc_cin tc_cin::generate
quit -noprompt
