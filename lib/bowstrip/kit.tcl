package require Tcl 8.6
package provide bowstrip::kit 0.1

namespace eval ::bowstrip::kit {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable required {name grid models inline_sections passive_swaps init init_file env corners crossings
        devices sweep columns noise min_finger_width resistor capacitor strip row}
    variable specification {tt slow_hot fast_cold}
    variable corner_keys {process section temp vdd res cap}
    variable device_keys {model polarity finger_width lengths instance probe noise}
    variable passive_keys {
        resistor {model width instance min_length max_segment corners}
        capacitor {model instance min_side corners}
    }
    variable passive_figures {resistor {sheet end} capacitor {area perimeter}}
    variable column_names {id gm gds gmb vth vdsat cgg cgs cgd cdd}
}

proc ::bowstrip::kit::root {} {
    variable root
    return $root
}

proc ::bowstrip::kit::load {name} {
    variable root
    set file [file join $root kits $name.tcl]
    if {![regexp {^[a-z0-9_]+$} $name] || ![file isfile $file]} {
        error "unknown kit '$name': kits/$name.tcl does not exist"
    }
    set kit [apply {{file} {source $file}} $file]
    check $kit $name
    return $kit
}

proc ::bowstrip::kit::check {kit name} {
    variable required
    variable corner_keys
    variable device_keys
    variable column_names
    if {[catch {dict size $kit}]} {
        error "kit $name: the descriptor does not return a dict"
    }
    foreach key $required {
        if {![dict exists $kit $key]} {
            error "kit $name: '$key' is missing from the descriptor"
        }
    }
    if {![string is boolean -strict [dict get $kit inline_sections]]} {
        error "kit $name: inline_sections is 0 or 1, not '[dict get $kit inline_sections]'"
    }
    if {[catch {dict size [dict get $kit passive_swaps]}]} {
        error "kit $name: passive_swaps is not a list of pairs"
    }
    check_crossings $kit $name
    foreach corner [corner_names $kit] {
        foreach key $corner_keys {
            if {![dict exists $kit corners $corner $key]} {
                error "kit $name: corner $corner has no $key"
            }
        }
        foreach placeholder [placeholders [list [dict get $kit models] [dict get $kit passive_swaps]]] {
            if {$placeholder ne "PDK_ROOT" && ![dict exists $kit corners $corner $placeholder]} {
                error "kit $name: corner $corner has no $placeholder for the models"
            }
        }
    }
    dict for {device entry} [dict get $kit devices] {
        foreach key $device_keys {
            if {![dict exists $entry $key]} {
                error "kit $name: device $device has no $key"
            }
        }
        set bins [expr {[dict exists $entry bins] ? [dict get $entry bins] : {}}]
        set extra [expr {[dict exists $entry look_up_lengths] ? [dict get $entry look_up_lengths] : {}}]
        foreach length [list [dict get $entry finger_width] {*}[dict get $entry lengths] {*}$bins {*}$extra] {
            on_grid $length [dict get $kit grid] "kit $name: device $device"
        }
        if {$bins ne [lsort -real -unique $bins]} {
            error "kit $name: device $device has bins that do not rise"
        }
        if {[dict get $entry finger_width] < [dict get $kit min_finger_width]} {
            error "kit $name: device $device has a finger of [dict get $entry finger_width] m,\
                below the kit's [dict get $kit min_finger_width] m"
        }
    }
    if {[lsort [dict keys [dict get $kit columns]]] ne [lsort $column_names]} {
        error "kit $name: the columns must be exactly $column_names"
    }
    check_passives $kit $name
}

# CORNERS
# The specification's three corners and the crossings of their ranges. A
# crossing that differs from a corner only in its passives names that corner
# under tables and is not swept.

proc ::bowstrip::kit::check_crossings {kit name} {
    variable specification
    set crossings [dict get $kit crossings]
    foreach corner $specification {
        if {![dict exists $kit corners $corner]} {
            error "kit $name: corner $corner is missing"
        }
        if {[dict exists $kit corners $corner tables]} {
            error "kit $name: corner $corner must have tables of its own"
        }
    }
    foreach crossing $crossings {
        if {$crossing in $specification} {
            error "kit $name: crossing $crossing is a corner of the specification"
        }
        if {![dict exists $kit corners $crossing]} {
            error "kit $name: crossing $crossing is not among its corners"
        }
        if {[llength [lsearch -all -exact $crossings $crossing]] > 1} {
            error "kit $name: crossing $crossing is listed twice"
        }
    }
    dict for {corner setting} [dict get $kit corners] {
        if {$corner ni $specification && $corner ni $crossings} {
            error "kit $name: corner $corner is neither a corner of the specification nor a crossing"
        }
        if {![dict exists $setting tables]} {
            continue
        }
        set source [dict get $setting tables]
        if {![dict exists $kit corners $source] || [dict exists $kit corners $source tables]} {
            error "kit $name: crossing $corner takes its tables from '$source', which has no tables of its own"
        }
        foreach key {section temp} {
            if {[dict get $setting $key] ne [dict get $kit corners $source $key]} {
                error "kit $name: crossing $corner takes its tables from $source but differs in $key"
            }
        }
    }
}

proc ::bowstrip::kit::corner_names {kit} {
    variable specification
    return [list {*}$specification {*}[dict get $kit crossings]]
}

# Corners with tables of their own, in the order of corner_names.
proc ::bowstrip::kit::swept_corners {kit} {
    lmap corner [corner_names $kit] {
        if {[dict exists $kit corners $corner tables]} continue
        set corner
    }
}

proc ::bowstrip::kit::table_corner {kit corner} {
    if {![dict exists $kit corners $corner]} {
        error "kit [dict get $kit name]: unknown corner '$corner'"
    }
    if {[dict exists $kit corners $corner tables]} {
        return [dict get $kit corners $corner tables]
    }
    return $corner
}

# The corner of the kit at a process, supply, temperature and passives, as
# signoff tells a bench's post script; empty where none is. The typical
# passives may come as an empty word.
proc ::bowstrip::kit::corner_at {kit process vdd temp res cap} {
    foreach value [list $vdd $temp] {
        if {![is_number $value]} {
            return {}
        }
    }
    foreach corner [corner_names $kit] {
        set setting [dict get $kit corners $corner]
        set match 1
        foreach {key value} [list res $res cap $cap] {
            if {$value in {"" None}} {
                set value typ
            }
            if {[dict get $setting $key] ne $value} {
                set match 0
            }
        }
        if {$match && [dict get $setting process] eq $process && abs([dict get $setting vdd] - $vdd) < 1e-6
                && abs([dict get $setting temp] - $temp) < 1e-6} {
            return $corner
        }
    }
    return {}
}

proc ::bowstrip::kit::placeholders {text} {
    lsort -unique [lmap {match word} [regexp -all -inline {\{(\w+)\}} $text] {set word}]
}

# PASSIVES

proc ::bowstrip::kit::check_passives {kit name} {
    variable passive_keys
    variable passive_figures
    set grid [dict get $kit grid]
    dict for {part keys} $passive_keys {
        set entry [dict get $kit $part]
        if {[catch {dict size $entry}]} {
            error "kit $name: '$part' is not a dict"
        }
        foreach key $keys {
            if {![dict exists $entry $key]} {
                error "kit $name: $part has no $key"
            }
        }
        foreach corner [corner_names $kit] {
            foreach figure [dict get $passive_figures $part] {
                if {![dict exists $entry corners $corner $figure]} {
                    error "kit $name: $part has no $figure at $corner"
                }
                set value [dict get $entry corners $corner $figure]
                if {![is_number $value] || $value < 0 || ($figure in {sheet area} && $value == 0)} {
                    error "kit $name: $part $figure at $corner is not a positive number: '$value'"
                }
            }
        }
        foreach key {width min_length max_segment min_side max_side} {
            if {[dict exists $entry $key]} {
                on_grid [dict get $entry $key] $grid "kit $name: $part $key"
            }
        }
    }
    set capacitor [dict get $kit capacitor]
    if {[dict exists $capacitor max_side] && [dict get $capacitor max_side] < [dict get $capacitor min_side]} {
        error "kit $name: capacitor max_side is below its min_side"
    }
}

proc ::bowstrip::kit::passive_corner {kit part corner} {
    if {![dict exists $kit $part corners $corner]} {
        error "kit [dict get $kit name]: unknown corner '$corner'"
    }
    dict get $kit $part corners $corner
}

proc ::bowstrip::kit::steps {length grid} {
    expr {entier(round($length / $grid))}
}

# Ohms of the kit's resistor at its own width, L in metres.
proc ::bowstrip::kit::resistance {kit corner length} {
    set figures [passive_corner $kit resistor $corner]
    set resistor [dict get $kit resistor]
    set grid [dict get $kit grid]
    set what "kit [dict get $kit name]: resistor"
    on_grid $length $grid $what
    if {[steps $length $grid] < [steps [dict get $resistor min_length] $grid]} {
        error "$what: $length m is shorter than the kit's [dict get $resistor min_length] m"
    }
    expr {[dict get $figures sheet] * $length / [dict get $resistor width] + [dict get $figures end]}
}

# The shortest length on the grid that gives at least the requested ohms.
proc ::bowstrip::kit::resistor_length {kit corner ohms} {
    set figures [passive_corner $kit resistor $corner]
    set resistor [dict get $kit resistor]
    set grid [dict get $kit grid]
    set what "kit [dict get $kit name]: resistor"
    if {![is_number $ohms] || $ohms <= 0} {
        error "$what: '$ohms' is not a resistance"
    }
    set exact [expr {($ohms - [dict get $figures end]) * [dict get $resistor width] / [dict get $figures sheet]}]
    set shortest [steps [dict get $resistor min_length] $grid]
    if {$exact < $shortest * $grid} {
        error "$what: $ohms ohm at $corner needs [format %.4g $exact] m,\
            shorter than the kit's [dict get $resistor min_length] m"
    }

    # Rounding can land one step either side of the exact length.
    set count [expr {max(entier(ceil($exact / $grid)), $shortest)}]
    while {$count > $shortest && [resistance $kit $corner [length $count $grid]] >= $ohms} {
        incr count -1
    }
    while {[resistance $kit $corner [length $count $grid]] < $ohms} {
        incr count
    }
    length $count $grid
}

proc ::bowstrip::kit::length {count grid} {
    format %.10g [expr {$count * $grid}]
}

# A resistor is drawn as straight segments of at most max_segment joined in
# metal, as few as can be, their lengths on the grid and at most one step
# apart; the netlist writes the same segments.
proc ::bowstrip::kit::segments {kit length} {
    set grid [dict get $kit grid]
    on_grid $length $grid "kit [dict get $kit name]: resistor"
    set total [steps $length $grid]
    set most [steps [dict get $kit resistor max_segment] $grid]
    set count [expr {($total + $most - 1) / $most}]
    set base [expr {$total / $count}]
    set longer [expr {$total - $base * $count}]
    set pieces {}
    for {set index 0} {$index < $count} {incr index} {
        lappend pieces [length [expr {$base + ($index < $longer)}] $grid]
    }
    return $pieces
}

# Ohms of a resistor drawn as its segments: each brings its own two heads.
proc ::bowstrip::kit::series_resistance {kit corner length} {
    set ohms 0.0
    foreach piece [segments $kit $length] {
        set ohms [expr {$ohms + [resistance $kit $corner $piece]}]
    }
    return $ohms
}

# The shortest length whose segments give at least the requested ohms.
proc ::bowstrip::kit::series_length {kit corner ohms} {
    set end [dict get [passive_corner $kit resistor $corner] end]
    set before {}
    for {set count 1} {$count <= 1000} {incr count} {
        set length [resistor_length $kit $corner [expr {$ohms - ($count - 1) * $end}]]
        set found [llength [segments $kit $length]]
        if {$found == $count} {
            return $length
        }
        # no count settles exactly: the last length that still gives at
        # least the ohms, with one segment more than it was counted with
        if {$found < $count} {
            return $before
        }
        set before $length
    }
    error "kit [dict get $kit name]: resistor: no segment count settles for $ohms ohm"
}

# Farads of the kit's capacitor, sides in metres.
proc ::bowstrip::kit::capacitance {kit corner width length} {
    set figures [passive_corner $kit capacitor $corner]
    set capacitor [dict get $kit capacitor]
    set grid [dict get $kit grid]
    set what "kit [dict get $kit name]: capacitor"
    foreach side [list $width $length] {
        on_grid $side $grid $what
        if {[steps $side $grid] < [steps [dict get $capacitor min_side] $grid]} {
            error "$what: a side of $side m is below the kit's [dict get $capacitor min_side] m"
        }
        if {[dict exists $capacitor max_side] && [steps $side $grid] > [steps [dict get $capacitor max_side] $grid]} {
            error "$what: a side of $side m is above the kit's [dict get $capacitor max_side] m"
        }
    }
    expr {[dict get $figures area] * $width * $length + [dict get $figures perimeter] * 2 * ($width + $length)}
}

# A finite decimal number; hexadecimal, padded and NaN text is not one.
proc ::bowstrip::kit::is_number {text} {
    expr {[regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text] && abs(double($text)) < 1e300}
}

proc ::bowstrip::kit::on_grid {length grid what} {
    if {![is_number $length] || $length <= 0} {
        error "$what: '$length' is not a length"
    }
    set steps [expr {$length / $grid}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "$what: $length m is off the [format %g [expr {$grid * 1e9}]] nm grid"
    }
}

# The kit's set-up as ngspice reads it. PDK_ROOT must hold the kit.
proc ::bowstrip::kit::pdk_root {} {
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory $::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set to a folder"
    }
    return $::env(PDK_ROOT)
}

# The model lines that signoff sim puts ahead of a deck at the corner. The
# swaps apply only where res is not typ.
proc ::bowstrip::kit::model_lines {kit corner} {
    if {![dict exists $kit corners $corner]} {
        error "kit [dict get $kit name]: unknown corner '$corner'"
    }
    set setting [dict get $kit corners $corner]
    set values [list "{PDK_ROOT}" [pdk_root]]
    dict for {key value} $setting {
        lappend values "{$key}" $value
    }
    set lines {}
    foreach line [split [string map $values [dict get $kit models]] \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[dict get $kit inline_sections] && [regexp {^\.lib\s+(\S+)\s+(\S+)$} $line -> path section]} {
            lappend lines {*}[section_cards $kit $path $section]
        } else {
            lappend lines $line
        }
    }
    set swaps [string map $values [dict get $kit passive_swaps]]
    if {[dict get $setting res] ne "typ" && $swaps ne {}} {
        set text [join $lines \n]
        if {[string first [lindex $swaps 0] $text] < 0} {
            error "kit [dict get $kit name]: the models at $corner name no [lindex $swaps 0] to replace"
        }
        set lines [split [string map $swaps $text] \n]
    }
    join $lines \n
}

# The dot cards of a library section, with whole paths, and the sections it
# calls written out in its place.
proc ::bowstrip::kit::section_cards {kit path section} {
    set name [dict get $kit name]
    if {![regexp {^\w+$} $section]} {
        error "kit $name: '$section' is not a section name"
    }
    if {![file isfile $path]} {
        error "kit $name: no model library at $path"
    }
    set in [open $path]
    set lines [split [read $in] \n]
    close $in
    set start [lsearch -regexp $lines "^\\.lib $section\[ \t\]*\$"]
    if {$start < 0} {
        error "kit $name: $path has no section $section"
    }
    set cards {}
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {[string match .endl* $line]} {
            return $cards
        }
        set words [lmap word [regexp -all -inline {\S+} $line] {string trim $word {"'}}]
        if {[string match ".lib *" $line]} {
            lappend cards {*}[section_cards $kit [file join [file dirname $path] [lindex $words 1]] [lindex $words 2]]
        } elseif {[string match ".include *" $line]} {
            lappend cards ".include [file join [file dirname $path] [lindex $words 1]]"
        } elseif {[string match .* $line]} {
            lappend cards $line
        }
    }
    error "kit $name: section $section of $path has no .endl"
}

# Writes the start-up file into a run folder and returns the environment to run in.
proc ::bowstrip::kit::prepare_run {kit folder} {
    set lines [list "set num_threads=1"]
    if {[dict get $kit init_file] ne ""} {
        set source [file join [pdk_root] [dict get $kit init_file]]
        if {![file isfile $source]} {
            error "kit [dict get $kit name]: no start-up file at $source"
        }
        set in [open $source]
        lappend lines [read $in]
        close $in
    }
    lappend lines {*}[dict get $kit init]
    set out [open [file join $folder .spiceinit] w]
    puts $out [join $lines \n]
    close $out
    return [dict merge [dict get $kit env] [list SPICE_USERINIT_DIR [file normalize $folder]]]
}

proc ::bowstrip::kit::environment_words {environment} {
    lmap {name value} $environment {string cat $name = $value}
}

# Runs a deck in its folder with the environment of prepare_run; ngspice
# writes run.log and run.err there, kept apart so stderr cannot split a line.
proc ::bowstrip::kit::ngspice {dir deck environment} {
    exec {*}[ngspice_command $dir $deck $environment]
}

proc ::bowstrip::kit::ngspice_command {dir deck environment} {
    list env {*}[environment_words $environment] \
        sh -c "cd '$dir' && exec ngspice -b $deck > run.log 2> run.err"
}
