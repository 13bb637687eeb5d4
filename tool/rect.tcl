# The rectifier and Cin (architecture section 3, step 1; design review R1,
# R15, R19). The rectifier is the brief's: cross-coupled sg13_hv_nmos on the
# low side, cross-coupled sg13_hv_pmos on the high side, each high-side
# n-well driven by a body-bias pair (two small PMOS selecting the higher of
# VDC and the side's input node). Behind a series Cin that bridge conducts
# backwards after each peak (R1), so the study compares four variants:
#   a  the plain bridge;
#   b  a series PMOS switch on each high side, gated by a common-gate
#      comparator of the side's input against VDC (after *A single-stage
#      direct-conversion AC-DC converter for inductively powered
#      application*, Section III: active diodes with comparators);
#   c  one diode-connected sg13_hv_pmos in series after both high-side
#      switches, its n-well driven by a body-bias pair of its own;
#   d  the kit's Schottky (schottky_nbl1) in that place, for the study only:
#      signoff's layout checks need a netlist of the project's own for it.
# Nets: RIN is Cin's bottom plate (one input), ACM the source's other
# terminal (the other input); H, H1, H2 the high side's inner nodes; W1, W2,
# WD the switched n-wells.

namespace eval ::towcap::rect {
    variable variants {a b c d}
    # Device groups of the rectifier and their fingers. w_um is one
    # finger's width; the subcircuit takes ng fingers as w = ng * w_um.
    # The switches take the kit's shortest length; the comparator's
    # devices are long enough to keep its nA-to-uA nodes slow but matched.
    variable groups {
        mn  {device sg13_hv_nmos w_um 5.0 l_um 0.45 ng 4}
        mp  {device sg13_hv_pmos w_um 5.0 l_um 0.40 ng 8}
        mb  {device sg13_hv_pmos w_um 1.0 l_um 0.40 ng 1}
        md  {device sg13_hv_pmos w_um 5.0 l_um 0.40 ng 8}
        ms  {device sg13_hv_pmos w_um 5.0 l_um 0.40 ng 8}
        mc  {device sg13_hv_pmos w_um 1.0 l_um 1.0 ng 1}
        mip {device sg13_hv_pmos w_um 1.0 l_um 0.40 ng 1}
        min {device sg13_hv_nmos w_um 1.0 l_um 0.45 ng 1}
        mk  {device sg13_hv_nmos w_um 1.0 l_um 2.0 ng 1}
    }
    # Which groups each variant holds.
    variable variant_groups {
        a {mn mp mb}
        b {mn mp mb ms mc mip min mk}
        c {mn mp mb md}
        d {mn mp mb}
    }
    # Variant d's Schottky: nx x ny units of the kit's cell, each 0.3 x 1 um
    # (the model's default) with 1360 ohm of series resistance, so 16 units
    # give 85 ohm, about 10 mV at the 0.1 mA of a conduction peak.
    variable schottky {w_um 0.3 l_um 1.0 nx 4 ny 4}
    # The comparator's bias: each of its two branches sinks this current
    # (an ideal sink in the study; it is reported as the variant's bias).
    variable comparator_bias_a 0.25e-6
}

# Fingers of the cell's hv devices (the chosen variant's groups), for
# tool/fit.tcl: {device {{w_um l_um} ...}}, each finger once. The study's
# other variants run on the kit's models alone and need no fit.
proc ::towcap::rect::fit_fingers {} {
    variable groups
    variable variant_groups
    variable chosen
    set out [dict create]
    foreach g [dict get $variant_groups $chosen] {
        set d [dict get $groups $g]
        set f [list [dict get $d w_um] [dict get $d l_um]]
        set have [expr {[dict exists $out [dict get $d device]] ? [dict get $out [dict get $d device]] : {}}]
        if {$f ni $have} { dict lappend out [dict get $d device] $f }
    }
    return $out
}

# One MOS line: NAME D G S B of group G (from GROUPS).
proc ::towcap::rect::mos {name d g s b group groups} {
    set p [dict get $groups $group]
    set ng [dict get $p ng]
    set w [expr {[dict get $p w_um] * $ng}]
    return [format "%s %s %s %s %s %s w=%gu l=%gu ng=%d m=1" $name $d $g $s $b \
        [dict get $p device] $w [dict get $p l_um] $ng]
}

# The body-bias pair of well WELL: it selects the higher of node X and
# RAIL (VDC unless given).
proc ::towcap::rect::body_pair {tag well x groups {rail VDC}} {
    return [list \
        [mos XMB${tag}A $well $rail $x $well mb $groups] \
        [mos XMB${tag}B $well $x $rail $well mb $groups]]
}

# The rectifier of VARIANT as a subcircuit rect_VARIANT RIN ACM VDC VSS.
# Variant b's comparator branches each sink a mirrored IBIAS_A.
proc ::towcap::rect::subckt {variant groups {ibias_a 0}} {
    variable variants
    if {$variant ni $variants} {
        error "unknown rectifier variant '$variant'; variants are $variants"
    }
    switch $variant {
        a { set h1 VDC; set h2 VDC }
        b { set h1 H1; set h2 H2 }
        c - d { set h1 H; set h2 H }
    }
    set lines [list ".subckt rect_$variant RIN ACM VDC VSS" \
        [mos XMN1 RIN ACM VSS VSS mn $groups] \
        [mos XMN2 ACM RIN VSS VSS mn $groups] \
        [mos XMP1 $h1 ACM RIN W1 mp $groups] \
        [mos XMP2 $h2 RIN ACM W2 mp $groups]]
    # Each switch's well selects the higher of its two terminals: the input
    # and its drain. With a blocking device after the switches (c, d) the
    # drain is H, one device drop above VDC while the other side conducts:
    # a well held at VDC would then forward-bias the off switch's drain
    # junction every half period (a parallel path round the blocking device
    # in the model, and a substrate PNP in silicon).
    set rail [expr {$variant in {c d} ? "H" : "VDC"}]
    lappend lines {*}[body_pair 1 W1 RIN $groups $rail] {*}[body_pair 2 W2 ACM $groups $rail]
    if {$variant eq "c"} {
        lappend lines [mos XMD VDC VDC H WD md $groups] {*}[body_pair D WD H $groups]
    }
    if {$variant eq "d"} {
        variable schottky
        lappend lines [format "XDS H VDC VSS schottky_nbl1 w=%gu l=%gu Nx=%d Ny=%d" \
            [dict get $schottky w_um] [dict get $schottky l_um] [dict get $schottky nx] [dict get $schottky ny]]
    }
    if {$variant eq "b"} {
        # The sinks mirror a reference of IBIAS_A: an ideal source in the
        # study, standing for a bias cell fed from VDC.
        lappend lines "IREF VSS NB $ibias_a" [mos XMK0 NB NB VSS VSS mk $groups]
        foreach k {1 2} x {RIN ACM} {
            # Common-gate comparator: the diode side sits on VDC, the sense
            # side on the input; Y rises when the input passes VDC, and the
            # inverter then pulls the series switch's gate G down. The
            # inverter runs from VDC: from the switched well it would pull
            # that well down while the body-bias pair leaves it floating.
            lappend lines \
                [mos XMC${k}A X$k X$k VDC W$k mc $groups] \
                [mos XMC${k}B Y$k X$k $x W$k mc $groups] \
                [mos XMK${k}A X$k NB VSS VSS mk $groups] \
                [mos XMK${k}B Y$k NB VSS VSS mk $groups] \
                [mos XMI${k}P G$k Y$k VDC VDC mip $groups] \
                [mos XMI${k}N G$k Y$k VSS VSS min $groups] \
                [mos XMS$k VDC G$k H$k W$k ms $groups]
        }
    }
    lappend lines ".ends rect_$variant"
    return [join $lines \n]
}

# --- the study deck ---------------------------------------------------------

namespace eval ::towcap::rect {
    # The study's setting (architecture section 1): 5 V peak at 1 MHz; VDC
    # held at 1.6 V (the LDO's lowest) and 2.5 V; 30 uA for the efficiency;
    # 100 us transients measured over their last five periods.
    variable setting {
        vp_v 5.0 f_hz 1e6 vdc_low_v 1.6 vdc_high_v 2.5 iload_a 30e-6
        tstop_us 100 window_periods 5 tstep_ns 2 tmax_ns 5
    }
    # Copies of the rectifier in one deck, each from its own source:
    # held at the low and the high VDC, open with CDC and no load, and
    # CDC with the 30 uA sink.
    variable copies {h16 h25 op ld}
    # The ngspice options a study run tries, in order.
    variable option_sets {
        "rshunt=1e12 gmin=1e-15"
        "rshunt=1e12"
        "rshunt=1e12 method=gear"
        "rshunt=1e12 reltol=1e-4"
        "rshunt=1e12 gmin=1e-15 method=gear"
    }
}

# The terminal pairs (d s) of every MOS line of a subcircuit's text, with
# the device's name: {name d s ...}.
proc ::towcap::rect::mos_pairs {text} {
    set out [list]
    foreach line [split $text \n] {
        if {[regexp -nocase {^(XM\S+)\s+(\S+)\s+\S+\s+(\S+)\s+\S+\s+sg13_hv_} $line -> name d s]} {
            lappend out [string tolower $name] [string tolower $d] [string tolower $s]
        }
    }
    return $out
}

# A cap_cmim instance line of UNITS units of W_UM x L_UM.
proc ::towcap::rect::cmim {name plus minus w_um l_um units} {
    return [format "%s %s %s cap_cmim w=%gu l=%gu m=%d" $name $plus $minus $w_um $l_um $units]
}

# The study deck of VARIANT at CORNER (a dict from limits::corners): Cin
# and CDC as cap_cmim arrays {w_um l_um units}.
proc ::towcap::rect::study_deck {variant corner cin cdc {sizes ""} {ibias_a ""} {options ""}} {
    variable setting
    variable copies
    variable comparator_bias_a
    variable groups
    if {$sizes ne ""} { set groups $sizes }
    if {$ibias_a eq ""} { set ibias_a $comparator_bias_a }
    dict with setting {}
    set sub [subckt $variant $groups [expr {$variant eq "b" ? $ibias_a : 0}]]
    set tstop [expr {$tstop_us * 1e-6}]
    set t0 [expr {$tstop - $window_periods / $f_hz}]
    set lines [list "* rectifier study: variant $variant" \
        [::towcap::spice::corner_header $corner] $sub]
    if {$variant eq "d"} {
        # The project takes the kit's diode corner of the MOS process (the
        # kit ties none): tt for sf and fs.
        set p [dict get $corner process]
        lappend lines ".lib cornerDIO.lib dio_[expr {$p in {ss ff} ? $p : "tt"}]"
    }
    foreach c $copies {
        lappend lines "vs_$c acp_$c acm_$c sin(0 $vp_v $f_hz)" \
            [cmim xcin_$c acp_$c rin_$c {*}$cin] \
            "xr_$c rin_$c acm_$c vdc_$c 0 rect_$variant"
        switch $c {
            h16 { lappend lines "vhold_$c vdc_$c 0 $vdc_low_v" }
            h25 { lappend lines "vhold_$c vdc_$c 0 $vdc_high_v" }
            op  { lappend lines [cmim xcdc_$c vdc_$c 0 {*}$cdc] }
            ld  {
                # A sink that needs voltage, as a load does: an ideal DC
                # sink would pull the uncharged CDC below ground at the
                # start and read as tens of volts of stress.
                lappend lines [cmim xcdc_$c vdc_$c 0 {*}$cdc] \
                    "bload_$c vdc_$c 0 i = $iload_a * tanh(max(v(vdc_$c), 0) / 0.1)"
            }
        }
    }
    # A shunt of 1e12 ohm at every node (5 pA at 5 V): the source floats,
    # and while every switch is off its nodes hang on capacitors alone,
    # where ngspice's step control gives up (variant b at 26 us, tt). With
    # it, variant b still stopped at some corners ("timestep too small" at
    # the source's nodes or its gates), each set of options at others: a
    # run that stops is run again with the next set (option_sets), and the
    # record names the set that ran.
    variable option_sets
    if {$options eq ""} { set options [lindex $option_sets 0] }
    lappend lines ".option $options" ".control" "set num_threads=1" \
        [format "tran %gn %gu 0 %gn" $tstep_ns $tstop_us $tmax_ns] \
        [format "meas tran idc_low_a avg i(vhold_h16) from=%g to=%g" $t0 $tstop] \
        [format "meas tran idc_high_a avg i(vhold_h25) from=%g to=%g" $t0 $tstop] \
        [format "meas tran vdc_open_v avg v(vdc_op) from=%g to=%g" $t0 $tstop] \
        [format "meas tran vdc_open_early_v avg v(vdc_op) from=%g to=%g" [expr {$t0 - 10e-6}] [expr {$tstop - 10e-6}]] \
        [format "meas tran vdc_load_v avg v(vdc_ld) from=%g to=%g" $t0 $tstop] \
        [format "meas tran vdc_load_min_v min v(vdc_ld) from=%g to=%g" $t0 $tstop] \
        "let pin_ld = -(v(acp_ld) - v(acm_ld)) * i(vs_ld)" \
        [format "meas tran pin_load_w avg pin_ld from=%g to=%g" $t0 $tstop]
    # meas prints its window beside the value; the figures go out alone.
    foreach m {idc_low_a idc_high_a vdc_open_v vdc_open_early_v vdc_load_v vdc_load_min_v pin_load_w} {
        lappend lines "echo \"$m = \$&$m\""
    }
    set k 0
    foreach c $copies {
        foreach {name d s} [mos_pairs $sub] {
            set nd [expr {$d eq "vss" ? "0" : "v(xr_$c.$d)"}]
            set ns [expr {$s eq "vss" ? "0" : "v(xr_$c.$s)"}]
            foreach {pin node} [list rin rin_$c acm acm_$c vdc vdc_$c] {
                if {$d eq $pin} { set nd "v($node)" }
                if {$s eq $pin} { set ns "v($node)" }
            }
            lappend lines "let vds_$k = vecmax(abs($nd - $ns))" "echo \"vds_${c}_$name = \$&vds_$k\""
            incr k
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# --- Cin at a corner --------------------------------------------------------

# The MIM's area capacitance in F/um2 at the kit's corner CAP (typ, bcs,
# wcs), read from cornerCAP.lib so that a new kit release is followed.
proc ::towcap::rect::mim_carea {cap} {
    set lib cornerCAP.lib
    set text [::towcap::spice::kit_model_text $lib "capacitor corners"]
    if {![regexp -nocase "\\.LIB cap_$cap\\s*\\n\\s*\\.param cap_carea\\s*=\\s*(\[0-9.eE*+-\]+)" $text -> expr_text]} {
        error "the kit's $lib gives no cap_carea for corner cap_$cap"
    }
    if {[catch {expr $expr_text} v] || ![string is double -strict $v]} {
        error "the kit's cap_carea of corner cap_$cap is '$expr_text', not a number"
    }
    return $v
}

# Capacitance in F of UNITS cap_cmim of W_UM x L_UM at corner CAP: the
# model's area term and its fixed 40 aF/um of perimeter (cmim_core).
proc ::towcap::rect::cmim_farad {cap w_um l_um units} {
    set c [expr {[mim_carea $cap] * $w_um * $l_um + 40e-18 * 2.0 * ($w_um + $l_um)}]
    return [expr {$c * $units}]
}

# --- the study --------------------------------------------------------------

namespace eval ::towcap::rect {
    # One Cin and one CDC for every variant: five 30 x 30 um units (6.8 pF
    # at tt) and 74 units (100 pF). CDC is sized from the ripple budget in
    # a later step (architecture section 3, step 6); 100 pF keeps the ripple
    # at 30 uA near 0.15 V p-p.
    variable study_cin {30.0 30.0 5}
    variable study_cdc {30.0 30.0 74}
}

# What a study row ran: the variant's device groups, Cin, CDC and the
# setting, as one string. The sizing refuses a row whose design is not the
# one it would run today, so a stale record never sizes Cin.
proc ::towcap::rect::design_key {variant groups} {
    variable variant_groups
    variable setting
    variable study_cin
    variable study_cdc
    set parts [list]
    foreach g [dict get $variant_groups $variant] {
        set d [dict get $groups $g]
        lappend parts [format "%s %s %g/%g x%d" $g [dict get $d device] [dict get $d w_um] [dict get $d l_um] [dict get $d ng]]
    }
    if {$variant eq "d"} {
        variable schottky
        lappend parts "schottky $schottky"
    }
    lappend parts "cin $study_cin" "cdc $study_cdc"
    dict for {k v} $setting { lappend parts "$k $v" }
    return [join $parts "; "]
}

# The figures a study deck prints.
proc ::towcap::rect::study_expect {variant} {
    variable copies
    variable groups
    set expect {idc_low_a idc_high_a vdc_open_v vdc_open_early_v vdc_load_v vdc_load_min_v pin_load_w}
    set sub [subckt $variant $groups]
    foreach c $copies {
        foreach {name d s} [mos_pairs $sub] { lappend expect vds_${c}_$name }
    }
    return $expect
}

# Derived figures of one study run: currents in uA, the ideal charge
# balance of the corner's Cin, efficiency, hv stress and bias current.
proc ::towcap::rect::study_row {variant corner_name corner f groups} {
    variable setting
    variable study_cin
    variable comparator_bias_a
    dict with setting {}
    set cin_f [cmim_farad [dict get $corner cap] {*}$study_cin]
    set vds_max 0.0
    set vds_at ""
    dict for {k v} $f {
        if {[string match vds_* $k] && $v > $vds_max} { set vds_max $v; set vds_at [string range $k 4 end] }
    }
    set pout [expr {$iload_a * [dict get $f vdc_load_v]}]
    set pin [dict get $f pin_load_w]
    if {$pin <= 0} {
        error "variant $variant at $corner_name: the source gave $pin W at 30 uA, not a positive power"
    }
    set row [dict create variant $variant corner $corner_name cin_pf [expr {$cin_f * 1e12}] \
        design [design_key $variant $groups]]
    foreach {key vdc} [list low $vdc_low_v high $vdc_high_v] {
        set ideal [expr {4.0 * $f_hz * $cin_f * ($vp_v - $vdc)}]
        dict set row idc_${key}_ua [expr {[dict get $f idc_${key}_a] * 1e6}]
        dict set row ideal_${key}_ua [expr {$ideal * 1e6}]
        dict set row ratio_$key [expr {[dict get $f idc_${key}_a] / $ideal}]
    }
    dict set row vdc_open_v [dict get $f vdc_open_v]
    dict set row vdc_open_drift_mv [expr {([dict get $f vdc_open_v] - [dict get $f vdc_open_early_v]) * 1000.0}]
    dict set row vdc_load_v [dict get $f vdc_load_v]
    dict set row vdc_load_min_v [dict get $f vdc_load_min_v]
    dict set row pin_load_uw [expr {$pin * 1e6}]
    dict set row eff_pct [expr {$pout / $pin * 100.0}]
    dict set row hv_vds_max_v $vds_max
    dict set row hv_vds_at $vds_at
    # Variant b: four mirrored branches and the reference they mirror.
    dict set row bias_ua [expr {$variant eq "b" ? 5.0 * $comparator_bias_a * 1e6 : 0.0}]
    return $row
}

# Every variant at every corner, JOBS runs at a time. Returns the rows; a
# run that fails is a row with its error, reported, never dropped.
proc ::towcap::rect::study {corners rundir jobs groups} {
    variable variants
    variable study_cin
    variable study_cdc
    variable option_sets
    set pending [list]
    foreach v $variants {
        dict for {name corner} $corners { lappend pending [list $v $name] }
    }
    set done [dict create]
    set k 0
    foreach options $option_sets {
        if {![llength $pending]} { break }
        set runs [list]
        foreach key $pending {
            lassign $key v name
            lappend runs [list [file join $rundir rect_${v}_$name] rect_${v}_${name}_o$k \
                [study_deck $v [dict get $corners $name] $study_cin $study_cdc $groups "" $options] \
                [study_expect $v]]
        }
        set again [list]
        foreach key $pending result [::towcap::spice::run_parallel $runs $jobs] {
            lassign $key v name
            lassign $result status f
            if {$status eq "ok"} {
                set row [study_row $v $name [dict get $corners $name] $f $groups]
                dict set row options $options
                dict set done $key $row
            } else {
                dict set done $key [dict create variant $v corner $name error $f]
                lappend again $key
            }
        }
        set pending $again
        incr k
    }
    set rows [list]
    foreach v $variants {
        dict for {name corner} $corners { lappend rows [dict get $done [list $v $name]] }
    }
    return $rows
}

# --- sizing rules -------------------------------------------------------------

namespace eval ::towcap::rect {
    # The variant the study chose (docs/rectifier-study.md).
    variable chosen c
    # The sizing's targets (design review R16, R19; architecture section 3,
    # step 1): 34 uA delivered at VDC 1.6 V, ripple included: the 30 uA
    # load, about 1.3 uA for the LDO's adaptive bias at 30 uA and about
    # 2.4 uA for the soft start's charge of CREG. The switches' two drops
    # stay under 30 mV at that current at their worst corner, so that the
    # measured ratio, not the switches, carries the rectifier's loss.
    variable target {
        idc_a 34e-6 vdc_v 1.6 switch_drops_max_v 0.030 cin_margin 1.05
    }
    # The instances of tc_rect (the chosen variant c) by group, as named in
    # xschem/tc_rect.sch; the netlist prefixes each with X, as subckt names
    # them, and tests/rect.test holds the two equal.
    variable cell_instances {
        MN1 mn MN2 mn MP1 mp MP2 mp
        MB1A mb MB1B mb MB2A mb MB2B mb
        MD md MBDA mb MBDB mb
    }
}

# The switch groups' finger counts from the on-resistance fit: the fewest
# low-side fingers (high side twice as many, for the PMOS's lower mobility)
# whose two drops at the mean conduction current, pi/2 times the delivered
# current, stay under the bound at every corner. Returns {ng_n ng_p worst
# drops_v}.
proc ::towcap::rect::switch_fingers {fit corners} {
    variable groups
    variable target
    set g $groups
    for {set ng 1} {$ng <= 16} {incr ng} {
        dict set g mn ng $ng
        dict set g mp ng [expr {2 * $ng}]
        set worst 0.0
        set at ""
        dict for {name corner} $corners {
            set drops [drops_v $fit $name $g [dict get $target idc_a]]
            if {$drops > $worst} { set worst $drops; set at $name }
        }
        if {$worst <= [dict get $target switch_drops_max_v]} {
            return [list $ng [expr {2 * $ng}] $at $worst]
        }
    }
    error "no switch of 16 fingers or fewer keeps the drops under [dict get $target switch_drops_max_v] V at [dict get $target idc_a] A"
}

# The two switch drops in V at delivered current IOUT_A at CORNER.
proc ::towcap::rect::drops_v {fit corner_name sized iout_a} {
    set mn [dict get $sized mn]
    set mp [dict get $sized mp]
    set r [expr {[::towcap::subvt::on_resistance $fit sg13_hv_nmos $corner_name [dict get $mn w_um] [dict get $mn l_um] [dict get $mn ng]]
               + [::towcap::subvt::on_resistance $fit sg13_hv_pmos $corner_name [dict get $mp w_um] [dict get $mp l_um] [dict get $mp ng]]}]
    return [expr {acos(-1) / 2.0 * $iout_a * $r}]
}

# VDC's peak-to-peak ripple in V at IOUT_A on CDC (F): a full-wave
# rectifier refills CDC twice a period.
proc ::towcap::rect::ripple_v {iout_a f_hz cdc_f} {
    return [expr {$iout_a / (2.0 * $f_hz * $cdc_f)}]
}

# The charge balance with drops times the measured ratio: the current in A
# that CIN_F delivers at VDC_V.
proc ::towcap::rect::predicted_a {ratio f_hz cin_f vp_v vdc_v drops_v} {
    set head [expr {$vp_v - $vdc_v - $drops_v}]
    if {$head <= 0} {
        error "the source's peak $vp_v V does not exceed VDC $vdc_v V plus the drops $drops_v V"
    }
    return [expr {$ratio * 4.0 * $f_hz * $cin_f * $head}]
}

# --- the study's record -----------------------------------------------------

namespace eval ::towcap::rect {
    # The figures of a study row, in the order of the record and the CSV.
    variable row_fields {cin_pf idc_low_ua ideal_low_ua ratio_low idc_high_ua ideal_high_ua
        ratio_high vdc_open_v vdc_open_drift_mv vdc_load_v vdc_load_min_v pin_load_uw eff_pct
        hv_vds_max_v bias_ua}
}

# The text of tool/data/rect_study.tcl: every row, a failed run with its
# error, under a header naming its generator and run.
proc ::towcap::rect::record_text {rows command} {
    variable row_fields
    set ng [::towcap::spice::version]
    set lines [list \
        "# Generated by tool/rect.tcl ($command) on [clock format [clock seconds] -format %Y-%m-%d -gmt 1]." \
        "# Run: 100 us ngspice transients of rectifier variants [join [lsort -unique [lmap r $rows {dict get $r variant}]] {, }] at" \
        "# every corner of signoff/towcap.limits.toml, with $ng and the kit ihp-sg13g2." \
        "# Do not edit: rerun the command. Read by tool/rect.tcl (size)." \
        "set study \{"]
    foreach r $rows {
        set body [list variant [dict get $r variant] corner [dict get $r corner]]
        if {[dict exists $r error]} {
            lappend body error [dict get $r error]
        } else {
            foreach k $row_fields { lappend body $k [format %.6g [dict get $r $k]] }
            lappend body hv_vds_at [dict get $r hv_vds_at] options [dict get $r options] \
                design [dict get $r design]
        }
        lappend lines "    \{$body\}"
    }
    lappend lines "\}"
    return [join $lines \n]
}

# Reads the study's record in a safe interpreter; returns its rows, each
# checked: a known variant and corner, a number for every figure.
proc ::towcap::rect::load_record {path corners} {
    variable row_fields
    variable variants
    if {![file readable $path]} {
        error "the rectifier study's record $path cannot be read: run tclsh tool/towcap.tcl rect-study"
    }
    set rows [::towcap::spice::generated_data $path study "the rectifier study's record"]
    set seen [dict create]
    foreach r $rows {
        if {[catch {dict size $r}] || ![dict exists $r variant] || ![dict exists $r corner]} {
            error "the rectifier study's record $path holds a row that is not a record of a variant and a corner"
        }
        set v [dict get $r variant]
        set c [dict get $r corner]
        if {$v ni $variants || ![dict exists $corners $c]} {
            error "the rectifier study's record $path holds a row of unknown variant '$v' or corner '$c'"
        }
        # Two rows of one run would leave the sizing to their order.
        if {[dict exists $seen $v,$c]} {
            error "the rectifier study's record $path holds variant $v at $c twice"
        }
        dict set seen $v,$c 1
        if {[dict exists $r error]} { continue }
        foreach k $row_fields {
            if {![dict exists $r $k] || ![::towcap::spice::finite [dict get $r $k]]} {
                error "the rectifier study's record $path: variant $v at $c has no number for $k"
            }
        }
        if {![dict exists $r design]} {
            error "the rectifier study's record $path: variant $v at $c does not say which design it ran: rerun tclsh tool/towcap.tcl rect-study"
        }
    }
    return $rows
}

# The chosen variant's row at CORNER; a missing or failed one is an error.
proc ::towcap::rect::chosen_row {rows corner_name} {
    variable chosen
    foreach r $rows {
        if {[dict get $r variant] eq $chosen && [dict get $r corner] eq $corner_name} {
            if {[dict exists $r error]} {
                error "the study's run of variant $chosen at $corner_name failed: [dict get $r error]"
            }
            return $r
        }
    }
    error "the rectifier study holds no run of variant $chosen at $corner_name"
}

# --- Cin and the rectifier, sized --------------------------------------------

# The rectifier's groups with the switches' finger counts from the fit.
proc ::towcap::rect::sized_groups {fit corners} {
    variable groups
    lassign [switch_fingers $fit $corners] ng_n ng_p
    set g $groups
    dict set g mn ng $ng_n
    dict set g mp ng $ng_p
    return $g
}

# Sizes Cin for the target at every corner from the study's ratio and the
# charge balance with drops, and takes the largest. Returns a dict: cin
# (unit, count, worst corner), groups, instances, and per corner the
# ratio, the units needed and the current predicted with VDC held.
proc ::towcap::rect::size {fit corners rows} {
    variable setting
    variable target
    variable study_cin
    variable study_cdc
    variable cell_instances
    variable chosen
    dict with setting {}
    set g [sized_groups $fit $corners]
    lassign $study_cin unit_w unit_l
    set per [dict create]
    set need_max 0.0
    set worst ""
    set idc_t [dict get $target idc_a]
    set vdc_t [dict get $target vdc_v]
    dict for {name corner} $corners {
        set r [chosen_row $rows $name]
        if {[dict get $r design] ne [design_key $chosen $g]} {
            error "the study ran another design at $name than the sizing would run today ([dict get $r design]): rerun tclsh tool/towcap.tcl rect-study"
        }
        set idc [expr {[dict get $r idc_low_ua] * 1e-6}]
        set cin_study [expr {[dict get $r cin_pf] * 1e-12}]
        if {$idc <= 0} {
            error "the study's variant $chosen delivered [dict get $r idc_low_ua] uA at $name with VDC held at $vdc_low_v V: no ratio to size Cin with"
        }
        set ratio [expr {$idc / [predicted_a 1.0 $f_hz $cin_study $vp_v $vdc_low_v [drops_v $fit $name $g $idc]]}]
        # The ripple rides on the study's CDC until CDC is sized.
        set cdc [cmim_farad [dict get $corner cap] {*}$study_cdc]
        set veff [expr {$vdc_t + [ripple_v $idc_t $f_hz $cdc] / 2.0}]
        set per_unit [cmim_farad [dict get $corner cap] $unit_w $unit_l 1]
        set cin_need [expr {[dict get $target cin_margin] * $idc_t
                            / [predicted_a $ratio $f_hz 1.0 $vp_v $veff [drops_v $fit $name $g $idc_t]]}]
        set units_need [expr {$cin_need / $per_unit}]
        dict set per $name [dict create ratio $ratio veff_v $veff units_needed $units_need \
            unit_pf [expr {$per_unit * 1e12}]]
        if {$units_need > $need_max} { set need_max $units_need; set worst $name }
    }
    set units [expr {int(ceil($need_max - 1e-9))}]
    set sized [dict create \
        cin [dict create unit_w_um $unit_w unit_l_um $unit_l units $units worst_corner $worst \
            area_um2 [expr {$units * $unit_w * $unit_l}]] \
        groups $g instances $cell_instances predictions $per]
    # The current each corner would deliver with VDC held at the target.
    dict for {name corner} $corners {
        dict set sized predictions $name idc_pred_ua [expr {[predicted_idc $fit $sized $name $vdc_t] * 1e6}]
        dict set sized predictions $name cin_pf [expr {$units * [dict get $per $name unit_pf]}]
    }
    return $sized
}

# The current the sized Cin delivers with VDC held at VDC_V at CORNER, by
# the charge balance with drops times the study's ratio there, the drops
# and the current solved together. SIZED is what `size` returned.
proc ::towcap::rect::predicted_idc {fit sized corner_name vdc_v} {
    variable setting
    dict with setting {}
    if {![dict exists $sized predictions $corner_name]} {
        error "the sizing has no prediction at corner '$corner_name'"
    }
    set p [dict get $sized predictions $corner_name]
    set cin [expr {[dict get $sized cin units] * [dict get $p unit_pf] * 1e-12}]
    set i [expr {4.0 * $f_hz * $cin * ($vp_v - $vdc_v) / 2.0}]
    set last 0.0
    for {set k 0} {$k < 20} {incr k} {
        set last $i
        set i [predicted_a [dict get $p ratio] $f_hz $cin $vp_v $vdc_v \
            [drops_v $fit $corner_name [dict get $sized groups] $i]]
    }
    # The drops are tens of mV against volts of headroom, so the loop
    # settles in a few steps; one that does not is an error, never a figure.
    if {abs($i - $last) > 1e-9 * abs($i)} {
        error "the predicted current at $corner_name did not settle in 20 steps ($last A, then $i A)"
    }
    return $i
}

# The delivered current a rect bench run printed (idc_ua in its log).
proc ::towcap::rect::bench_idc_ua {log} {
    set text [::towcap::spice::read_text $log "the rect bench's log"]
    return [::towcap::spice::number [::towcap::spice::parse $text] idc_ua $log]
}
