package require tcltest 2.5
namespace import ::tcltest::*

set top [file dirname [file dirname [file normalize [info script]]]]
set auto_path [linsert $auto_path 0 [file join $top lib]]
package require bowstrip::check

# The tables, sizes and netlists come from the build. The runs go to a
# scratch build whose tables and netlist folders are links to the real ones.
namespace eval checktest {
    variable top $::top
    variable scratch [file join $::top build test check]
    variable runs {}
    file delete -force $scratch
    foreach kit {sky130 sg13g2} {
        file mkdir [file join $scratch $kit]
        foreach folder {tables fdfc_ota} {
            file link -symbolic [file join $scratch $kit $folder] [file join $::top build $kit $folder]
        }
    }
}

proc checktest::write {path text} {
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}

proc checktest::case {name} {
    variable top
    file join $top tests cases $name
}

proc checktest::sizes {} {
    variable top
    file join $top build sky130 fdfc_ota sizes.tcl
}

proc checktest::near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc checktest::outcome {row} {
    list [dict get $row ok] [format %.4g [dict get $row error]]
}

# RUNS AND PREDICTIONS
# Each is made once and kept, whichever test asks first.

proc checktest::once {key script} {
    variable runs
    if {![dict exists $runs $key]} {
        dict set runs $key [uplevel 1 $script]
    }
    dict get $runs $key
}

proc checktest::prediction {sizes} {
    variable scratch
    once prediction/$sizes {::bowstrip::check::prediction sky130 $scratch $sizes}
}

# The ac and noise benches of SKY130 at every corner, on the netlists of the build.
proc checktest::printed {} {
    variable scratch
    once printed {
        set design [dict get [prediction [sizes]] design]
        ::bowstrip::check::bench_stage [::bowstrip::kit::load sky130] $scratch $design 4 times
    }
}

proc checktest::table_stage {kit} {
    variable scratch
    once tables/$kit {::bowstrip::check::table_stage [::bowstrip::kit::load $kit] $scratch 4 times}
}

# The table deck of the SKY130 nfet at tt alone; returns its folder.
proc checktest::table_run {} {
    variable scratch
    once table_run {
        set kit [::bowstrip::kit::load sky130]
        set folder [file join $scratch nfet_tt]
        set job [list $folder [::bowstrip::check::table_deck $kit tt nfet]]
        set record [dict get [::bowstrip::bench::run_all $kit [dict create nfet_tt $job] 4] nfet_tt]
        if {[dict get $record failed]} {
            error "the table deck failed: [dict get $record message]"
        }
        set folder
    }
}

# SMALL TABLES
# The built nfet table at tt cut down to the grid values at and around the
# check points, once as it is and once with cgs/W and cgd/W swapped.

# The swept values either side of a value and beyond reach of them: one
# more on each side for the stencil of L and VSB, and 300 mV of VGS, where
# the corners of a look-up are read at their own thresholds.
proc checktest::bracket {values value reach} {
    set below [lsearch -bisect -real -increasing $values [expr {$value * (1 + 1e-12)}]]
    set first [expr {max(0, $below - $reach)}]
    set last [expr {min([llength $values] - 1, $below + 1 + $reach)}]
    lmap point [lrange $values $first $last] {format %.12g $point}
}

proc checktest::small_tables {} {
    variable top
    variable scratch
    once small_tables {
        set kit [::bowstrip::kit::load sky130]
        set path [file join $top build sky130 tables nfet_tt.tbl]
        set axes [::bowstrip::table::axes [::bowstrip::table::load $path]]
        set chosen {}
        foreach point [dict get $kit check_points nfet] {
            foreach axis {l vgs vds vsb} reach {1 12 0 1} {
                dict lappend chosen $axis {*}[bracket [dict get $axes $axis] [dict get $point $axis] $reach]
            }
        }

        # rows on the chosen values
        set kept {}
        set in [open $path]
        foreach line [split [string trimright [read $in] \n] \n] {
            if {[string index $line 0] eq "#" || [string match L* $line]} {
                lappend kept $line
                continue
            }
            set fields [split $line " "]
            set inside 1
            foreach axis {l vgs vds vsb} field [lrange $fields 0 3] {
                if {[format %.12g $field] ni [dict get $chosen $axis]} {
                    set inside 0
                    break
                }
            }
            if {$inside} {
                lappend kept $line
            }
        }
        close $in

        # swap of columns 9 and 10
        set swapped [lmap line $kept {
            if {[string index $line 0] eq "#" || [string match L* $line]} {
                set line
            } else {
                set fields [split $line " "]
                join [lreplace $fields 9 10 [lindex $fields 10] [lindex $fields 9]] " "
            }
        }]
        dict create \
            full [::bowstrip::table::load $path] \
            small [::bowstrip::table::load [write [file join $scratch nfet_small.tbl] [join $kept \n]\n]] \
            swapped [::bowstrip::table::load [write [file join $scratch nfet_swapped.tbl] [join $swapped \n]\n]]
    }
}

# A run folder holding a log and an empty error log.
proc checktest::log_folder {name log} {
    variable scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    write [file join $folder run.log] $log
    write [file join $folder run.err] ""
    return $folder
}

# The smallest, over the pairs of columns, corners and device types, of the
# larger error that a swap of the pair gives at the three points.
proc checktest::swap_margin {rows} {
    set values {}
    foreach row $rows {
        dict with row {}
        lassign $item type point
        dict set values "$corner $type" $quantity $point $simulated
    }
    set least Inf
    set where ""
    dict for {key columns} $values {
        set names [dict keys $columns]
        foreach a $names {
            foreach b [lrange $names [lsearch -exact $names $a]+1 end] {
                set margin 0.0
                dict for {point x} [dict get $columns $a] {
                    set y [dict get $columns $b $point]
                    set margin [expr {max($margin, abs($y / $x - 1), abs($x / $y - 1))}]
                }
                if {$margin < $least} {
                    set least $margin
                    set where "$key $a and $b"
                }
            }
        }
    }
    list $least $where
}

# BOUNDS

test check-1.1 {a relative error just inside 20 % holds} {
    checktest::outcome [::bowstrip::check::relative tables tt "nfet p1" id_w 1.1999 1.0]
} {1 0.1999}

test check-1.2 {a relative error just outside 20 % fails} {
    checktest::outcome [::bowstrip::check::relative tables tt "nfet p1" id_w 1.2001 1.0]
} {0 0.2001}

test check-1.3 {the relative error is of the simulated value: 1.25 against 1.0 fails} {
    checktest::outcome [::bowstrip::check::relative tables tt "nfet p1" id_w 1.25 1.0]
} {0 0.25}

test check-1.4 {the relative error is of the simulated value: 1.0 against 1.25 holds at the bound} {
    checktest::outcome [::bowstrip::check::relative tables tt "nfet p1" id_w 1.0 1.25]
} {1 -0.2}

# VGS as the device stage compares it, with its 25 mV bound.
foreach {name predicted simulated result} {
    1.5 0.8249 0.8 {1 0.0249}
    1.6 0.8251 0.8 {0 0.0251}
    1.7 0.7751 0.8 {1 -0.0249}
    1.8 0.7749 0.8 {0 -0.0251}
} {
    test check-$name "VGS $predicted V predicted against $simulated V" {
        set rows [::bowstrip::check::device_rows tt {M12 saturation} \
            [dict create M12 [dict create id 1e-5 gm 1e-4 vgs $predicted]] \
            [dict create M12_id 1e-5 M12_gm 1e-4 M12_vgs $simulated] 2e-5]
        checktest::outcome [lindex $rows 2]
    } $result
}

test check-1.9 {absolute takes the limit it is given} {
    list [checktest::outcome [::bowstrip::check::absolute devices tt M12 vgs 0.8249 0.8 0.025]] \
        [checktest::outcome [::bowstrip::check::absolute devices tt M12 vgs 0.7749 0.8 0.025]]
} {{1 0.0249} {0 -0.0251}}

foreach {name predicted simulated result} {
    1.10 77.0 71.01 {1 5.99}
    1.11 77.0 70.99 {0 6.01}
    1.12 71.01 77.0 {1 -5.99}
    1.13 70.99 77.0 {0 -6.01}
} {
    test check-$name "gain $predicted dB predicted against $simulated dB" {
        set rows [::bowstrip::check::figure_rows tt [dict create gm12 1e-4 gbw 1e7 noise 2e-8 gain_db $predicted] \
            [dict create M12_gm 1e-4 ugf_mhz 10 gain_db $simulated] {vn_nv 20}]
        checktest::outcome [lindex $rows 3]
    } $result
}

foreach {name predicted simulated result} {
    1.18 3.747 3.0 {1 0.249}
    1.19 3.753 3.0 {0 0.251}
    1.20 2.253 3.0 {1 -0.249}
    1.21 2.247 3.0 {0 -0.251}
} {
    test check-$name "swing $predicted Vpp predicted against $simulated Vpp" {
        checktest::outcome [lindex [::bowstrip::check::swing_rows tt [dict create swing $predicted] \
            [dict create swing_vpp $simulated]] 0]
    } $result
}

foreach {name id result} {
    1.14 0.99e-7 {1 0.0099}
    1.15 1.01e-7 {0 0.0101}
    1.16 -0.99e-7 {1 0.0099}
    1.17 -1.01e-7 {0 0.0101}
} {
    test check-$name "an idle device carrying $id A of a 10 uA tail" {
        set rows [::bowstrip::check::device_rows tt {MS1 startup MT1 timer MD1 dummy} {} \
            [dict create MS1_id $id MT1_id $id MD1_id $id] 1e-5]
        lsort -unique [lmap row $rows {checktest::outcome $row}]
    } [list $result]
}

# JUDGE AND LARGEST

namespace eval checktest {
    variable hold [::bowstrip::check::relative tables tt "nfet p1" id_w 1.1 1.0]
    variable first [::bowstrip::check::relative tables tt "nfet p1" gm_id 1.25 1.0]
    variable second [::bowstrip::check::relative tables tt "nfet p2" cgs 0.5 1.0]
}

test check-2.1 {rows that all hold pass silently} {
    ::bowstrip::check::judge tables [list $checktest::hold $checktest::hold]
} {}

test check-2.2 {the first failing row names the failure} -body {
    ::bowstrip::check::judge tables [list $checktest::hold $checktest::first $checktest::second]
} -returnCodes error -errorCode {BOWSTRIP CHECK tables} -result {check: table stage fails at tt: nfet p1 gm_id\
predicted 1.25, simulated 1 (+25.0 %, bound 20 %), and 1 more rows fail}

test check-2.3 {the failing rows in the other order} -body {
    ::bowstrip::check::judge tables [list $checktest::second $checktest::hold $checktest::first]
} -returnCodes error -result {check: table stage fails at tt: nfet p2 cgs predicted 0.5, simulated 1\
(-50.0 %, bound 20 %), and 1 more rows fail}

test check-2.4 {one failing row only} -body {
    ::bowstrip::check::judge tables [list $checktest::hold $checktest::second]
} -returnCodes error -result {check: table stage fails at tt: nfet p2 cgs predicted 0.5, simulated 1\
(-50.0 %, bound 20 %)}

namespace eval checktest {
    variable mixed [list \
        [::bowstrip::check::relative tables tt "nfet p1" id_w 1.05 1.0] \
        [::bowstrip::check::relative tables tt "nfet p2" gm_id 0.88 1.0] \
        [::bowstrip::check::relative tables fast_cold "pfet p1" cgg 1.08 1.0] \
        [::bowstrip::check::relative devices tt M12 id 1.03 1.0] \
        [::bowstrip::check::absolute devices tt M20 vgs 1.004 1.0 0.025] \
        [::bowstrip::check::absolute devices slow_hot M12 vgs 0.789 0.8 0.025] \
        [::bowstrip::check::row devices tt MS1 idle_id 0.0 5e-6 0.5 0] \
        [::bowstrip::check::relative figures tt OTA gbw 1.1e7 1e7] \
        [::bowstrip::check::absolute figures tt OTA gain 70.0 71.2 6.0] \
        [::bowstrip::check::absolute figures slow_hot OTA gain 70.5 71.2 6.0]]
}

foreach order {forward reverse} {
    test check-2.5.$order "the largest error of each stage and kind, rows $order" {
        set rows [expr {$order eq "forward" ? $checktest::mixed : [lreverse $checktest::mixed]}]
        lsort [::bowstrip::check::largest $rows]
    } [list \
        {largest gain error of the figure stage: OTA gain at tt, -1.20 dB, bound 6 dB} \
        {largest relative error of the device stage: M12 id at tt, +3.0 %, bound 20 %} \
        {largest relative error of the figure stage: OTA gbw at tt, +10.0 %, bound 20 %} \
        {largest relative error of the table stage: nfet p2 gm_id at tt, -12.0 %, bound 20 %} \
        {largest vgs error of the device stage: M12 vgs at slow_hot, -11.0 mV, bound 25 mV}]
}

# MISSING AND GARBLED VALUES

test check-3.1 {a device that the bench does not print} -body {
    ::bowstrip::check::device_rows tt {M12 saturation} {M12 {id 1e-5 gm 1e-4 vgs 0.8}} {M12_id 1e-5 M12_gm 1e-4} 2e-5
} -returnCodes error -match glob -result {*device stage at tt: the bench printed no M12_vgs*}

test check-3.2 {a figure that the bench does not print} -body {
    ::bowstrip::check::figure_rows tt {gm12 1e-4 gbw 1e7 noise 2e-8 gain_db 70} {M12_gm 1e-4 gain_db 70} {vn_nv 20}
} -returnCodes error -match glob -result {*figure stage at tt: the bench printed no ugf_mhz*}

test check-3.5 {a swing run that measured no swing} -body {
    ::bowstrip::check::swing_rows tt {swing 3.1} {gain_zero_db 70}
} -returnCodes error -match glob -result {*figure stage at tt: the bench printed no swing_vpp*}

test check-3.3 {a simulated value of nan} -body {
    ::bowstrip::check::relative tables tt "nfet p1" id_w 1.0 nan
} -returnCodes error -result {check: table stage: nfet p1 id_w at tt, simulated is 'nan', not a number}

test check-3.4 {a garbled predicted value} -body {
    ::bowstrip::check::relative devices tt M12 id 1.2.3 1.0
} -returnCodes error -match glob -result {*M12 id at tt, predicted is '1.2.3', not a number}

test check-3.5 {a biased device that the sizer predicts nothing for} -body {
    ::bowstrip::check::device_rows tt {M12 saturation} {} {M12_id 1e-5 M12_gm 1e-4 M12_vgs 0.8} 2e-5
} -returnCodes error -match glob -result {*device stage at tt: the sizer predicts nothing for M12}

# RUN OUTPUT

test check-4.1 {the figures of a clean run} {
    set folder [checktest::log_folder clean "Note: something\nM12_id = 1.5e-5\ngain_db = 70\n"]
    ::bowstrip::check::bench_figures devices "ac bench at tt" {failed 0 message {} seconds 1} $folder
} {M12_id 1.5e-5 gain_db 70}

test check-4.2 {a garbled figure in the log} -body {
    set folder [checktest::log_folder garbled "M12_id = 1.5e-5x\ngain_db = 70\n"]
    ::bowstrip::check::bench_figures devices "ac bench at tt" {failed 0 message {} seconds 1} $folder
} -returnCodes error -match glob -result {*device stage: the ac bench at tt run failed*not a number*}

test check-4.3 {an ngspice error in the log} -body {
    set folder [checktest::log_folder error "Error: unknown subckt: xdut\ngain_db = 70\n"]
    ::bowstrip::check::bench_figures figures "noise bench at tt" {failed 0 message {} seconds 1} $folder
} -returnCodes error -match glob -result {check: figure stage: the noise bench at tt run failed:\
ngspice failed in */error: Error: unknown subckt: xdut}

test check-4.4 {a run that exits with an error} -body {
    set folder [checktest::log_folder exited "gain_db = 70\n"]
    ::bowstrip::check::bench_figures devices "ac bench at tt" {failed 1 message {child killed} seconds 1} $folder
} -returnCodes error -match glob -result {*device stage: the ac bench at tt run failed: ngspice failed in */exited: child killed}

# DEVICE STAGE ON A WRONG SIZES FILE
# The prediction for M12 at half its fingers runs at twice the circuit's ID/W.
# Its gm moves by less than 20 % there, its VGS by more than 25 mV.

test check-5.1 {M12 at half its fingers fails the device stage on VGS} -body {
    set prediction [checktest::prediction [checktest::case sizes_m12_half.tcl]]
    ::bowstrip::check::judge devices [::bowstrip::check::device_stage $prediction [checktest::printed]]
} -returnCodes error -match glob -result {*device stage fails at *: M12 vgs predicted*}

test check-5.2 {the sizes of the build pass the device and figure stages on the same runs} {
    set prediction [checktest::prediction [checktest::sizes]]
    list [::bowstrip::check::judge devices [::bowstrip::check::device_stage $prediction [checktest::printed]]] \
        [::bowstrip::check::judge figures [::bowstrip::check::figure_stage $prediction [checktest::printed]]]
} {{} {}}

# DUMMIES AND STRAY DEVICES

test check-6.1 {a dummy that the design does not list has the class dummy} {
    set prediction [checktest::prediction [checktest::case sizes_dummy.tcl]]
    dict get $prediction classes MD1
} dummy

test check-6.2 {a tied-off dummy at leakage holds} {
    set prediction [checktest::prediction [checktest::case sizes_dummy.tcl]]
    set points [dict get $prediction predicted tt points]
    set ac [dict get [checktest::printed] tt ac]
    dict set ac MD1_id 2e-12
    set rows [::bowstrip::check::device_rows tt [dict get $prediction classes] $points $ac [dict get $points M11 id]]
    list [::bowstrip::check::judge devices $rows] \
        [lmap row $rows {expr {[dict get $row item] eq "MD1" ? [dict get $row quantity] : [continue]}}]
} {{} idle_id}

test check-6.3 {a biased device that the design does not list} -body {
    set design [dict get [checktest::prediction [checktest::sizes]] design]
    ::bowstrip::check::classes [checktest::case sizes_stray.tcl] $design
} -returnCodes error -match glob -result {*sizes file */sizes_stray.tcl has a device MX1, which the design does not list}

# TABLE STAGE ON A SMALL TABLE

test check-7.1 {the small table looks up as the built one and passes} {
    set kit [::bowstrip::kit::load sky130]
    set points [::bowstrip::check::points $kit nfet]
    set simulated [::bowstrip::check::simulated_points $kit nfet [checktest::table_run]]
    set tables [checktest::small_tables]
    set small [::bowstrip::check::table_rows [dict get $tables small] tt nfet $points $simulated]
    set full [::bowstrip::check::table_rows [dict get $tables full] tt nfet $points $simulated]
    list [llength [dict get $tables small points]] [::bowstrip::check::judge tables $small] \
        [lsort -unique [lmap a $small b $full {checktest::near [dict get $a predicted] [dict get $b predicted] 1e-12}]]
} {17496 {} 1}

test check-7.2 {the small table with cgs and cgd swapped fails} -body {
    set kit [::bowstrip::kit::load sky130]
    set simulated [::bowstrip::check::simulated_points $kit nfet [checktest::table_run]]
    ::bowstrip::check::judge tables [::bowstrip::check::table_rows [dict get [checktest::small_tables] swapped] \
        tt nfet [::bowstrip::check::points $kit nfet] $simulated]
} -returnCodes error -match glob -result {*table stage fails at tt: nfet p* cg* predicted*}

# A swap of any two columns must move a compared value by twice the bound,
# so that it fails the table stage at one point or another.
foreach kit {sky130 sg13g2} {
    test check-8.1.$kit "the check points of $kit tell every two columns apart" {
        lassign [checktest::swap_margin [checktest::table_stage $kit]] margin where
        expr {$margin > 0.4 ? "above 0.4" : "least margin [format %.3f $margin], $where"}
    } {above 0.4}
}

# BY HAND

test check-9.1 {the figure errors at one corner} {
    set rows [::bowstrip::check::figure_rows tt {gm12 2.745e-4 gbw 1.670e7 noise 1.96e-8 gain_db 77.1} \
        {M12_gm 2.76e-4 ugf_mhz 15.61 gain_db 75.87} {vn_nv 19.44}]
    # gm12: -0.015 / 2.76 = -0.0054348
    # gbw: 1.09 / 15.61 = 0.069827
    # noise: 0.16 / 19.44 = 0.0082305
    # gain: 77.1 - 75.87 = 1.23 dB
    lmap row $rows expected {-0.0054348 0.069827 0.0082305 1.23} {
        expr {[checktest::near [dict get $row error] $expected 1e-4] && [dict get $row ok]}
    }
} {1 1 1 1}

test check-9.2 {the errors of one biased device} {
    set rows [::bowstrip::check::device_rows tt {M12 saturation} {M12 {id 15.883e-6 gm 274.45e-6 vgs 0.853}} \
        {M12_id 15.957e-6 M12_gm 276.09e-6 M12_vgs 0.8612} 31.766e-6]
    # id: -0.074 / 15.957 = -0.0046375
    # gm: -1.64 / 276.09 = -0.0059401
    # vgs: 0.853 - 0.8612 = -0.0082 V
    lmap row $rows expected {-0.0046375 -0.0059401 -0.0082} {
        expr {[checktest::near [dict get $row error] $expected 1e-4] && [dict get $row ok]}
    }
} {1 1 1}

# Finger 1 of point 1 is one finger of 2 um; the fingers of a point are
# alike, so it gives the point's values per metre.
test check-9.3 {the table stage's values per metre from the raw file} {
    set folder [checktest::table_run]
    set op [lindex [::bowstrip::raw::read_file [file join $folder op.raw]] 0]
    foreach var {id isub gm cgg cgso cgdo cgbo vth} {
        set column [lsearch -exact [dict get $op variables] "@m.xp1_1.msky130_fd_pr__nfet_g5v0d10v5\[$var\]"]
        set $var [lindex [dict get $op values] $column]
    }
    set drain [expr {abs($id + $isub)}]
    set hand [dict create id_w [expr {$drain / 2e-6}] gm_id [expr {$gm / $drain}] \
        cgg [expr {($cgg + $cgso + $cgdo + $cgbo) / 2e-6}] vth $vth]
    set point [lindex [::bowstrip::check::simulated_points [::bowstrip::kit::load sky130] nfet $folder] 0]
    dict map {key value} $hand {checktest::near [dict get $point $key] $value 1e-6}
} {id_w 1 gm_id 1 cgg 1 vth 1}

if {![info exists ::bowstrip_all]} {
    cleanupTests
}
