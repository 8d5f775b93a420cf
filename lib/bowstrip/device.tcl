package require Tcl 8.6
package require bowstrip::table
package provide bowstrip::device 0.1
namespace eval ::bowstrip::device {
    variable memo {}
    variable columns {id_w 4 gm_id 5 gds_id 6 gmb_id 7 cgg 8 cgs 9 cgd 10 cdd 11 vth 12 vdsat 13 sth 14 sfl 15}
}

# Every quantity of a table at one bias: -l -vds -vsb and one of -vgs,
# -gmid or -id_w (A/m). Answers are SI, as from table::lookup. The sizer
# asks the same questions again from pass to pass, so answers are kept,
# keyed by the table's file name and metadata and the request.
proc ::bowstrip::device::at {table args} {
    variable memo
    set key [list [dict get $table name] [dict get $table meta] $args]
    if {[dict exists $memo $key]} {
        return [dict get $memo $key]
    }
    set result [compute $table {*}$args]
    if {[dict size $memo] > 600000} {
        set memo {}
    }
    dict set memo $key $result
    return $result
}

proc ::bowstrip::device::compute {table args} {
    variable columns
    set request [options $args]
    set axes [dict get $table axes]
    set what "[dict get $table name]: operating point"
    set corners [::bowstrip::table::corners $what $axes $request [::bowstrip::table::bins $table]]
    if {[dict exists $request vgs]} {
        set vgs [expr {double([dict get $request vgs])}]
        ::bowstrip::table::locate $what vgs [dict get $axes vgs] $vgs
    } elseif {[dict exists $request gmid]} {
        set vgs [::bowstrip::table::solve $what $table $corners $request]
    } else {
        set vgs [invert $what $table $corners $request]
    }
    set reads [::bowstrip::table::reads $table $corners $vgs]
    ::bowstrip::table::check_flags $what $table $reads

    set points [dict get $table points]
    set result [dict create vgs $vgs]
    foreach {name column} $columns {
        set value [::bowstrip::table::value $points $reads $column]
        if {$name in {id_w cgg cgs cgd cdd sth sfl}} {
            set value [expr {$value * 1e6}]
        }
        dict set result $name $value
    }
    return $result
}

proc ::bowstrip::device::options {arguments} {
    if {[llength $arguments] % 2} {
        ::bowstrip::table::fail USAGE "option [lindex $arguments end] has no value"
    }
    set request {}
    foreach {option value} $arguments {
        if {$option ni {-l -vds -vsb -vgs -gmid -id_w}} {
            ::bowstrip::table::fail USAGE "unknown option '$option', must be -l, -vds, -vsb, -vgs, -gmid or -id_w"
        }
        if {![::bowstrip::table::finite $value]} {
            ::bowstrip::table::fail USAGE "option $option: '$value' is not a finite number"
        }
        dict set request [string range $option 1 end] $value
    }
    foreach key {l vds vsb} {
        if {![dict exists $request $key]} {
            ::bowstrip::table::fail USAGE "option -$key is missing"
        }
    }
    set given [llength [lmap key {vgs gmid id_w} {if {![dict exists $request $key]} continue; set key}]]
    if {$given != 1} {
        ::bowstrip::table::fail USAGE "give exactly one of -vgs, -gmid and -id_w"
    }
    return $request
}

# ID/W rises with VGS. The bracket on the VGS axis is found by steps that
# alternate between the index where log ID/W would reach the target on a
# straight line and the middle, and the VGS within it by the root search.
proc ::bowstrip::device::invert {what table corners request} {
    set swept [dict get $table axes vgs]
    set target [expr {[dict get $request id_w] / 1e6}]
    set low 0
    set high [expr {[llength $swept] - 1}]

    # The heaviest grid corner alone, read without the threshold shift,
    # gives a first guess, and two reads either side of it confirm a
    # bracket most times; the whole axis is searched otherwise.
    if {$target > 0} {
        set guess [guess $table $corners $target]
        if {$guess ne ""} {
            set below [expr {max(0, $guess - 1)}]
            set above [expr {min($high, $guess + 1)}]
            set at_below [id_w $table $corners [lindex $swept $below]]
            set at_above [id_w $table $corners [lindex $swept $above]]
            if {$at_below > 0 && $at_below <= $target && $at_above > $target} {
                set goal [expr {log($target)}]
                return [::bowstrip::table::root $table $corners 4 $target [lindex $swept $below] \
                    [lindex $swept $above] [list [expr {log($at_below) - $goal}] [expr {log($at_above) - $goal}]]]
            }
        }
    }
    set at_low [id_w $table $corners [lindex $swept $low]]
    set at_high [id_w $table $corners [lindex $swept $high]]
    if {$target <= 0 || $target < $at_low || $target > $at_high} {
        dict with request {}
        ::bowstrip::table::fail RANGE "$what at ID/W = [format %.4g [expr {$target * 1e6}]] A/m:\
            ID/W is outside the range [format %.4g [expr {$at_low * 1e6}]] to\
            [format %.4g [expr {$at_high * 1e6}]] A/m at L = $l m, VDS = $vds V, VSB = $vsb V"
    }
    set goal [expr {log($target)}]
    set flow [expr {log($at_low) - $goal}]
    set fhigh [expr {log($at_high) - $goal}]
    set pass 0
    while {$high - $low > 1} {
        if {[incr pass] % 2 && $fhigh > $flow} {
            set next [expr {$low + int(round(-$flow / ($fhigh - $flow) * ($high - $low)))}]
            set next [expr {min($high - 1, max($low + 1, $next))}]
        } else {
            set next [expr {($low + $high) / 2}]
        }
        set value [id_w $table $corners [lindex $swept $next]]
        set fnext [expr {$value > 0 ? log($value) - $goal : -1e300}]
        if {$fnext <= 0} {
            set low $next
            set flow $fnext
        } else {
            set high $next
            set fhigh $fnext
        }
    }
    ::bowstrip::table::root $table $corners 4 $target [lindex $swept $low] [lindex $swept $high] \
        [list $flow $fhigh]
}

# Index on the VGS axis where the heaviest corner's own ID/W column first
# reaches the target, or empty.
proc ::bowstrip::device::guess {table corners target} {
    variable columns_cache
    set heaviest {}
    foreach corner $corners {
        lassign $corner base weight
        if {$heaviest eq "" || $weight > [lindex $heaviest 1]} {
            set heaviest $corner
        }
    }
    set base [lindex $heaviest 0]
    set key [list [dict get $table name] [dict get $table meta] $base]
    if {![info exists columns_cache($key)]} {
        set points [dict get $table points]
        set count [llength [dict get $table axes vgs]]
        set column {}
        for {set index 0} {$index < $count} {incr index} {
            lappend column [lindex $points [expr {$base + $index}] 4]
        }
        set columns_cache($key) $column
    }
    set index [lsearch -bisect -real -increasing $columns_cache($key) $target]
    if {$index < 0} {
        return {}
    }
    return $index
}

proc ::bowstrip::device::id_w {table corners vgs} {
    ::bowstrip::table::value [dict get $table points] [::bowstrip::table::reads $table $corners $vgs] 4
}
