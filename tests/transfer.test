package require tcltest
namespace import tcltest::*
package require pulsemargin

namespace eval transfer_test {
    namespace import ::tcltest::*

    set saved_build [expr {[info exists ::env(PULSE_MARGIN_BUILD)] ? $::env(PULSE_MARGIN_BUILD) : ""}]
    set scratch [file join [::pulsemargin::root] build test-transfer.[pid]]

    puts "transfer: model switching points"

    # The 3 by 3 asinh tables of the lookup tests. The net current is zero
    # where the two bilinear asinh values meet, so along a row of constant
    # output distance the zero sits where their difference crosses 0.
    proc table_model {edge sense} {
        set thresholds [dict create input_threshold_pct_rise 0.5 input_threshold_pct_fall 0.5 \
            output_threshold_pct_rise 0.5 output_threshold_pct_fall 0.5 \
            slew_lower_threshold_pct_rise 0.2 slew_lower_threshold_pct_fall 0.2 \
            slew_upper_threshold_pct_rise 0.8 slew_upper_threshold_pct_fall 0.8 derate 1.0]
        return [dict create supply 1.0 points 2 \
            pull {{0.5 1.0 2.5} {4.0 6.0 7.5} {9.0 10.5 13.0}} \
            oppose {{12.0 11.0 9.5} {8.0 7.0 5.5} {3.0 2.0 0.25}} \
            thresholds $thresholds edge $edge sense $sense]
    }

    test zero_on_a_row_off_the_columns {output distance 2/3: both tables 6.5 at the middle row} -body {
        format %.9f [::pulsemargin::transfer::zero_progress [table_model fall negative_unate] [expr {2.0 / 3.0}]]
    } -result 0.500000000

    test zero_off_the_grid_in_the_last_cells {output distance 0.6: differences -0.4 and 9.35 on the last rows} -body {
        format %.9f [::pulsemargin::transfer::zero_progress [table_model fall negative_unate] 0.6]
    } -result [format %.9f [expr {(1.0 + 0.4 / 9.75) / 2.0}]]

    test no_switching_point_fails {a pull network that always wins} -body {
        set model [table_model fall negative_unate]
        dict set model oppose [lrepeat 3 [lrepeat 3 0.0]]
        ::pulsemargin::transfer::zero_progress $model 0.5
    } -returnCodes error -result {the model has no switching point at 0.5 V from the rail}

    set levels {{0.2 0.61} {0.5 0.56} {0.8 0.51}}

    test levels_of_a_falling_output {input rises, so progress is the input voltage} -body {
        ::pulsemargin::transfer::edge_levels [table_model fall negative_unate] $levels label
    } -result {{0.2 0.61} {0.5 0.56} {0.8 0.51}}

    test levels_of_a_rising_output {input falls, so progress is 1 V less the input voltage} -body {
        set result {}
        foreach pair [::pulsemargin::transfer::edge_levels [table_model rise negative_unate] $levels label] {
            lappend result [lmap value $pair {format %.2f $value}]
        }
        set result
    } -result {{0.20 0.49} {0.50 0.44} {0.80 0.39}}

    test piecewise_between_points_in_both_orders {points given rising and falling in u} -body {
        list [format %.9f [::pulsemargin::transfer::piecewise {{0.2 1.0} {0.5 4.0} {0.8 -2.0}} 0.65]] \
            [format %.9f [::pulsemargin::transfer::piecewise {{0.8 -2.0} {0.5 4.0} {0.2 1.0}} 0.3]]
    } -result {1.000000000 2.000000000}

    test piecewise_held_past_the_ends {below the first and above the last point} -body {
        list [::pulsemargin::transfer::piecewise {{0.2 1.0} {0.8 -2.0}} 0.0] \
            [::pulsemargin::transfer::piecewise {{0.2 1.0} {0.8 -2.0}} 1.0]
    } -result {1.0 -2.0}

    test piecewise_of_nothing_fails {no points} -body {
        ::pulsemargin::transfer::piecewise {} 0.5
    } -returnCodes error -result {piecewise value of no points}

    # Unmatched, the model switches at 0.5526 of progress at 0.5 V from
    # the rail; matched, it must switch at each of ngspice's levels.
    test match_moves_every_switching_point {falling output, levels at 0.61, 0.56 and 0.51 V} -body {
        set model [table_model fall negative_unate]
        set matched [::pulsemargin::transfer::match $model $levels label]
        set found {}
        foreach pair {{0.2 0.61} {0.5 0.56} {0.8 0.51}} {
            lassign $pair u progress
            lappend found [format %.4f [::pulsemargin::transfer::zero_progress $matched $u]]
        }
        list $found [expr {[dict get $matched pull] eq [dict get $model pull]}]
    } -result {{0.6100 0.5600 0.5100} 1}

    test match_of_a_rising_output {the same levels seen by a falling input} -body {
        set matched [::pulsemargin::transfer::match [table_model rise negative_unate] $levels label]
        lmap u {0.2 0.5 0.8} {format %.4f [::pulsemargin::transfer::zero_progress $matched $u]}
    } -result {0.4900 0.4400 0.3900}

    test match_without_a_pulling_current_fails {a pull table of zeros} -body {
        set model [table_model fall negative_unate]
        dict set model pull [lrepeat 3 [lrepeat 3 0.0]]
        ::pulsemargin::transfer::match $model $levels {hd inv_4 tt_025C_1v80}
    } -returnCodes error -result {hd inv_4 tt_025C_1v80: the model has no switching point at 0.2 V from the rail}

    test missing_level_fails {no 80% level} -body {
        ::pulsemargin::transfer::edge_levels [table_model fall negative_unate] {{0.2 0.61} {0.5 0.56}} {hd inv_4 tt_025C_1v80}
    } -returnCodes error -result {hd inv_4 tt_025C_1v80: no DC level at 80% of V_DD}

    test missing_measure_fails {the curve never reaches 20%} -body {
        ::pulsemargin::transfer::levels_of {vin_0_1 0.5 vin_0_2 0.4} 0 {0.2 0.5 0.8} {hd inv_4 tt_025C_1v80}
    } -returnCodes error -result {hd inv_4 tt_025C_1v80: the DC curve never crosses 20% of V_DD}

    test kit_levels {hd thresholds} -body {
        ::pulsemargin::transfer::fractions [::pulsemargin::predict::thresholds [::pulsemargin::kit::header hd]]
    } -result {0.2 0.5 0.8}

    puts "transfer: decks"

    set nand [lindex [::pulsemargin::arcs::edges hd nand3_1] 1]
    set arc_edges [list [lindex $nand 0] [lindex $nand 2] [lindex $nand 4]]

    test deck_sweeps_each_arc_at_each_supply {hd nand3_1, 1.8 V and 0.9 V} -body {
        set text [::pulsemargin::transfer::deck hd nand3_1 tt 25 [list [list 1.8 $arc_edges] [list 0.9 $arc_edges]]]
        list [regexp -all {\nalter vpwr = } $text] [regexp -all {\ndc vpin_[abc] 0 } $text] \
            [regexp -all {\nmeas dc vin_\d+_\d+ when v\(y\)=} $text] \
            [regexp -all {\ndc vpin_a 0 0.9 0.00045\n} $text] [regexp -all {\nalter vpin_a = 0.9\n} $text] \
            [regexp -all {\nmeas dc vin_5_2 when v\(y\)=0.72 cross=1\n} $text]
    } -result {2 6 18 1 2 1}

    puts "transfer: hd inv_4 against an operating point (runs ngspice)"

    set ::env(PULSE_MARGIN_BUILD) $scratch
    set inv [lindex [lindex [::pulsemargin::arcs::edges hd inv_4] 1] 0]
    set room [::pulsemargin::arcs::corner tt_025C_1v80]

    # Hold the input at each measured level and read the output back
    test levels_hold_in_an_operating_point {20%, 50% and 80% of 1.8 V at tt, 25 C} -body {
        set levels [dict get [::pulsemargin::transfer::measure [list $inv] [list $room]] {hd inv_4 0} tt_025C_1v80]
        set deck [::pulsemargin::transfer::deck hd inv_4 tt 25 [list [list 1.8 [list $inv]]]]
        set control {}
        foreach pair $levels {
            lassign $pair fraction vin
            append control "alter vpin_a = $vin\nop\nprint v(y)\n"
        }
        regsub {\.control\n.*\.endc} $deck ".control\n${control}.endc" deck
        set result [lindex [::pulsemargin::ngspice::run_decks [list [dict create name op deck $deck]]] 0]
        set outputs [regexp -all -inline {v\(y\) = (\S+)} [dict get $result log]]
        set errors {}
        foreach pair $levels {match value} $outputs {
            lappend errors [expr {abs($value - 1.8 * [lindex $pair 0]) < 0.005}]
        }
        list [llength $levels] $errors
    } -result {3 {1 1 1}}

    if {$saved_build eq ""} {
        unset -nocomplain ::env(PULSE_MARGIN_BUILD)
    } else {
        set ::env(PULSE_MARGIN_BUILD) $saved_build
    }
    file delete -force $scratch
}

cleanupTests
namespace delete transfer_test
