# Delay and transition prediction

namespace eval ::pulsemargin::predict {
    variable prepared_columns
    array set prepared_columns {}
    variable current_scale 1e-15
    variable step_limit 20000
    variable step_fraction 0.005
    variable ramp_steps 20
    variable consistency 0.1
}

# Thresholds of a kit header as fractions
proc ::pulsemargin::predict::thresholds {header} {
    set result {}
    foreach key {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
    } {
        dict set result $key [expr {[dict get $header $key] / 100.0}]
    }
    dict set result derate [dict get $header slew_derate_from_library]
    return $result
}

# Full ramp time of an input transition index value
proc ::pulsemargin::predict::ramp_time {thresholds input_edge slew} {
    set lower [dict get $thresholds slew_lower_threshold_pct_$input_edge]
    set upper [dict get $thresholds slew_upper_threshold_pct_$input_edge]
    return [expr {$slew * [dict get $thresholds derate] / ($upper - $lower)}]
}

# Input edge of an arc edge
proc ::pulsemargin::predict::input_edge {sense output_edge} {
    if {$sense eq "negative_unate"} {
        return [expr {$output_edge eq "rise" ? "fall" : "rise"}]
    }
    return $output_edge
}

# Arc edge model at one corner
# Holds both networks' drive tables in asinh form, so that bilinear
# interpolation is close to logarithmic where a current is exponential in
# the input, and takes their difference after interpolation, so that the
# net current is continuous and the switching point sits where the two
# interpolated currents meet.
proc ::pulsemargin::predict::edge_model {pull oppose cards supply thresholds sense edge cpar cmiller} {
    set table [pulsemargin::stack::drive_table $pull $oppose $cards $supply]
    set model [dict create supply $supply points [dict get $table points] \
        pull [asinh_rows [dict get $table pull]] oppose [asinh_rows [dict get $table oppose]] \
        on_current [pulsemargin::stack::on_current $pull $cards $supply] \
        thresholds $thresholds sense $sense edge $edge cpar $cpar cmiller $cmiller]
    dict set model settle [settle_table $model]
    return $model
}

# Currents in asinh form, in units of the current scale
proc ::pulsemargin::predict::asinh_rows {rows} {
    variable current_scale
    set result {}
    foreach row $rows {
        set converted {}
        foreach value $row {
            set x [expr {abs($value) / $current_scale}]
            set s [expr {log($x + sqrt($x * $x + 1.0))}]
            lappend converted [expr {$value < 0 ? -$s : $s}]
        }
        lappend result $converted
    }
    return $result
}

# Time scale of the paper's delay expression
proc ::pulsemargin::predict::tau {model load} {
    return [expr {($load + [dict get $model cpar] + [dict get $model cmiller])
                  * [dict get $model supply] / [dict get $model on_current]}]
}

# Net drive current at one input progress and output distance
proc ::pulsemargin::predict::lookup {pull oppose scale top p u} {
    return [output_lookup [input_rows $pull $oppose $scale $top $p] $scale $top $u]
}

# Input part of a lookup: {ap pull0 pull1 oppose0 oppose1}
# Done once for every lookup at one input progress.
proc ::pulsemargin::predict::input_rows {pull oppose scale top p} {
    set fp [expr {$p * $scale}]
    if {$fp < 0.0} {
        set fp 0.0
    } elseif {$fp > $top} {
        set fp $top
    }
    set ip [expr {int($fp)}]
    return [list [expr {$fp - $ip}] [lindex $pull $ip] [lindex $pull $ip+1] \
        [lindex $oppose $ip] [lindex $oppose $ip+1]]
}

# Input part of a lookup and the input's rate at a time of the ramp
proc ::pulsemargin::predict::input_at {pull oppose scale top settled full rate time} {
    if {$time < $full} {
        return [list [input_rows $pull $oppose $scale $top [expr {$time * $rate}]] $rate]
    }
    return [list $settled 0.0]
}

# Output part of a lookup, given the input part
proc ::pulsemargin::predict::output_lookup {input scale top u} {
    variable current_scale
    lassign $input ap pull0 pull1 oppose0 oppose1
    set fu [expr {$u * $scale}]
    if {$fu < 0.0} {
        set fu 0.0
    } elseif {$fu > $top} {
        set fu $top
    }
    set iu [expr {int($fu)}]
    set au [expr {$fu - $iu}]
    set bu [expr {1.0 - $au}]
    set bp [expr {1.0 - $ap}]
    return [expr {$current_scale
        * (sinh($bp * ($bu * [lindex $pull0 $iu] + $au * [lindex $pull0 $iu+1])
                + $ap * ($bu * [lindex $pull1 $iu] + $au * [lindex $pull1 $iu+1]))
           - sinh($bp * ($bu * [lindex $oppose0 $iu] + $au * [lindex $oppose0 $iu+1])
                  + $ap * ($bu * [lindex $oppose1 $iu] + $au * [lindex $oppose1 $iu+1])))}]
}

# Settling integral of each output cell
# Once the input has settled, C du/dt = -J(u), so the time from one output
# distance down to another is C times the integral of du / J between them.
# Entry k holds that integral over the cell from k to k + 1 grid steps of
# V_DD / points, and is Inf where J is not positive, since the output
# stalls there.
proc ::pulsemargin::predict::settle_table {model} {
    set supply [dict get $model supply]
    set points [dict get $model points]
    set scale [expr {$points / $supply}]
    set top [expr {$points - 1e-9}]
    set settled [input_rows [dict get $model pull] [dict get $model oppose] $scale $top $supply]
    set table {}
    for {set k 0} {$k < $points} {incr k} {
        lappend table [settle_integral $settled $scale $top [expr {$k / $scale}] [expr {($k + 1) / $scale}]]
    }
    return $table
}

# Integral of du / J over part of one output cell, Inf where J is not positive
# Within a cell J is the difference of the sinh of two linear functions of u,
# so it keeps its sign wherever it is positive at both ends. The Gauss rule
# is applied on halves until two levels agree to a part in 1e9.
proc ::pulsemargin::predict::settle_integral {settled scale top low high} {
    if {$high <= $low} {
        return 0.0
    }
    if {[output_lookup $settled $scale $top $low] <= 0.0 || [output_lookup $settled $scale $top $high] <= 0.0} {
        return Inf
    }
    return [settle_gauss $settled $scale $top $low $high [gauss_span $settled $scale $top $low $high] 0]
}

# Halve a span until its Gauss sums settle
proc ::pulsemargin::predict::settle_gauss {settled scale top low high whole depth} {
    set middle [expr {0.5 * ($low + $high)}]
    set left [gauss_span $settled $scale $top $low $middle]
    set right [gauss_span $settled $scale $top $middle $high]
    set sum [expr {$left + $right}]
    if {abs($sum - $whole) <= 1e-9 * abs($sum)} {
        return $sum
    }
    if {$depth >= 20} {
        error "settling integral undecided between [format %.6g $low] V and [format %.6g $high] V"
    }
    return [expr {[settle_gauss $settled $scale $top $low $middle $left [expr {$depth + 1}]]
                  + [settle_gauss $settled $scale $top $middle $high $right [expr {$depth + 1}]]}]
}

# Five-point Gauss-Legendre rule for du / J on one span
proc ::pulsemargin::predict::gauss_span {settled scale top low high} {
    set half [expr {0.5 * ($high - $low)}]
    set centre [expr {0.5 * ($high + $low)}]
    set sum 0.0
    foreach {node weight} {
        0.0 0.5688888888888889
        -0.5384693101056831 0.47862867049936647
        0.5384693101056831 0.47862867049936647
        -0.906179845938664 0.23692688538259884
        0.906179845938664 0.23692688538259884
    } {
        set sum [expr {$sum + $weight / [output_lookup $settled $scale $top [expr {$centre + $half * $node}]]}]
    }
    return [expr {$half * $sum}]
}

# Integral of du / J from a lower output distance up to a higher one
proc ::pulsemargin::predict::settle_span {model settled scale top low high} {
    set points [dict get $model points]

    # Above the table J holds its edge value
    set edge [expr {$top / $scale}]
    set beyond 0.0
    if {$high > $edge} {
        set current [output_lookup $settled $scale $top $edge]
        if {$current <= 0.0} {
            return Inf
        }
        set beyond [expr {($high - $edge) / $current}]
        set high $edge
    }
    set k_low [expr {min(int($low * $scale), $points - 1)}]
    set k_high [expr {min(int($high * $scale), $points - 1)}]
    if {$k_low == $k_high} {
        return [expr {$beyond + [settle_integral $settled $scale $top $low $high]}]
    }
    set sum [expr {$beyond + [settle_integral $settled $scale $top $low [expr {($k_low + 1) / $scale}]]
                   + [settle_integral $settled $scale $top [expr {$k_high / $scale}] $high]}]
    foreach cell [lrange [dict get $model settle] $k_low+1 $k_high-1] {
        set sum [expr {$sum + $cell}]
    }
    return $sum
}

# Integrate the output node through one input ramp
# State u is the output's distance from the rail it moves to; the input
# progress p runs from 0 to V_DD over the ramp. Steps end at the ramp's
# end, and crossings after it come from the settling integral. A step
# moves the output by at most a fraction of V_DD, step_fraction unless the
# caller gives another. An implicit step must hold at its end to a tenth of
# that fraction, or it is solved in full.
proc ::pulsemargin::predict::integrate {model slew load {fraction {}}} {
    variable current_scale
    variable step_limit
    variable step_fraction
    variable ramp_steps
    variable consistency
    if {$fraction eq ""} {
        set fraction $step_fraction
    }
    set supply [dict get $model supply]
    set points [dict get $model points]
    set pull [dict get $model pull]
    set oppose [dict get $model oppose]
    set thresholds [dict get $model thresholds]
    set edge [dict get $model edge]
    set in_edge [input_edge [dict get $model sense] $edge]
    set cmiller [dict get $model cmiller]
    set total [expr {$load + [dict get $model cpar] + $cmiller}]

    # Thresholds in input progress and output distance
    set full [ramp_time $thresholds $in_edge $slew]
    set rate [expr {$supply / $full}]
    set input_threshold [dict get $thresholds input_threshold_pct_$in_edge]
    if {$in_edge eq "rise"} {
        set input_time [expr {$input_threshold * $full}]
    } else {
        set input_time [expr {(1.0 - $input_threshold) * $full}]
    }
    set out [dict get $thresholds output_threshold_pct_$edge]
    set lower [dict get $thresholds slew_lower_threshold_pct_$edge]
    set upper [dict get $thresholds slew_upper_threshold_pct_$edge]
    if {$edge eq "fall"} {
        set targets [list [expr {$out * $supply}] [expr {$upper * $supply}] [expr {$lower * $supply}]]
    } else {
        set targets [list [expr {(1.0 - $out) * $supply}] [expr {(1.0 - $lower) * $supply}] \
            [expr {(1.0 - $upper) * $supply}]]
    }
    set last_target [lindex [lsort -real $targets] 0]
    set target_count [llength [lsort -unique $targets]]

    set scale [expr {$points / $supply}]
    set top [expr {$points - 1e-9}]
    set delta [expr {0.5 * $supply / $points}]
    set settled [input_rows $pull $oppose $scale $top $supply]
    set u $supply
    set time 0.0
    set crossings [dict create]
    set steps 0
    set on [expr {[dict get $model on_current] / $total}]
    set h [expr {min($full / $ramp_steps, 0.5 * $fraction * $supply / $on)}]

    while {1} {
        if {[incr steps] > $step_limit} {
            error "no output crossing within $step_limit steps (slew $slew, load $load)"
        }

        # Settled input: the rest follows from the settling integral
        if {$time >= $full} {
            foreach target $targets {
                if {[dict exists $crossings $target]} {
                    continue
                }
                if {$target >= $u} {
                    error "output at [format %.4g $u] V passed [format %.4g $target] V unrecorded (slew $slew, load $load)"
                }
                set span [settle_span $model $settled $scale $top $target $u]
                if {$span == Inf} {
                    error "no output crossing: the output stalls above [format %.4g $target] V (slew $slew, load $load)"
                }
                dict set crossings $target [expr {$time + $total * $span}]
            }
            break
        }

        # Where the step is long against the node's own time constant, take a
        # linearly implicit Euler step, because explicit steps would have to
        # follow that time constant through a slow ramp.
        lassign [input_at $pull $oppose $scale $top $settled $full $rate $time] in0 dp0
        set conductance [expr {([output_lookup $in0 $scale $top [expr {$u + $delta}]]
                                - [output_lookup $in0 $scale $top [expr {$u - $delta}]]) / (2.0 * $delta)}]
        lassign [input_at $pull $oppose $scale $top $settled $full $rate [expr {$time + $h}]] in1 dp1
        set drive [expr {$cmiller * $dp1}]
        set implicit [expr {$conductance > 0 && $h > 1.5 * $total / $conductance}]
        if {$implicit} {
            set k1 [expr {(-[output_lookup $in1 $scale $top $u] + $drive) / $total}]
            set k4 $k1
            set next [expr {$u + $h * $k1 / (1.0 + $h * $conductance / $total)}]
        } else {
            set half [expr {0.5 * $h}]
            lassign [input_at $pull $oppose $scale $top $settled $full $rate [expr {$time + $half}]] in_half dp_half
            set k1 [expr {(-[output_lookup $in0 $scale $top $u] + $cmiller * $dp0) / $total}]
            set k2 [expr {(-[output_lookup $in_half $scale $top [expr {$u + $half * $k1}]]
                           + $cmiller * $dp_half) / $total}]
            set k3 [expr {(-[output_lookup $in_half $scale $top [expr {$u + $half * $k2}]]
                           + $cmiller * $dp_half) / $total}]
            set k4 [expr {(-[output_lookup $in1 $scale $top [expr {$u + $h * $k3}]] + $drive) / $total}]
            set next [expr {$u + $h / 6.0 * ($k1 + 2.0 * $k2 + 2.0 * $k3 + $k4)}]
        }

        # Solve the implicit Euler step in full where the linear step does
        # not hold at its own end, or where a step passed the node's
        # equilibrium while long against the time constant of the current
        # across the step, which turns into ringing about it
        set k_end [expr {(-[output_lookup $in1 $scale $top $next] + $drive) / $total}]
        set solve [expr {$implicit && abs($next - $u - $h * $k_end) > $consistency * $fraction * $supply}]
        if {!$solve && $k_end * $k1 < 0.0 && $next != $u} {
            set across [expr {([output_lookup $in1 $scale $top $next] - [output_lookup $in1 $scale $top $u])
                              / ($next - $u)}]
            set solve [expr {$h * $across > 1.5 * $total}]
        }
        if {$solve} {
            set next [implicit_step $in1 $scale $top $u $next $h $total $drive]
            set k1 [expr {($next - $u) / $h}]
            set k4 $k1
        }

        # Take the step again, shorter, where the output moved too far in it
        if {abs($next - $u) > 2.0 * $fraction * $supply} {
            set h [expr {0.25 * $h}]
            continue
        }

        # Record threshold crossings
        foreach target $targets {
            if {![dict exists $crossings $target] && $u > $target && $next <= $target} {
                dict set crossings $target [expr {$time + $h * ($u - $target) / ($u - $next)}]
            }
        }
        set time [expr {$time + $h}]
        set u $next
        if {[dict exists $crossings $last_target] && [dict size $crossings] == $target_count} {
            break
        }

        # Size the next step
        set slope [expr {abs($k4) > 0 ? abs($k4) : abs($k1)}]
        set h [expr {min($slope > 0 ? $fraction * $supply / $slope : 2.0 * $h, 2.0 * $h)}]
        if {$time < $full} {
            set h [expr {min($h, $full / $ramp_steps, $full - $time + 1e-18)}]
        }
    }

    lassign $targets middle first second
    set delay [expr {[dict get $crossings $middle] - $input_time}]
    set transition [expr {abs([dict get $crossings $second] - [dict get $crossings $first])
                          / [dict get $thresholds derate]}]
    return [list $delay $transition]
}

# Implicit Euler step of the output node
# Solves v = u - h (J(v) - drive) / C by bisection. J rises with the
# output distance, so the residual rises with v and has one root. The
# search starts between u and the overshooting step's end, and widens
# past u where the root lies beyond it.
proc ::pulsemargin::predict::implicit_step {input scale top u far h total drive} {
    set residual [list {v} {
        upvar 1 input input scale scale top top u u h h total total drive drive
        expr {$v - $u + $h * ([output_lookup $input $scale $top $v] - $drive) / $total}
    } [namespace current]]
    set low [expr {min($u, $far)}]
    set high [expr {max($u, $far)}]
    set width [expr {$high - $low}]
    if {!($width > 0.0)} {
        error "implicit step has no span (u $u, end $far)"
    }
    for {set widen 0} {[apply $residual $low] > 0.0} {incr widen} {
        if {$widen >= 40} {
            error "implicit step found no root below [format %.6g $low] V"
        }
        set low [expr {$low - $width}]
        set width [expr {2.0 * $width}]
    }
    for {set widen 0} {[apply $residual $high] < 0.0} {incr widen} {
        if {$widen >= 40} {
            error "implicit step found no root above [format %.6g $high] V"
        }
        set high [expr {$high + $width}]
        set width [expr {2.0 * $width}]
    }
    set tolerance [expr {1e-9 * $top / $scale}]
    for {set i 0} {$high - $low > $tolerance} {incr i} {
        if {$i >= 100} {
            error "implicit step undecided between [format %.9g $low] V and [format %.9g $high] V"
        }
        set v [expr {0.5 * ($low + $high)}]
        if {[apply $residual $v] > 0.0} {
            set high $v
        } else {
            set low $v
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# Interpolation weights over the training corners
# Supplies blend in 1/V_DD between the two training supplies around the
# target, temperatures linearly; outside the range the nearest end is held.
proc ::pulsemargin::predict::weights {residuals vdd temp} {
    set supplies {}
    set temps {}
    foreach item $residuals {
        lappend supplies [dict get $item vdd]
        lappend temps [dict get $item temp]
    }
    lassign [bracket [lsort -real -unique $supplies] $vdd] v0 v1
    lassign [bracket [lsort -real -unique $temps] $temp] t0 t1
    if {$v0 == $v1} {
        set a 0.0
    } else {
        set a [expr {(1.0 / $vdd - 1.0 / $v0) / (1.0 / $v1 - 1.0 / $v0)}]
    }
    set a [expr {min(max($a, 0.0), 1.0)}]
    if {$t0 == $t1} {
        set b 0.0
    } else {
        set b [expr {min(max(double($temp - $t0) / ($t1 - $t0), 0.0), 1.0)}]
    }

    set result {}
    foreach item $residuals {
        lappend result [expr {[axis_weight [dict get $item vdd] $v0 $v1 $a]
                              * [axis_weight [dict get $item temp] $t0 $t1 $b]}]
    }
    return $result
}

# Weight of one training value between the low and high neighbours
proc ::pulsemargin::predict::axis_weight {value low high fraction} {
    if {$value == $low && $value == $high} {
        return 1.0
    }
    if {$value == $low} {
        return [expr {1.0 - $fraction}]
    }
    if {$value == $high} {
        return $fraction
    }
    return 0.0
}

# Neighbouring pair of a sorted list around a value
proc ::pulsemargin::predict::bracket {values value} {
    if {$value <= [lindex $values 0]} {
        return [list [lindex $values 0] [lindex $values 0]]
    }
    if {$value >= [lindex $values end]} {
        return [list [lindex $values end] [lindex $values end]]
    }
    foreach low [lrange $values 0 end-1] high [lrange $values 1 end] {
        if {$value >= $low && $value <= $high} {
            return [list $low $high]
        }
    }
}

# Monotone cubic interpolation in log x, held at both ends
# The slopes are those of PCHIP (Fritsch and Butland), so that the residual
# has no kink at a training point. A kink there would need many refinement
# points in the tables, along lines of constant slew over tau.
proc ::pulsemargin::predict::interpolate_log {xs ys x} {
    return [spline_value [spline $xs $ys] $x]
}

# Knots, widths and slopes of the interpolation in log x
proc ::pulsemargin::predict::spline {xs ys} {
    set us [lmap value $xs {expr {log($value)}}]
    set count [llength $us]
    set widths {}
    set secants {}
    foreach u0 [lrange $us 0 end-1] u1 [lrange $us 1 end] y0 [lrange $ys 0 end-1] y1 [lrange $ys 1 end] {
        lappend widths [expr {$u1 - $u0}]
        lappend secants [expr {($y1 - $y0) / ($u1 - $u0)}]
    }

    # Slopes at the samples
    if {$count == 2} {
        set slopes [list [lindex $secants 0] [lindex $secants 0]]
    } else {
        set slopes [list [end_slope [lindex $widths 0] [lindex $widths 1] [lindex $secants 0] [lindex $secants 1]]]
        for {set k 1} {$k < $count - 1} {incr k} {
            set before [lindex $secants $k-1]
            set after [lindex $secants $k]
            if {$before * $after <= 0.0} {
                lappend slopes 0.0
                continue
            }
            set w1 [expr {2.0 * [lindex $widths $k] + [lindex $widths $k-1]}]
            set w2 [expr {[lindex $widths $k] + 2.0 * [lindex $widths $k-1]}]
            lappend slopes [expr {($w1 + $w2) / ($w1 / $before + $w2 / $after)}]
        }
        lappend slopes [end_slope [lindex $widths end] [lindex $widths end-1] [lindex $secants end] [lindex $secants end-1]]
    }
    return [list $xs $ys $us $widths $slopes]
}

# Value of a prepared interpolation
proc ::pulsemargin::predict::spline_value {spline x} {
    lassign $spline xs ys us widths slopes
    if {$x <= [lindex $xs 0]} {
        return [lindex $ys 0]
    }
    if {$x >= [lindex $xs end]} {
        return [lindex $ys end]
    }

    # Hermite cubic on the interval
    set u [expr {log($x)}]
    set index 0
    while {$u > [lindex $us $index+1]} {
        incr index
    }
    set h [lindex $widths $index]
    set t [expr {($u - [lindex $us $index]) / $h}]
    set y0 [lindex $ys $index]
    set y1 [lindex $ys $index+1]
    set d0 [lindex $slopes $index]
    set d1 [lindex $slopes $index+1]
    return [expr {(2.0 * $t ** 3 - 3.0 * $t ** 2 + 1.0) * $y0 + ($t ** 3 - 2.0 * $t ** 2 + $t) * $h * $d0
                  + (-2.0 * $t ** 3 + 3.0 * $t ** 2) * $y1 + ($t ** 3 - $t ** 2) * $h * $d1}]
}

# End slope of PCHIP from the two nearest intervals
proc ::pulsemargin::predict::end_slope {near far near_secant far_secant} {
    set slope [expr {((2.0 * $near + $far) * $near_secant - $near * $far_secant) / ($near + $far)}]
    if {$slope * $near_secant <= 0.0} {
        return 0.0
    }
    if {$near_secant * $far_secant < 0.0 && abs($slope) > 3.0 * abs($near_secant)} {
        return [expr {3.0 * $near_secant}]
    }
    return $slope
}

# Residual samples grouped by load
# Returns {load xs delays transitions} per load, loads and x ascending.
proc ::pulsemargin::predict::residual_columns {rows} {
    set by_load [dict create]
    foreach row $rows {
        lassign $row x load delay transition
        dict lappend by_load $load [list $x $delay $transition]
    }
    set columns {}
    foreach load [lsort -real [dict keys $by_load]] {
        set xs {}
        set delays {}
        set transitions {}
        foreach item [lsort -real -index 0 [dict get $by_load $load]] {
            lassign $item x delay transition
            lappend xs $x
            lappend delays $delay
            lappend transitions $transition
        }
        lappend columns [list $load $xs $delays $transitions]
    }
    return $columns
}

# Residual of one training corner at a normalised point
# Returns {delay transition} in units of tau plus the input transition.
# Each column's interpolation is prepared once and kept.
proc ::pulsemargin::predict::residual_at {columns x load} {
    variable prepared_columns
    if {![info exists prepared_columns($columns)]} {
        set prepared {}
        foreach column $columns {
            lassign $column column_load xs ds ss
            lappend prepared $column_load [spline $xs $ds] [spline $xs $ss]
        }
        set prepared_columns($columns) $prepared
    }
    set loads {}
    set delays {}
    set transitions {}
    foreach {column_load delay_spline transition_spline} $prepared_columns($columns) {
        lappend loads $column_load
        lappend delays [spline_value $delay_spline $x]
        lappend transitions [spline_value $transition_spline $x]
    }
    return [list [interpolate_log $loads $delays $load] [interpolate_log $loads $transitions $load]]
}

# Predicted delay and transition of an arc edge at one point
proc ::pulsemargin::predict::point {model correction weights slew load} {
    lassign [integrate $model $slew $load] delay transition
    set tau [tau $model $load]
    set x [expr {$slew / $tau}]
    set rd 0.0
    set rs 0.0
    foreach item [dict get $correction residuals] weight $weights {
        if {$weight == 0} {
            continue
        }
        lassign [residual_at [dict get $item columns] $x $load] d s
        set rd [expr {$rd + $weight * $d}]
        set rs [expr {$rs + $weight * $s}]
    }
    set scale [expr {$tau + $slew}]
    return [list [expr {$delay + $scale * $rd}] [expr {$transition + $scale * $rs}]]
}

# Model of an arc edge at a corner, with its fitted capacitances
# The switching points follow ngspice's DC curve at the corner.
proc ::pulsemargin::predict::corner_model {edge correction corner} {
    set thresholds [thresholds [pulsemargin::kit::header [dict get $edge flavour]]]
    set cards [pulsemargin::stack::cards_at [dict get $corner process] [dict get $correction form] \
        [dict get $corner temp] [pulsemargin::arcs::keys $edge]]
    set model [edge_model [dict get $edge pull] [dict get $edge oppose] $cards [dict get $corner vdd] \
        $thresholds [dict get $edge sense] [dict get $edge edge] \
        [dict get $correction cpar] [dict get $correction cmiller]]
    set transfer [expr {[dict exists $correction transfer] ? [dict get $correction transfer] : {}}]
    return [pulsemargin::transfer::match_at $model $transfer $edge $corner]
}
