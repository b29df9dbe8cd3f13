package require tcltest
namespace import tcltest::*
package require pulsemargin

namespace eval delay_test {
    namespace import ::tcltest::*

    # A one-channel card with no mobility reduction or DIBL
    set card [dict create device test polarity n w 1.0 l 0.15 temp 25 \
        ut [::pulsemargin::device::thermal_voltage 25] form ekv sigma_dibl 0.0 \
        channels {{n 1.3 vt 0.45 beta 2e-4 theta 0.0}}]
    set cards [dict create nfet_01v8 $card]
    proc device {name gate} {
        return [dict create name $name drain d gate $gate source s bulk VNB \
            model sky130_fd_pr__nfet_01v8 w 1.0 l 0.15 m 1 switching 0]
    }

    # Hand value of one device: I_S (F(0) - F(vd)), F(v) = ln^2(1 + exp((vg - vt - n v) / (2 n U_T)))
    proc single {card vg vd} {
        set ut [dict get $card ut]
        set n 1.3
        set vt 0.45
        set is [expr {2.0 * $n * 2e-4 * $ut * $ut}]
        set f0 [expr {log(1.0 + exp(($vg - $vt) / (2.0 * $n * $ut))) ** 2}]
        set f1 [expr {log(1.0 + exp(($vg - $vt - $n * $vd) / (2.0 * $n * $ut))) ** 2}]
        return [expr {$is * ($f0 - $f1)}]
    }

    puts "delay: stack solver"

    # Equal devices in series share F at every internal node, so a chain of
    # k of them carries exactly 1/k of one device's current.
    test two_stack_carries_half {hand calculation at 0.8 V} -body {
        set levels [::pulsemargin::stack::prepare [list [list [device a G]] [list [device b G]]] $cards]
        set chain [lindex [::pulsemargin::stack::chain_currents $levels 0.8 0.8 {0.4}] 0]
        expr {abs($chain / ([single $card 0.8 0.4] / 2.0) - 1.0) < 2e-3}
    } -result 1

    test three_stack_carries_a_third {hand calculation at 0.6 V, drain at the supply} -body {
        set levels [::pulsemargin::stack::prepare \
            [list [list [device a G]] [list [device b G]] [list [device c G]]] $cards]
        set chain [lindex [::pulsemargin::stack::chain_currents $levels 0.6 0.6 {0.6}] 0]
        expr {abs($chain / ([single $card 0.6 0.6] / 3.0) - 1.0) < 2e-3}
    } -result 1

    test parallel_fingers_add {two fingers carry twice one} -body {
        set levels [::pulsemargin::stack::prepare [list [list [device a G] [device b G]]] $cards]
        set chain [lindex [::pulsemargin::stack::chain_currents $levels 0.7 0.7 {0.35}] 0]
        expr {abs($chain / (2.0 * [single $card 0.7 0.35]) - 1.0) < 1e-9}
    } -result 1

    test factor_of_two_is_caught {a doubled width does not pass as one} -body {
        set levels [::pulsemargin::stack::prepare [list [list [device a G] [device b G]]] $cards]
        set chain [lindex [::pulsemargin::stack::chain_currents $levels 0.7 0.7 {0.35}] 0]
        expr {abs($chain / [single $card 0.7 0.35] - 1.0) < 2e-3}
    } -result 0

    test switching_device_sees_the_drive {a switching gate at 0.3 V} -body {
        set switching [dict replace [device a A] switching 1]
        set levels [::pulsemargin::stack::prepare [list [list $switching]] $cards]
        set chain [lindex [::pulsemargin::stack::chain_currents $levels 0.3 0.8 {0.8}] 0]
        expr {abs($chain / [single $card 0.3 0.8] - 1.0) < 1e-9}
    } -result 1

    # The drain solve must return the bisection's own answer, whether its
    # regula falsi finds the interval or the bisection runs in full.
    proc bisected_drain {level drive supply vs current high} {
        set low_log [expr {log(1e-16)}]
        set high_log [expr {log($high - $vs)}]
        for {set step 0} {$step < 24} {incr step} {
            set middle [expr {0.5 * ($low_log + $high_log)}]
            if {[::pulsemargin::stack::level_current $level $drive $supply $vs [expr {$vs + exp($middle)}]] < $current} {
                set low_log $middle
            } else {
                set high_log $middle
            }
        }
        return [expr {$vs + exp(0.5 * ($low_log + $high_log))}]
    }

    test drain_solve_equals_bisection {currents from 1e-24 A, below what 1e-16 V passes, to 1e-4 A, above what the level passes, source at 0 and 0.2 V} -body {
        set level [lindex [::pulsemargin::stack::prepare [list [list [device a G]]] $cards] 0]
        set same {}
        foreach vs {0.0 0.2} {
            foreach current {1e-24 1e-20 1e-15 1e-12 1e-9 1e-7 1e-6 1e-4} {
                set solved [::pulsemargin::stack::solve_drain $level 0.8 0.8 $vs $current 1.6]
                if {$solved eq ""} {
                    lappend same none
                    continue
                }
                lappend same [expr {$solved == [bisected_drain $level 0.8 0.8 $vs $current 1.6]}]
            }
        }
        set same
    } -result {1 1 1 1 1 1 1 none 1 1 1 1 1 1 none none}

    # The march leaves out the steps below the last point under the lowest
    # output; the currents must equal those of a march from the first step.
    proc full_march {levels drive supply outputs} {
        rename ::pulsemargin::stack::march_start ::pulsemargin::stack::march_start_kept
        proc ::pulsemargin::stack::march_start {args} {return 0}
        try {
            return [::pulsemargin::stack::chain_currents $levels $drive $supply $outputs]
        } finally {
            rename ::pulsemargin::stack::march_start {}
            rename ::pulsemargin::stack::march_start_kept ::pulsemargin::stack::march_start
        }
    }

    test skipped_march_steps_leave_the_currents_unchanged {three-stack switching at the bottom, 33 outputs to 0.5 V, drives of 0.25, 0.5 and 0.8 V} -body {
        set levels [::pulsemargin::stack::prepare \
            [list [list [dict replace [device a A] switching 1]] [list [device b G]] [list [device c G]]] $cards]
        set outputs {}
        for {set index 0} {$index <= 32} {incr index} {
            lappend outputs [expr {0.5 * $index / 32}]
        }
        set same {}
        foreach drive {0.25 0.5 0.8} {
            set skipped [::pulsemargin::stack::chain_currents $levels $drive 0.8 $outputs]
            set whole [full_march $levels $drive 0.8 $outputs]
            lappend same [list [llength $skipped] \
                [expr {[::pulsemargin::stack::march_start $levels $drive 0.8 $outputs 1.6] > 0}] \
                [expr {$skipped eq $whole}]]
        }
        set same
    } -result {{33 1 1} {33 1 1} {33 1 1}}

    test march_start_ignores_its_hint {hints below, at and above the start, and at both ends} -body {
        set levels [::pulsemargin::stack::prepare \
            [list [list [device a G]] [list [device b G]] [list [device c G]]] $cards]
        set start [::pulsemargin::stack::march_start $levels 0.8 0.8 {0.0 0.025 0.8} 1.6]
        set found {}
        foreach hint [list 0 [expr {$start - 3}] $start [expr {$start + 1}] [expr {$start + 7}] 100] {
            lappend found [expr {[::pulsemargin::stack::march_start $levels 0.8 0.8 {0.0 0.025 0.8} 1.6 $hint] == $start}]
        }
        set found
    } -result {1 1 1 1 1 1}

    test march_starts_past_the_first_step {drive 0.8 V, lowest output 25 mV} -body {
        set levels [::pulsemargin::stack::prepare \
            [list [list [device a G]] [list [device b G]] [list [device c G]]] $cards]
        expr {[::pulsemargin::stack::march_start $levels 0.8 0.8 {0.0 0.025 0.8} 1.6] > 50}
    } -result 1

    puts "delay: drive table lookup"

    # Two 3 by 3 tables whose entries all differ; each network's asinh
    # values are looked up bilinearly, and the net current is
    # 1e-15 (sinh(pull) - sinh(oppose)).
    set pull {{0.5 1.0 2.5} {4.0 6.0 7.5} {9.0 10.5 13.0}}
    set oppose {{12.0 11.0 9.5} {8.0 7.0 5.5} {3.0 2.0 0.25}}
    proc bilinear {rows fp fu} {
        set ip [expr {int($fp)}]
        set iu [expr {int($fu)}]
        set ap [expr {$fp - $ip}]
        set au [expr {$fu - $iu}]
        set a [lindex $rows $ip $iu]
        set b [lindex $rows $ip [expr {$iu + 1}]]
        set c [lindex $rows [expr {$ip + 1}] $iu]
        set d [lindex $rows [expr {$ip + 1}] [expr {$iu + 1}]]
        return [expr {(1 - $ap) * ((1 - $au) * $a + $au * $b) + $ap * ((1 - $au) * $c + $au * $d)}]
    }
    proc expected {pull oppose fp fu} {
        return [expr {1e-15 * (sinh([bilinear $pull $fp $fu]) - sinh([bilinear $oppose $fp $fu]))}]
    }

    test lookup_off_grid_first_cell {both axes between points} -body {
        set value [::pulsemargin::predict::lookup $pull $oppose 2.5 1.999999999 0.1 0.2]
        expr {abs($value / [expected $pull $oppose 0.25 0.5] - 1.0) < 1e-9}
    } -result 1

    test lookup_last_interval {both axes in the last interval} -body {
        set value [::pulsemargin::predict::lookup $pull $oppose 2.5 1.999999999 0.7 0.62]
        expr {abs($value / [expected $pull $oppose 1.75 1.55] - 1.0) < 1e-9}
    } -result 1

    test lookup_by_hand {centre of the last cell: means 9.25 and 3.6875} -body {
        set value [::pulsemargin::predict::lookup $pull $oppose 2.5 1.999999999 0.6 0.6]
        expr {abs($value / (1e-15 * (sinh(9.25) - sinh(3.6875))) - 1.0) < 1e-9}
    } -result 1

    test lookup_is_zero_where_the_networks_meet {pull and oppose both 6.5 at fp 1, fu 4/3} -body {
        set value [::pulsemargin::predict::lookup $pull $oppose 2.5 1.999999999 0.4 [expr {4.0 / 3.0 / 2.5}]]
        expr {abs($value) < 1e-9 * 1e-15 * sinh(6.5)}
    } -result 1

    # The net current changes sign inside the middle cells; it must not jump
    # where a lookup crosses from one cell to the next on either axis.
    test lookup_is_continuous_across_cells {just below and just above each inner grid line} -body {
        set jumps {}
        foreach {p u axis} {0.4 0.3 p 0.4 0.7 p 0.3 0.4 u 0.7 0.4 u} {
            if {$axis eq "p"} {
                set below [::pulsemargin::predict::lookup $pull $oppose 2.5 1.999999999 [expr {$p - 1e-12}] $u]
                set above [::pulsemargin::predict::lookup $pull $oppose 2.5 1.999999999 [expr {$p + 1e-12}] $u]
            } else {
                set below [::pulsemargin::predict::lookup $pull $oppose 2.5 1.999999999 $p [expr {$u - 1e-12}]]
                set above [::pulsemargin::predict::lookup $pull $oppose 2.5 1.999999999 $p [expr {$u + 1e-12}]]
            }
            lappend jumps [expr {abs($above - $below) < 1e-6 * max(abs($above), abs($below))}]
        }
        set jumps
    } -result {1 1 1 1}

    test lookup_holds_past_the_end {beyond the table the edge value stands} -body {
        set inside [::pulsemargin::predict::lookup $pull $oppose 2.5 1.999999999 0.8 0.8]
        set outside [::pulsemargin::predict::lookup $pull $oppose 2.5 1.999999999 0.9 0.95]
        expr {abs($outside / $inside - 1.0) < 1e-6}
    } -result 1

    puts "delay: settling integral and integration"

    # Pull tables linear in the output's cell index, nothing opposing, so
    # that J = 1e-15 sinh(0.5 + 4u) at the settled input and the integral of
    # du / J is ln tanh(A / 2) / (4e-15) between its ends.
    proc linear_model {supply} {
        set pull {}
        set oppose {}
        for {set i 0} {$i <= 4} {incr i} {
            set row {}
            for {set j 0} {$j <= 4} {incr j} {
                lappend row [expr {0.5 + $j}]
            }
            lappend pull $row
            lappend oppose [lrepeat 5 0.0]
        }
        set thresholds [dict create input_threshold_pct_rise 0.5 input_threshold_pct_fall 0.5 \
            output_threshold_pct_rise 0.5 output_threshold_pct_fall 0.5 \
            slew_lower_threshold_pct_rise 0.2 slew_lower_threshold_pct_fall 0.2 \
            slew_upper_threshold_pct_rise 0.8 slew_upper_threshold_pct_fall 0.8 derate 1.0]
        set model [dict create supply $supply points 4 pull $pull oppose $oppose on_current 1e-6 \
            thresholds $thresholds sense negative_unate edge fall cpar 1e-15 cmiller 0.0]
        dict set model settle [::pulsemargin::predict::settle_table $model]
        return $model
    }
    proc closed_form {low high} {
        set a [expr {0.5 + 4.0 * $low}]
        set b [expr {0.5 + 4.0 * $high}]
        return [expr {(log(tanh($b / 2.0)) - log(tanh($a / 2.0))) / 4e-15}]
    }

    test settling_integral_in_one_cell {0.1 V to 0.2 V against the closed form} -body {
        set model [linear_model 1.0]
        set settled [::pulsemargin::predict::input_rows [dict get $model pull] [dict get $model oppose] 4.0 3.999999999 1.0]
        set value [::pulsemargin::predict::settle_integral $settled 4.0 3.999999999 0.1 0.2]
        expr {abs($value / [closed_form 0.1 0.2] - 1.0) < 1e-8}
    } -result 1

    test settling_integral_across_cells {0.1 V to 0.9 V, into the last cell, against the closed form} -body {
        set model [linear_model 1.0]
        set settled [::pulsemargin::predict::input_rows [dict get $model pull] [dict get $model oppose] 4.0 3.999999999 1.0]
        set value [::pulsemargin::predict::settle_span $model $settled 4.0 3.999999999 0.1 0.9]
        expr {abs($value / [closed_form 0.1 0.9] - 1.0) < 1e-8}
    } -result 1

    test settling_integral_stalls_where_the_opposing_current_wins {J below zero in the second cell, not in the first} -body {
        set model [linear_model 1.0]
        dict set model oppose [lrepeat 5 {0.0 0.0 9.0 0.0 0.0}]
        set settled [::pulsemargin::predict::input_rows [dict get $model pull] [dict get $model oppose] 4.0 3.999999999 1.0]
        set below [::pulsemargin::predict::settle_integral $settled 4.0 3.999999999 0.05 0.2]
        list [::pulsemargin::predict::settle_integral $settled 4.0 3.999999999 0.3 0.45] \
            [expr {abs($below / [closed_form 0.05 0.2] - 1.0) < 1e-8}]
    } -result {Inf 1}

    test settling_integral_near_a_stall_is_undecided {J falls to zero at 0 V, integrated from 1e-14 V} -body {
        set model [linear_model 1.0]
        dict set model oppose [lrepeat 5 {0.5 1.0 1.5 2.0 2.5}]
        set settled [::pulsemargin::predict::input_rows [dict get $model pull] [dict get $model oppose] 4.0 3.999999999 1.0]
        ::pulsemargin::predict::settle_integral $settled 4.0 3.999999999 1e-14 0.2
    } -returnCodes error -match glob -result {settling integral undecided between *}

    # A constant 1 uA into 2 fF moves the output at 0.5 V/ns from 1 V, so it
    # crosses 0.8, 0.5 and 0.2 V at 0.4, 1.0 and 1.6 ns, after a 10 ps ramp
    # and during a 10 ns one. The input reaches 50% at 5 ps and 5 ns.
    proc constant_model {} {
        set value [expr {log(1e9 + sqrt(1e18 + 1.0))}]
        set model [linear_model 1.0]
        dict set model pull [lrepeat 5 [lrepeat 5 $value]]
        dict set model settle [::pulsemargin::predict::settle_table $model]
        return $model
    }

    test integration_by_hand_after_the_ramp {crossings from the settling integral} -body {
        lassign [::pulsemargin::predict::integrate [constant_model] 6e-12 1e-15] delay transition
        list [expr {abs($delay / 0.995e-9 - 1.0) < 1e-6}] [expr {abs($transition / 1.2e-9 - 1.0) < 1e-6}]
    } -result {1 1}

    test integration_by_hand_during_the_ramp {crossings from the steps} -body {
        lassign [::pulsemargin::predict::integrate [constant_model] 6e-9 1e-15] delay transition
        list [expr {abs($delay / -4e-9 - 1.0) < 1e-6}] [expr {abs($transition / 1.2e-9 - 1.0) < 1e-6}]
    } -result {1 1}

    test integration_step_given_by_the_caller {the default step, the same step given, then a coarser one} -body {
        set model [constant_model]
        set pull {}
        for {set i 0} {$i <= 4} {incr i} {
            lappend pull [lmap j {0 1 2 3 4} {expr {18.0 + 0.5 * $i + 0.25 * $j}}]
        }
        dict set model pull $pull
        dict set model settle [::pulsemargin::predict::settle_table $model]
        set default [::pulsemargin::predict::integrate $model 6e-9 1e-15]
        set same [::pulsemargin::predict::integrate $model 6e-9 1e-15 $::pulsemargin::predict::step_fraction]
        set coarse [::pulsemargin::predict::integrate $model 6e-9 1e-15 0.04]
        list [expr {$default eq $same}] [expr {$default ne $coarse}] $::pulsemargin::predict::step_fraction
    } -result {1 1 0.005}

    # At 0.01 of V_DD a step put this model 0.69 ps off at 2860 ps, where
    # the interpolation budget is 0.49 ps, and the table could not be refined
    # to the budget.
    test default_step_holds_slow_inputs_of_inv_4 {hd inv_4 A->Y fall at tt_025C_1v80, 12.44 fF, against a 0.0003 step} -body {
        set model [::pulsemargin::read_dict [file join [::pulsemargin::root] tests cases delay inv_4_fall_025C.dict]]
        set worst 0.0
        foreach slew {2743.7e-12 2801.5e-12 2860.4e-12 2920.6e-12 2982.1e-12} {
            set default [::pulsemargin::predict::integrate $model $slew 12.44e-15]
            set fine [::pulsemargin::predict::integrate $model $slew 12.44e-15 0.0003]
            foreach value $default reference $fine {
                set worst [expr {max($worst, abs($value - $reference))}]
            }
        }
        expr {$worst < 0.2e-12}
    } -result 1

    # With the weak-inversion card the pull-down leaves a stiff equilibrium
    # 50 mV from its starting rail at slow inputs. The steps rang about it
    # and took more than the step limit at 564 ns, and a linear implicit
    # step at 100 ns passed over the point where the output leaves it,
    # which put the transition 7% off.
    test weak_inversion_card_integrates_slow_inputs {hd nand3_1 A->Y fall at tt_050C_1v80 with the wi card, against a 0.0002 step} -body {
        set model [::pulsemargin::read_dict [file join [::pulsemargin::root] tests cases delay nand3_1_fall_wi_050C.dict]]
        set worst 0.0
        foreach slew {564.4e-9 100e-9} {
            set default [::pulsemargin::predict::integrate $model $slew 0.5e-15]
            set fine [::pulsemargin::predict::integrate $model $slew 0.5e-15 0.0002]
            foreach value $default reference $fine {
                set worst [expr {max($worst, abs($value / $reference - 1.0))}]
            }
        }
        expr {$worst < 1e-3}
    } -result 1

    # The Miller charge lifts this output past its starting rail before it
    # turns. Solving the step in full where it turned put the trajectory up
    # to 10.8 ps off at 14.16 ns, and the transition 0.31% off, while the
    # next input transition was 0.01% off, so the table could not be refined
    # to the interpolation budget.
    test turn_past_the_rail_follows_the_fine_step {hd nand3_1 B->Y fall at tt_n40C_0v80, 0.62 fF, 9.4 to 14.2 ns, against a 0.0005 step} -body {
        set model [::pulsemargin::read_dict [file join [::pulsemargin::root] tests cases delay nand3_1_fall_n40C.dict]]
        set worst 0.0
        for {set i 0} {$i <= 20} {incr i} {
            set slew [expr {11.8e-9 * (0.8 + 0.02 * $i)}]
            set default [::pulsemargin::predict::integrate $model $slew 0.6232e-15]
            set fine [::pulsemargin::predict::integrate $model $slew 0.6232e-15 0.0005]
            foreach value $default reference $fine {
                set worst [expr {max($worst, abs($value / $reference - 1.0))}]
            }
        }
        expr {$worst < 5e-4}
    } -result 1

    puts "delay: implicit step"

    # A constant 1 uA into 1 fF over 0.1 ns moves the output 0.1 V
    test implicit_step_by_hand_between_start_and_end {root between u and the overshoot} -body {
        set input [::pulsemargin::predict::input_rows [dict get [constant_model] pull] \
            [dict get [constant_model] oppose] 4.0 [expr {4.0 - 1e-9}] 0.5]
        set v [::pulsemargin::predict::implicit_step $input 4.0 [expr {4.0 - 1e-9}] 0.8 0.5 1e-10 1e-15 0.0]
        expr {abs($v - 0.7) < 1e-8}
    } -result 1

    test implicit_step_by_hand_before_the_start {overshoot on the other side, so the search widens below u} -body {
        set input [::pulsemargin::predict::input_rows [dict get [constant_model] pull] \
            [dict get [constant_model] oppose] 4.0 [expr {4.0 - 1e-9}] 0.5]
        set v [::pulsemargin::predict::implicit_step $input 4.0 [expr {4.0 - 1e-9}] 0.8 0.9 1e-10 1e-15 0.0]
        expr {abs($v - 0.7) < 1e-8}
    } -result 1

    test implicit_step_by_hand_past_the_end {a drive of 3 uA against 1 uA, so the search widens above the end} -body {
        set input [::pulsemargin::predict::input_rows [dict get [constant_model] pull] \
            [dict get [constant_model] oppose] 4.0 [expr {4.0 - 1e-9}] 0.5]
        set v [::pulsemargin::predict::implicit_step $input 4.0 [expr {4.0 - 1e-9}] 0.8 0.85 1e-10 1e-15 3e-6]
        expr {abs($v - 1.0) < 1e-8}
    } -result 1

    test implicit_step_without_span_fails {end equal to the start} -body {
        set input [::pulsemargin::predict::input_rows [dict get [constant_model] pull] \
            [dict get [constant_model] oppose] 4.0 [expr {4.0 - 1e-9}] 0.5]
        ::pulsemargin::predict::implicit_step $input 4.0 [expr {4.0 - 1e-9}] 0.8 0.8 1e-10 1e-15 0.0
    } -returnCodes error -result {implicit step has no span (u 0.8, end 0.8)}

    test implicit_step_of_garbled_end_fails {end not a number} -body {
        set input [::pulsemargin::predict::input_rows [dict get [constant_model] pull] \
            [dict get [constant_model] oppose] 4.0 [expr {4.0 - 1e-9}] 0.5]
        ::pulsemargin::predict::implicit_step $input 4.0 [expr {4.0 - 1e-9}] 0.8 0.8x 1e-10 1e-15 0.0
    } -returnCodes error -match glob -result {*0.8x*}

    test integration_that_stalls_fails {an opposing current that wins below 0.4 V} -body {
        set model [constant_model]
        dict set model oppose [lrepeat 5 {30.0 30.0 0.0 0.0 0.0}]
        dict set model settle [::pulsemargin::predict::settle_table $model]
        ::pulsemargin::predict::integrate $model 6e-12 1e-15
    } -returnCodes error -match glob -result {no output crossing: the output stalls above 0.2 V*}

    puts "delay: residual interpolation"

    # Two loads, three x values each, every entry different, rows out of order
    set residual_rows [::pulsemargin::predict::residual_columns {
        {1.0 1e-14 0.40 0.45} {0.1 1e-15 0.10 0.20} {10.0 1e-15 0.70 0.60}
        {0.1 1e-14 0.15 0.25} {1.0 1e-15 0.30 0.50} {10.0 1e-14 0.90 0.80}
    }]

    # The expected values come from scipy's PchipInterpolator on the same samples in log x.
    # With two loads the load axis is linear in log load.
    test residual_off_grid_both_axes {x and load between samples} -body {
        lassign [::pulsemargin::predict::residual_at $residual_rows [expr {sqrt(0.1)}] [expr {sqrt(1e-15 * 1e-14)}]] d s
        list [format %.6f $d] [format %.6f $s]
    } -result {0.214063 0.357528}

    test residual_last_interval {x in the last interval, load at the upper sample} -body {
        lassign [::pulsemargin::predict::residual_at $residual_rows [expr {10.0 ** 0.75}] 1e-14] d s
        list [format %.6f $d] [format %.6f $s]
    } -result {0.749609 0.697479}

    test interpolation_keeps_a_peak {0, 1, 0 at x 1, 10, 100: no overshoot either side} -body {
        set values [lmap x {2.0 5.0 20.0 50.0} {::pulsemargin::predict::interpolate_log {1.0 10.0 100.0} {0.0 1.0 0.0} $x}]
        list [expr {[tcl::mathfunc::max {*}$values] <= 1.0}] [expr {[tcl::mathfunc::min {*}$values] >= 0.0}] \
            [expr {[lindex $values 1] > [lindex $values 0]}] [expr {[lindex $values 2] > [lindex $values 3]}]
    } -result {1 1 1 1}

    test interpolation_has_no_kink_at_a_sample {slopes in log x either side of x = 1} -body {
        set xs {0.1 1.0 10.0 100.0}
        set ys {0.10 0.30 0.70 0.75}
        set step 1e-6
        set left [expr {([::pulsemargin::predict::interpolate_log $xs $ys 1.0]
                         - [::pulsemargin::predict::interpolate_log $xs $ys [expr {exp(-$step)}]]) / $step}]
        set right [expr {([::pulsemargin::predict::interpolate_log $xs $ys [expr {exp($step)}]]
                          - [::pulsemargin::predict::interpolate_log $xs $ys 1.0]) / $step}]
        expr {abs($left - $right) < 1e-4}
    } -result 1

    test residual_held_beyond_samples {x past the last sample keeps its value} -body {
        lassign [::pulsemargin::predict::residual_at $residual_rows 100.0 1e-15] d s
        list $d $s
    } -result {0.70 0.60}

    puts "delay: corner blend weights"

    set items {
        {vdd 0.6 temp -40} {vdd 0.6 temp 125} {vdd 1.0 temp -40}
        {vdd 1.0 temp 125} {vdd 1.8 temp -40} {vdd 1.8 temp 125}
    }
    test weights_sum_to_one {0.8 V and 25 C} -body {
        set weights [::pulsemargin::predict::weights $items 0.8 25]
        format %.9f [tcl::mathop::+ {*}$weights]
    } -result 1.000000000

    test weights_by_hand {0.8 V blends 0.6 and 1.0 V in 1/V: (1/0.8 - 1/0.6) / (1/1.0 - 1/0.6) = 0.625} -body {
        set weights [::pulsemargin::predict::weights $items 0.8 -40]
        lmap value $weights {format %.4f $value}
    } -result {0.3750 0.0000 0.6250 0.0000 0.0000 0.0000}

    test weights_hold_outside_range {2.0 V and 150 C take the nearest training corner} -body {
        set weights [::pulsemargin::predict::weights $items 2.0 150]
        lmap value $weights {format %.4f $value}
    } -result {0.0000 0.0000 0.0000 0.0000 0.0000 1.0000}

    puts "delay: corner names"

    test corner_name_in_the_kits_style {25, 125 and -5 C} -body {
        list [::pulsemargin::arcs::corner_name tt 25 1.8] [::pulsemargin::arcs::corner_name tt 125 0.7] \
            [::pulsemargin::arcs::corner_name ss -5 1.6]
    } -result {tt_025C_1v80 tt_125C_0v70 ss_n05C_1v60}

    test corner_name_round_trip {tt_n40C_0v80} -body {
        set corner [::pulsemargin::arcs::corner tt_n40C_0v80]
        list [dict get $corner temp] [dict get $corner vdd] \
            [::pulsemargin::arcs::corner_name tt [dict get $corner temp] [dict get $corner vdd]]
    } -result {-40 0.8 tt_n40C_0v80}

    test garbled_corner_fails {a name not in the kit's style} -body {
        ::pulsemargin::arcs::corner tt_25C_1.8V
    } -returnCodes error -result {corner tt_25C_1.8V is not of the form tt_025C_1v80}
}

cleanupTests
namespace delete delay_test
