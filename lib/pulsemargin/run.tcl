# Command line and stage driver

namespace eval ::pulsemargin::run {
    variable forms {wi ekv ekv2}
    variable default_form ekv2
    variable stage_form $default_form
    variable extension_ratio 2.3
    variable refine_pct 1.0
    variable refine_ps 0.4
    variable insert_limit 32
    variable predictions [dict create]
    variable workers [dict create]
    variable worker_failures {}
    variable workers_started 0
    variable card_fits 0
    variable memo_counts {computed 0 reused 0}
}

# Load a corner plan
# PLAN is a name under plans/ or the path of a plan file. The plan is
# checked whole before any stage runs, so that a bad plan costs no ngspice run.
proc ::pulsemargin::run::load_plan {name} {
    if {[string match *.tcl $name]} {
        set path [file normalize $name]
    } else {
        set path [file join [pulsemargin::root] plans $name.tcl]
    }
    set shown [plan_label $path]
    if {![file isfile $path]} {
        error "unknown plan $name: no $shown"
    }
    namespace delete [namespace eval planspace {namespace current}]
    if {[catch {namespace eval planspace [list source $path]} plan options]} {
        set line ""
        regexp {\(file "[^"]*" line (\d+)\)} [dict get $options -errorinfo] -> line
        set where [expr {$line eq "" ? $shown : "$shown line $line"}]
        error "plan $where: $plan"
    }
    if {[catch {dict size $plan}]} {
        error "plan $shown: the file must end in a dict, and its last command gave \"[string range $plan 0 60]\""
    }
    if {[catch {check_plan $plan $path} message]} {
        error "plan $shown: $message"
    }
    dict set plan file $path
    return $plan
}

# Plan file as shown in messages
proc ::pulsemargin::run::plan_label {path} {
    set root [file normalize [pulsemargin::root]]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# Plan keys and their values
proc ::pulsemargin::run::check_plan {plan path} {
    set known {name flavours cells extraction training liberty heldout}
    foreach key [dict keys $plan] {
        if {$key ni $known && $key ni {pending probes}} {
            error "unknown key $key: expected [join $known {, }], pending or probes"
        }
    }
    foreach key $known {
        if {![dict exists $plan $key]} {
            error "no $key"
        }
    }

    # Name and flavours
    set name [dict get $plan name]
    if {$name ne [file rootname [file tail $path]]} {
        error "name \"$name\" must be the file's own name, [file rootname [file tail $path]], because it names the plan's build folder"
    }
    pulsemargin::use_plan $name
    set flavours [dict get $plan flavours]
    unique_list flavours $flavours
    foreach flavour $flavours {
        if {$flavour ni [pulsemargin::kit::flavours]} {
            error "flavours: unknown flavour \"$flavour\", expected [join [pulsemargin::kit::flavours] { or }]"
        }
    }

    # Cells of every flavour
    set cells [dict get $plan cells]
    if {[catch {dict size $cells}]} {
        error "cells: \"$cells\" is not a dict of flavours and cell lists"
    }
    foreach flavour [dict keys $cells] {
        if {$flavour ni $flavours} {
            error "cells: $flavour is not one of the plan's flavours"
        }
    }
    foreach flavour $flavours {
        if {![dict exists $cells $flavour]} {
            error "cells: no cells of $flavour"
        }
        unique_list "cells of $flavour" [dict get $cells $flavour]
        foreach cell [dict get $cells $flavour] {
            if {![regexp {^[a-z][a-z0-9]*_[0-9]+$} $cell]} {
                error "cells of $flavour: \"$cell\" is not a cell name such as inv_4"
            }
        }
    }

    # Extraction
    set extraction [dict get $plan extraction]
    if {[catch {dict size $extraction}]} {
        error "extraction: \"$extraction\" is not a dict"
    }
    foreach key [dict keys $extraction] {
        if {$key ni {corners temperatures}} {
            error "extraction: unknown key $key, expected corners or temperatures"
        }
    }
    if {![dict exists $extraction corners]} {
        error "extraction: no corners"
    }
    unique_list "extraction corners" [dict get $extraction corners]
    foreach process [dict get $extraction corners] {
        if {$process ni {tt ss ff sf fs}} {
            error "extraction corners: unknown process corner \"$process\", expected tt, ss, ff, sf or fs"
        }
    }
    if {[dict exists $extraction temperatures]} {
        foreach temp [dict get $extraction temperatures] {
            check_temperature "extraction temperatures" $temp
        }
    }

    # Training supplies and temperatures
    foreach key {supplies temperatures} {
        if {![dict exists $plan training $key]} {
            error "training: no $key"
        }
        unique_list "training $key" [dict get $plan training $key]
    }
    set seen {}
    foreach vdd [dict get $plan training supplies] {
        check_supply "training supplies" $vdd
        foreach other $seen {
            if {abs($other - $vdd) < 1e-9} {
                error "training supplies: $vdd is given twice"
            }
        }
        lappend seen $vdd
    }
    set seen {}
    foreach temp [dict get $plan training temperatures] {
        check_temperature "training temperatures" $temp
        if {[lsearch -exact -integer $seen $temp] >= 0} {
            error "training temperatures: $temp is given twice"
        }
        lappend seen $temp
    }

    # Held-out and written corners
    foreach key {heldout liberty} {
        if {![dict exists $plan $key corners]} {
            error "$key: no corners"
        }
        unique_list "$key corners" [dict get $plan $key corners] [expr {$key eq "heldout"}]
        foreach corner_name [dict get $plan $key corners] {
            check_corner "$key corners" $corner_name [dict get $extraction corners]
        }
    }

    # List of misses, a file of the project
    if {[dict exists $plan pending]} {
        set list_path [dict get $plan pending]
        if {[file pathtype $list_path] ne "relative" || ![file isfile [file join [pulsemargin::root] $list_path]]} {
            error "pending: \"$list_path\" is no file of the project"
        }
    }
    check_heldout $plan
    check_probes $plan
}

# Probes: {flavour cell corner input edge slew_ns load_ff}
proc ::pulsemargin::run::check_probes {plan} {
    if {![dict exists $plan probes]} {
        return
    }
    set seen {}
    foreach probe [dict get $plan probes] {
        set where "probes: {$probe}"
        if {[catch {llength $probe} count] || $count != 7} {
            error "$where: a probe is {flavour cell corner input edge slew_ns load_ff}"
        }
        lassign $probe flavour cell corner_name input edge slew load
        if {$flavour ni [dict get $plan flavours] || $cell ni [dict get $plan cells $flavour]} {
            error "$where: $flavour $cell is not a cell of the plan"
        }
        if {$corner_name ni [checked_corners $plan]} {
            error "$where: $corner_name is neither written nor held out by the plan"
        }
        if {$edge ni {rise fall}} {
            error "$where: the output edge must be rise or fall"
        }
        foreach value [list $slew $load] what {"input transition" load} {
            if {![pulsemargin::is_number $value] || !($value > 0 && $value < Inf)} {
                error "$where: $what \"$value\" is not a positive finite number"
            }
        }
        if {$probe in $seen} {
            error "$where: given twice"
        }
        lappend seen $probe
    }
}

# Every probe names an arc edge of its cell
proc ::pulsemargin::run::check_probe_edges {plan} {
    if {![dict exists $plan probes]} {
        return
    }
    foreach probe [dict get $plan probes] {
        lassign $probe flavour cell corner_name input edge
        set found 0
        foreach candidate [lindex [pulsemargin::arcs::edges $flavour $cell] 1] {
            if {[dict get $candidate input] eq $input && [dict get $candidate edge] eq $edge} {
                set found 1
            }
        }
        if {!$found} {
            error "probes: {$probe}: [pulsemargin::kit::cell_name $flavour $cell] has no arc from $input with an output $edge"
        }
    }
}

# A list that does not repeat itself, and is not empty unless allowed
proc ::pulsemargin::run::unique_list {what values {empty_allowed 0}} {
    if {[catch {llength $values}]} {
        error "$what: \"$values\" is not a list"
    }
    if {![llength $values] && !$empty_allowed} {
        error "$what: the list is empty"
    }
    set seen {}
    foreach value $values {
        if {$value in $seen} {
            error "$what: $value is given twice"
        }
        lappend seen $value
    }
}

# A supply that corner names carry and the sweeps cover
proc ::pulsemargin::run::check_supply {what vdd} {
    set top $pulsemargin::extract::vdd
    if {![pulsemargin::is_number $vdd]} {
        error "$what: \"$vdd\" is not a number"
    }
    if {$vdd <= 0 || $vdd > $top + 1e-9} {
        error "$what: $vdd V lies outside the devices' sweeps, which end at $top V"
    }
    if {abs($vdd * 100 - round($vdd * 100)) > 1e-6} {
        error "$what: $vdd V is not a whole number of 10 mV, which is the step that corner names carry"
    }
}

# A temperature that corner names carry
proc ::pulsemargin::run::check_temperature {what temp} {
    if {![regexp {^-?(0|[1-9][0-9]*)$} $temp]} {
        error "$what: \"$temp\" is not a whole number of degrees C, which is the step that corner names carry"
    }
    if {$temp < -273} {
        error "$what: $temp C is below absolute zero"
    }
}

# A corner name in its one written form
proc ::pulsemargin::run::check_corner {what name processes} {
    if {[catch {pulsemargin::arcs::corner $name} corner]} {
        error "$what: $corner"
    }
    set canonical [pulsemargin::arcs::corner_name [dict get $corner process] [dict get $corner temp] [dict get $corner vdd]]
    if {$canonical ne $name} {
        error "$what: $name must be written $canonical, so that one corner has one name and one folder"
    }
    if {[dict get $corner process] ni $processes} {
        error "$what: $name is at process [dict get $corner process], which the plan's extraction leaves out"
    }
    check_supply "$what: $name" [dict get $corner vdd]
}

# Say which corners lie outside the models' temperature range
proc ::pulsemargin::run::warn_extrapolation {plan} {
    foreach {what temp} [plan_temperatures $plan] {
        if {$temp < -40 || $temp > 125} {
            pulsemargin::warn "plan [dict get $plan name]: $what at $temp C lies outside -40 C to 125 C, so the models are extrapolated there"
        }
    }
}

# Every temperature that a plan names, as {what temp} pairs
proc ::pulsemargin::run::plan_temperatures {plan} {
    set pairs {}
    if {[dict exists $plan extraction temperatures]} {
        foreach temp [dict get $plan extraction temperatures] {
            lappend pairs "extraction temperature" $temp
        }
    }
    foreach temp [dict get $plan training temperatures] {
        lappend pairs "training temperature" $temp
    }
    foreach name [checked_corners $plan] {
        lappend pairs "corner $name" [dict get [pulsemargin::arcs::corner $name] temp]
    }
    return $pairs
}

# Refuse a held-out corner that the plan also trains on
proc ::pulsemargin::run::check_heldout {plan} {
    set training {}
    foreach corner [training_corners $plan] {
        lappend training [list [dict get $corner process] [dict get $corner vdd] [dict get $corner temp]]
    }
    foreach name [dict get $plan heldout corners] {
        set corner [pulsemargin::arcs::corner $name]
        set key [list [dict get $corner process] [dict get $corner vdd] [dict get $corner temp]]
        if {$key in $training} {
            error "plan [dict get $plan name] holds out $name, which is also one of its training corners"
        }
    }
}

# Cells of one flavour in a plan
proc ::pulsemargin::run::plan_cells {plan flavour} {
    return [dict get $plan cells $flavour]
}

# Training transients of a plan
proc ::pulsemargin::run::training_count {plan} {
    return [expr {[llength [all_edges $plan]] * [llength [training_corners $plan]]
                  * [llength $pulsemargin::fit::x_values] * [llength $pulsemargin::fit::load_indices]}]
}

# Training corners of a plan
proc ::pulsemargin::run::training_corners {plan} {
    set corners {}
    foreach vdd [dict get $plan training supplies] {
        foreach temp [dict get $plan training temperatures] {
            lappend corners [pulsemargin::arcs::corner \
                [pulsemargin::arcs::corner_name tt $temp $vdd]]
        }
    }
    return $corners
}

# Every arc edge of the plan
proc ::pulsemargin::run::all_edges {plan} {
    set result {}
    foreach flavour [dict get $plan flavours] {
        foreach cell [plan_cells $plan $flavour] {
            lappend result {*}[lindex [pulsemargin::arcs::edges $flavour $cell] 1]
        }
    }
    return $result
}

# Kit stage
proc ::pulsemargin::run::kit_stage {plan} {
    foreach flavour [dict get $plan flavours] {
        pulsemargin::kit::write_stage $flavour [plan_cells $plan $flavour]
    }
}

# Extraction temperatures of a plan
# Every corner that the plan trains, gates or writes gets cards extracted
# at its own temperature, because cards are never interpolated in temperature.
proc ::pulsemargin::run::extraction_temperatures {plan} {
    set temps {}
    if {[dict exists $plan extraction temperatures]} {
        lappend temps {*}[dict get $plan extraction temperatures]
    }
    foreach corner [training_corners $plan] {
        lappend temps [dict get $corner temp]
    }
    foreach name [checked_corners $plan] {
        lappend temps [dict get [pulsemargin::arcs::corner $name] temp]
    }
    set result {}
    foreach temp [lsort -real $temps] {
        if {![llength $result] || [lindex $result end] != $temp} {
            lappend result $temp
        }
    }
    return $result
}

# Extraction stage
proc ::pulsemargin::run::extract_stage {plan} {
    set pulsemargin::extract::fitter [list ::pulsemargin::run::fit_cards $plan]
    pulsemargin::extract::run [dict get $plan extraction corners] [extraction_temperatures $plan]
}

# Card fits shared among the Tcl workers
proc ::pulsemargin::run::fit_cards {plan corners temps devices} {
    variable default_form
    variable card_fits
    incr card_fits [expr {[llength $corners] * [llength $temps] * [llength $devices]}]
    pulsemargin::write_dict [pulsemargin::plan_dir predict cards.jobs.dict] \
        [dict create corners $corners temps $temps devices $devices]
    set entries [dict create]
    set jobs [expr {[llength $corners] * [llength $temps] * [llength $devices]}]
    foreach path [run_workers $plan $default_form cards $jobs] {
        if {![file exists $path]} {
            error "card fits: a worker wrote no $path"
        }
        dict for {corner fitted} [pulsemargin::read_dict $path] {
            dict for {item entry} $fitted {
                dict set entries $corner $item $entry
            }
        }
    }
    return $entries
}

# One worker's share of the card fits
proc ::pulsemargin::run::cards_job {form part count} {
    set jobs [pulsemargin::read_dict [pulsemargin::plan_dir predict cards.jobs.dict]]
    set temps [dict get $jobs temps]
    set result [dict create]
    foreach corner [dict get $jobs corners] {
        lassign [pulsemargin::extract::simulate [list $corner] $temps] sweeps grids raised
        set items [share [pulsemargin::extract::card_items [dict get $jobs devices] $temps] $part $count]
        dict set result $corner [pulsemargin::extract::fit_items $corner $items $sweeps $grids $raised]
    }
    pulsemargin::write_dict [pulsemargin::plan_dir predict $form.cards.$part.dict] $result
}

# Training transients of every arc edge
proc ::pulsemargin::run::measure_stage {plan} {
    set corners [training_corners $plan]
    set edges [all_edges $plan]
    set jobs {}
    foreach edge $edges {
        foreach corner $corners {
            lappend jobs [list $edge $corner [pulsemargin::fit::training_points $edge $corner]]
        }
    }
    pulsemargin::say "fit: [llength $edges] arc edges at [llength $corners] training corners"
    set samples [pulsemargin::fit::measure $jobs]

    set by_edge [dict create]
    set index 0
    foreach edge $edges {
        dict set by_edge [edge_key $edge] [lrange $samples $index [expr {$index + [llength $corners] - 1}]]
        incr index [llength $corners]
    }
    pulsemargin::write_dict [pulsemargin::plan_dir fit samples.dict] $by_edge
    return $by_edge
}

# DC transfer curves of every arc at the training and checked corners
proc ::pulsemargin::run::transfer_stage {plan} {
    set corners [training_corners $plan]
    set names [lmap corner $corners {dict get $corner name}]
    foreach name [checked_corners $plan] {
        if {$name ni $names} {
            lappend corners [pulsemargin::arcs::corner $name]
        }
    }
    set data [pulsemargin::transfer::measure [all_edges $plan] $corners]
    pulsemargin::write_dict [pulsemargin::plan_dir fit transfer.dict] $data
    set sweeps 0
    dict for {arc by_corner} $data {
        incr sweeps [dict size $by_corner]
    }
    return $sweeps
}

# Share of a list that one worker takes
proc ::pulsemargin::run::share {items part count} {
    set result {}
    set index 0
    foreach item $items {
        if {$index % $count == $part} {
            lappend result $item
        }
        incr index
    }
    return $result
}

# Gate points of every checked corner, from measured data only
proc ::pulsemargin::run::slew_stage {plan} {
    set samples [pulsemargin::read_dict [pulsemargin::plan_dir fit samples.dict]]
    set slews [dict create]
    foreach flavour [dict get $plan flavours] {
        foreach corner_name [checked_corners $plan] {
            dict set slews $flavour $corner_name \
                [slew_index $plan $samples $flavour [pulsemargin::arcs::corner $corner_name]]
        }
    }
    pulsemargin::write_dict [pulsemargin::plan_dir predict slews.dict] $slews
    return $slews
}

# Fit a share of the arc edges and predict at the gate's points
# Runs in a worker process, one per core, and writes the corrections and
# the gate's predictions of its own edges.
proc ::pulsemargin::run::gate_job {plan form part count} {
    set samples [pulsemargin::read_dict [pulsemargin::plan_dir fit samples.dict]]
    set transfer [pulsemargin::read_dict [pulsemargin::plan_dir fit transfer.dict]]
    set slews [pulsemargin::read_dict [pulsemargin::plan_dir predict slews.dict]]
    set corners [training_corners $plan]
    set corrections [dict create]
    set gate [dict create]
    foreach edge [share [all_edges $plan] $part $count] {
        set key [edge_key $edge]
        set flavour [dict get $edge flavour]
        set levels [dict get $transfer [list $flavour [dict get $edge cell] [dict get $edge arc]]]
        set inputs [list $form $edge [lmap corner $corners {dict get $corner name}] [dict get $samples $key] \
            [dict get $slews $flavour] [cards_text $plan] $levels [edge_probes $plan $edge]]
        set result [remembered gate [pulsemargin::arcs::label $edge] $inputs {
            gate_edge $plan $form $edge $corners [dict get $samples $key] [dict get $slews $flavour] $levels
        }]
        dict set corrections $key [dict get $result correction]
        set gate [dict merge $gate [dict get $result gate]]
    }
    pulsemargin::write_dict [pulsemargin::plan_dir predict $form.gate.$part.dict] \
        [dict create corrections $corrections gate $gate]
    variable memo_counts
    pulsemargin::write_dict [counts_path $form gate $part] $memo_counts
}

# Correction of one arc edge and its predictions at the gate's points
proc ::pulsemargin::run::gate_edge {plan form edge corners samples slews levels} {
    set key [edge_key $edge]
    if {[catch {pulsemargin::fit::fit_edge $edge $corners $samples $form $levels} correction]} {
        pulsemargin::say "fit: [pulsemargin::arcs::label $edge]: no correction, $correction"
        set correction [dict create failed $correction]
    }

    # Kit grid, extended, at every checked corner
    set loads [kit_loads [dict get $edge flavour] [dict get $edge cell]]
    set gate [dict create]
    foreach corner_name [checked_corners $plan] {
        set corner [pulsemargin::arcs::corner $corner_name]
        set points [concat [pulsemargin::heldout::points [dict get $slews $corner_name] $loads] \
            [probe_points $plan $edge $corner_name]]
        set values {}
        foreach point $points {
            lappend values [predicted $edge $correction $corner {*}$point]
        }
        dict set gate [list $key $corner_name] [list $points $values]
    }
    return [dict create correction $correction gate $gate]
}

# Kit's loads of a cell, in farads
proc ::pulsemargin::run::kit_loads {flavour cell} {
    return [lmap value [dict get [pulsemargin::kit::grid $flavour $cell] index_2] {expr {$value * 1e-12}}]
}

# Probes of a plan on one arc edge, at every corner
proc ::pulsemargin::run::edge_probes {plan edge} {
    if {![dict exists $plan probes]} {
        return {}
    }
    set result {}
    foreach probe [dict get $plan probes] {
        lassign $probe flavour cell corner_name input edge_name
        if {$flavour eq [dict get $edge flavour] && $cell eq [dict get $edge cell]
            && $input eq [dict get $edge input] && $edge_name eq [dict get $edge edge]} {
            lappend result $probe
        }
    }
    return $result
}

# Probe points of an arc edge at one corner, in seconds and farads
proc ::pulsemargin::run::probe_points {plan edge corner_name} {
    set result {}
    foreach probe [edge_probes $plan $edge] {
        lassign $probe flavour cell name input edge_name slew load
        if {$name eq $corner_name} {
            lappend result [list [expr {$slew * 1e-9}] [expr {$load * 1e-15}]]
        }
    }
    return $result
}

# Text of every card file that a plan's corners read
proc ::pulsemargin::run::cards_text {plan} {
    set text {}
    set processes {}
    foreach corner_name [concat [checked_corners $plan] [lmap corner [training_corners $plan] {dict get $corner name}]] {
        lappend processes [dict get [pulsemargin::arcs::corner $corner_name] process]
    }
    foreach process [lsort -unique $processes] {
        set path [pulsemargin::plan_dir models $process cards.dict]
        pulsemargin::read_checked_dict $path
        append text [pulsemargin::read_file $path]
    }
    return $text
}

# Result of a Tcl stage, kept under build/memo by its inputs
# The key holds the package's own source, so any change to the code runs
# the stage again. A fault whose patch leaves the code of a stage and its
# inputs alone reuses what the clean run fitted.
proc ::pulsemargin::run::remembered {kind label inputs script} {
    variable source_text
    if {![info exists source_text]} {
        set source_text {}
        foreach path [lsort [glob -directory $pulsemargin::library_dir *.tcl]] {
            append source_text [pulsemargin::read_file $path]
        }
    }
    set key [pulsemargin::ngspice::sha256_hex [join [list $kind $source_text {*}$inputs] \n]]
    set path [pulsemargin::build_dir memo $kind $key.dict]
    variable memo_counts
    if {[file exists $path]} {
        if {[pulsemargin::intact $path]} {
            pulsemargin::say "$kind: $label taken from an earlier run with the same code and inputs"
            dict incr memo_counts reused
            return [dict get [pulsemargin::read_dict $path] value]
        }
        pulsemargin::say "$kind: $label: $path does not match its checksum, so it is computed again"
    }
    set value [uplevel 1 $script]
    pulsemargin::write_dict $path [dict create value $value]
    pulsemargin::write_checksum $path
    dict incr memo_counts computed
    return $value
}

# Counts file of one worker's share
proc ::pulsemargin::run::counts_path {form stage part} {
    return [pulsemargin::plan_dir predict $form.$stage.$part.counts.dict]
}

# Work text of a stage from the ngspice counts before it
proc ::pulsemargin::run::ngspice_work {before} {
    lassign [pulsemargin::ngspice::counts] started cached
    lassign $before started_before cached_before
    return "[expr {$started - $started_before}] ngspice runs started,\
        [expr {$cached - $cached_before}] taken from the cache"
}

# Refined tables of a share of the cells that passed the gate
proc ::pulsemargin::run::tables_job {plan form part count} {
    set corrections [pulsemargin::read_dict [pulsemargin::plan_dir predict $form.corrections.dict]]
    set slews [pulsemargin::read_dict [pulsemargin::plan_dir predict slews.dict]]
    set write [pulsemargin::read_dict [pulsemargin::plan_dir predict write.dict]]
    set wanted [dict get $write items]
    set cell_results [dict create]
    foreach item [share $wanted $part $count] {
        lassign $item flavour cell corner_name
        set corner [pulsemargin::arcs::corner $corner_name]
        pulsemargin::say "predict: $flavour $cell $corner_name"
        set edge_keys [lmap edge [lindex [pulsemargin::arcs::edges $flavour $cell] 1] {edge_key $edge}]
        set errors [dict get $write errors $item]
        set inputs [list $item [dict get $slews $flavour $corner_name] [cards_text $plan] \
            [lmap key $edge_keys {dict get $corrections $key}] $errors]
        set result [remembered tables "$flavour $cell $corner_name" $inputs {
            cell_tables $plan $corrections $flavour $cell $corner [dict get $slews $flavour $corner_name] $errors
        }]
        if {[lindex $result 3 0] > 1.0} {
            pulsemargin::say "predict: $flavour $cell $corner_name: [pulsemargin::heldout::describe_interpolation [lindex $result 3]]"
        }
        dict set cell_results $item $result
    }
    pulsemargin::write_dict [pulsemargin::plan_dir predict $form.tables.$part.dict] $cell_results
    variable memo_counts
    pulsemargin::write_dict [counts_path $form tables $part] $memo_counts
}

proc ::pulsemargin::run::checked_corners {plan} {
    return [lsort -unique [concat [dict get $plan liberty corners] [dict get $plan heldout corners]]]
}

# Number of worker processes
proc ::pulsemargin::run::worker_count {} {
    return [pulsemargin::ngspice::job_limit]
}

# Run one worker per core and wait for all
proc ::pulsemargin::run::spawn_workers {plan form stage count} {
    variable workers
    set script [file join [pulsemargin::root] bin pulse-margin]
    set workers [dict create]
    for {set part 0} {$part < $count} {incr part} {
        set channel [open [list |[info nameofexecutable] $script worker --plan [dict get $plan file] \
            --model $form --part $part/$count --stage $stage 2>@1] r]
        fconfigure $channel -blocking 0 -buffering line
        dict set workers $channel "worker $part"
        fileevent $channel readable [list ::pulsemargin::run::relay $channel]
    }
    while {[dict size $workers]} {
        vwait ::pulsemargin::run::workers
    }
    return $count
}

proc ::pulsemargin::run::relay {channel} {
    variable workers
    variable worker_failures
    while {[gets $channel line] >= 0} {
        pulsemargin::say "[dict get $workers $channel]: $line"
    }
    if {[eof $channel]} {
        set name [dict get $workers $channel]
        fconfigure $channel -blocking 1
        if {[catch {close $channel} message]} {
            lappend worker_failures "$name: $message"
        }
        dict unset workers $channel
    }
}

proc ::pulsemargin::run::edge_key {edge} {
    return [list [dict get $edge flavour] [dict get $edge cell] [dict get $edge arc] [dict get $edge edge]]
}

# Predicted point with a cache
proc ::pulsemargin::run::predicted {edge correction corner slew load} {
    variable predictions
    set key [list [edge_key $edge] [dict get $corner name] $slew $load]
    if {[dict exists $predictions $key]} {
        return [dict get $predictions $key]
    }
    if {[dict exists $correction failed]} {
        return {}
    }
    set model_key [list model [edge_key $edge] [dict get $corner name]]
    if {![dict exists $predictions $model_key]} {
        dict set predictions $model_key [list \
            [pulsemargin::predict::corner_model $edge $correction $corner] \
            [pulsemargin::predict::weights [dict get $correction residuals] \
                [dict get $corner vdd] [dict get $corner temp]]]
    }
    lassign [dict get $predictions $model_key] model weights

    # A point the model cannot predict is kept as empty, and misses
    if {[catch {pulsemargin::predict::point $model $correction $weights $slew $load} value]} {
        pulsemargin::say "predict: [pulsemargin::arcs::label $edge] [dict get $corner name]: $value"
        set value {}
    }
    dict set predictions $key $value
    return $value
}

# Input transition index of a flavour at a corner
# Keeps the kit's values and adds points at the kit's ratio until the
# slowest output transition of any cell of the flavour is covered. That
# transition is estimated from measured data only (the training transients
# and the extraction sweeps), so that the gate's decks are the same with
# any model card.
proc ::pulsemargin::run::slew_index {plan samples flavour corner} {
    variable extension_ratio
    set largest 0.0
    foreach cell [plan_cells $plan $flavour] {
        set grid [pulsemargin::kit::grid $flavour $cell]
        set kit_slews [lmap value [dict get $grid index_1] {expr {$value * 1e-9}}]
        set load [expr {[lindex [dict get $grid index_2] end] * 1e-12}]
        foreach edge [lindex [pulsemargin::arcs::edges $flavour $cell] 1] {
            set ratio [transition_ratio $edge [dict get $samples [edge_key $edge]] $plan $corner]
            set tau [pulsemargin::fit::window_tau $edge $corner $load]
            set largest [expr {max($largest, $ratio * $tau)}]
        }
    }
    return [extend_slews $kit_slews $largest $extension_ratio]
}

# Largest output transition over window tau at the fastest training input
# The ratio rises with load on some edges and falls on others, so every
# training load is taken at its own fastest input. The training corners
# taken are those of the interval of supplies and temperatures that holds
# the corner, as the residual blends them, because the ratio of a 0.6 V
# corner overstates a 1.8 V one by up to three times.
proc ::pulsemargin::run::transition_ratio {edge samples plan corner} {
    set supplies [pulsemargin::predict::bracket [lsort -real -unique [dict get $plan training supplies]] [dict get $corner vdd]]
    set temps [pulsemargin::predict::bracket [lsort -real -unique [dict get $plan training temperatures]] [dict get $corner temp]]
    set ratio 0.0
    foreach training [training_corners $plan] corner_samples $samples {
        if {![llength $corner_samples]} {
            error "[pulsemargin::arcs::label $edge] [dict get $training name]: no training samples"
        }
        if {![near [dict get $training vdd] $supplies] || ![near [dict get $training temp] $temps]} {
            continue
        }

        # Fastest sample of each load
        set fastest [dict create]
        foreach sample [lsort -real -index 0 $corner_samples] {
            if {![dict exists $fastest [lindex $sample 1]]} {
                dict set fastest [lindex $sample 1] $sample
            }
        }

        dict for {load sample} $fastest {
            lassign $sample slew load delay transition
            set ratio [expr {max($ratio, $transition / [pulsemargin::fit::window_tau $edge $training $load])}]
        }
    }
    return $ratio
}

proc ::pulsemargin::run::near {value values} {
    foreach candidate $values {
        if {abs($candidate - $value) < 1e-9} {
            return 1
        }
    }
    return 0
}

proc ::pulsemargin::run::extend_slews {slews largest ratio} {
    while {[lindex $slews end] < $largest} {
        lappend slews [expr {[lindex $slews end] * $ratio}]
    }
    return $slews
}

# Interpolation error in units of its budget
# The budget is 1% or 0.4 ps, whichever is larger, a fifth of each part of
# the gate's bound, times the share that the model's error leaves. A
# missing value, or no share left, is an infinite miss.
proc ::pulsemargin::run::interpolation_ratio {interpolated model {share 1.0}} {
    variable refine_pct
    variable refine_ps
    if {![pulsemargin::is_number $interpolated] || ![pulsemargin::is_number $model] || !($share > 0.0)} {
        return Inf
    }
    return [expr {abs($interpolated - $model) / ($share * max($refine_pct / 100.0 * abs($model), $refine_ps * 1e-12))}]
}

# Share of the interpolation budget that the model's error leaves
# worst is the model's worst error around a point, in units of the gate's
# bound. Interpolation keeps its whole budget up to 0.6 of the bound.
# Above that it keeps half of what the model leaves, and the other half
# covers how the model's error moves between the gate's points.
proc ::pulsemargin::run::room_share {worst} {
    variable refine_pct
    if {![pulsemargin::is_number $worst] && $worst ne "Inf"} {
        error "model error $worst is not a number"
    }
    set budget [expr {$refine_pct / $pulsemargin::heldout::bound_pct}]
    return [expr {max(0.0, min(1.0, (1.0 - $worst) / (2.0 * $budget)))}]
}

# Gate axis of cell centres and outer entries
# The entries that the gate judges along the middle of a table: the first
# and last entry of the axis and the midpoint of every interval.
proc ::pulsemargin::run::centre_axis {values} {
    set result [list [lindex $values 0]]
    foreach low [lrange $values 0 end-1] high [lrange $values 1 end] {
        lappend result [expr {0.5 * ($low + $high)}]
    }
    lappend result [lindex $values end]
    return $result
}

# Model's worst error in each cell of the gate's own points
# The gate judges every cell centre and every entry and midpoint along the
# grid's edges, so the centre axes of slews and loads hold a gate point
# at every crossing. Each cell of those axes takes the largest error
# ratio, delay or transition apart, of the gate points on or inside it,
# probes among them. Records are the gate's records of one arc edge at
# one corner. Returns {delay rows transition rows}, a row per interval
# of slews. A cell with no gate point fails.
proc ::pulsemargin::run::model_worst {records slews loads} {
    set centre_slews [centre_axis $slews]
    set centre_loads [centre_axis $loads]
    set rows [expr {[llength $centre_slews] - 1}]
    set columns [expr {[llength $centre_loads] - 1}]
    set result [dict create]
    foreach figure {delay transition} {
        set cells [lrepeat $rows [lrepeat $columns {}]]
        foreach record $records {
            set ratio [dict get $record ${figure}_ratio]
            if {![pulsemargin::is_number $ratio] && $ratio ni {Inf -Inf}} {
                error "gate record at slew [dict get $record slew] load [dict get $record load]: $figure ratio $ratio"
            }
            set s [dict get $record slew]
            set c [dict get $record load]
            for {set i 0} {$i < $rows} {incr i} {
                if {![within $s [lindex $centre_slews $i] [lindex $centre_slews $i+1]]} {
                    continue
                }
                for {set j 0} {$j < $columns} {incr j} {
                    if {![within $c [lindex $centre_loads $j] [lindex $centre_loads $j+1]]} {
                        continue
                    }
                    set old [lindex $cells $i $j]
                    if {$old eq {} || abs($ratio) > $old} {
                        lset cells $i $j [expr {abs($ratio)}]
                    }
                }
            }
        }
        foreach row $cells i [lrange $centre_slews 0 end-1] {
            foreach value $row j [lrange $centre_loads 0 end-1] {
                if {$value eq {}} {
                    error "no gate point of $figure in the cell at slew $i load $j"
                }
            }
        }
        dict set result $figure $cells
    }
    return $result
}

# Whether a value lies in a closed interval, to a part in 1e9
proc ::pulsemargin::run::within {value low high} {
    set slack [expr {1e-9 * max(abs($low), abs($high))}]
    return [expr {$value >= $low - $slack && $value <= $high + $slack}]
}

# Model's worst error by cell of the gate's points, for one edge
# Returns {slews loads delay transition}: the centre axes and the rows of
# model_worst.
proc ::pulsemargin::run::edge_errors {records slews loads} {
    return [dict merge [dict create slews [centre_axis $slews] loads [centre_axis $loads]] \
        [model_worst $records $slews $loads]]
}

# Share of the budget at a point of one arc edge
# errors holds the edge_errors of every arc edge of the table, by
# {arc edge}. An edge with none fails.
proc ::pulsemargin::run::model_share {errors edge figure slew load} {
    set key [list [dict get $edge arc] [dict get $edge edge]]
    if {![dict exists $errors $key]} {
        error "[pulsemargin::arcs::label $edge]: no gate errors to size its interpolation budget"
    }
    set edge_errors [dict get $errors $key]
    set i [lindex [pulsemargin::heldout::interval [dict get $edge_errors slews] $slew] 0]
    set j [lindex [pulsemargin::heldout::interval [dict get $edge_errors loads] $load] 0]
    return [room_share [lindex [dict get $edge_errors $figure] $i $j]]
}

# Midpoints in the worst intervals that miss, while room is left
proc ::pulsemargin::run::insert_points {values misses room} {
    set order [lsort -real -decreasing -indices $misses]
    set chosen {}
    foreach index $order {
        if {[lindex $misses $index] <= 1.0 || [llength $chosen] >= $room} {
            break
        }
        lappend chosen $index
    }
    set result [list [lindex $values 0]]
    set index 0
    foreach low [lrange $values 0 end-1] high [lrange $values 1 end] {
        if {$index in $chosen} {
            lappend result [expr {0.5 * ($low + $high)}]
        }
        lappend result $high
        incr index
    }
    return $result
}

# Refine a cell's grid where interpolation misses the model
# In each round the worst interval of each axis gets a midpoint, where
# linear interpolation along a grid line misses the model at its middle.
# share_command, if given, gets an edge, a figure, a slew and a load, and
# returns the share of the budget that the model's own error leaves there.
# Where bilinear interpolation misses at the centre of a table cell and
# neither of its intervals misses along a line, both intervals count as
# missing. One point a round puts the points where the misses are largest.
# On hd inv_4 at tt_125C_1v80 it met the budget with 14 and 18 points, where
# a midpoint in every missing interval still missed with 13 and 20. Each
# axis takes at most insert_limit points. Returns the grid and the worst
# miss {ratio label slew load figure share} left at a midpoint or cell
# centre.
# value_command gets an edge, a slew and a load, and returns
# {delay transition}, or nothing where the model cannot predict.
proc ::pulsemargin::run::refine {edges value_command slews loads {share_command {}}} {
    variable insert_limit
    set slew_room $insert_limit
    set load_room $insert_limit
    while {1} {
        lassign [grid_misses $edges $value_command $slews $loads $share_command] slew_miss load_miss worst
        if {[lindex $worst 0] == Inf} {
            break
        }
        set new_slews [insert_points $slews $slew_miss [expr {min($slew_room, 1)}]]
        set new_loads [insert_points $loads $load_miss [expr {min($load_room, 1)}]]
        incr slew_room [expr {[llength $slews] - [llength $new_slews]}]
        incr load_room [expr {[llength $loads] - [llength $new_loads]}]
        if {[llength $new_slews] == [llength $slews] && [llength $new_loads] == [llength $loads]} {
            break
        }
        set slews $new_slews
        set loads $new_loads
    }
    return [list $slews $loads $worst]
}

# Misses of every interval of both axes, and the worst single one
proc ::pulsemargin::run::grid_misses {edges value_command slews loads {share_command {}}} {
    set slew_miss [lrepeat [expr {[llength $slews] - 1}] 0.0]
    set load_miss [lrepeat [expr {[llength $loads] - 1}] 0.0]
    set worst [list 0.0 {} {} {} {} 1.0]
    set centres {}
    foreach edge $edges {
        set value [dict create]
        foreach s $slews {
            foreach c $loads {
                dict set value [list $s $c] [{*}$value_command $edge $s $c]
            }
        }
        for {set i 0} {$i < [llength $slews]} {incr i} {
            for {set j 0} {$j < [llength $loads]} {incr j} {
                set s [lindex $slews $i]
                set c [lindex $loads $j]
                set here [dict get $value [list $s $c]]

                # Along the load axis
                if {$j + 1 < [llength $loads]} {
                    set c1 [lindex $loads $j+1]
                    set miss [point_miss $value_command $share_command $edge [list $here [dict get $value [list $s $c1]]] \
                        $s [expr {0.5 * ($c + $c1)}]]
                    lset load_miss $j [expr {max([lindex $load_miss $j], [lindex $miss 0])}]
                    set worst [worse $worst $miss]
                }

                # Along the slew axis
                if {$i + 1 < [llength $slews]} {
                    set s1 [lindex $slews $i+1]
                    set miss [point_miss $value_command $share_command $edge [list $here [dict get $value [list $s1 $c]]] \
                        [expr {0.5 * ($s + $s1)}] $c]
                    lset slew_miss $i [expr {max([lindex $slew_miss $i], [lindex $miss 0])}]
                    set worst [worse $worst $miss]
                }

                # At the cell centre, both axes at once
                if {$i + 1 < [llength $slews] && $j + 1 < [llength $loads]} {
                    set s1 [lindex $slews $i+1]
                    set c1 [lindex $loads $j+1]
                    set corners [list $here [dict get $value [list $s $c1]] \
                        [dict get $value [list $s1 $c]] [dict get $value [list $s1 $c1]]]
                    set miss [point_miss $value_command $share_command $edge $corners \
                        [expr {0.5 * ($s + $s1)}] [expr {0.5 * ($c + $c1)}]]
                    lappend centres [list $i $j [lindex $miss 0]]
                    set worst [worse $worst $miss]
                }
            }
        }
    }

    # A centre miss that neither line explains refines both
    # Judge against the line misses alone, so that an earlier centre of the
    # same row or column does not hide a larger one.
    set line_slew_miss $slew_miss
    set line_load_miss $load_miss
    foreach centre $centres {
        lassign $centre i j miss
        if {$miss > 1.0 && [lindex $line_slew_miss $i] <= 1.0 && [lindex $line_load_miss $j] <= 1.0} {
            lset slew_miss $i [expr {max([lindex $slew_miss $i], $miss)}]
            lset load_miss $j [expr {max([lindex $load_miss $j], $miss)}]
        }
    }
    return [list $slew_miss $load_miss $worst]
}

# Miss of the mean of grid values against the model at one point
# Returns {ratio label slew load figure share}, where figure names the
# worse of delay and transition, and share is the part of the budget that
# the model's error leaves there.
proc ::pulsemargin::run::point_miss {value_command share_command edge values slew load} {
    set model [{*}$value_command $edge $slew $load]
    set label [pulsemargin::arcs::label $edge]
    set result [list 0.0 $label $slew $load delay 1.0]
    foreach k {0 1} figure {delay transition} {
        set sum 0.0
        set complete [expr {[llength $model] == 2}]
        foreach value $values {
            if {[llength $value] != 2} {
                set complete 0
                break
            }
            set sum [expr {$sum + [lindex $value $k]}]
        }
        if {!$complete} {
            return [list Inf $label $slew $load $figure 1.0]
        }
        set share 1.0
        if {[llength $share_command]} {
            set share [{*}$share_command $edge $figure $slew $load]
        }
        set ratio [interpolation_ratio [expr {$sum / [llength $values]}] [lindex $model $k] $share]
        if {$ratio > [lindex $result 0]} {
            set result [list $ratio $label $slew $load $figure $share]
        }
    }
    return $result
}

proc ::pulsemargin::run::worse {first second} {
    return [expr {[lindex $second 0] > [lindex $first 0] ? $second : $first}]
}

# Predicted value of an edge at a corner, for refine
proc ::pulsemargin::run::edge_value {corrections corner edge slew load} {
    return [predicted $edge [dict get $corrections [edge_key $edge]] $corner $slew $load]
}

# Tables of one cell at one corner
# errors holds the edge_errors of every arc edge of the cell at the corner.
proc ::pulsemargin::run::cell_tables {plan corrections flavour cell corner slews errors} {
    set loads [kit_loads $flavour $cell]
    set edges [lindex [pulsemargin::arcs::edges $flavour $cell] 1]
    set value_command [list [namespace current]::edge_value $corrections $corner]
    set share_command [list [namespace current]::model_share $errors]
    set gate_slews $slews
    set gate_loads $loads
    lassign [refine $edges $value_command $slews $loads $share_command] slews loads worst
    if {[lindex $worst 0] > 1.0} {
        return [list $slews $loads {} $worst {}]
    }

    set tables [dict create]
    set written [dict create]
    foreach edge $edges {
        set correction [dict get $corrections [edge_key $edge]]
        set delays {}
        set transitions {}
        foreach slew $slews {
            set delay_row {}
            set transition_row {}
            foreach load $loads {
                set value [predicted $edge $correction $corner $slew $load]
                if {[llength $value] != 2} {
                    error "[pulsemargin::arcs::label $edge]: no prediction at slew $slew load $load"
                }
                lassign $value delay transition
                lappend delay_row $delay
                lappend transition_row $transition
            }
            lappend delays $delay_row
            lappend transitions $transition_row
        }
        set edge_name [dict get $edge edge]
        dict set tables [list [dict get $edge arc] $edge_name] [dict create \
            cell_$edge_name [dict create index_1 $slews index_2 $loads values $delays] \
            ${edge_name}_transition [dict create index_1 $slews index_2 $loads values $transitions]]
        dict set written [list [dict get $edge arc] $edge_name] \
            [written_points $edge $value_command $slews $loads $gate_slews $gate_loads $share_command]
    }
    return [list $slews $loads $tables $worst $written]
}

# Model's worst errors of the cells to write
# Returns, by {flavour cell corner} of wanted, the edge_errors of each arc
# edge from the gate's records, by {arc edge}. slews holds the gate's
# input transitions by flavour and corner.
proc ::pulsemargin::run::cell_errors {records wanted slews} {
    set grouped [dict create]
    foreach record $records {
        dict lappend grouped [list [dict get $record flavour] [dict get $record cell] [dict get $record corner] \
            [dict get $record arc] [dict get $record edge]] $record
    }
    set result [dict create]
    foreach item $wanted {
        lassign $item flavour cell corner_name
        set loads [kit_loads $flavour $cell]
        set errors [dict create]
        foreach edge [lindex [pulsemargin::arcs::edges $flavour $cell] 1] {
            set key [list [dict get $edge arc] [dict get $edge edge]]
            if {![dict exists $grouped [list {*}$item {*}$key]]} {
                error "[pulsemargin::arcs::label $edge] at $corner_name: no gate records"
            }
            dict set errors $key [edge_errors [dict get $grouped [list {*}$item {*}$key]] \
                [dict get $slews $flavour $corner_name] $loads]
        }
        dict set result $item $errors
    }
    return $result
}

# Gate points between written entries
# The midpoint of every written interval along the grid's four edges, and
# in each cell of the unrefined grid the centre of the written cell where
# bilinear interpolation takes the most of its budget, as share_command
# sizes it. Points of the unrefined grid's own gate are left out. Returns
# {points values}, with the model's {delay transition} at each point.
proc ::pulsemargin::run::written_points {edge value_command slews loads gate_slews gate_loads {share_command {}}} {
    set points {}
    foreach load [list [lindex $loads 0] [lindex $loads end]] {
        foreach low [lrange $slews 0 end-1] high [lrange $slews 1 end] {
            lappend points [list [expr {0.5 * ($low + $high)}] $load]
        }
    }
    foreach slew [list [lindex $slews 0] [lindex $slews end]] {
        foreach low [lrange $loads 0 end-1] high [lrange $loads 1 end] {
            lappend points [list $slew [expr {0.5 * ($low + $high)}]]
        }
    }

    # Worst interpolation of each unrefined cell
    set worst [dict create]
    for {set i 0} {$i + 1 < [llength $slews]} {incr i} {
        set s0 [lindex $slews $i]
        set s1 [lindex $slews $i+1]
        set slew [expr {0.5 * ($s0 + $s1)}]
        set gate_i [lindex [pulsemargin::heldout::interval $gate_slews $slew] 0]
        for {set j 0} {$j + 1 < [llength $loads]} {incr j} {
            set c0 [lindex $loads $j]
            set c1 [lindex $loads $j+1]
            set load [expr {0.5 * ($c0 + $c1)}]
            set corners [list [{*}$value_command $edge $s0 $c0] [{*}$value_command $edge $s0 $c1] \
                [{*}$value_command $edge $s1 $c0] [{*}$value_command $edge $s1 $c1]]
            set miss [point_miss $value_command $share_command $edge $corners $slew $load]
            set cell [list $gate_i [lindex [pulsemargin::heldout::interval $gate_loads $load] 0]]
            if {![dict exists $worst $cell] || [lindex $miss 0] > [lindex [dict get $worst $cell] 0]} {
                dict set worst $cell $miss
            }
        }
    }
    foreach miss [dict values $worst] {
        lappend points [lrange $miss 2 3]
    }

    # Leave out the unrefined gate's points
    set gate_points [pulsemargin::heldout::points $gate_slews $gate_loads]
    set result {}
    set values {}
    foreach point $points {
        if {[same_point $point $gate_points] || [same_point $point $result]} {
            continue
        }
        lappend result $point
        lappend values [{*}$value_command $edge {*}$point]
    }
    return [list $result $values]
}

# Whether a point is one of a list, to a part in 1e9 of each value
proc ::pulsemargin::run::same_point {point points} {
    lassign $point slew load
    foreach other $points {
        lassign $other other_slew other_load
        if {abs($slew - $other_slew) <= 1e-9 * abs($slew) && abs($load - $other_load) <= 1e-9 * abs($load)} {
            return 1
        }
    }
    return 0
}

# Blend a per-training-corner figure to a corner
proc ::pulsemargin::run::blend {items corner} {
    set weights [pulsemargin::predict::weights $items [dict get $corner vdd] [dict get $corner temp]]
    set value 0.0
    foreach item $items weight $weights {
        set value [expr {$value + $weight * [dict get $item value]}]
    }
    return $value
}

# Liberty library of one cell at one corner
proc ::pulsemargin::run::cell_library {plan corrections flavour cell corner slews tables form run_name} {
    lassign [pulsemargin::arcs::edges $flavour $cell] analysis edges
    set header [pulsemargin::kit::header $flavour]
    set full [pulsemargin::kit::full_name $flavour]
    set vdd [dict get $corner vdd]
    set temp [dict get $corner temp]

    # Pin capacitances from the training transients
    set rise_caps [dict create]
    set fall_caps [dict create]
    foreach edge $edges {
        set correction [dict get $corrections [edge_key $edge]]
        set value [blend [dict get $correction capacitances] $corner]
        set input_edge [pulsemargin::predict::input_edge [dict get $edge sense] [dict get $edge edge]]
        set pin [dict get $edge input]
        if {$input_edge eq "rise"} {
            dict set rise_caps $pin [expr {max($value, [dict exists $rise_caps $pin] ? [dict get $rise_caps $pin] : 0.0)}]
        } else {
            dict set fall_caps $pin [expr {max($value, [dict exists $fall_caps $pin] ? [dict get $fall_caps $pin] : 0.0)}]
        }
    }
    set pins {}
    foreach pin [dict get $analysis inputs] {
        set rise [dict get $rise_caps $pin]
        set fall [dict get $fall_caps $pin]
        lappend pins [dict create name $pin direction input \
            capacitance_f [expr {0.5 * ($rise + $fall)}] rise_capacitance_f $rise fall_capacitance_f $fall]
    }
    set first_table [lindex [dict values $tables] 0]
    set loads [dict get [lindex [dict values $first_table] 0] index_2]
    foreach output [dict get $analysis outputs] {
        lappend pins [dict create name $output direction output \
            function [dict get $analysis functions $output] max_capacitance_f [lindex $loads end]]
    }

    # Leakage per input state from the model
    set keys {}
    foreach device [dict get [pulsemargin::kit::netlist $flavour $cell] devices] {
        lappend keys [pulsemargin::stack::device_key $device]
    }
    set cards [pulsemargin::stack::cards_at [dict get $corner process] $form $temp $keys]
    set junctions [pulsemargin::junction::at [dict get $corner process] $temp $keys]
    set leakage {}
    foreach state [pulsemargin::switch::leakage_states [pulsemargin::kit::netlist $flavour $cell]] {
        lappend leakage [dict create when [dict get $state when] \
            value_w [pulsemargin::leakage::model_power $state $cards $vdd $junctions]]
    }

    # Timing groups
    set timing {}
    set arc_index 0
    foreach arc [dict get $analysis arcs] {
        set arc_tables [dict merge [dict get $tables [list $arc_index rise]] [dict get $tables [list $arc_index fall]]]
        lappend timing [dict create pin [dict get $arc output] related_pin [dict get $arc input] \
            timing_sense [dict get $arc sense] timing_type [dict get $arc timing_type] \
            when [dict get $arc when] tables $arc_tables]
        incr arc_index
    }

    set library_header {}
    foreach key {
        time_unit voltage_unit current_unit leakage_power_unit pulling_resistance_unit capacitive_load_unit
        input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall slew_derate_from_library
    } {
        dict set library_header $key [dict get $header $key]
    }
    dict set library_header default_max_transition [pulsemargin::liberty::number [expr {[lindex $slews end] * 1e9}]]

    set comments [library_comments $plan $corner $form $run_name]
    return [dict create name pulse_margin_${flavour}__[dict get $corner name] comments $comments \
        header $library_header \
        corner [dict create name [dict get $corner name] process 1 voltage $vdd temperature $temp] \
        cell [dict create name [pulsemargin::kit::cell_name $flavour $cell] \
            area [pulsemargin::kit::area $flavour $cell] leakage $leakage \
            pg_pins {{name VGND pg_type primary_ground} {name VNB pg_type pwell}
                     {name VPB pg_type nwell} {name VPWR pg_type primary_power}} \
            pins $pins timing $timing]]
}

# Header comments of a written library
proc ::pulsemargin::run::library_comments {plan corner form run_name} {
    set comments [list "Written by pulse-margin ($run_name) from its own ngspice runs and the $form model."]
    set training {}
    foreach training_corner [training_corners $plan] {
        lappend training [dict get $training_corner name]
    }
    if {[lsearch -exact $training [dict get $corner name]] >= 0} {
        lappend comments "This is a training corner: the correction was fitted on transients here, and the tables are predicted from it."
    } else {
        lappend comments "Delay and transition tables are predicted, not simulated at this corner."
    }
    set temp [dict get $corner temp]
    if {$temp < -40 || $temp > 125} {
        lappend comments "The temperature lies outside -40 C to 125 C, so the models are extrapolated here."
    }
    return $comments
}

# Leakage of one state per cell against a DC run
# Items are {flavour cell corner_name}. Returns the judged figures keyed
# by {flavour full_name corner_name}.
proc ::pulsemargin::run::leakage_stage {form items} {
    set jobs {}
    set models {}
    set owners {}

    # Measure the junctions of every temperature in one session a process
    set temps [dict create]
    foreach item $items {
        set corner [pulsemargin::arcs::corner [lindex $item 2]]
        dict lappend temps [dict get $corner process] [dict get $corner temp]
    }
    dict for {process values} $temps {
        pulsemargin::junction::table $process [lsort -unique -real $values]
    }

    foreach item $items {
        lassign $item flavour cell corner_name
        set corner [pulsemargin::arcs::corner $corner_name]
        set netlist [pulsemargin::kit::netlist $flavour $cell]
        set keys {}
        foreach device [dict get $netlist devices] {
            lappend keys [pulsemargin::stack::device_key $device]
        }
        set cards [pulsemargin::stack::cards_at [dict get $corner process] $form [dict get $corner temp] $keys]
        set junctions [pulsemargin::junction::at [dict get $corner process] [dict get $corner temp] $keys]
        foreach state [pulsemargin::leakage::check_states [pulsemargin::switch::leakage_states $netlist]] {

            # Keep a model that cannot solve the state as a miss with its reason
            if {[catch {pulsemargin::leakage::model_power $state $cards [dict get $corner vdd] $junctions} model]} {
                set model [list none $model]
            }
            lappend models $model
            lappend jobs [list $flavour $cell $corner $state]
            lappend owners $item
        }
    }
    if {![llength $jobs]} {
        return {}
    }

    # Every state judged, the worst kept per cell and corner
    set by_item [dict create]
    foreach item $owners job $jobs model $models measured [pulsemargin::leakage::measure $jobs] {
        set state [lindex $job 3]
        if {[lindex $model 0] eq "none"} {
            set figures [dict create ratio Inf error Inf verdict fail reason [lindex $model 1]]
            set model none
        } else {
            set figures [pulsemargin::leakage::judge $model $measured [pulsemargin::leakage::label {*}$job]]
        }
        dict set figures model $model
        dict set figures measured $measured
        dict set figures state [pulsemargin::switch::vector_text [dict get $state vector]]
        dict lappend by_item $item $figures
    }
    set result [dict create]
    dict for {item all} $by_item {
        lassign $item flavour cell corner_name
        set figures [pulsemargin::leakage::worst_state $all]
        dict set figures states [llength $all]
        dict set result [list $flavour [pulsemargin::kit::cell_name $flavour $cell] $corner_name] $figures
    }
    return $result
}

# Name of this run for reports and files
proc ::pulsemargin::run::run_name {plan} {
    set commit unknown
    if {![catch {exec git -C [pulsemargin::root] rev-parse --short HEAD 2>/dev/null} text]} {
        set commit [string trim $text]
        if {![catch {exec git -C [pulsemargin::root] status --porcelain --untracked-files=no 2>/dev/null} status]
            && [string trim $status] ne ""} {
            append commit "+changes"
        }
    }
    return "commit $commit, plan [dict get $plan name]"
}

# Step-control list against converged references
proc ::pulsemargin::run::steps_stage {plan} {
    set entries [pulsemargin::steps::points $plan]
    pulsemargin::say "steps: [llength $entries] points, product rule and converged references"
    set started [clock milliseconds]
    set outcome [pulsemargin::steps::compare $entries]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    dict set outcome name [run_name $plan]
    dict set outcome seconds $seconds
    set path [pulsemargin::plan_dir report steps.dict]
    pulsemargin::write_dict $path $outcome
    set worst [pulsemargin::steps::worst [lmap record [dict get $outcome records] {dict get $record ratios}]]
    pulsemargin::say [format "steps: worst in tenths of the gate's bound, delay %+.2f, transition %+.2f, charge %+.2f; %s" \
        {*}$worst $path]
    if {[llength [dict get $outcome misses]]} {
        error "step control misses its tenth of the bound at [join [dict get $outcome misses] {; }]"
    }
}

# The main job
# Mode write runs every stage. Mode gate stops before Liberty and the
# report, so that the gate and the refinement can be run alone. Mode
# compare stops after the gate's transients and keeps the form's records
# for the report, with no verdict, so that a form kept for comparison is
# shown next to the default one.
proc ::pulsemargin::run::main_job {plan form {mode write}} {
    if {$mode ni {write gate compare}} {
        error "unknown run mode $mode: expected write, gate or compare"
    }
    variable stage_form $form
    pulsemargin::use_plan [dict get $plan name]
    set started [clock seconds]
    set name [run_name $plan]
    pulsemargin::say "run: $name, model $form, [worker_count] workers"

    kit_stage $plan
    check_probe_edges $plan
    stage_time kit $started
    variable card_fits 0
    set runs [pulsemargin::ngspice::counts]
    extract_stage $plan
    stage_time extraction $started "$card_fits card fits, [ngspice_work $runs]"
    set runs [pulsemargin::ngspice::counts]
    measure_stage $plan
    slew_stage $plan
    stage_time training $started "[training_count $plan] transients, [ngspice_work $runs]"
    set runs [pulsemargin::ngspice::counts]
    set sweeps [transfer_stage $plan]
    stage_time transfer $started "$sweeps DC sweeps, [ngspice_work $runs]"

    # Fit every arc edge and predict at the gate's points
    set gate_parts [run_workers $plan $form gate [llength [all_edges $plan]]]
    set corrections [dict create]
    set gate [dict create]
    foreach path $gate_parts {
        set result [pulsemargin::read_dict $path]
        set corrections [dict merge $corrections [dict get $result corrections]]
        set gate [dict merge $gate [dict get $result gate]]
    }
    pulsemargin::write_dict [pulsemargin::plan_dir predict $form.corrections.dict] $corrections
    variable worker_counts
    variable workers_started
    stage_time fit $started "[llength [all_edges $plan]] arc edges, [dict get $worker_counts computed] fitted,\
        [dict get $worker_counts reused] taken from an earlier run, in $workers_started Tcl workers"

    # Held-out gate on every checked corner
    set jobs {}
    foreach key [lsort [dict keys $gate]] {
        lassign $key edge_key corner_name
        lassign $edge_key flavour cell arc edge_name
        lassign [dict get $gate $key] points values
        set edge [lindex [lindex [pulsemargin::arcs::edges $flavour $cell] 1] [expr {2 * $arc + ($edge_name eq "fall")}]]
        lappend jobs [list $edge [pulsemargin::arcs::corner $corner_name] $points $values]
    }
    pulsemargin::say "heldout: [llength $jobs] arc edges, every cell centre and every entry and midpoint along the edges of each grid"
    set runs [pulsemargin::ngspice::counts]
    set records [pulsemargin::heldout::compare $jobs]
    pulsemargin::write_dict [pulsemargin::plan_dir report heldout.$form.dict] $records
    set gate_misses [dict keys [pulsemargin::heldout::missed_cells $records]]
    stage_time heldout $started "[llength $records] transients, [ngspice_work $runs]"
    if {$mode eq "compare"} {
        set path [pulsemargin::plan_dir report form.$form.dict]
        pulsemargin::write_dict $path [dict create name $name form $form records $records]
        pulsemargin::say "forms: [llength $records] gate records of model $form in $path"
        return
    }

    # Refined tables of the cells that passed
    set wanted {}
    foreach flavour [dict get $plan flavours] {
        foreach corner_name [dict get $plan liberty corners] {
            foreach cell [plan_cells $plan $flavour] {
                set full [pulsemargin::kit::cell_name $flavour $cell]
                if {[list $flavour $full $corner_name] ni $gate_misses} {
                    lappend wanted [list $flavour $cell $corner_name]
                }
            }
        }
    }
    set errors [cell_errors $records $wanted [pulsemargin::read_dict [pulsemargin::plan_dir predict slews.dict]]]
    pulsemargin::write_dict [pulsemargin::plan_dir predict write.dict] [dict create items $wanted errors $errors]
    set cell_results [dict create]
    foreach path [run_workers $plan $form tables [llength $wanted]] {
        set cell_results [dict merge $cell_results [pulsemargin::read_dict $path]]
    }
    set interpolation [dict create]
    dict for {key result} $cell_results {
        lassign $key flavour cell corner_name
        dict set interpolation [list $flavour [pulsemargin::kit::cell_name $flavour $cell] $corner_name] \
            [lindex $result 3]
    }
    stage_time tables $started "[llength $wanted] tables, [dict get $worker_counts computed] refined,\
        [dict get $worker_counts reused] taken from an earlier run, in $workers_started Tcl workers"

    # Gate on the written tables, between their entries as well
    set written_tables [dict create]
    set jobs {}
    dict for {key result} $cell_results {
        lassign $key flavour cell corner_name
        lassign $result slews loads cell_tables worst written
        if {![dict size $cell_tables]} {
            continue
        }
        dict set written_tables $key $cell_tables
        set corner [pulsemargin::arcs::corner $corner_name]
        foreach edge [lindex [pulsemargin::arcs::edges $flavour $cell] 1] {
            lassign [dict get $written [list [dict get $edge arc] [dict get $edge edge]]] points values
            if {[llength $points]} {
                lappend jobs [list $edge $corner $points $values]
            }
        }
    }
    set runs [pulsemargin::ngspice::counts]
    set written_records [lmap record [pulsemargin::heldout::compare $jobs] {dict set record between 1}]
    set records [pulsemargin::heldout::add_written [concat $records $written_records] $written_tables]
    pulsemargin::write_dict [pulsemargin::plan_dir report heldout.$form.dict] $records
    stage_time written $started "[llength $written_records] transients between written entries, [ngspice_work $runs]"

    # Leakage of every cell at every written corner, whatever the gate says
    set runs [pulsemargin::ngspice::counts]
    set leakage_items {}
    foreach flavour [dict get $plan flavours] {
        foreach corner_name [dict get $plan liberty corners] {
            foreach cell [plan_cells $plan $flavour] {
                lappend leakage_items [list $flavour $cell $corner_name]
            }
        }
    }
    set leakage [leakage_stage $form $leakage_items]
    pulsemargin::write_dict [pulsemargin::plan_dir report leakage.$form.dict] $leakage
    set states 0
    dict for {group figures} $leakage {
        incr states [dict get $figures states]
    }
    stage_time leakage $started "$states operating points of [llength $leakage_items] cells, [ngspice_work $runs]"

    # Verdict over the gate, the refinement and leakage
    # Rows of the plan's own list of misses, if it names one
    if {[dict exists $plan pending]} {
        set pending [pulsemargin::heldout::read_pending [file join [pulsemargin::root] [dict get $plan pending]]]
    } else {
        set pending {}
        pulsemargin::say "held-out gate: plan [dict get $plan name] names no list of misses, so a cell that misses fails the run"
    }
    set scope {}
    foreach flavour [dict get $plan flavours] {
        foreach corner_name [checked_corners $plan] {
            foreach cell [plan_cells $plan $flavour] {
                lappend scope [list $flavour [pulsemargin::kit::cell_name $flavour $cell] $corner_name]
            }
        }
    }
    set verdict [pulsemargin::heldout::verdict $records $pending $interpolation $leakage $scope]
    if {[llength [dict get $verdict unjudged]]} {
        pulsemargin::say "held-out gate: [llength [dict get $verdict unjudged]] rows of signoff/pending name cells or corners outside plan [dict get $plan name], and this run does not judge them"
    }
    set missed [dict get $verdict misses]
    if {$mode eq "gate"} {
        print_gate $verdict
        finish_gate $verdict
        return
    }

    # Liberty and the report, with the gate's verdict printed even when they fail
    try {
        # Liberty for the cells that passed
        prune_libraries $plan
        set written {}
        set written_corners {}
        foreach corner_name [dict get $plan liberty corners] {
            set corner [pulsemargin::arcs::corner $corner_name]
            foreach flavour [dict get $plan flavours] {
                foreach cell [plan_cells $plan $flavour] {
                    set full [pulsemargin::kit::cell_name $flavour $cell]
                    set path [pulsemargin::plan_dir lib $flavour $corner_name $full.lib]
                    file delete $path
                    if {[list $flavour $full $corner_name] in $missed} {
                        pulsemargin::say "liberty: $full $corner_name left out, it misses the gate's bound, the interpolation budget or the leakage bound"
                        continue
                    }
                    set result [dict get $cell_results [list $flavour $cell $corner_name]]
                    lassign $result slews loads cell_tables
                    set library [cell_library $plan $corrections $flavour $cell $corner $slews $cell_tables $form $name]
                    pulsemargin::liberty::write $path $library
                    lappend written $path
                    lappend written_corners [list $flavour $corner_name]
                    pulsemargin::say "liberty: $path"
                }
            }
        }
        stage_time liberty $started
        set kit_problems [kit_corner_problems $plan $written_corners]

        set slew_indices [pulsemargin::read_dict [pulsemargin::plan_dir predict slews.dict]]
        set grids [dict create]
        dict for {key result} $cell_results {
            lassign $key flavour cell corner_name
            lassign $result slews loads cell_tables worst
            set kit_grid [pulsemargin::kit::grid $flavour $cell]
            dict set grids $key [dict create slews $slews loads $loads worst [lindex $worst 0] \
                kit_slews [llength [dict get $kit_grid index_1]] kit_loads [llength [dict get $kit_grid index_2]] \
                extended [llength [dict get $slew_indices $flavour $corner_name]]]
        }
        pulsemargin::report::save $plan $form $name $records $written $grids $leakage
        pulsemargin::report::write
        stage_time report $started
    } on error {message options} {
        print_gate $verdict
        pulsemargin::say "run: the gate's verdict above stands, but Liberty or the report failed after it"
        return -options $options $message
    }

    # Gate verdict last, so every report is on disk
    print_gate $verdict
    foreach problem $kit_problems {
        pulsemargin::say "  FAIL $problem"
    }
    finish_gate $verdict
    if {[llength $kit_problems]} {
        error "kit corner check failed: [join $kit_problems {; }]"
    }
}

# Remove Liberty of cells, corners and flavours that the plan does not hold
# Sign-off reads every file of a corner folder, so a library left by an
# earlier plan would be judged as this run's.
proc ::pulsemargin::run::prune_libraries {plan} {
    set base [pulsemargin::plan_dir lib]
    foreach flavour_dir [lsort [glob -nocomplain -directory $base *]] {
        set flavour [file tail $flavour_dir]
        if {$flavour ni [dict get $plan flavours]} {
            file delete -force $flavour_dir
            pulsemargin::say "liberty: removed $flavour_dir, the plan has no $flavour cells"
            continue
        }
        set names [lmap cell [plan_cells $plan $flavour] {format %s.lib [pulsemargin::kit::cell_name $flavour $cell]}]
        foreach corner_dir [lsort [glob -nocomplain -directory $flavour_dir *]] {
            if {[file tail $corner_dir] ni [dict get $plan liberty corners]} {
                file delete -force $corner_dir
                pulsemargin::say "liberty: removed $corner_dir, the plan writes no [file tail $corner_dir]"
                continue
            }
            foreach path [lsort [glob -nocomplain -directory $corner_dir *]] {
                if {[file tail $path] ni $names} {
                    file delete -force $path
                    pulsemargin::say "liberty: removed $path, the plan does not hold that cell"
                }
            }
        }
    }
}

# Flavours with no table at the kit's corner
# A plan that writes the kit's corner must write a cell of every flavour
# there, because sign-off measures the median against the kit's tables
# only on a written file. This is never a listed miss.
proc ::pulsemargin::run::kit_corner_problems {plan written} {
    set problems {}
    foreach flavour [dict get $plan flavours] {
        set corner_name [pulsemargin::kit::corner $flavour]
        if {$corner_name ni [dict get $plan liberty corners]} {
            continue
        }
        if {[list $flavour $corner_name] ni $written} {
            lappend problems "$flavour writes no cell at the kit's corner $corner_name, so no $flavour table is compared with the kit's"
        }
    }
    return $problems
}

proc ::pulsemargin::run::finish_gate {verdict} {
    if {[llength [dict get $verdict problems]]} {
        error "held-out gate failed: [llength [dict get $verdict problems]] problems"
    }
    pulsemargin::say "held-out gate: pass, [llength [dict get $verdict misses]] listed misses left out"
}

# Workers of one stage, and the files they wrote
# A stage of JOBS items starts at most one worker an item. The workers'
# counts of computed and reused results are summed into worker_counts.
proc ::pulsemargin::run::run_workers {plan form stage jobs} {
    variable worker_failures {}
    variable worker_counts {computed 0 reused 0}
    variable workers_started
    set count [expr {min([worker_count], $jobs)}]
    set workers_started $count
    set paths {}
    for {set part 0} {$part < $count} {incr part} {
        set path [pulsemargin::plan_dir predict $form.$stage.$part.dict]
        file delete $path [counts_path $form $stage $part]
        lappend paths $path
    }
    spawn_workers $plan $form $stage $count
    if {[llength $worker_failures]} {
        error "$stage workers failed:\n[join $worker_failures \n]"
    }
    for {set part 0} {$part < $count} {incr part} {
        set path [counts_path $form $stage $part]
        if {[file exists $path]} {
            dict for {name value} [pulsemargin::read_dict $path] {
                dict incr worker_counts $name $value
            }
        }
    }
    return $paths
}

# Stage end times, kept for the report
proc ::pulsemargin::run::stage_time {stage started {work {}}} {
    set elapsed [expr {[clock seconds] - $started}]
    variable stage_form
    pulsemargin::say [format "run: %s done at %d s" $stage $elapsed]
    set path [pulsemargin::plan_dir report stages.$stage_form.dict]
    if {$stage eq "kit" || ![file exists $path]} {
        set stages {}
    } else {
        set stages [dict get [pulsemargin::read_dict $path] stages]
    }
    lappend stages [list $stage $elapsed $work]
    pulsemargin::write_dict $path [dict create cores [worker_count] stages $stages]
}

# Worst error per cell and corner
proc ::pulsemargin::run::print_gate {verdict} {
    pulsemargin::say "held-out gate: worst error per cell and corner"
    dict for {group record} [dict get $verdict cells] {
        set flag [expr {[dict get $record worst] > 1.0 ? "miss" : "pass"}]
        pulsemargin::say "  $flag [dict get $record corner] [pulsemargin::heldout::describe $record]"
    }
    pulsemargin::say "interpolation: worst miss per written cell and corner"
    dict for {group worst} [dict get $verdict interpolation] {
        set flag [expr {[lindex $worst 0] > 1.0 ? "miss" : "pass"}]
        pulsemargin::say "  $flag [lindex $group 2] [pulsemargin::heldout::describe_interpolation $worst]"
    }
    foreach problem [dict get $verdict problems] {
        pulsemargin::say "  FAIL $problem"
    }
}

# Plans under plans/
proc ::pulsemargin::run::plan_names {} {
    set names {}
    foreach path [lsort [glob -nocomplain -directory [file join [pulsemargin::root] plans] *.tcl]] {
        lappend names [file rootname [file tail $path]]
    }
    return $names
}

proc ::pulsemargin::run::usage {} {
    variable forms
    variable default_form
    return [join [list \
        "usage: pulse-margin run|heldout|forms|extract|fit|steps|report ?--plan PLAN? ?--model FORM?" \
        "  --plan   corner plan, one of: [join [plan_names] {, }] (default ci), or a plan file PATH.tcl" \
        "  --model  current model, one of: [join $forms {, }] (default $default_form)"] \n]
}

# Command line
proc ::pulsemargin::run::main {arguments} {
    package require cmdline
    variable forms
    variable default_form
    if {![llength $arguments]} {
        error [usage]
    }
    set command [lindex $arguments 0]
    set options [lrange $arguments 1 end]
    set values [dict create plan ci model $default_form part {} stage gate]
    while {1} {
        set word [lindex $options 0]
        set found [cmdline::getKnownOpt options {plan.arg model.arg part.arg stage.arg} name value]
        if {$found == 0} {
            break
        } elseif {$found == -1} {
            error "unknown option $word\n[usage]"
        } elseif {$found < 0} {
            error "option $word needs a value\n[usage]"
        }
        dict set values $name $value
    }
    if {[llength $options]} {
        error "unexpected argument [lindex $options 0]\n[usage]"
    }
    set plan_name [dict get $values plan]
    set form [dict get $values model]
    set stage [dict get $values stage]
    if {[lsearch -exact $forms $form] < 0} {
        error "unknown model $form: expected one of [join $forms {, }]"
    }
    if {![string match *.tcl $plan_name] && [lsearch -exact [plan_names] $plan_name] < 0} {
        error "unknown plan \"$plan_name\": expected one of [join [plan_names] {, }], or the path of a plan file"
    }
    if {$command ni {run heldout forms extract fit steps worker report}} {
        error "unknown command $command\n[usage]"
    }
    pulsemargin::ngspice::job_limit
    set plan [load_plan $plan_name]
    if {$command ne "worker"} {
        warn_extrapolation $plan
    }
    # Hold the build folder, except in workers, which run under their parent's lock
    if {$command ne "worker"} {
        pulsemargin::lock_build
    }
    try {
        if {$command eq "run"} {
            clear_outputs
        }
        if {$command ne "report"} {
            pulsemargin::kit::check_root
        }
        run_command $command $plan $form $stage $values
    } finally {
        if {$command ne "worker"} {
            pulsemargin::unlock_build
        }
    }
}

# Remove the plan's Liberty and report before a run
# A run that stops early must leave no file that reads as its own, and
# files of an earlier run would. The step-control records stay, because
# the steps command writes them and they name their own run.
proc ::pulsemargin::run::clear_outputs {} {
    set removed {}
    set library [pulsemargin::plan_dir lib]
    if {[file exists $library]} {
        file delete -force $library
        lappend removed $library
    }
    foreach path [glob -nocomplain -directory [pulsemargin::plan_dir report] *] {
        if {[file tail $path] ne "steps.dict"} {
            file delete -force $path
            lappend removed $path
        }
    }
    if {[llength $removed]} {
        pulsemargin::say "run: removed [llength $removed] Liberty and report paths of the last run under [pulsemargin::plan_dir]"
    }
}

proc ::pulsemargin::run::run_command {command plan form stage values} {
    variable default_form
    switch -- $command {
        run {main_job $plan $form}
        heldout {main_job $plan $form gate}
        forms {
            if {$form eq $default_form} {
                error "forms compares another model with the default $default_form: give --model"
            }
            main_job $plan $form compare
        }
        extract {kit_stage $plan; extract_stage $plan}
        fit {kit_stage $plan; extract_stage $plan; measure_stage $plan}
        steps {kit_stage $plan; extract_stage $plan; steps_stage $plan}
        worker {
            if {![regexp {^(\d+)/(\d+)$} [dict get $values part] -> part count] || $part >= $count} {
                error "worker needs --part K/N with K below N"
            }
            switch -- $stage {
                gate {gate_job $plan $form $part $count}
                cards {cards_job $form $part $count}
                tables {tables_job $plan $form $part $count}
                default {error "unknown worker stage $stage"}
            }
        }
        report {pulsemargin::report::write}
    }
}
