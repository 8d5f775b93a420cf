package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] layout sky130 polyres.tcl]

namespace eval polyrestest {
    variable rb {name RB segments {19.915 19.92 19.92} nets {a b vss}}
}

proc polyrestest::with {args} {
    variable rb
    set params $rb
    foreach {key value} $args {
        dict set params $key $value
    }
    return $params
}

proc polyrestest::plan {args} {
    return [polyres::sky130::plan [with {*}$args]]
}

# Distance between the closest two pin centres.
proc polyrestest::closest {plan} {
    set centres [lmap {net ranges} [dict get $plan pins] {
        lassign [lindex $ranges 0] x0 x1
        expr {($x0 + $x1) / 2}
    }]
    set closest {}
    foreach x $centres {
        foreach other $centres {
            if {$x != $other && ($closest eq "" || abs($x - $other) < $closest)} {
                set closest [expr {abs($x - $other)}]
            }
        }
    }
    return $closest
}

# SIZE AND PINS

test polyres-1.1 {59.755 um in three segments against a hand calculation} {
    # Bodies are drawn 0.16 um short: 19.755, 19.76 and 19.76 um. Width is
    # 2 x (1 um halo + 2.16 um head) + 19.76 = 26.08 um. Segments start at
    # 0.6 + 0.41 tap + 0.6 = 1.61 um on a 1.41 + 0.4 = 1.81 um pitch, and
    # the last ends 1 um under the top: 5.23 + 1.41 + 1 = 7.64 um. The first
    # right head runs 5 nm further, to end in line with the others.
    set plan [polyrestest::plan]
    list [dict get $plan width] [dict get $plan height] [dict get $plan segments]
} {26080 7640 {{1610 19755 25080} {3420 19760 25080} {5230 19760 25080}}}

test polyres-1.2 {pin stubs against a hand calculation} {
    # a at 1 + 0.54 um, b at 0.54 um into the last right head at 22.92 um,
    # the tap's stub at 1.62 um into the longest right head.
    dict get [polyrestest::plan] pins
} {a {{1340 1740}} b {{23260 23660}} vss {{24340 24740}}}

test polyres-1.3 {netlist lengths kept in nm} {
    dict get [polyrestest::plan] lengths
} {19915 19920 19920}

test polyres-1.4 {via stacks on the first head, the last head and the tap} {
    lmap stub [dict get [polyrestest::plan] stubs] {lindex $stub 2}
} {2315 5935 805}

test polyres-1.5 {lowest metal2 pad clear of the bottom 300 nm} {
    set plan [polyrestest::plan]
    set half [expr {[dict get $plan rules pad] / 2}]
    ::tcl::mathfunc::min {*}[lmap stub [dict get $plan stubs] {expr {[lindex $stub 2] - $half}}]
} 605

test polyres-1.6 {204.6 um in five segments} {
    set plan [polyrestest::plan segments {40.92 40.92 40.92 40.92 40.92}]
    list [dict get $plan width] [dict get $plan height] [polyrestest::closest $plan]
} {47080 11260 1080}

test polyres-1.7 {one segment at the 100 um strip's working length} {
    set plan [polyrestest::plan segments 40]
    list [dict get $plan width] [dict get $plan height] [dict get $plan pins]
} {46160 4020 {a {{1340 1740}} b {{43340 43740}} vss {{44420 44820}}}}

test polyres-1.8 {pins named after the nets given} {
    dict keys [dict get [polyrestest::plan nets {out mid sub}] pins]
} {out mid sub}

# ORDER OF UNEQUAL SEGMENTS

test polyres-2.1 {two segments in both orders bring b back beside a} {
    set short_first [polyrestest::plan segments {12 40}]
    set long_first [polyrestest::plan segments {40 12}]
    list [dict get $short_first width] [dict get $short_first pins] \
        [dict get $long_first width] [dict get $long_first pins]
} {46160 {a {{1340 1740}} b {{2420 2820}} vss {{44420 44820}}} 46160 {a {{1340 1740}} b {{2420 2820}} vss {{44420 44820}}}}

test polyres-2.2 {two segments in both orders keep their lengths in place} {
    list [dict get [polyrestest::plan segments {12 40}] segments] \
        [dict get [polyrestest::plan segments {40 12}] segments]
} {{{1610 11840 17160} {3420 39840 45160}} {{1610 39840 45160} {3420 11840 17160}}}

test polyres-2.3 {three segments in both orders move b with the last} {
    # The last right head starts at 3.16 um plus the last body, 25.34 or 11.84 um.
    set short_first [polyrestest::plan segments {12 40 25.5}]
    set long_last [polyrestest::plan segments {25.5 40 12}]
    list [dict get $short_first pins b] [dict get $long_last pins b] \
        [dict get $short_first width] [dict get $long_last width]
} {{{28840 29240}} {{15340 15740}} 46160 46160}

test polyres-2.4 {right heads less than a URPM width apart end in line} {
    # Bodies of 19.84 and 21.105 um end at 25.16 and 26.425 um, 1.265 um apart.
    lmap segment [dict get [polyrestest::plan segments {20 21.265 20}] segments] {lindex $segment 2}
} {26425 26425 26425}

test polyres-2.5 {right heads a URPM width apart keep their own ends} {
    lmap segment [dict get [polyrestest::plan segments {20 21.27 20}] segments] {lindex $segment 2}
} {25160 26430 25160}

test polyres-2.6 {stubs of different nets 700 nm apart or more} {
    lmap segments {0.51 {0.51 0.51} {45 0.51 44.995} {8 12 40 25.5}} {
        expr {[polyrestest::closest [polyrestest::plan segments $segments]] >= 700}
    }
} {1 1 1 1}

# LIMITS AND BAD INPUT

test polyres-3.1 {segment just below the kit minimum} -body {
    polyrestest::plan segments {19.915 0.495 19.92}
} -returnCodes error -result {segment 2 of RB is 0.495 um, below the kit minimum 0.5 um}

test polyres-3.2 {kit minimum segment leaves too short a body} -body {
    polyrestest::plan segments 0.5
} -returnCodes error -result {segment 1 of RB is 0.5 um, and its 0.34 um body is under the 0.35 um of poly.1a}

test polyres-3.3 {segment just too short for poly.1a} -body {
    polyrestest::plan segments 0.505
} -returnCodes error -result {segment 1 of RB is 0.505 um, and its 0.345 um body is under the 0.35 um of poly.1a}

test polyres-3.4 {shortest segment that poly.1a allows} {
    set plan [polyrestest::plan segments 0.51]
    list [dict get $plan segments] [dict get $plan width] [dict get $plan height]
} {{{1610 350 5670}} 6670 4020}

test polyres-3.5 {segment off the grid} -body {
    polyrestest::plan segments {19.915 19.922 19.92}
} -returnCodes error -result {segment 2 of RB = 19.922 um is off the 5 nm grid}

test polyres-3.6 {segment finer than a nanometre} -body {
    polyrestest::plan segments 19.9151
} -returnCodes error -result {segment 1 of RB = 19.9151 um is off the 5 nm grid}

test polyres-3.7 {garbled segment} -body {
    polyrestest::plan segments {19.915 20um}
} -returnCodes error -result {segment 2 of RB must be a positive length in um, got '20um'}

test polyres-3.8 {negative segment} -body {
    polyrestest::plan segments {-19.915}
} -returnCodes error -result {segment 1 of RB must be a positive length in um, got '-19.915'}

test polyres-3.9 {empty segment list} -body {
    polyrestest::plan segments {}
} -returnCodes error -result {segments of RB are empty}

test polyres-3.10 {segment list that is no list} -body {
    polyrestest::plan segments "\{19.915 19.92"
} -returnCodes error -result "segments of RB are not a list: '\{19.915 19.92'"

test polyres-3.11 {missing segments} -body {
    polyres::sky130::plan [dict remove $polyrestest::rb segments]
} -returnCodes error -result {resistor parameter 'segments' is missing}

test polyres-3.12 {missing nets} -body {
    polyres::sky130::plan [dict remove $polyrestest::rb nets]
} -returnCodes error -result {resistor parameter 'nets' is missing}

test polyres-3.13 {missing name} -body {
    polyres::sky130::plan [dict remove $polyrestest::rb name]
} -returnCodes error -result {resistor parameter 'name' is missing}

test polyres-3.14 {parameters that are not a dict} -body {
    polyres::sky130::plan {name RB segments}
} -returnCodes error -result {resistor parameters are not a dict}

test polyres-3.15 {unknown kit} -body {
    polyrestest::plan kit nokit
} -returnCodes error -result {resistor kit 'nokit' is not sky130}

test polyres-3.16 {kit named as sky130} {
    dict get [polyrestest::plan kit sky130] width
} 26080

test polyres-3.17 {two nets} -body {
    polyrestest::plan nets {a b}
} -returnCodes error -result {nets of RB must be three names, a and b different and then the body, got 'a b'}

test polyres-3.18 {both ends on one net} -body {
    polyrestest::plan nets {a a vss}
} -returnCodes error -result {nets of RB must be three names, a and b different and then the body, got 'a a vss'}

test polyres-3.18.1 {an end on the body net brings that net out twice} {
    set pins [dict get [polyrestest::plan nets {nshift vss vss}] pins]
    list [dict keys $pins] [llength [dict get $pins vss]]
} {{nshift vss} 2}

test polyres-3.19 {name that is not a word} -body {
    polyrestest::plan name {R B}
} -returnCodes error -result {resistor name 'R B' is not a word}

if {![info exists ::bowstrip_all]} {
    cleanupTests
}
