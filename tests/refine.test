# Grid refinement tests

package require tcltest
namespace import tcltest::*
package require pulsemargin

namespace eval refine_test {
    namespace import ::tcltest::*

    proc edge {name} {
        return [dict create name $name input A output Y edge fall when {}]
    }

    # Bilinear table whose corners all differ, exact under interpolation
    proc bilinear {edge slew load} {
        set delay [expr {10e-12 + 0.3 * $slew + 2e3 * $load + 1e13 * $slew * $load}]
        return [list $delay [expr {2.0 * $delay}]]
    }

    # Delay square in the slew, transition linear
    proc square {edge slew load} {
        set delay [expr {100e-12 * ($slew / 1e-10) ** 2 + 1e3 * $load}]
        return [list $delay [expr {50e-12 + 1e3 * $load}]]
    }

    # Zero on every line of the grid {1 3} by {1 3}, largest at its centre
    proc bump {edge slew load} {
        set pi 3.14159265358979
        set delay [expr {100e-12 * (1.0 + 0.5 * sin($pi * ($slew - 1.0) / 2.0) * sin($pi * ($load - 1.0) / 2.0))}]
        return [list $delay 100e-12]
    }

    # Zero on every line of {1 3 5} by {1 3 5}, a height of its own per table cell
    proc cell_bump {heights edge slew load} {
        set pi 3.14159265358979
        set i [expr {min(1, int(($slew - 1.0) / 2.0))}]
        set j [expr {min(1, int(($load - 1.0) / 2.0))}]
        set height [lindex $heights $i $j]
        set shape [expr {abs(sin($pi * ($slew - 1.0) / 2.0) * sin($pi * ($load - 1.0) / 2.0))}]
        return [list [expr {100e-12 * (1.0 + $height * $shape)}] 100e-12]
    }

    # No value at one grid point
    proc hole {edge slew load} {
        if {$slew == 2.0 && $load == 2.0} {
            return {}
        }
        return [list 100e-12 100e-12]
    }

    # Square in the slew with a scale per edge name
    proc scaled {edge slew load} {
        set scale [dict get {a 1.0 b 3.0} [dict get $edge name]]
        return [list [expr {$scale * 100e-12 * $slew ** 2}] 100e-12]
    }

    proc figures {values} {
        lmap value $values {format %.4g $value}
    }

    puts "refine: budget"

    test ratio_just_past_one_percent {99.0 ps where the grid gives 100 ps} -body {
        list [expr {[::pulsemargin::run::interpolation_ratio 100e-12 99.0e-12] > 1.0}] \
            [expr {[::pulsemargin::run::interpolation_ratio 100e-12 99.02e-12] <= 1.0}]
    } -result {1 1}

    test ratio_just_past_four_tenths_of_a_picosecond {10.41 ps where the grid gives 10 ps} -body {
        list [expr {[::pulsemargin::run::interpolation_ratio 10e-12 10.41e-12] > 1.0}] \
            [expr {[::pulsemargin::run::interpolation_ratio 10e-12 10.39e-12] <= 1.0}]
    } -result {1 1}

    test ratio_near_a_zero_crossing_uses_the_absolute_part {-0.3 ps where the grid gives 0 ps} -body {
        expr {[::pulsemargin::run::interpolation_ratio 0.0 -0.3e-12] <= 1.0}
    } -result 1

    test ratio_of_a_missing_value_is_infinite {no model value} -body {
        list [::pulsemargin::run::interpolation_ratio 1e-10 {}] [::pulsemargin::run::interpolation_ratio {} 1e-10]
    } -result {Inf Inf}

    test ratio_with_half_the_budget_left {99.49 and 99.51 ps where the grid gives 100 ps} -body {
        list [expr {[::pulsemargin::run::interpolation_ratio 100e-12 99.49e-12 0.5] > 1.0}] \
            [expr {[::pulsemargin::run::interpolation_ratio 100e-12 99.51e-12 0.5] <= 1.0}]
    } -result {1 1}

    test ratio_with_no_budget_left_is_infinite {a share of 0} -body {
        ::pulsemargin::run::interpolation_ratio 100e-12 100e-12 0.0
    } -result Inf

    puts "refine: the model's room"

    test whole_budget_up_to_six_tenths {0.6 and 0.61 of the bound} -body {
        list [::pulsemargin::run::room_share 0.6] [figures [::pulsemargin::run::room_share 0.61]]
    } -result {1.0 0.975}

    test half_the_room_above_six_tenths {0.85 of the bound leaves 0.075, half a fifth of 0.375} -body {
        figures [::pulsemargin::run::room_share 0.85]
    } -result 0.375

    test no_room_at_or_past_the_bound {1.0, 1.2 and an infinite error} -body {
        list [::pulsemargin::run::room_share 1.0] [::pulsemargin::run::room_share 1.2] [::pulsemargin::run::room_share Inf]
    } -result {0.0 0.0 0.0}

    test garbled_error_fails {not a number} -body {
        ::pulsemargin::run::room_share 0.8x
    } -returnCodes error -result {model error 0.8x is not a number}

    test centre_axis_holds_the_ends_and_midpoints {three entries} -body {
        figures [::pulsemargin::run::centre_axis {1.0 3.0 7.0}]
    } -result {1 2 5 7}

    # Gate record of one point, with its delay and transition ratios
    proc gate {slew load delay {transition 0.0}} {
        return [dict create slew $slew load $load delay_ratio $delay transition_ratio $transition]
    }

    # Gate records of the grid {1 3 5} by {1 3 5}, each a ratio of its own
    proc gate_grid {} {
        set records {}
        foreach point [::pulsemargin::heldout::points {1.0 3.0 5.0} {1.0 3.0 5.0}] {
            lassign $point s c
            lappend records [gate $s $c [expr {0.01 * $s + 0.001 * $c}] [expr {-0.02 * $c}]]
        }
        return $records
    }

    test worst_of_each_cell_of_the_gate_points {cells of {1 2 4 5} by {1 2 4 5}} -body {
        set worst [::pulsemargin::run::model_worst [gate_grid] {1.0 3.0 5.0} {1.0 3.0 5.0}]
        list [lmap row [dict get $worst delay] {figures $row}] [lmap row [dict get $worst transition] {figures $row}]
    } -result {{{0.022 0.024 0.025} {0.042 0.044 0.045} {0.052 0.054 0.055}} {{0.04 0.08 0.1} {0.04 0.08 0.1} {0.04 0.08 0.1}}}

    test worst_of_a_cell_in_one_order {0.3 then -0.7 inside the first cell} -body {
        set records [concat [gate_grid] [list [gate 1.5 1.5 0.3] [gate 1.6 1.6 -0.7]]]
        lindex [dict get [::pulsemargin::run::model_worst $records {1.0 3.0 5.0} {1.0 3.0 5.0}] delay] 0 0
    } -result 0.7

    test worst_of_a_cell_in_the_other_order {-0.7 then 0.3} -body {
        set records [concat [gate_grid] [list [gate 1.6 1.6 -0.7] [gate 1.5 1.5 0.3]]]
        lindex [dict get [::pulsemargin::run::model_worst $records {1.0 3.0 5.0} {1.0 3.0 5.0}] delay] 0 0
    } -result 0.7

    test point_on_a_shared_line_counts_for_both_cells {0.9 at slew 2, load 3} -body {
        set records [concat [gate_grid] [list [gate 2.0 3.0 0.9]]]
        set rows [dict get [::pulsemargin::run::model_worst $records {1.0 3.0 5.0} {1.0 3.0 5.0}] delay]
        list [lindex $rows 0 1] [lindex $rows 1 1] [figures [lindex $rows 2 1]]
    } -result {0.9 0.9 0.054}

    test infinite_error_is_kept {a point the model could not predict} -body {
        set records [concat [gate_grid] [list [gate 4.5 4.5 Inf]]]
        lindex [dict get [::pulsemargin::run::model_worst $records {1.0 3.0 5.0} {1.0 3.0 5.0}] delay] 2 2
    } -result Inf

    test cell_without_a_gate_point_fails {every point above slew 3 left out} -body {
        set records [lmap record [gate_grid] {
            if {[dict get $record slew] > 3.0} continue
            set record
        }]
        ::pulsemargin::run::model_worst $records {1.0 3.0 5.0} {1.0 3.0 5.0}
    } -returnCodes error -result {no gate point of delay in the cell at slew 4.0 load 1.0}

    test garbled_gate_ratio_fails {a ratio that is not a number} -body {
        ::pulsemargin::run::model_worst [concat [gate_grid] [list [gate 1.5 1.5 0.3x]]] {1.0 3.0 5.0} {1.0 3.0 5.0}
    } -returnCodes error -result {gate record at slew 1.5 load 1.5: delay ratio 0.3x}

    # Rooms of one edge whose cells all differ
    proc errors {} {
        return [dict create {0 fall} [dict create slews {1.0 2.0 4.0 5.0} loads {1.0 2.0 4.0 5.0} \
            delay {{0.1 0.7 0.65} {0.8 0.9 0.95} {0.62 0.85 1.0}} \
            transition {{0.0 0.0 0.0} {0.0 0.0 0.0} {0.0 0.0 0.8}}]]
    }

    test share_off_the_grid_in_both_axes {slew 3, load 1.5, then slew 1.5, load 3} -body {
        set edge [dict create arc 0 edge fall]
        figures [list [::pulsemargin::run::model_share [errors] $edge delay 3.0 1.5] \
            [::pulsemargin::run::model_share [errors] $edge delay 1.5 3.0]]
    } -result {0.5 0.75}

    test share_in_the_last_interval {slew and load 4.5} -body {
        set edge [dict create arc 0 edge fall]
        figures [list [::pulsemargin::run::model_share [errors] $edge delay 4.5 4.5] \
            [::pulsemargin::run::model_share [errors] $edge transition 4.5 4.5]]
    } -result {0 0.5}

    test share_of_an_edge_without_gate_errors_fails {the rise edge} -body {
        ::pulsemargin::run::model_share [errors] [dict create arc 0 edge rise name x input A output Y when {}] delay 3.0 3.0
    } -returnCodes error -result {x A->Y rise: no gate errors to size its interpolation budget}

    puts "refine: inserted points"

    test worst_interval_first_in_one_order {room for one, the second interval misses more} -body {
        figures [::pulsemargin::run::insert_points {1 2 4 8} {1.5 3.0 0.5} 1]
    } -result {1 2 3 4 8}

    test worst_interval_first_in_the_other_order {room for one, the first interval misses more} -body {
        figures [::pulsemargin::run::insert_points {1 2 4 8} {3.0 1.5 0.5} 1]
    } -result {1 1.5 2 4 8}

    test interval_just_inside_the_budget_gets_no_point {1.0 is within} -body {
        figures [::pulsemargin::run::insert_points {1 2 4} {1.0 1.0001} 5]
    } -result {1 2 3 4}

    # Gate records of hd inv_4 at one corner on a grid of 3 by 3
    proc inv_records {edges} {
        set loads {0.5e-15 1.61275e-15 5.20193e-15 16.7788e-15 54.1202e-15 174.565e-15 563.059e-15}
        set records {}
        foreach edge $edges {
            foreach point [::pulsemargin::heldout::points {1e-10 2e-10 4e-10} $loads] {
                lassign $point s c
                lappend records [dict create flavour hd cell inv_4 corner tt_025C_1v80 arc 0 edge $edge \
                    slew $s load $c delay_ratio 0.7 transition_ratio -0.9]
            }
        }
        return $records
    }

    test errors_of_a_cell_to_write {both edges of hd inv_4} -body {
        set errors [::pulsemargin::run::cell_errors [inv_records {rise fall}] {{hd inv_4 tt_025C_1v80}} \
            {hd {tt_025C_1v80 {1e-10 2e-10 4e-10}}}]
        set fall [dict get $errors {hd inv_4 tt_025C_1v80} {0 fall}]
        list [lsort [dict keys [dict get $errors {hd inv_4 tt_025C_1v80}]]] [llength [dict get $fall slews]] \
            [llength [dict get $fall loads]] [lindex [dict get $fall transition] 2 6]
    } -result {{{0 fall} {0 rise}} 4 8 0.9}

    test cell_without_gate_records_of_an_edge_fails {the fall edge left out} -body {
        ::pulsemargin::run::cell_errors [inv_records rise] {{hd inv_4 tt_025C_1v80}} \
            {hd {tt_025C_1v80 {1e-10 2e-10 4e-10}}}
    } -returnCodes error -result {sky130_fd_sc_hd__inv_4 A->Y fall at tt_025C_1v80: no gate records}

    puts "refine: grids"

    test bilinear_table_needs_no_point {corners all differ, interpolation exact} -body {
        lassign [::pulsemargin::run::refine [list [edge a]] [namespace current]::bilinear \
            {1e-11 1e-10 1e-9} {1e-15 1e-14 1e-13}] slews loads worst
        list [figures $slews] [figures $loads] [expr {[lindex $worst 0] < 1e-6}]
    } -result {{1e-11 1e-10 1e-09} {1e-15 1e-14 1e-13} 1}

    test curved_axis_is_refined_until_the_budget_holds {square in the slew} -body {
        lassign [::pulsemargin::run::refine [list [edge a]] [namespace current]::square \
            {0 1e-10 2e-10} {1e-15 1e-13}] slews loads worst
        list [expr {[llength $slews] > 3}] [figures $loads] [expr {[lindex $worst 0] <= 1.0}]
    } -result {1 {1e-15 1e-13} 1}

    test centre_miss_refines_both_axes {a bump that vanishes on every grid line} -setup {
        set saved $::pulsemargin::run::insert_limit
        set ::pulsemargin::run::insert_limit 1
    } -body {
        lassign [::pulsemargin::run::refine [list [edge a]] [namespace current]::bump {1.0 3.0} {1.0 3.0}] \
            slews loads worst
        list [figures $slews] [figures $loads]
    } -cleanup {
        set ::pulsemargin::run::insert_limit $saved
    } -result {{1 2 3} {1 2 3}}

    # A quarter of the budget where the model leaves little room
    proc quarter {edge figure slew load} {
        return 0.25
    }

    test less_room_takes_more_points {square in the slew, a quarter of the budget} -body {
        lassign [::pulsemargin::run::refine [list [edge a]] [namespace current]::square \
            {0 1e-10 2e-10} {1e-15 1e-13}] whole
        lassign [::pulsemargin::run::refine [list [edge a]] [namespace current]::square \
            {0 1e-10 2e-10} {1e-15 1e-13} [namespace current]::quarter] slews loads worst
        list [expr {[llength $slews] > [llength $whole]}] [expr {[lindex $worst 0] <= 1.0}] [lindex $worst 5]
    } -result {1 1 0.25}

    test table_at_the_limit_is_a_miss_with_its_figure {two inserted points cannot hold a square} -setup {
        set saved $::pulsemargin::run::insert_limit
        set ::pulsemargin::run::insert_limit 2
    } -body {
        lassign [::pulsemargin::run::refine [list [edge a]] [namespace current]::square \
            {0 1e-10 1e-9} {1e-15 1e-13}] slews loads worst
        lassign $worst ratio label slew load figure
        list [llength $slews] [expr {$ratio > 1.0}] $label $figure
    } -cleanup {
        set ::pulsemargin::run::insert_limit $saved
    } -result {5 1 {a A->Y fall} delay}

    test limit_counts_inserted_points_only {25 given points and one more} -setup {
        set saved $::pulsemargin::run::insert_limit
        set ::pulsemargin::run::insert_limit 1
    } -body {
        set slews {}
        for {set i 0} {$i < 25} {incr i} {
            lappend slews [expr {1.0 + $i}]
        }
        lassign [::pulsemargin::run::refine [list [edge a]] [namespace current]::bump $slews {1.0 3.0}] \
            slews loads worst
        list [llength $slews] [llength $loads]
    } -cleanup {
        set ::pulsemargin::run::insert_limit $saved
    } -result {26 3}

    test missing_prediction_stops_as_a_miss {no value at slew 2 load 2} -body {
        lassign [::pulsemargin::run::refine [list [edge a]] [namespace current]::hole {1.0 2.0 3.0} {1.0 2.0 3.0}] \
            slews loads worst
        list [figures $slews] [lindex $worst 0] [lindex $worst 1]
    } -result {{1 2 3} Inf {a A->Y fall}}

    test worst_edge_in_one_order {a then b, b curves three times as much} -body {
        lassign [::pulsemargin::run::grid_misses [list [edge a] [edge b]] [namespace current]::scaled \
            {0 1 2} {1 2}] slew_miss load_miss worst
        lindex $worst 1
    } -result {b A->Y fall}

    test worst_edge_in_the_other_order {b then a} -body {
        lassign [::pulsemargin::run::grid_misses [list [edge b] [edge a]] [namespace current]::scaled \
            {0 1 2} {1 2}] slew_miss load_miss worst
        lindex $worst 1
    } -result {b A->Y fall}

    test unexplained_centres_keep_the_largest {heights 0.02 and 0.75 in the first row, 0.3 in the second} -body {
        lassign [::pulsemargin::run::grid_misses [list [edge a]] \
            [list [namespace current]::cell_bump {{0.02 0.75} {0.0 0.3}}] {1.0 3.0 5.0} {1.0 3.0 5.0}] \
            slew_miss load_miss worst
        list [figures $slew_miss] [figures $load_miss] [format %.4g [lindex $worst 0]]
    } -result {{42.86 23.08} {1.961 42.86} 42.86}

    test unexplained_centres_keep_the_largest_mirrored {the same rows swapped} -body {
        lassign [::pulsemargin::run::grid_misses [list [edge a]] \
            [list [namespace current]::cell_bump {{0.0 0.3} {0.02 0.75}}] {1.0 3.0 5.0} {1.0 3.0 5.0}] \
            slew_miss load_miss worst
        list [figures $slew_miss] [figures $load_miss] [format %.4g [lindex $worst 0]]
    } -result {{23.08 42.86} {1.961 42.86} 42.86}

    puts "refine: gate points between written entries"

    # Cubic in the slew below 80 ps, most curved at the slow end of the first interval
    proc cubic {edge slew load} {
        return [list [expr {10e-12 * ($slew / 1e-10) ** 3}] 50e-12]
    }

    # The same mirrored, most curved at the fast end
    proc mirrored {edge slew load} {
        return [list [expr {10e-12 * ((1e-10 - $slew) / 1e-10) ** 3}] 50e-12]
    }

    test unrefined_grid_adds_no_points {every edge midpoint and centre is the gate's own} -body {
        ::pulsemargin::run::written_points [edge a] [namespace current]::cubic \
            {0 1e-10 2e-10} {1e-15 1e-13} {0 1e-10 2e-10} {1e-15 1e-13}
    } -result {{} {}}

    test written_points_take_the_worst_centre_in_one_order {cubic, the slower half of the first interval} -body {
        lassign [::pulsemargin::run::written_points [edge a] [namespace current]::cubic \
            {0 5e-11 1e-10 2e-10} {1e-15 1e-13} {0 1e-10 2e-10} {1e-15 1e-13}] points values
        list [lmap point $points {figures $point}] [expr {[lindex $values 0] eq [cubic a 2.5e-11 1e-15]}]
    } -result {{{2.5e-11 1e-15} {7.5e-11 1e-15} {2.5e-11 1e-13} {7.5e-11 1e-13} {7.5e-11 5.05e-14}} 1}

    test written_points_take_the_worst_centre_in_the_other_order {mirrored, the faster half} -body {
        lassign [::pulsemargin::run::written_points [edge a] [namespace current]::mirrored \
            {0 5e-11 1e-10 2e-10} {1e-15 1e-13} {0 1e-10 2e-10} {1e-15 1e-13}] points values
        lmap point $points {figures $point}
    } -result {{2.5e-11 1e-15} {7.5e-11 1e-15} {2.5e-11 1e-13} {7.5e-11 1e-13} {2.5e-11 5.05e-14}}

    # A tenth of the budget below 50 ps
    proc fast_tenth {edge figure slew load} {
        return [expr {$slew < 5e-11 ? 0.1 : 1.0}]
    }

    test written_points_take_the_centre_with_the_least_room {cubic, the faster half has a tenth} -body {
        lassign [::pulsemargin::run::written_points [edge a] [namespace current]::cubic \
            {0 5e-11 1e-10 2e-10} {1e-15 1e-13} {0 1e-10 2e-10} {1e-15 1e-13} [namespace current]::fast_tenth] points
        figures [lindex $points end]
    } -result {2.5e-11 5.05e-14}

    puts "refine: worker shares"

    test shares_cover_every_item_once {seven items over three workers} -body {
        set items {a b c d e f g}
        set shares [lmap part {0 1 2} {::pulsemargin::run::share $items $part 3}]
        list $shares [lsort [concat {*}$shares]]
    } -result {{{a d g} {b e} {c f}} {a b c d e f g}}

    test more_workers_than_items_leaves_some_idle {two items over four workers} -body {
        lmap part {0 1 2 3} {::pulsemargin::run::share {a b} $part 4}
    } -result {a b {} {}}

    puts "refine: results kept by code and inputs"

    set saved_build [expr {[info exists ::env(PULSE_MARGIN_BUILD)] ? $::env(PULSE_MARGIN_BUILD) : ""}]
    set ::env(PULSE_MARGIN_BUILD) [file join [::pulsemargin::root] build test-refine.[pid]]
    variable evaluations 0

    test same_inputs_are_not_fitted_again {the script runs once} -body {
        set first [::pulsemargin::run::remembered gate a {1 2} {incr evaluations; list fitted}]
        set second [::pulsemargin::run::remembered gate a {1 2} {incr evaluations; list fitted}]
        list $first $second $evaluations
    } -output {gate: a taken from an earlier run with the same code and inputs
} -result {fitted fitted 1}

    test changed_inputs_are_fitted_again {one input differs} -body {
        set evaluations 0
        ::pulsemargin::run::remembered gate a {1 3} {incr evaluations}
        set evaluations
    } -result 1

    test changed_code_is_fitted_again {the package source differs} -setup {
        set saved_source $::pulsemargin::run::source_text
        append ::pulsemargin::run::source_text "\n# changed"
    } -body {
        set evaluations 0
        ::pulsemargin::run::remembered gate a {1 2} {incr evaluations}
        set evaluations
    } -cleanup {
        set ::pulsemargin::run::source_text $saved_source
    } -result 1

    test failed_script_leaves_nothing {an error is not kept} -body {
        catch {::pulsemargin::run::remembered gate a {9} {error "no fit"}} message
        set evaluations 0
        ::pulsemargin::run::remembered gate a {9} {incr evaluations}
        list $message $evaluations
    } -result {{no fit} 1}

    # Memo file of the last call with these inputs
    proc memo_path {kind inputs} {
        set key [::pulsemargin::ngspice::sha256_hex [join [list $kind $::pulsemargin::run::source_text {*}$inputs] \n]]
        return [::pulsemargin::build_dir memo $kind $key.dict]
    }

    test edited_memo_entry_is_computed_again {8.925604e-12 changed to 8.925604e-10} -body {
        set evaluations 0
        ::pulsemargin::run::remembered tables a {edited} {incr evaluations; list 8.925604e-12}
        set path [memo_path tables {edited}]
        ::pulsemargin::write_file $path [string map {e-12 e-10} [::pulsemargin::read_file $path]]
        set again [::pulsemargin::run::remembered tables a {edited} {incr evaluations; list 8.925604e-12}]
        list $again $evaluations [::pulsemargin::intact $path]
    } -output {*does not match its checksum, so it is computed again*} -match glob -result {8.925604e-12 2 1}

    test memo_entry_without_checksum_is_computed_again {the .sha256 file removed} -body {
        set evaluations 0
        ::pulsemargin::run::remembered tables a {bare} {incr evaluations; list 1}
        file delete [memo_path tables {bare}].sha256
        ::pulsemargin::run::remembered tables a {bare} {incr evaluations; list 1}
        set evaluations
    } -output {*does not match its checksum*} -match glob -result 2

    test checked_dict_that_was_edited_fails {one value of a cards file changed} -body {
        set path [::pulsemargin::build_dir checked cards.dict]
        ::pulsemargin::write_dict $path {nfet_01v8 {25 {vt 0.42}}}
        ::pulsemargin::write_checksum $path
        set first [::pulsemargin::read_checked_dict $path]
        after 1100
        ::pulsemargin::write_dict $path {nfet_01v8 {25 {vt 0.52}}}
        list [string trim $first] [catch {::pulsemargin::read_checked_dict $path} message] $message
    } -match glob -result {{nfet_01v8 {25 {vt 0.42}}} 1 {*cards.dict does not match its checksum in cards.dict.sha256, so it was changed after it was written}}

    test checked_dict_without_checksum_fails {} -body {
        set path [::pulsemargin::build_dir checked bare.dict]
        ::pulsemargin::write_dict $path {a 1}
        catch {::pulsemargin::read_checked_dict $path} message
        set message
    } -match glob -result {*bare.dict does not match its checksum in bare.dict.sha256*}

    test checked_dict_that_is_missing_fails {} -body {
        catch {::pulsemargin::read_checked_dict [::pulsemargin::build_dir checked nokit.dict]} message
        set message
    } -match glob -result {cannot read *nokit.dict}

    file delete -force $::env(PULSE_MARGIN_BUILD)
    if {$saved_build eq ""} {
        unset ::env(PULSE_MARGIN_BUILD)
    } else {
        set ::env(PULSE_MARGIN_BUILD) $saved_build
    }

    puts "refine: input transition index"

    test index_extends_past_the_largest_transition {1.5 ns kit range, 10 ns needed} -body {
        figures [::pulsemargin::run::extend_slews {0.5e-9 1.5e-9} 10e-9 2.3]
    } -result {5e-10 1.5e-09 3.45e-09 7.935e-09 1.825e-08}

    test index_covering_the_transition_gains_nothing {largest equal to the kit's last value} -body {
        figures [::pulsemargin::run::extend_slews {0.5e-9 1.5e-9} 1.5e-9 2.3]
    } -result {5e-10 1.5e-09}

    puts "refine: extraction temperatures"

    test plan_with_a_sixty_degree_corner_extracts_at_sixty {tt_060C_1v00 written, training at -40 and 125 C} -body {
        set plan [dict create extraction {corners tt} training {supplies {0.6 1.8} temperatures {125 -40}} \
            heldout {corners tt_085C_0v70} liberty {corners {tt_060C_1v00 tt_n40C_0v80}}]
        ::pulsemargin::run::extraction_temperatures $plan
    } -result {-40 60 85 125}

    test extra_plan_temperatures_are_kept {0 C asked for by the plan} -body {
        set plan [dict create extraction {corners tt temperatures {0 125}} training {supplies 1.8 temperatures 125} \
            heldout {corners {}} liberty {corners tt_125C_1v80}]
        ::pulsemargin::run::extraction_temperatures $plan
    } -result {0 125}

    # Window time scale of 1 ps per fF, in place of the measured current
    proc with_unit_tau {script} {
        rename ::pulsemargin::fit::window_tau ::pulsemargin::fit::saved_window_tau
        proc ::pulsemargin::fit::window_tau {edge corner load} {
            return [expr {$load * 1e3}]
        }
        set code [catch {uplevel 1 $script} result]
        rename ::pulsemargin::fit::window_tau {}
        rename ::pulsemargin::fit::saved_window_tau ::pulsemargin::fit::window_tau
        return -code $code $result
    }

    # Samples {slew load delay transition} at loads of 1, 10 and 100 fF
    proc load_samples {ratios} {
        set samples {}
        foreach load {1e-15 10e-15 100e-15} ratio $ratios {
            set tau [expr {$load * 1e3}]
            lappend samples [list 1e-9 $load 0.0 [expr {10.0 * $tau}]] \
                [list 1e-11 $load 0.0 [expr {$ratio * $tau}]]
        }
        return $samples
    }

    test transition_ratio_rises_with_load {0.1, 0.2 and 0.3 at the fastest input} -body {
        set plan [dict create training {supplies 1.8 temperatures 25}]
        with_unit_tau {::pulsemargin::run::transition_ratio [edge a] [list [load_samples {0.1 0.2 0.3}]] $plan \
            [::pulsemargin::arcs::corner tt_025C_1v80]}
    } -result 0.3

    test transition_ratio_falls_with_load {0.3, 0.2 and 0.1 at the fastest input} -body {
        set plan [dict create training {supplies 1.8 temperatures 25}]
        with_unit_tau {::pulsemargin::run::transition_ratio [edge a] [list [load_samples {0.3 0.2 0.1}]] $plan \
            [::pulsemargin::arcs::corner tt_025C_1v80]}
    } -result 0.3

    test transition_ratio_takes_the_largest_corner {0.2 at 0.6 V, 0.4 at 1.8 V, both next to 1.0 V} -body {
        set plan [dict create training {supplies {0.6 1.8} temperatures 25}]
        with_unit_tau {::pulsemargin::run::transition_ratio [edge a] \
            [list [load_samples {0.2 0.1 0.1}] [load_samples {0.1 0.4 0.1}]] $plan \
            [::pulsemargin::arcs::corner tt_025C_1v00]}
    } -result 0.4

    test transition_ratio_takes_the_interval_of_the_corner {0.9 at 0.6 V, 0.5 at 1.1 V, 0.3 at 1.8 V} -body {
        set plan [dict create training {supplies {0.6 1.1 1.8} temperatures {-40 125}}]
        set samples {}
        foreach ratio {0.9 0.9 0.5 0.5 0.3 0.3} {
            lappend samples [load_samples [list $ratio 0.1 0.1]]
        }
        with_unit_tau {
            lmap name {tt_025C_1v80 tt_025C_0v75 tt_025C_1v10 tt_n40C_1v35 tt_125C_0v50 tt_150C_2v00} {
                ::pulsemargin::run::transition_ratio [edge a] $samples $plan [::pulsemargin::arcs::corner $name]
            }
        }
    } -result {0.3 0.9 0.9 0.5 0.9 0.3}

    test transition_ratio_without_samples_fails {a training corner with no samples} -body {
        set plan [dict create training {supplies 1.8 temperatures 25}]
        ::pulsemargin::run::transition_ratio [edge a] {{}} $plan [::pulsemargin::arcs::corner tt_025C_1v80]
    } -returnCodes error -result {a A->Y fall tt_025C_1v80: no training samples}

    puts "refine: plan checks"

    test heldout_corner_that_is_trained_on_is_refused {tt_050C_0v90 in both} -body {
        set plan [dict create name trial training {supplies {0.6 0.9} temperatures {-40 50}} \
            heldout {corners {tt_n40C_0v80 tt_050C_0v90}}]
        ::pulsemargin::run::check_heldout $plan
    } -returnCodes error -result {plan trial holds out tt_050C_0v90, which is also one of its training corners}

    test heldout_corner_between_training_corners_is_taken {tt_050C_0v80} -body {
        set plan [dict create name trial training {supplies {0.6 0.9} temperatures {-40 50}} \
            heldout {corners {tt_050C_0v80 tt_n40C_0v75}}]
        ::pulsemargin::run::check_heldout $plan
    } -result {}

    test garbled_heldout_corner_fails {tt_50C} -body {
        set plan [dict create name trial training {supplies 0.9 temperatures 50} heldout {corners tt_50C}]
        ::pulsemargin::run::check_heldout $plan
    } -returnCodes error -match glob -result {corner tt_50C is not of the form*}

    test ci_plan_passes_its_checks {plans/ci.tcl} -body {
        dict get [::pulsemargin::run::load_plan ci] name
    } -result ci

    puts "refine: libraries left by an earlier plan"

    test libraries_outside_the_plan_are_removed {nand3_1, an hdll folder and a corner dropped} -setup {
        set saved_build [expr {[info exists ::env(PULSE_MARGIN_BUILD)] ? $::env(PULSE_MARGIN_BUILD) : ""}]
        set ::env(PULSE_MARGIN_BUILD) [file join [::pulsemargin::root] build test-prune.[pid]]
        foreach path {
            hd/tt_025C_1v80/sky130_fd_sc_hd__inv_4.lib hd/tt_025C_1v80/sky130_fd_sc_hd__nand3_1.lib
            hd/tt_100C_1v80/sky130_fd_sc_hd__inv_4.lib hdll/tt_025C_1v80/sky130_fd_sc_hdll__inv_4.lib
        } {
            set full [::pulsemargin::plan_dir lib $path]
            file mkdir [file dirname $full]
            ::pulsemargin::write_file $full "library (x) {}"
        }
    } -body {
        set plan [dict create flavours hd cells {hd inv_4} liberty {corners {tt_025C_1v80 tt_n40C_0v80}}]
        ::pulsemargin::run::prune_libraries $plan
        set base [::pulsemargin::plan_dir lib]
        lsort [lmap path [glob -nocomplain -directory $base */* */*/*] {
            string range $path [string length $base/] end
        }]
    } -cleanup {
        file delete -force $::env(PULSE_MARGIN_BUILD)
        if {$saved_build eq ""} {
            unset ::env(PULSE_MARGIN_BUILD)
        } else {
            set ::env(PULSE_MARGIN_BUILD) $saved_build
        }
    } -output {liberty: removed */hd/tt_025C_1v80/sky130_fd_sc_hd__nand3_1.lib, the plan does not hold that cell
liberty: removed */hd/tt_100C_1v80, the plan writes no tt_100C_1v80
liberty: removed */hdll, the plan has no hdll cells
} -match glob -result {hd/tt_025C_1v80 hd/tt_025C_1v80/sky130_fd_sc_hd__inv_4.lib}
}

cleanupTests
namespace delete refine_test
