package require tcltest
namespace import tcltest::*
package require pulsemargin

namespace eval runner_test {
    namespace import ::tcltest::*

    puts "runner: parallel test files"

    # A scratch tests folder with the runner and the given files
    proc scratch {name files} {
        set path [::pulsemargin::build_dir tests runner $name tests]
        file delete -force [file dirname $path]
        file mkdir $path
        file copy [file join [::pulsemargin::root] tests all.tcl] $path
        dict for {file text} $files {
            ::pulsemargin::write_file [file join $path $file] $text
        }
        return $path
    }

    # Exit status and output of the runner in a scratch folder
    proc run_runner {path} {
        set status 0
        if {[catch {exec env PULSE_MARGIN_JOBS=2 [info nameofexecutable] [file join $path all.tcl] 2>@1} output]} {
            set status 1
            regsub {\n?child process exited abnormally$} $output {} output
        }
        return [list $status $output]
    }

    set header "package require tcltest\nnamespace import tcltest::*\n"
    set passing "${header}test one {} -body {expr {1 + 1}} -result 2\ncleanupTests\n"

    test passing_file_passes {one file, one test} -body {
        lassign [run_runner [scratch pass [dict create a.test $passing]]] status output
        list $status [lindex [split [string trim $output] \n] end]
    } -result {0 {1 passed, 0 failed}}

    test failing_test_fails {a test whose result is wrong} -body {
        set text "${header}test one {} -body {expr {1 + 1}} -result 3\ncleanupTests\n"
        lassign [run_runner [scratch fail [dict create a.test $passing b.test $text]]] status output
        list $status [lindex [split [string trim $output] \n] end]
    } -result {1 {1 passed, 1 failed}}

    test file_that_exits_early_fails {no counts line} -body {
        set text "${header}test one {} -body {expr {1 + 1}} -result 2\nexit 0\n"
        lassign [run_runner [scratch exit [dict create a.test $text]]] status output
        list $status [string match {*error in a.test: no counts line*} $output]
    } -result {1 1}

    test file_with_an_error_fails {a command that does not exist} -body {
        set text "${header}no_such_command\n"
        lassign [run_runner [scratch error [dict create a.test $text]]] status output
        list $status [string match {*error in a.test: invalid command name "no_such_command"*} $output]
    } -result {1 1}

    test output_follows_file_order {the first file finishes last} -body {
        set slow "${header}after 1500\ntest slow {} -body {expr {1}} -result 1\ncleanupTests\n"
        lassign [run_runner [scratch order [dict create a.test $slow b.test $passing]]] status output
        list $status [expr {[string first "== a.test" $output] < [string first "== b.test" $output]}] \
            [expr {[string first "-- b.test finished" $output] < [string first "-- a.test finished" $output]}]
    } -result {0 1 1}

    puts "runner: files that print a counts line of their own"

    proc fixture {name} {
        ::pulsemargin::read_file [file join [::pulsemargin::root] tests cases runner $name]
    }

    test fake_counts_line_ahead_fails {counts line of 1 passed printed ahead of a failing test} -body {
        lassign [run_runner [scratch fake_first [dict create a.test [fixture fake_counts_first.test]]]] status output
        list $status [lindex [split [string trim $output] \n] end]
    } -result {1 {0 passed, 1 failed}}

    test fake_counts_line_after_fails {counts line of 1 passed printed after the runner's own} -body {
        lassign [run_runner [scratch fake_last [dict create a.test [fixture fake_counts_last.test]]]] status output
        list $status [regexp {\ncounts [0-9]+-[0-9]+: 0 passed, 1 failed, 0 skipped\ncounts: 1 passed} $output] \
            [lindex [split [string trim $output] \n] end]
    } -result {1 1 {0 passed, 1 failed}}

    file delete -force [::pulsemargin::build_dir tests runner]
}

cleanupTests
namespace delete runner_test
