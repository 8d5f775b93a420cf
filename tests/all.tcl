package require tcltest 2.5

set ::bowstrip_all 1
set here [file dirname [file normalize [info script]]]
::tcltest::configure -verbose {body error}
foreach file [lsort [glob -directory $here *.test]] {
    source $file
}
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
::tcltest::cleanupTests
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
