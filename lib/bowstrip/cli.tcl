package require Tcl 8.6
package require bowstrip::kit
package require bowstrip::sweep
package require bowstrip::report
package require bowstrip::netlist
package require bowstrip::check
package require bowstrip::wake
package require bowstrip::swing
package provide bowstrip::cli 0.1

namespace eval ::bowstrip::cli {
    variable usage [join {
        "usage: bowstrip sweep --kit KIT \[--jobs N\] \[--build DIR\]"
        "       bowstrip deck --kit KIT --device DEVICE --corner CORNER \[--build DIR\]"
        "       bowstrip size --kit KIT \[--build DIR\] \[--design FILE\] \[--spec FILE\]"
        "       bowstrip predict --kit KIT \[--build DIR\] \[--design FILE\] \[--spec FILE\]"
        "       bowstrip netlist --kit KIT \[--build DIR\] \[--design FILE\] \[--sizes FILE\]"
        "       bowstrip check --kit KIT \[--build DIR\] \[--sizes FILE\] \[--jobs N\]"
        "       bowstrip measure-wake --kit KIT \[--dir DIR\] \[--corner CORNER\] \[--build DIR\] \[--target V\]"
        "       bowstrip measure-swing \[--dir DIR\]"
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
        [bowstrip::kit::swept_corners $kit] [dict get $options build] $jobs]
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

# SIZING

proc ::bowstrip::cli::context {command words} {
    set root [bowstrip::kit::root]
    set options [options $command $words [list kit "" build build \
        design [file join $root designs fdfc_ota design.tcl] spec default]]
    set kit [dict get $options kit]
    bowstrip::kit::load $kit
    if {[dict get $options spec] eq "default"} {
        dict set options spec [file join $root signoff ota_$kit.limits.toml]
    }
    set ctx [bowstrip::size::context $kit -design [dict get $options design] \
        -spec [dict get $options spec] -tables [file join [dict get $options build] $kit tables]]
    return [list $options $ctx]
}

proc ::bowstrip::cli::size {words} {
    set start [clock milliseconds]
    lassign [context size $words] options ctx
    set kit [dict get $options kit]
    set found [bowstrip::size::size $ctx]
    set binding [dict get $found binding]
    set chosen $binding
    foreach which {closest noise} {
        if {[dict get $found $which] ne ""} {
            set chosen [dict get $found $which]
        }
    }
    set folder [file join [dict get $options build] $kit fdfc_ota]
    file mkdir $folder
    set sizes [file join $folder sizes.tcl]
    set out [open $sizes.part w]
    puts -nonewline $out [bowstrip::size::sizes_text $ctx [dict get $chosen sizing] [dict get $chosen results]]
    close $out
    file rename -force $sizes.part $sizes
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    set lines [bowstrip::report::sizing $ctx $found $chosen]
    lappend lines "" [format "Sized in %.2f s, tables loaded included." $seconds]
    bowstrip::report::write [file join $folder size.txt] $lines
    puts [join $lines \n]
    puts "size: $kit: wrote $sizes"
}

proc ::bowstrip::cli::predict {words} {
    set start [clock milliseconds]
    lassign [context predict $words] options ctx
    set kit [dict get $options kit]
    set folder [file join [dict get $options build] $kit fdfc_ota]
    set sizing [bowstrip::size::read_sizes $ctx [file join $folder sizes.tcl]]
    set results [bowstrip::size::analyse_all $ctx $sizing]
    set lines [list "Predicted figures of $kit, servo common mode at VCMREF, Cs across Cc as in ph2" ""]
    lappend lines {*}[bowstrip::report::figures $results]
    foreach corner [dict keys $results] {
        lappend lines "" "Devices at $corner"
        lappend lines {*}[bowstrip::report::devices $sizing [dict get $results $corner]]
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    lappend lines "" [format "Predicted in %.2f s, tables loaded included." $seconds]
    bowstrip::report::write [file join $folder predict.txt] $lines
    puts [join $lines \n]
}

# Every text is made before the first file is written, so a bad sizes file
# leaves no partial set behind.
proc ::bowstrip::cli::netlist {words} {
    set root [bowstrip::kit::root]
    set options [options netlist $words [list kit "" build build \
        design [file join $root designs fdfc_ota design.tcl] sizes default]]
    set kitname [dict get $options kit]
    set kit [bowstrip::kit::load $kitname]
    set design [bowstrip::design::load [dict get $options design]]
    set folder [file join [dict get $options build] $kitname [dict get $design name]]
    set sizes [dict get $options sizes]
    if {$sizes eq "default"} {
        set sizes [file join $folder sizes.tcl]
    }
    if {[catch {bowstrip::netlist::read_sizes $sizes $kit $design} parts]} {
        error "bowstrip netlist: $parts"
    }
    if {[catch {bowstrip::netlist::texts $kit $design $parts} texts]} {
        error "bowstrip netlist: $texts"
    }
    set files {}
    dict for {name text} $texts {
        dict set files $name.spice $text
    }
    if {[catch {bowstrip::netlist::predicted $sizes} predicted]} {
        error "bowstrip netlist: $predicted"
    }
    dict set files bench_params.spice [bowstrip::netlist::bench_params $design $parts $predicted]
    dict set files op_prints.ctl [bowstrip::netlist::op_prints $kit $design $parts xdut]
    file mkdir $folder
    dict for {name text} $files {
        set path [file join $folder $name]
        set out [open $path.part w]
        puts -nonewline $out "* Written by bowstrip netlist --kit $kitname from [file tail $sizes]; rerun it rather than edit this file.\n$text"
        close $out
        file rename -force $path.part $path
    }
    puts "netlist: $kitname: [dict size $texts] cells, the bench parameters and the operating-point prints written into $folder"
}

# PREDICTION CHECK
# The predictions come from --sizes; the circuit simulated is always the
# netlist that bowstrip netlist wrote into the build folder.
proc ::bowstrip::cli::check {words} {
    set start [clock milliseconds]
    set options [options check $words [list kit "" build build sizes default jobs [processors]]]
    set kit [dict get $options kit]
    bowstrip::kit::load $kit
    set jobs [dict get $options jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "bowstrip check: --jobs takes a whole number of at least 1, not '$jobs'"
    }
    if {[dict get $options sizes] eq "default"} {
        dict set options sizes [file join [dict get $options build] $kit fdfc_ota sizes.tcl]
    }
    set failed [catch {bowstrip::check::check $options rows times} message]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set lines [list "Prediction check of $kit, predictions from [dict get $options sizes]" ""]
    lappend lines {*}[bowstrip::check::table_lines $rows] ""
    lappend lines {*}[bowstrip::check::largest $rows]
    if {[dict size $times]} {
        lappend lines {*}[bowstrip::check::timing_lines $times $seconds]
    }
    set verdict [expr {$failed ? $message : "check: $kit: the table, device and figure stages pass"}]
    lappend lines $verdict
    bowstrip::report::write [file join [dict get $options build] $kit check check.txt] $lines
    puts [join $lines \n]
    if {$failed} {
        if {![string match {BOWSTRIP CHECK *} $::errorCode]} {
            return -code error "bowstrip check: $message"
        }
        exit 1
    }
}

# WAKE BENCH
# The post script of the wake bench: reads wake.txt in the run folder
# ($SIGNOFF_DIR by default) and the bench parameters of the kit, prints every
# figure as "name = value". A void run prints its reasons, the whole run as
# cm_settle_us and no idd_ua (bowstrip::wake::lines). The target is
# the deck's differential target (benches/wake.spice, .param target).
proc ::bowstrip::cli::measure_wake {words} {
    set dir [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : ""}]
    set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : ""}]
    set options [options measure-wake $words [list kit "" build build dir $dir corner $corner target 1]]
    set kit [dict get $options kit]
    set kitdict [bowstrip::kit::load $kit]
    set corner [dict get $options corner]

    # a run given at values keeps its base corner's name, so the prediction
    # is taken by the conditions that signoff tells the post script
    if {[info exists ::env(SIGNOFF_PROCESS)]} {
        set told {}
        foreach name {PROCESS VDD TEMP RES CAP} {
            lappend told [expr {[info exists ::env(SIGNOFF_$name)] ? $::env(SIGNOFF_$name) : ""}]
        }
        set corner [bowstrip::kit::corner_at $kitdict {*}$told]
        if {$corner eq ""} {
            lassign $told process vdd temp res cap
            error "bowstrip measure-wake: no corner of kit $kit is at process $process, $vdd V, $temp C,\
                res '$res' and cap '$cap'"
        }
    }
    set params [bowstrip::wake::read_params [file join [dict get $options build] $kit fdfc_ota bench_params.spice]]
    foreach name [list fclk cc cs idd_$corner] {
        if {![dict exists $params $name]} {
            error "bowstrip measure-wake: the bench parameters of $kit have no $name"
        }
    }
    set wave [bowstrip::wake::read_waveform [file join [dict get $options dir] wake.txt]]
    lassign [bowstrip::wake::measure $wave [dict create period [expr {1.0 / [dict get $params fclk]}] \
        target [dict get $options target] idd [dict get $params idd_$corner] \
        cc [dict get $params cc] cs [dict get $params cs]]] figures void
    puts [join [bowstrip::wake::lines $figures $void] \n]
}

# SWING BENCH
# The post script of the swing bench: reads swing.txt in the run folder
# ($SIGNOFF_DIR by default) and prints the figures as "name = value". A failed
# measure prints nothing, so that no swing_vpp reaches the sign-off.
proc ::bowstrip::cli::measure_swing {words} {
    set dir [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : ""}]
    set options [options measure-swing $words [list dir $dir]]
    set path [file join [dict get $options dir] swing.txt]
    if {[catch {bowstrip::swing::lines [bowstrip::swing::measure [bowstrip::swing::read_steps $path]]} lines]} {
        return -code error -errorcode $::errorCode "bowstrip measure-swing: $lines"
    }
    puts [join $lines \n]
}

proc ::bowstrip::cli::main {argv} {
    variable usage
    set words [lassign $argv command]
    if {[catch {
        switch -- $command {
            sweep {sweep $words}
            deck {deck $words}
            size {size $words}
            predict {predict $words}
            netlist {netlist $words}
            check {check $words}
            measure-wake {measure_wake $words}
            measure-swing {measure_swing $words}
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
