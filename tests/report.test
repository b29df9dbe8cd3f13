package require tcltest
namespace import tcltest::*
package require pulsemargin

namespace eval report_test {
    namespace import ::tcltest::*

    # Point the build folder at a scratch folder outside the tree for the card files
    set saved_build [expr {[info exists ::env(PULSE_MARGIN_BUILD)] ? $::env(PULSE_MARGIN_BUILD) : ""}]
    set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] report-test.[pid]]
    set ::env(PULSE_MARGIN_BUILD) $scratch

    # A plan that trains at tt_125C_1v80 alone
    set plan [dict create name report_test flavours {hd hdll} training {supplies {1.8} temperatures {125}}]

    # Card of nfet_01v8 at 25 C as the extraction writes it
    set card [dict create device nfet_01v8 polarity n w 0.65 l 0.15 temp 25 ut 0.0256926 form ekv2 \
        sigma_dibl 0.1014075 \
        channels [list [dict create n 1.0 vt 0.7898784 beta 1.3216724e-4 theta 0.6214505 gamma 0.25069 kappa 0.45] \
            [dict create n 1.5039603 vt 0.6937506 beta 4.9800076e-4 theta 0.0 sigma_dibl 0.0580345 gamma 0.27631 kappa 0.12224]] \
        lambda 0.0998885 dibl2 -0.011515 drain_factor 1.1791049 junction 2.53e-15 conductance 4.6e-74 \
        gidl 1.67e-12 gidl_field 9.54 correction {0.3 0.1 {0.1 0.2 0.3 0.4}} drain_correction {0.2 {0.1 0.2 0.3 0.4}} \
        body_potential 0.424367 raised_correction {0.2 {0 0} {0 0} {0 0} {0 0}}]

    proc write_cards {cards} {
        ::pulsemargin::write_dict [::pulsemargin::plan_dir models tt cards.dict] $cards
        ::pulsemargin::write_checksum [::pulsemargin::plan_dir models tt cards.dict]
    }

    proc cards_with {card} {
        write_cards [dict create nfet_01v8 [dict create 25 [dict create ekv2 $card]]]
        return [::pulsemargin::report::cards_section]
    }

    # Card with one field of one channel taken out
    proc without_channel_field {card index key} {
        set channels [dict get $card channels]
        set channel [lindex $channels $index]
        dict unset channel $key
        lset channels $index $channel
        dict set card channels $channels
        return $card
    }

    # Gate record with the given ratios
    proc record {flavour corner slew delay_ratio {transition_ratio 0.1}} {
        return [dict create flavour $flavour name sky130_fd_sc_${flavour}__inv_4 cell inv_4 \
            label "sky130_fd_sc_${flavour}__inv_4 A->Y fall" corner $corner slew $slew load 1e-15 \
            delay 1e-10 predicted_delay 1e-10 delay_ratio $delay_ratio \
            transition 1e-10 predicted_transition 1e-10 transition_ratio $transition_ratio]
    }

    # Points at one corner, of which the first misses miss at the fastest slew
    proc corner_records {flavour corner points misses} {
        set records {}
        for {set index 0} {$index < $points} {incr index} {
            set slew [lindex {1e-11 1e-10 1e-9} [expr {$index % 3}]]
            set ratio [expr {$index < $misses ? 1.5 : 0.5}]
            if {$index < $misses} {
                set slew 1e-11
            }
            lappend records [record $flavour $corner $slew $ratio]
        }
        return $records
    }

    proc table_rows {lines} {
        return [lsearch -all -inline -glob $lines {| hd*}]
    }

    # Grid with a given worst interpolation ratio
    proc grid {worst} {
        return [dict create slews {1 2 3 4 5 6 7 8} loads {1 2 3 4 5 6 7} kit_slews 7 kit_loads 7 \
            extended 8 worst $worst]
    }

    puts "report: card table"

    test cards_show_each_channel_dibl {main 0.1014 and edge 0.0580 in their own columns} -body {
        lindex [cards_with $card] end
    } -result {| nfet_01v8 | 1.000 | 0.790 | 1.322e-04 | 0.621 | 0.1014 | 1.504 | 0.694 | 4.980e-04 | 0.000 | 0.0580 |}

    test cards_heading_has_both_dibl_columns {eleven columns, sigma_dibl under each channel} -body {
        set heading [lindex [cards_with $card] 4]
        list [regexp -all {\|} $heading] [regexp {Main sigma_dibl \| Edge n} $heading] \
            [regexp {Edge theta \(1/V\) \| Edge sigma_dibl \|$} $heading]
    } -result {12 1 1}

    test cards_sentence_names_left_out_terms {every term of the card outside the table} -body {
        set sentence [lindex [cards_with $card] 2]
        puts "report: $sentence"
        lmap pattern {{raised-source terms \(gamma, kappa, phi and the four raised-source splines\), which the next table shows}
            {\(lambda\)} {\(dibl2\)} {\(drain_factor\)} {\(junction, conductance, gidl and gidl_field\)}
            {\(correction\)} {\(drain_correction\)}} {
            regexp $pattern $sentence
        }
    } -result {1 1 1 1 1 1 1}

    test cards_sentence_follows_the_card {a card without drain leakage and splines} -body {
        set short $card
        foreach key {junction conductance gidl gidl_field correction drain_correction raised_correction} {
            dict unset short $key
        }
        lindex [cards_with $short] 2
    } -result {The default card (ekv2) holds a main channel and an edge channel, and each has its own n, V_T, beta, theta and linear DIBL (sigma_dibl). Besides the raised-source terms (gamma, kappa and phi), which the next table shows, the table leaves out channel-length modulation (lambda), the quadratic DIBL that both channels share (dibl2) and the drain factor of the reverse current (drain_factor).}

    test cards_name_an_unknown_key {a key this report does not describe} -body {
        set odd $card
        dict set odd drain_bend 0.3
        regexp {the keys drain_bend, which this report does not describe} [lindex [cards_with $odd] 2]
    } -result 1

    test cards_main_channel_own_dibl {a main channel with its own sigma_dibl shows it} -body {
        set channels [dict get $card channels]
        lset channels 0 [dict merge [lindex $channels 0] {sigma_dibl 0.0900}]
        set own $card
        dict set own channels $channels
        lindex [split [lindex [cards_with $own] end] |] 6
    } -result { 0.0900 }

    test cards_without_edge_dibl_fail {the edge channel's sigma_dibl is missing} -body {
        cards_with [without_channel_field $card 1 sigma_dibl]
    } -returnCodes error -result {report: the ekv2 card of nfet_01v8 at 25 C, edge channel has no sigma_dibl}

    test cards_without_main_dibl_fail {the card's sigma_dibl is missing} -body {
        set bare $card
        dict unset bare sigma_dibl
        cards_with $bare
    } -returnCodes error -result {report: the ekv2 card of nfet_01v8 at 25 C has no sigma_dibl}

    test cards_without_edge_theta_fail {the edge channel's theta is missing} -body {
        cards_with [without_channel_field $card 1 theta]
    } -returnCodes error -result {report: the ekv2 card of nfet_01v8 at 25 C, edge channel has no theta}

    test cards_with_garbled_dibl_fail {the edge channel's sigma_dibl is no number} -body {
        set channels [dict get $card channels]
        lset channels 1 [dict merge [lindex $channels 1] {sigma_dibl {}}]
        set garbled $card
        dict set garbled channels $channels
        cards_with $garbled
    } -returnCodes error -result {report: the ekv2 card of nfet_01v8 at 25 C, edge channel has sigma_dibl "", which is not a number}

    test cards_with_one_channel_fail {a card without its edge channel} -body {
        set single $card
        dict set single channels [lrange [dict get $card channels] 0 0]
        cards_with $single
    } -returnCodes error -result {report: the ekv2 card of nfet_01v8 at 25 C does not hold a main and an edge channel}

    test cards_without_25C_take_the_nearest {cards at 50 C alone, as a plan without 25 C extracts them} -body {
        write_cards [dict create nfet_01v8 [dict create 50 [dict create ekv2 $card]]]
        list [lindex [::pulsemargin::report::cards_section] 0] [lindex [::pulsemargin::report::raised_section] 0]
    } -result {{## Extracted cards at tt, 50 C} {## Raised-source terms at tt, 50 C}}

    test shown_temperature_is_the_nearest_to_25C {unequal distances in both orders, and a tie} -body {
        set shown {}
        foreach temps {{10 30} {30 10} {-40 50} {50 -40} {0 50} {50 0} {25 125}} {
            set by_temp {}
            foreach temp $temps {
                dict set by_temp $temp {}
            }
            lappend shown [::pulsemargin::report::shown_temperature [dict create nfet_01v8 $by_temp]]
        }
        set shown
    } -result {30 30 50 50 0 0 25}

    test device_without_the_shown_temperature_fails {pfet_01v8_hvt lacks the 25 C card that nfet_01v8 has} -body {
        write_cards [dict create nfet_01v8 [dict create 25 [dict create ekv2 $card]] \
            pfet_01v8_hvt [dict create 50 [dict create ekv2 $card]]]
        ::pulsemargin::report::cards_section
    } -returnCodes error -result {report: pfet_01v8_hvt has no ekv2 card at 25 C}

    test empty_cards_file_fails {} -body {
        ::pulsemargin::report::shown_temperature {}
    } -returnCodes error -result {report: the cards file holds no device}

    puts "report: gate points"

    test points_training_more_misses {training corner 3 of 9 missing, held-out corner 1 of 6} -body {
        set records [concat [corner_records hd tt_125C_1v80 9 3] [corner_records hd tt_085C_0v70 6 1]]
        table_rows [::pulsemargin::report::points_section $plan $records]
    } -result {{| hd | tt_085C_0v70 | 6 | 1 | 16.7% | 0 | 1 |} {| hd | tt_125C_1v80 (training corner) | 9 | 3 | 33.3% | 0 | 3 |} {| hd | 1 | 6 | 1 | 16.7% |}}

    test points_heldout_more_misses {training corner 1 of 9 missing, held-out corner 3 of 6} -body {
        set records [concat [corner_records hd tt_125C_1v80 9 1] [corner_records hd tt_085C_0v70 6 3]]
        table_rows [::pulsemargin::report::points_section $plan $records]
    } -result {{| hd | tt_085C_0v70 | 6 | 3 | 50.0% | 0 | 3 |} {| hd | tt_125C_1v80 (training corner) | 9 | 1 | 11.1% | 0 | 1 |} {| hd | 1 | 6 | 3 | 50.0% |}}

    test points_heldout_summed_per_flavour {two held-out corners and one flavour trained only} -body {
        set records [concat [corner_records hd tt_085C_0v70 6 2] [corner_records hd tt_n40C_0v80 3 1] \
            [corner_records hd tt_125C_1v80 3 3] [corner_records hdll tt_125C_1v80 6 2]]
        set lines [::pulsemargin::report::points_section $plan $records]
        lrange $lines end-2 end
    } -result {{| --- | --- | --- | --- | --- |} {| hd | 2 | 9 | 3 | 33.3% |} {| hdll | 0 | 0 | 0 | no points |}}

    test points_training_corner_by_value {tt_125C_1v8 is the training corner tt_125C_1v80} -body {
        set lines [::pulsemargin::report::points_section $plan [corner_records hd tt_125C_1v8 3 1]]
        list [lindex [table_rows $lines] 0] [lindex $lines end]
    } -result {{| hd | tt_125C_1v8 (training corner) | 3 | 1 | 33.3% | 0 | 1 |} {| hd | 0 | 0 | 0 | no points |}}

    test points_slow_miss_counted {a miss at the slowest slew is slow} -body {
        set records [list [record hd tt_085C_0v70 1e-11 0.5] [record hd tt_085C_0v70 1e-10 0.5] \
            [record hd tt_085C_0v70 1e-9 -1.2]]
        lindex [table_rows [::pulsemargin::report::points_section $plan $records]] 0
    } -result {| hd | tt_085C_0v70 | 3 | 1 | 33.3% | 1 | 0 |}

    test points_garbled_record_fail {a record without its transition ratio} -body {
        set broken [record hd tt_085C_0v70 1e-11 0.5]
        dict unset broken transition_ratio
        ::pulsemargin::report::points_section $plan [list [record hd tt_085C_0v70 1e-10 0.5] $broken]
    } -returnCodes error -match glob -result {key "transition_ratio" not known in dictionary}

    test points_garbled_corner_fail {a corner name out of the kit's style} -body {
        ::pulsemargin::report::points_section $plan [corner_records hd tt_hot 3 0]
    } -returnCodes error -result {corner tt_hot is not of the form tt_025C_1v80}

    test heldout_marks_training_corner {the held-out table marks the same corner} -body {
        set records [concat [corner_records hd tt_125C_1v80 3 1] [corner_records hd tt_085C_0v70 3 0]]
        lmap line [lsearch -all -inline -glob [::pulsemargin::report::heldout_section $plan $records] {| tt_*}] {
            lindex [split $line |] 1
        }
    } -result {{ tt_085C_0v70 } { tt_125C_1v80 (training corner) }}

    puts "report: interpolation ratio"

    test ratio_just_above_one {1.004 and 1.0001 read above 1} -body {
        list [::pulsemargin::report::ratio_text 1.004] [::pulsemargin::report::ratio_text 1.0001]
    } -result {1.004 1.0001}

    test ratio_at_one {1.0 reads 1.00} -body {
        ::pulsemargin::report::ratio_text 1.0
    } -result 1.00

    test ratio_just_below_one {0.999 and 0.99999 read below 1} -body {
        list [::pulsemargin::report::ratio_text 0.999] [::pulsemargin::report::ratio_text 0.99999]
    } -result {0.999 0.99999}

    test ratio_away_from_one {two decimals where they are enough} -body {
        lmap value {0.98 1.52 0.004 12.345} {::pulsemargin::report::ratio_text $value}
    } -result {0.98 1.52 0.00 12.35}

    test ratio_next_to_one {one unit in the last place either side of 1} -body {
        set above [expr {1.0 + 2.220446049250313e-16}]
        set below [expr {1.0 - 1.1102230246251565e-16}]
        list [expr {[::pulsemargin::report::ratio_text $above] > 1.0}] \
            [expr {[::pulsemargin::report::ratio_text $below] < 1.0}]
    } -result {1 1}

    test ratio_without_prediction {an infinite miss} -body {
        ::pulsemargin::report::ratio_text Inf
    } -result {no prediction}

    test ratio_garbled_fail {a ratio that is no number} -body {
        list [catch {::pulsemargin::report::ratio_text {}} first] $first \
            [catch {::pulsemargin::report::ratio_text NaN} second] $second
    } -result {1 {report: ratio "" is not a number} 1 {report: ratio "NaN" is not a number}}

    test grids_show_ratio_past_one {1.004 beside no and 0.999 beside yes} -body {
        set grids [dict create {hd inv_4 tt_125C_0v70} [grid 1.004] {hd nand3_1 tt_125C_0v70} [grid 0.999]]
        set written [list [file join lib hd tt_125C_0v70 sky130_fd_sc_hd__nand3_1.lib]]
        table_rows [::pulsemargin::report::grids_section $grids $written]
    } -result {{| hd | inv_4 | tt_125C_0v70 | 8 (7 + 1 + 0) | 7 (7 + 0) | 1.004 | no |} {| hd | nand3_1 | tt_125C_0v70 | 8 (7 + 1 + 0) | 7 (7 + 0) | 0.999 | yes |}}

    test grids_without_worst_fail {a grid without its worst ratio} -body {
        set broken [grid 1.0]
        dict unset broken worst
        ::pulsemargin::report::grids_section [dict create {hd inv_4 tt_125C_0v70} $broken] {}
    } -returnCodes error -result {key "worst" not known in dictionary}

    puts "report: model forms"

    # ekv cards whose largest V_T is nfet_01v8's at 25 C and pfet_01v8_hvt's at 125 C
    proc form_cards {} {
        set cards [dict create]
        foreach {device temp vt} {nfet_01v8 25 0.699 nfet_01v8 125 0.61 pfet_01v8_hvt 25 0.65 pfet_01v8_hvt 125 0.70} {
            dict set cards $device $temp ekv [dict create form ekv channels [list [dict create n 1.3 vt $vt beta 1e-4 theta 0.2]]]
        }
        write_cards $cards
    }

    # Records of one form: 0.70 V is just above 0.699 V at 25 C and equal to 0.70 V at 125 C
    proc form_records {at_25 at_125} {
        return [list [record hd tt_025C_0v70 1e-11 0.5] [record hdll tt_025C_0v70 1e-11 $at_25] \
            [record hd tt_125C_0v70 1e-11 $at_125] [record hd tt_125C_1v80 1e-11 9.0]]
    }

    proc write_form {name form records} {
        ::pulsemargin::write_dict [::pulsemargin::plan_dir report form.$form.dict] \
            [dict create name $name form $form records $records]
    }

    proc forms_rows {lines} {
        return [lsearch -all -inline -glob $lines {| [tEP]*}]
    }

    test forms_worst_above_threshold {0.70 V above 0.699 V at 25 C, not above 0.70 V at 125 C} -setup {
        form_cards
        write_form "commit x, plan report_test" wi [form_records 4.0 2.0]
    } -body {
        forms_rows [::pulsemargin::report::forms_section $plan ekv2 "commit x, plan report_test" [form_records 1.5 3.0]]
    } -cleanup {
        file delete [::pulsemargin::plan_dir report form.wi.dict]
    } -result {{| tt_025C_0v70 | 0.699 | yes | 1.50 | 4.00 |} {| tt_125C_0v70 | 0.700 | no | 3.00 | 2.00 |} {| Every corner above threshold |  |  | 1.50 | 4.00 |} {| Points that miss there |  |  | 1 of 2 | 1 of 2 |}}

    test forms_worst_in_the_other_order {the larger ratio in the default form} -setup {
        form_cards
        write_form "commit x, plan report_test" wi [form_records 1.2 2.0]
    } -body {
        lindex [forms_rows [::pulsemargin::report::forms_section $plan ekv2 "commit x, plan report_test" \
            [form_records 1.5 3.0]]] end-1
    } -cleanup {
        file delete [::pulsemargin::plan_dir report form.wi.dict]
    } -result {| Every corner above threshold |  |  | 1.50 | 1.20 |}

    test forms_compare_the_model_at_the_gate_own_points {a point between written entries at 9.0 and a written value at 7.0 are left out} -setup {
        form_cards
        write_form "commit x, plan report_test" wi [form_records 4.0 2.0]
    } -body {
        set records [form_records 1.5 3.0]
        lappend records [dict replace [record hdll tt_025C_0v70 1e-11 9.0] between 1] \
            [dict replace [record hdll tt_025C_0v70 1e-11 0.2] written_delay 1e-10 written_delay_ratio 7.0 \
                written_transition 1e-10 written_transition_ratio 0.0]
        lrange [forms_rows [::pulsemargin::report::forms_section $plan ekv2 "commit x, plan report_test" $records]] end-1 end
    } -cleanup {
        file delete [::pulsemargin::plan_dir report form.wi.dict]
    } -result {{| Every corner above threshold |  |  | 1.50 | 4.00 |} {| Points that miss there |  |  | 1 of 3 | 1 of 2 |}}

    test forms_of_an_older_run_are_left_out {a wi run of another commit} -setup {
        form_cards
        write_form "commit y, plan report_test" wi [form_records 4.0 2.0]
    } -body {
        set lines [::pulsemargin::report::forms_section $plan ekv2 "commit x, plan report_test" [form_records 1.5 3.0]]
        list [string match "*Left out as older runs: wi (commit y, plan report_test).*" [lindex $lines 2]] \
            [lindex [forms_rows $lines] end-1]
    } -cleanup {
        file delete [::pulsemargin::plan_dir report form.wi.dict]
    } -result {1 {| Every corner above threshold |  |  | 1.50 |}}

    test forms_garbled_file_fails {a form file without its records} -setup {
        form_cards
        ::pulsemargin::write_dict [::pulsemargin::plan_dir report form.wi.dict] \
            [dict create name "commit x, plan report_test" form wi]
    } -body {
        ::pulsemargin::report::forms_section $plan ekv2 "commit x, plan report_test" [form_records 1.5 3.0]
    } -cleanup {
        file delete [::pulsemargin::plan_dir report form.wi.dict]
    } -returnCodes error -match glob -result {report: */form.wi.dict has no records}

    test forms_without_card_fail {no ekv card of pfet_01v8_hvt at 125 C} -setup {
        form_cards
        set cards [::pulsemargin::read_dict [::pulsemargin::plan_dir models tt cards.dict]]
        dict unset cards pfet_01v8_hvt 125
        write_cards $cards
    } -body {
        ::pulsemargin::report::forms_section $plan ekv2 "commit x, plan report_test" [form_records 1.5 3.0]
    } -returnCodes error -result {report: the ekv card of pfet_01v8_hvt at 125 C is missing}

    # Restore the build folder
    if {$saved_build eq ""} {
        unset -nocomplain ::env(PULSE_MARGIN_BUILD)
    } else {
        set ::env(PULSE_MARGIN_BUILD) $saved_build
    }
    file delete -force $scratch
}

cleanupTests
namespace delete report_test
