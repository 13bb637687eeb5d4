# tool/ldo.tcl: the designs of tc_ea and tc_ldo checked field by field, only
# hv MOS and MIM in them (design review R10), the adaptive current's limit in
# series with MA, the speed-up capacitors' ratio less the tap's parasitic
# (R12), and the generated schematics, symbols and sizes agreeing with the
# designs.
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

proc with_ea_design {d body} {
    set saved $::towcap::ldo::ea_design
    set ::towcap::ldo::ea_design $d
    set rc [catch {uplevel 1 $body} out opts]
    set ::towcap::ldo::ea_design $saved
    return -options $opts $out
}

test ldo-only-hv-and-mim {every MOS of tc_ea and tc_ldo is hv and every capacitor cap_cmim (R10)} -body {
    set kinds [list]
    foreach g [list [::towcap::ldo::ea_groups] [::towcap::ldo::ldo_groups]] {
        dict for {name d} $g {
            lappend kinds [dict get $d device]
        }
    }
    lsort -unique $kinds
} -result {cap_cmim sg13_hv_nmos sg13_hv_pmos}

test ldo-adaptive-limit {MA's source is MAL's drain, and MAL is a mirror of the bias from VDC} -body {
    set g [::towcap::ldo::ea_groups]
    list [expr {[dict get $g MA s] eq [dict get $g MAL d]}] [dict get $g MAL g] [dict get $g MAL s] \
        [dict get $g MA g] [dict get $g MA d]
} -result {1 PG VDC PA T}

test ldo-adaptive-filter {the adaptive path copies MD into a diode that carries CF, and MA mirrors the diode that MAT feeds} -body {
    set g [::towcap::ldo::ea_groups]
    list [dict get $g MAC g] [dict get $g MAC s] [dict get $g MAC d] \
        [dict get $g MAN d] [dict get $g MAN g] [dict get $g CF p] [dict get $g CF m] \
        [dict get $g MAT g] [dict get $g MAT d] [dict get $g MAP d] [dict get $g MAP g] [dict get $g MA g]
} -result {GATE VDC NA NA NA NA VSS NA PA PA PA PA}

test ldo-reset-targets {RST holds X and TAP at VSS, lifted by CRST from VDC and pulled down by MRN on SG} -body {
    set g [::towcap::ldo::ea_groups]
    list [dict get $g MRX d] [dict get $g MRX g] [dict get $g MRX s] [dict get $g MRT d] [dict get $g MRT g] \
        [dict get $g MRT s] [dict get $g CRST p] [dict get $g CRST m] [dict get $g MRN d] [dict get $g MRN g]
} -result {X RST VSS TAP RST VSS RST VDC RST SG}

test ldo-pair-matched {the centroid pair: four equal PMOS on the tail, two on each input} -body {
    set g [::towcap::ldo::ea_groups]
    set out [list]
    foreach n $::towcap::ldo::pair {
        lappend out [list [dict get $g $n g] [dict get $g $n s] [dict get $g $n b] [dict get $g $n w_um] [dict get $g $n l_um]]
    }
    set out
} -result {{VREFS T T 4 1} {TAP T T 4 1} {TAP T T 4 1} {VREFS T T 4 1}}

test ldo-speedup-ratio {C2 is 2 C1 less the tap's parasitic within 1 fF (R12)} -body {
    expr {abs([::towcap::ldo::speedup_error_ff [::towcap::ldo::ldo_groups]]) < 1.0}
} -result 1

test ldo-speedup-plates {bottom plates of the speed-up capacitors on VSENSE and VSS, tops on TAP (R12)} -body {
    set g [::towcap::ldo::ldo_groups]
    list [dict get $g C1 p] [dict get $g C1 m] [dict get $g C2 p] [dict get $g C2 m]
} -result {TAP VSENSE TAP VSS}

test ldo-speedup-just-past {a C2 one micron wider misses the ratio by more than 1 fF, either way} -body {
    set g [::towcap::ldo::ldo_groups]
    set w [dict get $g C2 w_um]
    set out [list]
    foreach dw {1.0 -1.0} {
        dict set g C2 w_um [expr {$w + $dw}]
        lappend out [expr {abs([::towcap::ldo::speedup_error_ff $g]) > 1.0}]
    }
    set out
} -result {1 1}

test ldo-speedup-missing {no C2 is an error naming it} -body {
    set g [::towcap::ldo::ldo_groups]
    dict unset g C2
    ::towcap::ldo::speedup_error_ff $g
} -returnCodes error -result {tc_ldo has no speed-up capacitor C2}

test ldo-design-fields {a MOS group of 9 fields is refused, naming it} -body {
    with_ea_design {MX {mos sg13_hv_nmos A B C D 1 0.5 1}} { ::towcap::ldo::ea_groups }
} -returnCodes error -result {tc_ea group MX: a MOS group has 10 fields, not 9}

test ldo-design-garbled-width {a width with a unit suffix is refused} -body {
    with_ea_design {MX {mos sg13_hv_nmos A B C D 1u 0.5 1 1}} { ::towcap::ldo::ea_groups }
} -returnCodes error -result {tc_ea group MX: w_um '1u' is not a positive number}

test ldo-design-zero-fingers {no fingers is refused} -body {
    with_ea_design {MX {mos sg13_hv_nmos A B C D 1 0.5 0 1}} { ::towcap::ldo::ea_groups }
} -returnCodes error -result {tc_ea group MX: ng '0' is not a positive integer}

test ldo-design-cap-units {a capacitor of 2.5 units is refused} -body {
    with_ea_design {CX {cap cap_cmim A B 5 5 2.5}} { ::towcap::ldo::ea_groups }
} -returnCodes error -result {tc_ea group CX: unit count '2.5' is not a positive integer}

test ldo-design-kind {a resistor group is refused} -body {
    with_ea_design {RX {res rhigh A B 1 1}} { ::towcap::ldo::ea_groups }
} -returnCodes error -result {tc_ea group RX: kind 'res' is neither mos nor cap}

test ldo-design-finger-range {an hv finger outside the kit's range names the group (R3)} -body {
    with_ea_design {MX {mos sg13_hv_nmos A B C D 1 0.3 1 1}} { ::towcap::ldo::ea_groups }
} -returnCodes error -match glob -result {*MX*}

test ldo-schematics-agree {every device of each design is in its schematic and its sizes, the symbols hold the ports in order} -body {
    set d [scratch ldo-views]
    file copy -force [file join $::root xschem tc_div.sym] [file join $d tc_div.sym]
    file copy -force [file join $::root xschem tc_creg.sym] [file join $d tc_creg.sym]
    ::towcap::ldo::write_views $d test
    set missing [list]
    foreach {cell groups} [list tc_ea [::towcap::ldo::ea_groups] tc_ldo [::towcap::ldo::ldo_groups]] {
        set sch [read_file [file join $d $cell.sch]]
        set sizes [join [::towcap::ldo::sizes_lines $cell $groups] \n]
        foreach name [dict keys [::towcap::ldo::devices $groups]] {
            if {![string match "*name=$name\n*" $sch] || ![string match "*dev $name *" $sizes]} {
                lappend missing $cell.$name
            }
        }
    }
    set pins [dict keys [::towcap::ldo::symbol_pin_places [file join $d tc_ldo.sym]]]
    list $missing $pins
} -result {{} {VDC VREF VREG VSENSE VSS}}

test ldo-instance-pin-count {a sub-cell given too few nets is refused} -body {
    ::towcap::ldo::SchInstance xea tc_ea {VDC VREF} 0 0 [file join $::root xschem tc_ea.sym]
} -returnCodes error -result {instance xea of tc_ea: 2 nets for 6 pins}

test ldo-symbol-missing {a symbol that cannot be read is an error naming it} -body {
    ::towcap::ldo::symbol_pin_places [file join [scratch ldo-nosym] none.sym]
} -returnCodes error -match glob -result {symbol */none.sym cannot be read}

cleanupTests
