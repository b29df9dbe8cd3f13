package require tcltest
namespace import tcltest::*
package require pulsemargin

namespace eval stack_test {
    namespace import ::tcltest::*

    # Netlist devices as kit::netlist gives them
    proc netlist_device {name model w l args} {
        return [dict create name $name drain Y gate A source VGND bulk VNB \
            model sky130_fd_pr__$model w $w l $l m 1 {*}$args]
    }
    set lod {sa 0.265 sb 0.265 sd 0.28}

    puts "stack: device keys"

    test hd_nfet_maps_to_plain_card {no diffusion lengths} -body {
        ::pulsemargin::stack::device_key [netlist_device X0 nfet_01v8 0.65 0.15]
    } -result nfet_01v8

    test hdll_nfet_maps_to_lod_card {sa 0.265 sb 0.265 sd 0.28} -body {
        ::pulsemargin::stack::device_key [netlist_device XMMN0 nfet_01v8 0.65 0.15 {*}$lod]
    } -result nfet_01v8_lod

    test hdll_pfet_maps_to_long_lod_card {L 0.18 with diffusion lengths} -body {
        ::pulsemargin::stack::device_key [netlist_device XMMP0 pfet_01v8_hvt 1 0.18 {*}$lod]
    } -result pfet_01v8_hvt_l018

    test hd_pfet_maps_to_plain_card {L 0.15} -body {
        ::pulsemargin::stack::device_key [netlist_device X2 pfet_01v8_hvt 1 0.15]
    } -result pfet_01v8_hvt

    test width_may_differ_from_card {nfet W 0.42 and 1.3} -body {
        list [::pulsemargin::stack::device_key [netlist_device X0 nfet_01v8 0.42 0.15]] \
            [::pulsemargin::stack::device_key [netlist_device XMMN0 nfet_01v8 1.3 0.15 {*}$lod]]
    } -result {nfet_01v8 nfet_01v8_lod}

    test diffusion_length_inside_tolerance_matches {sa off by 5e-7} -body {
        ::pulsemargin::stack::device_key [netlist_device XMMN0 nfet_01v8 0.65 0.15 sa 0.2650005 sb 0.265 sd 0.28]
    } -result nfet_01v8_lod

    test long_pfet_without_diffusion_lengths_fails {hd style at L 0.18} -body {
        ::pulsemargin::stack::device_key [netlist_device X7 pfet_01v8_hvt 1 0.18]
    } -returnCodes error -result {X7: no extracted card for sky130_fd_pr__pfet_01v8_hvt at L = 0.18 um with no sa, sb or sd}

    test other_diffusion_length_fails {sa 0.3} -body {
        ::pulsemargin::stack::device_key [netlist_device XMMN1 nfet_01v8 0.65 0.15 sa 0.3 sb 0.265 sd 0.28]
    } -returnCodes error -result {XMMN1: no extracted card for sky130_fd_pr__nfet_01v8 at L = 0.15 um with sa = 0.3, sb = 0.265, sd = 0.28}

    test diffusion_length_just_past_tolerance_fails {sd off by 2e-6} -body {
        ::pulsemargin::stack::device_key [netlist_device XMMN2 nfet_01v8 0.65 0.15 sa 0.265 sb 0.265 sd 0.280002]
    } -returnCodes error -result {XMMN2: no extracted card for sky130_fd_pr__nfet_01v8 at L = 0.15 um with sa = 0.265, sb = 0.265, sd = 0.280002}

    test partial_diffusion_lengths_fail {sa and sb without sd} -body {
        ::pulsemargin::stack::device_key [netlist_device XMMN0 nfet_01v8 0.65 0.15 sa 0.265 sb 0.265]
    } -returnCodes error -result {XMMN0: no extracted card for sky130_fd_pr__nfet_01v8 at L = 0.15 um with sa = 0.265, sb = 0.265}

    test unknown_model_fails {nfet_01v8_lvt} -body {
        ::pulsemargin::stack::device_key [netlist_device X3 nfet_01v8_lvt 0.65 0.15]
    } -returnCodes error -result {X3: no extracted card for sky130_fd_pr__nfet_01v8_lvt at L = 0.15 um with no sa, sb or sd}

    test kit_netlists_map_to_cards {hd and hdll inv_4 and nand3_1} -body {
        set result {}
        foreach flavour {hd hdll} {
            foreach cell {inv_4 nand3_1} {
                set keys [lmap device [dict get [::pulsemargin::kit::netlist $flavour $cell] devices] {
                    ::pulsemargin::stack::device_key $device
                }]
                lappend result $flavour $cell [lsort -unique $keys]
            }
        }
        set result
    } -result {hd inv_4 {nfet_01v8 pfet_01v8_hvt} hd nand3_1 {nfet_01v8 pfet_01v8_hvt} hdll inv_4 {nfet_01v8_lod pfet_01v8_hvt_l018} hdll nand3_1 {nfet_01v8_lod pfet_01v8_hvt_l018}}
}

cleanupTests
namespace delete stack_test
