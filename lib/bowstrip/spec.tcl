package require Tcl 8.6
package provide bowstrip::spec 0.1
namespace eval ::bowstrip::spec {}

# Reads the locked limits file: its corners and its rows, each a dict of the
# keys written there. Only the part of TOML that the limits files use is read
# (tables of arrays, strings, numbers and booleans); any other line fails.
proc ::bowstrip::spec::load {path} {
    if {![file isfile $path]} {
        error "specification $path does not exist"
    }
    set in [open $path]
    set text [read $in]
    close $in

    set spec [dict create path $path top {} corners {} rows {}]
    set section top
    set entry {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[(corner|spec)\]\]$} $line -> kind]} {
            set spec [close_entry $spec $section $entry]
            set section $kind
            set entry {}
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+)$} $line -> key value]} {
            error "$path line $number: cannot read '$line'"
        }
        if {[dict exists $entry $key]} {
            error "$path line $number: $key is given twice"
        }
        dict set entry $key [value $path $number $value]
    }
    return [close_entry $spec $section $entry]
}

proc ::bowstrip::spec::value {path number text} {
    set text [string trim [regsub {\s+#.*$} $text ""]]
    if {[regexp {^"([^"\\]*)"$} $text -> string]} {
        return $string
    }
    if {$text in {true false}} {
        return [expr {$text eq "true"}]
    }
    if {[string is double -strict $text] && ![string match -nocase *n* $text]} {
        return $text
    }
    error "$path line $number: '$text' is neither a string, a number nor a boolean"
}

proc ::bowstrip::spec::close_entry {spec section entry} {
    set path [dict get $spec path]
    switch -- $section {
        top {
            dict set spec top $entry
        }
        corner {
            if {![dict exists $entry name]} {
                error "$path: a corner has no name"
            }
            dict set spec corners [dict get $entry name] $entry
        }
        spec {
            foreach key {name figure} {
                if {![dict exists $entry $key]} {
                    error "$path: a spec row has no $key"
                }
            }
            if {[dict exists $entry min] == [dict exists $entry max]} {
                error "$path: row [dict get $entry name] must give exactly one of min and max"
            }
            dict set spec rows [dict get $entry name] $entry
        }
    }
    return $spec
}

# The limit of a row: {min VALUE} or {max VALUE}.
proc ::bowstrip::spec::limit {spec row} {
    if {![dict exists $spec rows $row]} {
        error "[dict get $spec path]: the specification has no row $row"
    }
    set entry [dict get $spec rows $row]
    foreach sense {min max} {
        if {[dict exists $entry $sense]} {
            return [list $sense [dict get $entry $sense]]
        }
    }
}
