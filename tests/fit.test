package require tcltest
namespace import tcltest::*
package require pulsemargin

namespace eval fit_test {
    namespace import ::tcltest::*

    # Keep these runs out of the project's cache
    set saved_build [expr {[info exists ::env(PULSE_MARGIN_BUILD)] ? $::env(PULSE_MARGIN_BUILD) : ""}]
    set scratch [file join [::pulsemargin::root] build test-fit.[pid]]

    puts "fit: error ratio and median"

    test error_ratio_uses_the_larger_bound {5% of 100 ps, then 2 ps of 10 ps} -body {
        list [format %.6f [::pulsemargin::fit::error_ratio 105e-12 100e-12]] \
            [format %.6f [::pulsemargin::fit::error_ratio 8e-12 10e-12]]
    } -result {1.000000 -1.000000}

    test median_of_odd_count_in_both_orders {3 1 2 and 2 1 3} -body {
        list [::pulsemargin::fit::median {3 1 2}] [::pulsemargin::fit::median {2 1 3}]
    } -result {2 2}

    test median_of_even_count {4 1 3 2} -body {
        ::pulsemargin::fit::median {4 1 3 2}
    } -result 2.5

    test median_of_nothing_fails {an empty list} -body {
        ::pulsemargin::fit::median {}
    } -returnCodes error -result {median of no values}

    puts "fit: retries of short windows (runs ngspice)"

    # Size windows from an extraction at tt and 25 C in the scratch folder
    set ::env(PULSE_MARGIN_BUILD) $scratch
    ::pulsemargin::extract::run {tt} {25}
    set edge [lindex [lindex [::pulsemargin::arcs::edges hd inv_4] 1] 1]
    set corner [::pulsemargin::arcs::corner tt_025C_1v80]

    test short_window_is_retried_and_passes {a window of 0.3 tau misses the edge, four times that finds it} -setup {
        set saved $::pulsemargin::fit::window_multiple
        set ::pulsemargin::fit::window_multiple 0.3
    } -body {
        set samples [::pulsemargin::fit::measure [list [list $edge $corner {{1e-11 5.63e-13}}]]]
        lassign [lindex $samples 0 0] slew load delay transition
        expr {$delay > 1e-10 && $transition > 1e-10}
    } -cleanup {
        set ::pulsemargin::fit::window_multiple $saved
    } -output {*again with a 4 times longer window*} -match glob -result 1

    test point_that_never_switches_fails_by_name {nand3_1 with B held low} -setup {
        set nand [lindex [lindex [::pulsemargin::arcs::edges hd nand3_1] 1] 1]
        dict set nand side {B 0 C 1}
    } -body {
        ::pulsemargin::fit::measure [list [list $nand $corner {{1e-11 5e-16}}]]
    } -returnCodes error -match glob \
        -result {sky130_fd_sc_hd__nand3_1 A->Y fall when B&C tt_025C_1v80 slew 0.01 ns load 0.0005 pF: no output crossing after 2 retries}

    # Restore the build folder
    if {$saved_build eq ""} {
        unset -nocomplain ::env(PULSE_MARGIN_BUILD)
    } else {
        set ::env(PULSE_MARGIN_BUILD) $saved_build
    }
    file delete -force $scratch
}

cleanupTests
namespace delete fit_test
