package require tcltest 2.5
namespace import ::tcltest::*

set top [file dirname [file dirname [file normalize [info script]]]]
source [file join $top tests pending.tcl]

namespace eval pendingtest {
    variable cases [file join $::top tests cases]
}

# Errors name the file by its path; the tests compare from the file name on.
proc pendingtest::misses {name} {
    variable cases
    if {[catch {pending::misses [file join $cases $name]} message]} {
        return -code error [string map [list $cases/ {}] $message]
    }
    return $message
}

# LISTED MISSES

test pending-1.1 {only the miss rows come back, in the order of the file} -body {
    pendingtest::misses pending_two_misses
} -result {wake-3.2.sky130 {without the injector's lines the .op still ends at the sized current} bench-2.5.sg13g2 {the narrow SG13G2 NMOS conducts more per width than the table says}}

test pending-1.2 {a miss row with no reason} -body {
    pendingtest::misses pending_no_reason
} -returnCodes error -result {pending_no_reason line 2: the listed miss wake-3.2.sky130 has no reason}

test pending-1.3 {a miss row that names no test} -body {
    pendingtest::misses pending_no_name
} -returnCodes error -result {pending_no_name line 2: the row bowstrip:miss: names no test}

test pending-1.4 {a missing pending list} -body {
    pendingtest::misses no_such_pending
} -returnCodes error -result {no pending list: no_such_pending does not exist}

if {![info exists ::bowstrip_all]} {
    cleanupTests
}
