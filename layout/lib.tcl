# towcap_layout: what every Magic generator of TOWCAP needs, once
# (architecture section 6). A generator sources this file relative to its
# own path and keeps only its floorplan:
#   source [file join [file dirname [file normalize [info script]]] lib.tcl]
#
# Coordinates are microns, snapped to the kit's 5 nm grid. Layer names are
# Magic's for IHP SG13G2: Metal1..Metal5 are m1..m5, TopMetal1 is m6; the
# vias between them are via1..via4 and via5 (TopVia1).

namespace eval towcap_layout {
    variable grid_um 0.005

    # Metal layers from the bottom up and the via above each but the last.
    variable metals {m1 m2 m3 m4 m5 m6}
    variable vias {via1 via2 via3 via4 via5}
    # Magic's via box for each via (the cut and the metal's enclosure of it
    # that Magic draws), and the square pad of metal drawn around it below
    # and above. via1..via4: 0.19 cut and 0.005 enclosure in the box, 0.05
    # of metal on every side (V1.c1, V2.c1 kind). via5: the box is TV1.a
    # 0.42 plus 2 x TV1.c 0.10; TopMetal1 must reach 0.32 past the box
    # (TV1.d) and be 1.64 wide (TM1.a).
    variable via_box_um  [dict create via1 0.20 via2 0.20 via3 0.20 via4 0.20 via5 0.62]
    variable pad_below_um [dict create via1 0.30 via2 0.30 via3 0.30 via4 0.30 via5 0.62]
    variable pad_above_um [dict create via1 0.30 via2 0.30 via3 0.30 via4 0.30 via5 1.64]
    # Minimum metal areas (M2.d..M5.d); a metal that only joins two vias of
    # a stack meets nothing else and must reach them on its own.
    variable min_area_um2 [dict create m2 0.144 m3 0.144 m4 0.144 m5 0.144]

    # The drawing primitives; the sizes file, the write and the run are
    # called by their full names.
    namespace export grid_um um snap snap_up set_box paint_um paint_sq \
        via_box_um via_pad_um via_stack via1_at via2_at measure draw_sub_ring label_port
}

# --- numbers and boxes ------------------------------------------------------

# The kit's grid, for a floorplan that rounds in its own way.
proc towcap_layout::grid_um {} {
    variable grid_um
    return $grid_um
}

# A length snapped to the 5 nm grid, as Magic reads it.
proc towcap_layout::um {x_um} {
    variable grid_um
    set n [expr {round($x_um / $grid_um)}]
    return [format %.3fum [expr {$n * $grid_um}]]
}

proc towcap_layout::snap {x_um} {
    variable grid_um
    return [expr {round($x_um / $grid_um) * $grid_um}]
}

# A length rounded up to the grid: for clearances.
proc towcap_layout::snap_up {x_um} {
    variable grid_um
    return [expr {ceil($x_um / $grid_um - 1e-6) * $grid_um}]
}

proc towcap_layout::set_box {x0 y0 x1 y1} {
    set xa [expr {min($x0, $x1)}]
    set xb [expr {max($x0, $x1)}]
    set ya [expr {min($y0, $y1)}]
    set yb [expr {max($y0, $y1)}]
    box values [um $xa] [um $ya] [um $xb] [um $yb]
}

proc towcap_layout::paint_um {layer x0 y0 x1 y1} {
    set_box $x0 $y0 $x1 $y1
    paint $layer
}

# A square of side size_um centred on (x, y).
proc towcap_layout::paint_sq {layer x_um y_um size_um} {
    set h [expr {$size_um / 2.0}]
    paint_um $layer [expr {$x_um - $h}] [expr {$y_um - $h}] \
        [expr {$x_um + $h}] [expr {$y_um + $h}]
}

# --- vias -------------------------------------------------------------------

# Magic's box of VIA, and the pad of metal a floorplan draws around it.
proc towcap_layout::via_box_um {via} {
    variable via_box_um
    if {![dict exists $via_box_um $via]} {
        error "via '$via' is not one of [dict keys $via_box_um]"
    }
    return [dict get $via_box_um $via]
}

proc towcap_layout::via_pad_um {via} {
    variable pad_below_um
    if {![dict exists $pad_below_um $via]} {
        error "via '$via' is not one of [dict keys $pad_below_um]"
    }
    return [dict get $pad_below_um $via]
}

# A via stack on one point from metal FROM up to metal TO (m1..m6): every
# pad first, then the cuts, so that no pad is painted over a cut. Where two
# vias meet on one metal, that metal's pad is the larger of the two, and no
# smaller than its minimum area allows; the pads of FROM and TO are the
# caller's wiring's to enlarge.
proc towcap_layout::via_stack {from to x_um y_um} {
    variable metals
    variable vias
    variable via_box_um
    variable pad_below_um
    variable pad_above_um
    variable min_area_um2
    set i0 [lsearch -exact $metals $from]
    set i1 [lsearch -exact $metals $to]
    if {$i0 < 0 || $i1 < 0 || $i1 <= $i0} {
        error "via stack from '$from' to '$to': both must be among $metals, the second above the first"
    }
    set pads [dict create]
    for {set i $i0} {$i < $i1} {incr i} {
        set v [lindex $vias $i]
        foreach {m size} [list [lindex $metals $i] [dict get $pad_below_um $v] \
                [lindex $metals [expr {$i + 1}]] [dict get $pad_above_um $v]] {
            if {![dict exists $pads $m] || [dict get $pads $m] < $size} {
                dict set pads $m $size
            }
        }
    }
    foreach m [lrange $metals [expr {$i0 + 1}] [expr {$i1 - 1}]] {
        if {[dict exists $min_area_um2 $m]} {
            # An even number of grid steps keeps the centred square's edges on the grid.
            set side [expr {ceil(sqrt([dict get $min_area_um2 $m]) / 0.01 - 1e-6) * 0.01}]
            dict set pads $m [expr {max([dict get $pads $m], $side)}]
        }
    }
    dict for {m size} $pads {
        paint_sq $m $x_um $y_um $size
    }
    for {set i $i0} {$i < $i1} {incr i} {
        set v [lindex $vias $i]
        paint_sq $v $x_um $y_um [dict get $via_box_um $v]
    }
}

# Metal1 pad, via1 and Metal2 pad on one point.
proc towcap_layout::via1_at {x_um y_um} {
    via_stack m1 m2 $x_um $y_um
}

# Metal2 pad, via2 and Metal3 pad on one point.
proc towcap_layout::via2_at {x_um y_um} {
    via_stack m2 m3 $x_um $y_um
}

# --- measuring what a kit generator drew -----------------------------------

# Bounding box of the given type under a window, snapped to the grid, from
# the edit cell and its subcells; an error when the window holds none.
proc towcap_layout::measure {type x0 y0 x1 y1 what} {
    set bb [measure_or_none $type $x0 $y0 $x1 $y1]
    if {[llength $bb] == 0} {
        error "the drawn layout has no $type where its $what should be"
    }
    return $bb
}

# --- rings and ports --------------------------------------------------------

# The closed p+ substrate tap ring around a box: a pSD-Activ strip psd_um
# wide, its Metal1 m1_um and its contact strip psc_um wide on its centre
# line. Returns the ring's outer box.
proc towcap_layout::draw_sub_ring {x0 y0 x1 y1 psd_um psc_um m1_um} {
    return [draw_tap_ring $x0 $y0 $x1 $y1 psd psc $psd_um $psc_um $m1_um]
}

# A port label on metal LAYER in a box that touches the edge edge_um on
# SIDE (e, w, n or s) of the cell: width_um along the edge, centred on
# at_um, and depth_um into the cell. The metal under it is the caller's.
proc towcap_layout::label_port {name layer side edge_um at_um width_um depth_um} {
    set hw [expr {$width_um / 2.0}]
    switch -- $side {
        e { set_box [expr {$edge_um - $depth_um}] [expr {$at_um - $hw}] $edge_um [expr {$at_um + $hw}] }
        w { set_box $edge_um [expr {$at_um - $hw}] [expr {$edge_um + $depth_um}] [expr {$at_um + $hw}] }
        n { set_box [expr {$at_um - $hw}] [expr {$edge_um - $depth_um}] [expr {$at_um + $hw}] $edge_um }
        s { set_box [expr {$at_um - $hw}] $edge_um [expr {$at_um + $hw}] [expr {$edge_um + $depth_um}] }
        default { error "port $name: side '$side' is not one of e, w, n, s" }
    }
    label $name c $layer
    select clear
    select area label
    port make
    select clear
}

# --- the sizes --------------------------------------------------------------

proc towcap_layout::sizes_path {} {
    if {[info exists ::env(TOWCAP_SIZES)] && $::env(TOWCAP_SIZES) ne ""} {
        return $::env(TOWCAP_SIZES)
    }
    return build/sizes.tcl
}

proc towcap_layout::build_dir {} {
    if {[info exists ::env(TOWCAP_BUILD)] && $::env(TOWCAP_BUILD) ne ""} {
        return $::env(TOWCAP_BUILD)
    }
    return build
}

# CELL's record of the sizes file, read in an interpreter of its own so
# that the file can set nothing here; each of KEYS must be in it. What the
# values mean is the cell's generator's to check.
proc towcap_layout::read_sizes {path cell keys} {
    if {![file readable $path]} {
        error "sizes file $path does not exist or cannot be read"
    }
    set interp [interp create]
    set failed [catch {
        $interp eval [list source $path]
        $interp eval {set sizes}
    } sizes]
    interp delete $interp
    if {$failed} {
        error "sizes file $path could not be read: $sizes"
    }
    if {[catch {dict exists $sizes $cell} has] || !$has} {
        error "sizes file $path has no $cell record in its dict sizes"
    }
    set rec [dict get $sizes $cell]
    if {[catch {dict size $rec}]} {
        error "the $cell record of sizes file $path is not a dict: '$rec'"
    }
    foreach key $keys {
        if {![dict exists $rec $key]} {
            error "sizes file $path gives no $key for $cell"
        }
    }
    return $rec
}

# A length of the sizes file: a number on the grid, at least min_um and,
# unless max_um is empty, at most max_um, as DEVICE allows.
proc towcap_layout::check_length {path cell key v device min_um {max_um {}}} {
    variable grid_um
    set range "of at least $min_um um"
    if {$max_um ne ""} {
        set range "from $min_um to $max_um um"
    }
    if {![string is double -strict $v] || $v < $min_um - 1e-9 \
            || ($max_um ne "" && $v > $max_um + 1e-9)} {
        error "$key of $cell in $path is '$v'; $device needs a number $range"
    }
    set steps [expr {$v / $grid_um}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "$key of $cell in $path is $v um, which is off the 5 nm grid"
    }
}

# A count of the sizes file: a whole number of WHAT, at least min.
proc towcap_layout::check_whole {path cell key v what min} {
    if {![string is integer -strict $v] || $v < $min} {
        error "$key of $cell in $path is '$v'; it must be a whole number of $what, $min or more"
    }
}

# --- the cell ---------------------------------------------------------------

# Deletes CELL's .mag, the .mag files of its own subcells (glob patterns)
# and its GDS, so that a run that fails leaves no earlier layout behind to
# be judged. Kit PCells are left: other cells may use them.
proc towcap_layout::remove_stale {mag_dir gds_dir cell {subcell_patterns {}}} {
    foreach f [glob -nocomplain -directory $mag_dir $cell.mag {*}$subcell_patterns] {
        file delete $f
    }
    file delete [file join $gds_dir $cell.gds]
}

# Makes BUILD's mag and gds folders, removes CELL's stale files there (see
# remove_stale) and moves Magic into the mag folder, where it writes new
# cells. Returns {mag_dir gds_dir}, both absolute.
proc towcap_layout::start_cell {build cell {subcell_patterns {}}} {
    set mag_dir [file normalize [file join $build mag]]
    set gds_dir [file normalize [file join $build gds]]
    file mkdir $mag_dir $gds_dir
    remove_stale $mag_dir $gds_dir $cell $subcell_patterns
    cd $mag_dir
    return [list $mag_dir $gds_dir]
}

# Magic's DRC of the whole edit cell (the kit's default style); an error
# naming the rules when it finds anything, else the count, 0.
proc towcap_layout::magic_drc {cell sizes_file} {
    select top cell
    drc check
    drc catchup
    set drc_count [drc list count total]
    if {$drc_count != 0} {
        set rules [lsort -unique [dict keys [drc listall why]]]
        error "Magic finds $drc_count DRC errors in $cell drawn from $sizes_file, nothing written: [join $rules {; }]"
    }
    return $drc_count
}

# Sets the cell's boundary (prBoundary in the GDS), runs Magic's DRC, and
# writes the .mag files and the GDS only if it finds nothing: a layout
# Magic faults is not written, so that make cannot take it for a finished
# one. The edit cell must be CELL. Prints CELL.width_um, height_um,
# area_um2, magic_drc_errors, mag and gds lines; returns the error count.
proc towcap_layout::write_cell {cell bbox sizes_file mag_dir gds_dir} {
    lassign $bbox x0 y0 x1 y1
    set_box $x0 $y0 $x1 $y1
    set saved_units [units]
    units internal
    property FIXED_BBOX [box values]
    units {*}$saved_units

    set drc_count [magic_drc $cell $sizes_file]

    catch {cellname delete "(UNNAMED)"}
    writeall force
    gds write [file join $gds_dir $cell.gds]

    set w [expr {$x1 - $x0}]
    set h [expr {$y1 - $y0}]
    puts [format "%s.width_um = %.3f" $cell $w]
    puts [format "%s.height_um = %.3f" $cell $h]
    puts [format "%s.area_um2 = %.1f" $cell [expr {$w * $h}]]
    puts "$cell.magic_drc_errors = $drc_count"
    puts "$cell.mag = [file join $mag_dir $cell.mag]"
    puts "$cell.gds = [file join $gds_dir $cell.gds]"
    return $drc_count
}

# Runs GENERATE (a command taking the sizes file and the build folder, both
# absolute) and stops Magic with status 1 on an error: Magic keeps running
# after an error in a script and would then exit with 0.
proc towcap_layout::run {cell generate} {
    if {[catch {{*}$generate [file normalize [sizes_path]] [file normalize [build_dir]]} err]} {
        puts stderr "$cell: $err"
        exit 1
    }
}

# --- added for tc_rect ---

# A closed tap ring of any diffusion and contact type around a box, drawn
# like draw_sub_ring: DIFF_TYPE diff_um wide, its Metal1 m1_um and its
# contact strip cont_um wide on its centre line; the box is the ring's
# inner edge. tc_rect draws the n+ ring of each n-well with it (hvnsd,
# hvnsc), one ring round all the PMOS of a well, because the kit's own
# guard ring leaves no room to take a gate out on Metal2 at narrow fingers.
# Returns the ring's outer box.
proc towcap_layout::draw_tap_ring {x0 y0 x1 y1 diff_type cont_type diff_um cont_um m1_um} {
    set outer [list [expr {$x0 - $diff_um}] [expr {$y0 - $diff_um}] \
        [expr {$x1 + $diff_um}] [expr {$y1 + $diff_um}]]
    lassign $outer ox0 oy0 ox1 oy1
    set c [expr {$diff_um / 2.0}]
    set lx [expr {$ox0 + $c}]
    set rx [expr {$ox1 - $c}]
    set by [expr {$oy0 + $c}]
    set ty [expr {$oy1 - $c}]
    foreach {type width} [list $diff_type $diff_um m1 $m1_um $cont_type $cont_um] {
        set h [expr {$width / 2.0}]
        paint_um $type [expr {$lx - $h}] [expr {$by - $h}] [expr {$rx + $h}] [expr {$by + $h}]
        paint_um $type [expr {$lx - $h}] [expr {$ty - $h}] [expr {$rx + $h}] [expr {$ty + $h}]
        paint_um $type [expr {$lx - $h}] [expr {$by - $h}] [expr {$lx + $h}] [expr {$ty + $h}]
        paint_um $type [expr {$rx - $h}] [expr {$by - $h}] [expr {$rx + $h}] [expr {$ty + $h}]
    }
    return $outer
}

# Bounding box of TYPE under a window, or an empty list when the window
# holds none: for layers a generator may or may not find, where measure
# would stop.
proc towcap_layout::measure_or_none {type x0 y0 x1 y1} {
    set_box $x0 $y0 $x1 $y1
    select clear
    select area $type
    if {[llength [lindex [what -list] 0]] == 0} {
        select clear
        return {}
    }
    set bb [lmap v [select bbox] {snap $v}]
    select clear
    return $bb
}
