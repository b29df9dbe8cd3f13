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

    test wi_matches_hand_value {exponential limit} -body {
        near [::pulsemargin::device::current [card wi [list {n 1.3 vt 0.45 beta 1e-4}]] 0.6 0.0 0.6] 1.531061e-5
    } -result 1

    # With theta 2, beta_eff = 1e-4 / (1 + 2 * 0.15), so I = 9.446923e-7 / 1.3 = 7.266864e-7 A.
    # The edge channel (n 1.5, vt 0.3, beta 1e-6) gives I_S = 1.980326e-9 A,
    # forward 0.3 / (3 * 0.0256926) = 3.892163, reverse (0.3 - 0.9) / (3 * 0.0256926) = -7.784326,
    # so 1.980326e-9 * (3.912337^2 - 4.16e-4^2) = 3.031213e-8 A, and the sum is 7.569985e-7 A.
    test ekv2_sums_both_channels {main channel with theta plus edge channel} -body {
        set channels {{n 1.3 vt 0.45 beta 1e-4 theta 2.0} {n 1.5 vt 0.3 beta 1e-6 theta 0.0}}
        near [::pulsemargin::device::current [card ekv2 $channels] 0.6 0.0 0.6] 7.569985e-7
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

    # Cards at 25, 85 and 125 C with every value different
    set cards [dict create \
        25 [card ekv2 {{n 1.30 vt 0.45 beta 1e-4 theta 2.0} {n 1.50 vt 0.30 beta 1e-6 theta 0.0}} 0.04 25] \
        85 [card ekv2 {{n 1.40 vt 0.39 beta 6e-5 theta 1.4} {n 1.62 vt 0.24 beta 2e-6 theta 0.0}} 0.07 85] \
        125 [card ekv2 {{n 1.46 vt 0.35 beta 5e-5 theta 1.0} {n 1.70 vt 0.20 beta 3e-6 theta 0.0}} 0.09 125]]

    test card_at_extracted_temperature_is_unchanged {exact hit} -body {
        expr {[::pulsemargin::device::card_at $cards 85] eq [dict get $cards 85]}
    } -result 1

    test card_at_extracted_temperature_as_real {85.0 matches 85} -body {
        expr {[::pulsemargin::device::card_at $cards 85.0] eq [dict get $cards 85]}
    } -result 1

    # At 50 C the fraction is 25 / 60: n 1.341667, vt 0.425, theta 1.75, sigma 0.0525,
    # beta 1e-4 * (323.15 / 298.15)^k with k = ln(0.6) / ln(358.15 / 298.15) = -2.785990, so 7.990533e-5,
    # and U_T = 8.617333e-5 * 323.15 = 0.02784691.
    test card_at_between_temperatures {linear n vt theta, power-law beta} -body {
        set middle [::pulsemargin::device::card_at $cards 50]
        set channel [lindex [dict get $middle channels] 0]
        list [near [dict get $channel n] 1.341667] [near [dict get $channel vt] 0.425] \
            [near [dict get $channel theta] 1.75] [near [dict get $channel beta] 7.990533e-5] \
            [near [dict get $middle sigma_dibl] 0.0525] [near [dict get $middle ut] 0.02784691] \
            [dict get $middle temp]
    } -result {1 1 1 1 1 1 50}

    # At 150 C the 85 to 125 C interval continues: fraction 65 / 40 = 1.625, n 1.4975, vt 0.325,
    # beta 6e-5 * (423.15 / 358.15)^k with k = ln(5 / 6) / ln(398.15 / 358.15) = -1.722014, so 4.502221e-5.
    test card_at_past_last_temperature_extrapolates {last interval} -body {
        set hot [::pulsemargin::device::card_at $cards 150]
        set channel [lindex [dict get $hot channels] 0]
        list [near [dict get $channel n] 1.4975] [near [dict get $channel vt] 0.325] \
            [near [dict get $channel beta] 4.502221e-5] [near [dict get $hot ut] 0.03646425]
    } -result {1 1 1 1}

    # Below the first temperature the 25 to 85 C interval continues: at -5 C the edge n is 1.50 - 0.06 = 1.44.
    test card_at_below_first_temperature_extrapolates {first interval} -body {
        set cold [::pulsemargin::device::card_at $cards -5]
        near [dict get [lindex [dict get $cold channels] 1] n] 1.44
    } -result 1

    # lambda 0.1 at 25 C and none (zero) at 85 C give 0.05 at 55 C
    test card_at_blends_lambda_with_missing_as_zero {one card without lambda} -body {
        set mixed $cards
        dict set mixed 25 lambda 0.1
        near [dict get [::pulsemargin::device::card_at $mixed 55] lambda] 0.05
    } -result 1

    test card_at_without_lambda_adds_none {older cards} -body {
        dict exists [::pulsemargin::device::card_at $cards 55] lambda
    } -result 0

    test card_at_rejects_garbled_temperature {not a number} -body {
        ::pulsemargin::device::card_at $cards warm
    } -returnCodes error -result {temperature warm is not a number}

    test card_at_needs_two_temperatures {single card} -body {
        ::pulsemargin::device::card_at [dict create 25 [dict get $cards 25]] 40
    } -returnCodes error -result {nfet_01v8: one extracted temperature, cannot reach 40C}
}

cleanupTests
namespace delete device_test
