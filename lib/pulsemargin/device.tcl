# Device model

namespace eval ::pulsemargin::device {
    variable boltzmann_over_charge 8.617333262e-5
    variable forms {wi ekv ekv2 paper}

    # Quadratic DIBL stops growing past the top of the extraction's drain
    # sweep, so that the threshold never turns back up above it
    variable dibl2_top 1.98
}

proc ::pulsemargin::device::thermal_voltage {temp_c} {
    variable boltzmann_over_charge
    if {![pulsemargin::is_number $temp_c]} {
        error "temperature $temp_c is not a number"
    }
    set kelvin [expr {$temp_c + 273.15}]
    if {$kelvin <= 0} {
        error "temperature ${temp_c}C is below absolute zero"
    }
    return [expr {$boltzmann_over_charge * $kelvin}]
}

# ln(1 + exp(x)) without overflow or lost digits
proc ::pulsemargin::device::softplus {x} {
    if {$x > 30.0} {
        return $x
    }
    if {$x < -30.0} {
        return [expr {exp($x)}]
    }

    # Use the log1p identity because 1 + exp(x) drops most digits of a small exp(x).
    set e [expr {exp($x)}]
    set u [expr {1.0 + $e}]
    if {$u == 1.0} {
        return $e
    }
    return [expr {log($u) * $e / ($u - 1.0)}]
}

proc ::pulsemargin::device::current {card vg vs vd} {
    return [compiled_current [compile $card] $vg $vs $vd]
}

# Card as a flat list for fast evaluation
# The stack solver calls the model some hundred thousand times an arc
# edge, so it works on this form and not on the card dictionary.
proc ::pulsemargin::device::compile {card} {
    set form [dict get $card form]
    set sigma [dict get $card sigma_dibl]
    set channels {}
    foreach channel [dict get $card channels] {
        lappend channels [dict get $channel n] [dict get $channel vt] [dict get $channel beta] \
            [expr {[dict exists $channel theta] ? [dict get $channel theta] : 0.0}] \
            [expr {[dict exists $channel sigma_dibl] ? [dict get $channel sigma_dibl] : $sigma}]
    }
    set leakage {}
    if {[dict exists $card junction]} {
        set leakage [list [dict get $card junction] [dict get $card conductance] \
            [dict get $card gidl] [dict get $card gidl_field]]
    }
    return [list $form [dict get $card ut] \
        [expr {[dict exists $card lambda] ? [dict get $card lambda] : 0.0}] \
        [expr {[dict exists $card dibl2] ? [dict get $card dibl2] : 0.0}] \
        [expr {[dict exists $card drain_factor] ? [dict get $card drain_factor] : 1.0}] \
        $leakage [expr {[dict exists $card correction] ? [dict get $card correction] : {}}] $channels]
}

# Drain current of a compiled card, source and drain in the bulk's frame
# The softplus and the spline are written out here, because proc calls
# would take most of the time.
proc ::pulsemargin::device::compiled_current {compiled vg vs vd} {
    variable dibl2_top
    if {$vd < $vs} {
        return [expr {-[compiled_current $compiled $vg $vd $vs]}]
    }
    lassign $compiled form ut lambda quadratic drain leakage spline channels
    set vds [expr {$vd - $vs}]
    set held [expr {min($vds, $dibl2_top)}]
    set total 0.0

    foreach {n vt0 beta theta sigma} $channels {
        set vt [expr {$vt0 - $sigma * $vds - $quadratic * $held * $held}]

        # Weak-inversion limit
        if {$form eq "wi"} {
            set total [expr {$total + 2.0 * $n * $beta * $ut * $ut * exp(($vg - $vt - $n * $vs) / ($n * $ut))
                             * (1.0 - exp(-$vds / $ut))}]
            continue
        }

        # All-region channel with mobility reduction
        # The two-channel card takes the overdrive through a softplus, so that
        # theta sets in without a kink at threshold.
        set width [expr {2.0 * $n * $ut}]
        set overdrive [expr {$vg - $vs - $vt}]
        set values {}
        foreach x [list [expr {$overdrive / $width}] [expr {($vg - $vt - $n * $vs) / $width}] \
                       [expr {($vg - $vt - $n * $vs - $drain * $n * $vds) / $width}]] {
            if {$x > 30.0} {
                lappend values $x
            } elseif {$x < -30.0} {
                lappend values [expr {exp($x)}]
            } else {
                set e [expr {exp($x)}]
                set u [expr {1.0 + $e}]
                lappend values [expr {$u == 1.0 ? $e : log($u) * $e / ($u - 1.0)}]
            }
        }
        lassign $values smooth forward reverse
        if {$form eq "ekv2"} {
            set beta [expr {$beta / (1.0 + $theta * $width * $smooth)}]
        } elseif {$overdrive > 0.0} {
            set beta [expr {$beta / (1.0 + $theta * $overdrive)}]
        }
        set total [expr {$total + 2.0 * $n * $beta * $ut * $ut * ($forward * $forward - $reverse * $reverse)}]
    }

    # Channel-length modulation
    set total [expr {$total * (1.0 + $lambda * $vds)}]

    # Gate-voltage correction of the channels
    # The spline was fitted with the source at the bulk and is taken at V_GS
    # for a raised source as well (DR34).
    if {[llength $spline]} {
        lassign $spline low step coefficients
        set intervals [expr {[llength $coefficients] - 3}]
        set position [expr {min(max(($vg - $vs - $low) / $step, 0.0), double($intervals))}]
        set index [expr {min(int($position), $intervals - 1)}]
        set t [expr {$position - $index}]
        set u [expr {1.0 - $t}]
        lassign [lrange $coefficients $index [expr {$index + 3}]] c0 c1 c2 c3
        set total [expr {$total * exp(($u * $u * $u * $c0 + (3.0 * $t * $t * $t - 6.0 * $t * $t + 4.0) * $c1
                                       + (-3.0 * $t * $t * $t + 3.0 * $t * $t + 3.0 * $t + 1.0) * $c2
                                       + $t * $t * $t * $c3) / 6.0)}]
    }

    # Drain leakage that the channels do not carry
    if {[llength $leakage] && $vds > 0.0} {
        lassign $leakage junction conductance gidl field
        set total [expr {$total + $junction * (1.0 - exp(-$vds / $ut)) + $conductance * $vds
                         + $gidl * $vds * exp(-$field / $vds)}]
    }
    return $total
}

# Uniform cubic B-spline basis at one point
# The spline starts at low with knots every step and count coefficients.
# Returns the first coefficient index and the four weights; x is held
# inside the knot range, so the spline never extrapolates.
proc ::pulsemargin::device::spline_basis {low step count x} {
    set intervals [expr {$count - 3}]
    set position [expr {($x - $low) / $step}]
    set position [expr {min(max($position, 0.0), double($intervals))}]
    set index [expr {min(int(floor($position)), $intervals - 1)}]
    set t [expr {$position - $index}]
    set u [expr {1.0 - $t}]
    return [list $index [expr {$u * $u * $u / 6.0}] \
        [expr {(3.0 * $t * $t * $t - 6.0 * $t * $t + 4.0) / 6.0}] \
        [expr {(-3.0 * $t * $t * $t + 3.0 * $t * $t + 3.0 * $t + 1.0) / 6.0}] \
        [expr {$t * $t * $t / 6.0}]]
}

# Value of a correction spline {low step coefficients}
proc ::pulsemargin::device::spline_value {spline x} {
    lassign $spline low step coefficients
    lassign [spline_basis $low $step [llength $coefficients] $x] index b0 b1 b2 b3
    return [expr {$b0 * [lindex $coefficients $index] + $b1 * [lindex $coefficients $index+1]
                  + $b2 * [lindex $coefficients $index+2] + $b3 * [lindex $coefficients $index+3]}]
}
