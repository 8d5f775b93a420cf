package require tcltest 2.5
namespace import ::tcltest::*

set top [file dirname [file dirname [file normalize [info script]]]]
set auto_path [linsert $auto_path 0 [file join $top lib]]
package require bowstrip::bench
package require bowstrip::netlist
package require bowstrip::size

# The netlists come from make netlist, which the test target runs first.
namespace eval benchtest {
    variable top $::top
    variable scratch [file join $::top build test bench]
    variable design [::bowstrip::design::load [file join $::top designs fdfc_ota design.tcl]]
    variable cells {bias p_tail p_sources p_cascodes p_cascode_replica ota_pair pair_replica n_cascodes n_cascode_replica ota_sinks cmfb wake fdfc_ota}
    variable runs {}
    file delete -force $scratch
    file mkdir $scratch
}

proc benchtest::write {name text} {
    variable scratch
    set path [file join $scratch $name]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}

proc benchtest::folder {kit} {
    variable top
    file join $top build $kit fdfc_ota
}

# A bench of benches/ (or of a patched copy) at a corner, with the prints.
proc benchtest::run {kit deck corner name} {
    variable cells
    variable scratch
    set kitdict [::bowstrip::kit::load $kit]
    set folder [folder $kit]
    set paths [lmap cell $cells {file join $folder $cell.spice}]
    set prints [::bowstrip::bench::read_text [file join $folder op_prints.ctl] prints]
    set text [::bowstrip::bench::deck $kitdict $corner $deck $paths [file join $folder bench_params.spice] $prints]
    ::bowstrip::bench::run $kitdict [file join $scratch $name] $text
}

# The ac bench at tt, run once a kit.
proc benchtest::ac {kit} {
    variable runs
    variable top
    if {![dict exists $runs $kit]} {
        dict set runs $kit [run $kit [file join $top benches ac.spice] tt ac_$kit]
    }
    dict get $runs $kit
}

proc benchtest::part {kit name} {
    variable design
    set parts [::bowstrip::netlist::read_sizes [file join [folder $kit] sizes.tcl] [::bowstrip::kit::load $kit] $design]
    dict get $parts $name
}

proc benchtest::near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# RUNNER

test bench-1.1 {prints go in at the marker line} {
    ::bowstrip::bench::with_prints "title\nop\n  * bowstrip: operating-point prints\nquit" "echo a\necho b\n"
} "title\nop\necho a\necho b\nquit"

test bench-1.2 {a deck without the marker line} -body {
    ::bowstrip::bench::with_prints "title\nop\nquit" "echo a"
} -returnCodes error -result {the deck has 0 marker lines '* bowstrip: operating-point prints', not one}

test bench-1.3 {a deck with two marker lines} -body {
    ::bowstrip::bench::with_prints "title\n* bowstrip: operating-point prints\n* bowstrip: operating-point prints" "echo a"
} -returnCodes error -result {the deck has 2 marker lines '* bowstrip: operating-point prints', not one}

test bench-1.4 {figures of a log, meas lines and echoes alike} {
    ::bowstrip::bench::figures "Note: something\ngain_db             =  7.612621e+01\nugf_mhz = 12.2\nv(outp) = 1.6\nM12_vsb = -0\n"
} {gain_db 7.612621e+01 ugf_mhz 12.2 M12_vsb -0}

test bench-1.5 {a figure printed twice} -body {
    ::bowstrip::bench::figures "gain_db = 70\ngain_db = 71\n"
} -returnCodes error -result {figure gain_db is printed twice}

test bench-1.6 {a figure that is not a number} -body {
    ::bowstrip::bench::figures "vn_nv = nan\n"
} -returnCodes error -result {figure vn_nv is 'nan', not a number}

test bench-1.7 {a garbled figure} -body {
    ::bowstrip::bench::figures "ugf_mhz = 1.2.3\n"
} -returnCodes error -result {figure ugf_mhz is '1.2.3', not a number}

test bench-1.8 {an ngspice error fails the run} -body {
    set kit [::bowstrip::kit::load sky130]
    ::bowstrip::bench::run $kit [file join $benchtest::scratch error] \
        "* error\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint nosuchvector\nquit\n.endc\n.end"
} -returnCodes error -match glob -result {ngspice failed in */error: Warning from checkvalid: vector nosuchvector is not available*}

test bench-1.9 {a run that prints no figure fails} -body {
    set kit [::bowstrip::kit::load sky130]
    ::bowstrip::bench::run $kit [file join $benchtest::scratch silent] \
        "* silent\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nquit\n.endc\n.end"
} -returnCodes error -match glob -result {ngspice printed no figure in */silent}

test bench-1.10 {a missing netlist file} -body {
    set kit [::bowstrip::kit::load sky130]
    ::bowstrip::bench::deck $kit tt [file join $benchtest::top benches ac.spice] \
        [list [file join $benchtest::scratch absent.spice]] [file join [benchtest::folder sky130] bench_params.spice]
} -returnCodes error -match glob -result {no netlist at */absent.spice}

test bench-1.11 {an unknown corner} -body {
    ::bowstrip::bench::deck [::bowstrip::kit::load sky130] nocorner [file join $benchtest::top benches ac.spice] {} {}
} -returnCodes error -result {kit sky130: unknown corner 'nocorner'}

# BENCHES AT TT

foreach kit {sky130 sg13g2} {
    test bench-2.1.$kit "the ac bench on $kit gives every figure, and the gain row at tt" {
        set figures [benchtest::ac $kit]
        set have [lmap name {gain_db ugf_mhz pm_deg cm_error_mv M12_id M20_gm MR20_vgs} {dict exists $figures $name}]
        list $have [expr {[dict get $figures gain_db] >= 66}] [expr {abs([dict get $figures cm_error_mv]) < 5}]
    } {{1 1 1 1 1 1 1} 1 1}

    # Second simulation of the operating-point prints: one finger at the bias
    # the bench printed, times the finger count, within 1 %. A wrong finger
    # count or a probe of the wrong device is off by far more.
    test bench-2.2.$kit "M12's ID and gm from the ac bench against a single-device .op on $kit" {
        set figures [benchtest::ac $kit]
        set part [benchtest::part $kit M12]
        set bias [dict create vgs [dict get $figures M12_vgs] vds [dict get $figures M12_vds] vsb [dict get $figures M12_vsb]]
        set one [::bowstrip::bench::device_op [::bowstrip::kit::load $kit] tt $part $bias \
            [file join $benchtest::scratch device_$kit]]
        set fingers [dict get $part fingers]
        list [benchtest::near [dict get $figures M12_id] [expr {$fingers * [dict get $one id]}] 0.01] \
            [benchtest::near [dict get $figures M12_gm] [expr {$fingers * [dict get $one gm]}] 0.01]
    } {1 1}
}

test bench-2.3 {the single-device comparison misses a wrong finger count} {
    set figures [benchtest::ac sky130]
    set part [benchtest::part sky130 M12]
    set bias [dict create vgs [dict get $figures M12_vgs] vds [dict get $figures M12_vds] vsb [dict get $figures M12_vsb]]
    set one [::bowstrip::bench::device_op [::bowstrip::kit::load sky130] tt $part $bias \
        [file join $benchtest::scratch device_half]]
    set half [expr {[dict get $part fingers] / 2}]
    benchtest::near [dict get $figures M12_id] [expr {$half * [dict get $one id]}] 0.01
} 0

# The ph2 switches' balance: the sizer reads the conductance of each half
# from the tables, swept at a wider finger; single-device .op runs of the
# sized NMOS and PMOS at VDS = 0.1 V, the NMOS at VCMREF - 0.5 V and the
# PMOS at VCMREF + 0.5 V at slow_hot, must carry currents within 10 % of each
# other. A PMOS of the NMOS's width, or one sized by the inverse ratio,
# misses by a factor of about 3.
foreach kit {sky130 sg13g2} {
    test bench-2.5.$kit "the ph2 switch's PMOS conducts as its NMOS at the balance points, single-device runs on $kit" {
        set kitdict [::bowstrip::kit::load $kit]
        set sizes [apply {{file} {source $file}} [file join [benchtest::folder $kit] sizes.tcl]]
        set n [dict get $sizes devices MC3N]
        set p [dict get $sizes devices MC3P]
        set role [dict get $benchtest::design roles output_switch]
        set corner [dict get $role corner]
        set vdd [dict get $kitdict corners $corner vdd]
        set vcm [expr {[dict get $benchtest::design vcmref] * $vdd}]
        set low [expr {$vcm - [dict get $role balance]}]
        set high [expr {$vcm + [dict get $role balance]}]
        set in [::bowstrip::bench::device_op $kitdict $corner $n \
            [dict create vgs [expr {$vdd - $low}] vds 0.1 vsb $low] [file join $benchtest::scratch balance_n_$kit]]
        set ip [::bowstrip::bench::device_op $kitdict $corner $p \
            [dict create vgs $high vds 0.1 vsb [expr {$vdd - $high}]] [file join $benchtest::scratch balance_p_$kit]]
        set ratio [expr {[dict get $ip id] / [dict get $in id]}]
        list [expr {abs($ratio - 1) <= 0.10}] [expr {[dict get $p wf] > 2 * [dict get $n wf]}]
    } {1 1}
}

test bench-2.4 {the noise bench on sky130 against the sizer's noise at tt} {
    set figures [benchtest::run sky130 [file join $benchtest::top benches noise.spice] tt noise_sky130]
    set ctx [::bowstrip::size::context sky130 -tables [file join $benchtest::top build sky130 tables]]
    set sizing [::bowstrip::size::read_sizes $ctx [file join [benchtest::folder sky130] sizes.tcl]]
    set predicted [dict get [::bowstrip::ota::analyse $ctx $sizing tt] figures noise]
    benchtest::near [expr {[dict get $figures vn_nv] * 1e-9}] $predicted 0.2
} 1

# A deliberate sign error in the servo, applied to a copy of the benches.
test bench-2.5 {the servo is in the loop: a reversed sign moves the gain or fails the run} {
    set copy [file join $benchtest::scratch broken_servo]
    file delete -force $copy
    file mkdir $copy
    file copy [file join $benchtest::top benches] $copy
    exec patch -s -p1 -d $copy < [file join $benchtest::top tests faults broken_servo.patch]
    set normal [dict get [benchtest::ac sky130] gain_db]
    if {[catch {benchtest::run sky130 [file join $copy benches ac.spice] tt broken_servo_run} figures]} {
        set outcome failed
    } elseif {abs([dict get $figures gain_db] - $normal) > 20} {
        set outcome moved
    } else {
        set outcome "unchanged at [dict get $figures gain_db] dB"
    }
    expr {$outcome in {failed moved}}
} 1

if {![info exists ::bowstrip_all]} {
    cleanupTests
}
