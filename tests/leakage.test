package require tcltest
namespace import tcltest::*
package require pulsemargin

namespace eval leakage_test {
    namespace import ::tcltest::*

    # Keep these runs in a folder of their own under the build folder in use
    set saved_build [expr {[info exists ::env(PULSE_MARGIN_BUILD)] ? $::env(PULSE_MARGIN_BUILD) : ""}]
    set scratch [::pulsemargin::build_dir test-leakage.[pid]]

    proc verdict_of {model measured} {
        set result [::pulsemargin::leakage::judge $model $measured]
        return [list [format %.6f [dict get $result ratio]] [format %.6f [dict get $result error]] \
            [dict get $result verdict]]
    }

    proc states_of {flavour cell} {
        return [::pulsemargin::switch::leakage_states [::pulsemargin::kit::netlist $flavour $cell]]
    }

    proc state_of {flavour cell bits} {
        foreach state [states_of $flavour $cell] {
            if {[::pulsemargin::switch::bits [dict get $state vector]] eq $bits} {
                return $state
            }
        }
        error "$flavour $cell has no state $bits"
    }

    proc deck_lines {text} {
        return [lmap line [split $text \n] {string trim $line}]
    }

    set hot [::pulsemargin::arcs::corner tt_125C_1v80]
    set room [::pulsemargin::arcs::corner tt_025C_1v80]
    set low [state_of hd inv_4 0]
    set high [state_of hd inv_4 1]

    puts "leakage: 25% bound"

    test limit_is_a_quarter {namespace variable} -body {
        set ::pulsemargin::leakage::limit
    } -result 0.25

    test just_past_upper_limit_fails {model 1.2501 times measured} -body {
        verdict_of 1.2501e-10 1e-10
    } -result {1.250100 0.250100 fail}

    test just_inside_upper_limit_passes {model 1.2499 times measured} -body {
        verdict_of 1.2499e-10 1e-10
    } -result {1.249900 0.249900 pass}

    test just_past_lower_limit_fails {model 0.7499 times measured} -body {
        verdict_of 0.7499e-10 1e-10
    } -result {0.749900 -0.250100 fail}

    test just_inside_lower_limit_passes {model 0.7501 times measured} -body {
        verdict_of 0.7501e-10 1e-10
    } -result {0.750100 -0.249900 pass}

    test exact_edges_pass {1.25 and 0.75 times measured, exact in binary, are within the bound} -body {
        list [verdict_of 1.25 1.0] [verdict_of 0.75 1.0]
    } -result {{1.250000 0.250000 pass} {0.750000 -0.250000 pass}}

    test unequal_values_in_both_orders_outside {2e-10 against 1e-10, then swapped} -body {
        list [verdict_of 2e-10 1e-10] [verdict_of 1e-10 2e-10]
    } -result {{2.000000 1.000000 fail} {0.500000 -0.500000 fail}}

    test unequal_values_in_both_orders_inside {1.1e-10 against 1e-10, then swapped} -body {
        list [verdict_of 1.1e-10 1e-10] [verdict_of 1e-10 1.1e-10]
    } -result {{1.100000 0.100000 pass} {0.909091 -0.090909 pass}}

    test equal_values_pass {model equals measured} -body {
        verdict_of 3e-12 3e-12
    } -result {1.000000 0.000000 pass}

    test zero_model_fails {model 0} -body {
        ::pulsemargin::leakage::judge 0 1e-10
    } -returnCodes error -result {leakage: model leakage 0 W is not positive}

    test zero_measured_fails {measured 0.0} -body {
        ::pulsemargin::leakage::judge 1e-10 0.0
    } -returnCodes error -result {leakage: measured leakage 0.0 W is not positive}

    test negative_model_fails {model -1e-10} -body {
        ::pulsemargin::leakage::judge -1e-10 1e-10
    } -returnCodes error -result {leakage: model leakage -1e-10 W is not positive}

    test negative_measured_fails {measured -1e-10} -body {
        ::pulsemargin::leakage::judge 1e-10 -1e-10
    } -returnCodes error -result {leakage: measured leakage -1e-10 W is not positive}

    test missing_model_fails {model empty} -body {
        ::pulsemargin::leakage::judge {} 1e-10
    } -returnCodes error -result {leakage: model leakage "" is not a finite number}

    test missing_measured_fails {measured empty, with a name} -body {
        ::pulsemargin::leakage::judge 1e-10 {} {sky130_fd_sc_hd__inv_4 tt_125C_1v80 A=0}
    } -returnCodes error -result {sky130_fd_sc_hd__inv_4 tt_125C_1v80 A=0: measured leakage "" is not a finite number}

    test non_numeric_inputs_fail {a unit suffix, a word, NaN and Inf} -body {
        lmap pair {{1e-10W 1e-10} {1e-10 abc} {NaN 1e-10} {1e-10 Inf}} {
            catch {::pulsemargin::leakage::judge {*}$pair} message
            set message
        }
    } -result {{leakage: model leakage "1e-10W" is not a finite number} {leakage: measured leakage "abc" is not a finite number} {leakage: model leakage "NaN" is not a finite number} {leakage: measured leakage "Inf" is not a finite number}}

    puts "leakage: states per cell"

    test inv_4_states_are_both_inputs {every state of hd inv_4} -body {
        lmap state [::pulsemargin::leakage::check_states [states_of hd inv_4]] {dict get $state vector}
    } -result {{A 0} {A 1}}

    test nand3_1_has_eight_states {every state of hdll nand3_1} -body {
        llength [::pulsemargin::leakage::check_states [states_of hdll nand3_1]]
    } -result 8

    test no_states_fail {an empty list} -body {
        ::pulsemargin::leakage::check_states {}
    } -returnCodes error -result {no leakage states to check}

    test garbled_state_fails {a state without a vector} -body {
        ::pulsemargin::leakage::check_states [list [lindex [states_of hd inv_4] 0] {when !A}]
    } -returnCodes error -result {leakage state "when !A" has no vector}

    test worst_state_first {-40% before +10%} -body {
        dict get [::pulsemargin::leakage::worst_state {{error -0.4 state A=0} {error 0.1 state A=1}}] state
    } -result A=0

    test worst_state_second {+10% before -40%} -body {
        dict get [::pulsemargin::leakage::worst_state {{error 0.1 state A=0} {error -0.4 state A=1}}] state
    } -result A=1

    test worst_state_of_equals_is_the_first {+20% and -20%} -body {
        dict get [::pulsemargin::leakage::worst_state {{error 0.2 state A=0} {error -0.2 state A=1}}] state
    } -result A=0

    test worst_state_without_figures_fails {an empty list} -body {
        ::pulsemargin::leakage::worst_state {}
    } -returnCodes error -result {no leakage figures to pick from}

    test worst_state_with_garbled_error_fails {error given as a word} -body {
        ::pulsemargin::leakage::worst_state {{error 0.1 state A=0} {error high state A=1}}
    } -returnCodes error -result {leakage figures "error high state A=1" hold no error}

    puts "leakage: testbench"

    test deck_of_inv_4_input_low {hd inv_4 A=0 at tt_125C_1v80} -body {
        set lines [deck_lines [::pulsemargin::leakage::deck hd inv_4 $hot $low]]
        list [lindex $lines 0] \
            [expr {".option gmin=1e-15 chgtol=1e-18" in $lines}] \
            [expr {".temp 125" in $lines}] \
            [expr {"vpwr vpwr 0 1.8" in $lines}] \
            [expr {"vgnd vgnd 0 0" in $lines}] \
            [expr {"vtie_a a vgnd 0" in $lines}] \
            [expr {"xdut a vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__inv_4" in $lines}] \
            [expr {"op" in $lines}] \
            [expr {".subckt sky130_fd_sc_hd__inv_4 A VGND VNB VPB VPWR Y" in $lines}]
    } -result {{* pulse-margin leakage sky130_fd_sc_hd__inv_4 tt_125C_1v80 A=0} 1 1 1 1 1 1 1 1}

    test deck_of_inv_4_input_high {hd inv_4 A=1 at tt_125C_1v80} -body {
        set lines [deck_lines [::pulsemargin::leakage::deck hd inv_4 $hot $high]]
        list [expr {"vtie_a a vpwr 0" in $lines}] [expr {"vtie_a a vgnd 0" in $lines}]
    } -result {1 0}

    test deck_follows_the_corner {hd inv_4 A=0 at tt_n40C_0v80} -body {
        set lines [deck_lines [::pulsemargin::leakage::deck hd inv_4 \
            [::pulsemargin::arcs::corner tt_n40C_0v80] $low]]
        list [expr {".temp -40" in $lines}] [expr {"vpwr vpwr 0 0.8" in $lines}]
    } -result {1 1}

    test deck_of_nand3_1_ties_every_input {hdll nand3_1 A=0 B=1 C=0} -body {
        set lines [deck_lines [::pulsemargin::leakage::deck hdll nand3_1 $room [state_of hdll nand3_1 010]]]
        lmap pin {a b c} {lsearch -inline -glob $lines "vtie_$pin *"}
    } -result {{vtie_a a vgnd 0} {vtie_b b vpwr 0} {vtie_c c vgnd 0}}

    test deck_with_missing_input_fails {nand3_1 state without C} -body {
        set state [state_of hd nand3_1 000]
        dict set state vector {A 0 B 0}
        ::pulsemargin::leakage::deck hd nand3_1 $room $state
    } -returnCodes error -result {sky130_fd_sc_hd__nand3_1 tt_025C_1v80 A=0 B=0: state does not set exactly the inputs A B C}

    test deck_with_garbled_level_fails {A set to x} -body {
        ::pulsemargin::leakage::deck hd inv_4 $room [dict replace $low vector {A x}]
    } -returnCodes error -result {sky130_fd_sc_hd__inv_4 tt_025C_1v80 A=x: input A is "x", not 0 or 1}

    test deck_of_unknown_kit_fails {kit nokit} -body {
        ::pulsemargin::leakage::deck nokit inv_4 $room $low
    } -returnCodes error -result {unknown kit nokit: expected sky130_fd_sc_hd or sky130_fd_sc_hdll}

    puts "leakage: log parsing"

    set name [::pulsemargin::leakage::label hd inv_4 $hot $low]
    set good "No. of Data Rows : 1\nleakage_vpwr = 9.9208065374e-11\nleakage_vgnd = 9.9207864408e-11\n"

    test log_with_both_currents {as ngspice prints them} -body {
        ::pulsemargin::leakage::parse $good $name
    } -result {vpwr_a 9.9208065374e-11 vgnd_a 9.9207864408e-11}

    test log_without_vpwr_fails {the VPWR line is missing} -body {
        ::pulsemargin::leakage::parse [regsub {leakage_vpwr[^\n]*\n} $good {}] $name
    } -returnCodes error -result {sky130_fd_sc_hd__inv_4 tt_125C_1v80 A=0: no leakage_vpwr in the ngspice log}

    test log_without_vgnd_fails {the VGND line is missing} -body {
        ::pulsemargin::leakage::parse [regsub {leakage_vgnd[^\n]*\n} $good {}] $name
    } -returnCodes error -result {sky130_fd_sc_hd__inv_4 tt_125C_1v80 A=0: no leakage_vgnd in the ngspice log}

    test log_with_garbled_value_fails {VPWR printed as nan} -body {
        ::pulsemargin::leakage::parse [string map {9.9208065374e-11 nan} $good] $name
    } -returnCodes error -result {sky130_fd_sc_hd__inv_4 tt_125C_1v80 A=0: no leakage_vpwr in the ngspice log}

    test job_of_wrong_shape_fails {three words} -body {
        ::pulsemargin::leakage::measure [list [list hd inv_4 $hot]]
    } -returnCodes error -match glob -result {leakage job "hd inv_4 *" is not {flavour cell corner state}}

    puts "leakage: fake ngspice runs"

    # Fake runs use a build folder of their own, because a run that exits
    # cleanly is cached and would stand in for the real deck later.
    set fake [file join $scratch fake-bin]
    file mkdir $fake
    set saved_path $::env(PATH)

    test failed_ngspice_is_named {an ngspice that exits 1} -setup {
        set ::env(PULSE_MARGIN_BUILD) [file join $scratch fake-exit]
        ::pulsemargin::write_file [file join $fake ngspice] "#!/bin/sh\necho 'Error: fake ngspice'\nexit 1\n"
        file attributes [file join $fake ngspice] -permissions 0755
        set ::env(PATH) $fake:$saved_path
    } -body {
        ::pulsemargin::leakage::measure [list [list hd inv_4 $hot $low]]
    } -cleanup {
        set ::env(PATH) $saved_path
    } -returnCodes error -match glob \
        -result {sky130_fd_sc_hd__inv_4 tt_125C_1v80 A=0: ngspice failed in *.failed: Error: fake ngspice}

    test clean_exit_without_value_fails {an ngspice that prints only the VGND current} -setup {
        set ::env(PULSE_MARGIN_BUILD) [file join $scratch fake-quiet]
        ::pulsemargin::write_file [file join $fake ngspice] "#!/bin/sh\necho 'leakage_vgnd = 1e-12'\nexit 0\n"
        file attributes [file join $fake ngspice] -permissions 0755
        set ::env(PATH) $fake:$saved_path
    } -body {
        ::pulsemargin::leakage::measure [list [list hd inv_4 $room $high]]
    } -cleanup {
        set ::env(PATH) $saved_path
    } -returnCodes error -match glob \
        -result {sky130_fd_sc_hd__inv_4 tt_025C_1v80 A=1: ngspice failed in *.incomplete: no leakage_vpwr in its output; ngspice printed: leakage_vgnd = 1e-12}

    test negative_supply_current_fails {an ngspice that prints VPWR absorbing current} -setup {
        set ::env(PULSE_MARGIN_BUILD) [file join $scratch fake-negative]
        ::pulsemargin::write_file [file join $fake ngspice] \
            "#!/bin/sh\necho 'leakage_vpwr = -1e-12'\necho 'leakage_vgnd = -1e-12'\nexit 0\n"
        file attributes [file join $fake ngspice] -permissions 0755
        set ::env(PATH) $fake:$saved_path
    } -body {
        ::pulsemargin::leakage::measure [list [list hd inv_4 $room $high]]
    } -cleanup {
        set ::env(PATH) $saved_path
    } -returnCodes error -result {sky130_fd_sc_hd__inv_4 tt_025C_1v80 A=1: VPWR delivers -1e-12 A, expected a positive leakage}

    puts "leakage: hd inv_4 against ngspice (runs ngspice)"

    # Extract at tt and 25 C for the hand figure and the model's cards
    set ::env(PULSE_MARGIN_BUILD) [file join $scratch real]
    ::pulsemargin::extract::run {tt} {25}

    test both_states_at_two_corners {A=0 and A=1 at tt_125C_1v80 and tt_025C_1v80} -body {
        set jobs {}
        foreach corner [list $hot $room] {
            foreach state [list $low $high] {
                lappend jobs [list hd inv_4 $corner $state]
            }
        }
        set powers [::pulsemargin::leakage::measure $jobs]
        set measured {}
        foreach job $jobs power $powers {
            lassign $job flavour cell corner state
            dict set measured [dict get $corner name] [dict get $state when] $power
        }
        dict for {corner pair} $measured {
            puts [format "leakage: hd inv_4 %s A=0 %.4g W, A=1 %.4g W, A=1 over A=0 %.3g" $corner \
                [dict get $pair !A] [dict get $pair A] [expr {[dict get $pair A] / [dict get $pair !A]}]]
        }

        # Check that leakage rises with temperature in both states
        list [llength $powers] \
            [expr {[dict get $measured tt_125C_1v80 !A] > 10 * [dict get $measured tt_025C_1v80 !A]}] \
            [expr {[dict get $measured tt_125C_1v80 A] > 10 * [dict get $measured tt_025C_1v80 A]}]
    } -result {4 1 1}

    test input_low_matches_the_hand_figure {NMOS I_D at V_G = 0 and V_D = 1.8 V scaled by width, at tt_025C_1v80} -body {
        set power [lindex [::pulsemargin::leakage::measure [list [list hd inv_4 $room $low]]] 0]

        # Scale the card's off current by the cell's NMOS width
        set key nfet_01v8
        set card_width [dict get [::pulsemargin::extract::device_info $key] w]
        set width 0.0
        foreach device [dict get [::pulsemargin::kit::netlist hd inv_4] devices] {
            if {[string match *nfet* [dict get $device model]]} {
                if {[::pulsemargin::stack::device_key $device] ne $key} {
                    error "[dict get $device name] is not a $key device"
                }
                set width [expr {$width + [dict get $device w] * [dict get $device m]}]
            }
        }
        set sweep [::pulsemargin::extract::sweep tt $key 25]
        if {[lindex [dict get $sweep vg] 0] != 0} {
            error "$key sweep does not start at V_G = 0"
        }
        set off [lindex [dict get $sweep id_sat] 0]
        set hand [expr {$off * $width / $card_width * [dict get $room vdd]}]
        set ratio [expr {$power / $hand}]
        puts [format "leakage: hd inv_4 tt_025C_1v80 A=0 deck %.4g W, hand %.4g W (%.4g A x %.3g um / %.3g um x 1.8 V), ratio %.4f" \
            $power $hand $off $width $card_width $ratio]
        expr {$ratio > 0.8 && $ratio < 1.25}
    } -result 1

    test model_within_the_bound_at_input_low {ekv2 cards against the deck, hd inv_4 A=0 at tt_025C_1v80} -body {
        set keys {}
        foreach device [dict get [::pulsemargin::kit::netlist hd inv_4] devices] {
            lappend keys [::pulsemargin::stack::device_key $device]
        }
        set cards [::pulsemargin::stack::cards_at tt ekv2 25 $keys]
        set state [lindex [::pulsemargin::leakage::check_states [states_of hd inv_4]] 0]
        set model [::pulsemargin::leakage::model_power $state $cards 1.8]
        set measured [lindex [::pulsemargin::leakage::measure [list [list hd inv_4 $room $state]]] 0]
        set result [::pulsemargin::leakage::judge $model $measured]
        puts [format "leakage: hd inv_4 tt_025C_1v80 A=0 model %.4g W, deck %.4g W, error %+.1f%%, %s" \
            $model $measured [expr {100 * [dict get $result error]}] [dict get $result verdict]]
        dict get $result verdict
    } -result pass

    puts "leakage: hd nand3_1 stack against ngspice (runs ngspice)"

    # Before the junctions of inner nodes were counted the model gave -70.9%
    # here in the CI run of f62f61c, because ngspice leaks to the bulk at
    # every diffusion of the stack and the card only at its drain.
    test stack_leaks_at_every_diffusion {hd nand3_1 A=1 B=0 C=0 at tt_025C_1v80, with and without junctions} -body {
        set keys {}
        foreach device [dict get [::pulsemargin::kit::netlist hd nand3_1] devices] {
            lappend keys [::pulsemargin::stack::device_key $device]
        }
        set cards [::pulsemargin::stack::cards_at tt ekv2 25 $keys]
        set junctions [::pulsemargin::junction::at tt 25 $keys]
        set state [state_of hd nand3_1 100]
        set measured [lindex [::pulsemargin::leakage::measure [list [list hd nand3_1 $room $state]]] 0]
        set with [::pulsemargin::leakage::judge [::pulsemargin::leakage::model_power $state $cards 1.8 $junctions] $measured]
        set without [::pulsemargin::leakage::judge [::pulsemargin::leakage::model_power $state $cards 1.8] $measured]
        puts [format "leakage: hd nand3_1 A=1 B=0 C=0 with junctions %+.1f%%, without %+.1f%%" \
            [expr {100 * [dict get $with error]}] [expr {100 * [dict get $without error]}]]
        list [dict get $with verdict] [dict get $without verdict]
    } -result {pass fail}

    # With the bottom device on, the inner nodes' junctions need more current
    # at the march's first step than the off devices above pass, so the
    # solver marches below it
    test cold_stack_marches_below_its_first_step {hd nand3_1 A=0 B=0 C=1 at tt_n40C_1v80, cards of f62f61c} -body {
        set cards [::pulsemargin::read_dict [file join [::pulsemargin::root] tests cases leakage hd_nand3_1_n40C.dict]]
        set junctions [::pulsemargin::junction::at tt -40 [dict keys $cards]]
        set state [state_of hd nand3_1 001]
        set corner [::pulsemargin::arcs::corner tt_n40C_1v80]
        set measured [lindex [::pulsemargin::leakage::measure [list [list hd nand3_1 $corner $state]]] 0]
        set result [::pulsemargin::leakage::judge [::pulsemargin::leakage::model_power $state $cards 1.8 $junctions] $measured]
        puts [format "leakage: hd nand3_1 A=0 B=0 C=1 at tt_n40C_1v80 %+.1f%%" [expr {100 * [dict get $result error]}]]
        dict get $result verdict
    } -result pass

    # In the middle device of this stack, the card's drain leakage less the
    # measured junction is the difference of two fits of the same junction,
    # about 4e-17 A, and it fell from 0.11 V to 0.4 V of drain, so the march
    # found no first node that lifted the top to 0.8 V and the cell had no
    # leakage figure. A difference within the junction fit's limit is left out.
    test cold_hdll_stack_reaches_its_output {hdll nand3_1 A=1 B=0 C=0 at tt_n40C_0v80, cards in tests/cases/leakage} -body {
        set cards [::pulsemargin::read_dict [file join [::pulsemargin::root] tests cases leakage hdll_nand3_1_n40C.dict]]
        set junctions [::pulsemargin::junction::at tt -40 [dict keys $cards]]
        set state [state_of hdll nand3_1 100]
        set corner [::pulsemargin::arcs::corner tt_n40C_0v80]
        set measured [lindex [::pulsemargin::leakage::measure [list [list hdll nand3_1 $corner $state]]] 0]
        set result [::pulsemargin::leakage::judge [::pulsemargin::leakage::model_power $state $cards 0.8 $junctions] $measured]
        puts [format "leakage: hdll nand3_1 A=1 B=0 C=0 at tt_n40C_0v80 %+.1f%%" [expr {100 * [dict get $result error]}]]
        dict get $result verdict
    } -result pass

    puts "leakage: hd nand3_1 stack nodes against ngspice (runs ngspice)"

    # Nodes from the rail up: a_109_47# under C, a_193_47# under A. With the
    # switching device B moved to the top or the bottom of the stack, the
    # model's nodes move by 0.6 V or more, far past the 5 mV held here.
    test stack_nodes_match_an_operating_point {hd nand3_1 B->Y fall at tt_025C_1v80, B and Y at 0.9 V} -body {
        foreach edge [lindex [::pulsemargin::arcs::edges hd nand3_1] 1] {
            if {[string match "*B->Y fall*" [::pulsemargin::arcs::label $edge]]} {
                break
            }
        }
        set cards [::pulsemargin::stack::cards_at tt ekv2 25 [::pulsemargin::arcs::keys $edge]]
        set levels [::pulsemargin::stack::prepare [dict get $edge pull] $cards]
        lassign [::pulsemargin::stack::measure_op $edge $room 0.9 0.9] measured current
        set verdicts {}
        foreach order {{0 1 2} {0 2 1} {1 0 2}} {
            set chain [lmap index $order {lindex $levels $index}]
            lassign [::pulsemargin::stack::operating_point $chain 0.9 1.8 0.9] nodes model
            set worst 0.0
            foreach node [lrange $nodes 0 end-1] value $measured {
                set worst [expr {max($worst, abs($node - $value))}]
            }
            set error [expr {$model / $current - 1.0}]
            puts [format "leakage: hd nand3_1 order %s nodes %s V against ngspice %s V, current %+.2f%%" \
                [join $order] [join [lmap node [lrange $nodes 0 end-1] {format %.5f $node}]] \
                [join [lmap value $measured {format %.5f $value}]] [expr {100 * $error}]]
            lappend verdicts [expr {$worst <= 0.005 && abs($error) <= 0.05 ? "pass" : "miss"}]
        }
        set verdicts
    } -result {pass miss miss}

    # Restore the build folder
    if {$saved_build eq ""} {
        unset -nocomplain ::env(PULSE_MARGIN_BUILD)
    } else {
        set ::env(PULSE_MARGIN_BUILD) $saved_build
    }
    file delete -force $scratch
}

cleanupTests
namespace delete leakage_test
