# DC transfer curves and switching thresholds

namespace eval ::pulsemargin::transfer {
    variable sweep_steps 2000
    variable match_passes 40
    variable match_tolerance 1e-5
}

# Output levels of an arc, as fractions of V_DD
# Both edges of an arc share one DC curve, so the levels of both are kept.
proc ::pulsemargin::transfer::fractions {thresholds} {
    set values {}
    foreach key {output_threshold_pct slew_lower_threshold_pct slew_upper_threshold_pct} {
        foreach edge {rise fall} {
            lappend values [dict get $thresholds ${key}_$edge]
        }
    }
    return [lsort -real -unique $values]
}

# DC deck of one cell at one process and temperature
# Segments are {vdd edges}, one edge per arc. Each arc holds its side
# inputs and sweeps its input from rail to rail at every supply, and the
# input voltage at each output level is measured.
proc ::pulsemargin::transfer::deck {flavour cell process temp segments} {
    variable sweep_steps
    set thresholds [pulsemargin::predict::thresholds [pulsemargin::kit::header $flavour]]
    set fractions [fractions $thresholds]
    set first_edge [lindex $segments 0 1 0]
    set vdd [lindex $segments 0 0]

    # One source per input pin
    set pins {}
    foreach segment $segments {
        foreach edge [lindex $segment 1] {
            lappend pins [dict get $edge input] {*}[dict keys [dict get $edge side]]
        }
    }
    set sources {}
    foreach pin [lsort -unique $pins] {
        lappend sources [format "vpin_%s %s 0 0" [string tolower $pin] [pulsemargin::fit::port_node $pin]]
    }
    set connections [lmap port [dict get $first_edge ports] {pulsemargin::fit::port_node $port}]

    set lines {}
    set index 0
    foreach segment $segments {
        lassign $segment supply edges
        lappend lines "alter vpwr = $supply"
        foreach edge $edges {
            dict for {pin value} [dict get $edge side] {
                lappend lines [format "alter vpin_%s = %s" [string tolower $pin] [expr {$value ? $supply : 0}]]
            }
            set output [pulsemargin::fit::port_node [dict get $edge output]]
            lappend lines [format "dc vpin_%s 0 %s %.6g" [string tolower [dict get $edge input]] $supply \
                [expr {$supply / $sweep_steps}]]
            set level 0
            foreach fraction $fractions {
                lappend lines [format "meas dc vin_%d_%d when v(%s)=%.6g cross=1" $index $level $output \
                    [expr {$fraction * $supply}]]
                incr level
            }
            lappend lines "destroy all"
            incr index
        }
    }

    return [pulsemargin::ngspice::render transfer.sp [list \
        {{{title}}} "[pulsemargin::kit::cell_name $flavour $cell] $process [format %g $temp] C" \
        {{{models}}} [pulsemargin::ngspice::section_lines $process] \
        {{{temp}}} $temp \
        {{{subckt}}} [pulsemargin::kit::subckt_text $flavour $cell] \
        {{{vdd}}} $vdd \
        {{{sources}}} [join $sources \n] \
        {{{connections}}} [join $connections] \
        {{{cell}}} [dict get $first_edge name] \
        {{{points}}} [join $lines \n]]]
}

# Levels of one measured arc: {fraction vin} pairs
proc ::pulsemargin::transfer::levels_of {measures index fractions label} {
    set levels {}
    set level 0
    foreach fraction $fractions {
        set name vin_${index}_$level
        if {![dict exists $measures $name]} {
            error "$label: the DC curve never crosses [format %g [expr {$fraction * 100}]]% of V_DD"
        }
        lappend levels [list $fraction [dict get $measures $name]]
        incr level
    }
    return $levels
}

# DC levels of every arc at every corner
# Returns {flavour cell arc} -> corner name -> levels. One ngspice session
# runs per cell, process and temperature.
proc ::pulsemargin::transfer::measure {edges corners} {
    set arcs [dict create]
    foreach edge $edges {
        set key [list [dict get $edge flavour] [dict get $edge cell]]
        if {![dict exists $arcs $key [dict get $edge arc]]} {
            dict set arcs $key [dict get $edge arc] $edge
        }
    }
    set groups [dict create]
    foreach corner $corners {
        dict lappend groups [list [dict get $corner process] [dict get $corner temp]] $corner
    }

    set batch {}
    set plans {}
    dict for {key cell_arcs} $arcs {
        lassign $key flavour cell
        set arc_edges [lmap arc [lsort -integer [dict keys $cell_arcs]] {dict get $cell_arcs $arc}]
        dict for {group group_corners} $groups {
            lassign $group process temp
            set ordered [lsort -real -index 1 [lmap corner $group_corners {list $corner [dict get $corner vdd]}]]
            set segments [lmap item $ordered {list [lindex $item 1] $arc_edges}]
            lappend batch [dict create name "transfer $flavour $cell $process $temp" \
                deck [deck $flavour $cell $process $temp $segments]]
            lappend plans [list $flavour $cell $arc_edges [lmap item $ordered {lindex $item 0}]]
        }
    }
    set results [pulsemargin::ngspice::run_decks $batch]

    set data [dict create]
    foreach plan $plans result $results {
        lassign $plan flavour cell arc_edges ordered
        if {[dict get $result status] ne "ok"} {
            error "[dict get $result name]: ngspice failed in [dict get $result dir][pulsemargin::ngspice::problem $result]"
        }
        set fractions [fractions [pulsemargin::predict::thresholds [pulsemargin::kit::header $flavour]]]
        set index 0
        foreach corner $ordered {
            foreach edge $arc_edges {
                set label "[pulsemargin::arcs::label $edge] [dict get $corner name]"
                dict set data [list $flavour $cell [dict get $edge arc]] [dict get $corner name] \
                    [levels_of [dict get $result measures] $index $fractions $label]
                incr index
            }
        }
    }
    return $data
}

# Input voltage at an output level
proc ::pulsemargin::transfer::input_at_level {levels fraction label} {
    foreach pair $levels {
        if {abs([lindex $pair 0] - $fraction) < 1e-9} {
            return [lindex $pair 1]
        }
    }
    error "$label: no DC level at [format %g [expr {$fraction * 100}]]% of V_DD"
}

# Input progress at which the model's net current is zero
# The net current rises with the input's progress at every output
# distance, so the zero is bisected between the two rails.
proc ::pulsemargin::transfer::zero_progress {model u} {
    set supply [dict get $model supply]
    set scale [expr {[dict get $model points] / $supply}]
    set top [expr {[dict get $model points] - 1e-9}]
    set pull [dict get $model pull]
    set oppose [dict get $model oppose]
    set low 0.0
    set high $supply
    if {[pulsemargin::predict::lookup $pull $oppose $scale $top $low $u] >= 0.0
        || [pulsemargin::predict::lookup $pull $oppose $scale $top $high $u] <= 0.0} {
        error "the model has no switching point at [format %.4g $u] V from the rail"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[pulsemargin::predict::lookup $pull $oppose $scale $top $middle $u] > 0.0} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# Output distances and ngspice's input progress at an edge's levels
# Returns {u progress} pairs, one per distinct level of the edge.
proc ::pulsemargin::transfer::edge_levels {model levels label} {
    set supply [dict get $model supply]
    set thresholds [dict get $model thresholds]
    set edge [dict get $model edge]
    set in_edge [pulsemargin::predict::input_edge [dict get $model sense] $edge]
    set fractions {}
    foreach key {output_threshold_pct slew_lower_threshold_pct slew_upper_threshold_pct} {
        lappend fractions [dict get $thresholds ${key}_$edge]
    }
    set result {}
    foreach fraction [lsort -real -unique $fractions] {
        set vin [input_at_level $levels $fraction $label]
        set progress [expr {$in_edge eq "rise" ? $vin : $supply - $vin}]
        set u [expr {$edge eq "fall" ? $fraction * $supply : (1.0 - $fraction) * $supply}]
        lappend result [list $u $progress]
    }
    return [lsort -real -index 0 $result]
}

# Piecewise linear value through sorted {u value} points, held past the ends
proc ::pulsemargin::transfer::piecewise {points u} {
    if {![llength $points]} {
        error "piecewise value of no points"
    }
    set points [lsort -real -index 0 $points]
    if {$u <= [lindex $points 0 0]} {
        return [lindex $points 0 1]
    }
    if {$u >= [lindex $points end 0]} {
        return [lindex $points end 1]
    }
    foreach low [lrange $points 0 end-1] high [lrange $points 1 end] {
        lassign $low u0 v0
        lassign $high u1 v1
        if {$u <= $u1} {
            return [expr {$v0 + ($v1 - $v0) * ($u - $u0) / ($u1 - $u0)}]
        }
    }
}
# Match a model to an arc's DC levels at one corner, from levels by corner name
proc ::pulsemargin::transfer::match_at {model transfer edge corner} {
    set label "[pulsemargin::arcs::label $edge] [dict get $corner name]"
    if {![dict exists $transfer [dict get $corner name]]} {
        error "$label: no DC transfer curve at this corner"
    }
    return [match $model [dict get $transfer [dict get $corner name]] $label]
}

# Scale the opposing network so that the model switches where ngspice does
# At each of the edge's output levels the opposing current is scaled by
# the ratio of the two networks' currents at ngspice's switching point,
# and the log of that factor is taken piecewise linearly between levels.
# The opposing network is off once the input has passed, so the drive of
# the settled input is left as it was. Passes repeat until every level
# switches within the tolerance, because the bilinear lookup between the
# table's columns does not take the factor up exactly.
proc ::pulsemargin::transfer::match {model levels label} {
    variable match_passes
    variable match_tolerance
    set supply [dict get $model supply]
    set points [dict get $model points]
    set scale [expr {$points / $supply}]
    set top [expr {$points - 1e-9}]
    set targets [edge_levels $model $levels $label]
    set original [dict get $model oppose]
    set zeros [lrepeat [llength $original] [lrepeat [expr {$points + 1}] 0.0]]
    set logs [lmap target $targets {list [lindex $target 0] 0.0}]

    for {set pass 1} {1} {incr pass} {
        set updated {}
        foreach target $targets item $logs {
            lassign $target u progress
            set pull [pulsemargin::predict::lookup [dict get $model pull] $zeros $scale $top $progress $u]
            set oppose [pulsemargin::predict::lookup [dict get $model oppose] $zeros $scale $top $progress $u]
            if {$pull <= 0.0 || $oppose <= 0.0} {
                error "$label: the model has no switching point at [format %.4g $u] V from the rail"
            }
            lappend updated [list $u [expr {[lindex $item 1] + log($pull / $oppose)}]]
        }
        set logs $updated

        # Rescale every column from the unscaled table
        set factors {}
        for {set column 0} {$column <= $points} {incr column} {
            lappend factors [expr {exp([piecewise $logs [expr {$column / $scale}]])}]
        }
        set currents {}
        foreach row $original {
            lappend currents [lmap value $row factor $factors {
                expr {$pulsemargin::predict::current_scale * $factor * sinh($value)}
            }]
        }
        dict set model oppose [pulsemargin::predict::asinh_rows $currents]

        # Check the switching points
        set worst 0.0
        foreach target $targets {
            lassign $target u progress
            set found [zero_progress $model $u]
            if {abs($found - $progress) >= $worst} {
                set worst [expr {abs($found - $progress)}]
                set where [list $u $found $progress]
            }
        }
        if {$worst <= $match_tolerance * $supply} {
            break
        }
        if {$pass >= $match_passes} {
            lassign $where u found progress
            error "$label: after $pass passes the model switches at [format %.5g $found] V of progress\
                at [format %.4g $u] V from the rail, ngspice at [format %.5g $progress] V"
        }
    }
    dict set model settle [pulsemargin::predict::settle_table $model]
    return $model
}
