package require Tcl 8.6
package require bowstrip::kit
package require bowstrip::raw
package require bowstrip::table
package provide bowstrip::sweep 0.1

namespace eval ::bowstrip::sweep {
    variable magnitudes {id gm gds gmb vth vdsat}
    variable frequency 1e5
}

# GRID

proc ::bowstrip::sweep::steps {start stop step} {
    set count [expr {round(($stop - $start) / $step)}]
    set values {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend values [format %.6g [expr {$start + $index * $step}]]
    }
    return $values
}

proc ::bowstrip::sweep::decimal {values} {
    lmap value $values {format %.6g $value}
}

# The lengths that the sizer takes, those swept for the look-up alone, and
# the bin edges between them.
proc ::bowstrip::sweep::lengths {entry} {
    set lengths [dict get $entry lengths]
    if {[dict exists $entry look_up_lengths]} {
        lappend lengths {*}[dict get $entry look_up_lengths]
    }
    set low [tcl::mathfunc::min {*}$lengths]
    set high [tcl::mathfunc::max {*}$lengths]
    foreach edge [bins $entry] {
        if {$edge > $low && $edge < $high} {
            lappend lengths $edge
        }
    }
    lsort -real -unique $lengths
}

proc ::bowstrip::sweep::bins {entry} {
    expr {[dict exists $entry bins] ? [dict get $entry bins] : {}}
}

proc ::bowstrip::sweep::plan {kit device corner} {
    if {![dict exists $kit devices $device]} {
        error "kit [dict get $kit name]: unknown device '$device'"
    }
    if {![dict exists $kit corners $corner]} {
        error "kit [dict get $kit name]: unknown corner '$corner'"
    }
    set entry [dict get $kit devices $device]
    set names {}
    set lengths [lengths $entry]
    set vsb [dict get $kit sweep vsb]
    for {set l 0} {$l < [llength $lengths]} {incr l} {
        for {set b 0} {$b < [llength $vsb]} {incr b} {
            lappend names xm${l}_$b
        }
    }
    dict create kit [dict get $kit name] device $device corner $corner \
        lengths [decimal $lengths] vsb [decimal $vsb] vds [decimal [dict get $kit sweep vds]] \
        vgs [steps {*}[dict get $kit sweep vgs]] names $names \
        polarity [dict get $entry polarity] width [dict get $entry finger_width]
}

# DECK

proc ::bowstrip::sweep::instance {kit device name l nodes} {
    set w [dict get $kit devices $device finger_width]
    set values [list "{name}" $name "{l_um}" [um $l] "{w_um}" [um $w]]
    if {[dict exists $kit diffusion_length]} {
        set side [dict get $kit diffusion_length]
        lappend values "{area_um2}" [format %.6g [expr {$w * $side * 1e12}]]
        lappend values "{perimeter_um}" [um [expr {2 * ($w + $side)}]]
    }
    foreach {pin node} $nodes {
        lappend values "{$pin}" $node
    }
    return [string map $values [dict get $kit devices $device instance]]
}

proc ::bowstrip::sweep::um {metres} {
    format %.6g [expr {$metres * 1e6}]
}

proc ::bowstrip::sweep::signed {plan values} {
    set polarity [dict get $plan polarity]
    lmap value $values {format %.6g [expr {$polarity * $value}]}
}

proc ::bowstrip::sweep::probes {kit plan} {
    set template [dict get $kit devices [dict get $plan device] probe]
    set probes {}
    foreach name [dict get $plan names] {
        foreach var [opvars $kit] {
            lappend probes [string map [list "{name}" $name "{var}" $var] $template]
        }
    }
    return $probes
}

proc ::bowstrip::sweep::opvars {kit} {
    set vars {}
    dict for {column terms} [dict get $kit columns] {
        foreach term $terms {
            lappend vars [string trimleft $term -]
        }
    }
    return [lsort -unique $vars]
}

proc ::bowstrip::sweep::deck {kit plan} {
    variable frequency
    set corner [dict get $plan corner]
    set device [dict get $plan device]
    set setting [dict get $kit corners $corner]
    set lines [list "* bowstrip sweep of the [dict get $kit name] $device at $corner"]
    lappend lines [bowstrip::kit::model_lines $kit $corner]
    lappend lines ".temp [dict get $setting temp]"
    lappend lines "vg g 0 dc 0 ac 1" "vd d 0 dc 0" "hsense sense 0 vd 1"
    set polarity [dict get $plan polarity]
    set vsb [dict get $plan vsb]
    for {set b 0} {$b < [llength $vsb]} {incr b} {
        lappend lines "vb$b b$b 0 dc [format %.6g [expr {-$polarity * [lindex $vsb $b]}]]"
    }
    set index 0
    foreach l [dict get $plan lengths] {
        for {set b 0} {$b < [llength $vsb]} {incr b} {
            set name [lindex [dict get $plan names] $index]
            lappend lines [instance $kit $device $name $l [list d d g g s 0 b b$b]]
            incr index
        }
    }
    set vds [signed $plan [dict get $plan vds]]
    set vgs [signed $plan [dict get $plan vgs]]

    # The noise summary lists every generator only while nothing is saved, so
    # the noise runs come before the save of the operating-point values.
    lappend lines .control "set sqrnoise" "set appendwrite"
    lappend lines "foreach vds $vds" "alter vd dc = \$vds" "foreach vgs $vgs" "alter vg dc = \$vgs"
    lappend lines "noise v(sense) vg dec 1 $frequency $frequency 1" "write noise.raw" "destroy all" end end
    lappend lines {*}[save_lines [probes $kit $plan]]
    lappend lines "foreach vds $vds" "alter vd dc = \$vds"
    lappend lines "dc vg [lindex $vgs 0] [lindex $vgs end] [format %.6g [expr {[lindex $vgs 1] - [lindex $vgs 0]}]]"
    lappend lines "write op.raw" "destroy all" end .endc .end
    return [join $lines \n]\n
}

# ngspice refuses a save line of too many words, so the probes are saved a
# few at a time; each save adds to the list.
proc ::bowstrip::sweep::save_lines {probes} {
    set lines {}
    for {set first 0} {$first < [llength $probes]} {incr first 64} {
        lappend lines "save [join [lrange $probes $first [expr {$first + 63}]] { }]"
    }
    return $lines
}

# TABLE

# Operating-point sweeps, one a VDS, each checked against the planned VGS.
# Returns a list of plots, each a dict of data, count (values a point) and
# columns ({name var} -> position in a point).
proc ::bowstrip::sweep::read_op {kit plan path} {
    set plots [bowstrip::raw::read_file $path]
    set vds [dict get $plan vds]
    if {[llength $plots] != [llength $vds]} {
        error "[file tail $path] holds [llength $plots] sweeps, not [llength $vds]"
    }
    set expected [signed $plan [dict get $plan vgs]]
    set template [dict get $kit devices [dict get $plan device] probe]
    set sweeps {}
    foreach plot $plots {
        set variables [dict get $plot variables]
        set count [llength $variables]
        set data [dict get $plot values]
        set sweep [lmap index [range 0 [dict get $plot points]] {lindex $data [expr {$index * $count}]}]
        if {![same_values $sweep $expected]} {
            error "[file tail $path]: a sweep does not run over the planned VGS"
        }
        set columns {}
        foreach name [dict get $plan names] {
            foreach var [opvars $kit] {
                set probe [string map [list "{name}" $name "{var}" $var] $template]
                set column [lsearch -exact $variables $probe]
                if {$column < 0} {
                    error "[file tail $path]: $probe is missing"
                }
                dict set columns [list $name $var] $column
            }
        }
        lappend sweeps [dict create data $data count $count columns $columns]
    }
    return $sweeps
}

proc ::bowstrip::sweep::range {first count} {
    set values {}
    for {set index $first} {$index < $first + $count} {incr index} {
        lappend values $index
    }
    return $values
}

proc ::bowstrip::sweep::same_values {found expected} {
    if {[llength $found] != [llength $expected]} {
        return 0
    }
    foreach a $found b $expected {
        if {abs($a - $b) > 1e-9} {
            return 0
        }
    }
    return 1
}

# Where each device's generators sit in a noise plot. Returns a dict
# name -> total, thermal and flicker positions; every generator must be classed.
proc ::bowstrip::sweep::noise_columns {kit plan variables file} {
    set entry [dict get $kit devices [dict get $plan device]]
    set separator [dict get $kit noise separator]
    set classes {}
    foreach class {thermal flicker} {
        foreach generator [dict get $kit noise $class] {
            dict set classes $generator $class
        }
    }
    set columns {}
    set owners {}
    foreach name [dict get $plan names] {
        set prefix [string map [list "{name}" $name] [dict get $entry noise]]
        dict set owners $prefix $name
        dict set columns $name total -1
        dict set columns $name thermal {}
        dict set columns $name flicker {}
    }
    set index 0
    foreach variable $variables {
        set known [noise_owner $variable $owners $separator]
        if {$known ne ""} {
            lassign $known name generator
            if {$generator eq ""} {
                dict set columns $name total $index
            } elseif {![dict exists $classes $generator]} {
                error "$file: generator '$generator' of $name is not classed in the kit descriptor"
            } else {
                dict with columns $name {lappend [dict get $classes $generator] $index}
            }
        } elseif {$variable ni {frequency inoise_spectrum onoise_spectrum}} {
            error "$file: unexpected vector '$variable'"
        }
        incr index
    }
    dict for {name entry} $columns {
        if {[dict get $entry total] < 0 || [dict get $entry flicker] eq {} || [dict get $entry thermal] eq {}} {
            error "$file: the noise of $name is missing"
        }
    }
    return $columns
}

proc ::bowstrip::sweep::noise_owner {variable owners separator} {
    if {[dict exists $owners $variable]} {
        return [list [dict get $owners $variable] ""]
    }
    set cut [string last $separator $variable]
    while {$cut > 0} {
        set prefix [string range $variable 0 [expr {$cut - 1}]]
        if {[dict exists $owners $prefix]} {
            return [list [dict get $owners $prefix] [string range $variable [expr {$cut + 1}] end]]
        }
        set cut [string last $separator $variable [expr {$cut - 1}]]
    }
    return ""
}

# Noise of every device, summed by class. Returns a dict {name class} -> list
# over VDS then VGS, class thermal, flicker or negative (1 where a generator is).
proc ::bowstrip::sweep::read_noise {kit plan path} {
    set plots [bowstrip::raw::read_file $path]
    set expected [expr {[llength [dict get $plan vds]] * [llength [dict get $plan vgs]]}]
    if {[llength $plots] != $expected} {
        error "[file tail $path] holds [llength $plots] noise runs, not $expected"
    }
    set layout ""
    set values {}
    foreach plot $plots {
        if {[dict get $plot variables] ne $layout} {
            set layout [dict get $plot variables]
            set columns [noise_columns $kit $plan $layout [file tail $path]]
        }
        set data [dict get $plot values]
        dict for {name entry} $columns {
            set thermal 0.0
            set flicker 0.0
            set negative 0
            foreach index [dict get $entry thermal] {
                set value [lindex $data $index]
                set thermal [expr {$thermal + $value}]
                if {$value < 0} {set negative 1}
            }
            foreach index [dict get $entry flicker] {
                set value [lindex $data $index]
                set flicker [expr {$flicker + $value}]
                if {$value < 0} {set negative 1}
            }
            set total [lindex $data [dict get $entry total]]
            if {abs($total - $thermal - $flicker) > 1e-6 * (abs($thermal) + abs($flicker)) + 1e-40} {
                error "[file tail $path]: the generators of $name do not add up to its total"
            }
            dict lappend values [list $name thermal] $thermal
            dict lappend values [list $name flicker] $flicker
            dict lappend values [list $name negative] $negative
        }
    }
    return $values
}

# A lambda from the operating-point values of a device, in the order of
# opvars, to its ten columns. It is built once from the kit's signed terms.
proc ::bowstrip::sweep::evaluator {kit} {
    variable magnitudes
    set parts {}
    foreach key {id gm gds gmb vth vdsat cgg cgs cgd cdd} {
        set sum 0.0
        foreach term [dict get $kit columns $key] {
            if {![regexp {^(-?)([a-z_][a-z0-9_]*)$} $term -> sign name]} {
                error "kit [dict get $kit name]: column $key has an unreadable term '$term'"
            }
            append sum " [expr {$sign eq "-" ? "-" : "+"}] \$$name"
        }
        lappend parts [expr {$key in $magnitudes ? "\[expr {abs($sum)}\]" : "\[expr {$sum}\]"}]
    }
    list [opvars $kit] "list [join $parts]"
}

# One row a point: L outermost, then VSB, VDS and VGS.
proc ::bowstrip::sweep::rows {kit plan op noise} {
    set scale [expr {1e-6 / [dict get $plan width]}]
    set evaluator [evaluator $kit]
    set vars [opvars $kit]
    set rows {}
    set index 0
    foreach l [dict get $plan lengths] {
        foreach vsb [dict get $plan vsb] {
            set name [lindex [dict get $plan names] $index]
            incr index
            set thermal [dict get $noise [list $name thermal]]
            set flicker [dict get $noise [list $name flicker]]
            set negative [dict get $noise [list $name negative]]
            set point 0
            foreach vds [dict get $plan vds] sweep $op {
                set data [dict get $sweep data]
                set count [dict get $sweep count]
                set positions [lmap var $vars {dict get $sweep columns [list $name $var]}]
                set first [lindex $positions 0]
                set contiguous [expr {$positions eq [range $first [llength $positions]]}]
                set base 0
                foreach vgs [dict get $plan vgs] {
                    if {$contiguous} {
                        set values [lrange $data [expr {$base + $first}] [expr {$base + $first + [llength $vars] - 1}]]
                    } else {
                        set values [lmap position $positions {lindex $data [expr {$base + $position}]}]
                    }
                    lappend rows [row [apply $evaluator {*}$values] "$l $vgs $vds $vsb" $scale \
                        [lindex $thermal $point] [lindex $flicker $point] [lindex $negative $point]]
                    incr base $count
                    incr point
                }
            }
        }
    }
    return $rows
}

# The bias comes as the text of the plan, which is already on the decimal grid.
proc ::bowstrip::sweep::row {values bias scale thermal flicker negative} {
    lassign $values id gm gds gmb vth vdsat cgg cgs cgd cdd
    if {$id == 0} {
        lassign $bias l vgs vds vsb
        error "zero drain current at L = $l, VGS = $vgs, VDS = $vds, VSB = $vsb"
    }
    format "%s %.6g %.6g %.6g %.6g %.6g %.6g %.6g %.6g %.6g %.6g %.6g %.6g %d" \
        $bias [expr {$id * $scale}] [expr {$gm / $id}] [expr {$gds / $id}] [expr {$gmb / $id}] \
        [expr {$cgg * $scale}] [expr {$cgs * $scale}] [expr {$cgd * $scale}] [expr {$cdd * $scale}] \
        $vth $vdsat [expr {$thermal * $scale}] [expr {$flicker * $scale}] $negative
}

# Writes through a temporary file, so a table is whole or absent.
proc ::bowstrip::sweep::write_table {kit plan rows path} {
    set corner [dict get $plan corner]
    set setting [dict get $kit corners $corner]
    set meta [list kit [dict get $kit name] device [dict get $plan device] \
        model [dict get $kit devices [dict get $plan device] model] corner $corner \
        section [dict get $setting section] temp [dict get $setting temp] \
        vdd [dict get $setting vdd] width [dict get $plan width] \
        bins [decimal [bins [dict get $kit devices [dict get $plan device]]]]]
    set out [open $path.part w]
    fconfigure $out -encoding utf-8
    puts $out "# bowstrip gm/ID table, written by bowstrip sweep"
    puts $out "# meta $meta"
    puts $out "# magnitudes: for the pfet VGS, VDS and VSB are VSG, VSD and VBS"
    puts $out "# flag 1: the kit's noise model gives a negative density at this point"
    puts $out $::bowstrip::table::header
    puts $out [join $rows \n]
    close $out
    file rename -force $path.part $path
}

# RUNS

proc ::bowstrip::sweep::folder {build kit device corner} {
    file join $build [dict get $kit name] sweep ${device}_$corner
}

proc ::bowstrip::sweep::table_path {build kit device corner} {
    file join $build [dict get $kit name] tables ${device}_$corner.tbl
}

# A run folder starts empty, and an old table goes before its deck runs.
proc ::bowstrip::sweep::prepare {kit device corner build} {
    set plan [plan $kit $device $corner]
    set dir [folder $build $kit $device $corner]
    file delete -force $dir [table_path $build $kit $device $corner]
    file mkdir $dir [file dirname [table_path $build $kit $device $corner]]
    set environment [bowstrip::kit::prepare_run $kit $dir]
    set out [open [file join $dir sweep.spice] w]
    puts -nonewline $out [deck $kit $plan]
    close $out
    return [dict create plan $plan dir $dir environment $environment]
}

proc ::bowstrip::sweep::log_errors {dir} {
    set found {}
    foreach name {run.log run.err} {
        set in [open [file join $dir $name]]
        foreach line [split [read $in] \n] {
            if {[regexp -nocase {^\s*(error|fatal)\M|error:|aborted|no such (vector|command|plot|device)|unable to open|could not find|not found} $line]} {
                lappend found [string trim $line]
            }
        }
        close $in
    }
    return [lrange $found 0 2]
}

# Reads a finished deck and writes its table. Returns the counts of points
# and of flagged points.
proc ::bowstrip::sweep::finish {kit job build} {
    set plan [dict get $job plan]
    set dir [dict get $job dir]
    set errors [log_errors $dir]
    if {$errors ne {}} {
        error "ngspice reported: [join $errors {; }]"
    }
    set op [read_op $kit $plan [file join $dir op.raw]]
    set noise [read_noise $kit $plan [file join $dir noise.raw]]
    set rows [rows $kit $plan $op $noise]
    set path [table_path $build $kit [dict get $plan device] [dict get $plan corner]]
    write_table $kit $plan $rows $path

    # A first load checks the table as the sizer reads it and leaves the
    # image beside it, so the sizer's first run does not parse the text.
    bowstrip::table::load $path

    # The raw files go once the table holds them: they are over a gigabyte a
    # kit, and signoff copies the build for every fault it plants.
    file delete [file join $dir op.raw] [file join $dir noise.raw]
    set flagged 0
    foreach row $rows {
        incr flagged [lindex $row end]
    }
    return [list [llength $rows] $flagged]
}

# One deck from folder to table. Returns points, flagged points and the
# seconds of ngspice and of the table. The callback hears when ngspice is done.
proc ::bowstrip::sweep::one {kit device corner build {simulated {}}} {
    set job [prepare $kit $device $corner $build]
    set dir [dict get $job dir]
    set start [clock milliseconds]
    set failed [catch {bowstrip::kit::ngspice $dir sweep.spice [dict get $job environment]} message]
    set ngspice [expr {([clock milliseconds] - $start) / 1000.0}]
    if {$failed} {
        error "ngspice failed ([string trim $message]), see $dir/run.log"
    }
    if {$simulated ne {}} {
        {*}$simulated $ngspice
    }
    set start [clock milliseconds]
    lassign [finish $kit $job $build] points flagged
    list $points $flagged $ngspice [expr {([clock milliseconds] - $start) / 1000.0}]
}

# Runs every deck in a child process of its own, with up to jobs ngspice runs
# at once, and reports a line as each one ends. A child's slot is free as soon
# as its ngspice run ends, so its table is built while the next deck runs.
# Returns the dict of failures, deck -> reason.
proc ::bowstrip::sweep::run {kit devices corners build jobs {report puts}} {
    variable state
    set state [dict create kit $kit build $build report $report queue {} running 0 failures {} done 0 freed {}]
    foreach device $devices {
        foreach corner $corners {
            dict lappend state queue [list $device $corner]
        }
    }
    set total [llength [dict get $state queue]]
    while {[dict get $state done] < $total} {
        while {[dict get $state running] < $jobs && [dict get $state queue] ne {}} {
            launch
        }
        vwait ::bowstrip::sweep::state
    }
    return [dict get $state failures]
}

proc ::bowstrip::sweep::launch {} {
    variable state
    set queue [dict get $state queue]
    lassign [lindex $queue 0] device corner
    dict set state queue [lrange $queue 1 end]
    set command [list [info nameofexecutable] [file join [bowstrip::kit::root] bin bowstrip] deck \
        --kit [dict get $state kit name] --device $device --corner $corner --build [dict get $state build]]
    set pipe [open |[list {*}$command 2>@1] r]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list ::bowstrip::sweep::ended $pipe ${device}_$corner]
    dict incr state running
}

proc ::bowstrip::sweep::ended {pipe name} {
    variable state
    dict append state output.$name [read $pipe]
    if {[string match "ngspice: *" [dict get $state output.$name]] && $name ni [dict get $state freed]} {
        dict lappend state freed $name
        dict incr state running -1
    }
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set output [string trim [dict get $state output.$name]]
    set kit [dict get [dict get $state kit] name]
    set result [lindex [split $output \n] end]
    if {[catch {close $pipe}] || ![regexp {^deck: (\d+) (\d+) ([\d.]+) ([\d.]+)$} $result -> points flagged ngspice table]} {
        dict set state failures $name $output
        {*}[dict get $state report] "sweep: $kit $name failed: $output"
    } else {
        {*}[dict get $state report] [format "sweep: %s %s: %d points, %d flagged, ngspice %.1f s, table %.1f s" \
            $kit $name $points $flagged $ngspice $table]
    }
    if {$name ni [dict get $state freed]} {
        dict incr state running -1
    }
    dict incr state done
}
