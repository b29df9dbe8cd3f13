# Command line and stage driver

namespace eval ::pulsemargin::run {
    variable forms {wi ekv ekv2}
    variable default_form ekv2
    variable extension_ratio 2.3
    variable refine_limit 0.01
    variable index_limit 20
    variable predictions [dict create]
    variable workers [dict create]
    variable worker_failures {}
}

# Load a corner plan
proc ::pulsemargin::run::load_plan {name} {
    set path [file join [pulsemargin::root] plans $name.tcl]
    if {![file exists $path]} {
        error "unknown plan $name: no [file join plans $name.tcl]"
    }
    set plan [namespace eval ::pulsemargin::run::planspace [list source $path]]
    foreach key {name flavours cells extraction training liberty heldout} {
        if {![dict exists $plan $key]} {
            error "plan $name has no $key"
        }
    }
    return $plan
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
        foreach cell [dict get $plan cells] {
            lappend result {*}[lindex [pulsemargin::arcs::edges $flavour $cell] 1]
        }
    }
    return $result
}

# Kit stage
proc ::pulsemargin::run::kit_stage {plan} {
    foreach flavour [dict get $plan flavours] {
        pulsemargin::kit::write_stage $flavour [dict get $plan cells]
    }
}

# Extraction stage
proc ::pulsemargin::run::extract_stage {plan} {
    pulsemargin::extract::run [dict get $plan extraction corners] \
        [dict get $plan extraction temperatures]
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
    pulsemargin::write_dict [pulsemargin::build_dir fit samples.dict] $by_edge
    return $by_edge
}

# Fit one flavour and predict at the gate's points
# Runs in a worker process of its own, so that the flavours share the
# cores; it writes the corrections and the gate's predictions.
proc ::pulsemargin::run::gate_job {plan form flavour} {
    set samples [pulsemargin::read_dict [pulsemargin::build_dir fit samples.dict]]
    set corners [training_corners $plan]
    set corrections [dict create]
    foreach cell [dict get $plan cells] {
        foreach edge [lindex [pulsemargin::arcs::edges $flavour $cell] 1] {
            set key [edge_key $edge]
            if {[catch {pulsemargin::fit::fit_edge $edge $corners [dict get $samples $key] $form} correction]} {
                pulsemargin::say "fit: [pulsemargin::arcs::label $edge]: no correction, $correction"
                set correction [dict create failed $correction]
            }
            dict set corrections $key $correction
        }
    }

    # Gate points of the kit's grid, extended, at every checked corner
    set gate [dict create]
    set slew_indices [dict create]
    foreach corner_name [checked_corners $plan] {
        set corner [pulsemargin::arcs::corner $corner_name]
        set slews [slew_index $plan $corrections $flavour $corner]
        dict set slew_indices $corner_name $slews
        foreach cell [dict get $plan cells] {
            set loads [lmap value [dict get [pulsemargin::kit::grid $flavour $cell] index_2] {expr {$value * 1e-12}}]
            set points [pulsemargin::heldout::points $slews $loads]
            foreach edge [lindex [pulsemargin::arcs::edges $flavour $cell] 1] {
                set values {}
                foreach point $points {
                    lappend values [predicted $edge [dict get $corrections [edge_key $edge]] $corner {*}$point]
                }
                dict set gate [list [edge_key $edge] $corner_name] [list $points $values]
            }
        }
    }
    pulsemargin::write_dict [pulsemargin::build_dir predict $flavour.$form.gate.dict] \
        [dict create corrections $corrections gate $gate slews $slew_indices]
}

# Refined tables of the cells that passed the gate, one flavour
proc ::pulsemargin::run::tables_job {plan form flavour} {
    set gate [pulsemargin::read_dict [pulsemargin::build_dir predict $flavour.$form.gate.dict]]
    set corrections [dict get $gate corrections]
    set wanted [pulsemargin::read_dict [pulsemargin::build_dir predict write.dict]]
    set cell_results [dict create]
    foreach item [dict get $wanted $flavour] {
        lassign $item cell corner_name
        set corner [pulsemargin::arcs::corner $corner_name]
        pulsemargin::say "predict: $flavour $cell $corner_name"
        if {[catch {cell_tables $plan $corrections $flavour $cell $corner \
                [dict get $gate slews $corner_name]} result]} {
            pulsemargin::say "predict: $flavour $cell $corner_name: no tables, $result"
            set result {}
        }
        dict set cell_results [list $flavour $cell $corner_name] $result
    }
    pulsemargin::write_dict [pulsemargin::build_dir predict $flavour.$form.tables.dict] $cell_results
}

proc ::pulsemargin::run::checked_corners {plan} {
    return [lsort -unique [concat [dict get $plan liberty corners] [dict get $plan heldout corners]]]
}

# Run one worker per flavour and wait for all
proc ::pulsemargin::run::spawn_workers {plan form stage} {
    variable workers
    set script [file join [pulsemargin::root] bin pulse-margin]
    set workers [dict create]
    foreach flavour [dict get $plan flavours] {
        set channel [open [list |[info nameofexecutable] $script worker --plan [dict get $plan name] \
            --model $form --flavour $flavour --stage $stage 2>@1] r]
        fconfigure $channel -blocking 0 -buffering line
        dict set workers $channel $flavour
        fileevent $channel readable [list ::pulsemargin::run::relay $channel]
    }
    while {[dict size $workers]} {
        vwait ::pulsemargin::run::workers
    }
}

proc ::pulsemargin::run::relay {channel} {
    variable workers
    variable worker_failures
    while {[gets $channel line] >= 0} {
        pulsemargin::say "[dict get $workers $channel]: $line"
    }
    if {[eof $channel]} {
        set flavour [dict get $workers $channel]
        fconfigure $channel -blocking 1
        if {[catch {close $channel} message]} {
            lappend worker_failures "$flavour: $message"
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
# slowest output transition of any cell of the flavour is covered.
proc ::pulsemargin::run::slew_index {plan corrections flavour corner} {
    variable extension_ratio
    set kit_slews {}
    set largest 0.0
    foreach cell [dict get $plan cells] {
        set grid [pulsemargin::kit::grid $flavour $cell]
        set slews {}
        foreach value [dict get $grid index_1] {
            lappend slews [expr {$value * 1e-9}]
        }
        set kit_slews $slews
        set load [expr {[lindex [dict get $grid index_2] end] * 1e-12}]
        foreach edge [lindex [pulsemargin::arcs::edges $flavour $cell] 1] {
            set correction [dict get $corrections [edge_key $edge]]
            foreach slew [list [lindex $slews end] [lindex $slews 0]] {
                set value [predicted $edge $correction $corner $slew $load]
                if {[llength $value] == 2} {
                    set largest [expr {max($largest, [lindex $value 1])}]
                }
            }
        }
    }
    set slews $kit_slews
    while {[lindex $slews end] < $largest} {
        lappend slews [expr {[lindex $slews end] * $extension_ratio}]
    }
    return $slews
}

# Midpoints in intervals that miss, up to the point limit
proc ::pulsemargin::run::insert_points {values misses limit} {
    variable index_limit
    set result [list [lindex $values 0]]
    set room [expr {$index_limit - [llength $values]}]
    foreach low [lrange $values 0 end-1] high [lrange $values 1 end] miss $misses {
        if {$miss > $limit && $room > 0} {
            lappend result [expr {0.5 * ($low + $high)}]
            incr room -1
        }
        lappend result $high
    }
    return $result
}

# Refine a cell's grid where interpolation misses the model
# Each interval gets a midpoint while linear interpolation along that axis
# misses the model by more than the budget at its middle. The centre of
# each cell, off the grid in both axes, is then checked against the budget.
proc ::pulsemargin::run::refine {edges corrections corner slews loads} {
    variable refine_limit
    while {1} {
        set slew_miss [lrepeat [expr {[llength $slews] - 1}] 0.0]
        set load_miss [lrepeat [expr {[llength $loads] - 1}] 0.0]
        foreach edge $edges {
            set correction [dict get $corrections [edge_key $edge]]
            for {set i 0} {$i < [llength $slews] - 1} {incr i} {
                set s0 [lindex $slews $i]
                set s1 [lindex $slews $i+1]
                foreach c $loads {
                    set miss [midpoint_miss $edge $correction $corner $s0 $c $s1 $c]
                    lset slew_miss $i [expr {max([lindex $slew_miss $i], $miss)}]
                }
            }
            for {set j 0} {$j < [llength $loads] - 1} {incr j} {
                set c0 [lindex $loads $j]
                set c1 [lindex $loads $j+1]
                foreach s $slews {
                    set miss [midpoint_miss $edge $correction $corner $s $c0 $s $c1]
                    lset load_miss $j [expr {max([lindex $load_miss $j], $miss)}]
                }
            }
        }
        set new_slews [insert_points $slews $slew_miss $refine_limit]
        set new_loads [insert_points $loads $load_miss $refine_limit]
        if {[llength $new_slews] == [llength $slews] && [llength $new_loads] == [llength $loads]} {
            break
        }
        set slews $new_slews
        set loads $new_loads
    }

    # Check the cell centres against the whole budget
    set worst 0.0
    foreach edge $edges {
        set correction [dict get $corrections [edge_key $edge]]
        for {set i 0} {$i < [llength $slews] - 1} {incr i} {
            for {set j 0} {$j < [llength $loads] - 1} {incr j} {
                set worst [expr {max($worst, [centre_miss $edge $correction $corner \
                    [lindex $slews $i] [lindex $slews $i+1] [lindex $loads $j] [lindex $loads $j+1]])}]
            }
        }
    }
    if {$worst > $refine_limit} {
        pulsemargin::warn [format "%s %s: interpolation at a cell centre still %.1f%% from the model with %d by %d points" \
            [dict get [lindex $edges 0] name] [dict get $corner name] [expr {100 * $worst}] [llength $slews] [llength $loads]]
    }
    return [list $slews $loads $worst]
}

# Relative miss of linear interpolation at a midpoint
proc ::pulsemargin::run::midpoint_miss {edge correction corner s0 c0 s1 c1} {
    variable refine_limit
    set a [predicted $edge $correction $corner $s0 $c0]
    set b [predicted $edge $correction $corner $s1 $c1]
    set m [predicted $edge $correction $corner [expr {0.5 * ($s0 + $s1)}] [expr {0.5 * ($c0 + $c1)}]]
    set worst 0.0
    if {[llength $a] != 2 || [llength $b] != 2 || [llength $m] != 2} {
        return $worst
    }
    foreach va $a vb $b vm $m {
        set miss [expr {abs(0.5 * ($va + $vb) - $vm) / max(abs($vm), 0.4e-12 / $refine_limit)}]
        set worst [expr {max($worst, $miss)}]
    }
    return $worst
}

# Relative miss of bilinear interpolation at a cell centre
proc ::pulsemargin::run::centre_miss {edge correction corner s0 s1 c0 c1} {
    variable refine_limit
    set values {}
    foreach s [list $s0 $s1] {
        foreach c [list $c0 $c1] {
            lappend values [predicted $edge $correction $corner $s $c]
        }
    }
    set centre [predicted $edge $correction $corner [expr {0.5 * ($s0 + $s1)}] [expr {0.5 * ($c0 + $c1)}]]
    set worst 0.0
    foreach value [concat [list $centre] $values] {
        if {[llength $value] != 2} {
            return $worst
        }
    }
    foreach k {0 1} {
        set mean 0.0
        foreach value $values {
            set mean [expr {$mean + 0.25 * [lindex $value $k]}]
        }
        set model [lindex $centre $k]
        set worst [expr {max($worst, abs($mean - $model) / max(abs($model), 0.4e-12 / $refine_limit))}]
    }
    return $worst
}

# Tables of one cell at one corner
proc ::pulsemargin::run::cell_tables {plan corrections flavour cell corner slews} {
    set grid [pulsemargin::kit::grid $flavour $cell]
    set loads {}
    foreach value [dict get $grid index_2] {
        lappend loads [expr {$value * 1e-12}]
    }
    set edges [lindex [pulsemargin::arcs::edges $flavour $cell] 1]
    lassign [refine $edges $corrections $corner $slews $loads] slews loads centre_miss

    set tables [dict create]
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
    }
    return [list $slews $loads $tables $centre_miss]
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
    set leakage {}
    foreach state [pulsemargin::switch::leakage_states [pulsemargin::kit::netlist $flavour $cell]] {
        set current 0.0
        foreach path [dict get $state off_paths] {
            set current [expr {$current + [pulsemargin::stack::leakage_current [dict get $path chains] $cards $vdd]}]
        }
        lappend leakage [dict create when [dict get $state when] value_w [expr {$current * $vdd}]]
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
    if {$temp < -40 || $temp > 125} {
        lappend comments "The temperature lies outside -40 C to 125 C, so the models are extrapolated here."
    }
    return [dict create name pulse_margin_${flavour}__[dict get $corner name] comments $comments \
        header $library_header \
        corner [dict create name [dict get $corner name] process 1 voltage $vdd temperature $temp] \
        cell [dict create name [pulsemargin::kit::cell_name $flavour $cell] \
            area [pulsemargin::kit::area $flavour $cell] leakage $leakage \
            pg_pins {{name VGND pg_type primary_ground} {name VNB pg_type pwell}
                     {name VPB pg_type nwell} {name VPWR pg_type primary_power}} \
            pins $pins timing $timing]]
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

# The main job
proc ::pulsemargin::run::main_job {plan form {write 1}} {
    set started [clock seconds]
    set name [run_name $plan]
    pulsemargin::say "run: $name, model $form"

    kit_stage $plan
    stage_time kit $started
    extract_stage $plan
    stage_time extraction $started
    measure_stage $plan
    stage_time training $started

    # Fit each flavour and predict at the gate's points
    run_workers $plan $form gate
    set corrections [dict create]
    set gate [dict create]
    foreach flavour [dict get $plan flavours] {
        set result [pulsemargin::read_dict [pulsemargin::build_dir predict $flavour.$form.gate.dict]]
        set corrections [dict merge $corrections [dict get $result corrections]]
        set gate [dict merge $gate [dict get $result gate]]
    }
    stage_time fit $started

    # Held-out gate on every checked corner
    set jobs {}
    dict for {key item} $gate {
        lassign $key edge_key corner_name
        lassign $edge_key flavour cell arc edge_name
        lassign $item points values
        set edge [lindex [lindex [pulsemargin::arcs::edges $flavour $cell] 1] [expr {2 * $arc + ($edge_name eq "fall")}]]
        lappend jobs [list $edge [pulsemargin::arcs::corner $corner_name] $points $values]
    }
    pulsemargin::say "heldout: [llength $jobs] arc edges, every cell centre and the corners of each grid"
    set records [pulsemargin::heldout::compare $jobs]
    set pending [pulsemargin::heldout::read_pending [file join [pulsemargin::root] signoff pending]]
    set verdict [pulsemargin::heldout::verdict $records $pending]
    pulsemargin::write_dict [pulsemargin::build_dir report heldout.$form.dict] $records
    stage_time heldout $started

    # The gate alone stops here
    if {!$write} {
        print_gate $verdict
        if {[llength [dict get $verdict problems]]} {
            error "held-out gate failed: [llength [dict get $verdict problems]] problems"
        }
        pulsemargin::say "held-out gate: pass, [llength [dict get $verdict misses]] listed misses"
        return
    }

    # Refined tables of the cells that passed
    set missed [dict get $verdict misses]
    set wanted [dict create]
    foreach flavour [dict get $plan flavours] {
        dict set wanted $flavour {}
        foreach corner_name [dict get $plan liberty corners] {
            foreach cell [dict get $plan cells] {
                set full [pulsemargin::kit::cell_name $flavour $cell]
                if {[lsearch -exact $missed [list $flavour $full $corner_name]] < 0} {
                    dict lappend wanted $flavour [list $cell $corner_name]
                }
            }
        }
    }
    pulsemargin::write_dict [pulsemargin::build_dir predict write.dict] $wanted
    run_workers $plan $form tables
    set cell_results [dict create]
    foreach flavour [dict get $plan flavours] {
        set cell_results [dict merge $cell_results \
            [pulsemargin::read_dict [pulsemargin::build_dir predict $flavour.$form.tables.dict]]]
    }
    stage_time tables $started

    # Liberty for the cells that passed
    set written {}
    foreach corner_name [dict get $plan liberty corners] {
        set corner [pulsemargin::arcs::corner $corner_name]
        foreach flavour [dict get $plan flavours] {
            foreach cell [dict get $plan cells] {
                set full [pulsemargin::kit::cell_name $flavour $cell]
                set path [pulsemargin::build_dir lib $flavour $corner_name $full.lib]
                file delete $path
                if {![dict exists $cell_results [list $flavour $cell $corner_name]]} {
                    pulsemargin::say "liberty: $full $corner_name left out, it misses the gate's bound"
                    continue
                }
                set result [dict get $cell_results [list $flavour $cell $corner_name]]
                if {![llength $result]} {
                    error "$full $corner_name: the gate passed a cell that has no tables"
                }
                lassign $result slews loads cell_tables
                set library [cell_library $plan $corrections $flavour $cell $corner $slews $cell_tables $form $name]
                pulsemargin::liberty::write $path $library
                lappend written $path
                pulsemargin::say "liberty: $path"
            }
        }
    }
    stage_time liberty $started

    set grids [dict create]
    dict for {key result} $cell_results {
        if {[llength $result]} {
            lassign $result slews loads cell_tables centre_miss
            dict set grids $key [list $slews $loads $centre_miss]
        }
    }
    pulsemargin::report::save $plan $form $name $records $written $grids
    pulsemargin::report::write
    stage_time report $started

    # Gate verdict last, so every report is on disk
    print_gate $verdict
    if {[llength [dict get $verdict problems]]} {
        error "held-out gate failed: [llength [dict get $verdict problems]] problems"
    }
    pulsemargin::say "held-out gate: pass, [llength $missed] listed misses left out"
}

# Workers of one stage for every flavour
proc ::pulsemargin::run::run_workers {plan form stage} {
    variable worker_failures {}
    spawn_workers $plan $form $stage
    if {[llength $worker_failures]} {
        error "$stage workers failed:\n[join $worker_failures \n]"
    }
}

proc ::pulsemargin::run::stage_time {stage started} {
    pulsemargin::say [format "run: %s done at %d s" $stage [expr {[clock seconds] - $started}]]
}

# Worst error per arc edge and corner
proc ::pulsemargin::run::print_gate {verdict} {
    pulsemargin::say "held-out gate: worst error per cell and corner"
    dict for {group record} [dict get $verdict cells] {
        set flag [expr {[dict get $record worst] > 1.0 ? "miss" : "pass"}]
        pulsemargin::say "  $flag [dict get $record corner] [pulsemargin::heldout::describe $record]"
    }
    foreach problem [dict get $verdict problems] {
        pulsemargin::say "  FAIL $problem"
    }
}

# Command line
proc ::pulsemargin::run::main {arguments} {
    variable forms
    variable default_form
    set usage "usage: pulse-margin run|heldout|extract|fit|report ?--plan ci|full? ?--model wi|ekv|ekv2?"
    if {![llength $arguments]} {
        error $usage
    }
    set command [lindex $arguments 0]
    set plan_name ci
    set form $default_form
    set stage gate
    foreach {option value} [lrange $arguments 1 end] {
        switch -- $option {
            --plan {set plan_name $value}
            --model {set form $value}
            --flavour {set flavour [pulsemargin::kit::short_name $value]}
            --stage {set stage $value}
            default {error "unknown option $option\n$usage"}
        }
    }
    if {[lsearch -exact $forms $form] < 0} {
        error "unknown model $form: expected one of [join $forms {, }]"
    }
    set plan [load_plan $plan_name]
    switch -- $command {
        run {main_job $plan $form}
        heldout {main_job $plan $form 0}
        extract {kit_stage $plan; extract_stage $plan}
        fit {kit_stage $plan; extract_stage $plan; measure_stage $plan}
        worker {
            if {![info exists flavour]} {
                error "worker needs --flavour"
            }
            switch -- $stage {
                gate {gate_job $plan $form $flavour}
                tables {tables_job $plan $form $flavour}
                default {error "unknown worker stage $stage"}
            }
        }
        report {pulsemargin::report::write}
        default {error "unknown command $command\n$usage"}
    }
}
