package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] mos.tcl]

namespace eval ::inverter::sky130 {
    variable keys {names wn wp ln lp nets}
    variable roles {in out vdd vss}
}

# Drains joined on the drain strap, gates by li from bar to bar, and each
# body tied to its source.
proc ::inverter::sky130::plan {params} {
    variable keys
    variable roles
    set rules [::mos::sky130::rules]
    ::mos::sky130::check_keys inverter $params $keys
    ::mos::sky130::check_names inverter names [dict get $params names] 2
    ::mos::sky130::check_names inverter nets [dict get $params nets] [llength $roles]
    lassign [dict get $params nets] in out vdd vss

    lassign [::mos::sky130::pair $rules $params [list $out $in $vss $vss] [list $out $in $vdd $vdd]] \
        parts vertical devices
    set bridges [list [::mos::sky130::bridge $rules $parts d $vertical] \
        [gate_bridge $rules $parts $vertical]]
    foreach part $parts {
        lappend bridges {*}[::mos::sky130::body_bridge $rules $part $vertical]
    }
    return [::mos::sky130::leaf $rules $parts $vertical $bridges $devices]
}

# li along the contact row of the gate bars, from one bar's inner end to the other's.
proc ::inverter::sky130::gate_bridge {rules parts vertical} {
    set xs {}
    foreach part $parts {
        lappend xs [::mos::sky130::absolute $part \
            [expr {[lindex [dict get $part gates] end] + [dict get $part l]}]]
    }
    set y0 [expr {[dict get $vertical bar_y] + [dict get $rules bar_contact_inset]}]
    set xs [lsort -integer $xs]
    return [list locali [lindex $xs 0] $y0 [lindex $xs end] [expr {$y0 + [dict get $rules contact]}]]
}

proc ::inverter::sky130::draw {params x y} {
    return [::mos::sky130::paint_plan [plan $params] $x $y]
}
