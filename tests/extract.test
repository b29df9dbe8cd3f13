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

    test ekv2_error_at_limit_passes_and_past_fails {0.149 and 0.151} -body {
        ::pulsemargin::extract::check_fit nfet_01v8 tt 25 {ekv2 0.149}
        ::pulsemargin::extract::check_fit nfet_01v8 tt 25 {ekv2 0.151}
    } -returnCodes error -result {nfet_01v8 tt 25C: ekv2 fit error 15.1% above 15%}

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

    removeFile bad_sweep.csv
    removeFile garbled_sweep.csv
}

cleanupTests
namespace delete extract_test
