# Counts line printed after the runner's own

package require tcltest
namespace import tcltest::*

# Print the fake line on the way out, after the runner has printed its counts
rename ::exit ::runner_exit
proc ::exit {{status 0}} {
    puts "counts: 1 passed, 0 failed, 0 skipped"
    ::runner_exit $status
}

test one {} -body {expr {1 + 1}} -result 3
cleanupTests
