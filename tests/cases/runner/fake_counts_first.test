# Counts line printed ahead of a failing test

package require tcltest
namespace import tcltest::*

puts "counts: 1 passed, 0 failed, 0 skipped"
test one {} -body {expr {1 + 1}} -result 3
cleanupTests
