# Junction leakage tests

package require tcltest
namespace import tcltest::*
package require pulsemargin

namespace eval junction_test {
    namespace import ::tcltest::*

    set ut [::pulsemargin::device::thermal_voltage 25]

    # Bulk currents of known terms at the deck's drain voltages
    proc points_of {saturation conductance tunnel field} {
        variable ut
        lmap voltage $::pulsemargin::junction::drains {
            list $voltage [::pulsemargin::junction::current [list $saturation $conductance $tunnel] $ut $field $voltage]
        }
    }

    proc near {value expected tolerance} {
        return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
    }

    puts "junction: fit"

    test fit_recovers_all_three_terms {S 1e-14, G 1.5e-15, K 5e-8 at a field of 20 V} -body {
        set fitted [::pulsemargin::junction::fit [points_of 1e-14 1.5e-15 5e-8 20.0] $ut]
        list [near [dict get $fitted saturation] 1e-14 0.02] [near [dict get $fitted conductance] 1.5e-15 0.05] \
            [expr {[dict get $fitted worst] < 0.02}]
    } -result {1 1 1}

    test fit_without_tunnelling_leaves_it_out {S 1e-14 and G 1e-15 alone} -body {
        set fitted [::pulsemargin::junction::fit [points_of 1e-14 1e-15 0.0 20.0] $ut]
        list [near [dict get $fitted saturation] 1e-14 1e-6] [near [dict get $fitted conductance] 1e-15 1e-6] \
            [expr {[dict get $fitted tunnel] < 1e-20}]
    } -result {1 1 1}

    test current_by_hand {S 1e-14, G 1e-15, K 5e-8 and 20 V at 1.8 V} -body {
        # 1e-14 (1 - exp(-1.8 / U_T)) + 1.8e-15 + 9e-8 exp(-11.111) = 1.18e-14 + 1.34508e-12
        near [::pulsemargin::junction::current {1e-14 1e-15 5e-8} $ut 20.0 1.8] 1.35688e-12 1e-4
    } -result 1

    test current_at_zero_volts_is_zero {no bias, no leakage} -body {
        ::pulsemargin::junction::current {1e-14 1e-15 5e-8} $ut 20.0 0.0
    } -result 0.0

    test fit_past_the_limit_fails {a current that doubles every 0.1 V} -body {
        set points [lmap voltage $::pulsemargin::junction::drains {list $voltage [expr {1e-15 * pow(2.0, $voltage / 0.1)}]}]
        ::pulsemargin::junction::fit $points $ut trial
    } -returnCodes error -match glob -result {trial: the junction fit misses a bulk current by *%, past the 10% limit}

    test fit_of_too_few_points_fails {three points} -body {
        ::pulsemargin::junction::fit [lrange [points_of 1e-14 1e-15 0.0 20.0] 0 2] $ut trial
    } -returnCodes error -result {trial: 3 points, at least 4 are needed}

    test fit_of_a_garbled_point_fails {a current of zero} -body {
        ::pulsemargin::junction::fit [lreplace [points_of 1e-14 1e-15 0.0 20.0] 2 2 {0.2 0.0}] $ut trial
    } -returnCodes error -result {trial: point "0.2 0.0" is not a positive voltage and current}

    puts "junction: deck and log"

    test deck_reads_every_bulk {four devices, a bulk source each} -body {
        set deck [::pulsemargin::junction::deck tt {-40 125}]
        list [string match "\\* pulse-margin junction leakage*" $deck] \
            [regexp -all -line {^vb_\S+ } $deck] [regexp -all -line {^op$} $deck] \
            [regexp -all -line {^option temp=} $deck]
    } -result [list 1 4 [expr {2 * [llength $::pulsemargin::junction::drains]}] 2]

    test log_without_a_current_fails {the last current of the log left out} -body {
        set lines {}
        foreach device $::pulsemargin::extract::default_devices {
            foreach drain_index [::pulsemargin::junction::range [llength $::pulsemargin::junction::drains]] {
                lappend lines "[::pulsemargin::junction::measure_name $device 0 $drain_index] = 1.0e-14"
            }
        }
        ::pulsemargin::junction::parse [join [lrange $lines 0 end-1] \n] trial 25
    } -returnCodes error -match glob -result {trial: no jb_pfet_01v8_hvt_l018_0_9 in the ngspice log*}

    test log_with_a_negative_current_fails {nfet_01v8 at 0.05 V gives -1e-14 A} -body {
        set lines {}
        foreach device $::pulsemargin::extract::default_devices {
            foreach drain_index [::pulsemargin::junction::range [llength $::pulsemargin::junction::drains]] {
                lappend lines "[::pulsemargin::junction::measure_name $device 0 $drain_index] = 1.0e-14"
            }
        }
        lset lines 0 "jb_nfet_01v8_0_0 = -1.0e-14"
        ::pulsemargin::junction::parse [join $lines \n] trial 25
    } -returnCodes error -result {trial: nfet_01v8 at 25 C and V_D 0.05 V leaks -1e-14 A to the bulk, expected a positive current}

    puts "junction: stacks"

    # One-channel card with DIBL and a drain leakage of its own, and junctions of 1e-14 A
    set card [dict create form ekv2 ut $ut sigma_dibl 0.08 w 1.0 junction 2e-14 conductance 1e-15 gidl 0.0 gidl_field 20.0 \
        channels {{n 1.3 vt 0.6 beta 1e-4 theta 0.0}}]
    set device [dict create name X0 model sky130_fd_pr__nfet_01v8 w 1.0 l 0.15 m 1]
    set cards [dict create nfet_01v8 $card]
    set junctions [dict create nfet_01v8 [list $ut 1e-14 1e-15 0.0 20.0]]

    test single_device_leaks_as_its_card {one off device at 1.8 V, with and without junctions} -body {
        set network [list [list [dict replace $device on 0]]]
        set plain [::pulsemargin::stack::leakage_current [list $network] $cards 1.8]
        set bulk [::pulsemargin::stack::leakage_current [list $network] $cards 1.8 $junctions]
        list [near $bulk $plain 1e-9] [near $plain [::pulsemargin::device::current [dict replace $card w 1.0] 0.0 0.0 1.8] 1e-9]
    } -result {1 1}

    # With a junction conductance above the card's, what the card adds
    # beyond its channels and the junction falls past 0.1 V, and the level
    # is held at its largest so that it still rises with the drain (DR78)
    test held_difference_keeps_a_level_rising {junction conductance 4e-15 S against the card's 1e-15 S, channel off at V_T 1 V} -body {
        set falling [dict create nfet_01v8 [list $ut 1e-14 4e-15 0.0 20.0]]
        set cold [dict create nfet_01v8 [dict replace $card channels {{n 1.3 vt 1.0 beta 1e-4 theta 0.0}}]]
        set entry [lindex [::pulsemargin::stack::prepare [list [list [dict replace $device on 0]]] $cold $falling] 0 0]
        lassign $entry compiled scale switching junction channel
        set excess [lmap vd {0.1 1.8} {
            ::pulsemargin::stack::junction_excess [::pulsemargin::device::compiled_current $compiled 0.0 0.0 $vd] \
                [::pulsemargin::device::compiled_current $channel 0.0 0.0 $vd] $junction $vd
        }]
        set currents [lmap vd {0.05 0.1 0.2 0.8 1.8} {
            ::pulsemargin::stack::level_current [list $entry] 0.0 1.8 0.0 $vd
        }]
        list [expr {[lindex $excess 0] > [lindex $excess 1]}] [expr {[lsort -real $currents] eq $currents}]
    } -result {1 1}

    test stack_of_an_on_device_under_an_off_one {the inner node leaks through two junctions} -body {
        set network [list [list [dict replace $device on 1]] [list [dict replace $device name X1 on 0]]]
        set plain [::pulsemargin::stack::leakage_current [list $network] $cards 1.8]
        set bulk [::pulsemargin::stack::leakage_current [list $network] $cards 1.8 $junctions]

        # The on device holds the inner node near 0 V, so the junctions on it
        # leak almost nothing and the top junction, about 1.18e-14 A, is added
        # to a channel that carries the card's current less its junction
        list [expr {$bulk > 0.0}] [expr {abs($bulk - $plain) < 0.2 * $plain}]
    } -result {1 1}

    test junctions_that_outweigh_the_channels {on, off and off with junctions of 1e-12 A} -body {
        set network [list [list [dict replace $device on 1]] [list [dict replace $device name X1 on 0]] \
            [list [dict replace $device name X2 on 0]]]
        set strong [dict create nfet_01v8 [list $ut 1e-12 1e-15 0.0 20.0]]
        set bulk [::pulsemargin::stack::leakage_current [list $network] $cards 1.8 $strong]
        set plain [::pulsemargin::stack::leakage_current [list $network] $cards 1.8]

        # The inner nodes sit where their junctions take what the off channels
        # pass, so the current is the top junction at 1.8 V and at most what the
        # top channel carries with all of 1.8 V across it
        set top [::pulsemargin::junction::current {1e-12 1e-15 0.0} $ut 20.0 1.8]
        set channel [::pulsemargin::device::current [dict remove $card junction conductance gidl gidl_field] 0.0 0.0 1.8]
        list [expr {$bulk >= $top}] [expr {$bulk - $top <= $channel}] [expr {$bulk > 10.0 * $plain}]
    } -result {1 1 1}
}

cleanupTests
namespace delete junction_test
