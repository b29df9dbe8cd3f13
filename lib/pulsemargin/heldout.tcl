# Held-out accuracy gate

namespace eval ::pulsemargin::heldout {
    variable bound_pct 5.0
    variable bound_ps 2.0
}

# Normalised error against the bound
# A value above 1 misses 5% or 2 ps, whichever is larger.
proc ::pulsemargin::heldout::ratio {predicted measured} {
    variable bound_pct
    variable bound_ps
    if {![pulsemargin::is_number $measured]} {
        error "error ratio of $predicted against $measured"
    }
    if {$predicted eq "Inf"} {
        return Inf
    }
    if {![pulsemargin::is_number $predicted]} {
        error "error ratio of $predicted against $measured"
    }
    set allowed [expr {max($bound_pct / 100.0 * abs($measured), $bound_ps * 1e-12)}]
    return [expr {($predicted - $measured) / $allowed}]
}

# Points off the grid and along its edges
# The centre of every cell of the grid, half way in both axes, where the
# model is furthest from its training points, then every entry and every
# midpoint along the grid's four edges, where it is furthest from the
# middle of the grid.
proc ::pulsemargin::heldout::points {slews loads} {
    set result {}
    foreach s0 [lrange $slews 0 end-1] s1 [lrange $slews 1 end] {
        foreach c0 [lrange $loads 0 end-1] c1 [lrange $loads 1 end] {
            lappend result [list [expr {0.5 * ($s0 + $s1)}] [expr {0.5 * ($c0 + $c1)}]]
        }
    }
    foreach load [list [lindex $loads 0] [lindex $loads end]] {
        foreach slew [line_points $slews] {
            lappend result [list $slew $load]
        }
    }
    foreach slew [list [lindex $slews 0] [lindex $slews end]] {
        foreach load [lrange [line_points $loads] 1 end-1] {
            lappend result [list $slew $load]
        }
    }
    return $result
}

# Entries of an axis with the midpoint of every interval between them
proc ::pulsemargin::heldout::line_points {values} {
    set result [list [lindex $values 0]]
    foreach low [lrange $values 0 end-1] high [lrange $values 1 end] {
        lappend result [expr {0.5 * ($low + $high)}] $high
    }
    return $result
}

# Value of a written table as a timing tool reads it
# Bilinear between entries, and linear along the outer interval beyond
# the last entry of an axis.
proc ::pulsemargin::heldout::table_value {table slew load} {
    set slews [dict get $table index_1]
    set loads [dict get $table index_2]
    set values [dict get $table values]
    if {[llength $values] != [llength $slews]} {
        error "table of [llength $slews] input transitions has [llength $values] rows"
    }
    lassign [interval $slews $slew] i u
    lassign [interval $loads $load] j v
    set low_row [lindex $values $i]
    set high_row [lindex $values $i+1]
    foreach row [list $low_row $high_row] {
        if {[llength $row] != [llength $loads]} {
            error "table row of [llength $row] values against [llength $loads] loads"
        }
    }
    set low [expr {(1.0 - $v) * [lindex $low_row $j] + $v * [lindex $low_row $j+1]}]
    set high [expr {(1.0 - $v) * [lindex $high_row $j] + $v * [lindex $high_row $j+1]}]
    return [expr {(1.0 - $u) * $low + $u * $high}]
}

# Interval of an increasing axis that holds a value, and its fraction
proc ::pulsemargin::heldout::interval {values value} {
    if {[llength $values] < 2} {
        error "an index needs two entries: $values"
    }
    set index 0
    while {$index < [llength $values] - 2 && $value > [lindex $values $index+1]} {
        incr index
    }
    set low [lindex $values $index]
    set high [lindex $values $index+1]
    if {!($high > $low)} {
        error "index is not increasing: $values"
    }
    return [list $index [expr {($value - $low) / ($high - $low)}]]
}

# Compare predictions with direct transients
# Jobs are {edge corner points predictions}, where predictions holds
# {delay transition} per point. Returns one record per point.
proc ::pulsemargin::heldout::compare {jobs} {
    set measure_jobs {}
    foreach job $jobs {
        lassign $job edge corner points
        lappend measure_jobs [list $edge $corner $points]
    }
    set samples [pulsemargin::fit::measure $measure_jobs]

    set records {}
    foreach job $jobs corner_samples $samples {
        lassign $job edge corner points predictions
        foreach sample $corner_samples prediction $predictions {
            lassign $sample slew load delay transition

            # A point the model could not predict misses without bound
            if {[llength $prediction] != 2} {
                set prediction [list Inf Inf]
            }
            lassign $prediction predicted_delay predicted_transition
            lappend records [dict create \
                flavour [dict get $edge flavour] cell [dict get $edge cell] \
                name [dict get $edge name] label [pulsemargin::arcs::label $edge] \
                arc [dict get $edge arc] edge [dict get $edge edge] corner [dict get $corner name] slew $slew load $load \
                delay $delay predicted_delay $predicted_delay \
                delay_ratio [ratio $predicted_delay $delay] \
                transition $transition predicted_transition $predicted_transition \
                transition_ratio [ratio $predicted_transition $transition]]
        }
    }
    return $records
}

# Written values at the gate's points
# Tables holds the written tables of each {flavour cell corner} by
# {arc edge}, each a dict of cell_EDGE and EDGE_transition. A record of a
# cell written at its corner gains the written delay and transition, read
# as a timing tool reads them, and their ratios to the bound.
proc ::pulsemargin::heldout::add_written {records tables} {
    set result {}
    foreach record $records {
        set key [list [dict get $record flavour] [dict get $record cell] [dict get $record corner]]
        if {[dict exists $tables $key]} {
            set edge [dict get $record edge]
            set arc_key [list [dict get $record arc] $edge]
            if {![dict exists $tables $key $arc_key]} {
                error "no written tables of [dict get $record label] at [dict get $record corner]"
            }
            set figures [dict get $tables $key $arc_key]
            foreach figure {delay transition} name [list cell_$edge ${edge}_transition] {
                set value [table_value [dict get $figures $name] [dict get $record slew] [dict get $record load]]
                dict set record written_$figure $value
                dict set record written_${figure}_ratio [ratio $value [dict get $record $figure]]
            }
        }
        lappend result $record
    }
    return $result
}

# Records of the gate's own points, with the model's figures alone
# Leaves out the points between written entries and the written values,
# which a form that writes no tables does not have.
proc ::pulsemargin::heldout::model_only {records} {
    set result {}
    foreach record $records {
        if {[dict exists $record between]} {
            continue
        }
        lappend result [dict remove $record written_delay written_transition \
            written_delay_ratio written_transition_ratio]
    }
    return $result
}

# Ratios of a record
# The model's delay and transition, and the written table's where the
# cell's tables are written at that corner.
proc ::pulsemargin::heldout::ratios {record} {
    set result [dict create delay [dict get $record delay_ratio] transition [dict get $record transition_ratio]]
    if {[dict exists $record written_delay_ratio]} {
        dict set result "written delay" [dict get $record written_delay_ratio]
        dict set result "written transition" [dict get $record written_transition_ratio]
    }
    return $result
}

# Largest absolute ratio of a record
proc ::pulsemargin::heldout::record_worst {record} {
    set value 0.0
    foreach ratio [dict values [ratios $record]] {
        set value [expr {max($value, abs($ratio))}]
    }
    return $value
}

# Worst record of each group
# Groups by the given keys and keeps the record with the largest absolute
# ratio of delay or transition, of the model or the written table.
proc ::pulsemargin::heldout::worst {records keys} {
    set result [dict create]
    foreach record $records {
        set group {}
        foreach key $keys {
            lappend group [dict get $record $key]
        }
        set value [record_worst $record]
        dict set record worst $value
        if {![dict exists $result $group] || $value > [dict get $result $group worst]} {
            dict set result $group $record
        }
    }
    return $result
}

# Points and misses per flavour and corner
# A miss is slow when its input transition is one of the two largest that
# the gate tried on that cell at that corner. Returns {points misses slow}
# keyed by {flavour corner}.
proc ::pulsemargin::heldout::point_counts {records} {
    set slews [dict create]
    foreach record $records {
        dict lappend slews [list [dict get $record name] [dict get $record corner]] [dict get $record slew]
    }
    set counts [dict create]
    foreach record $records {
        set key [list [dict get $record flavour] [dict get $record corner]]
        if {![dict exists $counts $key]} {
            dict set counts $key {0 0 0}
        }
        lassign [dict get $counts $key] points misses slow
        incr points
        if {!([record_worst $record] <= 1.0)} {
            incr misses
            set distinct [lsort -real -unique [dict get $slews [list [dict get $record name] [dict get $record corner]]]]
            if {[dict get $record slew] >= [lindex $distinct end-1]} {
                incr slow
            }
        }
        dict set counts $key [list $points $misses $slow]
    }
    return $counts
}

# Worst figure of a record: kind, measured and predicted
# Kind is delay or transition, of the model or of the written table.
proc ::pulsemargin::heldout::worst_figure {record} {
    set chosen delay
    set largest -1.0
    dict for {kind ratio} [ratios $record] {
        if {abs($ratio) > $largest} {
            set chosen $kind
            set largest [expr {abs($ratio)}]
        }
    }
    set figure [lindex $chosen end]
    if {[string match "written *" $chosen]} {
        return [list $chosen [dict get $record $figure] [dict get $record written_$figure]]
    }
    return [list $chosen [dict get $record $figure] [dict get $record predicted_$figure]]
}

# Text of a record's worst figure
proc ::pulsemargin::heldout::describe {record} {
    lassign [worst_figure $record] kind measured predicted
    if {$predicted eq "Inf"} {
        return [format "%s %s: the model gives no prediction at slew %.4g ps load %.4g fF" \
            [dict get $record label] $kind [expr {[dict get $record slew] * 1e12}] \
            [expr {[dict get $record load] * 1e15}]]
    }
    set percent [expr {100.0 * ($predicted - $measured) / abs($measured)}]
    return [format "%s %s %.4g ps against ngspice %.4g ps (%+.1f%%, %.2f of the bound) at slew %.4g ps load %.4g fF" \
        [dict get $record label] $kind [expr {$predicted * 1e12}] [expr {$measured * 1e12}] \
        $percent [dict get $record worst] [expr {[dict get $record slew] * 1e12}] \
        [expr {[dict get $record load] * 1e15}]]
}

# Rows of signoff/pending
proc ::pulsemargin::heldout::read_pending {path} {
    set rows [dict create]
    set number 0
    foreach line [split [pulsemargin::read_file $path] \n] {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $text -> key reason]} {
            error "$path line $number: a row needs a key and a reason: $text"
        }
        dict set rows $key $reason
    }
    return $rows
}

# Pending key of a cell left out at a corner
proc ::pulsemargin::heldout::pending_key {flavour name corner} {
    return "$flavour:liberty:$name/$corner/present"
}

# Pending key of a corner left out whole
proc ::pulsemargin::heldout::corner_key {flavour corner} {
    return "$flavour:liberty:$corner/present"
}

# Cells that miss the gate, with their worst record
proc ::pulsemargin::heldout::missed_cells {records} {
    set result [dict create]
    dict for {group record} [worst $records {flavour name corner}] {
        if {[dict get $record worst] > 1.0} {
            dict set result $group $record
        }
    }
    return $result
}

# Verdict of the gate
# A cell misses when a gate point misses the bound or when its refined
# tables still miss the interpolation budget. Every cell that misses must
# be listed, by itself or by its whole corner, every listed cell or corner
# must still miss, and every row of this kind must name a flavour, cell
# and corner that this run evaluated. A row with glob characters lists
# every cell or corner that it matches, so it must match a miss and no
# cell that passes. Interpolation holds {ratio label slew load figure}
# per {flavour name corner}. SCOPE, where given, holds every {flavour name
# corner} of the plan, and a row about no cell or corner in it is left
# unjudged, because another plan's run judges it.
proc ::pulsemargin::heldout::verdict {records pending {interpolation {}} {leakage {}} {scope -}} {
    set cells [worst $records {flavour name corner}]
    set problems {}
    set misses {}
    set corner_cells [dict create]

    # Rows of this kind, exact and wildcard
    set exact {}
    set wildcards {}
    set unjudged {}
    foreach key [dict keys $pending] {
        if {[regexp {^[^:]+:liberty:.*/present$} $key]} {
            if {$scope ne "-" && ![in_scope $key $scope]} {
                lappend unjudged $key
                continue
            }
            if {[regexp {[*?\[]} $key]} {
                lappend wildcards $key
            } else {
                lappend exact $key
            }
        }
    }
    set wildcard_misses [dict create]
    set wildcard_passes [dict create]
    dict for {group record} $cells {
        lassign $group flavour name corner
        set key [pending_key $flavour $name $corner]
        set whole [corner_key $flavour $corner]
        set reasons {}
        if {[dict get $record worst] > 1.0} {
            lappend reasons [describe $record]
        }
        if {[dict exists $interpolation $group] && [lindex [dict get $interpolation $group] 0] > 1.0} {
            lappend reasons [describe_interpolation [dict get $interpolation $group]]
        }
        if {[dict exists $leakage $group] && [dict get $leakage $group verdict] ne "pass"} {
            lappend reasons [describe_leakage [dict get $leakage $group]]
        }
        set why [join $reasons "; "]
        set missed [expr {[llength $reasons] > 0}]
        dict lappend corner_cells [list $flavour $corner] $missed
        set matching {}
        foreach pattern $wildcards {
            if {[string match $pattern $key] || [string match $pattern $whole]} {
                lappend matching $pattern
                dict lappend [expr {$missed ? "wildcard_misses" : "wildcard_passes"}] $pattern $key
            }
        }
        if {$missed} {
            lappend misses $group
            if {![dict exists $pending $key] && ![dict exists $pending $whole] && ![llength $matching]} {
                lappend problems "miss not on signoff/pending: $key $why"
            }
        } elseif {[dict exists $pending $key]} {
            lappend problems "listed miss passes: $key worst [format %.2f [dict get $record worst]] of the bound"
        }
    }

    # A wildcard row must match a miss and no cell that passes
    foreach pattern $wildcards {
        if {![dict exists $wildcard_misses $pattern]} {
            lappend problems "listed row judges nothing that this run evaluated and missed: $pattern"
        }
        if {[dict exists $wildcard_passes $pattern]} {
            lappend problems "listed row covers a cell that passes: $pattern matches [lindex [dict get $wildcard_passes $pattern] 0]"
        }
    }

    # A corner listed whole must miss in every cell
    dict for {group flags} $corner_cells {
        lassign $group flavour corner
        set whole [corner_key $flavour $corner]
        if {[dict exists $pending $whole] && [lsearch -exact $flags 0] >= 0} {
            lappend problems "listed corner has a cell that passes: $whole"
        }
    }

    # Every exact row of this kind must judge something
    foreach key $exact {
        if {![regexp {^([^:]+):liberty:(?:([^/]+)/)?([^/]+)/present$} $key -> flavour name corner]} {
            lappend problems "listed row is not of the form FLAVOUR:liberty:CELL/CORNER/present: $key"
            continue
        }
        if {$name ne ""} {
            set judged [dict exists $cells [list $flavour $name $corner]]
        } else {
            set judged [dict exists $corner_cells [list $flavour $corner]]
        }
        if {!$judged} {
            lappend problems "listed row judges nothing that this run evaluated: $key"
        }
    }
    return [dict create misses $misses problems $problems cells $cells interpolation $interpolation \
        leakage $leakage unjudged $unjudged]
}

# Whether a row names a cell or corner of the scope
# A garbled row counts as in scope, so that the verdict names it.
proc ::pulsemargin::heldout::in_scope {key scope} {
    foreach item $scope {
        lassign $item flavour name corner
        if {[string match $key [pending_key $flavour $name $corner]]
            || [string match $key [corner_key $flavour $corner]]} {
            return 1
        }
    }
    if {![regexp {^([^:]+):liberty:(?:([^/]+)/)?([^/]+)/present$} $key]} {
        return 1
    }
    return 0
}

# Text of a leakage miss
proc ::pulsemargin::heldout::describe_leakage {figures} {
    if {[dict exists $figures reason]} {
        return "leakage at [dict get $figures state]: the model gives none ([dict get $figures reason])"
    }
    return [format "leakage at %s %.4g W against ngspice %.4g W (%+.1f%%), outside %g%%" \
        [dict get $figures state] [dict get $figures model] [dict get $figures measured] \
        [expr {100.0 * [dict get $figures error]}] [expr {100.0 * $pulsemargin::leakage::limit}]]
}

# Text of an interpolation miss {ratio label slew load figure share}
proc ::pulsemargin::heldout::describe_interpolation {worst} {
    if {[llength $worst] != 6} {
        error "interpolation miss {$worst} is not {ratio label slew load figure share}"
    }
    lassign $worst ratio label slew load figure share
    if {$ratio == Inf && $share > 0.0} {
        return [format "%s %s: the model gives no prediction near slew %.4g ps load %.4g fF" \
            $label $figure [expr {$slew * 1e12}] [expr {$load * 1e15}]]
    }
    if {!($share > 0.0)} {
        return [format "%s %s: the model's own error leaves interpolation no budget near slew %.4g ps load %.4g fF" \
            $label $figure [expr {$slew * 1e12}] [expr {$load * 1e15}]]
    }
    if {$share < 1.0} {
        set budget [format "budget, %.2f of 1%% or 0.4 ps where the model's own error leaves less room," $share]
    } else {
        set budget "1% or 0.4 ps budget"
    }
    return [format "%s %s: interpolation %.2f of its %s at slew %.4g ps load %.4g fF" \
        $label $figure $ratio $budget [expr {$slew * 1e12}] [expr {$load * 1e15}]]
}
