package require Tcl 8.6
package require bowstrip::kit
package require bowstrip::sweep
package provide bowstrip::cli 0.1

namespace eval ::bowstrip::cli {
    variable usage [join {
        "usage: bowstrip sweep --kit KIT \[--jobs N\] \[--build DIR\]"
        "       bowstrip deck --kit KIT --device DEVICE --corner CORNER \[--build DIR\]"
    } \n]
}

# Splits --name value pairs against the allowed names and their defaults.
proc ::bowstrip::cli::options {command words defaults} {
    set options $defaults
    foreach {name value} $words {
        set key [string range $name 2 end]
        if {![string match --* $name] || ![dict exists $defaults $key]} {
            error "bowstrip $command: unknown option '$name'"
        }
        if {[llength $value] != 1 || [string match --* $value]} {
            error "bowstrip $command: option $name needs a value"
        }
        dict set options $key $value
    }
    if {[llength $words] % 2} {
        error "bowstrip $command: option [lindex $words end] needs a value"
    }
    dict for {key value} $options {
        if {$value eq ""} {
            error "bowstrip $command: --$key is required"
        }
    }
    return $options
}

proc ::bowstrip::cli::processors {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count]} {
        return 1
    }
    return $count
}

proc ::bowstrip::cli::sweep {words} {
    set options [options sweep $words [list kit "" jobs [processors] build build]]
    set jobs [dict get $options jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "bowstrip sweep: --jobs takes a whole number of at least 1, not '$jobs'"
    }
    set kit [bowstrip::kit::load [dict get $options kit]]
    bowstrip::kit::pdk_root
    set start [clock milliseconds]
    set failures [bowstrip::sweep::run $kit [dict keys [dict get $kit devices]] \
        {tt slow_hot fast_cold} [dict get $options build] $jobs]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    if {$failures ne {}} {
        error "bowstrip sweep: [dict size $failures] decks failed: [join [dict keys $failures] {, }]"
    }
    puts [format "sweep: %s: tables written in %.1f s with %d jobs" [dict get $kit name] $seconds $jobs]
}

# One deck, as the sweep runs it in a child process.
proc ::bowstrip::cli::deck {words} {
    set options [options deck $words {kit "" device "" corner "" build build}]
    set kit [bowstrip::kit::load [dict get $options kit]]
    set result [bowstrip::sweep::one $kit [dict get $options device] [dict get $options corner] \
        [dict get $options build] ::bowstrip::cli::simulated]
    puts "deck: [join $result]"
}

proc ::bowstrip::cli::simulated {seconds} {
    puts "ngspice: $seconds"
    flush stdout
}

proc ::bowstrip::cli::main {argv} {
    variable usage
    set words [lassign $argv command]
    if {[catch {
        switch -- $command {
            sweep {sweep $words}
            deck {deck $words}
            help - -h - --help {puts $usage}
            "" {error $usage}
            default {error "bowstrip: unknown command '$command'\n$usage"}
        }
    } message]} {
        puts stderr $message
        return 1
    }
    return 0
}
