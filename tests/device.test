package require tcltest
namespace import tcltest::*
package require pulsemargin

namespace eval device_test {
    namespace import ::tcltest::*

    proc card {form channels {sigma 0.0} {temp 25}} {
        return [dict create device nfet_01v8 polarity n w 0.65 l 0.15 temp $temp \
            ut [::pulsemargin::device::thermal_voltage $temp] form $form sigma_dibl $sigma channels $channels]
    }

    proc near {value expected {tolerance 1e-6}} {
        return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
    }

    # Hand values at 25 C, vg 0.6, vs 0, vd 0.6, n 1.3, vt 0.45, beta 1e-4:
    #   U_T = 8.617333e-5 * 298.15 = 0.0256926 V
    #   I_S = 2 * 1.3 * 1e-4 * 0.0256926^2 = 1.716282e-7 A
    #   forward = 0.15 / (2 * 1.3 * 0.0256926) = 2.245485, ln(1 + e^f) = 2.346123
    #   reverse = (0.15 - 1.3 * 0.6) / (2 * 1.3 * 0.0256926) = -9.431038, ln(1 + e^r) = 8.01927e-5
    #   ekv: I_S * (2.346123^2 - 8.01927e-5^2) = 9.446923e-7 A
    #   wi:  I_S * exp(0.15 / (1.3 * 0.0256926)) * (1 - exp(-0.6 / 0.0256926)) = 1.531061e-5 A
    set main {n 1.3 vt 0.45 beta 1e-4 theta 0.0}

    test thermal_voltage_at_25C {U_T is k T / q in kelvin} -body {
        near [::pulsemargin::device::thermal_voltage 25] 0.0256925791
    } -result 1

    test ekv_matches_hand_value {one channel, theta 0} -body {
        near [::pulsemargin::device::current [card ekv [list $main]] 0.6 0.0 0.6] 9.446923e-7
    } -result 1

    # 2 n beta U_T^2 = 1.716282e-7 A, times exp(-0.15 / (1.3 U_T)) = 0.0112098 at vg 0.3
    test wi_matches_hand_value_below_threshold {exponential limit at vg 0.3} -body {
        near [::pulsemargin::device::current [card wi [list {n 1.3 vt 0.45 beta 1e-4}]] 0.3 0.0 0.6] 1.923911e-9
    } -result 1

    # Above threshold the exponential continues as 1 + x, x = (vg - vt) / (n U_T):
    # 5.490971 at vg 0.6 and 41.41873 at vg 1.8
    test wi_grows_linearly_above_threshold {vg 0.6 and 1.8} -body {
        set card [card wi [list {n 1.3 vt 0.45 beta 1e-4}]]
        list [near [::pulsemargin::device::current $card 0.6 0.0 0.6] 9.424056e-7] \
            [near [::pulsemargin::device::current $card 1.8 0.0 0.6] 7.108625e-6]
    } -result {1 1}

    # The two-channel card takes the overdrive through a softplus: 2 * 1.3 * 0.0256926 * 2.346123
    # = 0.1567227 V, so beta_eff = 1e-4 / (1 + 2 * 0.1567227) and I = 9.446923e-7 / 1.3134454 = 7.192475e-7 A.
    # The edge channel (n 1.5, vt 0.3, beta 1e-6) gives I_S = 1.980326e-9 A,
    # forward 0.3 / (3 * 0.0256926) = 3.892163, reverse (0.3 - 0.9) / (3 * 0.0256926) = -7.784326,
    # so 1.980326e-9 * (3.912337^2 - 4.16e-4^2) = 3.031213e-8 A, and the sum is 7.495596e-7 A.
    test ekv2_sums_both_channels {main channel with theta plus edge channel} -body {
        set channels {{n 1.3 vt 0.45 beta 1e-4 theta 2.0} {n 1.5 vt 0.3 beta 1e-6 theta 0.0}}
        near [::pulsemargin::device::current [card ekv2 $channels] 0.6 0.0 0.6] 7.495596e-7
    } -result 1

    # sigma_dibl 0.05 at vds 0.6 lowers vt to 0.42, giving 1.307365e-6 A.
    test dibl_lowers_threshold {vt drops by sigma_dibl times vds} -body {
        near [::pulsemargin::device::current [card ekv [list $main] 0.05] 0.6 0.0 0.6] 1.307365e-6
    } -result 1

    # vg 1.0, vs 0.2, vd 0.8: forward (1.0 - 0.45 - 0.26) / (2.6 U_T), reverse (1.0 - 0.45 - 1.04) / (2.6 U_T),
    # giving 3.253921e-6 A.
    test source_above_bulk_uses_n {body effect through n vs} -body {
        near [::pulsemargin::device::current [card ekv [list $main]] 1.0 0.2 0.8] 3.253921e-6
    } -result 1

    test reversed_drain_gives_negative_current {vd below vs} -body {
        set forward [::pulsemargin::device::current [card ekv [list $main] 0.05] 1.0 0.2 0.8]
        set backward [::pulsemargin::device::current [card ekv [list $main] 0.05] 1.0 0.8 0.2]
        list [expr {$forward > 0}] [near $backward [expr {-$forward}] 1e-12]
    } -result {1 1}

    # lambda 0.2 at vds 0.6 scales the hand value by 1.12, giving 1.058055e-6 A.
    test lambda_scales_current_with_vds {channel-length modulation} -body {
        set lambda_card [card ekv [list $main]]
        dict set lambda_card lambda 0.2
        near [::pulsemargin::device::current $lambda_card 0.6 0.0 0.6] 1.058055e-6
    } -result 1

    test lambda_uses_vds_of_reversed_drain {vd below vs} -body {
        set lambda_card [card ekv [list $main]]
        dict set lambda_card lambda 0.2
        set forward [::pulsemargin::device::current $lambda_card 1.0 0.2 0.8]
        set backward [::pulsemargin::device::current $lambda_card 1.0 0.8 0.2]
        list [near $forward [expr {3.253921e-6 * 1.12}]] [near $backward [expr {-$forward}] 1e-12]
    } -result {1 1}

    test zero_vds_gives_zero_current {no drive without drain voltage} -body {
        ::pulsemargin::device::current [card ekv2 {{n 1.3 vt 0.45 beta 1e-4 theta 1.0} {n 1.5 vt 0.3 beta 1e-6 theta 0.0}}] 0.9 0.3 0.3
    } -result 0.0

    test deep_off_current_stays_finite {softplus far below threshold} -body {
        set value [::pulsemargin::device::current [card ekv [list $main]] -3.0 0.0 1.8]
        expr {$value > 0 && $value < 1e-30}
    } -result 1

    test correction_spline_weights_sum_to_one {inside, at a knot and past both ends} -body {
        lmap x {0.37 0.5 0.1 2.4} {
            lassign [::pulsemargin::device::spline_basis 0.3 0.1 18 $x] index b0 b1 b2 b3
            format "%d %.12f" $index [expr {$b0 + $b1 + $b2 + $b3}]
        }
    } -result {{0 1.000000000000} {2 1.000000000000} {0 1.000000000000} {14 1.000000000000}}

    # Coefficients 1, 2, 4, 8, ... so that no two are equal
    set spline [list 0.3 0.1 [lmap k [lrepeat 18 0] {expr {2.0 ** [incr count]}}]]

    # At a knot the value is (c_j + 4 c_j+1 + c_j+2) / 6
    test correction_spline_at_a_knot {0.5 V is the start of interval 2} -body {
        near [::pulsemargin::device::spline_value $spline 0.5] [expr {(8.0 + 4.0 * 16.0 + 32.0) / 6.0}]
    } -result 1

    # In the last interval (1.7 to 1.8 V) at t = 0.25 the weights are
    # 0.421875/6, 3.671875/6, 1.890625/6 and 0.015625/6 on 2^15 to 2^18.
    test correction_spline_off_knot_in_the_last_interval {1.725 V} -body {
        near [::pulsemargin::device::spline_value $spline 1.725] \
            [expr {(0.421875 * 32768 + 3.671875 * 65536 + 1.890625 * 131072 + 0.015625 * 262144) / 6.0}]
    } -result 1

    test correction_spline_is_held_past_its_ends {0 V and 1.98 V} -body {
        list [expr {[::pulsemargin::device::spline_value $spline 0.0] == [::pulsemargin::device::spline_value $spline 0.3]}] \
            [expr {[::pulsemargin::device::spline_value $spline 1.98] == [::pulsemargin::device::spline_value $spline 1.8]}]
    } -result {1 1}

    test correction_in_the_card_follows_the_spline {coefficients all different, 1.725 V and 0.55 V} -body {
        set plain [card ekv2 {{n 1.3 vt 0.5 beta 1e-4 theta 0.5}}]
        set shaped $plain
        dict set shaped correction [list 0.3 0.1 [lmap k [lrepeat 18 0] {expr {0.05 * [incr index] - 0.4}}]]
        lmap vg {1.725 0.55} {
            near [expr {[::pulsemargin::device::current $shaped $vg 0.0 0.9]
                        / [::pulsemargin::device::current $plain $vg 0.0 0.9]}] \
                [expr {exp([::pulsemargin::device::spline_value [dict get $shaped correction] $vg])}] 1e-9
        }
    } -result {1 1}

    # ln I gains s(V_GS) + d(V_GS) (1 - exp(-V_DS / 0.2)); at V_GS 0.5 V, a knot,
    # s = (0.4 + 4 * 0.5 + 0.6) / 6 = 0.5 and d = (-0.1 + 4 * 0.2 - 0.3) / 6 = 1/15
    test drain_correction_at_a_knot {vgs 0.5 V, vds 0.1 V and 1.5 V, source raised by 0.4 V} -body {
        set plain [card ekv2 {{n 1.3 vt 0.5 beta 1e-4 theta 0.5}}]
        set shaped $plain
        dict set shaped correction [list 0.3 0.1 [concat 0.0 0.0 0.4 0.5 0.6 [lrepeat 13 0.0]]]
        dict set shaped drain_correction [list 0.2 [concat 0.0 0.0 -0.1 0.2 -0.3 [lrepeat 13 0.0]]]
        lmap vds {0.1 1.5} {
            near [expr {[::pulsemargin::device::current $shaped 0.9 0.4 [expr {0.4 + $vds}]]
                        / [::pulsemargin::device::current $plain 0.9 0.4 [expr {0.4 + $vds}]]}] \
                [expr {exp(0.5 + (1.0 - exp(-$vds / 0.2)) / 15.0)}] 1e-9
        }
    } -result {1 1}

    test correction_exponent_matches_the_compiled_card {coefficients all different, off the knots} -body {
        set plain [card ekv2 {{n 1.3 vt 0.5 beta 1e-4 theta 0.5}}]
        set shaped $plain
        dict set shaped correction [list 0.3 0.1 [lmap k [lrepeat 18 0] {expr {0.05 * [incr index] - 0.4}}]]
        dict set shaped drain_correction [list 0.2 [lmap k [lrepeat 18 0] {expr {0.3 - 0.02 * [incr other]}}]]
        set correction [::pulsemargin::device::correction_of $shaped]
        lmap point {{1.725 0.0 0.9} {0.83 0.2 0.27} {1.2 0.5 1.9}} {
            lassign $point vg vs vd
            near [expr {[::pulsemargin::device::current $shaped $vg $vs $vd]
                        / [::pulsemargin::device::current $plain $vg $vs $vd]}] \
                [expr {exp([::pulsemargin::device::correction_exponent $correction \
                    [expr {$vg - $vs}] [expr {$vd - $vs}]])}] 1e-9
        }
    } -result {1 1 1}

    # A card with raised-source terms lifts each channel's threshold by gamma (sqrt(phi + V_S)
    # - sqrt(phi)) and scales its n by 1 - kappa V_S. With phi 0.5, vs 0.3 and gamma 0.2 the lift
    # is 0.2 (sqrt(0.8) - sqrt(0.5)) = 0.0374641 V, and kappa 0.1 gives n 1.3 * 0.97 = 1.261.
    # With theta and DIBL at 0 the card at vg 1.0, vs 0.3, vd 1.0 equals a card at vs 0 with
    # vt 0.5374641 and n 1.261 at vg 0.7, vd 0.7.
    test raised_source_lifts_by_gamma_and_lowers_n {gamma 0.2, phi 0.5, kappa 0.1, vs 0.3 V} -body {
        set raised [dict merge [card ekv2 {{n 1.3 vt 0.5 beta 1e-4 theta 0.0 gamma 0.2 kappa 0.1}}] {body_potential 0.5}]
        set lifted [card ekv2 {{n 1.261 vt 0.5374641 beta 1e-4 theta 0.0 gamma 0.2 kappa 0.1}}]
        near [::pulsemargin::device::current $raised 1.0 0.3 1.0] \
            [::pulsemargin::device::current $lifted 0.7 0.0 0.7] 1e-6
    } -result 1

    # The same point by hand: width 2 * 1.261 * 0.0256926 = 0.0647967 V, forward
    # 0.1625359 / 0.0647967 = 2.508399, ln(1 + e^f) = 2.586654, reverse
    # (0.1625359 - 1.261 * 0.7) / 0.0647967 = -11.11421, ln(1 + e^r) = 1.4899e-5, so
    # I = 2 * 1.261 * 1e-4 * 0.0256926^2 * 2.586654^2 = 1.113877e-6 A. A factor of 2 in the lift
    # or n taken unscaled moves it by more than 10%.
    test raised_source_matches_hand_value {gamma 0.2, phi 0.5, kappa 0.1, vs 0.3 V} -body {
        set raised [dict merge [card ekv2 {{n 1.3 vt 0.5 beta 1e-4 theta 0.0 gamma 0.2 kappa 0.1}}] {body_potential 0.5}]
        near [::pulsemargin::device::current $raised 1.0 0.3 1.0] 1.113877e-6 1e-5
    } -result 1

    test channels_take_their_own_lift {edge gamma 0.4 against main gamma 0.2} -body {
        set both [dict merge [card ekv2 {{n 1.3 vt 0.5 beta 1e-4 theta 0.0 gamma 0.2 kappa 0.0}
            {n 1.5 vt 0.4 beta 1e-5 theta 0.0 gamma 0.4 kappa 0.0}}] {body_potential 0.5}]
        set main [dict merge [card ekv2 {{n 1.3 vt 0.5 beta 1e-4 theta 0.0 gamma 0.2 kappa 0.0}}] {body_potential 0.5}]
        set edge [dict merge [card ekv2 {{n 1.5 vt 0.4 beta 1e-5 theta 0.0 gamma 0.4 kappa 0.0}}] {body_potential 0.5}]
        near [::pulsemargin::device::current $both 1.0 0.3 1.0] \
            [expr {[::pulsemargin::device::current $main 1.0 0.3 1.0] + [::pulsemargin::device::current $edge 1.0 0.3 1.0]}] 1e-9
    } -result 1

    test card_without_gamma_lifts_by_n_less_one {one channel, lift (n - 1) vs} -body {
        set plain [card ekv2 {{n 1.3 vt 0.5 beta 1e-4 theta 0.0}}]
        set lifted [card ekv2 {{n 1.3 vt 0.59 beta 1e-4 theta 0.0}}]
        near [::pulsemargin::device::current $plain 1.0 0.3 1.0] \
            [::pulsemargin::device::current $lifted 0.7 0.0 0.7] 1e-9
    } -result 1

    # The main channel's lift 0.0374641 V moves the splines: at vg 1.2 and vs 0.3 they are
    # read at 0.9 - 0.0374641 = 0.8625359 V, not at V_GS and not at the edge channel's lift
    test correction_follows_the_main_lift {gamma 0.2 main, 0.5 edge, vg 1.2, vs 0.3, vd 1.0} -body {
        set plain [dict merge [card ekv2 {{n 1.3 vt 0.5 beta 1e-4 theta 0.5 gamma 0.2 kappa 0.1}
            {n 1.5 vt 0.4 beta 1e-6 theta 0.0 gamma 0.5 kappa 0.0}}] {body_potential 0.5}]
        set shaped $plain
        dict set shaped correction [list 0.3 0.1 [lmap k [lrepeat 18 0] {expr {0.05 * [incr index] - 0.4}}]]
        near [expr {[::pulsemargin::device::current $shaped 1.2 0.3 1.0]
                    / [::pulsemargin::device::current $plain 1.2 0.3 1.0]}] \
            [expr {exp([::pulsemargin::device::spline_value [dict get $shaped correction] 0.8625359])}] 1e-6
    } -result 1

    # Raised-source correction: ln I gains vs (g + h (1 - exp(-vds / 0.2)) + k vds) + vs^2 q,
    # the four splines read where the gate correction is read
    proc raised_card {} {
        set card [dict merge [card ekv2 {{n 1.3 vt 0.5 beta 1e-4 theta 0.5 gamma 0.2 kappa 0.1}}] {body_potential 0.5}]
        dict set card correction [list 0.3 0.1 [lrepeat 18 0.0]]
        return $card
    }
    set raised_splines [list [lmap k [lrepeat 18 0] {expr {0.03 * [incr one] - 0.2}}] \
        [lmap k [lrepeat 18 0] {expr {0.1 - 0.02 * [incr two]}}] \
        [lmap k [lrepeat 18 0] {expr {0.01 * [incr three] * [incr three]}}] \
        [lmap k [lrepeat 18 0] {expr {0.3 - 0.04 * [incr four]}}]]

    test raised_correction_follows_its_splines {splines all different, vg 1.2, vs 0.4, vd 1.1, off the knots} -body {
        set plain [raised_card]
        set corrected $plain
        dict set corrected raised_correction [list 0.2 {*}$raised_splines]
        set x [expr {0.8 - 0.2 * (sqrt(0.9) - sqrt(0.5))}]
        lassign [lmap spline $raised_splines {::pulsemargin::device::spline_value [list 0.3 0.1 $spline] $x}] g h k q
        near [expr {[::pulsemargin::device::current $corrected 1.2 0.4 1.1]
                    / [::pulsemargin::device::current $plain 1.2 0.4 1.1]}] \
            [expr {exp(0.4 * ($g + $h * (1.0 - exp(-0.7 / 0.2)) + $k * 0.7) + 0.16 * $q)}] 1e-9
    } -result 1

    test raised_correction_is_off_at_the_bulk {vs 0, same splines} -body {
        set plain [raised_card]
        set corrected $plain
        dict set corrected raised_correction [list 0.2 {*}$raised_splines]
        expr {[::pulsemargin::device::current $corrected 1.2 0.0 1.1] == [::pulsemargin::device::current $plain 1.2 0.0 1.1]}
    } -result 1

    test correction_scales_channels_and_not_leakage {ln 2 everywhere, at vg 1.2 and at vg 0} -body {
        set leaky [dict merge [card ekv2 {{n 1.3 vt 0.5 beta 1e-4 theta 0.5}}] \
            {junction 1e-14 conductance 1e-15 gidl 1e-9 gidl_field 18.0}]
        set doubled $leaky
        dict set doubled correction [list 0.3 0.1 [lrepeat 18 [expr {log(2.0)}]]]
        set plain [card ekv2 {{n 1.3 vt 0.5 beta 1e-4 theta 0.5}}]
        set leak [expr {1e-14 * (1.0 - exp(-1.8 / [dict get $plain ut])) + 1.8e-15 + 1.8e-9 * exp(-10.0)}]
        list [near [::pulsemargin::device::current $doubled 1.2 0.0 1.8] \
                 [expr {2.0 * [::pulsemargin::device::current $plain 1.2 0.0 1.8] + $leak}]] \
             [near [::pulsemargin::device::current $doubled 0.0 0.0 1.8] \
                 [expr {2.0 * [::pulsemargin::device::current $plain 0.0 0.0 1.8] + $leak}]]
    } -result {1 1}

    test quadratic_dibl_is_held_past_the_sweep {dibl2 -0.012, drain from 1.5 V to 3.6 V} -body {
        set bent [dict merge [card ekv2 {{n 1.3 vt 0.5 beta 1e-4 theta 0.5}} 0.05] {dibl2 -0.012}]
        set currents [lmap vd {1.5 1.98 2.5 3.0 3.6} {::pulsemargin::device::current $bent 0.3 0.0 $vd}]
        expr {[lsort -real $currents] eq $currents}
    } -result 1

    test drain_leakage_adds_at_zero_gate {junction, conductance and GIDL at vg 0} -body {
        set leaky [dict merge [card ekv2 {{n 1.3 vt 0.9 beta 1e-4 theta 0.0}}] \
            {junction 1e-14 conductance 1e-15 gidl 1e-9 gidl_field 18.0}]
        set plain [card ekv2 {{n 1.3 vt 0.9 beta 1e-4 theta 0.0}}]
        set added [expr {[::pulsemargin::device::current $leaky 0.0 0.0 1.8]
                         - [::pulsemargin::device::current $plain 0.0 0.0 1.8]}]
        near $added [expr {1e-14 + 1.8e-15 + 1.8e-9 * exp(-10.0)}] 1e-4
    } -result 1

    # At V_S 0.8 V and V_D 0.9 V the drain's junction sees 0.9 V to the bulk.
    # Taken at V_DS 0.1 V, the conductance term was 1e-16 A in place of
    # 9e-16 A and GIDL the same.
    test drain_junction_sees_the_bulk_and_gidl_the_source {vs 0.8 V, vd 0.9 V, vg 0} -body {
        set leaky [dict merge [card ekv2 {{n 1.3 vt 0.9 beta 1e-4 theta 0.0}}] \
            {junction 1e-14 conductance 1e-15 gidl 1e-9 gidl_field 1.0}]
        set plain [card ekv2 {{n 1.3 vt 0.9 beta 1e-4 theta 0.0}}]
        set added [expr {[::pulsemargin::device::current $leaky 0.0 0.8 0.9]
                         - [::pulsemargin::device::current $plain 0.0 0.8 0.9]}]
        set ut [::pulsemargin::device::thermal_voltage 25]
        near $added [expr {1e-14 * (1.0 - exp(-0.9 / $ut)) + 0.9e-15 + 0.1e-9 * exp(-10.0)}] 1e-6
    } -result 1
}

cleanupTests
namespace delete device_test
