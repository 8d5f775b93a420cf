package require tcltest 2.5
namespace import ::tcltest::*

set top [file dirname [file dirname [file normalize [info script]]]]
set auto_path [linsert $auto_path 0 [file join $top lib]]
package require bowstrip::size
source [file join $top tests cases square_law.tcl]

namespace eval ::sizetest {
    variable top $::top
    variable cases [file join $::top tests cases]
    variable design [::bowstrip::design::load [file join $::top designs fdfc_ota design.tcl]]
    variable spec [::bowstrip::spec::load [file join $::top signoff ota_sky130.limits.toml]]
}

proc ::sizetest::near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# A device's operating point as small_signal reads it.
proc ::sizetest::point {args} {
    set point [dict create gm 1e-6 gmb 0.0 gds 1e-9 id 1e-6 w 1e-6 cdd 0.0 cgs 1e-9 cgd 0.0 cgg 0.0 \
        vdsat 0.1 sth 0.0 sfl 0.0]
    return [dict merge $point $args]
}

proc ::sizetest::points {args} {
    set points {}
    foreach name {M12 M14 M16 M18 M20} {
        dict set points $name [point]
    }
    foreach {name values} $args {
        dict set points $name [dict merge [dict get $points $name] $values]
    }
    return $points
}

proc ::sizetest::nodes {} {
    return {vcm 1.5 source 2.7 fold 0.4 vdd 3.0}
}

# RELATIONS

test size-1.1 {R7: gm12 of 95 uS on Rup of 330 Mohm and Rdown of 140 Mohm} {
    set gain [expr {95e-6 * [::bowstrip::ota::parallel 330e6 140e6]}]
    list [sizetest::near $gain 9340 0.01] [format %.3g $gain]
} {1 9.34e+03}

test size-1.2 {cascode output resistance against the hand formula} {
    # ro = 10 Mohm, gm + gmb = 50 uS, below 1 Mohm: 10M + 1M (1 + 500) = 511 Mohm
    set r [::bowstrip::ota::cascode_resistance {gds 1e-7 gm 4e-5 gmb 1e-5} 1e-6]
    format %.4g $r
} 5.11e+08

test size-1.3 {GBW against gm12 / (2 pi CL) with Cc and Cs on the 2 pF load} {
    # 100 uS into 2 + 0.4 + 0.2 pF and 0.1 pF of cascode drains: 5.895 MHz
    set points [sizetest::points M12 {gm 1e-4} M16 {cdd 5e-8 w 1e-6} M18 {cdd 5e-8 w 1e-6}]
    set figures [::bowstrip::ota::small_signal $sizetest::design $points [sizetest::nodes] 4e-13 2e-13]
    list [format %.4g [dict get $figures cl]] [sizetest::near [dict get $figures gbw] 5.8946e6 0.005]
} {2.7e-12 1}

test size-1.4 {input noise against the hand sum of pair, sink and source} {
    # 2 (4 + 2 + 1) 1e-24 A^2/Hz over (100 uS)^2 is 1.4e-15 V^2/Hz, 37.42 nV/rtHz
    set points [sizetest::points M12 {gm 1e-4 sth 3e-18 sfl 1e-18 w 1e-6} \
        M20 {sth 2e-18 w 1e-6} M14 {sfl 1e-18 w 1e-6}]
    set figures [::bowstrip::ota::small_signal $sizetest::design $points [sizetest::nodes] 4e-13 2e-13]
    sizetest::near [dict get $figures noise] 37.417e-9 0.002
} 1

test size-1.5 {phase margin from the folding pole} {
    # GBW 100 uS / (2 pi 2.6 pF) = 6.121 MHz; pole 60 uS / (2 pi 0.1 pF) = 95.49 MHz
    set points [sizetest::points M12 {gm 1e-4} M18 {gm 5e-5 gmb 1e-5 cgs 1e-7 w 1e-6}]
    set figures [::bowstrip::ota::small_signal $sizetest::design $points [sizetest::nodes] 4e-13 2e-13]
    list [format %.2f [expr {[dict get $figures fold_pole] / 1e6}]] [format %.2f [dict get $figures pm]]
} {95.49 86.33}

test size-1.6 {the knee, the swing's first guess, from the nearer cascode edge, both sides in turn} {
    set points [sizetest::points M16 {vdsat 0.2} M18 {vdsat 0.15}]
    set high [::bowstrip::ota::small_signal $sizetest::design $points [sizetest::nodes] 4e-13 2e-13]
    set low [::bowstrip::ota::small_signal $sizetest::design $points {vcm 1.5 source 2.9 fold 0.7 vdd 3.0} 4e-13 2e-13]
    # 2.7 - 0.2 - 1.5 = 1.0 against 1.5 - 0.55 = 0.95; then 1.2 against 0.65
    list [format %.2f [dict get $high knee]] [format %.2f [dict get $low knee]]
} {3.80 2.60}

test size-1.7 {the clocked load of Cs sits across the output} {
    set points [sizetest::points M12 {gm 1e-4}]
    set figures [::bowstrip::ota::small_signal $sizetest::design $points [sizetest::nodes] 4e-13 2.5e-13]
    # 1 / (32.768 kHz x 0.25 pF) = 122.07 Mohm
    format %.5g [dict get $figures rclock]
} 1.2207e+08

# BIAS CORE

# The square-law table has no body effect and no channel-length modulation,
# where the constant-gm loop gives I = 2 (1 - 1/sqrt(K))^2 / (k W R^2).
proc ::sizetest::core_context {} {
    variable top
    variable design
    set folder [file join $top build test size]
    file mkdir $folder
    set path [file join $folder square_law.tbl]
    ::squarelaw::write $path
    set table [::bowstrip::table::load $path]
    return [dict create design $design corners {tt {vdd 3.3}} tables [list tt [list nfet $table pfet $table]]]
}

proc ::sizetest::core_sizing {r} {
    set sizing [dict create resistance [list tt $r]]
    foreach {name fingers} {MB1 1 MB2 4 MB3 1 MB4 1} {
        dict set sizing devices $name [dict create type nfet l 1e-6 wf 2e-6 fingers $fingers]
    }
    return $sizing
}

test size-2.1 {bias core at tt against the hand formula of the constant-gm loop} {
    set ctx [sizetest::core_context]
    set r 2e5
    set core [::bowstrip::ota::core $ctx [sizetest::core_sizing $r] tt]
    # k = 2e-5 A/V^2 per um of width, W = 2 um, K = 4
    set hand [expr {2.0 * (1.0 - 1.0 / sqrt(4.0)) ** 2 / (2e-5 * 2.0 * $r ** 2)}]
    list [sizetest::near [dict get $core current] $hand 0.1] [format %.3g $hand]
} {1 3.12e-07}

test size-2.2 {a resistor twice as large gives a quarter of the current} {
    set ctx [sizetest::core_context]
    set small [dict get [::bowstrip::ota::core $ctx [sizetest::core_sizing 1e5] tt] current]
    set large [dict get [::bowstrip::ota::core $ctx [sizetest::core_sizing 2e5] tt] current]
    sizetest::near [expr {$small / $large}] 4 0.1
} 1

test size-2.3 {a resistor no current can close fails with its value} -body {
    ::bowstrip::ota::core [sizetest::core_context] [sizetest::core_sizing 1e12] tt
} -returnCodes error -match glob -result {bias core at tt: no current between 10 nA and * closes the loop with R = 1e+12 ohm}

# WORST CORNERS AND MARGINS

proc ::sizetest::results {values} {
    set results {}
    foreach {corner gbw supply} $values {
        dict set results $corner figures [dict create gain_db 75 gbw $gbw pm 80 swing 3.5 supply $supply \
            noise 20e-9 cm_error 1e-3 settle {vbp 1e-7 vbias 5e-7} kick_start 5e-6 kick_off 0.3 release 1.2e-6]
    }
    return $results
}

proc ::sizetest::judge {values} {
    variable design
    variable spec
    return [::bowstrip::size::judge [dict create design $design spec $spec] [results $values] 0]
}

test size-3.1 {lowest GBW and highest supply picked, one order} {
    set verdict [sizetest::judge {tt 7e6 30e-6 slow_hot 6e6 35e-6 fast_cold 8e6 40e-6}]
    list [dict get $verdict unity_gain_freq corner] [dict get $verdict supply_current corner]
} {slow_hot fast_cold}

test size-3.2 {lowest GBW and highest supply picked, the other order} {
    set verdict [sizetest::judge {tt 6e6 40e-6 slow_hot 7e6 35e-6 fast_cold 8e6 30e-6}]
    list [dict get $verdict unity_gain_freq corner] [dict get $verdict supply_current corner]
} {tt tt}

test size-3.3 {a GBW just at its margin is met} {
    # 5 MHz with a margin of 10 %
    set verdict [sizetest::judge {tt 5.5e6 30e-6 slow_hot 6e6 30e-6 fast_cold 6e6 30e-6}]
    list [dict get $verdict unity_gain_freq ok] [::bowstrip::size::failures $verdict]
} {1 {}}

test size-3.4 {a GBW just short of its margin fails at its corner} {
    set verdict [sizetest::judge {tt 6e6 30e-6 slow_hot 5.4999e6 30e-6 fast_cold 6e6 30e-6}]
    list [dict get $verdict unity_gain_freq corner] [::bowstrip::size::failures $verdict]
} {slow_hot unity_gain_freq}

test size-3.5 {a supply just over its margin fails, just under passes} {
    # 120 uA over a margin of 10 % is 109.09 uA
    set over [sizetest::judge {tt 6e6 109.1e-6 slow_hot 6e6 30e-6 fast_cold 6e6 30e-6}]
    set under [sizetest::judge {tt 6e6 109.09e-6 slow_hot 6e6 30e-6 fast_cold 6e6 30e-6}]
    list [::bowstrip::size::failures $over] [::bowstrip::size::failures $under]
} {supply_current {}}

test size-3.10 {wake-up rows: the weakest kick, the latest turn-off of the injector and the latest release, each just past its budget} {
    set ctx [dict create design $sizetest::design spec $sizetest::spec]
    set found {}
    foreach {key low high} {kick_start 2.01e-6 1.99e-6 kick_off 0.399 0.401 release 1.49e-6 1.51e-6} {
        foreach pick {low high} corner {tt fast_cold} {
            set results [sizetest::results {tt 6e6 30e-6 slow_hot 6e6 30e-6 fast_cold 6e6 30e-6}]
            dict set results $corner figures $key [set $pick]
            set verdict [::bowstrip::size::judge $ctx $results 0]
            lappend found [dict get $verdict $key corner] [::bowstrip::size::failures $verdict]
        }
    }
    set found
} {tt {} fast_cold kick_start tt {} fast_cold kick_off tt {} fast_cold release}

test size-3.12 {a bias line that settles after the release at its corner fails, the corner with the least room picked in both orders} {
    set ctx [dict create design $sizetest::design spec $sizetest::spec]
    set found {}
    foreach {tt fast_cold} {4.9e-7 6e-7  6e-7 4.9e-7  5.1e-7 6e-7} {
        set results [sizetest::results {tt 6e6 30e-6 slow_hot 6e6 30e-6 fast_cold 6e6 30e-6}]
        dict set results tt figures release $tt
        dict set results fast_cold figures release $fast_cold
        set verdict [::bowstrip::size::judge $ctx $results 0]
        lappend found [dict get $verdict bias_settle corner] [dict get $verdict bias_settle ok]
    }
    set found
} {tt 0 fast_cold 0 tt 1}

test size-3.13 {releases before the timer is sized: one capacitor from the latest corner, by hand, in both orders} {
    # target 1.3 us; C = min(1.2 us x 1 uA / 1 V, 1.1 us x 2 uA / 1 V) = 1.2 pF;
    # the other corner releases at 0.2 us + 1.2 pF x 1 V / 2 uA = 0.8 us
    set ctx [dict create design $sizetest::design]
    set found {}
    foreach {one two} {{1e-7 1e-6} {2e-7 2e-6}  {2e-7 2e-6} {1e-7 1e-6}} {
        set results {}
        foreach corner {tt fast_cold} pair [list $one $two] {
            lassign $pair start current
            dict set results $corner figures [dict create timer_start $start timer_current $current threshold 1.0]
        }
        lappend found {*}[lmap {corner time} [::bowstrip::size::release_times $ctx $results] {
            format "%s %.3f" $corner [expr {$time * 1e6}]
        }]
    }
    set found
} {{tt 1.300} {fast_cold 0.800} {tt 0.800} {fast_cold 1.300}}

test size-3.11 {the ph2 switch balance: wider PMOS than NMOS, and a corner the kit lacks refused} -body {
    set ctx [::bowstrip::size::context sky130]
    set wide [::bowstrip::size::balanced_width $ctx 4.2e-7 5e-7 5e-7]
    dict set ctx design roles output_switch corner nocorner
    list [expr {$wide > 2 * 4.2e-7 && $wide < 6 * 4.2e-7}] \
        [catch {::bowstrip::size::balanced_width $ctx 4.2e-7 5e-7 5e-7} message] $message
} -result {1 1 {role output_switch: corner 'nocorner' is not one of tt, slow_hot, fast_cold, slow_cold, fast_hot, slow_fast_passives, fast_slow_passives}}

test size-3.6 {the noise row gates only the noise sizing} {
    set ctx [dict create design $sizetest::design spec $sizetest::spec]
    set results [sizetest::results {tt 6e6 30e-6 slow_hot 6e6 30e-6 fast_cold 6e6 30e-6}]
    dict set results slow_hot figures noise 30e-9
    list [::bowstrip::size::failures [::bowstrip::size::judge $ctx $results 0]] \
        [::bowstrip::size::failures [::bowstrip::size::judge $ctx $results 1]]
} {{} noise}

test size-3.7 {the best figure over the passes, in both orders} {
    set low {gbw {value 4e6 corner tt sense min} idd {value 50 corner fast_cold sense max}}
    set high {gbw {value 5e6 corner slow_hot sense min} idd {value 40 corner tt sense max}}
    set one [::bowstrip::size::reached [::bowstrip::size::reached {} $low] $high]
    set two [::bowstrip::size::reached [::bowstrip::size::reached {} $high] $low]
    list [dict get $one gbw] [dict get $one idd] [expr {$one eq $two}]
} {{value 5e6 corner slow_hot} {value 40 corner tt} 1}

# INPUT ERRORS

test size-4.1 {unknown kit} -body {
    ::bowstrip::size::context nokit
} -returnCodes error -result {unknown kit 'nokit': kits/nokit.tcl does not exist}

test size-4.2 {garbled design description} -body {
    ::bowstrip::size::context sky130 -design [file join $sizetest::cases design_garbled.tcl]
} -returnCodes error -match glob -result {design description */design_garbled.tcl does not return a dict}

test size-4.3 {design description with a role missing} -body {
    ::bowstrip::size::context sky130 -design [file join $sizetest::cases design_no_sink.tcl]
} -returnCodes error -result {design fdfc_ota: no device has the role sink, which the sizer needs}

test size-4.4 {garbled specification line} -body {
    ::bowstrip::spec::load [file join $sizetest::cases spec_garbled.toml]
} -returnCodes error -match glob -result {*spec_garbled.toml line 7: cannot read 'min 66'}

test size-4.5 {missing specification} -body {
    ::bowstrip::spec::load [file join $sizetest::cases no_such_spec.toml]
} -returnCodes error -match glob -result {specification */no_such_spec.toml does not exist}

test size-4.6 {500 MHz of unity-gain frequency: no sizing, with row, corner and best figure} -body {
    set ctx [::bowstrip::size::context sky130 -spec [file join $sizetest::cases spec_ugf_500.toml]]
    ::bowstrip::size::size $ctx
} -returnCodes error -match regexp -result {^no sizing meets (unity_gain_freq|supply_current): the best reached is [0-9.]+ (MHz|uA) at (tt|slow_hot|fast_cold), against [0-9.]+ (MHz|uA) with the margin$}

test size-4.7 {look-up by ID/W outside the table fails and never clamps} -body {
    set table [::bowstrip::table::load [file join $sizetest::top build sky130 tables nfet_tt.tbl]]
    ::bowstrip::device::at $table -l 1e-6 -vds 1.0 -vsb 0 -id_w 1e6
} -returnCodes error -match glob -result {nfet_tt.tbl: operating point at ID/W = 1e+06 A/m: ID/W is outside the range * A/m at L = 1e-6 m, VDS = 1.0 V, VSB = 0 V}

test size-4.8 {look-up by ID/W lands on the VGS of a look-up by VGS} {
    set table [::bowstrip::table::load [file join $sizetest::top build sky130 tables pfet_tt.tbl]]
    set forward [::bowstrip::device::at $table -l 1.3e-6 -vds 0.7 -vsb 0.2 -vgs 1.1]
    set back [::bowstrip::device::at $table -l 1.3e-6 -vds 0.7 -vsb 0.2 -id_w [dict get $forward id_w]]
    sizetest::near [dict get $back vgs] 1.1 1e-9
} 1

# SIZES OF BOTH KITS

foreach kit {sky130 sg13g2} {
    test size-5.$kit "$kit: every finger at least the kit minimum and every row inside the strip" -body {
        set ctx [::bowstrip::size::context $kit]
        set sizing [::bowstrip::size::read_sizes $ctx [file join $sizetest::top build $kit fdfc_ota sizes.tcl]]
        set narrow [dict get $ctx kit min_finger_width]
        set thin [lmap {name device} [dict get $sizing devices] {
            if {[dict get $device wf] >= $narrow - 1e-12} continue
            set name
        }]
        list $thin [::bowstrip::size::overfull $ctx $sizing]
    } -result {{} {}}
}

test size-5.3 {a sizes file with a garbled finger count fails} -body {
    set ctx [::bowstrip::size::context sky130]
    set text [::bowstrip::size::sizes_text $ctx [::bowstrip::size::read_sizes $ctx \
        [file join $sizetest::top build sky130 fdfc_ota sizes.tcl]]]
    set path [file join $sizetest::top build test size garbled_sizes.tcl]
    set out [open $path w]
    puts $out [regsub {M12 \{type pfet l ([0-9.e-]+) wf ([0-9.e-]+) fingers [0-9]+} $text "M12 \{type pfet l \\1 wf \\2 fingers 1o"]
    close $out
    ::bowstrip::size::read_sizes $ctx $path
} -returnCodes error -match glob -result {sizes file */garbled_sizes.tcl: fingers of M12 is '1o', not a positive number}

test size-5.4 {a sizes file with two odd unit counts in one row is refused} -body {
    set ctx [::bowstrip::size::context sky130]
    set text [::bowstrip::size::sizes_text $ctx [::bowstrip::size::read_sizes $ctx \
        [file join $sizetest::top build sky130 fdfc_ota sizes.tcl]]]
    set text [regsub -all {(M1[45] .type pfet l \S+ wf \S+ fingers) [0-9]+} $text {\1 6}]
    set path [file join $sizetest::top build test size odd_sizes.tcl]
    set out [open $path w]
    puts $out $text
    close $out
    ::bowstrip::size::read_sizes $ctx $path
} -returnCodes error -result {row p_sources: M14 and M15 have odd unit counts, and only one device can take the centre}

# ROW PATTERNS

test size-7.1 {a device of odd fingers is refused} -body {
    ::bowstrip::size::units p_sources {M14 M15} {M14 {fingers 8} M15 {fingers 7}}
} -returnCodes error -result {row p_sources: M15 has 7 fingers, not whole units of two}

test size-7.2 {one odd unit count takes the centre} {
    ::bowstrip::size::units p_sources {M14 M15 MR14} {M14 {fingers 8} M15 {fingers 8} MR14 {fingers 2}}
} {{M14 4 M15 4 MR14 1} MR14}

test size-7.3 {the larger count interleaves, in both orders} {
    set letters {M14 A M15 B MR14 R}
    list [::bowstrip::size::pattern p_sources $letters {M14 4 M15 4 MR14 2} {} 0] \
        [::bowstrip::size::pattern p_sources $letters {M14 2 M15 2 MR14 4} {} 0]
} {ABABRRBABA ABRRRRBA}

test size-7.4 {separate sources keep one block a side} {
    ::bowstrip::size::pattern p_cascodes {M16 A M17 B} {M16 4 M17 4} {} 1
} AABBBBAA

test size-7.5 {a common-source pair repeats ABBA} {
    ::bowstrip::size::pattern ota_pair {M12 A M13 B} {M12 4 M13 4} {} 0
} ABBAABBA

test size-7.6 {the odd device at the centre} {
    ::bowstrip::size::pattern n_cascodes {M18 A M19 B MR18 R} {M18 2 M19 2 MR18 3} MR18 1
} ABRRRBA

test size-7.7 {every written row plans and mirrors, on both kits} {
    set found {}
    foreach kit {sky130 sg13g2} {
        set ctx [::bowstrip::size::context $kit]
        set sizing [::bowstrip::size::read_sizes $ctx [file join $sizetest::top build $kit fdfc_ota sizes.tcl]]
        foreach {row params} [::bowstrip::size::row_params $ctx $sizing] {
            set plan [::row::plan $kit $params]
            set pattern [dict get $params pattern]
            lappend found [expr {$pattern eq [string reverse $pattern] && [dict get $plan used] <= [dict get $plan strip]}]
        }
    }
    lsort -unique $found
} 1

test size-7.8 {rows of the sizes file are every matched row of the design} {
    set ctx [::bowstrip::size::context sky130]
    set sizing [::bowstrip::size::read_sizes $ctx [file join $sizetest::top build sky130 fdfc_ota sizes.tcl]]
    lsort [dict keys [::bowstrip::size::row_params $ctx $sizing]]
} {n_cascode_replica n_cascodes ota_pair ota_sinks p_cascode_replica p_cascodes p_sources p_tail pair_replica}

test size-7.9 {a sizes file without a device of a separate-source row is refused} -body {
    set ctx [::bowstrip::size::context sky130]
    set sizes [apply {{file} {source $file}} [file join $sizetest::top build sky130 fdfc_ota sizes.tcl]]
    dict unset sizes devices MR16
    set path [file join $sizetest::top build test size no_mr16.tcl]
    set out [open $path w]
    puts $out [list dict create {*}$sizes]
    close $out
    ::bowstrip::size::read_sizes $ctx $path
} -returnCodes error -match glob -result {sizes file */no_mr16.tcl has no device MR16}

test size-7.10 {a leaf the design places twice is refused} -body {
    set ctx [::bowstrip::size::context sky130]
    set sizing [::bowstrip::size::read_sizes $ctx [file join $sizetest::top build sky130 fdfc_ota sizes.tcl]]
    dict set ctx design composed wake bottom [linsert [dict get $ctx design composed wake bottom] 0 MT2]
    ::bowstrip::size::composed_params $ctx $sizing
} -returnCodes error -result {row wake: MT2 is placed 2 times, not once}

test size-7.11 {an N and P pair that is neither gate nor inverter is refused} -body {
    ::bowstrip::size::gate_leaf wake MW4 {type nfet l 5e-7 wf 4.2e-7 fingers 1 nets {ph2n ph2 vss vss}} \
        {type pfet l 5e-7 wf 4.2e-7 fingers 1 nets {nor ph2 vdd vdd}}
} -returnCodes error -result {row wake: MW4N and MW4P are neither a transmission gate nor an inverter}

# COMMAND LINE

namespace eval ::sizetest {
    variable bowstrip [file join $::top bin bowstrip]
}

proc ::sizetest::run {args} {
    variable bowstrip
    set code [catch {exec tclsh $bowstrip {*}$args 2>@1} output]
    return [list $code [lindex [split $output \n] 0]]
}

test size-6.1 {size of an unknown kit fails with its name} {
    sizetest::run size --kit nokit
} {1 {unknown kit 'nokit': kits/nokit.tcl does not exist}}

test size-6.2 {size with an unknown option} {
    sizetest::run size --kit sky130 --width 5
} {1 {bowstrip size: unknown option '--width'}}

test size-6.3 {predict with no sizes file in its build folder} -body {
    set build [file join $sizetest::top build test size predict]
    file delete -force $build
    file mkdir [file join $build sky130]
    file link -symbolic [file join $build sky130 tables] [file join $sizetest::top build sky130 tables]
    sizetest::run predict --kit sky130 --build $build
} -match glob -result {1 {sizes file */build/test/size/predict/sky130/fdfc_ota/sizes.tcl does not exist; run bowstrip size first}}

test size-6.4 {a kit descriptor without its strip} -body {
    set kit [bowstrip::kit::load sky130]
    dict unset kit strip
    bowstrip::kit::check $kit sky130
} -returnCodes error -result {kit sky130: 'strip' is missing from the descriptor}

if {![info exists ::bowstrip_all]} {
    cleanupTests
}
