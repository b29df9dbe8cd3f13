# Test runner

package require tcltest 2.5
namespace import tcltest::*

set test_dir [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $test_dir] lib]

configure -testdir $test_dir -singleproc 1 -verbose {start pass error} {*}$argv

namespace eval test_runner {
    variable passed 0
    variable failed 0
    variable skipped 0
}
proc tcltest::cleanupTestsHook {} {
    variable numTests
    incr ::test_runner::passed $numTests(Passed)
    incr ::test_runner::failed $numTests(Failed)
    incr ::test_runner::skipped $numTests(Skipped)
}

foreach test_file [lsort [glob -directory $test_dir *.test]] {
    puts "== [file tail $test_file]"
    if {[catch {source $test_file} message]} {
        puts "error in [file tail $test_file]: $message"
        incr ::test_runner::failed
    }
}

set passed $::test_runner::passed
set failed $::test_runner::failed
set skipped $::test_runner::skipped

if {$skipped > 0} {
    puts "$skipped skipped, counted as failed"
    incr failed $skipped
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
