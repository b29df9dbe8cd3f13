# Switching network currents

namespace eval ::pulsemargin::stack {
    variable grid_points 32
    variable march_points 100
    variable envelope_step 0.01
    variable envelope_top 4.0
    variable searched
    array set searched {}
}

# Card key of a netlist device
# Model, L and the diffusion lengths must match the extracted device. W may
# differ because the current is scaled by width.
proc ::pulsemargin::stack::device_key {device} {
    set model [dict get $device model]
    set length [dict get $device l]
    foreach key [pulsemargin::extract::device_keys] {
        set info [pulsemargin::extract::device_info $key]
        if {[dict get $info model] ne $model || abs([dict get $info l] - $length) > 1e-6} {
            continue
        }
        set match 1
        foreach parameter {sa sb sd} {
            set here [dict exists $device $parameter]
            set there [dict exists $info $parameter]
            if {$here != $there} {
                set match 0
            } elseif {$here && abs([dict get $device $parameter] - [dict get $info $parameter]) > 1e-6} {
                set match 0
            }
        }
        if {$match} {
            return $key
        }
    }

    # Name what was looked for
    set shown {}
    foreach parameter {sa sb sd} {
        if {[dict exists $device $parameter]} {
            lappend shown "$parameter = [dict get $device $parameter]"
        }
    }
    if {[llength $shown] == 0} {
        set shown "no sa, sb or sd"
    } else {
        set shown [join $shown ", "]
    }
    error "[dict get $device name]: no extracted card for $model at L = $length um with $shown"
}

# Cards of every device kind at one temperature
# A card is never interpolated in temperature, because a delay from blended
# cards would be one that no gate has judged. The plan extracts at the
# temperature of every corner it trains, gates or writes.
proc ::pulsemargin::stack::cards_at {corner form temp keys} {
    if {![pulsemargin::is_number $temp]} {
        error "temperature $temp is not a number"
    }
    set result {}
    foreach key [lsort -unique $keys] {
        set cards [pulsemargin::extract::cards $corner $key $form]
        set found 0
        dict for {known card} $cards {
            if {$known == $temp} {
                dict set result $key $card
                set found 1
                break
            }
        }
        if {!$found} {
            error [format "%s %s: no %s card extracted at %gC (extracted at %s C), and cards are never interpolated in temperature" \
                $key $corner $form $temp [join [lsort -real [dict keys $cards]] ", "]]
        }
    }
    return $result
}

proc ::pulsemargin::stack::network_keys {network} {
    set keys {}
    foreach level $network {
        foreach device $level {
            lappend keys [device_key $device]
        }
    }
    return $keys
}

# Prepare a network for fast evaluation
# Each level becomes a list of {card scale switching junction channel}
# with the width scaled from the card's own device. Junctions, where given,
# hold each card key's {ut saturation conductance tunnel field} from
# junction::at. The device then leaks to the bulk at its drain and at its
# source, as ngspice places a junction at each diffusion, and its channel
# carries the card's current less the junction current at the drain's
# voltage to the bulk, where the card has its own junction term, but never
# less than the card's channels alone (channel holds that card). What the
# card adds to its channels beyond the junction is held at its largest
# below the drain voltage, on steps of envelope_step with the source at
# the bulk, because that difference of two fits of one junction can dip
# with the drain where it is small, and a stack needs each level's current
# to rise with its drain (DR78). Where it rises, it is taken as it is.
proc ::pulsemargin::stack::prepare {network cards {junctions {}}} {
    set levels {}
    foreach level $network {
        set prepared {}
        foreach device $level {
            set card [dict get $cards [device_key $device]]
            set scale [expr {[dict get $device w] / [dict get $card w]
                             * [dict get $device m]}]
            set switching 0
            if {[dict exists $device switching]} {
                set switching [dict get $device switching]
            }
            if {[dict exists $device on] && ![dict get $device on]} {
                set switching off
            }
            set compiled [pulsemargin::device::compile $card]
            set junction {}
            set channel {}
            set envelope {}
            if {[dict size $junctions]} {
                set junction [dict get $junctions [device_key $device]]
                set channel [pulsemargin::device::compile [dict remove $card junction conductance gidl gidl_field]]
                set envelope [excess_envelope $compiled $channel $junction]
            }
            lappend prepared [list $compiled $scale $switching $junction $channel $envelope]
        }
        lappend levels $prepared
    }
    return $levels
}

# Running largest of what a card adds beyond its channels and its junction
# On drain steps of envelope_step from 0 to envelope_top, source and gate
# at the bulk, never below zero.
proc ::pulsemargin::stack::excess_envelope {compiled channel junction} {
    variable envelope_step
    variable envelope_top
    set largest 0.0
    set result {}
    for {set k 0} {$k * $envelope_step <= $envelope_top + 1e-12} {incr k} {
        set vd [expr {$k * $envelope_step}]
        set excess [junction_excess [pulsemargin::device::compiled_current $compiled 0.0 0.0 $vd] \
            [pulsemargin::device::compiled_current $channel 0.0 0.0 $vd] $junction $vd]
        set largest [expr {max($largest, $excess)}]
        lappend result $largest
    }
    return $result
}

# What a card's current adds beyond its channels' and the measured junction
proc ::pulsemargin::stack::junction_excess {card_current channel_current junction vd} {
    lassign $junction ut saturation conductance tunnel field
    return [expr {$card_current - $channel_current
                  - [pulsemargin::junction::current [list $saturation $conductance $tunnel] $ut $field $vd]}]
}

# Current of one level
# Gate magnitudes: a switching device sees drive, an on device the supply,
# an off device zero, all in the device's own frame with the bulk at 0.
proc ::pulsemargin::stack::level_current {level drive supply vs vd} {
    variable envelope_step
    set total 0.0
    foreach entry $level {
        lassign $entry card scale switching junction channel envelope
        switch -- $switching {
            1 {set gate $drive}
            off {set gate 0.0}
            default {set gate $supply}
        }
        if {[llength $junction]} {
            set held [lindex $envelope [expr {min(int($vd / $envelope_step), [llength $envelope] - 1)}]]
            set alone [pulsemargin::device::compiled_current $channel $gate $vs $vd]
            set excess [junction_excess [pulsemargin::device::compiled_current $card $gate $vs $vd] \
                $alone $junction $vd]
            set value [expr {$alone + max($excess, $held)}]
        } else {
            set value [pulsemargin::device::compiled_current $card $gate $vs $vd]
        }
        set total [expr {$total + $scale * $value}]
    }
    return $total
}

# Junction current of a level's diffusions on one node, to the bulk
proc ::pulsemargin::stack::bulk_leakage {level voltage} {
    set total 0.0
    foreach entry $level {
        lassign $entry card scale switching junction
        if {[llength $junction]} {
            lassign $junction ut saturation conductance tunnel field
            set total [expr {$total + $scale * [pulsemargin::junction::current \
                [list $saturation $conductance $tunnel] $ut $field $voltage]}]
        }
    }
    return $total
}

# Drain voltage of a level that carries a given current
# Bisects the logarithm of V_DS, because a current of a few femtoamperes
# can sit microvolts above the source. The bisection's 24 halvings are
# replayed against a root found by regula falsi, and the two ends of the
# last interval are checked, so that the answer is the bisection's own.
# Where the check fails the bisection runs in full.
proc ::pulsemargin::stack::solve_drain {level drive supply vs current high} {
    set top_current [level_current $level $drive $supply $vs $high]
    if {$top_current < $current} {
        return {}
    }
    set low_log [expr {log(1e-16)}]
    set high_log [expr {log($high - $vs)}]

    # Root by regula falsi, Illinois form, on the logarithm of the current
    set a $low_log
    set bottom_current [level_current $level $drive $supply $vs [expr {$vs + exp($a)}]]
    set b $high_log
    set root {}
    if {$bottom_current > 0.0 && $bottom_current < $current && $top_current > $current} {
        set target [expr {log($current)}]
        set fa [expr {log($bottom_current) - $target}]
        set fb [expr {log($top_current) - $target}]
        set side 0
        for {set step 0} {$step < 16} {incr step} {
            set c [expr {($a * $fb - $b * $fa) / ($fb - $fa)}]
            set value [level_current $level $drive $supply $vs [expr {$vs + exp($c)}]]
            if {$value <= 0.0} {
                break
            }
            set fc [expr {log($value) - $target}]
            if {$fc < 0.0} {
                set a $c
                set fa $fc
                if {$side < 0} {
                    set fb [expr {0.5 * $fb}]
                }
                set side -1
            } else {
                set b $c
                set fb $fc
                if {$side > 0} {
                    set fa [expr {0.5 * $fa}]
                }
                set side 1
            }
            if {$b - $a < 1e-7 || abs($fc) < 1e-9} {
                set root $c
                break
            }
        }
    }

    # Replay the halvings and check the last interval
    if {$root ne ""} {
        set low $low_log
        set high_end $high_log
        for {set step 0} {$step < 24} {incr step} {
            set middle [expr {0.5 * ($low + $high_end)}]
            if {$middle < $root} {
                set low $middle
            } else {
                set high_end $middle
            }
        }
        if {[level_current $level $drive $supply $vs [expr {$vs + exp($low)}]] < $current
            && [level_current $level $drive $supply $vs [expr {$vs + exp($high_end)}]] >= $current} {
            return [expr {$vs + exp(0.5 * ($low + $high_end))}]
        }
    }

    # Bisection in full
    for {set step 0} {$step < 24} {incr step} {
        set middle [expr {0.5 * ($low_log + $high_log)}]
        if {[level_current $level $drive $supply $vs [expr {$vs + exp($middle)}]] < $current} {
            set low_log $middle
        } else {
            set high_log $middle
        }
    }
    return [expr {$vs + exp(0.5 * ($low_log + $high_log))}]
}

# Current through a chain at given output voltages
# The chain is marched from the rail: the first internal node is stepped,
# every node above it follows from current continuity, and the current is
# then interpolated in log scale at each requested output voltage.
proc ::pulsemargin::stack::chain_currents {levels drive supply outputs {hint_name ""}} {
    variable march_points
    if {$hint_name ne ""} {
        upvar 1 $hint_name hint
    } else {
        set hint 0
    }
    if {[llength $levels] == 1} {
        set level [lindex $levels 0]
        set result {}
        foreach output $outputs {
            lappend result [expr {[level_current $level $drive $supply 0.0 $output] + [bulk_leakage $level $output]}]
        }
        return $result
    }

    set top [expr {2.0 * $supply}]
    set highest [lindex [lsort -real $outputs] end]
    set pairs {}
    set good {}
    variable searched
    array unset searched
    set hint [march_start $levels $drive $supply $outputs $top $hint]
    for {set index $hint} {$index <= $march_points} {incr index} {
        set node [march_node $supply $index]
        if {[info exists searched($index)]} {
            set point $searched($index)
        } else {
            set point [march_point $levels $drive $supply $node $top]
        }
        if {$point eq ""} {
            break
        }
        lappend pairs {*}$point
        set good $node
        if {[lindex $point 0] > $highest} {
            break
        }
    }

    # March below the first step where junctions lift the top past every output
    # An inner node's junction can need more current than an off device above
    # it carries, so the top rises past the output while the bottom node is
    # still below the march's first step.
    set lowest [lindex [lsort -real $outputs] 0]
    if {[llength [lindex $levels 0 0 3]] && (![llength $pairs] || [lindex $pairs 0] > $lowest)} {
        for {set index [expr {$hint - 1}]} {$index >= -4 * $march_points} {incr index -1} {
            set node [march_node $supply $index]
            set point [march_point $levels $drive $supply $node $top]
            if {$point eq ""} {
                if {[llength $pairs]} {
                    break
                }
                continue
            }
            if {$good eq ""} {
                set good $node
            }
            set pairs [linsert $pairs 0 {*}$point]
            if {[lindex $point 0] < $lowest} {
                break
            }
        }
    }

    # Close in on the current that the upper levels cannot pass
    if {$good ne "" && [lindex $pairs end-1] <= $highest} {
        set bad [expr {$good * pow(10.0, 14.0 / $march_points)}]
        for {set step 0} {$step < 24} {incr step} {
            set node [expr {sqrt($good * $bad)}]
            set point [march_point $levels $drive $supply $node $top]
            if {$point eq ""} {
                set bad $node
                continue
            }
            set good $node
            lappend pairs {*}$point
            if {[lindex $point 0] > $highest} {
                break
            }
        }
        set pairs [lsort -real -stride 2 -index 0 $pairs]
    }
    if {[llength $pairs] < 4} {
        error "chain march found no operating points"
    }

    set result {}
    foreach output $outputs {
        lappend result [interpolate_log $pairs $output]
    }
    return $result
}

# First march step whose point is still needed
# Interpolation at the lowest positive output reads only the last point
# below it, so the steps before that point are left out. The top node
# rises with the step, so that point is the last step of a run from step
# 0. The search starts at a hint, the answer of a neighbouring row of the
# same table, and widens its steps until it brackets that point, then
# bisects.
proc ::pulsemargin::stack::march_start {levels drive supply outputs top {hint 0}} {
    variable march_points
    set lowest {}
    foreach output $outputs {
        if {$output > 0 && ($lowest eq "" || $output < $lowest)} {
            set lowest $output
        }
    }
    if {$lowest eq ""} {
        return 0
    }

    # Bracket the last step below the lowest output
    set hint [expr {min(max(int($hint), 0), $march_points)}]
    if {[march_below $levels $drive $supply $hint $top $lowest]} {
        set below $hint
        set above [expr {$march_points + 1}]
        set step 1
        while {$below + $step <= $march_points} {
            if {![march_below $levels $drive $supply [expr {$below + $step}] $top $lowest]} {
                set above [expr {$below + $step}]
                break
            }
            incr below $step
            set step [expr {2 * $step}]
        }
    } else {
        set above $hint
        set step 1
        while {1} {
            set candidate [expr {$above - $step}]
            if {$candidate <= 0} {
                if {![march_below $levels $drive $supply 0 $top $lowest]} {
                    return 0
                }
                set below 0
                break
            }
            if {[march_below $levels $drive $supply $candidate $top $lowest]} {
                set below $candidate
                break
            }
            set above $candidate
            set step [expr {2 * $step}]
        }
    }

    # Bisect the bracket
    while {$above - $below > 1} {
        set middle [expr {($below + $above) / 2}]
        if {[march_below $levels $drive $supply $middle $top $lowest]} {
            set below $middle
        } else {
            set above $middle
        }
    }
    return $below
}

# Whether a march step has a point below a voltage
# The point is kept for the march that follows the search.
proc ::pulsemargin::stack::march_below {levels drive supply index top voltage} {
    variable searched
    set point [march_point $levels $drive $supply [march_node $supply $index] $top]
    set searched($index) $point
    return [expr {$point ne "" && [lindex $point 0] < $voltage}]
}

# Internal node of one march step
proc ::pulsemargin::stack::march_node {supply index} {
    variable march_points
    return [expr {$supply * pow(10.0, -14.0 + 14.0 * $index / $march_points)}]
}

# One marched point: top node voltage and current
proc ::pulsemargin::stack::march_point {levels drive supply node top} {
    set chain [march_chain $levels $drive $supply $node $top]
    if {$chain eq ""} {
        return {}
    }
    lassign $chain nodes current
    return [list [lindex $nodes end] $current]
}

# One marched chain: every node from the first up to the top, and the current
# Empty where an upper level cannot carry the first level's current.
proc ::pulsemargin::stack::march_chain {levels drive supply node top} {
    set current [level_current [lindex $levels 0] $drive $supply 0.0 $node]
    if {$current <= 0} {
        return {}
    }
    set source $node
    set nodes [list $node]
    set below [lindex $levels 0]
    foreach level [lrange $levels 1 end] {

        # Add the junctions on this node, of the level below and of this one
        if {[llength [lindex $below 0 3]]} {
            set current [expr {$current + [bulk_leakage $below $source] + [bulk_leakage $level $source]}]
        }
        set drain [solve_drain $level $drive $supply $source $current $top]
        if {$drain eq ""} {
            return {}
        }
        lappend nodes $drain
        set source $drain
        set below $level
    }
    if {[llength [lindex $below 0 3]]} {
        set current [expr {$current + [bulk_leakage $below $source]}]
    }
    return [list $nodes $current]
}

# Node voltages and current of a chain with its top held at one voltage
# Bisects the first internal node in the log of its voltage, since the top
# node rises with it, until the top meets the output within a part in 1e4
# of V_DD. The drain solve's own steps are about a part in 1e6 of the node,
# and the top of a saturated stack moves by many of them for the smallest
# step of the first node. Returns {nodes current}, the nodes from the rail up and the
# output last, so that a second simulation can check each node.
proc ::pulsemargin::stack::operating_point {levels drive supply output} {
    if {!($output > 0.0 && $output <= $supply)} {
        error "operating point needs an output above 0 V and at most V_DD, not $output"
    }
    if {[llength $levels] == 1} {
        set level [lindex $levels 0]
        return [list [list $output] \
            [expr {[level_current $level $drive $supply 0.0 $output] + [bulk_leakage $level $output]}]]
    }
    set top [expr {2.0 * $supply}]
    set low [expr {1e-14 * $supply}]
    set high $output
    for {set step 0} {1} {incr step} {
        if {$step >= 200} {
            error "operating point undecided at [format %.6g $output] V after $step halvings"
        }
        set node [expr {sqrt($low * $high)}]
        set chain [march_chain $levels $drive $supply $node $top]
        if {$chain eq "" || [lindex $chain 0 end] > $output} {
            set high $node
        } else {
            set low $node
            if {$output - [lindex $chain 0 end] <= 1e-4 * $supply} {
                return $chain
            }
        }
        if {$high - $low <= 1e-14 * $high} {
            error "operating point found no first node that lifts the top to [format %.6g $output] V"
        }
    }
}

# Internal nodes of an arc edge's pulling network, from the rail up
proc ::pulsemargin::stack::chain_nodes {network} {
    set nodes {}
    foreach level [lrange $network 0 end-1] above [lrange $network 1 end] {
        set here [lsort -unique [concat {*}[lmap device $level {list [dict get $device drain] [dict get $device source]}]]]
        set next [lsort -unique [concat {*}[lmap device $above {list [dict get $device drain] [dict get $device source]}]]]
        set shared {}
        foreach node $here {
            if {$node in $next} {
                lappend shared $node
            }
        }
        if {[llength $shared] != 1} {
            error "levels of the network share [llength $shared] nodes, not one"
        }
        lappend nodes [lindex $shared 0]
    }
    return $nodes
}

# ngspice operating point of an arc edge's pulling network
# The arc's input is held at vin, its side inputs at their rails and the
# output at vout, and the bulks have sources of their own, so that the
# pulling rail's source carries the network's channel current alone.
proc ::pulsemargin::stack::op_deck {edge corner vin vout} {
    set vdd [dict get $corner vdd]
    set sources [list [format "vin %s 0 %.9g" [string tolower [dict get $edge input]] $vin] \
        [format "vout %s 0 %.9g" [string tolower [dict get $edge output]] $vout]]
    dict for {pin value} [dict get $edge side] {
        lappend sources [format "vside_%s %s 0 %s" [string tolower $pin] [string tolower $pin] [expr {$value ? $vdd : 0}]]
    }
    set prints {}
    set names {}
    foreach node [chain_nodes [dict get $edge pull]] {
        set name node_[llength $names]
        lappend prints "let $name = v(xdut.[string tolower $node])"
        lappend names $name
    }
    set rail [expr {[dict get $edge edge] eq "fall" ? "i(vgnd)" : "-i(vpwr)"}]
    lappend prints "let chain_current = $rail" "print [join $names] chain_current"
    set connections [lmap port [dict get $edge ports] {string tolower $port}]
    return [pulsemargin::ngspice::render stack_op.sp [list \
        {{{title}}} "[pulsemargin::arcs::label $edge] [dict get $corner name]" \
        {{{models}}} [pulsemargin::ngspice::section_lines [dict get $corner process]] \
        {{{temp}}} [dict get $corner temp] \
        {{{subckt}}} [pulsemargin::kit::subckt_text [dict get $edge flavour] [dict get $edge cell]] \
        {{{vdd}}} $vdd \
        {{{sources}}} [join $sources \n] \
        {{{connections}}} [join $connections] \
        {{{cell}}} [dict get $edge name] \
        {{{prints}}} [join $prints \n]]]
}

# Internal node voltages and channel current of an ngspice operating point
# Returns {nodes current}, the nodes from the rail up, in the frame of the
# network's rail, so that they compare with operating_point.
proc ::pulsemargin::stack::measure_op {edge corner vin vout} {
    set label "[pulsemargin::arcs::label $edge] [dict get $corner name]"
    set result [lindex [pulsemargin::ngspice::run_decks [list [dict create name "stack $label" \
        deck [op_deck $edge $corner $vin $vout]]]] 0]
    if {[dict get $result status] ne "ok"} {
        error "stack $label: ngspice failed in [dict get $result dir][pulsemargin::ngspice::problem $result]"
    }
    return [parse_op [dict get $result log] [llength [dict get $edge pull]] [dict get $edge edge] \
        [dict get $corner vdd] $label]
}

# Nodes and current of an operating point's log
proc ::pulsemargin::stack::parse_op {log levels edge vdd label} {
    set measures [pulsemargin::ngspice::parse_measures $log]
    set nodes {}
    for {set index 0} {$index < $levels - 1} {incr index} {
        if {![dict exists $measures node_$index]} {
            error "stack $label: the log has no node_$index"
        }
        set value [dict get $measures node_$index]
        lappend nodes [expr {$edge eq "fall" ? $value : $vdd - $value}]
    }
    if {![dict exists $measures chain_current]} {
        error "stack $label: the log has no chain_current"
    }
    return [list $nodes [dict get $measures chain_current]]
}

# Interpolate a rising current against voltage
proc ::pulsemargin::stack::interpolate_log {pairs voltage} {
    if {$voltage <= 0} {
        return 0.0
    }
    set previous_v 0.0
    set previous_i 0.0
    foreach {v i} $pairs {
        if {$v >= $voltage} {
            if {$previous_i <= 0} {
                return [expr {$i * $voltage / $v}]
            }
            set fraction [expr {($voltage - $previous_v) / ($v - $previous_v)}]
            return [expr {exp(log($previous_i) + $fraction * (log($i) - log($previous_i)))}]
        }
        set previous_v $v
        set previous_i $i
    }
    error "chain march ended at [format %.3g $previous_v] V, below $voltage V"
}

# Drive tables of an arc edge
# Rows step the input's progress p from 0 to V, columns the output's
# distance u from the rail it moves to. The pulling network's current
# and the opposing network's are kept apart; their difference J pulls
# the output on where it is positive.
proc ::pulsemargin::stack::drive_table {pull oppose cards supply} {
    variable grid_points
    set pull_levels [prepare $pull $cards]
    set oppose_levels {}
    if {[llength $oppose]} {
        set oppose_levels [prepare $oppose $cards]
    }

    set voltages {}
    for {set index 0} {$index <= $grid_points} {incr index} {
        lappend voltages [expr {$supply * $index / $grid_points}]
    }
    set reversed [lreverse $voltages]

    set pull_rows {}
    set oppose_rows {}
    set pull_start 0
    set oppose_start 0
    foreach progress $voltages {
        lappend pull_rows [chain_currents $pull_levels $progress $supply $voltages pull_start]
        if {[llength $oppose_levels]} {
            lappend oppose_rows [chain_currents $oppose_levels \
                [expr {$supply - $progress}] $supply $reversed oppose_start]
        } else {
            lappend oppose_rows [lrepeat [llength $voltages] 0.0]
        }
    }
    return [dict create supply $supply points $grid_points pull $pull_rows oppose $oppose_rows]
}

# On current of a pulling network
# The mean of the current at V_DS = V_DD and at V_DD / 2, with the input on.
proc ::pulsemargin::stack::on_current {pull cards supply} {
    set levels [prepare $pull $cards]
    lassign [chain_currents $levels $supply $supply \
        [list $supply [expr {0.5 * $supply}]]] full half
    return [expr {0.5 * ($full + $half)}]
}

# Leakage of off chains across the full supply
proc ::pulsemargin::stack::leakage_current {chains cards supply {junctions {}}} {
    set total 0.0
    foreach chain $chains {
        set levels [prepare $chain $cards $junctions]
        set total [expr {$total + [lindex [chain_currents $levels 0.0 $supply \
            [list $supply]] 0]}]
    }
    return $total
}
