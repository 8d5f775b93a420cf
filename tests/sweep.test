package require tcltest 2.5
namespace import ::tcltest::*

set top [file dirname [file dirname [file normalize [info script]]]]
set auto_path [linsert $auto_path 0 [file join $top lib]]
package require bowstrip::sweep
package require bowstrip::table

namespace eval sweeptest {
    variable top $::top
    variable scratch [file join $::top build test sweep]
}

proc sweeptest::write {path text} {
    file mkdir [file dirname $path]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}

# A binary raw file as ngspice writes it, from plots of {name variables rows}.
proc sweeptest::raw {path plots {flags real}} {
    file mkdir [file dirname $path]
    set out [open $path wb]
    foreach plot $plots {
        lassign $plot name variables rows
        set header "Title: test\nDate: Wed Dec 23 05:23:53  2026\nPlotname: $name\nFlags: $flags\n"
        append header "No. Variables: [llength $variables]\nNo. Points: [llength $rows]\nVariables:\n"
        set index 0
        foreach variable $variables {
            append header "\t$index\t$variable\tvoltage\n"
            incr index
        }
        puts -nonewline $out [encoding convertto ascii "${header}Binary:\n"]
        puts -nonewline $out [binary format q* [concat {*}$rows]]
    }
    close $out
    return $path
}

proc sweeptest::kit {name args} {
    set kit [bowstrip::kit::load $name]
    foreach {path value} $args {
        dict set kit {*}$path $value
    }
    return $kit
}

# GRID AND PLAN

test sweep-1.1 {VGS steps land on the decimal grid} {
    set steps [bowstrip::sweep::steps 0 2.4 0.025]
    list [llength $steps] [lindex $steps 1] [lindex $steps 41] [lindex $steps end]
} {97 0.025 1.025 2.4}

test sweep-1.2 {a device a length and body voltage} {
    set plan [bowstrip::sweep::plan [sweeptest::kit sky130] pfet slow_hot]
    list [llength [dict get $plan names]] [lindex [dict get $plan names] 8] [dict get $plan polarity] \
        [dict get $plan width]
} {84 xm1_1 -1 2.5e-6}

test sweep-1.5 {the sizer's lengths, the look-up's and the bin edges between them} {
    list [dict get [bowstrip::sweep::plan [sweeptest::kit sky130] nfet tt] lengths] \
        [dict get [bowstrip::sweep::plan [sweeptest::kit sg13g2] pfet tt] lengths]
} {{5e-07 5.5e-07 6e-07 7.5e-07 8e-07 9e-07 1e-06 1.25e-06 1.5e-06 2e-06 3e-06 4e-06} {4e-07 5e-07 6e-07 7.5e-07 1e-06 1.5e-06 2e-06 3e-06 4e-06}}

test sweep-1.6 {a bin edge outside the lengths is not swept} {
    set kit [sweeptest::kit sky130]
    dict set kit devices nfet lengths {1e-6 3e-6}
    dict unset kit devices nfet look_up_lengths
    dict get [bowstrip::sweep::plan $kit nfet tt] lengths
} {1e-06 2e-06 3e-06}

test sweep-1.7 {bins that do not rise} -body {
    set kit [sweeptest::kit sky130]
    dict set kit devices nfet bins {6e-7 5e-7}
    bowstrip::kit::check $kit sky130
} -returnCodes error -result {kit sky130: device nfet has bins that do not rise}

test sweep-1.3 {unknown device} -body {
    bowstrip::sweep::plan [sweeptest::kit sky130] nofet tt
} -returnCodes error -result {kit sky130: unknown device 'nofet'}

test sweep-1.4 {unknown corner} -body {
    bowstrip::sweep::plan [sweeptest::kit sg13g2] nfet hot
} -returnCodes error -result {kit sg13g2: unknown corner 'hot'}

# DECK

test sweep-2.1 {SKY130 instance in um with one contacted region each side} {
    set kit [sweeptest::kit sky130]
    bowstrip::sweep::instance $kit nfet xm2_0 1e-6 {d d g g s 0 b b0}
} {xm2_0 d g 0 b0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58}

test sweep-2.2 {SG13G2 instance with unit suffixes} {
    set kit [sweeptest::kit sg13g2]
    bowstrip::sweep::instance $kit pfet xm0_4 4e-7 {d d g g s 0 b b4}
} {xm0_4 d g 0 b4 sg13_hv_pmos w=2.5u l=0.4u ng=1}

test sweep-2.3 {pfet deck: gate and drain below the source, body above} -body {
    set kit [sweeptest::kit sky130]
    set deck [bowstrip::sweep::deck $kit [bowstrip::sweep::plan $kit pfet tt]]
    list [regexp -line {^vb2 b2 0 dc 0.6$} $deck] [regexp -line {^foreach vgs 0 -0.025 -0.05 } $deck] \
        [regexp -line {^dc vg 0 -2.4 -0.025$} $deck] [regexp -line {^foreach vds -0.1 -0.2 } $deck]
} -result {1 1 1 1}

test sweep-2.4 {noise runs before the save, which would hide the generators} -body {
    set kit [sweeptest::kit sg13g2]
    set deck [bowstrip::sweep::deck $kit [bowstrip::sweep::plan $kit nfet fast_cold]]
    list [expr {[string first "noise v(sense)" $deck] < [string first "\nsave " $deck]}] \
        [regexp -line {^\.lib \S+/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ff$} $deck] \
        [regexp -line {^\.temp -40$} $deck]
} -result {1 1 1}

# ngspice refuses a save line of too many words, so no line holds more than 64.
test sweep-2.5 {every column term is saved for every device} -body {
    set kit [sweeptest::kit sky130]
    set deck [bowstrip::sweep::deck $kit [bowstrip::sweep::plan $kit nfet tt]]
    set lines [regexp -all -inline -line {^save .*$} $deck]
    set saved [concat {*}[lmap line $lines {lrange $line 1 end}]]
    list [llength $saved] [lindex $saved 0] [tcl::mathfunc::max {*}[lmap line $lines {expr {[llength $line] - 1}}]]
} -result {1260 {@m.xm0_0.msky130_fd_pr__nfet_g5v0d10v5[capbd]} 64}

# RAW FILES

set raw [file join $sweeptest::scratch raw]

test raw-1.1 {two plots, the second with the layout of the first} {
    set path [sweeptest::raw [file join $raw two.raw] {
        {{DC transfer characteristic} {v-sweep i(@m.x[id])} {{0 1.5} {0.5 2.5}}}
        {{DC transfer characteristic} {v-sweep i(@m.x[id])} {{0 3.5} {0.5 4.5}}}
    }]
    set plots [bowstrip::raw::read_file $path]
    list [llength $plots] [dict get [lindex $plots 0] variables] [dict get [lindex $plots 1] values]
} {2 {v-sweep {@m.x[id]}} {0.0 3.5 0.5 4.5}}

test raw-1.2 {plots of different layouts in one file} {
    set path [sweeptest::raw [file join $raw mixed.raw] {
        {noise {frequency a b} {{1e5 1 2}}}
        {noise {frequency a} {{1e5 7}}}
    }]
    lmap plot [bowstrip::raw::read_file $path] {dict get $plot values}
} {{100000.0 1.0 2.0} {100000.0 7.0}}

test raw-1.3 {missing file} -body {
    bowstrip::raw::read_file [file join $raw none.raw]
} -returnCodes error -match glob -result {no raw file *none.raw}

test raw-1.4 {plot cut short} -body {
    set path [sweeptest::raw [file join $raw short.raw] {{noise {frequency a b} {{1e5 1 2}}}}]
    set in [open $path rb]
    set data [read $in]
    close $in
    set out [open $path wb]
    puts -nonewline $out [string range $data 0 end-4]
    close $out
    bowstrip::raw::read_file $path
} -returnCodes error -result {short.raw: plot noise is cut short}

test raw-1.5 {complex plot} -body {
    bowstrip::raw::read_file [sweeptest::raw [file join $raw complex.raw] {{ac {frequency a} {{1 2}}}} complex]
} -returnCodes error -result {complex.raw: plot 'ac' is 'complex', only real plots are read}

test raw-1.6 {text in place of a raw file} -body {
    bowstrip::raw::read_file [sweeptest::write [file join $raw text.raw] "Title: test\nDate: now\n"]
} -returnCodes error -result {text.raw: plot 1 has no binary section}

test raw-1.7 {empty file} -body {
    bowstrip::raw::read_file [sweeptest::write [file join $raw empty.raw] ""]
} -returnCodes error -result {empty.raw holds no plot}

# NOISE GENERATORS

# One SKY130 device: a plan cut down to xm0_0 and one bias point.
proc sweeptest::noise_plan {} {
    dict create device nfet names {xm0_0} vds {0.1} vgs {1.0}
}

proc sweeptest::noise_raw {name generators values} {
    set prefix onoise.m.xm0_0.msky130_fd_pr__nfet_g5v0d10v5
    set variables [list frequency $prefix]
    foreach generator $generators {
        lappend variables $prefix.$generator
    }
    lappend variables onoise_spectrum
    set total [::tcl::mathop::+ {*}$values]
    sweeptest::raw [file join $::raw $name] [list [list noise $variables [list [list 1e5 $total {*}$values $total]]]]
}

test sweep-3.1 {thermal and flicker sums} {
    set path [sweeptest::noise_raw sums.raw {1overf id rd rs} {4e-24 1e-24 2e-25 3e-26}]
    set noise [bowstrip::sweep::read_noise [sweeptest::kit sky130] [sweeptest::noise_plan] $path]
    list [format %.4g [dict get $noise {xm0_0 thermal}]] [dict get $noise {xm0_0 flicker}] \
        [dict get $noise {xm0_0 negative}]
} {1.23e-24 4e-24 0}

test sweep-3.2 {one negative generator flags the point, though the sum stays positive} {
    set path [sweeptest::noise_raw negative.raw {1overf id rd} {3e-26 -6e-26 1.3e-25}]
    set noise [bowstrip::sweep::read_noise [sweeptest::kit sky130] [sweeptest::noise_plan] $path]
    list [expr {[dict get $noise {xm0_0 thermal}] > 0}] [dict get $noise {xm0_0 negative}]
} {1 1}

test sweep-3.3 {negative flicker flags the point too} {
    set path [sweeptest::noise_raw flicker.raw {1overf id} {-1e-30 1e-24}]
    dict get [bowstrip::sweep::read_noise [sweeptest::kit sky130] [sweeptest::noise_plan] $path] {xm0_0 negative}
} 1

test sweep-3.4 {generator the kit does not class} -body {
    set path [sweeptest::noise_raw unknown.raw {1overf id shot} {1e-24 1e-24 1e-25}]
    bowstrip::sweep::read_noise [sweeptest::kit sky130] [sweeptest::noise_plan] $path
} -returnCodes error -result {unknown.raw: generator 'shot' of xm0_0 is not classed in the kit descriptor}

test sweep-3.5 {device without flicker} -body {
    set path [sweeptest::noise_raw noflicker.raw {id rd} {1e-24 1e-25}]
    bowstrip::sweep::read_noise [sweeptest::kit sky130] [sweeptest::noise_plan] $path
} -returnCodes error -result {noflicker.raw: the noise of xm0_0 is missing}

test sweep-3.6 {generators that do not add up to the device total} -body {
    set prefix onoise.m.xm0_0.msky130_fd_pr__nfet_g5v0d10v5
    set path [sweeptest::raw [file join $raw total.raw] [list [list noise \
        [list frequency $prefix $prefix.1overf $prefix.id] {{1e5 3e-24 1e-24 1e-24}}]]]
    bowstrip::sweep::read_noise [sweeptest::kit sky130] [sweeptest::noise_plan] $path
} -returnCodes error -result {total.raw: the generators of xm0_0 do not add up to its total}

test sweep-3.7 {fewer noise runs than planned} -body {
    set plan [dict replace [sweeptest::noise_plan] vgs {1.0 1.1}]
    set path [sweeptest::noise_raw runs.raw {1overf id} {1e-24 1e-24}]
    bowstrip::sweep::read_noise [sweeptest::kit sky130] $plan $path
} -returnCodes error -result {runs.raw holds 1 noise runs, not 2}

test sweep-3.8 {a vector of another device} -body {
    set path [sweeptest::raw [file join $raw stranger.raw] {{noise {frequency onoise.m.xm9_9.other} {{1e5 1}}}}]
    bowstrip::sweep::read_noise [sweeptest::kit sky130] [sweeptest::noise_plan] $path
} -returnCodes error -result {stranger.raw: unexpected vector 'onoise.m.xm9_9.other'}

# OPERATING-POINT SWEEPS

test sweep-4.1 {sweep that does not run over the planned VGS} -body {
    set plan [dict create device nfet names {} vds {0.1} vgs {0 0.5} polarity 1]
    set path [sweeptest::raw [file join $raw vgs.raw] {{dc {v-sweep} {{0} {0.6}}}}]
    bowstrip::sweep::read_op [sweeptest::kit sky130] $plan $path
} -returnCodes error -result {vgs.raw: a sweep does not run over the planned VGS}

test sweep-4.2 {probe missing from a sweep} -body {
    set plan [dict create device nfet names {xm0_0} vds {0.1} vgs {0 0.5} polarity 1]
    set path [sweeptest::raw [file join $raw probe.raw] {{dc {v-sweep} {{0} {0.5}}}}]
    bowstrip::sweep::read_op [sweeptest::kit sky130] $plan $path
} -returnCodes error -result {probe.raw: @m.xm0_0.msky130_fd_pr__nfet_g5v0d10v5[capbd] is missing}

test sweep-4.3 {pfet sweep runs over negative VGS} {
    set plan [dict create device pfet names {} vds {0.1} vgs {0 0.5} polarity -1]
    set path [sweeptest::raw [file join $raw pvgs.raw] {{dc {v-sweep} {{0} {-0.5}}}}]
    llength [bowstrip::sweep::read_op [sweeptest::kit sky130] $plan $path]
} 1

test sweep-4.4 {ngspice errors in the log} {
    set dir [file join $sweeptest::scratch log]
    sweeptest::write [file join $dir run.log] "Doing analysis\nError: no such vector v(x)\nok\n"
    sweeptest::write [file join $dir run.err] "Warning: Noise measurement at a single frequency\n"
    bowstrip::sweep::log_errors $dir
} {{Error: no such vector v(x)}}

test sweep-4.5 {a clean log} {
    set dir [file join $sweeptest::scratch clean]
    sweeptest::write [file join $dir run.log] "Doing analysis at TEMP = 27\nNo. of Data Rows : 97\n"
    sweeptest::write [file join $dir run.err] "Warning: Noise measurement at a single frequency 100000 only!\n"
    bowstrip::sweep::log_errors $dir
} {}

# KITS AND COMMAND

proc sweeptest::bowstrip {args} {
    set status [catch {exec tclsh [file join $sweeptest::top bin bowstrip] {*}$args 2>@1} output]
    list $status [lindex [split $output \n] 0]
}

test kit-1.1 {unknown kit} -body {
    bowstrip::kit::load nokit
} -returnCodes error -result {unknown kit 'nokit': kits/nokit.tcl does not exist}

test kit-1.2 {descriptor without corners} -body {
    set kit [sweeptest::kit sky130]
    bowstrip::kit::check [dict remove $kit corners] sky130
} -returnCodes error -result {kit sky130: 'corners' is missing from the descriptor}

test kit-1.3 {corner without a supply} -body {
    set kit [sweeptest::kit sg13g2]
    dict unset kit corners slow_hot vdd
    bowstrip::kit::check $kit sg13g2
} -returnCodes error -result {kit sg13g2: corner slow_hot has no vdd}

test kit-1.4 {device without a probe} -body {
    set kit [sweeptest::kit sky130]
    dict unset kit devices pfet probe
    bowstrip::kit::check $kit sky130
} -returnCodes error -result {kit sky130: device pfet has no probe}

test kit-1.5 {descriptor that is not a dict} -body {
    bowstrip::kit::check {a b c} broken
} -returnCodes error -result {kit broken: the descriptor does not return a dict}

test kit-1.7 {length off the grid} -body {
    set kit [sweeptest::kit sky130]
    dict set kit devices nfet lengths {5e-7 1.0012e-6}
    bowstrip::kit::check $kit sky130
} -returnCodes error -result {kit sky130: device nfet: 1.0012e-6 m is off the 5 nm grid}

test kit-1.8 {length just on the grid} {
    set kit [sweeptest::kit sky130]
    dict set kit devices nfet lengths {5e-7 1.005e-6}
    bowstrip::kit::check $kit sky130
} {}

test kit-1.9 {finger just below the kit's narrowest} -body {
    set kit [sweeptest::kit sg13g2]
    dict set kit devices pfet finger_width 1.45e-7
    bowstrip::kit::check $kit sg13g2
} -returnCodes error -result {kit sg13g2: device pfet has a finger of 1.45e-7 m, below the kit's 1.5e-7 m}

test kit-1.10 {finger that is not a length} -body {
    set kit [sweeptest::kit sg13g2]
    dict set kit devices nfet finger_width 2um
    bowstrip::kit::check $kit sg13g2
} -returnCodes error -result {kit sg13g2: device nfet: '2um' is not a length}

test kit-1.6 {corners of the specification} {
    set kit [sweeptest::kit sky130]
    lmap corner {tt slow_hot fast_cold} {dict get $kit corners $corner}
} {{process tt section tt temp 27 vdd 3.3 res typ cap typ} {process ss section ss temp 125 vdd 3.0 res high cap high} {process ff section ff temp -40 vdd 3.6 res low cap low}}

test cli-1.1 {sweep on a kit that does not exist} {
    sweeptest::bowstrip sweep --kit nokit
} {1 {unknown kit 'nokit': kits/nokit.tcl does not exist}}

test cli-1.2 {unknown command} {
    sweeptest::bowstrip tabulate --kit sky130
} {1 {bowstrip: unknown command 'tabulate'}}

test cli-1.3 {unknown option} {
    sweeptest::bowstrip sweep --kit sky130 --corner tt
} {1 {bowstrip sweep: unknown option '--corner'}}

test cli-1.4 {option without a value} {
    sweeptest::bowstrip sweep --kit
} {1 {bowstrip sweep: option --kit needs a value}}

test cli-1.5 {no kit} {
    sweeptest::bowstrip sweep --jobs 2
} {1 {bowstrip sweep: --kit is required}}

test cli-1.6 {job count that is not a number} {
    sweeptest::bowstrip sweep --kit sky130 --jobs many
} {1 {bowstrip sweep: --jobs takes a whole number of at least 1, not 'many'}}

test cli-1.7 {no command} {
    lindex [sweeptest::bowstrip] 0
} 1

# ROWS

# One device at one point, its operating-point values in the sweep's order
# or scattered through the point among other vectors. By hand, per um of a
# 2 um finger: cgg = (4 + 0.6 + 0.6) fF / 2, cgs = (3 + 0.6) fF / 2,
# cgd = (0.004 + 0.6) fF / 2, cdd = (0.002 + 0.6 + 0.1) fF / 2.
proc sweeptest::rows_of {positions count} {
    set kit [sweeptest::kit sky130]
    set vars [bowstrip::sweep::opvars $kit]
    set values {capbd 1e-16 cdd 2e-18 cgbo 0 cgd -4e-18 cgdo 6e-16 cgg 4e-15 cgs -3e-15 cgso 6e-16
        gds 4e-7 gm 4e-5 gmbs 1.5e-5 id 5e-6 isub 1e-6 vdsat 0.16 vth 0.82}
    set data [lrepeat $count 9.0]
    set columns {}
    foreach var $vars position $positions {
        lset data $position [dict get $values $var]
        dict set columns [list xm0_0 $var] $position
    }
    set plan [dict create lengths {1e-06} vsb {0} vds {1} vgs {1} names {xm0_0} width 2e-6]
    set noise {{xm0_0 thermal} {2e-25} {xm0_0 flicker} {4e-24} {xm0_0 negative} {0}}
    bowstrip::sweep::rows $kit $plan [list [dict create data $data count $count columns $columns]] $noise
}

# ID is the drain terminal current, id plus isub: 6 uA over 2 um of width.
test sweep-6.1 {a row from values in order and from values scattered} {
    set ordered [sweeptest::rows_of {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14} 15]
    set scattered [sweeptest::rows_of {19 3 11 0 7 15 2 9 17 5 13 1 8 16 18} 20]
    list [expr {$ordered eq $scattered}] $ordered
} {1 {{1e-06 1 1 0 3e-06 6.66667 0.0666667 2.5 2.6e-15 1.8e-15 3.02e-16 3.51e-16 0.82 0.16 1e-25 2e-24 0}}}

# FAILED DECKS

set build [file join $sweeptest::scratch build]

test sweep-5.1 {a deck that ngspice refuses leaves no table} -body {
    set kit [sweeptest::kit sg13g2 {corners tt section} nosection]
    set table [bowstrip::sweep::table_path $build $kit nfet tt]
    sweeptest::write $table "old table\n"
    list [catch {bowstrip::sweep::one $kit nfet tt $build} message] [string match "ngspice failed*" $message] \
        [file exists $table]
} -result {1 1 0}

test sweep-5.2 {a deck whose noise does not parse leaves no table} -body {
    set kit [sweeptest::kit sg13g2 {noise thermal} {idid igig}]
    set kit [dict replace $kit sweep [dict create vgs {0.5 0.6 0.1} vds {1.0} vsb {0}]]
    dict set kit devices nfet lengths {1e-6}
    set table [bowstrip::sweep::table_path $build $kit nfet tt]
    list [catch {bowstrip::sweep::one $kit nfet tt $build} message] $message [file exists $table]
} -result {1 {noise.raw: generator 'ibd' of xm0_0 is not classed in the kit descriptor} 0}

test sweep-5.3 {a failed deck is named by the sweep} -body {
    set lines {}
    set failures [bowstrip::sweep::run [sweeptest::kit sky130] nofet tt $build 1 {lappend ::lines}]
    list [dict keys $failures] [lindex $lines 0]
} -result {nofet_tt {sweep: sky130 nofet_tt failed: kit sky130: unknown device 'nofet'}}

test sweep-5.4 {a small deck end to end} -body {
    set kit [sweeptest::kit sg13g2]
    set kit [dict replace $kit sweep [dict create vgs {0.5 0.7 0.1} vds {0.5 1.0} vsb {0 0.5}]]
    dict set kit devices nfet lengths {1e-6 2e-6}
    dict unset kit devices nfet look_up_lengths
    lassign [bowstrip::sweep::one $kit nfet tt $build] points flagged
    set table [bowstrip::table::load [bowstrip::sweep::table_path $build $kit nfet tt]]
    list $points $flagged [bowstrip::table::axes $table] [dict get [bowstrip::table::meta $table] corner]
} -result {24 0 {l {1e-06 2e-06} vgs {0.5 0.6 0.7} vds {0.5 1} vsb {0 0.5}} tt}

if {![info exists ::bowstrip_all]} {
    cleanupTests
}
