# tc_creg: layout generator for CREG, cap_cmim units over hv MOS capacitors

source [file join [file dirname [file normalize [info script]]] lib.tcl]

namespace eval tc_creg {
    namespace import ::towcap_layout::*
    variable cell tc_creg

    # IHP SG13G2 rules that set the unit (Magic's tech names them)
    variable mim_space_um 0.60    ;# MIM.b
    variable via4_to_mim_um 0.81  ;# MIM.i
    variable m5_wide_space_um 0.60 ;# M5.f
    variable active_space_um 0.21 ;# Act.b
    variable fet_to_tap_um 0.43   ;# pSD.j1 + pSD.c1
    variable poly_to_active_um 0.07 ;# Gat.d
    variable m1_space_um 0.18     ;# M1.b
    variable tap_um 0.30          ;# Cnt.a 0.16 and Cnt.c 0.07 either side
    # The ring's diffusion is wider than a tap's: where it runs alone, past
    # a short top row, its ThickGateOx is its own, which Magic grows 0.27 um
    # each side of the diffusion, and must be 0.86 um wide (TGO.f). Its
    # Metal1 stays a tap's: wider than 0.3 um it would need 0.22 um (M1.e)
    # to the last row's gate strip.
    variable ring_um 0.36
    variable tgo_over_ring_um 0.27 ;# the cell's edge takes that ThickGateOx in
    variable tap_cont_um 0.16
    variable contact_space_um 0.18 ;# Cnt.b
    variable m2_strap_um 0.30
    variable m6_width_um 1.64     ;# TM1.a
    variable margin_um 0.05       ;# past a rule where Magic cuts or rounds

    # The kit's ranges: cap_cmim's PCell and sg13_hv_nmos a finger
    variable cap_min_um 2.0
    variable cap_max_um 30.0
    variable w_min_um 0.30
    variable w_max_um 10.0
    variable l_min_um 0.45
    variable l_max_um 10.0

    # Where the MOS PCell is drawn and measured before it is placed
    variable stage_x_um -2000.0
}

# --- the sizes --------------------------------------------------------------

# The tc_creg record: the MIM's units over the MOS capacitor's fingers,
# finger_rows x finger_columns of them under each unit, the gate on the
# MIM's top plate and the rest of the MOS on its bottom plate.
proc tc_creg::read_sizes {path} {
    variable cell
    variable cap_min_um
    variable cap_max_um
    variable w_min_um
    variable w_max_um
    variable l_min_um
    variable l_max_um
    set rec [towcap_layout::read_sizes $path $cell {dev order finger_rows finger_columns}]
    set devs [dict get $rec dev]
    set mim ""
    set mos ""
    foreach name [dict get $rec order] {
        if {[catch {dict get $devs $name kind} kind]} {
            error "device $name of $cell in $path has no record with a kind"
        }
        switch -- $kind {
            cap { set mim $name }
            mos { set mos $name }
            default { error "device $name of $cell in $path is of kind '$kind'; the cell holds one cap and one mos" }
        }
    }
    if {$mim eq "" || $mos eq "" || [llength [dict get $rec order]] != 2} {
        error "the order of $cell in $path is '[dict get $rec order]'; the cell holds one cap and one mos"
    }
    set c [dict get $devs $mim]
    set m [dict get $devs $mos]
    foreach key {p m w_um l_um units} {
        if {![dict exists $c $key]} { error "device $mim of $cell in $path gives no $key" }
    }
    foreach key {device d g s b w_um l_um ng} {
        if {![dict exists $m $key]} { error "device $mos of $cell in $path gives no $key" }
    }
    if {[dict get $m device] ne "sg13_hv_nmos"} {
        error "device $mos of $cell in $path is a '[dict get $m device]'; the generator draws sg13_hv_nmos"
    }
    set top [dict get $c p]
    set bottom [dict get $c m]
    if {$top eq $bottom || [dict get $m g] ne $top \
            || [lsort -unique [list [dict get $m d] [dict get $m s] [dict get $m b]]] ne $bottom} {
        error "device $mos of $cell in $path must have its gate on $top and drain, source and body on $bottom"
    }
    foreach key {w_um l_um} {
        towcap_layout::check_length $path $cell "$mim $key" [dict get $c $key] cap_cmim $cap_min_um $cap_max_um
    }
    towcap_layout::check_length $path $cell "$mos w_um" [dict get $m w_um] sg13_hv_nmos $w_min_um $w_max_um
    towcap_layout::check_length $path $cell "$mos l_um" [dict get $m l_um] sg13_hv_nmos $l_min_um $l_max_um
    set units [dict get $c units]
    towcap_layout::check_whole $path $cell "$mim units" $units "MIM units" 1
    foreach key {finger_rows finger_columns} {
        towcap_layout::check_whole $path $cell $key [dict get $rec $key] fingers 1
    }
    set per_unit [expr {[dict get $rec finger_rows] * [dict get $rec finger_columns]}]
    if {[dict get $m ng] != $units * $per_unit} {
        error "device $mos of $cell in $path has [dict get $m ng] fingers; $units units of $per_unit make [expr {$units * $per_unit}]"
    }
    return [dict create top $top bottom $bottom units $units mim_name $mim mos_name $mos \
        mim_w_um [snap [dict get $c w_um]] mim_l_um [snap [dict get $c l_um]] \
        w_um [snap [dict get $m w_um]] l_um [snap [dict get $m l_um]] \
        rows [dict get $rec finger_rows] columns [dict get $rec finger_columns]]
}

# --- the finger ---------------------------------------------------------------

# BOX (x0 y0 x1 y1, or a point) moved by -X, -Y, on the grid.
proc tc_creg::Shift {box x y} {
    set out {}
    foreach {a b} $box { lappend out [snap [expr {$a - $x}]] [snap [expr {$b - $y}]] }
    return $out
}

# One finger of the kit's generator: no vias on its stripes, whose Metal1
# reaches the tap below; one gate contact row, on top, for the gate strip.
# Measured at the stage and named tc_creg_finger. Boxes relative to the
# diffusion's lower left: ref (the instance's lower left), poly, the gate
# row's Metal1 and the two stripes' Metal1.
proc tc_creg::stage_finger {sizes} {
    variable stage_x_um
    set params [list w [dict get $sizes w_um] l [dict get $sizes l_um] nf 1 m 1 guard 0 \
        topc 1 botc 0 conn_gates 1 ccols 1 viasrc 0 viadrn 0 viagate 0 doports 0 full_metal 1]
    lassign [towcap_layout::stage_pcell sg13_hv_nmos $params $stage_x_um stage_finger] inst made
    lassign [towcap_layout::inst_box $inst] rx0 ry0 rx1 ry1
    set w0 [expr {$rx0 - 1}]
    set w1 [expr {$rx1 + 1}]
    set h0 [expr {$ry0 - 1}]
    set h1 [expr {$ry1 + 1}]
    lassign [measure hvndiff $w0 $h0 $w1 $h1 "diffusion of the finger"] dx0 dy0 dx1 dy1
    set poly [measure poly $w0 $h0 $w1 $h1 "poly of the finger"]
    set gate [measure m1 $w0 [expr {$dy1 + 0.01}] $w1 $h1 "Metal1 of the gate row"]
    set ym [expr {($dy0 + $dy1) / 2.0}]
    lassign [measure m1 [expr {$dx0 - 0.1}] $ym [expr {$dx0 + 0.3}] [expr {$ym + 0.01}] \
        "Metal1 of the west stripe"] sw0 - sw1 -
    lassign [measure m1 [expr {$dx1 - 0.3}] $ym [expr {$dx1 + 0.1}] [expr {$ym + 0.01}] \
        "Metal1 of the east stripe"] se0 - se1 -
    lassign [measure m1 $sw0 $h0 $sw1 [expr {[lindex $gate 1] - 0.01}] "Metal1 of the west stripe"] - sy0 - sy1
    towcap_layout::drop_staged $inst
    return [dict create cell [towcap_layout::own_pcell $made tc_creg_finger] \
        diff_w_um [snap [expr {$dx1 - $dx0}]] diff_h_um [snap [expr {$dy1 - $dy0}]] \
        ref [Shift [list $rx0 $ry0] $dx0 $dy0] poly [Shift $poly $dx0 $dy0] gate [Shift $gate $dx0 $dy0] \
        stripes [list [Shift [list $sw0 $sy0 $sw1 $sy1] $dx0 $dy0] [Shift [list $se0 $sy0 $se1 $sy1] $dx0 $dy0]]]
}

# The rows of a unit: each a tap, the fet_to_tap_um clearance, the
# diffusion and, above it, room for the gate row and the next tap. Returns
# the finger pitches and the diffusion's place in its slot, or an error
# naming the finger that does not fit.
proc tc_creg::finger_frame {finger sizes pitch_um} {
    variable active_space_um
    variable fet_to_tap_um
    variable poly_to_active_um
    variable m1_space_um
    variable tap_um
    set px [snap [expr {$pitch_um / [dict get $sizes columns]}]]
    set py [snap [expr {$pitch_um / [dict get $sizes rows]}]]
    set h [dict get $finger diff_h_um]
    set over [expr {max($fet_to_tap_um, [lindex [dict get $finger poly] 3] - $h + $poly_to_active_um, \
        [lindex [dict get $finger gate] 3] - $h + $m1_space_um)}]
    set need_y [expr {$tap_um + $fet_to_tap_um + $h + $over}]
    set need_x [expr {[dict get $finger diff_w_um] + $active_space_um}]
    if {$need_x > $px + 1e-6 || $need_y > $py + 1e-6} {
        error [format "a %s x %s um finger takes %.3f x %.3f um; %d x %d of them under a %.3f um unit leave %.3f x %.3f um each" \
            [dict get $sizes w_um] [dict get $sizes l_um] $need_x $need_y \
            [dict get $sizes columns] [dict get $sizes rows] $pitch_um $px $py]
    }
    return [dict create px $px py $py rows [dict get $sizes rows] columns [dict get $sizes columns] \
        dx [snap [expr {($px - [dict get $finger diff_w_um]) / 2.0}]] dy [expr {$tap_um + $fet_to_tap_um}]]
}

# --- the array ----------------------------------------------------------------

# Places the fingers of every unit, in the frame whose unit cell (row r,
# column c) has its lower left at (u0 + c p, u0 + r p), and joins each
# finger's stripes to the tap below. Returns the gate strips by finger row:
# {y0 x0 x_diff y1}, the strip's Metal1 from x0 and x_diff the east end of
# the row's last diffusion.
proc tc_creg::draw_fingers {finger frame gr pitch_um u0} {
    variable tap_um
    set px [dict get $frame px]
    set py [dict get $frame py]
    set fx [dict get $frame dx]
    set fy [dict get $frame dy]
    lassign [dict get $finger ref] refx refy
    lassign [dict get $finger gate] gx0 gy0 - gy1
    set nrows_f [dict get $frame rows]
    set ncols_f [dict get $frame columns]
    set strips [dict create]
    set i 0
    set r 0
    foreach k [dict get $gr per_row] {
        for {set c 0} {$c < $k} {incr c} {
            for {set a 0} {$a < $nrows_f} {incr a} {
                set row [expr {$r * $nrows_f + $a}]
                set y [expr {$u0 + $row * $py + $fy}]
                for {set b 0} {$b < $ncols_f} {incr b} {
                    set x [expr {$u0 + $c * $pitch_um + $b * $px + $fx}]
                    towcap_layout::place_cell [dict get $finger cell] F${i}_[expr {$a * $ncols_f + $b}] \
                        [snap [expr {$x + $refx}]] [snap [expr {$y + $refy}]]
                    foreach s [dict get $finger stripes] {
                        lassign $s sx0 sy0 sx1 -
                        paint_um m1 [expr {$x + $sx0}] [expr {$y - $fy + $tap_um / 2.0}] \
                            [expr {$x + $sx1}] [expr {$y + $sy0 + 0.01}]
                    }
                    set x0 [expr {[dict exists $strips $row] ? [lindex [dict get $strips $row] 1] : $x + $gx0}]
                    dict set strips $row [list [expr {$y + $gy0}] $x0 \
                        [expr {$x + [dict get $finger diff_w_um]}] [expr {$y + $gy1}]]
                }
            }
            incr i
        }
        incr r
    }
    return $strips
}

# Each gate strip's Metal1 along its row to a via1 east of the row's last
# finger, a stripe's Metal1 clear of it, the pad's top on the strip's top.
# Returns the strips with the pad's centre appended: {y0 x0 x_diff y1 x y}.
proc tc_creg::gate_pads {strips} {
    variable m1_space_um
    set pad [via_pad_um via1]
    dict for {row s} $strips {
        lassign $s gy0 x0 x_diff gy1
        set xp [expr {$x_diff + $m1_space_um + $pad / 2.0}]
        set yp [expr {$gy1 - $pad / 2.0}]
        paint_um m1 $x0 $gy0 [expr {$xp + $pad / 2.0}] $gy1
        via1_at $xp $yp
        dict set strips $row [list {*}$s $xp $yp]
    }
    return $strips
}

# The p+ ring on VSS round every finger, its south side the first row's
# tap and its north side the tap over the last row, and a tap under each
# row between. Returns the ring's outer box.
proc tc_creg::draw_taps {strips frame u0} {
    variable active_space_um
    variable m1_space_um
    variable tap_um
    variable ring_um
    variable tap_cont_um
    variable contact_space_um
    variable margin_um
    set py [dict get $frame py]
    set nrows_f [dict size $strips]
    set pad [via_pad_um via1]
    set x_in0 [snap [expr {$u0 + [dict get $frame dx] - $active_space_um}]]
    set x_in1 [snap_up [expr {[tcl::mathfunc::max {*}[lmap s [dict values $strips] { lindex $s 4 }]] \
        + $pad / 2.0 + $m1_space_um}]]
    set ring [towcap_layout::draw_tap_ring $x_in0 [expr {$u0 + $tap_um}] $x_in1 [expr {$u0 + $nrows_f * $py}] \
        hvpsd hvpsc $ring_um $tap_cont_um $tap_um]

    # A tap between two short rows ends with their last diffusion, so that
    # it never runs alone (TGO.f); its contacts stop short of its ends and
    # of the ring's, since Magic cuts each strip apart (Cnt.b)
    set x_full [tcl::mathfunc::max {*}[lmap s [dict values $strips] { lindex $s 2 }]]
    set cont_gap [expr {$contact_space_um - ($ring_um - $tap_cont_um) / 2.0 + $margin_um}]
    set cont_end [expr {($tap_um - $tap_cont_um) / 2.0 + $margin_um}]
    for {set k 1} {$k < $nrows_f} {incr k} {
        set y [expr {$u0 + $k * $py}]
        set x_end [expr {max([lindex [dict get $strips [expr {$k - 1}]] 2], [lindex [dict get $strips $k] 2])}]
        set x_cont [expr {$x_end - $cont_end}]
        set x_m1 $x_end
        if {$x_end >= $x_full - 1e-6} {
            set x_end $x_in1
            set x_cont [expr {$x_in1 - $cont_gap}]
            set x_m1 [expr {$x_in1 + $ring_um / 2.0}]
        }
        paint_um hvpsd $x_in0 $y $x_end [expr {$y + $tap_um}]
        paint_um m1 [expr {$x_in0 - $ring_um / 2.0}] $y $x_m1 [expr {$y + $tap_um}]
        set yc [expr {$y + $tap_um / 2.0}]
        paint_um hvpsc [expr {$x_in0 + $cont_gap}] [expr {$yc - $tap_cont_um / 2.0}] \
            $x_cont [expr {$yc + $tap_cont_um / 2.0}]
    }
    return $ring
}

# The ring to the Metal5 plates (VSS) by stacks west and south of the
# array, one a unit row and one a unit column, each Via4 clear of the MIMs
# (MIM.i). Returns the first west stack's centre.
proc tc_creg::draw_vss {unit ring gr pitch_um u0} {
    variable via4_to_mim_um
    variable ring_um
    variable margin_um
    lassign $ring rx0 ry0 - -
    lassign [dict get $unit mim] mx0 my0 - -
    lassign [dict get $unit m5] bx0 by0 - -
    set reach [expr {$via4_to_mim_um + [via_box_um via4] / 2.0 + $margin_um}]
    set x_w [snap [expr {$mx0 - $reach}]]
    set y_s [snap [expr {$my0 - $reach}]]
    set h [expr {[via_pad_um via1] / 2.0}]
    set ys [lmap r [lsearch -all [dict get $gr per_row] *] { snap [expr {$u0 + ($r + 0.5) * $pitch_um}] }]
    set xs {}
    for {set c 0} {$c < [dict get $gr ncols]} {incr c} {
        lappend xs [snap [expr {$u0 + ($c + 0.5) * $pitch_um}]]
    }
    foreach y $ys {
        towcap_layout::via_stack m1 m5 $x_w $y
        paint_um m1 [expr {$x_w - $h}] [expr {$y - $h}] [expr {$rx0 + $ring_um}] [expr {$y + $h}]
    }
    foreach x $xs {
        towcap_layout::via_stack m1 m5 $x $y_s
        paint_um m1 [expr {$x - $h}] [expr {$y_s - $h}] [expr {$x + $h}] [expr {$ry0 + $ring_um}]
    }
    paint_um m5 [expr {$x_w - $h}] [expr {[lindex $ys 0] - $h}] [expr {$bx0 + $h}] [expr {[lindex $ys end] + $h}]
    paint_um m5 [expr {[lindex $xs 0] - $h}] [expr {$y_s - $h}] [expr {[lindex $xs end] + $h}] [expr {$by0 + $h}]
    return [list $x_w [lindex $ys 0]]
}

# The gate strips (VREG) on Metal2 east to a spine outside the ring, and
# from the spine up to the TopMetal1 plates in each full unit row, each
# stack's Metal5 clear of the plates' Metal5 (M5.f). Returns the first
# stack's centre.
proc tc_creg::draw_vreg {unit strips ring gr pitch_um u0} {
    variable m5_wide_space_um
    variable m2_strap_um
    variable m6_width_um
    set ncols [dict get $gr ncols]
    lassign $ring - - rx1 -
    lassign [towcap_layout::mim_unit_box $unit m5 0 [expr {$ncols - 1}] $pitch_um $pitch_um] - - m5_east -
    set x_spine [snap_up [expr {max($rx1 + $m2_strap_um, \
        $m5_east + $m5_wide_space_um + [via_pad_um via5] / 2.0)}]]
    set hp [expr {[via_pad_um via1] / 2.0}]
    set hs [expr {$m2_strap_um / 2.0}]
    set ys {}
    dict for {row s} $strips {
        lassign $s - - - - xp yp
        paint_um m2 [expr {$xp - $hp}] [expr {$yp - $hs}] [expr {$x_spine + $hs}] [expr {$yp + $hs}]
        lappend ys $yp
    }
    set ys [lsort -real $ys]
    paint_um m2 [expr {$x_spine - $hs}] [expr {[lindex $ys 0] - $hs}] [expr {$x_spine + $hs}] [expr {[lindex $ys end] + $hs}]
    set stacks {}
    set r 0
    foreach k [dict get $gr per_row] {
        if {$k == $ncols} {
            set y [snap [expr {$u0 + ($r + 0.5) * $pitch_um}]]
            towcap_layout::via_stack m2 m6 $x_spine $y
            lassign [towcap_layout::mim_unit_box $unit tm1 $r [expr {$ncols - 1}] $pitch_um $pitch_um] - - tx1 -
            paint_um m6 [expr {$tx1 - $m6_width_um}] [expr {$y - $m6_width_um / 2.0}] \
                $x_spine [expr {$y + $m6_width_um / 2.0}]
            lappend stacks $y
        }
        incr r
    }
    return [list $x_spine [lindex $stacks 0]]
}

# The cell's box: what Magic drew, and the ThickGateOx that its GDS grows
# round the ring.
proc tc_creg::edges {ring} {
    variable tgo_over_ring_um
    select top cell
    set saved [units]
    units microns
    lassign [lmap v [box values] {snap $v}] ex0 ey0 ex1 ey1
    units {*}$saved
    select clear
    lassign $ring rx0 ry0 rx1 ry1
    return [list [expr {min($ex0, $rx0 - $tgo_over_ring_um)}] [expr {min($ey0, $ry0 - $tgo_over_ring_um)}] \
        [expr {max($ex1, $rx1 + $tgo_over_ring_um)}] [expr {max($ey1, $ry1 + $tgo_over_ring_um)}]]
}

# A port on Metal3 from the stack at (x, y) to the cell's edge on SIDE.
proc tc_creg::port {name side edge_um x_um y_um} {
    set w [expr {ceil(sqrt([dict get $::towcap_layout::min_area_um2 m3]) / 0.01 - 1e-6) * 0.01}]
    paint_um m3 $edge_um [expr {$y_um - $w / 2.0}] $x_um [expr {$y_um + $w / 2.0}]
    label_port $name metal3 $side $edge_um $y_um $w $w
}

# --- the cell -------------------------------------------------------------------

proc tc_creg::generate {sizes_file build} {
    variable cell
    variable mim_space_um
    # A run that fails leaves no earlier layout behind to be judged.
    lassign [towcap_layout::start_cell $build $cell [list ${cell}_*.mag]] mag_dir gds_dir
    set sizes [read_sizes $sizes_file]
    set units [dict get $sizes units]
    load $cell -silent

    # The MIM units, the first unit's Metal5 plate at the origin
    set unit [towcap_layout::draw_mim_unit [dict get $sizes mim_w_um] [dict get $sizes mim_l_um] U0]
    dict set unit cell [towcap_layout::own_pcell [dict get $unit cell] ${cell}_mim]
    lassign [dict get $unit mim] mx0 my0 mx1 my1
    if {abs(($mx1 - $mx0) - ($my1 - $my0)) > 1e-6} {
        error "the MIM unit is [dict get $sizes mim_w_um] x [dict get $sizes mim_l_um] um; the fingers' rows and columns need a square one"
    }
    set p [snap [expr {$mx1 - $mx0 + $mim_space_um}]]
    set u0 [snap [expr {$mx0 - $mim_space_um / 2.0}]]
    set gr [towcap_layout::array_grid $units $p $p]
    towcap_layout::place_mim_units $unit $gr $p $p U
    towcap_layout::join_mim_plates m6 tm1 tm1 $unit $gr $p $p
    towcap_layout::join_mim_plates m5 m5 mim $unit $gr $p $p

    # The fingers under each unit, the taps and the ring
    set finger [stage_finger $sizes]
    set frame [finger_frame $finger $sizes $p]
    set strips [gate_pads [draw_fingers $finger $frame $gr $p $u0]]
    set ring [draw_taps $strips $frame $u0]

    # The plates to the ring and to the gates, and the ports
    lassign [draw_vss $unit $ring $gr $p $u0] x_vss y_vss
    lassign [draw_vreg $unit $strips $ring $gr $p $u0] x_vreg y_vreg
    lassign [edges $ring] ex0 ey0 ex1 ey1
    # Ports in the symbol's order, top plate first: tc_ldo joins a
    # sub-cell's ports to its nets by that order
    port [dict get $sizes top] e $ex1 $x_vreg $y_vreg
    port [dict get $sizes bottom] w $ex0 $x_vss $y_vss

    towcap_layout::write_cell $cell [list $ex0 $ey0 $ex1 $ey1] $sizes_file $mag_dir $gds_dir
    set fingers [expr {$units * [dict get $sizes rows] * [dict get $sizes columns]}]
    puts "$cell.units = $units"
    puts "$cell.columns = [dict get $gr ncols]"
    puts "$cell.rows = [dict get $gr nrows]"
    puts "$cell.fingers = $fingers"
    puts [format "$cell.mim_area_um2 = %.1f" [expr {$units * ($mx1 - $mx0) * ($my1 - $my0)}]]
    puts [format "$cell.gate_area_um2 = %.1f" [expr {$fingers * [dict get $sizes w_um] * [dict get $sizes l_um]}]]
}

towcap_layout::run tc_creg tc_creg::generate
quit -noprompt
