# tool/xschem.tcl and the command line: sizes go into the schematic by
# instance name, and bad input (a garbled fit, a missing corner, an unknown
# device or kit) is a clear error that writes nothing.
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
set dir [scratch xschem]
set sch [file join $::root xschem tc_div.sch]

test xschem-set {an instance's sizes are replaced and others kept} -body {
    set t [read_file $sch]
    set new [::towcap::xschem::set_attrs $t $sch {M3 {w 2u l 5u ng 2 m 4}}]
    list [regexp {name=M3\nl=5u\nw=2u\nng=2\nm=4\n} $new] [regexp {name=M2\nl=[0-9.]+u\nw=1u} $new]
} -result {1 1}

test xschem-missing {a missing instance is an error} -body {
    ::towcap::xschem::set_attrs [read_file $sch] $sch {M7 {w 1u}}
} -returnCodes error -match glob -result {*has no instance M7}

test xschem-grid {a size off the 5 nm grid is an error} -body {
    ::towcap::xschem::Um 1.0021
} -returnCodes error -match glob -result {*not on the kit's 5 nm grid}

test xschem-committed {the committed schematic holds the tool's current sizes} -body {
    set c [::towcap::limits::corners $::limits_file]
    set f [::towcap::subvt::load $::fit_file $c]
    set div [::towcap::size::divider $f $c 25 2]
    set t [read_file $sch]
    expr {[::towcap::xschem::set_attrs $t $sch [::towcap::xschem::divider_updates $div]] eq $t}
} -result 1

# The divider's per-device widths (device_w_um): equal widths give what the
# one w_um gave, a device of its own width reaches the schematic and the
# sizes file, and a garbled record is an error naming it.
set ::div_now [::towcap::size::divider [::towcap::subvt::load $::fit_file \
    [::towcap::limits::corners $::limits_file]] [::towcap::limits::corners $::limits_file] 25 2]

test xschem-widths-equal {equal per-device widths: the schematic and sizes of one w_um, plus the record's line} -body {
    set t [read_file $sch]
    set old [dict remove $::div_now device_w_um]
    set a [::towcap::xschem::set_attrs $t $sch [::towcap::xschem::divider_updates $::div_now]]
    set b [::towcap::xschem::set_attrs $t $sch [::towcap::xschem::divider_updates $old]]
    set new_lines [split [::towcap::xschem::sizes_text $::div_now cmd] \n]
    set old_lines [split [::towcap::xschem::sizes_text $old cmd] \n]
    list [expr {$a eq $b}] [expr {[lsearch -all -inline -not -glob $new_lines *device_w_um*] eq $old_lines}] \
        [lsearch -inline -glob $new_lines *device_w_um*]
} -result {1 1 {dict set sizes tc_div device_w_um {M1 1.0 M2 1.0 M3 1.0 M4 1.0 M5 1.0 M6 1.0}}}

test xschem-widths-x8 {M6 eight times wider reaches the schematic and the sizes, the others unchanged} -body {
    set div $::div_now
    dict set div device_w_um M6 8.0
    set new [::towcap::xschem::set_attrs [read_file $sch] $sch [::towcap::xschem::divider_updates $div]]
    list [regexp {name=M6\nl=3.5u\nw=8u\nng=1\nm=2\n} $new] [regexp {name=M5\nl=3.5u\nw=1u\nng=1\nm=2\n} $new] \
        [lsearch -inline -glob [split [::towcap::xschem::sizes_text $div cmd] \n] *device_w_um*]
} -result {1 1 {dict set sizes tc_div device_w_um {M1 1.0 M2 1.0 M3 1.0 M4 1.0 M5 1.0 M6 8.0}}}

test xschem-widths-garbled {a per-device width that is not a number is an error naming the record and device} -body {
    set div $::div_now
    dict set div device_w_um M6 8.0x
    ::towcap::xschem::divider_updates $div
} -returnCodes error -result {the divider's device_w_um gives M6 the width '8.0x', which is not a positive number of um}

test xschem-widths-unknown {a per-device width for no instance is an error} -body {
    set div $::div_now
    dict set div device_w_um M7 1.0
    ::towcap::xschem::sizes_text $div cmd
} -returnCodes error -match glob -result {the divider's device_w_um names M7, which is not one of its instances*}

test xschem-widths-odd {a record that is not instance-width pairs is an error} -body {
    set div $::div_now
    dict set div device_w_um {M1 1.0 M2}
    ::towcap::xschem::divider_updates $div
} -returnCodes error -result {the divider's device_w_um 'M1 1.0 M2' is not a list of instance and width in um}

# The command line with bad input: exit 1, a sentence, nothing written.
proc bad_run {name args} {
    set d [file join $::dir $name]
    file mkdir $d
    file copy -force $::sch $d/tc_div.sch
    set before [read_file $d/tc_div.sch]
    lassign [towcap_cli schematics --sch $d/tc_div.sch --sizes $d/sizes.tcl {*}$args] rc out
    list $rc [expr {[read_file $d/tc_div.sch] eq $before}] [file exists $d/sizes.tcl] $out
}

test cli-garbled-fit {a garbled fit file: error, nothing written} -body {
    write_file $dir/garbled_fit.tcl "set fit \{ sg13_lv_pmos \{"
    bad_run garbled --fit $dir/garbled_fit.tcl
} -match glob -result {1 1 0 {towcap: fit file */garbled_fit.tcl is garbled*}}

test cli-missing-corner {a fit missing a corner: error, nothing written} -body {
    set t [read_file $::fit_file]
    regsub -all -line {^\s*ff_cold .*$} $t {} t
    write_file $dir/nocorner_fit.tcl $t
    bad_run nocorner --fit $dir/nocorner_fit.tcl
} -match glob -result {1 1 0 {towcap: fit file *has no fit at corner ff_cold}}

test cli-unknown-device {an unknown device in the fit: error, nothing written} -body {
    write_file $dir/nokit_fit.tcl [string map {sg13_lv_pmos nokit_lv_pmos} [read_file $::fit_file]]
    bad_run nokitdev --fit $dir/nokit_fit.tcl
} -match glob -result {1 1 0 {towcap: unknown device 'nokit_lv_pmos'*}}

test cli-wrong-kit {a specification for another kit: error, nothing written} -body {
    write_file $dir/nokit.toml [string map {{kit = "ihp-sg13g2"} {kit = "nokit"}} [read_file $::limits_file]]
    bad_run nokit --limits $dir/nokit.toml
} -match glob -result {1 1 0 {towcap: limits file */nokit.toml names kit 'nokit'*}}

test cli-unknown-option {an unknown option is an error} -body {
    towcap_cli size --corners tt
} -match glob -result {1 {towcap: unknown option '--corners'*}}

test cli-unknown-command {an unknown command is an error} -body {
    towcap_cli sizes
} -match glob -result {1 {towcap: unknown command 'sizes'*}}

test cli-signoff-env {opcheck --signoff outside signoff says what is missing} -body {
    towcap_cli opcheck --signoff
} -match glob -result {1 {towcap: opcheck --signoff runs under signoff, which sets SIGNOFF_*}}

cleanupTests
