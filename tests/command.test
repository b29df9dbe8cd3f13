# Command line tests

package require tcltest
namespace import tcltest::*
package require pulsemargin

namespace eval command_test {
    namespace import ::tcltest::*
    set script [file join [::pulsemargin::root] bin pulse-margin]
    set scratch [::pulsemargin::build_dir tests command]
    file delete -force $scratch
    file mkdir [file join $scratch empty_kit]

    # Run the command with some environment changes, return exit code and stderr lines
    proc run_command {changes args} {
        variable script
        variable scratch
        set changes [linsert $changes 0 PULSE_MARGIN_BUILD [file join $scratch build]]
        set saved {}
        foreach {name value} $changes {
            lappend saved $name [expr {[info exists ::env($name)] ? [list $::env($name)] : "-unset"}]
        }
        try {
            foreach {name value} $changes {
                if {$value eq "-unset"} {
                    unset -nocomplain ::env($name)
                } else {
                    set ::env($name) $value
                }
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
        return [list $status [split [string trim $output] \n]]
    }

    puts "command: kit root"

    test pdk_root_unset_prints_one_line {PDK_ROOT not in the environment} -body {
        lassign [run_command {PDK_ROOT -unset} extract] status lines
        list $status [llength $lines] [string match {pulse-margin: PDK_ROOT is not set: set it to *} [lindex $lines 0]]
    } -result {1 1 1}

    test pdk_root_empty_value_prints_one_line {PDK_ROOT set to nothing} -body {
        lassign [run_command {PDK_ROOT {}} run] status lines
        list $status [llength $lines] [string match {*PDK_ROOT is not set*} [lindex $lines 0]]
    } -result {1 1 1}

    test pdk_root_empty_folder_prints_one_line {PDK_ROOT names a folder without the kits} -body {
        lassign [run_command [list PDK_ROOT [file join $scratch empty_kit]] extract] status lines
        list $status [llength $lines] \
            [string match {*holds no sky130A: set PDK_ROOT to the folder that holds sky130A and sky130_fd_sc_hdll} \
                [lindex $lines 0]]
    } -result {1 1 1}

    puts "command: options"

    test plan_without_value_prints_usage {--plan as the last word} -body {
        lassign [run_command {} run --plan] status lines
        list $status [lindex $lines 0] [string match {usage: pulse-margin *} [lindex $lines 1]]
    } -result {1 {pulse-margin: option --plan needs a value} 1}

    test unknown_flag_prints_usage {--fast is no option} -body {
        lassign [run_command {} run --fast] status lines
        list $status [lindex $lines 0] [string match {usage: pulse-margin *} [lindex $lines 1]]
    } -result {1 {pulse-margin: unknown option --fast} 1}

    test stray_argument_fails {a word after the options} -body {
        lassign [run_command {} run --plan ci extra] status lines
        list $status [lindex $lines 0]
    } -result {1 {pulse-margin: unexpected argument extra}}

    test unknown_plan_names_the_plans {plan nokit does not exist} -body {
        lassign [run_command {} run --plan nokit] status lines
        list $status [lindex $lines 0]
    } -result [list 1 "pulse-margin: unknown plan \"nokit\": expected one of [join [::pulsemargin::run::plan_names] {, }], or the path of a plan file"]

    test usage_lists_existing_plans_only {every plan under plans/ and nothing else} -body {
        set names [lmap path [lsort [glob -directory [file join [::pulsemargin::root] plans] *.tcl]] {
            file rootname [file tail $path]
        }]
        set text [::pulsemargin::run::usage]
        regexp {one of: ([^(]*) \(default ci\), or a plan file} $text -> listed
        expr {[string map {{, } { }} [string trim $listed]] eq $names}
    } -result 1

    test no_arguments_prints_usage {the bare command} -body {
        lassign [run_command {}] status lines
        list $status [string match {pulse-margin: usage: *} [lindex $lines 0]]
    } -result {1 1}

    file delete -force $scratch
}

cleanupTests
namespace delete command_test
