# Run report

namespace eval ::pulsemargin::report {
    # Card keys in the card table
    variable card_shown {channels n vt beta theta sigma_dibl}

    # Card keys that name the card or follow from its temperature
    variable card_names {device polarity w l temp form ut}

    # Raised-source keys, which the next table shows
    variable card_raised {gamma kappa body_potential raised_correction}

    # Other card terms that the card table leaves out, as keys and their text
    variable card_terms {
        {lambda} {channel-length modulation (lambda)}
        {dibl2} {the quadratic DIBL that both channels share (dibl2)}
        {drain_factor} {the drain factor of the reverse current (drain_factor)}
        {junction conductance gidl gidl_field} {the drain leakage (junction, conductance, gidl and gidl_field)}
        {correction} {the gate correction spline (correction)}
        {drain_correction} {the drain correction spline (drain_correction)}
    }
}

proc ::pulsemargin::report::row {cells} {
    return "| [join $cells { | }] |"
}

# Temperature of the card tables
# 25 C where the plan extracted it, else the extracted temperature nearest to it.
proc ::pulsemargin::report::shown_temperature {cards} {
    set temps {}
    dict for {device by_temp} $cards {
        lappend temps {*}[dict keys $by_temp]
    }
    if {![llength $temps]} {
        error "report: the cards file holds no device"
    }
    set shown [lindex $temps 0]
    foreach temp [lsort -real -unique $temps] {
        if {abs($temp - 25) < abs($shown - 25) || (abs($temp - 25) == abs($shown - 25) && $temp < $shown)} {
            set shown $temp
        }
    }
    return $shown
}

# Card table at one temperature
proc ::pulsemargin::report::cards_section {} {
    variable card_shown
    variable card_names
    variable card_raised
    variable card_terms
    set cards [pulsemargin::read_checked_dict [pulsemargin::plan_dir models tt cards.dict]]
    set shown [shown_temperature $cards]

    # Read every row before the heading, which names the keys left out
    set rows {}
    set keys_found {}
    dict for {device temps} $cards {
        if {![dict exists $temps $shown ekv2]} {
            error "report: $device has no ekv2 card at $shown C"
        }
        set card [dict get $temps $shown ekv2]
        set where "the ekv2 card of $device at $shown C"
        if {![dict exists $card channels] || [llength [dict get $card channels]] != 2} {
            error "report: $where does not hold a main and an edge channel"
        }
        lassign [dict get $card channels] main edge

        # The main channel reads the card's sigma_dibl unless it has its own, as
        # the device model does. The edge channel must have its own, because a
        # card without it would show the main figure under the edge heading.
        set main_dibl [expr {[dict exists $main sigma_dibl] ? [card_field $main sigma_dibl "$where, main channel"]
                             : [card_field $card sigma_dibl $where]}]
        set edge_dibl [card_field $edge sigma_dibl "$where, edge channel"]

        set cells [list $device]
        foreach channel [list $main $edge] name {main edge} dibl [list $main_dibl $edge_dibl] {
            set label "$where, $name channel"
            lappend cells [format %.3f [card_field $channel n $label]] [format %.3f [card_field $channel vt $label]] \
                [format %.3e [card_field $channel beta $label]] [format %.3f [card_field $channel theta $label]] \
                [format %.4f $dibl]
            lappend keys_found {*}[dict keys $channel]
        }
        lappend rows [row $cells]
        lappend keys_found {*}[dict keys $card]
    }

    # Name the card's terms that this table does not show
    set keys_found [lsort -unique $keys_found]
    set phrases {}
    set known [concat $card_shown $card_names $card_raised]
    foreach {keys phrase} $card_terms {
        foreach key $keys {
            if {$key in $keys_found} {
                lappend phrases $phrase
                break
            }
        }
        lappend known {*}$keys
    }
    set unknown {}
    foreach key $keys_found {
        if {$key ni $known} {
            lappend unknown $key
        }
    }
    if {[llength $unknown]} {
        lappend phrases "the keys [join_words $unknown], which this report does not describe"
    }
    set sentence "The default card (ekv2) holds a main channel and an edge channel, and each has its own n, V_T, beta, theta and linear DIBL (sigma_dibl)."
    set raised {}
    foreach key $card_raised {
        if {$key in $keys_found} {
            lappend raised $key
        }
    }
    set raised_names {gamma gamma kappa kappa body_potential phi raised_correction {the four raised-source splines}}
    set raised [join_words [lmap key $raised {dict get $raised_names $key}]]
    if {$raised ne "" && [llength $phrases]} {
        append sentence " Besides the raised-source terms ($raised), which the next table shows, the table leaves out [join_words $phrases]."
    } elseif {$raised ne ""} {
        append sentence " The table leaves out the raised-source terms ($raised), which the next table shows."
    } elseif {[llength $phrases]} {
        append sentence " The table leaves out [join_words $phrases]."
    } else {
        append sentence " The table shows every term of these cards."
    }

    set lines [list "## Extracted cards at tt, $shown C" "" $sentence ""]
    lappend lines [row {Device {Main n} {Main V_T (V)} {Main beta (A/V^2)} {Main theta (1/V)} {Main sigma_dibl}
        {Edge n} {Edge V_T (V)} {Edge beta (A/V^2)} {Edge theta (1/V)} {Edge sigma_dibl}}]
    lappend lines [row [lrepeat 11 ---]]
    return [concat $lines $rows]
}

# Numeric field of a card or channel, or an error naming it
proc ::pulsemargin::report::card_field {values key where} {
    if {![dict exists $values $key]} {
        error "report: $where has no $key"
    }
    set value [dict get $values $key]
    if {![pulsemargin::is_number $value]} {
        error "report: $where has $key \"$value\", which is not a number"
    }
    return $value
}

# Words joined as "a, b and c"
proc ::pulsemargin::report::join_words {words} {
    if {[llength $words] < 2} {
        return [join $words]
    }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

# Temperatures outside the models' range
proc ::pulsemargin::report::temperature_section {plan} {
    set lines [list "## Temperature range" "" \
        "pulse-margin models cells from -40 C to 125 C. Any temperature outside that range extrapolates the models, and no gate of this project has measured their error there."]
    set outside {}
    foreach {what temp} [pulsemargin::run::plan_temperatures $plan] {
        if {$temp < -40 || $temp > 125} {
            lappend outside "$what ($temp C)"
        }
    }
    if {[llength $outside]} {
        lappend lines "" "This plan extrapolates at [join_words $outside]."
    } else {
        lappend lines "" "Every temperature of this plan lies inside that range."
    }
    return $lines
}

# Raised-source terms of the ekv2 cards
proc ::pulsemargin::report::raised_section {} {
    set cards [pulsemargin::read_checked_dict [pulsemargin::plan_dir models tt cards.dict]]
    set shown [shown_temperature $cards]
    set lines [list "## Raised-source terms at tt, $shown C" "" \
        "A raised source lifts each channel's threshold by gamma (sqrt(phi + V_S) - sqrt(phi)) and scales its n by 1 - kappa V_S. The last column is the largest coefficient of the four raised-source splines." ""]
    lappend lines [row {Device {Main gamma (V^0.5)} {Main kappa (1/V)} {Edge gamma (V^0.5)} {Edge kappa (1/V)} {phi (V)} {Largest spline coefficient}}]
    lappend lines [row {--- --- --- --- --- --- ---}]
    dict for {device temps} $cards {
        if {![dict exists $temps $shown ekv2]} {
            error "report: $device has no ekv2 card at $shown C"
        }
        set card [dict get $temps $shown ekv2]
        set cells [list $device]
        foreach channel [dict get $card channels] {
            lappend cells [format %.3f [dict get $channel gamma]] [format %.3f [dict get $channel kappa]]
        }
        lappend cells [format %.3f [dict get $card body_potential]]
        if {[dict exists $card raised_correction]} {
            set largest 0.0
            foreach value [concat {*}[lrange [dict get $card raised_correction] 1 end]] {
                set largest [expr {max($largest, abs($value))}]
            }
            lappend cells [format %.3f $largest]
        } else {
            lappend cells "none"
        }
        lappend lines [row $cells]
    }
    return $lines
}

# Fit error of every form per device and temperature
proc ::pulsemargin::report::errors_section {} {
    set sources [join [lmap source $pulsemargin::extract::raised_sources {format %g $source}] ", "]
    set lines [list "## Fit error of each form at tt" "" \
        "Each entry gives the worst and the rms relative current error over the on region (V_G of at least 0.5 V and of at least V_D / 2), as the extraction records it. The rows marked raised source hold the same figures for the ekv2 card on the rows with the source at $sources V, with V_G and V_D taken from the source." ""]
    set cards [pulsemargin::read_checked_dict [pulsemargin::plan_dir models tt cards.dict]]
    set first [lindex [dict values $cards] 0]
    set temps [lsort -real [dict keys $first]]
    set heading {Device Form}
    foreach temp $temps {
        lappend heading "$temp C"
    }
    lappend lines [row $heading]
    lappend lines [row [lrepeat [llength $heading] ---]]
    dict for {device by_temp} $cards {
        foreach {form prefix label} {wi "" wi ekv "" ekv ekv2 "" ekv2 ekv2 raised_ "ekv2, raised source"} {
            set cells [list $device $label]
            foreach temp $temps {
                set errors [dict get $by_temp $temp errors]
                if {![dict exists $errors ${prefix}worst_$form] || ![dict exists $errors ${prefix}rms_$form]} {
                    error "report: $device ${temp}C has no $label error figures"
                }
                lappend cells "[percent [dict get $errors ${prefix}worst_$form]] / [percent [dict get $errors ${prefix}rms_$form]]"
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
proc ::pulsemargin::report::heldout_section {plan records} {
    set training [training_keys $plan]
    set lines [list "## Held-out accuracy" "" \
        "Each row is the worst of the gate's points at the corner against a direct transient: the centre of every cell of the unrefined grid, every entry and midpoint along its edges, the plan's probes and, for a written table, points between its written entries. Where the table is written, its value read bilinearly is judged as well as the model (a written figure). A ratio above 1 misses 5% or 2 ps, whichever is larger. A training corner checks the written tables there, and its rows are not held-out figures. At every predicted corner the opposing network of each arc is scaled so that the model switches where an ngspice DC sweep of that arc at that corner does, at the output's 20%, 50% and 80% levels, so a written corner costs DC sweeps but no transient." ""]
    lappend lines [row {Corner {Arc edge} {Worst figure} {Error} {Ratio} Verdict}]
    lappend lines [row {--- --- --- --- --- ---}]
    set worst [pulsemargin::heldout::worst $records {corner label}]
    foreach group [lsort [dict keys $worst]] {
        set record [dict get $worst $group]
        lassign [pulsemargin::heldout::worst_figure $record] kind measured predicted
        set corner_text [dict get $record corner]
        if {[corner_key [dict get $record corner]] in $training} {
            append corner_text " (training corner)"
        }
        lappend lines [row [list $corner_text [dict get $record label] $kind \
            [format "%+.1f%%" [expr {100.0 * ($predicted - $measured) / abs($measured)}]] \
            [ratio_text [dict get $record worst]] \
            [expr {[dict get $record worst] > 1.0 ? "miss" : "pass"}]]]
    }
    return $lines
}

# Worst held-out ratio of each model form
# A held-out corner is above threshold when its V_DD is above the V_T of
# every device, as the paper's gm/ID extraction (the ekv card) gives it at
# the corner's temperature. Another form's records are shown only when they
# come from a run of the same commit and plan.
proc ::pulsemargin::report::forms_section {plan form name records} {
    set training [training_keys $plan]
    set lines [list "## Model forms" ""]
    set forms [list $form]
    set form_records [dict create $form [pulsemargin::heldout::model_only $records]]
    set left {}
    foreach path [lsort [glob -nocomplain -directory [pulsemargin::plan_dir report] form.*.dict]] {
        set data [pulsemargin::read_dict $path]
        foreach key {name form records} {
            if {![dict exists $data $key]} {
                error "report: $path has no $key"
            }
        }
        if {[dict get $data form] eq $form} {
            continue
        }
        if {[dict get $data name] ne $name} {
            lappend left "[dict get $data form] ([dict get $data name])"
            continue
        }
        lappend forms [dict get $data form]
        dict set form_records [dict get $data form] [pulsemargin::heldout::model_only [dict get $data records]]
    }
    set text "Each entry is the worst ratio of the model to the gate's bound over the gate's own held-out points of both flavours at the corner, without the points between written entries and the written values, which only the default form has. A corner is above threshold when V_DD is above the V_T of every device, as the paper's gm/ID extraction gives it at that temperature."
    if {[llength $forms] == 1} {
        append text " No other model form was run with this commit and plan (`bin/pulse-margin forms --model wi`)."
    }
    if {[llength $left]} {
        append text " Left out as older runs: [join_words $left]."
    }
    lappend lines $text ""

    set cards [pulsemargin::read_checked_dict [pulsemargin::plan_dir models tt cards.dict]]
    set worst [dict create]
    set above [dict create]
    foreach item $forms {
        dict set worst $item [pulsemargin::heldout::worst [dict get $form_records $item] corner]
        dict set above $item 0.0
    }
    lappend lines [row [concat Corner {{Largest V_T (V)}} {{Above threshold}} $forms]]
    lappend lines [row [lrepeat [expr {[llength $forms] + 3}] ---]]
    set above_corners {}
    foreach corner_name [lsort [dict keys [dict get $worst $form]]] {
        if {[corner_key $corner_name] in $training} {
            continue
        }
        set corner [pulsemargin::arcs::corner $corner_name]
        set largest [largest_threshold $cards [dict get $corner temp]]
        set is_above [expr {[dict get $corner vdd] > $largest}]
        set cells [list $corner_name [format %.3f $largest] [expr {$is_above ? "yes" : "no"}]]
        foreach item $forms {
            if {![dict exists $worst $item $corner_name]} {
                error "report: model $item has no records at $corner_name"
            }
            set value [dict get $worst $item $corner_name worst]
            lappend cells [ratio_text $value]
            if {$is_above} {
                dict set above $item [expr {max([dict get $above $item], $value)}]
            }
        }
        if {$is_above} {
            lappend above_corners $corner_name
        }
        lappend lines [row $cells]
    }
    if {[llength $above_corners]} {
        lappend lines [row [concat {{Every corner above threshold}} {{}} {{}} \
            [lmap item $forms {ratio_text [dict get $above $item]}]]]
        lappend lines [row [concat {{Points that miss there}} {{}} {{}} \
            [lmap item $forms {above_misses $above_corners [dict get $form_records $item]}]]]
    }
    return $lines
}

# Points at the given corners that miss, and all of them, as text
proc ::pulsemargin::report::above_misses {corners records} {
    set points 0
    set misses 0
    foreach record $records {
        if {[dict get $record corner] ni $corners} {
            continue
        }
        incr points
        if {[pulsemargin::heldout::record_worst $record] > 1.0} {
            incr misses
        }
    }
    return "$misses of $points"
}

# Largest V_T of the paper's extraction over every device at one temperature
proc ::pulsemargin::report::largest_threshold {cards temp} {
    set largest {}
    dict for {device temps} $cards {
        set where "the ekv card of $device at $temp C"
        if {![dict exists $temps $temp ekv channels]} {
            error "report: $where is missing"
        }
        set value [card_field [lindex [dict get $temps $temp ekv channels] 0] vt $where]
        if {$largest eq "" || $value > $largest} {
            set largest $value
        }
    }
    if {$largest eq ""} {
        error "report: no cards"
    }
    return $largest
}

# Process, supply and temperature of a plan's training corners
proc ::pulsemargin::report::training_keys {plan} {
    return [lmap corner [pulsemargin::run::training_corners $plan] {corner_key [dict get $corner name]}]
}

# Compare corners by value, so that tt_125C_1v8 and tt_125C_1v80 are one corner
proc ::pulsemargin::report::corner_key {name} {
    set corner [pulsemargin::arcs::corner $name]
    return [list [dict get $corner process] [dict get $corner vdd] [dict get $corner temp]]
}

# Gate points that miss, per flavour and corner
proc ::pulsemargin::report::points_section {plan records} {
    set training [training_keys $plan]
    set lines [list "## Gate points" "" \
        "Each row counts the gate's points in one flavour at one corner and those above 5% or 2 ps. A slow miss has one of the two largest input transitions that the gate tried on its cell. A training corner is marked, because the correction was fitted on transients there and its points are not held-out figures. The second table adds up the held-out corners alone." ""]
    lappend lines [row {Flavour Corner Points Misses Share {Slow misses} {Other misses}}]
    lappend lines [row {--- --- --- --- --- --- ---}]
    set counts [pulsemargin::heldout::point_counts $records]
    set heldout [dict create]
    foreach key [lsort [dict keys $counts]] {
        lassign $key flavour corner
        lassign [dict get $counts $key] points misses slow
        set corner_text $corner
        if {![dict exists $heldout $flavour]} {
            dict set heldout $flavour {0 0 0}
        }
        if {[corner_key $corner] in $training} {
            append corner_text " (training corner)"
        } else {
            lassign [dict get $heldout $flavour] corner_count point_total miss_total
            dict set heldout $flavour [list [incr corner_count] [incr point_total $points] [incr miss_total $misses]]
        }
        lappend lines [row [list $flavour $corner_text $points $misses \
            [format "%.1f%%" [expr {100.0 * $misses / $points}]] $slow [expr {$misses - $slow}]]]
    }

    # Held-out corners apart
    lappend lines "" [row {Flavour {Held-out corners} Points Misses Share}] [row {--- --- --- --- ---}]
    dict for {flavour totals} $heldout {
        lassign $totals corner_count points misses
        set share [expr {$points ? [format "%.1f%%" [expr {100.0 * $misses / $points}]] : "no points"}]
        lappend lines [row [list $flavour $corner_count $points $misses $share]]
    }
    return $lines
}

# Leakage of every state per cell against DC runs, the worst state shown
proc ::pulsemargin::report::leakage_section {leakage} {
    set lines [list "## Leakage" "" \
        "Each row compares the model's leakage with an ngspice operating point at gmin 1e-15 in every input state of every cell at every written corner, whether or not the cell passed the gate, and shows the state with the largest error. In a stack the model adds the junction current that an ngspice DC run measured into the bulk at every diffusion above it. The bound is [format %g [expr {100.0 * $pulsemargin::leakage::limit}]]%." ""]
    if {![dict size $leakage]} {
        lappend lines "The plan writes no corner, so no leakage was compared."
        return $lines
    }
    lappend lines [row {Flavour Cell Corner State {Model (W)} {ngspice (W)} Error Verdict}]
    lappend lines [row {--- --- --- --- --- --- --- ---}]
    foreach key [lsort [dict keys $leakage]] {
        lassign $key flavour name corner
        set figures [dict get $leakage $key]
        lappend lines [row [list $flavour $name $corner [dict get $figures state] \
            [leakage_text [dict get $figures model]] [leakage_text [dict get $figures measured]] \
            [expr {[dict exists $figures reason] ? "no model value" : [format "%+.1f%%" [expr {100.0 * [dict get $figures error]}]]}] \
            [dict get $figures verdict]]]
    }
    return $lines
}

proc ::pulsemargin::report::leakage_text {value} {
    if {$value eq "none"} {
        return none
    }
    return [format %.4g $value]
}

# Transients used and what direct characterisation would take
proc ::pulsemargin::report::count_section {plan written grids} {
    set training [pulsemargin::run::training_count $plan]
    set direct 0
    foreach path $written {
        set corner [file tail [file dirname $path]]
        set flavour [file tail [file dirname [file dirname $path]]]
        set full [file rootname [file tail $path]]
        regsub {^sky130_fd_sc_[a-z]+__} $full {} cell
        set grid [dict get $grids [list $flavour $cell $corner]]
        set slews [dict get $grid slews]
        set loads [dict get $grid loads]
        set edges [llength [lindex [pulsemargin::arcs::edges $flavour $cell] 1]]
        incr direct [expr {$edges * [llength $slews] * [llength $loads]}]
    }
    return [list "## Transients" "" \
        "Direct characterisation would need one transient per entry of every delay table written, as counted here." "" \
        [row {{Training transients} {Transients for the written tables by direct characterisation}}] \
        [row {--- ---}] [row [list $training $direct]]]
}

# Stage times of this run and of make check
proc ::pulsemargin::report::times_section {form} {
    set path [pulsemargin::plan_dir report stages.$form.dict]
    set lines [list "## Run time" ""]
    if {![file exists $path]} {
        return [concat $lines [list "No stage times were recorded: $path is missing."]]
    }
    set data [pulsemargin::read_dict $path]
    lappend lines "The run used [dict get $data cores] cores. Stages of bin/pulse-margin come first, then the make targets that followed it." ""
    lappend lines [row {Stage Work Seconds}] [row {--- --- ---}]
    set previous 0
    foreach stage [dict get $data stages] {
        lassign $stage name elapsed work
        lappend lines [row [list "run: $name" $work [expr {$elapsed - $previous}]]]
        set previous $elapsed
    }
    set total 0
    foreach target {test run forms refit signoff} {
        set file [pulsemargin::build_dir times $target.seconds]
        if {[file exists $file]} {
            set seconds [string trim [pulsemargin::read_file $file]]
            incr total $seconds
            lappend lines [row [list "make $target" {} $seconds]]
        } else {
            lappend lines [row [list "make $target" {} "not run"]]
        }
    }
    lappend lines [row [list "make test, run, forms, refit and signoff" {} $total]]
    return $lines
}

# Step control against converged references
proc ::pulsemargin::report::steps_section {} {
    set path [pulsemargin::plan_dir report steps.dict]
    set lines [list "## Step control" ""]
    if {![file exists $path]} {
        return [concat $lines [list "The step-control list was not run in this build (bin/pulse-margin steps writes $path)."]]
    }
    set data [pulsemargin::read_dict $path]
    set records [dict get $data records]
    set options [lindex [regexp -inline -line {^\.option .*$} \
        [pulsemargin::read_file [file join [pulsemargin::root] decks transient.sp]]] 0]
    if {$options eq ""} {
        error "decks/transient.sp has no .option line"
    }
    lappend lines "Each transient's largest step is a [format %g $pulsemargin::fit::ramp_steps]th of the input ramp, at most [format %g $pulsemargin::fit::ramp_limit] window time scales and at least a [format %g $pulsemargin::fit::tau_steps]th of one, each run stops once the ramp has ended and the output is within [format %g [expr {$pulsemargin::fit::settle_fraction * 100}]]% of V_DD of its final rail, and the deck sets \"$options\". [llength $records] points of the training grid were run with that rule and with a fixed step halved until a halving moved no figure by more than $pulsemargin::steps::converged_pct% or $pulsemargin::steps::converged_ps ps ([dict get $data name], [format %.0f [dict get $data seconds]] s). Ratios are in units of a tenth of the gate's bound: $pulsemargin::steps::tenth_pct% or $pulsemargin::steps::tenth_ps ps for delay and transition, $pulsemargin::steps::charge_pct% for input charge." ""
    lappend lines [row {Figure {Worst ratio} Point {Time points, rule} {Time points, reference}}]
    lappend lines [row {--- --- --- --- ---}]
    set ratio_lists [lmap record $records {dict get $record ratios}]
    foreach index {0 1 2} name {delay transition {input charge}} point [pulsemargin::steps::worst_at $ratio_lists] {
        set where [lindex $records $point]
        lappend lines [row [list $name [format %+.2f [lindex $ratio_lists $point $index]] \
            [pulsemargin::steps::describe [dict get $where entry]] \
            [lindex [dict get $where product] 3] [lindex [dict get $where reference] 3]]]
    }
    set product 0
    set reference 0
    foreach record $records {
        incr product [lindex [dict get $record product] 3]
        incr reference [lindex [dict get $record reference] 3]
    }
    lappend lines [row [list "all points" {} {} $product $reference]]
    return $lines
}

# Index sizes of every refined table
proc ::pulsemargin::report::grids_section {grids written} {
    set lines [list "## Table grids" "" \
        "index_1 holds the kit's input transitions, the points added above them to cover the slowest output transition, and the points inserted by refinement. index_2 holds the kit's loads and the inserted points. The last column is the worst interpolation error at a midpoint or cell centre, in units of its budget: 1% or 0.4 ps, or less where the model's own error leaves less room. A cell above 1 is left out of the library." ""]
    lappend lines [row {Flavour Cell Corner {index_1 (kit + added + inserted)} {index_2 (kit + inserted)} {Worst interpolation} Written}]
    lappend lines [row {--- --- --- --- --- --- ---}]
    foreach key [lsort [dict keys $grids]] {
        lassign $key flavour cell corner
        set grid [dict get $grids $key]
        set slew_count [llength [dict get $grid slews]]
        set load_count [llength [dict get $grid loads]]
        set kit_slews [dict get $grid kit_slews]
        set added [expr {[dict get $grid extended] - $kit_slews}]
        set written_flag no
        foreach path $written {
            if {[string match "*/$flavour/$corner/*__$cell.lib" $path]} {
                set written_flag yes
            }
        }
        lappend lines [row [list $flavour $cell $corner \
            "$slew_count ($kit_slews + $added + [expr {$slew_count - $kit_slews - $added}])" \
            "$load_count ([dict get $grid kit_loads] + [expr {$load_count - [dict get $grid kit_loads]}])" \
            [ratio_text [dict get $grid worst]] $written_flag]]
    }
    return $lines
}

# Ratio to a budget of 1, on the same side of 1 as its value
# Two decimals are printed where they are enough, and more near 1, so that
# 1.004 reads 1.004 and not 1.00, and 0.999 reads 0.999.
proc ::pulsemargin::report::ratio_text {value} {
    if {$value eq "Inf"} {
        return "no prediction"
    }
    if {![pulsemargin::is_number $value]} {
        error "report: ratio \"$value\" is not a number"
    }
    set side [expr {$value > 1.0 ? 1 : $value < 1.0 ? -1 : 0}]
    for {set digits 2} {$digits < 17} {incr digits} {
        set text [format %.${digits}f $value]
        if {($text > 1.0 ? 1 : $text < 1.0 ? -1 : 0) == $side} {
            break
        }
    }
    return $text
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
proc ::pulsemargin::report::save {plan form name records written grids leakage} {
    set path [pulsemargin::plan_dir report run.dict]
    pulsemargin::write_dict $path [dict create plan $plan form $form name $name \
        records $records written $written grids $grids leakage $leakage]
    return $path
}

# Write the plan report from the saved run
proc ::pulsemargin::report::write {} {
    set data [pulsemargin::read_dict [pulsemargin::plan_dir report run.dict]]
    set plan [dict get $data plan]
    set lines [list "# Results of the [dict get $plan name] plan" "" \
        "This file is written by bin/pulse-margin ([dict get $data name], model [dict get $data form]). The tables below come from that run." ""]
    lappend lines {*}[temperature_section $plan] ""
    lappend lines {*}[cards_section] ""
    lappend lines {*}[raised_section] ""
    lappend lines {*}[errors_section] ""
    lappend lines {*}[heldout_section $plan [dict get $data records]] ""
    lappend lines {*}[points_section $plan [dict get $data records]] ""
    lappend lines {*}[forms_section $plan [dict get $data form] [dict get $data name] [dict get $data records]] ""
    lappend lines {*}[leakage_section [dict get $data leakage]] ""
    lappend lines {*}[kit_section] ""
    lappend lines {*}[grids_section [dict get $data grids] [dict get $data written]] ""
    lappend lines {*}[count_section $plan [dict get $data written] [dict get $data grids]] ""
    lappend lines "## Written Liberty" "" "[llength [dict get $data written]] files were written under build/plans/[dict get $plan name]/lib." ""
    lappend lines {*}[steps_section] ""
    lappend lines {*}[times_section [dict get $data form]] ""
    set path [pulsemargin::plan_dir report [dict get $plan name].md]
    pulsemargin::write_file $path [join $lines \n]
    pulsemargin::say "report: $path"
    return $path
}
