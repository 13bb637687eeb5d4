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

# --- the array --------------------------------------------------------------

# Columns and rows of about square aspect for UNITS units of the given
# pitches; the top row holds what is left.
proc tc_cin::array_grid {units pitch_x_um pitch_y_um} {
    set ncols [expr {max(1, min($units, int(ceil(sqrt($units * $pitch_y_um / $pitch_x_um) - 1e-9))))}]
    set nrows [expr {($units + $ncols - 1) / $ncols}]
    set per_row {}
    for {set r 0} {$r < $nrows} {incr r} {
        lappend per_row [expr {min($ncols, $units - $r * $ncols)}]
    }
    return [dict create ncols $ncols nrows $nrows per_row $per_row]
}

# Draws the first unit with the kit's generator, its bounding box (the
# Metal5 plate) at the origin, and returns its cell and the boxes of its
# Metal5, MIM and TopMetal1, measured from what the kit drew.
proc tc_cin::draw_first_unit {sizes} {
    box values 0 0 0 0
    # guard stays 0: it would make the unit a cap_rfcmim.
    magic::gencell sg13g2::cap_cmim U0 w [dict get $sizes unit_w_um] \
        l [dict get $sizes unit_l_um] nx 1 ny 1 doports 0
    set unit_cell [instance list celldef U0]
    if {$unit_cell eq ""} {
        error "the kit's cap_cmim generator drew no unit for [dict get $sizes unit_w_um] x [dict get $sizes unit_l_um] um"
    }
    select cell U0
    move to 0 0
    select clear
    set big 1000
    set m5 [measure m5 -$big -$big $big $big "bottom plate"]
    set mim [measure mimcap -$big -$big $big $big "MIM"]
    set tm1 [measure mimcc,m6 -$big -$big $big $big "top plate"]
    return [dict create cell $unit_cell m5 $m5 mim $mim tm1 $tm1]
}

# Places the other units, each by its bounding box's lower left corner, so
# that every edge lands on the grid whatever the unit's size. Units are
# named U<i>, row by row from the bottom left.
proc tc_cin::place_units {unit gr pitch_x_um pitch_y_um} {
    set i 0
    set r 0
    foreach k [dict get $gr per_row] {
        for {set c 0} {$c < $k} {incr c} {
            if {$i > 0} {
                # Magic refuses a cell placed on a copy of itself, so the
                # box stands at the unit's place before the cell is got.
                set x [um [expr {$c * $pitch_x_um}]]
                set y [um [expr {$r * $pitch_y_um}]]
                box values $x $y $x $y
                set inst [getcell [dict get $unit cell]]
                if {$inst eq ""} {
                    error "Magic placed no unit $i at row $r, column $c"
                }
                select cell $inst
                move to $x $y
                identify U$i
                select clear
            }
            incr i
        }
        incr r
    }
}

# The box of LAYER (m5, mim or tm1 of the unit record) of the unit in row
# r, column c.
proc tc_cin::unit_box {unit layer r c pitch_x_um pitch_y_um} {
    lassign [dict get $unit $layer] x0 y0 x1 y1
    set dx [expr {$c * $pitch_x_um}]
    set dy [expr {$r * $pitch_y_um}]
    return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

# Joins one plate of every unit on TYPE: each row as one strip across its
# units, and each row to the row below across the gap over the row's
# columns (the row above is never longer). LAYER names the plate's box in
# the unit record; the gap between rows is taken between the units' MIMs
# when GAP_LAYER says so, so that it is filled whatever the plate's margin.
proc tc_cin::join_plates {type layer gap_layer unit gr pitch_x_um pitch_y_um} {
    set r 0
    foreach k [dict get $gr per_row] {
        set last [expr {$k - 1}]
        lassign [unit_box $unit $layer $r 0 $pitch_x_um $pitch_y_um] x0 y0 - y1
        lassign [unit_box $unit $layer $r $last $pitch_x_um $pitch_y_um] - - x1 -
        paint_um $type $x0 $y0 $x1 $y1
        if {$r > 0} {
            lassign [unit_box $unit $gap_layer [expr {$r - 1}] 0 $pitch_x_um $pitch_y_um] - - - gy0
            lassign [unit_box $unit $gap_layer $r 0 $pitch_x_um $pitch_y_um] - gy1 - -
            paint_um $type $x0 $gy0 $x1 $gy1
        }
        incr r
    }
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
    set unit [draw_first_unit $sizes]
    lassign [dict get $unit mim] mx0 my0 mx1 my1
    set pitch_x [snap [expr {$mx1 - $mx0 + $mim_space_um}]]
    set pitch_y [snap [expr {$my1 - $my0 + $mim_space_um}]]
    set gr [array_grid $units $pitch_x $pitch_y]
    place_units $unit $gr $pitch_x $pitch_y

    # TopMetal1 rows meet across the MIM gap from top plate to top plate;
    # Metal5 rows across the gap between the MIMs.
    join_plates m6 tm1 tm1 $unit $gr $pitch_x $pitch_y
    join_plates m5 m5 mim $unit $gr $pitch_x $pitch_y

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
