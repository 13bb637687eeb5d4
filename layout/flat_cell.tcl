# towcap_flat: the generator of a flat cell of hv devices and MIM caps

source [file join [file dirname [file normalize [info script]]] lib.tcl]

namespace eval towcap_flat {
    namespace import ::towcap_layout::*

    # The kit's ranges for one finger, um, and the fingers drawn.
    variable device_range [dict create \
        sg13_hv_nmos {w_min 0.30 w_max 10.0 l_min 0.45 l_max 10.0} \
        sg13_hv_pmos {w_min 0.30 w_max 10.0 l_min 0.40 l_max 10.0}]
    variable ng_max 32
    # The kit's cap_cmim range for w and l (its PCell's wmin, wmax).
    variable cap_min_um 2.0
    variable cap_max_um 30.0

    # The rules, wires and rings of every hv cell (lib.tcl, hv_frame), and
    # what this floorplan adds.
    towcap_layout::hv_frame [namespace current]
    variable nwell_gap_um 1.80    ;# NW.b1: PWell between NWells of different nets
    variable dev_gap_um 0.30      ;# devices side by side in one line
    # Between rows, NW.b1 again: the widest rule between any two blocks.
    variable row_gap_um 1.80
    # A cap to anything: its block's edges hold only its pins' pads, whose
    # nearest rule is TM1.b between two caps' TopMetal1 (0.25 um of gap
    # needed).
    variable cap_gap_um 0.50
    # Row widths tried, as multiples of the widest block.
    variable row_stretch_max 1.5
    variable row_stretch_step 0.01
    # Metal4 spines: 0.3 wide, 0.6 apart (M4.b 0.21 with room).
    variable spine_um 0.30
    variable spine_pitch_um 0.60
    # A cap's top plate pin stands this far west of its Metal5 plate: the
    # pin's Metal5 pad 0.64 from the plate (M5.b), its TopVia1 1.44 from the
    # Vmim (Vmim to TopVia1, 1.117). The bottom plate pin stands
    # cap_tab_um east of the plate: its Via4 0.9 from the MIM (MIM.i 0.81).
    variable cap_pin_gap_um 0.95
    variable cap_tab_um 0.40
    variable m6_width_um 1.64     ;# TM1.a: the top pin's TopMetal1 pad too
    # A track that only joins a spine's via to one riser stands alone:
    # M3.d 0.144 um2 at 0.4 wide needs 0.36 um of length.
    variable track_min_um 0.40

    # Where PCells are drawn and measured before they are placed: far from
    # the cell, so that a measuring window holds one device only.
    variable stage_x_um -2000.0
}

# --- the sizes --------------------------------------------------------------

# SPEC's cell's record of the sizes file: dev (name -> device record),
# order (every name once) and, when SPEC asks for a pair, pair. Returns
# {devs order pair}: each MOS record checked against its kit device's
# range, each cap against cap_cmim's, and pair as pair_units returns it
# (empty without one).
proc towcap_flat::read_sizes {spec path} {
    set cell [dict get $spec cell]
    set keys {dev order}
    if {[dict get $spec pair]} { lappend keys pair }
    set rec [towcap_layout::read_sizes $path $cell $keys]
    set devs [dict get $rec dev]
    set order [dict get $rec order]
    set out [read_devices $spec $path $devs $order]
    set nets [lsort -unique [concat {*}[lmap name $order { terminals [dict get $out $name] }]]]
    foreach p [dict get $spec ports] {
        if {$p ni $nets} {
            error "port $p of $cell meets no device of $path"
        }
    }
    set pair {}
    if {[dict get $spec pair]} {
        set pair [pair_units $cell $path $out [dict get $rec pair]]
    }
    return [list $out $order $pair]
}

# The dev and order entries of SPEC's cell in the sizes file PATH, checked:
# every name once in the order, each MOS record against its kit device's
# range, each cap against cap_cmim's, and no cap unit named as another
# device. Returns name -> checked record. tc_ldo's generator reads its own
# devices through this too.
proc towcap_flat::read_devices {spec path devs order} {
    set cell [dict get $spec cell]
    if {[catch {dict size $devs}]} {
        error "the dev entry of $cell in $path is not a dict of devices: '$devs'"
    }
    if {[catch {llength $order}] || [llength $order] == 0} {
        error "the order of $cell in $path is not a list of device names: '$order'"
    }
    if {[llength [lsort -unique $order]] != [llength $order]} {
        error "the order of $cell in $path names a device twice: '$order'"
    }
    foreach name $order {
        if {![dict exists $devs $name]} {
            error "the order of $cell in $path names $name, which has no dev record"
        }
    }
    foreach name [dict keys $devs] {
        if {$name ni $order} {
            error "device $name of $cell in $path is missing from its order"
        }
    }
    set out [dict create]
    foreach name $order {
        set d [dict get $devs $name]
        if {[catch {dict size $d}] || ![dict exists $d kind]} {
            error "device $name of $cell in $path is '$d'; it needs a kind"
        }
        switch -- [dict get $d kind] {
            mos { dict set out $name [check_mos $spec $path $name $d] }
            cap { dict set out $name [check_cap $cell $path $name $d] }
            default {
                error "device $name of $cell in $path is of kind '[dict get $d kind]'; the generator draws kinds mos and cap"
            }
        }
    }
    foreach name $order {
        set d [dict get $out $name]
        if {[dict get $d kind] ne "cap"} { continue }
        foreach inst [unit_names $name [dict get $d units]] {
            if {$inst ne $name && [dict exists $devs $inst]} {
                error "cap $name of $cell in $path has [dict get $d units] units, and the name of its unit $inst is another device's"
            }
        }
    }
    return $out
}

# The nets a device record touches.
proc towcap_flat::terminals {d} {
    if {[dict get $d kind] eq "mos"} {
        return [dict values [dict filter $d key d g s b]]
    }
    return [list [dict get $d p] [dict get $d m]]
}

# A net of the sizes file: one word of letters, digits and underscores.
proc towcap_flat::check_net {cell path name key v} {
    if {![regexp {^[A-Za-z0-9_]+$} $v]} {
        error "$key of $name of $cell in $path is '$v'; a net is one word of letters, digits and underscores"
    }
}

proc towcap_flat::check_mos {spec path name d} {
    variable device_range
    variable ng_max
    set cell [dict get $spec cell]
    set sub_net [dict get $spec sub_net]
    foreach key {device d g s b w_um l_um ng} {
        if {![dict exists $d $key]} {
            error "device $name of $cell in $path gives no $key"
        }
    }
    set device [dict get $d device]
    if {![dict exists $device_range $device]} {
        error "device $name of $cell in $path is a '$device'; the generator draws [join [dict keys $device_range] { and }]"
    }
    foreach key {d g s b} {
        check_net $cell $path $name $key [dict get $d $key]
    }
    set r [dict get $device_range $device]
    towcap_layout::check_length $path $cell "$name w_um" [dict get $d w_um] $device \
        [dict get $r w_min] [dict get $r w_max]
    towcap_layout::check_length $path $cell "$name l_um" [dict get $d l_um] $device \
        [dict get $r l_min] [dict get $r l_max]
    set ng [dict get $d ng]
    towcap_layout::check_whole $path $cell "$name ng" $ng fingers 1
    if {$ng > $ng_max} {
        error "$name ng of $cell in $path is $ng; the generator draws 1 to $ng_max fingers"
    }
    if {$device eq "sg13_hv_nmos" && [dict get $d b] ne $sub_net} {
        error "device $name of $cell in $path has its body on [dict get $d b]; an NMOS body is the substrate, $sub_net"
    }
    return [dict create kind mos device $device d [dict get $d d] g [dict get $d g] \
        s [dict get $d s] b [dict get $d b] w_um [snap [dict get $d w_um]] \
        l_um [snap [dict get $d l_um]] ng $ng]
}

# A cap record; units, the count of equal units in parallel, is 1 when
# the record gives none.
proc towcap_flat::check_cap {cell path name d} {
    variable cap_min_um
    variable cap_max_um
    foreach key {p m w_um l_um} {
        if {![dict exists $d $key]} {
            error "device $name of $cell in $path gives no $key"
        }
    }
    foreach key {p m} {
        check_net $cell $path $name $key [dict get $d $key]
    }
    if {[dict get $d p] eq [dict get $d m]} {
        error "device $name of $cell in $path has both plates on [dict get $d p]"
    }
    foreach key {w_um l_um} {
        towcap_layout::check_length $path $cell "$name $key" [dict get $d $key] cap_cmim \
            $cap_min_um $cap_max_um
    }
    set units 1
    if {[dict exists $d units]} {
        set units [dict get $d units]
        towcap_layout::check_whole $path $cell "$name units" $units "MIM units" 1
    }
    return [dict create kind cap p [dict get $d p] m [dict get $d m] \
        w_um [snap [dict get $d w_um]] l_um [snap [dict get $d l_um]] units $units]
}

# The common-centroid pair PAIR (four device names in drawn order) of the
# checked records DEVS: four distinct PMOS of one size, each with its body
# on its source and all on one body net, falling into two devices of two
# halves each (halves share drain and gate). Returns {names units}: the
# four names, and name -> the unit's device name, the common prefix of
# its halves' names (the first half's name when they share none).
proc towcap_flat::pair_units {cell path devs pair} {
    if {[catch {llength $pair} n] || $n != 4 || [llength [lsort -unique $pair]] != 4} {
        error "the pair of $cell in $path is '$pair'; it must name four different devices"
    }
    set first [lindex $pair 0]
    foreach name $pair {
        if {![dict exists $devs $name]} {
            error "the pair of $cell in $path names $name, which has no dev record"
        }
        set d [dict get $devs $name]
        if {[dict get $d kind] ne "mos" || [dict get $d device] ne "sg13_hv_pmos"} {
            error "device $name of the pair of $cell in $path is no sg13_hv_pmos; the pair stands in an n-well"
        }
        if {[dict get $d b] ne [dict get $d s]} {
            error "device $name of the pair of $cell in $path has its body on [dict get $d b], not on its source [dict get $d s]"
        }
        set f [dict get $devs $first]
        foreach key {b w_um l_um ng} {
            if {[dict get $d $key] != [dict get $f $key]} {
                error "device $name of the pair of $cell in $path has $key [dict get $d $key] and $first has [dict get $f $key]; the pair's devices are of one size on one body"
            }
        }
    }
    set halves [dict create]
    foreach name $pair {
        set d [dict get $devs $name]
        dict lappend halves [list [dict get $d d] [dict get $d g]] $name
    }
    if {[dict size $halves] != 2 || [lsort -unique [lmap h [dict values $halves] { llength $h }]] ne 2} {
        error "the pair of $cell in $path, '$pair', is not two devices of two halves each (halves share drain and gate)"
    }
    set unit_of [dict create]
    foreach h [dict values $halves] {
        lassign $h a b
        set k 0
        while {$k < [string length $a] && [string index $a $k] eq [string index $b $k]} { incr k }
        dict set unit_of $h [expr {$k ? [string range $a 0 [expr {$k - 1}]] : $a}]
    }
    # Two devices whose halves share one prefix (M1 M2 M3 M4) would be one
    # unit cell: each is named by its first half then.
    if {[llength [lsort -unique [dict values $unit_of]]] < 2} {
        dict for {h -} $unit_of { dict set unit_of $h [lindex $h 0] }
    }
    set units [dict create]
    dict for {h unit} $unit_of {
        foreach name $h { dict set units $name $unit }
    }
    return [list $pair $units]
}

# --- the PCells -------------------------------------------------------------

# The kit generator and parameters of a device. MOS as in tc_rect: no
# guard ring (the rings are drawn here), both gate rows joined on Metal1
# with the top row's west end as the gate's way out, vias on every source
# and drain stripe, no gate vias (the kit's gate Metal2 breaks M2.b at
# several sizes); two contact columns under two_columns_below_um. A MIM:
# guard stays 0, which would make it a cap_rfcmim.
proc towcap_flat::pcell_of {d} {
    variable two_columns_below_um
    if {[dict get $d kind] eq "cap"} {
        return [list cap_cmim [list w [dict get $d w_um] l [dict get $d l_um] nx 1 ny 1 doports 0]]
    }
    set ccols [expr {[dict get $d w_um] < $two_columns_below_um - 1e-9 ? 2 : 1}]
    return [list [dict get $d device] [list w [dict get $d w_um] l [dict get $d l_um] \
        nf [dict get $d ng] m 1 guard 0 topc 1 botc 1 conn_gates 1 ccols $ccols \
        viasrc 100 viadrn 100 viagate 0 doports 0 full_metal 1]]
}

# Draws each distinct PCell once at the stage, measures it there and names
# its cell CELL_<device>_<k>; a device of UNITS (name -> unit's device, the
# pair's) gets a cell of its unit's own, CELL_unit_<unit>, shared by that
# unit's halves only. Returns {pcells key_of}: PCell records by key (device
# and parameters, and the unit) and each device's key.
proc towcap_flat::stage_pcells {cell devs order units} {
    variable stage_x_um
    set pcells [dict create]
    set key_of [dict create]
    set k 0
    foreach name $order {
        set key [pcell_of [dict get $devs $name]]
        if {[dict exists $units $name]} {
            lappend key [dict get $units $name]
        }
        dict set key_of $name $key
        if {[dict exists $pcells $key]} { continue }
        incr k
        lassign $key device params unit
        lassign [towcap_layout::stage_pcell $device $params [expr {$stage_x_um * $k}] stage_$k] inst made
        if {$device eq "cap_cmim"} {
            set rec [measure_cap $inst]
        } else {
            set rec [measure_mos $inst $device [dict get $devs $name ng]]
        }
        towcap_layout::drop_staged $inst
        set own [expr {$unit eq "" ? "${cell}_${device}_$k" : "${cell}_unit_$unit"}]
        dict set rec cell [towcap_layout::own_pcell $made $own]
        dict set pcells $key $rec
    }
    return [list $pcells $key_of]
}

# A MOS PCell measured (towcap_layout::measure_fet), with its gate pad's
# place west of stripe 0, its Metal1 and Metal2 clear of the stripe's
# Metal1 and riser.
proc towcap_flat::measure_mos {inst device ng} {
    set rec [towcap_layout::measure_fet_padded [namespace current] $inst $device $ng]
    dict set rec kind mos
    return $rec
}

# A cap_cmim PCell measured: its Metal5 plate, MIM and top plate (Vmim
# and TopMetal1), relative to its bounding box's lower left.
proc towcap_flat::measure_cap {inst} {
    lassign [towcap_layout::inst_box $inst] rx ry rx1 ry1
    set rec [dict create kind cap]
    foreach {key type} {m5 m5 mim mimcap tm1 mimcc,m6} {
        lassign [measure $type [expr {$rx - 1}] [expr {$ry - 1}] [expr {$rx1 + 1}] [expr {$ry1 + 1}] \
            "$type of $inst"] x0 y0 x1 y1
        dict set rec $key [list [expr {$x0 - $rx}] [expr {$y0 - $ry}] [expr {$x1 - $rx}] [expr {$y1 - $ry}]]
    }
    return $rec
}

# --- one line of devices ----------------------------------------------------

# West and east extents of a MOS PCell record: the gate pad and the core.
proc towcap_flat::extent {pc} {
    variable pad_um
    lassign [dict get $pc core] x0 - x1 -
    return [list [expr {min($x0, [dict get $pc gate_x_um] - $pad_um / 2.0)}] $x1]
}

# Top of a MOS PCell record over its core's bottom: core or gate pad.
proc towcap_flat::height {pc} {
    variable pad_um
    lassign [dict get $pc core] - y0 - y1
    return [expr {max($y1, [dict get $pc gate_y_um] + $pad_um / 2.0) - $y0}]
}

# The nets at a MOS's west and east stripes (the kit draws a drain first
# on the west; an odd finger count ends on a source).
proc towcap_flat::end_nets {d} {
    set east [expr {[dict get $d ng] % 2 ? [dict get $d s] : [dict get $d d]}]
    return [list [dict get $d d] $east]
}

# NAMES in drawing order, west to east: a device whose west net is no
# other's east net starts a line, taken in the record's order; then, while
# one is left whose west net is the east net of the last, it follows.
# A series chain, each drain the next one's source, so stands as a row with
# each inner net between two neighbouring stripes.
proc towcap_flat::line_order {devs names} {
    return [concat {*}[line_chains $devs $names]]
}

# line_order's chains, each a list of names west to east, in its order.
proc towcap_flat::line_chains {devs names} {
    set left $names
    set out {}
    while {[llength $left]} {
        set head [lindex $left 0]
        foreach n $left {
            set west [lindex [end_nets [dict get $devs $n]] 0]
            set fed 0
            foreach m $left {
                if {$m ne $n && [lindex [end_nets [dict get $devs $m]] 1] eq $west} {
                    set fed 1
                    break
                }
            }
            if {!$fed} {
                set head $n
                break
            }
        }
        set cur $head
        set chain {}
        while {$cur ne ""} {
            lappend chain $cur
            set left [lsearch -all -inline -not -exact $left $cur]
            set east [lindex [end_nets [dict get $devs $cur]] 1]
            set cur ""
            foreach n $left {
                if {[lindex [end_nets [dict get $devs $n]] 0] eq $east} {
                    set cur $n
                    break
                }
            }
        }
        lappend out $chain
    }
    return $out
}

# line_order's chains with those that touch a net of NEAR first, each
# group in line_order's order: the west end of a line holds the devices
# that a neighbour to its west wires to.
proc towcap_flat::near_first {devs names near} {
    set first {}
    set rest {}
    foreach chain [line_chains $devs $names] {
        set touches 0
        foreach name $chain {
            foreach net [terminals [dict get $devs $name]] {
                if {$net in $near} { set touches 1 }
            }
        }
        if {$touches} { lappend first {*}$chain } else { lappend rest {*}$chain }
    }
    return [concat $first $rest]
}

# Places NAMES side by side from x_um, cores' bottoms on y = 0, in the
# block's frame. Returns {devs points x_east top}: the placed device
# records (the PCell's with name, nets, dx_um and dy_um), their Metal2
# points {net x y0 y1}, the east edge and the highest top.
proc towcap_flat::line {devs pcells key_of names x_um} {
    variable dev_gap_um
    variable pad_um
    set placed {}
    set points {}
    set x $x_um
    set top 0.0
    foreach name $names {
        if {[llength $placed]} { set x [expr {$x + $dev_gap_um}] }
        set d [dict get $devs $name]
        set pc [dict get $pcells [dict get $key_of $name]]
        lassign [extent $pc] w e
        set dx [snap [expr {$x - $w}]]
        set dy [snap [expr {-[lindex [dict get $pc core] 1]}]]
        set dev [dict merge $pc $d [dict create name $name dx_um $dx dy_um $dy]]
        lappend placed $dev
        set j 0
        foreach st [dict get $dev stripes] {
            lappend points [list [dict get $d [expr {$j % 2 ? "s" : "d"}]] \
                [expr {[dict get $st x_um] + $dx}] [expr {[dict get $st m2_y0_um] + $dy}] \
                [expr {[dict get $st m2_y1_um] + $dy}]]
            incr j
        }
        set yg [expr {[dict get $dev gate_y_um] + $dy}]
        lappend points [list [dict get $d g] [expr {[dict get $dev gate_x_um] + $dx}] \
            [expr {$yg - $pad_um / 2.0}] [expr {$yg + $pad_um / 2.0}]]
        set x [expr {$dx + $e}]
        set top [expr {max($top, [height $pc])}]
    }
    return [list $placed $points $x $top]
}

# --- blocks -----------------------------------------------------------------
#
# A block is drawn in its own frame: west extent x = 0, the cores' bottoms
# y = 0. Its record: kind (well, sub or cap), net (a well's, a sub's ring's),
# devs (placed records), points (Metal2 to rise from), ties ({net x y0 y1}:
# a ring's side, x its centre line, to be taken to a track), pins (a cap's
# {net x plate}), x1 (east extent), ylo and yhi (extents), top (the
# highest core), ring (inner box), nwell (box or empty).

# The devices NAMES in one line, in that order, inside one closed tap ring, CLEAR_UM
# from the devices to the ring's inner edge and OVER_UM of implant or well
# past its diffusion: a PMOS well (KIND well, an n-well drawn round it) or
# the substrate's NMOS (KIND sub, no well). The ring's tie goes up its
# east side to NET.
proc towcap_flat::ringed_block {devs pcells key_of kind net names clear_um over_um} {
    variable ring_diff_um
    set x_in0 [expr {$over_um + $ring_diff_um}]
    lassign [line $devs $pcells $key_of $names [expr {$x_in0 + $clear_um}]] placed points x_east top
    set inner [list [snap $x_in0] [snap [expr {-$clear_um}]] \
        [snap [expr {$x_east + $clear_um}]] [snap [expr {$top + $clear_um}]]]
    lassign $inner ix0 iy0 ix1 iy1
    set o [expr {$ring_diff_um + $over_um}]
    set outer [list [expr {$ix0 - $o}] [expr {$iy0 - $o}] [expr {$ix1 + $o}] [expr {$iy1 + $o}]]
    set tie [list $net [expr {$ix1 + $ring_diff_um / 2.0}] [expr {$iy0 - $ring_diff_um}] \
        [expr {$iy1 + $ring_diff_um}]]
    return [dict create kind $kind net $net devs $placed points $points ties [list $tie] pins {} \
        x1 [lindex $outer 2] ylo [lindex $outer 1] yhi [lindex $outer 3] top $top \
        ring $inner nwell [expr {$kind eq "well" ? $outer : {}}]]
}

# The PMOS NAMES of bulk net NET in one n-well, inside one closed n+
# ring, in line_order's order or, when KEEP_ORDER is 1 (the pair), in
# theirs.
proc towcap_flat::well_block {devs pcells key_of net names {keep_order 0}} {
    variable ring_clear_um
    variable nwell_over_tap_um
    if {!$keep_order} { set names [line_order $devs $names] }
    return [ringed_block $devs $pcells $key_of well $net $names $ring_clear_um $nwell_over_tap_um]
}

# The NMOS on the substrate inside one closed p+ ring on the substrate's
# net, so that each has its tap near (LU.b); with NEAR (nets), the chains
# on those nets stand at the ring's west end (near_first).
proc towcap_flat::sub_block {devs pcells key_of sub_net names {near {}}} {
    variable sub_clear_um
    variable psd_over_ring_um
    return [ringed_block $devs $pcells $key_of sub $sub_net [near_first $devs $names $near] \
        $sub_clear_um $psd_over_ring_um]
}

# Blocks A and B as one block, B gap() east of A, so that the packer
# cannot part them: kind group, parts ({block dx} each), the points, ties
# and pins of both in the group's frame, and edges, the kinds of its west
# and east blocks, which gap() reads.
proc towcap_flat::group_block {a b} {
    set dx [expr {[dict get $a x1] + [gap $a $b]}]
    set points [dict get $a points]
    foreach p [dict get $b points] {
        lassign $p net x y0 y1
        lappend points [list $net [expr {$x + $dx}] $y0 $y1]
    }
    set ties [dict get $a ties]
    foreach t [dict get $b ties] {
        lassign $t net x y0 y1
        lappend ties [list $net [expr {$x + $dx}] $y0 $y1]
    }
    set pins [dict get $a pins]
    foreach p [dict get $b pins] {
        lassign $p net x side
        lappend pins [list $net [expr {$x + $dx}] $side]
    }
    set ylo [expr {min([dict get $a ylo], [dict get $b ylo])}]
    set yhi [expr {max([dict get $a yhi], [dict get $b yhi])}]
    set top [expr {max([dict get $a top], [dict get $b top])}]
    return [dict create kind group net "" devs {} points $points ties $ties pins $pins \
        x1 [expr {$dx + [dict get $b x1]}] ylo $ylo yhi $yhi top $top ring {} nwell {} \
        parts [list [list $a 0.0] [list $b $dx]] \
        edges [list [edge_kind $a w] [edge_kind $b e]]]
}

# The kind of block B at its SIDE (w or e): a group's outer block's.
proc towcap_flat::edge_kind {b side} {
    if {[dict get $b kind] ne "group"} { return [dict get $b kind] }
    return [lindex [dict get $b edges] [expr {$side eq "w" ? 0 : 1}]]
}

# One MIM unit of the cap NAME, drawn as instance INST: its plate with the
# top plate's pin west of it and the bottom plate's east, at heights the
# tracks set later.
proc towcap_flat::cap_block {devs pcells key_of name inst} {
    variable m6_width_um
    variable cap_pin_gap_um
    variable cap_tab_um
    set d [dict get $devs $name]
    set pc [dict get $pcells [dict get $key_of $name]]
    set x_top [expr {$m6_width_um / 2.0}]
    lassign [dict get $pc m5] mx0 my0 mx1 my1
    set dx [snap [expr {$x_top + $cap_pin_gap_um - $mx0}]]
    set dy [snap [expr {-$my0}]]
    set dev [dict merge $pc $d [dict create name $inst dx_um $dx dy_um $dy]]
    set x_bot [expr {$mx1 + $dx + $cap_tab_um}]
    set h [expr {$my1 - $my0}]
    # The bottom pin's Metal4 pad is the widest thing east of the plate.
    set m4_um [expr {ceil(sqrt([dict get $::towcap_layout::min_area_um2 m4]) / 0.01 - 1e-6) * 0.01}]
    return [dict create kind cap net "" devs [list $dev] points {} ties {} \
        pins [list [list [dict get $d p] $x_top top] [list [dict get $d m] $x_bot bottom]] \
        x1 [expr {$x_bot + max($m4_um, [via_pad_um via1]) / 2.0}] ylo 0.0 yhi $h top $h \
        ring {} nwell {}]
}

# The blocks: one well per PMOS bulk net in the order the nets first
# appear (the pair, PAIR's names, in a well of its own where its first
# device appears, grouped with the NMOS block east of it), the NMOS on
# SUB_NET, then each cap's units. FLOOR holds the spec's floorplan
# options, each a list of groups of glob patterns (a chain's devices are
# NAME_1 ...): sub_groups parts the NMOS into blocks of their own, each in
# its own p+ ring, and NMOS that no group names form a last block;
# well_groups parts the PMOS of one bulk net into wells of their own, each
# drawn in its patterns' order. A cell whose lines would be many times its
# other blocks' width so keeps its outline near square. Caps named by
# caps_over get no block: the cell draws them over its rows.
proc towcap_flat::blocks {devs order pcells key_of sub_net pair {floor {}}} {
    set sub_groups [option $floor sub_groups]
    set well_groups [option $floor well_groups]
    set caps_over [option $floor caps_over]
    set pmos [lmap name $order {
        set d [dict get $devs $name]
        expr {[dict get $d kind] eq "mos" && [dict get $d device] eq "sg13_hv_pmos"
            && $name ni $pair ? $name : [continue]}
    }]
    set group_of [dict create]
    set k 0
    foreach patterns $well_groups {
        set part [group_names $pmos $patterns]
        if {![llength $part]} {
            error "a PMOS group of the floorplan ($patterns) names no PMOS of the cell"
        }
        set nets [lsort -unique [lmap name $part { dict get $devs $name b }]]
        if {[llength $nets] > 1} {
            error "a PMOS group of the floorplan ($patterns) holds PMOS of bulk nets [join $nets { and }]; a well is one net's"
        }
        foreach name $part { dict set group_of $name [list group [lindex $nets 0] $k $part] }
        set pmos [lmap name $pmos { expr {$name in $part ? [continue] : $name} }]
        incr k
    }
    set wells [dict create]
    set nmos {}
    set caps {}
    foreach name $order {
        set d [dict get $devs $name]
        if {[dict get $d kind] eq "cap"} {
            if {$name ni $caps_over} { lappend caps $name }
        } elseif {$name in $pair} {
            dict set wells [list pair [dict get $d b]] $pair
        } elseif {[dict exists $group_of $name]} {
            set key [lrange [dict get $group_of $name] 0 2]
            dict set wells $key [lindex [dict get $group_of $name] 3]
        } elseif {[dict get $d device] eq "sg13_hv_pmos"} {
            dict lappend wells [list well [dict get $d b]] $name
        } else {
            lappend nmos $name
        }
    }
    # The pair's drains are its high-impedance outputs, loaded by the
    # NMOS that mirror and amplify them: the NMOS block stands right east
    # of the pair's well, those NMOS at its west end, so that the drains'
    # tracks stay short and their wiring capacitance small.
    set near [lsort -unique [lmap name $pair { dict get $devs $name d }]]
    set sub ""
    set extra_subs {}
    foreach patterns $sub_groups {
        set matched [group_names $nmos $patterns]
        set part [lmap name $nmos { expr {$name in $matched ? $name : [continue]} }]
        if {![llength $part]} {
            error "an NMOS group of the floorplan ($patterns) names no NMOS of the cell"
        }
        set nmos [lmap name $nmos { expr {$name in $part ? [continue] : $name} }]
        lappend extra_subs [sub_block $devs $pcells $key_of $sub_net $part $near]
    }
    if {[llength $nmos]} {
        set sub [sub_block $devs $pcells $key_of $sub_net $nmos $near]
    }
    set out {}
    dict for {key names} $wells {
        lassign $key kind net
        set b [well_block $devs $pcells $key_of $net $names [expr {$kind eq "pair"}]]
        if {$kind eq "pair" && $sub ne ""} {
            set b [group_block $b $sub]
            set sub ""
        }
        lappend out $b
    }
    if {$sub ne ""} {
        lappend out $sub
    }
    lappend out {*}$extra_subs
    foreach name $caps {
        foreach inst [unit_names $name [dict get $devs $name units]] {
            lappend out [cap_block $devs $pcells $key_of $name $inst]
        }
    }
    return $out
}

# A floorplan option of the spec's, empty when it gives none.
proc towcap_flat::option {floor key} {
    return [expr {[dict exists $floor $key] ? [dict get $floor $key] : {}}]
}

# The NAMES that the glob PATTERNS match, in the patterns' order.
proc towcap_flat::group_names {names patterns} {
    set out {}
    foreach pat $patterns {
        foreach name $names {
            if {[string match $pat $name] && $name ni $out} { lappend out $name }
        }
    }
    return $out
}

# The instance names of a cap's UNITS units: its own name for one, else
# NAME_u1, NAME_u2 and on.
proc towcap_flat::unit_names {name units} {
    if {$units == 1} { return [list $name] }
    set out {}
    for {set k 1} {$k <= $units} {incr k} {
        lappend out ${name}_u$k
    }
    return $out
}

# The space between two blocks side by side, by their kinds: NW.b1
# between two wells, the p+ ring's clearance to a well, room for a cap's
# pins.
proc towcap_flat::gap {a b} {
    variable nwell_gap_um
    variable sub_clear_um
    variable cap_gap_um
    set kinds [list [edge_kind $a e] [edge_kind $b w]]
    if {"cap" in $kinds} { return $cap_gap_um }
    if {$kinds eq {well well}} { return $nwell_gap_um }
    return $sub_clear_um
}

# Blocks into rows of at most width_um, tallest first (then widest), each
# into the first row with room for it, after the blocks of FIXED (a list
# of rows from the bottom, each a list of blocks west to east). Returns a
# list of rows, each a list of {block x} with x the block's west edge from
# 0.
proc towcap_flat::fill_rows {blocks width_um {fixed {}}} {
    set by_size [lsort -real -decreasing -index 2 [lsort -real -decreasing -index 1 \
        [lmap b $blocks { list $b [dict get $b x1] [expr {[dict get $b yhi] - [dict get $b ylo]}] }]]]
    set rows {}
    set ends {}
    foreach line $fixed {
        set row {}
        set x 0.0
        foreach b $line {
            if {[llength $row]} { set x [expr {$x + [gap [lindex $row end 0] $b]}] }
            lappend row [list $b $x]
            set x [expr {$x + [dict get $b x1]}]
        }
        lappend rows $row
        lappend ends $x
    }
    foreach item $by_size {
        lassign $item b w
        set placed 0
        for {set r 0} {$r < [llength $rows]} {incr r} {
            set x [expr {[lindex $ends $r] + [gap [lindex $rows $r end 0] $b]}]
            if {$x + $w <= $width_um + 1e-6} {
                lset rows $r [list {*}[lindex $rows $r] [list $b $x]]
                lset ends $r [expr {$x + $w}]
                set placed 1
                break
            }
        }
        if {!$placed} {
            lappend rows [list [list $b 0.0]]
            lappend ends $w
        }
    }
    return $rows
}

# The area rows take, from their blocks alone (tracks come later): the
# widest row times the rows' heights and the gaps between them.
proc towcap_flat::rows_area {rows} {
    variable row_gap_um
    set w 0.0
    set h [expr {([llength $rows] - 1) * $row_gap_um}]
    foreach row $rows {
        lassign [lindex $row end] b x
        set w [expr {max($w, $x + [dict get $b x1])}]
        set lo 0.0
        set hi 0.0
        foreach item $row {
            set lo [expr {min($lo, [dict get [lindex $item 0] ylo])}]
            set hi [expr {max($hi, [dict get [lindex $item 0] yhi])}]
        }
        set h [expr {$h + $hi - $lo}]
    }
    return [expr {$w * $h}]
}

# The rows: no narrower than the widest block (a well is one line) or
# the widest row of FIXED (see fill_rows), and of the widths tried up to
# row_stretch_max times that, the one whose rows take least area; a tall
# block then shares its row with the other tall ones where it can. Each
# block's x is moved to start at x0_um.
proc towcap_flat::pack_rows {blocks x0_um {fixed {}}} {
    variable row_stretch_max
    variable row_stretch_step
    set widest 0.0
    foreach b $blocks {
        set widest [expr {max($widest, [dict get $b x1])}]
    }
    foreach row [fill_rows {} 0.0 $fixed] {
        lassign [lindex $row end] b x
        set widest [expr {max($widest, $x + [dict get $b x1])}]
    }
    set best ""
    set n [expr {round(($row_stretch_max - 1.0) / $row_stretch_step)}]
    for {set k 0} {$k <= $n} {incr k} {
        set rows [fill_rows $blocks [expr {$widest * (1.0 + $k * $row_stretch_step)}] $fixed]
        set area [rows_area $rows]
        if {$best eq "" || $area < [lindex $best 0] - 1e-6} {
            set best [list $area $rows]
        }
    }
    return [lmap row [lindex $best 1] { lmap item $row {
        lassign $item b x
        list $b [snap [expr {$x + $x0_um}]]
    }}]
}

# The devices a block holds, a group's parts' too.
proc towcap_flat::block_devices {b} {
    if {[dict get $b kind] eq "group"} {
        return [concat {*}[lmap part [dict get $b parts] { block_devices [lindex $part 0] }]]
    }
    return [lmap dev [dict get $b devs] { dict get $dev name }]
}

# The spec's rows (lists of device names, from the bottom) as rows of the
# blocks that hold them: {fixed rest}, the fixed rows for pack_rows and
# the blocks no row names.
proc towcap_flat::fixed_rows {cell blocks rows} {
    set fixed {}
    set taken {}
    foreach line $rows {
        set row {}
        foreach name $line {
            set k -1
            for {set i 0} {$i < [llength $blocks]} {incr i} {
                if {$name in [block_devices [lindex $blocks $i]]} { set k $i; break }
            }
            if {$k < 0} {
                error "the floorplan of $cell names $name in its rows, which no block of the cell holds"
            }
            if {$k in $taken} {
                error "the floorplan of $cell names the block of $name twice in its rows"
            }
            lappend taken $k
            lappend row [lindex $blocks $k]
        }
        lappend fixed $row
    }
    set rest {}
    for {set i 0} {$i < [llength $blocks]} {incr i} {
        if {$i ni $taken} { lappend rest [lindex $blocks $i] }
    }
    return [list $fixed $rest]
}

# --- nets over the rows -----------------------------------------------------

# A row's points, ties and pins moved by (x, y): {points ties pins}.
proc towcap_flat::row_items {row y_um} {
    set points {}
    set ties {}
    set pins {}
    foreach item $row {
        lassign $item b x
        foreach p [dict get $b points] {
            lassign $p net px py0 py1
            lappend points [list $net [expr {$px + $x}] [expr {$py0 + $y_um}] [expr {$py1 + $y_um}]]
        }
        foreach t [dict get $b ties] {
            lassign $t net tx ty0 ty1
            lappend ties [list $net [expr {$tx + $x}] [expr {$ty0 + $y_um}] [expr {$ty1 + $y_um}]]
        }
        foreach p [dict get $b pins] {
            lassign $p net px side
            lappend pins [list $net [expr {$px + $x}] $side]
        }
    }
    return [list $points $ties $pins]
}

# Each net's span of x in a row, from its points, ties and pins: net ->
# {x0 x1}.
proc towcap_flat::row_spans {row} {
    variable pad_um
    lassign [row_items $row 0] points ties pins
    set spans [dict create]
    foreach p [list {*}$points {*}$ties {*}$pins] {
        lassign $p net x
        set a [expr {$x - $pad_um / 2.0}]
        set b [expr {$x + $pad_um / 2.0}]
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] a0 b0
            set a [expr {min($a, $a0)}]
            set b [expr {max($b, $b0)}]
        }
        dict set spans $net [list $a $b]
    }
    return $spans
}

# For each port, the row and edge it leaves by: of the rows whose track
# holds the net, the one whose span lies nearest an edge; a port of BESIDE
# (port -> {row x}, a device's row and centre) leaves from that row by the
# edge nearer that x. Extends that span to the edge. Returns {spans
# exits}; exits: port -> {row side}.
proc towcap_flat::port_exits {ports spans edge_w edge_e {beside {}}} {
    set exits [dict create]
    foreach p $ports {
        set best ""
        set rows [lsearch -all [lmap sp $spans { dict exists $sp $p }] 1]
        if {[dict exists $beside $p]} {
            lassign [dict get $beside $p] r x
            set best [list $r [expr {$x - $edge_w <= $edge_e - $x ? "w" : "e"}]]
            set rows {}
        }
        foreach r $rows {
            lassign [dict get [lindex $spans $r] $p] a b
            foreach {side len} [list w [expr {$a - $edge_w}] e [expr {$edge_e - $b}]] {
                if {$best eq "" || $len < [lindex $best 2] - 1e-9} {
                    set best [list $r $side $len]
                }
            }
        }
        lassign $best r side
        lassign [dict get [lindex $spans $r] $p] a b
        set row_spans [lindex $spans $r]
        dict set row_spans $p [expr {$side eq "w" ? [list $edge_w $b] : [list $a $edge_e]}]
        lset spans $r $row_spans
        dict set exits $p [list $r $side]
    }
    return [list $spans $exits]
}

# Metal4 spines for the nets that stand in more than one row. A spine's x
# makes the sum of its rows' track extensions least (a median of the
# spans' ends), then moves to the nearest place spine_pitch_um from every
# spine it would meet and clear of BLOCKED ({x0 x1}, where the caps' pins
# hold Metal4). Extends each row's span to its spine. Returns {spans
# spines}; spines: net -> {x rows}.
proc towcap_flat::place_spines {spans blocked x_lo x_hi} {
    variable spine_pitch_um
    variable pad_um
    set rows_of [dict create]
    for {set r 0} {$r < [llength $spans]} {incr r} {
        foreach net [dict keys [lindex $spans $r]] {
            dict lappend rows_of $net $r
        }
    }
    set nets [lsort [dict keys [dict filter $rows_of script {net rows} { expr {[llength $rows] > 1} }]]]
    set spines [dict create]
    foreach net $nets {
        set rows [dict get $rows_of $net]
        set ends {}
        foreach r $rows {
            lappend ends {*}[dict get [lindex $spans $r] $net]
        }
        set ends [lsort -real $ends]
        set n [llength $ends]
        set x0 [snap [expr {([lindex $ends [expr {$n / 2 - 1}]] + [lindex $ends [expr {$n / 2}]]) / 2.0}]]
        set r0 [lindex $rows 0]
        set r1 [lindex $rows end]
        set x ""
        for {set k 0} {$k < 100000 && $x eq ""} {incr k} {
            foreach c [list [expr {$x0 + $k * [grid_um]}] [expr {$x0 - $k * [grid_um]}]] {
                if {$c < $x_lo || $c > $x_hi} { continue }
                set ok 1
                foreach iv $blocked {
                    if {$c > [lindex $iv 0] && $c < [lindex $iv 1]} { set ok 0; break }
                }
                dict for {other sp} $spines {
                    lassign $sp ox orows
                    if {[lindex $orows end] < $r0 || [lindex $orows 0] > $r1} { continue }
                    if {abs($c - $ox) < $spine_pitch_um - 1e-9} { set ok 0; break }
                }
                if {$ok} { set x [snap $c]; break }
            }
        }
        if {$x eq ""} {
            error "no room for the Metal4 spine of $net between x = $x_lo and $x_hi um"
        }
        dict set spines $net [list $x $rows]
        set hp [expr {$pad_um / 2.0}]
        foreach r $rows {
            set row_spans [lindex $spans $r]
            lassign [dict get $row_spans $net] a b
            dict set row_spans $net [list [expr {min($a, $x - $hp)}] [expr {max($b, $x + $hp)}]]
            lset spans $r $row_spans
        }
    }
    return [list $spans $spines]
}

# Spans (net -> {x0 x1}) no shorter than track_min_um, grown about their
# middles.
proc towcap_flat::min_spans {spans} {
    variable track_min_um
    dict for {net span} $spans {
        lassign $span a b
        if {$b - $a < $track_min_um} {
            set grow [expr {($track_min_um - ($b - $a)) / 2.0}]
            dict set spans $net [list [expr {$a - $grow}] [expr {$b + $grow}]]
        }
    }
    return $spans
}

# Heights of N tracks over the middle of a row's cores (0 to top_um), in
# the row's frame.
proc towcap_flat::track_heights {n top_um} {
    variable track_pitch_um
    set y0 [expr {($top_um - ($n - 1) * $track_pitch_um) / 2.0}]
    set out {}
    for {set t 0} {$t < $n} {incr t} {
        lappend out [snap [expr {$y0 + $t * $track_pitch_um}]]
    }
    return $out
}

# Heights of N tracks in a row whose cores stand on y = 0 and whose
# blocks reach up to hi_um: of the places over the cores, the one whose
# risers from POINTS ({net x y0 y1}, on tracks TRACK_OF) are shortest in
# sum, the lowest of equals: over the cores, off the rings' Metal1 under
# them. A row whose tracks need more than that height takes
# track_heights' instead.
proc towcap_flat::riser_band {n hi_um points track_of} {
    variable track_um
    variable track_pitch_um
    set first [expr {$track_um / 2.0}]
    set last [expr {$hi_um - $track_um / 2.0 - ($n - 1) * $track_pitch_um}]
    if {$last < $first} {
        return [track_heights $n $hi_um]
    }
    set step [expr {10 * [grid_um]}]
    set best ""
    for {set y0 $first} {$y0 <= $last + 1e-9} {set y0 [expr {$y0 + $step}]} {
        set sum 0.0
        foreach p $points {
            lassign $p net - py0 py1
            set y [expr {$y0 + [dict get $track_of $net] * $track_pitch_um}]
            set sum [expr {$sum + max(0.0, $py0 - $y, $y - $py1)}]
        }
        if {$best eq "" || $sum < [lindex $best 0] - 1e-9} {
            set best [list $sum $y0]
        }
    }
    set out {}
    for {set t 0} {$t < $n} {incr t} {
        lappend out [snap [expr {[lindex $best 1] + $t * $track_pitch_um}]]
    }
    return $out
}

# --- drawing ----------------------------------------------------------------

# A block's devices, gate pads, ring and n-well at (x, y); a group's parts.
proc towcap_flat::draw_block {b x_um y_um} {
    variable ring_diff_um
    variable ring_cont_um
    variable ring_m1_um
    if {[dict get $b kind] eq "group"} {
        foreach part [dict get $b parts] {
            lassign $part pb dx
            draw_block $pb [expr {$x_um + $dx}] $y_um
        }
        return
    }
    foreach dev [dict get $b devs] {
        set dx [expr {[dict get $dev dx_um] + $x_um}]
        set dy [expr {[dict get $dev dy_um] + $y_um}]
        towcap_layout::place_cell [dict get $dev cell] [dict get $dev name] $dx $dy
        if {[dict get $dev kind] eq "mos"} {
            towcap_layout::fet_gate_pad [dict replace $dev dx_um $dx dy_um $dy]
        }
    }
    set ring [dict get $b ring]
    if {[llength $ring]} {
        lassign $ring x0 y0 x1 y1
        set box [list [expr {$x0 + $x_um}] [expr {$y0 + $y_um}] [expr {$x1 + $x_um}] [expr {$y1 + $y_um}]]
        if {[dict get $b kind] eq "well"} {
            towcap_layout::draw_tap_ring {*}$box hvnsd hvnsc $ring_diff_um $ring_cont_um $ring_m1_um
        } else {
            draw_sub_ring {*}$box $ring_diff_um $ring_cont_um $ring_m1_um
        }
    }
    set nw [dict get $b nwell]
    if {[llength $nw]} {
        lassign $nw x0 y0 x1 y1
        paint_um nwell [expr {$x0 + $x_um}] [expr {$y0 + $y_um}] [expr {$x1 + $x_um}] [expr {$y1 + $y_um}]
    }
}

# A cap's pin at (x, y_track): the top plate's TopMetal1 from the pin to
# the plate's Vmim, at a height on the plate nearest the track, over a
# stack from Metal3 up to TopMetal1; the bottom plate's Metal5 tab from the
# plate's east margin to a stack from Metal3 up to Metal5. DEV is the cap's
# placed record (dx_um, dy_um absolute).
proc towcap_flat::draw_pin {dev side x_um y_um} {
    set dx [dict get $dev dx_um]
    set dy [dict get $dev dy_um]
    lassign [dict get $dev [expr {$side eq "top" ? "tm1" : "m5"}]] x0 y0 x1 y1
    draw_plate_pin $side $x_um $y_um \
        [list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
}

# The same pin from the plate's box in place: BOX is the plate's TopMetal1
# (top) or its Metal5 tab (bottom). tc_ldo draws its caps' pins with it.
proc towcap_flat::draw_plate_pin {side x_um y_um box} {
    variable m6_width_um
    variable pad_um
    lassign $box bx0 by0 bx1 by1
    if {$side eq "top"} {
        set h [expr {$m6_width_um / 2.0}]
        set ys [expr {min(max($y_um, $by0 + $h), $by1 - $h)}]
        paint_um m6 [expr {$x_um - $h}] [expr {min($y_um, $ys) - $h}] \
            [expr {$bx0 + $m6_width_um}] [expr {max($y_um, $ys) + $h}]
        towcap_layout::via_stack m3 m6 $x_um $y_um
    } else {
        set h [expr {$pad_um / 2.0}]
        set ys [expr {min(max($y_um, $by0 + $h), $by1 - $h)}]
        paint_um m5 [expr {$bx1 - $pad_um}] [expr {min($y_um, $ys) - $h}] \
            [expr {$x_um + $h}] [expr {max($y_um, $ys) + $h}]
        towcap_layout::via_stack m3 m5 $x_um $y_um
    }
}

# A spine at x: a via3 on each of its rows' tracks and the Metal4 between.
proc towcap_flat::draw_spine {x_um ys} {
    variable spine_um
    set ys [lsort -real $ys]
    foreach y $ys {
        towcap_layout::via_stack m3 m4 $x_um $y
    }
    set h [expr {$spine_um / 2.0}]
    paint_um m4 [expr {$x_um - $h}] [expr {[lindex $ys 0] - $h}] [expr {$x_um + $h}] [expr {[lindex $ys end] + $h}]
}

# --- floorplan options ------------------------------------------------------

# SPEC's port_beside (port -> device) and caps_over (caps) against the
# record DEVS of PATH: each port one of the cell's, each device on its
# port's net, each cap a cap of the record.
proc towcap_flat::check_floor {spec path devs} {
    set cell [dict get $spec cell]
    dict for {p name} [option $spec port_beside] {
        if {$p ni [dict get $spec ports]} {
            error "the floorplan of $cell sets port $p beside $name, but $p is no port of $cell"
        }
        if {![dict exists $devs $name]} {
            error "the floorplan of $cell sets port $p beside $name, which is no device of $path"
        }
        if {$p ni [terminals [dict get $devs $name]]} {
            error "the floorplan of $cell sets port $p beside $name, which is not on $p in $path"
        }
    }
    foreach name [option $spec caps_over] {
        if {![dict exists $devs $name] || [dict get $devs $name kind] ne "cap"} {
            error "the floorplan of $cell draws $name over its rows, but $name is no cap of $path"
        }
    }
}

# Each device's row and the x of its core's centre: name -> {row x}.
proc towcap_flat::device_places {rows} {
    set out [dict create]
    for {set r 0} {$r < [llength $rows]} {incr r} {
        foreach item [lindex $rows $r] {
            lassign $item b x
            set parts [expr {[dict get $b kind] eq "group" ? [dict get $b parts] : [list [list $b 0.0]]}]
            foreach part $parts {
                lassign $part pb dx
                foreach dev [dict get $pb devs] {
                    set xc [expr {$x + $dx + [dict get $dev dx_um]}]
                    if {[dict exists $dev core]} {
                        lassign [dict get $dev core] c0 - c1 -
                        set xc [expr {$xc + ($c0 + $c1) / 2.0}]
                    }
                    dict set out [dict get $dev name] [list $r $xc]
                }
            }
        }
    }
    return $out
}

# The caps NAMES drawn over ROW, the bottom row: each unit a cap block
# marked over, side by side and ending at X_EAST_UM where they fit. Their
# pins take the row's tracks; their plates stand on its cores' line and
# may reach over the rows above, where only caps hold Metal5 and
# TopMetal1. Returns {row x_east}.
proc towcap_flat::over_row {row names devs pcells key_of x_east_um} {
    variable sub_clear_um
    variable cap_gap_um
    set caps {}
    foreach name $names {
        foreach inst [unit_names $name [dict get $devs $name units]] {
            set b [cap_block $devs $pcells $key_of $name $inst]
            dict set b over 1
            lappend caps $b
        }
    }
    if {![llength $caps]} { return [list $row $x_east_um] }
    set w [expr {-$cap_gap_um}]
    foreach b $caps { set w [expr {$w + $cap_gap_um + [dict get $b x1]}] }
    set x [snap [expr {max($sub_clear_um, $x_east_um - $w)}]]
    foreach b $caps {
        lappend row [list $b $x]
        set x [snap [expr {$x + [dict get $b x1] + $cap_gap_um}]]
    }
    return [list $row [expr {max($x_east_um, $x - $cap_gap_um)}]]
}

# --- the cell ---------------------------------------------------------------

# Draws the cell of SPEC from its record in SIZES_FILE into BUILD's mag
# and gds folders: every device of the record and nothing else. A cell's
# generator (layout/<cell>.tcl, tc_bias and tc_ea) calls it through
# towcap_layout::run.
#
# The record: dev (name -> {kind mos device D d g s b w_um l_um ng}, w_um
# per finger, or {kind cap p m w_um l_um} with an optional units, the
# count of equal MIM units in parallel), order (every name once) and, with
# pair 1, pair: four PMOS in their drawn order, two halves of each of two
# devices, such as {MP1A MP2A MP2B MP1B}.
#
# SPEC: cell, ports (signoff/towcap.toml's), sub_net (the substrate's net,
# every NMOS body's), pair (1 or 0) and the floorplan's options:
#   sub_groups    NMOS blocks of their own (blocks)
#   well_groups   PMOS wells of their own, one bulk net each (blocks)
#   rows          rows from the bottom, each a list of devices whose
#                 blocks stand first in it, west to east (fixed_rows)
#   caps_over     caps drawn over the bottom row (over_row)
#   quiet_nets    nets on a track of their own, an empty track beside
#   port_beside   port -> device: the port leaves from the device's row by
#                 the edge nearer it
#   short_risers  1: each row's tracks where its risers are shortest
#                 (riser_band), its quiet tracks under the others
#
# Floorplan: each block is one line of devices in a closed tap ring, a
# well per PMOS bulk net and the NMOS in a p+ ring on sub_net, and each
# MIM unit a block with its pins beside it; the blocks fill rows, tallest
# first, at the width that takes least area, inside a p+ ring on sub_net.
# The pair stands in a well of its own in the record's order, as
# instances of <cell>_unit_<device>, which checks/centroid.py finds; the
# NMOS block stands right east of it with the chains on the pair's drains
# first, so that those high-impedance tracks stay short.
#
# Wiring: every stripe and gate pad rises on Metal2 to a Metal3 track of
# its net over its row; nets whose spans do not overlap share a track; a
# net in more than one row joins its tracks with a Metal4 spine. A cap's
# top plate reaches its track through TopMetal1 and a TopVia1 stack west
# of it, its bottom plate through a Metal5 tab east of it. Minimum wires
# throughout: these cells carry nA to a few uA.
proc towcap_flat::generate {spec sizes_file build} {
    variable track_um
    variable track_gap_um
    variable row_gap_um
    variable ring_diff_um
    variable ring_cont_um
    variable ring_m1_um
    variable sub_clear_um
    variable psd_over_ring_um
    variable riser_um
    variable riser_min_um
    variable m6_width_um
    variable spine_pitch_um
    # A run that fails leaves no earlier layout behind to be judged.
    set cell [dict get $spec cell]
    set sub_net [dict get $spec sub_net]
    set ports [dict get $spec ports]
    lassign [towcap_layout::start_cell $build $cell [list ${cell}_*.mag]] mag_dir gds_dir
    lassign [read_sizes $spec $sizes_file] devs order pair
    lassign $pair pair_names pair_units
    load $cell -silent
    check_floor $spec $sizes_file $devs
    lassign [stage_pcells $cell $devs $order $pair_units] pcells key_of

    # The p+ ring's inner edge is x = 0 and y = 0; the rows stand
    # sub_clear_um inside it.
    set quiet_nets [option $spec quiet_nets]
    set short_risers [expr {[option $spec short_risers] eq "1"}]
    set blocks [blocks $devs $order $pcells $key_of $sub_net $pair_names $spec]
    lassign [fixed_rows $cell $blocks [option $spec rows]] fixed blocks
    set rows [pack_rows $blocks $sub_clear_um $fixed]
    set x_east 0.0
    foreach row $rows {
        lassign [lindex $row end] b x
        set x_east [expr {max($x_east, $x + [dict get $b x1])}]
    }
    lassign [over_row [lindex $rows 0] [option $spec caps_over] $devs $pcells $key_of $x_east] row0 x_east
    lset rows 0 $row0
    set x_in1 [snap_up [expr {$x_east + $sub_clear_um}]]
    # The cell's edges are where Magic's pSD ends round the p+ ring.
    set edge_w [expr {-$ring_diff_um - $psd_over_ring_um}]
    set edge_e [expr {$x_in1 + $ring_diff_um + $psd_over_ring_um}]

    # Spans, ports and spines over x first: they set each row's tracks,
    # and the tracks its height.
    set spans [lmap row $rows { row_spans $row }]
    set places [device_places $rows]
    set beside [dict map {p name} [option $spec port_beside] { dict get $places $name }]
    lassign [port_exits $ports $spans $edge_w $edge_e $beside] spans exits
    set blocked {}
    foreach row $rows {
        foreach p [lindex [row_items $row 0] 2] {
            set x [lindex $p 1]
            lappend blocked [list [expr {$x - $spine_pitch_um}] [expr {$x + $spine_pitch_um}]]
        }
    }
    lassign [place_spines $spans $blocked $spine_pitch_um [expr {$x_in1 - $spine_pitch_um}]] spans spines
    set spans [lmap s $spans { min_spans $s }]

    # Rows from the bottom: each row's cores on y_dev, its extents over
    # its blocks, its tracks and its caps' TopMetal1 pads.
    set y_low $sub_clear_um
    set row_y {}
    set row_tracks {}
    set row_track_y {}
    foreach q $quiet_nets {
        if {![llength [lsearch -all -inline [lmap sp $spans { dict exists $sp $q }] 1]]} {
            error "the floorplan's quiet net $q is no net of the cell"
        }
    }
    for {set r 0} {$r < [llength $rows]} {incr r} {
        set row [lindex $rows $r]
        # A quiet net (the spec's quiet_nets, a high-impedance node that
        # other nets must not couple into) takes a track of its own with an
        # empty track between it and the others: above them, or with
        # short_risers below them.
        set row_spans [lindex $spans $r]
        set quiet [lmap q $quiet_nets { expr {[dict exists $row_spans $q] ? $q : [continue]} }]
        lassign [towcap_layout::pack_tracks [dict remove $row_spans {*}$quiet] $track_gap_um] track_of n
        if {$short_risers} {
            set track_of [dict map {net t} $track_of { expr {$t + 2 * [llength $quiet]} }]
            set k 0
            foreach q $quiet {
                dict set track_of $q $k
                incr k 2
            }
            incr n [expr {2 * [llength $quiet]}]
        } else {
            foreach q $quiet {
                dict set track_of $q [expr {$n + 1}]
                incr n 2
            }
        }
        set top 0.0
        set lo 0.0
        set hi 0.0
        foreach item $row {
            set b [lindex $item 0]
            if {[dict exists $b over]} { continue }
            set top [expr {max($top, [dict get $b top])}]
            set lo [expr {min($lo, [dict get $b ylo])}]
            set hi [expr {max($hi, [dict get $b yhi])}]
        }
        if {$short_risers} {
            set ty [riser_band $n $hi [lindex [row_items $row 0] 0] $track_of]
        } else {
            set ty [track_heights $n $top]
        }
        set lo [expr {min($lo, [lindex $ty 0] - $track_um / 2.0)}]
        set hi [expr {max($hi, [lindex $ty end] + $track_um / 2.0)}]
        foreach p [lindex [row_items $row 0] 2] {
            lassign $p net - side
            if {$side eq "top"} {
                set y [lindex $ty [dict get $track_of $net]]
                set lo [expr {min($lo, $y - $m6_width_um / 2.0)}]
                set hi [expr {max($hi, $y + $m6_width_um / 2.0)}]
            }
        }
        set y_dev [snap_up [expr {$y_low - $lo}]]
        lappend row_y $y_dev
        lappend row_tracks $track_of
        lappend row_track_y [lmap y $ty { expr {$y + $y_dev} }]
        set y_low [expr {$y_dev + $hi + $row_gap_um}]
    }
    set y_top [expr {$y_low - $row_gap_um}]
    foreach item [lindex $rows 0] {
        lassign $item b
        if {[dict exists $b over]} {
            set y_top [expr {max($y_top, [lindex $row_y 0] + [dict get $b yhi])}]
        }
    }
    set y_in1 [snap_up [expr {$y_top + $sub_clear_um}]]

    for {set r 0} {$r < [llength $rows]} {incr r} {
        set row [lindex $rows $r]
        set y_dev [lindex $row_y $r]
        set track_of [lindex $row_tracks $r]
        set track_y [lindex $row_track_y $r]
        foreach item $row {
            lassign $item b x
            draw_block $b $x $y_dev
        }
        lassign [row_items $row $y_dev] points ties pins
        towcap_layout::tracks_and_risers [namespace current] $points [lindex $spans $r] $track_of $track_y
        foreach t $ties {
            lassign $t net x oy0 oy1
            set yt [lindex $track_y [dict get $track_of $net]]
            towcap_layout::ring_tie_m3 $x [towcap_layout::on_side $yt $oy0 $oy1 $ring_diff_um] $yt $riser_um $riser_min_um
        }
        foreach item $row {
            lassign $item b x
            if {[dict get $b kind] ne "cap"} { continue }
            set dev [lindex [dict get $b devs] 0]
            set dev [dict replace $dev dx_um [expr {[dict get $dev dx_um] + $x}] \
                dy_um [expr {[dict get $dev dy_um] + $y_dev}]]
            foreach p [dict get $b pins] {
                lassign $p net px side
                draw_pin $dev $side [expr {$px + $x}] [lindex $track_y [dict get $track_of $net]]
            }
        }
    }
    dict for {net sp} $spines {
        lassign $sp x rows_of_net
        draw_spine $x [lmap r $rows_of_net {
            lindex $row_track_y $r [dict get [lindex $row_tracks $r] $net]
        }]
    }

    # The p+ ring round everything, tied to the substrate's net where that
    # net's port leaves.
    set ring [draw_sub_ring 0 0 $x_in1 $y_in1 $ring_diff_um $ring_cont_um $ring_m1_um]
    lassign $ring rx0 ry0 rx1 ry1
    lassign [dict get $exits $sub_net] r side
    set ys [lindex $row_track_y $r [dict get [lindex $row_tracks $r] $sub_net]]
    set x_tie [expr {$side eq "w" ? -$ring_diff_um / 2.0 : $x_in1 + $ring_diff_um / 2.0}]
    towcap_layout::ring_tie_m3 $x_tie [towcap_layout::on_side $ys $ry0 $ry1 $ring_diff_um] $ys $riser_um $riser_min_um

    foreach p $ports {
        lassign [dict get $exits $p] r side
        set y [lindex $row_track_y $r [dict get [lindex $row_tracks $r] $p]]
        label_port $p metal3 $side [expr {$side eq "w" ? $edge_w : $edge_e}] $y $track_um $track_um
    }
    set bbox [list $edge_w [expr {$ry0 - $psd_over_ring_um}] $edge_e [expr {$ry1 + $psd_over_ring_um}]]
    towcap_layout::write_cell $cell $bbox $sizes_file $mag_dir $gds_dir
    puts "$cell.devices = [llength $order]"
    puts "$cell.pcells = [dict size $pcells]"
    puts "$cell.rows = [llength $rows]"
    puts "$cell.tracks = [lmap t $row_track_y { llength $t }]"
    puts "$cell.spines = [dict size $spines]"
    if {[llength $pair_names]} {
        puts "$cell.pair = $pair_names"
        puts "$cell.pair_units = [lsort -unique [dict values $pair_units]]"
    }
}
