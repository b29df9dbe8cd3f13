package require tcltest
namespace import tcltest::*
package require pulsemargin

# Scratch projects under build
proc make_scratch {name} {
    set path [pulsemargin::build_dir tests make $name]
    file delete -force $path
    file mkdir $path
    return $path
}

proc make_remove_scratch {name} {
    file delete -force [pulsemargin::build_dir tests make $name]
}

# Copy the Makefile and fill a build folder
proc make_scratch_build {name} {
    set path [make_scratch $name]
    file copy [file join [pulsemargin::root] Makefile] $path
    foreach folder {runs/0a1b pyenv/bin lib/hd/tt_025C_1v80 report models} {
        file mkdir [file join $path build $folder]
    }
    close [open [file join $path build runs 0a1b result.txt] w]
    close [open [file join $path build stray.txt] w]
    return $path
}

proc make_listing {path} {
    lsort [glob -nocomplain -tails -directory [file join $path build] *]
}

test make-check-runs-stages-in-order {make check runs tests, the CI plan, the refit and both sign-off runs in that order} -body {
    set text [exec make --no-print-directory -n -C [pulsemargin::root] check]
    set positions {}
    foreach command {
        {tclsh tests/all.tcl}
        {-m unittest discover -s check}
        {bin/pulse-margin run --plan ci}
        {check/refit.py build/plans/ci/models}
        {signoff run signoff/}
    } {
        lappend positions [string first $command $text]
    }
    list [expr {[lsearch $positions -1] < 0}] [expr {$positions eq [lsort -integer $positions]}]
} -result {1 1}

test make-signoff-names-both-configurations {the signoff target runs hd and hdll} -body {
    set text [exec make --no-print-directory -n -C [pulsemargin::root] signoff]
    list [string match {*for config in hd hdll*} $text] [string match {*signoff run signoff/$config.toml*} $text]
} -result {1 1}

test make-clean-keeps-runs-and-pyenv {make clean keeps the ngspice cache and the venv} -body {
    set path [make_scratch_build clean]
    exec make --no-print-directory -C $path clean
    list [make_listing $path] [file exists [file join $path build runs 0a1b result.txt]]
} -cleanup {
    make_remove_scratch clean
} -result {{pyenv runs} 1}

test make-clean-without-build-passes {make clean in a tree without build succeeds} -body {
    set path [make_scratch clean_empty]
    file copy [file join [pulsemargin::root] Makefile] $path
    exec make --no-print-directory -C $path clean
    file exists [file join $path build]
} -cleanup {
    make_remove_scratch clean_empty
} -result 0

test make-distclean-removes-build {make distclean removes the cache and the venv too} -body {
    set path [make_scratch_build distclean]
    exec make --no-print-directory -C $path distclean
    file exists [file join $path build]
} -cleanup {
    make_remove_scratch distclean
} -result 0

test ci-run-is-valid-bash {.ci/run parses} -body {
    exec bash -n [file join [pulsemargin::root] .ci run]
} -result {}

test ci-run-fails-without-pending {.ci/run stops at once when signoff/pending is absent} -body {
    set path [make_scratch ci_no_pending]
    file mkdir [file join $path .ci]
    file copy [file join [pulsemargin::root] .ci run] [file join $path .ci run]
    set status [catch {exec bash -c "cd '$path' && bash .ci/run" </dev/null 2>@1} output]
    list $status [string match {*signoff/pending is absent*} $output]
} -cleanup {
    make_remove_scratch ci_no_pending
} -result {1 1}

test ci-run-prints-pending-before-anything-else {.ci/run opens the log with the rows of signoff/pending} -body {
    set text [pulsemargin::read_file [file join [pulsemargin::root] .ci run]]
    set pending [string first {cat signoff/pending} $text]
    set install [string first {apt-get update} $text]
    set check [string first {make check} $text]
    expr {$pending > 0 && $pending < $install && $install < $check}
} -result 1

# Corners of a sign-off configuration, each {name lib-line}
proc toml_corners {path} {
    set corners {}
    set text [pulsemargin::read_file $path]
    foreach block [lrange [split [string map {{[[corner]]} \x01} $text] \x01] 1 end] {
        set end [string first "\n\[" $block]
        if {$end >= 0} {
            set block [string range $block 0 $end]
        }
        if {![regexp -line {^name = "([^"]+)"} $block -> name]} {
            continue
        }
        set lib ""
        regexp -line {^lib = (.*)$} $block -> lib
        lappend corners $name $lib
    }
    return $corners
}

puts "make: sign-off at the kit's corner"

test signoff-reads-every-flavour-at-the-kit-corner {each flavour's configuration names the CI plan's Liberty at the kit's corner} -body {
    set plan [pulsemargin::run::load_plan ci]
    set result {}
    foreach flavour [dict get $plan flavours] {
        set corner [pulsemargin::kit::corner $flavour]
        set corners [toml_corners [file join [pulsemargin::root] signoff $flavour.toml]]
        set lib [expr {[dict exists $corners $corner] ? [dict get $corners $corner] : ""}]
        lappend result $flavour [string match "*build/plans/ci/lib/$flavour/$corner/\\*.lib*" $lib]
    }
    set result
} -result {hd 1 hdll 1}

cleanupTests
