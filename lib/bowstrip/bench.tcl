package require Tcl 8.6
package require bowstrip::kit
package require bowstrip::netlist
package require bowstrip::sweep
package provide bowstrip::bench 0.1

# Runs a bench of benches/ outside signoff, as signoff sim does: the kit's
# models at the corner, its temperature and vdd, the bench parameters and
# the cells ahead of the deck. The prediction check and the tests use it.
namespace eval ::bowstrip::bench {
    variable marker "* bowstrip: operating-point prints"
    variable state {}
}

# The deck with the prints put in at its marker line, which must be there
# once.
proc ::bowstrip::bench::with_prints {text prints} {
    variable marker
    set lines [split $text \n]
    set at [lsearch -all -exact [lmap line $lines {string trim $line}] $marker]
    if {[llength $at] != 1} {
        error "the deck has [llength $at] marker lines '$marker', not one"
    }
    join [lreplace $lines $at $at {*}[split [string trimright $prints \n] \n]] \n
}

proc ::bowstrip::bench::read_text {path what} {
    if {![file isfile $path]} {
        error "no $what at $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# cells: netlist files in the order that ngspice must read them.
proc ::bowstrip::bench::deck {kit corner deck cells params {prints ""}} {
    if {![dict exists $kit corners $corner]} {
        error "kit [dict get $kit name]: unknown corner '$corner'"
    }
    set text [read_text $deck "bench deck"]
    if {$prints ne ""} {
        set text [with_prints $text $prints]
    }
    set body [lrange [split $text \n] 1 end]
    set setting [dict get $kit corners $corner]
    set lines [list "* [file tail $deck] at $corner, [dict get $kit name]"]
    lappend lines [::bowstrip::kit::model_lines $kit $corner]
    lappend lines ".temp [dict get $setting temp]" ".param vdd=[dict get $setting vdd]"
    foreach path [concat [list $params] $cells] {
        read_text $path "netlist"
        lappend lines ".include [file normalize $path]"
    }
    join [concat $lines $body] \n
}

# Runs the deck in its own folder with one ngspice thread and returns its
# figures. A run that fails, prints an error or prints no figure fails.
proc ::bowstrip::bench::run {kit folder text} {
    set environment [prepare $kit $folder $text]
    set failed [catch {::bowstrip::kit::ngspice $folder run.sp $environment} message]
    results $folder $failed $message
}

# A fresh folder holding the deck as run.sp; returns the run's environment.
proc ::bowstrip::bench::prepare {kit folder text} {
    file delete -force $folder
    file mkdir $folder
    set out [open [file join $folder run.sp] w]
    puts $out $text
    close $out
    ::bowstrip::kit::prepare_run $kit $folder
}

# The figures of a finished run; failed and message are those of its exit.
proc ::bowstrip::bench::results {folder failed message {need_figures 1}} {
    set log [read_text [file join $folder run.log] "ngspice log"]
    set errors [read_text [file join $folder run.err] "ngspice error log"]
    set found [::bowstrip::sweep::log_errors $folder]
    # A vector that is not there is only a warning to ngspice, and fails here.
    foreach line [split $log\n$errors \n] {
        if {[string match "*is not available*" $line]} {
            lappend found [string trim $line]
        }
    }
    if {$found ne {}} {
        error "ngspice failed in $folder: [lindex $found 0]"
    }
    if {$failed} {
        error "ngspice failed in $folder: [lindex [split [string trim $errors\n$message] \n] 0]"
    }
    set figures [figures $log]
    if {$need_figures && ![dict size $figures]} {
        error "ngspice printed no figure in $folder"
    }
    return $figures
}

# PARALLEL RUNS
# jobs: name -> {folder text}. Up to count ngspice runs at once, one thread
# and one folder each. Returns name -> {failed 0|1 message text seconds s};
# the caller reads each folder.
proc ::bowstrip::bench::run_all {kit jobs count} {
    variable state
    set state [dict create queue [dict keys $jobs] running 0 done {}]
    set environments {}
    dict for {name job} $jobs {
        lassign $job folder text
        dict set environments $name [prepare $kit $folder $text]
    }
    while {[dict size [dict get $state done]] < [dict size $jobs]} {
        while {[dict get $state running] < $count && [dict get $state queue] ne {}} {
            set name [lindex [dict get $state queue] 0]
            dict set state queue [lrange [dict get $state queue] 1 end]
            launch $name [lindex [dict get $jobs $name] 0] [dict get $environments $name]
        }
        vwait ::bowstrip::bench::state
    }
    return [dict get $state done]
}

proc ::bowstrip::bench::launch {name folder environment} {
    variable state
    set pipe [open |[list {*}[::bowstrip::kit::ngspice_command $folder run.sp $environment] 2>@1] r]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list ::bowstrip::bench::ended $pipe $name [clock milliseconds]]
    dict incr state running
}

proc ::bowstrip::bench::ended {pipe name start} {
    variable state
    set output [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set failed [catch {close $pipe} message]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    dict set state done $name [dict create failed $failed message [string trim "$output $message"] seconds $seconds]
    dict incr state running -1
}

# Lines "name = value"; a name printed twice or a value that is not a number fails.
proc ::bowstrip::bench::figures {log} {
    set figures {}
    foreach line [split $log \n] {
        if {![regexp {^\s*([A-Za-z]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {[dict exists $figures $name]} {
            error "figure $name is printed twice"
        }
        if {![::bowstrip::kit::is_number $value]} {
            error "figure $name is '$value', not a number"
        }
        dict set figures $name $value
    }
    return $figures
}

# SINGLE DEVICE
# One finger of a sized device at a bias given as an NFET's, VGS, VDS and
# VSB, with the source at ground; returns its ID and gm as magnitudes.
proc ::bowstrip::bench::device_op {kit corner part bias folder} {
    set type [dict get $part type]
    set polarity [dict get $kit devices $type polarity]
    dict with bias {}
    set lines [list "* one finger of a $type at $corner" [::bowstrip::kit::model_lines $kit $corner]]
    lappend lines ".temp [dict get $kit corners $corner temp]"
    lappend lines {*}[::bowstrip::netlist::fingers $kit dut [dict replace $part fingers 1] {d g 0 b}]
    lappend lines [format "vg g 0 dc %.6g" [expr {$polarity * $vgs}]]
    lappend lines [format "vd d 0 dc %.6g" [expr {$polarity * $vds}]]
    lappend lines [format "vb b 0 dc %.6g" [expr {-$polarity * $vsb}]]
    set template [dict get $kit devices $type probe]
    set path [::bowstrip::netlist::finger_name dut 1]
    set terms [lmap var [dict get $kit columns id] {string map [list "{name}" $path "{var}" $var] $template}]
    lappend lines .control op "let dev_id = abs([join $terms +])" \
        "let dev_gm = abs([string map [list "{name}" $path "{var}" gm] $template])" \
        {echo "id = $&dev_id"} {echo "gm = $&dev_gm"} quit .endc .end
    set figures [run $kit $folder [join $lines \n]]
    foreach name {id gm} {
        if {![dict exists $figures $name]} {
            error "the single-device run in $folder printed no $name"
        }
    }
    dict create id [dict get $figures id] gm [dict get $figures gm]
}
