# Run inside Magic: draws the row cells named in a sizes file and writes their GDS.
namespace eval ::layout {
    variable root [file dirname [file normalize [info script]]]
}

proc ::layout::build {kit sizes out args} {
    variable root
    set file [file join $root $kit row.tcl]
    if {![regexp {^[a-z0-9_]+$} $kit] || ![file isfile $file]} {
        error "unknown kit '$kit': layout/$kit/row.tcl does not exist"
    }
    if {[llength $args] == 0} {
        error "no row cell named to draw"
    }
    source $file
    set rows [::row::read_rows $kit $sizes $args]

    file mkdir $out
    dict for {cell params} $rows {
        if {[dict exists $params kind] && [dict get $params kind] eq "composed"} {
            set composer [file join $root $kit compose.tcl]
            if {![file isfile $composer]} {
                error "kit '$kit' has no composer: layout/$kit/compose.tcl does not exist"
            }
            source $composer
            ::compose::${kit}::draw $cell $params
        } else {
            ::row::${kit}::draw $cell $params
        }
        gds write [file join $out $cell.gds]
        puts "layout: $cell written to [file join $out $cell.gds]"
    }
}

# Magic goes on after a Tcl error and exits 0, so the error is caught here.
proc ::layout::main {kit sizes out args} {
    if {[catch {build $kit $sizes $out {*}$args} message]} {
        puts stderr "layout: $message"
        exit 1
    }
    quit -noprompt
}
