package require tcltest
namespace import tcltest::*
package require pulsemargin

namespace eval extract_test {
    namespace import ::tcltest::*
    set case_dir [file join [::pulsemargin::root] tests cases extract]
    set case_sweep [::pulsemargin::extract::read_sweep [file join $case_dir nfet_01v8_025C.csv] nfet_01v8 tt 25]
    set ut [::pulsemargin::device::thermal_voltage 25]

    # Build a diode sweep whose ln(I) rises with the given slopes (1/V) in equal parts
    proc synthetic_sweep {slopes} {
        set sweep [dict create vg {} id_diode {} id_sat {}]
        set log_current [expr {log(1e-10)}]
        set part [expr {360 / [llength $slopes]}]
        for {set i 0} {$i <= 360} {incr i} {
            if {$i > 0} {
                set slope [lindex $slopes [expr {min(($i - 1) / $part, [llength $slopes] - 1)}]]
                set log_current [expr {$log_current + 0.005 * $slope}]
            }
            dict lappend sweep vg [expr {0.005 * $i}]
            dict lappend sweep id_diode [expr {exp($log_current)}]
            dict lappend sweep id_sat [expr {exp($log_current)}]
        }
        return $sweep
    }

    test device_info_holds_instance_parameters {nfet_01v8_lod and pfet_01v8_hvt_l018} -body {
        lmap device {nfet_01v8_lod pfet_01v8_hvt_l018} {
            set info [::pulsemargin::extract::device_info $device]
            list [dict get $info w] [dict get $info l] [dict get $info sa] [dict get $info sb] [dict get $info sd]
        }
    } -result {{0.65 0.15 0.265 0.265 0.28} {1.0 0.18 0.265 0.265 0.28}}

    test hd_devices_carry_no_instance_parameters {nfet_01v8 pfet_01v8_hvt pfet_01v8} -body {
        lmap device {nfet_01v8 pfet_01v8_hvt pfet_01v8} {
            set info [::pulsemargin::extract::device_info $device]
            expr {[dict exists $info sa] || [dict exists $info sb] || [dict exists $info sd]}
        }
    } -result {0 0 0}

    test default_extraction_leaves_out_pfet_01v8 {comparison device only} -body {
        set ::pulsemargin::extract::default_devices
    } -result {nfet_01v8 pfet_01v8_hvt nfet_01v8_lod pfet_01v8_hvt_l018}

    test unknown_device_fails {made-up key} -body {
        ::pulsemargin::extract::device_info nfet_01v8_nokit
    } -returnCodes error -result {nfet_01v8_nokit: not an extracted device}

    test deck_lines_carry_netlist_parameters {four lines per device, columns in table order} -body {
        set lines [split [::pulsemargin::extract::deck tt {25}] \n]
        set lod [lsearch -all -inline $lines {x* sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.18 sa=0.265 sb=0.265 sd=0.28}]
        set plain [lsearch -all -inline $lines {x* sky130_fd_pr__nfet_01v8 w=0.65 l=0.15}]
        set written [string trim [lsearch -inline $lines {*wrdata grid_*}]]
        list [llength $lod] [llength $plain] [lrange $written 2 end]
    } -result {4 4 {i(vg_nfet_01v8) i(vg_pfet_01v8_hvt) i(vg_nfet_01v8_lod) i(vg_pfet_01v8_hvt_l018) i(vg_pfet_01v8)}}

    # Deck device lines against the hdll nand3_1 transistors as the cell writes them, -40 C, VG = VD = 1.0 V
    test deck_device_matches_netlist_transistor {nfet_01v8_lod and pfet_01v8_hvt_l018} -body {
        set subckt [::pulsemargin::kit::subckt_text hdll nand3_1]
        set netlist_p [lrange [lindex [regexp -all -inline -line {^XMMP0 .*$} $subckt] 0] 5 end]
        set netlist_n [lrange [lindex [regexp -all -inline -line {^XMMN2 .*$} $subckt] 0] 5 end]
        set lines [list "* pulse-margin extraction line against netlist line" \
            [::pulsemargin::ngspice::section_lines tt] ".option gmin=1e-15" ".temp -40" \
            "vsupply vdd 0 1.8" "vgate gn 0 0" "vdrain dn 0 0" "egate gp 0 vdd gn 1" "edrain dp 0 vdd dn 1"]
        foreach device {nfet_01v8 nfet_01v8_lod pfet_01v8_hvt_l018} {
            lappend lines [::pulsemargin::extract::device_lines $device]
        }
        lappend lines "vcell_n gn dcell_n 0" "xcell_n dcell_n gn 0 0 $netlist_n" \
            "vcell_p dcell_p gp 0" "xcell_p dcell_p gp vdd vdd $netlist_p" \
            ".control" "dc vgate 1.0 1.0 0.1" "set wr_singlescale" \
            "wrdata lod.dat i(vd_nfet_01v8) i(vd_nfet_01v8_lod) i(vcell_n) i(vd_pfet_01v8_hvt_l018) i(vcell_p)" \
            "quit" ".endc" ".end"
        set result [lindex [::pulsemargin::ngspice::run_decks [list [dict create name "extract lod check" deck [join $lines \n]\n]]] 0]
        lassign [lindex [::pulsemargin::ngspice::read_wrdata [file join [dict get $result dir] lod.dat]] 0] \
            vg plain_n deck_n cell_n deck_p cell_p
        puts [format "at -40C: nfet_01v8 %.4e A, nfet_01v8_lod %.4e A, cell %.4e A, pfet_01v8_hvt_l018 %.4e A, cell %.4e A" \
            $plain_n $deck_n $cell_n $deck_p $cell_p]
        list [expr {abs($deck_n / $cell_n - 1.0) < 1e-9}] [expr {abs($deck_p / $cell_p - 1.0) < 1e-9}] \
            [expr {abs($deck_n / $plain_n - 1.0) > 0.1}]
    } -result {1 1 1}

    test temp_label_in_kit_style {n40C 000C 025C 125C} -body {
        lmap temp {-40 0 25 125} {::pulsemargin::extract::temp_label $temp}
    } -result {n40C 000C 025C 125C}

    test plateau_of_committed_sweep_gives_n {nfet_01v8 tt 25C} -body {
        set found [::pulsemargin::extract::plateau $case_sweep $ut]
        puts "plateau n [format %.3f [dict get $found n]] at [dict get $found vg] V"
        set n [dict get $found n]
        expr {$n > 1.2 && $n < 1.6}
    } -result 1

    test plateau_skips_first_steps {largest gm/ID sits at the first steps of the tied sweep} -body {
        set ratios [::pulsemargin::extract::gm_over_id $case_sweep]
        set largest 0.0
        set largest_vg {}
        foreach vg [dict get $case_sweep vg] ratio $ratios {
            if {$ratio ne "" && $ratio > $largest} {
                set largest $ratio
                set largest_vg $vg
            }
        }
        set found [::pulsemargin::extract::plateau $case_sweep $ut]
        puts "largest gm/ID [format %.1f $largest] /V at $largest_vg V"
        list [expr {$largest_vg < 0.05}] [expr {[dict get $found vg] > 6 * $ut}]
    } -result {1 1}

    test plateau_picks_greater_slope_first {30 /V before 20 /V} -body {
        set found [::pulsemargin::extract::plateau [synthetic_sweep {30 20 4}] $ut]
        expr {abs([dict get $found gm_id] - 30.0) < 1e-6}
    } -result 1

    test plateau_picks_greater_slope_second {20 /V before 30 /V} -body {
        set found [::pulsemargin::extract::plateau [synthetic_sweep {20 30 4}] $ut]
        expr {abs([dict get $found gm_id] - 30.0) < 1e-6}
    } -result 1

    test n_just_below_lower_limit_fails {0.999} -body {
        ::pulsemargin::extract::check_n nfet_01v8 tt 25 0.999
    } -returnCodes error -result {nfet_01v8 tt 25C: n = 0.999 outside 1.0 to 2.0}

    test n_just_inside_limits_passes {1.001 and 1.999} -body {
        ::pulsemargin::extract::check_n nfet_01v8 tt 25 1.001
        ::pulsemargin::extract::check_n nfet_01v8 tt 25 1.999
    } -result {}

    test n_just_above_upper_limit_fails {2.001} -body {
        ::pulsemargin::extract::check_n pfet_01v8_hvt ss -40 2.001
    } -returnCodes error -result {pfet_01v8_hvt ss -40C: n = 2.001 outside 1.0 to 2.0}

    test n_far_out_uses_two_decimals {0.67} -body {
        ::pulsemargin::extract::check_n nfet_01v8 tt 25 0.67
    } -returnCodes error -result {nfet_01v8 tt 25C: n = 0.67 outside 1.0 to 2.0}

    test ekv2_rms_just_inside_limit_passes {4.9%} -body {
        ::pulsemargin::extract::check_fit nfet_01v8 tt 25 {rms_ekv2 0.049 worst_ekv2 0.04 zero_gate_ekv2 0.05 raised_rms_ekv2 0.01 raised_worst_ekv2 0.04}
    } -result {}

    test ekv2_rms_just_past_limit_fails {5.1%} -body {
        ::pulsemargin::extract::check_fit pfet_01v8_hvt ss -40 {rms_ekv2 0.051 worst_ekv2 0.04 zero_gate_ekv2 0.05 raised_rms_ekv2 0.01 raised_worst_ekv2 0.04}
    } -returnCodes error -result {pfet_01v8_hvt ss -40C: ekv2 rms error 5.1% above 5%}

    test ekv2_worst_just_inside_limit_passes {14.9%} -body {
        ::pulsemargin::extract::check_fit nfet_01v8 tt 25 {rms_ekv2 0.01 worst_ekv2 0.149 zero_gate_ekv2 0.05 raised_rms_ekv2 0.01 raised_worst_ekv2 0.04}
    } -result {}

    test ekv2_worst_just_past_limit_fails {15.1%} -body {
        ::pulsemargin::extract::check_fit nfet_01v8 ff 125 {rms_ekv2 0.01 worst_ekv2 0.151 zero_gate_ekv2 0.05 raised_rms_ekv2 0.01 raised_worst_ekv2 0.04}
    } -returnCodes error -result {nfet_01v8 ff 125C: ekv2 worst error 15.1% above 15%}

    test ekv2_zero_gate_just_inside_limit_passes {9.9%} -body {
        ::pulsemargin::extract::check_fit pfet_01v8_hvt_l018 tt 60 {rms_ekv2 0.01 worst_ekv2 0.04 zero_gate_ekv2 0.099 raised_rms_ekv2 0.01 raised_worst_ekv2 0.04}
    } -result {}

    test ekv2_zero_gate_just_past_limit_fails {10.1%} -body {
        ::pulsemargin::extract::check_fit pfet_01v8_hvt_l018 tt 60 {rms_ekv2 0.01 worst_ekv2 0.04 zero_gate_ekv2 0.101 raised_rms_ekv2 0.01 raised_worst_ekv2 0.04}
    } -returnCodes error -result {pfet_01v8_hvt_l018 tt 60C: ekv2 zero-gate error 10.1% above 10%}

    test ekv2_raised_worst_just_inside_limit_passes {14.9% with a raised source} -body {
        ::pulsemargin::extract::check_fit nfet_01v8 tt 25 {rms_ekv2 0.01 worst_ekv2 0.04 zero_gate_ekv2 0.05 raised_rms_ekv2 0.01 raised_worst_ekv2 0.149}
    } -result {}

    test ekv2_raised_worst_just_past_limit_fails {15.1% with a raised source} -body {
        ::pulsemargin::extract::check_fit pfet_01v8_hvt tt -40 {rms_ekv2 0.01 worst_ekv2 0.04 zero_gate_ekv2 0.05 raised_rms_ekv2 0.01 raised_worst_ekv2 0.151}
    } -returnCodes error -result {pfet_01v8_hvt tt -40C: ekv2 raised-worst error 15.1% above 15%}

    test ekv2_raised_rms_just_past_limit_fails {5.1% with a raised source} -body {
        ::pulsemargin::extract::check_fit nfet_01v8_lod tt -40 {rms_ekv2 0.01 worst_ekv2 0.04 zero_gate_ekv2 0.05 raised_rms_ekv2 0.051 raised_worst_ekv2 0.04}
    } -returnCodes error -result {nfet_01v8_lod tt -40C: ekv2 raised-rms error 5.1% above 5%}

    test ekv2_missing_raised_figure_fails {no raised-source worst error} -body {
        ::pulsemargin::extract::check_fit nfet_01v8 tt 25 {rms_ekv2 0.01 worst_ekv2 0.04 zero_gate_ekv2 0.05 raised_rms_ekv2 0.01}
    } -returnCodes error -result {nfet_01v8 tt 25C: no ekv2 raised-worst error}

    test ekv2_garbled_worst_fails {text for the worst error} -body {
        ::pulsemargin::extract::check_fit nfet_01v8 tt 25 {rms_ekv2 0.01 worst_ekv2 4.0% zero_gate_ekv2 0.05 raised_rms_ekv2 0.01 raised_worst_ekv2 0.04}
    } -returnCodes error -result {nfet_01v8 tt 25C: ekv2 worst error "4.0%" is not a number}

    test ekv2_missing_zero_gate_fails {no zero-gate error} -body {
        ::pulsemargin::extract::check_fit nfet_01v8 tt 25 {rms_ekv2 0.01 worst_ekv2 0.04}
    } -returnCodes error -result {nfet_01v8 tt 25C: no ekv2 zero-gate error}

    test ekv2_non_finite_error_fails {nan rms} -body {
        ::pulsemargin::extract::check_fit nfet_01v8 tt 25 {rms_ekv2 nan worst_ekv2 0.04 zero_gate_ekv2 0.05 raised_rms_ekv2 0.01 raised_worst_ekv2 0.04}
    } -returnCodes error -result {nfet_01v8 tt 25C: ekv2 rms error "nan" is not a number}

    test ekv2_missing_figure_fails {no worst error} -body {
        ::pulsemargin::extract::check_fit nfet_01v8 tt 25 {rms_ekv2 0.01}
    } -returnCodes error -result {nfet_01v8 tt 25C: no ekv2 worst error}

    # Card and grid where the model misses two on-region points by known amounts
    set card [dict create device nfet_01v8 polarity n w 0.65 l 0.15 temp 25 ut $ut form ekv \
        sigma_dibl 0.0 channels {{n 1.3 vt 0.45 beta 1e-4 theta 0.0}}]
    proc missed_grid {card misses} {
        set grid {}
        set zero [expr {[llength $misses] > 2 ? [lindex $misses 2] : 0.0}]
        foreach {vd vg} {0.6 0.9 1.2 1.2 1.8 0.3 1.2 0.0 0.3 0.0} miss [list {*}[lrange $misses 0 1] 0.7 $zero 0.9] {
            set model [::pulsemargin::device::current $card $vg 0.0 $vd]
            lappend grid [list $vd $vg [expr {$model / (1.0 + $miss)}]]
        }
        return $grid
    }

    test worst_error_picks_greater_miss_first {20% before 10%} -body {
        lassign [::pulsemargin::extract::form_errors $card [missed_grid $card {0.2 0.1}] 1e-12] worst rms
        list [format %.4f $worst] [format %.4f $rms]
    } -result {0.2000 0.1581}

    test worst_error_picks_greater_miss_second {10% before 20%} -body {
        lassign [::pulsemargin::extract::form_errors $card [missed_grid $card {0.1 0.2}] 1e-12] worst rms
        list [format %.4f $worst] [format %.4f $rms]
    } -result {0.2000 0.1581}

    test off_region_point_is_not_counted {vg 0.3 at vd 1.8 missed by 70%} -body {
        lassign [::pulsemargin::extract::form_errors $card [missed_grid $card {0.0 0.0}] 1e-12] worst
        expr {$worst < 1e-12}
    } -result 1

    test zero_gate_error_from_vd_0_6 {12% at vd 1.2 counted, 90% at vd 0.3 not} -body {
        lassign [::pulsemargin::extract::form_errors $card [missed_grid $card {0.0 0.0 0.12}] 1e-12] worst rms leak zero_gate
        format %.4f $zero_gate
    } -result 0.1200

    test zero_gate_error_without_rows_fails {no VG = 0 row from 0.6 V} -body {
        ::pulsemargin::extract::form_errors $card [lrange [missed_grid $card {0.0 0.0}] 0 2] 1e-12
    } -returnCodes error -result {nfet_01v8: no grid points at vg 0 from vd 0.6}

    test inline_ekv2_current_matches_device_model {fit residuals against device::current} -body {
        set base [::pulsemargin::extract::base_card nfet_01v8 25 ekv2]
        set params [list 0.3 0.7 -7.0 -0.8 -0.2 0.55 -10.0 0.05 0.2 0.03 \
            0.01 0.3 -32.0 -36.0 -25.0 0.1]
        set points {{0.9 0.6 1e-5 1.0} {0.3 1.8 1e-10 0.3} {1.8 0.05 1e-5 3.0} {0.1 1.2 1e-13 0.3}
            {0.0 1.8 1e-12 5.0} {0.6 0.02 1e-7 1.0} {1.9 1.9 1e-4 1.0}}
        set coefficients [lmap k [lrepeat 18 0] {expr {0.1 * [incr count] - 0.9}}]
        set drain_coefficients [lmap k [lrepeat 18 0] {expr {0.2 - 0.03 * [incr other]}}]
        set card [::pulsemargin::extract::ekv2_card $base $params $coefficients $drain_coefficients]
        set correction [::pulsemargin::device::correction_of $card]
        set factors [lmap point $points {
            expr {exp([::pulsemargin::device::correction_exponent $correction {*}[lrange $point 0 1]])}
        }]
        set inline [::pulsemargin::extract::ekv2_residuals $base $points $params $factors]
        set general [::pulsemargin::extract::log_residuals $card $points]
        set largest 0.0
        foreach a $inline b $general {
            set largest [expr {max($largest, abs($a - $b))}]
        }
        expr {$largest < 1e-9}
    } -result 1

    # Fit points every 0.05 V from 0.3 V to 1.8 V at three drains, weight 2
    set basis_points {}
    foreach vd {0.05 0.3 1.2} {
        for {set g 0} {$g <= 30} {incr g} {
            lappend basis_points [list [expr {0.3 + 0.05 * $g}] $vd 1e-6 2.0]
        }
    }

    # Residuals of a card that misses by known splines, tied at both ends
    proc spline_residuals {points gate drain} {
        set correction [list 0.3 0.1 $gate 0.2 $drain]
        lmap point $points {
            lassign $point vg vd measured weight
            expr {-$weight * [::pulsemargin::device::correction_exponent $correction $vg $vd]}
        }
    }
    set known_gate [::pulsemargin::extract::tied_coefficients [lmap k [lrepeat 16 0] {expr {0.02 * [incr count] - 0.1}}]]
    set known_drain [::pulsemargin::extract::tied_coefficients [lmap k [lrepeat 16 0] {expr {0.15 - 0.01 * [incr other]}}]]

    test correction_recovers_known_splines {no ridge, gate and drain splines all different} -body {
        set ::pulsemargin::extract::correction_ridge 0.0
        set basis [::pulsemargin::extract::correction_basis $basis_points]
        lassign [::pulsemargin::extract::correction_coefficients $basis \
            [spline_residuals $basis_points $known_gate $known_drain]] gate drain
        set largest 0.0
        foreach a [concat $gate $drain] b [concat $known_gate $known_drain] {
            set largest [expr {max($largest, abs($a - $b))}]
        }
        list [llength $gate] [llength $drain] [expr {$largest < 1e-9}]
    } -cleanup {
        set ::pulsemargin::extract::correction_ridge 0.3
    } -result {18 18 1}

    test ridge_shrinks_the_correction {ridge 0.3 against none, same residuals} -body {
        set residuals [spline_residuals $basis_points $known_gate $known_drain]
        set sizes {}
        foreach ridge {0.0 0.3} {
            set ::pulsemargin::extract::correction_ridge $ridge
            set coefficients [concat {*}[::pulsemargin::extract::correction_coefficients \
                [::pulsemargin::extract::correction_basis $basis_points] $residuals]]
            lappend sizes [tcl::mathop::+ {*}[lmap c $coefficients {expr {$c * $c}}]]
        }
        expr {[lindex $sizes 1] < [lindex $sizes 0]}
    } -cleanup {
        set ::pulsemargin::extract::correction_ridge 0.3
    } -result 1

    test gate_correction_alone_has_one_spline {drain 0} -body {
        set basis [::pulsemargin::extract::correction_basis $basis_points 0]
        set splines [::pulsemargin::extract::correction_coefficients $basis \
            [spline_residuals $basis_points $known_gate [lrepeat 18 0.0]]]
        list [llength [lindex $basis 0]] [llength $splines]
    } -result {16 1}

    test correction_basis_without_points_near_a_knot_fails {no point above 1.0 V} -body {
        set low [lmap point $basis_points {expr {[lindex $point 0] <= 1.0 ? $point : [continue]}}]
        ::pulsemargin::extract::correction_basis $low
    } -returnCodes error -match glob -result {correction basis: no fit points near gate knot * V)}

    test inline_ekv2_current_matches_device_model_raised {no raised-source terms, sources at 0, 0.2 and 0.8 V} -body {
        set base [::pulsemargin::extract::base_card nfet_01v8 25 ekv2]
        set params [list 0.3 0.7 -7.0 -0.8 -0.2 0.55 -10.0 0.05 0.2 0.03 \
            0.01 0.3 -32.0 -36.0 -25.0 0.1]
        set points {{0.9 0.6 1e-5 1.0} {1.0 0.3 1e-6 1.0 0.2} {1.8 1.8 1e-5 3.0 0.8} {0.7 1.2 1e-9 0.3 0.2}}
        set card [::pulsemargin::extract::ekv2_card $base $params]
        set inline [::pulsemargin::extract::ekv2_residuals $base $points $params]
        set general [lmap point $points {
            lassign $point vg vd measured weight vs
            if {$vs eq ""} {
                set vs 0.0
            }
            expr {$weight * (log([::pulsemargin::device::current $card $vg $vs $vd]) - log($measured))}
        }]
        set largest 0.0
        foreach a $inline b $general {
            set largest [expr {max($largest, abs($a - $b))}]
        }
        expr {$largest < 1e-9}
    } -result 1

    test ekv2_card_with_seventeen_parameters_fails {seventeen raw parameters are refused} -body {
        set base [::pulsemargin::extract::base_card nfet_01v8 25 ekv2]
        ::pulsemargin::extract::ekv2_card $base [lrepeat 17 0.1]
    } -returnCodes error -result {ekv2 card needs 9 or 16 parameters, got 17}

    # Raised-source fit on rows made by a card with known terms
    proc known_raised_card {} {
        set base [::pulsemargin::extract::base_card nfet_01v8 25 ekv2]
        set card [::pulsemargin::extract::ekv2_card $base [list 0.3 0.7 -7.0 -0.8 -0.2 0.55 -10.0 0.05 0.2 0.03 \
            0.01 0.3 -32.0 -36.0 -25.0 0.1]]
        dict set card correction [list 0.3 0.1 [lrepeat 18 0.0]]
        return $card
    }
    proc raised_rows {card} {
        set rows {}
        foreach vs {0.2 0.4 0.8} {
            foreach step {0.05 0.1 0.3 0.6 1.0} {
                for {set g 7} {$g <= 36} {incr g} {
                    set vg [expr {$vs + 0.05 * $g}]
                    if {$vg > 1.8 + 1e-9} {
                        break
                    }
                    lappend rows [list $vs [expr {$vs + $step}] $vg \
                        [::pulsemargin::device::current $card $vg $vs [expr {$vs + $step}]]]
                }
            }
        }
        return $rows
    }
    set raised_params [list [::pulsemargin::extract::unbounded 0.25 {0.0 1.5}] [::pulsemargin::extract::unbounded 0.6 {0.05 2.0}] \
        [::pulsemargin::extract::unbounded 0.08 {-0.3 0.45}] [::pulsemargin::extract::unbounded 0.35 {0.0 1.5}] \
        [::pulsemargin::extract::unbounded 0.02 {-0.3 0.45}]]

    test raised_card_takes_the_terms {gamma 0.25 and 0.35, phi 0.6, kappa 0.08 and 0.02} -body {
        set card [::pulsemargin::extract::raised_card [known_raised_card] $raised_params]
        lmap value [list [dict get $card body_potential] \
            {*}[concat {*}[lmap channel [dict get $card channels] {list [dict get $channel gamma] [dict get $channel kappa]}]]] {
            format %.6f $value
        }
    } -result {0.600000 0.250000 0.080000 0.350000 0.020000}

    # Hand values of a one-channel card whose raised-source splines take, at coefficient k = 1
    # to 18, 0.02 k - 0.1 (V_S), 0.1 - 0.01 k (V_S times the drain term), 0.3 sin k (V_S V_DS)
    # and 0.002 k^2 - 0.05 (V_S^2). tests/cases/extract/raised_hand.py works them out with the
    # channel formula written out and the splines read by scipy's BSpline on the knots
    # 0.3 + 0.1 (j - 3), j = 0 to 21. At vs 0.3, vg 1.0 and vd 1.0 the splines are read at 0.6625359 V and the
    # channel's 1.1138766e-6 A gains -0.0147589 in ln I. At vs 0.8, vg 1.6 and vd 1.7 they are
    # read at 0.7133863 V and 1.9372590e-6 A gains 0.0379918. Each of 22 one-line mutations of
    # the spline code in a scratch copy of device.tcl (a sign flipped, an index moved by one)
    # moved ln I at one point or both by 9e-5 or more, against the limit of 1e-6.
    test raised_residuals_match_hand_values {four splines all different, sources at 0.3 and 0.8 V} -body {
        set knots {}
        for {set k 1} {$k <= 18} {incr k} {
            lappend knots $k
        }
        set shaped [dict create device nfet_01v8 polarity n w 0.65 l 0.15 temp 25 ut $ut form ekv2 sigma_dibl 0.0 \
            channels {{n 1.3 vt 0.5 beta 1e-4 theta 0.0 gamma 0.2 kappa 0.1}} body_potential 0.5 \
            correction [list 0.3 0.1 [lrepeat 18 0.0]] \
            raised_correction [list 0.2 [lmap k $knots {expr {0.02 * $k - 0.1}}] [lmap k $knots {expr {0.1 - 0.01 * $k}}] \
                [lmap k $knots {expr {0.3 * sin($k)}}] [lmap k $knots {expr {0.002 * $k * $k - 0.05}}]]]
        set points {{1.0 1.0 1.0975577e-06 5.0 0.3} {1.6 1.7 2.0122749e-06 1.0 0.8}}
        set misses [lmap residual [::pulsemargin::extract::raised_residuals $shaped $points {} {}] point $points {
            expr {$residual / [lindex $point 3]}
        }]
        puts "raised residuals against hand values: [lmap miss $misses {format %.1e $miss}]"
        lmap miss $misses {expr {abs($miss) < 1e-6}}
    } -result {1 1}

    # The raised basis and the card read the splines alike: residuals made by known splines
    # are cancelled by the coefficients that the basis solves for
    test raised_correction_recovers_known_splines {no ridge, four splines all different} -body {
        set ::pulsemargin::extract::correction_ridge 0.0
        set card [::pulsemargin::extract::raised_card [known_raised_card] $raised_params]
        set known [list [::pulsemargin::extract::tied_coefficients [lmap k [lrepeat 16 0] {expr {0.02 * [incr one] - 0.1}}]] \
            [::pulsemargin::extract::tied_coefficients [lmap k [lrepeat 16 0] {expr {0.1 - 0.015 * [incr two]}}]] \
            [::pulsemargin::extract::tied_coefficients [lmap k [lrepeat 16 0] {expr {0.003 * [incr three] * [incr three]}}]] \
            [::pulsemargin::extract::tied_coefficients [lmap k [lrepeat 16 0] {expr {0.25 - 0.02 * [incr four]}}]]]
        set shaped $card
        dict set shaped raised_correction [list 0.2 {*}$known]
        set points {}
        set shifts {}
        foreach vs {0.2 0.5 0.9} {
            foreach vds {0.05 0.3 1.2} {
                for {set g 0} {$g <= 30} {incr g} {
                    set vg [expr {$vs + 0.3 + 0.05 * $g}]
                    lappend points [list $vg [expr {$vs + $vds}] \
                        [::pulsemargin::device::current $shaped $vg $vs [expr {$vs + $vds}]] 2.0 $vs]
                    lappend shifts [::pulsemargin::extract::main_lift $card $vs]
                }
            }
        }
        set basis [::pulsemargin::extract::raised_basis $points $shifts \
            [::pulsemargin::extract::channel_shares $card $points]]
        set splines [::pulsemargin::extract::correction_coefficients $basis \
            [::pulsemargin::extract::raised_residuals $card $points {} {}]]
        set largest 0.0
        foreach a [concat {*}$splines] b [concat {*}$known] {
            set largest [expr {max($largest, abs($a - $b))}]
        }
        expr {$largest < 1e-3}
    } -cleanup {
        set ::pulsemargin::extract::correction_ridge 0.3
    } -result 1

    test raised_fit_recovers_known_terms {rows from gamma 0.25 and 0.35, phi 0.6, kappa 0.08 and 0.02, no correction} -body {
        set known [::pulsemargin::extract::raised_card [known_raised_card] $raised_params]
        set points [::pulsemargin::extract::raised_fit_points [raised_rows $known]]
        set fitted [::pulsemargin::extract::fit_raised [known_raised_card] $points 0]
        set largest 0.0
        foreach point $points {
            lassign $point vg vd measured weight vs
            set largest [expr {max($largest, abs([::pulsemargin::device::current $fitted $vg $vs $vd] / $measured - 1.0))}]
        }
        puts "raised fit on known rows: worst [format %.2e $largest]"
        expr {$largest < 1e-3}
    } -result 1

    # The gmin floor is 100 * 1e-15 * V_DS: 1e-14 A at 0.1 V and 1e-13 A at 1.0 V
    test raised_biases_keep_the_drain_at_vdd {0.8 V with every step, 1.0 V without its 1.0 V step} -body {
        set pairs [::pulsemargin::extract::raised_biases]
        list [llength $pairs] [expr {{0.8 1.0} in $pairs}] [expr {{1.0 0.6} in $pairs}] [expr {{1.0 1.0} in $pairs}] \
            [llength [lmap pair $pairs {expr {[lindex $pair 0] + [lindex $pair 1] > 1.8 + 1e-9 ? $pair : [continue]}}]]
    } -result {19 1 1 0 0}

    test channel_shares_leave_out_drain_leakage {junction 1e-9 A at the drain's 0.5 V to the bulk against a channel of about 1e-6 A, then none} -body {
        set card [::pulsemargin::extract::raised_card [known_raised_card] $raised_params]
        set points {{1.0 0.5 1e-6 5.0 0.2}}
        set channel [::pulsemargin::device::current [dict remove $card junction conductance gidl gidl_field] 1.0 0.2 0.5]
        dict set card junction 1e-9
        dict set card conductance 0.0
        dict set card gidl 0.0
        set share [lindex [::pulsemargin::extract::channel_shares $card $points] 0]
        set bare [lindex [::pulsemargin::extract::channel_shares [dict remove $card junction conductance gidl gidl_field] $points] 0]
        list [expr {abs($share - $channel / ($channel + 1e-9 * (1.0 - exp(-0.5 / [dict get $card ut])))) < 1e-12}] [expr {$bare == 1.0}] [expr {$share < 1.0}]
    } -result {1 1 1}

    test raised_fit_points_every_fifty_millivolts {weights 5 on region and 1 below, V_GS from 0.35 V} -body {
        set rows {{0.2 0.25 0.5 1e-9} {0.2 0.25 0.55 1e-8} {0.2 0.25 0.57 1e-8} {0.2 0.3 0.7 1e-7}
            {0.4 1.4 0.75 1e-10} {0.4 1.4 0.8 1e-9} {0.4 1.4 1.4 1e-5} {0.8 0.85 1.1 1e-16}}
        lmap point [::pulsemargin::extract::raised_fit_points $rows] {
            lassign $point vg vd id weight vs
            list $vg $vd $weight $vs
        }
    } -result {{0.55 0.25 1.0 0.2} {0.7 0.3 5.0 0.2} {0.75 1.4 1.0 0.4} {0.8 1.4 1.0 0.4} {1.4 1.4 5.0 0.4}}

    test raised_on_region_point_under_the_floor_is_fitted {26 fA at V_GS 0.5 V, V_DS 0.1 V kept; 50 fA off the region left out} -body {
        set rows {{0.8 0.9 1.3 2.6e-14} {0.8 0.9 1.3 2.6e-16} {0.4 1.4 0.8 5e-14} {0.4 1.4 0.8 0.0} {0.8 0.9 1.35 -1e-13}}
        lmap point [::pulsemargin::extract::raised_fit_points $rows] {
            lassign $point vg vd id weight vs
            list $vg $vd $id $weight
        }
    } -result {{1.3 0.9 2.6e-14 5.0} {1.3 0.9 2.6e-16 5.0}}

    test ekv2_n_stays_in_range {raw values far out} -body {
        set base [::pulsemargin::extract::base_card nfet_01v8 25 ekv2]
        set values {}
        foreach raw {-1e6 -7.0 0.0 7.0 1e6} {
            set card [::pulsemargin::extract::ekv2_card $base [list $raw 0.7 -7.0 $raw $raw 0.55 -10.0 0.05]]
            foreach channel [dict get $card channels] {
                lappend values [expr {[dict get $channel n] >= 1.0 && [dict get $channel n] <= 2.5
                    && [dict get $channel theta] >= 0.0}]
            }
        }
        lsort -unique $values
    } -result 1

    test ekv2_card_without_lambda_has_zero_lambda {eight parameters} -body {
        set base [::pulsemargin::extract::base_card nfet_01v8 25 ekv2]
        dict get [::pulsemargin::extract::ekv2_card $base {0.0 0.7 -7.0 0.0 0.0 0.55 -10.0 0.05}] lambda
    } -result 0.0

    # Leakage points need a high drain, a current above the floor and no GIDL
    test grid_points_weight_on_region_and_leakage {weights 5, 1 and 0.3, every VG = 0 row at 5} -body {
        set grid {
            {0.05 0.0 1e-12} {0.05 0.1 2e-12} {0.05 0.6 1e-6}
            {1.2 0.0 1e-11} {1.2 0.005 2e-11} {1.2 0.1 5e-11} {1.2 0.105 4e-11} {1.2 0.2 1e-10} {1.2 0.5 1e-7} {1.2 0.6 1e-6}
            {1.8 0.0 1e-14} {1.8 0.005 2e-14}
        }
        set sweep [dict create vg {0.0 0.4 0.7} id_diode {1e-40 1e-9 1e-5} id_sat {1e-11 1e-9 1e-5}]
        lmap point [::pulsemargin::extract::grid_fit_points $grid $sweep] {
            lassign $point vg vd id weight
            list $vg $vd $weight
        }
    } -result {{0.0 0.05 5.0} {0.6 0.05 5.0} {0.0 1.2 5.0} {0.2 1.2 0.3} {0.5 1.2 1.0} {0.6 1.2 5.0} {0.0 1.8 5.0} {0.4 0.4 1.0} {0.7 0.7 5.0}}

    # Fit of the committed nfet_01v8 sweep and grid
    set case_grid [::pulsemargin::extract::read_grid [file join $case_dir nfet_01v8_025C_grid.csv] nfet_01v8 tt 25]
    set case_raised [::pulsemargin::extract::read_raised [file join $case_dir nfet_01v8_025C_raised.csv] nfet_01v8 tt 25]

    # Inside the extraction's limits, and within the 5% target of the card
    test committed_grid_fits_inside_limits {nfet_01v8 tt 25C} -body {
        set entry [::pulsemargin::extract::fit_device $case_sweep $case_grid $case_raised nfet_01v8 tt 25]
        set errors [dict get $entry errors]
        puts [format "ekv2 worst %.1f%% rms %.1f%%, ekv worst %.1f%% rms %.1f%%" \
            [expr {100 * [dict get $errors worst_ekv2]}] [expr {100 * [dict get $errors rms_ekv2]}] \
            [expr {100 * [dict get $errors worst_ekv]}] [expr {100 * [dict get $errors rms_ekv]}]]
        ::pulsemargin::extract::check_fit nfet_01v8 tt 25 $errors
        set ranges {}
        foreach channel [dict get $entry ekv2 channels] {
            lappend ranges [expr {[dict get $channel n] >= 1.0 && [dict get $channel n] <= 2.5}]
        }
        list {*}$ranges [expr {[dict get $errors rms_ekv2] < [dict get $errors rms_ekv]}] \
            [expr {[dict get $errors worst_ekv2] <= 0.05}]
    } -result {1 1 1 1}

    test fitted_card_is_monotonic {committed grid card, VG and VD from 0 to 1.98 V, sources at 0, 0.5 V and the raised sources} -body {
        set entry [::pulsemargin::extract::fit_device $case_sweep $case_grid $case_raised nfet_01v8 tt 25]
        puts "checking ekv2 card monotonicity on a [format %g $::pulsemargin::extract::scan_step] V scan"
        ::pulsemargin::extract::check_monotonic nfet_01v8 tt 25 [dict get $entry ekv2]
    } -result {}

    test falling_card_fails_monotonic_check {negative lambda bends the current back} -body {
        set falling [dict replace $card lambda -0.8]
        ::pulsemargin::extract::check_monotonic nfet_01v8 tt 25 $falling
    } -returnCodes error -match glob -result {nfet_01v8 tt 25C: * current falls as vd rises to *}

    # A V_S V_DS spline of -0.55 bends the current back only where the source is raised well
    # above 0.5 V, and the CI cards carry that spline from -0.46 to 0.59
    proc bent_raised_card {} {
        set card [::pulsemargin::extract::raised_card [known_raised_card] $::extract_test::raised_params]
        set flat [lrepeat 18 0.0]
        dict set card raised_correction [list 0.2 $flat $flat [lrepeat 18 -0.55] $flat]
        return $card
    }

    test raised_source_bend_fails_monotonic_check {V_S V_DS spline -0.55, falls at vs 0.8 V and vg 1.95 V} -body {
        set bent [bent_raised_card]
        puts [format "bent card at vs 0.8 V, vg 1.95 V: %.4e A at vd 0.98 V, %.4e A at vd 1.8 V" \
            [::pulsemargin::device::current $bent 1.95 0.8 0.98] [::pulsemargin::device::current $bent 1.95 0.8 1.8]]
        ::pulsemargin::extract::check_monotonic nfet_01v8 tt 25 $bent
    } -returnCodes error -result {nfet_01v8 tt 25C: ekv2 current falls as vd rises to 0.997 at vg 1.950 vs 0.8}

    test raised_source_bend_passes_at_0_and_0_5_volts {same card, raised sources left out of the scan} -setup {
        set kept $::pulsemargin::extract::raised_sources
        set ::pulsemargin::extract::raised_sources {}
    } -body {
        ::pulsemargin::extract::check_monotonic nfet_01v8 tt 25 [bent_raised_card]
    } -cleanup {
        set ::pulsemargin::extract::raised_sources $kept
    } -result {}

    test paper_card_ignores_grid {paper card from the tied sweep alone} -body {
        lassign [::pulsemargin::extract::fit_paper $case_sweep nfet_01v8 tt 25] paper
        set part [concat [lrange $case_grid 0 400] [lrange $case_grid end-360 end]]
        set entry [::pulsemargin::extract::fit_device $case_sweep $part $case_raised nfet_01v8 tt 25]
        expr {[dict get $entry paper] eq $paper}
    } -result 1

    test garbled_grid_header_fails {wrong first line} -body {
        set path [makeFile "vg,vd,id\n0.05,0.5,1e-9\n" garbled_grid.csv]
        catch {::pulsemargin::extract::read_grid $path nfet_01v8 tt 25} message
        string match {nfet_01v8 tt 25C: * does not start with vd,vg,id} $message
    } -result 1

    test non_finite_grid_point_fails {inf in a grid file} -body {
        set path [makeFile "vd,vg,id\n0.05,0.5,1e-9\n0.05,0.505,inf\n0.05,0.51,1e-9\n" bad_grid.csv]
        ::pulsemargin::extract::read_grid $path pfet_01v8_hvt sf 0
    } -returnCodes error -result {pfet_01v8_hvt sf 0C: non-finite grid point "inf" at vd 0.05 vg 0.505}

    test short_grid_line_fails {two fields} -body {
        set path [makeFile "vd,vg,id\n0.05,0.5,1e-9\n0.05,0.505\n0.05,0.51,1e-9\n" short_grid.csv]
        catch {::pulsemargin::extract::read_grid $path nfet_01v8 tt 25} message
        string match {nfet_01v8 tt 25C: * line 3 has 2 fields} $message
    } -result 1

    test missing_grid_file_fails {no file} -body {
        catch {::pulsemargin::extract::read_grid [file join $case_dir none_grid.csv] nfet_01v8 tt 25} message
        string match {nfet_01v8 tt 25C: no grid file *} $message
    } -result 1

    test short_grid_sweep_fails {ngspice rows missing at one drain} -body {
        ::pulsemargin::extract::split_grid {0.05 {{0.0 1e-12 1e-12 1e-12 1e-12} {0.005 1e-12 1e-12 1e-12 1e-12}}} tt 25
    } -returnCodes error -result {nfet_01v8 tt 25C: 2 grid points at vd 0.05, expected 361}

    test non_finite_point_names_device {nan in a sweep file} -body {
        set path [makeFile "vg,id_diode,id_sat\n0.0,1e-15,1e-12\n0.005,nan,1e-12\n0.01,2e-15,1e-12\n" bad_sweep.csv]
        ::pulsemargin::extract::read_sweep $path nfet_01v8 tt 25
    } -returnCodes error -result {nfet_01v8 tt 25C: non-finite sweep point "nan" at vg 0.005}

    test garbled_header_fails {wrong first line} -body {
        set path [makeFile "gate,diode\n0.0,1e-15\n" garbled_sweep.csv]
        catch {::pulsemargin::extract::read_sweep $path pfet_01v8_hvt ff 85} message
        string match {pfet_01v8_hvt ff 85C: * does not start with vg,id_diode,id_sat} $message
    } -result 1

    test missing_sweep_file_fails {no file} -body {
        catch {::pulsemargin::extract::read_sweep [file join $case_dir none.csv] nfet_01v8 tt 25} message
        string match {nfet_01v8 tt 25C: no sweep file *} $message
    } -result 1

    test unknown_corner_fails {made-up corner} -body {
        catch {::pulsemargin::extract::deck nokit {25}} message
        string match *nokit* $message
    } -result 1

    # One sweep with the temperature set in the control loop, one fresh deck with .temp
    test loop_temperature_matches_fresh_deck {85 C, nfet_01v8 at VG 0.6 V} -body {
        set looped [::pulsemargin::extract::deck tt {85}]
        set fresh [string map [list "  option temp=\$temp_c\n" ""] $looped]
        set fresh [string map [list "\n.control\n" "\n.temp 85\n.control\n"] $fresh]
        set results [::pulsemargin::ngspice::run_decks [list \
            [dict create name "extract loop 85C" deck $looped] \
            [dict create name "extract fresh 85C" deck $fresh]]]
        set currents {}
        foreach result $results {
            set rows [::pulsemargin::ngspice::read_wrdata [file join [dict get $result dir] sweep_85.dat]]
            lappend currents [lindex $rows 120 2]
        }
        lassign $currents loop_current fresh_current
        puts "loop $loop_current A, fresh $fresh_current A"
        list [expr {$looped ne $fresh}] [expr {abs($loop_current / $fresh_current - 1.0) < 1e-6}]
    } -result {1 1}

    # Raised-source rows
    test raised_rows_round_trip {text and back} -body {
        set rows {{0.2 0.25 0.7 1.5e-07} {0.2 0.25 0.8 2.5e-06} {0.4 1.4 1.2 3.5e-05}}
        set path [makeFile [::pulsemargin::extract::raised_text $rows] raised.csv]
        lmap row [::pulsemargin::extract::read_raised $path nfet_01v8 tt 25] {lmap value $row {format %.4g $value}}
    } -result {{0.2 0.25 0.7 1.5e-07} {0.2 0.25 0.8 2.5e-06} {0.4 1.4 1.2 3.5e-05}}

    test garbled_raised_header_fails {grid header instead} -body {
        set path [makeFile "vd,vg,id\n0.05,0.5,1e-9\n" garbled_raised.csv]
        catch {::pulsemargin::extract::read_raised $path nfet_01v8 tt 25} message
        string match {nfet_01v8 tt 25C: * does not start with vs,vd,vg,id} $message
    } -result 1

    test missing_raised_file_fails {no file} -body {
        catch {::pulsemargin::extract::read_raised [file join $case_dir none_raised.csv] nfet_01v8 tt 25} message
        string match {nfet_01v8 tt 25C: no raised-source file *} $message
    } -result 1

    test raised_drain_below_source_fails {vd 0.3 under vs 0.4} -body {
        ::pulsemargin::extract::check_raised {{0.2 0.25 0.7 1e-7} {0.4 0.3 0.8 1e-6} {0.4 1.4 1.2 1e-5}} nfet_01v8 tt 25
    } -returnCodes error -result {nfet_01v8 tt 25C: raised-source row "0.4 0.3 0.8 1e-6" has its drain at or below its source}

    test short_raised_sweep_fails {two rows where 361 are due} -body {
        ::pulsemargin::extract::split_raised {{0.2 0.25} {{0.0 1e-12 1e-12 1e-12 1e-12} {0.005 1e-12 1e-12 1e-12 1e-12}}} tt 25
    } -returnCodes error -match glob -result {* 2 raised-source points at vs 0.2 vd 0.25, expected 361}

    # Raised rows that the model misses by known amounts, V_GS and V_DS in the on region
    # except the last row (V_GS 0.3 V)
    proc missed_raised {card misses} {
        set rows {}
        foreach {vs vd vg} {0.2 1.0 1.0 0.4 0.9 1.3 0.4 1.4 0.7} miss $misses {
            set model [::pulsemargin::device::current $card $vg $vs $vd]
            lappend rows [list $vs $vd $vg [expr {$model / (1.0 + $miss)}]]
        }
        return $rows
    }

    test raised_worst_picks_greater_miss_first {30% before 10%} -body {
        lassign [::pulsemargin::extract::form_errors $card [missed_grid $card {0.0 0.0}] 1e-12 \
            [missed_raised $card {0.3 0.1 0.0}]] worst rms leak zero_gate raised_worst raised_rms
        list [format %.4f $raised_worst] [format %.4f $raised_rms]
    } -result {0.3000 0.2236}

    test raised_worst_picks_greater_miss_second {10% before 30%, 90% off the on region} -body {
        lassign [::pulsemargin::extract::form_errors $card [missed_grid $card {0.0 0.0}] 1e-12 \
            [missed_raised $card {0.1 0.3 0.9}]] worst rms leak zero_gate raised_worst raised_rms
        list [format %.4f $raised_worst] [format %.4f $raised_rms]
    } -result {0.3000 0.2236}

    test raised_rows_off_the_on_region_fail {V_GS 0.3 V only} -body {
        ::pulsemargin::extract::form_errors $card [missed_grid $card {0.0 0.0}] 1e-12 {{0.4 1.4 0.7 1e-9}}
    } -returnCodes error -result {nfet_01v8: no raised-source points in the on region}

    # The deck's raised-source row against a deck of the one device at the same bias
    test raised_row_matches_a_single_device_deck {nfet_01v8 at 85 C, vs 0.4, vd 0.7, vg 1.0} -body {
        set looped [::pulsemargin::extract::deck tt {85}]
        set single [join [list "* nfet_01v8 with a raised source" \
            [::pulsemargin::ngspice::section_lines tt] ".option gmin=1e-15" ".temp 85" \
            "vg g 0 1.0" "vs s 0 0.4" "vd d 0 0.7" \
            "xn d g s 0 [::pulsemargin::extract::instance_text nfet_01v8]" \
            ".control" "op" "print -i(vd)" "quit" ".endc" ".end"] \n]
        set results [::pulsemargin::ngspice::run_decks [list \
            [dict create name "extract loop 85C" deck $looped] \
            [dict create name "raised nfet 85C" deck $single]]]
        set rows [::pulsemargin::ngspice::read_wrdata [file join [dict get [lindex $results 0] dir] raised_85_0.4_0.3.dat]]
        set deck_current [lindex $rows 200 1]
        set log [::pulsemargin::read_file [file join [dict get [lindex $results 1] dir] ngspice.log]]
        regexp -- {-i\(vd\) = ([-0-9.e+]+)} $log -> single_current
        puts "deck $deck_current A, single device $single_current A"
        list [lindex $rows 200 0] [expr {abs($deck_current / $single_current - 1.0) < 1e-6}]
    } -result {1.0 1}

    removeFile bad_sweep.csv
    removeFile raised.csv
    removeFile garbled_raised.csv
    removeFile garbled_sweep.csv
    removeFile garbled_grid.csv
    removeFile bad_grid.csv
    removeFile short_grid.csv
}

cleanupTests
namespace delete extract_test
