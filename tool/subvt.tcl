# Subthreshold drain current of the kit's MOS devices:
#   I = I0 * W/L * exp((Vgs - Vth) / (n Vt)) * (1 - exp(-Vds / Vt))
# with I0, Vth and n fitted per corner and temperature (tool/fit.tcl) at the
# finger used. Voltages are magnitudes (source-referred for PMOS). There is
# no body term: a nonzero Vsb is an error (design review R5), so every device
# sized here keeps its bulk on its own source. A finger outside the kit's
# model range is an error naming the instance (design review R3).
# The hv devices are also the rectifier's switches: their fit carries the
# on-resistance of one finger in deep triode (ron_ohm, at the gate drive
# and Vds of tool/fit.tcl's switch_bias), and nf fingers give ron_ohm / nf.

namespace eval ::towcap::subvt {
    # The kit's valid finger ranges in um, from the headers of cornerMOSlv.lib
    # and cornerMOShv.lib: {w_min w_max l_min l_max}.
    variable ranges {
        sg13_lv_pmos {0.15 10 0.13 10}
        sg13_lv_nmos {0.15 10 0.13 10}
        sg13_hv_pmos {0.30 10 0.40 10}
        sg13_hv_nmos {0.30 10 0.45 10}
    }
    variable fields {temp_c i0_a vth_v n resid_pct}
    # Devices whose fit must carry ron_ohm at every corner.
    variable switch_devices {sg13_hv_nmos sg13_hv_pmos}
    variable boltzmann_over_q 8.617333262e-5
}

proc ::towcap::subvt::thermal_voltage {temp_c} {
    variable boltzmann_over_q
    return [expr {$boltzmann_over_q * ($temp_c + 273.15)}]
}

proc ::towcap::subvt::known_device {device} {
    variable ranges
    if {![dict exists $ranges $device]} {
        error "unknown device '$device': the tool knows [dict keys $ranges]"
    }
}

# One finger of width W_UM and length L_UM must lie in the kit's model range.
proc ::towcap::subvt::check_finger {device instance w_um l_um} {
    variable ranges
    known_device $device
    foreach v [list $w_um $l_um] {
        if {![string is double -strict $v]} {
            error "instance $instance: finger size '$v' is not a number"
        }
    }
    lassign [dict get $ranges $device] wmin wmax lmin lmax
    # Sizes sit on the 5 nm grid; compare in nm so that 0.15 is inside.
    set w_nm [expr {round($w_um * 1000.0)}]
    set l_nm [expr {round($l_um * 1000.0)}]
    if {$w_nm < round($wmin * 1000) || $w_nm > round($wmax * 1000)} {
        error "instance $instance: finger width $w_um um of $device is outside the kit's range $wmin to $wmax um"
    }
    if {$l_nm < round($lmin * 1000) || $l_nm > round($lmax * 1000)} {
        error "instance $instance: length $l_um um of $device is outside the kit's range $lmin to $lmax um"
    }
}

# Whether DEVICE is fitted as a switch too (its fit carries ron_ohm).
proc ::towcap::subvt::is_switch {device} {
    variable switch_devices
    known_device $device
    return [expr {$device in $switch_devices}]
}

# The key of one fitted finger in the fit file: width x length in um.
proc ::towcap::subvt::finger_key {w_um l_um} {
    return [format %.3fx%.3f $w_um $l_um]
}

# Reads a fit file (written by tool/fit.tcl) in a safe interpreter and checks
# it: every corner named in CORNERS, every field a number in a sane range.
# Returns the dict device -> finger key -> {w_um l_um corners {name {fields}}}.
proc ::towcap::subvt::load {path corners} {
    set fit [::towcap::spice::generated_data $path fit "fit file"]
    if {[catch {dict size $fit}] || [dict size $fit] == 0} {
        error "fit file $path is garbled: 'fit' is not a dict of devices"
    }
    dict for {device fingers} $fit {
        known_device $device
        if {[catch {dict size $fingers}] || [dict size $fingers] == 0} {
            error "fit file $path: device $device holds no fitted finger"
        }
        dict for {key entry} $fingers {
            CheckEntry $path $device $key $entry $corners
        }
    }
    return $fit
}

proc ::towcap::subvt::CheckEntry {path device key entry corners} {
    variable fields
    foreach k {w_um l_um corners} {
        if {[catch {dict get $entry $k}]} {
            error "fit file $path: $device finger $key has no '$k'"
        }
    }
    set w [dict get $entry w_um]
    set l [dict get $entry l_um]
    check_finger $device "fit of $device" $w $l
    if {[finger_key $w $l] ne $key} {
        error "fit file $path: $device finger $key holds sizes $w/$l um"
    }
    foreach name [dict keys $corners] {
        if {![dict exists [dict get $entry corners] $name]} {
            error "fit file $path: device $device finger $key has no fit at corner $name"
        }
        set c [dict get $entry corners $name]
        foreach f $fields {
            if {[catch {dict get $c $f} v] || ![string is double -strict $v]} {
                error "fit file $path: $device $key at $name has no number for '$f'"
            }
        }
        if {[dict get $c i0_a] <= 0} {
            error "fit file $path: $device $key at $name has I0 [dict get $c i0_a] A, not positive"
        }
        set n [dict get $c n]
        if {$n < 1.0 || $n > 3.0} {
            error "fit file $path: $device $key at $name has slope factor $n, outside 1 to 3"
        }
        set t [dict get $corners $name temp_c]
        if {abs([dict get $c temp_c] - $t) > 1e-6} {
            error "fit file $path: $device $key at $name was fitted at [dict get $c temp_c] C, the corner is at $t C"
        }
        CheckRon $path $device $key $name $c
    }
}

# A switch device's corner entry must hold a positive on-resistance; any
# other device's may hold one, which is then checked the same way.
proc ::towcap::subvt::CheckRon {path device key name c} {
    if {![dict exists $c ron_ohm]} {
        if {[is_switch $device]} {
            error "fit file $path: $device $key at $name has no on-resistance 'ron_ohm'"
        }
        return
    }
    set r [dict get $c ron_ohm]
    if {![string is double -strict $r] || [string match -nocase *nan* $r] || [string match -nocase *inf* $r]} {
        error "fit file $path: $device $key at $name has no number for 'ron_ohm' ('$r')"
    }
    if {$r <= 0} {
        error "fit file $path: $device $key at $name has on-resistance $r ohm, not positive"
    }
}

# The fitted fingers of DEVICE as a list of {w_um l_um} pairs.
proc ::towcap::subvt::fingers {fit device} {
    known_device $device
    if {![dict exists $fit $device]} {
        error "the fit holds no device $device"
    }
    set out [list]
    dict for {key entry} [dict get $fit $device] {
        lappend out [list [dict get $entry w_um] [dict get $entry l_um]]
    }
    return $out
}

# The fitted parameters of DEVICE at CORNER; the finger must be a fitted one
# (the fit holds at the finger width used, design review R3).
proc ::towcap::subvt::params {fit device corner w_um l_um} {
    known_device $device
    if {![dict exists $fit $device]} {
        error "the fit holds no device $device"
    }
    set key [finger_key $w_um $l_um]
    if {![dict exists $fit $device $key]} {
        error "$device was not fitted at a $w_um/$l_um um finger (fitted: [dict keys [dict get $fit $device]]): refit at the finger used"
    }
    set entry [dict get $fit $device $key]
    if {![dict exists $entry corners $corner]} {
        error "the fit of $device has no corner $corner"
    }
    return [dict get $entry corners $corner]
}

# Drain current in A of NF fingers of W_UM/L_UM at the given magnitudes.
proc ::towcap::subvt::current {fit device corner w_um l_um nf vgs vds vsb} {
    if {abs($vsb) > 1e-12} {
        error "$device at $corner: Vsb = $vsb V, but the subthreshold model has no body term; tie the bulk to the source"
    }
    check_finger $device "$device finger" $w_um $l_um
    set p [params $fit $device $corner $w_um $l_um]
    set vt [thermal_voltage [dict get $p temp_c]]
    set n [dict get $p n]
    return [expr {[dict get $p i0_a] * $nf * double($w_um) / $l_um
                  * exp(($vgs - [dict get $p vth_v]) / ($n * $vt))
                  * (1.0 - exp(-$vds / $vt))}]
}

# On-resistance in ohm of NF fingers of W_UM/L_UM in deep triode, at the
# fit's switch bias: the fingers conduct in parallel.
proc ::towcap::subvt::on_resistance {fit device corner w_um l_um nf} {
    check_finger $device "$device finger" $w_um $l_um
    if {![string is integer -strict $nf] || $nf < 1} {
        error "$device at $corner: finger count '$nf' is not a whole number of one or more"
    }
    set p [params $fit $device $corner $w_um $l_um]
    if {![dict exists $p ron_ohm]} {
        error "the fit of $device [finger_key $w_um $l_um] at $corner holds no on-resistance: refit (tclsh tool/towcap.tcl fit)"
    }
    return [expr {double([dict get $p ron_ohm]) / $nf}]
}

# Vgs in V of a diode-connected device (Vds = Vgs) carrying CURRENT_A: the
# current rises monotonically with Vgs, so bisection between 0 and 1 V.
proc ::towcap::subvt::diode_vgs {fit device corner w_um l_um nf current_a} {
    if {$current_a <= 0} {
        error "diode current $current_a A of $device is not positive"
    }
    set lo 0.0
    set hi 1.0
    if {[current $fit $device $corner $w_um $l_um $nf $hi $hi 0] < $current_a} {
        error "$device at $corner cannot carry $current_a A below 1 V in subthreshold"
    }
    for {set i 0} {$i < 80} {incr i} {
        set mid [expr {0.5 * ($lo + $hi)}]
        if {[current $fit $device $corner $w_um $l_um $nf $mid $mid 0] < $current_a} {
            set lo $mid
        } else {
            set hi $mid
        }
    }
    return [expr {0.5 * ($lo + $hi)}]
}
