# Test runner

# With no arguments each test file runs in a tclsh of its own, as many at
# once as there are cores (or PULSE_MARGIN_JOBS), and each file's output is
# printed whole, in file order. With --file the one file runs here.

set runner [file normalize [info script]]
set test_dir [file dirname $runner]
lappend auto_path [file join [file dirname $test_dir] lib]

namespace eval test_runner {
    variable passed 0
    variable failed 0
    variable skipped 0
    variable outputs [dict create]
    variable running 0
    variable done 0

    # Tag each file's counts line with a token made afresh for every run,
    # because a test file can print a line that looks like the counts line,
    # before or after the runner's own
    variable token "[pid]-[clock microseconds]"
}

# One file in this process, its counts line tagged with the parent's token
proc test_runner::run_one {path arguments} {
    set token ""
    if {[lindex $arguments 0] eq "--token"} {
        set token " [lindex $arguments 1]"
        set arguments [lrange $arguments 2 end]
    }
    package require tcltest 2.5
    namespace eval :: {namespace import tcltest::*}
    tcltest::configure -testdir [file dirname $path] -singleproc 1 -verbose {start pass error} {*}$arguments
    proc ::tcltest::cleanupTestsHook {} {
        variable numTests
        incr ::test_runner::passed $numTests(Passed)
        incr ::test_runner::failed $numTests(Failed)
        incr ::test_runner::skipped $numTests(Skipped)
    }
    if {[catch {uplevel #0 [list source $path]} message]} {
        puts "error in [file tail $path]: $message"
        incr ::test_runner::failed
    }
    puts "counts$token: $::test_runner::passed passed, $::test_runner::failed failed, $::test_runner::skipped skipped"
}

# Parallel runs of every file
proc test_runner::start {path arguments} {
    variable outputs
    variable running
    variable token
    set channel [open [list | [info nameofexecutable] $::runner --file $path --token $token {*}$arguments 2>@1] r]
    fconfigure $channel -blocking 0
    dict set outputs $path [dict create channel $channel text {} status {}]
    fileevent $channel readable [list test_runner::collect $path]
    incr running
}

proc test_runner::collect {path} {
    variable outputs
    variable running
    variable done
    set channel [dict get $outputs $path channel]
    dict set outputs $path text "[dict get $outputs $path text][read $channel]"
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status ok
    if {[catch {close $channel} message]} {
        set status "exited with an error: $message"
    }
    dict set outputs $path status $status
    puts "-- [file tail $path] finished"
    flush stdout
    incr running -1
    incr done
}

# Counts of one finished file, or a failure where they are missing
proc test_runner::tally {path} {
    variable outputs
    variable passed
    variable failed
    variable skipped
    variable token
    set text [dict get $outputs $path text]
    set status [dict get $outputs $path status]
    puts "== [file tail $path]"
    puts -nonewline $text
    if {![regexp -line "^counts $token: (\\d+) passed, (\\d+) failed, (\\d+) skipped\$" $text -> file_passed file_failed file_skipped]} {
        puts "error in [file tail $path]: no counts line ($status)"
        incr failed
        return
    }
    incr passed $file_passed
    incr failed $file_failed
    incr skipped $file_skipped
    if {$status ne "ok" && $file_failed == 0} {
        puts "error in [file tail $path]: $status"
        incr failed
    }
}

# Parallel files
# The runner reads PULSE_MARGIN_JOBS by the product's rule without loading
# the product, so that a runner copied alone still runs.
proc test_runner::job_limit {} {
    if {[info exists ::env(PULSE_MARGIN_JOBS)]} {
        set limit $::env(PULSE_MARGIN_JOBS)
        if {![regexp {^[1-9][0-9]*$} $limit]} {
            error "PULSE_MARGIN_JOBS = \"$limit\" is not a positive whole number"
        }
        return $limit
    }
    return [string trim [exec nproc]]
}

proc test_runner::run_all {test_dir arguments} {
    variable outputs
    variable running
    variable done
    set files [lsort [glob -directory $test_dir *.test]]
    set limit [job_limit]
    set waiting $files
    set next 0
    while {[llength $waiting] || $running} {
        while {$running < $limit && [llength $waiting]} {
            start [lindex $waiting 0] $arguments
            set waiting [lrange $waiting 1 end]
        }
        vwait test_runner::done

        # Print finished files in order
        while {$next < [llength $files]} {
            set path [lindex $files $next]
            if {![dict exists $outputs $path] || [dict get $outputs $path status] eq ""} {
                break
            }
            tally $path
            incr next
        }
    }
}

if {[lindex $argv 0] eq "--file"} {
    test_runner::run_one [lindex $argv 1] [lrange $argv 2 end]
    exit 0
}
test_runner::run_all $test_dir $argv

set passed $::test_runner::passed
set failed $::test_runner::failed
set skipped $::test_runner::skipped
if {$skipped > 0} {
    puts "$skipped skipped, counted as failed"
    incr failed $skipped
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
