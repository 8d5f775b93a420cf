package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] mos.tcl]

namespace eval ::tgate::sky130 {
    variable keys {names wn wp ln lp nets}
    variable roles {a b gn gp vdd vss}
}

# Sources on a and drains on b, joined across by the two straps.
proc ::tgate::sky130::plan {params} {
    variable keys
    variable roles
    set rules [::mos::sky130::rules]
    ::mos::sky130::check_keys tgate $params $keys
    ::mos::sky130::check_names tgate names [dict get $params names] 2
    ::mos::sky130::check_names tgate nets [dict get $params nets] [llength $roles]
    lassign [dict get $params nets] a b gn gp vdd vss

    lassign [::mos::sky130::pair $rules $params [list $b $gn $a $vss] [list $b $gp $a $vdd]] \
        parts vertical devices
    set bridges [list [::mos::sky130::bridge $rules $parts s $vertical] \
        [::mos::sky130::bridge $rules $parts d $vertical]]
    return [::mos::sky130::leaf $rules $parts $vertical $bridges $devices]
}

proc ::tgate::sky130::draw {params x y} {
    return [::mos::sky130::paint_plan [plan $params] $x $y]
}
