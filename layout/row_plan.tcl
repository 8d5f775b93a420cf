package require Tcl 8.6

namespace eval ::row {
    variable root [file dirname [file normalize [info script]]]
    variable required {type wf l pattern strip body devices}
}

# KIT RULES

proc ::row::rules {kit} {
    variable root
    variable loaded
    if {[info exists loaded($kit)]} {
        return $loaded($kit)
    }
    set file [file join $root $kit rules.tcl]
    if {![regexp {^[a-z0-9_]+$} $kit] || ![file isfile $file]} {
        error "unknown kit '$kit': layout/$kit/rules.tcl does not exist"
    }
    set loaded($kit) [source $file]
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

# Keys of a leaf's parameters: all required ones, no others but kit, and
# kit, where given, the one the leaf is drawn for.
proc ::row::check_keys {kind params keys kit} {
    if {[catch {dict size $params}]} {
        error "$kind parameters are not a dict"
    }
    foreach key $keys {
        if {![dict exists $params $key]} {
            error "$kind parameter '$key' is missing"
        }
    }
    foreach key [dict keys $params] {
        if {$key ni $keys && $key ne "kit"} {
            error "$kind parameter '$key' is not one of [join $keys {, }] or kit"
        }
    }
    if {[dict exists $params kit] && [dict get $params kit] ne $kit} {
        error "$kind leaf is drawn for $kit, not for kit '[dict get $params kit]'"
    }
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
        if {![dict exists $device source] && ![dict exists $params source]} {
            error "device $letter ([dict get $device name]) has no source, and the row no common source"
        }
    }
}

proc ::row::source_of {params letter} {
    set device [dict get $params devices $letter]
    if {[dict exists $device source]} {
        return [dict get $device source]
    }
    return [dict get $params source]
}

# ISLANDS
# Units of one source net share a diffusion island; a change of source
# starts a new island. Every island is closed by one dummy finger at each
# end, whose gate and outer region sit on the island's source. A row of
# several sources also breaks at the axis where it falls between units, so
# that the device at the centre gets two islands with the same ends as the
# others (A|B|B|A rather than A|BB|A).
proc ::row::islands {params} {
    set pattern [split [dict get $params pattern] ""]
    set sources [lsort -unique [lmap letter $pattern {source_of $params $letter}]]
    set axis [expr {[llength $sources] > 1 && [llength $pattern] % 2 == 0 ? [llength $pattern] / 2 : -1}]
    set islands {}
    set letters {}
    set source ""
    foreach letter $pattern index [lsearch -all $pattern *] {
        set net [source_of $params $letter]
        if {($net ne $source || $index == $axis) && [llength $letters]} {
            lappend islands [list $source $letters]
            set letters {}
        }
        set source $net
        lappend letters $letter
    }
    lappend islands [list $source $letters]
    return $islands
}

# FINGERS AND WIDTH

# Each pattern letter is a unit of two fingers that share a drain, with its
# source on both sides. Rows that do not fill the strip are centred and
# padded with empty space, not with dummies.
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
    set gap [dict get $rules island_gap]
    set islands [islands $params]
    set active [expr {2 * [string length $pattern]}]
    set count [expr {$active + 2 * [llength $islands]}]
    set length [expr {$count * $l + ($count + [llength $islands]) * $sd + ([llength $islands] - 1) * $gap}]
    set used [expr {$length + 2 * [dict get $rules side]}]
    if {$used > $strip} {
        error "row of $active fingers needs [expr {$used / 1000.0}] um,\
               more than the [dict get $params strip] um strip"
    }
    set x0 [expr {(($strip - $length) / 2) / $grid * $grid}]

    set devices [dict get $params devices]
    set fingers {}
    set regions {}
    set spans {}
    set x $x0
    foreach island $islands {
        lassign $island source letters
        set start $x
        lappend regions [list $source $x]
        set x [expr {$x + $sd}]
        set owners [list dummy {*}[concat {*}[lmap letter $letters {list $letter $letter}]] dummy]
        foreach owner $owners position [lsearch -all $owners *] {
            lappend fingers [list $owner $x]
            set x [expr {$x + $l}]
            set net $source
            if {$owner ne "dummy" && $position % 2 == 1} {
                set net [dict get $devices $owner drain]
            }
            lappend regions [list $net $x]
            set x [expr {$x + $sd}]
        }
        lappend spans [dict create source $source x0 $start x1 $x \
            dummies [list [lindex $fingers end-[expr {[llength $owners] - 1}] 1] [lindex $fingers end 1]] \
            outer [list [expr {[llength $regions] - [llength $owners] - 1}] [expr {[llength $regions] - 1}]]]
        set x [expr {$x + $gap}]
    }

    set result [dict create kit $kit rules $rules pitch [expr {$l + $sd}] l $l wf $wf \
        strip $strip used $used length $length x0 $x0 dummies 1 \
        fingers $fingers regions $regions islands $spans]
    dict set result widths [device_widths $pattern $devices $wf]
    dict set result counts [device_counts $pattern $devices]
    set result [dict merge $result [vertical $params $rules $wf [llength $islands]]]
    dict set result spans [gate_spans $fingers $devices $l]
    return $result
}

# X extent of each gate net's fingers.
proc ::row::gate_spans {fingers devices l} {
    set spans {}
    foreach finger $fingers {
        lassign $finger owner x
        if {$owner eq "dummy"} {
            continue
        }
        set net [dict get $devices $owner gate]
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] x0 x1
            dict set spans $net [list [expr {min($x0, $x)}] [expr {max($x1, $x + $l)}]]
        } else {
            dict set spans $net [list $x [expr {$x + $l}]]
        }
    }
    return $spans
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
proc ::row::vertical {params rules wf islands} {
    set type [dict get $params type]
    set halo [dict get $rules device $type halo]
    set tap [dict get $rules tap]
    set bar [dict get $rules bar]
    set gap [dict get $rules bar_gap]

    set gates {}
    set sources {}
    set drains {}
    foreach letter [lsort -unique [split [dict get $params pattern] ""]] {
        set device [dict get $params devices $letter]
        if {[dict get $device gate] ni $gates} {
            lappend gates [dict get $device gate]
        }
        if {[source_of $params $letter] ni $sources} {
            lappend sources [source_of $params $letter]
        }
        if {[dict get $device drain] ni $drains} {
            lappend drains [dict get $device drain]
        }
    }
    if {[llength $gates] > 2} {
        error "row has [llength $gates] gate nets ([join $gates {, }]), and only two gate bars"
    }
    # The dummies of inner island ends tie off on the bottom bar's level.
    if {[llength $gates] > 1 && $islands > 1} {
        error "row of $islands islands has [llength $gates] gate nets ([join $gates {, }]),\
               and the bottom bar would cross the dummies between islands"
    }

    if {[dict get $rules device $type well] ne ""} {
        incr halo [dict get $rules well_around]
    }
    set tap_y $halo
    set bottom_bar [expr {$tap_y + $tap + [dict get $rules tap_gap]}]
    set diff_y [expr {$bottom_bar + $bar + $gap}]
    set top_bar [expr {$diff_y + $wf + $gap}]
    set height [expr {$top_bar + $bar + $halo}]

    # A gate on a source or drain net (a diode) takes the bus next to its
    # bar, and a metal2 strap joins the two.
    set nets [concat $sources $drains]
    set top_gate [lindex $gates 0]
    if {$top_gate in $nets} {
        set nets [concat [lsearch -all -inline -exact -not $nets $top_gate] [list $top_gate]]
    }
    if {[llength $gates] == 2 && [lindex $gates 1] in $nets} {
        set nets [concat [list [lindex $gates 1]] [lsearch -all -inline -exact -not $nets [lindex $gates 1]]]
    }
    set body [dict get $params body]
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
    set straps [lmap bar $bars {expr {[lindex $bar 0] in $nets ? [lindex $bar 0] : [continue]}}]
    return [dict create height $height tap_y $tap_y diff_y $diff_y \
        bottom_bar $bottom_bar top_bar $top_bar buses $buses bars $bars gates $gates \
        straps $straps body_port [expr {$body ni $sources}]]
}
