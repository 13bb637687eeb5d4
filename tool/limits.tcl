# Reads the subset of the sign-off TOML files that the tool sizes against, so
# that every target has one source: the locked signoff/towcap.limits.toml
# (kit, corners) and the project's signoff/towcap.toml (its own sub-block
# rows, such as the divider's current budget). Only the forms these files use
# are read: [[table]] headers, key = "string", key = number, key = true/false
# and one-line inline tables or arrays, which are kept as their raw text.
# Anything else inside a table that the tool reads is an error, never a skip.

namespace eval ::towcap::limits {
    variable kits_here {ihp-sg13g2}
}

# Returns a list of {kind dict} pairs, one per [[kind]] table, plus the
# top-level keys under kind "top".
proc ::towcap::limits::parse {path} {
    set text [::towcap::spice::read_text $path "limits file"]
    set tables [list]
    set kind top
    set cur [dict create]
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {[regexp {^\[\[([A-Za-z_.]+)\]\]$} $line -> name]} {
            lappend tables $kind $cur
            set kind $name
            set cur [dict create]
            continue
        }
        if {[regexp {^\[([A-Za-z_.]+)\]$} $line -> name]} {
            lappend tables $kind $cur
            set kind $name
            set cur [dict create]
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+)$} $line -> key value]} {
            error "limits file $path line $lineno cannot be read: $line"
        }
        dict set cur $key [ParseValue $value $path $lineno]
    }
    lappend tables $kind $cur
    return $tables
}

# A TOML scalar as Tcl: strings lose their quotes, numbers must be numbers;
# arrays and inline tables stay raw (the tool does not size from them).
proc ::towcap::limits::ParseValue {raw path lineno} {
    set raw [string trim [regsub {\s+#[^"]*$} $raw ""]]
    if {[regexp {^"([^"]*)"$} $raw -> s]} { return $s }
    if {$raw in {true false}} { return $raw }
    if {[string is double -strict $raw]} { return $raw }
    if {[regexp {^[\[\{].*[\]\}]$} $raw]} { return $raw }
    error "limits file $path line $lineno: value '$raw' is neither a string, a number nor an array"
}

# The locked corners as a dict name -> {process temp_c res cap}, in file order.
proc ::towcap::limits::corners {path} {
    set out [dict create]
    set kit ""
    foreach {kind t} [parse $path] {
        if {$kind eq "top" && [dict exists $t kit]} { set kit [dict get $t kit] }
        if {$kind ne "corner"} { continue }
        foreach key {name process temp} {
            if {![dict exists $t $key]} {
                error "limits file $path: a corner has no '$key'"
            }
        }
        set name [dict get $t name]
        set temp [dict get $t temp]
        if {![string is double -strict $temp]} {
            error "limits file $path: corner $name has temperature '$temp', not a number"
        }
        set process [dict get $t process]
        if {$process ni {tt ss ff sf fs}} {
            error "limits file $path: corner $name has unknown process '$process'"
        }
        set res typ
        set cap typ
        if {[dict exists $t res]} { set res [dict get $t res] }
        if {[dict exists $t cap]} { set cap [dict get $t cap] }
        foreach {what v} [list res $res cap $cap] {
            if {$v ni {typ bcs wcs}} {
                error "limits file $path: corner $name has $what '$v', not typ, bcs or wcs"
            }
        }
        dict set out $name [dict create process $process temp_c $temp res $res cap $cap]
    }
    kit_check $kit $path
    if {[dict size $out] == 0} {
        error "limits file $path holds no corner"
    }
    return $out
}

# The tool sizes only for a kit it has models for on this machine.
proc ::towcap::limits::kit_check {kit path} {
    variable kits_here
    if {$kit eq ""} {
        error "limits file $path names no kit"
    }
    if {$kit ni $kits_here} {
        error "limits file $path names kit '$kit'; the tool sizes only for $kits_here"
    }
}

# One [[spec]] row of a configuration, by name: a dict of its keys.
proc ::towcap::limits::spec_row {path name} {
    foreach {kind t} [parse $path] {
        if {$kind eq "spec" && [dict exists $t name] && [dict get $t name] eq $name} {
            return $t
        }
    }
    error "configuration $path has no spec row '$name'"
}

# The bound of a row that the tool sizes to, as a number.
proc ::towcap::limits::spec_bound {path name which} {
    set row [spec_row $path $name]
    if {![dict exists $row $which]} {
        error "spec row '$name' in $path has no '$which' bound"
    }
    return [dict get $row $which]
}
