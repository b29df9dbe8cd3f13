# Junction leakage to the bulk

package require math::linearalgebra

namespace eval ::pulsemargin::junction {
    variable drains {0.05 0.1 0.2 0.4 0.6 0.8 1.0 1.2 1.44 1.8}
    variable field_low 2.0
    variable field_high 80.0
    variable field_count 120
    variable limit 0.10
    variable tables [dict create]
}

# Deck of every extracted device at every temperature
proc ::pulsemargin::junction::deck {process temps} {
    variable drains
    set devices {}
    foreach device $pulsemargin::extract::default_devices {
        set info [pulsemargin::extract::device_info $device]
        set instance [pulsemargin::extract::instance_text $device]
        if {[dict get $info polarity] eq "n"} {
            lappend devices "vb_$device jb_$device 0 0" "xj_$device jd 0 0 jb_$device $instance"
        } else {
            lappend devices "vb_$device vdd jb_$device 0" "xj_$device jdp vdd vdd jb_$device $instance"
        }
    }

    # One operating point a drain voltage, its currents printed at once,
    # because each op starts a plot of its own
    set steps {}
    foreach temp $temps temp_index [range [llength $temps]] {
        lappend steps "option temp=$temp"
        foreach drain $drains drain_index [range [llength $drains]] {
            lappend steps "alter vdrain dc = $drain" "op"
            set names {}
            foreach device $pulsemargin::extract::default_devices {
                set name [measure_name $device $temp_index $drain_index]
                lappend steps "let $name = i(vb_$device)"
                lappend names $name
            }
            lappend steps "print [join $names]"
        }
    }
    return [pulsemargin::ngspice::render junction.sp [list \
        "{{corner}}" $process \
        "{{models}}" [pulsemargin::ngspice::section_lines $process] \
        "{{devices}}" [join $devices \n] \
        "{{steps}}" [join $steps \n]]]
}

proc ::pulsemargin::junction::range {count} {
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values $index
    }
    return $values
}

proc ::pulsemargin::junction::measure_name {device temp_index drain_index} {
    return "jb_${device}_${temp_index}_$drain_index"
}

# Bulk currents {device {temp {{vd current} ...}}} from one ngspice run
proc ::pulsemargin::junction::measure {process temps} {
    set name "junction $process"
    set result [lindex [pulsemargin::ngspice::run_decks [list [dict create name $name deck [deck $process $temps]]]] 0]
    if {[dict get $result status] ne "ok"} {
        error "$name: ngspice failed in [dict get $result dir][pulsemargin::ngspice::problem $result]"
    }
    return [parse [dict get $result log] $name $temps]
}

proc ::pulsemargin::junction::parse {log name temps} {
    variable drains
    set measures [pulsemargin::ngspice::parse_measures $log]
    set data [dict create]
    foreach device $pulsemargin::extract::default_devices {
        foreach temp $temps temp_index [range [llength $temps]] {
            set points {}
            foreach drain $drains drain_index [range [llength $drains]] {
                set key [measure_name $device $temp_index $drain_index]
                if {![dict exists $measures $key]} {
                    error "$name: no $key in the ngspice log[pulsemargin::ngspice::error_line $log]"
                }
                set value [dict get $measures $key]
                if {!($value > 0.0) || $value == Inf} {
                    error "$name: $device at [format %g $temp] C and V_D $drain V leaks [pulsemargin::format_number $value] A to the bulk, expected a positive current"
                }
                lappend points [list $drain $value]
            }
            dict set data $device $temp $points
        }
    }
    return $data
}

# Fit S (1 - exp(-V / U_T)) + G V + K V exp(-F / V) to bulk currents
# S, G and K are solved by weighted least squares at each field F of a
# geometric grid, and the pair with the smallest worst relative error is
# kept. A term that would come out negative is left out.
proc ::pulsemargin::junction::fit {points ut {label junction}} {
    variable field_low
    variable field_high
    variable field_count
    variable limit
    if {[llength $points] < 4} {
        error "$label: [llength $points] points, at least 4 are needed"
    }
    foreach point $points {
        lassign $point voltage current
        if {![pulsemargin::is_number $voltage] || ![pulsemargin::is_number $current] || $voltage <= 0 || $current <= 0} {
            error "$label: point \"$point\" is not a positive voltage and current"
        }
    }
    set best {}
    for {set step 0} {$step < $field_count} {incr step} {
        set field [expr {$field_low * pow($field_high / $field_low, double($step) / ($field_count - 1))}]
        foreach terms {{0 1 2} {0 1} {0 2} {1 2} {0} {1}} {
            set values [solve $points $ut $field $terms]
            if {$values eq ""} {
                continue
            }
            set worst [worst_error $points $ut $field $values]
            if {$best eq "" || $worst < [lindex $best 0]} {
                set best [list $worst $field $values]
            }
            break
        }
    }
    lassign $best worst field values
    lassign $values saturation conductance tunnel
    if {$worst > $limit} {
        error [format "%s: the junction fit misses a bulk current by %.1f%%, past the %.0f%% limit" \
            $label [expr {100.0 * $worst}] [expr {100.0 * $limit}]]
    }
    return [dict create saturation $saturation conductance $conductance tunnel $tunnel field $field worst $worst]
}

proc ::pulsemargin::junction::basis {voltage ut field} {
    return [list [expr {1.0 - exp(-$voltage / $ut)}] $voltage [expr {$voltage * exp(-$field / $voltage)}]]
}

# Weighted least squares on the chosen terms, or nothing where one is negative
proc ::pulsemargin::junction::solve {points ut field terms} {
    set size [llength $terms]
    set matrix [lrepeat $size [lrepeat $size 0.0]]
    set vector [lrepeat $size 0.0]
    foreach point $points {
        lassign $point voltage current
        set row [lmap term $terms {expr {[lindex [basis $voltage $ut $field] $term] / $current}}]
        for {set i 0} {$i < $size} {incr i} {
            lset vector $i [expr {[lindex $vector $i] + [lindex $row $i]}]
            for {set j 0} {$j < $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + [lindex $row $i] * [lindex $row $j]}]
            }
        }
    }
    if {[catch {math::linearalgebra::solveGauss $matrix $vector} solution]} {
        return {}
    }
    set values {0.0 0.0 0.0}
    foreach term $terms value $solution {
        if {$value < 0.0} {
            return {}
        }
        lset values $term $value
    }
    return $values
}

proc ::pulsemargin::junction::worst_error {points ut field values} {
    set worst 0.0
    foreach point $points {
        lassign $point voltage current
        set model [current $values $ut $field $voltage]
        set worst [expr {max($worst, abs($model / $current - 1.0))}]
    }
    return $worst
}

proc ::pulsemargin::junction::current {values ut field voltage} {
    if {$voltage <= 0.0} {
        return 0.0
    }
    lassign $values saturation conductance tunnel
    return [expr {$saturation * (1.0 - exp(-$voltage / $ut)) + $conductance * $voltage
                  + $tunnel * $voltage * exp(-$field / $voltage)}]
}

# Fitted junctions of a process at the given temperatures
# The fits are kept for this process only, and a temperature not fitted yet
# is measured. A fit is never kept on disk, so that a changed fit cannot
# read an old one, and the ngspice cache keeps a rerun cheap.
proc ::pulsemargin::junction::table {process temps} {
    variable tables
    set table [expr {[dict exists $tables $process] ? [dict get $tables $process] : [dict create]}]
    set missing {}
    foreach temp $temps {
        if {![dict exists $table [lindex $pulsemargin::extract::default_devices 0] $temp]} {
            lappend missing $temp
        }
    }
    if {[llength $missing]} {
        set data [measure $process $missing]
        dict for {device by_temp} $data {
            dict for {temp points} $by_temp {
                set ut [pulsemargin::device::thermal_voltage $temp]
                dict set table $device $temp [fit $points $ut "$device $process [format %g $temp]C"]
            }
        }
        dict set tables $process $table
    }
    return $table
}

# Junctions of every device kind at one temperature, as {ut saturation
# conductance tunnel field} per card key
proc ::pulsemargin::junction::at {process temp keys} {
    set table [table $process [list $temp]]
    set ut [pulsemargin::device::thermal_voltage $temp]
    set result [dict create]
    foreach key [lsort -unique $keys] {
        if {![dict exists $table $key $temp]} {
            error "$key $process: no junction fitted at [format %g $temp]C"
        }
        set fitted [dict get $table $key $temp]
        dict set result $key [list $ut [dict get $fitted saturation] [dict get $fitted conductance] \
            [dict get $fitted tunnel] [dict get $fitted field]]
    }
    return $result
}
