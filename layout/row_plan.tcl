package require Tcl 8.6

namespace eval ::row {
    variable root [file dirname [file normalize [info script]]]
    variable required {type wf l pattern strip source body devices}
}

# KIT RULES

proc ::row::rules {kit} {
    variable root
    set file [file join $root $kit rules.tcl]
    if {![regexp {^[a-z0-9_]+$} $kit] || ![file isfile $file]} {
        error "unknown kit '$kit': layout/$kit/rules.tcl does not exist"
    }
    return [source $file]
}

# A length in um to an integer in nm on the kit grid.
proc ::row::nm {value what grid} {
    if {![string is double -strict $value] || $value <= 0} {
        error "$what must be a positive length in um, got '$value'"
    }
    set nm [expr {round($value * 1000.0)}]
    if {abs($value * 1000.0 - $nm) > 1e-6 || $nm % $grid != 0} {
        error "$what = $value um is off the ${grid} nm grid"
    }
    return $nm
}

# SIZES FILE

# The file is sourced in a child interpreter to keep its variables and procs
# out of ours.
proc ::row::read_rows {kit sizes {cells {}}} {
    if {![file isfile $sizes]} {
        error "sizes file $sizes does not exist"
    }
    set child [interp create]
    set failed [catch {$child eval [list source $sizes]} content]
    interp delete $child
    if {$failed} {
        error "sizes file $sizes does not load: $content"
    }
    if {[catch {dict size $content}]} {
        error "sizes file $sizes does not return a dict"
    }
    if {![dict exists $content rows]} {
        error "sizes file $sizes has no rows"
    }
    if {![dict exists $content kit]} {
        error "sizes file $sizes names no kit"
    }
    if {[dict get $content kit] ne $kit} {
        error "sizes file $sizes is for kit [dict get $content kit], not $kit"
    }
    set rows [dict get $content rows]
    if {[catch {dict size $rows}]} {
        error "rows in sizes file $sizes are not a dict"
    }
    if {[llength $cells] == 0} {
        return $rows
    }
    set picked {}
    foreach cell $cells {
        if {![dict exists $rows $cell]} {
            error "cell $cell is not in the rows of $sizes"
        }
        dict set picked $cell [dict get $rows $cell]
    }
    return $picked
}

# PARAMETERS

proc ::row::check_params {params rules} {
    variable required
    if {[catch {dict size $params}]} {
        error "row parameters are not a dict"
    }
    foreach key $required {
        if {![dict exists $params $key]} {
            error "row parameter '$key' is missing"
        }
    }
    set type [dict get $params type]
    if {![dict exists $rules device $type]} {
        error "row type '$type' is not one of [dict keys [dict get $rules device]]"
    }
    set pattern [dict get $params pattern]
    if {![regexp {^[A-Z]+$} $pattern]} {
        error "pattern '$pattern' must be capital letters, one a unit of two fingers"
    }
    if {$pattern ne [string reverse $pattern]} {
        error "pattern $pattern is not mirrored about the axis"
    }
    set devices [dict get $params devices]
    if {[catch {dict size $devices}]} {
        error "row devices are not a dict"
    }
    foreach letter [lsort -unique [split $pattern ""]] {
        if {![dict exists $devices $letter]} {
            error "pattern letter $letter names no device"
        }
    }
    dict for {letter device} $devices {
        foreach key {name gate drain} {
            if {[catch {dict exists $device $key} found] || !$found} {
                error "device $letter has no $key"
            }
        }
        if {[string first $letter $pattern] < 0} {
            error "device $letter ([dict get $device name]) is not in pattern $pattern"
        }
    }
    if {[dict get $params body] ne [dict get $params source]} {
        error "body [dict get $params body] differs from the common source\
               [dict get $params source], which this row cell does not draw"
    }
}

# FINGERS AND WIDTH

# Each pattern letter is a unit of two fingers that share a drain, with the
# common source on both sides. One dummy finger closes each end, and more are
# added in pairs of pitches to centre the row in the strip.
proc ::row::plan {kit params} {
    set rules [rules $kit]
    check_params $params $rules
    set grid [dict get $rules grid]
    set wf [nm [dict get $params wf] "finger width" $grid]
    set l [nm [dict get $params l] "gate length" $grid]
    set strip [nm [dict get $params strip] "strip width" $grid]
    if {$wf < [dict get $rules wmin]} {
        error "finger width [dict get $params wf] um is below the kit minimum\
               [expr {[dict get $rules wmin] / 1000.0}] um"
    }
    if {$l < [dict get $rules lmin]} {
        error "gate length [dict get $params l] um is below the kit minimum\
               [expr {[dict get $rules lmin] / 1000.0}] um"
    }

    set pattern [dict get $params pattern]
    set sd [dict get $rules sd]
    set pitch [expr {$l + $sd}]
    set active [expr {2 * [string length $pattern]}]
    set used [expr {($active + 2) * $l + ($active + 3) * $sd + 2 * [dict get $rules side]}]
    if {$used > $strip} {
        error "row of $active fingers needs [expr {$used / 1000.0}] um,\
               more than the [dict get $params strip] um strip"
    }
    set pad [expr {($strip - $used) / (2 * $pitch)}]
    set dummies [expr {1 + $pad}]
    set count [expr {$active + 2 * $dummies}]
    set length [expr {$count * $l + ($count + 1) * $sd}]
    set x0 [expr {(($strip - $length) / 2) / $grid * $grid}]

    set devices [dict get $params devices]
    set source [dict get $params source]
    set owners [lrepeat $dummies dummy]
    foreach letter [split $pattern ""] {
        lappend owners $letter $letter
    }
    lappend owners {*}[lrepeat $dummies dummy]

    set fingers {}
    set regions [list [list $source $x0]]
    set x [expr {$x0 + $sd}]
    foreach owner $owners {
        lappend fingers [list $owner $x]
        set x [expr {$x + $l}]
        lappend regions [list $source $x]
        set x [expr {$x + $sd}]
    }
    fix_regions regions $owners $devices

    set result [dict create kit $kit rules $rules pitch $pitch l $l wf $wf \
        strip $strip used $used length $length x0 $x0 dummies $dummies \
        fingers $fingers regions $regions]
    dict set result widths [device_widths $pattern $devices $wf]
    dict set result counts [device_counts $pattern $devices]
    set result [dict merge $result [vertical $params $rules $wf]]
    dict set result spans [gate_spans $fingers $devices $l $dummies]
    return $result
}

# X extent of each gate net's fingers, and of the dummies on each side.
proc ::row::gate_spans {fingers devices l dummies} {
    set spans {}
    foreach finger $fingers {
        lassign $finger owner x
        set net [expr {$owner eq "dummy" ? "" : [dict get $devices $owner gate]}]
        if {$net eq ""} {
            continue
        }
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] x0 x1
            dict set spans $net [list [expr {min($x0, $x)}] [expr {max($x1, $x + $l)}]]
        } else {
            dict set spans $net [list $x [expr {$x + $l}]]
        }
    }
    set count [llength $fingers]
    set last [lindex $fingers end 1]
    dict set spans dummy_left [list [lindex $fingers 0 1] [expr {[lindex $fingers $dummies-1 1] + $l}]]
    dict set spans dummy_right [list [lindex $fingers $count-$dummies 1] [expr {$last + $l}]]
    return $spans
}

# The drain of a unit sits between its two fingers.
proc ::row::fix_regions {regionsVar owners devices} {
    upvar 1 $regionsVar regions
    set first [lsearch -not $owners dummy]
    set last [expr {[llength $owners] - 1 - [lsearch -not [lreverse $owners] dummy]}]
    for {set i $first} {$i < $last} {incr i 2} {
        set owner [lindex $owners $i]
        lset regions [expr {$i + 1}] 0 [dict get $devices $owner drain]
    }
}

proc ::row::device_counts {pattern devices} {
    set counts {}
    dict for {letter device} $devices {
        set units [llength [lsearch -all [split $pattern ""] $letter]]
        dict set counts [dict get $device name] [expr {2 * $units}]
    }
    return $counts
}

# Widths in nm. A device that states its W must match the pattern exactly.
proc ::row::device_widths {pattern devices wf} {
    set widths {}
    dict for {letter device} $devices {
        set units [llength [lsearch -all [split $pattern ""] $letter]]
        set w [expr {2 * $units * $wf}]
        if {[dict exists $device w]} {
            set stated [expr {round([dict get $device w] * 1000.0)}]
            if {$stated != $w} {
                error "device [dict get $device name] states W = [dict get $device w] um,\
                       but its [expr {2 * $units}] fingers of [expr {$wf / 1000.0}] um give\
                       [expr {$w / 1000.0}] um"
            }
        }
        dict set widths [dict get $device name] $w
    }
    return $widths
}

# HEIGHTS

# Bottom to top: halo, tap, bottom gate bar, diffusion with its buses over
# it, top gate bar, halo. The first gate net goes to the top bar.
proc ::row::vertical {params rules wf} {
    set type [dict get $params type]
    set halo [dict get $rules device $type halo]
    set tap [dict get $rules tap]
    set bar [dict get $rules bar]
    set gap [dict get $rules bar_gap]

    set gates {}
    set drains {}
    foreach letter [lsort -unique [split [dict get $params pattern] ""]] {
        set device [dict get $params devices $letter]
        if {[dict get $device gate] ni $gates} {
            lappend gates [dict get $device gate]
        }
        if {[dict get $device drain] ni $drains} {
            lappend drains [dict get $device drain]
        }
    }
    if {[llength $gates] > 2} {
        error "row has [llength $gates] gate nets ([join $gates {, }]), and only two gate bars"
    }

    if {[dict get $rules device $type well] ne ""} {
        incr halo [dict get $rules well_around]
    }
    set tap_y $halo
    set bottom_bar [expr {$tap_y + $tap + [dict get $rules tap_gap]}]
    set diff_y [expr {$bottom_bar + $bar + $gap}]
    set top_bar [expr {$diff_y + $wf + $gap}]
    set height [expr {$top_bar + $bar + $halo}]

    set nets [list [dict get $params source] {*}$drains]
    set bus [dict get $rules bus]
    set space [dict get $rules bus_space]
    set need [expr {[llength $nets] * $bus + ([llength $nets] - 1) * $space}]
    set room [expr {$wf - 2 * [dict get $rules bus_inset]}]
    if {$need > $room} {
        error "[llength $nets] source and drain buses need [expr {$need / 1000.0}] um,\
               and a [expr {$wf / 1000.0}] um finger leaves [expr {$room / 1000.0}] um"
    }
    set buses {}
    set grid [dict get $rules grid]
    set y [expr {$diff_y + ($wf - $need) / 2 / $grid * $grid}]
    foreach net $nets {
        lappend buses [list $net $y]
        set y [expr {$y + $bus + $space}]
    }

    set bars [list [list [lindex $gates 0] $top_bar]]
    if {[llength $gates] == 2} {
        lappend bars [list [lindex $gates 1] $bottom_bar]
    }
    return [dict create height $height tap_y $tap_y diff_y $diff_y \
        bottom_bar $bottom_bar top_bar $top_bar buses $buses bars $bars gates $gates]
}
