package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] layout sky130 compose.tcl]

# Stand-in leaf kind: its plan hands back the width, height and pins it is
# given, in nm, and fails when asked to.
namespace eval ::standin::sky130 {}

proc ::standin::sky130::plan {params} {
    if {[dict exists $params fail]} {
        error [dict get $params fail]
    }
    return [dict filter $params key width height pins]
}

namespace eval composetest {
    variable row {kind composed strip 20 ports {vdd vss}
        bottom {
            {kind standin name A width 4000 height 3000
                pins {in {{500 820}} vss {{1500 1820}} out {{2500 2820}}}}
            {kind standin name B width 6000 height 3500
                pins {out {{500 820}} vdd {{5000 5320}}}}
        }
        top {
            {kind standin name C width 3000 height 5000 pins {out {{1000 1400}} vdd {{2000 2400}}}}
        }}
}

proc composetest::with {args} {
    variable row
    set params $row
    foreach {key value} $args {
        dict set params $key $value
    }
    return $params
}

proc composetest::leaf {width pins {height 3000}} {
    return [list kind standin width $width height $height pins $pins]
}

proc composetest::plan {args} {
    return [::compose::sky130::plan [with {*}$args]]
}

# BANDS

test compose-1.1 {bottom band centred on the strip's axis} {
    set plan [composetest::plan]
    list [dict get $plan bottom_left] [dict get $plan bottom_width] \
        [lmap leaf [lrange [dict get $plan leaves] 0 1] {list [dict get $leaf x] [dict get $leaf y]}]
} {5000 10000 {{5000 0} {9000 0}}}

test compose-1.2 {top band centred and standing on the channel} {
    set plan [composetest::plan]
    set leaf [lindex [dict get $plan leaves] 2]
    list [dict get $plan top_left] [dict get $leaf x] [dict get $leaf y] \
        [dict get $plan channel] [dict get $plan height]
} {8500 8500 5800 {3500 5800} 10800}

test compose-1.3 {left edge of an odd band floors to the grid} {
    # 20 um less 9.995 um leaves 10.005 um, and half of it is 5002.5 nm.
    dict get [composetest::plan top {} bottom [list [composetest::leaf 9995 {vdd {{0 320}} vss {{1000 1320}}}]]] \
        bottom_left
} 5000

test compose-1.4 {band exactly as wide as the strip} {
    set plan [composetest::plan top {} bottom [list [composetest::leaf 20000 {vdd {{0 320}} vss {{1000 1320}}}]]]
    list [dict get $plan bottom_left] [dict get $plan width]
} {0 20000}

test compose-1.5 {bottom band just wider than the strip} -body {
    composetest::plan top {} bottom [list [composetest::leaf 10000 {vdd {{0 320}}}] \
        [composetest::leaf 10005 {vss {{0 320}}}]]
} -returnCodes error -result {bottom band is 20.005 um wide, more than the 20 um strip}

test compose-1.6 {top band just wider than the strip} -body {
    composetest::plan top [list [composetest::leaf 20005 {vdd {{0 400}}}]]
} -returnCodes error -result {top band is 20.005 um wide, more than the 20 um strip}

test compose-1.7 {no top band: the cell ends on the channel} {
    set plan [composetest::plan top {}]
    list [dict get $plan channel] [dict get $plan height] [llength [dict get $plan leaves]]
} {{3500 5800} 5800 2}

test compose-1.8 {row with no top key} {
    dict get [::compose::sky130::plan [dict remove [composetest::with] top]] height
} 5800

# CHANNEL

test compose-2.1 {ports lowest in their order, then the other nets left to right} {
    list [dict keys [dict get [composetest::plan] tracks]] \
        [dict keys [dict get [composetest::plan ports {vss vdd}] tracks]]
} {{vdd vss in out} {vss vdd in out}}

test compose-2.2 {tracks 300 nm above the tallest leaf at a 460 nm pitch} {
    lmap {net span} [dict get [composetest::plan] tracks] {lindex $span 0}
} {3800 4260 4720 5180}

test compose-2.3 {port tracks over the strip, the others over their pins} {
    dict get [composetest::plan] tracks
} {vdd {3800 70 19930} vss {4260 70 19930} in {4720 5500 5820} out {5180 7500 9900}}

test compose-2.4 {bottom stub up to its track's top edge with a centred via1} {
    lrange [dict get [composetest::plan] links] 0 1
} {{metal1 5500 3000 5820 5040} {via1 5530 4750 5790 5010}}

test compose-2.5 {stub of the taller leaf starts on its own top edge} {
    lindex [dict get [composetest::plan] links] 6
} {metal1 9500 3500 9820 5500}

test compose-2.6 {top stub down past its via2} {
    lrange [dict get [composetest::plan] links] 10 11
} {{metal3 9500 5140 9900 5800} {via2 9560 5200 9840 5480}}

test compose-2.7 {via of a stub wider than the contract is centred on the grid} {
    set plan [composetest::plan top {} bottom [list [composetest::leaf 4000 {vdd {{1000 1335}} vss {{2000 2320}}}]]]
    lindex [dict get $plan links] 1
} {via1 9035 3330 9295 3590}

test compose-2.8 {ports labelled are the ports given} {
    dict get [composetest::plan ports {vss}] ports
} vss

# PINS

test compose-3.1 {pins of two nets too close across an abutment} -body {
    composetest::plan top {} bottom [list [composetest::leaf 4000 {vdd {{3600 3920}}}] \
        [composetest::leaf 4000 {vss {{0 320}}}]]
} -returnCodes error -result {bottom pins of vdd at 9600..9920 nm and vss at 10000..10320 nm are 80 nm apart, less than the 140 nm metal1 space}

test compose-3.2 {pins of two nets overlapping in one leaf} -body {
    composetest::plan top {} bottom [list [composetest::leaf 4000 {vdd {{1000 1320}} vss {{1200 1520}}}]]
} -returnCodes error -result {bottom pins of vdd at 9000..9320 nm and vss at 9200..9520 nm overlap}

test compose-3.2.1 {pins of two nets touching across an abutment} -body {
    composetest::plan top {} bottom [list [composetest::leaf 4000 {vdd {{3680 4000}}}] \
        [composetest::leaf 4000 {vss {{0 320}}}]]
} -returnCodes error -result {bottom pins of vdd at 9680..10000 nm and vss at 10000..10320 nm are 0 nm apart, less than the 140 nm metal1 space}

test compose-3.3 {bottom pins exactly 140 nm apart} {
    dict size [dict get [composetest::plan top {} bottom [list \
        [composetest::leaf 4000 {vdd {{3540 3860}}}] [composetest::leaf 4000 {vss {{0 320}}}]]] tracks]
} 2

test compose-3.4 {bottom pins 135 nm apart} -body {
    composetest::plan top {} bottom [list [composetest::leaf 4000 {vdd {{3545 3865}}}] \
        [composetest::leaf 4000 {vss {{0 320}}}]]
} -returnCodes error -result {bottom pins of vdd at 9545..9865 nm and vss at 10000..10320 nm are 135 nm apart, less than the 140 nm metal1 space}

test compose-3.5 {pins of one net may overlap} {
    dict get [composetest::plan ports vdd top {} bottom [list \
        [composetest::leaf 4000 {vdd {{1000 1320} {1200 1520}}}]]] tracks
} {vdd {3300 70 19930}}

test compose-3.6 {top pins exactly 300 nm apart} {
    dict size [dict get [composetest::plan top [list \
        [composetest::leaf 4000 {vdd {{1000 1400}} vss {{1700 2100}}}]]] tracks]
} 4

test compose-3.7 {top pins 295 nm apart} -body {
    composetest::plan top [list [composetest::leaf 4000 {vdd {{1000 1400}} vss {{1695 2095}}}]]
} -returnCodes error -result {top pins of vdd at 9000..9400 nm and vss at 9695..10095 nm are 295 nm apart, less than the 300 nm metal3 space}

test compose-3.8 {bottom stub just narrower than 320 nm} -body {
    composetest::plan top {} bottom [list [composetest::leaf 4000 {vdd {{1000 1315}} vss {{2000 2320}}}]]
} -returnCodes error -result {bottom leaf 1 (standin): pin of vdd at 1000..1315 nm is 315 nm wide, less than the 320 nm stub}

test compose-3.9 {top stub just narrower than 400 nm} -body {
    composetest::plan top [list [composetest::leaf 4000 {vdd {{1000 1395}}}]]
} -returnCodes error -result {top leaf 1 (standin): pin of vdd at 1000..1395 nm is 395 nm wide, less than the 400 nm stub}

test compose-3.9.1 {stubs exactly as wide as the contract} {
    set plan [composetest::plan top [list [composetest::leaf 4000 {vdd {{1000 1400}}}]] \
        bottom [list [composetest::leaf 4000 {vdd {{1000 1320}} vss {{2000 2320}}}]]]
    lmap link [dict get $plan links] {expr {[lindex $link 3] - [lindex $link 1]}}
} {320 260 320 260 400 280}

test compose-3.10 {pin past the leaf's right edge} -body {
    composetest::plan top {} bottom [list [composetest::leaf 4000 {vdd {{3700 4020}} vss {{0 320}}}]]
} -returnCodes error -result {bottom leaf 1 (standin): pin of vdd at 3700..4020 nm is off the grid or outside the leaf's 0..4000 nm}

test compose-3.11 {garbled pin range} -body {
    composetest::plan top {} bottom [list [composetest::leaf 4000 {vdd {{1000 1.32um}} vss {{0 320}}}]]
} -returnCodes error -result {bottom leaf 1 (standin): pin of vdd '1000 1.32um' is not an x range in nm}

# LEAVES

test compose-4.1 {leaf of an unknown kind} -body {
    composetest::plan top {{kind nosuch name X}}
} -returnCodes error -result {top leaf 1 (nosuch X): unknown leaf kind 'nosuch': no ::nosuch::sky130::plan in layout/sky130/nosuch.tcl}

test compose-4.2 {leaf kind that is no kind name} -body {
    composetest::plan top {{kind ../row name X}}
} -returnCodes error -result {top leaf 1 (../row X): leaf kind '../row' is not a kind name}

test compose-4.3 {leaf with no kind} -body {
    composetest::plan top {{name X width 4000}}
} -returnCodes error -result {top leaf 1 is not a leaf dict with a kind}

test compose-4.4 {leaf that is not a dict} -body {
    composetest::plan bottom {{kind standin width}}
} -returnCodes error -result {bottom leaf 1 is not a leaf dict with a kind}

test compose-4.5 {leaf's own refusal named by its place} -body {
    composetest::plan top [list {kind standin names {Cs1 Cs2} fail {side 0.5 um is below the kit minimum}}]
} -returnCodes error -result {top leaf 1 (standin Cs1 Cs2): side 0.5 um is below the kit minimum}

test compose-4.6 {leaf plan with no pins} -body {
    composetest::plan top {{kind standin width 4000 height 3000}}
} -returnCodes error -result {top leaf 1 (standin): the leaf's plan gives no pins}

test compose-4.7 {leaf width off the grid} -body {
    composetest::plan top [list [composetest::leaf 4002 {vdd {{1000 1400}}}]]
} -returnCodes error -result {top leaf 1 (standin): leaf width '4002' is not a positive length in nm on the 5 nm grid}

test compose-4.8 {leaf pins that are not a dict} -body {
    composetest::plan top [list [composetest::leaf 4000 {vdd}]]
} -returnCodes error -result {top leaf 1 (standin): leaf pins are not a dict from net to x ranges}

# ROW PARAMETERS

test compose-5.1 {port that no pin names} -body {
    composetest::plan ports {vdd vss vcmref}
} -returnCodes error -result {port vcmref is named by no pin of the row}

test compose-5.2 {port listed twice} -body {
    composetest::plan ports {vdd vss vdd}
} -returnCodes error -result {port vdd is listed twice}

test compose-5.3 {port that is no net name} -body {
    composetest::plan ports {vdd v\[ss}
} -returnCodes error -result {port 'v[ss' is not a net name}

test compose-5.4 {missing strip} -body {
    ::compose::sky130::plan [dict remove [composetest::with] strip]
} -returnCodes error -result {composed row parameter 'strip' is missing}

test compose-5.5 {missing bottom band} -body {
    ::compose::sky130::plan [dict remove [composetest::with] bottom]
} -returnCodes error -result {composed row parameter 'bottom' is missing}

test compose-5.6 {missing ports} -body {
    ::compose::sky130::plan [dict remove [composetest::with] ports]
} -returnCodes error -result {composed row parameter 'ports' is missing}

test compose-5.7 {empty bottom band} -body {
    composetest::plan bottom {}
} -returnCodes error -result {bottom band of the composed row has no leaves}

test compose-5.8 {misspelt key} -body {
    composetest::plan tops {}
} -returnCodes error -result {composed row parameter 'tops' is not one of kind, kit, strip, ports, bottom, top}

test compose-5.9 {parameters that are not a dict} -body {
    ::compose::sky130::plan {kind composed strip}
} -returnCodes error -result {composed row parameters are not a dict}

test compose-5.10 {band that is not a list} -body {
    composetest::plan top "\{kind standin"
} -returnCodes error -result {top band of the composed row is not a list of leaves}

test compose-5.11 {garbled strip} -body {
    composetest::plan strip 20um
} -returnCodes error -result {strip width must be a positive length in um, got '20um'}

test compose-5.12 {strip off the grid} -body {
    composetest::plan strip 20.002
} -returnCodes error -result {strip width = 20.002 um is off the 5 nm grid}

test compose-5.13 {row of another kind} -body {
    composetest::plan kind matched
} -returnCodes error -result {row kind 'matched' is not composed}

test compose-5.14 {row for a kit other than sky130} -body {
    composetest::plan kit nokit
} -returnCodes error -result {composed row is for kit 'nokit', and this composer draws sky130}

test compose-5.15 {row that names sky130} {
    dict get [composetest::plan kit sky130] height
} 10800

test compose-5.16 {row whose leaves have no pins} -body {
    composetest::plan top {} bottom [list [composetest::leaf 4000 {}]]
} -returnCodes error -result {composed row has no pins}

if {![info exists ::bowstrip_all]} {
    cleanupTests
}
