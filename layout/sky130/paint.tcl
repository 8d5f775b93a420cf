namespace eval ::paint::sky130 {}

# Magic's internal unit on sky130A is 5 nm; every length here is in nm.
proc ::paint::sky130::rect {layer x0 y0 x1 y1} {
    box values [expr {$x0 / 5}] [expr {$y0 / 5}] [expr {$x1 / 5}] [expr {$y1 / 5}]
    paint $layer
}

proc ::paint::sky130::port {net layer x0 y0 x1 y1} {
    box values [expr {$x0 / 5}] [expr {$y0 / 5}] [expr {$x1 / 5}] [expr {$y1 / 5}]
    label $net c $layer
    # Inside this namespace "port" is this proc, and Magic refuses ::port.
    uplevel #0 {port make}
}

# Opens an empty cell for drawing in nm and returns what finish restores.
proc ::paint::sky130::start {cell} {
    load $cell -silent
    set saved [list [units] [snap]]
    units internal
    snap internal
    box values 0 0 0 0
    select top cell
    erase *
    return $saved
}

proc ::paint::sky130::finish {saved width height} {
    box values 0 0 [expr {$width / 5}] [expr {$height / 5}]
    property FIXED_BBOX [box values]
    lassign $saved units snap
    snap $snap
    units {*}$units
}
