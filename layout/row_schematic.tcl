source [file join [file dirname [file normalize [info script]]] row_plan.tcl]

# A length in nm as the netlist gives it in um.
proc ::row::um {nm} {
    string trimright [string trimright [format %.3f [expr {$nm / 1000.0}]] 0] .
}

# Dummies are left out because LVS drops a device with every terminal on one net.
proc ::row::schematic {kit cell params} {
    set plan [plan $kit $params]
    set model [dict get $plan rules device [dict get $params type] model]
    set source [dict get $params source]
    set body [dict get $params body]
    set devices [dict get $params devices]

    set names {}
    set gates {}
    set drains {}
    dict for {letter device} $devices {
        set name [dict get $device name]
        if {$name in $names} {
            error "device name $name is used twice"
        }
        lappend names $name
        lappend gates [dict get $device gate]
        lappend drains [dict get $device drain]
    }
    set ports [list $source]
    foreach net [concat $gates $drains] {
        if {$net ni $ports} {
            lappend ports $net
        }
    }

    set listed [join [lrange $names 0 end-1] ", "]
    if {[llength $names] > 1} {
        set listed "$listed and [lindex $names end]"
    } else {
        set listed [lindex $names 0]
    }
    set lines [list "* row cell $cell with $listed, dummies left out" ".subckt $cell [join $ports]"]
    dict for {letter device} $devices {
        set name [dict get $device name]
        set l [um [dict get $plan l]]
        set w [um [dict get $plan widths $name]]
        lappend lines "X$name [dict get $device drain] [dict get $device gate] $source $body $model L=$l W=$w"
    }
    lappend lines ".ends $cell"
    return "[join $lines \n]\n"
}

# Every netlist is made before the first is written, so a bad cell leaves no
# partial set behind.
proc ::row::write_schematics {kit sizes out {cells {}}} {
    rules $kit
    set rows [read_rows $kit $sizes $cells]
    if {[dict size $rows] == 0} {
        error "sizes file $sizes holds no row cells"
    }

    set texts {}
    dict for {cell params} $rows {
        if {[catch {schematic $kit $cell $params} text]} {
            error "cell $cell: $text"
        }
        dict set texts $cell $text
    }

    file mkdir $out
    set written {}
    dict for {cell text} $texts {
        set path [file join $out $cell.spice]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
        lappend written $path
    }
    return $written
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh layout/row_schematic.tcl KIT SIZES OUTDIR ?CELL ...?"
        exit 2
    }
    if {[catch {::row::write_schematics {*}[lrange $argv 0 2] [lrange $argv 3 end]} result]} {
        puts stderr "row_schematic: $result"
        exit 1
    }
    foreach path $result {
        puts "row_schematic: $path written"
    }
}
