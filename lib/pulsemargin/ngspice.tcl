# ngspice run pool and cache

namespace eval ::pulsemargin::ngspice {
    variable sections
    array set sections {}
    variable core_count ""
    variable start_count 0
    variable run_count 0
    variable cached_count 0
    variable pool
    array set pool {}
    variable pool_event 0
    variable file_digests
    array set file_digests {}
    variable file_load_lines
    array set file_load_lines {}
    variable stale_checked 0
}

################################################################

# Model library
proc ::pulsemargin::ngspice::combined_lib {} {
    set path [file join [pulsemargin::pdk_root] sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $path]} {
        error "combined model library not found: $path"
    }
    return $path
}

proc ::pulsemargin::ngspice::section_lines {section} {
    variable sections
    if {[info exists sections($section)]} {
        return $sections($section)
    }

    set library [combined_lib]
    set base [file dirname $library]
    set inside 0
    set found 0
    set lines {}
    set number 0
    foreach line [split [pulsemargin::read_file $library] \n] {
        incr number
        set trimmed [string trim $line]

        # Find the section bounds
        if {!$inside} {
            if {[regexp -nocase {^\.lib\s+(\S+)$} $trimmed -> name] && $name eq $section} {
                set inside 1
                set found 1
            }
            continue
        }
        if {[regexp -nocase {^\.endl(\s+\S+)?$} $trimmed]} {
            set inside 0
            break
        }

        # Keep parameters and includes
        if {$trimmed eq "" || [string index $trimmed 0] eq "*"} {
            continue
        }
        if {[regexp -nocase {^\.param\s} $trimmed]} {
            lappend lines $trimmed
        } elseif {[regexp -nocase {^\.include\s+(.+)$} $trimmed -> target]} {
            set target [string trim $target "\"' "]
            set path [file normalize [file join $base $target]]
            if {![file readable $path]} {
                error "section $section of $library line $number: include $path not found"
            }
            lappend lines ".include \"$path\""
        } else {
            error "section $section of $library line $number: cannot use \"$trimmed\""
        }
    }

    if {!$found} {
        error "section $section not found in $library"
    }
    if {$inside} {
        error "section $section of $library has no .endl"
    }
    set sections($section) [join $lines \n]
    return $sections($section)
}

################################################################

# Deck templates
proc ::pulsemargin::ngspice::render {template mapping} {
    set path [file join [pulsemargin::root] decks $template]
    set text [pulsemargin::read_file $path]

    # Check the title line
    set first [lindex [split $text \n] 0]
    if {![string match {\**} $first]} {
        error "deck template $template: first line is not a title line starting with *"
    }

    # Fill the placeholders
    if {[llength $mapping] % 2 != 0} {
        error "deck template $template: mapping has an odd number of words"
    }
    foreach {placeholder value} $mapping {
        if {![regexp {^\{\{[A-Za-z0-9_]+\}\}$} $placeholder]} {
            error "deck template $template: \"$placeholder\" is not a {{name}} placeholder"
        }
    }
    set text [string map $mapping $text]
    set left [lsort -unique [regexp -all -inline {\{\{[^{}\n]*\}\}} $text]]
    if {[llength $left] > 0} {
        error "deck template $template: placeholder [join $left {, }] left unfilled"
    }
    return $text
}

proc ::pulsemargin::ngspice::spiceinit_text {} {
    return [join {
        "set num_threads=1"
        "set ng_nomodcheck"
        "set ngbehavior=hsa"
        "set numdgt=10"
        "set norefvalue"
    } \n]\n
}

################################################################

# Cache key
# The deck, its .spiceinit and the content of every file it loads
proc ::pulsemargin::ngspice::cache_key {deck} {
    variable file_digests
    set text $deck\n[spiceinit_text]
    set files [loaded_files $deck]
    hash_files $files
    foreach path $files {
        append text "$path $file_digests($path)\n"
    }
    return [sha256_hex $text]
}

# Files a deck loads, in the order ngspice reads them
proc ::pulsemargin::ngspice::loaded_files {deck} {
    set queue {}
    foreach {within load} [load_lines $deck [pwd]] {
        lappend queue $load
    }

    # Follow nested loads, each file and section once
    set files {}
    set seen [dict create]
    while {[llength $queue]} {
        set queue [lassign $queue load]
        if {[dict exists $seen $load]} {
            continue
        }
        dict set seen $load 1
        lassign $load path section
        if {![dict exists $seen $path]} {
            dict set seen $path 1
            lappend files $path
        }
        set queue [concat [file_loads $path $section] $queue]
    }
    return $files
}

# Loads of one file, {path section} each
# A section is followed only for a .lib load. An .include takes every
# load of the file, which can be more than ngspice reads but never less.
proc ::pulsemargin::ngspice::file_loads {path section} {
    variable file_load_lines
    if {![info exists file_load_lines($path)]} {
        set file_load_lines($path) {}
        if {[file isfile $path] && [file readable $path]} {
            set channel [open $path r]
            fconfigure $channel -translation binary
            set text [read $channel]
            close $channel
            set file_load_lines($path) [load_lines $text [file dirname $path]]
        }
    }
    set loads {}
    foreach {within load} $file_load_lines($path) {
        if {$section eq "" || $within eq $section} {
            lappend loads $load
        }
    }
    return $loads
}

# Load lines of a text: {section {path section}} each
# The first section is the one that holds the line, or empty. A relative
# path is taken from the folder of the file that holds it, as ngspice does.
proc ::pulsemargin::ngspice::load_lines {text base} {
    set word {("[^"]*"|'[^']*'|[^\s"']\S*)}
    set loads {}
    set within ""
    foreach line [regexp -all -inline -line -nocase {^[ \t]*\.(?:include|inc|lib|endl)\M.*$} $text] {
        set line [string trim $line]
        if {[regexp -nocase "^\\.inc(?:lude)?\\s+$word" $line -> target]} {
            lappend loads $within [list [load_path $base $target] ""]
        } elseif {[regexp -nocase "^\\.lib\\s+$word\\s+(\\S+)" $line -> target section]} {
            lappend loads $within [list [load_path $base $target] [string tolower $section]]
        } elseif {[regexp -nocase {^\.lib\s+(\S+)} $line -> name]} {
            set within [string tolower $name]
        } elseif {[regexp -nocase {^\.endl\M} $line]} {
            set within ""
        }
    }
    return $loads
}

proc ::pulsemargin::ngspice::load_path {base target} {
    return [file normalize [file join $base [string trim $target "\"'"]]]
}

# Digests of files, each taken once a process
# A file that is missing or unreadable enters as missing, and its run fails.
proc ::pulsemargin::ngspice::hash_files {paths} {
    variable file_digests
    set unknown {}
    foreach path $paths {
        if {[info exists file_digests($path)]} {
            continue
        }
        if {[file isfile $path] && [file readable $path]} {
            lappend unknown $path
        } else {
            set file_digests($path) missing
        }
    }

    # Hash up to 200 files an exec, to stay well under the command line limit
    for {set first 0} {$first < [llength $unknown]} {incr first 200} {
        set chunk [lrange $unknown $first [expr {$first + 199}]]
        set lines [split [string trim [exec sha256sum -- {*}$chunk]] \n]
        if {[llength $lines] != [llength $chunk]} {
            error "sha256sum gave [llength $lines] digests for [llength $chunk] files"
        }
        foreach path $chunk line $lines {
            if {![regexp {^([0-9a-f]{64})\s} $line -> digest]} {
                error "sha256sum gave \"$line\""
            }
            set file_digests($path) $digest
        }
    }
}

# Forget the digests taken so far
# A file edited while a process runs is seen only by the next process.
proc ::pulsemargin::ngspice::forget_digests {} {
    variable file_digests
    variable file_load_lines
    array unset file_digests
    array unset file_load_lines
}

# SHA-256 of the UTF-8 text, from coreutils
# tcllib's sha256 in plain Tcl took 0.17 s for a 30 kB deck here, against
# 6 ms through sha256sum, and a cached stage keys every deck again.
proc ::pulsemargin::ngspice::sha256_hex {text} {
    set channel [open |[list sha256sum] r+]
    fconfigure $channel -translation binary
    puts -nonewline $channel [encoding convertto utf-8 $text]
    close $channel write
    set output [read $channel]
    close $channel
    if {![regexp {^([0-9a-f]{64})\s} $output -> digest]} {
        error "sha256sum gave no digest: $output"
    }
    return $digest
}

# Parallel limit
proc ::pulsemargin::ngspice::job_limit {} {
    variable core_count
    if {[info exists ::env(PULSE_MARGIN_JOBS)]} {
        set limit $::env(PULSE_MARGIN_JOBS)

        # Take plain decimal digits only, because Tcl reads 0x2 as hex,
        # 010 as octal and lets spaces through
        if {![regexp {^[1-9][0-9]*$} $limit]} {
            error "PULSE_MARGIN_JOBS = \"$limit\" is not a positive whole number"
        }
        return $limit
    }
    if {$core_count eq ""} {
        set core_count [string trim [exec nproc]]
    }
    return $core_count
}

# Log parsing
proc ::pulsemargin::ngspice::parse_measures {log} {
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set pattern "^\\s*(-?\[A-Za-z_\]\[A-Za-z0-9_().#\\\[\\\]-\]*)\\s*=\\s*($number)(.*)\$"
    set measures {}
    foreach line [split $log \n] {
        if {![regexp $pattern $line -> name value rest]} {
            continue
        }

        # Skip the memory report, whose lines look like measures
        if {$rest ne "" && ![regexp {^\s+\S+\s*=} $rest]} {
            continue
        }
        dict set measures [string tolower $name] [expr {double($value)}]
    }
    return $measures
}

################################################################

# Run pool
proc ::pulsemargin::ngspice::start_run {key} {
    variable pool
    variable start_count

    set directory $pool($key,temporary)

    # Start ngspice from inside the run folder, because it reads .spiceinit from there
    set here [pwd]
    cd $directory
    try {
        set channel [open [list | /bin/sh -c [launcher_script] 2>@1] r+]
    } on error message {
        error "$pool($key,name): cannot start ngspice: $message"
    } finally {
        cd $here
    }
    incr start_count

    set log [open [file join $directory ngspice.log] w]
    fconfigure $channel -blocking 0 -translation binary
    fconfigure $log -translation binary
    set pool($key,channel) $channel
    set pool($key,log) $log
    fileevent $channel readable [list [namespace current]::collect $key]
}

# Shell that runs ngspice and stops it once tclsh is gone
# Its stdin is a pipe that tclsh holds open, and a watcher kills ngspice
# when that pipe reaches end of file, which happens however tclsh ends.
# The watcher reads the pipe on fd 3, because sh gives a background job
# /dev/null as stdin, and it writes to /dev/null, so that it never holds
# open the output that tclsh reads to its end.
proc ::pulsemargin::ngspice::launcher_script {} {
    return [join {
        "command -v ngspice >/dev/null || { echo 'Error: no ngspice on PATH'; exit 127; }"
        "exec 3<&0"
        "ngspice -b deck.sp </dev/null 3<&- &"
        "run=$!"
        "{ read line <&3; kill $run; } >/dev/null 2>&1 &"
        "watcher=$!"
        "wait $run"
        "status=$?"
        "kill $watcher 2>/dev/null"
        "exit $status"
    } \n]
}

proc ::pulsemargin::ngspice::collect {key} {
    variable pool
    variable pool_event

    set channel $pool($key,channel)
    puts -nonewline $pool($key,log) [read $channel]
    if {![eof $channel]} {
        return
    }

    # Take the exit status
    fileevent $channel readable {}
    fconfigure $channel -blocking 1
    set status ok
    if {[catch {close $channel} message options]} {
        set status failed
        set pool($key,reason) $message
    }
    close $pool($key,log)
    set pool($key,status) $status
    incr pool_event
}

proc ::pulsemargin::ngspice::finish_run {key} {
    variable pool
    set temporary $pool($key,temporary)
    set final [pulsemargin::build_dir runs $key]

    # A run that exits 0 enters the cache only with every output its deck
    # declares, and with a checksum of every file it leaves
    if {$pool($key,status) eq "ok"} {
        set log [pulsemargin::read_file [file join $temporary ngspice.log]]
        set missing [missing_outputs $temporary [pulsemargin::read_file [file join $temporary deck.sp]] $log]
        if {![llength $missing]} {
            write_manifest $temporary

            # Keep an entry that a parallel process wrote first
            if {[file exists $final]} {
                file delete -force $temporary
            } else {
                file rename $temporary $final
            }
            return $final
        }
        set pool($key,status) incomplete

        # Name ten missing outputs at most, because a deck can loop over hundreds
        set named [lrange $missing 0 9]
        if {[llength $missing] > 10} {
            lappend named "and [expr {[llength $missing] - 10}] more"
        }
        set pool($key,reason) "no [join $named {, }] in its output; ngspice printed: [first_lines $log]"
    }

    set failed $final.$pool($key,status)
    file delete -force $failed
    file rename $temporary $failed
    return $failed
}

# Outputs that a deck declares: {names files globs}
# Names are those of its measures and of the plain vectors it prints. A
# wrdata file name with a control variable, such as sweep_{$temp_c}.dat,
# is named once for every value of the foreach loops around it. Where no
# loop around it sets the variable, it is kept as a glob {pattern
# variables} that at least one file must match.
proc ::pulsemargin::ngspice::declared_outputs {deck} {
    set names {}
    set files {}
    set globs {}
    set blocks {}
    foreach line [split $deck \n] {
        set line [string trim $line]
        set words [regexp -all -inline {\S+} $line]
        set command [string tolower [lindex $words 0]]
        if {[regexp -nocase {^\.?meas(?:ure)?\s+\S+\s+([A-Za-z_][A-Za-z0-9_]*)} $line -> name]} {
            lappend names [string tolower $name]
        } elseif {$command eq "print"} {
            foreach word [lrange $words 1 end] {
                if {[regexp {^[A-Za-z_][A-Za-z0-9_]*$} $word]} {
                    lappend names [string tolower $word]
                }
            }
        } elseif {$command eq "wrdata" && [llength $words] > 1} {
            lassign [loop_names [lindex $words 1] $blocks] expanded unset
            if {[llength $unset]} {
                foreach name $expanded {
                    lappend globs [list [regsub -all {\{\$[^\}]*\}} $name *] $unset]
                }
            } else {
                lappend files {*}$expanded
            }
        }

        # Track control blocks, because ngspice closes every one with end
        switch -- $command {
            foreach {
                lappend blocks [lrange $words 1 end]
            }
            while - repeat - dowhile - if {
                lappend blocks {}
            }
            end {
                set blocks [lrange $blocks 0 end-1]
            }
        }
    }
    return [list [lsort -unique $names] [lsort -unique $files] [lsort -unique $globs]]
}

# Names a wrdata file takes in the given loops: {names variables_left_unset}
proc ::pulsemargin::ngspice::loop_names {name blocks} {
    set names [list $name]
    set unset {}
    foreach variable [lsort -unique [regexp -all -inline {\{\$[^\}]*\}} $name]] {
        set variable [string range $variable 2 end-1]

        # Take the innermost loop of the variable, unless a value is itself a variable
        set values {}
        foreach block [lreverse $blocks] {
            if {[lindex $block 0] eq $variable} {
                set values [lrange $block 1 end]
                break
            }
        }
        if {![llength $values] || [string first \$ $values] >= 0} {
            lappend unset $variable
            continue
        }
        set names [concat {*}[lmap named $names {
            lmap value $values {string map [list "{\$$variable}" $value] $named}
        }]]
    }
    return [list $names $unset]
}

# Declared outputs that a finished run lacks, or holds as no finite number
proc ::pulsemargin::ngspice::missing_outputs {directory deck log} {
    lassign [declared_outputs $deck] names files globs
    set measures [parse_measures $log]
    set missing {}
    foreach name $names {
        if {![dict exists $measures $name]} {
            lappend missing $name
            continue
        }
        set value [dict get $measures $name]
        if {!($value == $value && abs($value) != Inf)} {
            lappend missing $name
        }
    }

    # Every named file, and one file for each glob, must hold data
    foreach name $files {
        set path [file join $directory $name]
        if {![file isfile $path] || [file size $path] == 0} {
            lappend missing $name
        }
    }
    foreach glob $globs {
        lassign $glob pattern unset
        set found 0
        foreach path [glob -nocomplain -directory $directory -types f -- $pattern] {
            if {[file size $path] > 0} {
                set found 1
            }
        }
        if {!$found} {
            lappend missing "$pattern (no foreach sets [join $unset {, }])"
        }
    }
    return $missing
}

# First lines of a log, joined, for a message
proc ::pulsemargin::ngspice::first_lines {log {count 3}} {
    set lines {}
    foreach line [split $log \n] {
        set line [string trim $line]
        if {$line ne ""} {
            lappend lines $line
        }
        if {[llength $lines] >= $count} {
            break
        }
    }
    if {![llength $lines]} {
        return "nothing"
    }
    return [join $lines " | "]
}

# What went wrong with a run, for a message: ": reason" or empty
proc ::pulsemargin::ngspice::problem {result} {
    switch -- [dict get $result status] {
        ok {return ""}
        incomplete {return ": [dict get $result reason]"}
    }
    set line [error_line [dict get $result log]]
    if {$line ne ""} {
        return $line
    }
    return ": [dict get $result reason]"
}

# First line of a log that names an error, as ": line", or empty
proc ::pulsemargin::ngspice::error_line {log} {
    foreach line [split $log \n] {
        if {[regexp -nocase {error} $line]} {
            return ": [string trim $line]"
        }
    }
    return ""
}

# Checksums of every file of a run folder, kept in result.sha256
proc ::pulsemargin::ngspice::write_manifest {directory} {
    pulsemargin::write_file [file join $directory result.sha256] [folder_digests $directory]
}

proc ::pulsemargin::ngspice::folder_digests {directory} {
    set names {}
    foreach path [concat [glob -nocomplain -directory $directory -types f *] \
                         [glob -nocomplain -directory $directory -types {f hidden} *]] {
        set name [file tail $path]
        if {$name ne "result.sha256"} {
            lappend names $name
        }
    }
    set names [lsort -unique $names]
    if {![llength $names]} {
        error "$directory holds no files"
    }
    set output [exec sha256sum -- {*}[lmap name $names {file join $directory $name}]]
    set lines {}
    foreach line [split [string trim $output] \n] {
        if {![regexp {^([0-9a-f]{64})\s+\*?(.*)$} $line -> digest path]} {
            error "sha256sum gave \"$line\""
        }
        lappend lines "$digest  [file tail $path]"
    }
    return [join $lines \n]\n
}

# Whether a cache entry still holds what was written into it
proc ::pulsemargin::ngspice::entry_intact {directory} {
    set manifest [file join $directory result.sha256]
    if {![file isfile $manifest]} {
        return 0
    }
    if {[catch {folder_digests $directory} digests]} {
        return 0
    }
    return [expr {$digests eq [pulsemargin::read_file $manifest]}]
}

# Remove run folders of ended processes
# A run stopped by a signal leaves its KEY.tmp.PID folders behind. A
# folder whose PID still runs belongs to a parallel process and is kept.
# Without /proc no PID can be checked, so nothing is removed.
proc ::pulsemargin::ngspice::remove_stale_folders {runs_dir} {
    if {![file isdirectory /proc/self]} {
        return
    }
    set removed 0
    set owners {}
    foreach path [lsort [glob -nocomplain -directory $runs_dir -types d *.tmp.*]] {
        if {![regexp {\.tmp\.([0-9]+)$} $path -> owner] || [file exists /proc/$owner]} {
            continue
        }
        file delete -force $path
        incr removed
        if {$owner ni $owners} {
            lappend owners $owner
        }
    }
    if {$removed > 0} {
        set folders [expr {$removed == 1 ? "folder" : "folders"}]
        pulsemargin::say "ngspice: removed $removed run $folders of ended processes ([join $owners {, }])"
    }
}

# Runs started and taken from the cache so far, {started cached}
proc ::pulsemargin::ngspice::counts {} {
    variable run_count
    variable cached_count
    return [list $run_count $cached_count]
}

proc ::pulsemargin::ngspice::run_decks {jobs} {
    variable pool
    variable pool_event
    set started_at [clock milliseconds]
    set runs_dir [pulsemargin::build_dir runs]
    file mkdir $runs_dir

    # Clear what ended processes left, once a process
    variable stale_checked
    if {!$stale_checked} {
        remove_stale_folders $runs_dir
        set stale_checked 1
    }

    # Key every job
    set keys {}
    set waiting {}
    set cached_count 0
    array unset pool
    foreach job $jobs {
        foreach field {name deck} {
            if {![dict exists $job $field]} {
                error "ngspice job \"[string range $job 0 60]\" has no $field"
            }
        }
        set key [cache_key [dict get $job deck]]
        lappend keys $key
        if {[info exists pool($key,state)]} {
            continue
        }
        if {[file isdirectory [file join $runs_dir $key]]} {
            if {[entry_intact [file join $runs_dir $key]]} {
                set pool($key,state) cached
                incr cached_count
                continue
            }
            pulsemargin::say "ngspice: [dict get $job name]: the cache entry $key does not match its checksums, so it runs again"
            file delete -force [file join $runs_dir $key]
        }

        # Prepare the run folder
        set temporary [file join $runs_dir $key.tmp.[pid]]
        file delete -force $temporary
        file mkdir $temporary
        pulsemargin::write_file [file join $temporary deck.sp] [dict get $job deck]
        pulsemargin::write_file [file join $temporary .spiceinit] [spiceinit_text]
        set pool($key,state) waiting
        set pool($key,name) [dict get $job name]
        set pool($key,temporary) $temporary
        lappend waiting $key
    }
    set run_count [llength $waiting]
    pulsemargin::say "ngspice: [llength $jobs] runs, $cached_count cached, $run_count started"
    incr [namespace current]::run_count $run_count
    incr [namespace current]::cached_count $cached_count

    # Run at most the limit at once
    set limit [job_limit]
    set running {}
    set failed_count 0
    while {[llength $waiting] > 0 || [llength $running] > 0} {
        while {[llength $running] < $limit && [llength $waiting] > 0} {
            set key [lindex $waiting 0]
            set waiting [lrange $waiting 1 end]
            start_run $key
            lappend running $key
        }
        vwait [namespace current]::pool_event

        set still {}
        foreach key $running {
            if {[info exists pool($key,status)]} {
                set pool($key,state) done
                set pool($key,dir) [finish_run $key]
                if {$pool($key,status) ne "ok"} {
                    incr failed_count
                }
            } else {
                lappend still $key
            }
        }
        set running $still
    }
    if {$run_count > 0} {
        set seconds [expr {([clock milliseconds] - $started_at) / 1000.0}]
        pulsemargin::say [format "ngspice: %d runs done in %.1f s, %d failed or incomplete" \
            $run_count $seconds $failed_count]
    }

    # Collect results in job order
    set results {}
    foreach job $jobs key $keys {
        if {$pool($key,state) eq "cached"} {
            set directory [file join $runs_dir $key]
            set status ok
            set cached 1
            set reason ""
        } else {
            set directory $pool($key,dir)
            set status $pool($key,status)
            set cached 0
            set reason [expr {[info exists pool($key,reason)] ? $pool($key,reason) : ""}]
        }
        set log_path [file join $directory ngspice.log]
        if {![file readable $log_path]} {
            error "[dict get $job name]: no ngspice.log in $directory"
        }
        set log [pulsemargin::read_file $log_path]
        lappend results [dict create name [dict get $job name] key $key \
            dir $directory status $status reason $reason cached $cached \
            measures [parse_measures $log] log $log]
    }
    array unset pool
    return $results
}

proc ::pulsemargin::ngspice::run_deck {name deck} {
    return [lindex [run_decks [list [dict create name $name deck $deck]]] 0]
}

################################################################

# Waveform files
proc ::pulsemargin::ngspice::read_wrdata {path} {
    set rows {}
    set width 0
    set number 0
    foreach line [split [pulsemargin::read_file $path] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set row {}
        foreach field [regexp -all -inline {\S+} $line] {
            if {![string is double -strict $field] || !($field == $field && abs($field) != Inf)} {
                error "$path line $number: \"$field\" is not a finite number"
            }
            lappend row [expr {double($field)}]
        }
        if {$width == 0} {
            set width [llength $row]
            if {$width < 2} {
                error "$path line $number: one column, expected a scale and a value"
            }
        } elseif {[llength $row] != $width} {
            error "$path line $number: [llength $row] columns, expected $width"
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "$path holds no data rows"
    }
    return $rows
}
