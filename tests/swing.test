package require tcltest 2.5
namespace import ::tcltest::*

set top [file dirname [file dirname [file normalize [info script]]]]
set auto_path [linsert $auto_path 0 [file join $top lib]]
package require bowstrip::swing

namespace eval swingtest {
    variable top $::top
    variable cases [file join $::top tests cases]
    variable scratch [file join $::top build test swing]
    file delete -force $scratch
    file mkdir $scratch
}

proc swingtest::measure {name} {
    variable cases
    ::bowstrip::swing::measure [::bowstrip::swing::read_steps [file join $cases $name.txt]]
}

proc swingtest::figures {name args} {
    set figures [measure $name]
    lmap key $args {format %.3f [dict get $figures $key]}
}

# Errors name the file by its path; the tests compare from the file name on.
proc swingtest::failure {name} {
    variable cases
    if {[catch {measure $name} message options]} {
        return -options $options [string map [list $cases/ {}] $message]
    }
    return $message
}

# A case copied as swing.txt into its own run folder, and bowstrip
# measure-swing run on it, given the folder by --dir or else by SIGNOFF_DIR:
# exit status, then the output.
proc swingtest::run {name {by_option 1}} {
    variable top
    variable cases
    variable scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    file copy -force [file join $cases $name.txt] [file join $folder swing.txt]
    set words [expr {$by_option ? [list --dir $folder] : {}}]
    set failed [catch {exec tclsh [file join $top bin bowstrip] measure-swing {*}$words 2>@1} output options]
    set status 0
    if {$failed} {
        lassign [dict get $options -errorcode] kind - status
        if {$kind ne "CHILDSTATUS"} {
            return -options $options $output
        }
    }
    list $status $output
}

# MEASUREMENT

# The run at tt on SKY130 (signoff sim of the swing bench on the sizes of
# 08c32e4), read by hand: 60 dB lies between 2.12455 V at 60.0627 dB and
# 2.18697 V at 55.8879 dB, at 2.12455 + 0.0627 / 4.1748 x 0.06242 = 2.12549 V
# a side, the same on the negative side, so 4.251 Vpp.
test swing-1.1 {the edges of a run at tt on SKY130 against the hand reading of its gain curve} -body {
    swingtest::figures swing_run_tt edge_high edge_low swing_vpp gain_zero_db
} -result {2.125 -2.125 4.251 77.386}

test swing-1.2 {60.01 dB is inside and 59.99 dB outside, placed by the differential output of the .op} -body {
    swingtest::figures swing_near_60 edge_high edge_low swing_vpp
} -result {1.225 -0.653 1.878}

test swing-1.3 {the negative side written first, steps out of order, unequal edges} -body {
    swingtest::figures swing_unsorted edge_high edge_low swing_vpp
} -result {2.300 -1.667 3.967}

test swing-1.4 {edges beyond 1.8 V on both sides} -body {
    swingtest::figures swing_wide edge_high edge_low swing_vpp
} -result {2.833 -1.893 4.726}

test swing-1.5 {the bracketing steps of each edge} -body {
    set figures [swingtest::measure swing_unsorted]
    list [dict get $figures bracket_high] [dict get $figures bracket_low]
} -result {{{2 2 66} {2.5 2.5 56}} {{-1.5 -1.5 64} {-2 -2 52}}}

test swing-1.6 {the printed lines, swing_vpp last} -body {
    ::bowstrip::swing::lines [swingtest::measure swing_unsorted]
} -result {{gain_zero_db = 72} {edge_low = -1.66667} {edge_high = 2.3} {swing_vpp = 3.96667}}

# FAILED MEASURES

test swing-2.1 {a gain still at or above 60 dB at the supply fails} -body {
    swingtest::failure swing_at_supply
} -returnCodes error -errorCode {BOWSTRIP SWING} -result {swing measurement: the gain on the positive side is still at or above 60 dB at the supply, 61 dB at 3.3 V forced}

test swing-2.2 {exactly 60 dB at the supply counts as inside and fails} -body {
    swingtest::failure swing_exact_60
} -returnCodes error -errorCode {BOWSTRIP SWING} -result {swing measurement: the gain on the negative side is still at or above 60 dB at the supply, 60 dB at -3.3 V forced}

test swing-2.3 {a search that ended short of the supply before the gain fell below 60 dB fails} -body {
    swingtest::failure swing_short_search
} -returnCodes error -errorCode {BOWSTRIP SWING} -result {swing measurement: the search on the positive side ended at 1 V forced, short of the supply of 3.3 V, before the gain fell below 60 dB}

test swing-2.4 {a gain below 60 dB at zero fails} -body {
    swingtest::failure swing_low_at_zero
} -returnCodes error -errorCode {BOWSTRIP SWING} -result {swing measurement: the gain at zero is 58.2 dB, below 60 dB}

test swing-2.5 {a garbled step line fails} -body {
    swingtest::failure swing_garbled
} -returnCodes error -errorCode {BOWSTRIP SWING} -result {swing file swing_garbled.txt: line 4 is not a step of three numbers: 'step 1 1'}

test swing-2.6 {a value that is not a number fails} -body {
    swingtest::failure swing_not_number
} -returnCodes error -errorCode {BOWSTRIP SWING} -result {swing file swing_not_number.txt: line 3 holds 'nan', which is not a number}

test swing-2.7 {a missing supply line fails} -body {
    swingtest::failure swing_no_supply
} -returnCodes error -errorCode {BOWSTRIP SWING} -result {swing file swing_no_supply.txt: the first line is not the supply line}

test swing-2.8 {a missing file fails} -body {
    swingtest::failure swing_absent
} -returnCodes error -errorCode {BOWSTRIP SWING} -result {swing file swing_absent.txt does not exist}

test swing-2.9 {no step at zero fails} -body {
    swingtest::failure swing_no_zero
} -returnCodes error -errorCode {BOWSTRIP SWING} -result {swing measurement: no step at zero forced output}

test swing-2.10 {a side without a step fails} -body {
    swingtest::failure swing_one_side
} -returnCodes error -errorCode {BOWSTRIP SWING} -result {swing measurement: no step on the negative side}

test swing-2.11 {two steps at the same forced output fail} -body {
    swingtest::failure swing_two_zeros
} -returnCodes error -errorCode {BOWSTRIP SWING} -result {swing measurement: two steps force 0 V}

# POST SCRIPT

test swing-3.1 {bowstrip measure-swing prints swing_vpp last} -body {
    lassign [swingtest::run swing_run_tt] status output
    set last [lindex [split $output \n] end]
    list $status [regexp {^swing_vpp = (\S+)$} $last -> vpp] [format %.3f $vpp]
} -result {0 1 4.251}

test swing-3.2 {bowstrip measure-swing reads the run folder of SIGNOFF_DIR by default} -setup {
    set env(SIGNOFF_DIR) [file join $swingtest::scratch swing_unsorted]
} -body {
    lassign [swingtest::run swing_unsorted 0] status output
    list $status [lindex [split $output \n] end]
} -cleanup {
    unset -nocomplain env(SIGNOFF_DIR)
} -result {0 {swing_vpp = 3.96667}}

test swing-3.3 {a failed measure exits non-zero with its message and prints no swing_vpp} -body {
    lassign [swingtest::run swing_at_supply] status output
    list $status [regexp -line {^swing_vpp} $output] [string match {bowstrip measure-swing: swing measurement: *at the supply*} $output]
} -result {1 0 1}

# PREDICTION
# The gain of two sides by hand. With the common-mode loop closed, equal
# pair and sink gm and every share 1, the gain is gm 2 Rp Rn / (Rp + Rn):
# 2e-4 x 2 x 1e8 x 2.5e7 / 1.25e8 = 8000, whichever side is the weaker.

package require bowstrip::ota
package require bowstrip::size
package require bowstrip::kit

test swing-4.1 {equal sides: the gain is share x gm x r} -body {
    set side {share 0.95 r 1e8 gm 2e-4 gc 1e-4}
    format %.6g [::bowstrip::ota::differential_gain [dict create high $side low $side]]
} -result 19000

test swing-4.2 {unequal sides in both orders: gm times twice Rp Rn over Rp + Rn} -body {
    set strong {share 1 r 1e8 gm 2e-4 gc 1e-4}
    set weak {share 1 r 2.5e7 gm 2e-4 gc 1e-4}
    list [format %.6g [::bowstrip::ota::differential_gain [dict create high $strong low $weak]]] \
        [format %.6g [::bowstrip::ota::differential_gain [dict create high $weak low $strong]]]
} -result {8000 8000}

test swing-4.3 {the squeezed side is the one with the lower resistance, in both orders} -body {
    list [::bowstrip::ota::squeezed_side {high {rup 2e7} low {rdown 5e7}}] \
        [::bowstrip::ota::squeezed_side {high {rup 5e7} low {rdown 2e7}}]
} -result {p n}

test swing-4.4 {the root of a falling line, from a bracket that widens} -body {
    format %.4f [::bowstrip::ota::falsi {{x} {list [expr {0.7 - $x}]}} 0.0 2.0 0.1 0.01 1e-6]
} -result 0.7000

test swing-4.5 {a falling line with its root beyond the limits fails on each side} -body {
    list [catch {::bowstrip::ota::falsi {{x} {list [expr {2.5 - $x}]}} 0.0 2.0 1.0 0.01 1e-6} high] $high \
        [catch {::bowstrip::ota::falsi {{x} {list [expr {-0.5 - $x}]}} 0.0 2.0 1.0 0.01 1e-6} low] $low
} -result {1 {no root below 2.000} 1 {no root above 0.000}}

# The sizer's swing against the swing bench at one corner is the figure
# stage of bowstrip check; here the prediction of the build's sizes is held
# to its own gain curve: the gain at the edge is 60 dB, and 1 % further out
# it is below.
foreach kit {sky130 sg13g2} {
    test swing-5.$kit "$kit: the predicted edge at slow_hot lies where the tables' gain is 60 dB" -body {
        set ctx [::bowstrip::size::context $kit]
        set sizing [::bowstrip::size::read_sizes $ctx [file join $swingtest::top build $kit fdfc_ota sizes.tcl]]
        set corner slow_hot
        set core [::bowstrip::ota::core $ctx $sizing $corner]
        set cascode [::bowstrip::ota::cascode_bias $ctx $sizing $corner $core]
        set branches [::bowstrip::ota::branches $ctx $sizing $corner $core $cascode]
        set knee [dict get [::bowstrip::ota::analyse_light $ctx $sizing $corner 0] figures knee]
        set swing [::bowstrip::ota::swing $ctx $sizing $corner $core $cascode $branches $knee]
        set state [::bowstrip::ota::swing_state $ctx $sizing $corner $core $cascode $branches]
        set edge [dict get $swing swing_edge]
        set at [::bowstrip::ota::swing_gain $ctx $sizing $corner $state $edge]
        set beyond [::bowstrip::ota::swing_gain $ctx $sizing $corner $state [expr {1.01 * $edge}]]
        list [expr {abs([dict get $at db] - 60.0) < 0.1}] [expr {$beyond eq "" || [dict get $beyond db] < 60.0}] \
            [expr {abs([dict get $swing swing] - 2.0 * $edge) < 1e-9}]
    } -result {1 1 1}
}

# SLOW_FAST_PASSIVES
# signoff cannot run a row at this crossing (see signoff/pending), so the
# swing bench runs there through signoff sim on the crossings configuration,
# and the row's limit is held here.
source [file join $swingtest::top benches crossings.tcl]

foreach kit {sky130 sg13g2} {
    test swing-6.$kit "$kit: the swing bench at slow_fast_passives meets 2.8 Vpp" -body {
        set folder [file join $swingtest::scratch crossings_$kit]
        file mkdir $folder
        set config [file join $folder swing_crossings_$kit.toml]
        set out [open $config w]
        puts $out [crossings::config [::bowstrip::kit::load $kit]]
        close $out
        set text [exec signoff sim $config swing --corner slow_fast_passives --schematic 2>@1]
        set found [crossings::parse $text slow_fast_passives]
        set swing [dict get $found slow_fast_passives swing.swing_vpp]
        expr {$swing >= 2.8 ? "met" : "unmet at $swing Vpp"}
    } -result met
}

if {![info exists ::bowstrip_all]} {
    cleanupTests
}
