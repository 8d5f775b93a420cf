package require Tcl 8.6
set auto_path [linsert $auto_path 0 [file join [file dirname [file dirname [file normalize [info script]]]] lib]]
package require bowstrip::kit
package require bowstrip::sweep
package require bowstrip::size
package require bowstrip::netlist

namespace eval biasop {
    variable top [file dirname [file dirname [file normalize [info script]]]]
    variable corners {tt slow_hot fast_cold}
    variable quantities {mb2_current mb1_current vbp vbn}
    variable bounds {mb2_current 0.10 mb1_current 0.10 vbp 0.025 vbn 0.025}  ;# ratio on currents, volts on nodes
    variable floor 1e-9                ;# below this the loop has not started
}

# INPUTS

proc biasop::load {kit build} {
    bowstrip::kit::load $kit
    set sizes [file join $build $kit fdfc_ota sizes.tcl]
    if {![file isfile $sizes]} {
        error "bias_op: no sizes file at $sizes; run make size KIT=$kit first"
    }
    set ctx [bowstrip::size::context $kit -tables [file join $build $kit tables]]
    list $ctx [bowstrip::size::read_sizes $ctx $sizes]
}

# The sizer's figures at a corner, under the names that the deck prints.
proc biasop::predicted {ctx sizing corner} {
    set core [bowstrip::ota::core $ctx $sizing $corner]
    set vdd [dict get $ctx corners $corner vdd]
    dict create mb2_current [dict get $core current] mb1_current [dict get $core mb1 id] \
        vbp [expr {$vdd - [dict get $core vsg]}] vbn [dict get $core vbn]
}

# DECK

proc biasop::fill {template values} {
    if {[catch {bowstrip::netlist::fill $template $values} line]} {
        error "bias_op: $line"
    }
    return $line
}

# One instance a finger, each at the finger width of the sizes file.
proc biasop::transistor {kit device name nodes} {
    bowstrip::netlist::fingers $kit $name $device $nodes
}

# The branch currents are read at the top, in RB and in the source of MB1.
# MB2's body sits on its source, so RB carries its whole drain current. At
# MB1 the body current is left out, which is small at its VSD of one VSG.
proc biasop::deck {ctx sizing corner predicted} {
    set kit [dict get $ctx kit]
    set vdd [dict get $ctx corners $corner vdd]
    set lines [list "* bias core of fdfc_ota, [dict get $kit name] at $corner"]
    lappend lines [bowstrip::kit::model_lines $kit $corner]
    lappend lines ".temp [dict get $ctx corners $corner temp]"
    lappend lines "vdd vdd 0 dc $vdd"
    lappend lines "vmb2 vdd rtop dc 0" "vmb1 vdd mb1s dc 0"

    # CORE
    set devices [dict get $sizing devices]
    foreach name {MB1 MB2 MB3 MB4} {
        set nodes [string map {vss 0} [dict get $ctx design devices $name nets]]
        if {$name eq "MB1"} {
            lset nodes 2 mb1s
        }
        lappend lines {*}[transistor $kit [dict get $devices $name] $name $nodes]
    }

    # The substrate under the poly is the body of RB.
    set resistor [dict get $sizing resistor]
    lappend lines [fill [dict get $kit resistor instance] [list name xrb a rtop b rcore body 0 \
        w_um [bowstrip::netlist::um [dict get $resistor w]] l_um [bowstrip::netlist::um [dict get $resistor l]]]]

    # START-UP
    # The loop has a second stable state with no current in it. The nodeset
    # starts the .op at the sizer's vbp, vbn and rcore, away from that state,
    # and is released once the first solution is found, so the answer is
    # still ngspice's own. A run that lands in the zero state anyway fails
    # on the current floor.
    set drop [expr {[dict get $predicted mb2_current] * [dict get $sizing resistance $corner]}]
    lappend lines [format ".nodeset v(vbp)=%.4f v(vbn)=%.4f v(rcore)=%.4f" \
        [dict get $predicted vbp] [dict get $predicted vbn] [expr {$vdd - $drop}]]

    lappend lines .op .control run "let mb2_current = i(vmb2)" "let mb1_current = i(vmb1)"
    lappend lines "print mb2_current mb1_current v(vbp) v(vbn)"

    # Without the quit, batch mode runs the .op a second time and lists every model parameter.
    lappend lines quit .endc .end
    join $lines \n
}

# RUN

# The four figures of a run log; every one must be there once, as a number.
proc biasop::parse {text} {
    variable quantities
    set found {}
    foreach line [split $text \n] {
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        regsub {^v\((\w+)\)$} $name {\1} name
        if {$name ni $quantities} {
            continue
        }
        if {[dict exists $found $name]} {
            error "bias_op: $name is printed twice"
        }
        if {![bowstrip::kit::is_number $value]} {
            error "bias_op: $name is '$value', not a number"
        }
        dict set found $name $value
    }
    set figures {}
    foreach name $quantities {
        if {![dict exists $found $name]} {
            error "bias_op: ngspice printed no $name"
        }
        dict set figures $name [dict get $found $name]
    }
    return $figures
}

proc biasop::read_run {dir} {
    foreach name {run.log run.err} {
        if {![file isfile [file join $dir $name]]} {
            error "bias_op: no $name in $dir"
        }
    }
    set errors [bowstrip::sweep::log_errors $dir]
    if {$errors ne {}} {
        error "bias_op: ngspice reports [join $errors {; }], see $dir/run.log"
    }
    set in [open [file join $dir run.log]]
    set text [read $in]
    close $in
    parse $text
}

proc biasop::run {kit dir deck} {
    file delete -force $dir
    file mkdir $dir
    set environment [bowstrip::kit::prepare_run $kit $dir]
    set out [open [file join $dir bias_op.spice] w]
    puts $out $deck
    close $out
    if {[catch {bowstrip::kit::ngspice $dir bias_op.spice $environment} message]} {
        error "bias_op: ngspice failed ([string trim $message]), see $dir/run.log"
    }
    read_run $dir
}

proc biasop::started {figures corner} {
    variable floor
    foreach name {mb2_current mb1_current} {
        if {[dict get $figures $name] < $floor} {
            error "bias_op: $name at $corner is [dict get $figures $name] A, the loop settled with no current"
        }
    }
    return $figures
}

proc biasop::simulate {ctx sizing corner predicted dir} {
    started [run [dict get $ctx kit] $dir [deck $ctx $sizing $corner $predicted]] $corner
}

# COMPARISON

# One row a quantity: corner, quantity, sizer, ngspice, difference in % of
# ngspice and 1 where the difference is beyond its bound.
proc biasop::rows {corner predicted figures} {
    variable quantities
    variable bounds
    set rows {}
    foreach name $quantities {
        set sizer [dict get $predicted $name]
        set ngspice [dict get $figures $name]
        set difference [expr {$sizer - $ngspice}]
        set bound [dict get $bounds $name]
        if {[string match *_current $name]} {
            set outside [expr {abs($difference) > $bound * abs($ngspice)}]
        } else {
            set outside [expr {abs($difference) > $bound}]
        }
        lappend rows [list $corner $name $sizer $ngspice [expr {100.0 * $difference / $ngspice}] $outside]
    }
    return $rows
}

proc biasop::outside {rows} {
    lmap row $rows {
        if {![lindex $row end]} continue
        lrange $row 0 1
    }
}

# Every corner of a kit, runs in BUILD/KIT/bias_op/CORNER unless a folder is given.
proc biasop::compare {kit build {only ""} {runs ""}} {
    variable corners
    set chosen [expr {$only eq "" ? $corners : $only}]
    if {$runs eq ""} {
        set runs [file join $build $kit bias_op]
    }
    lassign [load $kit $build] ctx sizing
    set rows {}
    foreach corner $chosen {
        set predicted [predicted $ctx $sizing $corner]
        set figures [simulate $ctx $sizing $corner $predicted [file join $runs $corner]]
        lappend rows {*}[rows $corner $predicted $figures]
    }
    return $rows
}

proc biasop::table {rows} {
    variable bounds
    set lines [list [format "%-10s %-15s %10s %10s %11s  %s" corner quantity sizer ngspice difference bound]]
    foreach row $rows {
        lassign $row corner name sizer ngspice difference outside
        set bound [dict get $bounds $name]
        if {[string match *_current $name]} {
            set values [list [format %.3f [expr {$sizer * 1e6}]] [format %.3f [expr {$ngspice * 1e6}]] "uA"]
            set limit "[format %g [expr {$bound * 100}]] %"
        } else {
            set values [list [format %.4f $sizer] [format %.4f $ngspice] "V"]
            set limit "[format %g [expr {$bound * 1000}]] mV"
        }
        lassign $values sizer ngspice unit
        lappend lines [format "%-10s %-15s %10s %10s %10.2f%%  %s%s" $corner "$name $unit" $sizer $ngspice \
            $difference $limit [expr {$outside ? ", outside" : ""}]]
    }
    join $lines \n
}

proc biasop::main {argv} {
    variable top
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh benches/bias_op.tcl KIT \[BUILD\]"
        return 2
    }
    lassign $argv kit build
    if {$build eq ""} {
        set build [file join $top build]
    }
    if {[catch {compare $kit $build} rows]} {
        puts stderr $rows
        return 1
    }
    puts [table $rows]
    set outside [outside $rows]
    if {$outside ne {}} {
        puts stderr "bias_op: $kit beyond the bounds at [join [lmap pair $outside {join $pair { }}] {, }]"
        return 1
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [biasop::main $argv]
}
