package require tcltest 2.5
namespace import ::tcltest::*

set top [file dirname [file dirname [file normalize [info script]]]]

source [file join $top benches bias_op.tcl]

# The sizes files come from make size, which the test target runs first.
namespace eval biasoptest {
    variable build [file join $::top build]
    variable runs [file join $::top build test bias_op]
    variable cases [file join $::top tests cases]
    variable rows {}
}

# Sizer and ngspice at tt, run once a kit.
proc biasoptest::rows {kit} {
    variable rows
    variable build
    variable runs
    if {![dict exists $rows $kit]} {
        dict set rows $kit [biasop::compare $kit $build tt [file join $runs $kit]]
    }
    dict get $rows $kit
}

# The ngspice figures at tt, by quantity.
proc biasoptest::figures {kit} {
    set figures {}
    foreach row [rows $kit] {
        dict set figures [lindex $row 1] [lindex $row 3]
    }
    return $figures
}

# Figures scaled or shifted quantity by quantity, as a sizer that is off would give.
proc biasoptest::shifted {figures args} {
    foreach {name operation amount} $args {
        set value [dict get $figures $name]
        dict set figures $name [expr {$operation eq "times" ? $value * $amount : $value + $amount}]
    }
    return $figures
}

proc biasoptest::outside {predicted figures} {
    biasop::outside [biasop::rows tt $predicted $figures]
}

proc biasoptest::read_case {name} {
    variable cases
    set in [open [file join $cases $name]]
    set text [read $in]
    close $in
    return $text
}

# A run folder holding a case as the log and error output of ngspice.
proc biasoptest::run_folder {name stdout stderr} {
    variable runs
    variable cases
    set dir [file join $runs $name]
    file delete -force $dir
    file mkdir $dir
    file copy [file join $cases $stdout] [file join $dir run.log]
    if {$stderr eq ""} {
        close [open [file join $dir run.err] w]
    } else {
        file copy [file join $cases $stderr] [file join $dir run.err]
    }
    return $dir
}

# AGAINST NGSPICE

foreach kit {sky130 sg13g2} {
    test bias_op-1.$kit "$kit bias core at tt within 10 % and 25 mV of ngspice" -body {
        lmap row [biasoptest::rows $kit] {
            lassign $row corner name sizer ngspice difference outside
            if {!$outside} continue
            list $name [format %.4g $sizer] [format %.4g $ngspice]
        }
    } -result {}
}

# THE BOUNDS SEE A WRONG SIZER

foreach kit {sky130 sg13g2} {
    test bias_op-2.$kit "a factor of 2 in the $kit currents is outside the bound" -body {
        set figures [biasoptest::figures $kit]
        list [biasoptest::outside $figures $figures] \
            [biasoptest::outside [biasoptest::shifted $figures mb2_current times 2 mb1_current times 2] $figures]
    } -result {{} {{tt mb2_current} {tt mb1_current}}}
}

# The SKY130 resistor is 15 % higher at slow_hot than at tt. SG13G2's moves
# by less than 1 %, so only SKY130 can show this.
test bias_op-2.3 {the tt resistor used at slow_hot is outside the bound} -body {
    lassign [biasop::load sky130 $biasoptest::build] ctx sizing
    set right [biasop::predicted $ctx $sizing slow_hot]
    dict set sizing resistance slow_hot [dict get $sizing resistance tt]
    set wrong [biasop::predicted $ctx $sizing slow_hot]
    # The nodes move with the sizing and may stay inside 25 mV; both currents may not.
    set caught [lmap pair [biasop::outside [biasop::rows slow_hot $wrong $right]] {lindex $pair 1}]
    list [expr {"mb2_current" in $caught}] [expr {"mb1_current" in $caught}]
} -result {1 1}

test bias_op-3.1 {currents just past 10 % are outside, sizer high or low} -body {
    set figures [biasop::parse [biasoptest::read_case bias_op_good.stdout]]
    lmap factor {1.101 0.899 1.099 0.901} {
        llength [biasoptest::outside [biasoptest::shifted $figures mb2_current times $factor mb1_current times $factor] $figures]
    }
} -result {2 2 0 0}

test bias_op-3.2 {voltages just past 25 mV are outside, sizer high or low} -body {
    set figures [biasop::parse [biasoptest::read_case bias_op_good.stdout]]
    lmap shift {0.0251 -0.0251 0.0249 -0.0249} {
        llength [biasoptest::outside [biasoptest::shifted $figures vbp plus $shift vbn plus $shift] $figures]
    }
} -result {2 2 0 0}

# RUN OUTPUT

test bias_op-4.1 {a log with all four figures} -body {
    biasop::parse [biasoptest::read_case bias_op_good.stdout]
} -result {mb2_current 2.462976e-06 mb1_current 3.917525e-06 vbp 1.909489e+00 vbn 9.719382e-01}

test bias_op-4.2 {a missing figure fails} -body {
    biasop::parse [biasoptest::read_case bias_op_missing.stdout]
} -returnCodes error -result {bias_op: ngspice printed no vbn}

test bias_op-4.3 {a garbled number fails} -body {
    biasop::parse [biasoptest::read_case bias_op_garbled.stdout]
} -returnCodes error -result {bias_op: mb1_current is '3.9175.25e-06', not a number}

test bias_op-4.4 {NaN fails} -body {
    biasop::parse [string map {9.719382e-01 nan} [biasoptest::read_case bias_op_good.stdout]]
} -returnCodes error -result {bias_op: vbn is 'nan', not a number}

test bias_op-4.5 {a figure printed twice fails} -body {
    set text [biasoptest::read_case bias_op_good.stdout]
    biasop::parse "$text\nv(vbp) = 1.9e+00\n"
} -returnCodes error -result {bias_op: vbp is printed twice}

test bias_op-4.6 {a run whose error output reports an error fails} -body {
    biasop::read_run [biasoptest::run_folder failed bias_op_failed.stdout bias_op_failed.stderr]
} -returnCodes error -match glob -result {bias_op: ngspice reports Error: unknown subckt*}

test bias_op-4.7 {a good log beside an error in the error output still fails} -body {
    biasop::read_run [biasoptest::run_folder good_failed bias_op_good.stdout bias_op_failed.stderr]
} -returnCodes error -match glob -result {bias_op: ngspice reports Error: unknown subckt*}

test bias_op-4.8 {a good log and no error output is read} -body {
    dict get [biasop::read_run [biasoptest::run_folder good bias_op_good.stdout ""]] mb2_current
} -result 2.462976e-06

test bias_op-4.9 {ngspice failing on a deck fails the run} -body {
    set kit [bowstrip::kit::load sky130]
    set deck [join [list "* bias core with an unknown device" [bowstrip::kit::model_lines $kit tt] \
        "vdd vdd 0 dc 3.3" "xmb1_0 vbp vbp vdd vdd no_such_device L=1 W=2" .op .control run quit .endc .end] \n]
    biasop::run $kit [file join $biasoptest::runs unknown] $deck
} -returnCodes error -match glob -result {bias_op: ngspice failed*}

test bias_op-4.10 {a loop with no current fails} -body {
    set figures [biasop::parse [biasoptest::read_case bias_op_good.stdout]]
    biasop::started [dict replace $figures mb2_current 3e-12] tt
} -returnCodes error -result {bias_op: mb2_current at tt is 3e-12 A, the loop settled with no current}

# INPUTS

test bias_op-5.1 {no sizes file fails and names the file} -body {
    biasop::load sky130 [file join $biasoptest::runs empty]
} -returnCodes error -match glob -result {bias_op: no sizes file at */empty/sky130/fdfc_ota/sizes.tcl; run make size KIT=sky130 first}

test bias_op-5.2 {an unknown kit fails} -body {
    biasop::load nokit $biasoptest::build
} -returnCodes error -result {unknown kit 'nokit': kits/nokit.tcl does not exist}

if {![info exists ::bowstrip_all]} {
    cleanupTests
}
