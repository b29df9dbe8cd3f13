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

    test march_starts_past_the_first_step {drive 0.8 V, lowest output 25 mV} -body {
        set levels [::pulsemargin::stack::prepare \
            [list [list [device a G]] [list [device b G]] [list [device c G]]] $cards]
        expr {[::pulsemargin::stack::march_start $levels 0.8 0.8 {0.0 0.025 0.8} 1.6] > 50}
    } -result 1

    puts "delay: drive table lookup"

    # A 3 by 3 table whose entries all differ; asinh values are looked up
    # bilinearly and returned as 1e-15 sinh(value).
    set rows {{0.5 1.0 2.5} {4.0 6.0 7.5} {9.0 10.5 13.0}}
    proc expected {rows fp fu} {
        set ip [expr {int($fp)}]
        set iu [expr {int($fu)}]
        set ap [expr {$fp - $ip}]
        set au [expr {$fu - $iu}]
        set a [lindex $rows $ip $iu]
        set b [lindex $rows $ip [expr {$iu + 1}]]
        set c [lindex $rows [expr {$ip + 1}] $iu]
        set d [lindex $rows [expr {$ip + 1}] [expr {$iu + 1}]]
        return [expr {1e-15 * sinh((1 - $ap) * ((1 - $au) * $a + $au * $b) + $ap * ((1 - $au) * $c + $au * $d))}]
    }

    test lookup_off_grid_first_cell {both axes between points} -body {
        set value [::pulsemargin::predict::lookup $rows 2.5 1.999999999 0.1 0.2]
        expr {abs($value / [expected $rows 0.25 0.5] - 1.0) < 1e-9}
    } -result 1

    test lookup_last_interval {both axes in the last interval} -body {
        set value [::pulsemargin::predict::lookup $rows 2.5 1.999999999 0.7 0.62]
        expr {abs($value / [expected $rows 1.75 1.55] - 1.0) < 1e-9}
    } -result 1

    test lookup_by_hand {centre of the last cell: mean of 6.0 7.5 10.5 13.0} -body {
        set value [::pulsemargin::predict::lookup $rows 2.5 1.999999999 0.6 0.6]
        expr {abs($value / (1e-15 * sinh(9.25)) - 1.0) < 1e-9}
    } -result 1

    # Where the net current changes sign inside a cell, the currents
    # themselves are interpolated: 1e-15 sinh(-2), sinh(1), sinh(-1), sinh(3).
    test lookup_across_a_sign_change {linear in current, not in asinh} -body {
        set signed {{-2.0 1.0} {-1.0 3.0}}
        set value [::pulsemargin::predict::lookup $signed 1.0 0.999999999 0.5 0.25]
        set expected [expr {1e-15 * (0.5 * (0.75 * sinh(-2.0) + 0.25 * sinh(1.0))
                                     + 0.5 * (0.75 * sinh(-1.0) + 0.25 * sinh(3.0)))}]
        expr {abs($value / $expected - 1.0) < 1e-9}
    } -result 1

    test lookup_holds_past_the_end {beyond the table the edge value stands} -body {
        set inside [::pulsemargin::predict::lookup $rows 2.5 1.999999999 0.8 0.8]
        set outside [::pulsemargin::predict::lookup $rows 2.5 1.999999999 0.9 0.95]
        expr {abs($outside / $inside - 1.0) < 1e-6}
    } -result 1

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
