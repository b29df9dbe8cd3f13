# Per-arc correction from training transients

namespace eval ::pulsemargin::fit {
    variable x_values {0.005 0.04 0.3 2 10 25 60 150 350 800 2000}
    variable load_indices {0 1 2 4 6}
    variable window_multiple 15.0
    variable ramp_steps 250
    variable tau_steps 100
    variable ramp_limit 5.0
    variable step_limit 20000
    variable settle_fraction 0.001
    variable parasitic_multiples {0.0 0.05 0.1 0.2 0.35 0.5 0.75 1.0 1.5 3.0}
    variable miller_multiples {0.0 0.05 0.1 0.2 0.4 0.7}
    variable search_fraction 0.04
}

# Node names for the cell's ports in a testbench
proc ::pulsemargin::fit::port_node {port} {
    switch -- $port {
        VPWR - VPB {return vpwr}
        VGND - VNB {return vgnd}
        default {return [string tolower $port]}
    }
}

# Current of the switching device kind at V_GS = V_DS = V_DD, from ngspice
# The transient windows are sized from this measured current and never
# from a fitted card, so that a change to the model leaves every deck alone.
proc ::pulsemargin::fit::measured_current {edge corner} {
    set pull [dict get $edge pull]
    set switching_level {}
    foreach level $pull {
        foreach device $level {
            if {[dict get $device switching]} {
                set switching_level $level
            }
        }
    }
    if {$switching_level eq ""} {
        set switching_level [lindex $pull end]
    }

    set device [lindex $switching_level 0]
    set key [pulsemargin::stack::device_key $device]
    set sweep [pulsemargin::extract::sweep [dict get $corner process] $key [dict get $corner temp]]
    set vdd [dict get $corner vdd]
    set current {}
    foreach vg [dict get $sweep vg] id [dict get $sweep id_diode] {
        if {$vg >= $vdd - 1e-9} {
            set current $id
            break
        }
    }
    if {$current eq "" || $current <= 0} {
        error "[pulsemargin::arcs::label $edge]: no measured current at $vdd V in the $key sweep"
    }

    set card_width [dict get [pulsemargin::extract::device_info $key] w]
    set width 0.0
    foreach device $switching_level {
        set width [expr {$width + [dict get $device w] * [dict get $device m]}]
    }
    set depth [llength $pull]
    return [expr {$current * $width / $card_width / pow($depth, 1.5)}]
}

# Window time scale of one point
proc ::pulsemargin::fit::window_tau {edge corner load} {
    set guess [expr {2.0 * [pulsemargin::arcs::capacitance_unit [dict get $edge flavour] [dict get $edge cell]]}]
    return [expr {($load + $guess) * [dict get $corner vdd] / [measured_current $edge $corner]}]
}

# Control lines of one transient point
# The largest time step is a 250th of the input ramp, at most 5 window time
# scales and at least a 100th of one, and ngspice's own step control, with the
# charge tolerance of the deck, takes smaller steps where nodes move. A
# fixed step, when given, replaces that rule for a reference run. The
# window is only a bound, and a retry lengthens it by its factor but keeps
# the step rule: each run stops once the ramp has ended and the
# output is within a 1,000th of V_DD of its final rail, so input charge is
# the charge of the switching event. Each point prints its time points as
# rows_N, because a run that stops prints no row count of its own.
proc ::pulsemargin::fit::point_lines {edge corner thresholds point index factor {fixed_step {}}} {
    variable window_multiple
    variable ramp_steps
    variable tau_steps
    variable ramp_limit
    variable settle_fraction
    lassign $point slew load
    set vdd [dict get $corner vdd]
    set output_edge [dict get $edge edge]
    set input_edge [pulsemargin::predict::input_edge [dict get $edge sense] $output_edge]
    set full [pulsemargin::predict::ramp_time $thresholds $input_edge $slew]
    set start [expr {0.1 * $full + 1e-12}]
    set tau [window_tau $edge $corner $load]
    set stop [expr {$start + $full + $factor * $window_multiple * $tau}]
    if {$fixed_step eq ""} {
        set largest [expr {max(min($full / $ramp_steps, $ramp_limit * $tau), $tau / $tau_steps)}]
    } else {
        set largest $fixed_step
    }
    if {$input_edge eq "rise"} {
        set from 0
        set to $vdd
    } else {
        set from $vdd
        set to 0
    }
    set input [port_node [dict get $edge input]]
    set output [port_node [dict get $edge output]]
    set in_level [expr {[dict get $thresholds input_threshold_pct_$input_edge] * $vdd}]
    set out_level [expr {[dict get $thresholds output_threshold_pct_$output_edge] * $vdd}]
    set lower [expr {[dict get $thresholds slew_lower_threshold_pct_$output_edge] * $vdd}]
    set upper [expr {[dict get $thresholds slew_upper_threshold_pct_$output_edge] * $vdd}]
    if {$output_edge eq "rise"} {
        set first $lower
        set second $upper
        set settled "gt [expr {(1.0 - $settle_fraction) * $vdd}]"
    } else {
        set first $upper
        set second $lower
        set settled "lt [expr {$settle_fraction * $vdd}]"
    }

    set g %.6g
    return [join [list \
        [format "alter @vin\[pwl\] = \[ 0 $g $g $g $g $g $g $g \]" $from $start $from \
            [expr {$start + $full}] $to $stop $to] \
        [format "alter cload = $g" $load] \
        [format "stop when time gt $g when v(%s) %s $g" [expr {$start + $full}] $output {*}$settled] \
        [format "tran $g $g 0 $g" $largest $stop $largest] \
        [format "meas tran tin_%d when v(%s)=$g %s=1" $index $input $in_level $input_edge] \
        [format "meas tran tmid_%d when v(%s)=$g %s=1" $index $output $out_level $output_edge] \
        [format "meas tran tfirst_%d when v(%s)=$g %s=1" $index $output $first $output_edge] \
        [format "meas tran tsecond_%d when v(%s)=$g %s=1" $index $output $second $output_edge] \
        [format "meas tran q_%d integ i(vin) from=0 to=$g" $index $stop] \
        [format "let rows_%d = length(time)" $index] \
        [format "print rows_%d" $index] \
        "delete all" \
        "destroy all"] \n]
}

# Transient deck of a set of points
proc ::pulsemargin::fit::deck {edge corner thresholds points factor {fixed_step {}}} {
    return [session_deck $edge [list [list $corner $points]] $thresholds $factor $fixed_step]
}

# Transient deck of several corners at one temperature
# Segments are {corner points}. The first corner's supply is the deck's
# own, and each later segment alters the supply and the side inputs
# before its points, so that one model load serves every supply.
proc ::pulsemargin::fit::session_deck {edge segments thresholds factor {fixed_step {}}} {
    set first [lindex $segments 0 0]
    set vdd [dict get $first vdd]
    set flavour [dict get $edge flavour]
    set cell [dict get $edge cell]
    set input_edge [pulsemargin::predict::input_edge [dict get $edge sense] [dict get $edge edge]]

    set sides {}
    dict for {pin value} [dict get $edge side] {
        lappend sides [format "vside_%s %s 0 %s" [string tolower $pin] [port_node $pin] \
            [expr {$value ? $vdd : 0}]]
    }
    set connections {}
    foreach port [dict get $edge ports] {
        lappend connections [port_node $port]
    }
    set lines {}
    set index 0
    set names {}
    foreach segment $segments {
        lassign $segment corner points
        if {[dict get $corner temp] != [dict get $first temp] || [dict get $corner process] ne [dict get $first process]} {
            error "[pulsemargin::arcs::label $edge]: corners [dict get $first name] and [dict get $corner name] cannot share a deck"
        }
        lappend names [dict get $corner name]
        if {$index > 0} {
            set supply [dict get $corner vdd]
            lappend lines "alter vpwr = $supply"
            dict for {pin value} [dict get $edge side] {
                lappend lines [format "alter vside_%s = %s" [string tolower $pin] [expr {$value ? $supply : 0}]]
            }
        }
        foreach point $points {
            lappend lines [point_lines $edge $corner $thresholds $point $index $factor $fixed_step]
            incr index
        }
    }

    return [pulsemargin::ngspice::render transient.sp [list \
        {{{title}}} "[pulsemargin::arcs::label $edge] [join $names]" \
        {{{models}}} [pulsemargin::ngspice::section_lines [dict get $first process]] \
        {{{temp}}} [dict get $first temp] \
        {{{subckt}}} [pulsemargin::kit::subckt_text $flavour $cell] \
        {{{vdd}}} $vdd \
        {{{sides}}} [join $sides \n] \
        {{{input}}} [port_node [dict get $edge input]] \
        {{{start}}} [expr {$input_edge eq "rise" ? 0 : $vdd}] \
        {{{connections}}} [join $connections] \
        {{{cell}}} [dict get $edge name] \
        {{{output}}} [port_node [dict get $edge output]] \
        {{{points}}} [join $lines \n]]]
}

# Samples of one measured point, or nothing when a crossing is missing
proc ::pulsemargin::fit::sample {measures index point thresholds vdd} {
    foreach name {tin tmid tfirst tsecond q} {
        if {![dict exists $measures ${name}_$index]} {
            return {}
        }
        set $name [dict get $measures ${name}_$index]
    }
    lassign $point slew load
    set delay [expr {$tmid - $tin}]
    set transition [expr {abs($tsecond - $tfirst) / [dict get $thresholds derate]}]
    return [list $slew $load $delay $transition [expr {abs($q) / $vdd}]]
}

# Measure points of many arc edges and corners
# Jobs are {edge corner points}. The jobs of one arc edge at one process
# and temperature run as one ngspice session, and points that end without
# every crossing are run again alone with a window four and then sixteen
# times longer. Returns samples per job.
proc ::pulsemargin::fit::measure {jobs} {
    set sessions [dict create]
    set index 0
    foreach job $jobs {
        lassign $job edge corner points
        dict lappend sessions [list [pulsemargin::arcs::label $edge] [dict get $corner process] \
            [dict get $corner temp]] $index
        incr index
    }
    set batch {}
    dict for {key members} $sessions {
        set edge [lindex $jobs [lindex $members 0] 0]
        set thresholds [pulsemargin::predict::thresholds [pulsemargin::kit::header [dict get $edge flavour]]]
        set segments [lmap member $members {lrange [lindex $jobs $member] 1 2}]
        lappend batch [dict create name "[join $key] #[lindex $members 0]" \
            deck [session_deck $edge $segments $thresholds 1]]
    }
    set results [pulsemargin::ngspice::run_decks $batch]

    # Collect samples, note what is missing
    set samples [lrepeat [llength $jobs] {}]
    set missing {}
    foreach members [dict values $sessions] result $results {
        if {[dict get $result status] ni {ok incomplete}} {
            error "[dict get $result name]: ngspice failed in [dict get $result dir][pulsemargin::ngspice::problem $result]"
        }
        set count 0
        foreach member $members {
            incr count [llength [lindex $jobs $member 2]]
        }
        check_rows $result $count
        set index 0
        foreach member $members {
            lassign [lindex $jobs $member] edge corner points
            set thresholds [pulsemargin::predict::thresholds [pulsemargin::kit::header [dict get $edge flavour]]]
            set row {}
            set point_index 0
            foreach point $points {
                set value [sample [dict get $result measures] $index $point $thresholds [dict get $corner vdd]]
                if {$value eq ""} {
                    lappend missing [list $member $point_index]
                }
                lappend row $value
                incr index
                incr point_index
            }
            lset samples $member $row
        }
    }

    # Retry missing points alone
    # A retry keeps the step rule, so a point that never settles can run
    # past the time-point limit. Such a point is named with the others.
    set overruns {}
    foreach factor {4 16} {
        if {![llength $missing]} {
            break
        }
        set batch {}
        foreach item $missing {
            lassign $item job_index point_index
            lassign [lindex $jobs $job_index] edge corner points
            set thresholds [pulsemargin::predict::thresholds [pulsemargin::kit::header [dict get $edge flavour]]]
            lassign [lindex $points $point_index] slew load
            lappend batch [dict create \
                name [format "%s %s slew %.4g ns load %.4g pF, retry %d" [pulsemargin::arcs::label $edge] \
                    [dict get $corner name] [expr {$slew * 1e9}] [expr {$load * 1e12}] $factor] \
                deck [deck $edge $corner $thresholds [list [lindex $points $point_index]] $factor]]
        }
        pulsemargin::say "fit: [llength $missing] points again with a $factor times longer window"
        set results [pulsemargin::ngspice::run_decks $batch]
        set still {}
        foreach item $missing result $results {
            if {[dict get $result status] ni {ok incomplete}} {
                error "[dict get $result name]: ngspice failed in [dict get $result dir][pulsemargin::ngspice::problem $result]"
            }
            if {[catch {check_rows $result 1} message]} {
                lappend overruns $message
                continue
            }
            lassign $item job_index point_index
            lassign [lindex $jobs $job_index] edge corner points
            set thresholds [pulsemargin::predict::thresholds [pulsemargin::kit::header [dict get $edge flavour]]]
            set value [sample [dict get $result measures] 0 [lindex $points $point_index] \
                $thresholds [dict get $corner vdd]]
            if {$value eq ""} {
                lappend still $item
                continue
            }
            lset samples $job_index $point_index $value
        }
        set missing $still
    }

    if {[llength $missing] || [llength $overruns]} {
        set names $overruns
        foreach item $missing {
            lassign $item job_index point_index
            lassign [lindex $jobs $job_index] edge corner points
            lassign [lindex $points $point_index] slew load
            lappend names [format "%s %s slew %.4g ns load %.4g pF: no output crossing after 2 retries" \
                [pulsemargin::arcs::label $edge] [dict get $corner name] [expr {$slew * 1e9}] [expr {$load * 1e12}]]
        }
        error [join $names \n]
    }
    return $samples
}

# Time points of each transient in an ngspice log
# Each point of a deck prints its count as rows_N, because a transient
# that its stop condition ends prints no row count of its own.
proc ::pulsemargin::fit::transient_rows {log} {
    set rows {}
    foreach line [split $log \n] {
        if {[string match "rows_*" [string trim $line]]} {
            if {![regexp {^\s*rows_(\d+)\s*=\s*([0-9.]+(?:e\+?[0-9]+)?)\s*$} $line -> index count]
                || $count != int($count)} {
                error "unparsed ngspice line \"[string trim $line]\""
            }
            if {$index != [llength $rows]} {
                error "time point count rows_$index out of order"
            }
            lappend rows [expr {int($count)}]
        }
    }
    return $rows
}

# Hold every transient of a run to the step limit
proc ::pulsemargin::fit::check_rows {result count} {
    variable step_limit
    set rows [transient_rows [dict get $result log]]
    if {[llength $rows] != $count} {
        error "[dict get $result name]: [llength $rows] time point counts for $count transients in [dict get $result dir]"
    }
    foreach rows_count $rows {
        if {$rows_count > $step_limit} {
            error "[dict get $result name]: a transient took $rows_count time points, over the limit of $step_limit, in [dict get $result dir]"
        }
    }
}

# Training points of an arc edge at one corner
proc ::pulsemargin::fit::training_points {edge corner} {
    variable x_values
    variable load_indices
    set loads [dict get [pulsemargin::kit::grid [dict get $edge flavour] [dict get $edge cell]] index_2]
    set points {}
    foreach index $load_indices {
        set load [expr {[lindex $loads $index] * 1e-12}]
        set tau [window_tau $edge $corner $load]
        foreach x $x_values {
            lappend points [list [expr {$x * $tau}] $load]
        }
    }
    return $points
}

# Normalised error of a prediction
proc ::pulsemargin::fit::error_ratio {predicted measured} {
    return [expr {($predicted - $measured) / max(0.05 * abs($measured), 2e-12)}]
}

# Score of a capacitance pair, kept in the caller's dict
proc ::pulsemargin::fit::remembered_score {name models samples cpar cmiller} {
    variable search_fraction
    upvar 1 $name scored
    set key [list $cpar $cmiller]
    if {![dict exists $scored $key]} {
        dict set scored $key [cap_score $models $samples $cpar $cmiller $search_fraction]
    }
    return [dict get $scored $key]
}

# Fit the correction of one arc edge
# Samples are per training corner, as returned by measure, and transfer
# holds the arc's DC levels by corner name, for the training corners and
# every corner that is predicted later. The parasitic and Miller
# capacitances are searched on a coarse grid, and what the integrated
# model still misses is kept, per corner, in units of tau.
proc ::pulsemargin::fit::fit_edge {edge corners samples form transfer} {
    set thresholds [pulsemargin::predict::thresholds [pulsemargin::kit::header [dict get $edge flavour]]]
    set unit [pulsemargin::arcs::capacitance_unit [dict get $edge flavour] [dict get $edge cell]]

    # Drive tables once per corner, matched to the DC curve
    set models {}
    foreach corner $corners {
        set cards [pulsemargin::stack::cards_at [dict get $corner process] $form [dict get $corner temp] \
            [pulsemargin::arcs::keys $edge]]
        set model [pulsemargin::predict::edge_model [dict get $edge pull] [dict get $edge oppose] \
            $cards [dict get $corner vdd] $thresholds [dict get $edge sense] [dict get $edge edge] 0.0 0.0]
        lappend models [pulsemargin::transfer::match_at $model $transfer $edge $corner]
    }

    # Search the capacitances on a subset, one at a time, twice over
    # The search ranks pairs with the longer steps of search_fraction of
    # V_DD, and a pair scored once is not integrated again. The chosen pair
    # is then scored with the integration's own steps.
    variable parasitic_multiples
    variable miller_multiples
    set scored [dict create]
    set cpar 0.0
    set cmiller [expr {0.1 * $unit}]
    set score [remembered_score scored $models $samples $cpar $cmiller]
    foreach round {1 2} {
        foreach parasitic $parasitic_multiples {
            set trial [remembered_score scored $models $samples [expr {$parasitic * $unit}] $cmiller]
            if {$trial < $score} {
                set score $trial
                set cpar [expr {$parasitic * $unit}]
            }
        }
        foreach miller $miller_multiples {
            set trial [remembered_score scored $models $samples $cpar [expr {$miller * $unit}]]
            if {$trial < $score} {
                set score $trial
                set cmiller [expr {$miller * $unit}]
            }
        }
    }
    set score [cap_score $models $samples $cpar $cmiller]

    # Residuals per corner
    set residuals {}
    set capacitances {}
    foreach model $models corner $corners corner_samples $samples {
        dict set model cpar $cpar
        dict set model cmiller $cmiller
        set rows {}
        set charges {}
        foreach sample $corner_samples {
            lassign $sample slew load delay transition capacitance
            lassign [pulsemargin::predict::integrate $model $slew $load] predicted_delay predicted_transition
            set tau [pulsemargin::predict::tau $model $load]
            set scale [expr {$tau + $slew}]
            lappend rows [list [expr {$slew / $tau}] $load \
                [expr {($delay - $predicted_delay) / $scale}] \
                [expr {($transition - $predicted_transition) / $scale}]]
            lappend charges [list $load $capacitance]
        }
        lappend residuals [dict create vdd [dict get $corner vdd] temp [dict get $corner temp] \
            columns [pulsemargin::predict::residual_columns $rows]]
        set smallest [lindex [lsort -real -index 0 $charges] 0 0]
        set values {}
        foreach item $charges {
            if {[lindex $item 0] == $smallest} {
                lappend values [lindex $item 1]
            }
        }
        lappend capacitances [dict create vdd [dict get $corner vdd] temp [dict get $corner temp] \
            value [median $values]]
    }

    pulsemargin::say [format "fit: %s C_par %.3g fF C_miller %.3g fF, rms %.2f of the bound before the residual" \
        [pulsemargin::arcs::label $edge] [expr {$cpar * 1e15}] [expr {$cmiller * 1e15}] $score]
    return [dict create cpar $cpar cmiller $cmiller score $score residuals $residuals \
        capacitances $capacitances form $form transfer $transfer]
}

# RMS of the normalised error of the integrated model alone
proc ::pulsemargin::fit::cap_score {models samples cpar cmiller {fraction {}}} {
    variable x_values
    variable load_indices
    set sum 0.0
    set count 0
    foreach model $models corner_samples $samples {
        dict set model cpar $cpar
        dict set model cmiller $cmiller
        foreach sample [subset $corner_samples [llength $x_values] [llength $load_indices]] {
            lassign $sample slew load delay transition
            incr count 2

            # A point the model cannot integrate leaves the arc without a correction
            if {[catch {pulsemargin::predict::integrate $model $slew $load $fraction} predicted]} {
                error [format "the model does not integrate at %g V, slew %.4g ns, load %.4g pF: %s" \
                    [dict get $model supply] [expr {$slew * 1e9}] [expr {$load * 1e12}] $predicted]
            }
            lassign $predicted predicted_delay predicted_transition
            set sum [expr {$sum + [error_ratio $predicted_delay $delay] ** 2
                           + [error_ratio $predicted_transition $transition] ** 2}]
        }
    }
    return [expr {sqrt($sum / $count)}]
}

# Corners of the training grid and its middle
# Samples run load by load, with every x value at each load.
proc ::pulsemargin::fit::subset {samples x_count load_count} {
    if {$x_count < 1 || $load_count < 1 || [llength $samples] != $x_count * $load_count} {
        error "training grid of [llength $samples] samples is not $x_count x values by $load_count loads"
    }
    set picks {}
    foreach load [list 0 [expr {$load_count - 1}]] {
        foreach x [list 0 [expr {$x_count - 1}]] {
            lappend picks [expr {$load * $x_count + $x}]
        }
    }
    lappend picks [expr {($load_count / 2) * $x_count + $x_count / 2}]
    set result {}
    foreach pick [lsort -unique -integer $picks] {
        lappend result [lindex $samples $pick]
    }
    return $result
}

proc ::pulsemargin::fit::median {values} {
    if {![llength $values]} {
        error "median of no values"
    }
    set sorted [lsort -real $values]
    set count [llength $sorted]
    if {$count % 2} {
        return [lindex $sorted [expr {$count / 2}]]
    }
    return [expr {0.5 * ([lindex $sorted [expr {$count / 2 - 1}]] + [lindex $sorted [expr {$count / 2}]])}]
}
