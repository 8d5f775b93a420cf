package require tcltest 2.5
namespace import ::tcltest::*

set top [file dirname [file dirname [file normalize [info script]]]]

source [file join $top benches table_check.tcl]

# TABLES BUILT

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
    } {40740 40740 40740 40740 40740 40740}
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

# In strong inversion the square law gives gm/ID = 2 / (VGS - VTH) with the
# table's own VTH, and VDSAT somewhat below the overdrive.
foreach {kit device vgs} {sky130 nfet 1.3 sky130 pfet 1.5 sg13g2 nfet 1.1 sg13g2 pfet 1.2} {
    test tables-3.$kit.$device "$kit $device at L = 4 um against the square law" -body {
        set table [bowstrip::table::load [file join $tabletest::build $kit tables ${device}_tt.tbl]]
        set request [list -l 4e-6 -vds 1.65 -vsb 0 -vgs $vgs]
        set overdrive [expr {$vgs - [bowstrip::table::lookup $table vth {*}$request]}]
        set ratio [expr {[bowstrip::table::lookup $table gm_id {*}$request] * $overdrive / 2}]
        set saturation [expr {[bowstrip::table::lookup $table vdsat {*}$request] / $overdrive}]
        list [expr {$overdrive > 0.3 && $overdrive < 0.8}] [expr {abs($ratio - 1) < 0.3}] \
            [expr {$saturation > 0.55 && $saturation < 1.05}]
    } -result {1 1 1}
}

if {![info exists ::bowstrip_all]} {
    cleanupTests
}
