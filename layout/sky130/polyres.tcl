source [file join [file dirname [file dirname [file normalize [info script]]]] row_plan.tcl]
source [file join [file dirname [file normalize [info script]]] paint.tcl]

namespace eval ::polyres::sky130 {
    variable required {name segments nets}
    variable origin {0 0}
}

# RULES

# Lengths in nm. Tap, contact and via1 values are the row cell's.
proc ::polyres::sky130::rules {} {
    set rules [::row::rules sky130]
    dict set rules body_width 1410      ;# fixed by the _1p41 model
    dict set rules lmin 500             ;# Magic's xhigh_po cells
    dict set rules body_min 350         ;# poly.1a
    dict set rules measured_extra 160   ;# extraction counts 80 nm of each head
    dict set rules head 2160            ;# xpc past the body, licon.1c + li.5
    dict set rules head_inset 100       ;# head edge to its mcon array
    dict set rules segment_space 400    ;# poly.2 asks 210
    dict set rules halo 1000            ;# URPM grows 200 nm and fills gaps under 840 nm
    dict set rules urpm_step 1270       ;# URPM's grow-min in Magic's GDS output
    dict set rules res_tap_y 600        ;# keeps the tap's thick oxide 300 nm off the bottom
    dict set rules res_tap_gap 600      ;# poly.9, 480 nm to diffusion
    dict set rules stub 400             ;# metal3 pin stub
    dict set rules pad 400              ;# metal2 under via1 and via2
    dict set rules via2 280             ;# via2 with its 40 nm enclosures
    dict set rules stub_near 540        ;# head's inner or outer edge to a stub centre
    dict set rules stub_far 1620        ;# b beside a, and the tap's stub
    return $rules
}

# PARAMETERS

proc ::polyres::sky130::check {params} {
    variable required
    if {[catch {dict size $params}]} {
        error "resistor parameters are not a dict"
    }
    foreach key $required {
        if {![dict exists $params $key]} {
            error "resistor parameter '$key' is missing"
        }
    }
    if {[dict exists $params kit] && [dict get $params kit] ne "sky130"} {
        error "resistor kit '[dict get $params kit]' is not sky130"
    }
    set name [dict get $params name]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "resistor name '$name' is not a word"
    }
    set nets [dict get $params nets]
    if {[catch {llength $nets} count] || $count != 3 || [lindex $nets 0] eq [lindex $nets 1]} {
        error "nets of $name must be three names, a and b different and then the body, got '$nets'"
    }
}

# Netlist lengths in nm, one a segment.
proc ::polyres::sky130::lengths {params rules} {
    set name [dict get $params name]
    set segments [dict get $params segments]
    if {[catch {llength $segments} count]} {
        error "segments of $name are not a list: '$segments'"
    }
    if {$count == 0} {
        error "segments of $name are empty"
    }
    set index 0
    lmap value $segments {
        incr index
        set length [::row::nm $value "segment $index of $name" [dict get $rules grid]]
        check_length $rules "segment $index of $name" $value $length
        set length
    }
}

# Extraction adds 80 nm of each head to the drawn body, so the body is drawn
# 160 nm short, and below 0.51 um it breaks poly.1a.
proc ::polyres::sky130::check_length {rules what value length} {
    set lmin [dict get $rules lmin]
    if {$length < $lmin} {
        error "$what is $value um, below the kit minimum [expr {$lmin / 1000.0}] um"
    }
    set body [expr {$length - [dict get $rules measured_extra]}]
    set body_min [dict get $rules body_min]
    if {$body < $body_min} {
        error "$what is $value um, and its [expr {$body / 1000.0}] um body is under\
               the [expr {$body_min / 1000.0}] um of poly.1a"
    }
}

# PLAN

# Segments are stacked upwards from segment 1 over a tap along the bottom,
# with their left heads in line. Segment i joins i + 1 at the right end when
# i is odd, at the left end when it is even.
proc ::polyres::sky130::plan {params} {
    set rules [rules]
    check $params
    set lengths [lengths $params $rules]
    set extra [dict get $rules measured_extra]
    set bodies [lmap length $lengths {expr {$length - $extra}}]
    set longest [::tcl::mathfunc::max {*}$bodies]
    set halo [dict get $rules halo]
    set head [dict get $rules head]
    set width [expr {2 * ($halo + $head) + $longest}]

    set pitch [expr {[dict get $rules body_width] + [dict get $rules segment_space]}]
    set y [expr {[dict get $rules res_tap_y] + [dict get $rules tap] + [dict get $rules res_tap_gap]}]
    set segments {}
    foreach body $bodies end [ends $rules $bodies] {
        lappend segments [list $y $body $end]
        incr y $pitch
    }
    set height [expr {$y - [dict get $rules segment_space] + $halo}]

    set stubs [stubs $rules $segments $longest [dict get $params nets]]
    set pins {}
    set half [expr {[dict get $rules stub] / 2}]
    foreach stub $stubs {
        lassign $stub net x
        dict lappend pins $net [list [expr {$x - $half}] [expr {$x + $half}]]
    }
    return [dict create rules $rules width $width height $height pins $pins \
        lengths $lengths segments $segments stubs $stubs]
}

# A right head ends where its body does, or runs on to end in line with a
# longer segment that ends less than urpm_step further right. A shorter step
# in the right edge makes Magic grow a spur of URPM into the side halo.
proc ::polyres::sky130::ends {rules bodies} {
    set start [expr {[dict get $rules halo] + 2 * [dict get $rules head]}]
    set step [dict get $rules urpm_step]
    set target {}
    set last {}
    foreach end [lsort -integer -decreasing -unique [lmap body $bodies {expr {$start + $body}}]] {
        if {$last eq "" || $last - $end >= $step} {
            set last $end
        }
        dict set target $end $last
    }
    lmap body $bodies {dict get $target [expr {$start + $body}]}
}

# Each stub is {net x y}: its centre line and the centre of its via stack.
# An even count brings b back to the left heads, beside a.
proc ::polyres::sky130::stubs {rules segments longest nets} {
    lassign $nets a b body
    set left [dict get $rules halo]
    set head [dict get $rules head]
    set near [dict get $rules stub_near]
    set far [dict get $rules stub_far]
    set middle [expr {[dict get $rules body_width] / 2}]
    lassign [lindex $segments 0] first_y
    lassign [lindex $segments end] last_y last_body

    set stubs [list [list $a [expr {$left + $near}] [expr {$first_y + $middle}]]]
    if {[llength $segments] % 2 == 1} {
        set x [expr {$left + $head + $last_body + $near}]
    } else {
        set x [expr {$left + $far}]
    }
    lappend stubs [list $b $x [expr {$last_y + $middle}]]
    set tap_middle [expr {[dict get $rules res_tap_y] + [dict get $rules tap] / 2}]
    lappend stubs [list $body [expr {$left + $head + $longest + $far}] $tap_middle]
    return $stubs
}

# DRAWING

proc ::polyres::sky130::rect {layer x0 y0 x1 y1} {
    variable origin
    lassign $origin x y
    ::paint::sky130::rect $layer [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]
}

proc ::polyres::sky130::draw {params x y} {
    variable origin
    set plan [plan $params]
    set origin [list $x $y]
    set saved [list [units] [snap]]
    units internal
    snap internal

    segments $plan
    joints $plan
    tap $plan
    foreach stub [dict get $plan stubs] {
        stack $plan {*}$stub
    }

    lassign $saved units snap
    snap $snap
    units {*}$units
    return $plan
}

# SEGMENTS AND JOINTS

# The body is uhrpoly, which Magic extracts as res_xhigh_po; its xhrpoly is
# the 300 ohm res_high_po.
proc ::polyres::sky130::segments {plan} {
    set rules [dict get $plan rules]
    set head [dict get $rules head]
    set inset [dict get $rules head_inset]
    set w [dict get $rules body_width]
    set left [dict get $rules halo]
    foreach segment [dict get $plan segments] {
        lassign $segment y body end
        set right [expr {$left + $head + $body}]
        rect uhrpoly [expr {$left + $head}] $y $right [expr {$y + $w}]
        foreach {x0 x1} [list $left [expr {$left + $head}] $right $end] {
            rect xpc $x0 $y $x1 [expr {$y + $w}]
            rect viali [expr {$x0 + $inset}] [expr {$y + $inset}] \
                [expr {$x1 - $inset}] [expr {$y + $w - $inset}]
            rect metal1 $x0 $y $x1 [expr {$y + $w}]
        }
    }
}

# Right heads that end apart are joined by an L of metal1 that runs out
# along the shorter segment's row, clear of the longer body.
proc ::polyres::sky130::joints {plan} {
    set rules [dict get $plan rules]
    set head [dict get $rules head]
    set w [dict get $rules body_width]
    set left [dict get $rules halo]
    set segments [dict get $plan segments]
    for {set i 0} {$i < [llength $segments] - 1} {incr i} {
        lassign [lindex $segments $i] lower_y - lower_end
        lassign [lindex $segments $i+1] upper_y - upper_end
        if {$i % 2 == 1} {
            rect metal1 $left $lower_y [expr {$left + $head}] [expr {$upper_y + $w}]
            continue
        }
        set outer [::tcl::mathfunc::max $lower_end $upper_end]
        set inner [::tcl::mathfunc::min $lower_end $upper_end]
        set short_y [expr {$lower_end < $upper_end ? $lower_y : $upper_y}]
        rect metal1 [expr {$inner - $head}] $short_y $outer [expr {$short_y + $w}]
        rect metal1 [expr {$outer - $head}] $lower_y $outer [expr {$upper_y + $w}]
    }
}

# TAP AND PIN STUBS

proc ::polyres::sky130::tap {plan} {
    set rules [dict get $plan rules]
    set inset [dict get $rules tap_contact_inset]
    set contact [dict get $rules contact]
    set li_ext [dict get $rules li_ext]
    set m1_ext [dict get $rules m1_around_mcon]
    set stripe [dict get $rules stripe]
    set x0 [dict get $rules halo]
    set x1 [expr {[dict get $plan width] - $x0}]
    set y [dict get $rules res_tap_y]
    set c0 [expr {$y + $inset}]
    set c1 [expr {$c0 + $contact}]
    set m0 [expr {($c0 + $c1 - $stripe) / 2}]

    rect mvpsd $x0 $y $x1 [expr {$y + [dict get $rules tap]}]
    rect mvpsc [expr {$x0 + $inset}] $c0 [expr {$x1 - $inset}] $c1
    rect locali [expr {$x0 + $inset - $li_ext}] $c0 [expr {$x1 - $inset + $li_ext}] $c1
    rect viali [expr {$x0 + $inset}] $c0 [expr {$x1 - $inset}] $c1
    rect metal1 [expr {$x0 + $inset - $m1_ext}] $m0 [expr {$x1 - $inset + $m1_ext}] [expr {$m0 + $stripe}]
}

# Via1 and via2 stacked on a metal2 pad over the head or tap, and the
# metal3 stub from the pad down to the bottom edge.
proc ::polyres::sky130::stack {plan net x y} {
    set rules [dict get $plan rules]
    foreach {layer size} [list via1 [dict get $rules via] via2 [dict get $rules via2] \
            metal2 [dict get $rules pad]] {
        set half [expr {$size / 2}]
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    set half [expr {[dict get $rules stub] / 2}]
    rect metal3 [expr {$x - $half}] 0 [expr {$x + $half}] [expr {$y + [dict get $rules pad] / 2}]
}

# LONE CELL

# Draws the leaf into a cell of its own with its pins labelled on the stubs.
proc ::polyres::sky130::alone {cell params} {
    set saved [::paint::sky130::start $cell]
    set plan [draw $params 0 0]
    set height [dict get $plan rules stub]
    dict for {net ranges} [dict get $plan pins] {
        foreach range $ranges {
            lassign $range x0 x1
            ::paint::sky130::port $net metal3 $x0 0 $x1 $height
        }
    }
    ::paint::sky130::finish $saved [dict get $plan width] [dict get $plan height]
    return $plan
}
