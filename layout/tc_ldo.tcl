# tc_ldo: layout generator for the LDO
#
#   +--------------------------- p+ ring, VSS ----------------------------+
#   | [tc_div, C1 C2 over it] [MPP] [tc_ea] [MBL]                top row  |
#   | ======================== Metal3 tracks ============================ |
#   | [tc_creg]                                                bottom row |
#   +---------------------------------------------------------------------+

source [file join [file dirname [file normalize [info script]]] lib.tcl]
source [file join [file dirname [file normalize [info script]]] flat_cell.tcl]

namespace eval tc_ldo {
    namespace import ::towcap_layout::*
    variable cell tc_ldo
    # The cell's ports (signoff/towcap.toml) and the substrate's net
    variable ports {VDC VREF VREG VSENSE VSS}
    variable sub_net VSS

    # Floorplan: the top row's sub-cells west to east, the sub-cell under
    # the channel, and caps drawn over a sub-cell of the top row
    variable top_cells {tc_div tc_ea}
    variable bottom_cell tc_creg
    variable caps_over {tc_div {C1 C2}}

    # Rules, wires and rings of every hv cell, and this floorplan's
    towcap_layout::hv_frame [namespace current]
    variable dev_gap_um 0.30      ;# devices side by side in one line
    # Between two blocks of a row: NW.b1, the widest rule between any two,
    # which also keeps two blocks' TopMetal1 TM1.b (1.64) apart.
    variable block_gap_um 1.80
    variable m6_width_um 1.64     ;# TM1.a
    variable m6_space_um 1.64     ;# TM1.b
    # Metal4 drops from a sub-cell's ports: 0.3 wide at 0.7 pitch (M4.b
    # 0.21 between their via pads), the first 0.8 out from the cell's edge;
    # a south port's stub reaches 0.4 under the edge.
    variable drop_um 0.30
    variable drop_pitch_um 0.70
    variable drop_clear_um 0.80
    variable south_stub_um 0.40
    # From the top row to the nearest track's centre: a TopMetal1 pad of a
    # pin (0.82 half) stays TM1.b from a sub-cell's TopMetal1 at least
    # sub_clear_um plus a ring inside its edge. From the bottom row to the
    # nearest track: that pad stays TM1.b from tc_creg's plates.
    variable channel_top_um 1.60
    variable channel_bottom_um 2.00
}

# --- the sizes --------------------------------------------------------------

# The tc_ldo record of the sizes file. Returns {devs order subs}: device
# records checked against the kit's ranges, their order, and instance ->
# {cell nets} of the sub-cells.
proc tc_ldo::read_sizes {path} {
    variable cell
    variable ports
    variable sub_net
    set rec [towcap_layout::read_sizes $path $cell {dev order subcells}]
    set order [dict get $rec order]
    set spec [dict create cell $cell ports $ports sub_net $sub_net pair 0]
    set out [towcap_flat::read_devices $spec $path [dict get $rec dev] $order]
    foreach name $order {
        set d [dict get $out $name]
        if {[dict get $d kind] eq "cap" && [dict get $d units] != 1} {
            error "cap $name of $cell in $path has [dict get $d units] units; $cell draws each cap as one MIM"
        }
    }
    set subs [check_subcells $path [dict get $rec subcells]]
    set nets [concat {*}[lmap name $order { towcap_flat::terminals [dict get $out $name] }]]
    dict for {inst s} $subs {
        lappend nets {*}[dict get $s nets]
    }
    foreach p $ports {
        if {$p ni $nets} {
            error "port $p of $cell meets no device or sub-cell of $path"
        }
    }
    check_floor $path $out $subs
    return [list $out $order $subs]
}

# The floorplan against the record: each sub-cell's cell has a place,
# and each cap drawn over a sub-cell is a cap of the record over a cell
# that the record places.
proc tc_ldo::check_floor {path devs subs} {
    variable cell
    variable top_cells
    variable bottom_cell
    variable caps_over
    set cells [lmap s [dict values $subs] { dict get $s cell }]
    dict for {inst s} $subs {
        set sc [dict get $s cell]
        if {$sc ni $top_cells && $sc ne $bottom_cell} {
            error "sub-cell $inst of $cell in $path is a $sc, which the floorplan places nowhere"
        }
    }
    dict for {sc names} $caps_over {
        foreach name $names {
            if {![dict exists $devs $name] || [dict get $devs $name kind] ne "cap"} {
                error "the floorplan draws $name over $sc, but $name is no cap of $cell in $path"
            }
            if {$sc ni $cells} {
                error "the floorplan draws $name over $sc, which no sub-cell of $cell in $path is"
            }
        }
    }
}

# The subcells entry: instance -> {cell {nets in port order}}. Returns
# instance -> dict cell, nets.
proc tc_ldo::check_subcells {path subs} {
    variable cell
    if {[catch {dict size $subs} n] || $n == 0} {
        error "the subcells entry of $cell in $path is not a dict of instances: '$subs'"
    }
    set out [dict create]
    dict for {inst v} $subs {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $inst]} {
            error "sub-cell instance '$inst' of $cell in $path is not one word of letters, digits and underscores"
        }
        if {[catch {llength $v} nv] || $nv != 2} {
            error "sub-cell $inst of $cell in $path is '$v'; it must be {cell {nets in port order}}"
        }
        lassign $v sc nets
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $sc]} {
            error "sub-cell $inst of $cell in $path names cell '$sc'; a cell is one word of letters, digits and underscores"
        }
        if {$sc eq $cell} {
            error "sub-cell $inst of $cell in $path is $cell itself"
        }
        if {[catch {llength $nets} nn] || $nn == 0} {
            error "sub-cell $inst of $cell in $path gives no nets for the ports of $sc: '$nets'"
        }
        foreach net $nets {
            towcap_flat::check_net $cell $path $inst "a port net" $net
        }
        dict set out $inst [dict create cell $sc nets $nets]
    }
    return $out
}

# --- the sub-cells' layouts ---------------------------------------------------

# Each sub-cell's layout read from MAG_DIR: cell -> dict bbox (Magic's
# bounding box of its paint, um, in its own coordinates) and ports (see
# mag_ports), each port given the side of the bbox it stands on. Loads
# each cell, so it runs before the edit cell is loaded.
proc tc_ldo::read_subcells {subs mag_dir sizes_file} {
    variable cell
    set lam [towcap_layout::lambda_um]
    set out [dict create]
    dict for {inst s} $subs {
        set sc [dict get $s cell]
        set path [file join $mag_dir $sc.mag]
        if {![file readable $path]} {
            error "sub-cell $inst of $cell ($sc) has no layout $path; make build/mag/$sc.mag first"
        }
        if {![dict exists $out $sc]} {
            load $sc -silent
            select top cell
            set saved [units]
            units microns
            set bbox [lmap v [box values] { snap $v }]
            units {*}$saved
            select clear
            set plist {}
            foreach p [towcap_layout::mag_ports $path $lam] {
                dict set p side [port_side $sc $p $bbox]
                lappend plist $p
            }
            dict set out $sc [dict create bbox $bbox ports $plist]
        }
        set n [llength [dict get $out $sc ports]]
        if {$n != [llength [dict get $s nets]]} {
            error "sub-cell $inst of $cell in $sizes_file gives [llength [dict get $s nets]] nets, but $path has $n ports"
        }
    }
    return $out
}

# The side of BBOX a port's label stands on: e, w or s, the edge its box
# lies on. A port on the north edge would need a way round the cell.
proc tc_ldo::port_side {sc p bbox} {
    lassign $bbox bx0 by0 bx1 by1
    lassign [dict get $p box] x0 y0 x1 y1
    if {[dict get $p layer] ni {metal3 m3}} {
        error "port [dict get $p name] of $sc is labelled on [dict get $p layer]; tc_ldo takes a sub-cell's ports on metal3"
    }
    set best ""
    foreach {side d} [list e [expr {abs($bx1 - $x1)}] w [expr {abs($x0 - $bx0)}] \
            s [expr {abs($y0 - $by0)}] n [expr {abs($by1 - $y1)}]] {
        if {$best eq "" || $d < [lindex $best 1]} { set best [list $side $d] }
    }
    lassign $best side d
    if {$d > 0.05} {
        error "port [dict get $p name] of $sc is not on the edge of the cell ($d um in from its $side edge)"
    }
    if {$side eq "n"} {
        error "port [dict get $p name] of $sc is on its north edge; tc_ldo takes ports on the west, east and south edges"
    }
    return $side
}

# --- blocks -------------------------------------------------------------------
#
# A block is drawn in its own frame: its west extent at x = 0, its south
# extent at y = 0, x1 and h its width and height. kind is sub, well, psub
# or cap. points are its ways to the tracks, each a list that starts with
# its type and net:
#   riser net x y0 y1     Metal2 already over y0..y1, risen to the track
#   drop net x y side     a Metal4 drop from a via3 at y to the track, from
#                         a sub-cell's port on its side (w, e or s)
#   tie net x y           a ring's Metal1 at (x, y), tied with ring_tie_m3
#   pin net x side box    a cap's pin (side top or bottom) whose plate is
#                         the TopMetal1 (top) or Metal5 (bottom) box

# The MOS NAMES in one line inside one closed tap ring, CLEAR_UM from the
# devices to the ring's inner edge and OVER_UM of well or implant past its
# diffusion: a PMOS well (KIND well, an n-well round it, the ring n+) or
# the NMOS on the substrate (KIND psub, a p+ ring). The ring is tied to
# NET from its south-west corner, where no riser passes.
proc tc_ldo::mos_block {devs pcells key_of kind net names clear_um over_um} {
    variable ring_diff_um
    variable dev_gap_um
    variable pad_um
    set o [expr {$ring_diff_um + $over_um}]
    set x_in0 $o
    set x [expr {$x_in0 + $clear_um}]
    # Cores' bottoms stand at y_core: the ring and well below them.
    set y_core [snap [expr {$o + $clear_um}]]
    set placed {}
    set points {}
    set top 0.0
    foreach name $names {
        if {[llength $placed]} { set x [expr {$x + $dev_gap_um}] }
        set d [dict get $devs $name]
        set pc [dict get $pcells [dict get $key_of $name]]
        lassign [towcap_flat::extent $pc] w e
        set dx [snap [expr {$x - $w}]]
        set dy [snap [expr {$y_core - [lindex [dict get $pc core] 1]}]]
        set dev [dict merge $pc $d [dict create name $name dx_um $dx dy_um $dy]]
        lappend placed $dev
        set j 0
        foreach st [dict get $dev stripes] {
            lappend points [list riser [dict get $d [expr {$j % 2 ? "s" : "d"}]] \
                [expr {[dict get $st x_um] + $dx}] [expr {[dict get $st m2_y0_um] + $dy}] \
                [expr {[dict get $st m2_y1_um] + $dy}]]
            incr j
        }
        set yg [expr {[dict get $dev gate_y_um] + $dy}]
        lappend points [list riser [dict get $d g] [expr {[dict get $dev gate_x_um] + $dx}] \
            [expr {$yg - $pad_um / 2.0}] [expr {$yg + $pad_um / 2.0}]]
        set x [expr {$dx + $e}]
        set top [expr {max($top, [towcap_flat::height $pc])}]
    }
    set inner [list [snap $x_in0] [snap $o] [snap [expr {$x + $clear_um}]] \
        [snap [expr {$y_core + $top + $clear_um}]]]
    lassign $inner ix0 iy0 ix1 iy1
    lappend points [list tie $net [expr {$ix0 - $ring_diff_um / 2.0}] [expr {$iy0 - $ring_diff_um / 2.0}]]
    set outer [list 0.0 0.0 [expr {$ix1 + $o}] [expr {$iy1 + $o}]]
    return [dict create kind $kind net $net devs $placed points $points \
        ring $inner nwell [expr {$kind eq "well" ? $outer : {}}] \
        x1 [lindex $outer 2] h [lindex $outer 3]]
}

# A box {x0 y0 x1 y1} moved by (dx, dy).
proc tc_ldo::moved {box dx dy} {
    lassign $box x0 y0 x1 y1
    return [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

# The cap NAME, one MIM unit with its top plate's pin west of it and its
# bottom plate's east, as flat_cell draws a cap: dev is the unit's placed
# record, points its pins.
proc tc_ldo::cap_block {devs pcells key_of name} {
    set b [towcap_flat::cap_block $devs $pcells $key_of $name $name]
    set dev [lindex [dict get $b devs] 0]
    set points {}
    foreach p [dict get $b pins] {
        lassign $p net x side
        set box [moved [dict get $dev [expr {$side eq "top" ? "tm1" : "m5"}]] \
            [dict get $dev dx_um] [dict get $dev dy_um]]
        lappend points [list pin $net $x $side $box]
    }
    return [dict create kind cap name $name dev $dev points $points \
        x1 [dict get $b x1] h [dict get $b yhi]]
}

# The caps CAPS (cap blocks) over the sub-cell block SB: side by side,
# the last ending at the cell's east edge, their plates on its south
# edge. Only Metal5 and up of theirs stand over the cell, and their pins'
# plates reach down past it to the tracks. Returns SB with the caps
# ({block dx dy} each) and their pins among its points.
proc tc_ldo::with_caps {sb caps} {
    variable block_gap_um
    lassign [dict get $sb edges] edge_w edge_s edge_e
    set w [expr {-$block_gap_um}]
    foreach b $caps { set w [expr {$w + $block_gap_um + [dict get $b x1]}] }
    if {$w > $edge_e - $edge_w + 1e-6} {
        error "the caps [lmap b $caps { dict get $b name }] are [format %.2f $w] um wide side by side, wider than [dict get $sb cell]"
    }
    set x [snap [expr {$edge_e - $w}]]
    set points [dict get $sb points]
    set placed {}
    foreach b $caps {
        lappend placed [list $b $x $edge_s]
        foreach p [dict get $b points] {
            lassign $p type net px side box
            lappend points [list pin $net [expr {$px + $x}] $side [moved $box $x $edge_s]]
        }
        set x [snap [expr {$x + [dict get $b x1] + $block_gap_um}]]
    }
    dict set sb caps $placed
    dict set sb points $points
    dict set sb h [expr {max([dict get $sb h], $edge_s + [tcl::mathfunc::max {*}[lmap b $caps { dict get $b h }]])}]
    return $sb
}

# A sub-cell INST of cell SC (INFO: read_subcells' record), its port nets
# NETS in port order, with its ports' stubs and drops. A port on the east
# or west edge gets a Metal3 stub to its drop beside the cell, the lowest
# port the drop nearest the cell; a south port a stub down to its drop
# under the cell. A drop runs on Metal4 from the stub to its net's track,
# down from the top row or up from the bottom row.
proc tc_ldo::sub_block {inst sc nets info} {
    variable drop_um
    variable drop_pitch_um
    variable drop_clear_um
    variable psd_over_ring_um
    lassign [dict get $info bbox] bx0 by0 bx1 by1
    set plist [dict get $info ports]
    set sides [dict create w {} e {} s {}]
    for {set i 0} {$i < [llength $plist]} {incr i} {
        set p [lindex $plist $i]
        lassign [dict get $p box] - y0 - y1
        dict lappend sides [dict get $p side] [list $i [expr {($y0 + $y1) / 2.0}]]
    }
    set zone [dict create]
    foreach side {w e} {
        set n [llength [dict get $sides $side]]
        dict set zone $side [expr {$n ? $drop_clear_um + ($n - 1) * $drop_pitch_um + $drop_um / 2.0 : 0.0}]
    }
    # The instance's paint in the block's frame, pSD's growth round it.
    set ox [snap [expr {[dict get $zone w] + $psd_over_ring_um}]]
    set oy $psd_over_ring_um
    set fx [expr {$ox - $bx0}]
    set fy [expr {$oy - $by0}]
    set edge_w $ox
    set edge_e [expr {$ox + $bx1 - $bx0}]
    set edge_s $oy
    set points {}
    set stubs {}
    foreach side {w e s} {
        set k 0
        foreach item [lsort -real -index 1 [dict get $sides $side]] {
            lassign $item i
            set p [lindex $plist $i]
            lassign [moved [dict get $p box] $fx $fy] lx0 ly0 lx1 ly1
            set net [lindex $nets $i]
            switch -- $side {
                e {
                    set x [snap [expr {$edge_e + $drop_clear_um + $k * $drop_pitch_um}]]
                    set y [snap [expr {($ly0 + $ly1) / 2.0}]]
                    lappend stubs [list $lx0 $ly0 $x $ly1 $x $y]
                }
                w {
                    set x [snap [expr {$edge_w - $drop_clear_um - $k * $drop_pitch_um}]]
                    set y [snap [expr {($ly0 + $ly1) / 2.0}]]
                    lappend stubs [list $x $ly0 $lx1 $ly1 $x $y]
                }
                s {
                    variable south_stub_um
                    set x [snap [expr {($lx0 + $lx1) / 2.0}]]
                    set y [snap [expr {$edge_s - $south_stub_um}]]
                    lappend stubs [list $lx0 $y $lx1 $ly1 $x $y]
                }
            }
            lappend points [list drop $net $x $y $side]
            incr k
        }
    }
    return [dict create kind sub name $inst cell $sc at [list $ox $oy] stubs $stubs \
        points $points caps {} edges [list $edge_w $edge_s $edge_e] \
        x1 [expr {$edge_e + [dict get $zone e] + $psd_over_ring_um}] \
        h [expr {$by1 - $by0 + 2 * $psd_over_ring_um}]]
}

# The rows' blocks: {top bottom}. The top row holds the sub-cells of
# top_cells in that order, the caps of caps_over over theirs, one well per
# PMOS bulk net and the NMOS placed among them by beside_gates, then the
# other caps; the bottom row the sub-cell of bottom_cell.
proc tc_ldo::row_blocks {devs order subs subinfo pcells key_of} {
    variable top_cells
    variable bottom_cell
    variable caps_over
    variable ring_clear_um
    variable nwell_over_tap_um
    variable sub_clear_um
    variable psd_over_ring_um
    variable sub_net
    set over [concat {*}[dict values $caps_over]]
    set subs_top {}
    foreach sc $top_cells {
        dict for {inst s} $subs {
            if {[dict get $s cell] ne $sc} { continue }
            set sb [sub_block $inst $sc [dict get $s nets] [dict get $subinfo $sc]]
            if {[dict exists $caps_over $sc]} {
                set sb [with_caps $sb [lmap name [dict get $caps_over $sc] {
                    cap_block $devs $pcells $key_of $name
                }]]
            }
            lappend subs_top $sb
        }
    }
    set bottom {}
    dict for {inst s} $subs {
        if {[dict get $s cell] eq $bottom_cell} {
            lappend bottom [sub_block $inst $bottom_cell [dict get $s nets] [dict get $subinfo $bottom_cell]]
        }
    }
    set wells [dict create]
    set nmos {}
    set caps {}
    foreach name $order {
        set d [dict get $devs $name]
        if {[dict get $d kind] eq "cap"} {
            if {$name ni $over} { lappend caps $name }
        } elseif {[dict get $d device] eq "sg13_hv_pmos"} {
            dict lappend wells [dict get $d b] $name
        } else {
            lappend nmos $name
        }
    }
    set mos {}
    dict for {net names} $wells {
        lappend mos [mos_block $devs $pcells $key_of well $net $names $ring_clear_um $nwell_over_tap_um]
    }
    if {[llength $nmos]} {
        lappend mos [mos_block $devs $pcells $key_of psub $sub_net $nmos $sub_clear_um $psd_over_ring_um]
    }
    set top [beside_gates $subs_top $mos $subs $subinfo]
    foreach name $caps {
        lappend top [cap_block $devs $pcells $key_of $name]
    }
    return [list $top $bottom]
}

# The sub-cell blocks SUB_BLOCKS, west to east, with the MOS blocks MOS
# among them: a MOS block whose gate net is on a sub-cell's west or east
# port stands beside that edge, the one whose port is lowest nearest it.
# Blocks that no such port calls for follow. The pass gate, driven from
# the amplifier's diode, lost the loop's phase margin at 10 and 30 uA to
# 98 fF of wiring when it crossed the row.
proc tc_ldo::beside_gates {sub_blocks mos subs subinfo} {
    set west [dict create]
    set east [dict create]
    set rest {}
    foreach b $mos {
        set gates [lsort -unique [lmap dev [dict get $b devs] { dict get $dev g }]]
        set home ""
        dict for {inst s} $subs {
            set plist [dict get $subinfo [dict get $s cell] ports]
            foreach p $plist net [dict get $s nets] {
                if {$net in $gates && [dict get $p side] in {w e}} {
                    lassign [dict get $p box] - y0 - y1
                    set home [list $inst [dict get $p side] [expr {($y0 + $y1) / 2.0}]]
                    break
                }
            }
            if {$home ne ""} { break }
        }
        lassign $home inst side y_um
        switch -- $side {
            w { dict lappend west $inst [list $y_um $b] }
            e { dict lappend east $inst [list $y_um $b] }
            default { lappend rest $b }
        }
    }
    set out {}
    foreach sb $sub_blocks {
        set inst [dict get $sb name]
        if {[dict exists $west $inst]} {
            foreach item [lsort -real -decreasing -index 0 [dict get $west $inst]] {
                lappend out [lindex $item 1]
            }
        }
        lappend out $sb
        if {[dict exists $east $inst]} {
            foreach item [lsort -real -index 0 [dict get $east $inst]] {
                lappend out [lindex $item 1]
            }
        }
    }
    return [concat $out $rest]
}

# Gates joined to a sub-cell's port without the channel: where a MOS
# block stands next to a sub-cell, on the side of a port whose net meets
# nothing else but one gate riser of that block (no other point in the
# top row or in OTHER_POINTS, and no port of the cell), the riser goes up
# from the gate pad to the port's height and a Metal3 stub joins it to
# the port, in place of the port's drop and the riser's way down to a
# track. The port must stand above the pad, and no other riser of the
# block may reach above the pad's foot within a riser and a Metal2 space
# of it, since the new riser runs up past them. Returns {top_row joins}:
# the row without those points and their stubs, and each join as a dict
# net x (the riser's, absolute) y0 y1 (the gate pad's) y (the port's) and
# stub {x0 y0 x1 y1}, y over the row's south.
proc tc_ldo::direct_joins {top_row other_points} {
    variable ports
    variable pad_um
    variable riser_um
    variable m2_space_um
    set top_points [row_items $top_row 0]
    set count [dict create]
    foreach p [concat $top_points $other_points] {
        dict incr count [lindex $p 1]
    }
    set joins {}
    for {set i 0} {$i < [llength $top_row] - 1} {incr i} {
        foreach {is im side} [list $i [expr {$i + 1}] e [expr {$i + 1}] $i w] {
            lassign [lindex $top_row $is] sb xs
            lassign [lindex $top_row $im] mb xm
            if {[dict get $sb kind] ne "sub" || [dict get $mb kind] ni {well psub}} { continue }
            set spoints [dict get $sb points]
            for {set j [llength $spoints]} {[incr j -1] >= 0} {} {
                lassign [lindex $spoints $j] - net - y s_side
                if {$s_side ne $side || $net in $ports || [dict get $count $net] != 2} { continue }
                set gate_of 0
                set other 0
                foreach dev [dict get $mb devs] {
                    if {[dict get $dev g] eq $net} { set gate_of 1 }
                    foreach key {d s b} {
                        if {[dict get $dev $key] eq $net} { set other 1 }
                    }
                }
                if {!$gate_of || $other} { continue }
                set mpoints [dict get $mb points]
                set k [lsearch -exact -index 1 $mpoints $net]
                if {$k < 0} { continue }
                lassign [lindex $mpoints $k] - - xr y0 y1
                if {$y <= $y1} { continue }
                set blocked 0
                foreach q $mpoints {
                    if {[lindex $q 0] eq "riser" && [lindex $q 1] ne $net
                            && abs([lindex $q 2] - $xr) < 2 * $riser_um + $m2_space_um
                            && [lindex $q 4] > $y0} {
                        set blocked 1
                    }
                }
                if {$blocked} { continue }
                set xr [expr {$xr + $xm}]
                lassign [lindex [dict get $sb stubs] $j] sx0 sy0 sx1 sy1
                set h [expr {$pad_um / 2.0}]
                if {$side eq "w"} {
                    set stub [list [expr {$xr - $h}] $sy0 [expr {$sx1 + $xs}] $sy1]
                } else {
                    set stub [list [expr {$sx0 + $xs}] $sy0 [expr {$xr + $h}] $sy1]
                }
                lappend joins [dict create net $net x $xr y0 $y0 y1 $y1 y $y stub $stub]
                foreach key {points stubs} {
                    dict set sb $key [lreplace [dict get $sb $key] $j $j]
                }
                dict set mb points [lreplace $mpoints $k $k]
                set spoints [dict get $sb points]
            }
            lset top_row $is [list $sb $xs]
            lset top_row $im [list $mb $xm]
        }
    }
    return [list $top_row $joins]
}

# Blocks side by side from x0_um: {block x} each, and the east end. A
# sub-cell's block already holds its drops' clearance from its edge, so a
# MOS block beside it stands only sub_clear_um from the drops; other
# blocks stand block_gap_um apart.
proc tc_ldo::side_by_side {blocks x0_um} {
    variable block_gap_um
    variable sub_clear_um
    set x $x0_um
    set out {}
    foreach b $blocks {
        if {[llength $out]} {
            set kinds [lsort [list [dict get [lindex $out end 0] kind] [dict get $b kind]]]
            set gap [expr {$kinds in {{psub sub} {sub well}} ? $sub_clear_um : $block_gap_um}]
            set x [expr {$x + $gap}]
        }
        lappend out [list $b [snap $x]]
        set x [expr {[snap $x] + [dict get $b x1]}]
    }
    return [list $out $x]
}

# The placed row's points moved to absolute x and to the row's y, where
# the blocks' south extents stand.
proc tc_ldo::row_items {row y_um} {
    set points {}
    foreach item $row {
        lassign $item b x
        foreach p [dict get $b points] {
            set p [lreplace $p 2 2 [expr {[lindex $p 2] + $x}]]
            switch -- [lindex $p 0] {
                riser { set p [lreplace $p 3 4 [expr {[lindex $p 3] + $y_um}] [expr {[lindex $p 4] + $y_um}]] }
                drop - tie { set p [lreplace $p 3 3 [expr {[lindex $p 3] + $y_um}]] }
                pin { set p [lreplace $p 4 4 [moved [lindex $p 4] $x $y_um]] }
            }
            lappend points $p
        }
    }
    return $points
}

# --- the channel --------------------------------------------------------------

# Each net's span of x on its track: {draw pack}, two dicts net -> {x0
# x1}: the Metal3 drawn (pads of 0.3 round its points), and the x it keeps
# from other nets on its track (a top pin's TopMetal1 pad, TM1.b round it;
# a bottom pin's Metal4 and Metal5 pads).
proc tc_ldo::net_spans {points} {
    variable pad_um
    variable m6_width_um
    variable m6_space_um
    set draw [dict create]
    set pack [dict create]
    foreach p $points {
        lassign $p type net x
        set h [expr {$pad_um / 2.0}]
        set k $h
        if {$type eq "pin"} {
            set k [expr {[lindex $p 3] eq "top" ? ($m6_width_um + $m6_space_um) / 2.0 : [via_pad_um via5]}]
        }
        foreach {v half} [list draw $h pack $k] {
            set a [expr {$x - $half}]
            set b [expr {$x + $half}]
            if {[dict exists [set $v] $net]} {
                lassign [dict get [set $v] $net] a0 b0
                set a [expr {min($a, $a0)}]
                set b [expr {max($b, $b0)}]
            }
            dict set $v $net [list $a $b]
        }
    }
    return [list $draw $pack]
}

# Ports to the nearer edge: both span dicts extended there. Returns {draw
# pack exits}, exits port -> w or e.
proc tc_ldo::port_exits {draw pack edge_w edge_e} {
    variable ports
    set exits [dict create]
    foreach p $ports {
        lassign [dict get $draw $p] a b
        if {$a - $edge_w <= $edge_e - $b} {
            set side w
            dict set draw $p [list $edge_w $b]
            dict set pack $p [list $edge_w [lindex [dict get $pack $p] 1]]
        } else {
            set side e
            dict set draw $p [list $a $edge_e]
            dict set pack $p [list [lindex [dict get $pack $p] 0] $edge_e]
        }
        dict set exits $p $side
    }
    return [list $draw $pack $exits]
}

# TAP, the loop's high-impedance input, on the northmost track alone, with
# an empty track between it and every other net: packed beside the pass
# gate's track, TAP took 36 fF from GATE in pex, a path from the gate back
# to the amplifier's input that the loop bench cannot break and that turned
# the LDO's open loop unstable. Returns {track_of n_tracks}.
proc tc_ldo::quiet_track {track_of n_tracks net} {
    if {![dict exists $track_of $net]} {
        error "net $net has no track in tc_ldo: nothing meets it"
    }
    set out [dict create]
    dict for {n t} $track_of {
        dict set out $n [expr {$n eq $net ? 0 : $t + 2}]
    }
    return [list $out [expr {$n_tracks + 2}]]
}

# --- drawing ------------------------------------------------------------------

# A block at (x, y), its frame's origin there.
proc tc_ldo::draw_block {b x_um y_um} {
    variable ring_diff_um
    variable ring_cont_um
    variable ring_m1_um
    variable pad_um
    switch -- [dict get $b kind] {
        sub {
            lassign [dict get $b at] ox oy
            towcap_layout::place_cell [dict get $b cell] [dict get $b name] \
                [expr {$ox + $x_um}] [expr {$oy + $y_um}]
            foreach s [dict get $b stubs] {
                lassign $s x0 y0 x1 y1 vx vy
                set h [expr {$pad_um / 2.0}]
                set x0 [expr {min($x0, $vx - $h) + $x_um}]
                set x1 [expr {max($x1, $vx + $h) + $x_um}]
                set y0 [expr {min($y0, $vy - $h) + $y_um}]
                set y1 [expr {max($y1, $vy + $h) + $y_um}]
                paint_um m3 $x0 $y0 $x1 $y1
                towcap_layout::via_stack m3 m4 [expr {$vx + $x_um}] [expr {$vy + $y_um}]
            }
            foreach c [dict get $b caps] {
                lassign $c cb dx dy
                draw_block $cb [expr {$x_um + $dx}] [expr {$y_um + $dy}]
            }
        }
        well - psub {
            foreach dev [dict get $b devs] {
                set dx [expr {[dict get $dev dx_um] + $x_um}]
                set dy [expr {[dict get $dev dy_um] + $y_um}]
                towcap_layout::place_cell [dict get $dev cell] [dict get $dev name] $dx $dy
                towcap_layout::fet_gate_pad [dict replace $dev dx_um $dx dy_um $dy]
            }
            set box [moved [dict get $b ring] $x_um $y_um]
            if {[dict get $b kind] eq "well"} {
                towcap_layout::draw_tap_ring {*}$box hvnsd hvnsc $ring_diff_um $ring_cont_um $ring_m1_um
                paint_um nwell {*}[moved [dict get $b nwell] $x_um $y_um]
            } else {
                draw_sub_ring {*}$box $ring_diff_um $ring_cont_um $ring_m1_um
            }
        }
        cap {
            set dev [dict get $b dev]
            towcap_layout::place_cell [dict get $dev cell] [dict get $b name] \
                [expr {[dict get $dev dx_um] + $x_um}] [expr {[dict get $dev dy_um] + $y_um}]
        }
    }
}

# A point's way to its track at y_track.
proc tc_ldo::draw_point {p y_track} {
    variable riser_um
    variable riser_min_um
    variable drop_um
    lassign $p type net x
    switch -- $type {
        riser {
            towcap_layout::riser_m2 $x [lindex $p 3] [lindex $p 4] $y_track $riser_um $riser_min_um
        }
        drop {
            set h [expr {$drop_um / 2.0}]
            paint_um m4 [expr {$x - $h}] $y_track [expr {$x + $h}] [lindex $p 3]
            towcap_layout::via_stack m3 m4 $x $y_track
        }
        tie {
            towcap_layout::ring_tie_m3 $x [lindex $p 3] $y_track $riser_um $riser_min_um
        }
        pin {
            towcap_flat::draw_plate_pin [lindex $p 3] $x $y_track [lindex $p 4]
        }
    }
}

# --- the cell -----------------------------------------------------------------

proc tc_ldo::generate {sizes_file build} {
    variable cell
    variable ports
    variable sub_net
    variable track_um
    variable track_pitch_um
    variable track_gap_um
    variable ring_diff_um
    variable ring_cont_um
    variable ring_m1_um
    variable sub_clear_um
    variable psd_over_ring_um
    variable riser_um
    variable riser_min_um
    variable channel_top_um
    variable channel_bottom_um
    variable caps_over
    # A run that fails leaves no earlier layout behind to be judged.
    lassign [towcap_layout::start_cell $build $cell [list ${cell}_*.mag]] mag_dir gds_dir
    lassign [read_sizes $sizes_file] devs order subs
    set subinfo [read_subcells $subs $mag_dir $sizes_file]
    load $cell -silent
    lassign [towcap_flat::stage_pcells $cell $devs $order {}] pcells key_of

    # The rows: the p+ ring's inner edge is x = 0 and y = 0, the rows
    # stand sub_clear_um inside it
    lassign [row_blocks $devs $order $subs $subinfo $pcells $key_of] top bottom
    lassign [side_by_side $top $sub_clear_um] top_row x_top_end
    lassign [side_by_side $bottom $sub_clear_um] bottom_row x_bot_end
    set h_top 0.0
    foreach b $top { set h_top [expr {max($h_top, [dict get $b h])}] }
    set h_bot 0.0
    foreach b $bottom { set h_bot [expr {max($h_bot, [dict get $b h])}] }
    lassign [direct_joins $top_row [row_items $bottom_row 0]] top_row joins

    # Over x first: the spans and the ports' exits set the tracks, and the
    # tracks the heights; points are taken at y = 0 here
    set points [concat [row_items $top_row 0] [row_items $bottom_row 0]]
    set x_in1 [snap_up [expr {max($x_top_end, $x_bot_end) + $sub_clear_um}]]
    # The cell's edges are where Magic's pSD ends round the p+ ring.
    set edge_w [expr {-$ring_diff_um - $psd_over_ring_um}]
    set edge_e [expr {$x_in1 + $ring_diff_um + $psd_over_ring_um}]
    lassign [net_spans $points] draw pack
    foreach p $ports {
        if {![dict exists $draw $p]} {
            error "port $p of $cell reaches no track: no block of the row meets it"
        }
    }
    lassign [port_exits $draw $pack $edge_w $edge_e] draw pack exits
    set draw [towcap_flat::min_spans $draw]
    lassign [towcap_layout::pack_tracks $pack $track_gap_um] track_of n_tracks
    lassign [quiet_track $track_of $n_tracks TAP] track_of n_tracks

    # Heights from the south: the bottom row, the tracks (track 0 the
    # northmost), the top row
    set y_bot $sub_clear_um
    if {[llength $bottom_row]} {
        set y_track_lo [snap_up [expr {$y_bot + $h_bot + $channel_bottom_um}]]
    } else {
        set y_track_lo [snap_up [expr {$y_bot + $track_um}]]
    }
    set track_y {}
    for {set t 0} {$t < $n_tracks} {incr t} {
        lappend track_y [snap [expr {$y_track_lo + ($n_tracks - 1 - $t) * $track_pitch_um}]]
    }
    set y_row [snap_up [expr {[lindex $track_y 0] + $channel_top_um}]]
    set y_in1 [snap_up [expr {$y_row + $h_top + $sub_clear_um}]]

    # The blocks, the joins, the tracks and every point's way to its track
    foreach item $top_row {
        lassign $item b x
        draw_block $b $x $y_row
    }
    foreach item $bottom_row {
        lassign $item b x
        draw_block $b $x $y_bot
    }
    foreach j $joins {
        towcap_layout::riser_m2 [dict get $j x] [expr {[dict get $j y0] + $y_row}] \
            [expr {[dict get $j y1] + $y_row}] [expr {[dict get $j y] + $y_row}] $riser_um $riser_min_um
        lassign [dict get $j stub] x0 y0 x1 y1
        paint_um m3 $x0 [expr {$y0 + $y_row}] $x1 [expr {$y1 + $y_row}]
    }
    dict for {net span} $draw {
        set y [lindex $track_y [dict get $track_of $net]]
        paint_um m3 [lindex $span 0] [expr {$y - $track_um / 2.0}] [lindex $span 1] [expr {$y + $track_um / 2.0}]
    }
    foreach p [concat [row_items $top_row $y_row] [row_items $bottom_row $y_bot]] {
        draw_point $p [lindex $track_y [dict get $track_of [lindex $p 1]]]
    }

    # The p+ ring round everything, tied to the substrate's net where that
    # net's port leaves
    set ring [draw_sub_ring 0 0 $x_in1 $y_in1 $ring_diff_um $ring_cont_um $ring_m1_um]
    lassign $ring rx0 ry0 rx1 ry1
    set ys [lindex $track_y [dict get $track_of $sub_net]]
    set x_tie [expr {[dict get $exits $sub_net] eq "w" ? -$ring_diff_um / 2.0 : $x_in1 + $ring_diff_um / 2.0}]
    towcap_layout::ring_tie_m3 $x_tie $ys $ys $riser_um $riser_min_um

    foreach p $ports {
        set side [dict get $exits $p]
        set y [lindex $track_y [dict get $track_of $p]]
        label_port $p metal3 $side [expr {$side eq "w" ? $edge_w : $edge_e}] $y $track_um $track_um
    }
    set own [list $cell {*}[lmap {key rec} $pcells { dict get $rec cell }]]
    set bbox [list $edge_w [expr {$ry0 - $psd_over_ring_um}] $edge_e [expr {$ry1 + $psd_over_ring_um}]]
    towcap_layout::write_cell $cell $bbox $sizes_file $mag_dir $gds_dir $own
    puts "tc_ldo.subcells = [dict size $subs]"
    puts "tc_ldo.devices = [llength $order]"
    puts "tc_ldo.top_blocks = [llength $top_row]"
    puts "tc_ldo.caps_over = $caps_over"
    puts "tc_ldo.tracks = $n_tracks"
    puts "tc_ldo.direct_joins = [lmap j $joins { dict get $j net }]"
}

towcap_layout::run tc_ldo tc_ldo::generate
quit -noprompt
