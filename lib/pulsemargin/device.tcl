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

# Softplus inside expr
namespace eval ::pulsemargin::device {
    namespace export softplus
}
namespace eval ::tcl::mathfunc {
    namespace import ::pulsemargin::device::softplus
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
    set potential [expr {[dict exists $card body_potential] ? [dict get $card body_potential] : 0.0}]
    set channels {}
    foreach channel [dict get $card channels] {
        set n [dict get $channel n]

        # Lift the threshold by gamma (sqrt(phi + V_S) - sqrt(phi)) where the card
        # fits its own body effect, else by (n - 1) V_S as the paper's expression does
        if {[dict exists $channel gamma]} {
            set linear 0.0
            set gamma [dict get $channel gamma]
            set kappa [dict get $channel kappa]
        } else {
            set linear [expr {$n - 1.0}]
            set gamma 0.0
            set kappa 0.0
        }
        lappend channels $n [dict get $channel vt] [dict get $channel beta] \
            [expr {[dict exists $channel theta] ? [dict get $channel theta] : 0.0}] \
            [expr {[dict exists $channel sigma_dibl] ? [dict get $channel sigma_dibl] : $sigma}] \
            $linear $gamma $kappa
    }
    set leakage {}
    if {[dict exists $card junction]} {
        set leakage [list [dict get $card junction] [dict get $card conductance] \
            [dict get $card gidl] [dict get $card gidl_field]]
    }
    set raised {}
    if {[dict exists $card raised_correction]} {
        set raised [dict get $card raised_correction]
    }
    return [list $form [dict get $card ut] \
        [expr {[dict exists $card lambda] ? [dict get $card lambda] : 0.0}] \
        [expr {[dict exists $card dibl2] ? [dict get $card dibl2] : 0.0}] \
        [expr {[dict exists $card drain_factor] ? [dict get $card drain_factor] : 1.0}] \
        $leakage [correction_of $card] $potential $raised $channels]
}

# Correction of a card as {low step coefficients ?scale drain_coefficients?}
proc ::pulsemargin::device::correction_of {card} {
    if {![dict exists $card correction]} {
        return {}
    }
    set spline [dict get $card correction]
    if {[dict exists $card drain_correction]} {
        lappend spline {*}[dict get $card drain_correction]
    }
    return $spline
}

# Drain current of a compiled card, source and drain in the bulk's frame
# The spline is written out here, because proc calls would take much of
# the time.
proc ::pulsemargin::device::compiled_current {compiled vg vs vd} {
    variable dibl2_top
    if {$vd < $vs} {
        return [expr {-[compiled_current $compiled $vg $vd $vs]}]
    }
    lassign $compiled form ut lambda quadratic drain leakage spline potential raised channels
    set vds [expr {$vd - $vs}]
    set held [expr {min($vds, $dibl2_top)}]
    set rise [expr {$vs > 0.0 ? sqrt($potential + $vs) - sqrt($potential) : 0.0}]
    set total 0.0
    set shift ""

    foreach {n vt0 beta theta sigma linear gamma kappa} $channels {
        set vt [expr {$vt0 - $sigma * $vds - $quadratic * $held * $held}]

        # Threshold raised and slope factor lowered by the source
        # The splines follow the main channel's fitted lift only, so that a card
        # without raised-source terms reads them at V_GS
        set lift [expr {$linear * $vs + $gamma * $rise}]
        if {$shift eq ""} {
            set shift [expr {$gamma * $rise}]
        }
        set n [expr {$n * (1.0 - $kappa * $vs)}]
        set pinch [expr {$vg - $vs - $vt - $lift}]

        # Weak-inversion limit, continued linearly above threshold
        # The exponential would reach 1e17 times the on-current at 1.8 V, which
        # no stack march or integration can follow, and a current held flat
        # above threshold gives the switching point no slope to match.
        if {$form eq "wi"} {
            set x [expr {$pinch / ($n * $ut)}]
            set total [expr {$total + 2.0 * $n * $beta * $ut * $ut * ($x <= 0.0 ? exp($x) : 1.0 + $x)
                             * (1.0 - exp(-$vds / $ut))}]
            continue
        }

        # All-region channel with mobility reduction
        # The two-channel card takes the overdrive through a softplus, so that
        # theta sets in without a kink at threshold.
        set width [expr {2.0 * $n * $ut}]
        set overdrive [expr {$vg - $vs - $vt}]
        set smooth [expr {softplus($overdrive / $width)}]
        set forward [expr {softplus($pinch / $width)}]
        set reverse [expr {softplus(($pinch - $drain * $n * $vds) / $width)}]
        if {$form eq "ekv2"} {
            set beta [expr {$beta / (1.0 + $theta * $width * $smooth)}]
        } elseif {$overdrive > 0.0} {
            set beta [expr {$beta / (1.0 + $theta * $overdrive)}]
        }
        set total [expr {$total + 2.0 * $n * $beta * $ut * $ut * ($forward * $forward - $reverse * $reverse)}]
    }

    # Channel-length modulation
    set total [expr {$total * (1.0 + $lambda * $vds)}]

    # Gate and drain correction of the channels
    # ln I gains s(V) + d(V) (1 - exp(-V_DS / scale)), two splines on the same
    # knots, fitted with the source at the bulk. For a raised source V is V_GS
    # less the main channel's fitted lift, so that the splines move with the
    # threshold, and ln I gains V_S (g(V) + h(V) (1 - exp(-V_DS / scale)) + k(V) V_DS)
    # + V_S^2 q(V), fitted on the raised-source rows (DR34, DR40, DR43).
    if {[llength $spline]} {
        lassign $spline low step coefficients scale drain_coefficients
        set intervals [expr {[llength $coefficients] - 3}]
        set position [expr {min(max(($vg - $vs - $shift - $low) / $step, 0.0), double($intervals))}]
        set index [expr {min(int($position), $intervals - 1)}]
        set t [expr {$position - $index}]
        set u [expr {1.0 - $t}]
        set b0 [expr {$u * $u * $u}]
        set b1 [expr {3.0 * $t * $t * $t - 6.0 * $t * $t + 4.0}]
        set b2 [expr {-3.0 * $t * $t * $t + 3.0 * $t * $t + 3.0 * $t + 1.0}]
        set b3 [expr {$t * $t * $t}]
        set i1 [expr {$index + 1}]
        set i2 [expr {$index + 2}]
        set i3 [expr {$index + 3}]
        set exponent [expr {($b0 * [lindex $coefficients $index] + $b1 * [lindex $coefficients $i1]
                             + $b2 * [lindex $coefficients $i2] + $b3 * [lindex $coefficients $i3]) / 6.0}]
        if {[llength $drain_coefficients]} {
            set saturation [expr {1.0 - exp(-$vds / $scale)}]
            set exponent [expr {$exponent + ($b0 * [lindex $drain_coefficients $index]
                                             + $b1 * [lindex $drain_coefficients $i1]
                                             + $b2 * [lindex $drain_coefficients $i2]
                                             + $b3 * [lindex $drain_coefficients $i3]) / 6.0 * $saturation}]
        }
        if {$vs > 0.0 && [llength $raised]} {
            lassign $raised raised_scale gate_raised drain_raised linear_raised quadratic_raised
            set extra [expr {$b0 * [lindex $gate_raised $index] + $b1 * [lindex $gate_raised $i1]
                             + $b2 * [lindex $gate_raised $i2] + $b3 * [lindex $gate_raised $i3]}]
            set extra [expr {$extra + ($b0 * [lindex $drain_raised $index] + $b1 * [lindex $drain_raised $i1]
                                       + $b2 * [lindex $drain_raised $i2] + $b3 * [lindex $drain_raised $i3])
                             * (1.0 - exp(-$vds / $raised_scale))}]
            set extra [expr {$extra + ($b0 * [lindex $linear_raised $index] + $b1 * [lindex $linear_raised $i1]
                                       + $b2 * [lindex $linear_raised $i2] + $b3 * [lindex $linear_raised $i3]) * $vds}]
            set extra [expr {$extra + ($b0 * [lindex $quadratic_raised $index] + $b1 * [lindex $quadratic_raised $i1]
                                       + $b2 * [lindex $quadratic_raised $i2] + $b3 * [lindex $quadratic_raised $i3]) * $vs}]
            set exponent [expr {$exponent + $vs * $extra / 6.0}]
        }
        set total [expr {$total * exp($exponent)}]
    }

    # Drain leakage that the channels do not carry
    # The drain's junction sees the drain's voltage to the bulk, which is
    # V_DS only where the source is at the bulk, and GIDL sees V_DS (DR76).
    if {[llength $leakage] && $vds > 0.0} {
        lassign $leakage junction conductance gidl field
        set total [expr {$total + $junction * (1.0 - exp(-$vd / $ut)) + $conductance * $vd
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

# Exponent of a card's correction {low step coefficients ?scale drain_coefficients?}
proc ::pulsemargin::device::correction_exponent {correction vgs vds} {
    lassign $correction low step coefficients scale drain_coefficients
    set exponent [spline_value [list $low $step $coefficients] $vgs]
    if {[llength $drain_coefficients]} {
        set exponent [expr {$exponent + [spline_value [list $low $step $drain_coefficients] $vgs]
                            * (1.0 - exp(-$vds / $scale))}]
    }
    return $exponent
}

# Value of a correction spline {low step coefficients}
proc ::pulsemargin::device::spline_value {spline x} {
    lassign $spline low step coefficients
    lassign [spline_basis $low $step [llength $coefficients] $x] index b0 b1 b2 b3
    return [expr {$b0 * [lindex $coefficients $index] + $b1 * [lindex $coefficients $index+1]
                  + $b2 * [lindex $coefficients $index+2] + $b3 * [lindex $coefficients $index+3]}]
}
