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
proc ::pulsemargin::ngspice::loaded_paths {deck} {
    set paths {}
    foreach line [split $deck \n] {
        if {[regexp -nocase {^\s*\.(?:include|inc|lib)\s+("[^"]*"|'[^']*'|\S+)} $line -> target]} {
            set target [string trim $target "\"'"]
            if {$target ni $paths} {
                lappend paths $target
            }
        }
    }
    return $paths
}

proc ::pulsemargin::ngspice::cache_key {deck} {
    set text $deck\n[spiceinit_text]
    foreach path [loaded_paths $deck] {
        if {[file isfile $path]} {
            append text "$path [file size $path] [file mtime $path]\n"
        } else {
            append text "$path missing\n"
        }
    }
    return [sha256_hex $text]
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
        if {![string is integer -strict $limit] || $limit < 1} {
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
        set channel [open [list | ngspice -b deck.sp < /dev/null 2>@1] r]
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
        set pool($key,reason) "no [join $missing {, }] in its output; ngspice printed: [first_lines $log]"
    }

    set failed $final.$pool($key,status)
    file delete -force $failed
    file rename $temporary $failed
    return $failed
}

# Outputs that a deck declares: {names files}
# Names are those of its measures and of the plain vectors it prints. A
# wrdata file name with a control variable, such as sweep_{$temp_c}.dat,
# becomes a glob that at least one file must match.
proc ::pulsemargin::ngspice::declared_outputs {deck} {
    set names {}
    set files {}
    foreach line [split $deck \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.?meas(?:ure)?\s+\S+\s+([A-Za-z_][A-Za-z0-9_]*)} $line -> name]} {
            lappend names [string tolower $name]
        } elseif {[regexp -nocase {^print\s+(.*)$} $line -> rest]} {
            foreach word [regexp -all -inline {\S+} $rest] {
                if {[regexp {^[A-Za-z_][A-Za-z0-9_]*$} $word]} {
                    lappend names [string tolower $word]
                }
            }
        } elseif {[regexp -nocase {^wrdata\s+(\S+)} $line -> file]} {
            lappend files [regsub -all {\{\$[^\}]*\}} $file *]
        }
    }
    return [list [lsort -unique $names] [lsort -unique $files]]
}

# Declared outputs that a finished run lacks, or holds as no finite number
proc ::pulsemargin::ngspice::missing_outputs {directory deck log} {
    lassign [declared_outputs $deck] names files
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
    foreach pattern $files {
        set found 0
        foreach path [glob -nocomplain -directory $directory -types f -- $pattern] {
            if {[file size $path] > 0} {
                set found 1
            }
        }
        if {!$found} {
            lappend missing $pattern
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
