# Scans the look-up of both kits against fresh runs of three fingers at the
# midpoint in log L of every step of the swept lengths, and prints the
# largest error of ID/W, gm/ID and gds/ID for each device and corner.
set top [file dirname [file dirname [file normalize [info script]]]]
set auto_path [linsert $auto_path 0 [file join $top lib]]
package require bowstrip::check

namespace eval ::lookup_scan {
    variable top $::top
    variable gates {sky130 {nfet {0.75 1.0} pfet {0.93 1.2}} sg13g2 {nfet {0.5 0.75} pfet {0.6 0.85}}}
    variable corners {slow_hot fast_cold}
    variable quantities {id_w gm_id gds_id}
}

proc ::lookup_scan::points {kit type} {
    variable gates
    set lengths [bowstrip::sweep::lengths [dict get $kit devices $type]]
    set points {}
    foreach low [lrange $lengths 0 end-1] high [lrange $lengths 1 end] {
        set l [format %.4g [expr {sqrt($low * $high)}]]
        foreach vsb {0.15 0.45} {
            foreach vgs [dict get $gates [dict get $kit name] $type] {
                lappend points [list l $l vgs $vgs vds 1.3 vsb $vsb]
            }
        }
    }
    return $points
}

proc ::lookup_scan::scan {name} {
    variable top
    variable corners
    variable quantities
    set kit [bowstrip::kit::load $name]
    set build [file join $top build]
    foreach type [dict keys [dict get $kit devices]] {
        set points [points $kit $type]
        set jobs {}
        foreach corner $corners {
            dict set jobs $corner [list [file join $build $name scan ${type}_$corner] \
                [bowstrip::check::table_deck $kit $corner $type $points]]
        }
        bowstrip::bench::run_all $kit $jobs [llength $corners]
        foreach corner $corners {
            set fresh [bowstrip::check::simulated_points $kit $type [lindex [dict get $jobs $corner] 0] $points]
            set table [bowstrip::table::load [file join $build $name tables ${type}_$corner.tbl]]
            set worst [dict create {*}[concat {*}[lmap quantity $quantities {list $quantity {0 -}}]]]
            foreach point $points simulated $fresh {
                dict with point {}
                foreach quantity $quantities {
                    set value [bowstrip::table::lookup $table $quantity -l $l -vds $vds -vsb $vsb -vgs $vgs]
                    set error [expr {100 * ($value / [dict get $simulated $quantity] - 1)}]
                    if {abs($error) > abs([lindex [dict get $worst $quantity] 0])} {
                        dict set worst $quantity [list $error [format "L = %s m, VSB = %s V, VGS = %s V, gm/ID = %.1f" \
                            $l $vsb $vgs [dict get $simulated gm_id]]]
                    }
                }
            }
            dict for {quantity entry} $worst {
                lassign $entry error where
                puts [format "scan: %s %s %s: %s %+.1f %% at %s" $name $type $corner $quantity $error $where]
            }
        }
    }
}

foreach name {sky130 sg13g2} {
    ::lookup_scan::scan $name
}
