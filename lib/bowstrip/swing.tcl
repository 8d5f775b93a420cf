package require Tcl 8.6
package require bowstrip::kit
package provide bowstrip::swing 0.1

namespace eval ::bowstrip::swing {
    variable floor_db 60    ;# the swing is where the gain at 1 Hz stays at or above this, dB
}

proc ::bowstrip::swing::fail {message} {
    return -code error -errorcode {BOWSTRIP SWING} $message
}

# STEPS FILE
# The supply line first, then one line a step: forced differential output,
# differential output of the .op, gain at 1 Hz in dB.
proc ::bowstrip::swing::read_steps {path} {
    if {![file isfile $path]} {
        fail "swing file $path does not exist"
    }
    set in [open $path r]
    set text [read $in]
    close $in
    set lines [split $text \n]

    # supply
    set words [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $words 0] ne "supply"} {
        fail "swing file $path: the first line is not the supply line"
    }
    set supply [lindex $words 1]
    if {[llength $words] != 2 || ![::bowstrip::kit::is_number $supply] || $supply <= 0} {
        fail "swing file $path: the supply line '[lindex $lines 0]' does not hold one positive number"
    }

    # steps
    set steps {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} {
            continue
        }
        if {[lindex $words 0] ne "step" || [llength $words] != 4} {
            fail "swing file $path: line $number is not a step of three numbers: '[string trim $line]'"
        }
        foreach value [lrange $words 1 end] {
            if {![::bowstrip::kit::is_number $value]} {
                fail "swing file $path: line $number holds '$value', which is not a number"
            }
        }
        lappend steps [lrange $words 1 end]
    }
    return [dict create supply $supply steps $steps]
}

# MEASUREMENT
# steps is the dict of read_steps. Each edge is interpolated in dB between
# the last step of its side at or above the floor and the first below it,
# at the differential output of the .op.
proc ::bowstrip::swing::measure {steps} {
    variable floor_db
    set supply [dict get $steps supply]

    # zero step and sides
    set zero {}
    set sides [dict create high {} low {}]
    set seen {}
    foreach step [dict get $steps steps] {
        set forced [expr {double([lindex $step 0])}]
        if {$forced in $seen} {
            fail "swing measurement: two steps force [format %g $forced] V"
        }
        lappend seen $forced
        if {$forced == 0} {
            set zero $step
        } elseif {$forced > 0} {
            dict lappend sides high $step
        } else {
            dict lappend sides low $step
        }
    }
    if {$zero eq ""} {
        fail "swing measurement: no step at zero forced output"
    }
    set gain_zero [lindex $zero 2]
    if {$gain_zero < $floor_db} {
        fail [format "swing measurement: the gain at zero is %g dB, below %g dB" $gain_zero $floor_db]
    }
    set figures [dict create gain_zero_db $gain_zero]

    # walk out from zero
    foreach {side name order} {high positive -increasing low negative -decreasing} {
        set walk [lsort -real -index 0 $order [dict get $sides $side]]
        if {![llength $walk]} {
            fail "swing measurement: no step on the $name side"
        }
        set inside $zero
        set outside {}
        foreach step $walk {
            if {[lindex $step 2] < $floor_db} {
                set outside $step
                break
            }
            set inside $step
        }
        if {$outside eq ""} {
            lassign $inside forced - gain
            if {abs($forced) >= $supply} {
                fail [format "swing measurement: the gain on the %s side is still at or above %g dB at the supply,\
                    %g dB at %g V forced" $name $floor_db $gain $forced]
            }
            fail [format "swing measurement: the search on the %s side ended at %g V forced, short of the supply of\
                %g V, before the gain fell below %g dB" $name $forced $supply $floor_db]
        }
        lassign $inside - x1 g1
        lassign $outside - x2 g2
        dict set figures edge_$side [expr {$x1 + ($g1 - $floor_db) * ($x2 - $x1) / ($g1 - $g2)}]
        dict set figures bracket_$side [list $inside $outside]
    }
    dict set figures swing_vpp [expr {[dict get $figures edge_high] - [dict get $figures edge_low]}]
    return $figures
}

# The printed lines; the brackets stay in the dict.
proc ::bowstrip::swing::lines {figures} {
    lmap name {gain_zero_db edge_low edge_high swing_vpp} {
        format "%s = %.6g" $name [dict get $figures $name]
    }
}
