# tool/limits.tcl: the locked corners, the own rows, and bad input.
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]
set dir [scratch limits]

test limits-1 {the locked file gives seven corners with their models} -body {
    set c [::towcap::limits::corners $::limits_file]
    list [dict keys $c] [dict get $c ss_cold] [dict get $c tt res]
} -result {{tt ss_cold ss_hot ff_cold ff_hot sf fs} {process ss temp_c -40 res wcs cap bcs} typ}

test limits-2 {the divider budget is read from the own row} -body {
    ::towcap::limits::spec_bound $::config_file div_current max
} -result 25

test limits-3 {a wrong kit is refused} -body {
    write_file $dir/nokit.toml "kind = \"analog\"\nkit = \"nokit\"\n\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\ntemp = 27\n"
    ::towcap::limits::corners $dir/nokit.toml
} -returnCodes error -match glob -result {*names kit 'nokit'*}

test limits-4 {a line that is not key = value is an error, not a skip} -body {
    write_file $dir/garbled.toml "kit = \"ihp-sg13g2\"\n\[\[corner\]\]\nname = \"tt\"\nprocess tt\n"
    ::towcap::limits::corners $dir/garbled.toml
} -returnCodes error -match glob -result {*line 4 cannot be read*}

test limits-5 {a corner without a temperature is an error} -body {
    write_file $dir/notemp.toml "kit = \"ihp-sg13g2\"\n\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\n"
    ::towcap::limits::corners $dir/notemp.toml
} -returnCodes error -match glob -result {*has no 'temp'*}

test limits-6 {a missing file is an error} -body {
    ::towcap::limits::corners $dir/absent.toml
} -returnCodes error -match glob -result {*cannot be read*}

test limits-7 {an unknown process is an error} -body {
    write_file $dir/proc.toml "kit = \"ihp-sg13g2\"\n\[\[corner\]\]\nname = \"x\"\nprocess = \"slow\"\ntemp = 27\n"
    ::towcap::limits::corners $dir/proc.toml
} -returnCodes error -match glob -result {*unknown process 'slow'*}

test limits-8 {a row without the bound asked for is an error} -body {
    ::towcap::limits::spec_bound $::config_file div_current min
} -returnCodes error -match glob -result {*has no 'min' bound*}

cleanupTests
