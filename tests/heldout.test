package require tcltest
namespace import tcltest::*
package require pulsemargin

namespace eval heldout_test {
    namespace import ::tcltest::*
    set cases [file join [::pulsemargin::root] tests cases heldout]

    proc record {name corner delay_ratio transition_ratio} {
        return [dict create flavour hd name $name cell x label "$name A->Y fall" corner $corner \
            slew 1e-10 load 1e-14 delay 1e-10 predicted_delay 1e-10 delay_ratio $delay_ratio \
            transition 1e-10 predicted_transition 1e-10 transition_ratio $transition_ratio]
    }

    puts "heldout: bound"

    test ratio_just_inside_five_percent {104.99 ps against 100 ps} -body {
        expr {[::pulsemargin::heldout::ratio 104.99e-12 100e-12] <= 1.0}
    } -result 1

    test ratio_just_past_five_percent {105.01 ps against 100 ps} -body {
        expr {[::pulsemargin::heldout::ratio 105.01e-12 100e-12] > 1.0}
    } -result 1

    test ratio_just_past_two_picoseconds {12.01 ps against 10 ps, where 2 ps is larger than 5%} -body {
        list [expr {[::pulsemargin::heldout::ratio 11.99e-12 10e-12] <= 1.0}] \
            [expr {[::pulsemargin::heldout::ratio 12.01e-12 10e-12] > 1.0}]
    } -result {1 1}

    test ratio_keeps_the_sign {a short prediction is negative} -body {
        expr {[::pulsemargin::heldout::ratio 90e-12 100e-12] < 0}
    } -result 1

    test point_without_prediction_misses {the model gave no value} -body {
        expr {[::pulsemargin::heldout::ratio Inf 100e-12] > 1.0}
    } -result 1

    test ratio_of_garbled_value_fails {a missing measurement is no number} -body {
        ::pulsemargin::heldout::ratio 1e-10 {}
    } -returnCodes error -match glob -result {error ratio of *}

    puts "heldout: worst record"

    test worst_picks_larger_in_first_order {1.4 then 0.3} -body {
        set records [list [record a tt_025C_1v80 1.4 0.1] [record a tt_025C_1v80 0.3 0.2]]
        dict get [dict get [::pulsemargin::heldout::worst $records {name corner}] {a tt_025C_1v80}] worst
    } -result 1.4

    test worst_picks_larger_in_second_order {0.3 then 1.4} -body {
        set records [list [record a tt_025C_1v80 0.3 0.2] [record a tt_025C_1v80 0.1 -1.4]]
        dict get [dict get [::pulsemargin::heldout::worst $records {name corner}] {a tt_025C_1v80}] worst
    } -result 1.4

    test record_without_prediction_is_described {no prediction, named by arc} -body {
        set record [dict replace [record a tt_025C_1v80 Inf Inf] predicted_delay Inf worst Inf]
        ::pulsemargin::heldout::describe $record
    } -result {a A->Y fall delay: the model gives no prediction at slew 100 ps load 10 fF}

    puts "heldout: pending rows"

    test pending_rows_are_read {comment skipped, key and reason kept} -body {
        set rows [::pulsemargin::heldout::read_pending [file join $cases pending]]
        list [dict size $rows] [dict get $rows project:floors]
    } -result {2 {not built yet}}

    test pending_row_without_reason_fails {a key alone} -body {
        ::pulsemargin::heldout::read_pending [file join $cases garbled_pending]
    } -returnCodes error -match glob -result {*line 2: a row needs a key and a reason*}

    test missing_pending_file_fails {no file} -body {
        ::pulsemargin::heldout::read_pending [file join $cases absent]
    } -returnCodes error -match glob -result {cannot read *}

    puts "heldout: verdict"

    set pending [::pulsemargin::heldout::read_pending [file join $cases pending]]

    test listed_miss_passes_the_gate {nand3_1 misses and is listed} -body {
        set records [list [record sky130_fd_sc_hd__nand3_1 tt_n40C_0v80 1.2 0.5]]
        set verdict [::pulsemargin::heldout::verdict $records $pending]
        list [llength [dict get $verdict misses]] [dict get $verdict problems]
    } -result {1 {}}

    test unlisted_miss_fails_the_gate {inv_4 misses and is not listed} -body {
        set records [list [record sky130_fd_sc_hd__inv_4 tt_n40C_0v80 0.2 1.01]]
        set verdict [::pulsemargin::heldout::verdict $records $pending]
        string match "miss not on signoff/pending: hd:liberty:sky130_fd_sc_hd__inv_4/tt_n40C_0v80/present*" \
            [lindex [dict get $verdict problems] 0]
    } -result 1

    test listed_cell_that_passes_fails_the_gate {nand3_1 is listed but passes} -body {
        set records [list [record sky130_fd_sc_hd__nand3_1 tt_n40C_0v80 0.99 0.5]]
        set verdict [::pulsemargin::heldout::verdict $records $pending]
        dict get $verdict problems
    } -result {{listed miss passes: hd:liberty:sky130_fd_sc_hd__nand3_1/tt_n40C_0v80/present worst 0.99 of the bound}}

    test row_of_a_corner_not_evaluated_fails {the listed nand3_1 row names tt_n40C_0v80, the run holds tt_085C_0v70 only} -body {
        set records [list [record sky130_fd_sc_hd__inv_4 tt_085C_0v70 0.5 0.5]]
        dict get [::pulsemargin::heldout::verdict $records $pending] problems
    } -result {{listed row judges nothing that this run evaluated: hd:liberty:sky130_fd_sc_hd__nand3_1/tt_n40C_0v80/present}}

    test row_of_a_mistyped_cell_fails {nand3_2 is not a cell of the run} -body {
        set rows [dict create hd:liberty:sky130_fd_sc_hd__nand3_2/tt_n40C_0v80/present "misses"]
        set records [list [record sky130_fd_sc_hd__nand3_1 tt_n40C_0v80 0.5 0.5]]
        dict get [::pulsemargin::heldout::verdict $records $rows] problems
    } -result {{listed row judges nothing that this run evaluated: hd:liberty:sky130_fd_sc_hd__nand3_2/tt_n40C_0v80/present}}

    test row_of_a_whole_corner_not_evaluated_fails {hdll tt_100C_1v80 is not in the run} -body {
        set rows [dict create hdll:liberty:tt_100C_1v80/present "no cell passes"]
        set records [list [dict replace [record sky130_fd_sc_hdll__inv_4 tt_n40C_0v80 0.5 0.5] flavour hdll]]
        dict get [::pulsemargin::heldout::verdict $records $rows] problems
    } -result {{listed row judges nothing that this run evaluated: hdll:liberty:tt_100C_1v80/present}}

    test wildcard_row_that_matches_no_miss_fails {every cell at tt_n40C_0v80 passes} -body {
        set rows [dict create hd:liberty:*/tt_n40C_0v80/present "misses"]
        set records [list [record sky130_fd_sc_hd__inv_4 tt_n40C_0v80 0.5 0.5]]
        dict get [::pulsemargin::heldout::verdict $records $rows] problems
    } -result {{listed row judges nothing that this run evaluated and missed: hd:liberty:*/tt_n40C_0v80/present} {listed row covers a cell that passes: hd:liberty:*/tt_n40C_0v80/present matches hd:liberty:sky130_fd_sc_hd__inv_4/tt_n40C_0v80/present}}

    test wildcard_row_of_a_corner_not_evaluated_fails {the run holds tt_n40C_0v80 only} -body {
        set rows [dict create hd:liberty:*/tt_100C_1v80/present "misses"]
        set records [list [record sky130_fd_sc_hd__inv_4 tt_n40C_0v80 1.5 0.5]]
        dict get [::pulsemargin::heldout::verdict $records $rows] problems
    } -result {{miss not on signoff/pending: hd:liberty:sky130_fd_sc_hd__inv_4/tt_n40C_0v80/present sky130_fd_sc_hd__inv_4 A->Y fall delay 100 ps against ngspice 100 ps (+0.0%, 1.50 of the bound) at slew 100 ps load 10 fF} {listed row judges nothing that this run evaluated and missed: hd:liberty:*/tt_100C_1v80/present}}

    test wildcard_row_lists_the_misses_it_matches {both cells miss at tt_n40C_0v80} -body {
        set rows [dict create hd:liberty:*/tt_n40C_0v80/present "misses"]
        set records [list [record sky130_fd_sc_hd__inv_4 tt_n40C_0v80 1.5 0.5] \
            [record sky130_fd_sc_hd__nand3_1 tt_n40C_0v80 0.5 1.2]]
        set verdict [::pulsemargin::heldout::verdict $records $rows]
        list [llength [dict get $verdict misses]] [dict get $verdict problems]
    } -result {2 {}}

    test wildcard_row_that_covers_a_pass_fails {nand3_1 misses, inv_4 passes} -body {
        set rows [dict create hd:liberty:*/tt_n40C_0v80/present "misses"]
        set records [list [record sky130_fd_sc_hd__inv_4 tt_n40C_0v80 0.5 0.5] \
            [record sky130_fd_sc_hd__nand3_1 tt_n40C_0v80 0.5 1.2]]
        dict get [::pulsemargin::heldout::verdict $records $rows] problems
    } -result {{listed row covers a cell that passes: hd:liberty:*/tt_n40C_0v80/present matches hd:liberty:sky130_fd_sc_hd__inv_4/tt_n40C_0v80/present}}

    test garbled_liberty_row_fails {a corner folder too many} -body {
        set rows [dict create hd:liberty:sky130_fd_sc_hd__inv_4/extra/tt_n40C_0v80/present "misses"]
        set records [list [record sky130_fd_sc_hd__inv_4 tt_n40C_0v80 0.5 0.5]]
        dict get [::pulsemargin::heldout::verdict $records $rows] problems
    } -result {{listed row is not of the form FLAVOUR:liberty:CELL/CORNER/present: hd:liberty:sky130_fd_sc_hd__inv_4/extra/tt_n40C_0v80/present}}

    test rows_of_other_kinds_are_not_judged {project and leakage rows} -body {
        set rows [dict create project:floors "not built yet" hd:arcs:*/*/leakage/* "channel current only"]
        set records [list [record sky130_fd_sc_hd__inv_4 tt_085C_0v70 0.5 0.5]]
        dict get [::pulsemargin::heldout::verdict $records $rows] problems
    } -result {}

    puts "heldout: verdict with the plan's scope"

    # A plan of hd inv_4 at tt_n40C_0v80 and tt_025C_1v20
    set inv_scope {{hd sky130_fd_sc_hd__inv_4 tt_n40C_0v80} {hd sky130_fd_sc_hd__inv_4 tt_025C_1v20}}

    test rows_outside_the_plan_are_left_unjudged {rows of another cell, flavour and corner} -body {
        set rows [dict create hd:liberty:sky130_fd_sc_hd__nand3_1/tt_n40C_0v80/present "misses" \
            hdll:liberty:tt_025C_1v20/present "misses" \
            hd:liberty:sky130_fd_sc_hd__inv_4/tt_085C_0v70/present "misses" \
            hd:liberty:*/tt_125C_0v70/present "misses"]
        set records [list [record sky130_fd_sc_hd__inv_4 tt_n40C_0v80 0.5 0.5] [record sky130_fd_sc_hd__inv_4 tt_025C_1v20 0.5 0.5]]
        set verdict [::pulsemargin::heldout::verdict $records $rows {} {} $inv_scope]
        list [dict get $verdict problems] [llength [dict get $verdict unjudged]]
    } -result {{} 4}

    test row_inside_the_plan_is_still_judged {a listed inv_4 corner that passes, and one that was not evaluated} -body {
        set rows [dict create hd:liberty:sky130_fd_sc_hd__inv_4/tt_n40C_0v80/present "misses" \
            hd:liberty:sky130_fd_sc_hd__inv_4/tt_025C_1v20/present "misses"]
        set records [list [record sky130_fd_sc_hd__inv_4 tt_n40C_0v80 0.5 0.5]]
        set verdict [::pulsemargin::heldout::verdict $records $rows {} {} $inv_scope]
        list [dict get $verdict problems] [dict get $verdict unjudged]
    } -result {{{listed miss passes: hd:liberty:sky130_fd_sc_hd__inv_4/tt_n40C_0v80/present worst 0.50 of the bound} {listed row judges nothing that this run evaluated: hd:liberty:sky130_fd_sc_hd__inv_4/tt_025C_1v20/present}} {}}

    test wildcard_row_inside_the_plan_is_still_judged {a wildcard row that matches a passing cell of the plan} -body {
        set rows [dict create hd:liberty:*/tt_n40C_0v80/present "misses"]
        set records [list [record sky130_fd_sc_hd__inv_4 tt_n40C_0v80 0.5 0.5]]
        dict get [::pulsemargin::heldout::verdict $records $rows {} {} $inv_scope] problems
    } -result {{listed row judges nothing that this run evaluated and missed: hd:liberty:*/tt_n40C_0v80/present} {listed row covers a cell that passes: hd:liberty:*/tt_n40C_0v80/present matches hd:liberty:sky130_fd_sc_hd__inv_4/tt_n40C_0v80/present}}

    test garbled_row_is_judged_by_every_plan {a corner folder too many, outside the plan} -body {
        set rows [dict create hd:liberty:sky130_fd_sc_hd__nand3_1/extra/tt_100C_1v80/present "misses"]
        set records [list [record sky130_fd_sc_hd__inv_4 tt_n40C_0v80 0.5 0.5]]
        dict get [::pulsemargin::heldout::verdict $records $rows {} {} $inv_scope] problems
    } -result {{listed row is not of the form FLAVOUR:liberty:CELL/CORNER/present: hd:liberty:sky130_fd_sc_hd__nand3_1/extra/tt_100C_1v80/present}}

    puts "heldout: verdict with interpolation"

    test interpolation_miss_of_a_listed_cell_holds {nand3_1 passes the gate, its tables miss the budget} -body {
        set records [list [record sky130_fd_sc_hd__nand3_1 tt_n40C_0v80 0.5 0.5]]
        set interpolation [dict create {hd sky130_fd_sc_hd__nand3_1 tt_n40C_0v80} \
            {1.01 {nand3_1 A->Y fall} 1e-10 1e-14 delay 1.0}]
        set verdict [::pulsemargin::heldout::verdict $records $pending $interpolation]
        list [dict get $verdict misses] [dict get $verdict problems]
    } -result {{{hd sky130_fd_sc_hd__nand3_1 tt_n40C_0v80}} {}}

    test interpolation_miss_not_listed_fails {inv_4 passes the gate, its tables miss the budget} -body {
        set records [list [record sky130_fd_sc_hd__inv_4 tt_n40C_0v80 0.5 0.5] \
            [record sky130_fd_sc_hd__nand3_1 tt_n40C_0v80 1.5 0.5]]
        set interpolation [dict create {hd sky130_fd_sc_hd__inv_4 tt_n40C_0v80} \
            {1.8 {inv_4 A->Y rise} 2e-10 1e-14 transition 1.0}]
        dict get [::pulsemargin::heldout::verdict $records $pending $interpolation] problems
    } -result {{miss not on signoff/pending: hd:liberty:sky130_fd_sc_hd__inv_4/tt_n40C_0v80/present inv_4 A->Y rise transition: interpolation 1.80 of its 1% or 0.4 ps budget at slew 200 ps load 10 fF}}

    test interpolation_within_budget_is_no_miss {0.99 of the budget} -body {
        set records [list [record sky130_fd_sc_hd__inv_4 tt_n40C_0v80 0.5 0.5] \
            [record sky130_fd_sc_hd__nand3_1 tt_n40C_0v80 1.5 0.5]]
        set interpolation [dict create {hd sky130_fd_sc_hd__inv_4 tt_n40C_0v80} \
            {0.99 {inv_4 A->Y rise} 2e-10 1e-14 transition 1.0}]
        set verdict [::pulsemargin::heldout::verdict $records $pending $interpolation]
        list [dict get $verdict misses] [dict get $verdict problems]
    } -result {{{hd sky130_fd_sc_hd__nand3_1 tt_n40C_0v80}} {}}

    test interpolation_without_prediction_misses {no value near a grid point} -body {
        set records [list [record sky130_fd_sc_hd__inv_4 tt_n40C_0v80 0.5 0.5] \
            [record sky130_fd_sc_hd__nand3_1 tt_n40C_0v80 1.5 0.5]]
        set interpolation [dict create {hd sky130_fd_sc_hd__inv_4 tt_n40C_0v80} \
            {Inf {inv_4 A->Y rise} 2e-10 1e-14 delay 1.0}]
        lindex [dict get [::pulsemargin::heldout::verdict $records $pending $interpolation] problems] 0
    } -result {miss not on signoff/pending: hd:liberty:sky130_fd_sc_hd__inv_4/tt_n40C_0v80/present inv_4 A->Y rise delay: the model gives no prediction near slew 200 ps load 10 fF}

    test interpolation_with_less_room_names_its_share {0.18 of the budget left} -body {
        ::pulsemargin::heldout::describe_interpolation {1.27 {inv_4 A->Y rise} 4.746e-7 2.734e-15 transition 0.175}
    } -result {inv_4 A->Y rise transition: interpolation 1.27 of its budget, 0.17 of 1% or 0.4 ps where the model's own error leaves less room, at slew 4.746e+05 ps load 2.734 fF}

    test interpolation_with_no_room_is_not_a_missing_prediction {a share of 0} -body {
        ::pulsemargin::heldout::describe_interpolation {Inf {inv_4 A->Y rise} 2e-10 1e-14 delay 0.0}
    } -result {inv_4 A->Y rise delay: the model's own error leaves interpolation no budget near slew 200 ps load 10 fF}

    test garbled_interpolation_miss_fails {no share} -body {
        ::pulsemargin::heldout::describe_interpolation {1.27 {inv_4 A->Y rise} 2e-10 1e-14 delay}
    } -returnCodes error -result {interpolation miss {1.27 {inv_4 A->Y rise} 2e-10 1e-14 delay} is not {ratio label slew load figure share}}

    puts "heldout: point counts"

    # Record at one input transition
    proc at_slew {slew delay_ratio} {
        return [dict replace [record sky130_fd_sc_hd__inv_4 tt_n40C_0v80 $delay_ratio 0.1] slew $slew]
    }

    test misses_at_the_two_slowest_transitions_are_slow {four transitions, misses at the largest and the smallest} -body {
        ::pulsemargin::heldout::point_counts [list [at_slew 1e-9 1.01] [at_slew 2e-9 0.5] \
            [at_slew 3e-9 0.5] [at_slew 4e-9 1.01] [at_slew 4e-9 0.2]]
    } -result {{hd tt_n40C_0v80} {5 2 1}}

    test point_counts_do_not_depend_on_order {the same records in both orders} -body {
        set records [list [at_slew 1e-9 1.01] [at_slew 2e-9 0.5] \
            [at_slew 3e-9 -1.01] [at_slew 4e-9 1.01] [at_slew 4e-9 0.2]]
        list [::pulsemargin::heldout::point_counts $records] \
            [::pulsemargin::heldout::point_counts [lreverse $records]]
    } -result {{{hd tt_n40C_0v80} {5 3 2}} {{hd tt_n40C_0v80} {5 3 2}}}

    test ratio_of_exactly_one_is_no_miss {1.0 and 1.000001} -body {
        ::pulsemargin::heldout::point_counts [list [at_slew 1e-9 1.0] [at_slew 2e-9 1.000001]]
    } -result {{hd tt_n40C_0v80} {2 1 1}}

    test missing_prediction_counts_as_a_miss {a ratio of Inf at the fastest transition} -body {
        ::pulsemargin::heldout::point_counts [list [at_slew 1e-9 Inf] [at_slew 2e-9 0.1] [at_slew 3e-9 0.1]]
    } -result {{hd tt_n40C_0v80} {3 1 0}}

    test record_without_a_slew_fails {slew left out} -body {
        ::pulsemargin::heldout::point_counts [list [dict remove [at_slew 1e-9 0.5] slew]]
    } -returnCodes error -match glob -result {*slew*}

    puts "heldout: verdict with leakage"

    # Leakage figures of one cell
    proc leak {ratio} {
        set verdict [expr {abs($ratio - 1.0) <= 0.25 ? "pass" : "fail"}]
        return [dict create ratio $ratio error [expr {$ratio - 1.0}] verdict $verdict \
            model [expr {$ratio * 1e-10}] measured 1e-10 state A=0]
    }

    test leakage_miss_not_listed_fails {inv_4 passes the gate and the budget, leaks 1.2501 times ngspice} -body {
        set records [list [record sky130_fd_sc_hd__inv_4 tt_n40C_0v80 0.5 0.5] \
            [record sky130_fd_sc_hd__nand3_1 tt_n40C_0v80 1.5 0.5]]
        set leakage [dict create {hd sky130_fd_sc_hd__inv_4 tt_n40C_0v80} [leak 1.2501]]
        dict get [::pulsemargin::heldout::verdict $records $pending {} $leakage] problems
    } -result {{miss not on signoff/pending: hd:liberty:sky130_fd_sc_hd__inv_4/tt_n40C_0v80/present leakage at A=0 1.25e-10 W against ngspice 1e-10 W (+25.0%), outside 25%}}

    test leakage_miss_of_a_listed_cell_holds {nand3_1 passes the gate, leaks 0.7499 times ngspice} -body {
        set records [list [record sky130_fd_sc_hd__nand3_1 tt_n40C_0v80 0.5 0.5]]
        set leakage [dict create {hd sky130_fd_sc_hd__nand3_1 tt_n40C_0v80} [leak 0.7499]]
        set verdict [::pulsemargin::heldout::verdict $records $pending {} $leakage]
        list [dict get $verdict misses] [dict get $verdict problems]
    } -result {{{hd sky130_fd_sc_hd__nand3_1 tt_n40C_0v80}} {}}

    test leakage_within_the_bound_is_no_miss {1.2499 times ngspice} -body {
        set records [list [record sky130_fd_sc_hd__inv_4 tt_n40C_0v80 0.5 0.5] \
            [record sky130_fd_sc_hd__nand3_1 tt_n40C_0v80 1.5 0.5]]
        set leakage [dict create {hd sky130_fd_sc_hd__inv_4 tt_n40C_0v80} [leak 1.2499]]
        set verdict [::pulsemargin::heldout::verdict $records $pending {} $leakage]
        list [dict get $verdict misses] [dict get $verdict problems]
    } -result {{{hd sky130_fd_sc_hd__nand3_1 tt_n40C_0v80}} {}}

    test every_miss_of_a_cell_is_named {a gate, an interpolation and a leakage miss on one cell} -body {
        set records [list [record sky130_fd_sc_hd__inv_4 tt_n40C_0v80 1.5 0.5]]
        set interpolation [dict create {hd sky130_fd_sc_hd__inv_4 tt_n40C_0v80} \
            {1.8 {inv_4 A->Y rise} 2e-10 1e-14 transition 1.0}]
        set leakage [dict create {hd sky130_fd_sc_hd__inv_4 tt_n40C_0v80} [leak 2.0]]
        lindex [dict get [::pulsemargin::heldout::verdict $records {} $interpolation $leakage] problems] 0
    } -match glob -result {miss not on signoff/pending: hd:liberty:sky130_fd_sc_hd__inv_4/tt_n40C_0v80/present sky130_fd_sc_hd__inv_4 A->Y fall delay * (+0.0%, 1.50 of the bound)*; inv_4 A->Y rise transition: interpolation 1.80 *; leakage at A=0 2e-10 W against ngspice 1e-10 W (+100.0%), outside 25%}

    test leakage_miss_behind_a_gate_miss_is_named {a gate miss and a leakage miss on one cell} -body {
        set records [list [record sky130_fd_sc_hd__inv_4 tt_n40C_0v80 1.5 0.5]]
        set leakage [dict create {hd sky130_fd_sc_hd__inv_4 tt_n40C_0v80} [leak 2.0]]
        lindex [dict get [::pulsemargin::heldout::verdict $records {} {} $leakage] problems] 0
    } -match glob -result {miss not on signoff/pending: * (+0.0%, 1.50 of the bound)*; leakage at A=0 2e-10 W *}

    test corner_listed_whole_covers_its_cells {tt_n40C_0v80 of hdll listed as a corner} -body {
        set rows [dict create hdll:liberty:tt_n40C_0v80/present "no cell passes"]
        set records [list [dict replace [record sky130_fd_sc_hdll__inv_4 tt_n40C_0v80 1.5 0.5] flavour hdll]]
        dict get [::pulsemargin::heldout::verdict $records $rows] problems
    } -result {}

    test corner_listed_whole_with_a_passing_cell_fails {one cell of the listed corner passes} -body {
        set rows [dict create hdll:liberty:tt_n40C_0v80/present "no cell passes"]
        set records [list [dict replace [record sky130_fd_sc_hdll__inv_4 tt_n40C_0v80 1.5 0.5] flavour hdll] \
            [dict replace [record sky130_fd_sc_hdll__nand3_1 tt_n40C_0v80 0.5 0.5] flavour hdll]]
        dict get [::pulsemargin::heldout::verdict $records $rows] problems
    } -result {{listed corner has a cell that passes: hdll:liberty:tt_n40C_0v80/present}}

    puts "heldout: points"

    test points_off_the_grid_and_along_its_edges {every cell centre, then every entry and midpoint of the four edges} -body {
        set points [::pulsemargin::heldout::points {1.0 4.0 9.0} {1.0 100.0 400.0}]
        lmap point $points {lmap value $point {format %.1f $value}}
    } -result [list {2.5 50.5} {2.5 250.0} {6.5 50.5} {6.5 250.0} \
        {1.0 1.0} {2.5 1.0} {4.0 1.0} {6.5 1.0} {9.0 1.0} \
        {1.0 400.0} {2.5 400.0} {4.0 400.0} {6.5 400.0} {9.0 400.0} \
        {1.0 50.5} {1.0 100.0} {1.0 250.0} {9.0 50.5} {9.0 100.0} {9.0 250.0}]

    puts "heldout: written tables"

    # Rows of input transition 1, 2 and 4 over loads 10, 20 and 40
    set table {index_1 {1.0 2.0 4.0} index_2 {10.0 20.0 40.0} values {{1 3 8} {2 7 11} {5 9 20}}}

    test table_value_off_the_grid_in_both_axes {half way into the first cell} -body {
        ::pulsemargin::heldout::table_value $table 1.5 15.0
    } -result 3.25

    test table_value_in_the_last_interval {both axes in their last interval} -body {
        ::pulsemargin::heldout::table_value $table 3.0 30.0
    } -result 11.75

    test table_value_between_rows_at_a_middle_load {first slew interval, last load interval} -body {
        ::pulsemargin::heldout::table_value $table 1.5 30.0
    } -result 7.25

    test table_value_at_the_last_entry {the corner itself} -body {
        ::pulsemargin::heldout::table_value $table 4.0 40.0
    } -result 20.0

    test table_value_beyond_the_grid_extends_the_last_interval {slew 5 and load 50} -body {
        ::pulsemargin::heldout::table_value $table 5.0 50.0
    } -result 31.75

    test table_with_a_short_row_fails {two values against three loads} -body {
        ::pulsemargin::heldout::table_value [dict replace $table values {{1 3} {2 7 11} {5 9 20}}] 1.5 15.0
    } -returnCodes error -result {table row of 2 values against 3 loads}

    test table_with_a_missing_row_fails {two rows against three input transitions} -body {
        ::pulsemargin::heldout::table_value [dict replace $table values {{1 3 8} {2 7 11}}] 1.5 15.0
    } -returnCodes error -result {table of 3 input transitions has 2 rows}

    test table_whose_index_does_not_rise_fails {index_1 1 2 2} -body {
        ::pulsemargin::heldout::table_value [dict replace $table index_1 {1.0 2.0 2.0}] 3.0 15.0
    } -returnCodes error -result {index is not increasing: 1.0 2.0 2.0}

    proc written_record {delay transition} {
        return [dict create flavour hd cell inv_4 name sky130_fd_sc_hd__inv_4 label "sky130_fd_sc_hd__inv_4 A->Y fall" \
            arc 0 edge fall corner tt_025C_1v80 slew 1.5 load 15.0 \
            delay $delay predicted_delay $delay delay_ratio 0.0 \
            transition $transition predicted_transition $transition transition_ratio 0.0]
    }

    # Tables of hd inv_4 A->Y fall, the transition twice the delay
    set tables [dict create {hd inv_4 tt_025C_1v80} [dict create {0 fall} [dict create \
        cell_fall $table fall_transition [dict replace $table values {{2 6 16} {4 14 22} {10 18 40}}]]]]

    test written_values_are_read_from_the_tables {3.25 and 6.5 against 3.0 and 6.5} -body {
        set record [lindex [::pulsemargin::heldout::add_written [list [written_record 3.0 6.5]] $tables] 0]
        list [dict get $record written_delay] [dict get $record written_transition] \
            [format %.3f [dict get $record written_delay_ratio]] [dict get $record written_transition_ratio]
    } -result {3.25 6.5 1.667 0.0}

    test record_of_a_cell_not_written_gains_nothing {another corner} -body {
        set record [dict replace [written_record 3.0 6.5] corner tt_n40C_0v80]
        dict exists [lindex [::pulsemargin::heldout::add_written [list $record] $tables] 0] written_delay
    } -result 0

    test written_cell_without_the_arc_fails {arc 1 is not in the tables} -body {
        ::pulsemargin::heldout::add_written [list [dict replace [written_record 3.0 6.5] arc 1]] $tables
    } -returnCodes error -result {no written tables of sky130_fd_sc_hd__inv_4 A->Y fall at tt_025C_1v80}

    test written_miss_is_the_worst_in_one_order {model 0.5, written 1.2} -body {
        set record [dict replace [written_record 3.0 6.5] delay_ratio 0.5 \
            written_delay 3.2 written_delay_ratio 0.1 written_transition 7.0 written_transition_ratio -1.2]
        list [::pulsemargin::heldout::record_worst $record] [lindex [::pulsemargin::heldout::worst_figure $record] 0]
    } -result {1.2 {written transition}}

    test model_miss_is_the_worst_in_the_other_order {model -1.2, written 0.5} -body {
        set record [dict replace [written_record 3.0 6.5] delay_ratio -1.2 \
            written_delay 3.2 written_delay_ratio 0.5 written_transition 7.0 written_transition_ratio 0.1]
        list [::pulsemargin::heldout::record_worst $record] [::pulsemargin::heldout::worst_figure $record]
    } -result {1.2 {delay 3.0 3.0}}

    test written_miss_is_described_as_written {1.2 of the bound} -body {
        set record [dict replace [written_record 3.0e-12 6.5e-12] \
            written_delay 3.0e-12 written_delay_ratio 0.0 written_transition 7.7e-12 written_transition_ratio 0.6]
        set record [dict get [::pulsemargin::heldout::worst [list $record] name] sky130_fd_sc_hd__inv_4]
        ::pulsemargin::heldout::describe $record
    } -result {sky130_fd_sc_hd__inv_4 A->Y fall written transition 7.7 ps against ngspice 6.5 ps (+18.5%, 0.60 of the bound) at slew 1.5e+12 ps load 1.5e+16 fF}

    test model_only_leaves_out_points_between_entries_and_written_values {} -body {
        set records [list [dict replace [written_record 3.0 6.5] between 1] \
            [dict replace [written_record 3.0 6.5] written_delay 3.2 written_delay_ratio 1.5 \
                written_transition 6.5 written_transition_ratio 0.0]]
        set kept [::pulsemargin::heldout::model_only $records]
        list [llength $kept] [::pulsemargin::heldout::record_worst [lindex $kept 0]]
    } -result {1 0.0}

    test written_miss_fails_the_cell {only the written ratio misses} -body {
        set record [dict replace [written_record 3.0 6.5] written_delay 3.2 written_delay_ratio 1.01 \
            written_transition 6.5 written_transition_ratio 0.0]
        dict keys [::pulsemargin::heldout::missed_cells [list $record]]
    } -result {{hd sky130_fd_sc_hd__inv_4 tt_025C_1v80}}
}

cleanupTests
namespace delete heldout_test
