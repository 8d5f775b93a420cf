package require tcltest 2.5
namespace import ::tcltest::*

namespace eval mostest {
    variable layout [file join [file dirname [file dirname [file normalize [info script]]]] layout sky130]
    source [file join $layout tgate.tcl]
    source [file join $layout inverter.tcl]

    variable nfet {name MC2N type nfet w 0.42 l 0.5 fingers 1 nets {csbp ph1 vbias vss}}
    variable pfet {name MB2 type pfet w 2.5 l 1 fingers 4 nets {d g s b}}
    variable tgate {names {MC1N MC1P} wn 0.42 wp 1.355 ln 0.5 lp 0.5 nets {a b gn gp vdd vss}}
    variable inverter {names {MI1N MI1P} wn 0.42 wp 0.42 ln 0.5 lp 0.5 nets {in out vdd vss}}
}

proc mostest::with {params args} {
    foreach {key value} $args {
        dict set params $key $value
    }
    return $params
}

proc mostest::size {plan} {
    list [dict get $plan width] [dict get $plan height]
}

# Breaches of the leaf contract: shapes outside the box, anything but a pin
# stub within 300 nm of the top, a stub that stops short of the top edge,
# and a well nearer than 1000 nm to the sides or the bottom.
proc mostest::breaches {plan} {
    set width [dict get $plan width]
    set height [dict get $plan height]
    set stubs [concat {*}[dict values [dict get $plan pins]]]
    set found {}
    foreach shape [::mos::sky130::shapes $plan] {
        lassign $shape layer x0 y0 x1 y1
        if {$x0 < 0 || $y0 < 0 || $x1 > $width || $y1 > $height} {
            lappend found "outside: $shape"
        }
        if {$layer eq "nwell" && ($x0 < 1000 || $y0 < 1000 || $x1 > $width - 1000)} {
            lappend found "well halo: $shape"
        }
        if {$y1 > $height - 300 && !($layer eq "metal1" && $y1 == $height
                && [list $x0 $x1] in $stubs)} {
            lappend found "near the top: $shape"
        }
    }
    return $found
}

# MOS PLANS

test mos-1.1 {one finger of the kit minimum} {
    mostest::size [mos::sky130::plan $mostest::nfet]
} {2875 2630}

test mos-1.2 {pin x ranges against a hand calculation of the pitch} {
    # pfet, 1330 nm halo: the gate stub centre at 1330 + 60 + 160 = 1550, the
    # body 460 on, the first source 460 on again at 2470. L = 1 um and 290 nm
    # regions: a 1290 nm pitch, the first drain at 3760, four fingers and
    # five regions 5450 nm long from 2470 - 145 = 2325, and the halo again.
    set plan [mos::sky130::plan $mostest::pfet]
    list [dict get $plan pins] [dict get $plan width]
} {{g {{1390 1710}} b {{1850 2170}} s {{2310 2630}} d {{3600 3920}}} 9105}

test mos-1.3 {height of a pfet against a hand calculation} {
    # Well from 1000 nm, tap at 1330, bar at 1330 + 410 + 300 = 2040,
    # diffusion at 2040 + 330 + 160 = 2530 to 5030, well top 5360, and 300.
    dict get [mos::sky130::plan $mostest::pfet] height
} 5660

test mos-1.4 {sizes of the devices in use} {
    lmap params [list \
        [mostest::with $mostest::pfet w 1.68 l 0.5 fingers 1] \
        [mostest::with $mostest::pfet w 2.5 l 0.5 fingers 20 nets {d g s s}] \
        [mostest::with $mostest::nfet w 2 l 4]] {
        mostest::size [mos::sky130::plan $params]
    }
} {{4735 4840} {19745 5660} {6375 4210}}

test mos-1.5 {body on the source net: two stubs of the source} {
    set plan [mos::sky130::plan [mostest::with $mostest::pfet nets {d g s s}]]
    dict get $plan pins s
} {{1850 2170} {2310 2630}}

test mos-1.6 {body on the source net joined inside the leaf} {
    set plan [mos::sky130::plan [mostest::with $mostest::pfet nets {d g s s}]]
    list [llength [dict get [mos::sky130::plan $mostest::pfet] bridges]] [dict get $plan bridges]
} {0 {{metal1 1850 2220 2630 2420}}}

test mos-1.7 {leaf contract in every case} {
    lmap params [list $mostest::nfet $mostest::pfet \
        [mostest::with $mostest::pfet w 2.5 l 0.5 fingers 20 nets {d g s s}] \
        [mostest::with $mostest::nfet w 2 l 4 fingers 3]] {
        mostest::breaches [mos::sky130::plan $params]
    }
} {{} {} {} {}}

test mos-1.8 {nfet halo of 400 nm on the sides and the bottom} {
    set plan [mos::sky130::plan $mostest::nfet]
    set taps [lsearch -all -inline -index 0 [mos::sky130::shapes $plan] mvpsd]
    list $taps [dict get $plan width]
} {{{mvpsd 400 400 2475 810}} 2875}

test mos-1.9 {device for the netlist, sizes in nm} {
    dict get [mos::sky130::plan $mostest::pfet] devices
} {{name MB2 model sky130_fd_pr__pfet_g5v0d10v5 w 2500 l 1000 fingers 4 nets {d g s b}}}

test mos-1.10 {fingers alternate source and drain} {
    set plan [mos::sky130::plan $mostest::pfet]
    lmap region [dict get [lindex [dict get $plan parts] 0] regions] {lindex $region 0}
} {s d s d s}

test mos-1.11 {kit named as sky130} {
    dict get [mos::sky130::plan [mostest::with $mostest::nfet kit sky130]] width
} 2875

test mos-1.12 {draw refuses an origin off the grid before it paints} -body {
    mos::sky130::paint_plan [mos::sky130::plan $mostest::nfet] 1002 0
} -returnCodes error -result {leaf origin (1002, 0) is not on the 5 nm grid in nm}

test mos-1.13 {stubs of two nets nearer than the pitch} -body {
    mos::sky130::check_stubs [mos::sky130::rules] {{a 1000} {a 1300} {b 1755}}
} -returnCodes error -result {stubs of a and b are 455 nm apart, less than 460 nm}

test mos-1.14 {stubs of two nets exactly at the pitch} {
    mos::sky130::check_stubs [mos::sky130::rules] {{a 1000} {b 1460}}
} {}

# MOS REFUSALS

test mos-2.1 {finger width just below the kit minimum} -body {
    mos::sky130::plan [mostest::with $mostest::nfet w 0.415]
} -returnCodes error -result {finger width 0.415 um is below the kit minimum 0.42 um}

test mos-2.2 {gate length just below the kit minimum} -body {
    mos::sky130::plan [mostest::with $mostest::nfet l 0.495]
} -returnCodes error -result {gate length 0.495 um is below the kit minimum 0.5 um}

test mos-2.3 {width off the grid} -body {
    mos::sky130::plan [mostest::with $mostest::pfet w 2.502]
} -returnCodes error -result {finger width = 2.502 um is off the 5 nm grid}

test mos-2.4 {length off the grid} -body {
    mos::sky130::plan [mostest::with $mostest::pfet l 0.5001]
} -returnCodes error -result {gate length = 0.5001 um is off the 5 nm grid}

test mos-2.5 {garbled width} -body {
    mos::sky130::plan [mostest::with $mostest::pfet w 2.5um]
} -returnCodes error -result {finger width must be a positive length in um, got '2.5um'}

test mos-2.6 {length that Tcl reads as a number but is none} -body {
    mos::sky130::plan [mostest::with $mostest::pfet l 0x1]
} -returnCodes error -result {gate length must be a positive length in um, got '0x1'}

test mos-2.7 {no fingers} -body {
    mos::sky130::plan [mostest::with $mostest::pfet fingers 0]
} -returnCodes error -result {mos fingers must be a whole number of at least 1, got '0'}

test mos-2.8 {half a finger} -body {
    mos::sky130::plan [mostest::with $mostest::pfet fingers 1.5]
} -returnCodes error -result {mos fingers must be a whole number of at least 1, got '1.5'}

test mos-2.9 {fingers as a word} -body {
    mos::sky130::plan [mostest::with $mostest::pfet fingers four]
} -returnCodes error -result {mos fingers must be a whole number of at least 1, got 'four'}

test mos-2.10 {wrong type} -body {
    mos::sky130::plan [mostest::with $mostest::pfet type pnp]
} -returnCodes error -result {mos type 'pnp' is not one of pfet nfet}

test mos-2.11 {missing width} -body {
    mos::sky130::plan [dict remove $mostest::pfet w]
} -returnCodes error -result {mos parameter 'w' is missing}

test mos-2.12 {missing nets} -body {
    mos::sky130::plan [dict remove $mostest::pfet nets]
} -returnCodes error -result {mos parameter 'nets' is missing}

test mos-2.13 {misspelt key} -body {
    mos::sky130::plan [mostest::with [dict remove $mostest::pfet fingers] finger 4]
} -returnCodes error -result {mos parameter 'fingers' is missing}

test mos-2.14 {unknown key} -body {
    mos::sky130::plan [mostest::with $mostest::pfet m 2]
} -returnCodes error -result {mos parameter 'm' is not one of name, type, w, l, fingers, nets or kit}

test mos-2.15 {three nets for four terminals} -body {
    mos::sky130::plan [mostest::with $mostest::pfet nets {d g s}]
} -returnCodes error -result {mos nets must be 4 names, got 'd g s'}

test mos-2.16 {garbled net name} -body {
    mos::sky130::plan [mostest::with $mostest::pfet nets {d g s b+}]
} -returnCodes error -result {mos net 'b+' is not a plain name}

test mos-2.17 {parameters that are not a dict} -body {
    mos::sky130::plan {name MB2 type}
} -returnCodes error -result {mos parameters are not a dict}

test mos-2.18 {other kit} -body {
    mos::sky130::plan [mostest::with $mostest::pfet kit nokit]
} -returnCodes error -result {mos leaf is drawn for sky130, not for kit 'nokit'}

test mos-2.19 {name of two words} -body {
    mos::sky130::plan [mostest::with $mostest::pfet name {MB2 MB3}]
} -returnCodes error -result {mos name must be one name, got 'MB2 MB3'}

# TRANSMISSION GATE

test tgate-1.1 {size of the ph1 switch} {
    mostest::size [tgate::sky130::plan $mostest::tgate]
} {7610 4515}

test tgate-1.2 {pins: gates and bodies outside, a and b inside} {
    # The nfet is 2875 nm wide as in mos-1.1; the pfet, 4735 nm, is
    # mirrored on its right, so that its gate stub centre is at
    # 2875 + 4735 - 1550 = 6060.
    dict get [tgate::sky130::plan $mostest::tgate] pins
} {gn {{460 780}} vss {{920 1240}} a {{1380 1700} {4980 5300}} b {{2170 2490} {4190 4510}} vdd {{5440 5760}} gp {{5900 6220}}}

test tgate-1.3 {sources and drains joined across} {
    dict get [tgate::sky130::plan $mostest::tgate] bridges
} {{metal1 1380 2220 5300 2420} {metal1 2170 3995 4510 4195}}

test tgate-1.4 {leaf contract} {
    mostest::breaches [tgate::sky130::plan $mostest::tgate]
} {}

test tgate-1.5 {devices for the netlist} {
    lmap device [dict get [tgate::sky130::plan $mostest::tgate] devices] {
        dict with device {list $name $w $l $nets}
    }
} {{MC1N 420 500 {b gn a vss}} {MC1P 1355 500 {b gp a vdd}}}

test tgate-2.1 {nfet width just below the kit minimum} -body {
    tgate::sky130::plan [mostest::with $mostest::tgate wn 0.415]
} -returnCodes error -result {nfet width 0.415 um is below the kit minimum 0.42 um}

test tgate-2.2 {pfet gate length just below the kit minimum} -body {
    tgate::sky130::plan [mostest::with $mostest::tgate lp 0.495]
} -returnCodes error -result {pfet gate length 0.495 um is below the kit minimum 0.5 um}

test tgate-2.3 {pfet width off the grid} -body {
    tgate::sky130::plan [mostest::with $mostest::tgate wp 1.357]
} -returnCodes error -result {pfet width = 1.357 um is off the 5 nm grid}

test tgate-2.4 {missing nfet length} -body {
    tgate::sky130::plan [dict remove $mostest::tgate ln]
} -returnCodes error -result {tgate parameter 'ln' is missing}

test tgate-2.5 {five nets} -body {
    tgate::sky130::plan [mostest::with $mostest::tgate nets {a b gn gp vdd}]
} -returnCodes error -result {tgate nets must be 6 names, got 'a b gn gp vdd'}

test tgate-2.6 {one name for two devices} -body {
    tgate::sky130::plan [mostest::with $mostest::tgate names MC1]
} -returnCodes error -result {tgate names must be 2 names, got 'MC1'}

test tgate-2.7 {empty width} -body {
    tgate::sky130::plan [mostest::with $mostest::tgate wn {}]
} -returnCodes error -result {nfet width must be a positive length in um, got ''}

test tgate-2.8 {other kit} -body {
    tgate::sky130::plan [mostest::with $mostest::tgate kit nokit]
} -returnCodes error -result {tgate leaf is drawn for sky130, not for kit 'nokit'}

test tgate-2.9 {pfet width exactly at the kit minimum} {
    dict get [tgate::sky130::plan [mostest::with $mostest::tgate wp 0.42]] width
} 7610

# INVERTER

test inverter-1.1 {sizes of the inverters in use} {
    list [mostest::size [inverter::sky130::plan $mostest::inverter]] \
        [mostest::size [inverter::sky130::plan [mostest::with $mostest::inverter \
            wn 2 wp 2.5 ln 4 lp 4]]]
} {{7610 3580} {14610 5660}}

test inverter-1.2 {pins of the kit minimum inverter} {
    dict get [inverter::sky130::plan $mostest::inverter] pins
} {in {{460 780} {5900 6220}} vss {{920 1240} {1380 1700}} out {{2170 2490} {4190 4510}} vdd {{4980 5300} {5440 5760}}}

test inverter-1.3 {drains, gates and bodies joined inside} {
    dict get [inverter::sky130::plan $mostest::inverter] bridges
} {{metal1 2170 3060 4510 3260} {locali 2185 2120 4495 2290} {metal1 920 2220 1700 2420} {metal1 4980 2220 5760 2420}}

test inverter-1.4 {leaf contract at L = 4 um} {
    mostest::breaches [inverter::sky130::plan [mostest::with $mostest::inverter wn 2 wp 2.5 ln 4 lp 4]]
} {}

test inverter-2.1 {pfet width just below the kit minimum} -body {
    inverter::sky130::plan [mostest::with $mostest::inverter wp 0.415]
} -returnCodes error -result {pfet width 0.415 um is below the kit minimum 0.42 um}

test inverter-2.2 {nfet gate length just below the kit minimum} -body {
    inverter::sky130::plan [mostest::with $mostest::inverter ln 0.495]
} -returnCodes error -result {nfet gate length 0.495 um is below the kit minimum 0.5 um}

test inverter-2.3 {length off the grid} -body {
    inverter::sky130::plan [mostest::with $mostest::inverter lp 4.0025]
} -returnCodes error -result {pfet gate length = 4.0025 um is off the 5 nm grid}

test inverter-2.4 {tgate nets given to an inverter} -body {
    inverter::sky130::plan [mostest::with $mostest::inverter nets {a b gn gp vdd vss}]
} -returnCodes error -result {inverter nets must be 4 names, got 'a b gn gp vdd vss'}

test inverter-2.5 {missing names} -body {
    inverter::sky130::plan [dict remove $mostest::inverter names]
} -returnCodes error -result {inverter parameter 'names' is missing}

test inverter-2.6 {fingers are not a parameter of the inverter} -body {
    inverter::sky130::plan [mostest::with $mostest::inverter fingers 2]
} -returnCodes error -result {inverter parameter 'fingers' is not one of names, wn, wp, ln, lp, nets or kit}

test inverter-2.7 {other kit} -body {
    inverter::sky130::plan [mostest::with $mostest::inverter kit nokit]
} -returnCodes error -result {inverter leaf is drawn for sky130, not for kit 'nokit'}

if {![info exists ::bowstrip_all]} {
    cleanupTests
}
