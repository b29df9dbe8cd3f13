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

    puts "fit: capacitance scores"

    # A stand-in score that counts its calls
    proc counting_score {body} {
        rename ::pulsemargin::fit::cap_score ::pulsemargin::fit::cap_score_kept
        proc ::pulsemargin::fit::cap_score {models samples cpar cmiller {fraction {}}} {
            incr ::fit_test_calls
            return [expr {$cpar + 2.0 * $cmiller}]
        }
        set ::fit_test_calls 0
        try {
            uplevel 1 $body
        } finally {
            rename ::pulsemargin::fit::cap_score {}
            rename ::pulsemargin::fit::cap_score_kept ::pulsemargin::fit::cap_score
        }
    }

    test pair_scored_once {the same pair twice, then another} -body {
        counting_score {
            set scored [dict create]
            set first [::pulsemargin::fit::remembered_score scored {} {} 1.0 2.0]
            set again [::pulsemargin::fit::remembered_score scored {} {} 1.0 2.0]
            set other [::pulsemargin::fit::remembered_score scored {} {} 2.0 1.0]
            list $first $again $other $::fit_test_calls
        }
    } -result {5.0 5.0 4.0 2}

    puts "fit: training subset"

    # Samples named by load and x index
    proc grid_samples {x_count load_count} {
        set samples {}
        for {set load 0} {$load < $load_count} {incr load} {
            for {set x 0} {$x < $x_count} {incr x} {
                lappend samples "c$load x$x"
            }
        }
        return $samples
    }

    test subset_of_eleven_by_seven {corners and middle of the training grid} -body {
        ::pulsemargin::fit::subset [grid_samples 11 7] 11 7
    } -result {{c0 x0} {c0 x10} {c3 x5} {c6 x0} {c6 x10}}

    test subset_of_eight_by_four {corners and middle of a smaller grid} -body {
        ::pulsemargin::fit::subset [grid_samples 8 4] 8 4
    } -result {{c0 x0} {c0 x7} {c2 x4} {c3 x0} {c3 x7}}

    test subset_of_short_sample_list_fails {one sample missing} -body {
        ::pulsemargin::fit::subset [lrange [grid_samples 11 7] 1 end] 11 7
    } -returnCodes error -result {training grid of 76 samples is not 11 x values by 7 loads}

    puts "fit: retries of short windows and failed runs (runs ngspice)"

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

    test run_stops_once_the_output_settles {a fast ramp on a light load, against the window's largest step} -body {
        set thresholds [::pulsemargin::predict::thresholds [::pulsemargin::kit::header hd]]
        set deck [::pulsemargin::fit::deck $edge $corner $thresholds {{1e-11 5e-16}} 1]
        set result [lindex [::pulsemargin::ngspice::run_decks [list [dict create name stop deck $deck]]] 0]
        set rows [lindex [::pulsemargin::fit::transient_rows [dict get $result log]] 0]
        set window [expr {$::pulsemargin::fit::window_multiple * $::pulsemargin::fit::tau_steps}]
        list [string match "*condition met*" [dict get $result log]] [expr {$rows < $window}] \
            [dict exists $result measures q_0]
    } -result {1 1 1}

    test session_of_two_supplies_matches_two_decks {hd nand3_1 A->Y fall at 1.8 V and 0.9 V, 25 C, one session and then one deck each} -setup {
        set nand [lindex [lindex [::pulsemargin::arcs::edges hd nand3_1] 1] 1]
        set low [::pulsemargin::arcs::corner tt_025C_0v90]
    } -body {
        set together [::pulsemargin::fit::measure [list \
            [list $nand $corner {{2e-11 1e-15}}] [list $nand $low {{2e-11 1e-15}}]]]
        set apart [list \
            [lindex [::pulsemargin::fit::measure [list [list $nand $corner {{2e-11 1e-15}}]]] 0] \
            [lindex [::pulsemargin::fit::measure [list [list $nand $low {{2e-11 1e-15}}]]] 0]]
        set same {}
        foreach a [concat {*}$together] b [concat {*}$apart] {
            foreach x $a y $b {
                lappend same [expr {abs($x - $y) <= 1e-4 * abs($y)}]
            }
        }
        list [expr {[lindex $together 1 0 2] > 2.0 * [lindex $together 0 0 2]}] [lsort -unique $same]
    } -result {1 1}

    test session_deck_alters_supply_and_side_inputs {two supplies in one deck} -body {
        set nand [lindex [lindex [::pulsemargin::arcs::edges hd nand3_1] 1] 1]
        set thresholds [::pulsemargin::predict::thresholds [::pulsemargin::kit::header hd]]
        set text [::pulsemargin::fit::session_deck $nand [list \
            [list $corner {{2e-11 1e-15}}] [list [::pulsemargin::arcs::corner tt_025C_0v90] {{2e-11 1e-15}}]] $thresholds 1]
        list [regexp -all {alter vpwr = 0.9\n} $text] [regexp -all {alter vside_[bc] = 0.9\n} $text] \
            [regexp -all {meas tran tmid_1 } $text]
    } -result {1 2 1}

    test largest_step_follows_the_ramp_within_limits {ramps of 2, 2000 and 0.001 window time scales at 0.5 fF} -body {
        set thresholds [::pulsemargin::predict::thresholds [::pulsemargin::kit::header hd]]
        set tau [::pulsemargin::fit::window_tau $edge $corner 5e-16]
        set ratios {}
        foreach x {2 2000 0.001} {
            set full [::pulsemargin::predict::ramp_time $thresholds rise [expr {$x * $tau}]]
            set lines [::pulsemargin::fit::point_lines $edge $corner $thresholds [list [expr {$x * $tau}] 5e-16] 1 1]
            regexp {\ntran \S+ \S+ 0 (\S+)} $lines -> largest
            lappend ratios [format %.3f [expr {$largest / $full}]] [format %.3f [expr {$largest / $tau}]]
        }
        set ratios
    } -result {0.004 0.013 0.002 5.000 6.000 0.010}

    test retry_keeps_the_largest_step {the first attempt and retries of 4 and 16, at 2000 and 2 time scales} -body {
        set thresholds [::pulsemargin::predict::thresholds [::pulsemargin::kit::header hd]]
        set tau [::pulsemargin::fit::window_tau $edge $corner 5e-16]
        set steps {}
        foreach x {2000 2} {
            foreach factor {1 4 16} {
                set lines [::pulsemargin::fit::point_lines $edge $corner $thresholds [list [expr {$x * $tau}] 5e-16] 1 $factor]
                regexp {\ntran \S+ (\S+) 0 (\S+)} $lines -> stop largest
                lappend steps [format %.4g [expr {$largest / $tau}]]
            }
        }
        set steps
    } -result {5 5 5 0.01333 0.01333 0.01333}

    test session_of_two_temperatures_fails {25 C and 85 C} -body {
        set thresholds [::pulsemargin::predict::thresholds [::pulsemargin::kit::header hd]]
        ::pulsemargin::fit::session_deck $edge [list \
            [list $corner {{2e-11 1e-15}}] [list [::pulsemargin::arcs::corner tt_085C_1v80] {{2e-11 1e-15}}]] $thresholds 1
    } -returnCodes error -result {sky130_fd_sc_hd__inv_4 A->Y fall: corners tt_025C_1v80 and tt_085C_1v80 cannot share a deck}

    test point_that_never_switches_fails_by_name {nand3_1 with B held low} -setup {
        set nand [lindex [lindex [::pulsemargin::arcs::edges hd nand3_1] 1] 1]
        dict set nand side {B 0 C 1}
    } -body {
        ::pulsemargin::fit::measure [list [list $nand $corner {{1e-11 5e-16}}]]
    } -returnCodes error -match glob \
        -result {sky130_fd_sc_hd__nand3_1 A->Y fall when B&C tt_025C_1v80 slew 0.01 ns load 0.0005 pF, retry 16: a transient took * time points, over the limit of 20000, in *}

    test retry_keeps_job_order_and_reruns_only_misses {a step input misses a 0.3 tau window, a slow ramp does not} -setup {
        set saved $::pulsemargin::fit::window_multiple
        set ::pulsemargin::fit::window_multiple 0.3
    } -body {
        set samples [::pulsemargin::fit::measure [list \
            [list $edge $corner {{1.1e-11 5.63e-13}}] [list $edge $corner {{3e-9 5e-16}}]]]
        list [llength $samples] [lindex $samples 0 0 1] [lindex $samples 1 0 1] \
            [expr {[lindex $samples 0 0 2] > 1e-10}] [expr {[lindex $samples 1 0 3] > 0}]
    } -cleanup {
        set ::pulsemargin::fit::window_multiple $saved
    } -output {*fit: 1 points again with a 4 times longer window*} -match glob -result {2 5.63e-13 5e-16 1 1}

    test every_point_that_never_switches_is_named {two points with B held low} -setup {
        set nand [lindex [lindex [::pulsemargin::arcs::edges hd nand3_1] 1] 1]
        dict set nand side {B 0 C 1}
    } -body {
        ::pulsemargin::fit::measure [list [list $nand $corner {{1e-11 5e-16} {2e-11 5e-16}}]]
    } -returnCodes error -match glob -result {*slew 0.01 ns load 0.0005 pF, retry 16: a transient took * time points, over the limit of 20000, in *
*slew 0.02 ns load 0.0005 pF, retry 16: a transient took * time points, over the limit of 20000, in *}

    test slow_point_that_never_switches_is_named {B held low, a 3 ns ramp inside the step limit} -setup {
        set nand [lindex [lindex [::pulsemargin::arcs::edges hd nand3_1] 1] 1]
        dict set nand side {B 0 C 1}
    } -body {
        ::pulsemargin::fit::measure [list [list $nand $corner {{3e-9 5e-16}}]]
    } -returnCodes error -match glob \
        -result {sky130_fd_sc_hd__nand3_1 A->Y fall when B&C tt_025C_1v80 slew 3 ns load 0.0005 pF: no output crossing after 2 retries}

    test failed_ngspice_is_named {an ngspice that exits 1} -setup {
        set fake [file join $scratch fake-bin]
        file mkdir $fake
        pulsemargin::write_file [file join $fake ngspice] "#!/bin/sh\necho 'Error: fake ngspice'\nexit 1\n"
        file attributes [file join $fake ngspice] -permissions 0755
        set saved_path $::env(PATH)
        set ::env(PATH) $fake:$::env(PATH)
    } -body {
        ::pulsemargin::fit::measure [list [list $edge $corner {{2.3e-11 3e-15}}]]
    } -cleanup {
        set ::env(PATH) $saved_path
    } -returnCodes error -match glob -result {*: ngspice failed in *.failed: Error: fake ngspice}

    puts "fit: extraction files match the cards"

    test extraction_removes_sweeps_it_did_not_run {a stale 0 C sweep beside the 25 C cards} -setup {
        set stale [file join [file dirname [::pulsemargin::extract::sweep_path tt nfet_01v8 25]] nfet_01v8_000C.csv]
        ::pulsemargin::write_file $stale "vg,id_diode,id_sat\n"
        file delete [::pulsemargin::plan_dir models tt fit.key]
    } -body {
        ::pulsemargin::extract::run {tt} {25}
        list [file exists $stale] [file exists [::pulsemargin::extract::sweep_path tt nfet_01v8 25]]
    } -output {*fitting 4 cards*} -match glob -result {0 1}

    test fitter_that_leaves_out_a_card_fails {a fitter that returns no cards} -setup {
        file delete [::pulsemargin::plan_dir models tt fit.key]
        set ::pulsemargin::extract::fitter [list apply {{corners temps devices} {dict create}}]
    } -body {
        ::pulsemargin::extract::run {tt} {25}
    } -cleanup {
        set ::pulsemargin::extract::fitter {}
    } -returnCodes error -result {extract tt: no card fitted for nfet_01v8 at 25 C}

    test edited_cards_fail_to_read_and_are_fitted_again {one value of cards.dict changed} -setup {
        set cards_path [::pulsemargin::plan_dir models tt cards.dict]
        set saved_text [::pulsemargin::read_file $cards_path]
        set saved_cards [::pulsemargin::read_dict $cards_path]
        ::pulsemargin::write_file [::pulsemargin::plan_dir models tt fit.key] \
            [::pulsemargin::extract::fit_key tt {25} $::pulsemargin::extract::default_devices]\n
        set ::fit_test_calls 0
        set ::pulsemargin::extract::fitter [list apply {{cards corners temps devices} {
            incr ::fit_test_calls
            set entries [dict create]
            foreach corner $corners {
                dict for {device by_temp} $cards {
                    dict for {temp entry} $by_temp {
                        dict set entries $corner [list $device $temp] $entry
                    }
                }
            }
            return $entries
        }} $saved_cards]
    } -body {
        set channel [open $cards_path a]
        puts $channel " "
        close $channel
        set read_error [catch {::pulsemargin::extract::cards tt nfet_01v8 ekv2} message]
        ::pulsemargin::extract::run {tt} {25}
        list $read_error [string match {*does not match its checksum*} $message] $::fit_test_calls \
            [::pulsemargin::intact $cards_path] \
            [expr {[::pulsemargin::read_dict $cards_path] eq $saved_cards}]
    } -cleanup {
        set ::pulsemargin::extract::fitter {}
    } -output {*cards.dict does not match its checksum, so its cards are fitted again*} -match glob -result {1 1 1 1 1}

    test card_items_follow_devices_then_temperatures {two devices by two temperatures} -body {
        ::pulsemargin::extract::card_items {nfet_01v8 pfet_01v8_hvt} {-40 25}
    } -result {{nfet_01v8 -40} {nfet_01v8 25} {pfet_01v8_hvt -40} {pfet_01v8_hvt 25}}

    puts "fit: training decks do not read the cards"

    # Decks of every training point of one edge
    proc training_decks {edge corner} {
        set thresholds [::pulsemargin::predict::thresholds [::pulsemargin::kit::header hd]]
        set decks {}
        foreach point [::pulsemargin::fit::training_points $edge $corner] {
            lappend decks [::pulsemargin::fit::deck $edge $corner $thresholds [list $point] 1]
        }
        return $decks
    }

    test training_decks_of_ekv2_and_wi_cards_are_identical {ekv2 cards, then wi cards under the ekv2 name} -setup {
        set cards_path [::pulsemargin::plan_dir models tt cards.dict]
        set saved_cards [::pulsemargin::read_file $cards_path]
    } -body {
        set first [training_decks $edge $corner]
        set cards [::pulsemargin::read_dict $cards_path]
        dict for {device temps} $cards {
            dict for {temp entry} $temps {
                dict set cards $device $temp ekv2 [dict get $entry wi]
            }
        }
        ::pulsemargin::write_dict $cards_path $cards
        set second [training_decks $edge $corner]
        list [llength $first] [expr {$first eq $second}]
    } -cleanup {
        ::pulsemargin::write_file $cards_path $saved_cards
    } -result [list [expr {[llength $::pulsemargin::fit::x_values] * [llength $::pulsemargin::fit::load_indices]}] 1]

    test training_decks_need_no_cards {the cards file removed} -setup {
        set cards_path [::pulsemargin::plan_dir models tt cards.dict]
        set saved_cards [::pulsemargin::read_file $cards_path]
    } -body {
        set first [training_decks $edge $corner]
        file delete $cards_path
        expr {[training_decks $edge $corner] eq $first}
    } -cleanup {
        ::pulsemargin::write_file $cards_path $saved_cards
    } -result 1

    test window_needs_a_sweep_at_the_corner_temperature {only 25 C extracted, corner at 60 C} -body {
        ::pulsemargin::fit::window_tau $edge [::pulsemargin::arcs::corner tt_060C_1v00] 1e-14
    } -returnCodes error -match glob -result {*nfet_01v8 tt 60C: no sweep file*}

    test cards_at_an_unextracted_temperature_fail {only 25 C extracted} -body {
        ::pulsemargin::stack::cards_at tt ekv2 60 {nfet_01v8}
    } -returnCodes error \
        -result {nfet_01v8 tt: no ekv2 card extracted at 60C (extracted at 25 C), and cards are never interpolated in temperature}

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
