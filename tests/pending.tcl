# Listed misses of a pending list: the rows keyed bowstrip:miss:TEST, as a
# dict of test name and reason in the order of the file.
namespace eval ::pending {}

proc ::pending::misses {path} {
    if {![file isfile $path]} {
        error "no pending list: $path does not exist"
    }
    set in [open $path]
    set lines [split [read $in] \n]
    close $in

    set misses {}
    set number 0
    foreach line $lines {
        incr number
        if {![regexp {^(\S+)\s*(.*)$} [string trim $line] -> key reason]} {
            continue
        }
        if {![string match bowstrip:miss:* $key]} {
            continue
        }

        set name [string range $key [string length bowstrip:miss:] end]
        if {$name eq ""} {
            error "$path line $number: the row $key names no test"
        }
        if {$reason eq ""} {
            error "$path line $number: the listed miss $name has no reason"
        }
        dict set misses $name $reason
    }
    return $misses
}
