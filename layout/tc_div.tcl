# tc_div: layout generator for the feedback divider of TOWCAP.
#
# Six diode-connected sg13_lv_pmos (the device list of the sizes file) in
# series from VSENSE to VSS, TAP two devices above VSS. A device takes its
# finger width from the record device_w_um (device -> um) when the sizes
# file has one, else the one w_um. Every unit is one
# kit PCell with its own n-well and n+ guard ring, and the ring is wired to
# that unit's source: a well shared by the stack would sit at one voltage
# and the body effect would move every step (design review R5).
#
# Units stand in rows of one unit per device. Even rows run M1..M6 and keep
# their orientation; odd rows run M6..M1 turned by 180 degrees. Each device
# then has as many units in one orientation as in the other, in mirrored
# columns, so the gate centroids of all devices coincide for any even unit
# count. Column pitch and row spacing are set by the largest unit, so that
# a device of its own width still stands clear of its neighbours; the
# centroids then coincide only while all units are alike. Two rows share a
# channel of Metal3 tracks, one per node; Metal2
# risers climb from the units to their tracks, and with more than one
# channel, Metal2 trunks at the left join the tracks of a node. A closed p+
# ring ties the substrate to VSS, which is the only ground.
#
# Unit cells are named tc_div_unit_<device>; checks/centroid.py finds the
# units of each device by that name in the GDS.
#
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/tc_div.tcl
# TOWCAP_SIZES names the sizes file (default build/sizes.tcl) and
# TOWCAP_BUILD the build folder (default build); the script writes
# <build>/mag/tc_div.mag with its subcells and <build>/gds/tc_div.gds.
# Coordinates are microns, snapped to the kit's 5 nm grid; the primitives
# (boxes, vias, the ring, ports, the sizes file, the final write) are
# layout/lib.tcl's.

source [file join [file dirname [file normalize [info script]]] lib.tcl]

namespace eval tc_div {
    namespace import ::towcap_layout::*
    variable cell tc_div

    # Rules of the IHP SG13G2 layout rules that set the frame.
    variable nwell_gap_um 1.80    ;# NW.b1: PWell between NWells of different nets
    variable m2_space_um 0.21     ;# M2.b, M3.b
    variable via_um [via_box_um via1]
    variable pad_um [via_pad_um via1]  ;# metal around a via: 0.05 on every side (V1.c1, V2.c1 kind)
    variable riser_um 0.20        ;# M2.a
    variable m1_strap_um 0.16     ;# M1.a; straps from contact stripes
    variable m1_space_um 0.18     ;# M1.b
    variable m1_area_um2 0.095    ;# M1.d asks 0.09; one grid step of margin
    variable track_um 0.30        ;# Metal3 track, wide enough for a via with 0.05 around
    variable track_pitch_um 0.60
    variable trunk_pitch_um 0.60
    variable trunk_gap_um 1.00    ;# array to first trunk: room for the trunks' via pads
    variable sub_clear_um 1.00    ;# NWell to substrate tap; NW.f asks 0.24
    variable ring_psd_um 0.50     ;# p+ tap ring: Activ width
    variable ring_psc_um 0.20     ;# contact strip inside it: one column of 0.16 cuts
    variable ring_m1_um 0.40
    variable stack_m2_h_um 0.50   ;# Metal2 between stacked vias: 0.3 x 0.5 meets M2.d
    variable stack_inset_um 0.35  ;# VSS via stack inside the ring, off its contacts
    variable psd_over_ring_um 0.03 ;# Magic's GDS grows pSD this far past a p+ tap

    # TAP is this many devices above VSS (2 of 6 in the schematic).
    variable tap_above_vss 2
}

# --- the sizes --------------------------------------------------------------

# The tc_div record of the sizes file, every field checked.
proc tc_div::read_sizes {path} {
    variable cell
    variable tap_above_vss
    set rec [towcap_layout::read_sizes $path $cell {w_um l_um ng units devices}]
    set w [dict get $rec w_um]
    set l [dict get $rec l_um]
    set ng [dict get $rec ng]
    set units [dict get $rec units]
    set devices [dict get $rec devices]
    towcap_layout::check_length $path $cell w_um $w sg13_lv_pmos 0.15
    towcap_layout::check_length $path $cell l_um $l sg13_lv_pmos 0.13
    towcap_layout::check_whole $path $cell ng $ng fingers 1
    if {![string is integer -strict $units] || $units < 2 || $units % 2} {
        error "units of $cell in $path is '$units'; common centroid needs an even count, 2 or more"
    }
    if {[llength $devices] < $tap_above_vss + 1} {
        error "devices of $cell in $path is '$devices'; the divider needs more than $tap_above_vss devices"
    }
    if {[llength [lsort -unique $devices]] != [llength $devices]} {
        error "devices of $cell in $path names a device twice: '$devices'"
    }
    foreach d $devices {
        if {![regexp {^[A-Za-z][A-Za-z0-9]*$} $d]} {
            error "device name '$d' of $cell in $path is not a plain name (letters and digits)"
        }
    }
    set device_w [device_widths $path $rec $devices $w]
    return [dict create w_um [snap $w] l_um [snap $l] ng $ng units $units devices $devices \
        device_w_um $device_w]
}

# Each device's finger width, device -> um: device_w_um of the record REC
# of sizes file PATH when it has one (every device once, nothing else, each
# a width the kit allows), else W_UM for all.
proc tc_div::device_widths {path rec devices w_um} {
    variable cell
    set out [dict create]
    if {![dict exists $rec device_w_um]} {
        foreach d $devices { dict set out $d [snap $w_um] }
        return $out
    }
    set ws [dict get $rec device_w_um]
    if {[catch {dict size $ws}] || [llength $ws] != 2 * [dict size $ws]} {
        error "device_w_um of $cell in $path is '$ws'; it must list each device once with its width in um"
    }
    dict for {d w} $ws {
        if {$d ni $devices} {
            error "device_w_um of $cell in $path names $d, which is not one of its devices ($devices)"
        }
        towcap_layout::check_length $path $cell "device_w_um of $d" $w sg13_lv_pmos 0.15 10.0
    }
    foreach d $devices {
        if {![dict exists $ws $d]} {
            error "device_w_um of $cell in $path gives no width for $d"
        }
        dict set out $d [snap [dict get $ws $d]]
    }
    return $out
}

# --- one unit ---------------------------------------------------------------

# PCell parameters of device D's unit. Both poly contacts stay: without the
# bottom one the generator pulls the guard ring inside pSD.i of the gate.
# Vias sit on drains and sources; gates join on Metal1 and are tied to the
# drains there.
proc tc_div::pcell_params {sizes d} {
    return [list w [dict get $sizes device_w_um $d] l [dict get $sizes l_um] \
        nf [dict get $sizes ng] m 1 guard 1 topc 1 botc 1 conn_gates 1 \
        viasrc 100 viadrn 100 viagate 0 doports 0 full_metal 1]
}

# A narrow device leaves its source stripes, which meet nothing else on
# Metal1, under M1.d; widen them sideways, where the gate contacts' rows
# are no nearer than in the PCell, as far as the next stripe allows.
proc tc_div::widen_sources {stripes ring_in_x1} {
    variable m1_area_um2
    variable m1_space_um
    set grid_um [grid_um]
    set last [expr {[llength $stripes] - 1}]
    for {set j 1} {$j <= $last} {incr j 2} {
        set s [lindex $stripes $j]
        dict with s {}
        set h [expr {$m1_y1_um - $m1_y0_um}]
        if {($m1_x1_um - $m1_x0_um) * $h >= $m1_area_um2} {
            continue
        }
        set half [expr {ceil($m1_area_um2 / $h / 2.0 / $grid_um) * $grid_um}]
        set room_left [expr {$x_um - $half - [dict get [lindex $stripes [expr {$j - 1}]] m1_x1_um]}]
        set room_right [expr {$ring_in_x1 - $x_um - $half}]
        if {$j < $last} {
            set room_right [expr {[dict get [lindex $stripes [expr {$j + 1}]] m1_x0_um] - $x_um - $half}]
        }
        if {min($room_left, $room_right) < $m1_space_um - 1e-6} {
            error "source stripe $j is too short for M1.d and too close to its neighbours to widen: w_um is too small for this l_um"
        }
        paint_um m1 [expr {$x_um - $half}] $m1_y0_um [expr {$x_um + $half}] $m1_y1_um
    }
}

# Draws the unit cell of one device: the PCell with its bounding box centred
# on the origin, the diode strap, the source-to-ring strap and a via on the
# ring. Returns the unit's geometry, measured from what the PCell drew.
proc tc_div::draw_unit {unit_cell params ng} {
    load $unit_cell -silent
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_lv_pmos D {*}$params
    select cell D
    lassign [box values] bx0 by0 bx1 by1
    move to [um [expr {-($bx1 - $bx0) / 2.0}]] [um [expr {-($by1 - $by0) / 2.0}]]
    select clear

    set big 1000
    lassign [measure nwell -$big -$big $big $big "well"] nw_x0 nw_y0 nw_x1 nw_y1
    lassign [measure nsc -$big -$big $big $big "guard ring"] gx0 gy0 gx1 gy1
    lassign [measure pdc -$big -$big $big $big "source and drain contacts"] cx0 cy0 cx1 cy1
    set ymid [snap [expr {($cy0 + $cy1) / 2.0}]]
    set xmid [snap [expr {($gx0 + $gx1) / 2.0}]]

    # Centre lines of the guard ring's right, top and bottom sides.
    lassign [measure nsc [expr {$gx1 - 0.4}] [expr {$ymid - 0.01}] $gx1 [expr {$ymid + 0.01}] \
        "guard ring's right side"] rx0 - rx1 -
    lassign [measure nsc [expr {$xmid - 0.01}] [expr {$gy1 - 0.4}] [expr {$xmid + 0.01}] $gy1 \
        "guard ring's top side"] - ty0 - ty1
    lassign [measure nsc [expr {$xmid - 0.01}] $gy0 [expr {$xmid + 0.01}] [expr {$gy0 + 0.4}] \
        "guard ring's bottom side"] - by0 - by1
    set ring_x [snap [expr {($rx0 + $rx1) / 2.0}]]
    set ring_top [snap [expr {($ty0 + $ty1) / 2.0}]]
    set ring_bot [snap [expr {($by0 + $by1) / 2.0}]]

    # Gate contacts above the channel, where the drains will join them.
    lassign [measure pc -$big $ymid $big $big "top gate contacts"] px0 py0 px1 py1

    # Contact stripes, left to right: even ones are drains (the PCell puts
    # the first drain on the left), odd ones sources. The windows reach
    # 0.1 um past the contacts, short of the gate contacts' Metal1 (M1.b).
    set wy0 [expr {$cy0 - 0.1}]
    set wy1 [expr {$cy1 + 0.1}]
    set stripes {}
    for {set j 0} {$j <= $ng} {incr j} {
        set xg [expr {$cx0 + ($cx1 - $cx0) * $j / double($ng)}]
        lassign [measure pdc [expr {$xg - 0.2}] $cy0 [expr {$xg + 0.2}] $cy1 \
            "contact stripe $j"] sx0 - sx1 -
        set x [snap [expr {($sx0 + $sx1) / 2.0}]]
        lassign [measure m2,via1 [expr {$x - 0.05}] $wy0 [expr {$x + 0.05}] $wy1 \
            "via on contact stripe $j"] - my0 - my1
        lassign [measure m1,pdc,via1 [expr {$x - 0.2}] $wy0 [expr {$x + 0.2}] $wy1 \
            "Metal1 on contact stripe $j"] lx0 ly0 lx1 ly1
        lappend stripes [dict create x_um $x m2_y0_um $my0 m2_y1_um $my1 \
            m1_x0_um $lx0 m1_y0_um $ly0 m1_x1_um $lx1 m1_y1_um $ly1]
    }
    widen_sources $stripes $rx0

    variable pad_um
    variable riser_um
    variable m1_strap_um
    set hs [expr {$m1_strap_um / 2.0}]
    set hr [expr {$riser_um / 2.0}]
    set hp [expr {$pad_um / 2.0}]
    set exit_y [expr {$ring_top + $hp}]

    # Diode: each drain climbs on Metal1 to the row of top gate contacts and
    # joins the contacts on either side at that row's height (the PCell
    # joins the gates to one another when there are several). The joint
    # stops at the gate centres, clear of the sources below the row.
    lassign [measure m1,pc $px0 [expr {$py0 - 0.1}] $px1 [expr {$py1 + 0.1}] \
        "Metal1 on the top gate contacts"] - gy0 - gy1
    set first_drain [dict get [lindex $stripes 0] x_um]
    set last_x [dict get [lindex $stripes end] x_um]
    set half_pitch [expr {([dict get [lindex $stripes 1] x_um] - $first_drain) / 2.0}]
    set bar_x0 $ring_x
    for {set j 0} {$j <= $ng} {incr j} {
        set s [lindex $stripes $j]
        set x [dict get $s x_um]
        if {$j % 2 == 0} {
            paint_um m1 [expr {$x - $hs}] $ymid [expr {$x + $hs}] $gy1
            paint_um m1 [expr {max($x - $half_pitch, $first_drain - $hs)}] $gy0 \
                [expr {min($x + $half_pitch, $last_x + $hs)}] $gy1
            # Drain risers reach the unit's exit line; the first continues
            # to the tracks in the top cell, the others only meet M2.d.
            paint_um m2 [expr {$x - $hr}] [dict get $s m2_y0_um] [expr {$x + $hr}] $exit_y
        } else {
            # Sources: Metal2 down across the bottom gate contacts to a bar
            # on the ring's bottom side, which meets the ring at its corner.
            paint_um m2 [expr {$x - $hr}] [expr {$ring_bot - $hp}] [expr {$x + $hr}] \
                [dict get $s m2_y1_um]
            set bar_x0 [expr {min($bar_x0, $x - $hr)}]
        }
    }
    paint_um m2 $bar_x0 [expr {$ring_bot - $hp}] [expr {$ring_x + $hp}] [expr {$ring_bot + $hp}]
    via1_at $ring_x $ring_bot
    # The ring (bulk and source) leaves upwards from its top right corner.
    via1_at $ring_x $ring_top

    return [dict create \
        nw_x0_um $nw_x0 nw_y0_um $nw_y0 nw_x1_um $nw_x1 nw_y1_um $nw_y1 \
        drain_x_um $first_drain bulk_x_um $ring_x exit_y_um $exit_y]
}

# --- the array --------------------------------------------------------------

# Node names from VSENSE down to VSS; device k sits between nodes k and k+1.
proc tc_div::nodes {devices} {
    variable tap_above_vss
    set n [llength $devices]
    set names VSENSE
    for {set k 1} {$k < $n} {incr k} {
        if {$k == $n - $tap_above_vss} {
            lappend names TAP
        } else {
            lappend names N$k
        }
    }
    lappend names VSS
    return $names
}

# One record per unit: device index, row and column. Even rows run forward
# in orientation 0, odd rows backward turned by 180 degrees.
proc tc_div::placements {n units} {
    set out {}
    for {set r 0} {$r < $units} {incr r} {
        for {set c 0} {$c < $n} {incr c} {
            set k [expr {$r % 2 ? $n - 1 - $c : $c}]
            lappend out [dict create device $k row $r col $c turned [expr {$r % 2}]]
        }
    }
    return $out
}

# The extremes of the units' geometry (device -> unit): the lowest left
# and bottom well edges, the highest right and top ones and the highest
# exit line, under the unit's own names.
proc tc_div::envelope {unit_of} {
    set env [dict create]
    dict for {d unit} $unit_of {
        foreach k {nw_x0_um nw_y0_um} {
            if {![dict exists $env $k] || [dict get $unit $k] < [dict get $env $k]} {
                dict set env $k [dict get $unit $k]
            }
        }
        foreach k {nw_x1_um nw_y1_um exit_y_um} {
            if {![dict exists $env $k] || [dict get $unit $k] > [dict get $env $k]} {
                dict set env $k [dict get $unit $k]
            }
        }
    }
    return $env
}

# Column pitch, row positions and track positions, from the units' geometry
# (device -> unit): every unit fits the frame of the largest.
proc tc_div::frame {unit_of n units} {
    variable nwell_gap_um
    variable m2_space_um
    variable pad_um
    variable track_pitch_um
    set env [envelope $unit_of]
    dict with env {}
    set ntracks [expr {$n + 1}]
    set px [snap_up [expr {$nw_x1_um - $nw_x0_um + $nwell_gap_um}]]
    set band0 [snap_up [expr {$exit_y_um + $m2_space_um + $pad_um / 2.0}]]
    set sep_well [expr {2.0 * $nw_y1_um + $nwell_gap_um}]
    set sep_band [expr {2.0 * $band0 + ($ntracks - 1) * $track_pitch_um}]
    set row_sep [snap_up [expr {max($sep_well, $sep_band)}]]
    set pair_pitch [snap_up [expr {$row_sep + $nwell_gap_um - 2.0 * $nw_y0_um}]]
    set rows_y {}
    for {set r 0} {$r < $units} {incr r} {
        set p [expr {$r / 2}]
        lappend rows_y [snap [expr {$p * $pair_pitch + ($r % 2) * $row_sep}]]
    }
    set tracks_y {}
    for {set p 0} {$p < $units / 2} {incr p} {
        set ys {}
        for {set t 0} {$t < $ntracks} {incr t} {
            lappend ys [snap [expr {$p * $pair_pitch + $band0 + $t * $track_pitch_um}]]
        }
        lappend tracks_y $ys
    }
    return [dict create px_um $px rows_y_um $rows_y tracks_y_um $tracks_y \
        x_lo_um [expr {$nw_x0_um}] x_hi_um [expr {($n - 1) * $px + $nw_x1_um}] \
        y_lo_um [expr {$nw_y0_um}] \
        y_hi_um [expr {[lindex $rows_y end] - $nw_y0_um}]]
}

# A Metal2 riser from a unit's exit to a track, with its via2 there.
proc tc_div::riser {x_um y_from_um y_track_um} {
    variable riser_um
    variable pad_um
    set hr [expr {$riser_um / 2.0}]
    set hp [expr {$pad_um / 2.0}]
    set y_end [expr {$y_track_um > $y_from_um ? $y_track_um + $hp : $y_track_um - $hp}]
    paint_um m2 [expr {$x_um - $hr}] $y_from_um [expr {$x_um + $hr}] $y_end
    via2_at $x_um $y_track_um
}

# The two rows of a channel put four risers into each column: a unit's
# drain and bulk risers and, turned, those of the unit across (UNIT and
# ACROSS, each a unit's geometry). Their pads must keep M2.b between them.
proc tc_div::check_risers {unit across} {
    variable pad_um
    variable m2_space_um
    set xs [lsort -real [list [dict get $unit drain_x_um] [dict get $unit bulk_x_um] \
        [expr {-[dict get $across drain_x_um]}] [expr {-[dict get $across bulk_x_um]}]]]
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        if {$b - $a < $pad_um + $m2_space_um - 1e-6} {
            error "risers at x = $a and $b um of a column are closer than [expr {$pad_um + $m2_space_um}] um; the unit is too small for this channel"
        }
    }
}

# Places the units (UNIT_OF: device -> its unit's geometry) and draws
# their risers; returns nothing.
proc tc_div::draw_units {devices units unit_of fr} {
    variable cell
    set n [llength $devices]
    set px [dict get $fr px_um]
    set rows_y [dict get $fr rows_y_um]
    set tracks_y [dict get $fr tracks_y_um]
    # A column holds device k in even rows and device n-1-k, turned, in odd.
    for {set k 0} {$k < $n} {incr k} {
        check_risers [dict get $unit_of [lindex $devices $k]] \
            [dict get $unit_of [lindex $devices [expr {$n - 1 - $k}]]]
    }
    # Risers start this far inside the unit's own Metal2, so that they join.
    set lap 0.1
    foreach pl [placements $n $units] {
        dict with pl {}
        set name [lindex $devices $device]
        set dx [dict get $unit_of $name drain_x_um]
        set bx [dict get $unit_of $name bulk_x_um]
        set ey [dict get $unit_of $name exit_y_um]
        set x [expr {$col * $px}]
        set y [lindex $rows_y $row]
        set orient [expr {$turned ? 180 : 0}]
        set inst [getcell ${cell}_unit_$name $orient child 0 0 parent [um $x] [um $y]]
        select cell $inst
        identify U_${name}_r$row
        select clear
        set ys [lindex $tracks_y [expr {$row / 2}]]
        # Source side is node k, drain side node k+1.
        set y_up [lindex $ys $device]
        set y_dn [lindex $ys [expr {$device + 1}]]
        set s [expr {$turned ? -1 : 1}]
        set y0 [expr {$y + $s * ($ey - $lap)}]
        riser [expr {$x + $s * $dx}] $y0 $y_dn
        riser [expr {$x + $s * $bx}] $y0 $y_up
    }
}

# Metal3 tracks, and with more than one channel the Metal2 trunks that join
# a node's tracks. Returns the left edge of what was drawn.
proc tc_div::draw_tracks {ntracks fr x_right_of} {
    variable track_um
    variable trunk_pitch_um
    variable trunk_gap_um
    variable pad_um
    set tracks_y [dict get $fr tracks_y_um]
    set x_lo [dict get $fr x_lo_um]
    set x_hi [dict get $fr x_hi_um]
    set ht [expr {$track_um / 2.0}]
    set hp [expr {$pad_um / 2.0}]
    set left $x_lo
    set npairs [llength $tracks_y]
    for {set t 0} {$t < $ntracks} {incr t} {
        set x0 $x_lo
        if {$npairs > 1} {
            set xt [expr {$x_lo - $trunk_gap_um - $t * $trunk_pitch_um}]
            set x0 [expr {$xt - $hp}]
            set left [expr {min($left, $x0)}]
            set ya [lindex $tracks_y 0 $t]
            set yb [lindex $tracks_y end $t]
            paint_um m2 [expr {$xt - $hp}] [expr {$ya - $hp}] [expr {$xt + $hp}] [expr {$yb + $hp}]
            foreach ys $tracks_y {
                via2_at $xt [lindex $ys $t]
            }
        }
        for {set p 0} {$p < $npairs} {incr p} {
            set y [lindex $tracks_y $p $t]
            set x1 $x_hi
            if {[dict exists $x_right_of $p,$t]} {
                set x1 [dict get $x_right_of $p,$t]
            }
            paint_um m3 $x0 [expr {$y - $ht}] $x1 [expr {$y + $ht}]
        }
    }
    return $left
}

# VSS track down to the ring's right side: Metal1 from the ring inwards,
# and a via1 and via2 on it, clear of the ring's contacts.
proc tc_div::tie_vss {ring_inner_x y_um} {
    variable pad_um
    variable via_um
    variable stack_m2_h_um
    variable ring_psd_um
    variable stack_inset_um
    set x [expr {$ring_inner_x - $stack_inset_um}]
    set hp [expr {$pad_um / 2.0}]
    paint_um m1 [expr {$x - $hp}] [expr {$y_um - $hp}] [expr {$ring_inner_x + $ring_psd_um / 2.0}] \
        [expr {$y_um + $hp}]
    paint_um m2 [expr {$x - $hp}] [expr {$y_um - $stack_m2_h_um / 2.0}] [expr {$x + $hp}] \
        [expr {$y_um + $stack_m2_h_um / 2.0}]
    paint_sq via1 $x $y_um $via_um
    via2_at $x $y_um
}

# --- the cell ----------------------------------------------------------------

proc tc_div::generate {sizes_file build} {
    variable cell
    variable sub_clear_um
    variable ring_psd_um
    variable psd_over_ring_um
    variable stack_inset_um
    variable pad_um
    variable ring_psc_um
    variable ring_m1_um
    variable track_um
    # A run that fails leaves no earlier layout behind to be judged.
    lassign [towcap_layout::start_cell $build $cell [list ${cell}_unit_*.mag]] mag_dir gds_dir
    set sizes [read_sizes $sizes_file]
    set devices [dict get $sizes devices]
    set units [dict get $sizes units]
    set n [llength $devices]

    # Every device gets a unit cell of its own, at its own width: the cell's
    # name is what tells the centroid check which device a unit belongs to.
    set unit_of [dict create]
    foreach d $devices {
        dict set unit_of $d [draw_unit ${cell}_unit_$d [pcell_params $sizes $d] [dict get $sizes ng]]
    }

    load $cell -silent
    set fr [frame $unit_of $n $units]
    draw_units $devices $units $unit_of $fr

    set nodes [nodes $devices]
    set tracks_y [dict get $fr tracks_y_um]
    set y_lo [dict get $fr y_lo_um]
    set y_hi [dict get $fr y_hi_um]
    set x_hi [dict get $fr x_hi_um]
    # The ring's inner edge on the right, known before the tracks are drawn
    # because the ports' tracks run across the ring to its outer edge.
    set ring_in_x1 [snap [expr {$x_hi + $sub_clear_um}]]
    # The cell's edge is where Magic's pSD ends; the ports' tracks reach it.
    set edge_x [expr {$ring_in_x1 + $ring_psd_um + $psd_over_ring_um}]
    set ports [list VSENSE 0 TAP [lsearch -exact $nodes TAP] VSS [expr {[llength $nodes] - 1}]]
    set x_right_of [dict create]
    foreach {name t} $ports {
        dict set x_right_of 0,$t $edge_x
    }
    set vss_t [expr {[llength $nodes] - 1}]
    for {set p 0} {$p < [llength $tracks_y]} {incr p} {
        dict set x_right_of $p,$vss_t [expr {$ring_in_x1 - $stack_inset_um + $pad_um / 2.0}]
    }
    dict set x_right_of 0,$vss_t $edge_x
    set left [draw_tracks [llength $nodes] $fr $x_right_of]

    set ring [draw_sub_ring [snap [expr {$left - $sub_clear_um}]] \
        [snap [expr {$y_lo - $sub_clear_um}]] $ring_in_x1 [snap [expr {$y_hi + $sub_clear_um}]] \
        $ring_psd_um $ring_psc_um $ring_m1_um]
    foreach ys $tracks_y {
        tie_vss $ring_in_x1 [lindex $ys $vss_t]
    }
    foreach {name t} $ports {
        label_port $name metal3 e $edge_x [lindex $tracks_y 0 $t] $track_um $track_um
    }
    lassign $ring rx0 ry0 rx1 ry1
    set rx0 [expr {$rx0 - $psd_over_ring_um}]
    set ry0 [expr {$ry0 - $psd_over_ring_um}]
    set rx1 [expr {$rx1 + $psd_over_ring_um}]
    set ry1 [expr {$ry1 + $psd_over_ring_um}]
    # The ring's pSD edge is the cell's boundary (prBoundary in the GDS).
    towcap_layout::write_cell $cell [list $rx0 $ry0 $rx1 $ry1] $sizes_file $mag_dir $gds_dir
    puts "tc_div.units = [expr {$n * $units}]"
}

towcap_layout::run tc_div tc_div::generate
quit -noprompt
