# Shared by the tests: loads the tool and gives each test file a scratch
# folder under build/tests that it empties first.
set ::root [file dirname [file dirname [file normalize [info script]]]]
foreach f {limits spice subvt fit size rect shunt bias ldo fe xschem opcheck model modelcheck} {
    source [file join $::root tool $f.tcl]
}
proc scratch {name} {
    set d [file join $::root build tests $name]
    file delete -force $d
    file mkdir $d
    return $d
}
proc write_file {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}
proc read_file {path} {
    set fh [open $path r]
    set t [read $fh]
    close $fh
    return $t
}
# Runs the command line in the project's root; returns {exit_code output}.
proc towcap_cli {args} {
    set here [pwd]
    cd $::root
    set rc [catch {exec tclsh tool/towcap.tcl {*}$args 2>@1} out opts]
    cd $here
    regsub {\nchild process exited abnormally$} $out {} out
    if {$rc} {
        set code [lindex [dict get $opts -errorcode] 2]
        if {$code eq ""} { set code 1 }
        return [list $code $out]
    }
    return [list 0 $out]
}
set ::limits_file [file join $::root signoff towcap.limits.toml]
set ::config_file [file join $::root signoff towcap.toml]
set ::fit_file [file join $::root tool data subvt_fit.tcl]

# Runs layout/GENERATOR.tcl (tc_div unless named) on the sizes file SIZES,
# writing under BUILD; returns {exit_code output}. The generator reads both
# paths from the environment, which is restored afterwards.
proc run_generator {sizes build {generator tc_div}} {
    set saved [array get ::env TOWCAP_*]
    set ::env(TOWCAP_SIZES) $sizes
    set ::env(TOWCAP_BUILD) $build
    set rc [catch {exec magic -dnull -noconsole \
        -rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc] \
        [file join $::root layout $generator.tcl] < /dev/null 2>@1} out]
    unset ::env(TOWCAP_SIZES) ::env(TOWCAP_BUILD)
    array set ::env $saved
    return [list $rc $out]
}
