package require tcltest
namespace import tcltest::*
package require pulsemargin

test root-is-project {the package finds the project root} -body {
    file exists [file join [pulsemargin::root] lib pulsemargin pkgIndex.tcl]
} -result 1

cleanupTests
