# TOWCAP: sizes the capacitively coupled supply interface from the
# specification and compares its predictions with ngspice.
#
#   tclsh tool/towcap.tcl size         sizes and prints predicted figures
#   tclsh tool/towcap.tcl fit          refits tool/data/subvt_fit.tcl (ngspice)
#   tclsh tool/towcap.tcl check-fit    each fitted figure against a second simulation
#   tclsh tool/towcap.tcl schematics   writes sizes into xschem/*.sch and build/sizes.tcl
#   tclsh tool/towcap.tcl opcheck      predicted against ngspice .op of a netlist
#
# Options (all commands): --limits FILE (the locked specification),
# --config FILE (the project's configuration with its own rows), --fit FILE,
# --rundir DIR. schematics: --sch FILE --sizes FILE. opcheck: --netlist FILE
# --corner NAME|all, or --signoff to run as a signoff bench command.

set towcap_dir [file dirname [file normalize [info script]]]
foreach f {limits spice subvt fit size xschem opcheck} {
    source [file join $towcap_dir $f.tcl]
}

namespace eval ::towcap::cli {
    variable defaults {
        --limits signoff/towcap.limits.toml
        --config signoff/towcap.toml
        --fit tool/data/subvt_fit.tcl
        --rundir build/runs
        --sch xschem/tc_div.sch
        --sizes build/sizes.tcl
        --netlist build/spice/tc_div.spice
        --corner all
    }
    variable flags {--signoff}
}

proc ::towcap::cli::options {argv} {
    variable defaults
    variable flags
    set opts $defaults
    foreach f $flags { dict set opts $f 0 }
    while {[llength $argv]} {
        set argv [lassign $argv key]
        if {$key in $flags} {
            dict set opts $key 1
            continue
        }
        if {![dict exists $defaults $key]} {
            error "unknown option '$key'; options are [dict keys $defaults] $flags"
        }
        if {![llength $argv]} {
            error "option $key needs a value"
        }
        set argv [lassign $argv value]
        dict set opts $key $value
    }
    return $opts
}

proc ::towcap::cli::emit {name value {fmt %.6g}} {
    puts "$name = [format $fmt $value]"
}

# Everything the sizing reads, checked before anything runs.
proc ::towcap::cli::inputs {opts} {
    set corners [::towcap::limits::corners [dict get $opts --limits]]
    set fit [::towcap::subvt::load [dict get $opts --fit] $corners]
    set budget [::towcap::limits::spec_bound [dict get $opts --config] $::towcap::size::current_row max]
    set mc [::towcap::limits::spec_bound [dict get $opts --config] $::towcap::size::mc_row max]
    return [dict create corners $corners fit $fit budget_na $budget mc_pct $mc]
}

proc ::towcap::cli::sized_divider {opts} {
    set in [inputs $opts]
    return [::towcap::size::divider [dict get $in fit] [dict get $in corners] \
        [dict get $in budget_na] [dict get $in mc_pct]]
}

proc ::towcap::cli::cmd_size {opts} {
    set div [sized_divider $opts]
    puts "# tc_div: [llength [dict get $div instances]] x [dict get $div device], [dict get $div units] units x [dict get $div ng] finger(s) of [dict get $div w_um]/[dict get $div l_um] um, VSENSE [dict get $div vsense_v] V"
    emit div.ng [dict get $div ng]
    emit div.units [dict get $div units]
    emit div.sigma_tap_pct [dict get $div sigma_tap_pct] %.4f
    puts "div.worst_corner = [dict get $div worst_corner]"
    dict for {name p} [dict get $div predictions] {
        emit div.$name.idiv_na [dict get $p idiv_na] %.4g
        emit div.$name.vtap_v [dict get $p vtap_v] %.6f
        emit div.$name.vreg_shift_x8_mv [dict get $p vreg_shift_x8_mv] %.2f
    }
}

proc ::towcap::cli::cmd_fit {opts} {
    set corners [::towcap::limits::corners [dict get $opts --limits]]
    set fit [::towcap::fit::write [::towcap::size::fit_fingers] $corners \
        [dict get $opts --rundir] [dict get $opts --fit] "tclsh tool/towcap.tcl fit"]
    dict for {device fingers} $fit {
        dict for {key entry} $fingers {
            dict for {name p} [dict get $entry corners] {
                foreach k {i0_a vth_v n resid_pct} {
                    emit fit.$device.$key.$name.$k [dict get $p $k]
                }
            }
        }
    }
}

# The finger the sizing uses, at tt, against a second simulation.
proc ::towcap::cli::cmd_check_fit {opts} {
    set in [inputs $opts]
    set div [sized_divider $opts]
    set device [dict get $div device]
    set r [::towcap::fit::second_simulation [dict get $in fit] $device [dict get $div w_um] \
        [dict get $div l_um] tt [dict get $in corners tt] [dict get $opts --rundir]]
    puts "# finger [dict get $div w_um]/[dict get $div l_um] um of $device at tt"
    dict for {k v} $r {
        if {$k ne "misses"} { emit check_fit.$device.$k $v }
    }
    foreach miss [dict get $r misses] { puts "MISS: $miss" }
    if {[llength [dict get $r misses]]} {
        puts "check-fit FAIL"
        exit 1
    }
    puts "check-fit PASS"
}

proc ::towcap::cli::cmd_schematics {opts} {
    set div [sized_divider $opts]
    ::towcap::xschem::write_divider $div [dict get $opts --sch] [dict get $opts --sizes] \
        "tclsh tool/towcap.tcl schematics"
    puts "wrote [dict get $opts --sch] and [dict get $opts --sizes]"
}

# opcheck on a netlist at one or all corners; under signoff, on the netlist
# and corner that signoff gives, printing the worst error for its row.
proc ::towcap::cli::cmd_opcheck {opts} {
    set div [sized_divider $opts]
    set corners [::towcap::limits::corners [dict get $opts --limits]]
    if {[dict get $opts --signoff]} {
        foreach v {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_CORNER SIGNOFF_DIR} {
            if {![info exists ::env($v)] || $::env($v) eq ""} {
                error "opcheck --signoff runs under signoff, which sets $v; it is not set"
            }
        }
        set name $::env(SIGNOFF_CORNER)
        if {![dict exists $corners $name]} {
            error "signoff's corner '$name' is not a locked corner"
        }
        set header ".include [file normalize $::env(SIGNOFF_HEADER)]"
        set r [::towcap::opcheck::divider_corner $div $name $header $::env(SIGNOFF_NETLIST) \
            [file join $::env(SIGNOFF_DIR) towcap]]
        Report $name $r
        emit worst_err_pct [dict get $r worst_pct] %.4f
        return
    }
    set which [dict get $opts --corner]
    if {$which eq "all"} {
        set names [dict keys $corners]
    } elseif {[dict exists $corners $which]} {
        set names [list $which]
    } else {
        error "unknown corner '$which'; corners are [dict keys $corners]"
    }
    set netlist [dict get $opts --netlist]
    if {![file readable $netlist]} {
        error "netlist $netlist cannot be read"
    }
    set results [dict create]
    foreach name $names {
        set header [::towcap::spice::corner_header [dict get $corners $name]]
        set r [::towcap::opcheck::divider_corner $div $name $header $netlist \
            [file join [dict get $opts --rundir] opcheck]]
        Report $name $r
        dict set results $name $r
    }
    lassign [::towcap::opcheck::worst_of $results] at key pct
    puts "opcheck.worst = $at $key"
    emit opcheck.worst_err_pct $pct %.4f
    set limit [::towcap::limits::spec_bound [dict get $opts --config] div_op_agreement max]
    if {![::towcap::opcheck::within $pct $limit]} {
        puts "opcheck FAIL: [format %.2f $pct]% at $at ($key) exceeds $limit%"
        exit 1
    }
    puts "opcheck PASS: worst [format %.2f $pct]% at $at ($key), limit $limit%"
}

proc ::towcap::cli::Report {name r} {
    foreach k {idiv_na vtap_v} {
        emit op.$name.$k.predicted [dict get $r predicted $k]
        emit op.$name.$k.simulated [dict get $r simulated $k]
        emit op.$name.$k.err_pct [dict get $r errors $k] %.4f
    }
}

proc ::towcap::cli::main {argv} {
    set argv [lassign $argv cmd]
    set commands {size fit check-fit schematics opcheck}
    if {$cmd ni $commands} {
        error "unknown command '$cmd'; commands are $commands"
    }
    set opts [options $argv]
    cmd_[string map {- _} $cmd] $opts
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::towcap::cli::main $argv} msg]} {
        puts stderr "towcap: $msg"
        exit 1
    }
}
