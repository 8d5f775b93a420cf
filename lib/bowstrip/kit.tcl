package require Tcl 8.6
package provide bowstrip::kit 0.1

namespace eval ::bowstrip::kit {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable required {name grid models init init_file env corners devices sweep columns noise min_finger_width}
    variable device_keys {model polarity finger_width lengths instance probe noise}
    variable column_names {id gm gds gmb vth vdsat cgg cgs cgd cdd}
}

proc ::bowstrip::kit::root {} {
    variable root
    return $root
}

proc ::bowstrip::kit::load {name} {
    variable root
    set file [file join $root kits $name.tcl]
    if {![regexp {^[a-z0-9_]+$} $name] || ![file isfile $file]} {
        error "unknown kit '$name': kits/$name.tcl does not exist"
    }
    set kit [apply {{file} {source $file}} $file]
    check $kit $name
    return $kit
}

proc ::bowstrip::kit::check {kit name} {
    variable required
    variable device_keys
    variable column_names
    if {[catch {dict size $kit}]} {
        error "kit $name: the descriptor does not return a dict"
    }
    foreach key $required {
        if {![dict exists $kit $key]} {
            error "kit $name: '$key' is missing from the descriptor"
        }
    }
    foreach corner {tt slow_hot fast_cold} {
        foreach key {section temp vdd} {
            if {![dict exists $kit corners $corner $key]} {
                error "kit $name: corner $corner has no $key"
            }
        }
    }
    dict for {device entry} [dict get $kit devices] {
        foreach key $device_keys {
            if {![dict exists $entry $key]} {
                error "kit $name: device $device has no $key"
            }
        }
        foreach length [list [dict get $entry finger_width] {*}[dict get $entry lengths]] {
            on_grid $length [dict get $kit grid] "kit $name: device $device"
        }
        if {[dict get $entry finger_width] < [dict get $kit min_finger_width]} {
            error "kit $name: device $device has a finger of [dict get $entry finger_width] m,\
                below the kit's [dict get $kit min_finger_width] m"
        }
    }
    if {[lsort [dict keys [dict get $kit columns]]] ne [lsort $column_names]} {
        error "kit $name: the columns must be exactly $column_names"
    }
}

proc ::bowstrip::kit::on_grid {length grid what} {
    if {![string is double -strict $length] || $length <= 0} {
        error "$what: '$length' is not a length"
    }
    set steps [expr {$length / $grid}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "$what: $length m is off the [format %g [expr {$grid * 1e9}]] nm grid"
    }
}

# The kit's set-up as ngspice reads it. PDK_ROOT must hold the kit.
proc ::bowstrip::kit::pdk_root {} {
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory $::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set to a folder"
    }
    return $::env(PDK_ROOT)
}

proc ::bowstrip::kit::model_lines {kit corner} {
    if {![dict exists $kit corners $corner]} {
        error "kit [dict get $kit name]: unknown corner '$corner'"
    }
    set section [dict get $kit corners $corner section]
    return [string map [list "{PDK_ROOT}" [pdk_root] "{section}" $section] [dict get $kit models]]
}

# Writes the start-up file into a run folder and returns the environment to run in.
proc ::bowstrip::kit::prepare_run {kit folder} {
    set lines [list "set num_threads=1"]
    if {[dict get $kit init_file] ne ""} {
        set source [file join [pdk_root] [dict get $kit init_file]]
        if {![file isfile $source]} {
            error "kit [dict get $kit name]: no start-up file at $source"
        }
        set in [open $source]
        lappend lines [read $in]
        close $in
    }
    lappend lines {*}[dict get $kit init]
    set out [open [file join $folder .spiceinit] w]
    puts $out [join $lines \n]
    close $out
    return [dict merge [dict get $kit env] [list SPICE_USERINIT_DIR [file normalize $folder]]]
}

proc ::bowstrip::kit::environment_words {environment} {
    lmap {name value} $environment {string cat $name = $value}
}

# Runs a deck in its folder with the environment of prepare_run; ngspice
# writes run.log and run.err there, kept apart so stderr cannot split a line.
proc ::bowstrip::kit::ngspice {dir deck environment} {
    exec env {*}[environment_words $environment] \
        sh -c "cd '$dir' && exec ngspice -b $deck > run.log 2> run.err"
}
