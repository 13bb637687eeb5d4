# tool/bias.tcl and tool/fe.tcl: tc_bias's groups checked field by field,
# chains expanded into devices joined in order, the generated schematic and
# sizes agreeing with the groups; the start-up study's deck filled in and
# refused when its bench is garbled.
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

proc with_design {d body} {
    set saved $::towcap::bias::design
    set ::towcap::bias::design $d
    set rc [catch {uplevel 1 $body} out opts]
    set ::towcap::bias::design $saved
    return -options $opts $out
}

test bias-groups-today {today's design reads, and its ports are the cell's} -body {
    set g [::towcap::bias::groups]
    list [dict get $g MNL nser] [dict get $g MF device] [dict get $g CA kind] $::towcap::bias::ports
} -result {6 sg13_hv_pmos cap {VDC VPRO VSS}}

test bias-groups-fields {a MOS group with a field missing is refused, naming it} -body {
    with_design {MX {mos sg13_hv_pmos A B C D 0.3 10 1}} { ::towcap::bias::groups }
} -returnCodes error -match glob -result {*group MX: a MOS group has 10 fields, not 9*}

test bias-groups-kind {a group of unknown kind is refused} -body {
    with_design {MX {res rhigh A B 1 1}} { ::towcap::bias::groups }
} -returnCodes error -match glob -result {*kind 'res' is neither mos nor cap*}

test bias-groups-garbled {a garbled width is refused} -body {
    with_design {MX {mos sg13_hv_pmos A B C D 0.3u 10 1 1}} { ::towcap::bias::groups }
} -returnCodes error -match glob -result {*w_um '0.3u' is not a positive number*}

test bias-groups-nser {a chain of no devices is refused} -body {
    with_design {MX {mos sg13_hv_pmos A B C D 0.3 10 1 0}} { ::towcap::bias::groups }
} -returnCodes error -match glob -result {*nser '0' is not a positive integer*}

test bias-groups-range {a finger one grid step under the kit's range is refused, naming the group (R3)} -body {
    with_design {MX {mos sg13_hv_pmos A B C D 0.295 10 1 1}} { ::towcap::bias::groups }
} -returnCodes error -match glob -result {*MX*outside the kit's range*}

test bias-chain {a chain of three runs s -> MX_1 -> MX_2 -> MX_3 -> d with one gate and body} -body {
    with_design {MX {mos sg13_hv_pmos D G S B 0.3 10 1 3}} {
        set devs [::towcap::bias::devices [::towcap::bias::groups]]
    }
    set out [list]
    dict for {n d} $devs { lappend out $n [dict get $d s] [dict get $d d] [dict get $d g] [dict get $d b] }
    set out
} -result {MX_1 S MX_1_2 G B MX_2 MX_1_2 MX_2_3 G B MX_3 MX_2_3 D G B}

test bias-sizes-agree {every device of the sizes lines is in the schematic, once} -body {
    set g [::towcap::bias::groups]
    set sch [::towcap::bias::schematic_text $g test]
    set missing [list]
    foreach name [dict keys [::towcap::bias::devices $g]] {
        if {[regexp -all -- "\nname=$name\n|\{name=$name\n" $sch] != 1} { lappend missing $name }
    }
    list [llength [::towcap::bias::sizes_lines $g]] $missing
} -result {44 {}}

set bench "* tb\nvs a b sin(0 {vdd} 1e6)\nbl v 0 i = {iload}\n.control\ntran 2n 150u 0 10n\nmeas tran x max v(v)\n.endc\n.end"
set corners [::towcap::limits::corners $::limits_file]

test fe-deck-filled {the study's deck: parameters filled, models on top, waves written after tran} -body {
    set d [::towcap::fe::deck $bench [dict get $corners tt] 5.0 34e-6 w.txt]
    set lines [split $d \n]
    list [string match {*sin(0 5.0 1e6)*} $d] [string match {*i = 34e-6*} $d] \
        [string match {.lib cornerMOSlv.lib mos_tt*} [lindex $lines 1]] \
        [lindex $lines [expr {[lsearch -regexp $lines {^tran }] + 1}]]
} -result {1 1 1 {wrdata w.txt v(vdc) v(vpro) i(vmsh) i(vmb)}}

test fe-deck-no-tran {a bench without a transient is refused} -body {
    ::towcap::fe::deck "* tb\n.control\nop\n.endc" [dict get $corners tt] 5.0 0 w.txt
} -returnCodes error -match glob -result {*no tran line*}

test fe-deck-unknown-param {a bench naming a parameter the study does not fill is refused} -body {
    ::towcap::fe::deck "* tb\nvs a b {vdd}\nr a b {iload}\n.control\ntran 1n 1u\n.endc" [dict get $corners tt] 5.0 {{iload}} w.txt
} -returnCodes error -match glob -result {*still names the parameter*}

test fe-study-unknown-corner {an unknown corner is refused before any run} -body {
    set d [scratch fe_unknown]
    set f [write_file [file join $d tb.spice] $bench]
    ::towcap::fe::study $f $corners {nokit_corner} {0} $d 1
} -returnCodes error -match glob -result {*unknown corner 'nokit_corner'*}

test fe-study-missing-bench {a missing bench is refused} -body {
    ::towcap::fe::study /nonexistent/tb_fe.spice $corners {tt} {0} [scratch fe_missing] 1
} -returnCodes error -match glob -result {*the fe bench /nonexistent/tb_fe.spice cannot be read*}

cleanupTests
