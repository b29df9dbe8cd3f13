# Run report

namespace eval ::pulsemargin::report {}

proc ::pulsemargin::report::row {cells} {
    return "| [join $cells { | }] |"
}

# Card table at 25 C
proc ::pulsemargin::report::cards_section {} {
    set lines [list "## Extracted cards at tt, 25 C" "" \
        "The default card (ekv2) holds a main channel with theta and an edge channel, and sigma_dibl applies to both." ""]
    lappend lines [row {Device {Main n} {Main V_T (V)} {Main beta (A/V^2)} theta {Edge n} {Edge V_T (V)} {Edge beta (A/V^2)} sigma_dibl}]
    lappend lines [row {--- --- --- --- --- --- --- --- ---}]
    set cards [pulsemargin::read_dict [pulsemargin::build_dir models tt cards.dict]]
    dict for {device temps} $cards {
        set card [dict get $temps 25 ekv2]
        lassign [dict get $card channels] main edge
        set cells [list $device]
        foreach channel [list $main $edge] {
            lappend cells [format %.3f [dict get $channel n]] [format %.3f [dict get $channel vt]] \
                [format %.3e [dict get $channel beta]]
            if {$channel eq $main} {
                lappend cells [format %.3f [expr {[dict exists $main theta] ? [dict get $main theta] : 0}]]
            }
        }
        lappend cells [format %.4f [dict get $card sigma_dibl]]
        lappend lines [row $cells]
    }
    return $lines
}

# Fit error of every form per device and temperature
proc ::pulsemargin::report::errors_section {} {
    set lines [list "## Fit error of each form at tt" "" \
        "Each entry gives the worst and the rms relative current error over the on region (V_G of at least 0.5 V and of at least V_D / 2), as the extraction records it." ""]
    set cards [pulsemargin::read_dict [pulsemargin::build_dir models tt cards.dict]]
    set first [lindex [dict values $cards] 0]
    set temps [lsort -real [dict keys $first]]
    set heading {Device Form}
    foreach temp $temps {
        lappend heading "$temp C"
    }
    lappend lines [row $heading]
    lappend lines [row [lrepeat [llength $heading] ---]]
    dict for {device by_temp} $cards {
        foreach form {wi ekv ekv2} {
            set cells [list $device $form]
            foreach temp $temps {
                set errors [dict get $by_temp $temp errors]
                if {![dict exists $errors worst_$form] || ![dict exists $errors rms_$form]} {
                    error "report: $device ${temp}C has no $form error figures"
                }
                lappend cells "[percent [dict get $errors worst_$form]] / [percent [dict get $errors rms_$form]]"
            }
            lappend lines [row $cells]
        }
    }
    return $lines
}

proc ::pulsemargin::report::percent {value} {
    if {$value > 10} {
        return "over 1000%"
    }
    return [format "%.1f%%" [expr {100.0 * $value}]]
}

# Worst held-out error per arc edge and corner
proc ::pulsemargin::report::heldout_section {plan records verdict} {
    set training {}
    foreach corner [pulsemargin::run::training_corners $plan] {
        lappend training [dict get $corner name]
    }
    set lines [list "## Held-out accuracy" "" \
        "Each row is the worst of the points of the corner's grid (every cell centre and the four corners), against a direct transient. A ratio above 1 misses 5% or 2 ps, whichever is larger. A training corner checks the written tables there, and its rows are not held-out figures." ""]
    lappend lines [row {Corner {Arc edge} {Worst figure} {Error} {Ratio} Verdict}]
    lappend lines [row {--- --- --- --- --- ---}]
    set worst [pulsemargin::heldout::worst $records {corner label}]
    foreach group [lsort [dict keys $worst]] {
        set record [dict get $worst $group]
        lassign [pulsemargin::heldout::worst_figure $record] kind measured predicted
        set corner_text [dict get $record corner]
        if {[lsearch -exact $training [dict get $record corner]] >= 0} {
            append corner_text " (training corner)"
        }
        lappend lines [row [list $corner_text [dict get $record label] $kind \
            [format "%+.1f%%" [expr {100.0 * ($predicted - $measured) / abs($measured)}]] \
            [format %.2f [dict get $record worst]] \
            [expr {[dict get $record worst] > 1.0 ? "miss" : "pass"}]]]
    }
    return $lines
}

# Transients used and what direct characterisation would take
proc ::pulsemargin::report::count_section {plan written grids} {
    set training 0
    foreach edge [pulsemargin::run::all_edges $plan] {
        incr training [expr {[llength $pulsemargin::fit::x_values] * [llength $pulsemargin::fit::load_indices]
                             * [llength [pulsemargin::run::training_corners $plan]]}]
    }
    set direct 0
    foreach path $written {
        set corner [file tail [file dirname $path]]
        set flavour [file tail [file dirname [file dirname $path]]]
        set full [file rootname [file tail $path]]
        regsub {^sky130_fd_sc_[a-z]+__} $full {} cell
        lassign [dict get $grids [list $flavour $cell $corner]] slews loads
        set edges [llength [lindex [pulsemargin::arcs::edges $flavour $cell] 1]]
        incr direct [expr {$edges * [llength $slews] * [llength $loads]}]
    }
    return [list "## Transients" "" \
        "Direct characterisation would need one transient per entry of every delay table written, as counted here." "" \
        [row {{Training transients} {Transients for the written tables by direct characterisation}}] \
        [row {--- ---}] [row [list $training $direct]]]
}

# Kit median error from the sign-off reports
proc ::pulsemargin::report::kit_section {} {
    package require json
    set lines [list "## Against the kit's tables" "" \
        "The median error of delays and slews against the kit's tables comes from the sign-off reports of the same build." ""]
    lappend lines [row {Flavour Corner {Median error}}] [row {--- --- ---}]
    set found 0
    foreach flavour {hd hdll} {
        set path [pulsemargin::build_dir signoff $flavour report.json]
        if {![file exists $path]} {
            lappend lines [row [list $flavour all "not run: $path is missing"]]
            continue
        }
        set report [json::json2dict [pulsemargin::read_file $path]]
        dict for {figure value} [dict get $report figures] {
            if {[regexp {^kit_median_error_(.+)_(plain|extracted)_pct$} $figure -> corner kind]} {
                lappend lines [row [list $flavour $corner [format "%.1f%% (%s netlist)" $value $kind]]]
                incr found
            }
        }
    }
    if {!$found} {
        lappend lines "" "No sign-off report gave a kit median figure."
    }
    return $lines
}

# Run data for the report
proc ::pulsemargin::report::save {plan form name records written grids} {
    set path [pulsemargin::build_dir report run.dict]
    pulsemargin::write_dict $path [dict create plan $plan form $form name $name \
        records $records written $written grids $grids]
    return $path
}

# Write build/report/PLAN.md from the saved run
proc ::pulsemargin::report::write {} {
    set data [pulsemargin::read_dict [pulsemargin::build_dir report run.dict]]
    set plan [dict get $data plan]
    set pending [pulsemargin::heldout::read_pending [file join [pulsemargin::root] signoff pending]]
    set verdict [pulsemargin::heldout::verdict [dict get $data records] $pending]
    set lines [list "# Results of the [dict get $plan name] plan" "" \
        "This file is written by bin/pulse-margin ([dict get $data name], model [dict get $data form]). The tables below come from that run." ""]
    lappend lines {*}[cards_section] ""
    lappend lines {*}[errors_section] ""
    lappend lines {*}[heldout_section $plan [dict get $data records] $verdict] ""
    lappend lines {*}[kit_section] ""
    lappend lines {*}[count_section $plan [dict get $data written] [dict get $data grids]] ""
    lappend lines "## Written Liberty" "" "[llength [dict get $data written]] files were written under build/lib." ""
    set path [pulsemargin::build_dir report [dict get $plan name].md]
    pulsemargin::write_file $path [join $lines \n]
    pulsemargin::say "report: $path"
    return $path
}
