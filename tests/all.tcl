package require tcltest 2.5

set ::bowstrip_all 1
set here [file dirname [file normalize [info script]]]
set report [file join [file dirname $here] build test all.out]
file mkdir [file dirname $report]
file delete $report
::tcltest::configure -verbose {body error} -outfile $report

# listed misses: failing cases that stay in and do not fail the run
set misses {}
set in [open [file join $here misses]]
foreach line [split [read $in] \n] {
    if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
        continue
    }
    dict set misses [lindex $line 0] [string trim [string range $line [string length [lindex $line 0]] end]]
}
close $in

set broken 0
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
