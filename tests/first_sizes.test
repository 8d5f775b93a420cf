package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set top [file dirname $here]
source [file join $top benches first_sizes.tcl]

proc read_file {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# FIGURE PARSING

test first-1.1 {figures among other lines} {
    first_sizes::figures "Doing analysis\ngm12_us = 109.0\nvbias_v   =  1.0\nvtail = 2.1\n" {gm12_us vtail}
} {gm12_us 109.0 vtail 2.1}

test first-1.2 {missing figure} -body {
    first_sizes::figures "gm12_us = 109.0\n" {gm12_us vtail}
} -returnCodes error -result {figure vtail is missing}

test first-1.3 {garbled figure} -body {
    first_sizes::figures "gm12_us = 1o9\nvtail = 2.1\n" {gm12_us vtail}
} -returnCodes error -result {figure gm12_us is not a number: '1o9'}

test first-1.4 {figure that is not a number after a failed measure} -body {
    first_sizes::figures "gm12_us = nan\nvtail = 2.1\n" {gm12_us vtail}
} -returnCodes error -result {figure gm12_us is not a number: 'nan'}

test first-1.5 {figure printed twice} -body {
    first_sizes::figures "vtail = 2.1\nvtail = 2.2\n" {vtail}
} -returnCodes error -result {figure vtail is printed twice}

test first-1.6 {empty output} -body {
    first_sizes::figures "" {vtail}
} -returnCodes error -result {figure vtail is missing}

test first-1.7 {unknown corner} -body {
    first_sizes::corner_file [file join $top build test nokit] nokit
} -returnCodes error -result {unknown corner 'nokit'}

# AGAINST A SECOND SIMULATION AND BY HAND

set build [file join $top build test first_sizes]

test first-2.0 {first sizes run at tt} {
    set ::tt [dict get [first_sizes::run $build tt] tt]
    llength $::tt
} 24

test first-2.1 {pair current is half the 13 uA tail, within 1 %} {
    expr {abs([dict get $tt id12_ua] - 6.5) / 6.5 < 0.01}
} 1

test first-2.2 {sink to replica current near the 16 to 4 width ratio, within 5 %} {
    expr {abs([dict get $tt sink_ratio] - 4.0) / 4.0 < 0.05}
} 1

test first-2.3 {gm12 against a 2 mV step of the gate in a second run, within 2 %} {
    set dir [file join $build gm_step]
    first_sizes::corner_file $dir tt
    file copy -force [file join $top designs fdfc_ota sky130 ota_pair.spice] [file join $dir pair.spice]
    file copy -force [file join $here cases pair_gm.spice] [file join $dir pair_gm.spice]
    set out [open [file join $dir tail.spice] w]
    puts $out ".param vtail=[dict get $tt vtail]"
    close $out
    exec sh -c "cd [list $dir] && ngspice -b pair_gm.spice > run.out 2>&1"
    set step [dict get [first_sizes::figures [read_file [file join $dir run.out]] gm_step_us] gm_step_us]
    set ratio [expr {$step / [dict get $tt gm12_us]}]
    list [expr {abs($ratio - 1.0) < 0.02}] [expr {$step > 50}]
} {1 1}

if {![info exists ::bowstrip_all]} {
    cleanupTests
}
