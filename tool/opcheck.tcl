# Compares the tool's predicted operating points with ngspice .op of a
# netlist (the xschem schematic, or the extracted layout under signoff). A
# node the bench forces is never a compared one (design review R4): that
# would compare the tool with itself.

namespace eval ::towcap::opcheck {}

# Relative errors in percent of each compared figure, and the worst:
# {errors {key pct ...} worst_key K worst_pct P}. Every key must be present
# and a number on both sides; a prediction of zero cannot give an error.
proc ::towcap::opcheck::compare {predicted simulated keys} {
    if {[llength $keys] == 0} {
        error "opcheck compares nothing: no figure was named"
    }
    set errors [dict create]
    set worst_key ""
    set worst -1.0
    foreach k $keys {
        foreach {side d} [list predicted $predicted simulated $simulated] {
            if {![dict exists $d $k]} {
                error "opcheck: the $side operating point has no '$k'"
            }
            if {![::towcap::spice::finite [dict get $d $k]]} {
                error "opcheck: the $side '$k' is '[dict get $d $k]', not a number"
            }
        }
        set p [dict get $predicted $k]
        set s [dict get $simulated $k]
        if {$p == 0} {
            error "opcheck: the predicted '$k' is zero, so no relative error exists"
        }
        set e [expr {abs(double($s) / double($p) - 1.0) * 100.0}]
        dict set errors $k $e
        if {$e > $worst} {
            set worst $e
            set worst_key $k
        }
    }
    return [dict create errors $errors worst_key $worst_key worst_pct $worst]
}

# Design review R4: refuse to compare a node that the bench holds.
proc ::towcap::opcheck::guard_forced {compared_nodes forced_nodes} {
    foreach n $compared_nodes {
        if {[string tolower $n] in [string tolower $forced_nodes]} {
            error "opcheck: node $n is forced by the bench and cannot be compared"
        }
    }
}

# The divider's .op deck: VSENSE held at the sized voltage, the tap and the
# current out of VSENSE read. HEADER holds the models (or a .include of
# signoff's header); NETLIST is included as it is.
proc ::towcap::opcheck::divider_deck {header netlist vsense_v} {
    guard_forced {tap} {vsense}
    return [join [list \
        "* tc_div operating point: VSENSE held, tap and current compared" \
        $header \
        ".include [file normalize $netlist]" \
        "xdut vsense tap 0 tc_div" \
        "vsense vsense 0 $vsense_v" \
        ".control" "set num_threads=1" "op" \
        "let idiv_na = -i(vsense) * 1e9" \
        "let vtap_v = v(tap)" \
        {echo "idiv_na = $&idiv_na"} \
        {echo "vtap_v = $&vtap_v"} \
        ".endc" ".end"] \n]
}

# Runs one corner; returns {simulated {...} errors {...} worst_key worst_pct}.
proc ::towcap::opcheck::divider_corner {div corner_name header netlist rundir} {
    set deck [divider_deck $header $netlist [dict get $div vsense_v]]
    set sim [::towcap::spice::run [file join $rundir op_$corner_name] op $deck {idiv_na vtap_v}]
    set pred [dict get $div predictions $corner_name]
    set cmp [compare $pred $sim {idiv_na vtap_v}]
    dict set cmp simulated $sim
    dict set cmp predicted $pred
    return $cmp
}

# The worst of several corner results: {corner key pct}.
proc ::towcap::opcheck::worst_of {results} {
    set best ""
    set pct -1.0
    set key ""
    dict for {name r} $results {
        if {[dict get $r worst_pct] > $pct} {
            set pct [dict get $r worst_pct]
            set best $name
            set key [dict get $r worst_key]
        }
    }
    if {$best eq ""} {
        error "opcheck has no corner result to judge"
    }
    return [list $best $key $pct]
}

# The verdict on a worst error against the row's limit: 1 inside, 0 past it.
proc ::towcap::opcheck::within {worst_pct limit_pct} {
    foreach v [list $worst_pct $limit_pct] {
        if {![::towcap::spice::finite $v]} {
            error "opcheck: '$v' is not a number to judge"
        }
    }
    return [expr {$worst_pct <= $limit_pct}]
}
