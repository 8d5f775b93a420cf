# Writes a square-law gm/ID table for the bias-core test: no body effect, no
# channel-length modulation, and a small exponential tail below VTH so that
# ID/W rises everywhere. Sourced by tests/size.test, which writes the table
# into its own build folder.
namespace eval ::squarelaw {
    variable k 2e-5           ;# A/V^2 per um of width over its L
    variable vth 0.7
    variable floor 1e-12      ;# A/um at VTH, the joint of the two laws
}

proc ::squarelaw::id_w {vgs} {
    variable k
    variable vth
    variable floor
    set over [expr {$vgs - $vth}]
    if {$over <= 0} {
        return [expr {$floor * exp($over / 0.05)}]
    }
    return [expr {$floor + $k / 2.0 * $over * $over}]
}

proc ::squarelaw::write {path} {
    variable vth
    set out [open $path w]
    puts $out "# square-law table written by tests/cases/square_law.tcl"
    puts $out "# meta kit nokit device any corner tt temp 27 vdd 3.3 width 2e-6"
    puts $out $::bowstrip::table::header
    foreach vds {0.1 1.0 2.0 3.6} {
        foreach vsb {0 0.6 1.2} {
            for {set i 0} {$i <= 96} {incr i} {
                set vgs [format %.3f [expr {$i * 0.025}]]
                set id [id_w $vgs]
                set gm [expr {$vgs > $vth ? 2.0 / ($vgs - $vth) : 20.0}]
                puts $out [join [list 1e-06 $vgs $vds $vsb $id $gm 0.01 0.5 1e-15 7e-16 2e-16 5e-16 \
                    $vth 0.1 1e-26 1e-27 0] " "]
            }
        }
    }
    close $out
}
