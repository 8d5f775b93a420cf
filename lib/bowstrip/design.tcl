package require Tcl 8.6
package provide bowstrip::design 0.1
namespace eval ::bowstrip::design {
    variable required {name load clock frequency vicm vcmref pins labelled substrate rows composed strip_growth margins budgets branches roles devices}
    variable classes {saturation dummy startup sense timer switch resistor capacitor}
    variable types {nfet pfet resistor capacitor}
}

# Sourcing happens inside a procedure, so that a description cannot set
# globals of the tool.
proc ::bowstrip::design::load {path} {
    if {![file isfile $path]} {
        error "design description $path does not exist"
    }
    if {[catch {apply {{file} {source $file}} $path} design]} {
        error "design description $path cannot be read: $design"
    }
    check $design $path
    return $design
}

proc ::bowstrip::design::check {design path} {
    variable required
    variable classes
    variable types
    if {[catch {dict size $design}]} {
        error "design description $path does not return a dict"
    }
    foreach key $required {
        if {![dict exists $design $key]} {
            error "design description $path: '$key' is missing"
        }
    }
    foreach key {load clock frequency vicm vcmref strip_growth} {
        set value [dict get $design $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "design description $path: $key '$value' is not a positive number"
        }
    }
    dict for {name device} [dict get $design devices] {
        if {[catch {dict size $device}]} {
            error "design description $path: device $name is not a dict"
        }
        foreach key {type role class row nets} {
            if {![dict exists $device $key]} {
                error "design description $path: device $name has no $key"
            }
        }
        dict with device {}
        if {$type ni $types} {
            error "design description $path: device $name has type '$type', not one of [join $types {, }]"
        }
        if {$class ni $classes} {
            error "design description $path: device $name has class '$class', not one of [join $classes {, }]"
        }
        if {$row ni [dict get $design rows]} {
            error "design description $path: device $name is in the row '$row', which the rows do not list"
        }
        if {![dict exists $design roles $role]} {
            error "design description $path: device $name has the role '$role', which the roles do not define"
        }
        set count [expr {$type in {nfet pfet} ? 4 : 2}]
        if {[llength $nets] != $count} {
            error "design description $path: device $name needs $count nets, has [llength $nets]"
        }
    }
}

# Names of the devices of one role, in the order of the description.
proc ::bowstrip::design::with_role {design role} {
    set names {}
    dict for {name device} [dict get $design devices] {
        if {[dict get $device role] eq $role} {
            lappend names $name
        }
    }
    if {![llength $names]} {
        error "design [dict get $design name]: no device has the role $role, which the sizer needs"
    }
    return $names
}
