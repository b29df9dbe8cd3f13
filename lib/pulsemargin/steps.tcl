# Step control against a converged reference

namespace eval ::pulsemargin::steps {
    variable tenth_pct 0.5
    variable tenth_ps 0.2
    variable charge_pct 1.0
    variable converged_pct 0.05
    variable converged_ps 0.02
    variable first_fraction 200.0
    variable halving_limit 6
}

# Points of the step-control list
# Each is {flavour cell edge-index corner x load-index}. The cycle puts
# every training supply, temperature, load and input transition in the
# list at least once; the lightest load with the fastest and the slowest
# ramp follow for every arc edge at the coldest, lowest training corner.
proc ::pulsemargin::steps::points {plan} {
    set edges {}
    foreach flavour [dict get $plan flavours] {
        foreach cell [pulsemargin::run::plan_cells $plan $flavour] {
            set count [llength [lindex [pulsemargin::arcs::edges $flavour $cell] 1]]
            for {set index 0} {$index < $count} {incr index} {
                lappend edges [list $flavour $cell $index]
            }
        }
    }
    set supplies [dict get $plan training supplies]
    set temps [dict get $plan training temperatures]
    set xs $pulsemargin::fit::x_values
    set loads $pulsemargin::fit::load_indices

    # Cycle over the grid
    set count [expr {max(2 * [llength $supplies] * [llength $temps], [llength $xs], [llength $loads])}]
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        set vdd [lindex $supplies [expr {$i % [llength $supplies]}]]
        set temp [lindex $temps [expr {($i / [llength $supplies]) % [llength $temps]}]]
        lappend result [list {*}[lindex $edges [expr {$i % [llength $edges]}]] \
            [pulsemargin::arcs::corner_name tt $temp $vdd] \
            [lindex $xs [expr {(3 * $i) % [llength $xs]}]] \
            [lindex $loads [expr {$i % [llength $loads]}]]]
    }

    # Lightest load, fastest and slowest ramp
    set cold [pulsemargin::arcs::corner_name tt [lindex [lsort -real $temps] 0] [lindex [lsort -real $supplies] 0]]
    foreach edge $edges {
        foreach x [list [lindex $xs 0] [lindex $xs end]] {
            set entry [list {*}$edge $cold $x [lindex $loads 0]]
            if {$entry ni $result} {
                lappend result $entry
            }
        }
    }
    return $result
}

# Edge, corner and {slew load} of a list entry
proc ::pulsemargin::steps::job {entry} {
    lassign $entry flavour cell index name x load_index
    set edge [lindex [lindex [pulsemargin::arcs::edges $flavour $cell] 1] $index]
    set corner [pulsemargin::arcs::corner $name]
    set loads [dict get [pulsemargin::kit::grid $flavour $cell] index_2]
    set load [expr {[lindex $loads $load_index] * 1e-12}]
    set tau [pulsemargin::fit::window_tau $edge $corner $load]
    return [list $edge $corner [list [expr {$x * $tau}] $load]]
}

# Readable name of a list entry
proc ::pulsemargin::steps::describe {entry} {
    lassign $entry flavour cell index name x load_index
    set edge [lindex [lindex [pulsemargin::arcs::edges $flavour $cell] 1] $index]
    set load [lindex [dict get [pulsemargin::kit::grid $flavour $cell] index_2] $load_index]
    return [format "%s %s, input %g tau, load %.4g fF" [pulsemargin::arcs::label $edge] $name $x [expr {$load * 1e3}]]
}

# Delay, transition and input charge of one run
proc ::pulsemargin::steps::figures {result edge corner point} {
    if {[dict get $result status] ne "ok"} {
        error "[dict get $result name]: ngspice failed in [dict get $result dir][pulsemargin::ngspice::problem $result]"
    }
    set thresholds [pulsemargin::predict::thresholds [pulsemargin::kit::header [dict get $edge flavour]]]
    set sample [pulsemargin::fit::sample [dict get $result measures] 0 $point $thresholds [dict get $corner vdd]]
    if {$sample eq ""} {
        error "[dict get $result name]: no output crossing in [dict get $result dir]"
    }
    set rows [pulsemargin::fit::transient_rows [dict get $result log]]
    if {[llength $rows] != 1} {
        error "[dict get $result name]: [llength $rows] transients in the log, expected 1"
    }
    return [list {*}[lrange $sample 2 4] [lindex $rows 0]]
}

# Runs of one deck per job, at a fixed step or by the product's rule
proc ::pulsemargin::steps::run {jobs steps} {
    set batch {}
    foreach job $jobs step $steps {
        lassign $job edge corner point
        set thresholds [pulsemargin::predict::thresholds [pulsemargin::kit::header [dict get $edge flavour]]]
        lappend batch [dict create name "steps [pulsemargin::arcs::label $edge] [dict get $corner name] step $step" \
            deck [pulsemargin::fit::deck $edge $corner $thresholds [list $point] 1 $step]]
    }
    set result {}
    foreach job $jobs run [pulsemargin::ngspice::run_decks $batch] {
        lassign $job edge corner point
        lappend result [figures $run $edge $corner $point]
    }
    return $result
}

# Largest change of two figure lists, in units of the convergence limit
proc ::pulsemargin::steps::change {before after} {
    variable converged_pct
    variable converged_ps
    check_figures $before
    check_figures $after
    set worst 0.0
    foreach index {0 1 2} {
        set old [lindex $before $index]
        set new [lindex $after $index]
        set floor [expr {$index < 2 ? $converged_ps * 1e-12 : 0.0}]
        set bound [expr {max($converged_pct / 100.0 * abs($new), $floor)}]
        if {$bound <= 0} {
            error "figure $index is zero, so no relative change is defined"
        }
        set worst [expr {max($worst, abs($new - $old) / $bound)}]
    }
    return $worst
}

# A figure list is delay, transition, charge and time points
proc ::pulsemargin::steps::check_figures {figures} {
    if {[llength $figures] != 4} {
        error "figures \"$figures\" are not delay, transition, charge and time points"
    }
    foreach value $figures {
        if {![pulsemargin::is_number $value]} {
            error "figures \"$figures\" hold a value that is not a number"
        }
    }
}

# Converged references of many jobs
# The first step is a 200th of the output transition that the product's
# rule measured. Each round halves the step of every job whose last
# halving moved a figure by more than 0.05% or 0.02 ps.
proc ::pulsemargin::steps::references {jobs guesses} {
    variable first_fraction
    variable halving_limit
    set steps {}
    foreach figures $guesses {
        check_figures $figures
        lappend steps [expr {[lindex $figures 1] / $first_fraction}]
    }
    set previous [run $jobs $steps]
    set open [lsearch -all [lrepeat [llength $jobs] 1] 1]
    set result [lrepeat [llength $jobs] {}]
    for {set round 1} {$round <= $halving_limit && [llength $open]} {incr round} {
        set round_jobs {}
        set round_steps {}
        foreach index $open {
            lset steps $index [expr {[lindex $steps $index] / 2.0}]
            lappend round_jobs [lindex $jobs $index]
            lappend round_steps [lindex $steps $index]
        }
        set still {}
        foreach index $open figures [run $round_jobs $round_steps] {
            set moved [change [lindex $previous $index] $figures]
            lset previous $index $figures
            if {$moved <= 1.0} {
                lset result $index [list {*}$figures [lindex $steps $index] $moved]
            } else {
                lappend still $index
            }
        }
        set open $still
    }
    if {[llength $open]} {
        set names {}
        foreach index $open {
            lassign [lindex $jobs $index] edge corner point
            lappend names "[pulsemargin::arcs::label $edge] [dict get $corner name] slew [lindex $point 0]"
        }
        error "no converged reference after $halving_limit halvings: [join $names {; }]"
    }
    return $result
}

# Errors of a run against its reference, in tenths of the gate's bound
# Delay and transition are held to 0.5% or 0.2 ps, whichever is larger,
# and input charge to 1%. Returns {delay transition charge}.
proc ::pulsemargin::steps::ratios {figures reference} {
    variable tenth_pct
    variable tenth_ps
    variable charge_pct
    check_figures $figures
    if {[llength $reference] < 3} {
        error "reference \"$reference\" holds no delay, transition and charge"
    }
    set result {}
    foreach index {0 1 2} {
        set value [lindex $figures $index]
        set exact [lindex $reference $index]
        if {![pulsemargin::is_number $exact]} {
            error "reference \"$reference\" holds a value that is not a number"
        }
        if {$index < 2} {
            set bound [expr {max($tenth_pct / 100.0 * abs($exact), $tenth_ps * 1e-12)}]
        } else {
            set bound [expr {$charge_pct / 100.0 * abs($exact)}]
            if {$bound <= 0} {
                error "reference charge is zero"
            }
        }
        lappend result [expr {($value - $exact) / $bound}]
    }
    return $result
}

# Index of the worst point of each figure, the first of equals
proc ::pulsemargin::steps::worst_at {ratio_lists} {
    if {![llength $ratio_lists]} {
        error "no points to compare"
    }
    set worst {0.0 0.0 0.0}
    set at {0 0 0}
    set point 0
    foreach ratios $ratio_lists {
        if {[llength $ratios] != 3} {
            error "ratios \"$ratios\" are not delay, transition and charge"
        }
        foreach index {0 1 2} {
            if {abs([lindex $ratios $index]) > abs([lindex $worst $index])} {
                lset worst $index [lindex $ratios $index]
                lset at $index $point
            }
        }
        incr point
    }
    return $at
}

# Worst ratio of each figure over many points, sign kept
proc ::pulsemargin::steps::worst {ratio_lists} {
    set result {}
    foreach index {0 1 2} point [worst_at $ratio_lists] {
        lappend result [lindex $ratio_lists $point $index]
    }
    return $result
}

# Product runs and references of list entries
# Returns one record per entry and fails when any figure misses its tenth.
proc ::pulsemargin::steps::compare {entries} {
    set jobs [lmap entry $entries {job $entry}]
    set product [run $jobs [lrepeat [llength $jobs] {}]]
    set references [references $jobs $product]
    set records {}
    set misses {}
    foreach entry $entries figures $product reference $references {
        set ratios [ratios $figures $reference]
        lappend records [dict create entry $entry product $figures reference $reference ratios $ratios]
        if {[max_abs $ratios] > 1.0} {
            lappend misses "$entry: [lmap r $ratios {format %.2f $r}]"
        }
    }
    return [dict create records $records misses $misses]
}

proc ::pulsemargin::steps::max_abs {values} {
    set result 0.0
    foreach value $values {
        set result [expr {max($result, abs($value))}]
    }
    return $result
}
