package require Tcl 8.6
set auto_path [linsert $auto_path 0 [file join [file dirname [file dirname [file normalize [info script]]]] lib]]
package require bowstrip::kit
package require bowstrip::sweep

# The resistor is read from the current of a small DC source across it with
# its body at the low end, the capacitor from an ac run at 1 kHz.
namespace eval passives {
    variable top [file dirname [file dirname [file normalize [info script]]]]
    variable build [file join $top build]
    variable lengths {2e-6 4e-5}
    variable sizes {{5e-6 5e-6} {2.5e-5 2.5e-5}}
    variable drive 0.1
    variable frequency 1e3
}

# DECK

proc passives::um {metres} {
    format %.6g [expr {$metres * 1e6}]
}

proc passives::instance {kit part values} {
    set map {}
    foreach {key value} $values {
        lappend map "{$key}" $value
    }
    set line [string map $map [dict get $kit $part instance]]
    if {[regexp {\{\w+\}} $line placeholder]} {
        error "kit [dict get $kit name]: the $part instance has $placeholder, which the bench does not fill"
    }
    return $line
}

proc passives::deck {kit corner lengths sizes} {
    variable drive
    variable frequency
    set lines [list "* passives of [dict get $kit name] at $corner"]
    lappend lines [bowstrip::kit::model_lines $kit $corner]
    lappend lines ".temp [dict get $kit corners $corner temp]"
    set width [dict get $kit resistor width]
    set index 0
    foreach length $lengths {
        lappend lines "vr$index r$index 0 dc $drive"
        lappend lines [instance $kit resistor [list name xr$index a r$index b 0 body 0 \
            w_um [um $width] l_um [um $length]]]
        incr index
    }
    set index 0
    foreach size $sizes {
        lassign $size side other
        lappend lines "vc$index c$index 0 dc 0 ac 1"
        lappend lines [instance $kit capacitor [list name xc$index top c$index bottom 0 \
            w_um [um $side] l_um [um $other]]]
        incr index
    }

    lappend lines .control "set numdgt=10" op
    for {set index 0} {$index < [llength $lengths]} {incr index} {
        lappend lines "let resistance_$index = $drive / abs(i(vr$index))" "print resistance_$index"
    }
    lappend lines "ac lin 1 $frequency $frequency"
    for {set index 0} {$index < [llength $sizes]} {incr index} {
        lappend lines "let capacitance_$index = -imag(i(vc$index)) / (2 * pi * $frequency)" "print capacitance_$index"
    }
    lappend lines .endc .end
    join $lines \n
}

# RUN

# One ngspice run in build/KIT/passives/CORNER (or the folder given).
# Returns {resistances {...} capacitances {...}} in the order asked.
proc passives::measure {kit corner lengths sizes {dir ""}} {
    variable build
    if {$dir eq ""} {
        set dir [file join $build [dict get $kit name] passives $corner]
    }
    file delete -force $dir
    file mkdir $dir
    set environment [bowstrip::kit::prepare_run $kit $dir]
    set out [open [file join $dir passives.spice] w]
    puts $out [deck $kit $corner $lengths $sizes]
    close $out
    if {[catch {bowstrip::kit::ngspice $dir passives.spice $environment} message]} {
        error "passives: ngspice failed at $corner ([string trim $message]), see $dir/run.log"
    }
    set errors [bowstrip::sweep::log_errors $dir]
    if {$errors ne {}} {
        error "passives: ngspice reports at $corner: [join $errors {; }]"
    }
    set in [open [file join $dir run.log]]
    set text [read $in]
    close $in
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*((?:resistance|capacitance)_\d+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {[dict exists $found $name]} {
                error "passives: $name is printed twice at $corner, see $dir/run.log"
            }
            dict set found $name $value
        }
    }
    set result {}
    foreach {kind count} [list resistance [llength $lengths] capacitance [llength $sizes]] {
        set values {}
        for {set index 0} {$index < $count} {incr index} {
            set name ${kind}_$index
            if {![dict exists $found $name]} {
                error "passives: no $name at $corner, see $dir/run.log"
            }
            set value [dict get $found $name]
            if {![string is double -strict $value] || !($value > 0) || $value == Inf} {
                error "passives: $name at $corner is not a positive number: '$value'"
            }
            lappend values $value
        }
        dict set result ${kind}s $values
    }
    return $result
}

# FIT

# Sheet and end from two lengths, area and perimeter from two sizes.
proc passives::fit {kit measured lengths sizes} {
    set width [dict get $kit resistor width]
    lassign $lengths short long
    lassign [dict get $measured resistances] low high
    set slope [expr {($high - $low) / ($long - $short)}]
    set figures [dict create sheet [expr {$slope * $width}] end [expr {$low - $slope * $short}]]

    lassign $sizes first second
    lassign [dict get $measured capacitances] one two
    lassign $first w1 l1
    lassign $second w2 l2
    set a1 [expr {$w1 * $l1}]
    set p1 [expr {2 * ($w1 + $l1)}]
    set a2 [expr {$w2 * $l2}]
    set p2 [expr {2 * ($w2 + $l2)}]
    set determinant [expr {$a1 * $p2 - $a2 * $p1}]
    if {$determinant == 0} {
        error "passives: the two capacitor sizes have the same shape"
    }
    dict set figures area [expr {($one * $p2 - $two * $p1) / $determinant}]
    dict set figures perimeter [expr {($a1 * $two - $a2 * $one) / $determinant}]
    return $figures
}

proc passives::descriptor_figures {kit corner} {
    dict merge [dict get $kit resistor corners $corner] [dict get $kit capacitor corners $corner]
}

# REPORT

proc passives::report {name} {
    variable lengths
    variable sizes
    set kit [bowstrip::kit::load $name]
    set units {sheet ohm/sq end ohm area F/m2 perimeter F/m}
    set worst 0.0
    puts [format "%-10s %-10s %12s %12s %8s" corner figure measured descriptor error]
    foreach corner [bowstrip::kit::corner_names $kit] {
        set figures [fit $kit [measure $kit $corner $lengths $sizes] $lengths $sizes]
        set written [descriptor_figures $kit $corner]
        dict for {figure value} $figures {
            set given [dict get $written $figure]
            set error [expr {$value == 0 ? 0.0 : 100.0 * ($given - $value) / abs($value)}]
            set worst [expr {max($worst, abs($error))}]
            puts [format "%-10s %-10s %12.5g %12.5g %7.2f%%  %s" $corner $figure $value $given $error \
                [dict get $units $figure]]
        }
    }
    puts [format "largest difference from the descriptor: %.2f %%" $worst]
    return $worst
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh benches/passives.tcl KIT"
        exit 2
    }
    if {[catch {passives::report [lindex $argv 0]} worst]} {
        puts stderr $worst
        exit 1
    }
    exit [expr {$worst > 2.0}]
}
