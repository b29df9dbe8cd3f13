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
        "Each entry is the worst relative current error over the fitted range, as the extraction records it." ""]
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
                if {[dict exists $errors $form]} {
                    set value [dict get $errors $form]
                    lappend cells [expr {$value > 10 ? ">1000%" : [format "%.1f%%" [expr {100 * $value}]]}]
                } else {
                    lappend cells "not recorded"
                }
            }
            lappend lines [row $cells]
        }
    }
    return $lines
}

# Worst held-out error per arc edge and corner
proc ::pulsemargin::report::heldout_section {records verdict} {
    set lines [list "## Held-out accuracy" "" \
        "Each row is the worst of three points off the corner's grid, against a direct transient. A ratio above 1 misses 5% or 2 ps, whichever is larger." ""]
    lappend lines [row {Corner {Arc edge} {Worst figure} {Error} {Ratio} Verdict}]
    lappend lines [row {--- --- --- --- --- ---}]
    set worst [pulsemargin::heldout::worst $records {corner label}]
    foreach group [lsort [dict keys $worst]] {
        set record [dict get $worst $group]
        if {abs([dict get $record delay_ratio]) >= abs([dict get $record transition_ratio])} {
            set kind delay
            set measured [dict get $record delay]
            set predicted [dict get $record predicted_delay]
        } else {
            set kind transition
            set measured [dict get $record transition]
            set predicted [dict get $record predicted_transition]
        }
        lappend lines [row [list [dict get $record corner] [dict get $record label] $kind \
            [format "%+.1f%%" [expr {100.0 * ($predicted - $measured) / abs($measured)}]] \
            [format %.2f [dict get $record worst]] \
            [expr {[dict get $record worst] > 1.0 ? "miss" : "pass"}]]]
    }
    return $lines
}

# Transients used and what direct characterisation would take
proc ::pulsemargin::report::count_section {plan written cell_results} {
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
        lassign [dict get $cell_results [list $flavour $cell $corner]] slews loads
        set edges [llength [lindex [pulsemargin::arcs::edges $flavour $cell] 1]]
        incr direct [expr {$edges * [llength $slews] * [llength $loads]}]
    }
    return [list "## Transients" "" \
        [row {{Training transients} {Transients that direct characterisation of the written tables needs}}] \
        [row {--- ---}] [row [list $training $direct]] ""]
}

# Write build/report/PLAN.md
proc ::pulsemargin::report::write {plan form name corrections records verdict cell_results written} {
    set lines [list "# Results of the [dict get $plan name] plan" "" \
        "This file is written by bin/pulse-margin ($name, model $form). The tables below come from that run." ""]
    lappend lines {*}[cards_section] ""
    lappend lines {*}[errors_section] ""
    lappend lines {*}[heldout_section $records $verdict] ""
    lappend lines {*}[count_section $plan $written $cell_results]
    lappend lines "## Written Liberty" "" "[llength $written] files were written under build/lib." ""
    set path [pulsemargin::build_dir report [dict get $plan name].md]
    pulsemargin::write_file $path [join $lines \n]
    pulsemargin::say "report: $path"
    return $path
}
