# ngspice run pool tests

package require tcltest
namespace import tcltest::*
package require pulsemargin

# Use a build folder of its own
set saved_build [expr {[info exists env(PULSE_MARGIN_BUILD)] ? $env(PULSE_MARGIN_BUILD) : ""}]
set saved_jobs [expr {[info exists env(PULSE_MARGIN_JOBS)] ? $env(PULSE_MARGIN_JOBS) : ""}]
set test_build [file join [pulsemargin::root] build test-ngspice.[pid]]
file delete -force $test_build
set env(PULSE_MARGIN_BUILD) $test_build
set env(PULSE_MARGIN_JOBS) 3
set case_dir [file join [pulsemargin::root] tests cases ngspice]

proc case_template {name} {
    return [file join $::case_dir $name]
}

proc edge_deck {edge factor} {
    set stop [expr {1.5e-9 * $factor}]
    return [pulsemargin::ngspice::render [case_template edge_window.sp] \
        [list {{{edge}}} $edge {{{edge_end}}} [expr {$edge + 1e-10}] {{{stop}}} $stop]]
}

proc error_of {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return $message
}

################################################################

puts "section lines"

test section-lines-tt-includes-absolute-paths {} -body {
    set lines [split [pulsemargin::ngspice::section_lines tt] \n]
    set includes 0
    foreach line $lines {
        if {[regexp {^\.include "(.*)"$} $line -> path]} {
            incr includes
            if {[file pathtype $path] ne "absolute" || ![file isfile $path]} {
                return "bad include $path"
            }
        }
    }
    list [expr {$includes > 10}] \
        [expr {[lsearch -regexp $lines {(?i)^\.param\s+mc_mm_switch\s*=}] >= 0}]
} -result {1 1}

test section-lines-differ-by-corner {} -body {
    set tt [pulsemargin::ngspice::section_lines tt]
    set ss [pulsemargin::ngspice::section_lines ss]
    list [expr {$tt ne $ss}] [string match *parameters_fet_ss.spice* $ss]
} -result {1 1}

test section-lines-unknown-section-fails {} -body {
    error_of {pulsemargin::ngspice::section_lines nokit}
} -match glob -result {section nokit not found in *sky130.lib.spice}

test section-lines-section-name-is-exact {} -body {
    error_of {pulsemargin::ngspice::section_lines t}
} -match glob -result {section t not found in *}

################################################################

puts "templates and .spiceinit"

test render-fills-placeholders {} -body {
    set deck [edge_deck 3e-9 1]
    list [string match "\\* Input edge*" $deck] [expr {[string first "\{\{" $deck] >= 0}] \
        [string match "*tran 10p 1.5e-9\n*" $deck]
}  -result {1 0 1}

test render-leftover-placeholder-fails {} -body {
    error_of {pulsemargin::ngspice::render [case_template edge_window.sp] \
        [list {{{edge}}} 3e-9 {{{stop}}} 1e-9]}
} -match glob -result {deck template *edge_window.sp: placeholder {{edge_end}} left unfilled}

test render-single-braced-key-fails {} -body {
    error_of {pulsemargin::ngspice::render [case_template edge_window.sp] [list {{edge}} 3e-9]}
} -match glob -result {deck template *edge_window.sp: "{edge}" is not a {{name}} placeholder}

test render-missing-title-fails {} -body {
    error_of {pulsemargin::ngspice::render [case_template no_title.sp] {}}
} -match glob -result {deck template *no_title.sp: first line is not a title line*}

test render-missing-template-fails {} -body {
    error_of {pulsemargin::ngspice::render no_such_deck.sp {}}
} -match glob -result {cannot read *decks/no_such_deck.sp}

test spiceinit-sets-one-thread {} -body {
    split [string trim [pulsemargin::ngspice::spiceinit_text]] \n
} -result {{set num_threads=1} {set ng_nomodcheck} {set ngbehavior=hsa} {set numdgt=10} {set norefvalue}}

################################################################

puts "run pool and cache"

test dr14-section-lines-match-lib-load {} -body {
    set template [case_template nfet_current.sp]
    set section_deck [pulsemargin::ngspice::render $template \
        [list {{{models}}} [pulsemargin::ngspice::section_lines tt]]]
    set lib_deck [pulsemargin::ngspice::render $template \
        [list {{{models}}} ".lib \"[pulsemargin::ngspice::combined_lib]\" tt"]]
    set results [pulsemargin::ngspice::run_decks [list \
        [dict create name "nfet_01v8 tt section" deck $section_deck] \
        [dict create name "nfet_01v8 tt lib" deck $lib_deck]]]
    set section_id [dict get [lindex $results 0] measures id]
    set lib_id [dict get [lindex $results 1] measures id]
    puts "  drain current $section_id A (section lines), $lib_id A (.lib)"
    list [expr {$section_id > 1e-8}] \
        [expr {abs($section_id - $lib_id) <= 1e-6 * abs($lib_id)}]
} -result {1 1}

test dr16-run-folder-has-one-thread-spiceinit {} -body {
    set result [pulsemargin::ngspice::run_deck "edge 1" [edge_deck 1e-9 1]]
    set lines [split [pulsemargin::read_file [file join [dict get $result dir] .spiceinit]] \n]
    list [dict get $result status] [expr {"set num_threads=1" in $lines}] \
        [file isfile [file join [dict get $result dir] deck.sp]]
} -result {ok 1 1}

test run-reports-measure {} -body {
    set result [pulsemargin::ngspice::run_deck "edge 1" [edge_deck 1e-9 1]]
    expr {abs([dict get $result measures t_edge] - 1.05e-9) < 1e-12}
} -result 1

test cache-second-run-starts-no-ngspice {} -body {
    set deck [edge_deck 1.2e-9 1]
    set first [pulsemargin::ngspice::run_deck "edge 1.2" $deck]
    set log_path [file join [dict get $first dir] ngspice.log]
    set mtime [file mtime $log_path]
    set starts $pulsemargin::ngspice::start_count
    after 1100
    set second [pulsemargin::ngspice::run_deck "edge 1.2" $deck]
    list [dict get $first cached] [dict get $second cached] \
        [expr {$pulsemargin::ngspice::start_count - $starts}] \
        [expr {[file mtime $log_path] == $mtime}] \
        [expr {[dict get $first key] eq [dict get $second key]}] \
        [expr {[dict get $first measures] eq [dict get $second measures]}]
} -result {0 1 0 1 1 1}

test sha256-of-known-text {the digest of abc, and of a micro sign as UTF-8} -body {
    list [pulsemargin::ngspice::sha256_hex abc] [pulsemargin::ngspice::sha256_hex \u00b5]
} -result {ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad 5a072f1be4c3ee04849a9ad686b287d12d6a99dc4eba13c7a2ca1844e7923a0a}

test cache-changed-deck-gets-new-key {} -body {
    set first [pulsemargin::ngspice::run_deck "edge 1.2" [edge_deck 1.2e-9 1]]
    set second [pulsemargin::ngspice::run_deck "edge 1.3" [edge_deck 1.3e-9 1]]
    list [expr {[dict get $first key] ne [dict get $second key]}] [dict get $second cached]
} -result {1 0}

test cache-key-follows-loaded-file {} -body {
    set model [file join $test_build model.spice]
    pulsemargin::write_file $model "* empty model file\n"
    set deck [pulsemargin::ngspice::render [case_template missing_include.sp] \
        [list {{{path}}} $model]]
    set before [pulsemargin::ngspice::cache_key $deck]
    pulsemargin::write_file $model "* empty model file, longer\n"
    set after [pulsemargin::ngspice::cache_key $deck]
    expr {$before ne $after}
} -result 1

test batch-runs-duplicate-deck-once {} -body {
    set deck [edge_deck 1.4e-9 1]
    set starts $pulsemargin::ngspice::start_count
    set results [pulsemargin::ngspice::run_decks [list \
        [dict create name first deck $deck] [dict create name second deck $deck]]]
    list [expr {$pulsemargin::ngspice::start_count - $starts}] \
        [lmap result $results {dict get $result name}] \
        [lmap result $results {dict get $result status}]
} -result {1 {first second} {ok ok}}

test batch-keeps-job-order {} -body {
    set jobs {}
    foreach edge {1.9e-9 1.5e-9 1.7e-9 1.6e-9 1.8e-9} {
        lappend jobs [dict create name "edge $edge" deck [edge_deck $edge 2]]
    }
    set results [pulsemargin::ngspice::run_decks $jobs]
    lmap result $results {format %.3g [expr {[dict get $result measures t_edge] - 5e-11}]}
} -result {1.9e-09 1.5e-09 1.7e-09 1.6e-09 1.8e-09}

test failed-run-leaves-no-cache-entry {} -body {
    set deck [pulsemargin::ngspice::render [case_template missing_include.sp] \
        [list {{{path}}} [file join $test_build no_such_model.spice]]]
    set result [pulsemargin::ngspice::run_deck "missing include" $deck]
    set key [dict get $result key]
    list [dict get $result status] [dict get $result cached] \
        [file exists [pulsemargin::build_dir runs $key]] \
        [file isfile [pulsemargin::build_dir runs $key.failed ngspice.log]] \
        [string match "*Could not find include file*" [dict get $result log]] \
        [llength [glob -nocomplain -directory [pulsemargin::build_dir runs] *.tmp.*]]
} -result {failed 0 0 1 1 0}

test failed-run-is-run-again {} -body {
    set deck [pulsemargin::ngspice::render [case_template missing_include.sp] \
        [list {{{path}}} [file join $test_build no_such_model.spice]]]
    set starts $pulsemargin::ngspice::start_count
    set result [pulsemargin::ngspice::run_deck "missing include" $deck]
    list [dict get $result status] [expr {$pulsemargin::ngspice::start_count - $starts}]
} -result {failed 1}

test job-limit-zero-fails {} -body {
    set env(PULSE_MARGIN_JOBS) 0
    error_of {pulsemargin::ngspice::run_deck "edge 1" [edge_deck 1e-9 1]}
} -cleanup {
    set env(PULSE_MARGIN_JOBS) 3
} -result {PULSE_MARGIN_JOBS = "0" is not a positive whole number}

test job-limit-one-runs {} -body {
    set env(PULSE_MARGIN_JOBS) 1
    set results [pulsemargin::ngspice::run_decks [list \
        [dict create name a deck [edge_deck 2.1e-9 2]] \
        [dict create name b deck [edge_deck 2.2e-9 2]]]]
    lmap result $results {dict get $result status}
} -cleanup {
    set env(PULSE_MARGIN_JOBS) 3
} -result {ok ok}

test job-without-deck-fails {} -body {
    error_of {pulsemargin::ngspice::run_decks {{name lonely}}}
} -match glob -result {ngspice job "name lonely" has no deck}

################################################################

puts "measures"

test measures-take-first-number-and-skip-failed {} -body {
    set log [pulsemargin::read_file [case_template measure_output.txt]]
    pulsemargin::ngspice::parse_measures $log
} -result {d_rise 1.23456e-10 vmax 0.7999 -i(vd) 4.68587e-7}

################################################################

puts "waveform files"

test wrdata-reads-rows {} -body {
    pulsemargin::ngspice::read_wrdata [case_template waveform.txt]
} -result {{0.0 0.0 1.8} {1e-11 0.0125 1.799} {2e-11 0.025 1.7975}}

test wrdata-garbled-row-fails {} -body {
    error_of {pulsemargin::ngspice::read_wrdata [case_template garbled_waveform.txt]}
} -match glob -result {*garbled_waveform.txt line 2: "1.25000000#e-02" is not a finite number}

test wrdata-short-row-fails {} -body {
    error_of {pulsemargin::ngspice::read_wrdata [case_template short_waveform.txt]}
} -match glob -result {*short_waveform.txt line 3: 2 columns, expected 3}

test wrdata-missing-file-fails {} -body {
    error_of {pulsemargin::ngspice::read_wrdata [case_template no_such_waveform.txt]}
} -match glob -result {cannot read *no_such_waveform.txt}

################################################################

puts "cache integrity (fake ngspice on PATH)"

# Put a fake ngspice first on PATH, with the given shell body
proc fake_ngspice {body} {
    set bin [file join $::test_build fake-bin]
    file mkdir $bin
    pulsemargin::write_file [file join $bin ngspice] "#!/bin/sh\n$body\n"
    file attributes [file join $bin ngspice] -permissions 0755
    set ::env(PATH) $bin:$::saved_path
}
set saved_path $env(PATH)

test declared-outputs-of-a-deck {measures, plain printed vectors and wrdata globs} -body {
    pulsemargin::ngspice::declared_outputs [join {
        "* title: meas tran not_a_measure when v(a)=1"
        "meas tran T_Edge when v(a)=0.5 rise=1"
        ".measure dc vin_0_1 when v(y)=0.9 cross=1"
        "print rows_0 real(i(vout)) leakage_vpwr"
        "  wrdata sweep_{$temp_c}.dat i(vd)"
        "wrdata grid.dat i(vd)"
    } \n]
} -result {{leakage_vpwr rows_0 t_edge vin_0_1} {grid.dat sweep_*.dat}}

test quiet-run-is-kept-apart-and-run-again {exit 0 with no output, then the real ngspice} -body {
    set deck [edge_deck 2.6e-9 2]
    fake_ngspice "exit 0"
    set quiet [pulsemargin::ngspice::run_deck "edge 2.6" $deck]
    set env(PATH) $saved_path
    set starts $pulsemargin::ngspice::start_count
    set real [pulsemargin::ngspice::run_deck "edge 2.6" $deck]
    set key [dict get $quiet key]
    list [dict get $quiet status] [dict get $quiet reason] \
        [file isdirectory [pulsemargin::build_dir runs $key.incomplete]] \
        [dict get $real status] [dict get $real cached] [expr {$pulsemargin::ngspice::start_count - $starts}] \
        [format %.4g [dict get $real measures t_edge]]
} -cleanup {
    set env(PATH) $saved_path
} -result {incomplete {no t_edge in its output; ngspice printed: nothing} 1 ok 0 1 2.65e-09}

test nan-measure-is-incomplete {a measure printed as nan} -body {
    fake_ngspice "echo 'Circuit: fake'\necho 't_edge = nan'\nexit 0"
    set result [pulsemargin::ngspice::run_deck "edge 2.7" [edge_deck 2.7e-9 2]]
    list [dict get $result status] [dict get $result reason] \
        [file exists [pulsemargin::build_dir runs [dict get $result key]]]
} -cleanup {
    set env(PATH) $saved_path
} -result {incomplete {no t_edge in its output; ngspice printed: Circuit: fake | t_edge = nan} 0}

test missing-wrdata-file-is-incomplete {a deck that writes a file, run by an ngspice that writes none} -body {
    fake_ngspice "echo 'x = 1'\nexit 0"
    set deck "* wrdata check\n.control\nlet x = 1\nprint x\nwrdata out_{\$n}.dat x\n.endc\n.end\n"
    set result [pulsemargin::ngspice::run_deck "wrdata" $deck]
    list [dict get $result status] [dict get $result reason]
} -cleanup {
    set env(PATH) $saved_path
} -result {incomplete {no out_*.dat in its output; ngspice printed: x = 1}}

test edited-cache-entry-runs-again {one value of a cached log changed} -body {
    set deck [edge_deck 2.8e-9 2]
    set first [pulsemargin::ngspice::run_deck "edge 2.8" $deck]
    set log_path [file join [dict get $first dir] ngspice.log]
    set text [pulsemargin::read_file $log_path]
    regsub {t_edge\s*=\s*2\.8} $text {t_edge = 9.8} text
    pulsemargin::write_file $log_path $text
    set starts $pulsemargin::ngspice::start_count
    set second [pulsemargin::ngspice::run_deck "edge 2.8" $deck]
    list [dict get $first cached] [dict get $second cached] [expr {$pulsemargin::ngspice::start_count - $starts}] \
        [format %.4g [dict get $second measures t_edge]] \
        [pulsemargin::ngspice::entry_intact [pulsemargin::build_dir runs [dict get $second key]]]
} -result {0 0 1 2.85e-09 1}

test entry-without-checksums-runs-again {result.sha256 removed} -body {
    set deck [edge_deck 2.9e-9 2]
    set first [pulsemargin::ngspice::run_deck "edge 2.9" $deck]
    file delete [file join [dict get $first dir] result.sha256]
    set starts $pulsemargin::ngspice::start_count
    set second [pulsemargin::ngspice::run_deck "edge 2.9" $deck]
    list [dict get $second cached] [expr {$pulsemargin::ngspice::start_count - $starts}]
} -result {0 1}

test intact-entry-is-read-from-the-cache {same deck twice} -body {
    set deck [edge_deck 2.4e-9 2]
    pulsemargin::ngspice::run_deck "edge 2.4" $deck
    set starts $pulsemargin::ngspice::start_count
    set second [pulsemargin::ngspice::run_deck "edge 2.4" $deck]
    list [dict get $second cached] [expr {$pulsemargin::ngspice::start_count - $starts}]
} -result {1 0}

# Restore the environment
file delete -force $test_build
foreach {name saved} [list PULSE_MARGIN_BUILD $saved_build PULSE_MARGIN_JOBS $saved_jobs] {
    if {$saved eq ""} {
        unset -nocomplain env($name)
    } else {
        set env($name) $saved
    }
}

cleanupTests
