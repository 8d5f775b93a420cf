source [file join [file dirname [file normalize [info script]]] paint.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] row_plan.tcl]

namespace eval ::mim::sky130 {
    variable rules [dict create]
    dict set rules grid 5                ;# manufacturing grid
    dict set rules side_min 2000         ;# Magic's cap_mim cell; capm.1 alone allows 1 um
    dict set rules plate_around 140      ;# capm.3, metal3 past the mimcap
    dict set rules contact_inset 80      ;# capm.4 less via3.4, mimcc inside the mimcap
    dict set rules stub 400              ;# metal3 pin stub
    dict set rules stub_pitch 700        ;# 300 nm met3.2 between stubs
    dict set rules clear 300             ;# only stubs this near the bottom edge
    dict set rules via 320               ;# via3 with its 60 nm enclosures
    dict set rules via_end 40            ;# stub metal past the via3
    dict set rules pad_space 1340        ;# capm.11, top-plate metal3 to the mimcap

    # A neighbour may keep its metal3 only 150 nm inside its edge, and capm.2b_a
    # asks 1.2 um from there to the bottom plate, so the plate stays 1050 nm and
    # the mimcap 1190 nm inside the side and top edges.
    dict set rules halo 1190

    variable name_pattern {^[A-Za-z_][A-Za-z0-9_]*$}
}

namespace eval ::mim_pair::sky130 {}

# PARAMETERS

proc ::mim::sky130::nm {value what} {
    variable rules
    ::row::nm $value $what [dict get $rules grid]
}

proc ::mim::sky130::check_keys {kind params keys} {
    ::row::check_keys $kind $params $keys sky130
}

proc ::mim::sky130::check_name {name} {
    variable name_pattern
    if {![regexp $name_pattern $name]} {
        error "capacitor name '$name' is not a device name"
    }
}

# Two nets, top plate first.
proc ::mim::sky130::check_nets {name nets} {
    variable name_pattern
    if {[catch {llength $nets} count] || $count != 2} {
        error "nets of $name must be two, top plate first, got '$nets'"
    }
    foreach net $nets {
        if {![regexp $name_pattern $net]} {
            error "net '$net' of $name is not a net name"
        }
    }
    if {[lindex $nets 0] eq [lindex $nets 1]} {
        error "both plates of $name are on net [lindex $nets 0]"
    }
}

proc ::mim::sky130::side {what value} {
    variable rules
    set side [nm $value "side of $what"]
    set minimum [dict get $rules side_min]
    if {$side < $minimum} {
        error "side of $what is $value um, below the kit minimum [expr {$minimum / 1000.0}] um"
    }
    return $side
}

# PLACEMENT

# Bottom to top: the stubs alone, the via3 from the top-plate stub up to its
# metal4 strap, the capm.11 gap, the mimcap.
proc ::mim::sky130::levels {} {
    variable rules
    set clear [dict get $rules clear]
    set end [dict get $rules via_end]
    set via_bottom [expr {$clear + $end}]
    set via_top [expr {$via_bottom + [dict get $rules via]}]
    set pad [expr {$via_top + $end}]
    return [dict create strap $clear via_bottom $via_bottom via_top $via_top pad $pad \
        plate [expr {$pad + [dict get $rules pad_space]}]]
}

proc ::mim::sky130::height {side} {
    variable rules
    return [expr {[dict get [levels] plate] + $side + [dict get $rules halo]}]
}

# One capacitor with its mimcap's left edge at x0: the bottom-plate stub left
# of the centre, the top-plate stub right of it.
proc ::mim::sky130::capacitor {name nets side x0} {
    variable rules
    set grid [dict get $rules grid]
    set half [expr {[dict get $rules stub] / 2}]
    set offset [expr {[dict get $rules stub_pitch] / 2}]
    set middle [expr {$x0 + $side / 2 / $grid * $grid}]
    set bottom [expr {$middle - $offset}]
    set top [expr {$middle + $offset}]
    return [dict create name $name top [lindex $nets 0] bottom [lindex $nets 1] \
        side $side x0 $x0 y0 [dict get [levels] plate] \
        stubs [dict create top [list [expr {$top - $half}] [expr {$top + $half}]] \
            bottom [list [expr {$bottom - $half}] [expr {$bottom + $half}]]]]
}

proc ::mim::sky130::mirror {capacitor width} {
    dict set capacitor x0 [expr {$width - [dict get $capacitor x0] - [dict get $capacitor side]}]
    foreach plate {top bottom} {
        lassign [dict get $capacitor stubs $plate] x0 x1
        dict set capacitor stubs $plate [list [expr {$width - $x1}] [expr {$width - $x0}]]
    }
    return $capacitor
}

proc ::mim::sky130::pins {capacitors} {
    set pins [dict create]
    foreach capacitor $capacitors {
        foreach plate {top bottom} {
            dict lappend pins [dict get $capacitor $plate] [dict get $capacitor stubs $plate]
        }
    }
    return $pins
}

# PLANS

proc ::mim::sky130::plan {params} {
    variable rules
    check_keys mim $params {name side nets}
    set name [dict get $params name]
    check_name $name
    check_nets $name [dict get $params nets]
    set side [side $name [dict get $params side]]

    # one capacitor, centred
    set halo [dict get $rules halo]
    set capacitors [list [capacitor $name [dict get $params nets] $side $halo]]
    return [dict create kit sky130 rules $rules levels [levels] \
        width [expr {$side + 2 * $halo}] height [height $side] \
        capacitors $capacitors pins [pins $capacitors]]
}

# Each capacitor sits in a half as wide as a single leaf, so that both see
# the same edges as in a row of single capacitors.
proc ::mim_pair::sky130::plan {params} {
    ::mim::sky130::check_keys mim_pair $params {names side nets}
    lassign [::mim_pair::sky130::check_pair $params] names nets
    set side [::mim::sky130::side [join $names " and "] [dict get $params side]]

    # left capacitor and mirrored right one
    set rules $::mim::sky130::rules
    set halo [dict get $rules halo]
    set width [expr {2 * ($side + 2 * $halo)}]
    set left [::mim::sky130::capacitor [lindex $names 0] [lindex $nets 0] $side $halo]
    set right [::mim::sky130::capacitor [lindex $names 1] [lindex $nets 1] $side $halo]
    set capacitors [list $left [::mim::sky130::mirror $right $width]]
    return [dict create kit sky130 rules $rules levels [::mim::sky130::levels] \
        width $width height [::mim::sky130::height $side] \
        capacitors $capacitors pins [::mim::sky130::pins $capacitors]]
}

proc ::mim_pair::sky130::check_pair {params} {
    set names [dict get $params names]
    set nets [dict get $params nets]
    if {[catch {llength $names} count] || $count != 2} {
        error "names of the pair must be two, got '$names'"
    }
    foreach name $names {
        ::mim::sky130::check_name $name
    }
    if {[lindex $names 0] eq [lindex $names 1]} {
        error "both capacitors of the pair are named [lindex $names 0]"
    }
    if {[catch {llength $nets} count] || $count != 2} {
        error "nets of the pair must be two pairs, one for each capacitor, got '$nets'"
    }
    foreach name $names pair $nets {
        ::mim::sky130::check_nets $name $pair
    }
    return [list $names $nets]
}

# DRAWING

proc ::mim::sky130::draw {params x y} {
    set plan [plan $params]
    foreach capacitor [dict get $plan capacitors] {
        paint_plates $capacitor $x $y
        paint_stubs $capacitor $x $y
    }
    return $plan
}

proc ::mim_pair::sky130::draw {params x y} {
    set plan [plan $params]
    foreach capacitor [dict get $plan capacitors] {
        ::mim::sky130::paint_plates $capacitor $x $y
        ::mim::sky130::paint_stubs $capacitor $x $y
    }
    return $plan
}

proc ::mim::sky130::paint_plates {capacitor x y} {
    variable rules
    set around [dict get $rules plate_around]
    set inset [dict get $rules contact_inset]
    set x0 [expr {$x + [dict get $capacitor x0]}]
    set y0 [expr {$y + [dict get $capacitor y0]}]
    set x1 [expr {$x0 + [dict get $capacitor side]}]
    set y1 [expr {$y0 + [dict get $capacitor side]}]

    # bottom plate, mimcap, top plate
    ::paint::sky130::rect metal3 [expr {$x0 - $around}] [expr {$y0 - $around}] \
        [expr {$x1 + $around}] [expr {$y1 + $around}]
    ::paint::sky130::rect mimcap $x0 $y0 $x1 $y1
    ::paint::sky130::rect metal4 $x0 $y0 $x1 $y1
    ::paint::sky130::rect mimcc [expr {$x0 + $inset}] [expr {$y0 + $inset}] \
        [expr {$x1 - $inset}] [expr {$y1 - $inset}]
}

# The bottom-plate stub is the plate's own metal3. The top plate comes down
# as a metal4 strap to a via3 on its stub, below the capm.11 gap.
proc ::mim::sky130::paint_stubs {capacitor x y} {
    variable rules
    set levels [levels]
    set end [dict get $rules via_end]
    set plate [expr {$y + [dict get $capacitor y0]}]

    # bottom-plate stub
    lassign [dict get $capacitor stubs bottom] x0 x1
    ::paint::sky130::rect metal3 [expr {$x + $x0}] $y [expr {$x + $x1}] \
        [expr {$plate - [dict get $rules plate_around]}]

    # top-plate stub, strap and via3
    lassign [dict get $capacitor stubs top] x0 x1
    set x0 [expr {$x + $x0}]
    set x1 [expr {$x + $x1}]
    ::paint::sky130::rect metal3 $x0 $y $x1 [expr {$y + [dict get $levels pad]}]
    ::paint::sky130::rect metal4 $x0 [expr {$y + [dict get $levels strap]}] $x1 $plate
    ::paint::sky130::rect via3 [expr {$x0 + $end}] [expr {$y + [dict get $levels via_bottom]}] \
        [expr {$x1 - $end}] [expr {$y + [dict get $levels via_top]}]
}
