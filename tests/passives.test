package require tcltest 2.5
namespace import ::tcltest::*

set top [file dirname [file dirname [file normalize [info script]]]]

source [file join $top benches passives.tcl]

# A resistor length and a capacitor size that the descriptor was not fitted with.
namespace eval passivetest {
    variable top $::top
    variable cases [file join $::top tests cases]
    variable length 1.35e-5
    variable size {1.2e-5 7e-6}
    variable bound 0.02
    variable fresh {}
}

proc passivetest::kit {name args} {
    set kit [bowstrip::kit::load $name]
    foreach {path value} $args {
        dict set kit {*}$path $value
    }
    return $kit
}

proc passivetest::without {name args} {
    set kit [bowstrip::kit::load $name]
    dict unset kit {*}$args
    return $kit
}

# The resistor and the capacitor of a kit from a run of their own.
proc passivetest::fresh {name corner} {
    variable fresh
    variable length
    variable size
    variable top
    if {![dict exists $fresh $name]} {
        set kit [bowstrip::kit::load $name]
        set measured [passives::measure $kit $corner [list $length] [list $size] \
            [file join $top build test passives $name]]
        dict set fresh $name [list [dict get $measured resistances] [dict get $measured capacitances]]
    }
    dict get $fresh $name
}

# The descriptor's resistor and capacitor at the test sizes, at a corner.
proc passivetest::written {name corner} {
    variable length
    variable size
    set kit [bowstrip::kit::load $name]
    list [bowstrip::kit::resistance $kit $corner $length] [bowstrip::kit::capacitance $kit $corner {*}$size]
}

proc passivetest::outside {value reference} {
    variable bound
    expr {abs($value - $reference) > $bound * abs($reference)}
}

proc passivetest::read_file {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# AGAINST A FRESH SIMULATION

foreach kit {sky130 sg13g2} {
    test passives-1.$kit "$kit resistor and capacitor at slow_hot against a run of their own, within 2 %" -body {
        lassign [passivetest::fresh $kit slow_hot] resistance capacitance
        lassign [passivetest::written $kit slow_hot] ohms farads
        list [passivetest::outside $ohms $resistance] [passivetest::outside $farads $capacitance]
    } -result {0 0}
}

# A factor of 2, or the value of another corner, must fall outside the bound.
# On SKY130 the high corner reads above tt and the low corner below it, so a
# swap of the two shows.
test passives-2.1 {sky130: a factor of 2, the tt value and the fast_cold value at slow_hot are seen} -body {
    lassign [passivetest::fresh sky130 slow_hot] resistance capacitance
    set found {}
    foreach corner {tt fast_cold} {
        foreach value [passivetest::written sky130 $corner] reference [list $resistance $capacitance] {
            lappend found [passivetest::outside $value $reference]
        }
    }
    lappend found [passivetest::outside [expr {2 * $resistance}] $resistance] \
        [passivetest::outside [expr {2 * $capacitance}] $capacitance]
} -result {1 1 1 1 1 1}

test passives-2.2 {sky130: high above tt, low below it} -body {
    lassign [passivetest::written sky130 tt] ohms farads
    lassign [passivetest::written sky130 slow_hot] high_ohms high_farads
    lassign [passivetest::written sky130 fast_cold] low_ohms low_farads
    list [expr {$high_ohms > $ohms}] [expr {$high_farads > $farads}] \
        [expr {$low_ohms < $ohms}] [expr {$low_farads < $farads}]
} -result {1 1 1 1}

test passives-2.3 {sg13g2: a factor of 2 and the tt and fast_cold values at slow_hot are seen} -body {
    lassign [passivetest::fresh sg13g2 slow_hot] resistance capacitance
    set found {}
    foreach corner {tt fast_cold} {
        foreach value [passivetest::written sg13g2 $corner] reference [list $resistance $capacitance] {
            lappend found [passivetest::outside $value $reference]
        }
    }
    lappend found [passivetest::outside [expr {2 * $resistance}] $resistance] \
        [passivetest::outside [expr {2 * $capacitance}] $capacitance]
} -result {1 1 1 1 1 1}

# MODEL LINES

foreach {kit corner} {sky130 slow_hot sg13g2 fast_cold} {
    test passives-3.$kit "$kit model lines at $corner are those of signoff sim" -body {
        set expected [passivetest::read_file [file join $passivetest::cases signoff_models_${kit}_$corner.spice]]
        set expected [string map [list "{PDK_ROOT}" [bowstrip::kit::pdk_root]] [string trimright $expected \n]]
        expr {[bowstrip::kit::model_lines [bowstrip::kit::load $kit] $corner] eq $expected}
    } -result 1
}

test passives-3.1 {sky130 tt keeps the nominal passives} -body {
    set lines [bowstrip::kit::model_lines [bowstrip::kit::load sky130] tt]
    list [string match *parameters_res_nom.spice* $lines] [string match *res_typical__cap_typical__lin.spice* $lines] \
        [string match *res_high* $lines]
} -result {1 1 0}

test passives-3.2 {sky130 fast_cold takes the low passives} -body {
    set lines [bowstrip::kit::model_lines [bowstrip::kit::load sky130] fast_cold]
    list [string match *parameters_fet_ff.spice* $lines] [string match *parameters_cap_low.spice* $lines] \
        [string match *rescap/res_low__cap_low.spice* $lines] [string match *_nom* $lines]
} -result {1 1 1 0}

test passives-3.3 {a section written out with the section it calls} -body {
    set path [file join $passivetest::cases models_nested.lib]
    string map [list $passivetest::cases CASES] [bowstrip::kit::section_cards [bowstrip::kit::load sky130] $path outer]
} -result {{.param corner_factor=1} {.include CASES/parts/first.spice} {.include CASES/parts/second.spice}}

test passives-3.4 {a section the library does not have} -body {
    set path [file join $passivetest::cases models_nested.lib]
    list [catch {bowstrip::kit::section_cards [bowstrip::kit::load sky130] $path middle} message] \
        [string map [list $passivetest::cases/ {}] $message]
} -result {1 {kit sky130: models_nested.lib has no section middle}}

test passives-3.5 {passive files that the section does not name} -body {
    set kit [passivetest::kit sky130 passive_swaps {res_none res_{res}}]
    bowstrip::kit::model_lines $kit slow_hot
} -returnCodes error -result {kit sky130: the models at slow_hot name no res_none to replace}

test passives-3.6 {unknown corner} -body {
    bowstrip::kit::model_lines [bowstrip::kit::load sg13g2] typical
} -returnCodes error -result {kit sg13g2: unknown corner 'typical'}

# RESISTANCE

test passives-4.1 {resistance at the shortest length} -body {
    set kit [bowstrip::kit::load sky130]
    expr {[bowstrip::kit::resistance $kit tt 5e-7] == 2082.7 * 5e-7 / 1.41e-6 + 48.089}
} -result 1

test passives-4.2 {resistance one step below the shortest length} -body {
    bowstrip::kit::resistance [bowstrip::kit::load sky130] tt 4.95e-7
} -returnCodes error -result {kit sky130: resistor: 4.95e-7 m is shorter than the kit's 5e-7 m}

test passives-4.3 {resistance off the grid} -body {
    bowstrip::kit::resistance [bowstrip::kit::load sg13g2] tt 1.0002e-5
} -returnCodes error -result {kit sg13g2: resistor: 1.0002e-5 m is off the 5 nm grid}

test passives-4.4 {resistance of a garbled length} -body {
    bowstrip::kit::resistance [bowstrip::kit::load sg13g2] tt 10u
} -returnCodes error -result {kit sg13g2: resistor: '10u' is not a length}

test passives-4.5 {resistance at an unknown corner} -body {
    bowstrip::kit::resistance [bowstrip::kit::load sky130] hot 1e-5
} -returnCodes error -result {kit sky130: unknown corner 'hot'}

test passives-4.6 {resistance of a length that is not a number} -body {
    bowstrip::kit::resistance [bowstrip::kit::load sky130] tt NaN
} -returnCodes error -result {kit sky130: resistor: 'NaN' is not a length}

# RESISTOR LENGTH

# By hand at tt: (20 kohm - 48.089 ohm) * 1.41 um / 2082.7 ohm = 13.5075 um,
# up to 13.510 um on the grid.

test passives-5.1 {the value of a grid length gives that length} -body {
    set kit [bowstrip::kit::load sg13g2]
    bowstrip::kit::resistor_length $kit slow_hot [bowstrip::kit::resistance $kit slow_hot 1e-5]
} -result 1e-05

test passives-5.2 {a value just above a grid length needs the next step} -body {
    set kit [bowstrip::kit::load sg13g2]
    set ohms [expr {[bowstrip::kit::resistance $kit slow_hot 1e-5] * (1 + 1e-9)}]
    bowstrip::kit::resistor_length $kit slow_hot $ohms
} -result 1.0005e-05

test passives-5.3 {a value just below a grid length stays on it} -body {
    set kit [bowstrip::kit::load sky130]
    set ohms [expr {[bowstrip::kit::resistance $kit fast_cold 1e-5] * (1 - 1e-9)}]
    bowstrip::kit::resistor_length $kit fast_cold $ohms
} -result 1e-05

test passives-5.4 {the value of the shortest length} -body {
    set kit [bowstrip::kit::load sky130]
    bowstrip::kit::resistor_length $kit tt [bowstrip::kit::resistance $kit tt 5e-7]
} -result 5e-07

# 0.5 um gives 786.6 ohm at tt.
test passives-5.5 {a value below that of the shortest length} -body {
    bowstrip::kit::resistor_length [bowstrip::kit::load sky130] tt 785
} -returnCodes error -result {kit sky130: resistor: 785 ohm at tt needs 4.989e-07 m, shorter than the kit's 5e-7 m}

test passives-5.6 {a larger value at a higher corner needs a longer resistor} -body {
    set kit [bowstrip::kit::load sky130]
    list [bowstrip::kit::resistor_length $kit tt 20000] [bowstrip::kit::resistor_length $kit slow_hot 20000] \
        [bowstrip::kit::resistor_length $kit tt 25000]
} -result {1.351e-05 1.176e-05 1.6895e-05}

test passives-5.7 {a garbled value} -body {
    bowstrip::kit::resistor_length [bowstrip::kit::load sg13g2] tt 20k
} -returnCodes error -result {kit sg13g2: resistor: '20k' is not a resistance}

test passives-5.8 {a value that is not positive} -body {
    bowstrip::kit::resistor_length [bowstrip::kit::load sg13g2] tt -2e4
} -returnCodes error -result {kit sg13g2: resistor: '-2e4' is not a resistance}

test passives-5.9 {resistor length at an unknown corner} -body {
    bowstrip::kit::resistor_length [bowstrip::kit::load sg13g2] nocorner 2e4
} -returnCodes error -result {kit sg13g2: unknown corner 'nocorner'}

test passives-5.10 {a value in hexadecimal} -body {
    bowstrip::kit::resistor_length [bowstrip::kit::load sky130] tt 0x4e20
} -returnCodes error -result {kit sky130: resistor: '0x4e20' is not a resistance}

# CAPACITANCE

test passives-6.1 {capacitance at the smallest and the largest side} -body {
    set kit [bowstrip::kit::load sg13g2]
    list [expr {[bowstrip::kit::capacitance $kit tt 2e-6 7.5e-5] == 1.5e-3 * 2e-6 * 7.5e-5 + 4e-11 * 2 * (2e-6 + 7.5e-5)}] \
        [expr {[bowstrip::kit::capacitance $kit tt 7.5e-5 2e-6] == [bowstrip::kit::capacitance $kit tt 2e-6 7.5e-5]}]
} -result {1 1}

foreach {name width length side} {
    6.2 1.995e-6 1e-5 1.995e-6
    6.3 1e-5 1.995e-6 1.995e-6
} {
    test passives-$name "a side one step below the smallest, as W ($width) and as L ($length)" -body {
        bowstrip::kit::capacitance [bowstrip::kit::load sky130] tt $width $length
    } -returnCodes error -result "kit sky130: capacitor: a side of $side m is below the kit's 2e-6 m"
}

foreach {name width length} {
    6.4 7.5005e-5 1e-5
    6.5 1e-5 7.5005e-5
} {
    test passives-$name "sg13g2: a side one step above the largest, as W ($width) and as L ($length)" -body {
        bowstrip::kit::capacitance [bowstrip::kit::load sg13g2] tt $width $length
    } -returnCodes error -result {kit sg13g2: capacitor: a side of 7.5005e-5 m is above the kit's 7.5e-5 m}
}

test passives-6.6 {sky130 has no largest side} -body {
    set kit [bowstrip::kit::load sky130]
    expr {[bowstrip::kit::capacitance $kit tt 1e-4 1e-4] > 2e-11}
} -result 1

test passives-6.7 {a garbled side} -body {
    bowstrip::kit::capacitance [bowstrip::kit::load sky130] tt 1e-5 ten
} -returnCodes error -result {kit sky130: capacitor: 'ten' is not a length}

test passives-6.8 {a side off the grid} -body {
    bowstrip::kit::capacitance [bowstrip::kit::load sg13g2] fast_cold 1.0001e-5 1e-5
} -returnCodes error -result {kit sg13g2: capacitor: 1.0001e-5 m is off the 5 nm grid}

test passives-6.9 {capacitance at an unknown corner} -body {
    bowstrip::kit::capacitance [bowstrip::kit::load sg13g2] wcs 1e-5 1e-5
} -returnCodes error -result {kit sg13g2: unknown corner 'wcs'}

# KIT CHECK

test passives-7.1 {descriptor without a resistor} -body {
    bowstrip::kit::check [passivetest::without sky130 resistor] sky130
} -returnCodes error -result {kit sky130: 'resistor' is missing from the descriptor}

test passives-7.2 {descriptor without a capacitor} -body {
    bowstrip::kit::check [passivetest::without sg13g2 capacitor] sg13g2
} -returnCodes error -result {kit sg13g2: 'capacitor' is missing from the descriptor}

test passives-7.3 {resistor without its shortest length} -body {
    bowstrip::kit::check [passivetest::without sg13g2 resistor min_length] sg13g2
} -returnCodes error -result {kit sg13g2: resistor has no min_length}

test passives-7.4 {capacitor without its smallest side} -body {
    bowstrip::kit::check [passivetest::without sky130 capacitor min_side] sky130
} -returnCodes error -result {kit sky130: capacitor has no min_side}

test passives-7.5 {capacitor without a perimeter at one corner} -body {
    bowstrip::kit::check [passivetest::without sky130 capacitor corners fast_cold perimeter] sky130
} -returnCodes error -result {kit sky130: capacitor has no perimeter at fast_cold}

test passives-7.6 {a garbled sheet resistance} -body {
    bowstrip::kit::check [passivetest::kit sg13g2 {resistor corners tt sheet} 1.4k] sg13g2
} -returnCodes error -result {kit sg13g2: resistor sheet at tt is not a positive number: '1.4k'}

test passives-7.7 {a resistor width off the grid} -body {
    bowstrip::kit::check [passivetest::kit sky130 {resistor width} 1.412e-6] sky130
} -returnCodes error -result {kit sky130: resistor width: 1.412e-6 m is off the 5 nm grid}

test passives-7.8 {corner without its passive corner} -body {
    bowstrip::kit::check [passivetest::without sky130 corners slow_hot res] sky130
} -returnCodes error -result {kit sky130: corner slow_hot has no res}

test passives-7.9 {corner without a section the models need} -body {
    bowstrip::kit::check [passivetest::without sg13g2 corners fast_cold dio] sg13g2
} -returnCodes error -result {kit sg13g2: corner fast_cold has no dio for the models}

test passives-7.10 {largest side below the smallest} -body {
    bowstrip::kit::check [passivetest::kit sg13g2 {capacitor max_side} 1.995e-6] sg13g2
} -returnCodes error -result {kit sg13g2: capacitor max_side is below its min_side}

test passives-7.11 {resistor that is not a dict} -body {
    bowstrip::kit::check [passivetest::kit sky130 resistor {a b c}] sky130
} -returnCodes error -result {kit sky130: 'resistor' is not a dict}

test passives-7.12 {section written out neither yes nor no} -body {
    bowstrip::kit::check [passivetest::kit sky130 inline_sections maybe] sky130
} -returnCodes error -result {kit sky130: inline_sections is 0 or 1, not 'maybe'}

# BENCH

test passives-8.1 {a fit of two exact lines gives them back} -body {
    set kit [bowstrip::kit::load sky130]
    set measured {resistances {1458.089 14148.089} capacitances {6.2e-14 1.51e-12}}
    set figures [passives::fit $kit $measured {1.41e-6 1.41e-5} {{5e-6 5e-6} {2.5e-5 2.5e-5}}]
    lmap {name value} $figures {format %.5g $value}
} -result {1410 48.089 0.0024 1e-10}

test passives-8.2 {two capacitors of one shape cannot be fitted} -body {
    passives::fit [bowstrip::kit::load sky130] {resistances {1 2} capacitances {1e-13 1e-13}} {1e-6 2e-6} \
        {{5e-6 5e-6} {5e-6 5e-6}}
} -returnCodes error -result {passives: the two capacitor sizes have the same shape}

test passives-8.3 {an instance with a placeholder the bench does not fill} -body {
    set kit [passivetest::kit sg13g2 {capacitor instance} {{name} {top} {bottom} cap_cmim w={w_um}u l={l_um}u m={m}}]
    passives::instance $kit capacitor {name xc0 top c0 bottom 0 w_um 5 l_um 5}
} -returnCodes error -result {kit sg13g2: the capacitor instance has {m}, which the bench does not fill}

test passives-8.4 {a run whose deck ngspice refuses fails} -body {
    set kit [passivetest::kit sg13g2 {resistor instance} {{name} {a} {b} {body} norhigh w={w_um}u l={l_um}u}]
    set dir [file join $passivetest::top build test passives refused]
    list [catch {passives::measure $kit tt {1e-5} {{1e-5 1e-5}} $dir} message] [string match passives:* $message]
} -result {1 1}

# SEGMENTS

test passives-5.1 {a resistor of exactly the longest segment stays whole} {
    bowstrip::kit::segments [bowstrip::kit::load sky130] 2.5e-5
} 2.5e-05

test passives-5.2 {one grid step past the longest segment splits in two, one step apart} {
    bowstrip::kit::segments [bowstrip::kit::load sky130] 2.5005e-5
} {1.2505e-05 1.25e-05}

test passives-5.3 {59.755 um in three segments that add up to it} {
    set pieces [bowstrip::kit::segments [bowstrip::kit::load sky130] 5.9755e-5]
    list $pieces [expr {abs([tcl::mathop::+ {*}$pieces] - 5.9755e-5) < 1e-15}]
} {{1.992e-05 1.992e-05 1.9915e-05} 1}

test passives-5.4 {series resistance against a hand calculation of three segments with their heads} {
    # 2082.7 x 59.755 / 1.41 + 3 x 48.089 = 88407.9 ohm at tt
    format %.1f [bowstrip::kit::series_resistance [bowstrip::kit::load sky130] tt 5.9755e-5]
} 88407.9

test passives-5.5 {the shortest series length meets its ohms and one step less does not} {
    set kit [bowstrip::kit::load sky130]
    set length [bowstrip::kit::series_length $kit tt 3e5]
    list [expr {[bowstrip::kit::series_resistance $kit tt $length] >= 3e5}] \
        [expr {[bowstrip::kit::series_resistance $kit tt [expr {$length - 5e-9}]] < 3e5}] \
        [llength [bowstrip::kit::segments $kit $length]]
} {1 1 9}

test passives-5.6 {segments of a length off the grid are refused} -body {
    bowstrip::kit::segments [bowstrip::kit::load sky130] 5.00001e-5
} -returnCodes error -match glob -result {kit sky130: resistor*grid*}

if {![info exists ::bowstrip_all]} {
    cleanupTests
}
