package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] layout sky130 mim.tcl]

namespace eval mimtest {
    variable single {name Cc1 side 14.005 nets {top bottom}}
    variable pair {names {Cs1 Cs2} side 9.85 nets {{cstp csbp} {cstn csbn}}}
}

proc mimtest::with {params args} {
    foreach {key value} $args {
        dict set params $key $value
    }
    return $params
}

proc mimtest::size {plan} {
    list [dict get $plan width] [dict get $plan height]
}

# A range mirrored about the centre of a leaf of the given width.
proc mimtest::mirrored {range width} {
    lassign $range x0 x1
    list [expr {$width - $x1}] [expr {$width - $x0}]
}

# Centre-to-centre distance of the closest stubs of different nets.
proc mimtest::closest {pins} {
    set stubs {}
    dict for {net ranges} $pins {
        foreach range $ranges {
            lappend stubs [list $net [expr {([lindex $range 0] + [lindex $range 1]) / 2}]]
        }
    }
    set closest Inf
    foreach a $stubs {
        foreach b $stubs {
            if {[lindex $a 0] ne [lindex $b 0]} {
                set closest [expr {min($closest, abs([lindex $a 1] - [lindex $b 1]))}]
            }
        }
    }
    return $closest
}

# SINGLE CAPACITOR

test mim-1.1 {14.005 um capacitor against a hand calculation} {
    # 1.19 um each side: 16.385 um wide. 2.04 um under the mimcap and 1.19 um
    # over it: 17.235 um high. Half the side on the grid is 7 um, so the
    # stubs sit 0.35 um each side of 8.19 um.
    set plan [mim::sky130::plan $mimtest::single]
    list {*}[mimtest::size $plan] [dict get $plan pins]
} {16385 17235 {top {{8340 8740}} bottom {{7640 8040}}}}

test mim-1.2 {sides in use and the kit minimum} {
    lmap side {2 9.85 24.035} {
        mimtest::size [mim::sky130::plan [mimtest::with $mimtest::single side $side]]
    }
} {{4380 5230} {12230 13080} {26415 27265}}

test mim-1.3 {top plate first} {
    set plan [mim::sky130::plan [mimtest::with $mimtest::single nets {cstp csbp}]]
    set capacitor [lindex [dict get $plan capacitors] 0]
    list [dict keys [dict get $plan pins]] [dict get $capacitor top] [dict get $capacitor bottom]
} {{cstp csbp} cstp csbp}

test mim-1.4 {stubs 700 nm apart and clear of the side edges} {
    lmap side {2 9.85 14.005 24.035} {
        set plan [mim::sky130::plan [mimtest::with $mimtest::single side $side]]
        set ranges [concat {*}[dict values [dict get $plan pins]]]
        set inner [::tcl::mathfunc::min {*}[lmap range $ranges {lindex $range 0}]]
        set outer [::tcl::mathfunc::max {*}[lmap range $ranges {lindex $range 1}]]
        list [mimtest::closest [dict get $plan pins]] \
            [expr {$inner >= 150 && $outer <= [dict get $plan width] - 150}]
    }
} {{700 1} {700 1} {700 1} {700 1}}

test mim-1.5 {via3 and strap 300 nm over the bottom edge, mimcap 1.34 um over the pad} {
    set levels [dict get [mim::sky130::plan $mimtest::single] levels]
    list [dict get $levels strap] [dict get $levels via_bottom] [dict get $levels via_top] \
        [dict get $levels pad] [dict get $levels plate]
} {300 340 660 700 2040}

test mim-1.6 {kit named as sky130} {
    mimtest::size [mim::sky130::plan [mimtest::with $mimtest::single kit sky130]]
} {16385 17235}

# MATCHED PAIR

test mim-2.1 {pair of 9.85 um capacitors, each in a single leaf's width} {
    set plan [mim_pair::sky130::plan $mimtest::pair]
    list {*}[mimtest::size $plan] [dict get $plan pins]
} {24460 13080 {cstp {{6265 6665}} csbp {{5565 5965}} cstn {{17795 18195}} csbn {{18495 18895}}}}

test mim-2.2 {pins mirrored about the centre in both orders of nets} {
    lmap nets {{{cstp csbp} {cstn csbn}} {{cstn csbn} {cstp csbp}}} {
        set plan [mim_pair::sky130::plan [mimtest::with $mimtest::pair nets $nets]]
        set pins [dict get $plan pins]
        set width [dict get $plan width]
        lmap {left right} {cstp cstn csbp csbn} {
            expr {[mimtest::mirrored [lindex [dict get $pins $left] 0] $width] eq [lindex [dict get $pins $right] 0]}
        }
    }
} {{1 1} {1 1}}

test mim-2.3 {mimcaps mirrored about the centre} {
    set plan [mim_pair::sky130::plan [mimtest::with $mimtest::pair side 14.005]]
    lassign [dict get $plan capacitors] left right
    list [dict get $plan width] [dict get $left x0] [dict get $right x0] \
        [dict get $left y0] [dict get $right y0]
} {32770 1190 17575 2040 2040}

test mim-2.4 {pair of 14.005 um capacitors, pins off the grid centre mirrored} {
    dict get [mim_pair::sky130::plan [mimtest::with $mimtest::pair side 14.005]] pins
} {cstp {{8340 8740}} csbp {{7640 8040}} cstn {{24030 24430}} csbn {{24730 25130}}}

test mim-2.5 {shared bottom net brings out two stubs} {
    set plan [mim_pair::sky130::plan [mimtest::with $mimtest::pair nets {{cstp vcm} {cstn vcm}}]]
    list [dict get $plan pins vcm] [mimtest::closest [dict get $plan pins]]
} {{{5565 5965} {18495 18895}} 700}

test mim-2.6 {pair at the kit minimum} {
    mimtest::size [mim_pair::sky130::plan [mimtest::with $mimtest::pair side 2]]
} {8760 5230}

# LIMITS AND BAD INPUT

test mim-3.1 {side just below the kit minimum} -body {
    mim::sky130::plan [mimtest::with $mimtest::single side 1.995]
} -returnCodes error -result {side of Cc1 is 1.995 um, below the kit minimum 2.0 um}

test mim-3.2 {side off the grid} -body {
    mim::sky130::plan [mimtest::with $mimtest::single side 14.002]
} -returnCodes error -result {side of Cc1 = 14.002 um is off the 5 nm grid}

test mim-3.3 {garbled side} -body {
    mim::sky130::plan [mimtest::with $mimtest::single side 14um]
} -returnCodes error -result {side of Cc1 must be a positive length in um, got '14um'}

test mim-3.4 {side of zero} -body {
    mim::sky130::plan [mimtest::with $mimtest::single side 0]
} -returnCodes error -result {side of Cc1 must be a positive length in um, got '0'}

test mim-3.5 {missing side} -body {
    mim::sky130::plan [dict remove $mimtest::single side]
} -returnCodes error -result {mim parameter 'side' is missing}

test mim-3.6 {missing nets} -body {
    mim::sky130::plan [dict remove $mimtest::single nets]
} -returnCodes error -result {mim parameter 'nets' is missing}

test mim-3.7 {misspelt key} -body {
    mim::sky130::plan [mimtest::with $mimtest::single sides 2]
} -returnCodes error -result {mim parameter 'sides' is not one of name, side, nets or kit}

test mim-3.8 {parameters that are not a dict} -body {
    mim::sky130::plan {name Cc1 side}
} -returnCodes error -result {mim parameters are not a dict}

test mim-3.9 {one net} -body {
    mim::sky130::plan [mimtest::with $mimtest::single nets top]
} -returnCodes error -result {nets of Cc1 must be two, top plate first, got 'top'}

test mim-3.10 {unbalanced brace in the nets} -body {
    mim::sky130::plan [mimtest::with $mimtest::single nets "top \{bottom"]
} -returnCodes error -result "nets of Cc1 must be two, top plate first, got 'top \{bottom'"

test mim-3.11 {both plates on one net} -body {
    mim::sky130::plan [mimtest::with $mimtest::single nets {top top}]
} -returnCodes error -result {both plates of Cc1 are on net top}

test mim-3.12 {garbled net name} -body {
    mim::sky130::plan [mimtest::with $mimtest::single nets {top cs-b}]
} -returnCodes error -result {net 'cs-b' of Cc1 is not a net name}

test mim-3.13 {garbled capacitor name} -body {
    mim::sky130::plan [mimtest::with $mimtest::single name C.1]
} -returnCodes error -result {capacitor name 'C.1' is not a device name}

test mim-3.14 {unknown kit} -body {
    mim::sky130::plan [mimtest::with $mimtest::single kit nokit]
} -returnCodes error -result {mim leaf is drawn for sky130, not for kit 'nokit'}

test mim-4.1 {pair side just below the kit minimum} -body {
    mim_pair::sky130::plan [mimtest::with $mimtest::pair side 1.995]
} -returnCodes error -result {side of Cs1 and Cs2 is 1.995 um, below the kit minimum 2.0 um}

test mim-4.2 {pair side off the grid} -body {
    mim_pair::sky130::plan [mimtest::with $mimtest::pair side 9.853]
} -returnCodes error -result {side of Cs1 and Cs2 = 9.853 um is off the 5 nm grid}

test mim-4.3 {pair with one name} -body {
    mim_pair::sky130::plan [mimtest::with $mimtest::pair names Cs1]
} -returnCodes error -result {names of the pair must be two, got 'Cs1'}

test mim-4.4 {pair with one name twice} -body {
    mim_pair::sky130::plan [mimtest::with $mimtest::pair names {Cs1 Cs1}]
} -returnCodes error -result {both capacitors of the pair are named Cs1}

test mim-4.5 {pair with the nets of one capacitor} -body {
    mim_pair::sky130::plan [mimtest::with $mimtest::pair nets {{cstp csbp}}]
} -returnCodes error -result {nets of the pair must be two pairs, one for each capacitor, got '{cstp csbp}'}

test mim-4.6 {second capacitor with one net} -body {
    mim_pair::sky130::plan [mimtest::with $mimtest::pair nets {{cstp csbp} cstn}]
} -returnCodes error -result {nets of Cs2 must be two, top plate first, got 'cstn'}

test mim-4.7 {single capacitor's keys given to the pair} -body {
    mim_pair::sky130::plan {name Cs1 side 9.85 nets {{cstp csbp} {cstn csbn}}}
} -returnCodes error -result {mim_pair parameter 'names' is missing}

test mim-4.8 {misspelt pair key} -body {
    mim_pair::sky130::plan [mimtest::with $mimtest::pair net {cstp csbp}]
} -returnCodes error -result {mim_pair parameter 'net' is not one of names, side, nets or kit}

test mim-4.9 {pair for an unknown kit} -body {
    mim_pair::sky130::plan [mimtest::with $mimtest::pair kit nokit]
} -returnCodes error -result {mim_pair leaf is drawn for sky130, not for kit 'nokit'}

if {![info exists ::bowstrip_all]} {
    cleanupTests
}
