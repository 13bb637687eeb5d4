# The re-simulation budget's merge step (architecture section 5, design
# review R24): Magic's extraction writes one instance a finger, and a
# transient's cost goes with PSP instances. Identical fingers in parallel
# become one instance with m:
#   - MOS (the kit's four-terminal subcircuits): the same model, the same
#     gate and bulk, the same drain and source once the two are put in
#     order (the lesser name first; ad/as and pd/ps swap with them, as the
#     PSP model is symmetric), and every other parameter equal as written;
#     a MOS capacitor, its drain, source and bulk on one net, merges
#     whatever its ad, as, pd and ps, which Magic gives unevenly there (the
#     net's whole diffusion on one finger's source): its junctions are
#     shorted, and the merged instance takes their mean, so their totals stay;
#   - MIM units (cap_cmim): the same two nets in the same order (the top
#     plate comes first) and every parameter equal.
# Everything else (wiring capacitances, resistors, series chains, comments)
# passes through as it was written. m is a sum: the kit's models take it as
# the multiplier and scale each instance's delvto and factuo spread by
# sqrt(m*w*l), as for the fingers apart; dw and dl are drawn once an
# instance, so a merged device's width and length spread is one finger's,
# larger than the fingers' mean by up to sqrt(m) (docs/review.md, issue 14).
#
#   ::towcap::merge::file_merge IN OUT CELL   writes OUT, returns the counts
namespace eval ::towcap::merge {
    variable mos_models {sg13_hv_nmos sg13_hv_pmos sg13_lv_nmos sg13_lv_pmos}
    variable cap_models {cap_cmim}
    variable junctions {ad as pd ps}
}

# The file's logical lines: each is {text physical_lines}, a '+' line joined
# to the one before it.
proc ::towcap::merge::logical_lines {text what} {
    set out {}
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[string index [string trimleft $line] 0] eq "+"} {
            if {![llength $out]} {
                error "$what: line $n continues a line that is not there"
            }
            lassign [lindex $out end] t phys
            lset out end [list "$t [string range [string trimleft $line] 1 end]" \
                [concat $phys [list $line]]]
            continue
        }
        lappend out [list $line [list $line]]
    }
    # The text's last newline leaves one empty line behind.
    if {[llength $out] && [lindex $out end 0] eq ""} { set out [lrange $out 0 end-1] }
    return $out
}

# One X line as a dict: name, nets, model, params (an ordered list of
# key value), or an error naming the line.
proc ::towcap::merge::parse_instance {text what} {
    set toks [regexp -all -inline {\S+} $text]
    set name [lindex $toks 0]
    # Nets and the model are words with no '='; every word after the model
    # is a key=value pair, and a bare word among them is a garbled line.
    set words {}
    set params {}
    foreach tok [lrange $toks 1 end] {
        if {[string first = $tok] < 0} {
            if {[llength $params]} {
                error "$what: instance '$name' has a word '$tok' among its parameters"
            }
            lappend words $tok
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $tok -> key value]} {
            error "$what: instance '$name' has a parameter '$tok' that is not key=value"
        }
        set key [string tolower $key]
        if {[dict exists $params $key]} {
            error "$what: instance '$name' gives parameter '$key' twice"
        }
        dict set params $key $value
    }
    if {[llength $words] < 2} {
        error "$what: instance '$text' has no nets or no model"
    }
    return [dict create name $name nets [lrange $words 0 end-1] model [lindex $words end] params $params]
}

# m as a positive integer (1 where it is not written).
proc ::towcap::merge::multiplier {inst what} {
    set p [dict get $inst params]
    if {![dict exists $p m]} { return 1 }
    set m [dict get $p m]
    if {![string is integer -strict $m] || $m < 1} {
        error "$what: instance '[dict get $inst name]' has m=$m, not a positive whole number"
    }
    return $m
}

# A MOS finger with its drain and source in order: the lesser name first,
# and the drain's junction parameters swapped with the source's.
proc ::towcap::merge::ordered_mos {inst} {
    lassign [dict get $inst nets] d g s b
    if {[string compare $d $s] <= 0} { return $inst }
    set p [dict get $inst params]
    set q {}
    set swap {ad as as ad pd ps ps pd}
    foreach {k v} $p {
        if {[dict exists $swap $k]} { set k [dict get $swap $k] }
        dict set q $k $v
    }
    # Keep the first instance's written order of keys.
    set r {}
    foreach k [dict keys $p] { dict set r $k [dict get $q $k] }
    dict set inst nets [list $s $g $d $b]
    dict set inst params $r
    return $inst
}

# What must be equal for two instances to merge: model, nets, and every
# parameter but m (and but a MOS capacitor's junctions).
proc ::towcap::merge::key {inst} {
    variable junctions
    set p [dict remove [dict get $inst params] m]
    if {[shorted $inst]} {
        set p [dict remove $p {*}$junctions]
    }
    set sorted {}
    foreach k [lsort [dict keys $p]] { lappend sorted $k [dict get $p $k] }
    return [list [dict get $inst model] [dict get $inst nets] $sorted]
}

# Whether INST is a MOS capacitor: drain, source and bulk on one net.
proc ::towcap::merge::shorted {inst} {
    set nets [dict get $inst nets]
    if {[llength $nets] != 4} { return 0 }
    lassign $nets d g s b
    return [expr {$d eq $s && $s eq $b}]
}

# The junction parameters of INST times its multiplier M, as numbers.
proc ::towcap::merge::junction_sums {inst m what} {
    variable junctions
    set out [dict create]
    foreach k $junctions {
        set v 0.0
        if {[dict exists $inst params $k]} {
            set v [si [dict get $inst params $k] $what]
        }
        dict set out $k [expr {$v * $m}]
    }
    return $out
}

proc ::towcap::merge::format_instance {inst m} {
    set p [dict remove [dict get $inst params] m]
    set words [concat [list [dict get $inst name]] [dict get $inst nets] [list [dict get $inst model]]]
    foreach {k v} $p { lappend words $k=$v }
    lappend words m=$m
    return [join $words " "]
}

# Merges one netlist's text; returns {text counts} with counts a dict of
# mos_in mos_out cap_in cap_out.
proc ::towcap::merge::merge_text {text what} {
    variable mos_models
    variable cap_models
    set lines [logical_lines $text $what]
    set in_sub 0
    set subs 0
    set devices 0
    # groups: {subcircuit number, key} -> the first finger, its lines, the
    # summed m and the finger count; plan: what each logical line becomes
    # (its own lines, its group's one line, or nothing).
    set groups [dict create]
    set plan {}
    set counts [dict create mos_in 0 mos_out 0 cap_in 0 cap_out 0]
    foreach entry $lines {
        lassign $entry t phys
        set word [string tolower [lindex [regexp -all -inline {\S+} $t] 0]]
        if {$word eq ".subckt"} {
            if {$in_sub} { error "$what: a .subckt opens inside another" }
            set in_sub 1
            incr subs
            set devices 0
            lappend plan [list lines $phys]
            continue
        }
        if {$word eq ".ends"} {
            if {!$in_sub} { error "$what: .ends with no .subckt" }
            if {$devices == 0} { error "$what: the subcircuit has no devices" }
            set in_sub 0
            lappend plan [list lines $phys]
            continue
        }
        if {!$in_sub || [string index $word 0] ne "x"} {
            if {$in_sub && [regexp {^[a-z]} $word]} { incr devices }
            lappend plan [list lines $phys]
            continue
        }
        incr devices
        set inst [parse_instance $t $what]
        set model [string tolower [dict get $inst model]]
        set kind ""
        if {$model in $mos_models} {
            if {[llength [dict get $inst nets]] != 4} {
                error "$what: MOS instance '[dict get $inst name]' has [llength [dict get $inst nets]] nets, not 4"
            }
            set kind mos
            set inst [ordered_mos $inst]
        } elseif {$model in $cap_models} {
            if {[llength [dict get $inst nets]] != 2} {
                error "$what: MIM instance '[dict get $inst name]' has [llength [dict get $inst nets]] nets, not 2"
            }
            set kind cap
        }
        if {$kind eq ""} {
            lappend plan [list lines $phys]
            continue
        }
        dict incr counts ${kind}_in
        set m [multiplier $inst $what]
        set k [list $subs {*}[key $inst]]
        set sums [expr {$kind eq "mos" && [shorted $inst] ? [junction_sums $inst $m $what] : {}}]
        if {[dict exists $groups $k]} {
            set g [dict get $groups $k]
            dict set g m [expr {[dict get $g m] + $m}]
            dict set g fingers [expr {[dict get $g fingers] + 1}]
            dict for {j v} $sums { dict set g sums $j [expr {[dict get $g sums $j] + $v}] }
            dict set groups $k $g
            lappend plan [list none]
        } else {
            dict incr counts ${kind}_out
            dict set groups $k [dict create inst $inst m $m fingers 1 phys $phys sums $sums]
            lappend plan [list group $k]
        }
    }
    if {$in_sub} { error "$what: the subcircuit has no .ends" }
    if {$subs == 0} { error "$what: no .subckt" }
    set out {}
    foreach step $plan {
        switch -- [lindex $step 0] {
            lines { lappend out {*}[lindex $step 1] }
            none {}
            group {
                set g [dict get $groups [lindex $step 1]]
                if {[dict get $g fingers] == 1} {
                    lappend out {*}[dict get $g phys]
                } else {
                    set inst [dict get $g inst]
                    dict for {j v} [dict get $g sums] {
                        dict set inst params $j [format %.6g [expr {$v / [dict get $g m]}]]
                    }
                    lappend out [format_instance $inst [dict get $g m]]
                }
            }
        }
    }
    return [list [join $out \n]\n $counts]
}

# Total width (w times m, in um) of each MOS quadruple: model, the drain and
# source as an unordered pair, gate, bulk and length. The merged netlist
# must hold the same totals as the extracted one.
proc ::towcap::merge::width_totals {text what} {
    variable mos_models
    set totals [dict create]
    foreach entry [logical_lines $text $what] {
        set t [lindex $entry 0]
        if {[string tolower [string index [string trimleft $t] 0]] ne "x"} { continue }
        set inst [parse_instance $t $what]
        if {[string tolower [dict get $inst model]] ni $mos_models} { continue }
        set inst [ordered_mos $inst]
        set p [dict get $inst params]
        foreach need {w l} {
            if {![dict exists $p $need]} {
                error "$what: MOS instance '[dict get $inst name]' has no $need"
            }
        }
        set w [::towcap::merge::si [dict get $p w] $what]
        set k [list [dict get $inst model] [dict get $inst nets] [dict get $p l]]
        set add [expr {$w * 1e6 * [multiplier $inst $what]}]
        if {[dict exists $totals $k]} {
            dict set totals $k [expr {[dict get $totals $k] + $add}]
        } else {
            dict set totals $k $add
        }
    }
    return $totals
}

# A SPICE number with its scale letter (10u, 1.9p, 3e-6).
proc ::towcap::merge::si {text what} {
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?$} $text -> num scale]} {
        error "$what: '$text' is not a number"
    }
    set f [dict create "" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9]
    return [expr {$num * [dict get $f [string tolower $scale]]}]
}

proc ::towcap::merge::file_merge {in out cell} {
    if {![file readable $in]} {
        error "the extracted netlist $in of $cell is missing; `make merged` writes it with signoff extract"
    }
    set fh [open $in r]
    set text [read $fh]
    close $fh
    lassign [merge_text $text $in] merged counts
    # The merge keeps every MOS width on its nets; a difference here is
    # a fault of the merge, not of the layout.
    set before [width_totals $text $in]
    set after [width_totals $merged "the merged $cell"]
    if {[lsort [dict keys $before]] ne [lsort [dict keys $after]]} {
        error "merging $in changed the set of MOS quadruples"
    }
    dict for {k w} $before {
        if {abs([dict get $after $k] - $w) > 1e-6 * max(1.0, $w)} {
            error "merging $in changed the total width of $k from $w to [dict get $after $k] um"
        }
    }
    set head [format "* %s: merged by `tclsh tool/towcap.tcl merge %s` from %s (generated; do not edit):\n* %d MOS instances became %d, %d MIM units became %d\n" \
        $cell $cell $in [dict get $counts mos_in] [dict get $counts mos_out] \
        [dict get $counts cap_in] [dict get $counts cap_out]]
    file mkdir [file dirname $out]
    set fh [open $out w]
    puts -nonewline $fh $head$merged
    close $fh
    return $counts
}
