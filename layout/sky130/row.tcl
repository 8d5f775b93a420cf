source [file join [file dirname [file dirname [file normalize [info script]]]] row_plan.tcl]

namespace eval ::row::sky130 {}

# Magic's internal unit on sky130A is 5 nm.
proc ::row::sky130::rect {layer x0 y0 x1 y1} {
    box values [expr {$x0 / 5}] [expr {$y0 / 5}] [expr {$x1 / 5}] [expr {$y1 / 5}]
    paint $layer
}

proc ::row::sky130::draw {cell params} {
    set plan [::row::plan sky130 $params]
    set rules [dict get $plan rules]
    set device [dict get $rules device [dict get $params type]]

    load $cell -silent
    set saved_units [units]
    units internal
    set saved_snap [snap]
    snap internal
    box values 0 0 0 0
    select top cell
    erase *

    set left [dict get $plan x0]
    set right [expr {$left + [dict get $plan length]}]
    set diff_y [dict get $plan diff_y]
    set top [expr {$diff_y + [dict get $plan wf]}]
    foreach island [dict get $plan islands] {
        rect [dict get $device diff] [dict get $island x0] $diff_y [dict get $island x1] $top
    }

    fingers $plan $params
    regions $plan $device [dict get $params body]
    bars $plan
    tap $plan $device [dict get $params body]
    buses $plan

    if {[dict get $device well] ne ""} {
        set around [dict get $rules well_around]
        rect [dict get $device well] [expr {$left - $around}] \
            [expr {[dict get $plan tap_y] - $around}] [expr {$right + $around}] \
            [expr {[dict get $plan top_bar] + [dict get $rules bar] + $around}]
    }

    box values 0 0 [expr {[dict get $plan strip] / 5}] [expr {[dict get $plan height] / 5}]
    property FIXED_BBOX [box values]
    snap $saved_snap
    units {*}$saved_units
    return $plan
}

# POLY FINGERS

proc ::row::sky130::fingers {plan params} {
    set rules [dict get $plan rules]
    set l [dict get $plan l]
    set ext [dict get $rules gate_ext]
    set diff_y [dict get $plan diff_y]
    set top [expr {$diff_y + [dict get $plan wf]}]
    set top_gate [lindex [dict get $plan gates] 0]
    foreach finger [dict get $plan fingers] {
        lassign $finger owner x
        set y0 [expr {$diff_y - $ext}]
        set y1 [expr {$top + $ext}]
        if {$owner eq "dummy"} {
            set y0 [dict get $plan bottom_bar]
        } elseif {[dict get $params devices $owner gate] eq $top_gate} {
            set y1 [expr {[dict get $plan top_bar] + [dict get $rules bar]}]
        } else {
            set y0 [dict get $plan bottom_bar]
        }
        rect poly $x $y0 [expr {$x + $l}] $y1
    }
}

# SOURCE AND DRAIN STRIPES

# Every region gets a contact stripe, li, mcon and a metal1 stripe, and a
# via1 onto the bus of its net. The outer regions of an island on the body
# run down to the tap; those of other islands reach only the dummy bars.
proc ::row::sky130::regions {plan device body} {
    set rules [dict get $plan rules]
    set sd [dict get $rules sd]
    set contact [dict get $rules contact]
    set end [dict get $rules contact_end]
    set li_ext [dict get $rules li_ext]
    set m1_ext [dict get $rules m1_around_mcon]
    set stripe [dict get $rules stripe]
    set via [dict get $rules via]
    set bus [dict get $rules bus]
    set diff_y [dict get $plan diff_y]
    set top [expr {$diff_y + [dict get $plan wf]}]
    set tap_mid [expr {[dict get $plan tap_y] + [dict get $rules tap] / 2}]
    set bar_contact [expr {[dict get $plan bottom_bar] + [dict get $rules bar_contact_inset]}]
    set outer {}
    foreach island [dict get $plan islands] {
        foreach index [dict get $island outer] {
            dict set outer $index [expr {[dict get $island source] eq $body}]
        }
    }

    set index 0
    foreach region [dict get $plan regions] {
        lassign $region net x
        set c0 [expr {$x + ($sd - $contact) / 2}]
        set c1 [expr {$c0 + $contact}]
        set mid [expr {($c0 + $c1) / 2}]
        set y0 [expr {$diff_y + $end}]
        set y1 [expr {$top - $end}]
        set li0 [expr {$y0 - $li_ext}]
        set m0 [expr {$y0 - $m1_ext}]
        if {[dict exists $outer $index]} {
            set li0 $bar_contact
            if {[dict get $outer $index]} {
                set li0 $tap_mid
                set m0 $tap_mid
            }
        }
        rect [dict get $device diff_contact] $c0 $y0 $c1 $y1
        rect locali $c0 $li0 $c1 [expr {$y1 + $li_ext}]
        rect viali $c0 $y0 $c1 $y1
        rect metal1 [expr {$mid - $stripe / 2}] $m0 [expr {$mid + $stripe / 2}] [expr {$y1 + $m1_ext}]
        foreach entry [dict get $plan buses] {
            lassign $entry bus_net bus_y
            if {$bus_net eq $net} {
                set vy [expr {$bus_y + ($bus - $via) / 2}]
                rect via1 [expr {$mid - $via / 2}] $vy [expr {$mid + $via / 2}] [expr {$vy + $via}]
            }
        }
        incr index
    }
}

# GATE BARS

# A bar is poly, contact, li, mcon, metal1, via1 and metal2 over the span of
# its fingers. Every dummy gets a poly bar of its own whose li runs to the
# outer source stripe of its island.
proc ::row::sky130::bars {plan} {
    set rules [dict get $plan rules]
    set bar [dict get $rules bar]
    set inset [dict get $rules bar_contact_inset]
    set contact [dict get $rules contact]
    set via [dict get $rules via]
    set bus [dict get $rules bus]

    foreach entry [dict get $plan bars] {
        lassign $entry net y
        lassign [dict get $plan spans $net] x0 x1
        set c0 [expr {$y + $inset}]
        set c1 [expr {$c0 + $contact}]
        set m0 [expr {$y + ($bar - $bus) / 2}]
        rect poly $x0 $y $x1 [expr {$y + $bar}]
        rect pc [expr {$x0 + $inset}] $c0 [expr {$x1 - $inset}] $c1
        rect locali $x0 $c0 $x1 $c1
        rect viali [expr {$x0 + $inset}] $c0 [expr {$x1 - $inset}] $c1
        rect metal1 $x0 $m0 $x1 [expr {$m0 + $bus}]
        set v0 [expr {$y + ($bar - $via) / 2}]
        rect via1 [expr {$x0 + $inset}] $v0 [expr {$x1 - $inset}] [expr {$v0 + $via}]
        rect metal2 $x0 $m0 $x1 [expr {$m0 + $bus}]
        label_port $net $x0 $m0 $x1 [expr {$m0 + $bus}]
        if {$net in [dict get $plan straps]} {
            set bus_y [lindex [lsearch -inline -index 0 -exact [dict get $plan buses] $net] 1]
            rect metal2 $x0 [::tcl::mathfunc::min $m0 $bus_y] [expr {$x0 + $bus}] \
                [::tcl::mathfunc::max [expr {$m0 + $bus}] [expr {$bus_y + $bus}]]
        }
    }

    set regions [dict get $plan regions]
    set y [dict get $plan bottom_bar]
    set c0 [expr {$y + $inset}]
    set c1 [expr {$c0 + $contact}]
    set l [dict get $plan l]
    foreach island [dict get $plan islands] {
        foreach x0 [dict get $island dummies] outer [dict get $island outer] {
            set x1 [expr {$x0 + $l}]
            set ox [lindex $regions $outer 1]
            set o0 [expr {$ox + ([dict get $rules sd] - $contact) / 2}]
            rect poly $x0 $y $x1 [expr {$y + $bar}]
            rect pc [expr {$x0 + $inset}] $c0 [expr {$x1 - $inset}] $c1
            rect locali [::tcl::mathfunc::min $x0 $o0] $c0 [::tcl::mathfunc::max $x1 [expr {$o0 + $contact}]] $c1
        }
    }
}

# TAP

proc ::row::sky130::tap {plan device body} {
    set rules [dict get $plan rules]
    set inset [dict get $rules tap_contact_inset]
    set contact [dict get $rules contact]
    set m1_ext [dict get $rules m1_around_mcon]
    set left [dict get $plan x0]
    set right [expr {$left + [dict get $plan length]}]
    set y [dict get $plan tap_y]
    set c0 [expr {$y + $inset}]
    set c1 [expr {$c0 + $contact}]
    rect [dict get $device tap] $left $y $right [expr {$y + [dict get $rules tap]}]
    rect [dict get $device tap_contact] [expr {$left + $inset}] $c0 [expr {$right - $inset}] $c1
    rect locali [expr {$left + $inset - [dict get $rules li_ext]}] $c0 \
        [expr {$right - $inset + [dict get $rules li_ext]}] $c1
    rect viali [expr {$left + $inset}] $c0 [expr {$right - $inset}] $c1
    set m0 [expr {$c0 - $m1_ext}]
    set m1 [expr {$c1 + $m1_ext}]
    rect metal1 [expr {$left + $inset - $m1_ext}] $m0 [expr {$right - $inset + $m1_ext}] $m1
    if {[dict get $plan body_port]} {
        label_port $body [expr {$left + $inset}] $m0 [expr {$right - $inset}] $m1 metal1
    }
}

# BUSES AND PORTS

proc ::row::sky130::buses {plan} {
    set bus [dict get $plan rules bus]
    set left [dict get $plan x0]
    set right [expr {$left + [dict get $plan length]}]
    foreach entry [dict get $plan buses] {
        lassign $entry net y
        rect metal2 $left $y $right [expr {$y + $bus}]
        label_port $net $left $y $right [expr {$y + $bus}]
    }
}

proc ::row::sky130::label_port {net x0 y0 x1 y1 {layer metal2}} {
    box values [expr {$x0 / 5}] [expr {$y0 / 5}] [expr {$x1 / 5}] [expr {$y1 / 5}]
    label $net c $layer
    port make
}
