package require tcltest 2.5

set ::bowstrip_all 1
set here [file dirname [file normalize [info script]]]
set report [file join [file dirname $here] build test all.out]
file mkdir [file dirname $report]
file delete $report
::tcltest::configure -verbose {body error} -outfile $report
source [file join $here pending.tcl]

# Listed misses, the failing cases that stay in, are the rows
# bowstrip:miss:TEST of signoff/pending and do not fail the run. A list that
# cannot be read fails it, and every failed case then counts.
set misses {}
set broken 0
if {[catch {pending::misses [file join [file dirname $here] signoff pending]} message]} {
    puts "listed misses not read: $message"
    incr broken
} else {
    set misses $message
}

foreach file [lsort [glob -directory $here *.test]] {
    if {[catch {source $file} message]} {
        puts "[file tail $file] stopped: $message"
        incr broken
    }
}
set passed $::tcltest::numTests(Passed)
::tcltest::cleanupTests

# names of the failed cases, from the report tcltest wrote
set in [open $report]
set text [read $in]
close $in
puts -nonewline $text
set failed_names [lmap {line name} [regexp -all -inline -line {^==== (\S+) FAILED$} $text] {set name}]
set missed {}
set failed $broken
foreach name [lsort -unique $failed_names] {
    if {[dict exists $misses $name]} {
        lappend missed $name
    } else {
        incr failed
    }
}
foreach name $missed {
    puts "listed miss: $name: [dict get $misses $name]"
}
foreach name [dict keys $misses] {
    if {$name ni $missed} {
        puts "listed miss passed now: $name"
    }
}
puts "tests: $passed passed, $failed failed, [llength $missed] listed misses"
exit [expr {$failed > 0}]
