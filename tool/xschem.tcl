# Writes the tool's sizes into the xschem schematics, by instance name, and
# into build/sizes.tcl for the Magic generators, so that both views take the
# same numbers: the schematic's m is the layout's unit count and ng its
# fingers a unit (w in the schematic is the unit's total width, as the kit's
# subcircuit takes it).

namespace eval ::towcap::xschem {}

# Splits schematic text into records: a record ends where its braces close.
proc ::towcap::xschem::records {text path} {
    set out [list]
    set cur ""
    foreach line [split $text \n] {
        if {$cur eq ""} { set cur $line } else { append cur \n $line }
        if {[info complete $cur]} {
            lappend out $cur
            set cur ""
        }
    }
    if {[string trim $cur] ne ""} {
        error "schematic $path ends inside an unclosed record"
    }
    return $out
}

# The attribute text of an instance as an ordered dict; a token that is not
# key=value is an error (the tool only edits plain device instances).
proc ::towcap::xschem::attrs {text inst path} {
    set out [dict create]
    foreach tok [regexp -all -inline {\S+} $text] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.*)$} $tok -> k v]} {
            error "schematic $path: instance $inst has attribute text '$tok' that is not key=value"
        }
        dict set out $k $v
    }
    return $out
}

# Returns the schematic's text with each instance in UPDATES (name -> dict of
# attributes) changed. Every named instance must exist exactly once.
proc ::towcap::xschem::set_attrs {text path updates} {
    set seen [dict create]
    set out [list]
    foreach rec [records $text $path] {
        if {[string match "C *" $rec] && [llength $rec] == 7} {
            set a [lindex $rec 6]
            if {[regexp {(?:^|\s)name=(\S+)} $a -> inst] && [dict exists $updates $inst]} {
                if {[dict exists $seen $inst]} {
                    error "schematic $path has instance $inst twice"
                }
                dict set seen $inst 1
                set d [attrs $a $inst $path]
                dict for {k v} [dict get $updates $inst] { dict set d $k $v }
                set body ""
                dict for {k v} $d { append body "$k=$v\n" }
                set rec [format "C {%s} %s %s %s %s {%s}" [lindex $rec 1] [lindex $rec 2] \
                    [lindex $rec 3] [lindex $rec 4] [lindex $rec 5] $body]
            }
        }
        lappend out $rec
    }
    foreach inst [dict keys $updates] {
        if {![dict exists $seen $inst]} {
            error "schematic $path has no instance $inst"
        }
    }
    return [join $out \n]
}

# The divider's finger width of each instance, instance -> um: the
# sizing's record device_w_um when it gives one, else its one w_um for
# every device. The record must name each instance once and nothing else,
# each with a positive number.
proc ::towcap::xschem::divider_widths {div} {
    set insts [dict get $div instances]
    set out [dict create]
    if {![dict exists $div device_w_um]} {
        foreach inst $insts { dict set out $inst [dict get $div w_um] }
        return $out
    }
    set rec [dict get $div device_w_um]
    if {[catch {dict size $rec}] || [llength $rec] != 2 * [dict size $rec]} {
        error "the divider's device_w_um '$rec' is not a list of instance and width in um"
    }
    dict for {inst w} $rec {
        if {$inst ni $insts} {
            error "the divider's device_w_um names $inst, which is not one of its instances ($insts)"
        }
        if {![string is double -strict $w] || $w <= 0} {
            error "the divider's device_w_um gives $inst the width '$w', which is not a positive number of um"
        }
    }
    foreach inst $insts {
        if {![dict exists $rec $inst]} {
            error "the divider's device_w_um gives no width for $inst"
        }
        dict set out $inst [dict get $rec $inst]
    }
    return $out
}

# The attribute updates of the divider's instances from its sizing, each
# with its own finger width.
proc ::towcap::xschem::divider_updates {div} {
    set up [dict create]
    dict for {inst w} [divider_widths $div] {
        dict set up $inst [mos_attrs $inst [dict get $div device] $w \
            [dict get $div l_um] [dict get $div ng] [dict get $div units]]
    }
    return $up
}

# One MOS instance's attributes: NG fingers of W_UM x L_UM (w is their
# total, as the kit's subcircuit takes it) and M units, the finger checked
# against the kit's range with the instance named (design review R3).
proc ::towcap::xschem::mos_attrs {inst device w_um l_um ng m} {
    ::towcap::subvt::check_finger $device $inst $w_um $l_um
    return [dict create w [Um [expr {$w_um * $ng}]] l [Um $l_um] ng $ng m $m model $device]
}

# A length in um as xschem writes it, on the 5 nm grid.
proc ::towcap::xschem::Um {v} {
    set nm [expr {round($v * 1000.0)}]
    if {abs($nm - $v * 1000.0) > 1e-6 || $nm % 5} {
        error "size $v um is not on the kit's 5 nm grid"
    }
    return [format %gu [expr {$nm / 1000.0}]]
}

# The attribute updates of tc_cin's one instance: m units of w x l.
proc ::towcap::xschem::cin_updates {cin} {
    return [dict create C1 [dict create w [Um [dict get $cin unit_w_um]] \
        l [Um [dict get $cin unit_l_um]] m [dict get $cin units]]]
}

# The attribute updates of tc_rect's instances, by group: w is the total
# of ng fingers, as the kit's subcircuit takes it (design review R3).
proc ::towcap::xschem::rect_updates {rect} {
    set up [dict create]
    dict for {inst group} [dict get $rect instances] {
        set g [dict get $rect groups $group]
        dict set up $inst [mos_attrs $inst [dict get $g device] [dict get $g w_um] \
            [dict get $g l_um] [dict get $g ng] 1]
    }
    return $up
}

# The attribute updates of tc_shunt's one instance.
proc ::towcap::xschem::shunt_updates {shunt} {
    return [dict create [dict get $shunt instance] [mos_attrs [dict get $shunt instance] \
        [dict get $shunt device] [dict get $shunt w_um] [dict get $shunt l_um] [dict get $shunt ng] 1]]
}

# The sizes file's lines of tc_cin, tc_rect and tc_shunt.
proc ::towcap::xschem::front_sizes_lines {cin rect {shunt {}}} {
    set lines [list]
    foreach k {unit_w_um unit_l_um units} {
        lappend lines "dict set sizes tc_cin $k [dict get $cin $k]"
    }
    dict for {group g} [dict get $rect groups] {
        if {$group ni [dict values [dict get $rect instances]]} { continue }
        lappend lines "dict set sizes tc_rect $group {w_um [dict get $g w_um] l_um [dict get $g l_um] ng [dict get $g ng]}"
    }
    if {[dict size $shunt]} {
        foreach k {w_um l_um ng} {
            lappend lines "dict set sizes tc_shunt $k [dict get $shunt $k]"
        }
    }
    return $lines
}

# The text of build/sizes.tcl: one dict, `sizes`, cell -> its layout sizes.
# The divider's own finger width per device (device_w_um) follows its
# devices when the sizing gives one.
proc ::towcap::xschem::sizes_text {div command {front_lines {}}} {
    set div_lines [list \
        "dict set sizes tc_div w_um [dict get $div w_um]" \
        "dict set sizes tc_div l_um [dict get $div l_um]" \
        "dict set sizes tc_div ng [dict get $div ng]" \
        "dict set sizes tc_div units [dict get $div units]" \
        "dict set sizes tc_div devices {[dict get $div instances]}"]
    if {[dict exists $div device_w_um]} {
        lappend div_lines "dict set sizes tc_div device_w_um {[divider_widths $div]}"
    }
    return [join [list \
        "# Generated by tool/xschem.tcl ($command): the sizes the layout" \
        "# generators draw. Do not edit: rerun the command." \
        "set sizes \[dict create\]" {*}$div_lines {*}$front_lines] \n]
}

# A schematic's text with UPDATES applied, read from PATH.
proc ::towcap::xschem::updated {sch_path updates} {
    if {![file readable $sch_path]} {
        error "schematic $sch_path cannot be read"
    }
    set fh [open $sch_path r]
    set text [read -nonewline $fh]
    close $fh
    return [set_attrs $text $sch_path $updates]
}

# Writes every view. SCHEMATICS is {path updates ...}. Everything is
# computed before the first write, so an error leaves the schematics and
# the sizes file as they were.
proc ::towcap::xschem::write_views {schematics sizes_path sizes_body} {
    set writes [list]
    foreach {sch_path updates} $schematics {
        lappend writes $sch_path [updated $sch_path $updates]
    }
    lappend writes $sizes_path $sizes_body
    file mkdir [file dirname $sizes_path]
    foreach {path body} $writes {
        set fh [open $path.tmp w]
        puts $fh $body
        close $fh
    }
    foreach {path body} $writes {
        file rename -force $path.tmp $path
    }
}

# The divider alone: its schematic and a sizes file of tc_div.
proc ::towcap::xschem::write_divider {div sch_path sizes_path command} {
    write_views [list $sch_path [divider_updates $div]] $sizes_path [sizes_text $div $command]
}
