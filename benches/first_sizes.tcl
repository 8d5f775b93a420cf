# Runs benches/first_sizes.spice at each corner, one ngspice run a corner in its own folder.
namespace eval ::first_sizes {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corners {
        tt        {section tt temp 27 vdd 3.3}
        slow_hot  {section ss temp 125 vdd 3.0}
        fast_cold {section ff temp -40 vdd 3.6}
    }
    variable names {
        id12_ua gm12_us gmid12 vsg12 vdsat12 vtail vbias
        id20_ua gm20_us gmid20 vdsat20 sink_ratio
    }
}

# Figures are the deck's "name = value" lines. Every name must be there, once, with a number.
proc ::first_sizes::figures {text names} {
    set found {}
    foreach line [split $text \n] {
        if {![regexp {^([a-z0-9_]+) = (.*)$} $line -> name value] || $name ni $names} {
            continue
        }
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "figure $name is not a number: '$value'"
        }
        if {[dict exists $found $name]} {
            error "figure $name is printed twice"
        }
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "figure $name is missing"
        }
    }
    return $found
}

proc ::first_sizes::corner_file {dir corner} {
    variable corners
    if {![dict exists $corners $corner]} {
        error "unknown corner '$corner'"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file isfile $models]} {
        error "no SKY130 models at $models"
    }
    file mkdir $dir
    set out [open [file join $dir corner.spice] w]
    puts $out ".lib $models [dict get $corners $corner section]"
    puts $out ".temp [dict get $corners $corner temp]"
    puts $out ".param vdd=[dict get $corners $corner vdd]"
    close $out
}

# Starts every corner, then waits for each. Returns corner -> figures.
proc ::first_sizes::run {build args} {
    variable root
    variable names
    set deck [file join $root benches first_sizes.spice]
    set pipes {}
    foreach corner $args {
        set dir [file normalize [file join $build $corner]]
        corner_file $dir $corner
        set command "cd [list $dir] && ngspice -b [list $deck] > run.out 2>&1"
        dict set pipes $corner [open |[list sh -c $command] r]
    }
    set results {}
    dict for {corner pipe} $pipes {
        set log [file join $build $corner run.out]
        if {[catch {close $pipe} message]} {
            error "first sizes: ngspice failed at $corner ($message), see $log"
        }
        set in [open $log]
        set text [read $in]
        close $in
        if {[catch {figures $text $names} found]} {
            error "first sizes: $corner: $found, see $log"
        }
        dict set results $corner $found
    }
    return $results
}

proc ::first_sizes::main {build} {
    variable corners
    variable names
    if {[catch {run $build {*}[dict keys $corners]} results]} {
        puts stderr $results
        exit 1
    }
    puts [format "%-12s %12s %12s %12s" figure {*}[dict keys $corners]]
    foreach name $names {
        set row [list $name]
        foreach corner [dict keys $corners] {
            lappend row [format %.4g [dict get $results $corner $name]]
        }
        puts [format "%-12s %12s %12s %12s" {*}$row]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    ::first_sizes::main [lindex $argv 0]
}
