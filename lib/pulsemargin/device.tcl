# Device model

namespace eval ::pulsemargin::device {
    variable boltzmann_over_charge 8.617333262e-5
    variable forms {wi ekv ekv2 paper}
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
    if {$vd < $vs} {
        return [expr {-[current $card $vg $vd $vs]}]
    }

    set ut [dict get $card ut]
    set form [dict get $card form]
    set sigma [dict get $card sigma_dibl]
    set vds [expr {$vd - $vs}]
    set total 0.0

    foreach channel [dict get $card channels] {
        set n [dict get $channel n]
        set beta [dict get $channel beta]
        set vt [expr {[dict get $channel vt] - $sigma * $vds}]

        # Weak-inversion limit
        if {$form eq "wi"} {
            set is [expr {2.0 * $n * $beta * $ut * $ut}]
            set total [expr {$total + $is * exp(($vg - $vt - $n * $vs) / ($n * $ut))
                             * (1.0 - exp(-$vds / $ut))}]
            continue
        }

        # All-region channel with mobility reduction
        set theta 0.0
        if {[dict exists $channel theta]} {
            set theta [dict get $channel theta]
        }
        set overdrive [expr {$vg - $vs - $vt}]
        if {$overdrive > 0.0} {
            set beta [expr {$beta / (1.0 + $theta * $overdrive)}]
        }
        set is [expr {2.0 * $n * $beta * $ut * $ut}]
        set forward [softplus [expr {($vg - $vt - $n * $vs) / (2.0 * $n * $ut)}]]
        set reverse [softplus [expr {($vg - $vt - $n * $vd) / (2.0 * $n * $ut)}]]
        set total [expr {$total + $is * ($forward * $forward - $reverse * $reverse)}]
    }

    # Channel-length modulation, absent from older cards
    if {[dict exists $card lambda]} {
        set total [expr {$total * (1.0 + [dict get $card lambda] * $vds)}]
    }
    return $total
}

# Interpolate a card between extracted temperatures
proc ::pulsemargin::device::card_at {cards temp} {
    if {![pulsemargin::is_number $temp]} {
        error "temperature $temp is not a number"
    }
    if {[dict size $cards] == 0} {
        error "no cards to interpolate at ${temp}C"
    }
    set temps [lsort -real [dict keys $cards]]
    foreach known $temps {
        if {$known == $temp} {
            return [dict get $cards $known]
        }
    }

    set first [dict get $cards [lindex $temps 0]]
    set device [dict get $first device]
    if {[llength $temps] < 2} {
        error "$device: one extracted temperature, cannot reach ${temp}C"
    }

    # Pick the neighbouring pair, or the end pair outside the range
    set index 0
    while {$index < [llength $temps] - 2 && $temp > [lindex $temps $index+1]} {
        incr index
    }
    set low_temp [lindex $temps $index]
    set high_temp [lindex $temps $index+1]
    set low [dict get $cards $low_temp]
    set high [dict get $cards $high_temp]
    if {[dict get $low form] ne [dict get $high form]
        || [llength [dict get $low channels]] != [llength [dict get $high channels]]} {
        error "$device: cards at ${low_temp}C and ${high_temp}C differ in form"
    }

    set fraction [expr {double($temp - $low_temp) / ($high_temp - $low_temp)}]
    set low_kelvin [expr {$low_temp + 273.15}]
    set high_kelvin [expr {$high_temp + 273.15}]
    set kelvin [expr {$temp + 273.15}]

    # Blend channel by channel
    set channels {}
    foreach low_channel [dict get $low channels] high_channel [dict get $high channels] {
        set channel {}
        dict for {key a} $low_channel {
            if {![dict exists $high_channel $key]} {
                error "$device: channel at ${high_temp}C has no $key"
            }
            set b [dict get $high_channel $key]
            if {$key ne "beta"} {
                dict set channel $key [expr {$a + $fraction * ($b - $a)}]
                continue
            }

            # Beta follows a power of absolute temperature
            if {$a <= 0 || $b <= 0} {
                error "$device: beta must be positive at ${low_temp}C and ${high_temp}C"
            }
            set exponent [expr {log($b / $a) / log($high_kelvin / $low_kelvin)}]
            dict set channel beta [expr {$a * pow($kelvin / $low_kelvin, $exponent)}]
        }
        lappend channels $channel
    }

    set low_sigma [dict get $low sigma_dibl]
    set high_sigma [dict get $high sigma_dibl]
    set card $low
    dict set card temp $temp
    dict set card ut [thermal_voltage $temp]
    dict set card sigma_dibl [expr {$low_sigma + $fraction * ($high_sigma - $low_sigma)}]

    # Blend lambda, taking a missing key as zero
    if {[dict exists $low lambda] || [dict exists $high lambda]} {
        set low_lambda [expr {[dict exists $low lambda] ? [dict get $low lambda] : 0.0}]
        set high_lambda [expr {[dict exists $high lambda] ? [dict get $high lambda] : 0.0}]
        dict set card lambda [expr {$low_lambda + $fraction * ($high_lambda - $low_lambda)}]
    }
    dict set card channels $channels
    return $card
}
