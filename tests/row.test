package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] layout row_plan.tcl]
set cases [file join [file dirname [file normalize [info script]]] cases]

proc case {name} {
    set file [file join $::cases $name.tcl]
    return [source $file]
}

proc with {params args} {
    foreach {key value} $args {
        dict set params $key $value
    }
    return $params
}

# FINGERS AND WIDTH

test row-1.1 {pair of 40 um devices in 2.5 um fingers} {
    set plan [row::plan sky130 [case pair]]
    list [dict get $plan counts] [dict get $plan widths] [dict get $plan dummies] \
        [llength [dict get $plan fingers]]
} {{M12 16 M13 16} {M12 40000 M13 40000} 1 34}

test row-1.2 {row width against a hand calculation of the pitch} {
    # L = 1 um and 0.29 um contact regions give a 1.29 um pitch. 34 fingers
    # and the closing region: 34 x 1.29 + 0.29 = 44.15 um of diffusion, and
    # 0.5 um to each strip edge.
    set plan [row::plan sky130 [case pair]]
    list [dict get $plan pitch] [dict get $plan length] [dict get $plan used]
} {1290 44150 45150}

test row-1.3 {row centred in the strip} {
    set plan [row::plan sky130 [case pair]]
    set left [dict get $plan x0]
    set right [expr {[dict get $plan strip] - $left - [dict get $plan length]}]
    list $left $right
} {2925 2925}

test row-1.4 {sinks of 16, 16 and 4 um in 2 um fingers, no padding} {
    set plan [row::plan sky130 [case sinks]]
    list [dict get $plan counts] [dict get $plan dummies] [dict get $plan length]
} {{M20 8 M21 8 MR20 2} 1 46090}

test row-1.5 {a wider strip pads with empty space, not dummies} {
    set narrow [row::plan sky130 [with [case pair] strip 47.73]]
    set wide [row::plan sky130 [with [case pair] strip 100]]
    list [dict get $narrow dummies] [llength [dict get $narrow fingers]] \
        [dict get $wide dummies] [llength [dict get $wide fingers]] [dict get $wide x0]
} {1 34 1 34 27925}

test row-1.6 {row exactly as wide as the strip} {
    dict get [row::plan sky130 [with [case pair] strip 45.15]] dummies
} 1

test row-1.7 {row just wider than the strip} -body {
    row::plan sky130 [with [case pair] strip 45.145]
} -returnCodes error -result {row of 32 fingers needs 45.15 um, more than the 45.145 um strip}

# SOURCE AND DRAIN NETS

test row-2.1 {drains between the fingers of each unit} {
    set plan [row::plan sky130 [with [case sinks] pattern ABRBA strip 29 devices {
        A {name M20 gate cmfb drain foldp}
        B {name M21 gate cmfb drain foldn}
        R {name MR20 gate vbias drain replica}
    }]]
    lmap region [dict get $plan regions] {lindex $region 0}
} {vss vss foldp vss foldn vss replica vss foldn vss foldp vss vss}

test row-2.2 {gate spans in both orders of the pattern} {
    # 18.35 um of diffusion centred in 20 um starts at 0.825 um, the first
    # finger at 0.825 + 0.29 = 1.115 um, three dummies before the first unit.
    set abba [row::plan sky130 [case small]]
    set baab [row::plan sky130 [with [case small] pattern BAAB]]
    list [dict get $abba spans inp] [dict get $abba spans inn] \
        [dict get $baab spans inp] [dict get $baab spans inn]
} {{4985 15015} {7565 12435} {7565 12435} {4985 15015}}

test row-2.3 {dummy fingers at the ends of the island} {
    # 10 fingers and 11 regions: 10 + 3.19 = 13.19 um, from (20 - 13.19) / 2 = 3.405 um;
    # the right dummy nine pitches of 1.29 um after the left one.
    set plan [row::plan sky130 [case small]]
    set island [lindex [dict get $plan islands] 0]
    list [dict get $plan dummies] [dict get $island x0] [dict get $island dummies] [dict get $island outer]
} {1 3405 {3695 15305} {0 10}}

test row-2.4 {pattern not mirrored about the axis} -body {
    row::plan sky130 [with [case small] pattern AABB]
} -returnCodes error -result {pattern AABB is not mirrored about the axis}

test row-2.5 {first gate net on the top bar} {
    set plan [row::plan sky130 [case sinks]]
    lmap bar [dict get $plan bars] {lindex $bar 0}
} {cmfb vbias}

# LIMITS AND BAD INPUT

test row-3.1 {kit minimum finger is too narrow for the buses} -body {
    row::plan sky130 [with [case small] wf 0.42]
} -returnCodes error -result {3 source and drain buses need 1.24 um, and a 0.42 um finger leaves 0.3 um}

test row-3.1.1 {narrowest finger that holds three buses} {
    dict get [row::plan sky130 [with [case small] wf 1.36]] wf
} 1360

test row-3.1.2 {finger just too narrow for three buses} -body {
    row::plan sky130 [with [case small] wf 1.355]
} -returnCodes error -result {3 source and drain buses need 1.24 um, and a 1.355 um finger leaves 1.235 um}

test row-3.2 {finger width just below the kit minimum} -body {
    row::plan sky130 [with [case pair] wf 0.415]
} -returnCodes error -result {finger width 0.415 um is below the kit minimum 0.42 um}

test row-3.3 {gate length just below the kit minimum} -body {
    row::plan sky130 [with [case pair] l 0.495]
} -returnCodes error -result {gate length 0.495 um is below the kit minimum 0.5 um}

test row-3.4 {length off the grid} -body {
    row::plan sky130 [with [case pair] wf 2.502]
} -returnCodes error -result {finger width = 2.502 um is off the 5 nm grid}

test row-3.5 {garbled finger width} -body {
    row::plan sky130 [with [case pair] wf 2.5um]
} -returnCodes error -result {finger width must be a positive length in um, got '2.5um'}

test row-3.6 {missing pattern} -body {
    row::plan sky130 [dict remove [case pair] pattern]
} -returnCodes error -result {row parameter 'pattern' is missing}

test row-3.7 {pattern letter with no device} -body {
    row::plan sky130 [with [case pair] pattern ABCBA]
} -returnCodes error -result {pattern letter C names no device}

test row-3.8 {lower-case pattern} -body {
    row::plan sky130 [with [case pair] pattern abba]
} -returnCodes error -result {pattern 'abba' must be capital letters, one a unit of two fingers}

test row-3.9 {stated W that the pattern does not give} -body {
    row::plan sky130 [with [case pair] pattern ABBAABBAABBA]
} -returnCodes error -result {device M12 states W = 40 um, but its 12 fingers of 2.5 um give 30.0 um}

test row-3.10 {unknown kit} -body {
    row::plan nokit [case pair]
} -returnCodes error -result {unknown kit 'nokit': layout/nokit/rules.tcl does not exist}

test row-3.11 {unknown device type} -body {
    row::plan sky130 [with [case pair] type pnp]
} -returnCodes error -result {row type 'pnp' is not one of pfet nfet}

test row-3.12 {three gate nets} -body {
    row::plan sky130 [with [case sinks] devices {
        A {name M20 gate cmfb drain foldp}
        B {name M21 gate other drain foldn}
        R {name MR20 gate vbias drain replica}
    }]
} -returnCodes error -result {row has 3 gate nets (cmfb, other, vbias), and only two gate bars}

test row-3.13 {finger too narrow for its buses} -body {
    row::plan sky130 [with [case sinks] wf 1.5 devices {
        A {name M20 gate cmfb drain foldp}
        B {name M21 gate cmfb drain foldn}
        R {name MR20 gate vbias drain replica}
    }]
} -returnCodes error -result {4 source and drain buses need 1.7 um, and a 1.5 um finger leaves 1.38 um}

test row-3.14 {body apart from the source gets a port of its own} {
    list [dict get [row::plan sky130 [with [case pair] body vdd]] body_port] \
        [dict get [row::plan sky130 [case pair]] body_port]
} {1 0}

test row-3.15 {parameters that are not a dict} -body {
    row::plan sky130 {type pfet wf}
} -returnCodes error -result {row parameters are not a dict}

test row-3.16 {sizes file with the first cells} {
    set rows [dict get [case sizes_sky130] rows]
    lmap cell {ota_pair ota_sinks} {dict get [row::plan sky130 [dict get $rows $cell]] widths}
} {{M12 40000 M13 40000} {M20 16000 M21 16000 MR20 4000}}

# SEPARATE SOURCES

test row-4.1 {a change of source and the axis start an island} {
    set plan [row::plan sky130 [case cascodes]]
    lmap island [dict get $plan islands] {dict get $island source}
} {srcn srcp srcp srcn}

test row-4.2 {sources and drains of the first island} {
    set plan [row::plan sky130 [case cascodes]]
    lmap region [lrange [dict get $plan regions] 0 6] {lindex $region 0}
} {srcn srcn outn srcn outn srcn srcn}

test row-4.3 {row of islands against a hand calculation} {
    # 16 fingers and 2 dummies an island: 24 fingers of 1 um, 28 regions of
    # 0.29 um and three gaps of 0.4 um give 33.32 um; (36 - 33.32) / 2 = 1.34 um.
    set plan [row::plan sky130 [case cascodes]]
    list [dict get $plan length] [dict get $plan used] [dict get $plan x0] \
        [expr {[dict get $plan strip] - [dict get $plan x0] - [dict get $plan length]}]
} {33320 34320 1340 1340}

test row-4.4 {islands padded with empty space in a wide strip} {
    set plan [row::plan sky130 [with [case cascodes] strip 100]]
    list [llength [dict get $plan fingers]] [dict get $plan x0]
} {24 33340}

test row-4.5 {row of islands exactly as wide as the strip} {
    dict get [row::plan sky130 [with [case cascodes] strip 34.32]] used
} 34320

test row-4.6 {row of islands just wider than the strip} -body {
    row::plan sky130 [with [case cascodes] strip 34.315]
} -returnCodes error -result {row of 16 fingers needs 34.32 um, more than the 34.315 um strip}

test row-4.7 {separate sources whose pattern does not read the same from both ends} -body {
    row::plan sky130 [with [case cascodes] pattern AABBBBA]
} -returnCodes error -result {pattern AABBBBA is not mirrored about the axis}

test row-4.8 {buses of both sources and both drains} {
    lmap bus [dict get [row::plan sky130 [case cascodes]] buses] {lindex $bus 0}
} {srcn srcp outn outp}

test row-4.9 {finger just too narrow for four buses} -body {
    row::plan sky130 [with [case cascodes] wf 1.815 devices {
        A {name M16 gate vbpc drain outn source srcn}
        B {name M17 gate vbpc drain outp source srcp}
    }]
} -returnCodes error -result {4 source and drain buses need 1.7 um, and a 1.815 um finger leaves 1.695 um}

test row-4.10 {two gate nets across islands} -body {
    row::plan sky130 [with [case cascodes] devices {
        A {name M16 gate vbpc drain outn source srcn}
        B {name M17 gate other drain outp source srcp}
    }]
} -returnCodes error -result {row of 4 islands has 2 gate nets (vbpc, other), and the bottom bar would cross the dummies between islands}

test row-4.11 {a device with no source in a row with no common source} -body {
    row::plan sky130 [with [case cascodes] devices {
        A {name M16 gate vbpc drain outn source srcn}
        B {name M17 gate vbpc drain outp}
    }]
} -returnCodes error -result {device B (M17) has no source, and the row no common source}

test row-4.12 {the body is a port where no island sits on it} {
    dict get [row::plan sky130 [case cascodes]] body_port
} 1

test row-4.13 {a diode's gate net takes the bus next to its bar, with a strap} {
    set plan [row::plan sky130 [dict create type pfet wf 2.5 l 0.5 strip 20 source rtail body rtail \
        pattern RR devices {R {name MR12 gate vbias drain vbias}}]]
    list [lmap bus [dict get $plan buses] {lindex $bus 0}] [dict get $plan straps]
} {{rtail vbias} vbias}

test row-4.14 {no strap where the gate is on no bus} {
    dict get [row::plan sky130 [case cascodes]] straps
} {}

test row-4.15 {both devices of separate sources get the same islands and dummies} {
    set plan [row::plan sky130 [case cascodes]]
    set counts {}
    foreach island [dict get $plan islands] {
        dict incr counts [dict get $island source]
    }
    set counts
} {srcn 2 srcp 2}

test row-4.16 {no break at the axis where the centre device straddles it} {
    set plan [row::plan sky130 [with [case cascodes] strip 60 pattern AABRBAA devices {
        A {name M16 gate vbpc drain outn source srcn}
        B {name M17 gate vbpc drain outp source srcp}
        R {name MR16 gate vbpc drain outp source rsource}
    }]]
    lmap island [dict get $plan islands] {dict get $island source}
} {srcn srcp rsource srcp srcn}

test row-4.17 {no break at the axis of a common-source row} {
    llength [dict get [row::plan sky130 [case sinks]] islands]
} 1

# SIZES FILE

namespace eval rowtest {
    variable top [file dirname [file dirname [file normalize [info script]]]]
    variable scratch [file join $top build test row]
    variable sizes [file join $top tests cases sizes_sky130.tcl]
}

proc rowtest::write {name text} {
    variable scratch
    file mkdir $scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc rowtest::read {path} {
    set channel [open $path]
    set text [::read $channel]
    close $channel
    return $text
}

# The case file with its rows replaced.
proc rowtest::sizes {name args} {
    variable sizes
    set content [source $sizes]
    foreach {key value} $args {
        dict set content rows {*}$key $value
    }
    return [write $name.tcl [list dict create {*}$content]]
}

test sizes-1.1 {rows of the cells asked for, in the order asked} {
    dict keys [row::read_rows sky130 $rowtest::sizes {ota_sinks ota_pair}]
} {ota_sinks ota_pair}

test sizes-1.2 {every row cell when none is asked for} {
    dict keys [row::read_rows sky130 $rowtest::sizes]
} {ota_pair ota_sinks}

test sizes-1.3 {variables of the sizes file stay in its own interpreter} {
    set path [rowtest::write clobber.tcl "set kit nokit\nset sizes nothing\n[rowtest::read $rowtest::sizes]"]
    dict keys [row::read_rows sky130 $path]
} {ota_pair ota_sinks}

test sizes-1.4 {missing sizes file} -body {
    row::read_rows sky130 [file join $rowtest::scratch absent.tcl]
} -returnCodes error -match glob -result {sizes file */absent.tcl does not exist}

test sizes-1.5 {garbled sizes file} -body {
    row::read_rows sky130 [rowtest::write garbled.tcl "dict create kit sky130 rows \{ota_pair \{type pfet\n"]
} -returnCodes error -match glob -result {sizes file */garbled.tcl does not load: missing close-brace}

test sizes-1.6 {sizes file that returns no dict} -body {
    row::read_rows sky130 [rowtest::write odd.tcl "list kit sky130 rows"]
} -returnCodes error -match glob -result {sizes file */odd.tcl does not return a dict}

test sizes-1.7 {sizes file without rows} -body {
    row::read_rows sky130 [rowtest::write no_rows.tcl "dict create kit sky130 design fdfc_ota"]
} -returnCodes error -match glob -result {sizes file */no_rows.tcl has no rows}

test sizes-1.8 {sizes file without a kit} -body {
    row::read_rows sky130 [rowtest::write no_kit.tcl "dict create rows {}"]
} -returnCodes error -match glob -result {sizes file */no_kit.tcl names no kit}

test sizes-1.9 {sizes file of another kit} -body {
    row::read_rows sky130 [rowtest::write other_kit.tcl "dict create kit nokit rows {}"]
} -returnCodes error -match glob -result {sizes file */other_kit.tcl is for kit nokit, not sky130}

test sizes-1.10 {rows that are not a dict} -body {
    row::read_rows sky130 [rowtest::write odd_rows.tcl "dict create kit sky130 rows {ota_pair}"]
} -returnCodes error -match glob -result {rows in sizes file */odd_rows.tcl are not a dict}

test sizes-1.11 {cell missing from the rows} -body {
    row::read_rows sky130 $rowtest::sizes {ota_pair p_sources}
} -returnCodes error -match glob -result {cell p_sources is not in the rows of */sizes_sky130.tcl}

test sizes-1.12 {layout checks the sizes file before it draws} -body {
    source [file join $rowtest::top layout build.tcl]
    layout::build sky130 [rowtest::write no_rows.tcl "dict create kit sky130"] \
        [file join $rowtest::scratch gds] ota_pair
} -returnCodes error -match glob -result {sizes file */no_rows.tcl has no rows}

test sizes-1.13 {layout of a cell that is not in the rows} -body {
    source [file join $rowtest::top layout build.tcl]
    layout::build sky130 $rowtest::sizes [file join $rowtest::scratch gds] ota_pair p_sources
} -returnCodes error -match glob -result {cell p_sources is not in the rows of */sizes_sky130.tcl}

test sizes-1.14 {layout of an unknown kit} -body {
    source [file join $rowtest::top layout build.tcl]
    layout::build nokit $rowtest::sizes [file join $rowtest::scratch gds] ota_pair
} -returnCodes error -result {unknown kit 'nokit': layout/nokit/row.tcl does not exist}

test sizes-1.15 {layout with no cell named} -body {
    source [file join $rowtest::top layout build.tcl]
    layout::build sky130 $rowtest::sizes [file join $rowtest::scratch gds]
} -returnCodes error -result {no row cell named to draw}

if {![info exists ::bowstrip_all]} {
    cleanupTests
}
