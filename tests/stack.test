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

namespace eval stack_test {
    puts "stack: operating point and its ngspice deck"

    set cards [::pulsemargin::read_dict [file join [::pulsemargin::root] tests cases leakage hd_nand3_1_n40C.dict]]
    foreach edge [lindex [::pulsemargin::arcs::edges hd nand3_1] 1] {
        if {[string match "*B->Y fall*" [::pulsemargin::arcs::label $edge]]} {
            break
        }
    }
    set levels [::pulsemargin::stack::prepare [dict get $edge pull] $cards]

    test chain_nodes_from_the_rail_up {hd nand3_1 pull-down} -body {
        ::pulsemargin::stack::chain_nodes [dict get $edge pull]
    } -result {a_109_47# a_193_47#}

    test operating_point_meets_the_output {three levels, top within a part in 1e4 of V_DD} -body {
        lassign [::pulsemargin::stack::operating_point $levels 0.9 1.8 0.9] nodes current
        list [llength $nodes] [expr {abs([lindex $nodes end] - 0.9) <= 1.8e-4}] \
            [expr {[lindex $nodes 0] < [lindex $nodes 1] && [lindex $nodes 1] < 0.9}] [expr {$current > 0}]
    } -result {3 1 1 1}

    test operating_point_of_one_level_is_its_current {inv_4 pull-down at 0.9 V} -body {
        set inv [lindex [lindex [::pulsemargin::arcs::edges hd inv_4] 1] 1]
        set single [::pulsemargin::stack::prepare [dict get $inv pull] $cards]
        lassign [::pulsemargin::stack::operating_point $single 1.8 1.8 0.9] nodes current
        list $nodes [expr {$current == [lindex [::pulsemargin::stack::chain_currents $single 1.8 1.8 {0.9}] 0]}]
    } -result {0.9 1}

    test operating_point_at_0_V_fails {output at the rail} -body {
        ::pulsemargin::stack::operating_point $levels 0.9 1.8 0.0
    } -returnCodes error -result {operating point needs an output above 0 V and at most V_DD, not 0.0}

    test operating_point_past_the_supply_fails {output at 1.9 V of 1.8 V} -body {
        ::pulsemargin::stack::operating_point $levels 0.9 1.8 1.9
    } -returnCodes error -result {operating point needs an output above 0 V and at most V_DD, not 1.9}

    test op_deck_holds_the_arc_and_prints_each_node {B at 0.6 V, Y at 1.2 V, A and C at the supply} -body {
        set lines [lmap line [split [::pulsemargin::stack::op_deck $edge [::pulsemargin::arcs::corner tt_025C_1v80] 0.6 1.2] \n] {
            string trim $line
        }]
        list [lsearch -inline $lines "vin *"] [lsearch -inline $lines "vout *"] [lsearch -all -inline $lines "vside_*"] \
            [lsearch -all -inline $lines "let *"] [lsearch -inline $lines "xdut *"]
    } -result {{vin b 0 0.6} {vout y 0 1.2} {{vside_a a 0 1.8} {vside_c c 0 1.8}} {{let node_0 = v(xdut.a_109_47#)} {let node_1 = v(xdut.a_193_47#)} {let chain_current = i(vgnd)}} {xdut a b c vgnd vnb vpb vpwr y sky130_fd_sc_hd__nand3_1}}

    test parse_op_of_a_rise_edge_takes_the_supply_frame {nodes of a pull-up chain from V_DD} -body {
        lassign [::pulsemargin::stack::parse_op "node_0 = 1.7\nnode_1 = 1.5\nchain_current = 2e-6\n" 3 rise 1.8 x] nodes current
        list [lmap node $nodes {format %.3f $node}] [format %.1e $current]
    } -result {{0.100 0.300} 2.0e-06}

    test parse_op_without_a_node_fails {log without node_1} -body {
        ::pulsemargin::stack::parse_op "node_0 = 0.02\nchain_current = 2e-6\n" 3 fall 1.8 x
    } -returnCodes error -result {stack x: the log has no node_1}

    test parse_op_without_the_current_fails {log without chain_current} -body {
        ::pulsemargin::stack::parse_op "node_0 = 0.02\nnode_1 = 0.7\n" 3 fall 1.8 x
    } -returnCodes error -result {stack x: the log has no chain_current}
}

cleanupTests
namespace delete stack_test
