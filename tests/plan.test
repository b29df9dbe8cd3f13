# Plan checks

package require tcltest
namespace import tcltest::*
package require pulsemargin

namespace eval plan_test {
    namespace import ::tcltest::*
    set case_dir [file join [::pulsemargin::root] tests cases plan]
    set script [file join [::pulsemargin::root] bin pulse-margin]
    set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] plan-test.[pid]]
    file delete -force $scratch
    file mkdir $scratch
    file mkdir [file join $scratch empty_kit]

    # Fake ngspice that leaves a mark for every start
    set fake_bin [file join $scratch fake-bin]
    set mark [file join $scratch ngspice.started]
    file mkdir $fake_bin
    ::pulsemargin::write_file [file join $fake_bin ngspice] "#!/bin/sh\necho started >> $mark\nexit 1\n"
    file attributes [file join $fake_bin ngspice] -permissions 0755

    proc case {name} {
        variable case_dir
        return [file join $case_dir $name.tcl]
    }

    proc error_of {script} {
        if {![catch {uplevel 1 $script} message]} {
            return "no error"
        }
        return $message
    }

    # Plan of the small case with one key changed
    proc small_with {args} {
        set plan [::pulsemargin::run::load_plan [case small]]
        dict unset plan file
        foreach {path value} $args {
            dict set plan {*}$path $value
        }
        return $plan
    }

    proc figures {points} {
        return [lmap point $points {lmap value $point {format %.4g $value}}]
    }

    proc check {plan} {
        return [error_of {::pulsemargin::run::check_plan $plan [case small]}]
    }

    # Run the command with the fake ngspice first on PATH
    # Returns the exit code, the output lines and the number of ngspice starts.
    proc run_command {changes args} {
        variable script
        variable scratch
        variable fake_bin
        variable mark
        file delete $mark
        set changes [concat [list PULSE_MARGIN_BUILD [file join $scratch build] PATH $fake_bin:$::env(PATH)] $changes]
        set saved {}
        foreach {name value} $changes {
            lappend saved $name [expr {[info exists ::env($name)] ? [list $::env($name)] : "-unset"}]
        }
        try {
            foreach {name value} $changes {
                set ::env($name) $value
            }
            set status [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output]
        } finally {
            foreach {name value} $saved {
                if {$value eq "-unset"} {
                    unset -nocomplain ::env($name)
                } else {
                    set ::env($name) [lindex $value 0]
                }
            }
        }
        regsub {\n?child process exited abnormally$} $output {} output
        set starts [expr {[file exists $mark] ? [llength [split [string trim [::pulsemargin::read_file $mark]] \n]] : 0}]
        return [list $status [split [string trim $output] \n] $starts]
    }

    puts "plan: files that do not load"

    test plan_with_tcl_error_names_file_and_line {a missing close-brace} -body {
        error_of {::pulsemargin::run::load_plan [case tcl_error]}
    } -result {plan tests/cases/plan/tcl_error.tcl line 2: missing close-brace}

    test empty_cell_list_is_refused {hd with no cells} -body {
        error_of {::pulsemargin::run::load_plan [case empty_cells]}
    } -result {plan tests/cases/plan/empty_cells.tcl: cells of hd: the list is empty}

    test corner_name_that_does_not_parse_is_refused {tt_abc} -body {
        error_of {::pulsemargin::run::load_plan [case bad_corner]}
    } -result {plan tests/cases/plan/bad_corner.tcl: liberty corners: corner tt_abc is not of the form tt_025C_1v80}

    test unknown_key_is_refused {libery for liberty} -body {
        error_of {::pulsemargin::run::load_plan [case unknown_key]}
    } -result {plan tests/cases/plan/unknown_key.tcl: unknown key libery: expected name, flavours, cells, extraction, training, liberty, heldout, pending or probes}

    test plan_named_after_another_file_is_refused {name ci in misnamed.tcl} -body {
        error_of {::pulsemargin::run::load_plan [case misnamed]}
    } -result {plan tests/cases/plan/misnamed.tcl: name "ci" must be the file's own name, misnamed, because it names the plan's build folder}

    test plan_file_that_is_missing_fails {} -body {
        error_of {::pulsemargin::run::load_plan [file join $case_dir nokit.tcl]}
    } -match glob -result {unknown plan */nokit.tcl: no tests/cases/plan/nokit.tcl}

    test plan_that_is_no_dict_fails {a file whose last command gives a word} -body {
        set path [file join $scratch odd.tcl]
        ::pulsemargin::write_file $path "set x {a b c}\n"
        error_of {::pulsemargin::run::load_plan $path}
    } -match glob -result {plan */odd.tcl: the file must end in a dict, and its last command gave "a b c"}

    test small_plan_loads {} -body {
        set plan [::pulsemargin::run::load_plan [case small]]
        list [dict get $plan name] [file tail [dict get $plan file]] [file tail [::pulsemargin::plan_dir]]
    } -cleanup {
        ::pulsemargin::use_plan ci
    } -result {small small.tcl small}

    test ci_plan_loads {} -body {
        dict get [::pulsemargin::run::load_plan ci] liberty corners
    } -result {tt_025C_1v80 tt_n40C_0v80 tt_085C_0v70 tt_125C_0v70 tt_025C_1v20}

    puts "plan: values that corner names cannot carry"

    test supply_between_10_mV_steps_is_refused {0.755 V} -body {
        error_of {::pulsemargin::run::load_plan [case odd_supply]}
    } -result {plan tests/cases/plan/odd_supply.tcl: training supplies: 0.755 V is not a whole number of 10 mV, which is the step that corner names carry}

    test half_degree_is_refused {27.5 C} -body {
        error_of {::pulsemargin::run::load_plan [case half_degree]}
    } -result {plan tests/cases/plan/half_degree.tcl: training temperatures: "27.5" is not a whole number of degrees C, which is the step that corner names carry}

    test supply_above_the_sweeps_is_refused {2.5 V} -body {
        error_of {::pulsemargin::run::load_plan [case high_supply]}
    } -result {plan tests/cases/plan/high_supply.tcl: training supplies: 2.5 V lies outside the devices' sweeps, which end at 1.8 V}

    test supply_limits {1.8 V passes, 1.81 V and 0 V do not, 0.01 V does} -body {
        list [check [small_with {training supplies} {0.6 1.8}]] \
            [check [small_with {training supplies} {0.6 1.81}]] \
            [check [small_with {training supplies} {0 0.6}]] \
            [check [small_with {training supplies} {0.01 0.6}]] \
            [check [small_with {liberty corners} {tt_025C_1v81}]]
    } -result [list {no error} \
        {training supplies: 1.81 V lies outside the devices' sweeps, which end at 1.8 V} \
        {training supplies: 0 V lies outside the devices' sweeps, which end at 1.8 V} \
        {no error} \
        {liberty corners: tt_025C_1v81: 1.81 V lies outside the devices' sweeps, which end at 1.8 V}]

    test supply_that_is_no_number_is_refused {} -body {
        check [small_with {training supplies} {0.6 abc}]
    } -result {training supplies: "abc" is not a number}

    test repeated_corner_is_refused {tt_025C_1v80 twice} -body {
        error_of {::pulsemargin::run::load_plan [case repeated]}
    } -result {plan tests/cases/plan/repeated.tcl: liberty corners: tt_025C_1v80 is given twice}

    test alias_corner_is_refused {tt_025C_1v8 for tt_025C_1v80} -body {
        error_of {::pulsemargin::run::load_plan [case alias]}
    } -result {plan tests/cases/plan/alias.tcl: liberty corners: tt_025C_1v8 must be written tt_025C_1v80, so that one corner has one name and one folder}

    test repeated_values_are_refused {a supply, a temperature, a cell and a flavour given twice} -body {
        list [check [small_with {training supplies} {0.6 0.60}]] \
            [check [small_with {training temperatures} {50 50}]] \
            [check [small_with cells {hd {inv_4 inv_4}}]] \
            [check [small_with flavours {hd hd}]]
    } -result {{training supplies: 0.60 is given twice} {training temperatures: 50 is given twice} {cells of hd: inv_4 is given twice} {flavours: hd is given twice}}

    test unknown_flavour_and_process_are_refused {nokit and xx} -body {
        list [check [small_with flavours {hd nokit} cells {hd inv_4 nokit inv_4}]] \
            [check [small_with extraction {corners xx}]] \
            [check [small_with {liberty corners} {ss_025C_1v80}]]
    } -result {{flavours: unknown flavour "nokit", expected hd or hdll} {extraction corners: unknown process corner "xx", expected tt, ss, ff, sf or fs} {liberty corners: ss_025C_1v80 is at process ss, which the plan's extraction leaves out}}

    test cells_of_a_flavour_outside_the_plan_are_refused {} -body {
        check [small_with cells {hd inv_4 hdll inv_4}]
    } -result {cells: hdll is not one of the plan's flavours}

    test pending_list_must_be_a_project_file {nokit_pending is no file, an absolute path is refused, signoff/pending is taken} -body {
        list [check [small_with pending nokit_pending]] \
            [check [small_with pending [file join [::pulsemargin::root] signoff pending]]] \
            [check [small_with pending signoff/pending]]
    } -result [list {pending: "nokit_pending" is no file of the project} \
        "pending: \"[file join [::pulsemargin::root] signoff pending]\" is no file of the project" {no error}]

    test empty_liberty_corners_are_refused {written corners empty, held-out corners empty} -body {
        list [check [small_with {liberty corners} {}]] [check [small_with {heldout corners} {}]]
    } -result {{liberty corners: the list is empty} {no error}}

    puts "plan: probes"

    test probe_of_the_plan_is_taken {hd inv_4 A fall at tt_025C_1v20} -body {
        check [small_with probes {{hd inv_4 tt_025C_1v20 A fall 0.5 1.0}}]
    } -result {no error}

    test probes_that_name_no_cell_or_corner_of_the_plan_are_refused {six fields, nand3_1, hdll, tt_n40C_0v80 and edge up} -body {
        list [check [small_with probes {{hd inv_4 tt_025C_1v20 A fall 0.5}}]] \
            [check [small_with probes {{hd nand3_1 tt_025C_1v20 A fall 0.5 1.0}}]] \
            [check [small_with probes {{hdll inv_4 tt_025C_1v20 A fall 0.5 1.0}}]] \
            [check [small_with probes {{hd inv_4 tt_n40C_0v80 A fall 0.5 1.0}}]] \
            [check [small_with probes {{hd inv_4 tt_025C_1v20 A up 0.5 1.0}}]]
    } -result [list \
        {probes: {hd inv_4 tt_025C_1v20 A fall 0.5}: a probe is {flavour cell corner input edge slew_ns load_ff}} \
        {probes: {hd nand3_1 tt_025C_1v20 A fall 0.5 1.0}: hd nand3_1 is not a cell of the plan} \
        {probes: {hdll inv_4 tt_025C_1v20 A fall 0.5 1.0}: hdll inv_4 is not a cell of the plan} \
        {probes: {hd inv_4 tt_n40C_0v80 A fall 0.5 1.0}: tt_n40C_0v80 is neither written nor held out by the plan} \
        {probes: {hd inv_4 tt_025C_1v20 A up 0.5 1.0}: the output edge must be rise or fall}]

    test probe_values_must_be_positive_finite_numbers {0, -1, Inf and abc} -body {
        list [check [small_with probes {{hd inv_4 tt_025C_1v20 A fall 0 1.0}}]] \
            [check [small_with probes {{hd inv_4 tt_025C_1v20 A fall 0.5 -1}}]] \
            [check [small_with probes {{hd inv_4 tt_025C_1v20 A fall Inf 1.0}}]] \
            [check [small_with probes {{hd inv_4 tt_025C_1v20 A fall 0.5 abc}}]]
    } -result [list \
        {probes: {hd inv_4 tt_025C_1v20 A fall 0 1.0}: input transition "0" is not a positive finite number} \
        {probes: {hd inv_4 tt_025C_1v20 A fall 0.5 -1}: load "-1" is not a positive finite number} \
        {probes: {hd inv_4 tt_025C_1v20 A fall Inf 1.0}: input transition "Inf" is not a positive finite number} \
        {probes: {hd inv_4 tt_025C_1v20 A fall 0.5 abc}: load "abc" is not a positive finite number}]

    test repeated_probe_is_refused {} -body {
        check [small_with probes {{hd inv_4 tt_025C_1v20 A fall 0.5 1.0} {hd inv_4 tt_025C_1v20 A fall 0.5 1.0}}]
    } -result {probes: {hd inv_4 tt_025C_1v20 A fall 0.5 1.0}: given twice}

    test probe_on_a_pin_that_the_cell_lacks_is_refused {inv_4 has no input B} -body {
        error_of {::pulsemargin::run::check_probe_edges [small_with probes {{hd inv_4 tt_025C_1v20 B fall 0.5 1.0}}]}
    } -result {probes: {hd inv_4 tt_025C_1v20 B fall 0.5 1.0}: sky130_fd_sc_hd__inv_4 has no arc from B with an output fall}

    test probes_reach_their_own_arc_edge_and_corner {A fall at tt_025C_1v20 only, in seconds and farads} -body {
        set plan [small_with probes {{hd inv_4 tt_025C_1v20 A fall 0.5 1.0} {hd inv_4 tt_025C_1v80 A rise 0.2 3.0}}]
        set edges [lindex [::pulsemargin::arcs::edges hd inv_4] 1]
        lmap edge $edges {
            list [dict get $edge edge] [figures [::pulsemargin::run::probe_points $plan $edge tt_025C_1v20]] \
                [figures [::pulsemargin::run::probe_points $plan $edge tt_025C_1v80]]
        }
    } -result {{rise {} {{2e-10 3e-15}}} {fall {{5e-10 1e-15}} {}}}

    puts "plan: temperatures outside -40 C to 125 C"

    test hot_and_cold_corners_are_stated {150 C and -55 C} -setup {
        rename ::pulsemargin::warn ::plan_test::saved_warn
        set warnings {}
        proc ::pulsemargin::warn {message} {
            lappend ::plan_test::warnings $message
        }
    } -body {
        ::pulsemargin::run::warn_extrapolation [::pulsemargin::run::load_plan [case hot]]
        set warnings
    } -cleanup {
        rename ::pulsemargin::warn {}
        rename ::plan_test::saved_warn ::pulsemargin::warn
        ::pulsemargin::use_plan ci
    } -result {{plan hot: corner tt_150C_0v80 at 150 C lies outside -40 C to 125 C, so the models are extrapolated there} {plan hot: corner tt_n55C_1v20 at -55 C lies outside -40 C to 125 C, so the models are extrapolated there}}

    test range_limits {-40 C and 125 C are inside, -41 C and 126 C are not} -body {
        set outside {}
        foreach corner {tt_n40C_0v80 tt_125C_0v80 tt_n41C_0v80 tt_126C_0v80} {
            set plan [small_with {liberty corners} [list $corner]]
            foreach {what temp} [::pulsemargin::run::plan_temperatures $plan] {
                if {$temp < -40 || $temp > 125} {
                    lappend outside $what
                }
            }
        }
        set outside
    } -cleanup {
        ::pulsemargin::use_plan ci
    } -result {{corner tt_n41C_0v80} {corner tt_126C_0v80}}

    test report_states_the_range {a plan with a 150 C corner and one inside} -body {
        set hot [::pulsemargin::report::temperature_section [::pulsemargin::run::load_plan [case hot]]]
        set small [::pulsemargin::report::temperature_section [::pulsemargin::run::load_plan [case small]]]
        list [lindex $hot 0] [string match {*Any temperature outside that range extrapolates the models*} [lindex $hot 2]] \
            [lindex $hot end] [lindex $small end]
    } -cleanup {
        ::pulsemargin::use_plan ci
    } -result {{## Temperature range} 1 {This plan extrapolates at corner tt_150C_0v80 (150 C) and corner tt_n55C_1v20 (-55 C).} {Every temperature of this plan lies inside that range.}}

    test liberty_states_the_range {the library comment at 150 C and its absence at 125 C} -body {
        set plan [::pulsemargin::run::load_plan [case hot]]
        set comments {}
        foreach name {tt_150C_0v80 tt_125C_0v80} {
            set all [::pulsemargin::run::library_comments $plan [::pulsemargin::arcs::corner $name] ekv2 "commit test, plan hot"]
            lappend comments [lsearch -inline $all *outside*]
        }
        set comments
    } -cleanup {
        ::pulsemargin::use_plan ci
    } -result {{The temperature lies outside -40 C to 125 C, so the models are extrapolated here.} {}}

    puts "plan: checked before any ngspice run"

    test command_refuses_empty_cells_before_ngspice {} -body {
        run_command {} run --plan [case empty_cells]
    } -result {1 {{pulse-margin: plan tests/cases/plan/empty_cells.tcl: cells of hd: the list is empty}} 0}

    test command_refuses_bad_corner_on_stderr {one line, no ngspice run} -body {
        run_command {} heldout --plan [case bad_corner]
    } -result {1 {{pulse-margin: plan tests/cases/plan/bad_corner.tcl: liberty corners: corner tt_abc is not of the form tt_025C_1v80}} 0}

    test command_refuses_tcl_error {} -body {
        run_command {} extract --plan [case tcl_error]
    } -result {1 {{pulse-margin: plan tests/cases/plan/tcl_error.tcl line 2: missing close-brace}} 0}

    test command_checks_job_count_before_ngspice {0, abc, 0x2, a leading space and 010} -body {
        set results {}
        foreach value {0 abc 0x2 { 2} 010} {
            lappend results [run_command [list PULSE_MARGIN_JOBS $value] run --plan ci]
        }
        set results
    } -result [list \
        {1 {{pulse-margin: PULSE_MARGIN_JOBS = "0" is not a positive whole number}} 0} \
        {1 {{pulse-margin: PULSE_MARGIN_JOBS = "abc" is not a positive whole number}} 0} \
        {1 {{pulse-margin: PULSE_MARGIN_JOBS = "0x2" is not a positive whole number}} 0} \
        {1 {{pulse-margin: PULSE_MARGIN_JOBS = " 2" is not a positive whole number}} 0} \
        {1 {{pulse-margin: PULSE_MARGIN_JOBS = "010" is not a positive whole number}} 0}]

    test command_states_extrapolation_when_the_plan_is_read {the warning comes before the kit stage} -body {
        lassign [run_command {} extract --plan [case hot]] status lines starts
        list $status [lrange $lines 0 1]
    } -result {1 {{warning: plan hot: corner tt_150C_0v80 at 150 C lies outside -40 C to 125 C, so the models are extrapolated there} {warning: plan hot: corner tt_n55C_1v20 at -55 C lies outside -40 C to 125 C, so the models are extrapolated there}}}

    puts "plan: the build folder"

    test run_held_by_a_live_process_is_refused {a lock naming a running sleep} -body {
        set sleeper [exec sleep 30 &]
        ::pulsemargin::write_file [file join $scratch build lock] $sleeper\n
        lassign [run_command {} run --plan [case small]] status lines starts
        list $status [llength $lines] [string match "pulse-margin: the build folder * is in use by process $sleeper (sleep 30): wait for it to end*" [lindex $lines 0]] $starts
    } -cleanup {
        exec kill $sleeper
        file delete [file join $scratch build lock]
    } -result {1 1 1 0}

    test lock_of_an_ended_process_is_taken_over {a lock naming a process that has ended, and released after the run} -body {
        set ended [exec sleep 0 &]
        for {set poll 0} {$poll < 50 && [file exists /proc/$ended]} {incr poll} {
            after 100
        }
        ::pulsemargin::write_file [file join $scratch build lock] $ended\n
        lassign [run_command [list PDK_ROOT [file join $scratch empty_kit]] run --plan [case small]] status lines starts
        list $status [string match {*holds no sky130A*} [lindex $lines end]] [file exists [file join $scratch build lock]]
    } -result {1 1 0}

    test failed_run_leaves_no_old_liberty_or_report {PDK_ROOT at an empty folder after an earlier run} -setup {
        set plan_build [file join $scratch build plans small]
        ::pulsemargin::write_file [file join $plan_build lib hd tt_025C_1v80 sky130_fd_sc_hd__inv_4.lib] "library (old) {}\n"
        ::pulsemargin::write_file [file join $plan_build report small.md] "# Results of the small plan\n"
        ::pulsemargin::write_file [file join $plan_build report steps.dict] "records {}\n"
    } -body {
        lassign [run_command [list PDK_ROOT [file join $scratch empty_kit]] run --plan [case small]] status lines starts
        list $status [file exists [file join $plan_build lib]] [file exists [file join $plan_build report small.md]] \
            [file exists [file join $plan_build report steps.dict]] $starts
    } -result {1 0 0 1 0}

    file delete -force $scratch
}

cleanupTests
namespace delete plan_test
