package require tcltest 2.5

set ::bowstrip_all 1
set here [file dirname [file normalize [info script]]]
::tcltest::configure -verbose {body error}
set broken 0
foreach file [lsort [glob -directory $here *.test]] {
    if {[catch {source $file} message]} {
        puts "[file tail $file] stopped: $message"
        incr broken
    }
}
set passed $::tcltest::numTests(Passed)
set failed [expr {$::tcltest::numTests(Failed) + $broken}]
::tcltest::cleanupTests
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
