package require tcltest 2.5
namespace import ::tcltest::*

set top [file dirname [file dirname [file normalize [info script]]]]
set auto_path [linsert $auto_path 0 [file join $top lib]]
package require bowstrip::wake
package require bowstrip::bench
package require bowstrip::netlist
source [file join $top tests cases wake_waves.tcl]

# The simulations use the netlists of make netlist, which the test target
# runs first; every run has its own folder under build/test/wake.
namespace eval waketest {
    variable top $::top
    variable scratch [file join $::top build test wake]
    variable design [::bowstrip::design::load [file join $::top designs fdfc_ota design.tcl]]
    variable params {period 1e-5 target 1.0 idd 5e-5 cc 4e-13 cs 2e-13}
    file delete -force $scratch
    file mkdir $scratch
}

proc waketest::measure {name args} {
    variable scratch
    variable params
    set path [wakewaves::write [file join $scratch $name.txt] {*}$args]
    ::bowstrip::wake::measure [::bowstrip::wake::read_waveform $path] $params
}

proc waketest::figure {result name} {
    format %.3f [dict get [lindex $result 0] $name]
}

proc waketest::void {result} {
    expr {[llength [lindex $result 1]] ? "void" : "stands"}
}

# MEASUREMENT ON SMALL WAVEFORMS
# en rises at 1 us, ready at 1.5 us unless told; a common-mode error holds
# until 3 us. Times are in us from the en edge.
test wake-1.1 {an error just inside 10 mV does not count; cm_settle_us is the ready edge} -body {
    set result [waketest::measure inside error 0.0099 settle 3e-6]
    list [waketest::figure $result cm_settle_us] [waketest::figure $result release_us] [waketest::void $result]
} -result {0.500 0.500 stands}

test wake-1.2 {an error just outside 10 mV counts until it ends} -body {
    set result [waketest::measure outside error 0.0101 settle 3e-6]
    list [waketest::figure $result cm_settle_us] [waketest::figure $result cm_window_us]
} -result {1.950 1.950}

test wake-1.3 {a negative error just outside 10 mV counts as well} -body {
    waketest::figure [waketest::measure outside_low error -0.0101 settle 3e-6] cm_settle_us
} -result {1.950}

test wake-1.4 {the later of the two times: settling after ready} -body {
    # the error of twice the band is crossed halfway into the last 50 ns step
    waketest::figure [waketest::measure later_settle error 0.02 settle 3e-6 ready 1.5e-6] cm_settle_us
} -result {1.975}

test wake-1.5 {the later of the two times: ready after settling} -body {
    waketest::figure [waketest::measure later_ready error 0.02 settle 3e-6 ready 4e-6] cm_settle_us
} -result {3.000}

test wake-1.6 {a remaining drift just inside 1 mV stands} -body {
    # Cc/Cs is 2, so a last step of 0.49 mV leaves 0.98 mV
    set result [waketest::measure drift_in step 0.00049]
    list [format %.2f [dict get [lindex $result 0] drift_mv]] [waketest::void $result]
} -result {0.98 stands}

test wake-1.7 {a remaining drift just outside 1 mV voids the run: the whole run as cm_settle_us, no idd_ua} -body {
    set result [waketest::measure drift_out step 0.00051]
    set lines [::bowstrip::wake::lines {*}$result]
    list [format %.2f [dict get [lindex $result 0] drift_mv]] [waketest::void $result] \
        [lsearch -all -inline -regexp $lines {^(cm_settle_us|idd_ua) =}] [llength [lsearch -all -glob $lines {void:*}]]
} -result {1.02 void {{cm_settle_us = 30}} 1}

test wake-1.8 {a step between the last two periods just over 1 mV voids the run} -body {
    # the trapezoid over the step's 50 ns edge takes 0.3 % off the step
    set result [waketest::measure step_out step 0.00102]
    list [format %.2f [dict get [lindex $result 0] period_step_mv]] [lindex $result 1 0]
} -result {1.02 {the last two period means differ by 1.017 mV}}

test wake-1.9 {a final mean 4.9 mV from VCMREF stands, 5.1 mV is void, in both signs} -body {
    lmap offset {0.0049 0.0051 -0.0049 -0.0051} {waketest::void [waketest::measure offset offset $offset]}
} -result {stands void stands void}

test wake-1.10 {a differential output 0.9 % off its target stands, 1.1 % is void, both ways} -body {
    lmap diff {0.991 0.989 1.009 1.011} {waketest::void [waketest::measure diff diff $diff]}
} -result {stands void stands void}

test wake-1.11 {the supply current just inside and outside 0.5 and 1.5 times the prediction} -body {
    lmap idd {2.51e-5 2.49e-5 7.49e-5 7.51e-5} {waketest::void [waketest::measure idd idd $idd]}
} -result {stands void stands void}

test wake-1.12 {supply current over the last period, off-state current before the edge} -body {
    set result [waketest::measure supply idd 4.2e-5]
    list [waketest::figure $result idd_ua] [format %.5f [dict get [lindex $result 0] idd_off_ua]]
} -result {42.000 0.00001}

test wake-1.13 {a ready that never rises voids the run} -body {
    lindex [waketest::measure never ready 1] 1
} -result {{ready never rises}}

test wake-1.14 {a missing waveform file fails} -body {
    ::bowstrip::wake::read_waveform [file join $waketest::scratch absent.txt]
} -returnCodes error -match glob -result {waveform file * does not exist}

test wake-1.15 {a waveform file without a vector the measurement reads fails} -body {
    ::bowstrip::wake::read_waveform [wakewaves::write [file join $waketest::scratch no_ready.txt] drop v(xdut.ready)]
} -returnCodes error -match glob -result {waveform file * has no vector v(xdut.ready)}

test wake-1.16 {a garbled value in a waveform file fails} -body {
    set path [wakewaves::write [file join $waketest::scratch garbled.txt]]
    set in [open $path]
    set lines [split [read $in] \n]
    close $in
    lset lines 40 [string map {e- x-} [lindex $lines 40]]
    set out [open $path w]
    puts -nonewline $out [join $lines \n]
    close $out
    ::bowstrip::wake::read_waveform $path
} -returnCodes error -match glob -result {waveform file *: line 41 holds '*x-*', which is not a number}

test wake-1.17 {a short line in a waveform file fails} -body {
    set path [wakewaves::write [file join $waketest::scratch short.txt]]
    set out [open $path a]
    puts $out "1e-3 1.0"
    close $out
    ::bowstrip::wake::read_waveform $path
} -returnCodes error -match glob -result {waveform file *: line * has 2 values, the header 16}

test wake-1.18 {a run shorter than two periods after the edge fails} -body {
    waketest::measure short_run stop 1.5e-5
} -returnCodes error -match glob -result {wake measurement: the run ends * less than two periods}

test wake-1.19 {a missing parameter fails} -body {
    ::bowstrip::wake::measure [::bowstrip::wake::read_waveform [file join $waketest::scratch supply.txt]] {period 1e-5}
} -returnCodes error -result {wake measurement: parameter target is missing or not a positive number}

test wake-1.20 {bench parameters: a card that is not name=number fails} -body {
    set path [file join $waketest::scratch params.spice]
    set out [open $path w]
    puts $out ".param fclk=32768 cc=4e-13 cs=oops"
    close $out
    ::bowstrip::wake::read_params $path
} -returnCodes error -match glob -result {bench parameter file *: 'cs=oops' is not a name=number card}

test wake-1.21 {the measurement's target is the deck's} -body {
    set found {}
    foreach deck {wake.spice wake_late.spice} {
        set in [open [file join $waketest::top benches $deck]]
        regexp -line {^\.param target=(\S+)} [read $in] -> target
        close $in
        lappend found $target
    }
    set found
} -result {1 1}

# DECK PROBES (R22)
# Every deck reaches into the block only through its pins and the nets
# labelled in its top cell.
test wake-2.1 {every bench deck probes only pins and labelled nets of the block} -body {
    set labelled [dict get $waketest::design labelled]
    set bad {}
    foreach deck [glob [file join $waketest::top benches *.spice]] {
        set in [open $deck]
        set text [read $in]
        close $in
        foreach {match net} [regexp -all -inline {xdut\.([A-Za-z0-9_.]+)} $text] {
            if {$net ni $labelled} {
                lappend bad "[file tail $deck]: $match"
            }
        }
        if {[regexp {@[a-z]} $text]} {
            lappend bad "[file tail $deck]: a device probe"
        }
    }
    set bad
} -result {}

test wake-2.2 {the probe rule catches an inner net} -body {
    regexp -all -inline {xdut\.([A-Za-z0-9_.]+)} "v(xdut.xbias.kick)"
} -result {xdut.xbias.kick xbias.kick}

# START-UP FROM ZERO CURRENT
# The netlist files of a kit's rows and top cell, in the order that ngspice
# reads them: the design's rows, then the top cell.
proc waketest::cells {kit} {
    variable top
    variable design
    set folder [file join $top build $kit fdfc_ota]
    lmap cell [concat [dict get $design rows] [dict get $design name]] {file join $folder $cell.spice}
}

# An .op with en high, its initial guess at the loop's zero state (vbp and
# vbpc at VDD, vbn, vbnc and vbias at ground) through .nodeset, at every
# corner of both kits: the supply current ends within 10 % of the sizer's.
# The same .op with the injector's lines taken out of the bias row is the
# control.
proc waketest::startup_jobs {kit corners {without_kick 0}} {
    variable top
    variable scratch
    set kitdict [::bowstrip::kit::load $kit]
    set folder [file join $top build $kit fdfc_ota]
    set cells [cells $kit]
    if {$without_kick} {
        set in [open [lindex $cells 0]]
        set text [read $in]
        close $in
        set kept [lmap line [split $text \n] {expr {[regexp {^x(ms1|ms2|ms3|ms4|ms5)_} $line] ? [continue] : $line}}]
        set copy [file join $scratch no_kick_$kit.spice]
        set out [open $copy w]
        puts -nonewline $out [join $kept \n]
        close $out
        lset cells 0 $copy
    }
    set deck [file join $top tests cases startup_op.spice]
    set jobs {}
    foreach corner $corners {
        set name startup_${kit}_${corner}_$without_kick
        dict set jobs $name [list [file join $scratch $name] \
            [::bowstrip::bench::deck $kitdict $corner $deck $cells [file join $folder bench_params.spice]]]
    }
    return $jobs
}

proc waketest::run_jobs {kit jobs} {
    set done [::bowstrip::bench::run_all [::bowstrip::kit::load $kit] $jobs 6]
    set figures {}
    dict for {name job} $jobs {
        set entry [dict get $done $name]
        dict set figures $name [::bowstrip::bench::results [lindex $job 0] [dict get $entry failed] [dict get $entry message]]
    }
    return $figures
}

proc waketest::predicted {kit corner} {
    variable top
    set params [::bowstrip::wake::read_params [file join $top build $kit fdfc_ota bench_params.spice]]
    dict get $params idd_$corner
}

# The supply's branches in the .op of wake-3.1 at tt, from the operating-
# point prints of bowstrip netlist: the mirrors and diodes on VDD (MB2
# through RB, MB8 through RBP) and the start-up comparator, in A as uA.
proc waketest::branch_sum {kit} {
    variable top
    set jobs [startup_jobs $kit {tt}]
    set name [lindex [dict keys $jobs] 0]
    lassign [dict get $jobs $name] folder
    set prints [::bowstrip::bench::read_text [file join $top build $kit fdfc_ota op_prints.ctl] "prints"]
    set kitdict [::bowstrip::kit::load $kit]
    set folder_in [file join $top build $kit fdfc_ota]
    set cells [cells $kit]
    set text [::bowstrip::bench::deck $kitdict tt [file join $top tests cases startup_op.spice] $cells \
        [file join $folder_in bench_params.spice] $prints]
    set figures [::bowstrip::bench::run $kitdict ${folder}_branches $text]
    set sum 0.0
    # MS3 brings MS4's current from VDD, and only MS4 is printed
    foreach device {M11 M14 M15 MB1 MB2 MB5 MB8 MR11 MR14 MS4} {
        set sum [expr {$sum + [dict get $figures ${device}_id]}]
    }
    expr {$sum * 1e6}
}

# The sizer's settling time of each bias line at tt, in s, from the sizes
# that the netlists were written from.
proc waketest::predicted_settling {kit} {
    variable top
    package require bowstrip::size
    set ctx [::bowstrip::size::context $kit]
    set sizing [::bowstrip::size::read_sizes $ctx [file join $top build $kit fdfc_ota sizes.tcl]]
    set results [::bowstrip::size::analyse_all $ctx $sizing]
    dict get $results tt figures settle
}

foreach kit {sky130 sg13g2} {
    test wake-3.1.$kit "an .op with en high from zero current ends at the sized current at every corner and at slow_cold on $kit" -body {
        set figures [waketest::run_jobs $kit [waketest::startup_jobs $kit {tt slow_hot fast_cold slow_cold}]]
        set off {}
        foreach corner {tt slow_hot fast_cold slow_cold} {
            set idd [dict get $figures startup_${kit}_${corner}_0 idd_ua]
            set ratio [expr {$idd * 1e-6 / [waketest::predicted $kit $corner]}]
            if {abs($ratio - 1.0) > 0.1} {
                lappend off "$corner [format %.3f $ratio]"
            }
        }
        set off
    } -result {}

    test wake-3.2.$kit "without the injector the same .op rests at zero current on $kit" -body {
        set figures [waketest::run_jobs $kit [waketest::startup_jobs $kit {tt} 1]]
        set idd [dict get $figures startup_${kit}_tt_1 idd_ua]
        expr {$idd * 1e-6 < 0.01 * [waketest::predicted $kit tt]}
    } -result 1
}

# CASES ON THE WAKE BENCH
# The wake bench at tt, as it is and with the lines of a case from
# tests/cases spliced in ahead of its .options card, read by bowstrip
# measure-wake as signoff reads it. A charge of 1.5 x 10 mV x (Cc1 + Cc2)
# onto cmfb after release must read more than 5 us, 0.5 x that on time
# (R3 and R23); a steady current that holds the final common mode 13 mV
# from VCMREF must void the run (S2). The runs of a kit are made once, in
# parallel, for all the tests that read them.
proc waketest::case_job {kit name case params} {
    variable top
    variable scratch
    set kitdict [::bowstrip::kit::load $kit]
    set folder [file join $top build $kit fdfc_ota]
    set bench [split [::bowstrip::bench::read_text [file join $top benches wake.spice] "bench deck"] \n]
    set lines {}
    if {$case ne ""} {
        set lines [split [string trimright [::bowstrip::bench::read_text [file join $top tests cases $case] "case"] \n] \n]
    }
    if {$params ne ""} {
        lappend lines ".param $params"
    }
    set at [lsearch -glob $bench {.options *}]
    if {$at < 0} {
        error "benches/wake.spice has no .options card"
    }
    set deck [file join $scratch $kit.$name.spice]
    set out [open $deck w]
    puts $out [join [linsert $bench $at {*}$lines] \n]
    close $out
    set cells [cells $kit]
    list [file join $scratch $kit.$name] \
        [::bowstrip::bench::deck $kitdict tt $deck $cells [file join $folder bench_params.spice]]
}

# name -> {figures void-reasons folder} of each run of the kit.
proc waketest::cases {kit} {
    variable top
    variable case_results
    if {[info exists case_results($kit)]} {
        return $case_results($kit)
    }
    set jobs [dict create \
        plain [case_job $kit plain "" ""] \
        late [case_job $kit charge_late cmfb_charge.spice qscale=1.5] \
        on_time [case_job $kit charge_on_time cmfb_charge.spice qscale=0.5] \
        leak [case_job $kit leak cmfb_leak.spice ""]]
    set done [::bowstrip::bench::run_all [::bowstrip::kit::load $kit] $jobs 6]
    set results {}
    dict for {name job} $jobs {
        set folder [lindex $job 0]
        set entry [dict get $done $name]
        ::bowstrip::bench::results $folder [dict get $entry failed] [dict get $entry message] 0
        set output [exec tclsh [file join $top bin bowstrip] measure-wake --kit $kit --dir $folder --corner tt --build [file join $top build]]
        set figures {}
        set void {}
        foreach line [split $output \n] {
            if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
                dict set figures $key $value
            } elseif {[regexp {^void: (.*)$} $line -> reason]} {
                lappend void $reason
            }
        }
        dict set results $name [list $figures $void $folder]
    }
    set case_results($kit) $results
}

proc waketest::case_figures {kit name} {
    lindex [dict get [cases $kit] $name] 0
}

# The second read of cm_settle_us (tests/second/cm_settle.awk).
proc waketest::second_read {path period} {
    variable top
    set output [exec awk -v period=$period -f [file join $top tests second cm_settle.awk] $path]
    if {![regexp {^cm_settle_us = (\S+)$} [string trim $output] -> value]} {
        error "cm_settle.awk printed '$output'"
    }
    return $value
}

test wake-4.0 {the second read of cm_settle_us agrees with measure-wake on small waveforms, both orders, in and out} -body {
    set off {}
    foreach {name options} {
        inside {error 0.0099 settle 3e-6} outside {error 0.0101 settle 3e-6}
        later_settle {error 0.02 settle 3e-6 ready 1.5e-6} later_ready {error 0.02 settle 3e-6 ready 4e-6}
    } {
        set mine [waketest::figure [waketest::measure second_$name {*}$options] cm_settle_us]
        set second [format %.3f [waketest::second_read [file join $waketest::scratch second_$name.txt] 1e-5]]
        if {$mine ne $second} {
            lappend off "$name $mine $second"
        }
    }
    set off
} -result {}

test wake-4.0.1 {the second read fails on a garbled file and on a file without ready} -body {
    set garbled [file join $waketest::scratch second_garbled.txt]
    wakewaves::write $garbled
    set in [open $garbled]
    set lines [split [read $in] \n]
    close $in
    lset lines 5 [string map {e- x-} [lindex $lines 5]]
    set out [open $garbled w]
    puts -nonewline $out [join $lines \n]
    close $out
    set flat [file join $waketest::scratch second_flat.txt]
    wakewaves::write $flat ready 1
    list [catch {waketest::second_read $garbled 1e-5}] [catch {waketest::second_read $flat 1e-5}]
} -result {1 1}

foreach kit {sky130 sg13g2} {
    test wake-4.1.$kit "charge onto cmfb after release: 1.5 x 10 mV x (Cc1 + Cc2) reads late, 0.5 x on time, on $kit" -body {
        set late [dict get [waketest::cases $kit] late]
        set on_time [dict get [waketest::cases $kit] on_time]
        list [expr {[dict get [lindex $late 0] cm_settle_us] > 5}] \
            [expr {[dict get [lindex $on_time 0] cm_settle_us] <= 5}] \
            [llength [lindex $late 1]] [llength [lindex $on_time 1]]
    } -result {1 1 0 0}

    test wake-4.2.$kit "a final common mode about 13 mV from VCMREF voids the run on $kit" -body {
        lassign [dict get [waketest::cases $kit] leak] figures void
        set error [expr {abs([dict get $figures cm_error_mv])}]
        list [expr {$error > 10 && $error < 16}] [llength [lsearch -all -glob $void {*from VCMREF*}]] \
            [dict exists $figures idd_ua] [expr {[dict get $figures cm_settle_us] == [dict get $figures run_us]}]
    } -result {1 1 0 1}

    # SECOND SIMULATION
    test wake-5.1.$kit "cm_settle_us at tt against the second read of the same waveform on $kit" -body {
        lassign [dict get [waketest::cases $kit] plain] figures void folder
        set params [::bowstrip::wake::read_params [file join $waketest::top build $kit fdfc_ota bench_params.spice]]
        set second [waketest::second_read [file join $folder wake.txt] [expr {1.0 / [dict get $params fclk]}]]
        set mine [dict get $figures cm_settle_us]
        list [llength $void] [expr {abs($mine - $second) <= 0.01 * $second}]
    } -result {0 1}

    test wake-5.2.$kit "idd_ua at tt against the sum of the supply's branch currents in an .op with en high on $kit" -body {
        set figures [waketest::case_figures $kit plain]
        set branches [waketest::branch_sum $kit]
        list [expr {abs([dict get $figures idd_ua] - $branches) <= 0.03 * $branches}]
    } -result 1

    test wake-5.3.$kit "the sizer's settling of each bias line at tt within 1.5 times the bench's on $kit" -body {
        set figures [waketest::case_figures $kit plain]
        set predicted [waketest::predicted_settling $kit]
        set off {}
        foreach line {vbp vbn vbpc vbnc vbias} {
            set bench [dict get $figures settle_${line}_us]
            set sizer [expr {[dict get $predicted $line] * 1e6}]
            set ratio [expr {$sizer / $bench}]
            if {$ratio > 1.5 || $ratio < 1 / 1.5} {
                lappend off "$line [format %.3f $sizer] [format %.3f $bench]"
            }
        }
        set off
    } -result {}
}

if {![info exists ::bowstrip_all]} {
    cleanupTests
}
