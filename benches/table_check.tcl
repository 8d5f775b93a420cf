package require Tcl 8.6
set auto_path [linsert $auto_path 0 [file join [file dirname [file dirname [file normalize [info script]]]] lib]]
package require bowstrip::kit
package require bowstrip::table

# The built tables at tt are held to a second simulation of their own: three
# fingers of the table's width through the kit's multiplier, the current from
# the drain source, gm, gds and gmb by central differences, the capacitances
# from an ac run, and the noise of the device into a 10 kohm load.
namespace eval tabletest {
    variable top [file dirname [file dirname [file normalize [info script]]]]
    variable build [file join $top build]
    variable points {
        sky130 {
            n1 {device nfet l 1e-6 vgs 0.9 vds 1.65 vsb 0}
            n2 {device nfet l 2e-6 vgs 1.2 vds 0.6 vsb 0.6}
            p1 {device pfet l 1e-6 vgs 1.1 vds 1.65 vsb 0}
            p2 {device pfet l 3e-6 vgs 1.5 vds 0.8 vsb 0.9}
        }
        sg13g2 {
            n1 {device nfet l 1e-6 vgs 0.7 vds 1.65 vsb 0}
            n2 {device nfet l 2e-6 vgs 1.0 vds 0.6 vsb 0.6}
            p1 {device pfet l 1e-6 vgs 0.9 vds 1.65 vsb 0}
            p2 {device pfet l 3e-6 vgs 1.3 vds 0.8 vsb 0.9}
        }
    }
    # {w} is the finger in um and {m} the finger count; three fingers of the
    # table's own width unless a report asks for one finger of another.
    variable devices {
        sky130 {
            nfet {line {sky130_fd_pr__nfet_g5v0d10v5 L={l} W={w} ad={ad} as={ad} pd={pd} ps={pd} m={m}}
                  finger 2 polarity 1 flicker {1overf} total {onoise.m.{name}.msky130_fd_pr__nfet_g5v0d10v5}}
            pfet {line {sky130_fd_pr__pfet_g5v0d10v5 L={l} W={w} ad={ad} as={ad} pd={pd} ps={pd} m={m}}
                  finger 2.5 polarity -1 flicker {1overf} total {onoise.m.{name}.msky130_fd_pr__pfet_g5v0d10v5}}
        }
        sg13g2 {
            nfet {line {sg13_hv_nmos w={w}u l={l}u ng=1 m={m}}
                  finger 2 polarity 1 flicker {flicker} total {onoise_n.{name}.nsg13_hv_nmos}}
            pfet {line {sg13_hv_pmos w={w}u l={l}u ng=1 m={m}}
                  finger 2.5 polarity -1 flicker {flicker} total {onoise_n.{name}.nsg13_hv_pmos}}
        }
    }
    variable finger ""
    variable step 0.005
    variable load 1e4
    variable frequency 1e5
}

# The test device of a point, with its line filled in and its total width.
proc tabletest::device {kit point} {
    variable points
    variable devices
    variable finger
    set entry [dict get $devices $kit [dict get $points $kit $point device]]
    lassign [expr {$finger eq "" ? [list [dict get $entry finger] 3] : [list $finger 1]}] width count
    set line [string map [list "{w}" $width "{m}" $count "{ad}" [format %.6g [expr {$width * 0.29}]] \
        "{pd}" [format %.6g [expr {2 * ($width + 0.29)}]]] [dict get $entry line]]
    dict replace $entry line $line width [expr {$width * $count}]
}

# One test device a point with sources of its own, and a copy with gate and
# drain sources of its own whose drain sees the load through a capacitor
# while an inductor holds its bias.
proc tabletest::netlist {kit} {
    variable points
    variable load
    set lines {}
    dict for {point bias} [dict get $points $kit] {
        set entry [device $kit $point]
        set sign [dict get $entry polarity]
        set line [string map [list "{l}" [expr {[dict get $bias l] * 1e6}]] [dict get $entry line]]
        foreach {name value} [list vg [dict get $bias vgs] vd [dict get $bias vds]] {
            lappend lines "$name$point $name$point 0 dc [expr {$sign * $value}] ac 0"
        }
        lappend lines "vs$point vs$point 0 dc 0 ac 0" "vb$point vb$point 0 dc [expr {-$sign * [dict get $bias vsb]}]"
        lappend lines "vgn$point vgn$point 0 dc [expr {$sign * [dict get $bias vgs]}] ac 1"
        lappend lines "vdn$point vdn$point 0 dc [expr {$sign * [dict get $bias vds]}]"
        lappend lines "x$point vd$point vg$point vs$point vb$point $line"
        lappend lines "xn$point dn$point vgn$point 0 vb$point $line" "ln$point vdn$point dn$point 1G"
        lappend lines "cn$point dn$point rn$point 1" "rn$point rn$point 0 $load"
    }
    return $lines
}

proc tabletest::control {kit} {
    variable points
    variable step
    variable frequency
    set lines {.control "set sqrnoise"}
    dict for {point bias} [dict get $points $kit] {
        set sign [dict get [device $kit $point] polarity]
        foreach {source figure value} [list vg gm [dict get $bias vgs] vd gds [dict get $bias vds] vb gmb [expr {-[dict get $bias vsb]}]] {
            set low [format %.6g [expr {$sign * ($value - $step)}]]
            set high [format %.6g [expr {$sign * ($value + $step)}]]
            lappend lines "dc $source$point $low $high [format %.6g [expr {$high - $low}]]"
            lappend lines "let ${figure}_$point = abs(i(vd$point)\[1\] - i(vd$point)\[0\]) / [expr {2 * $step}]"
            lappend lines "let id_$point = abs(i(vd$point)\[0\] + i(vd$point)\[1\]) / 2"
            lappend lines "print ${figure}_$point id_$point"
        }
        set omega [expr {2 * 3.14159265358979 * $frequency}]
        foreach {source figures} {vg {cgg {-imag(i(vg@))}} vd {cgd {imag(i(vg@))} cdd {-imag(i(vd@))}} vs {cgs {imag(i(vg@))}}} {
            lappend lines "alter $source$point ac = 1" "ac lin 1 $frequency $frequency"
            foreach {figure expression} $figures {
                lappend lines "let ${figure}_$point = [string map [list @ $point] $expression] / $omega" "print ${figure}_$point"
            }
            lappend lines "alter $source$point ac = 0"
        }
        lappend lines "noise v(dn$point) vgn$point dec 1 $frequency $frequency 1" "print all" "destroy all"
    }
    lappend lines .endc
    return $lines
}

# Runs the second simulation once a kit; returns name -> list of values.
proc tabletest::simulate {kit} {
    variable build
    set descriptor [bowstrip::kit::load $kit]
    set dir [file join $build test tables $kit]
    file delete -force $dir
    file mkdir $dir
    set environment [bowstrip::kit::prepare_run $descriptor $dir]
    set out [open [file join $dir second.spice] w]
    puts $out "second simulation of the $kit tables at tt"
    puts $out [bowstrip::kit::model_lines $descriptor tt]
    puts $out ".temp [dict get $descriptor corners tt temp]"
    puts $out [join [netlist $kit] \n]
    puts $out [join [control $kit] \n]
    puts $out .end
    close $out
    bowstrip::kit::ngspice $dir second.spice $environment
    set in [open [file join $dir run.log]]
    set figures {}
    foreach line [split [read $in] \n] {
        if {[regexp {^(\S+) = (\S+)$} [string trim $line] -> name value]} {
            dict lappend figures $name $value
        }
    }
    close $in
    return $figures
}

proc tabletest::figure {figures name} {
    if {![dict exists $figures $name] || ![string is double -strict [lindex [dict get $figures $name] 0]]} {
        error "the second simulation printed no number for $name"
    }
    lindex [dict get $figures $name] 0
}

# Drain noise of a point per um: the device's output noise over the load
# impedance squared, flicker from the kit's flicker generators. Every noise
# run prints every device; a device off its own output reads exactly zero, so
# the values of a name are summed.
proc tabletest::noise {kit figures point gds} {
    variable load
    set entry [device $kit $point]
    set total [string map [list "{name}" xn$point] [dict get $entry total]]
    set flicker 0.0
    dict for {name values} $figures {
        foreach generator [dict get $entry flicker] {
            if {$name eq "$total.$generator" || $name eq "${total}_$generator"} {
                set flicker [expr {$flicker + [::tcl::mathop::+ {*}$values]}]
            }
        }
    }
    set impedance [expr {1.0 / (1.0 / $load + $gds)}]
    set scale [expr {1.0 / ($impedance ** 2 * [dict get $entry width])}]
    figure $figures $total
    set sum [::tcl::mathop::+ {*}[dict get $figures $total]]
    list [expr {($sum - $flicker) * $scale}] [expr {$flicker * $scale}]
}

# Each point as the table gives it and as the second simulation gives it,
# both per um of width.
proc tabletest::compare {kit} {
    variable points
    variable build
    set figures [simulate $kit]
    set result {}
    dict for {point bias} [dict get $points $kit] {
        set entry [device $kit $point]
        set table [bowstrip::table::load [file join $build $kit tables [dict get $bias device]_tt.tbl]]
        set request [list -l [dict get $bias l] -vds [dict get $bias vds] -vsb [dict get $bias vsb] -vgs [dict get $bias vgs]]
        set id [figure $figures id_$point]
        set width [dict get $entry width]
        set second [dict create id_w [expr {$id / $width}] gm_id [expr {[figure $figures gm_$point] / $id}] \
            gds_id [expr {[figure $figures gds_$point] / $id}] gmb_id [expr {[figure $figures gmb_$point] / $id}]]
        foreach cap {cgg cgs cgd cdd} {
            dict set second $cap [expr {[figure $figures ${cap}_$point] / $width}]
        }
        lassign [noise $kit $figures $point [figure $figures gds_$point]] thermal flicker
        dict set second sth $thermal
        dict set second sfl $flicker
        dict for {quantity value} $second {
            # the look-up answers per metre of width
            set scale [expr {$quantity in {id_w cgg cgs cgd cdd sth sfl} ? 1e-6 : 1.0}]
            set first [expr {$scale * [bowstrip::table::lookup $table $quantity {*}$request]}]
            dict set result $point $quantity [list $first $value]
        }
    }
    return $result
}

# Quantities further than the bound apart, as point quantity table second.
proc tabletest::outside {comparison quantities bound} {
    set found {}
    dict for {point entries} $comparison {
        foreach quantity $quantities {
            lassign [dict get $entries $quantity] first second
            if {abs($first - $second) > $bound * abs($second)} {
                lappend found [list $point $quantity [format %.4g $first] [format %.4g $second]]
            }
        }
    }
    return $found
}

# In strong inversion the square law gives gm/ID = 2 / (VGS - VTH) with the
# table's own VTH, and VDSAT somewhat below the overdrive. Returns the
# overdrive, gm/ID over the square law and VDSAT over the overdrive.
namespace eval tabletest {
    variable strong {
        sky130 {nfet 1.3 pfet 1.5}
        sg13g2 {nfet 1.1 pfet 1.2}
    }
}

proc tabletest::square_law {kit device} {
    variable build
    variable strong
    set vgs [dict get $strong $kit $device]
    set table [bowstrip::table::load [file join $build $kit tables ${device}_tt.tbl]]
    set request [list -l 4e-6 -vds 1.65 -vsb 0 -vgs $vgs]
    set overdrive [expr {$vgs - [bowstrip::table::lookup $table vth {*}$request]}]
    list $overdrive [expr {[bowstrip::table::lookup $table gm_id {*}$request] * $overdrive / 2}] \
        [expr {[bowstrip::table::lookup $table vdsat {*}$request] / $overdrive}]
}

proc tabletest::report {kit {width ""}} {
    variable finger $width
    puts [format "%-6s %-6s %12s %12s %8s" point figure table second error]
    dict for {point entries} [compare $kit] {
        dict for {quantity pair} $entries {
            lassign $pair first second
            puts [format "%-6s %-6s %12.4g %12.4g %7.2f%%" $point $quantity $first $second \
                [expr {100.0 * ($first - $second) / $second}]]
        }
    }
    foreach device {nfet pfet} {
        lassign [square_law $kit $device] overdrive ratio saturation
        puts [format "%s at L = 4 um: overdrive %.3f V, gm/ID over the square law %.3f, VDSAT over the overdrive %.3f" \
            $device $overdrive $ratio $saturation]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    tabletest::report {*}$argv
}
