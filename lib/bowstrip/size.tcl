package require Tcl 8.6
package require bowstrip::kit
package require bowstrip::table
package require bowstrip::device
package require bowstrip::spec
package require bowstrip::design
package require bowstrip::ota
package require bowstrip::netlist
package provide bowstrip::size 0.1
namespace eval ::bowstrip::size {
    variable composed {bias cmfb wake}    ;# rows that are not matched rows of fingers
    variable passes 40                 ;# sizing steps before giving up
    # length groups: roles that share one L, the first giving its range
    variable groups {
        sink     {sink replica_sink}
        pmirror  {tail source core_diode core_wide ncascode_feed replica_tail replica_source}
        ncascode {ncascode replica_ncascode}
        pcascode {pcascode replica_pcascode}
        pair     {pair replica_pair}
        nmirror  {core_sink_diode core_mirror pcascode_feed kick_copy}
    }
    variable needed_roles {tail pair source pcascode ncascode sink core_diode core_wide
        core_resistor core_sink_diode core_mirror ncascode_feed ncascode_diode ncascode_shift
        pcascode_feed pcascode_diode pcascode_shift replica_tail replica_pair replica_source replica_pcascode
        replica_ncascode replica_sink kick kick_enable kick_sense kick_copy kick_reset power_gate
        cmfb_switch output_switch clock_inverter timer_source timer_reset timer_inverter logic precharge_switch
        cc cs timer_cap}
}

proc ::bowstrip::size::fail {message} {
    return -code error -errorcode {BOWSTRIP SIZE} $message
}

# CONTEXT
# Kit, design, specification and the six tables, loaded once.
proc ::bowstrip::size::context {kitname args} {
    variable needed_roles
    set options [dict merge [list -design [file join [::bowstrip::kit::root] designs fdfc_ota design.tcl] \
        -spec [file join [::bowstrip::kit::root] signoff ota_$kitname.limits.toml] \
        -tables [file join [::bowstrip::kit::root] build $kitname tables]] $args]
    set kit [::bowstrip::kit::load $kitname]
    set design [::bowstrip::design::load [dict get $options -design]]
    foreach role $needed_roles {
        ::bowstrip::design::with_role $design $role
    }
    set spec [::bowstrip::spec::load [dict get $options -spec]]

    set ctx [dict create kit $kit design $design spec $spec]
    foreach corner $::bowstrip::kit::specification {
        if {![dict exists $spec corners $corner]} {
            fail "specification [dict get $spec path] has no corner $corner"
        }
        foreach key {vdd temp} {
            set want [dict get $spec corners $corner $key]
            set have [dict get $kit corners $corner $key]
            if {abs($want - $have) > 1e-9} {
                fail "kit $kitname: corner $corner has $key $have, the specification $want"
            }
        }
    }

    # every corner and crossing; a passive crossing shares its corner's tables
    set loaded {}
    foreach corner [::bowstrip::kit::corner_names $kit] {
        dict set ctx corners $corner [dict get $kit corners $corner]
        set source [::bowstrip::kit::table_corner $kit $corner]
        foreach type {nfet pfet} {
            if {![dict exists $loaded $source $type]} {
                dict set loaded $source $type [::bowstrip::table::load \
                    [file join [dict get $options -tables] ${type}_$source.tbl]]
            }
            dict set ctx tables $corner $type [dict get $loaded $source $type]
        }
    }
    return $ctx
}

# SYNTHESIS
# Widths from the knobs at tt: every group at its current density, mirror
# ratios as whole fingers so that the replica copies the sinks exactly.

proc ::bowstrip::size::role {ctx role key} {
    return [dict get $ctx design roles $role $key]
}

proc ::bowstrip::size::density {ctx type l gmid vds vsb} {
    set table [dict get $ctx tables tt $type]
    return [dict get [::bowstrip::device::at $table -l $l -vds $vds -vsb $vsb -gmid $gmid] id_w]
}

proc ::bowstrip::size::finger {ctx type} {
    return [dict get $ctx kit devices $type finger_width]
}

# Whole multiples of a step, at least one step.
proc ::bowstrip::size::steps {value step} {
    return [expr {$step * max(1, round($value / $step))}]
}

proc ::bowstrip::size::lcm {a b} {
    set x $a
    set y $b
    while {$y} {
        lassign [list $y [expr {$x % $y}]] x y
    }
    return [expr {$a * $b / $x}]
}

proc ::bowstrip::size::set_device {sizingVar ctx name l fingers {wf {}}} {
    upvar 1 $sizingVar sizing
    set device [dict get $ctx design devices $name]
    set type [dict get $device type]
    if {$wf eq ""} {
        set wf [finger $ctx $type]
    }
    dict set sizing devices $name [dict create type $type l $l wf $wf fingers $fingers \
        class [dict get $device class] row [dict get $device row] role [dict get $device role] \
        nets [dict get $device nets]]
}

proc ::bowstrip::size::synth {ctx knobs} {
    set design [dict get $ctx design]
    set kit [dict get $ctx kit]
    set ls [dict get $knobs l]
    set gmid [dict get $knobs gmid]
    set n [dict get $knobs replica]
    set tail [dict get $knobs tail]
    set out [expr {[dict get $knobs out_share] * $tail}]
    set sink [expr {$tail / 2.0 + $out}]
    set wp [finger $ctx pfet]
    set wn [finger $ctx nfet]
    set sizing [dict create kit [dict get $kit name] knobs $knobs devices {}]

    # pfet mirrors on vbp; the density follows the tail's whole fingers and
    # the resistor of the bias core sets it
    set lp [dict get $ls pmirror]
    set target [expr {[density $ctx pfet $lp [dict get $gmid tail] 0.5 0] * $wp}]
    set n11 [steps [expr {$tail / $target}] [expr {4 * $n}]]
    set unit [expr {$tail / $n11}]
    set n14 [steps [expr {$out / $unit}] [lcm 4 [expr {2 * $n}]]]
    set core [dict get $knobs core]
    foreach {name fingers} [list M11 $n11 M14 $n14 M15 $n14 MB1 $core \
            MB2 [expr {[dict get $design branches core_k] * $core}] MB5 [dict get $knobs feed] \
            MR11 [expr {$n11 / (2 * $n)}] MR14 [expr {$n14 / $n}]] {
        set_device sizing $ctx $name $lp $fingers
    }
    set core_current [expr {$core * $unit}]
    set out [expr {$n14 * $unit}]
    set sink [expr {$tail / 2.0 + $out}]

    # nfet mirrors on vbn
    set ln [dict get $ls nmirror]
    set nunit [expr {[density $ctx nfet $ln [dict get $gmid core_sink_diode] 0.5 0] * $wn}]
    set n3 [expr {max(1, round($core_current / $nunit))}]
    foreach name {MB3 MB4} {
        set_device sizing $ctx $name $ln $n3
    }
    set_device sizing $ctx MB7 $ln [expr {max(1, round($n3 * [dict get $knobs feed] / double($core)))}]

    # input pair: at least its gm/ID target, and as wide as its row allows,
    # which raises gm12 for the current and lowers its flicker
    set l12 [dict get $ls pair]
    set j12 [density $ctx pfet $l12 [dict get $gmid pair] 1.0 0]
    set n12 [expr {max([steps [expr {$tail / 2.0 / ($j12 * $wp)}] 4], [row_capacity $ctx [dict get $knobs strip] $l12 0] / 2 / 4 * 4)}]
    foreach name {M12 M13} {
        set_device sizing $ctx $name $l12 $n12
    }
    set_device sizing $ctx MR12 $l12 [steps [expr {$n12 / double($n)}] 2]

    # sinks in units of four fingers, so that their row mirrors about its
    # axis, and the replica sink in whole units of two
    set l20 [dict get $ls sink]
    set j20 [density $ctx nfet $l20 [dict get $gmid sink] 0.4 0]
    set n20 [steps [expr {$sink / ($j20 * $wn)}] [lcm 4 [expr {2 * $n}]]]
    foreach name {M20 M21} {
        set_device sizing $ctx $name $l20 $n20
    }
    set_device sizing $ctx MR20 $l20 [expr {$n20 / $n}]

    # cascodes and their replicas at the same density
    set l18 [dict get $ls ncascode]
    set j18 [density $ctx nfet $l18 [dict get $gmid ncascode] 1.0 0.4]
    set n18 [steps [expr {$out / ($j18 * $wn)}] 4]
    set l16 [dict get $ls pcascode]
    set j16 [density $ctx pfet $l16 [dict get $gmid pcascode] 1.0 0.5]
    set n16 [steps [expr {$out / ($j16 * $wp)}] 4]
    foreach name {M18 M19} {
        set_device sizing $ctx $name $l18 $n18
    }
    foreach name {M16 M17} {
        set_device sizing $ctx $name $l16 $n16
    }
    set_device sizing $ctx MR18 $l18 [steps [expr {$n18 * $sink / ($n * $out)}] 2]
    set_device sizing $ctx MR16 $l16 [steps [expr {$n16 / double($n)}] 2]

    # cascode bias diodes at their cascodes' density, over a resistor that
    # drops VDSAT of the sink or source and the headroom
    set headroom [role $ctx ncascode_shift headroom]
    set table [dict get $ctx tables tt nfet]
    set fold [expr {[dict get [::bowstrip::device::at $table -l $l20 -vds 0.4 -vsb 0 -id_w $j20] vdsat] + $headroom}]
    set feed [expr {[dict get $knobs feed] * $unit}]
    set_device sizing $ctx MB6 $l18 [expr {max(1, round($feed / ($j18 * $wn)))}]
    set headroom [role $ctx pcascode_shift headroom]
    set table [dict get $ctx tables tt pfet]
    set drop [expr {[dict get [::bowstrip::device::at $table -l $lp -vds 0.4 -vsb 0 -id_w [expr {$unit / $wp}]] vdsat] + $headroom}]
    set pfeed [expr {$core_current * [dict get $sizing devices MB7 fingers] / double($n3)}]
    set_device sizing $ctx MB8 $l16 [expr {max(1, round($pfeed / ($j16 * $wp)))}]
    dict set sizing shift_resistors [dict create \
        RBN [resistor_for $ctx [expr {$fold / $feed}]] RBP [resistor_for $ctx [expr {$drop / $pfeed}]]]

    # start-up, power gate and switches at the kit's shortest length; the
    # timer's current copy is one finger of the mirrors on vbp, and its first
    # inverter one finger of each type at the longest length, so that the
    # tables give its threshold and its current while the ramp crosses it
    # stays low
    set shortest_n [lindex [dict get $kit devices nfet lengths] 0]
    set shortest_p [lindex [dict get $kit devices pfet lengths] 0]
    lassign [kick_size $ctx] lkick nkick
    set_device sizing $ctx MS1 $lkick $nkick
    set_device sizing $ctx MS2 $shortest_n 1
    set_device sizing $ctx MS5 $shortest_n 1

    # the start-up comparator: the copy of MB2 on vbn and the copy of MB1 on
    # vbp, in the fewest fingers whose ratio comes nearest the knob's from above
    lassign [comparator [dict get $knobs kick_ratio] $core $n3] copy sense
    set_device sizing $ctx MS4 $ln $copy
    set_device sizing $ctx MS3 $lp $sense
    foreach name [::bowstrip::design::with_role $design power_gate] {
        set type [dict get $design devices $name type]
        set_device sizing $ctx $name [expr {$type eq "nfet" ? $shortest_n : $shortest_p}] 1
    }
    set_device sizing $ctx MT1 $lp 1
    set_device sizing $ctx MW1N [lindex [dict get $kit devices nfet lengths] end] 1
    set_device sizing $ctx MW1P [lindex [dict get $kit devices pfet lengths] end] 1
    set narrow [dict get $kit min_finger_width]
    foreach role {cmfb_switch clock_inverter logic precharge_switch timer_reset} {
        set wf $narrow
        if {[dict exists $design roles $role width]} {
            set wf [expr {$narrow * [role $ctx $role width]}]
        }
        foreach name [::bowstrip::design::with_role $design $role] {
            set type [dict get $design devices $name type]
            set_device sizing $ctx $name [expr {$type eq "nfet" ? $shortest_n : $shortest_p}] 1 $wf
        }
    }
    dict set sizing switch [dict create w $narrow l $shortest_n]
    set wide [balanced_width $ctx $narrow $shortest_n $shortest_p]
    foreach name [::bowstrip::design::with_role $design output_switch] {
        if {[dict get $design devices $name type] eq "nfet"} {
            set_device sizing $ctx $name $shortest_n 1 $narrow
        } else {
            set_device sizing $ctx $name $shortest_p 1 $wide
        }
    }

    # the timer capacitor, once the sizer has set it
    set timer [expr {[dict exists $knobs timer] ? [dict get $knobs timer] : 0}]
    if {$timer > 0} {
        set side [capacitor_side $ctx $timer]
        dict set sizing timer [dict create w $side l $side value $timer]
    } else {
        dict set sizing timer {}
    }

    # resistors and the CMFB capacitors
    dict set sizing resistor [resistor $ctx $lp $unit $core $design]
    foreach {key resistor} [list resistance [dict get $sizing resistor] \
            shift_n [dict get $sizing shift_resistors RBN] shift_p [dict get $sizing shift_resistors RBP]] {
        dict set sizing $key {}
        foreach corner [dict keys [dict get $ctx corners]] {
            dict set sizing $key $corner [::bowstrip::kit::series_resistance $kit $corner [dict get $resistor l]]
        }
    }
    set cs [dict get $knobs cs]
    set share [dict get $design branches cs_share]
    dict set sizing cs $cs
    dict set sizing cc [expr {$cs * (1.0 - $share) / $share}]
    return $sizing
}

# Fingers that fit a strip at a length, dummies at both ends included.
proc ::bowstrip::size::row_capacity {ctx strip l extra} {
    set row [dict get $ctx kit row]
    set sd [dict get $row sd]
    set side [dict get $row side]
    # (active + 2) l + (active + 3) sd + 2 side <= strip
    return [expr {int(floor(($strip - 2 * $side - 2 * $l - 3 * $sd) / ($l + $sd) + 1e-9)) - $extra}]
}

proc ::bowstrip::size::lengths {ctx type role} {
    lassign [role $ctx $role l] low high
    set found [lmap l [dict get $ctx kit devices $type lengths] {
        if {$l < $low - 1e-12 || $l > $high + 1e-12} continue
        set l
    }]
    if {![llength $found]} {
        fail "role $role: no swept length of the $type lies between $low and $high m"
    }
    return $found
}

proc ::bowstrip::size::diode_vgs {table l density} {
    set vgs 1.0
    foreach pass {1 2 3 4} {
        set vgs [dict get [::bowstrip::device::at $table -l $l -vds $vgs -vsb 0 -id_w $density] vgs]
    }
    return $vgs
}

# The PMOS of a ph2 switch, as wide as gives it at VCMREF + balance the
# conductance that the NMOS of width narrow has at VCMREF - balance, both
# read at VDS = 0.1 V (the lowest of the sweep) at the role's corner, and
# rounded up to the kit's grid. When the two halves of the switches conduct
# unequally, Cs moves cmfb for some nanoseconds at each ph2 edge and the
# sinks carry that into the common mode.
proc ::bowstrip::size::balanced_width {ctx narrow ln lp} {
    set corner [role $ctx output_switch corner]
    if {![dict exists $ctx corners $corner]} {
        fail "role output_switch: corner '$corner' is not one of [join [dict keys [dict get $ctx corners]] {, }]"
    }
    set swing [role $ctx output_switch balance]
    set vdd [dict get $ctx corners $corner vdd]
    set vcm [expr {[dict get $ctx design vcmref] * $vdd}]
    set low [expr {$vcm - $swing}]
    set high [expr {$vcm + $swing}]
    set n [::bowstrip::device::at [dict get $ctx tables $corner nfet] \
        -l $ln -vds 0.1 -vsb $low -vgs [expr {$vdd - $low}]]
    set p [::bowstrip::device::at [dict get $ctx tables $corner pfet] \
        -l $lp -vds 0.1 -vsb [expr {$vdd - $high}] -vgs $high]
    set grid [dict get $ctx kit grid]
    set ratio [expr {[dict get $n id_w] / [dict get $p id_w]}]
    return [expr {$grid * ceil($narrow * $ratio / $grid - 1e-6)}]
}

# The start-up injector at the longest length, and with the fewest
# fingers, that give the kick on the en edge at every corner: vbp at VDD,
# kickx at ground, the gate voltage held to the sweep. A long injector
# overshoots the loop least while the comparator turns it off.
proc ::bowstrip::size::kick_size {ctx} {
    set need [dict get $ctx design budgets kick]
    set wp [finger $ctx pfet]
    set weakest {}
    foreach l [lreverse [lengths $ctx pfet kick]] {
        for {set fingers 1} {$fingers <= 4} {incr fingers} {
            set weakest {}
            dict for {corner entry} [dict get $ctx corners] {
                set current [::bowstrip::ota::kick_edge [dict get $ctx tables $corner pfet] $l \
                    [expr {$fingers * $wp}] [dict get $entry vdd]]
                if {$weakest eq "" || $current < [lindex $weakest 1]} {
                    set weakest [list $corner $current]
                }
            }
            if {[lindex $weakest 1] >= $need} {
                return [list $l $fingers]
            }
        }
    }
    lassign $weakest corner current
    fail "role kick: 4 fingers at the shortest length give [format %.3g $current] A at $corner, short of [format %.3g $need] A"
}

# Fingers of the comparator's copies: MS4 of MB3's n3 and MS3 of MB1's core.
proc ::bowstrip::size::comparator {ratio core n3} {
    set best {}
    for {set copy 1} {$copy <= 4} {incr copy} {
        set sense [expr {max(1, int(ceil($ratio * $core * $copy / double($n3) - 1e-9)))}]
        set reached [expr {$sense * $n3 / double($core * $copy)}]
        if {$best eq "" || $reached < [lindex $best 0] - 1e-9} {
            set best [list $reached $copy $sense]
        }
    }
    return [lrange $best 1 2]
}

# R of the constant-gm loop at tt: VSG1 = VSG2 + I R, MB2 K times wider.
proc ::bowstrip::size::resistor {ctx l unit core design} {
    set table [dict get $ctx tables tt pfet]
    set wp [finger $ctx pfet]
    set k [dict get $design branches core_k]
    set current [expr {$core * $unit}]
    set vsg1 [diode_vgs $table $l [expr {$unit / $wp}]]
    set r 0.0
    set body [expr {[::bowstrip::ota::well_on_source $ctx MB2] ? 0.0 : 1.0}]
    foreach pass {1 2 3 4 5 6} {
        set drop [expr {$current * $r}]
        set vsg2 [dict get [::bowstrip::device::at $table -l $l -vds 1.0 -vsb [expr {$body * $drop}] \
            -id_w [expr {$unit / ($k * $wp)}]] vgs]
        set r [expr {($vsg1 - $vsg2) / $current}]
    }
    return [resistor_for $ctx $r]
}

proc ::bowstrip::size::resistor_for {ctx r} {
    set kit [dict get $ctx kit]
    set length [::bowstrip::kit::series_length $kit tt $r]
    return [dict create model [dict get $kit resistor model] w [dict get $kit resistor width] l $length \
        target $r segments [::bowstrip::kit::segments $kit $length]]
}

# EVALUATION

proc ::bowstrip::size::analyse_all {ctx sizing} {
    set results {}
    foreach corner [dict keys [dict get $ctx corners]] {
        dict set results $corner [::bowstrip::ota::analyse $ctx $sizing $corner]
    }
    return $results
}

# Each row at its worst corner against its limit with the design's margin.
proc ::bowstrip::size::judge {ctx results with_noise} {
    set design [dict get $ctx design]
    set spec [dict get $ctx spec]
    set margins [dict get $design margins]
    set rows {
        dc_gain         gain_db  1
        unity_gain_freq gbw      1e-6
        phase_margin    pm       1
        swing           swing    1
        supply_current  supply   1e6
        noise           noise    1e9
    }
    set verdict {}
    foreach {row figure scale} $rows {
        lassign [::bowstrip::spec::limit $spec $row] sense limit
        set margin [dict get $margins $row]
        set need [need $sense $limit $margin]
        lassign [worst $results $figure $scale $sense] corner value
        set ok [expr {$sense eq "min" ? $value >= $need : $value <= $need}]
        set gates [expr {$row ne "noise" || $with_noise}]
        dict set verdict $row [dict create corner $corner value $value need $need limit $limit sense $sense \
            ok $ok gates $gates]
    }

    # common-mode budget and bias settling
    # Every bias line settles within bias_settle, and before the release at
    # its corner: the precharge holds cmfb at vbias, so a line still moving
    # then moves the common mode, which the refresh removes only over
    # several clock periods. The line with the least room is reported.
    set budget [expr {[dict get $design budgets cm_error] - [dict get $design budgets cm_reserve]}]
    set releases [release_times $ctx $results]
    set worst_cm {}
    set worst_line {}
    dict for {corner result} $results {
        set cm [dict get $result figures cm_error]
        if {$worst_cm eq "" || $cm > [lindex $worst_cm 1]} {
            set worst_cm [list $corner $cm]
        }
        set settle [expr {min([dict get $design budgets bias_settle], [dict get $releases $corner])}]
        dict for {line time} [dict get $result figures settle] {
            if {$worst_line eq "" || $settle - $time < [lindex $worst_line 3] - [lindex $worst_line 2]} {
                set worst_line [list $corner $line $time $settle]
            }
        }
    }
    lassign $worst_cm corner value
    dict set verdict cm_error [dict create corner $corner value [expr {$value * 1e3}] \
        need [expr {$budget * 1e3}] sense max ok [expr {$value <= $budget}] gates 1]
    lassign $worst_line corner line value settle
    dict set verdict bias_settle [dict create corner $corner line $line value [expr {$value * 1e6}] \
        need [expr {$settle * 1e6}] sense max ok [expr {$value <= $settle}] gates 1]

    # start-up and timer: the kick at its weakest corner, the share of the
    # loop's current at which it turns off, and the release at its latest corner
    set budgets [dict get $design budgets]
    set wake [list kick_start min 1e6 [dict get $budgets kick] kick_off max 1 [dict get $budgets kick_off]]
    if {[dict exists [lindex [dict values $results] 0] figures release]} {
        lappend wake release max 1e6 [dict get $budgets release]
    }
    foreach {row sense scale budget} $wake {
        lassign [worst $results $row $scale $sense] corner value
        set need [expr {$budget * $scale}]
        dict set verdict $row [dict create corner $corner value $value need $need sense $sense \
            ok [expr {$sense eq "min" ? $value >= $need : $value <= $need}] gates 1]
    }
    return $verdict
}

# The release at each corner: as analysed once the timer is sized, and
# before that with the capacitor that the release target gives at the
# latest corner, at the same value at every corner.
proc ::bowstrip::size::release_times {ctx results} {
    set target [dict get $ctx design budgets release_target]
    set times {}
    dict for {corner result} $results {
        if {[dict exists $result figures release]} {
            dict set times $corner [dict get $result figures release]
        }
    }
    if {[dict size $times] == [dict size $results]} {
        return $times
    }
    set c {}
    dict for {corner result} $results {
        set figures [dict get $result figures]
        set value [expr {($target - [dict get $figures timer_start]) * [dict get $figures timer_current] \
            / [dict get $figures threshold]}]
        if {$c eq "" || $value < $c} {
            set c $value
        }
    }
    dict for {corner result} $results {
        set figures [dict get $result figures]
        dict set times $corner [expr {[dict get $figures timer_start] \
            + max($c, 0.0) * [dict get $figures threshold] / [dict get $figures timer_current]}]
    }
    return $times
}

# The timer capacitor that makes the latest corner release at the design's
# release target. The release is vbp's fall to half the current plus C Vm / I, and C
# moves with the corner, so three passes rescale it on the latest corner.
proc ::bowstrip::size::with_timer {ctx best with_noise} {
    if {$best eq ""} {
        return {}
    }
    set target [dict get $ctx design budgets release_target]
    set knobs [dict get $best knobs]
    set c {}
    dict for {corner result} [dict get $best results] {
        set figures [dict get $result figures]
        set room [expr {$target - [dict get $figures timer_start]}]
        if {$room <= 0} {
            fail "timer: the timer starts at [format %.3g [dict get $figures timer_start]] s at $corner, after the release target"
        }
        set value [expr {$room * [dict get $figures timer_current] / [dict get $figures threshold]}]
        if {$c eq "" || $value < $c} {
            set c $value
        }
    }
    for {set pass 0} {$pass < 3} {incr pass} {
        dict set knobs timer $c
        set last [attempt $ctx $knobs $with_noise]
        set latest {}
        dict for {corner result} [dict get $last results] {
            set figures [dict get $result figures]
            if {$latest eq "" || [dict get $figures release] > [dict get $latest release]} {
                set latest $figures
            }
        }
        set start [dict get $latest timer_start]
        set c [expr {$c * ($target - $start) / ([dict get $latest release] - $start)}]
    }
    dict set knobs timer $c
    set last [attempt $ctx $knobs $with_noise]
    return [dict merge $best [dict create knobs $knobs sizing [dict get $last sizing] \
        results [dict get $last results] verdict [dict get $last verdict]]]
}

# The corner and scaled value of a figure at its worst: the least for a
# row with a minimum, the greatest for one with a maximum.
proc ::bowstrip::size::worst {results figure scale sense} {
    set worst {}
    dict for {corner result} $results {
        set value [expr {[dict get $result figures $figure] * $scale}]
        if {$worst eq "" || ($sense eq "min" ? $value < [lindex $worst 1] : $value > [lindex $worst 1])} {
            set worst [list $corner $value]
        }
    }
    return $worst
}

proc ::bowstrip::size::need {sense limit margin} {
    lassign $margin kind amount
    if {$kind eq "ratio"} {
        return [expr {$sense eq "min" ? $limit * (1.0 + $amount) : $limit / (1.0 + $amount)}]
    }
    return [expr {$sense eq "min" ? $limit + $amount : $limit - $amount}]
}

proc ::bowstrip::size::failures {verdict} {
    set failed {}
    dict for {row entry} $verdict {
        if {[dict get $entry gates] && ![dict get $entry ok]} {
            lappend failed $row
        }
    }
    return $failed
}

# STRIP
# Every row but the bias, CMFB and wake-up rows is a matched row of
# fingers, planned through the row plan of the layout, which also holds its
# buses to its finger.

proc ::bowstrip::size::row_plan {} {
    if {![namespace exists ::row]} {
        source [file join [::bowstrip::kit::root] layout row_plan.tcl]
    }
}

# Devices of each matched row, in the order of the design.
proc ::bowstrip::size::matched_rows {ctx sizing} {
    variable composed
    set rows {}
    dict for {name described} [dict get $ctx design devices] {
        set row [dict get $described row]
        if {$row in $composed || ![dict exists $sizing devices $name]} {
            continue
        }
        dict lappend rows $row $name
    }
    return $rows
}

proc ::bowstrip::size::row_use {ctx sizing} {
    row_plan
    set rows {}
    dict for {row params} [row_params $ctx $sizing] {
        set plan [::row::plan [dict get $ctx kit name] $params]
        set fingers [expr {[::tcl::mathop::+ {*}[dict values [dict get $plan counts]]]}]
        dict set rows $row [dict create l [expr {[dict get $params l] * 1e-6}] fingers $fingers \
            width [expr {[dict get $plan used] / 1000.0}] height [expr {[dict get $plan height] / 1000.0}]]
    }
    return $rows
}

# Heights of the composed rows, where the kit has a composer to plan them.
proc ::bowstrip::size::composed_use {ctx sizing} {
    set kit [dict get $ctx kit name]
    set composer [file join [::bowstrip::kit::root] layout $kit compose.tcl]
    if {![file isfile $composer]} {
        return {}
    }
    if {![namespace exists ::compose::$kit]} {
        source $composer
    }
    set rows {}
    dict for {row params} [composed_params $ctx $sizing] {
        set plan [::compose::${kit}::plan $params]
        dict set rows $row [dict create height [expr {[dict get $plan height] / 1000.0}] \
            leaves [expr {[llength [dict get $params bottom]] + [llength [dict get $params top]]}]]
    }
    return $rows
}

# Rows that do not fit the strip; any other refusal of the row plan is a
# fault of the design, which must split the row.
proc ::bowstrip::size::overfull {ctx sizing} {
    row_plan
    set over {}
    dict for {row params} [row_params $ctx $sizing] {
        if {[catch {::row::plan [dict get $ctx kit name] $params} message]} {
            if {![string match "*more than the * strip" $message]} {
                fail "row $row cannot be drawn: $message"
            }
            lappend over $row
        }
    }
    return $over
}

proc ::bowstrip::size::row_group {ctx row} {
    variable groups
    set design [dict get $ctx design]
    dict for {name described} [dict get $design devices] {
        if {[dict get $described row] ne $row} {
            continue
        }
        dict for {group roles} $groups {
            if {[dict get $described role] in $roles} {
                return $group
            }
        }
    }
    fail "row $row has no device whose length the sizer chooses"
}

# SEARCH
# The tail is scaled until gm12 over CL (and the noise, when asked) just
# meets its need at the worst corner; every other row is mended by one
# discrete step a pass. Only passing sizings are kept, and the one with the
# lowest supply current at its highest corner wins.

proc ::bowstrip::size::start {ctx} {
    variable groups
    set design [dict get $ctx design]
    set l {}
    dict for {group roles} $groups {
        set role [lindex $roles 0]
        set type [dict get $design devices [lindex [::bowstrip::design::with_role $design $role] 0] type]
        dict set l $group [lindex [lengths $ctx $type $role] 0]
    }
    set gmid {}
    dict for {role entry} [dict get $design roles] {
        if {[dict exists $entry gmid]} {
            dict set gmid $role [lindex [dict get $entry gmid] 0]
        }
    }
    # first tail from gm12 for the unity-gain row on the load alone
    lassign [::bowstrip::spec::limit [dict get $ctx spec] unity_gain_freq] sense limit
    set need [need $sense [expr {$limit * 1e6}] [dict get $design margins unity_gain_freq]]
    set gm12 [expr {2 * $::bowstrip::ota::pi * $need * [dict get $design load]}]
    return [dict create tail [expr {2.0 * $gm12 / [dict get $gmid pair]}] \
        out_share [dict get $design branches out_share] l $l gmid $gmid \
        replica [lindex [dict get $design branches replica] end] core 1 feed 1 cs 2e-13 \
        kick_ratio [dict get $design roles kick_sense ratio] \
        strip [dict get $ctx kit strip] growth 1.0]
}

# The next swept length of a group, one step longer or shorter; empty at the end.
proc ::bowstrip::size::step_length {ctx knobs group step} {
    variable groups
    set design [dict get $ctx design]
    set role [lindex [dict get $groups $group] 0]
    set type [dict get $design devices [lindex [::bowstrip::design::with_role $design $role] 0] type]
    set swept [lengths $ctx $type $role]
    set at [expr {[lsearch -exact -real $swept [dict get $knobs l $group]] + $step}]
    if {$at < 0 || $at >= [llength $swept]} {
        return {}
    }
    dict set knobs l $group [lindex $swept $at]
    return $knobs
}

proc ::bowstrip::size::longer {ctx knobs group} {
    return [step_length $ctx $knobs $group 1]
}

proc ::bowstrip::size::shorter {ctx knobs group} {
    return [step_length $ctx $knobs $group -1]
}

proc ::bowstrip::size::search {ctx with_noise {knobs {}}} {
    variable passes
    if {$knobs eq ""} {
        set knobs [start $ctx]
    }
    set best {}
    set closest {}
    set last {}
    set stopped {}
    set reached {}
    set halvings 0
    for {set pass 0} {$pass < $passes} {incr pass} {
        if {[catch {attempt $ctx $knobs $with_noise} outcome options]} {
            # A candidate whose look-ups leave the sweep ends this search,
            # and the best found so far stands. Before any candidate has
            # been analysed, the current source and cascode of the side
            # whose table refused are taken to a lower VDSAT instead, as
            # for the swing, because at the crossings with fast passives
            # the replica's cascodes can run out of headroom.
            if {[lrange [dict get $options -errorcode] 0 1] ne {BOWSTRIP TABLE}} {
                return -options $options $outcome
            }
            if {$last eq "" && $pass < 8} {
                set roles [expr {[string match pfet* $outcome] ? {tail pcascode} : {sink ncascode}}]
                foreach role $roles step {1 2} {
                    dict set knobs gmid $role [expr {[dict get $knobs gmid $role] + $step}]
                }
                continue
            }
            set stopped [list $outcome $options]
            break
        }
        set last $outcome
        set verdict [dict get $last verdict]
        set reached [reached $reached $verdict]
        dict set last reached $reached
        set failed [dict get $last failed]
        set supply [dict get $verdict supply_current value]
        if {![llength $failed] && ($best eq "" || $supply < [dict get $best supply])} {
            set best [dict merge $last [dict create supply $supply]]
        }
        if {$with_noise && [llength $failed] == 1 && "noise" in $failed} {
            if {$closest eq "" || [dict get $verdict noise value] < [dict get $closest verdict noise value]} {
                set closest $last
            }
        }

        # scale of the tail
        set gbw [dict get $verdict unity_gain_freq]
        set factor [expr {[dict get $gbw need] / [dict get $gbw value]}]
        if {$with_noise} {
            set noise [dict get $verdict noise]
            set factor [expr {max($factor, pow([dict get $noise value] / [dict get $noise need], 2))}]
        }
        set short [expr {$factor > 1.0}]

        # a tail step that took the supply over its need halves back towards
        # the closest sizing to the noise row
        if {$with_noise && $short && "supply_current" in $failed && $closest ne "" && $halvings < 4} {
            incr halvings
            dict set knobs tail [expr {0.5 * ([dict get $knobs tail] + [dict get $closest knobs tail])}]
            continue
        }
        set other [lmap row $failed {if {$row in {unity_gain_freq noise supply_current}} continue; set row}]
        if {[llength $other] && ($with_noise || ($factor > 0.8 && $factor < 1.25))} {
            set mended [mend $ctx $knobs $last]
            if {$mended eq ""} {
                break
            }
            set knobs $mended
            continue
        }
        if {($short || $factor < 0.98) && !("supply_current" in $failed && $short)} {
            if {$with_noise && ![dict get $verdict noise ok]} {
                set mended [quieten $ctx $knobs $last]
                if {$mended ne ""} {
                    set knobs $mended
                    continue
                }
            }
            set limit [expr {$with_noise ? 1.5 : 3.0}]
            dict set knobs tail [expr {[dict get $knobs tail] * min($limit, $factor * 1.01)}]
            continue
        }
        if {![llength $failed]} {
            break
        }
        set mended [mend $ctx $knobs $last]
        if {$mended eq ""} {
            break
        }
        set knobs $mended
    }
    return [dict create best $best closest $closest last $last stopped $stopped]
}

# The best figure of each row over the passes so far, with its corner.
proc ::bowstrip::size::reached {reached verdict} {
    dict for {row entry} $verdict {
        set value [dict get $entry value]
        if {[dict exists $reached $row]} {
            set held [dict get $reached $row value]
            set better [expr {[dict get $entry sense] eq "min" ? $value > $held : $value < $held}]
            if {!$better} {
                continue
            }
        }
        dict set reached $row [dict create value $value corner [dict get $entry corner]]
    }
    return $reached
}

# The crossings are analysed once a candidate meets every binding row at
# the specification's corners, because most candidates of a search fail a
# row there already and the crossings would more than double their cost.
proc ::bowstrip::size::attempt {ctx knobs with_noise} {
    set sizing [synth $ctx $knobs]
    set over [overfull $ctx $sizing]
    set results {}
    foreach corner $::bowstrip::kit::specification {
        dict set results $corner [::bowstrip::ota::analyse $ctx $sizing $corner]
    }
    set verdict [judge $ctx $results $with_noise]
    set failed [failures $verdict]
    if {[lsearch -all -inline -not -exact $failed noise] eq {}} {
        foreach corner [dict keys [dict get $ctx corners]] {
            if {![dict exists $results $corner]} {
                dict set results $corner [::bowstrip::ota::analyse $ctx $sizing $corner]
            }
        }
        set verdict [judge $ctx $results $with_noise]
        set failed [failures $verdict]
    }
    if {[llength $over]} {
        lappend failed strip
    }
    return [dict create knobs $knobs sizing $sizing results $results verdict $verdict \
        failed $failed over $over]
}

# Every tail gm/ID with every replica share.
proc ::bowstrip::size::candidates {design} {
    set pairs {}
    foreach gmid [dict get $design roles tail gmid] {
        foreach replica [dict get $design branches replica] {
            lappend pairs $gmid $replica
        }
    }
    return $pairs
}

# The binding rows must be met; the noise row is sized for where it can be.
proc ::bowstrip::size::size {ctx} {
    set design [dict get $ctx design]
    set binding {}
    set failed {}
    foreach {gmid replica} [candidates $design] {
        set knobs [start $ctx]
        dict set knobs gmid tail $gmid
        dict set knobs replica $replica
        set found [search $ctx 0 $knobs]
        if {[dict get $found best] eq ""} {
            if {$failed eq ""} {
                set failed $found
            }
            continue
        }
        set best [dict get $found best]
        if {$binding eq "" || [dict get $best supply] < [dict get $binding best supply]} {
            set binding $found
        }
    }
    if {$binding eq ""} {
        if {[dict get $failed last] eq ""} {
            lassign [dict get $failed stopped] message options
            return -options $options $message
        }
        no_solution [dict get $failed last] 0
    }
    # The noise sizing starts from the binding one, and once more with the
    # longest sinks in the widest strip, because their flicker leads on both
    # kits; the start that ends with less supply current is kept.
    set knobs [dict get $binding best knobs]
    dict set knobs growth [dict get $design strip_growth]
    set noise [search $ctx 1 $knobs]
    dict set knobs strip [expr {[dict get $ctx kit strip] * [dict get $design strip_growth]}]
    dict set knobs l sink [lindex [lengths $ctx nfet sink] end]
    set other [search $ctx 1 $knobs]
    if {[quieter $other $noise]} {
        set noise $other
    }
    # Where the noise row stays short of its margin, the closest sizing that
    # meets every binding row is the one to write.
    set closest [with_timer $ctx [dict get $noise closest] 1]
    if {$closest ne "" && [failures [dict get $closest verdict]] ne {noise}} {
        set closest {}
    }
    return [dict create binding [with_timer $ctx [dict get $binding best] 0] \
        noise [with_timer $ctx [dict get $noise best] 1] \
        closest $closest stopped [lindex [dict get $noise stopped] 0]]
}

# Of two noise searches, one that met the row with less supply current, or
# failing that the one that came closer.
proc ::bowstrip::size::quieter {first second} {
    set one [dict get $first best]
    set two [dict get $second best]
    if {$one ne "" || $two ne ""} {
        return [expr {$two eq "" || ($one ne "" && [dict get $one supply] < [dict get $two supply])}]
    }
    set one [dict get $first closest]
    set two [dict get $second closest]
    if {$one eq ""} {
        return 0
    }
    return [expr {$two eq "" || [dict get $one verdict noise value] < [dict get $two verdict noise value]}]
}

proc ::bowstrip::size::fits {ctx knobs} {
    if {$knobs eq ""} {
        return {}
    }
    if {[llength [overfull $ctx [synth $ctx $knobs]]]} {
        return {}
    }
    return $knobs
}

# One discrete step for the first row that fails; empty when none helps.
proc ::bowstrip::size::mend {ctx knobs last} {
    variable groups
    set verdict [dict get $last verdict]
    set failed [dict get $last failed]
    if {"supply_current" in $failed} {
        return {}
    }
    if {"strip" in $failed} {
        foreach row [dict get $last over] {
            set group [row_group $ctx $row]
            set shorter [shorter $ctx $knobs $group]
            if {$shorter ne ""} {
                return $shorter
            }
        }
        return [apply_step $ctx $knobs wider {}]
    }
    # A wider copy of MB1 turns the injector off at a lower current.
    if {"kick_off" in $failed} {
        if {[dict get $knobs kick_ratio] >= [dict get $ctx design branches core_k]} {
            return {}
        }
        dict set knobs kick_ratio [expr {[dict get $knobs kick_ratio] + 0.25}]
        return $knobs
    }
    if {"cm_error" in $failed} {
        set entry [dict get $verdict cm_error]
        set figures [dict get $last results [dict get $entry corner] figures]
        set budget [expr {[dict get $entry need] * 1e-3}]
        set replica [expr {abs([dict get $figures replica_error])}]
        if {$replica >= 0.5 * $budget} {
            return [fits $ctx [longer $ctx $knobs pmirror]]
        }
        set cs [dict get $knobs cs]
        set charge [expr {[dict get $figures injection] * $cs}]
        set cs [expr {ceil($charge / ($budget - $replica) * 1.05 / 1e-14) * 1e-14}]
        dict set knobs cs [expr {max($cs, [dict get $knobs cs] + 1e-14)}]
        return $knobs
    }
    if {"bias_settle" in $failed} {
        switch -- [dict get $verdict bias_settle line] {
            vbias {
                # vbias starts once vbnc and vbpc have settled
                if {[dict get $knobs replica] <= 1} {
                    dict incr knobs feed
                } else {
                    dict incr knobs replica -1
                }
            }
            vbp - vbn {
                dict incr knobs core
            }
            default {
                dict incr knobs feed
            }
        }
        return $knobs
    }
    if {"dc_gain" in $failed} {
        return [lengthen $ctx $knobs $last]
    }
    if {"phase_margin" in $failed} {
        if {[dict get $knobs out_share] >= 1.0} {
            return {}
        }
        dict set knobs out_share [expr {[dict get $knobs out_share] + 0.05}]
        return $knobs
    }
    if {"swing" in $failed} {
        # a lower VDSAT for the current source and its cascode together, on
        # the side whose squeezed stack ends the swing
        set side [dict get $last results [dict get $verdict swing corner] figures swing_side]
        set roles [expr {$side eq "p" ? {tail pcascode} : {sink ncascode}}]
        foreach role $roles step {1 2} {
            dict set knobs gmid $role [expr {[dict get $knobs gmid $role] + $step}]
        }
        return [fits $ctx $knobs]
    }
    return {}
}

# For the gain row, each group one length longer is tried at the gain's
# worst corner, and the step with the most gain for its supply current is
# taken. The supply current can rise with L: on SKY130 the pfet bin from 2
# to 4 um carries a large impact-ionisation current.
proc ::bowstrip::size::lengthen {ctx knobs last} {
    variable groups
    set corner [dict get $last verdict dc_gain corner]
    set result [dict get $last results $corner]
    set gain [dict get $result figures gain_db]
    set supply [::bowstrip::ota::branch_supply [dict get $result points] [dict get $result core_current]]
    set best {}
    foreach group [dict keys $groups] {
        set candidate [longer $ctx $knobs $group]
        if {$candidate eq ""} {
            continue
        }
        set sizing [synth $ctx $candidate]
        if {[llength [overfull $ctx $sizing]]} {
            continue
        }
        if {[catch {::bowstrip::ota::analyse_light $ctx $sizing $corner 0} result]} {
            continue
        }
        set rise [expr {[dict get $result figures gain_db] - $gain}]
        if {$rise <= 0.05} {
            continue
        }
        set cost [expr {max([dict get $result figures supply] - $supply, 0.1e-6)}]
        set worth [expr {$rise / $cost}]
        if {$best eq "" || $worth > [lindex $best 0]} {
            set best [list $worth $candidate]
        }
    }
    return [lindex $best 1]
}

# One step against the noise at its worst corner. Each candidate step (a
# longer sink, pair or source mirror, the sinks deeper in strong inversion,
# a wider strip) is tried there and at the swing's worst corner, and the one
# that lowers the noise most while the swing still meets its need is taken.
# An empty answer leaves the tail current to the search.
proc ::bowstrip::size::quieten {ctx knobs last} {
    set corner [dict get $last verdict noise corner]
    set noise [dict get $last results $corner figures noise]
    set swing [dict get $last verdict swing need]
    set corners [lsort -unique [list $corner [dict get $last verdict swing corner]]]
    set best {}
    foreach step {{longer sink} {longer pair} {longer pmirror} {stronger sink}
            {stronger tail} {wider sink} {wider pair}} {
        set candidate [apply_step $ctx $knobs {*}$step]
        if {$candidate eq ""} {
            continue
        }
        set sizing [synth $ctx $candidate]
        set held 1
        foreach at $corners {
            if {[catch {::bowstrip::ota::analyse_light $ctx $sizing $at} result]} {
                set held 0
                break
            }
            dict set figures $at [dict get $result figures]
            if {[dict get $result figures swing] < $swing} {
                set held 0
            }
        }
        if {!$held} {
            continue
        }
        set gain [expr {1.0 - [dict get $figures $corner noise] / $noise}]
        if {$gain > 0.02 && ($best eq "" || $gain > [lindex $best 0])} {
            set best [list $gain $candidate]
        }
    }
    return [lindex $best 1]
}

proc ::bowstrip::size::apply_step {ctx knobs kind group} {
    switch -- $kind {
        longer {
            return [fits $ctx [longer $ctx $knobs $group]]
        }
        wider {
            set limit [expr {[dict get $ctx kit strip] * [dict get $knobs growth]}]
            set strip [expr {[dict get $knobs strip] + 1e-5}]
            if {$strip > $limit + 1e-12} {
                return {}
            }
            dict set knobs strip $strip
            if {$group ne ""} {
                set longer [fits $ctx [longer $ctx $knobs $group]]
                if {$longer ne ""} {
                    return $longer
                }
            }
            return [fits $ctx $knobs]
        }
        stronger {
            if {[dict get $knobs gmid $group] <= 4} {
                return {}
            }
            dict set knobs gmid $group [expr {[dict get $knobs gmid $group] - 1}]
            return [fits $ctx $knobs]
        }
    }
}

proc ::bowstrip::size::no_solution {last with_noise} {
    set verdict [dict get $last verdict]
    set order {supply_current unity_gain_freq noise dc_gain phase_margin swing cm_error bias_settle
        kick_start kick_off release}
    foreach row $order {
        if {![dict exists $verdict $row] || [dict get $verdict $row ok] || ![dict get $verdict $row gates]} {
            continue
        }
        set entry [dict merge [dict get $verdict $row] [dict get $last reached $row]]
        set unit [dict get {supply_current uA unity_gain_freq MHz noise nV/rtHz dc_gain dB
            phase_margin deg swing Vpp cm_error mV bias_settle us kick_start uA kick_off "of the loop current"
            release us} $row]
        set what $row
        if {$row eq "bias_settle"} {
            set what "bias_settle of [dict get $entry line]"
        }
        fail "no sizing meets $what: the best reached is [format %.4g [dict get $entry value]] $unit\
            at [dict get $entry corner], against [format %.4g [dict get $entry need]] $unit with the margin"
    }
    fail "no sizing fits the strip: rows [join [dict get $last over] {, }] hold more fingers than it takes"
}

# SIZES FILE
# Lengths in metres; the rows that the row cell draws are given in um as
# the layout takes them.

proc ::bowstrip::size::um {value} {
    return [format %.6g [expr {$value * 1e6}]]
}

proc ::bowstrip::size::passives {ctx sizing} {
    set kit [dict get $ctx kit]
    set design [dict get $ctx design]
    set grid [dict get $kit grid]
    set passives {}
    foreach {name key} {RB resistor RBN shift_resistors.RBN RBP shift_resistors.RBP} {
        set resistor [dict get $sizing {*}[split $key .]]
        dict set passives $name [dict create type resistor model [dict get $resistor model] \
            w [dict get $resistor w] l [dict get $resistor l] value [dict get $resistor target] \
            segments [::bowstrip::kit::segments $kit [dict get $resistor l]] \
            row [dict get $design devices $name row] nets [dict get $design devices $name nets]]
    }
    foreach {role value} [list cc [dict get $sizing cc] cs [dict get $sizing cs]] {
        set side [capacitor_side $ctx $value]
        foreach name [::bowstrip::design::with_role $design $role] {
            dict set passives $name [dict create type capacitor model [dict get $kit capacitor model] \
                w $side l $side value $value row [dict get $design devices $name row] \
                nets [dict get $design devices $name nets]]
        }
    }
    set timer [dict get $sizing timer]
    if {$timer ne ""} {
        foreach name [::bowstrip::design::with_role $design timer_cap] {
            dict set passives $name [dict create type capacitor model [dict get $kit capacitor model] \
                w [dict get $timer w] l [dict get $timer l] value [dict get $timer value] \
                row [dict get $design devices $name row] nets [dict get $design devices $name nets]]
        }
    }
    return $passives
}

# Side of a square MIM capacitor of at least the value at tt, on the grid.
proc ::bowstrip::size::capacitor_side {ctx value} {
    set kit [dict get $ctx kit]
    set grid [dict get $kit grid]
    set area [dict get $kit capacitor corners tt area]
    set perimeter [dict get $kit capacitor corners tt perimeter]
    set side [expr {(-4.0 * $perimeter + sqrt(16.0 * $perimeter ** 2 + 4.0 * $area * $value)) / (2.0 * $area)}]
    set side [expr {ceil($side / $grid - 1e-9) * $grid}]
    return [expr {max($side, [dict get $kit capacitor min_side])}]
}

# PATTERNS
# Units are two fingers that share a drain. At most one device of a row may
# have an odd unit count, and it takes the centre. A common-source row
# interleaves its matched devices; a row of separate sources keeps each
# device in one block a side, so that it breaks its diffusion least often.

proc ::bowstrip::size::units {row names devices} {
    set units {}
    set odd {}
    foreach name $names {
        set fingers [dict get $devices $name fingers]
        if {$fingers % 2} {
            fail "row $row: $name has $fingers fingers, not whole units of two"
        }
        dict set units $name [expr {$fingers / 2}]
        if {($fingers / 2) % 2} {
            lappend odd $name
        }
    }
    if {[llength $odd] > 1} {
        fail "row $row: [join $odd { and }] have odd unit counts, and only one device can take the centre"
    }
    return [list $units [lindex $odd 0]]
}

proc ::bowstrip::size::pattern {row letters units odd separate} {
    set counts [lmap {name letter} $letters {dict get $units $name}]
    if {!$separate && [llength $counts] == 2 && [lindex $counts 0] == [lindex $counts 1] && $odd eq ""} {
        lassign [dict values $letters] first second
        return [string repeat $first$second$second$first [expr {[lindex $counts 0] / 2}]]
    }
    set top [::tcl::mathfunc::max {*}$counts]
    set matched [lmap {name letter} $letters {expr {[dict get $units $name] == $top ? $name : [continue]}}]
    if {$separate || [llength $matched] < 2} {
        set matched {}
    }
    set left ""
    for {set i 0} {$i < $top / 2} {incr i} {
        foreach name $matched {
            append left [dict get $letters $name]
        }
    }
    foreach {name letter} $letters {
        if {$name ni $matched} {
            append left [string repeat $letter [expr {[dict get $units $name] / 2}]]
        }
    }
    set centre [expr {$odd eq "" ? "" : [dict get $letters $odd]}]
    return $left$centre[string reverse $left]
}

# Letters A, B, C for the devices of a row and R, S, T for its replicas.
proc ::bowstrip::size::letters {names devices} {
    set letters {}
    set plain {A B C D E F}
    set replicas {R S T U}
    foreach name $names {
        if {[string match replica_* [dict get $devices $name role]]} {
            set replicas [lassign $replicas letter]
        } else {
            set plain [lassign $plain letter]
        }
        dict set letters $name $letter
    }
    return $letters
}

proc ::bowstrip::size::row_params {ctx sizing} {
    set strip [um [dict get $sizing knobs strip]]
    set devices [dict get $sizing devices]
    set rows {}
    dict for {row names} [matched_rows $ctx $sizing] {
        set first [dict get $devices [lindex $names 0]]
        lassign [dict get $first nets] - - source body
        set separate 0
        foreach name $names {
            lassign [dict get $devices $name nets] - - own own_body
            foreach key {type l wf} {
                if {[dict get $devices $name $key] != [dict get $first $key]} {
                    fail "row $row holds $name at $key [dict get $devices $name $key] and [lindex $names 0] at [dict get $first $key]"
                }
            }
            if {$own_body ne $body} {
                fail "row $row holds $name on body $own_body and [lindex $names 0] on $body"
            }
            if {$own ne $source || $own ne $body} {
                set separate 1
            }
        }
        lassign [units $row $names $devices] units odd
        set letters [letters $names $devices]
        set entries {}
        foreach name $names {
            lassign [dict get $devices $name nets] drain gate own
            set entry [dict create name $name gate $gate drain $drain]
            if {$separate} {
                dict set entry source $own
            }
            dict set entry w [um [expr {[dict get $devices $name fingers] * [dict get $devices $name wf]}]]
            dict set entries [dict get $letters $name] $entry
        }
        set params [dict create type [dict get $first type] wf [um [dict get $first wf]] \
            l [um [dict get $first l]] strip $strip]
        if {!$separate} {
            dict set params source $source
        }
        dict set params body $body
        dict set params pattern [pattern $row $letters $units $odd $separate]
        dict set params devices $entries
        dict set rows $row $params
    }
    return $rows
}

# COMPOSED ROWS
# Leaf parameters of the bias, CMFB and wake-up rows in um, in the order the
# design gives, with the ports that the netlist writer gives each row.

proc ::bowstrip::size::leaf {row name devices passives} {
    if {[dict exists $passives $name]} {
        set part [dict get $passives $name]
        if {[dict get $part type] eq "resistor"} {
            return [dict create kind polyres name $name segments [lmap piece [dict get $part segments] {um $piece}] \
                nets [list {*}[dict get $part nets] vss]]
        }
        return [dict create kind mim name $name side [um [dict get $part w]] nets [dict get $part nets]]
    }
    if {[dict exists $devices $name]} {
        set device [dict get $devices $name]
        return [dict create kind mos name $name type [dict get $device type] w [um [dict get $device wf]] \
            l [um [dict get $device l]] fingers [dict get $device fingers] nets [dict get $device nets]]
    }
    if {[llength $name] == 2} {
        lassign $name first second
        foreach capacitor $name {
            if {![dict exists $passives $capacitor]} {
                fail "row $row: $capacitor of the pair $name is no capacitor"
            }
        }
        if {[dict get $passives $first w] != [dict get $passives $second w]} {
            fail "row $row: the pair $name has unequal sides"
        }
        return [dict create kind mim_pair names $name side [um [dict get $passives $first w]] \
            nets [list [dict get $passives $first nets] [dict get $passives $second nets]]]
    }
    foreach suffix {N P} {
        if {![dict exists $devices $name$suffix]} {
            fail "row $row: $name is neither a device nor an N and P pair"
        }
    }
    gate_leaf $row $name [dict get $devices ${name}N] [dict get $devices ${name}P]
}

# An N and P pair is a transmission gate where both join the same two
# nets, and an inverter where they share gate and drain from the rails.
proc ::bowstrip::size::gate_leaf {row name n p} {
    lassign [dict get $n nets] dn gn sn bn
    lassign [dict get $p nets] dp gp sp bp
    set sizes [dict create wn [um [dict get $n wf]] wp [um [dict get $p wf]] \
        ln [um [dict get $n l]] lp [um [dict get $p l]]]
    if {[dict get $n fingers] != 1 || [dict get $p fingers] != 1} {
        fail "row $row: ${name}N and ${name}P must be one finger each"
    }
    if {$dn eq $dp && $sn eq $sp && $gn ne $gp} {
        return [dict merge [dict create kind tgate names [list ${name}N ${name}P]] $sizes \
            [dict create nets [list $dn $sn $gn $gp $bp $bn]]]
    }
    if {$dn eq $dp && $gn eq $gp && $sn eq $bn && $sp eq $bp} {
        return [dict merge [dict create kind inverter names [list ${name}N ${name}P]] $sizes \
            [dict create nets [list $gn $dn $sp $sn]]]
    }
    fail "row $row: ${name}N and ${name}P are neither a transmission gate nor an inverter"
}

proc ::bowstrip::size::composed_params {ctx sizing} {
    set design [dict get $ctx design]
    set devices [dict get $sizing devices]
    set passives [passives $ctx $sizing]
    set parts [dict merge $devices $passives]
    lassign [::bowstrip::netlist::layout_rows $design $parts] - - ports
    set rows {}
    dict for {row order} [dict get $design composed] {
        set placed {}
        set params [dict create kind composed strip [um [dict get $sizing knobs strip]] ports [dict get $ports $row]]
        foreach band {bottom top} {
            set leaves {}
            foreach name [dict get $order $band] {
                set leaf [leaf $row $name $devices $passives]
                lappend leaves $leaf
                lappend placed {*}[expr {[dict exists $leaf names] ? [dict get $leaf names] : [dict get $leaf name]}]
            }
            dict set params $band $leaves
        }
        set members [lmap {name part} $parts {expr {[dict get $part row] eq $row ? $name : [continue]}}]
        foreach name $members {
            if {[llength [lsearch -all -exact $placed $name]] != 1} {
                fail "row $row: $name is placed [llength [lsearch -all -exact $placed $name]] times, not once"
            }
        }
        foreach name $placed {
            if {$name ni $members} {
                fail "row $row: $name is placed, but the design puts it in another row"
            }
        }
        dict set rows $row $params
    }
    return $rows
}

# The sizes file; with the results, it also carries the supply current the
# sizer predicts at each corner, which the wake bench holds its run to.
proc ::bowstrip::size::sizes_text {ctx sizing {results {}}} {
    set kit [dict get $ctx kit name]
    set devices {}
    dict for {name device} [dict get $sizing devices] {
        dict set devices $name [dict merge $device [dict create w [expr {[dict get $device fingers] * [dict get $device wf]}]]]
    }
    set lines [list "# Written by bowstrip size --kit $kit from designs/fdfc_ota/design.tcl and kits/$kit.tcl; rerun it rather than edit this file." \
        "dict create kit $kit design [dict get $ctx design name] strip [dict get $sizing knobs strip] \\"]
    lappend lines "devices \{"
    dict for {name device} $devices {
        lappend lines "    $name [list $device]"
    }
    lappend lines "\} passives \{"
    dict for {name passive} [passives $ctx $sizing] {
        lappend lines "    $name [list $passive]"
    }
    lappend lines "\} rows \{"
    dict for {name row} [dict merge [row_params $ctx $sizing] [composed_params $ctx $sizing]] {
        lappend lines "    $name [list $row]"
    }
    if {[dict size $results]} {
        set supply {}
        dict for {corner result} $results {
            lappend supply $corner [format %.6g [dict get $result figures supply]]
        }
        lappend lines "\} predicted [list [dict create supply $supply]] \\"
    } else {
        lappend lines "\} \\"
    }
    lappend lines "knobs [list [dict get $sizing knobs]]"
    return [join $lines \n]\n
}

# Reads a sizes file back into the sizing that the analysis takes.
proc ::bowstrip::size::read_sizes {ctx path} {
    if {![file isfile $path]} {
        fail "sizes file $path does not exist; run bowstrip size first"
    }
    if {[catch {apply {{file} {source $file}} $path} sizes] || [catch {dict size $sizes}]} {
        fail "sizes file $path cannot be read"
    }
    foreach key {kit devices passives knobs} {
        if {![dict exists $sizes $key]} {
            fail "sizes file $path has no $key"
        }
    }
    if {[dict get $sizes kit] ne [dict get $ctx kit name]} {
        fail "sizes file $path is for kit [dict get $sizes kit], not [dict get $ctx kit name]"
    }
    set sizing [synth $ctx [dict get $sizes knobs]]
    foreach {name key} {RB resistor RBN shift_resistors.RBN RBP shift_resistors.RBP} {
        if {![dict exists $sizes passives $name l]} {
            fail "sizes file $path has no resistor $name"
        }
        dict set sizing {*}[split $key .] l [dict get $sizes passives $name l]
    }
    foreach {key resistor} [list resistance [dict get $sizing resistor] \
            shift_n [dict get $sizing shift_resistors RBN] shift_p [dict get $sizing shift_resistors RBP]] {
        foreach corner [dict keys [dict get $ctx corners]] {
            dict set sizing $key $corner [::bowstrip::kit::series_resistance [dict get $ctx kit] $corner [dict get $resistor l]]
        }
    }
    dict for {name device} [dict get $sizing devices] {
        if {![dict exists $sizes devices $name]} {
            fail "sizes file $path has no device $name"
        }
        foreach key {l wf fingers} {
            set value [dict get $sizes devices $name $key]
            if {![string is double -strict $value] || $value <= 0} {
                fail "sizes file $path: $key of $name is '$value', not a positive number"
            }
            dict set sizing devices $name $key $value
        }
    }
    if {[llength [overfull $ctx $sizing]]} {
        fail "sizes file $path: rows [join [overfull $ctx $sizing] {, }] do not fit the strip"
    }
    return $sizing
}
