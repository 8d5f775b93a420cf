package require Tcl 8.6
set auto_path [linsert $auto_path 0 [file join [file dirname [file dirname [file normalize [info script]]]] lib]]
package require bowstrip::kit
package require bowstrip::wake

# The ac, noise, swing and wake benches once at every crossing of a kit, on the
# schematic, through signoff sim. The locked limits hold only the three
# corners of the specification, so the runs go through a configuration of
# the crossings written into build/KIT/crossings, with the benches and
# cells of the kit's own configuration.
namespace eval crossings {
    variable top [file dirname [file dirname [file normalize [info script]]]]
    variable benches {ac noise swing wake}
    variable figures {
        ac.gain_db dB ac.ugf_mhz MHz ac.pm_deg deg noise.vn_nv nV/rtHz swing.swing_vpp Vpp
        wake.cm_settle_us us wake.release_us us wake.idd_ua uA
    }
}

# CONFIGURATION

proc crossings::quote {value} {
    return "\"$value\""
}

proc crossings::config {kit} {
    variable top
    variable figures
    set name [dict get $kit name]
    set signoff [expr {$name eq "sg13g2" ? "ihp-sg13g2" : $name}]
    set lines [list "kind = \"analog\"" "kit = \"$signoff\"" ""]
    foreach corner [list tt {*}[dict get $kit crossings]] {
        set setting [dict get $kit corners $corner]
        lappend lines {[[corner]]} "name = [quote $corner]" "process = [quote [dict get $setting process]]" \
            "vdd = [dict get $setting vdd]" "temp = [dict get $setting temp]"
        if {[dict get $setting res] ne "typ"} {
            lappend lines "res = [quote [dict get $setting res]]" "cap = [quote [dict get $setting cap]]"
        }
        lappend lines ""
    }

    # the kit's own configuration from its library on, without the rows
    set in [open [file join $top signoff ota_$name.toml]]
    set text [read $in]
    close $in
    set start [string first {[library]} $text]
    set end [string first {# PROJECT ROWS} $text]
    if {$start < 0 || $end < $start} {
        error "crossings: signoff/ota_$name.toml has no \[library\] ahead of its project rows"
    }
    lappend lines [string trim [string range $text $start [expr {$end - 1}]]] ""
    foreach {figure unit} $figures {
        set row [string map {. _} $figure]
        lappend lines {[[spec]]} "name = [quote $row]" "figure = [quote $figure]" "cell = \"fdfc_ota\"" \
            "unit = [quote $unit]" "stretch = true" "min = -1e9" ""
    }
    return [join $lines \n]
}

# RUNS

# Every value that signoff sim prints as "BENCH CORNER: name=value, ...".
proc crossings::parse {text corners} {
    set found {}
    foreach line [split $text \n] {
        if {![regexp {^(\w+) (\w+)(?: [^:]*)?: (.*)$} $line -> bench corner values]} {
            continue
        }
        if {$corner ni $corners} {
            continue
        }
        foreach pair [split $values ,] {
            if {![regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name value]} {
                error "crossings: cannot read '$pair' in: $line"
            }
            dict set found $corner $bench.$name $value
        }
    }
    return $found
}

proc crossings::run {name} {
    variable top
    variable benches
    set kit [bowstrip::kit::load $name]
    set folder [file join $top build $name crossings]
    file mkdir $folder
    set config [file join $folder crossings_$name.toml]
    set out [open $config w]
    puts $out [config $kit]
    close $out

    foreach bench $benches {
        set log [file join $folder $bench.log]
        if {[catch {exec signoff sim $config $bench --corner [join [dict get $kit crossings] ,] --schematic > $log 2>@1} message]} {
            error "crossings: signoff sim of $bench failed on $name, see $log: [string trim $message]"
        }
    }
    table $kit $folder
}

# A table of what every bench printed that a row reads, from the logs.
proc crossings::table {kit folder} {
    variable benches
    variable figures
    set corners [dict get $kit crossings]
    set found {}
    foreach bench $benches {
        set in [open [file join $folder $bench.log]]
        set text [read $in]
        close $in
        dict for {corner values} [parse $text $corners] {
            dict for {figure value} $values {
                dict set found $corner $figure $value
            }
        }
    }
    set lines [list "| corner | [join [dict keys $figures] { | }] |" "|[string repeat ---| [expr {[dict size $figures] + 1}]]"]
    set missing {}
    foreach corner $corners {
        set cells [list $corner]
        foreach figure [dict keys $figures] {
            if {[dict exists $found $corner $figure]} {
                lappend cells [dict get $found $corner $figure]
            } else {
                lappend cells "not printed"
                lappend missing "$figure at $corner"
            }
        }
        lappend lines "| [join $cells { | }] |"
    }
    set table [file join $folder table.md]
    set out [open $table w]
    puts $out [join $lines \n]
    close $out
    puts [join $lines \n]
    puts "crossings: [dict get $kit name]: wrote $table"

    # a void wake run prints no idd_ua, and a bench that stops prints nothing
    if {[llength $missing]} {
        error "crossings: [dict get $kit name]: not printed: [join $missing {, }]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh benches/crossings.tcl KIT"
        exit 2
    }
    if {[catch {crossings::run [lindex $argv 0]} message]} {
        puts stderr $message
        exit 1
    }
}
