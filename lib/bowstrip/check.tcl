package require Tcl 8.6
package require bowstrip::kit
package require bowstrip::raw
package require bowstrip::sweep
package require bowstrip::table
package require bowstrip::netlist
package require bowstrip::bench
package require bowstrip::size
package require bowstrip::swing
package provide bowstrip::check 0.1

namespace eval ::bowstrip::check {
    variable corners {tt slow_hot fast_cold}
    variable columns {id_w gm_id gds_id gmb_id cgg cgs cgd cdd vth vdsat sth sfl}
    variable fingers 3             ;# a bias point; the tables hold one finger a device
    variable bound 0.2             ;# relative, on every compared quantity but VGS and gain
    variable vgs_bound 0.025       ;# V
    variable gain_bound 6.0        ;# dB
    variable swing_bound 0.25      ;# relative
    variable idle_share 0.01       ;# of the predicted tail current
    variable idle_classes {dummy startup timer}
    variable units {
        id_w A/m gm_id 1/V gds_id 1/V gmb_id 1/V cgg F/m cgs F/m cgd F/m cdd F/m
        vth V vdsat V sth A2/Hz/m sfl A2/Hz/m id A gm S vgs V gm12 S gbw Hz noise V/rtHz gain dB swing Vpp
    }
}

proc ::bowstrip::check::label {stage} {
    dict get {tables table devices device figures figure} $stage
}

proc ::bowstrip::check::fail {stage message} {
    return -code error -errorcode [list BOWSTRIP CHECK $stage] "check: $message"
}

# COMPARISON ROWS
# A row: stage, corner, item (device or point), quantity, predicted,
# simulated, error and whether it holds. The error is relative to the
# simulated value, or in volts for VGS, decibels for the gain and a share
# of the tail current for idle devices.

proc ::bowstrip::check::row {stage corner item quantity predicted simulated error ok} {
    dict create stage $stage corner $corner item $item quantity $quantity \
        predicted $predicted simulated $simulated error $error ok $ok
}

proc ::bowstrip::check::relative {stage corner item quantity predicted simulated {limit ""}} {
    variable bound
    if {$limit eq ""} {
        set limit $bound
    }
    number $stage "$item $quantity at $corner, predicted" $predicted
    number $stage "$item $quantity at $corner, simulated" $simulated
    if {$simulated == 0} {
        set error [expr {$predicted == 0 ? 0.0 : Inf}]
    } else {
        set error [expr {($predicted - $simulated) / abs($simulated)}]
    }
    row $stage $corner $item $quantity $predicted $simulated $error [expr {abs($error) <= $limit}]
}

proc ::bowstrip::check::absolute {stage corner item quantity predicted simulated limit} {
    number $stage "$item $quantity at $corner, predicted" $predicted
    number $stage "$item $quantity at $corner, simulated" $simulated
    set error [expr {$predicted - $simulated}]
    row $stage $corner $item $quantity $predicted $simulated $error [expr {abs($error) <= $limit}]
}

proc ::bowstrip::check::number {stage what value} {
    if {![string is double -strict $value] || [string match -nocase *n* $value]} {
        fail $stage "[label $stage] stage: $what is '$value', not a number"
    }
}

# The first row that fails names the stage's failure; the count tells how
# many more there are.
proc ::bowstrip::check::judge {stage rows} {
    set failed [lmap row $rows {expr {[dict get $row ok] ? [continue] : $row}}]
    if {![llength $failed]} {
        return
    }
    set first [lindex $failed 0]
    set more [expr {[llength $failed] > 1 ? ", and [expr {[llength $failed] - 1}] more rows fail" : ""}]
    dict with first {}
    fail $stage "[label $stage] stage fails at $corner: $item $quantity predicted [format %.5g $predicted],\
        simulated [format %.5g $simulated] ([describe $first])$more"
}

proc ::bowstrip::check::describe {row} {
    variable bound
    variable vgs_bound
    variable gain_bound
    variable idle_share
    dict with row {}
    switch -- [kind $row] {
        vgs {format "%+.1f mV, bound %.0f mV" [expr {$error * 1e3}] [expr {$vgs_bound * 1e3}]}
        gain {format "%+.2f dB, bound %.0f dB" $error $gain_bound}
        idle {format "%.3g %% of the tail, bound %.0f %%" [expr {$error * 100}] [expr {$idle_share * 100}]}
        default {format "%+.1f %%, bound %.0f %%" [expr {$error * 100}] [expr {$bound * 100}]}
    }
}

proc ::bowstrip::check::kind {row} {
    set quantity [dict get $row quantity]
    if {$quantity eq "vgs"} {
        return vgs
    } elseif {$quantity eq "gain"} {
        return gain
    } elseif {$quantity eq "idle_id"} {
        return idle
    }
    return relative
}

# TABLE STAGE

proc ::bowstrip::check::points {kit type} {
    set name [dict get $kit name]
    if {![dict exists $kit check_points $type]} {
        fail tables "table stage: kit $name gives no check points for the $type"
    }
    set points [dict get $kit check_points $type]
    if {[llength $points] != 3} {
        fail tables "table stage: kit $name gives [llength $points] check points for the $type, not 3"
    }
    foreach point $points {
        foreach key {l vgs vds vsb} {
            if {[catch {dict get $point $key} value] || ![::bowstrip::kit::is_number $value]} {
                fail tables "table stage: a check point of the $type of kit $name has no number for $key"
            }
        }
    }
    return $points
}

proc ::bowstrip::check::part {kit type l} {
    variable fingers
    dict create type $type l $l wf [dict get $kit devices $type finger_width] fingers $fingers
}

# Each point has sources of its own and a sensed drain. The noise runs come
# before the save of the operating-point values, because the noise summary
# lists every generator only while nothing is saved. The points are the
# kit's check points unless others are given.
proc ::bowstrip::check::table_deck {kit corner type {points {}}} {
    variable fingers
    set polarity [dict get $kit devices $type polarity]
    set frequency $::bowstrip::sweep::frequency
    set lines [list "* bowstrip check: one $type of [dict get $kit name] at $corner, $fingers fingers a point"]
    lappend lines [::bowstrip::kit::model_lines $kit $corner]
    lappend lines ".temp [dict get $kit corners $corner temp]"
    set probes {}
    set template [dict get $kit devices $type probe]
    if {$points eq {}} {
        set points [points $kit $type]
    }
    set index 0
    foreach point $points {
        incr index
        dict with point {}
        lappend lines [format "vg%d g%d 0 dc %.6g ac 1" $index $index [expr {$polarity * $vgs}]]
        lappend lines [format "vd%d d%d 0 dc %.6g" $index $index [expr {$polarity * $vds}]]
        lappend lines "hs$index s$index 0 vd$index 1"
        lappend lines [format "vb%d b%d 0 dc %.6g" $index $index [expr {-$polarity * $vsb}]]
        lappend lines {*}[::bowstrip::netlist::fingers $kit p$index [part $kit $type $l] [list d$index g$index 0 b$index]]
        foreach name [finger_names $index] {
            foreach var [::bowstrip::sweep::opvars $kit] {
                lappend probes [string map [list "{name}" $name "{var}" $var] $template]
            }
        }
    }
    lappend lines .control "set sqrnoise" "set appendwrite"
    for {set i 1} {$i <= $index} {incr i} {
        lappend lines "noise v(s$i) vg$i dec 1 $frequency $frequency 1" "write noise.raw" "destroy all"
    }
    lappend lines {*}[::bowstrip::sweep::save_lines $probes] op "write op.raw" quit .endc .end
    join $lines \n
}

proc ::bowstrip::check::finger_names {index} {
    variable fingers
    set names {}
    for {set finger 1} {$finger <= $fingers} {incr finger} {
        lappend names [::bowstrip::netlist::finger_name p$index $finger]
    }
    return $names
}

# What the fresh simulation gives at each point, per metre of width as the
# look-up answers: a list of dicts over the columns.
proc ::bowstrip::check::simulated_points {kit type folder {points {}}} {
    variable fingers
    set errors [::bowstrip::sweep::log_errors $folder]
    if {$errors ne {}} {
        fail tables "table stage: ngspice failed in $folder: [lindex $errors 0]"
    }
    if {$points eq {}} {
        set points [points $kit $type]
    }
    set names {}
    set runs {}
    for {set i 1} {$i <= [llength $points]} {incr i} {
        lappend names {*}[finger_names $i]
        lappend runs $i
    }
    # read_noise counts the noise runs, one a point, from the plan's VGS list
    set plan [dict create device $type names $names vds {0} vgs $runs]
    if {[catch {
        set noise [::bowstrip::sweep::read_noise $kit $plan [file join $folder noise.raw]]
        set op [lindex [::bowstrip::raw::read_file [file join $folder op.raw]] 0]
    } message]} {
        fail tables "table stage: the run in $folder cannot be read: $message"
    }
    set variables [dict get $op variables]
    set values [dict get $op values]
    set template [dict get $kit devices $type probe]
    set evaluator [::bowstrip::sweep::evaluator $kit]
    set width [expr {$fingers * [dict get $kit devices $type finger_width]}]
    set result {}
    set index 0
    foreach point $points {
        incr index
        set sums [dict create id 0.0 gm 0.0 gds 0.0 gmb 0.0 vth 0.0 vdsat 0.0 cgg 0.0 cgs 0.0 cgd 0.0 cdd 0.0 \
            sth 0.0 sfl 0.0]
        foreach name [finger_names $index] {
            set row {}
            foreach var [::bowstrip::sweep::opvars $kit] {
                set probe [string map [list "{name}" $name "{var}" $var] $template]
                set column [lsearch -exact $variables $probe]
                if {$column < 0} {
                    fail tables "table stage: $probe is missing from $folder/op.raw"
                }
                lappend row [lindex $values $column]
            }
            foreach key {id gm gds gmb vth vdsat cgg cgs cgd cdd} value [apply $evaluator {*}$row] {
                dict set sums $key [expr {[dict get $sums $key] + $value}]
            }
            if {[lindex [dict get $noise [list $name negative]] $index-1]} {
                fail tables "table stage: the kit's noise model is negative for the $type at point $index"
            }
            dict set sums sth [expr {[dict get $sums sth] + [lindex [dict get $noise [list $name thermal]] $index-1]}]
            dict set sums sfl [expr {[dict get $sums sfl] + [lindex [dict get $noise [list $name flicker]] $index-1]}]
        }
        dict with sums {}
        if {$id == 0} {
            fail tables "table stage: the $type carries no current at point $index in $folder"
        }
        lappend result [dict create id_w [expr {$id / $width}] gm_id [expr {$gm / $id}] \
            gds_id [expr {$gds / $id}] gmb_id [expr {$gmb / $id}] \
            cgg [expr {$cgg / $width}] cgs [expr {$cgs / $width}] cgd [expr {$cgd / $width}] \
            cdd [expr {$cdd / $width}] vth [expr {$vth / $fingers}] vdsat [expr {$vdsat / $fingers}] \
            sth [expr {$sth / $width}] sfl [expr {$sfl / $width}]]
    }
    return $result
}

# Rows of one table against the simulated points.
proc ::bowstrip::check::table_rows {table corner type points simulated} {
    variable columns
    set rows {}
    set index 0
    foreach point $points fresh $simulated {
        incr index
        dict with point {}
        foreach quantity $columns {
            if {[catch {::bowstrip::table::lookup $table $quantity -l $l -vds $vds -vsb $vsb -vgs $vgs} value options]} {
                set what [expr {[lindex [dict get $options -errorcode] 2] eq "RANGE" ? "is out of range" : "fails"}]
                fail tables "table stage: the look-up of $quantity for the $type at $corner, point $index, $what: $value"
            }
            lappend rows [relative tables $corner "$type p$index" $quantity $value [dict get $fresh $quantity]]
        }
    }
    return $rows
}

# DEVICE STAGE
# classes: name -> class of every transistor of the sizes file; points: the
# prediction at the corner, name -> operating point; simulated: the figures
# printed by the ac bench with the operating-point prints.

proc ::bowstrip::check::device_rows {corner classes points simulated tail} {
    variable vgs_bound
    variable idle_share
    variable idle_classes
    set rows {}
    dict for {name class} $classes {
        if {$class eq "saturation"} {
            if {![dict exists $points $name]} {
                fail devices "device stage at $corner: the sizer predicts nothing for $name"
            }
            set point [dict get $points $name]
            foreach quantity {id gm} {
                lappend rows [relative devices $corner $name $quantity [dict get $point $quantity] \
                    [printed devices $simulated $corner ${name}_$quantity]]
            }
            lappend rows [absolute devices $corner $name vgs [dict get $point vgs] \
                [printed devices $simulated $corner ${name}_vgs] $vgs_bound]
        } elseif {$class in $idle_classes} {
            set id [printed devices $simulated $corner ${name}_id]
            set share [expr {abs($id) / $tail}]
            lappend rows [row devices $corner $name idle_id 0.0 $id $share [expr {$share < $idle_share}]]
        }
    }
    return $rows
}

proc ::bowstrip::check::printed {stage simulated corner name} {
    if {![dict exists $simulated $name]} {
        fail $stage "[label $stage] stage at $corner: the bench printed no $name"
    }
    dict get $simulated $name
}

# FIGURE STAGE
# figures: the prediction at the corner; ac and noise: what each bench printed.

proc ::bowstrip::check::figure_rows {corner figures ac noise} {
    variable gain_bound
    set rows {}
    lappend rows [relative figures $corner OTA gm12 [dict get $figures gm12] [printed figures $ac $corner M12_gm]]
    lappend rows [relative figures $corner OTA gbw [dict get $figures gbw] \
        [expr {[printed figures $ac $corner ugf_mhz] * 1e6}]]
    lappend rows [relative figures $corner OTA noise [dict get $figures noise] \
        [expr {[printed figures $noise $corner vn_nv] * 1e-9}]]
    lappend rows [absolute figures $corner OTA gain [dict get $figures gain_db] \
        [printed figures $ac $corner gain_db] $gain_bound]
    return $rows
}

# The swing of the bench against the prediction.
proc ::bowstrip::check::swing_rows {corner figures swing} {
    variable swing_bound
    list [relative figures $corner OTA swing [dict get $figures swing] [printed figures $swing $corner swing_vpp] \
        $swing_bound]
}

# The swing bench writes its steps to swing.txt and prints no figure.
proc ::bowstrip::check::swing_figures {record folder} {
    if {[catch {
        ::bowstrip::bench::results $folder [dict get $record failed] [dict get $record message] 0
        ::bowstrip::swing::measure [::bowstrip::swing::read_steps [file join $folder swing.txt]]
    } figures]} {
        fail figures "figure stage: the swing run in $folder failed: $figures"
    }
    return $figures
}

# RUNS

proc ::bowstrip::check::load_deck {kit corner} {
    set lines [list "* bowstrip check: models of [dict get $kit name] at $corner alone" \
        [::bowstrip::kit::model_lines $kit $corner] ".temp [dict get $kit corners $corner temp]"]
    foreach type [dict keys [dict get $kit devices]] {
        set l [lindex [dict get $kit devices $type lengths] 0]
        lappend lines {*}[::bowstrip::netlist::fingers $kit $type [dict create type $type l $l \
            wf [dict get $kit devices $type finger_width] fingers 1] {0 0 0 0}]
    }
    lappend lines .control op {echo "loaded = 1"} quit .endc .end
    join $lines \n
}

# Runs the jobs and returns their records, keeping each run's time.
proc ::bowstrip::check::run {kit jobs count timesVar} {
    upvar 1 $timesVar times
    set records [::bowstrip::bench::run_all $kit $jobs $count]
    dict for {name record} $records {
        dict set times $name [dict get $record seconds]
    }
    return $records
}

proc ::bowstrip::check::bench_figures {stage name record folder} {
    if {[catch {::bowstrip::bench::results $folder [dict get $record failed] [dict get $record message]} figures]} {
        fail $stage "[label $stage] stage: the $name run failed: $figures"
    }
    return $figures
}

# STAGES
# Each returns its rows; the caller judges them, so that a test can look at
# rows that fail.

proc ::bowstrip::check::table_stage {kitdict build count timesVar} {
    variable corners
    upvar 1 $timesVar times
    set kit [dict get $kitdict name]
    set folder [file join $build $kit check]
    set types [dict keys [dict get $kitdict devices]]
    set jobs {}
    foreach corner $corners {
        dict set jobs load_$corner [list [file join $folder load_$corner] [load_deck $kitdict $corner]]
        foreach type $types {
            dict set jobs ${type}_$corner [list [file join $folder ${type}_$corner] [table_deck $kitdict $corner $type]]
        }
    }
    set records [run $kitdict $jobs $count times]
    set rows {}
    foreach corner $corners {
        bench_figures tables "model loading at $corner" [dict get $records load_$corner] [file join $folder load_$corner]
        foreach type $types {
            set record [dict get $records ${type}_$corner]
            if {[dict get $record failed]} {
                fail tables "table stage: the run of the $type at $corner failed: [dict get $record message]"
            }
            set path [file join $build $kit tables ${type}_$corner.tbl]
            if {[catch {::bowstrip::table::load $path} table]} {
                fail tables "table stage: $table"
            }
            set simulated [simulated_points $kitdict $type [file join $folder ${type}_$corner]]
            lappend rows {*}[table_rows $table $corner $type [points $kitdict $type] $simulated]
        }
    }
    return $rows
}

# The sizer's prediction at every corner from the sizes file, and the class
# of every transistor in it.
proc ::bowstrip::check::prediction {kit build sizes} {
    if {[catch {::bowstrip::size::context $kit -tables [file join $build $kit tables]} ctx]} {
        fail devices "device stage: $ctx"
    }
    if {[catch {::bowstrip::size::read_sizes $ctx $sizes} sizing]} {
        fail devices "device stage: $sizing"
    }
    if {[catch {::bowstrip::size::analyse_all $ctx $sizing} predicted options]} {
        if {[lrange [dict get $options -errorcode] 0 2] eq {BOWSTRIP TABLE RANGE}} {
            fail devices "device stage: a look-up of the prediction is out of range: $predicted"
        }
        fail devices "device stage: the prediction fails: $predicted"
    }
    dict create design [dict get $ctx design] predicted $predicted \
        classes [classes $sizes [dict get $ctx design]]
}

# Transistors of a sizes file by name, with their class. A device that the
# design does not list may stand there only as a dummy.
proc ::bowstrip::check::classes {sizes design} {
    if {[catch {apply {{file} {source $file}} $sizes} text] || [catch {dict size [dict get $text devices]}]} {
        fail devices "device stage: sizes file $sizes cannot be read"
    }
    set classes {}
    dict for {name device} [dict get $text devices] {
        if {[catch {dict get $device class} class] || [catch {dict get $device type} type]} {
            fail devices "device stage: sizes file $sizes: device $name has no class or type"
        }
        if {$class ni $::bowstrip::design::classes} {
            fail devices "device stage: sizes file $sizes: device $name has the unknown class '$class'"
        }
        if {![dict exists $design devices $name] && $class ne "dummy"} {
            fail devices "device stage: sizes file $sizes has a device $name, which the design does not list"
        }
        if {$type in {nfet pfet}} {
            dict set classes $name $class
        }
    }
    return $classes
}

# The ac bench with the operating-point prints, the noise and the swing benches at every
# corner, on the netlist in the build folder. Returns corner -> bench -> figures.
proc ::bowstrip::check::bench_stage {kitdict build design count timesVar} {
    variable corners
    upvar 1 $timesVar times
    set kit [dict get $kitdict name]
    set folder [file join $build $kit check]
    set netlists [file join $build $kit [dict get $design name]]
    set cells [lmap cell [concat [dict get $design rows] [dict get $design name]] {file join $netlists $cell.spice}]
    set params [file join $netlists bench_params.spice]
    if {[catch {::bowstrip::bench::read_text [file join $netlists op_prints.ctl] "operating-point prints"} prints]} {
        fail devices "device stage: $prints"
    }
    set jobs {}
    foreach corner $corners {
        foreach bench {ac noise swing} {
            set deck [file join [::bowstrip::kit::root] benches $bench.spice]
            if {[catch {::bowstrip::bench::deck $kitdict $corner $deck $cells $params \
                    [expr {$bench eq "ac" ? $prints : ""}]} text]} {
                fail devices "device stage: $text"
            }
            dict set jobs ${bench}_$corner [list [file join $folder ${bench}_$corner] $text]
        }
    }
    set records [run $kitdict $jobs $count times]
    set printed {}
    foreach corner $corners {
        foreach bench {ac noise} stage {devices figures} {
            dict set printed $corner $bench [bench_figures $stage "$bench bench at $corner" \
                [dict get $records ${bench}_$corner] [file join $folder ${bench}_$corner]]
        }
        dict set printed $corner swing [swing_figures [dict get $records swing_$corner] \
            [file join $folder swing_$corner]]
    }
    return $printed
}

proc ::bowstrip::check::device_stage {prediction printed} {
    variable corners
    set rows {}
    foreach corner $corners {
        set result [dict get $prediction predicted $corner]
        lappend rows {*}[device_rows $corner [dict get $prediction classes] [dict get $result points] \
            [dict get $printed $corner ac] [dict get $result points M11 id]]
    }
    return $rows
}

proc ::bowstrip::check::figure_stage {prediction printed} {
    variable corners
    set rows {}
    foreach corner $corners {
        set figures [dict get $prediction predicted $corner figures]
        lappend rows {*}[figure_rows $corner $figures [dict get $printed $corner ac] [dict get $printed $corner noise]]
        lappend rows {*}[swing_rows $corner $figures [dict get $printed $corner swing]]
    }
    return $rows
}

# WHOLE CHECK
# options: kit build sizes jobs. The rows so far are kept in rowsVar and the
# run times in timesVar; the first stage that fails raises its message.
proc ::bowstrip::check::check {options rowsVar timesVar {report puts}} {
    upvar 1 $rowsVar rows $timesVar times
    set rows {}
    set times {}
    set kit [dict get $options kit]
    set build [dict get $options build]
    set count [dict get $options jobs]
    set kitdict [::bowstrip::kit::load $kit]

    set stage_rows [table_stage $kitdict $build $count times]
    lappend rows {*}$stage_rows
    {*}$report "check: $kit: table stage, [llength $stage_rows] rows"
    judge tables $stage_rows

    set prediction [prediction $kit $build [dict get $options sizes]]
    set printed [bench_stage $kitdict $build [dict get $prediction design] $count times]
    set stage_rows [device_stage $prediction $printed]
    lappend rows {*}$stage_rows
    {*}$report "check: $kit: device stage, [llength $stage_rows] rows"
    judge devices $stage_rows

    set stage_rows [figure_stage $prediction $printed]
    lappend rows {*}$stage_rows
    {*}$report "check: $kit: figure stage, [llength $stage_rows] rows"
    judge figures $stage_rows
    return $rows
}

# REPORT

proc ::bowstrip::check::table_lines {rows} {
    variable units
    set lines [list [format "%-8s %-10s %-9s %-8s %-9s %13s %13s %12s %s" stage corner item quantity unit \
        predicted simulated error holds]]
    foreach row $rows {
        dict with row {}
        set unit [expr {$quantity eq "idle_id" ? "A" : [dict get $units $quantity]}]
        set shown [switch -- [kind $row] {
            vgs {format "%+.1f mV" [expr {$error * 1e3}]}
            gain {format "%+.2f dB" $error}
            idle {format "%.3g %%tail" [expr {$error * 100}]}
            default {format "%+.2f %%" [expr {$error * 100}]}
        }]
        lappend lines [format "%-8s %-10s %-9s %-8s %-9s %13.5g %13.5g %12s %s" $stage $corner $item $quantity \
            $unit $predicted $simulated $shown [expr {$ok ? "yes" : "NO"}]]
    }
    return $lines
}

# The largest error of each stage, as stage corner item quantity error.
proc ::bowstrip::check::largest {rows} {
    set found {}
    foreach row $rows {
        if {[dict get $row quantity] eq "idle_id"} {
            continue
        }
        set key [dict get $row stage]/[kind $row]
        set size [expr {abs([dict get $row error])}]
        if {![dict exists $found $key] || $size > [lindex [dict get $found $key] 0]} {
            dict set found $key [list $size $row]
        }
    }
    set lines {}
    dict for {key entry} $found {
        set row [lindex $entry 1]
        lappend lines "largest [kind $row] error of the [label [dict get $row stage]] stage: [dict get $row item]\
            [dict get $row quantity] at [dict get $row corner], [describe $row]"
    }
    return $lines
}

# Model loading is the time of a deck with the models alone at each corner,
# counted once for every other run at that corner.
proc ::bowstrip::check::timing_lines {times seconds} {
    set runs 0.0
    set loads 0.0
    set loading 0.0
    set count 0
    dict for {name time} $times {
        if {[string match load_* $name]} {
            set loads [expr {$loads + $time}]
            continue
        }
        incr count
        set runs [expr {$runs + $time}]
        set loading [expr {$loading + [dict get $times load_[regsub {^[a-z]+_} $name ""]]}]
    }
    list [format "check time %.1f s. Its %d runs took %.1f s of ngspice, about %.1f s of it loading models\
        and %.1f s simulating; the 3 runs of the models alone took %.1f s more." \
        $seconds $count $runs $loading [expr {$runs - $loading}] $loads]
}
