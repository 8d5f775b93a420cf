package require Tcl 8.6
package provide bowstrip::raw 0.1

namespace eval ::bowstrip::raw {}

# Reads an ngspice binary raw file of real plots, as `write` leaves it with
# appendwrite set. Returns a list of plots, each a dict of name, variables
# (names without their i() or v() wrapper) and values (points after points).
proc ::bowstrip::raw::read_file {path} {
    if {![file isfile $path]} {
        error "no raw file $path"
    }
    set in [open $path rb]
    set data [read $in]
    close $in
    set plots {}
    set offset 0
    set size [string length $data]
    set previous ""
    while {$offset < $size} {
        set start [expr {$offset + [string length $previous]}]
        # An empty test, not a comparison with "", which would convert the
        # header from bytes to a string every plot.
        set first [expr {[string length $previous] == 0}]
        if {$first || [string range $data $start [expr {$start + 7}]] ne "Binary:\n"} {
            set start [find_binary $data $offset]
        }
        if {$start < 0} {
            error "[file tail $path]: plot [expr {[llength $plots] + 1}] has no binary section"
        }
        set header [string range $data $offset [expr {$start - 1}]]
        if {!$first && [same_layout $previous $header]} {
            set plot $last
        } else {
            set plot [parse_header $header [file tail $path]]
        }
        set count [expr {[llength [dict get $plot variables]] * [dict get $plot points]}]
        set offset [expr {$start + 8}]
        if {$offset + 8 * $count > $size} {
            error "[file tail $path]: plot [dict get $plot name] is cut short"
        }
        binary scan [string range $data $offset [expr {$offset + 8 * $count - 1}]] q$count values
        dict set plot values $values
        lappend plots $plot
        set offset [expr {$offset + 8 * $count}]
        set previous $header
        set last $plot
    }
    if {$plots eq {}} {
        error "[file tail $path] holds no plot"
    }
    return $plots
}

# Searches a growing window only, because a search of the whole file would
# convert all of it from bytes to a string.
proc ::bowstrip::raw::find_binary {data offset} {
    set window 65536
    set size [string length $data]
    while 1 {
        set last [expr {min($offset + $window, $size) - 1}]
        set found [string first "Binary:\n" [string range $data $offset $last]]
        if {$found >= 0} {
            return [expr {$offset + $found}]
        }
        if {$last >= $size - 1} {
            return -1
        }
        set window [expr {$window * 4}]
    }
}

# Headers differ between plots only in the date line where the layout is the
# same. The comparison stays on bytes, because a string search would convert
# every header.
proc ::bowstrip::raw::same_layout {first second} {
    set cut [string first "Plotname:" [string range $first 0 1023]]
    if {$cut < 0 || [string length $first] != [string length $second]} {
        return 0
    }
    return [expr {[string range $first $cut end] eq [string range $second $cut end]}]
}

proc ::bowstrip::raw::plot_name {header} {
    if {![regexp -line {^Plotname: (.*)$} $header -> name]} {
        return ""
    }
    return $name
}

proc ::bowstrip::raw::parse_header {header file} {
    set name [plot_name $header]
    foreach {key pattern} {flags {^Flags: (.*)$} count {^No. Variables: (\d+)$} points {^No. Points: (\d+)$}} {
        if {![regexp -line $pattern $header -> $key]} {
            error "$file: a plot header has no '[lindex [split $pattern :] 0]' line"
        }
    }
    if {[string trim $flags] ne "real"} {
        error "$file: plot '$name' is '$flags', only real plots are read"
    }
    set variables {}
    set block [string range $header [string first "Variables:\n" $header] end]
    foreach line [lrange [split [string trimright $block] \n] 1 end] {
        set fields [split [string trim $line] \t]
        if {[llength $fields] < 3 || [lindex $fields 0] != [llength $variables]} {
            error "$file: plot '$name': unreadable variable line '$line'"
        }
        set variable [lindex $fields 1]
        regexp {^[iv]\((.*)\)$} $variable -> variable
        lappend variables $variable
    }
    if {[llength $variables] != $count} {
        error "$file: plot '$name' names [llength $variables] variables, not $count"
    }
    return [dict create name $name variables $variables points $points]
}
