package require Tcl 8.6
package require bowstrip::size
package provide bowstrip::report 0.1
namespace eval ::bowstrip::report {
    # figure, unit, scale, format
    variable figures {
        tail      {{tail current} uA 1e6 %.2f}
        out       {{output branch} uA 1e6 %.2f}
        core      {{bias core} uA 1e6 %.3f}
        supply    {{supply current} uA 1e6 %.2f}
        gm12      {{gm12} uS 1e6 %.1f}
        cl        {{output capacitance} pF 1e12 %.3f}
        gbw       {{GBW} MHz 1e-6 %.2f}
        gain_db   {{DC gain} dB 1 %.1f}
        fold_pole {{folding pole} MHz 1e-6 %.1f}
        pm        {{phase margin} deg 1 %.1f}
        swing     {{swing} Vpp 1 %.2f}
        noise     {{noise} nV/rtHz 1e9 %.1f}
        replica_error {{replica error} mV 1e3 %.2f}
        injection {{injection} mV 1e3 %.2f}
        kick_start {{kick on the en edge} uA 1e6 %.2f}
        kick_off  {{kick off at loop share} {} 1 %.3f}
        threshold {{timer threshold} V 1 %.3f}
        timer_current {{timer current} uA 1e6 %.3f}
        timer_c   {{timer capacitor} pF 1e12 %.3f}
        release   {{release from en} us 1e6 %.3f}
    }
}

proc ::bowstrip::report::pad {text width} {
    return [format "%-${width}s" $text]
}

# One line a figure, one column a corner.
proc ::bowstrip::report::figures {results} {
    variable figures
    set corners [dict keys $results]
    set width [expr {max(12, 2 + [tcl::mathfunc::max {*}[lmap c $corners {string length $c}]])}]
    set lines [list "[pad figure 28][join [lmap c $corners {format %${width}s $c}] {}]"]
    dict for {key entry} $figures {
        lassign $entry name unit scale form
        set cells [lmap c $corners {
            format %${width}s [format $form [expr {[dict get $results $c figures $key] * $scale}]]
        }]
        set label [expr {$unit eq "" ? $name : "$name ($unit)"}]
        lappend lines "[pad $label 28][join $cells {}]"
    }
    foreach line {vbp vbn vbnc vbpc vbias} {
        set cells [lmap c $corners {format %${width}.3f [expr {[dict get $results $c figures settle $line] * 1e6}]}]
        lappend lines "[pad "settling of $line (us)" 28][join $cells {}]"
    }
    return $lines
}

# Every device that carries a design current, at one corner.
proc ::bowstrip::report::devices {sizing result} {
    set lines [list [format "%-6s %-10s %7s %5s %8s %9s %9s %9s %8s %8s" device class W(um) nf L(um) \
        ID(uA) gm(uS) gds(nS) VGS(V) VDS-VDSAT]]
    dict for {name device} [dict get $sizing devices] {
        set w [expr {[dict get $device fingers] * [dict get $device wf] * 1e6}]
        set l [expr {[dict get $device l] * 1e6}]
        if {[dict exists $result points $name]} {
            set point [dict get $result points $name]
            lappend lines [format "%-6s %-10s %7.2f %5d %8.2f %9.3f %9.2f %9.2f %8.3f %8.3f" $name \
                [dict get $device class] $w [dict get $device fingers] $l \
                [expr {[dict get $point id] * 1e6}] [expr {[dict get $point gm] * 1e6}] \
                [expr {[dict get $point gds] * 1e9}] [dict get $point vgs] \
                [expr {[dict get $point vds] - [dict get $point vdsat]}]]
        } else {
            lappend lines [format "%-6s %-10s %7.2f %5d %8.2f %9s %9s %9s %8s %8s" $name \
                [dict get $device class] $w [dict get $device fingers] $l 0 - - - -]
        }
    }
    return $lines
}

proc ::bowstrip::report::verdict {verdict} {
    set lines [list [format "%-24s %-18s %10s %10s %s" row corner figure need met]]
    dict for {row entry} $verdict {
        set what $row
        if {$row eq "bias_settle"} {
            set what "bias_settle ([dict get $entry line])"
        }
        lappend lines [format "%-24s %-18s %10.4g %10.4g %s" $what [dict get $entry corner] \
            [dict get $entry value] [dict get $entry need] [expr {[dict get $entry ok] ? "yes" : "no"}]]
    }
    return $lines
}

proc ::bowstrip::report::write {path lines} {
    file mkdir [file dirname $path]
    set out [open $path.part w]
    puts $out [join $lines \n]
    close $out
    file rename -force $path.part $path
}

# The report of bowstrip size: the chosen sizing, its rows and the price of
# the noise row.
proc ::bowstrip::report::sizing {ctx found chosen} {
    set kit [dict get $ctx kit name]
    set binding [dict get $found binding]
    set lines [list "Sizing of fdfc_ota on $kit" ""]
    set base [dict get $binding verdict supply_current]
    lappend lines [format "Binding rows alone: %.2f uA at %s." [dict get $base value] [dict get $base corner]]
    if {[dict get $found noise] ne ""} {
        set with [dict get $found noise verdict supply_current]
        lappend lines [format "With the noise row: %.2f uA at %s, %.2f uA more. This sizing is written." \
            [dict get $with value] [dict get $with corner] [expr {[dict get $with value] - [dict get $base value]}]]
    } else {
        set noise [dict get $binding verdict noise]
        lappend lines [format "Noise row unmet: %.1f nV/rtHz at %s against %.1f nV/rtHz with the margin (limit %s)." \
            [dict get $noise value] [dict get $noise corner] [dict get $noise need] [dict get $noise limit]]
        if {[dict get $found stopped] ne ""} {
            lappend lines "The noise search stopped at a look-up outside the tables: [dict get $found stopped]"
        }
        if {[dict get $found closest] ne ""} {
            set closest [dict get $found closest verdict]
            lappend lines [format "The noise search came closest at %.1f nV/rtHz for %.2f uA at %s, with every binding row met.\
                This sizing is written." [dict get $closest noise value] [dict get $closest supply_current value] \
                [dict get $closest supply_current corner]]
        } else {
            lappend lines "The sizing for the binding rows is written."
        }
    }
    lappend lines "" "Rows at their worst corner" {*}[verdict [dict get $chosen verdict]]
    lappend lines "" "Figures by corner" {*}[figures [dict get $chosen results]]
    lappend lines "" [format "Strip of %.0f um" [expr {[dict get $chosen sizing knobs strip] * 1e6}]]
    set total 0.0
    set matched [bowstrip::size::row_use $ctx [dict get $chosen sizing]]
    set composed [bowstrip::size::composed_use $ctx [dict get $chosen sizing]]
    foreach row [dict get $ctx design rows] {
        if {[dict exists $matched $row]} {
            set entry [dict get $matched $row]
            lappend lines [format "%-18s L = %.2f um, %3d fingers, %6.2f um wide, %5.2f um high" $row \
                [expr {[dict get $entry l] * 1e6}] [dict get $entry fingers] [dict get $entry width] [dict get $entry height]]
        } elseif {[dict exists $composed $row]} {
            set entry [dict get $composed $row]
            lappend lines [format "%-18s %d leaf cells, %5.2f um high" $row [dict get $entry leaves] [dict get $entry height]]
        } else {
            continue
        }
        set total [expr {$total + [dict get $entry height]}]
    }
    if {[dict size $composed]} {
        lappend lines [format "%-18s %.2f um high" "strip" $total]
    } else {
        lappend lines [format "%-18s %.2f um high; the bias, CMFB and wake-up rows have no composer on this kit" \
            "matched rows" $total]
    }
    return $lines
}
