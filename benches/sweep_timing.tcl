# Times `bowstrip sweep` on a kit against the same decks run by ngspice alone,
# both with the same job count.
set top [file dirname [file dirname [file normalize [info script]]]]
set auto_path [linsert $auto_path 0 [file join $top lib]]
package require bowstrip::kit
package require bowstrip::sweep

namespace eval ::sweep_timing {
    variable top $::top
}

proc ::sweep_timing::seconds {script} {
    set start [clock milliseconds]
    uplevel 1 $script
    expr {([clock milliseconds] - $start) / 1000.0}
}

# Copies every deck of the sweep into a folder of its own and runs them there.
proc ::sweep_timing::bare {kit build jobs} {
    variable pending
    set folders {}
    foreach device [dict keys [dict get $kit devices]] {
        foreach corner {tt slow_hot fast_cold} {
            set source [bowstrip::sweep::folder $build $kit $device $corner]
            set target [file join $build [dict get $kit name] bare ${device}_$corner]
            file delete -force $target
            file mkdir $target
            file copy [file join $source sweep.spice] [file join $source .spiceinit] $target
            lappend folders $target
        }
    }
    set environment [bowstrip::kit::environment_words [dict get $kit env]]
    set pending 0
    foreach target $folders {
        while {$pending >= $jobs} {
            vwait ::sweep_timing::pending
        }
        set command [list env {*}$environment SPICE_USERINIT_DIR=$target \
            sh -c "cd '$target' && ngspice -b sweep.spice > run.log 2> run.err"]
        set pipe [open |$command r]
        fileevent $pipe readable [list ::sweep_timing::ended $pipe]
        incr pending
    }
    while {$pending > 0} {
        vwait ::sweep_timing::pending
    }
}

proc ::sweep_timing::ended {pipe} {
    variable pending
    read $pipe
    if {[eof $pipe]} {
        if {[catch {close $pipe} message]} {
            puts stderr "timing: a bare ngspice run failed: $message"
            exit 1
        }
        incr pending -1
    }
}

proc ::sweep_timing::main {name jobs} {
    variable top
    set kit [bowstrip::kit::load $name]
    set build [file join $top build]
    set sweep [seconds {exec tclsh [file join $top bin bowstrip] sweep --kit $name --jobs $jobs --build $build >@ stdout}]
    set alone [seconds {bare $kit $build $jobs}]
    puts [format "timing: %s with %d jobs: sweep %.1f s, ngspice alone %.1f s, ratio %.2f" \
        $name $jobs $sweep $alone [expr {$sweep / $alone}]]
}

::sweep_timing::main [lindex $argv 0] [lindex $argv 1]
