package require Tcl 8.6
package require bowstrip::kit
package provide bowstrip::wake 0.1

# Measurement of the wake bench (benches/wake.spice): reads the waveforms
# that the deck writes with wrdata and gives the settling of the output
# common mode, the supply current and the void rules of the plan (Testbenches).
namespace eval ::bowstrip::wake {
    # vectors of the waveform file, in the deck's order, with their keys
    variable vectors {
        en v(en) outp v(outp) outn v(outn) inp v(inp) inn v(inn) vcmref v(vcmref)
        cmfb v(cmfb) idd i(vdd) ready v(xdut.ready) tcap v(xdut.tcap) vbias v(xdut.vbias)
        vbp v(xdut.vbp) vbn v(xdut.vbn) vbpc v(xdut.vbpc) vbnc v(xdut.vbnc)
    }
    # each bias line and the rail it starts from
    variable lines {vbp vdd vbn vss vbpc vdd vbnc vss vbias vss}
    # rules of the plan
    variable window 0.01          ;# settling band of the common mode, V
    variable period_step 1e-3     ;# largest change between the last two period means, V
    variable target_share 0.01    ;# largest miss of the differential target
    variable supply_band {0.5 1.5} ;# supply over the last period against the prediction
    variable cm_offset 5e-3       ;# largest distance of the final mean from VCMREF, V
    variable drift 1e-3           ;# remaining drift must stay below this, V
    variable line_band 0.05       ;# a bias line has settled within this share of its swing
    variable line_window 5e-6     ;# the bias lines are read this long after the en edge
}

proc ::bowstrip::wake::fail {message} {
    return -code error -errorcode {BOWSTRIP WAKE} $message
}

# WAVEFORMS
# A wrdata file with one time column and a header of vector names. Every
# vector the measurement reads must be there, every line must hold numbers
# only, and time must rise.
proc ::bowstrip::wake::read_waveform {path} {
    variable vectors
    if {![file isfile $path]} {
        fail "waveform file $path does not exist"
    }
    set in [open $path r]
    set header [gets $in]
    set names [regexp -all -inline {\S+} $header]
    if {[lindex $names 0] ne "time"} {
        close $in
        fail "waveform file $path: the first line is not a header that starts with time"
    }
    set columns {}
    dict for {key name} $vectors {
        set index [lsearch -exact $names $name]
        if {$index < 0} {
            close $in
            fail "waveform file $path has no vector $name"
        }
        dict set columns $key $index
    }
    set width [llength $names]
    set data {}
    set number 1
    set last -Inf
    while {[gets $in line] >= 0} {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $width} {
            close $in
            fail "waveform file $path: line $number has [llength $values] values, the header $width"
        }
        foreach value $values {
            if {![::bowstrip::kit::is_number $value]} {
                close $in
                fail "waveform file $path: line $number holds '$value', which is not a number"
            }
        }
        set time [lindex $values 0]
        if {$time <= $last} {
            close $in
            fail "waveform file $path: time does not rise at line $number"
        }
        set last $time
        lappend data $values
    }
    close $in
    if {[llength $data] < 3} {
        fail "waveform file $path holds [llength $data] time points, too few to measure"
    }
    set wave [dict create time [lmap row $data {lindex $row 0}]]
    dict for {key index} $columns {
        dict set wave $key [lmap row $data {lindex $row $index}]
    }
    return $wave
}

# SIGNAL HELPERS

# Mean of a signal over [from, to] by the trapezoid rule on the samples,
# with both ends interpolated.
proc ::bowstrip::wake::mean {times values from to} {
    if {$to <= $from} {
        fail "mean over an empty span from $from to $to"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        fail "mean from $from to $to lies outside the waveform"
    }
    set area 0.0
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set t0 [lindex $times [expr {$i - 1}]]
        set t1 [lindex $times $i]
        if {$t1 <= $from || $t0 >= $to} {
            continue
        }
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        set a [expr {max($t0, $from)}]
        set b [expr {min($t1, $to)}]
        set va [expr {$v0 + ($v1 - $v0) * ($a - $t0) / ($t1 - $t0)}]
        set vb [expr {$v0 + ($v1 - $v0) * ($b - $t0) / ($t1 - $t0)}]
        set area [expr {$area + 0.5 * ($va + $vb) * ($b - $a)}]
    }
    return [expr {$area / ($to - $from)}]
}

proc ::bowstrip::wake::at {times values time} {
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set t1 [lindex $times $i]
        if {$t1 >= $time} {
            set t0 [lindex $times [expr {$i - 1}]]
            set v0 [lindex $values [expr {$i - 1}]]
            set v1 [lindex $values $i]
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    fail "time $time lies outside the waveform"
}

# First time after "after" at which the signal rises through the level,
# interpolated; empty when it never does.
proc ::bowstrip::wake::rising {times values level after} {
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set t1 [lindex $times $i]
        if {$t1 <= $after} {
            continue
        }
        set v0 [lindex $values [expr {$i - 1}]]
        set v1 [lindex $values $i]
        if {$v0 < $level && $v1 >= $level} {
            set t0 [lindex $times [expr {$i - 1}]]
            return [expr {max($after, $t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0))}]
        }
    }
    return {}
}

# The moment after which the signal stays within band of the value up to
# "to" (the end when empty): the last time it is outside, interpolated to the
# band's edge, or "from" when it stays inside from there on.
proc ::bowstrip::wake::settled {times values value band from {to {}}} {
    set count [llength $times]
    if {$to ne ""} {
        while {$count > 1 && [lindex $times [expr {$count - 1}]] > $to} {
            incr count -1
        }
    }
    for {set i [expr {$count - 1}]} {$i >= 0} {incr i -1} {
        set t [lindex $times $i]
        if {$t < $from} {
            break
        }
        set v [lindex $values $i]
        if {abs($v - $value) > $band} {
            if {$i == $count - 1} {
                return $t
            }
            set t1 [lindex $times [expr {$i + 1}]]
            set v1 [lindex $values [expr {$i + 1}]]
            set d0 [expr {abs($v - $value)}]
            set d1 [expr {abs($v1 - $value)}]
            return [expr {$t + ($d0 - $band) / ($d0 - $d1) * ($t1 - $t)}]
        }
    }
    return $from
}

# MEASUREMENT
# params: period (s), target (V), idd (the predicted supply current, A), cc
# and cs (F). Returns the figures in the bench's units and the reasons that
# void the run, an empty list when it stands.
proc ::bowstrip::wake::measure {wave params} {
    variable lines
    variable window
    variable period_step
    variable target_share
    variable supply_band
    variable cm_offset
    variable drift
    variable line_band
    variable line_window
    foreach key {period target idd cc cs} {
        if {![dict exists $params $key] || ![::bowstrip::kit::is_number [dict get $params $key]] ||
            [dict get $params $key] <= 0} {
            fail "wake measurement: parameter $key is missing or not a positive number"
        }
    }
    set period [dict get $params period]
    set times [dict get $wave time]
    set stop [lindex $times end]
    set vdd_level [expr {0.5 * [tcl::mathfunc::max {*}[dict get $wave en]]}]
    set edge [rising $times [dict get $wave en] $vdd_level [lindex $times 0]]
    if {$edge eq ""} {
        fail "wake measurement: en never rises"
    }
    if {$stop - $edge < 2 * $period} {
        fail "wake measurement: the run ends [format %.3g [expr {$stop - $edge}]] s after the en edge, less than two periods"
    }
    set cm [lmap p [dict get $wave outp] n [dict get $wave outn] {expr {0.5 * ($p + $n)}}]
    set diff [lmap p [dict get $wave outp] n [dict get $wave outn] {expr {$p - $n}}]
    set vcmref [mean $times [dict get $wave vcmref] [expr {$stop - $period}] $stop]
    set last [mean $times $cm [expr {$stop - $period}] $stop]
    set before [mean $times $cm [expr {$stop - 2 * $period}] [expr {$stop - $period}]]
    set idd [expr {-[mean $times [dict get $wave idd] [expr {$stop - $period}] $stop]}]
    set off [expr {-[mean $times [dict get $wave idd] [expr {0.5 * $edge}] [expr {0.95 * $edge}]]}]
    set out_diff [mean $times $diff [expr {$stop - $period}] $stop]

    set figures [dict create run_us [expr {($stop - $edge) * 1e6}] idd_ua [expr {$idd * 1e6}] idd_off_ua [expr {$off * 1e6}] \
        cm_error_mv [expr {($last - $vcmref) * 1e3}] period_step_mv [expr {($last - $before) * 1e3}] \
        drift_mv [expr {abs($last - $before) * [dict get $params cc] / [dict get $params cs] * 1e3}] \
        diff_v $out_diff]
    set void {}
    set ready [rising $times [dict get $wave ready] $vdd_level $edge]
    if {$ready eq ""} {
        lappend void "ready never rises"
    } else {
        dict set figures release_us [expr {($ready - $edge) * 1e6}]
        dict set figures cm_release_mv [expr {([at $times $cm $ready] - [at $times [dict get $wave vcmref] $ready]) * 1e3}]
        dict set figures vid_release_mv [expr {([at $times [dict get $wave inp] $ready] - [at $times [dict get $wave inn] $ready]) * 1e3}]
    }
    set settle [settled $times $cm $last $window $edge]
    dict set figures cm_window_us [expr {($settle - $edge) * 1e6}]
    # each bias line within a share of its swing from the rail, in the 5 us
    # after the en edge, before the switches' clock edges reach it
    foreach {line rail} $lines {
        set final [mean $times [dict get $wave $line] [expr {$stop - $period}] $stop]
        set swing [expr {$rail eq "vdd" ? 2.0 * $vdd_level - $final : $final}]
        set time [settled $times [dict get $wave $line] $final [expr {$line_band * abs($swing)}] $edge \
            [expr {$edge + $line_window}]]
        dict set figures settle_${line}_us [expr {($time - $edge) * 1e6}]
    }

    # void rules
    if {abs($last - $before) > $period_step} {
        lappend void [format "the last two period means differ by %.3f mV" [expr {($last - $before) * 1e3}]]
    }
    set target [dict get $params target]
    if {abs($out_diff - $target) > $target_share * $target} {
        lappend void [format "the differential output ends at %.4f V against its target of %.4g V" $out_diff $target]
    }
    lassign $supply_band low high
    set predicted [dict get $params idd]
    if {$idd < $low * $predicted || $idd > $high * $predicted} {
        lappend void [format "the supply current over the last period is %.3f uA, outside %.2f to %.2f times the predicted %.3f uA" \
            [expr {$idd * 1e6}] $low $high [expr {$predicted * 1e6}]]
    }
    if {abs($last - $vcmref) > $cm_offset} {
        lappend void [format "the last-period mean lies %.3f mV from VCMREF" [expr {($last - $vcmref) * 1e3}]]
    }
    if {[dict get $figures drift_mv] >= $drift * 1e3} {
        lappend void [format "the remaining drift is %.3f mV" [dict get $figures drift_mv]]
    }
    if {$ready ne ""} {
        dict set figures cm_settle_us [expr {(max($ready, $settle) - $edge) * 1e6}]
    }
    return [list $figures $void]
}

# The bench parameters that bowstrip netlist writes: a .param line of
# name=value cards.
proc ::bowstrip::wake::read_params {path} {
    if {![file isfile $path]} {
        fail "bench parameter file $path does not exist; run bowstrip netlist"
    }
    set in [open $path r]
    set text [read $in]
    close $in
    set params {}
    foreach line [split $text \n] {
        if {![regexp {^\.param\s+(.*)$} $line -> cards]} {
            continue
        }
        foreach card [regexp -all -inline {\S+} $cards] {
            if {![regexp {^([a-z_][a-z0-9_]*)=(\S+)$} $card -> name value] || ![::bowstrip::kit::is_number $value]} {
                fail "bench parameter file $path: '$card' is not a name=number card"
            }
            dict set params $name $value
        }
    }
    return $params
}

# The printed lines: every figure, then either the two rows' figures or the
# reasons that void the run. A void run has not shown its settling, so it
# reads cm_settle_us as the whole run from the en edge, which fails the row;
# it prints no idd_ua, so that a dead block cannot meet the supply row.
proc ::bowstrip::wake::lines {figures void} {
    set lines {}
    set rows {cm_settle_us idd_ua}
    dict for {name value} $figures {
        if {$name ni $rows} {
            lappend lines [format "%s = %.6g" $name $value]
        }
    }
    if {[llength $void]} {
        foreach reason $void {
            lappend lines "void: $reason"
        }
        lappend lines [format "cm_settle_us = %.6g" [dict get $figures run_us]]
        return $lines
    }
    foreach name $rows {
        lappend lines [format "%s = %.6g" $name [dict get $figures $name]]
    }
    return $lines
}
