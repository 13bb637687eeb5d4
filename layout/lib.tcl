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
# ONLY, when given, names the cells whose .mag files are written (the
# cell and its own PCells): a cell that places other generators' cells
# leaves their files as those wrote them.
proc towcap_layout::write_cell {cell bbox sizes_file mag_dir gds_dir {only {}}} {
    lassign $bbox x0 y0 x1 y1
    set_box $x0 $y0 $x1 $y1
    set saved_units [units]
    units internal
    property FIXED_BBOX [box values]
    units {*}$saved_units

    set drc_count [magic_drc $cell $sizes_file]

    catch {cellname delete "(UNNAMED)"}
    writeall force {*}$only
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

# --- added for tc_shunt ---

# The kit's source and drain diffusion and contact types of DEVICE, as
# Magic's tech names them; an error for a device no generator draws yet.
proc towcap_layout::fet_layers {device} {
    switch -- $device {
        sg13_hv_pmos { return {hvpdiff hvpdc} }
        sg13_hv_nmos { return {hvndiff hvndc} }
        sg13_lv_pmos { return {pdiff pdc} }
        sg13_lv_nmos { return {ndiff ndc} }
        default { error "device '$device' is not a MOS the layout library can measure" }
    }
}

# The bounding box of the instance INST in um, on the grid.
proc towcap_layout::inst_box {inst} {
    select cell $inst
    set saved [units]
    units microns
    set b [lmap v [box values] {snap $v}]
    units {*}$saved
    select clear
    return $b
}

# Measures the instance INST of a kit MOS PCell (DEVICE of NG fingers,
# drawn alone with vias on every source and drain stripe and the gate
# contact rows joined on Metal1) from what the generator drew, so that a
# floorplan depends on no number of the kit's own. Returns a dict, every
# coordinate relative to the instance's bounding box's lower left:
#   core      box of diffusion, poly, Metal1 and Metal2
#   stripes   ng + 1 dicts, west to east: x_um, m2_y0_um, m2_y1_um (the
#             stripe's Metal2), m1_x0_um, m1_x1_um (its Metal1); the kit
#             draws the first drain on the west, so even ones are drains
#   gate_row  box of the Metal1 on the top row of gate contacts
proc towcap_layout::measure_fet {inst device ng} {
    lassign [fet_layers $device] diff dc
    lassign [inst_box $inst] rx ry rx1 ry1

    set w0 [expr {$rx - 1}]
    set w1 [expr {$rx1 + 1}]
    set h0 [expr {$ry - 1}]
    set h1 [expr {$ry1 + 1}]
    set core [measure $diff $w0 $h0 $w1 $h1 "diffusion of $inst"]
    foreach t {poly m1 m2} {
        lassign [measure $t $w0 $h0 $w1 $h1 "$t of $inst"] a b c d
        set core [list [expr {min([lindex $core 0], $a)}] [expr {min([lindex $core 1], $b)}] \
            [expr {max([lindex $core 2], $c)}] [expr {max([lindex $core 3], $d)}]]
    }
    lassign [measure $dc $w0 $h0 $w1 $h1 "source and drain contacts of $inst"] cx0 cy0 cx1 cy1

    # Stripe 0 alone lies in the first 1/(2 ng) of the contacts' span (its
    # width is less than half the pitch); the pitch follows from its width.
    lassign [measure $dc $cx0 $cy0 [expr {$cx0 + ($cx1 - $cx0) / (2.0 * $ng)}] $cy1 \
        "first contact stripe of $inst"] - - s0x1 -
    set s_um [expr {$s0x1 - $cx0}]
    set pitch [expr {($cx1 - $cx0 - $s_um) / double($ng)}]
    set ymid [expr {($cy0 + $cy1) / 2.0}]
    set stripes {}
    for {set j 0} {$j <= $ng} {incr j} {
        set x [snap [expr {$cx0 + $s_um / 2.0 + $j * $pitch}]]
        lassign [measure m2,via1 [expr {$x - 0.05}] [expr {$cy0 - 0.5}] [expr {$x + 0.05}] \
            [expr {$cy1 + 0.5}] "Metal2 on stripe $j of $inst"] - my0 - my1
        lassign [measure m1,$dc,via1 [expr {$x - $pitch / 2.0 + 0.01}] [expr {$ymid - 0.01}] \
            [expr {$x + $pitch / 2.0 - 0.01}] [expr {$ymid + 0.01}] \
            "Metal1 on stripe $j of $inst"] lx0 - lx1 -
        lappend stripes [dict create x_um [expr {$x - $rx}] m2_y0_um [expr {$my0 - $ry}] \
            m2_y1_um [expr {$my1 - $ry}] m1_x0_um [expr {$lx0 - $rx}] m1_x1_um [expr {$lx1 - $rx}]]
    }

    lassign [measure pc $w0 $cy1 $w1 $h1 "top gate contacts of $inst"] px0 py0 px1 py1
    lassign [measure m1,pc $w0 [expr {$py0 - 0.1}] $w1 [expr {$py1 + 0.1}] \
        "Metal1 on the top gate contacts of $inst"] gx0 gy0 gx1 gy1

    lassign $core kx0 ky0 kx1 ky1
    return [dict create \
        core [list [expr {$kx0 - $rx}] [expr {$ky0 - $ry}] [expr {$kx1 - $rx}] [expr {$ky1 - $ry}]] \
        stripes $stripes \
        gate_row [list [expr {$gx0 - $rx}] [expr {$gy0 - $ry}] [expr {$gx1 - $rx}] [expr {$gy1 - $ry}]]]
}

# A vertical Metal2 riser width_um wide at x_um, from Metal2 already there
# over y0..y1 to a via2 at y_track_um, at least min_len_um long so that a
# riser that only joins two vias still meets the metal's minimum area.
proc towcap_layout::riser_m2 {x_um y0_um y1_um y_track_um width_um min_len_um} {
    set hp [expr {[via_pad_um via2] / 2.0}]
    set a [expr {min($y0_um, $y_track_um - $hp)}]
    set b [expr {max($y1_um, $y_track_um + $hp)}]
    if {$b - $a < $min_len_um} {
        set grow [expr {($min_len_um - ($b - $a)) / 2.0}]
        set a [expr {$a - $grow}]
        set b [expr {$b + $grow}]
    }
    paint_um m2 [expr {$x_um - $width_um / 2.0}] $a [expr {$x_um + $width_um / 2.0}] $b
    paint_sq via2 $x_um $y_track_um [via_box_um via2]
}

# A tap ring's Metal1 at (x_um, y_ring_um) taken up to Metal3 at
# y_track_um: a via1 on the ring (contacts and vias stack in this kit) and
# a riser_m2.
proc towcap_layout::ring_tie_m3 {x_um y_ring_um y_track_um width_um min_len_um} {
    set pad [via_pad_um via1]
    paint_sq m1 $x_um $y_ring_um $pad
    paint_sq via1 $x_um $y_ring_um [via_box_um via1]
    set hp [expr {$pad / 2.0}]
    riser_m2 $x_um [expr {$y_ring_um - $hp}] [expr {$y_ring_um + $hp}] $y_track_um \
        $width_um $min_len_um
}

# --- shared by the hv cells (tc_rect, tc_shunt, tc_bias) -------------------

# Sets, in namespace NS, the rules and wire sizes every hv cell's floorplan
# uses, so that the cells are drawn alike.
proc towcap_layout::hv_frame {ns} {
    namespace eval $ns {
        # IHP SG13G2 layout rules that set the frame (Magic's tech names them).
        variable m1_space_um 0.18     ;# M1.b
        variable m2_space_um 0.21     ;# M2.b
        variable nwell_over_tap_um 0.62 ;# NW.e1: NWell round an HV n+ tap

        # Wires. Peak currents are near 0.2 mA: 0.3 um of Metal2 and 0.4 um
        # of Metal3 carry that with margin. Tracks 0.4 wide take M3.e's 0.24.
        variable riser_um 0.30
        variable riser_min_um 0.50    ;# M2.d 0.144 um2 at 0.3 wide
        variable track_um 0.40
        variable track_pitch_um 0.70
        variable track_gap_um 0.30    ;# between two nets' spans on one track
        variable pad_um [::towcap_layout::via_pad_um via1]

        # Rings. The n+ ring of a well and the p+ ring round the cell are
        # drawn alike: 0.5 um of diffusion, one column of contacts, 0.4 um
        # of Metal1.
        variable ring_diff_um 0.50
        variable ring_cont_um 0.20
        variable ring_m1_um 0.40
        # Devices to the inner edge of their n+ ring: HV pFET to tap 0.43
        # (pSD.i1 + pSD.d1) and Metal1 to the ring's wide Metal1 (M1.e)
        # with room to spare.
        variable ring_clear_um 0.45
        variable sub_clear_um 0.70    ;# NWell and HV diffusion to the p+ ring
        variable psd_over_ring_um 0.03 ;# Magic's GDS grows pSD this far past a p+ tap
        # Contacts of one column leave a finger narrower than this under
        # M1.d; two columns give the stripe Metal1 enough area.
        variable two_columns_below_um 0.45
    }
}

# measure_fet's record of INST with its gate pad placed, in the rules that
# hv_frame set in namespace NS: gate_x_um west of stripe 0, the pad's
# Metal1 and Metal2 clear of the stripe's Metal1 and of its riser, and
# gate_y_um on the top row of gate contacts.
proc towcap_layout::measure_fet_padded {ns inst device ng} {
    set rec [measure_fet $inst $device $ng]
    set s0 [lindex [dict get $rec stripes] 0]
    set hp [expr {[set ${ns}::pad_um] / 2.0}]
    set xg [expr {min([dict get $s0 m1_x0_um] - [set ${ns}::m1_space_um] - $hp, \
        [dict get $s0 x_um] - [set ${ns}::riser_um] / 2.0 - [set ${ns}::m2_space_um] - $hp)}]
    set xg [expr {floor($xg / [grid_um] + 1e-6) * [grid_um]}]
    lassign [dict get $rec gate_row] - gy0 - gy1
    dict set rec gate_x_um $xg
    dict set rec gate_y_um [snap [expr {($gy0 + $gy1) / 2.0}]]
    return $rec
}

# The height on a ring's side (Y0_UM..Y1_UM, its outer edges) nearest to
# Y_UM, MARGIN_UM clear of its corners, where a tie may leave the ring.
proc towcap_layout::on_side {y_um y0_um y1_um margin_um} {
    return [expr {min(max($y_um, $y0_um + $margin_um), $y1_um - $margin_um)}]
}

# A placed device's gate pad (DEV: a record of measure_fet placed at dx_um,
# dy_um, with gate_x_um and gate_y_um chosen by the cell): the gate's
# Metal1 from the top contact row west to the pad, and the pad's via1.
# Returns the pad's centre {x y}, absolute.
proc towcap_layout::fet_gate_pad {dev} {
    set dx [dict get $dev dx_um]
    set dy [dict get $dev dy_um]
    lassign [dict get $dev gate_row] gx0 gy0 - gy1
    set xg [expr {[dict get $dev gate_x_um] + $dx}]
    set yg [expr {[dict get $dev gate_y_um] + $dy}]
    paint_um m1 $xg [expr {$gy0 + $dy}] [expr {$gx0 + $dx + 0.05}] [expr {$gy1 + $dy}]
    via1_at $xg $yg
    return [list $xg $yg]
}

# Metal3 tracks and their Metal2 risers, in the wire sizes that hv_frame
# set in namespace NS: SPANS is net -> {x0 x1} of its track, TRACK_OF net
# -> track index, TRACK_Y the tracks' centres; each of POINTS ({net x y0
# y1}, Metal2 already there over y0..y1) gets a riser to its net's track.
proc towcap_layout::tracks_and_risers {ns points spans track_of track_y} {
    set track_um [set ${ns}::track_um]
    set ht [expr {$track_um / 2.0}]
    dict for {net span} $spans {
        set y [lindex $track_y [dict get $track_of $net]]
        paint_um m3 [lindex $span 0] [expr {$y - $ht}] [lindex $span 1] [expr {$y + $ht}]
    }
    foreach p $points {
        lassign $p net x y0 y1
        riser_m2 $x $y0 $y1 [lindex $track_y [dict get $track_of $net]] \
            [set ${ns}::riser_um] [set ${ns}::riser_min_um]
    }
}

# --- added for tc_bias ---

# Draws one kit PCell of DEVICE with PARAMS at (x_um, 0), far enough from
# everything else that a measuring window holds it alone, and returns the
# staged instance's name and its cell's name. The caller measures it, takes
# it away with drop_staged and names the cell with own_pcell.
proc towcap_layout::stage_pcell {device params x_um inst} {
    set_box $x_um 0 $x_um 0
    magic::gencell sg13g2::$device $inst {*}$params
    set made [instance list celldef $inst]
    if {$made eq ""} {
        error "the kit's $device generator drew nothing for [list $params]"
    }
    return [list $inst $made]
}

proc towcap_layout::drop_staged {inst} {
    select cell $inst
    delete
    select clear
}

# Renames a kit PCell's cell to NAME, a name of the generator's own. The
# toolkit names a PCell by a 30-bit hash of its parameters and draws into
# a cell of that name if one exists (1.0 um x 1 finger and 5.0 um x 2
# fingers of sg13_hv_pmos hash alike, as tc_rect found); and writeall puts
# every cell into the shared mag folder, where a hash name may already be
# another generator's PCell of other parameters. A name of the cell's own
# avoids both, and start_cell's patterns then clear it with the cell.
proc towcap_layout::own_pcell {made name} {
    cellname rename $made $name
    return $name
}

# An instance INST of CELLNAME with its bounding box's lower left at
# (x_um, y_um). Magic refuses a cell placed on a copy of itself, so the box
# stands at the place before the cell is got.
proc towcap_layout::place_cell {cellname inst x_um y_um} {
    set_box $x_um $y_um $x_um $y_um
    set id [getcell $cellname]
    if {$id eq ""} {
        error "Magic placed no $inst of $cellname"
    }
    select cell $id
    move to [um $x_um] [um $y_um]
    identify $inst
    select clear
}

# Tracks by the left-edge rule: SPANS (net -> {x0 x1}) taken west to east
# by their start, each on the lowest track whose last span ends gap_um
# before it. Returns {track_of count}: net -> track index, and the number
# of tracks.
proc towcap_layout::pack_tracks {spans gap_um} {
    set order [lsort -real -index 1 [lmap net [dict keys $spans] {
        list $net [lindex [dict get $spans $net] 0]
    }]]
    set ends {}
    set track_of [dict create]
    foreach item $order {
        set net [lindex $item 0]
        lassign [dict get $spans $net] a b
        set t 0
        while {$t < [llength $ends] && [lindex $ends $t] + $gap_um > $a} {
            incr t
        }
        if {$t == [llength $ends]} { lappend ends $b } else { lset ends $t $b }
        dict set track_of $net $t
    }
    return [list $track_of [llength $ends]]
}

# --- added for tc_ldo ---

# Magic's lambda in um, from its own units.
proc towcap_layout::lambda_um {} {
    set saved [units]
    units lambda
    box values 0 0 1000 1000
    units microns
    set v [expr {[lindex [box values] 2] / 1000.0}]
    units {*}$saved
    return $v
}

# The port labels of the .mag file PATH, in port order: a list of dicts
# name, layer and box (um, in the cell's coordinates). LAMBDA_UM is Magic's
# lambda; the file's coordinates are lambda times its magscale. A port
# labelled in more than one place is given by its first label. tc_ldo
# finds its sub-cells' ports with it.
proc towcap_layout::mag_ports {path lambda_um} {
    set fh [open $path r]
    set lines [split [read $fh] \n]
    close $fh
    set scale 1.0
    set found {}
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set line [lindex $lines $i]
        if {[regexp {^magscale\s+(\d+)\s+(\d+)} $line -> a b]} {
            set scale [expr {double($a) / $b}]
        }
        if {[regexp {^[rf]label\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s.*\s(\S+)$} \
                $line -> layer x0 y0 x1 y1 name]
                && [regexp {^port\s+(\d+)} [lindex $lines [expr {$i + 1}]] -> index]} {
            set f [expr {$scale * $lambda_um}]
            lappend found [list $index [dict create name $name layer $layer \
                box [lmap v [list $x0 $y0 $x1 $y1] { snap [expr {$v * $f}] }]]]
        }
    }
    set out {}
    set seen {}
    foreach item [lsort -integer -index 0 $found] {
        lassign $item index p
        if {$index in $seen} { continue }
        lappend seen $index
        lappend out $p
    }
    return $out
}

# --- MIM arrays (tc_cin, tc_creg) ---

# Columns and rows of about square aspect for UNITS units of the given
# pitches; the top row holds what is left.
proc towcap_layout::array_grid {units pitch_x_um pitch_y_um} {
    set ncols [expr {max(1, min($units, int(ceil(sqrt($units * $pitch_y_um / $pitch_x_um) - 1e-9))))}]
    set nrows [expr {($units + $ncols - 1) / $ncols}]
    set per_row {}
    for {set r 0} {$r < $nrows} {incr r} {
        lappend per_row [expr {min($ncols, $units - $r * $ncols)}]
    }
    return [dict create ncols $ncols nrows $nrows per_row $per_row]
}

# Draws one cap_cmim unit of W_UM x L_UM with the kit's generator as
# instance INST, its bounding box (the Metal5 plate) at the origin, and
# returns its cell and the boxes of its Metal5, MIM and TopMetal1,
# measured from what the kit drew.
proc towcap_layout::draw_mim_unit {w_um l_um inst} {
    box values 0 0 0 0
    # guard stays 0: it would make the unit a cap_rfcmim.
    magic::gencell sg13g2::cap_cmim $inst w $w_um l $l_um nx 1 ny 1 doports 0
    set unit_cell [instance list celldef $inst]
    if {$unit_cell eq ""} {
        error "the kit's cap_cmim generator drew no unit for $w_um x $l_um um"
    }
    select cell $inst
    move to 0 0
    select clear
    set big 1000
    set m5 [measure m5 -$big -$big $big $big "bottom plate"]
    set mim [measure mimcap -$big -$big $big $big "MIM"]
    set tm1 [measure mimcc,m6 -$big -$big $big $big "top plate"]
    return [dict create cell $unit_cell m5 $m5 mim $mim tm1 $tm1]
}

# Places the other units of grid GR, each by its bounding box's lower left
# corner, so that every edge lands on the grid whatever the unit's size.
# Units are named PREFIX<i>, row by row from the bottom left; the first is
# the one draw_mim_unit drew.
proc towcap_layout::place_mim_units {unit gr pitch_x_um pitch_y_um prefix} {
    set i 0
    set r 0
    foreach k [dict get $gr per_row] {
        for {set c 0} {$c < $k} {incr c} {
            if {$i > 0} {
                place_cell [dict get $unit cell] $prefix$i \
                    [expr {$c * $pitch_x_um}] [expr {$r * $pitch_y_um}]
            }
            incr i
        }
        incr r
    }
}

# The box of LAYER (m5, mim or tm1 of the unit record) of the unit in row
# r, column c.
proc towcap_layout::mim_unit_box {unit layer r c pitch_x_um pitch_y_um} {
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
proc towcap_layout::join_mim_plates {type layer gap_layer unit gr pitch_x_um pitch_y_um} {
    set r 0
    foreach k [dict get $gr per_row] {
        set last [expr {$k - 1}]
        lassign [mim_unit_box $unit $layer $r 0 $pitch_x_um $pitch_y_um] x0 y0 - y1
        lassign [mim_unit_box $unit $layer $r $last $pitch_x_um $pitch_y_um] - - x1 -
        paint_um $type $x0 $y0 $x1 $y1
        if {$r > 0} {
            lassign [mim_unit_box $unit $gap_layer [expr {$r - 1}] 0 $pitch_x_um $pitch_y_um] - - - gy0
            lassign [mim_unit_box $unit $gap_layer $r 0 $pitch_x_um $pitch_y_um] - gy1 - -
            paint_um $type $x0 $gy0 $x1 $gy1
        }
        incr r
    }
}
