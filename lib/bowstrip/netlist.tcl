package require Tcl 8.6
package require bowstrip::kit
package require bowstrip::design
package provide bowstrip::netlist 0.1

namespace eval ::bowstrip::netlist {
    variable transistor_keys {type l wf fingers class row nets}
    variable passive_keys {type model w l value row nets}
}

# SIZES FILE

# Reads a sizes file and holds it to the design description: every device of
# the one is in the other, with numbers where numbers belong.
proc ::bowstrip::netlist::read_sizes {path kit design} {
    if {![file isfile $path]} {
        error "sizes file $path does not exist; run bowstrip size first"
    }
    if {[catch {apply {{file} {source $file}} $path} sizes] || [catch {dict size $sizes}]} {
        error "sizes file $path cannot be read"
    }
    foreach key {kit devices passives} {
        if {![dict exists $sizes $key]} {
            error "sizes file $path has no $key"
        }
    }
    if {[dict get $sizes kit] ne [dict get $kit name]} {
        error "sizes file $path is for kit [dict get $sizes kit], not [dict get $kit name]"
    }
    foreach key {devices passives} {
        if {[catch {dict size [dict get $sizes $key]}]} {
            error "sizes file $path: its $key are not a dict"
        }
    }
    set parts [dict merge [dict get $sizes devices] [dict get $sizes passives]]
    if {[dict size $parts] != [dict size [dict get $sizes devices]] + [dict size [dict get $sizes passives]]} {
        error "sizes file $path names a device both among the devices and the passives"
    }
    dict for {name entry} [dict get $design devices] {
        if {![dict exists $parts $name]} {
            error "sizes file $path has no device $name, which the design lists"
        }
    }
    dict for {name entry} $parts {
        if {![dict exists $design devices $name]} {
            error "sizes file $path has a device $name, which the design does not list"
        }
        check_part $path $name $entry [dict get $design devices $name]
        set type [dict get $entry type]
        if {$type in {resistor capacitor} && [dict get $entry model] ne [dict get $kit $type model]} {
            error "sizes file $path: $name is a [dict get $entry model], the kit's $type is [dict get $kit $type model]"
        }
    }
    return $parts
}

proc ::bowstrip::netlist::check_part {path name entry described} {
    variable transistor_keys
    variable passive_keys
    if {[catch {dict size $entry}]} {
        error "sizes file $path: device $name is not a dict"
    }
    set type [dict get $described type]
    set keys [expr {$type in {nfet pfet} ? $transistor_keys : $passive_keys}]
    foreach key $keys {
        if {![dict exists $entry $key]} {
            error "sizes file $path: device $name has no $key"
        }
    }
    foreach key {type nets row} {
        if {[dict get $entry $key] ne [dict get $described $key]} {
            error "sizes file $path: device $name has $key '[dict get $entry $key]', the design '[dict get $described $key]'"
        }
    }
    foreach key {l wf w value} {
        if {$key in $keys && (![::bowstrip::kit::is_number [dict get $entry $key]] || [dict get $entry $key] <= 0)} {
            error "sizes file $path: $key of $name is '[dict get $entry $key]', not a positive number"
        }
    }
    if {"fingers" in $keys && (![string is integer -strict [dict get $entry fingers]] || [dict get $entry fingers] < 1)} {
        error "sizes file $path: fingers of $name is '[dict get $entry fingers]', not a whole number of at least 1"
    }
    if {[dict exists $entry segments]} {
        set pieces [dict get $entry segments]
        set total 0.0
        foreach piece $pieces {
            if {![::bowstrip::kit::is_number $piece] || $piece <= 0} {
                error "sizes file $path: segment '$piece' of $name is not a positive length"
            }
            set total [expr {$total + $piece}]
        }
        if {![llength $pieces] || abs($total - [dict get $entry l]) > 1e-12} {
            error "sizes file $path: the segments of $name add up to $total m, not its l [dict get $entry l] m"
        }
    }
    if {[dict exists $entry dummies]} {
        set dummies [dict get $entry dummies]
        if {"fingers" ni $keys || ![string is integer -strict $dummies] || $dummies < 0
                || $dummies >= [dict get $entry fingers]} {
            error "sizes file $path: dummies of $name is '$dummies', not a whole number from 0 to one less than its fingers"
        }
    }
}

# The fingers of a transistor that conduct: all but its dummies.
proc ::bowstrip::netlist::active {device} {
    set dummies [expr {[dict exists $device dummies] ? [dict get $device dummies] : 0}]
    return [expr {[dict get $device fingers] - $dummies}]
}

# INSTANCES

proc ::bowstrip::netlist::um {metres} {
    format %.6g [expr {$metres * 1e6}]
}

proc ::bowstrip::netlist::fill {template values} {
    set map {}
    foreach {key value} $values {
        lappend map "{$key}" $value
    }
    set line [string map $map $template]
    if {[regexp {\{\w+\}} $line placeholder]} {
        error "$placeholder is left unfilled in '$line'"
    }
    return $line
}

# One instance a finger, each at the finger width that the tables were swept
# at, because the kits bin and scale by the width of one instance. A device
# whose entry has dummies gives that many of its fingers, the last ones, to
# tied-off dummies: drain, gate and source on its body, named _d1, _d2 and on.
proc ::bowstrip::netlist::fingers {kit name device nodes} {
    set template [dict get $kit devices [dict get $device type] instance]
    set w [dict get $device wf]
    set values [list l_um [um [dict get $device l]] w_um [um $w]]
    if {[dict exists $kit diffusion_length]} {
        set side [dict get $kit diffusion_length]
        lappend values area_um2 [format %.6g [expr {$w * $side * 1e12}]]
        lappend values perimeter_um [um [expr {2 * ($w + $side)}]]
    }
    lassign $nodes d g s b
    set lines {}
    set active [active $device]
    for {set finger 1} {$finger <= $active} {incr finger} {
        lappend lines [fill $template [list name [finger_name $name $finger] d $d g $g s $s b $b {*}$values]]
    }
    for {set finger 1} {$finger <= [dict get $device fingers] - $active} {incr finger} {
        lappend lines [fill $template [list name [finger_name $name d$finger] d $b g $b s $b b $b {*}$values]]
    }
    return $lines
}

proc ::bowstrip::netlist::finger_name {name finger} {
    return x[string tolower $name]_$finger
}

proc ::bowstrip::netlist::passive {kit name part substrate} {
    set type [dict get $part type]
    lassign [dict get $part nets] a b
    if {$type eq "resistor" && [dict exists $part segments]} {
        return [segments $kit $name $part $substrate]
    }
    set values [list name x[string tolower $name] w_um [um [dict get $part w]] l_um [um [dict get $part l]]]
    if {$type eq "resistor"} {
        lappend values a $a b $b body $substrate
    } else {
        lappend values top $a bottom $b
    }
    fill [dict get $kit $type instance] $values
}

# A resistor as the segments its layout draws, in series through nodes
# named after it.
proc ::bowstrip::netlist::segments {kit name part substrate} {
    lassign [dict get $part nets] a b
    set pieces [dict get $part segments]
    set lines {}
    set from $a
    foreach piece $pieces index [lsearch -all $pieces *] {
        set number [expr {$index + 1}]
        set to [expr {$number == [llength $pieces] ? $b : "[string tolower $name]_$number"}]
        lappend lines [fill [dict get $kit resistor instance] [list name x[string tolower $name]_$number \
            w_um [um [dict get $part w]] l_um [um $piece] a $from b $to body $substrate]]
        set from $to
    }
    join $lines \n
}

# CELLS

# Nets of each row; a poly resistor adds the substrate, where its body sits.
proc ::bowstrip::netlist::row_nets {parts design} {
    set nets {}
    dict for {name part} $parts {
        set row [dict get $part row]
        set list [dict get $part nets]
        if {[dict get $part type] eq "resistor"} {
            lappend list [dict get $design substrate]
        }
        foreach net [lsort -unique $list] {
            dict lappend nets $row $net
        }
    }
    set rows {}
    dict for {row list} $nets {
        dict set rows $row [lsort -unique $list]
    }
    return $rows
}

# The nets that leave a row: pins and labelled nets in the order of the
# description, then nets that another row also reaches.
proc ::bowstrip::netlist::ports {row rows design} {
    set named [concat [dict get $design pins] [dict get $design labelled]]
    set outer {}
    dict for {other list} $rows {
        if {$other ne $row} {
            lappend outer {*}$list
        }
    }
    set first {}
    set rest {}
    foreach net [dict get $rows $row] {
        if {$net in $named} {
            lappend first $net
        } elseif {$net in $outer} {
            lappend rest $net
        }
    }
    set first [lsort -command [list ::bowstrip::netlist::by_index $named] $first]
    concat $first [lsort $rest]
}

proc ::bowstrip::netlist::by_index {list a b} {
    expr {[lsearch -exact $list $a] - [lsearch -exact $list $b]}
}

proc ::bowstrip::netlist::cell {kit row ports parts design} {
    set names [lmap {name part} $parts {expr {[dict get $part row] eq $row ? $name : [continue]}}]
    set lines [list "* row $row of [dict get $design name]: [join $names {, }]" ".subckt $row [join $ports]"]
    dict for {name part} $parts {
        if {[dict get $part row] ne $row} {
            continue
        }
        if {[dict get $part type] in {nfet pfet}} {
            lappend lines {*}[fingers $kit $name $part [dict get $part nets]]
        } else {
            lappend lines [passive $kit $name $part [dict get $design substrate]]
        }
    }
    lappend lines ".ends $row"
    return "[join $lines \n]\n"
}

# The top cell joins the rows by net name; its pins are those of the plan.
proc ::bowstrip::netlist::top {design rows order ports} {
    set name [dict get $design name]
    set lines [list "* top cell $name: the rows [join $order {, }]" ".subckt $name [join [dict get $design pins]]"]
    foreach row $order {
        lappend lines "x$row [join [dict get $ports $row]] $row"
    }
    lappend lines ".ends $name"
    return "[join $lines \n]\n"
}

# Rows in the strip's order, top to bottom; a row with no device is left out.
proc ::bowstrip::netlist::layout_rows {design parts} {
    set rows [row_nets $parts $design]
    set order [lmap row [dict get $design rows] {expr {[dict exists $rows $row] ? $row : [continue]}}]
    set ports {}
    foreach row $order {
        dict set ports $row [ports $row $rows $design]
    }
    list $rows $order $ports
}

proc ::bowstrip::netlist::texts {kit design parts} {
    lassign [layout_rows $design $parts] rows order ports
    set texts {}
    foreach row $order {
        dict set texts $row [cell $kit $row [dict get $ports $row] $parts $design]
    }
    dict set texts [dict get $design name] [top $design $rows $order $ports]
    return $texts
}

# OPERATING-POINT PRINTS
# Control lines for a bench that holds the top cell as instance: ID, gm,
# VGS, VDS and VSB of every device that the prediction check compares, as
# "M12_id = value" in SI units, magnitudes for ID and gm and the source-
# referred voltages signed as for an NFET. Those are the devices of class
# saturation, and the dummies, start-up and timer devices, which must carry
# next to no current. ID and gm are those of finger 1 times the finger
# count, as every finger sits at the same bias. A bench takes them at its
# marker line; the probes need the schematic, whose device names an
# extracted netlist does not keep. Tied-off dummy fingers do not count.
proc ::bowstrip::netlist::op_prints {kit design parts instance} {
    lassign [layout_rows $design $parts] rows order ports
    set lines [list "* operating points of the devices in $instance that the prediction check compares, written by bowstrip netlist"]
    dict for {name part} $parts {
        if {[dict get $design devices $name class] ni {saturation dummy startup timer}} {
            continue
        }
        set row [dict get $part row]
        set path $instance.x$row.[finger_name $name 1]
        set template [dict get $kit devices [dict get $part type] probe]
        set polarity [dict get $kit devices [dict get $part type] polarity]
        set terms [lmap var [dict get $kit columns id] {string map [list "{name}" $path "{var}" $var] $template}]
        set gm [string map [list "{name}" $path "{var}" gm] $template]
        lassign [lmap net [dict get $part nets] {node $net $row $design $ports $instance}] d g s b
        set fingers [active $part]
        lappend lines "let op_id = abs([join $terms +])*$fingers" "let op_gm = abs($gm)*$fingers" \
            "let op_vgs = $polarity*($g-$s)" "let op_vds = $polarity*($d-$s)" "let op_vsb = $polarity*($s-$b)"
        foreach quantity {id gm vgs vds vsb} {
            lappend lines "echo \"${name}_$quantity = \$&op_$quantity\""
        }
    }
    return "[join $lines \n]\n"
}

# The node of a row's net as the bench sees it: pins by their own name, nets
# between rows inside the instance, and nets within a row inside its cell.
proc ::bowstrip::netlist::node {net row design ports instance} {
    if {$net in [dict get $design pins]} {
        return "v($net)"
    }
    if {$net in [dict get $ports $row]} {
        return "v($instance.$net)"
    }
    return "v($instance.x$row.$net)"
}

# BENCH PARAMETERS
# What the benches need of the design and the sizing: the clocked load
# 1/(fclk cs) takes the value of one Cs as sized, the wake bench's drift rule
# Cc/Cs, and its supply rule the supply current that the sizer predicts at
# each corner, as idd_CORNER.
proc ::bowstrip::netlist::bench_params {design parts predicted} {
    set cs [lindex [::bowstrip::design::with_role $design cs] 0]
    set cc [lindex [::bowstrip::design::with_role $design cc] 0]
    set values [list vicm [dict get $design vicm] vcmref_share [dict get $design vcmref] \
        cload [dict get $design load] fclk [dict get $design clock] cs [dict get $parts $cs value] \
        cc [dict get $parts $cc value]]
    dict for {corner current} [dict get $predicted supply] {
        lappend values idd_$corner $current
    }
    set cards [lmap {name value} $values {format %s=%.6g $name $value}]
    return "* bench parameters of [dict get $design name]\n.param [join $cards]\n"
}

# The predicted figures of a sizes file, which bowstrip size writes beside
# the sizes: the supply current at each corner, in amperes.
proc ::bowstrip::netlist::predicted {path} {
    if {[catch {apply {{file} {source $file}} $path} sizes] || [catch {dict size $sizes}]} {
        error "sizes file $path cannot be read"
    }
    if {![dict exists $sizes predicted supply]} {
        error "sizes file $path has no predicted supply current; run bowstrip size"
    }
    set supply [dict get $sizes predicted supply]
    if {[catch {dict size $supply}] || ![dict size $supply]} {
        error "sizes file $path: its predicted supply is not a corner and current list"
    }
    dict for {corner current} $supply {
        if {![regexp {^[a-z_][a-z0-9_]*$} $corner] || ![::bowstrip::kit::is_number $current] || $current <= 0} {
            error "sizes file $path: predicted supply '$corner $current' is not a corner and a positive current"
        }
    }
    return [dict get $sizes predicted]
}
