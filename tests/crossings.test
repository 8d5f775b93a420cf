package require tcltest 2.5
namespace import ::tcltest::*

set top [file dirname [file dirname [file normalize [info script]]]]
set auto_path [linsert $auto_path 0 [file join $top lib]]
package require bowstrip::kit
package require bowstrip::size
source [file join $top benches crossings.tcl]

namespace eval crosstest {
    variable top $::top
    variable build [file join $::top build]
}

proc crosstest::kit {name args} {
    set kit [bowstrip::kit::load $name]
    foreach {path value} $args {
        dict set kit {*}$path $value
    }
    return $kit
}

# KIT DESCRIPTORS

foreach name {sky130 sg13g2} {
    test crossings-1.1.$name "the corners of $name: the specification's three, then the crossings" -body {
        set kit [bowstrip::kit::load $name]
        list [bowstrip::kit::corner_names $kit] [bowstrip::kit::swept_corners $kit] \
            [bowstrip::kit::table_corner $kit slow_fast_passives] [bowstrip::kit::table_corner $kit slow_cold]
    } -result [list {tt slow_hot fast_cold slow_cold fast_hot slow_fast_passives fast_slow_passives} \
        {tt slow_hot fast_cold slow_cold fast_hot} slow_hot slow_cold]
}

test crossings-1.2 {a crossing whose tables corner has no tables of its own is refused} -body {
    bowstrip::kit::check [crosstest::kit sky130 {corners slow_fast_passives tables} fast_hot_too] sky130
} -returnCodes error -result {kit sky130: crossing slow_fast_passives takes its tables from 'fast_hot_too', which has no tables of its own}

test crossings-1.3 {a crossing that takes its tables from another crossing's borrowed tables is refused} -body {
    bowstrip::kit::check [crosstest::kit sky130 {corners fast_slow_passives tables} slow_fast_passives] sky130
} -returnCodes error -result {kit sky130: crossing fast_slow_passives takes its tables from 'slow_fast_passives', which has no tables of its own}

test crossings-1.4 {a crossing name that the kit's corners do not hold is refused} -body {
    bowstrip::kit::check [crosstest::kit sg13g2 crossings {slow_cold fast_hot slow_fast_passives fast_slow_passives warm_slow}] sg13g2
} -returnCodes error -result {kit sg13g2: crossing warm_slow is not among its corners}

test crossings-1.5 {a corner that is neither the specification's nor a crossing is refused} -body {
    bowstrip::kit::check [crosstest::kit sky130 crossings {slow_cold fast_hot slow_fast_passives}] sky130
} -returnCodes error -result {kit sky130: corner fast_slow_passives is neither a corner of the specification nor a crossing}

test crossings-1.6 {a passive crossing at another temperature than its tables is refused} -body {
    bowstrip::kit::check [crosstest::kit sky130 {corners slow_fast_passives temp} 100] sky130
} -returnCodes error -result {kit sky130: crossing slow_fast_passives takes its tables from slow_hot but differs in temp}

test crossings-1.7 {a crossing without passive values is refused} -body {
    set kit [bowstrip::kit::load sg13g2]
    dict unset kit resistor corners fast_hot
    bowstrip::kit::check $kit sg13g2
} -returnCodes error -result {kit sg13g2: resistor has no sheet at fast_hot}

test crossings-1.8 {a kit that does not exist is refused} -body {
    bowstrip::kit::load nokit
} -returnCodes error -result {unknown kit 'nokit': kits/nokit.tcl does not exist}

test crossings-1.9 {the table corner of an unknown corner is refused} -body {
    bowstrip::kit::table_corner [bowstrip::kit::load sky130] warm_slow
} -returnCodes error -result {kit sky130: unknown corner 'warm_slow'}

test crossings-1.10 {a sizer context without a crossing's tables fails} -body {
    set folder [file join $crosstest::build test crossings tables]
    file delete -force $folder
    file mkdir $folder
    foreach file [glob -directory [file join $crosstest::build sky130 tables] *.tbl*] {
        if {![string match *fast_hot* $file]} {
            file copy $file $folder
        }
    }
    bowstrip::size::context sky130 -tables $folder
} -returnCodes error -match glob -result {*nfet_fast_hot.tbl*}

# CORNER BY CONDITIONS
# The wake bench's post script is told the process, supply, temperature and
# passives of its run, and takes the prediction of the kit's corner there.

foreach name {sky130 sg13g2} {
    test crossings-2.1.$name "every corner of $name is found by its own conditions" -body {
        set kit [bowstrip::kit::load $name]
        lmap corner [bowstrip::kit::corner_names $kit] {
            set setting [dict get $kit corners $corner]
            set res [dict get $setting res]
            set found [bowstrip::kit::corner_at $kit [dict get $setting process] [dict get $setting vdd] \
                [dict get $setting temp] [expr {$res eq "typ" ? "" : $res}] [expr {$res eq "typ" ? "" : [dict get $setting cap]}]]
            expr {$found eq $corner}
        }
    } -result {1 1 1 1 1 1 1}
}

test crossings-2.2 {slow_hot at -40 C is slow_cold, and with fast passives slow_fast_passives} -body {
    set kit [bowstrip::kit::load sky130]
    list [bowstrip::kit::corner_at $kit ss 3.0 -40.0 high high] [bowstrip::kit::corner_at $kit ss 3 125 low low] \
        [bowstrip::kit::corner_at $kit ss 3.0 125 high high]
} -result {slow_cold slow_fast_passives slow_hot}

test crossings-2.3 {conditions that no corner has give nothing} -body {
    set kit [bowstrip::kit::load sg13g2]
    list [bowstrip::kit::corner_at $kit ss 3.3 -40 wcs wcs] [bowstrip::kit::corner_at $kit ss 3.0 -40 wcs bcs] \
        [bowstrip::kit::corner_at $kit tt 3.3 27.01 "" ""] [bowstrip::kit::corner_at $kit tt 3.3x 27 "" ""]
} -result {{} {} {} {}}

test crossings-2.4 {measure-wake fails for a run at conditions that no corner has} -body {
    set env(SIGNOFF_CORNER) slow_hot
    set env(SIGNOFF_PROCESS) ss
    set env(SIGNOFF_VDD) 3.3
    set env(SIGNOFF_TEMP) -40
    set env(SIGNOFF_RES) high
    set env(SIGNOFF_CAP) high
    list [catch {exec tclsh [file join $crosstest::top bin bowstrip] measure-wake --kit sky130 \
        --dir [file join $crosstest::build test crossings] 2>@1} message] $message
} -cleanup {
    foreach name {CORNER PROCESS VDD TEMP RES CAP} {
        unset -nocomplain env(SIGNOFF_$name)
    }
} -match glob -result {1 {bowstrip measure-wake: no corner of kit sky130 is at process ss, 3.3 V, -40 C, res 'high' and cap 'high'*}}

# CROSSINGS CONFIGURATION AND LOG

test crossings-3.1 {the crossings configuration holds tt and the four crossings, and signoff reads it} -body {
    set folder [file join $crosstest::build test crossings]
    file mkdir $folder
    set path [file join $folder crossings_sg13g2.toml]
    set out [open $path w]
    puts $out [crossings::config [bowstrip::kit::load sg13g2]]
    close $out
    set text [exec signoff validate $path]
    list [regexp -all {\[\[corner\]\]} [crossings::config [bowstrip::kit::load sg13g2]]] \
        [string match "*valid*" $text]
} -result {5 1}

test crossings-3.2 {a log line of signoff sim is read into its corner and figures} -body {
    crossings::parse "wake slow_cold: cm_settle_us=1.26, idd_ua=39.7\nac tt: gain_db=70\nrow cm_settling, met" {slow_cold}
} -result {slow_cold {wake.cm_settle_us 1.26 wake.idd_ua 39.7}}

test crossings-3.3 {a garbled figure in a log line fails} -body {
    crossings::parse "ac fast_hot: gain_db=70, ugf_mhz" {fast_hot}
} -returnCodes error -result {crossings: cannot read ' ugf_mhz' in: ac fast_hot: gain_db=70, ugf_mhz}

# Logs of the four benches at every crossing of SKY130, each figure
# printed, and the same with idd_ua left out at one crossing, as a void wake
# run prints it.
proc crosstest::logs {folder drop} {
    file delete -force $folder
    file mkdir $folder
    set corners {slow_cold fast_hot slow_fast_passives fast_slow_passives}
    foreach {bench values} {
        ac {gain_db=70 ugf_mhz=9 pm_deg=85}
        noise {vn_nv=21}
        swing {swing_vpp=3.1}
        wake {cm_settle_us=1.2 release_us=1.2 idd_ua=40}
    } {
        set out [open [file join $folder $bench.log] w]
        foreach corner $corners {
            set printed [lmap pair $values {
                if {$corner eq [lindex $drop 0] && [string match [lindex $drop 1]=* $pair]} continue
                set pair
            }]
            puts $out "$bench $corner: [join $printed {, }]"
        }
        close $out
    }
}

test crossings-3.4 {the crossing table holds every figure, and a figure not printed fails it} -body {
    set kit [bowstrip::kit::load sky130]
    set full [file join $crosstest::build test crossings full]
    set void [file join $crosstest::build test crossings void]
    crosstest::logs $full {}
    crosstest::logs $void {fast_hot idd_ua}
    list [catch {crossings::table $kit $full}] [catch {crossings::table $kit $void} message] $message
} -output * -match glob -result {0 1 {crossings: sky130: not printed: wake.idd_ua at fast_hot}}

# START-UP
# The branch integral by hand: between two steps, dV times the mean of the
# reciprocal pull-downs, with vbp and the pull-down at half the current
# taken on the straight line through the step that passes it.

test crossings-4.1 {the comparator's fingers: the fewest whose ratio comes nearest from above} -body {
    lmap {ratio core n3} {1.5 1 1  2 1 1  1.5 2 1  1.5 1 2  1.25 1 1} {
        bowstrip::size::comparator $ratio $core $n3
    }
} -result {{2 3} {1 2} {1 3} {4 3} {4 5}}

test crossings-4.2 {the branch integral stops at half the final current, the last step in part} -body {
    format %.6g [bowstrip::ota::branch_integral {{3.0 0.0 1e-6 1e-6} {2.9 0.25 1e-6 0} {2.8 0.75 1e-6 0}}]
} -result 150000

test crossings-4.3 {a branch integral with unequal pull-downs, in both orders} -body {
    list [format %.6g [bowstrip::ota::branch_integral {{3.0 0.0 2e-6 0} {2.9 0.6 1e-6 0}}]] \
        [format %.6g [bowstrip::ota::branch_integral {{3.0 0.0 1e-6 0} {2.9 0.6 2e-6 0}}]]
} -result {56547.6 64393.9}

test crossings-4.4 {a branch where nothing pulls vbp down before half the current stalls, and one that stops pulling only beyond half} -body {
    list [bowstrip::ota::branch_integral {{3.0 0.0 1e-6 1e-6} {2.9 0.2 0.0 0} {2.8 0.6 1e-7 0}}] \
        [bowstrip::ota::branch_integral {{3.0 0.0 -1e-9 0} {2.9 0.6 1e-7 0}}] \
        [format %.6g [bowstrip::ota::branch_integral {{3.0 0.0 1e-6 0} {2.9 0.4 1e-7 0} {2.8 0.6 -0.5e-7 0}}]]
} -result {Inf Inf 1.8e+06}

# The sized injector MS1 at the lowest vbp of the walk at slow_cold where the
# comparator still holds it on, against a single device run of its own:
# source at vbp, gate at ground, drain 0.1 V above ground, body at VDD.
foreach name {sky130 sg13g2} {
    test crossings-4.5.$name "the injector's current on the branch at slow_cold against its own run on $name" -body {
        set ctx [bowstrip::size::context $name]
        set sizing [bowstrip::size::read_sizes $ctx [file join $crosstest::build $name fdfc_ota sizes.tcl]]
        set result [bowstrip::ota::analyse $ctx $sizing slow_cold]
        set chosen {}
        foreach step [dict get $result startup walk] {
            lassign $step vbp share net injector
            if {$injector > 0 && $vbp <= 2.4} {
                set chosen $step
            }
        }
        if {$chosen eq ""} {
            error "no step of the walk has the injector on below 2.4 V"
        }
        lassign $chosen vbp share net injector
        set kit [bowstrip::kit::load $name]
        set dir [file join $crosstest::build test crossings injector_$name]
        file delete -force $dir
        file mkdir $dir
        set environment [bowstrip::kit::prepare_run $kit $dir]
        set device [dict get $sizing devices MS1]
        set out [open [file join $dir injector.spice] w]
        puts $out "injector of $name at slow_cold"
        puts $out [bowstrip::kit::model_lines $kit slow_cold]
        puts $out ".temp -40"
        puts $out "vb b 0 dc 3.0\nvs s 0 dc $vbp\nvd d 0 dc 0.1"
        puts $out [join [bowstrip::netlist::fingers $kit MS1 $device {d 0 s b}] \n]
        puts $out ".control\nop\nprint -i(vd)\n.endc\n.end"
        close $out
        bowstrip::kit::ngspice $dir injector.spice $environment
        set in [open [file join $dir run.log]]
        set text [read $in]
        close $in
        if {![regexp {i\(vd\)\s*=\s*(\S+)} $text -> simulated]} {
            error "no drain current in [file join $dir run.log]"
        }
        set ratio [expr {$injector / abs($simulated)}]
        expr {abs($ratio - 1.0) < 0.2 ? "within" : "off by [format %.3f $ratio] at vbp = $vbp V"}
    } -result within
}

if {![info exists ::bowstrip_all]} {
    cleanupTests
}
