# Stage driver tests

package require tcltest
namespace import tcltest::*
package require pulsemargin

namespace eval driver_test {
    namespace import ::tcltest::*

    # Run stages in a scratch build folder
    set saved_build [expr {[info exists ::env(PULSE_MARGIN_BUILD)] ? $::env(PULSE_MARGIN_BUILD) : ""}]
    set scratch [file join [::pulsemargin::root] build test-driver.[pid]]
    set ::env(PULSE_MARGIN_BUILD) $scratch

    variable stubbed {}
    variable leakage_items {}

    # Replace a procedure until restore
    proc stub {name arguments body} {
        variable stubbed
        rename $name $name.saved
        proc $name $arguments $body
        lappend stubbed $name
    }

    proc restore {} {
        variable stubbed
        foreach name $stubbed {
            rename $name {}
            rename $name.saved $name
        }
        set stubbed {}
    }

    proc record {name corner ratio} {
        return [dict create flavour hd name $name cell x label "$name A->Y fall" corner $corner \
            slew 1e-10 load 1e-14 delay 1e-10 predicted_delay 1e-10 delay_ratio $ratio \
            transition 1e-10 predicted_transition 1e-10 transition_ratio 0.1]
    }

    proc leak {ratio} {
        set verdict [expr {abs($ratio - 1.0) <= 0.25 ? "pass" : "fail"}]
        return [dict create ratio $ratio error [expr {$ratio - 1.0}] verdict $verdict \
            model [expr {$ratio * 1e-10}] measured 1e-10 state A=0 states 1]
    }

    # Every stage but the verdict replaced by canned results
    # inv_4 passes the gate and misses the interpolation budget; nand3_1
    # misses the gate and leaks twice as much as its DC run.
    # A tables result and the records between written entries can be given.
    proc canned_stages {{tables_result {}} {between_records {}}} {
        variable canned_tables $tables_result
        variable canned_between $between_records
        stub ::pulsemargin::run::extract_stage {plan} {}
        stub ::pulsemargin::run::measure_stage {plan} {}
        stub ::pulsemargin::run::slew_stage {plan} {
            pulsemargin::write_dict [pulsemargin::plan_dir predict slews.dict] {hd {tt_085C_0v70 {1e-10 2e-10}}}
        }
        stub ::pulsemargin::run::transfer_stage {plan} {return 0}
        stub ::pulsemargin::run::cell_errors {records wanted slews} {return {}}
        stub ::pulsemargin::run::run_workers {plan form stage jobs} {
            variable worker_counts {computed 1 reused 0}
            set path [pulsemargin::plan_dir predict $form.$stage.0.dict]
            if {$stage eq "gate"} {
                pulsemargin::write_dict $path [dict create corrections {} gate {}]
            } elseif {[llength $::driver_test::canned_tables]} {
                pulsemargin::write_dict $path [dict create {hd inv_4 tt_085C_0v70} $::driver_test::canned_tables]
            } else {
                pulsemargin::write_dict $path [dict create {hd inv_4 tt_085C_0v70} \
                    [list {1e-10 2e-10} {1e-14 2e-14} {} {1.8 {inv_4 A->Y rise} 2e-10 1e-14 transition 1.0}]]
            }
            return [list $path]
        }
        set ::driver_test::compare_calls 0
        stub ::pulsemargin::heldout::compare {jobs} {
            # The gate's own points, then none between written entries
            if {[incr ::driver_test::compare_calls] > 1} {
                return $::driver_test::canned_between
            }
            return [list [::driver_test::record sky130_fd_sc_hd__inv_4 tt_085C_0v70 0.5] \
                [::driver_test::record sky130_fd_sc_hd__nand3_1 tt_085C_0v70 1.5]]
        }
        stub ::pulsemargin::run::leakage_stage {form items} {
            set ::driver_test::leakage_items $items
            return [dict create {hd sky130_fd_sc_hd__inv_4 tt_085C_0v70} [::driver_test::leak 1.0] \
                {hd sky130_fd_sc_hd__nand3_1 tt_085C_0v70} [::driver_test::leak 2.0]]
        }
        stub ::pulsemargin::heldout::read_pending {path} {return {}}
    }

    set plan [dict create name trial flavours hd cells {hd {inv_4 nand3_1}} extraction {corners tt} \
        training {supplies {0.9 1.8} temperatures 25} heldout {corners tt_085C_0v70} \
        liberty {corners tt_085C_0v70}]

    puts "driver: verdict of the main job"

    test main_job_judges_interpolation_and_leakage {an unlisted interpolation miss and a leakage miss behind a gate miss} -setup {
        canned_stages
    } -body {
        set code [catch {::pulsemargin::run::main_job $plan ekv2 gate} message]
        list $code $message $leakage_items
    } -cleanup {
        restore
    } -match glob -output {*FAIL miss not on signoff/pending: hd:liberty:sky130_fd_sc_hd__inv_4/tt_085C_0v70/present inv_4 A->Y rise transition: interpolation 1.80 of its 1% or 0.4 ps budget*
*FAIL miss not on signoff/pending: hd:liberty:sky130_fd_sc_hd__nand3_1/tt_085C_0v70/present * (+0.0%, 1.50 of the bound)*; leakage at A=0 2e-10 W against ngspice 1e-10 W (+100.0%), outside 25%
} -result {1 {held-out gate failed: 2 problems} {{hd inv_4 tt_085C_0v70} {hd nand3_1 tt_085C_0v70}}}

    test main_job_names_the_work_it_did {stage times of the canned run} -setup {
        canned_stages
    } -body {
        catch {::pulsemargin::run::main_job $plan ekv2 gate}
        set stages [dict get [pulsemargin::read_dict [pulsemargin::plan_dir report stages.ekv2.dict]] stages]
        lmap stage $stages {
            lassign $stage name elapsed work
            if {$work eq ""} continue
            list $name $work
        }
    } -cleanup {
        restore
    } -match glob -result {{extraction {0 card fits, 0 ngspice runs started, 0 taken from the cache}} {training {* transients, 0 ngspice runs started, 0 taken from the cache}} {transfer {0 DC sweeps, 0 ngspice runs started, 0 taken from the cache}} {fit {* arc edges, 1 fitted, 0 taken from an earlier run, in * Tcl workers}} {heldout {2 transients, 0 ngspice runs started, 0 taken from the cache}} {tables {1 tables, 1 refined, 0 taken from an earlier run, in * Tcl workers}} {written {0 transients between written entries, 0 ngspice runs started, 0 taken from the cache}} {leakage {2 operating points of 2 cells, 0 ngspice runs started, 0 taken from the cache}}}

    test verdict_is_printed_when_the_report_fails {the report stops after the gate} -setup {
        canned_stages
        stub ::pulsemargin::report::write {} {error "report: nfet_01v8 has no ekv2 card at 25 C"}
        pulsemargin::use_plan trial
        pulsemargin::write_dict [pulsemargin::plan_dir predict slews.dict] {hd {tt_085C_0v70 {1e-10 2e-10}}}
    } -body {
        catch {::pulsemargin::run::main_job $plan ekv2} message
        set message
    } -cleanup {
        restore
    } -match glob -output {*held-out gate: worst error per cell and corner*FAIL miss not on signoff/pending*run: the gate's verdict above stands, but Liberty or the report failed after it*} \
        -result {report: nfet_01v8 has no ekv2 card at 25 C}

    puts "driver: written tables between their entries"

    # inv_4 written at tt_085C_0v70 with a 2 by 2 table whose centre reads 250 ps
    proc written_result {} {
        set table {index_1 {1e-10 2e-10} index_2 {1e-14 2e-14} values {{1e-10 2e-10} {3e-10 4e-10}}}
        set tables [dict create {0 rise} [dict create cell_rise $table rise_transition $table] \
            {0 fall} [dict create cell_fall $table fall_transition $table]]
        set written [dict create {0 rise} {{{1.5e-10 1.5e-14}} {{2.5e-10 2.5e-10}}} {0 fall} {{} {}}]
        return [list {1e-10 2e-10} {1e-14 2e-14} $tables {0.5 {inv_4 A->Y rise} 2e-10 1e-14 delay 1.0} $written]
    }

    # ngspice's delay at the centre, where the model agrees with it
    proc centre_record {delay} {
        return [dict create flavour hd cell inv_4 name sky130_fd_sc_hd__inv_4 \
            label "sky130_fd_sc_hd__inv_4 A->Y rise" arc 0 edge rise corner tt_085C_0v70 \
            slew 1.5e-10 load 1.5e-14 delay $delay predicted_delay $delay delay_ratio 0.0 \
            transition 2.5e-10 predicted_transition 2.5e-10 transition_ratio 0.0]
    }

    test written_value_just_past_the_bound_keeps_the_cell_out {250 ps written against 236 ps} -setup {
        canned_stages [written_result] [list [centre_record 2.36e-10]]
    } -body {
        catch {::pulsemargin::run::main_job $plan ekv2 gate} message
        set message
    } -cleanup {
        restore
    } -match glob -output {*FAIL miss not on signoff/pending: hd:liberty:sky130_fd_sc_hd__inv_4/tt_085C_0v70/present sky130_fd_sc_hd__inv_4 A->Y rise written delay 250 ps against ngspice 236 ps (+5.9%, 1.19 of the bound)*} \
        -result {held-out gate failed: 2 problems}

    test written_value_just_inside_the_bound_passes {250 ps written against 238.5 ps} -setup {
        canned_stages [written_result] [list [centre_record 2.385e-10]]
    } -body {
        catch {::pulsemargin::run::main_job $plan ekv2 gate} message
        set message
    } -cleanup {
        restore
    } -match glob -output {*pass tt_085C_0v70 sky130_fd_sc_hd__inv_4 A->Y rise written delay 250 ps against ngspice 238.5 ps (+4.8%, 0.96 of the bound)*} \
        -result {held-out gate failed: 1 problems}

    puts "driver: tables at the kit's corner"

    set kit_plan [dict create flavours {hd hdll} liberty {corners {tt_025C_1v80 tt_085C_0v70}}]

    test kit_corner_without_an_hd_table_fails {hdll written there, hd only elsewhere} -body {
        ::pulsemargin::run::kit_corner_problems $kit_plan {{hdll tt_025C_1v80} {hd tt_085C_0v70}}
    } -result {{hd writes no cell at the kit's corner tt_025C_1v80, so no hd table is compared with the kit's}}

    test kit_corner_without_an_hdll_table_fails {hd written there} -body {
        ::pulsemargin::run::kit_corner_problems $kit_plan {{hd tt_025C_1v80}}
    } -result {{hdll writes no cell at the kit's corner tt_025C_1v80, so no hdll table is compared with the kit's}}

    test kit_corner_with_both_tables_passes {} -body {
        ::pulsemargin::run::kit_corner_problems $kit_plan {{hd tt_025C_1v80} {hdll tt_025C_1v80}}
    } -result {}

    test kit_corner_outside_the_plan_is_not_judged {a plan that writes tt_085C_0v70 alone} -body {
        ::pulsemargin::run::kit_corner_problems [dict create flavours {hd hdll} liberty {corners tt_085C_0v70}] {}
    } -result {}

    test main_job_fails_without_a_table_at_the_kit_corner {both misses listed, nothing written} -setup {
        canned_stages
        proc ::pulsemargin::heldout::read_pending {path} {
            return [dict create hd:liberty:tt_085C_0v70/present {left out whole}]
        }
        stub ::pulsemargin::kit::corner {flavour} {return tt_085C_0v70}
        stub ::pulsemargin::report::write {} {}
        pulsemargin::use_plan trial
        pulsemargin::write_dict [pulsemargin::plan_dir predict slews.dict] {hd {tt_085C_0v70 {1e-10 2e-10}}}
    } -body {
        catch {::pulsemargin::run::main_job [dict replace $plan pending listed] ekv2} message
        set message
    } -cleanup {
        restore
    } -match glob -output {*FAIL hd writes no cell at the kit's corner tt_085C_0v70*held-out gate: pass, 2 listed misses left out*} \
        -result {kit corner check failed: hd writes no cell at the kit's corner tt_085C_0v70, so no hd table is compared with the kit's}

    puts "driver: worker counts"

    test stage_starts_no_more_workers_than_items {2 items under 16 jobs, 40 under 3, none under 3} -setup {
        set saved_jobs [expr {[info exists ::env(PULSE_MARGIN_JOBS)] ? $::env(PULSE_MARGIN_JOBS) : ""}]
        set started {}
        stub ::pulsemargin::run::spawn_workers {plan form stage count} {
            lappend ::driver_test::started $count
        }
    } -body {
        foreach {jobs items} {16 2 3 40 3 0} {
            set ::env(PULSE_MARGIN_JOBS) $jobs
            ::pulsemargin::run::run_workers $plan ekv2 gate $items
        }
        set started
    } -cleanup {
        restore
        if {$saved_jobs eq ""} {
            unset -nocomplain ::env(PULSE_MARGIN_JOBS)
        } else {
            set ::env(PULSE_MARGIN_JOBS) $saved_jobs
        }
    } -result {2 3 0}

    puts "driver: another model form for the report"

    test compare_mode_keeps_records_and_stops {wi records in form.wi.dict, no verdict, no tables} -setup {
        canned_stages
        set ::driver_test::leakage_items {}
    } -body {
        ::pulsemargin::run::main_job $plan wi compare
        set data [pulsemargin::read_dict [pulsemargin::plan_dir report form.wi.dict]]
        set stages [dict get [pulsemargin::read_dict [pulsemargin::plan_dir report stages.wi.dict]] stages]
        list [dict get $data form] [llength [dict get $data records]] [lindex $stages end 0] $leakage_items
    } -cleanup {
        restore
    } -result {wi 2 heldout {}}

    test unknown_mode_fails {a mode that is not write, gate or compare} -body {
        ::pulsemargin::run::main_job $plan ekv2 verdict
    } -returnCodes error -result {unknown run mode verdict: expected write, gate or compare}

    test forms_of_the_default_model_fail {forms without --model} -body {
        ::pulsemargin::run::main {forms --plan ci}
    } -returnCodes error -result {forms compares another model with the default ekv2: give --model}

    puts "driver: leakage that the model cannot give"

    test leakage_without_a_model_value_is_a_miss {a card that finds no operating point, inv_4 at tt_025C_1v80} -setup {
        stub ::pulsemargin::stack::cards_at {process form temp keys} {return {}}
        stub ::pulsemargin::leakage::model_power {state cards vdd {junctions {}}} {error "chain march found no operating points"}
    } -body {
        set leakage [::pulsemargin::run::leakage_stage ekv2 {{hd inv_4 tt_025C_1v80}}]
        set figures [dict get $leakage {hd sky130_fd_sc_hd__inv_4 tt_025C_1v80}]
        list [dict get $figures verdict] [dict get $figures states] [::pulsemargin::heldout::describe_leakage $figures]
    } -cleanup {
        restore
    } -match glob -output * -result {fail 2 {leakage at A=*: the model gives none (chain march found no operating points)}}

    test junctions_of_two_temperatures_in_one_run {inv_4 at tt_025C_1v80 and tt_n40C_0v80} -setup {
        set ::pulsemargin::junction::tables [dict create]
        stub ::pulsemargin::stack::cards_at {process form temp keys} {return {}}
        stub ::pulsemargin::leakage::model_power {state cards vdd {junctions {}}} {return 1e-12}
        stub ::pulsemargin::leakage::measure {jobs} {lrepeat [llength $jobs] 1e-12}
    } -body {
        set before [::pulsemargin::ngspice::counts]
        ::pulsemargin::run::leakage_stage ekv2 {{hd inv_4 tt_025C_1v80} {hd inv_4 tt_n40C_0v80}}
        set after [::pulsemargin::ngspice::counts]
        expr {[lindex $after 0] + [lindex $after 1] - [lindex $before 0] - [lindex $before 1]}
    } -cleanup {
        restore
    } -match glob -output * -result 1

    puts "driver: counts of work done"

    test remembered_results_are_counted {one computed, one reused} -body {
        set saved $::pulsemargin::run::memo_counts
        set ::pulsemargin::run::memo_counts {computed 0 reused 0}
        ::pulsemargin::run::remembered trial a [list [pid] [clock microseconds]] {list 1}
        ::pulsemargin::run::remembered trial a [list [pid] [clock microseconds]] {list 1}
        set key [list [pid] counted]
        ::pulsemargin::run::remembered trial b $key {list 1}
        ::pulsemargin::run::remembered trial b $key {list 1}
        set counts $::pulsemargin::run::memo_counts
        set ::pulsemargin::run::memo_counts $saved
        set counts
    } -match glob -output {trial: b taken from an earlier run with the same code and inputs
} -result {computed 3 reused 1}

    test ngspice_runs_are_counted_as_started_and_cached {one deck twice} -body {
        set deck "count test\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n"
        set before [::pulsemargin::ngspice::counts]
        ::pulsemargin::ngspice::run_decks [list [dict create name first deck $deck]]
        set middle [::pulsemargin::ngspice::counts]
        ::pulsemargin::ngspice::run_decks [list [dict create name second deck $deck]]
        set after [::pulsemargin::ngspice::counts]
        list [::tcl::mathop::- [lindex $middle 0] [lindex $before 0]] \
            [::tcl::mathop::- [lindex $middle 1] [lindex $before 1]] \
            [::tcl::mathop::- [lindex $after 0] [lindex $middle 0]] \
            [::tcl::mathop::- [lindex $after 1] [lindex $middle 1]]
    } -match glob -output * -result {1 0 0 1}

    if {$saved_build eq ""} {
        unset -nocomplain ::env(PULSE_MARGIN_BUILD)
    } else {
        set ::env(PULSE_MARGIN_BUILD) $saved_build
    }
    file delete -force $scratch
}

cleanupTests
namespace delete driver_test
