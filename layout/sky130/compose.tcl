source [file join [file dirname [file normalize [info script]]] paint.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] row_plan.tcl]

namespace eval ::compose::sky130 {
    variable root [file dirname [file normalize [info script]]]
    variable keys {kind kit strip ports bottom top}
    variable required {strip ports bottom}
    variable homes {mim_pair mim}      ;# leaf kinds drawn by another kind's file

    variable own [dict create]
    dict set own track 320             ;# metal2 track, holds via1 and via2
    dict set own channel_gap 300       ;# band edge to the nearest track
    dict set own track_margin 70       ;# half of met2.2 at the strip sides
    dict set own via2 280              ;# Magic's via2, via2.1a and 40 nm each side
    dict set own via2_m3_end 60        ;# metal3 below via2, as on a 400 nm stub's sides
    dict set own bottom_stub 320       ;# metal1 stub, holds via1
    dict set own bottom_space 140      ;# met1.2
    dict set own top_stub 400          ;# metal3 stub, holds via2
    dict set own top_space 300         ;# met3.2
}

# RULES

# The row cell's grid, via1 and metal2 space, and the values of this file.
proc ::compose::sky130::rules {} {
    variable root
    variable own
    variable cached
    if {![info exists cached]} {
        set row [source [file join $root rules.tcl]]
        set cached [dict merge $own [dict filter $row key grid via bus_space]]
        dict set cached pitch [expr {[dict get $own track] + [dict get $row bus_space]}]
    }
    return $cached
}

proc ::compose::sky130::nm {value what} {
    ::row::nm $value $what [dict get [rules] grid]
}

proc ::compose::sky130::um {nm} {
    return [string trimright [string trimright [format %.3f [expr {$nm / 1000.0}]] 0] .]
}

# ROW PARAMETERS

proc ::compose::sky130::check_params {params} {
    variable keys
    variable required
    if {[catch {dict size $params}]} {
        error "composed row parameters are not a dict"
    }
    foreach key [dict keys $params] {
        if {$key ni $keys} {
            error "composed row parameter '$key' is not one of [join $keys {, }]"
        }
    }
    foreach key $required {
        if {![dict exists $params $key]} {
            error "composed row parameter '$key' is missing"
        }
    }
    if {[dict exists $params kind] && [dict get $params kind] ne "composed"} {
        error "row kind '[dict get $params kind]' is not composed"
    }
    if {[dict exists $params kit] && [dict get $params kit] ne "sky130"} {
        error "composed row is for kit '[dict get $params kit]', and this composer draws sky130"
    }
    check_bands $params
    check_ports [dict get $params ports]
}

proc ::compose::sky130::check_bands {params} {
    foreach band {bottom top} {
        if {[dict exists $params $band] && [catch {llength [dict get $params $band]}]} {
            error "$band band of the composed row is not a list of leaves"
        }
    }
    if {[llength [dict get $params bottom]] == 0} {
        error "bottom band of the composed row has no leaves"
    }
}

proc ::compose::sky130::check_ports {ports} {
    if {[catch {llength $ports}]} {
        error "ports of the composed row are not a list"
    }
    set seen {}
    foreach port $ports {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $port]} {
            error "port '$port' is not a net name"
        }
        if {$port in $seen} {
            error "port $port is listed twice"
        }
        lappend seen $port
    }
}

# LEAVES

# A kind's procs come from layout/sky130/KIND.tcl unless they are already
# defined, as the stand-in kinds of the tests are.
proc ::compose::sky130::leaf_proc {kind action} {
    variable root
    variable homes
    if {![regexp {^[a-z][a-z0-9_]*$} $kind]} {
        error "leaf kind '$kind' is not a kind name"
    }
    set command ::${kind}::sky130::$action
    set home [expr {[dict exists $homes $kind] ? [dict get $homes $kind] : $kind}]
    set file [file join $root $home.tcl]
    if {[info commands $command] eq "" && [file isfile $file]} {
        uplevel #0 [list source $file]
    }
    if {[info commands $command] eq ""} {
        error "unknown leaf kind '$kind': no $command in layout/sky130/$home.tcl"
    }
    return $command
}

proc ::compose::sky130::leaf_label {band index leaf} {
    set label "$band leaf [expr {$index + 1}]"
    if {[catch {dict exists $leaf kind} found] || !$found} {
        return $label
    }
    set names {}
    foreach key {name names} {
        if {[dict exists $leaf $key]} {
            set names [dict get $leaf $key]
        }
    }
    return "$label ([join [list [dict get $leaf kind] {*}$names]])"
}

proc ::compose::sky130::leaf_plan {band index leaf} {
    set label [leaf_label $band $index $leaf]
    if {[catch {dict exists $leaf kind} found] || !$found} {
        error "$label is not a leaf dict with a kind"
    }
    set params [dict remove $leaf kind]
    if {[catch {[leaf_proc [dict get $leaf kind] plan] $params} plan]} {
        error "$label: $plan"
    }
    check_leaf $label $plan [dict get [rules] ${band}_stub]
    return [dict create kind [dict get $leaf kind] params $params label $label \
        width [dict get $plan width] height [dict get $plan height] pins [dict get $plan pins]]
}

# The leaf's own plan, as far as the composer relies on it.
proc ::compose::sky130::check_leaf {label plan stub} {
    set grid [dict get [rules] grid]
    foreach key {width height pins} {
        if {[catch {dict exists $plan $key} found] || !$found} {
            error "$label: the leaf's plan gives no $key"
        }
    }
    foreach key {width height} {
        set value [dict get $plan $key]
        if {![string is entier -strict $value] || $value <= 0 || $value % $grid} {
            error "$label: leaf $key '$value' is not a positive length in nm on the $grid nm grid"
        }
    }
    if {[catch {dict size [dict get $plan pins]}]} {
        error "$label: leaf pins are not a dict from net to x ranges"
    }
    dict for {net ranges} [dict get $plan pins] {
        foreach range $ranges {
            check_range $label $net $range [dict get $plan width] $stub
        }
    }
}

proc ::compose::sky130::check_range {label net range width stub} {
    set grid [dict get [rules] grid]
    if {[llength $range] != 2 || ![string is entier -strict [lindex $range 0]]
            || ![string is entier -strict [lindex $range 1]]} {
        error "$label: pin of $net '$range' is not an x range in nm"
    }
    lassign $range x0 x1
    if {$x0 < 0 || $x1 > $width || $x0 % $grid || $x1 % $grid} {
        error "$label: pin of $net at $x0..$x1 nm is off the grid or outside the leaf's 0..$width nm"
    }
    if {$x1 - $x0 < $stub} {
        error "$label: pin of $net at $x0..$x1 nm is [expr {$x1 - $x0}] nm wide, less than the $stub nm stub"
    }
}

# BANDS

# Leaves abut left to right, the band centred on the strip's axis.
proc ::compose::sky130::band {band leaves strip} {
    set grid [dict get [rules] grid]
    set records {}
    set width 0
    set index 0
    foreach leaf $leaves {
        set record [leaf_plan $band $index $leaf]
        dict set record x $width
        incr width [dict get $record width]
        lappend records $record
        incr index
    }
    if {$width > $strip} {
        error "$band band is [um $width] um wide, more than the [um $strip] um strip"
    }
    set left [expr {($strip - $width) / 2 / $grid * $grid}]
    set placed [lmap record $records {dict incr record x $left}]
    return [dict create left $left width $width leaves $placed]
}

# Pins of the band in strip x, sorted by their left edge, each with the
# height of its leaf.
proc ::compose::sky130::band_pins {leaves} {
    set pins {}
    foreach leaf $leaves {
        set x [dict get $leaf x]
        dict for {net ranges} [dict get $leaf pins] {
            foreach range $ranges {
                lassign $range x0 x1
                lappend pins [list $net [expr {$x + $x0}] [expr {$x + $x1}] [dict get $leaf height]]
            }
        }
    }
    return [lsort -integer -index 1 $pins]
}

proc ::compose::sky130::check_pins {band pins} {
    set space [dict get [rules] ${band}_space]
    set metal [dict get {bottom metal1 top metal3} $band]
    set count [llength $pins]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $pins $i] net a0 a1
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $pins $j] other b0 b1
            if {$other eq $net} {
                continue
            }
            if {$b0 < $a1} {
                error "$band pins of $net at $a0..$a1 nm and $other at $b0..$b1 nm overlap"
            }
            if {$b0 - $a1 < $space} {
                error "$band pins of $net at $a0..$a1 nm and $other at $b0..$b1 nm are\
                       [expr {$b0 - $a1}] nm apart, less than the $space nm $metal space"
            }
        }
    }
}

# CHANNEL

# Ports take the lowest tracks in the order given, then the other nets
# from left to right by their first pin.
proc ::compose::sky130::net_order {pins ports} {
    set nets {}
    foreach pin [lsort -integer -index 1 $pins] {
        set net [lindex $pin 0]
        if {$net ni $nets} {
            lappend nets $net
        }
    }
    if {[llength $nets] == 0} {
        error "composed row has no pins"
    }
    foreach port $ports {
        if {$port ni $nets} {
            error "port $port is named by no pin of the row"
        }
    }
    foreach net $nets {
        if {$net ni $ports} {
            lappend ports $net
        }
    }
    return $ports
}

proc ::compose::sky130::tracks {nets pins ports floor strip} {
    set rules [rules]
    set margin [dict get $rules track_margin]
    set y [expr {$floor + [dict get $rules channel_gap]}]
    set tracks {}
    foreach net $nets {
        if {$net in $ports} {
            dict set tracks $net [list $y $margin [expr {$strip - $margin}]]
        } else {
            set mine [lsearch -all -inline -exact -index 0 $pins $net]
            set x0 [::tcl::mathfunc::min {*}[lmap pin $mine {lindex $pin 1}]]
            set x1 [::tcl::mathfunc::max {*}[lmap pin $mine {lindex $pin 2}]]
            dict set tracks $net [list $y $x0 $x1]
        }
        incr y [dict get $rules pitch]
    }
    return $tracks
}

# Bottom stubs rise in metal1 from their leaf's top edge to their track's
# top edge; top stubs fall in metal3 from the top band to just below their via2.
proc ::compose::sky130::links {pins band ceiling tracks} {
    set rules [rules]
    set track [dict get $rules track]
    set grid [dict get $rules grid]
    set via [dict get $rules [expr {$band eq "bottom" ? "via" : "via2"}]]
    set links {}
    foreach pin $pins {
        lassign $pin net x0 x1 height
        set track_y [lindex [dict get $tracks $net] 0]
        set vx [expr {$x0 + ($x1 - $x0 - $via) / 2 / $grid * $grid}]
        set vy [expr {$track_y + ($track - $via) / 2}]
        if {$band eq "bottom"} {
            lappend links [list metal1 $x0 $height $x1 [expr {$track_y + $track}]]
            lappend links [list via1 $vx $vy [expr {$vx + $via}] [expr {$vy + $via}]]
        } else {
            lappend links [list metal3 $x0 [expr {$vy - [dict get $rules via2_m3_end]}] $x1 $ceiling]
            lappend links [list via2 $vx $vy [expr {$vx + $via}] [expr {$vy + $via}]]
        }
    }
    return $links
}

# PLAN

proc ::compose::sky130::plan {params} {
    check_params $params
    set strip [nm [dict get $params strip] "strip width"]
    set ports [dict get $params ports]
    set top_leaves [expr {[dict exists $params top] ? [dict get $params top] : {}}]

    set bottom [band bottom [dict get $params bottom] $strip]
    set top [band top $top_leaves $strip]
    set bottom_pins [band_pins [dict get $bottom leaves]]
    set top_pins [band_pins [dict get $top leaves]]
    check_pins bottom $bottom_pins
    check_pins top $top_pins

    set plan [channel [dict get $bottom leaves] [concat $bottom_pins $top_pins] $ports $strip]
    set ceiling [lindex [dict get $plan channel] 1]
    set placed [lmap leaf [dict get $top leaves] {dict set leaf y $ceiling}]
    set top_height [::tcl::mathfunc::max 0 {*}[lmap leaf $placed {dict get $leaf height}]]
    dict set plan height [expr {$ceiling + $top_height}]
    dict lappend plan leaves {*}$placed
    dict set plan links [concat [links $bottom_pins bottom $ceiling [dict get $plan tracks]] \
        [links $top_pins top $ceiling [dict get $plan tracks]]]
    return [dict merge $plan [dict create bottom_left [dict get $bottom left] \
        bottom_width [dict get $bottom width] top_left [dict get $top left] \
        top_width [dict get $top width]]]
}

# The bottom band in place and the channel of tracks above it.
proc ::compose::sky130::channel {leaves pins ports strip} {
    set rules [rules]
    set floor [::tcl::mathfunc::max {*}[lmap leaf $leaves {dict get $leaf height}]]
    set nets [net_order $pins $ports]
    set tracks [tracks $nets $pins $ports $floor $strip]
    set last [lindex [dict get $tracks [lindex $nets end]] 0]
    set ceiling [expr {$last + [dict get $rules track] + [dict get $rules channel_gap]}]
    return [dict create strip $strip width $strip ports $ports channel [list $floor $ceiling] \
        tracks $tracks leaves [lmap leaf $leaves {dict set leaf y 0}]]
}

# DRAWING

proc ::compose::sky130::draw {cell params} {
    set plan [plan $params]
    set track [dict get [rules] track]
    set saved [::paint::sky130::start $cell]

    foreach leaf [dict get $plan leaves] {
        set command [leaf_proc [dict get $leaf kind] draw]
        $command [dict get $leaf params] [dict get $leaf x] [dict get $leaf y]
    }

    dict for {net span} [dict get $plan tracks] {
        lassign $span y x0 x1
        ::paint::sky130::rect metal2 $x0 $y $x1 [expr {$y + $track}]
        if {$net in [dict get $plan ports]} {
            ::paint::sky130::port $net metal2 $x0 $y $x1 [expr {$y + $track}]
        }
    }
    foreach link [dict get $plan links] {
        ::paint::sky130::rect {*}$link
    }

    ::paint::sky130::finish $saved [dict get $plan width] [dict get $plan height]
    return $plan
}
