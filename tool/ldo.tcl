# The LDO's designs, tc_ea and tc_ldo, and their generated views

namespace eval ::towcap::ldo {
    # name {mos device d g s b w_um l_um ng nser} or
    # name {cap cap_cmim plus minus w_um l_um m}; plus is the top plate.
    # In order: bias and its start-up; tail, pair (drawn A B B A), mirror;
    # X's diode MXL; gate drive MX, MXC, MD; adaptive tail MAC to MA with
    # its limit MAL; soft start MPS, CSG, MSS, CVR; reset MRN, CRST, MRT, MRX.
    # MXL sets the amplifier's gain where the load is heavy: the long
    # mirror alone leaves X a gain of 130 to 160, which puts X's pole under
    # the crossover, while MXL's current follows MX's.
    # MXC holds MX's drain at T less a VGS: with the drain near the gate,
    # MX's DIBL moved X, and MXL's current, with VDC.
    # The adaptive current is low-passed by CF on MAN's diode, whose
    # corner follows the load: unfiltered, it enters the tail as a common
    # mode that the long mirror cancels only below its own pole, and above
    # it the loop through X, MX, MD and MA is positive.
    # Until SG rises, RST holds X (the pass stays off) and TAP at VSS, so
    # the speed-up capacitors come out of start-up with TAP = VREG / 3; CVR
    # keeps VREFS from riding up with the tail through the pair's gates.
    variable ea_design {
        MPB1 {mos sg13_hv_pmos PG PG VDC VDC 0.3 10 1 1}
        MPB2 {mos sg13_hv_pmos PG2 PG2 PG PG 0.3 10 1 1}
        MNB  {mos sg13_hv_nmos PG2 NB VSS VSS 0.3 10 1 1}
        MPR  {mos sg13_hv_pmos Y PG2 VDC VDC 0.3 10 1 8}
        MPA  {mos sg13_hv_pmos NB PG Y Y 0.3 10 2 1}
        MNA  {mos sg13_hv_nmos NB NB VSS VSS 0.3 10 1 1}
        MS1  {mos sg13_hv_nmos PG2 ZS VSS VSS 0.3 1 1 1}
        MS2  {mos sg13_hv_nmos ZS NB VSS VSS 0.3 10 1 1}
        MS3  {mos sg13_hv_pmos ZS VDC VDC VDC 10 0.4 1 1}
        MPT  {mos sg13_hv_pmos T PG VDC VDC 6 10 1 1}
        MP1A {mos sg13_hv_pmos D1 VREFS T T 4 1 1 1}
        MP2A {mos sg13_hv_pmos X TAP T T 4 1 1 1}
        MP2B {mos sg13_hv_pmos X TAP T T 4 1 1 1}
        MP1B {mos sg13_hv_pmos D1 VREFS T T 4 1 1 1}
        MN1  {mos sg13_hv_nmos D1 D1 VSS VSS 2 4 1 1}
        MN2  {mos sg13_hv_nmos X D1 VSS VSS 2 4 1 1}
        MXL  {mos sg13_hv_nmos X X VSS VSS 0.3 4 1 1}
        MX   {mos sg13_hv_nmos XC X VSS VSS 1 1 1 1}
        MXC  {mos sg13_hv_nmos GATE T XC VSS 1 0.5 1 1}
        MD   {mos sg13_hv_pmos GATE GATE VDC VDC 0.6 0.5 1 1}
        MAC  {mos sg13_hv_pmos NA GATE VDC VDC 0.3 10 1 1}
        MAN  {mos sg13_hv_nmos NA NA VSS VSS 0.3 10 1 1}
        CF   {cap cap_cmim NA VSS 15 15 1}
        MAT  {mos sg13_hv_nmos PA NA VSS VSS 0.3 1.7 1 1}
        MAP  {mos sg13_hv_pmos PA PA VDC VDC 0.3 1.7 1 1}
        MAL  {mos sg13_hv_pmos TA PG VDC VDC 6 0.5 2 1}
        MA   {mos sg13_hv_pmos T PA TA VDC 0.87 0.5 1 1}
        MPS  {mos sg13_hv_pmos SG PG VDC VDC 0.3 10 1 1}
        CSG  {cap cap_cmim SG VSS 20 20 1}
        MSS  {mos sg13_hv_nmos VREF SG VREFS VSS 0.3 1 1 1}
        CVR  {cap cap_cmim VREFS VSS 15 15 1}
        MRN  {mos sg13_hv_nmos RST SG VSS VSS 1 0.45 1 1}
        CRST {cap cap_cmim RST VDC 6 6 1}
        MRT  {mos sg13_hv_nmos TAP RST VSS VSS 0.3 1 1 1}
        MRX  {mos sg13_hv_nmos X RST VSS VSS 0.3 1 1 1}
    }
    variable ea_ports {VDC VREF TAP GATE NB VSS}
    # The common-centroid pair, in its drawn order (checks/centroid.py).
    variable pair {MP1A MP2A MP2B MP1B}

    # tc_ldo's own devices; its sub-cells and their nets follow.
    variable ldo_design {
        MPP  {mos sg13_hv_pmos VREG GATE VDC VDC 10 0.5 2 1}
        MBL  {mos sg13_hv_nmos VREG NB VSS VSS 1.2 10 1 1}
        C1   {cap cap_cmim TAP VSENSE 11.3 11.3 1}
        C2   {cap cap_cmim TAP VSS 15.6 15.6 1}
    }
    variable ldo_ports {VDC VREF VREG VSENSE VSS}
    # The tap's own capacitance to AC ground, fF, that C2 gives up so that
    # VSENSE-tap : tap-VSS is 1 : 2 at high frequency (R12): from the merged
    # extraction, where TAP over VSENSE read 0.3264 at 3 MHz (ss_cold, 3.6 V,
    # no load, the loop broken by L and C) with C2 at 15.85 um, 18 fF. The
    # ratio must hold from the reset on: at ss_cold the divider's pA take
    # milliseconds to correct the tap, and VREG is 0.4 V over the ratio
    # until then. The n-well of the divider unit whose bulk is TAP adds to
    # it on silicon but not in Magic's extraction (docs/ldo.md, Start-up).
    # C2 = 2 C1 - 18 fF = 2 x 191.5 - 18 = 365 fF: 15.6 x 15.6 um.
    variable tap_parasitic_ff 18.0
    variable mim_ff_per_um2 1.5
    variable ldo_subcells {
        xea  {tc_ea {VDC VREF TAP GATE NB VSS}}
        xdiv {tc_div {VSENSE TAP VSS}}
        xcreg {tc_creg {VREG VSS}}
    }
    # Symbols' pins, in order, for the generated symbols and schematics.
    variable symbol_pins {
        tc_ea  {VDC VREF TAP GATE NB VSS}
        tc_ldo {VDC VREF VREG VSENSE VSS}
        tc_div {VSENSE TAP VSS}
        tc_creg {VREG VSS}
    }
}

# One design dict checked (tc_ea's, tc_ldo's and tc_bias's): MOS groups
# against the kit's range (design review R3), capacitors with a positive
# size and a unit count.
proc ::towcap::ldo::check_design {cell design} {
    set out [dict create]
    dict for {name g} $design {
        switch -- [lindex $g 0] {
            mos {
                if {[llength $g] != 10} {
                    error "$cell group $name: a MOS group has 10 fields, not [llength $g]"
                }
                lassign $g kind device d gate s b w l ng nser
                foreach {what v} [list w_um $w l_um $l] {
                    if {![string is double -strict $v] || $v <= 0} {
                        error "$cell group $name: $what '$v' is not a positive number"
                    }
                }
                foreach {what v} [list ng $ng nser $nser] {
                    if {![string is integer -strict $v] || $v < 1} {
                        error "$cell group $name: $what '$v' is not a positive integer"
                    }
                }
                ::towcap::subvt::check_finger $device $name $w $l
                dict set out $name [dict create kind mos device $device d $d g $gate s $s b $b \
                    w_um $w l_um $l ng $ng nser $nser]
            }
            cap {
                # Six fields take one unit (tc_bias's form); seven give the count.
                if {[llength $g] ni {6 7}} {
                    error "$cell group $name: a capacitor group has 6 or 7 fields, not [llength $g]"
                }
                lassign $g kind device p m w l units
                if {$units eq ""} { set units 1 }
                foreach {what v} [list w_um $w l_um $l] {
                    if {![string is double -strict $v] || $v <= 0} {
                        error "$cell group $name: $what '$v' is not a positive number"
                    }
                }
                if {![string is integer -strict $units] || $units < 1} {
                    error "$cell group $name: unit count '$units' is not a positive integer"
                }
                dict set out $name [dict create kind cap device $device p $p m $m \
                    w_um $w l_um $l units $units]
            }
            default {
                error "$cell group $name: kind '[lindex $g 0]' is neither mos nor cap"
            }
        }
    }
    return $out
}

# C2's capacitance against 2 C1 less the tap's parasitic (R12), fF: the
# difference, which the design keeps within one grid step of the side.
proc ::towcap::ldo::speedup_error_ff {groups} {
    variable tap_parasitic_ff
    variable mim_ff_per_um2
    foreach name {C1 C2} {
        if {![dict exists $groups $name]} {
            error "tc_ldo has no speed-up capacitor $name"
        }
    }
    set c1 [expr {[dict get $groups C1 w_um] * [dict get $groups C1 l_um] * [dict get $groups C1 units] * $mim_ff_per_um2}]
    set c2 [expr {[dict get $groups C2 w_um] * [dict get $groups C2 l_um] * [dict get $groups C2 units] * $mim_ff_per_um2}]
    return [expr {$c2 - (2.0 * $c1 - $tap_parasitic_ff)}]
}

proc ::towcap::ldo::ea_groups {} {
    variable ea_design
    return [check_design tc_ea $ea_design]
}

proc ::towcap::ldo::ldo_groups {} {
    variable ldo_design
    return [check_design tc_ldo $ldo_design]
}

# The devices one by one (tool/bias.tcl: a chain NAME becomes NAME_1 ...).
proc ::towcap::ldo::devices {groups} {
    return [::towcap::bias::devices $groups]
}

# A capacitor of m units in xschem: the kit's symbol with m.
proc ::towcap::ldo::SchCap {name dev x y} {
    set w [::towcap::xschem::Um [dict get $dev w_um]]
    set l [::towcap::xschem::Um [dict get $dev l_um]]
    set m [dict get $dev units]
    return [join [list \
        "C {sg13g2_pr/cap_cmim.sym} $x $y 0 0 {name=$name\nmodel=cap_cmim\nw=$w\nl=$l\nm=$m\nspiceprefix=X\n}" \
        "C {lab_pin.sym} $x [expr {$y - 30}] 0 0 {name=l_${name}_P sig_type=std_logic lab=[dict get $dev p]}" \
        "C {lab_pin.sym} $x [expr {$y + 30}] 0 0 {name=l_${name}_M sig_type=std_logic lab=[dict get $dev m]}"] \n]
}

proc ::towcap::ldo::SchDevice {name dev x y} {
    if {[dict get $dev kind] eq "cap"} {
        return [SchCap $name $dev $x $y]
    }
    return [::towcap::bias::SchDevice $name $dev $x $y]
}

# A generated symbol: a box with its pins on the left, 20 apart.
proc ::towcap::ldo::symbol_text {cell} {
    variable symbol_pins
    set pins [dict get $symbol_pins $cell]
    set n [llength $pins]
    set h [expr {20 * $n + 20}]
    set lines [list "v {xschem version=3.4.7 file_version=1.2}" \
        "G {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}" \
        "V {}" "S {}" "E {}" \
        "L 4 -40 -10 60 -10 {}" "L 4 60 -10 60 [expr {$h - 10}] {}" \
        "L 4 60 [expr {$h - 10}] -40 [expr {$h - 10}] {}" "L 4 -40 [expr {$h - 10}] -40 -10 {}"]
    set i 0
    foreach p $pins {
        set y [expr {20 * $i}]
        lappend lines "L 7 -60 $y -40 $y {}"
        lappend lines "B 5 -62.5 [expr {$y - 2.5}] -57.5 [expr {$y + 2.5}] {name=$p dir=inout}"
        lappend lines "T {$p} -35 [expr {$y - 5}] 0 0 0.15 0.15 {}"
        incr i
    }
    lappend lines "T {@symname} -35 [expr {$h - 8}] 0 0 0.2 0.2 {}" "T {@name} 65 -10 0 0 0.2 0.2 {}"
    return [join $lines \n]
}

# The pins of a symbol file, name -> {x y} of each pin box's centre.
proc ::towcap::ldo::symbol_pin_places {path} {
    if {![file readable $path]} {
        error "symbol $path cannot be read"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh
    set out [dict create]
    foreach {all x0 y0 x1 y1 name} [regexp -all -inline -line {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)} $text] {
        dict set out $name [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
    }
    if {![dict size $out]} {
        error "symbol $path has no pins"
    }
    return $out
}

# A sub-cell instance at X Y in xschem, each pin on its net's label at the
# pin's place in the symbol file SYM.
proc ::towcap::ldo::SchInstance {inst cell nets x y sym} {
    variable symbol_pins
    set pins [dict get $symbol_pins $cell]
    if {[llength $pins] != [llength $nets]} {
        error "instance $inst of $cell: [llength $nets] nets for [llength $pins] pins"
    }
    set places [symbol_pin_places $sym]
    set lines [list "C {xschem/$cell.sym} $x $y 0 0 {name=$inst}"]
    foreach p $pins net $nets {
        if {![dict exists $places $p]} {
            error "symbol $sym has no pin $p"
        }
        lassign [dict get $places $p] px py
        lappend lines "C {lab_pin.sym} [expr {$x + round($px)}] [expr {$y + round($py)}] 0 0 {name=l_${inst}_$p sig_type=std_logic lab=$net}"
    }
    return [join $lines \n]
}

proc ::towcap::ldo::Header {ports note} {
    set lines [list "v {xschem version=3.4.7 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}"]
    set y -300
    foreach t $note {
        lappend lines "T {$t} -400 $y 0 0 0.3 0.3 {}"
        incr y 25
    }
    set i 0
    foreach p $ports {
        lappend lines "C {iopin.sym} -400 [expr {-150 + 60 * $i}] 0 0 {name=p[expr {$i + 1}] lab=$p}"
        incr i
    }
    return $lines
}

proc ::towcap::ldo::ea_schematic_text {groups command} {
    variable ea_ports
    set lines [Header $ea_ports [list \
        "tc_ea: the LDO's error amplifier with its bias (tool/ldo.tcl). Generated by $command: do not edit, change tool/ldo.tcl." \
        "Bias MPB1, MPB2, MNB, chain MPR, MPA, MNA, start-up MS1 to MS3; tail MPT; pair MP1A/B (VREFS), MP2A/B (TAP); mirror MN1, MN2; X's diode MXL;" \
        "gate drive MX, cascode MXC, diode MD; adaptive tail MAC, MAN, CF, MAT, MAP, MAL, MA; soft start MPS, CSG, MSS, CVR; reset MRN, CRST, MRT, MRX."]]
    set i 0
    dict for {name dev} [devices $groups] {
        lappend lines [SchDevice $name $dev [expr {($i % 10) * 200}] [expr {($i / 10) * 200}]]
        incr i
    }
    return [join $lines \n]
}

proc ::towcap::ldo::ldo_schematic_text {groups command {symdir xschem}} {
    variable ldo_ports
    variable ldo_subcells
    set lines [Header $ldo_ports [list \
        "tc_ldo: the LDO (tool/ldo.tcl). Generated by $command: do not edit, change tool/ldo.tcl." \
        "tc_ea drives the gate of the pass device MPP; tc_div feeds back VSENSE/3 with speed-up capacitors C1, C2 (1 : 2);" \
        "CREG (tc_creg) on VREG; bleed MBL, a mirror of tc_ea's bias."]]
    set x 0
    dict for {inst sub} $ldo_subcells {
        lassign $sub cell nets
        lappend lines [SchInstance $inst $cell $nets $x -200 [file join $symdir $cell.sym]]
        incr x 300
    }
    set i 0
    dict for {name dev} [devices $groups] {
        lappend lines [SchDevice $name $dev [expr {$i * 200}] 200]
        incr i
    }
    return [join $lines \n]
}

# build/sizes.tcl's lines of one cell: every device with its nets and size
# in the schematic's order, for the layout generator.
proc ::towcap::ldo::sizes_lines {cell groups} {
    set lines [list]
    set names [list]
    dict for {name dev} [devices $groups] {
        lappend names $name
        if {[dict get $dev kind] eq "cap"} {
            lappend lines "dict set sizes $cell dev $name {kind cap p [dict get $dev p] m [dict get $dev m] w_um [dict get $dev w_um] l_um [dict get $dev l_um] units [dict get $dev units]}"
        } else {
            lappend lines "dict set sizes $cell dev $name {kind mos device [dict get $dev device] d [dict get $dev d] g [dict get $dev g] s [dict get $dev s] b [dict get $dev b] w_um [dict get $dev w_um] l_um [dict get $dev l_um] ng [dict get $dev ng]}"
        }
    }
    lappend lines "dict set sizes $cell order {$names}"
    return $lines
}

proc ::towcap::ldo::all_sizes_lines {} {
    variable pair
    variable ldo_subcells
    set lines [concat [sizes_lines tc_ea [ea_groups]] [sizes_lines tc_ldo [ldo_groups]]]
    lappend lines "dict set sizes tc_ea pair {$pair}"
    lappend lines "dict set sizes tc_ldo subcells {$ldo_subcells}"
    return $lines
}

proc ::towcap::ldo::WriteFile {path text} {
    set fh [open $path.tmp w]
    puts $fh $text
    close $fh
    file rename -force $path.tmp $path
}

# Writes the generated schematics and symbols of tc_ea and tc_ldo into DIR.
proc ::towcap::ldo::write_views {dir command} {
    WriteFile [file join $dir tc_ea.sym] [symbol_text tc_ea]
    WriteFile [file join $dir tc_ldo.sym] [symbol_text tc_ldo]
    WriteFile [file join $dir tc_ea.sch] [ea_schematic_text [ea_groups] $command]
    WriteFile [file join $dir tc_ldo.sch] [ldo_schematic_text [ldo_groups] $command $dir]
}
