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
    pulsemargin::ngspice::forget_digests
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

test job-limit-refuses-all-but-decimal-counts {zero, a word, hex, spaces, a leading zero, a sign, empty} -body {
    lmap value {0 abc 0x2 { 2} {2 } 010 -1 +2 {}} {
        set env(PULSE_MARGIN_JOBS) $value
        error_of {pulsemargin::ngspice::job_limit}
    }
} -cleanup {
    set env(PULSE_MARGIN_JOBS) 3
} -result [list \
    {PULSE_MARGIN_JOBS = "0" is not a positive whole number} \
    {PULSE_MARGIN_JOBS = "abc" is not a positive whole number} \
    {PULSE_MARGIN_JOBS = "0x2" is not a positive whole number} \
    {PULSE_MARGIN_JOBS = " 2" is not a positive whole number} \
    {PULSE_MARGIN_JOBS = "2 " is not a positive whole number} \
    {PULSE_MARGIN_JOBS = "010" is not a positive whole number} \
    {PULSE_MARGIN_JOBS = "-1" is not a positive whole number} \
    {PULSE_MARGIN_JOBS = "+2" is not a positive whole number} \
    {PULSE_MARGIN_JOBS = "" is not a positive whole number}]

test job-limit-reads-decimal-counts {} -body {
    lmap value {1 10 12} {
        set env(PULSE_MARGIN_JOBS) $value
        pulsemargin::ngspice::job_limit
    }
} -cleanup {
    set env(PULSE_MARGIN_JOBS) 3
} -result {1 10 12}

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

puts "cache key by content"

set key_dir [file join $test_build key-files]

# Rewrite a file with text of the same size, keeping its modification time
proc rewrite_in_place {path text} {
    if {[string length $text] != [file size $path]} {
        error "$path: new text is [string length $text] bytes, the file [file size $path]"
    }
    set mtime [file mtime $path]
    pulsemargin::write_file $path $text
    file mtime $path $mtime
}

# Key of a deck as a fresh process would see it
proc fresh_key {deck} {
    pulsemargin::ngspice::forget_digests
    return [pulsemargin::ngspice::cache_key $deck]
}

# Deck that includes one file
proc include_deck {path} {
    return "* include check\n.include \"$path\"\nV1 a 0 1\nR1 a 0 1k\n.end\n"
}

test cache-key-follows-same-size-edit {loaded file rewritten with its size and time} -body {
    set model [file join $key_dir plain.spice]
    pulsemargin::write_file $model "* plain\n.param x=1\n"
    set deck [include_deck $model]
    set before [fresh_key $deck]
    rewrite_in_place $model "* plain\n.param x=2\n"
    expr {$before ne [fresh_key $deck]}
} -result 1

test cache-key-follows-nested-include {B, included by A on a relative path, rewritten with its size and time} -body {
    set outer [file join $key_dir nested a.spice]
    set inner [file join $key_dir nested models b.spice]
    pulsemargin::write_file $outer "* a\n.include \"models/b.spice\"\n"
    pulsemargin::write_file $inner "* b\n.param y=1\n"
    set deck [include_deck $outer]
    set before [fresh_key $deck]
    rewrite_in_place $inner "* b\n.param y=2\n"
    list [expr {$before ne [fresh_key $deck]}] \
        [lmap path [pulsemargin::ngspice::loaded_files $deck] {file tail $path}]
} -result {1 {a.spice b.spice}}

test cache-key-ignores-unloaded-file {a file beside the loaded ones} -body {
    set outer [file join $key_dir unloaded a.spice]
    set other [file join $key_dir unloaded other.spice]
    pulsemargin::write_file $outer "* a\n.inc b.spice\n"
    pulsemargin::write_file [file join $key_dir unloaded b.spice] "* b\n"
    pulsemargin::write_file $other "* other\n.param z=1\n"
    set deck [include_deck $outer]
    set before [fresh_key $deck]
    pulsemargin::write_file $other "* other, longer\n.param z=2\n"
    expr {$before eq [fresh_key $deck]}
} -result 1

test cache-key-follows-only-the-loaded-section {.lib FILE one, with section two beside it} -body {
    set library [file join $key_dir sections library.spice]
    pulsemargin::write_file $library [join {
        "* two sections"
        ".lib one"
        ".include 'one.spice'"
        ".endl one"
        ".lib two"
        ".include two.spice"
        ".endl two"
    } \n]\n
    pulsemargin::write_file [file join $key_dir sections one.spice] "* one\n.param v=1\n"
    pulsemargin::write_file [file join $key_dir sections two.spice] "* two\n.param v=1\n"
    set deck "* section check\n.lib \"$library\" one\n.end\n"
    set before [fresh_key $deck]
    rewrite_in_place [file join $key_dir sections two.spice] "* two\n.param v=2\n"
    set after_two [fresh_key $deck]
    rewrite_in_place [file join $key_dir sections one.spice] "* one\n.param v=2\n"
    set after_one [fresh_key $deck]
    list [expr {$before eq $after_two}] [expr {$after_two ne $after_one}] \
        [lmap path [pulsemargin::ngspice::loaded_files $deck] {file tail $path}]
} -result {1 1 {library.spice one.spice}}

test cache-key-include-cycle-ends {A includes B, which includes A} -body {
    set outer [file join $key_dir cycle a.spice]
    pulsemargin::write_file $outer "* a\n.include b.spice\n"
    pulsemargin::write_file [file join $key_dir cycle b.spice] "* b\n.include \"a.spice\"\n"
    set deck [include_deck $outer]
    list [regexp {^[0-9a-f]{64}$} [fresh_key $deck]] \
        [lmap path [pulsemargin::ngspice::loaded_files $deck] {file tail $path}]
} -result {1 {a.spice b.spice}}

test cache-key-of-missing-nested-file {the key is made, and changes once the file is there} -body {
    set outer [file join $key_dir missing a.spice]
    set absent [file join $key_dir missing absent.spice]
    file delete $absent
    pulsemargin::write_file $outer "* a\n.include absent.spice\n"
    set deck [include_deck $outer]
    set before [fresh_key $deck]
    pulsemargin::write_file $absent "* now here\n"
    list [regexp {^[0-9a-f]{64}$} $before] [expr {$before ne [fresh_key $deck]}]
} -result {1 1}

test cache-key-of-tt-section-reaches-nested-kit-files {timed on a first and a second key} -body {
    set deck "* tt section\n[pulsemargin::ngspice::section_lines tt]\n.end\n"
    pulsemargin::ngspice::forget_digests
    set started [clock microseconds]
    set first [pulsemargin::ngspice::cache_key $deck]
    set middle [clock microseconds]
    set second [pulsemargin::ngspice::cache_key $deck]
    set ended [clock microseconds]
    set files [pulsemargin::ngspice::loaded_files $deck]
    set bytes 0
    foreach path $files {
        incr bytes [file size $path]
    }
    puts [format "  tt section key: %d files, %.1f MB, first %.0f ms, second %.1f ms" \
        [llength $files] [expr {$bytes / 1e6}] [expr {($middle - $started) / 1e3}] [expr {($ended - $middle) / 1e3}]]
    set kit [file normalize [file join [pulsemargin::pdk_root] sky130A]]
    list [expr {$first eq $second}] \
        [expr {[file join $kit libs.tech combined corners tt legacy.spice] in $files}] \
        [expr {[lsearch -glob $files $kit/libs.ref/sky130_fd_pr/spice/*] >= 0}]
} -result {1 1 1}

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
} -result {{leakage_vpwr rows_0 t_edge vin_0_1} grid.dat {{sweep_*.dat temp_c}}}

test declared-outputs-expand-foreach {one loop of three temperatures} -body {
    pulsemargin::ngspice::declared_outputs [join {
        "* looped wrdata"
        ".control"
        "foreach temp_c -40 27 125"
        "  op"
        "  wrdata sweep_{$temp_c}.dat v(a)"
        "end"
        ".endc"
    } \n]
} -result {{} {sweep_-40.dat sweep_125.dat sweep_27.dat} {}}

test declared-outputs-expand-nested-foreach {two variables, an if block inside, a file after the inner loop} -body {
    pulsemargin::ngspice::declared_outputs [join {
        "* nested wrdata"
        ".control"
        "foreach temp_c 27 125"
        "  foreach drain_v 0.1 1.8"
        "    if $drain_v > 1"
        "      echo high"
        "    end"
        "    wrdata grid_{$temp_c}_{$drain_v}.dat v(a)"
        "  end"
        "  wrdata sweep_{$temp_c}.dat v(a)"
        "end"
        "wrdata last_{$drain_v}.dat v(a)"
        ".endc"
    } \n]
} -result {{} {grid_125_0.1.dat grid_125_1.8.dat grid_27_0.1.dat grid_27_1.8.dat sweep_125.dat sweep_27.dat} {{last_*.dat drain_v}}}

test declared-outputs-of-extract-deck {every wrdata file of two temperatures named} -body {
    set temps {-40 27}
    lassign [pulsemargin::ngspice::declared_outputs [pulsemargin::extract::deck tt $temps]] names files globs
    set expected [expr {[llength $temps] * (1 + [llength $pulsemargin::extract::grid_drains] \
        + [llength [pulsemargin::extract::raised_biases]])}]
    list [expr {[llength $files] == $expected}] [llength $globs] \
        [expr {"sweep_-40.dat" in $files}] [expr {"grid_27_1.44.dat" in $files}]
} -result {1 0 1 1}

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
} -result {incomplete {no out_*.dat (no foreach sets n) in its output; ngspice printed: x = 1}}

test eleven-missing-files-name-ten {a loop of eleven files, none written} -body {
    fake_ngspice "exit 0"
    set deck "* eleven files\nV1 a 0 1\nR1 a 0 1k\n.control\nforeach index 10 11 12 13 14 15 16 17 18 19 20\nop\nwrdata out_{\$index}.dat v(a)\nend\n.endc\n.end\n"
    dict get [pulsemargin::ngspice::run_deck "eleven" $deck] reason
} -cleanup {
    set env(PATH) $saved_path
} -result {no out_10.dat, out_11.dat, out_12.dat, out_13.dat, out_14.dat, out_15.dat, out_16.dat, out_17.dat, out_18.dat, out_19.dat, and 1 more in its output; ngspice printed: nothing}

# Deck of a wrdata file a temperature, told apart by its source value
proc looped_deck {value} {
    return "* looped wrdata\nV1 a 0 $value\nR1 a 0 1k\n.control\nforeach temp_c -40 27 125\n  op\n  wrdata sweep_{\$temp_c}.dat v(a)\nend\n.endc\n.end\n"
}

test one-of-three-looped-files-is-incomplete {the fake stops after the first temperature, with exit 0} -body {
    fake_ngspice "echo '0 1' > sweep_-40.dat\necho 'Error: stopped after the first temperature'\nexit 0"
    set result [pulsemargin::ngspice::run_deck "looped" [looped_deck 1]]
    list [dict get $result status] [dict get $result reason] \
        [file exists [pulsemargin::build_dir runs [dict get $result key]]]
} -cleanup {
    set env(PATH) $saved_path
} -result {incomplete {no sweep_125.dat, sweep_27.dat in its output; ngspice printed: Error: stopped after the first temperature} 0}

test empty-looped-file-is-incomplete {three files written, one of them empty} -body {
    fake_ngspice "echo '0 1' > sweep_-40.dat\n: > sweep_27.dat\necho '0 1' > sweep_125.dat\nexit 0"
    set result [pulsemargin::ngspice::run_deck "looped" [looped_deck 2]]
    list [dict get $result status] [dict get $result reason]
} -cleanup {
    set env(PATH) $saved_path
} -result {incomplete {no sweep_27.dat in its output; ngspice printed: nothing}}

test all-three-looped-files-are-ok {} -body {
    fake_ngspice "for temp in -40 27 125; do echo '0 1' > sweep_\$temp.dat; done\nexit 0"
    set result [pulsemargin::ngspice::run_deck "looped" [looped_deck 3]]
    list [dict get $result status] [file isdirectory [pulsemargin::build_dir runs [dict get $result key]]]
} -cleanup {
    set env(PATH) $saved_path
} -result {ok 1}

test nested-looped-file-missing-is-incomplete {two variables, one grid file of four left out} -body {
    fake_ngspice "for name in grid_27_0.1 grid_27_1.8 grid_125_0.1 sweep_27 sweep_125; do echo '0 1' > \$name.dat; done\nexit 0"
    set deck [join {
        "* nested wrdata"
        "V1 a 0 1"
        "R1 a 0 1k"
        ".control"
        "foreach temp_c 27 125"
        "  foreach drain_v 0.1 1.8"
        "    op"
        "    wrdata grid_{$temp_c}_{$drain_v}.dat v(a)"
        "  end"
        "  wrdata sweep_{$temp_c}.dat v(a)"
        "end"
        ".endc"
        ".end"
    } \n]\n
    set result [pulsemargin::ngspice::run_deck "nested" $deck]
    list [dict get $result status] [dict get $result reason]
} -cleanup {
    set env(PATH) $saved_path
} -result {incomplete {no grid_125_1.8.dat in its output; ngspice printed: nothing}}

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

################################################################

puts "interrupted runs (fake ngspice on PATH)"

set child_pid ""

# Start the child run script with decks of the given label and count
proc start_child {label deck_count} {
    set script [case_template interrupted_run.tcl]
    set library [file join [pulsemargin::root] lib]
    return [open [list | [info nameofexecutable] $script $library $label $deck_count 2>@1] r]
}

# Whether a process runs, a zombie counting as ended
proc process_alive {pid} {
    if {[catch {pulsemargin::read_file /proc/$pid/stat} stat]} {
        return 0
    }
    return [expr {![regexp {\)\s+Z\s} $stat]}]
}

# Lines of a file once it holds the count, polled at most the given times
proc wait_for_lines {path count polls} {
    set lines {}
    for {set poll 0} {$poll < $polls} {incr poll} {
        if {[file isfile $path]} {
            set lines [split [string trim [pulsemargin::read_file $path]] \n]
            if {[llength $lines] >= $count} {
                break
            }
        }
        after 100
    }
    return $lines
}

# Processes still alive after at most the given polls
proc wait_for_end {pids polls} {
    for {set poll 0} {$poll < $polls} {incr poll} {
        set alive [lmap pid $pids {expr {[process_alive $pid] ? $pid : [continue]}}]
        if {![llength $alive]} {
            break
        }
        after 100
    }
    return $alive
}

test wrapped-ngspice-sees-run-folder {arguments, folder, .spiceinit and stderr in the log} -body {
    fake_ngspice "echo \"arguments \$*\"\necho \"folder \$(pwd)\"\nhead -n 1 .spiceinit\necho 'x = 1' >&2\nif read line; then echo 'stdin open'; fi"
    set deck "* wrapped check\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nlet x = 1\nprint x\n.endc\n.end\n"
    set result [pulsemargin::ngspice::run_deck "wrapped" $deck]
    set lines [split [string trim [dict get $result log]] \n]
    list [dict get $result status] [lindex $lines 0] \
        [string match "folder [pulsemargin::build_dir runs]/[dict get $result key].tmp.[pid]" [lindex $lines 1]] \
        [lrange $lines 2 end]
} -cleanup {
    set env(PATH) $saved_path
} -result {ok {arguments -b deck.sp} 1 {{set num_threads=1} {x = 1}}}

test wrapped-ngspice-exit-status-decides {a fake that prints its measure and exits 3} -body {
    fake_ngspice "echo 't_edge = 1e-9'\nexit 3"
    set result [pulsemargin::ngspice::run_deck "edge 3.0" [edge_deck 3.0e-9 2]]
    list [dict get $result status] [dict get $result reason] \
        [file exists [pulsemargin::build_dir runs [dict get $result key]]]
} -cleanup {
    set env(PATH) $saved_path
} -result {failed {child process exited abnormally} 0}

test wrapped-run-without-ngspice-fails {PATH holds sha256sum alone} -body {
    set bin [file join $test_build no-ngspice-bin]
    file mkdir $bin
    file link -symbolic [file join $bin sha256sum] [lindex [auto_execok sha256sum] 0]
    set env(PATH) $bin
    set result [pulsemargin::ngspice::run_deck "edge 3.2" [edge_deck 3.2e-9 3]]
    list [dict get $result status] [pulsemargin::ngspice::problem $result]
} -cleanup {
    set env(PATH) $saved_path
} -result {failed {: Error: no ngspice on PATH}}

test wrapped-run-ends-with-ngspice {a child run of two quick fakes ends, polled for at most 10 s} -body {
    fake_ngspice "exit 0"
    set child [start_child quick 2]
    fconfigure $child -blocking 0
    set output ""
    for {set poll 0} {$poll < 100 && ![eof $child]} {incr poll} {
        append output [read $child]
        after 100
    }
    set ended [eof $child]
    if {!$ended} {
        exec kill -KILL [pid $child]
    }
    fconfigure $child -blocking 1
    catch {close $child}
    list $ended [lindex [split [string trim $output] \n] end]
} -cleanup {
    set env(PATH) $saved_path
} -result {1 {statuses ok ok}}

test killed-child-leaves-no-ngspice {the child tclsh killed with SIGKILL while two fakes sleep} -body {
    set pid_file [file join $test_build fake-ngspice.pids]
    file delete $pid_file
    fake_ngspice "echo \$\$ >> '$pid_file'\nexec sleep 30"
    set child [start_child killed 2]
    set child_pid [pid $child]
    set fakes [wait_for_lines $pid_file 2 100]
    set started [lmap fake $fakes {process_alive $fake}]
    exec kill -KILL $child_pid
    catch {close $child}
    set alive [wait_for_end $fakes 50]
    list $started $alive \
        [llength [glob -nocomplain -directory [pulsemargin::build_dir runs] -types d *.tmp.$child_pid]]
} -cleanup {
    set env(PATH) $saved_path
} -result {{1 1} {} 2}

test stale-run-folders-are-removed {folders of the killed child go, one named with this pid stays} -body {
    set kept [pulsemargin::build_dir runs kept.tmp.[pid]]
    file mkdir $kept
    set pulsemargin::ngspice::stale_checked 0
    set result [pulsemargin::ngspice::run_deck "edge 2.5" [edge_deck 2.5e-9 2]]
    list [dict get $result status] [file isdirectory $kept] \
        [llength [glob -nocomplain -directory [pulsemargin::build_dir runs] -types d *.tmp.$child_pid]]
} -cleanup {
    file delete -force $kept
} -match glob -output "*ngspice: removed 2 run folders of ended processes ($child_pid)*" -result {ok 1 0}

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
