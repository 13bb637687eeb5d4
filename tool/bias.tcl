# tc_bias, the VPRO generator (architecture section 1; second review,
# case 1; design review R17, R21), as groups of devices from which the
# tool writes xschem/tc_bias.sch (generated) and the layout's sizes.
#
# Topology (docs/front-end.md gives the start-up study that chose it):
# - a specific-current reference, on the principle of Camacho-Galeano,
#   Galup-Montoro and Schneider's "A 2-nW 1.1-V self-biased current
#   reference in CMOS technology" (recalled, not re-read here; the sizes are
#   this project's own): the weak-inversion pair MND and MNPA to MNPD (16
#   fingers of MND's 0.3/10 um in four devices, so that the layout stays
#   compact; the merge step joins them again) holds X at n VT ln 16 above
#   VSS, across the triode chain MNL of the self-cascode MNT/MNL; that fixes the current at a multiple of
#   MNL's specific current, which has no threshold in it. Its spread over
#   the corners is 0.8 to 1.8 nA a branch, rising with temperature (the
#   bias bench gives it per corner). MPR1 to MPR3 mirror it on PG. MS1 to
#   MS3 and CS start it: CS lifts ZS while VDC rises, MS1 then pulls PG
#   down; MS2 drops ZS once H is up; MS3's leakage does the same at DC.
# - the stack: four diode-connected chains of sg13_hv_pmos (3, 3, 3 and 2
#   devices), each in its own well on its top node, fed from the reference
#   (MPX, three times a branch) at Z. CZ on Z slows Z's rise so that the
#   reference's start-up, which runs it at tens of nA for some 20 us, cannot
#   lift Z above its settled value: Z lags low, towards clamping (R21).
# - two replicas MR1, MR2 hanging from Z to W2, sunk by MNW, a mirror of
#   MPW through MNWD: MNW takes current only when the reference runs, so W2
#   stays up and the shunt off while it does not.
# - the output follower MF (gate W2, source VPRO, drain VSS): it sinks on
#   demand, exponentially in VPRO's rise (design review R17); MPF feeds it.
#   MF is 1/10 um: wide enough to sink the shunt's gate current while VDC
#   rises, long enough that its VSG at nA keeps the replicas' PTAT term.
# - CA and CB, a MIM divider on W2: while VDC rises faster than the nA
#   currents can settle W2, it holds W2 near its settled fraction of VDC.
# VPRO = Z - VSG(MR1) - VSG(MR2) + VSG(MF): subtracting two replicas puts
# the shunt's own threshold into VPRO with the opposite sign. 39 MOS
# devices and four MIM capacitors (issue 8's had 88 MOS devices, 65 of them
# in series chains).

namespace eval ::towcap::bias {
    # name {kind device d g s b w_um l_um ng nser} for MOS (a chain of nser
    # devices in series with one gate, from s to d); name {kind cap plus
    # minus w_um l_um} for MIM.
    variable design {
        MPR1 {mos sg13_hv_pmos PG PG VDC VDC 0.3 10 1 1}
        MPR2 {mos sg13_hv_pmos G PG VDC VDC 0.3 10 1 1}
        MPR3 {mos sg13_hv_pmos H PG VDC VDC 0.3 10 1 1}
        MNPA {mos sg13_hv_nmos PG H X VSS 0.3 10 4 1}
        MNPB {mos sg13_hv_nmos PG H X VSS 0.3 10 4 1}
        MNPC {mos sg13_hv_nmos PG H X VSS 0.3 10 4 1}
        MNPD {mos sg13_hv_nmos PG H X VSS 0.3 10 4 1}
        MND  {mos sg13_hv_nmos H H VSS VSS 0.3 10 1 1}
        MNT  {mos sg13_hv_nmos G G X VSS 0.3 10 1 3}
        MNL  {mos sg13_hv_nmos X G VSS VSS 0.3 10 1 6}
        MS1  {mos sg13_hv_nmos PG ZS VSS VSS 0.3 10 1 1}
        MS2  {mos sg13_hv_nmos ZS H VSS VSS 0.3 10 1 1}
        MS3  {mos sg13_hv_pmos ZS VDC VDC VDC 1.0 1 1 1}
        CS   {cap cap_cmim VDC ZS 5 5}
        MPX  {mos sg13_hv_pmos Z PG VDC VDC 0.3 10 3 1}
        MZ1  {mos sg13_hv_pmos N1 N1 Z Z 0.3 10 1 3}
        MZ2  {mos sg13_hv_pmos N2 N2 N1 N1 0.3 10 1 3}
        MZ3  {mos sg13_hv_pmos N3 N3 N2 N2 0.3 10 1 3}
        MZ4  {mos sg13_hv_pmos VSS VSS N3 N3 0.3 10 1 2}
        CZ   {cap cap_cmim Z VSS 12 12}
        MR1  {mos sg13_hv_pmos W1 W1 Z Z 4 1 1 1}
        MR2  {mos sg13_hv_pmos W2 W2 W1 W1 4 1 1 1}
        MPW  {mos sg13_hv_pmos WD PG VDC VDC 0.3 10 1 1}
        MNWD {mos sg13_hv_nmos WD WD VSS VSS 0.3 10 1 1}
        MNW  {mos sg13_hv_nmos W2 WD VSS VSS 0.3 10 1 1}
        MPF  {mos sg13_hv_pmos VPRO PG VDC VDC 0.3 10 1 1}
        MF   {mos sg13_hv_pmos VSS W2 VPRO VPRO 1 10 1 1}
        CA   {cap cap_cmim VDC W2 6 6}
        CB   {cap cap_cmim W2 VSS 5 5}
    }
    variable ports {VDC VPRO VSS}
}

# The design, each MOS group's finger checked against the kit's range
# (design review R3) and every field checked, as tool/ldo.tcl checks the
# LDO's: a capacitor group here has no unit count and takes one unit.
proc ::towcap::bias::groups {} {
    variable design
    return [::towcap::ldo::check_design tc_bias $design]
}

# The devices one by one: a chain NAME of n devices becomes NAME_1 ... NAME_n
# from s to d, joined at NAME_1_2, NAME_2_3 ...; a single device keeps NAME.
# Each entry: name {kind ... d g s b} with the chain's nets filled in.
proc ::towcap::bias::devices {groups} {
    set out [dict create]
    dict for {name g} $groups {
        if {[dict get $g kind] eq "cap"} {
            dict set out $name $g
            continue
        }
        set n [dict get $g nser]
        if {$n == 1} {
            dict set out $name $g
            continue
        }
        set from [dict get $g s]
        for {set i 1} {$i <= $n} {incr i} {
            set to [expr {$i == $n ? [dict get $g d] : "${name}_${i}_[expr {$i + 1}]"}]
            set dev $g
            dict set dev s $from
            dict set dev d $to
            dict set dev nser 1
            dict set out ${name}_$i $dev
            set from $to
        }
    }
    return $out
}

# xschem's text of one device at X Y with its four (or two) net labels.
proc ::towcap::bias::SchDevice {name dev x y} {
    if {[dict get $dev kind] eq "cap"} {
        set w [::towcap::xschem::Um [dict get $dev w_um]]
        set l [::towcap::xschem::Um [dict get $dev l_um]]
        return [join [list \
            "C {sg13g2_pr/cap_cmim.sym} $x $y 0 0 {name=$name\nmodel=cap_cmim\nw=$w\nl=$l\nm=1\nspiceprefix=X\n}" \
            "C {lab_pin.sym} $x [expr {$y - 30}] 0 0 {name=l_${name}_P sig_type=std_logic lab=[dict get $dev p]}" \
            "C {lab_pin.sym} $x [expr {$y + 30}] 0 0 {name=l_${name}_M sig_type=std_logic lab=[dict get $dev m]}"] \n]
    }
    set device [dict get $dev device]
    set attrs [::towcap::xschem::mos_attrs $name $device [dict get $dev w_um] \
        [dict get $dev l_um] [dict get $dev ng] 1]
    set body "name=$name\n"
    dict for {k v} $attrs { append body "$k=$v\n" }
    append body "spiceprefix=X\n"
    # The kit's symbols: drain on top for NMOS, source on top for PMOS.
    if {$device eq "sg13_hv_pmos"} {
        set top [dict get $dev s]; set bot [dict get $dev d]
    } else {
        set top [dict get $dev d]; set bot [dict get $dev s]
    }
    return [join [list \
        "C {sg13g2_pr/$device.sym} $x $y 0 0 {$body}" \
        "C {lab_pin.sym} [expr {$x - 20}] $y 0 0 {name=l_${name}_G sig_type=std_logic lab=[dict get $dev g]}" \
        "C {lab_pin.sym} [expr {$x + 20}] [expr {$y - 30}] 2 1 {name=l_${name}_T sig_type=std_logic lab=$top}" \
        "C {lab_pin.sym} [expr {$x + 20}] [expr {$y + 30}] 2 1 {name=l_${name}_B sig_type=std_logic lab=$bot}" \
        "C {lab_pin.sym} [expr {$x + 20}] $y 2 1 {name=l_${name}_U sig_type=std_logic lab=[dict get $dev b]}"] \n]
}

# The whole schematic, generated: ports, a note, and every device on a grid.
proc ::towcap::bias::schematic_text {groups command} {
    variable ports
    set lines [list "v {xschem version=3.4.7 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}"]
    set note [list \
        "tc_bias: the VPRO generator (tool/bias.tcl). Generated by $command: do not edit, change tool/bias.tcl." \
        "Specific-current reference (mirror MPR1 to MPR3, pair MND, MNPA to MNPD, self-cascode MNT, MNL; start-up MS1 to MS3, CS); stack MZ1 to MZ4 fed by MPX, CZ on Z;" \
        "replicas MR1, MR2 sunk by MNW (mirror of MPW); follower MF fed by MPF; MIM divider CA, CB on W2."]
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
    set i 0
    dict for {name dev} [devices $groups] {
        set x [expr {($i % 10) * 200}]
        set y [expr {($i / 10) * 200}]
        lappend lines [SchDevice $name $dev $x $y]
        incr i
    }
    return [join $lines \n]
}

# build/sizes.tcl's lines of tc_bias: every device with its nets and size,
# in the schematic's order, for the layout generator (the LDO's writer; a
# capacitor's unit count is 1).
proc ::towcap::bias::sizes_lines {groups} {
    return [::towcap::ldo::sizes_lines tc_bias $groups]
}

# Writes the generated schematic (the sizes file is written with the others).
proc ::towcap::bias::write_schematic {path groups command} {
    set text [schematic_text $groups $command]
    set fh [open $path.tmp w]
    puts $fh $text
    close $fh
    file rename -force $path.tmp $path
}
