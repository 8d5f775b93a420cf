package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] paint.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] row_plan.tcl]

namespace eval ::mos::sky130 {
    variable root [file dirname [file normalize [info script]]]
    variable keys {name type w l fingers nets}
    variable roles {d g s b}
}

# RULES

# The row's rule values, and the few that only the bottom-band leaves use.
proc ::mos::sky130::rules {} {
    variable root
    set rules [source [file join $root rules.tcl]]
    dict set rules pin_pitch 460      ;# stub centres: two 320 nm stubs and met1.2
    dict set rules top_clear 300      ;# only stubs come this near the top edge
    dict set rules bar_space 160      ;# gate bar to diffusion; pc to P-diffusion 240 nm, licon.9 asks 235
    dict set rules m1_end 30          ;# met1.4; a 320 nm stripe already holds met1.5 across
    dict set rules strap 200          ;# metal1 strap that joins sources or drains
    dict set rules strap_space 140    ;# met1.2
    return $rules
}

# Halo on the sides and bottom: a PMOS well ends 1000 nm inside the edges.
proc ::mos::sky130::inset {rules type} {
    set inset [dict get $rules device $type halo]
    if {[dict get $rules device $type well] ne ""} {
        incr inset [dict get $rules well_around]
    }
    return $inset
}

# PARAMETERS

proc ::mos::sky130::check_keys {kind params keys} {
    ::row::check_keys $kind $params $keys sky130
}

proc ::mos::sky130::check_names {kind what names count} {
    if {[catch {llength $names} found] || $found != $count} {
        set wanted [expr {$count == 1 ? "one name" : "$count names"}]
        error "$kind $what must be $wanted, got '$names'"
    }
    foreach name $names {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
            error "$kind [string trimright $what s] '$name' is not a plain name"
        }
    }
}

# A length in um to an integer in nm on the 5 nm grid, no less than minimum.
# Plain decimals only, so that hex, Inf and NaN do not pass as lengths.
proc ::mos::sky130::length {value what minimum} {
    if {![regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
            || $value <= 0 || $value >= 1000} {
        error "$what must be a positive length in um, got '$value'"
    }
    set nm [expr {round($value * 1000.0)}]
    if {abs($value * 1000.0 - $nm) > 1e-6 || $nm % 5 != 0} {
        error "$what = $value um is off the 5 nm grid"
    }
    if {$nm < $minimum} {
        error "$what $value um is below the kit minimum [expr {$minimum / 1000.0}] um"
    }
    return $nm
}

proc ::mos::sky130::check_type {rules type} {
    if {![dict exists $rules device $type]} {
        error "mos type '$type' is not one of [dict keys [dict get $rules device]]"
    }
}

proc ::mos::sky130::check_fingers {fingers} {
    if {![regexp {^[1-9][0-9]*$} $fingers]} {
        error "mos fingers must be a whole number of at least 1, got '$fingers'"
    }
}

# DEVICE

# One device in its own frame. Stubs left to right: gate, body, the source
# of the first region; the drain stub rises from the second region. Regions
# alternate source and drain from the left.
proc ::mos::sky130::device {rules type w l fingers nets} {
    set inset [inset $rules $type]
    set pitch [dict get $rules pin_pitch]
    set sd [dict get $rules sd]
    set gate_x [expr {$inset + [dict get $rules m1_around_mcon] + [dict get $rules stripe] / 2}]
    set body_x [expr {$gate_x + $pitch}]
    set diff_x0 [expr {$body_x + $pitch - $sd / 2}]
    set diff_x1 [expr {$diff_x0 + $fingers * $l + ($fingers + 1) * $sd}]

    set regions {}
    set gates {}
    for {set i 0} {$i <= $fingers} {incr i} {
        set x [expr {$diff_x0 + $i * ($l + $sd)}]
        lappend regions [list [expr {$i % 2 ? "d" : "s"}] [expr {$x + $sd / 2}]]
        if {$i < $fingers} {
            lappend gates [expr {$x + $sd}]
        }
    }
    lassign $nets drain gate source body
    return [dict create type $type w $w l $l fingers $fingers \
        nets [dict create d $drain g $gate s $source b $body] \
        inset $inset width [expr {$diff_x1 + $inset}] gate_x $gate_x body_x $body_x \
        diff_x0 $diff_x0 diff_x1 $diff_x1 regions $regions gates $gates x 0 mirror 0]
}

# Local x of a device to the leaf's x.
proc ::mos::sky130::absolute {part x} {
    if {[dict get $part mirror]} {
        set x [expr {[dict get $part width] - $x}]
    }
    return [expr {[dict get $part x] + $x}]
}

# Stub centres of a device in the leaf, as {net x} pairs.
proc ::mos::sky130::stubs {part} {
    set nets [dict get $part nets]
    set regions [dict get $part regions]
    set stubs {}
    foreach role {g b s d} x [list [dict get $part gate_x] [dict get $part body_x] \
            [lindex $regions 0 1] [lindex $regions 1 1]] {
        lappend stubs [list [dict get $nets $role] [absolute $part $x]]
    }
    return $stubs
}

# HEIGHTS

# Bottom to top: halo, tap, gate bar, source strap, diffusion, drain strap.
# Devices that share a leaf share these levels, so that straps line up.
proc ::mos::sky130::vertical {rules devices} {
    set tap_y 0
    set widest 0
    foreach {type w} $devices {
        set tap_y [expr {max($tap_y, [inset $rules $type])}]
        set widest [expr {max($widest, $w)}]
    }
    set bar_y [expr {$tap_y + [dict get $rules tap] + [dict get $rules tap_gap]}]
    set diff_y [expr {$bar_y + [dict get $rules bar] + [dict get $rules bar_space]}]
    set step [expr {[dict get $rules m1_end] + [dict get $rules strap_space] - [dict get $rules contact_end]}]
    set low_y1 [expr {$diff_y - $step}]
    set high_y0 [expr {$diff_y + $widest + $step}]
    set high_y1 [expr {$high_y0 + [dict get $rules strap]}]

    set reach $high_y1
    foreach {type w} $devices {
        if {[dict get $rules device $type well] ne ""} {
            set reach [expr {max($reach, $diff_y + $w + [dict get $rules well_around])}]
        }
    }
    return [dict create tap_y $tap_y bar_y $bar_y diff_y $diff_y \
        low_y0 [expr {$low_y1 - [dict get $rules strap]}] low_y1 $low_y1 \
        high_y0 $high_y0 high_y1 $high_y1 height [expr {$reach + [dict get $rules top_clear]}]]
}

# LEAF

# Devices side by side, each at the x it states; bridges are extra shapes
# in the leaf's frame that join the devices.
proc ::mos::sky130::leaf {rules parts vertical bridges devices} {
    set width 0
    set stubs {}
    foreach part $parts {
        set width [expr {max($width, [dict get $part x] + [dict get $part width])}]
        lappend stubs {*}[stubs $part]
    }
    set stubs [lsort -integer -index 1 $stubs]
    set half [expr {[dict get $rules stripe] / 2}]
    set pins {}
    foreach stub $stubs {
        lassign $stub net x
        dict lappend pins $net [list [expr {$x - $half}] [expr {$x + $half}]]
    }
    check_stubs $rules $stubs
    return [dict create width $width height [dict get $vertical height] pins $pins \
        devices $devices parts $parts vertical $vertical bridges $bridges]
}

proc ::mos::sky130::check_stubs {rules stubs} {
    set pitch [dict get $rules pin_pitch]
    foreach left [lrange $stubs 0 end-1] right [lrange $stubs 1 end] {
        lassign $left net_a x_a
        lassign $right net_b x_b
        if {$net_a ne $net_b && $x_b - $x_a < $pitch} {
            error "stubs of $net_a and $net_b are [expr {$x_b - $x_a}] nm apart, less than $pitch nm"
        }
    }
}

proc ::mos::sky130::netlist_entry {rules name type w l fingers nets} {
    return [dict create name $name model [dict get $rules device $type model] \
        w $w l $l fingers $fingers nets $nets]
}

proc ::mos::sky130::plan {params} {
    variable keys
    variable roles
    set rules [rules]
    check_keys mos $params $keys
    check_names mos name [dict get $params name] 1
    check_type $rules [dict get $params type]
    check_fingers [dict get $params fingers]
    check_names mos nets [dict get $params nets] [llength $roles]
    set w [length [dict get $params w] "finger width" [dict get $rules wmin]]
    set l [length [dict get $params l] "gate length" [dict get $rules lmin]]
    set type [dict get $params type]
    set fingers [dict get $params fingers]
    set nets [dict get $params nets]

    set part [device $rules $type $w $l $fingers $nets]
    set vertical [vertical $rules [list $type $w]]
    set bridges [body_bridge $rules $part $vertical]
    set devices [list [netlist_entry $rules [dict get $params name] $type $w $l $fingers $nets]]
    return [leaf $rules [list $part] $vertical $bridges $devices]
}

# A body on the source net joins the body stub to the source strap.
proc ::mos::sky130::body_bridge {rules part vertical} {
    set nets [dict get $part nets]
    if {[dict get $nets b] ne [dict get $nets s]} {
        return {}
    }
    set half [expr {[dict get $rules stripe] / 2}]
    set a [absolute $part [expr {[dict get $part body_x] - $half}]]
    set b [absolute $part [expr {[lindex [dict get $part regions] 0 1] + $half}]]
    return [list [list metal1 [expr {min($a, $b)}] [dict get $vertical low_y0] \
        [expr {max($a, $b)}] [dict get $vertical low_y1]]]
}

# PAIRS

# An nfet with a pfet mirrored on its right, one finger each: gates and
# bodies outside, the drains facing each other across the wells' halos.
proc ::mos::sky130::pair {rules params nets_n nets_p} {
    set wn [length [dict get $params wn] "nfet width" [dict get $rules wmin]]
    set wp [length [dict get $params wp] "pfet width" [dict get $rules wmin]]
    set ln [length [dict get $params ln] "nfet gate length" [dict get $rules lmin]]
    set lp [length [dict get $params lp] "pfet gate length" [dict get $rules lmin]]
    set n [device $rules nfet $wn $ln 1 $nets_n]
    set p [device $rules pfet $wp $lp 1 $nets_p]
    dict set p x [dict get $n width]
    dict set p mirror 1
    lassign [dict get $params names] name_n name_p
    set devices [list [netlist_entry $rules $name_n nfet $wn $ln 1 $nets_n] \
        [netlist_entry $rules $name_p pfet $wp $lp 1 $nets_p]]
    return [list [list $n $p] [vertical $rules [list nfet $wn pfet $wp]] $devices]
}

# Metal1 at the source or drain strap level from the first region of that
# role in one device to the first in the other.
proc ::mos::sky130::bridge {rules parts role vertical} {
    set level [expr {$role eq "s" ? "low" : "high"}]
    set xs {}
    foreach part $parts {
        set index [lsearch -index 0 [dict get $part regions] $role]
        lappend xs [absolute $part [lindex [dict get $part regions] $index 1]]
    }
    set half [expr {[dict get $rules stripe] / 2}]
    set xs [lsort -integer $xs]
    return [list metal1 [expr {[lindex $xs 0] - $half}] [dict get $vertical ${level}_y0] \
        [expr {[lindex $xs end] + $half}] [dict get $vertical ${level}_y1]]
}

# SHAPES

# Every rectangle of the leaf as {layer x0 y0 x1 y1} in its own frame, in
# the order Magic must paint them: contacts after the layers they sit on.
proc ::mos::sky130::shapes {plan} {
    set rules [rules]
    set vertical [dict get $plan vertical]
    set shapes {}
    foreach part [dict get $plan parts] {
        set local [concat [well $rules $part $vertical] [active $rules $part $vertical] \
            [bar $rules $part $vertical] [tap $rules $part $vertical] \
            [stripes $rules $part $vertical] [risers $rules $part $vertical] \
            [straps $rules $part $vertical]]
        foreach shape $local {
            lassign $shape layer x0 y0 x1 y1
            set a [absolute $part $x0]
            set b [absolute $part $x1]
            lappend shapes [list $layer [expr {min($a, $b)}] $y0 [expr {max($a, $b)}] $y1]
        }
    }
    return [concat $shapes [dict get $plan bridges]]
}

proc ::mos::sky130::well {rules part vertical} {
    set layer [dict get $rules device [dict get $part type] well]
    if {$layer eq ""} {
        return {}
    }
    set around [dict get $rules well_around]
    set top [expr {[dict get $vertical diff_y] + [dict get $part w] + $around}]
    return [list [list $layer [expr {[dict get $part inset] - $around}] \
        [expr {[dict get $vertical tap_y] - $around}] \
        [expr {[dict get $part diff_x1] + $around}] $top]]
}

# Diffusion, poly fingers down into the gate bar, and the region contacts.
proc ::mos::sky130::active {rules part vertical} {
    set device [dict get $rules device [dict get $part type]]
    set diff_y [dict get $vertical diff_y]
    set top [expr {$diff_y + [dict get $part w]}]
    set shapes [list [list [dict get $device diff] [dict get $part diff_x0] $diff_y \
        [dict get $part diff_x1] $top]]
    foreach x [dict get $part gates] {
        lappend shapes [list poly $x [dict get $vertical bar_y] \
            [expr {$x + [dict get $part l]}] [expr {$top + [dict get $rules gate_ext]}]]
    }
    set half [expr {[dict get $rules contact] / 2}]
    set end [dict get $rules contact_end]
    set li_ext [dict get $rules li_ext]
    foreach region [dict get $part regions] {
        set x [lindex $region 1]
        set x0 [expr {$x - $half}]
        set x1 [expr {$x + $half}]
        lappend shapes [list [dict get $device diff_contact] $x0 [expr {$diff_y + $end}] $x1 [expr {$top - $end}]]
        lappend shapes [list locali $x0 [expr {$diff_y + $end - $li_ext}] $x1 [expr {$top - $end + $li_ext}]]
        lappend shapes [list viali $x0 [expr {$diff_y + $end}] $x1 [expr {$top - $end}]]
    }
    return $shapes
}

# Gate bar under the fingers, contacted along its length, and the mcon
# under the gate stub at its outer end.
proc ::mos::sky130::bar {rules part vertical} {
    set y0 [dict get $vertical bar_y]
    set y1 [expr {$y0 + [dict get $rules bar]}]
    set inset [dict get $rules bar_contact_inset]
    set c0 [expr {$y0 + $inset}]
    set c1 [expr {$c0 + [dict get $rules contact]}]
    set half [expr {[dict get $rules contact] / 2}]
    set gate_x [dict get $part gate_x]
    set left [expr {$gate_x - $half - $inset}]
    set right [expr {[lindex [dict get $part gates] end] + [dict get $part l]}]
    return [list [list poly $left $y0 $right $y1] \
        [list pc [expr {$left + $inset}] $c0 [expr {$right - $inset}] $c1] \
        [list locali $left $c0 $right $c1] \
        [list viali [expr {$gate_x - $half}] $c0 [expr {$gate_x + $half}] $c1]]
}

proc ::mos::sky130::tap {rules part vertical} {
    set device [dict get $rules device [dict get $part type]]
    set y [dict get $vertical tap_y]
    set left [dict get $part inset]
    set right [dict get $part diff_x1]
    set inset [dict get $rules tap_contact_inset]
    set c0 [expr {$y + $inset}]
    set c1 [expr {$c0 + [dict get $rules contact]}]
    set li [expr {$inset - [dict get $rules li_ext]}]
    set m1 [expr {$inset - [dict get $rules m1_around_mcon]}]
    return [list [list [dict get $device tap] $left $y $right [expr {$y + [dict get $rules tap]}]] \
        [list [dict get $device tap_contact] [expr {$left + $inset}] $c0 [expr {$right - $inset}] $c1] \
        [list locali [expr {$left + $li}] $c0 [expr {$right - $li}] $c1] \
        [list viali [expr {$left + $inset}] $c0 [expr {$right - $inset}] $c1] \
        [list metal1 [expr {$left + $m1}] [expr {$c0 - $m1}] [expr {$right - $m1}] [expr {$c1 + $m1}]]]
}

# METAL1

# Source stripes run down to the source strap, drain stripes up to the
# drain strap; the first source and the first drain go on up as stubs.
proc ::mos::sky130::stripes {rules part vertical} {
    set half [expr {[dict get $rules stripe] / 2}]
    set height [dict get $vertical height]
    set diff_y [dict get $vertical diff_y]
    set inner [expr {[dict get $rules contact_end] - [dict get $rules m1_end]}]
    set top [expr {$diff_y + [dict get $part w] - $inner}]
    set shapes {}
    set index 0
    foreach region [dict get $part regions] {
        lassign $region role x
        if {$role eq "s"} {
            set y0 [dict get $vertical low_y0]
            set y1 [expr {$index == 0 ? $height : $top}]
        } else {
            set y0 [expr {$diff_y + $inner}]
            set y1 [expr {$index == 1 ? $height : [dict get $vertical high_y1]}]
        }
        lappend shapes [list metal1 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1]
        incr index
    }
    return $shapes
}

# Gate stub from the mcon on the bar, body stub from the tap's metal1.
proc ::mos::sky130::risers {rules part vertical} {
    set half [expr {[dict get $rules stripe] / 2}]
    set height [dict get $vertical height]
    set gate_x [dict get $part gate_x]
    set body_x [dict get $part body_x]
    set gate_y [expr {[dict get $vertical bar_y] + [dict get $rules bar_contact_inset] - [dict get $rules m1_end]}]
    set body_y [expr {[dict get $vertical tap_y] + [dict get $rules tap_contact_inset] - [dict get $rules m1_around_mcon]}]
    return [list [list metal1 [expr {$gate_x - $half}] $gate_y [expr {$gate_x + $half}] $height] \
        [list metal1 [expr {$body_x - $half}] $body_y [expr {$body_x + $half}] $height]]
}

proc ::mos::sky130::straps {rules part vertical} {
    set half [expr {[dict get $rules stripe] / 2}]
    set shapes {}
    foreach role {s d} y0 {low_y0 high_y0} y1 {low_y1 high_y1} {
        set xs {}
        foreach region [dict get $part regions] {
            if {[lindex $region 0] eq $role} {
                lappend xs [lindex $region 1]
            }
        }
        lappend shapes [list metal1 [expr {[lindex $xs 0] - $half}] [dict get $vertical $y0] \
            [expr {[lindex $xs end] + $half}] [dict get $vertical $y1]]
    }
    return $shapes
}

# DRAWING

# Paints into the current edit cell, which ::paint::sky130::start opened;
# no labels and no ports.
proc ::mos::sky130::paint_plan {plan x y} {
    if {![string is integer -strict $x] || ![string is integer -strict $y] || $x % 5 || $y % 5} {
        error "leaf origin ($x, $y) is not on the 5 nm grid in nm"
    }
    foreach shape [shapes $plan] {
        lassign $shape layer x0 y0 x1 y1
        ::paint::sky130::rect $layer [expr {$x + $x0}] [expr {$y + $y0}] \
            [expr {$x + $x1}] [expr {$y + $y1}]
    }
    return $plan
}

proc ::mos::sky130::draw {params x y} {
    return [paint_plan [plan $params] $x $y]
}
