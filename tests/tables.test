package require tcltest 2.5
namespace import ::tcltest::*

set top [file dirname [file dirname [file normalize [info script]]]]

source [file join $top benches table_check.tcl]

# TABLES BUILT
# 97 VGS, 14 VDS and 7 VSB values at 12 lengths on SKY130 and 9 on SG13G2.

foreach kit {sky130 sg13g2} {
    test tables-1.$kit "every table of $kit at every corner, on the whole grid" {
        set found {}
        foreach device {nfet pfet} {
            foreach corner {tt slow_hot fast_cold} {
                set path [file join $tabletest::build $kit tables ${device}_$corner.tbl]
                set axes [bowstrip::table::axes [bowstrip::table::load $path]]
                lappend found [expr {[llength [dict get $axes l]] * [llength [dict get $axes vgs]] \
                    * [llength [dict get $axes vds]] * [llength [dict get $axes vsb]]}]
            }
        }
        set found
    } [lrepeat 6 [dict get {sky130 114072 sg13g2 85554} $kit]]
}

# AGAINST A SECOND SIMULATION

foreach kit {sky130 sg13g2} {
    test tables-2.$kit "$kit tables against a second simulation at four points" -body {
        set ::comparison($kit) [tabletest::compare $kit]
        list [tabletest::outside $::comparison($kit) {id_w gm_id} 0.02] \
            [tabletest::outside $::comparison($kit) {gds_id gmb_id cgg cgs cgd cdd sth sfl} 0.05]
    } -result {{} {}}
}

# A table with gm and gds swapped, or a width off by 2, must be outside the bounds.
test tables-2.3 {the comparison sees a factor of 2 and swapped gm and gds} -body {
    set entries [dict get $::comparison(sky130) n1]
    lassign [dict get $entries id_w] table second
    lassign [dict get $entries gm_id] gm_table gm_second
    lassign [dict get $entries gds_id] gds_table
    list [expr {abs(2 * $table - $second) > 0.02 * $second}] [expr {abs($gds_table - $gm_second) > 0.02 * $gm_second}]
} -result {1 1}

# BY HAND

foreach kit {sky130 sg13g2} {
    foreach device {nfet pfet} {
        test tables-3.$kit.$device "$kit $device at L = 4 um against the square law" -body {
            lassign [tabletest::square_law $kit $device] overdrive ratio saturation
            list [expr {$overdrive > 0.3 && $overdrive < 0.8}] [expr {abs($ratio - 1) < 0.3}] \
                [expr {$saturation > 0.55 && $saturation < 1.05}]
        } -result {1 1 1}
    }
}

# FLAGGED POINTS

# A single device at a flagged point of the SKY130 nfet at fast_cold, and one
# at a point the table does not flag, in a noise run of their own.
test tables-4.1 {a flagged point has a negative generator in a noise run of its own} -body {
    set kit [bowstrip::kit::load sky130]
    set dir [file join $tabletest::build test tables flagged]
    file delete -force $dir
    file mkdir $dir
    set environment [bowstrip::kit::prepare_run $kit $dir]
    set out [open [file join $dir flagged.spice] w]
    puts $out "flagged points of the sky130 nfet at fast_cold"
    puts $out [bowstrip::kit::model_lines $kit fast_cold]
    puts $out ".temp -40"
    foreach {name vgs} {on 2.2 off 1.5} {
        puts $out "vg$name g$name 0 dc $vgs ac 1"
        puts $out "vd$name d$name 0 dc 0.1"
        puts $out "x$name d$name g$name 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58"
    }
    puts $out "hsense sense 0 poly(2) vdon vdoff 0 1 1"
    puts $out ".control\nset sqrnoise\nnoise v(sense) vgon dec 1 1e5 1e5 1\nprint all\n.endc\n.end"
    close $out
    bowstrip::kit::ngspice $dir flagged.spice $environment
    set negative {on 0 off 0}
    set in [open [file join $dir run.log]]
    foreach line [split [read $in] \n] {
        if {[regexp {^onoise\.m\.x(on|off)\.\S+\.\S+ = (\S+)$} [string trim $line] -> name value] && $value < 0} {
            dict set negative $name 1
        }
    }
    close $in
    set table [bowstrip::table::load [file join $tabletest::build sky130 tables nfet_fast_cold.tbl]]
    set request {-l 5e-7 -vds 0.1 -vsb 0}
    list $negative [catch {bowstrip::table::lookup $table sth {*}$request -vgs 2.2}] \
        [catch {bowstrip::table::lookup $table sth {*}$request -vgs 1.5}]
} -result {{on 1 off 0} 1 0}

# OFF THE GRID
# Three fingers at bias points between swept L and VSB against a fresh .op
# of their own: ID/W, gm/ID and gds/ID within 5 %. SKY130 at VSG = 0.93 V
# and SG13G2 at 0.75 V, VSD = 1.3 V: one point on the grid, one off in VBS,
# one off in L, one off in both; one point in weak inversion off in both
# at fast_cold on each kit.

package require bowstrip::check

namespace eval offgrid {
    variable runs {}
    variable cases {
        sky130 {
            pfet {{slow_hot fast_cold} {
                {l 7.5e-7 vgs 0.93 vds 1.3 vsb 0} {l 7.5e-7 vgs 0.93 vds 1.3 vsb 0.2}
                {l 7e-7 vgs 0.93 vds 1.3 vsb 0} {l 7e-7 vgs 0.93 vds 1.3 vsb 0.2}
            }}
            nfet {fast_cold {{l 1.4e-6 vgs 0.8 vds 1.3 vsb 0.45}}}
        }
        sg13g2 {
            pfet {{slow_hot fast_cold} {
                {l 7.5e-7 vgs 0.75 vds 1.3 vsb 0} {l 7.5e-7 vgs 0.75 vds 1.3 vsb 0.2}
                {l 7e-7 vgs 0.75 vds 1.3 vsb 0} {l 7e-7 vgs 0.75 vds 1.3 vsb 0.2}
            }}
            nfet {fast_cold {{l 8.5e-7 vgs 0.55 vds 1.3 vsb 0.45}}}
        }
    }
}

# Every deck of a kit at once, run the first time a test asks.
proc offgrid::simulated {kit} {
    variable runs
    variable cases
    if {![dict exists $runs $kit]} {
        set descriptor [bowstrip::kit::load $kit]
        set jobs {}
        dict for {type entry} [dict get $cases $kit] {
            lassign $entry corners points
            foreach corner $corners {
                dict set jobs ${type}_$corner [list [file join $tabletest::build test offgrid $kit ${type}_$corner] \
                    [bowstrip::check::table_deck $descriptor $corner $type $points]]
            }
        }
        bowstrip::bench::run_all $descriptor $jobs 4
        dict for {name job} $jobs {
            lassign [split $name _] type
            dict set runs $kit $name [bowstrip::check::simulated_points $descriptor $type [lindex $job 0] \
                [lindex [dict get $cases $kit $type] 1]]
        }
    }
    dict get $runs $kit
}

# Points further than 5 % off, as quantity L VSB table fresh.
proc offgrid::outside {kit type corner points simulated} {
    set table [bowstrip::table::load [file join $tabletest::build $kit tables ${type}_$corner.tbl]]
    set found {}
    foreach point $points fresh $simulated {
        dict with point {}
        foreach quantity {id_w gm_id gds_id} {
            set value [bowstrip::table::lookup $table $quantity -l $l -vds $vds -vsb $vsb -vgs $vgs]
            set second [dict get $fresh $quantity]
            if {abs($value - $second) > 0.05 * abs($second)} {
                lappend found [list $quantity $l $vsb [format %.4g $value] [format %.4g $second]]
            }
        }
    }
    return $found
}

foreach kit {sky130 sg13g2} {
    foreach type {pfet nfet} {
        lassign [dict get $offgrid::cases $kit $type] corners points
        foreach corner $corners {
            test tables-5.$kit.$type.$corner "$kit $type at $corner between swept L and VSB" -body {
                set simulated [dict get [offgrid::simulated $kit] ${type}_$corner]
                offgrid::outside $kit $type $corner $points $simulated
            } -result {}
        }
    }
    test tables-5.$kit.weak "the point of $kit in weak inversion has gm/ID above 20" {
        expr {[dict get [lindex [dict get [offgrid::simulated $kit] nfet_fast_cold] 0] gm_id] > 20}
    } 1
}

# Between 2 and 3 um the SKY130 pfet bin's impact-ionisation current, which
# the ID column holds, moves ID/W steeply with L above VSD = 2 V.
test tables-5.sky130.impact {SKY130 pfet at fast_cold between 2 and 3 um at VSD = 2.23 V} -body {
    set kit [bowstrip::kit::load sky130]
    set point {l 2.5e-6 vgs 1.3875 vds 2.23 vsb 0.75}
    set folder [file join $tabletest::build test offgrid sky130 impact]
    bowstrip::bench::run_all $kit [dict create impact [list $folder \
        [bowstrip::check::table_deck $kit fast_cold pfet [list $point]]]] 1
    offgrid::outside sky130 pfet fast_cold [list $point] \
        [bowstrip::check::simulated_points $kit pfet $folder [list $point]]
} -result {}

if {![info exists ::bowstrip_all]} {
    cleanupTests
}
