package require tcltest
namespace import tcltest::*
package require pulsemargin

# Netlist loaders
proc netlist_file {folder name} {
    set path [file join [pulsemargin::root] tests $folder switch $name.dict]
    return [regsub -all -line {^#.*$} [pulsemargin::read_file $path] ""]
}

proc fixture {name} {
    return [netlist_file fixtures $name]
}

proc case {name} {
    return [netlist_file cases $name]
}

# Summaries for comparison
proc arc_summary {result} {
    set summary {}
    foreach arc [dict get $result arcs] {
        lappend summary [list [dict get $arc input] [dict get $arc output] \
            [dict get $arc when] [dict get $arc sense] [dict get $arc timing_type]]
    }
    return $summary
}

proc network_summary {network} {
    set summary {}
    foreach level $network {
        set names {}
        foreach device $level {
            lappend names [dict get $device name]/[dict get $device gate]/[dict get $device switching]/m[dict get $device m]
        }
        lappend summary $names
    }
    return $summary
}

proc find_arc {result input when} {
    foreach arc [dict get $result arcs] {
        if {[dict get $arc input] eq $input && [dict get $arc when] eq $when} {
            return $arc
        }
    }
    error "no arc $input when $when"
}

# Functions and truth tables
test nand3-arcs-are-negative-with-other-inputs-high {hd nand3_1 has one negative arc per input} -body {
    arc_summary [pulsemargin::switch::analyse [fixture hd_nand3_1]]
} -result {{A Y B&C negative_unate combinational} {B Y A&C negative_unate combinational} {C Y A&B negative_unate combinational}}

test nand3-hdll-arcs-match-hd {hdll nand3_1 gives the same arcs as hd} -body {
    string equal [arc_summary [pulsemargin::switch::analyse [fixture hdll_nand3_1]]] \
        [arc_summary [pulsemargin::switch::analyse [fixture hd_nand3_1]]]
} -result 1

test nand3-function-string {hd nand3_1 function is a sum of single literals} -body {
    dict get [pulsemargin::switch::analyse [fixture hd_nand3_1]] functions Y
} -result {(!A) | (!B) | (!C)}

test nand3-function-matches-all-vectors {the nand3_1 function agrees with NAND on all 8 vectors} -body {
    set result [pulsemargin::switch::analyse [fixture hd_nand3_1]]
    set function [dict get $result functions Y]
    set wrong {}
    foreach vector [pulsemargin::switch::vectors {A B C}] {
        set expected [expr {!([dict get $vector A] && [dict get $vector B] && [dict get $vector C])}]
        set key [join [dict values $vector] ""]
        if {[pulsemargin::switch::function_value $function $vector] != $expected
                || [dict get $result truth Y $key] != $expected} {
            lappend wrong $key
        }
    }
    set wrong
} -result {}

test inv4-single-arc-without-when {hd inv_4 has one negative arc with an empty when} -body {
    set result [pulsemargin::switch::analyse [fixture hd_inv_4]]
    list [dict get $result inputs] [dict get $result outputs] [dict get $result functions Y] [arc_summary $result]
} -result {A Y (!A) {{A Y {} negative_unate combinational}}}

# Switching networks
test nand3-fall-network-is-a-stack-of-three {hd nand3_1 A fall: C at VGND, then B, then A at Y} -body {
    set arc [find_arc [pulsemargin::switch::analyse [fixture hd_nand3_1]] A B&C]
    network_summary [dict get $arc edges fall]
} -result {X2/C/0/m1 X1/B/0/m1 X3/A/1/m1}

test nand3-rise-network-is-one-pfet {hd nand3_1 A rise is the A pfet alone} -body {
    set arc [find_arc [pulsemargin::switch::analyse [fixture hd_nand3_1]] A B&C]
    list [network_summary [dict get $arc edges rise]] [network_summary [dict get $arc off_network rise]]
} -result {X0/A/1/m1 {X2/C/0/m1 X1/B/0/m1 X3/A/1/m1}}

test inv4-hd-fall-is-four-parallel-nfets {hd inv_4 fall: one level of four nfets} -body {
    set arc [lindex [dict get [pulsemargin::switch::analyse [fixture hd_inv_4]] arcs] 0]
    network_summary [dict get $arc edges fall]
} -result {{X0/A/1/m1 X1/A/1/m1 X3/A/1/m1 X4/A/1/m1}}

test inv4-hdll-fall-is-one-device-with-m4 {hdll inv_4 fall: one nfet with m 4} -body {
    set arc [lindex [dict get [pulsemargin::switch::analyse [fixture hdll_inv_4]] arcs] 0]
    set network [dict get $arc edges fall]
    list [network_summary $network] [dict get [lindex $network 0 0] model] [dict get [lindex $network 0 0] w]
} -result {MMIN1/A/1/m4 sky130_fd_pr__nfet_01v8 0.65}

test a21oi2-split-fingers-join-into-one-chain {hd a21oi_2 A1 fall joins its two finger stacks level by level} -body {
    set arc [find_arc [pulsemargin::switch::analyse [fixture hd_a21oi_2]] A1 A2&!B1]
    network_summary [dict get $arc edges fall]
} -result {{X0/A2/0/m1 X9/A2/0/m1} {X10/A1/1/m1 X11/A1/1/m1}}

# Two-stage cells
test xor2-arcs-both-senses {hd xor2_1 has a positive and a negative arc per input} -body {
    set result [pulsemargin::switch::analyse [fixture hd_xor2_1]]
    list [dict get $result functions X] [arc_summary $result]
} -result {{(!A&B) | (A&!B)} {{A X !B positive_unate combinational} {A X B negative_unate combinational} {B X !A positive_unate combinational} {B X A negative_unate combinational}}}

test xor2-positive-arc-has-two-stages {hd xor2_1 A rise with B low passes through the internal NOR} -body {
    set arc [find_arc [pulsemargin::switch::analyse [fixture hd_xor2_1]] A !B]
    set stages {}
    foreach stage [dict get $arc stages rise] {
        lappend stages [dict get $stage node] [dict get $stage edge] [network_summary [dict get $stage network]]
    }
    set stages
} -result {a_35_297# fall X0/A/1/m1 X rise {X3/B/0/m1 X8/a_35_297#/1/m1}}

test mux2i-select-has-both-senses {hd mux2i_1 select is positive with A0 high and negative with A1 high} -body {
    set result [pulsemargin::switch::analyse [fixture hd_mux2i_1]]
    list [dict get [find_arc $result S A0&!A1] sense] [dict get [find_arc $result S !A0&A1] sense] \
        [llength [dict get $result arcs]]
} -result {positive_unate negative_unate 6}

# Leakage states
test nand3-leakage-states-cover-every-vector {hd nand3_1 gives 8 states with off chains to the far rail} -body {
    set states [pulsemargin::switch::leakage_states [fixture hd_nand3_1]]
    set summary {}
    foreach state $states {
        set path [lindex [dict get $state off_paths] 0]
        set chain {}
        foreach level [lindex [dict get $path chains] 0] {
            foreach device $level {
                lappend chain [dict get $device name]:[dict get $device on]
            }
        }
        lappend summary [dict get $state when] [dict get $path rail] $chain
    }
    set summary
} -result {!A&!B&!C VGND {X2:0 X1:0 X3:0} !A&!B&C VGND {X2:1 X1:0 X3:0} !A&B&!C VGND {X2:0 X1:1 X3:0} !A&B&C VGND {X2:1 X1:1 X3:0} A&!B&!C VGND {X2:0 X1:0 X3:1} A&!B&C VGND {X2:1 X1:0 X3:1} A&B&!C VGND {X2:0 X1:1 X3:1} A&B&C VPWR {X0:0 X4:0 X5:0}}

test nand3-pull-up-leaks-as-one-level {the three nand3_1 pfets are one parallel level} -body {
    set state [lindex [pulsemargin::switch::leakage_states [fixture hd_nand3_1]] end]
    set chains [dict get [lindex [dict get $state off_paths] 0] chains]
    list [llength $chains] [llength [lindex $chains 0]] [llength [lindex $chains 0 0]]
} -result {1 1 3}

test inv4-leakage-when-is-the-input {inv_4 leakage states are named !A and A} -body {
    set whens {}
    foreach state [pulsemargin::switch::leakage_states [fixture hd_inv_4]] {
        lappend whens [dict get $state when] [dict get $state vector]
    }
    set whens
} -result {!A {A 0} A {A 1}}

# Function minimisation
test minimise-picks-fewest-terms {a cover with fewer products wins whatever the order of minterms} -body {
    list [pulsemargin::switch::minimise {A B C} {1 3 5 7 6}] [pulsemargin::switch::minimise {A B C} {7 6 5 3 1}]
} -result {{(A&B) | (C)} {(A&B) | (C)}}

test minimise-constants {all-zero and all-one truth tables give 0 and 1} -body {
    list [pulsemargin::switch::minimise {A B} {}] [pulsemargin::switch::minimise {A B} {0 1 2 3}]
} -result {0 1}

test function-value-rejects-unknown-pin {a function naming a pin without a value fails} -body {
    pulsemargin::switch::function_value {(!A&D)} {A 1 B 0}
} -returnCodes error -result {function "(!A&D)": no value for D}

# Faulty netlists
test floating-output-names-cell-and-vector {a missing pull-up leaves Y floating at A=0} -body {
    pulsemargin::switch::analyse [case floating_inv]
} -returnCodes error -result {floating_inv: vector A=0 leaves Y floating}

test fight-names-cell-and-vector {a pull-up that is always on fights at A=1} -body {
    pulsemargin::switch::analyse [case fighting_inv]
} -returnCodes error -result {fighting_inv: vector A=1 connects Y to both VPWR and VGND}

test bridge-network-is-rejected {a bridge in the pull-down is not a chain of parallel groups} -body {
    pulsemargin::switch::analyse [case bridge_inv]
} -returnCodes error -result {bridge_inv: arc A to Y, rise off network is not a chain of parallel groups}

test loop-is-rejected {stages that feed back on each other fail by cell name} -body {
    pulsemargin::switch::analyse [case loop_latch]
} -returnCodes error -result {loop_latch: stages feed back on each other (a latch or loop), which switch-level evaluation does not support}

test unknown-model-is-rejected {a device that is neither nfet nor pfet fails} -body {
    pulsemargin::switch::analyse [case unknown_model]
} -returnCodes error -result {unknown_model: device MN0 has model sky130_fd_pr__res_generic_po, neither nfet nor pfet}

test missing-field-is-rejected {a device without a gate fails naming the device} -body {
    pulsemargin::switch::analyse {name broken ports {A VGND VNB VPB VPWR Y} devices {{name MN0 drain Y source VGND model sky130_fd_pr__nfet_01v8}}}
} -returnCodes error -result {broken: device MN0 has no gate}

test garbled-netlist-is-rejected {a netlist that is not a dict fails} -body {
    pulsemargin::switch::analyse {name broken ports}
} -returnCodes error -result {netlist is not a dict: name broken ports}

test netlist-without-devices-is-rejected {a netlist without a device list fails} -body {
    pulsemargin::switch::analyse {name broken ports {A Y VPWR VGND}}
} -returnCodes error -result {netlist has no devices field}

cleanupTests
