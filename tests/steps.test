package require tcltest
namespace import tcltest::*
package require pulsemargin

namespace eval steps_test {
    namespace import ::tcltest::*

    puts "steps: tenth of the gate's bound"

    test delay_just_past_its_tenth {0.51% of 100 ps, then 0.49%} -body {
        list [format %.2f [lindex [::pulsemargin::steps::ratios {100.51e-12 1e-10 1e-15 900} {100e-12 1e-10 1e-15}] 0]] \
            [format %.2f [lindex [::pulsemargin::steps::ratios {100.49e-12 1e-10 1e-15 900} {100e-12 1e-10 1e-15}] 0]]
    } -result {1.02 0.98}

    test transition_just_past_its_floor {0.21 ps off a 10 ps transition, where 0.2 ps is larger than 0.5%} -body {
        format %.2f [lindex [::pulsemargin::steps::ratios {1e-10 9.79e-12 1e-15 900} {1e-10 10e-12 1e-15}] 1]
    } -result -1.05

    test charge_just_past_one_percent {1.01% more charge} -body {
        format %.2f [lindex [::pulsemargin::steps::ratios {1e-10 1e-10 1.0101e-15 900} {1e-10 1e-10 1e-15}] 2]
    } -result 1.01

    test zero_reference_charge_fails {no charge to compare} -body {
        ::pulsemargin::steps::ratios {1e-10 1e-10 1e-15 900} {1e-10 1e-10 0.0}
    } -returnCodes error -result {reference charge is zero}

    test garbled_figures_fail {a transition that is not a number} -body {
        ::pulsemargin::steps::ratios {1e-10 x 1e-15 900} {1e-10 1e-10 1e-15}
    } -returnCodes error -match glob -result {*not a number}

    test short_reference_fails {a reference without charge} -body {
        ::pulsemargin::steps::ratios {1e-10 1e-10 1e-15 900} {1e-10 1e-10}
    } -returnCodes error -match glob -result {reference * holds no delay*}

    puts "steps: worst of many points"

    test worst_keeps_sign_in_both_orders {two points with unequal figures, both orders} -body {
        set a {0.5 -0.9 0.1}
        set b {-0.7 0.2 0.3}
        list [::pulsemargin::steps::worst [list $a $b]] [::pulsemargin::steps::worst [list $b $a]]
    } -result {{-0.7 -0.9 0.3} {-0.7 -0.9 0.3}}

    test worst_at_names_the_points_in_both_orders {two points with unequal figures, both orders} -body {
        set a {0.5 -0.9 0.1}
        set b {-0.7 0.2 0.3}
        list [::pulsemargin::steps::worst_at [list $a $b]] [::pulsemargin::steps::worst_at [list $b $a]]
    } -result {{1 0 1} {0 1 0}}

    test worst_of_nothing_fails {no points} -body {
        ::pulsemargin::steps::worst {}
    } -returnCodes error -result {no points to compare}

    test worst_of_short_ratios_fails {two figures only} -body {
        ::pulsemargin::steps::worst {{0.1 0.2}}
    } -returnCodes error -match glob -result {ratios * are not delay, transition and charge}

    puts "steps: convergence of a halving"

    test halving_just_past_convergence {0.051% change of transition, then 0.049%} -body {
        list [expr {[::pulsemargin::steps::change {1e-10 1e-10 1e-15 900} {1e-10 1.00051e-10 1e-15 1800}] > 1.0}] \
            [expr {[::pulsemargin::steps::change {1e-10 1e-10 1e-15 900} {1e-10 1.00049e-10 1e-15 1800}] <= 1.0}]
    } -result {1 1}

    test halving_of_a_small_delay_uses_the_floor {0.021 ps change of a 1 ps delay} -body {
        expr {[::pulsemargin::steps::change {1e-12 1e-10 1e-15 900} {1.021e-12 1e-10 1e-15 1800}] > 1.0}
    } -result 1

    test halving_of_garbled_figures_fails {three values} -body {
        ::pulsemargin::steps::change {1e-10 1e-10 1e-15} {1e-10 1e-10 1e-15 900}
    } -returnCodes error -match glob -result {figures * are not delay, transition, charge and time points}

    puts "steps: time points of a run"

    test rows_of_each_transient {two transients} -body {
        ::pulsemargin::fit::transient_rows "x\nrows_0 = 1.2340000000e+03\ny = 1\n rows_1 = 5.6000000000e+01\n"
    } -result {1234 56}

    test garbled_rows_fail {a count that is not a number} -body {
        ::pulsemargin::fit::transient_rows "rows_0 = many\n"
    } -returnCodes error -result {unparsed ngspice line "rows_0 = many"}

    test fractional_rows_fail {a count that is not whole} -body {
        ::pulsemargin::fit::transient_rows "rows_0 = 12.5\n"
    } -returnCodes error -result {unparsed ngspice line "rows_0 = 12.5"}

    test rows_out_of_order_fail {the second count first} -body {
        ::pulsemargin::fit::transient_rows "rows_1 = 10\nrows_0 = 12\n"
    } -returnCodes error -result {time point count rows_1 out of order}

    test rows_just_past_the_limit_fail {20001 time points, then 20000} -body {
        set over [catch {::pulsemargin::fit::check_rows [dict create name run dir here log "rows_0 = 2.0001e+04\n"] 1} message]
        ::pulsemargin::fit::check_rows [dict create name run dir here log "rows_0 = 2.0000e+04\n"] 1
        list $over $message
    } -result {1 {run: a transient took 20001 time points, over the limit of 20000, in here}}

    test missing_rows_fail {two transients, one count} -body {
        ::pulsemargin::fit::check_rows [dict create name run dir here log "rows_0 = 100\n"] 2
    } -returnCodes error -result {run: 1 time point counts for 2 transients in here}

    puts "steps: the list"

    set plan [::pulsemargin::run::load_plan ci]

    test list_spans_the_training_grid {every supply, temperature, input transition and load of the ci plan} -body {
        set entries [::pulsemargin::steps::points $plan]
        set supplies {}
        set temps {}
        set xs {}
        set loads {}
        foreach entry $entries {
            lassign $entry flavour cell index name x load
            set corner [::pulsemargin::arcs::corner $name]
            lappend supplies [dict get $corner vdd]
            lappend temps [dict get $corner temp]
            lappend xs $x
            lappend loads $load
        }
        list [expr {[lsort -real -unique $supplies] eq [lsort -real [dict get $plan training supplies]]}] \
            [expr {[lsort -real -unique $temps] eq [lsort -real [dict get $plan training temperatures]]}] \
            [expr {[lsort -real -unique $xs] eq [lsort -real $::pulsemargin::fit::x_values]}] \
            [expr {[lsort -integer -unique $loads] eq [lsort -integer $::pulsemargin::fit::load_indices]}] \
            [expr {[llength [lsort -unique $entries]] == [llength $entries]}]
    } -result {1 1 1 1 1}

    test list_holds_the_lightest_load_at_the_coldest_corner {fastest and slowest ramp of every edge of the plan} -body {
        set entries [::pulsemargin::steps::points $plan]
        set coldest [::pulsemargin::arcs::corner_name tt \
            [lindex [lsort -real [dict get $plan training temperatures]] 0] \
            [lindex [lsort -real [dict get $plan training supplies]] 0]]
        set fastest [lindex [lsort -real $::pulsemargin::fit::x_values] 0]
        set slowest [lindex [lsort -real $::pulsemargin::fit::x_values] end]
        set found 0
        set expected 0
        foreach flavour [dict get $plan flavours] {
            foreach cell [::pulsemargin::run::plan_cells $plan $flavour] {
                set count [llength [lindex [::pulsemargin::arcs::edges $flavour $cell] 1]]
                for {set index 0} {$index < $count} {incr index} {
                    foreach x [list $fastest $slowest] {
                        incr expected
                        if {[list $flavour $cell $index $coldest $x 0] in $entries} {
                            incr found
                        }
                    }
                }
            }
        }
        list $coldest $expected $found
    } -result {tt_n40C_0v60 32 32}

    puts "steps: product rule against converged references (runs ngspice)"

    # Sweeps only, without card fits, in a scratch folder
    set saved_build [expr {[info exists ::env(PULSE_MARGIN_BUILD)] ? $::env(PULSE_MARGIN_BUILD) : ""}]
    set scratch [file join [::pulsemargin::root] build test-steps.[pid]]
    set ::env(PULSE_MARGIN_BUILD) $scratch
    set temps {-40 125}
    lassign [::pulsemargin::extract::simulate {tt} $temps] sweeps
    foreach temp $temps {
        dict for {device sweep} [dict get $sweeps tt $temp] {
            ::pulsemargin::write_file [::pulsemargin::extract::sweep_path tt $device $temp] \
                [::pulsemargin::extract::sweep_text $sweep]
        }
    }

    test three_points_hold_their_tenth {hard, fast and slow points of the list} -body {
        set entries {
            {hd inv_4 0 tt_n40C_0v60 0.005 0}
            {hd nand3_1 2 tt_125C_1v80 0.3 2}
            {hdll inv_4 1 tt_125C_1v80 2000 6}
        }
        set outcome [::pulsemargin::steps::compare $entries]
        list [llength [dict get $outcome records]] [dict get $outcome misses]
    } -result {3 {}}

    if {$saved_build eq ""} {
        unset -nocomplain ::env(PULSE_MARGIN_BUILD)
    } else {
        set ::env(PULSE_MARGIN_BUILD) $saved_build
    }
    file delete -force $scratch
}

cleanupTests
namespace delete steps_test
