# pulse-margin package

package require Tcl 8.6
package provide pulsemargin 0.1

namespace eval pulsemargin {
    variable library_dir [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $library_dir]]
    variable plan_name ci
}

# Project root and build folder
proc pulsemargin::root {} {
    variable root
    return $root
}

proc pulsemargin::build_dir {args} {
    variable root
    if {[info exists ::env(PULSE_MARGIN_BUILD)]} {
        set base [file normalize $::env(PULSE_MARGIN_BUILD)]
    } else {
        set base [file join $root build]
    }
    return [file join $base {*}$args]
}

# Folder of the plan in use
# Cards, samples, predictions, reports and Liberty depend on the plan, so
# each plan keeps them under build/plans/NAME. The ngspice cache and the
# memo are keyed by content and shared.
proc pulsemargin::use_plan {name} {
    variable plan_name
    if {![regexp {^[A-Za-z0-9_-]+$} $name]} {
        error "plan name \"$name\" must be letters, digits, _ or -"
    }
    set plan_name $name
}

proc pulsemargin::plan_dir {args} {
    variable plan_name
    return [build_dir plans $plan_name {*}$args]
}

# Lock on the build folder
# A run holds build/lock for its length, because two runs would remove each
# other's Liberty and read each other's samples. A lock whose process has
# ended is taken over.
proc pulsemargin::lock_build {} {
    set path [build_dir lock]
    file mkdir [file dirname $path]
    for {set attempt 0} {$attempt < 3} {incr attempt} {
        if {![catch {open $path {WRONLY CREAT EXCL}} channel]} {
            puts $channel [pid]
            close $channel
            return $path
        }
        set holder ""
        catch {set holder [string trim [read_file $path]]}
        if {[regexp {^[0-9]+$} $holder] && $holder != [pid] && [file exists /proc/$holder]} {
            set command ""
            catch {set command [string trim [string map {\0 " "} [read_file /proc/$holder/cmdline]]]}
            error "the build folder [build_dir] is in use by process $holder ($command): wait for it to end, or set PULSE_MARGIN_BUILD to another folder"
        }
        file delete $path
    }
    error "cannot take the lock $path"
}

proc pulsemargin::unlock_build {} {
    set path [build_dir lock]
    if {[file exists $path] && ![catch {read_file $path} holder] && [string trim $holder] eq [pid]} {
        file delete $path
    }
}

# Kit root
proc pulsemargin::pdk_root {} {
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        return $::env(PDK_ROOT)
    }
    error "PDK_ROOT is not set: set it to the folder that holds sky130A and sky130_fd_sc_hdll"
}

# Progress lines
proc pulsemargin::say {message} {
    puts stdout $message
    flush stdout
}

proc pulsemargin::warn {message} {
    puts stderr "warning: $message"
    flush stderr
}

# Plain text files
proc pulsemargin::read_file {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

proc pulsemargin::write_file {path text} {
    file mkdir [file dirname $path]
    set temporary $path.[pid].tmp
    set channel [open $temporary w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
}

# Dict files
proc pulsemargin::read_dict {path} {
    set text [read_file $path]
    if {[catch {dict size $text}]} {
        error "$path does not hold a dict"
    }
    return $text
}

proc pulsemargin::write_dict {path value} {
    write_file $path $value\n
}

# Checksum beside a result file
proc pulsemargin::write_checksum {path} {
    write_file $path.sha256 "[ngspice::sha256_hex [read_file $path]]\n"
}

# Whether a result file still holds what its checksum says
# A file already found intact is checked again only when its size or
# time changes, because stages read the cards many times a process.
proc pulsemargin::intact {path} {
    variable intact_files
    if {![file isfile $path] || ![file isfile $path.sha256]} {
        return 0
    }
    set stamp [list [file size $path] [file mtime $path] [file size $path.sha256] [file mtime $path.sha256]]
    if {[info exists intact_files($path)] && $intact_files($path) eq $stamp} {
        return 1
    }
    set ok [expr {[string trim [read_file $path.sha256]] eq [ngspice::sha256_hex [read_file $path]]}]
    if {$ok} {
        set intact_files($path) $stamp
    }
    return $ok
}

proc pulsemargin::read_checked_dict {path} {
    if {![file isfile $path]} {
        error "cannot read $path"
    }
    if {![intact $path]} {
        error "$path does not match its checksum in [file tail $path].sha256, so it was changed after it was written"
    }
    return [read_dict $path]
}

# Numbers
proc pulsemargin::is_number {value} {
    return [expr {[string is double -strict $value] && $value == $value}]
}

proc pulsemargin::format_number {value} {
    return [format %.6g $value]
}

# Stage files, in order
foreach pulsemargin_stage {
    ngspice.tcl kit.tcl device.tcl extract.tcl switch.tcl stack.tcl junction.tcl
    arcs.tcl fit.tcl steps.tcl predict.tcl transfer.tcl heldout.tcl leakage.tcl liberty.tcl report.tcl run.tcl
} {
    uplevel #0 [list source [file join $pulsemargin::library_dir $pulsemargin_stage]]
}
unset pulsemargin_stage
