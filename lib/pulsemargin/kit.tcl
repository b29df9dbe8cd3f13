# Kit netlists, headers and grids

namespace eval ::pulsemargin::kit {
    variable cache [dict create]
    variable kit_names {hd sky130_fd_sc_hd hdll sky130_fd_sc_hdll}
    variable supply_pins {VPWR VGND VPB VNB}
    variable cdl_keys {w l m mult sa sb sd}
    variable required_header {
        time_unit voltage_unit current_unit leakage_power_unit
        pulling_resistance_unit capacitive_load_unit
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library
    }
    variable optional_header {
        default_max_transition nom_voltage nom_temperature nom_process
        delay_model default_fanout_load default_input_pin_cap
    }
    variable string_header {
        time_unit voltage_unit current_unit leakage_power_unit
        pulling_resistance_unit delay_model
    }
}

# Name flavours and cells
proc ::pulsemargin::kit::flavours {} {
    return {hd hdll}
}

proc ::pulsemargin::kit::short_name {flavour} {
    variable kit_names
    if {$flavour ni $kit_names} {
        error "unknown kit $flavour: expected sky130_fd_sc_hd or sky130_fd_sc_hdll"
    }
    return [string map {sky130_fd_sc_ {}} $flavour]
}

proc ::pulsemargin::kit::full_name {flavour} {
    return sky130_fd_sc_[short_name $flavour]
}

proc ::pulsemargin::kit::cell_name {flavour cell} {
    return [full_name $flavour]__$cell
}

# Both kits under PDK_ROOT
proc ::pulsemargin::kit::check_root {} {
    set pdk [pulsemargin::pdk_root]
    foreach kit {sky130A sky130_fd_sc_hdll} {
        if {![file isdirectory [file join $pdk $kit]]} {
            error "PDK_ROOT ($pdk) holds no $kit: set PDK_ROOT to the folder that holds sky130A and sky130_fd_sc_hdll"
        }
    }
    return $pdk
}

proc ::pulsemargin::kit::paths {flavour} {
    set pdk [pulsemargin::pdk_root]
    switch -- [short_name $flavour] {
        hd {
            set base [file join $pdk sky130A libs.ref sky130_fd_sc_hd]
            return [dict create \
                netlist [file join $base spice sky130_fd_sc_hd.spice] \
                liberty [file join $base lib sky130_fd_sc_hd__tt_025C_1v80.lib] \
                lef [file join $base lef sky130_fd_sc_hd.lef] \
                netlist_kind spice]
        }
        hdll {
            set base [file join $pdk sky130_fd_sc_hdll]
            return [dict create \
                netlist [file join $base cdl sky130_fd_sc_hdll.cdl] \
                liberty [file join $base nldm sky130_fd_sc_hdll__tt_025C_1v80.lib.gz] \
                lef [file join $base lef sky130_fd_sc_hdll_merged.lef] \
                netlist_kind cdl]
        }
    }
}

# Name a kit file from PDK_ROOT
proc ::pulsemargin::kit::relative_path {path} {
    set root [file split [pulsemargin::pdk_root]]
    set parts [file split $path]
    if {[lrange $parts 0 [llength $root]-1] ne $root} {
        return $path
    }
    return [file join {*}[lrange $parts [llength $root] end]]
}

# Read kit files once
proc ::pulsemargin::kit::kit_file {path} {
    variable cache
    if {![dict exists $cache file $path]} {
        if {![file readable $path]} {
            error "kit file $path is missing or unreadable"
        }
        dict set cache file $path [pulsemargin::read_file $path]
    }
    return [dict get $cache file $path]
}

proc ::pulsemargin::kit::liberty_text {path} {
    if {![file readable $path]} {
        error "kit Liberty $path is missing or unreadable"
    }
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    if {[string match *.gz $path]} {
        if {[catch {zlib gunzip $data} data]} {
            error "kit Liberty $path: cannot unzip: $data"
        }
    }
    return [encoding convertfrom utf-8 $data]
}

# Turn text into numbers
proc ::pulsemargin::kit::number {value context} {
    if {![pulsemargin::is_number $value]} {
        error "$context: '$value' is not a number"
    }
    set value [expr {double($value)}]
    if {$value == floor($value) && abs($value) < 1e15} {
        return [expr {wide($value)}]
    }
    return $value
}

# Read SPICE values with scale suffixes
proc ::pulsemargin::kit::spice_value {text context} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} \
            $text -> mantissa suffix]} {
        error "$context: '$text' is not a SPICE number"
    }
    set suffix [string tolower $suffix]
    if {[string match meg* $suffix]} {
        set suffix meg
    } else {
        set suffix [string index $suffix 0]
    }
    set divisors {f 1e15 p 1e12 n 1e9 u 1e6 m 1e3}
    set factors {{} 1 k 1e3 meg 1e6 g 1e9 t 1e12}
    if {[dict exists $divisors $suffix]} {
        return [expr {double($mantissa) / [dict get $divisors $suffix]}]
    }
    if {[dict exists $factors $suffix]} {
        return [expr {double($mantissa) * [dict get $factors $suffix]}]
    }
    error "$context: '$text' has an unknown scale suffix"
}

# Join continuation lines
proc ::pulsemargin::kit::logical_lines {text {first_line 1}} {
    set result {}
    set number [expr {$first_line - 1}]
    foreach line [split [string map {\r {}} $text] \n] {
        incr number
        if {[string match +* $line]} {
            if {[llength $result] == 0} {
                error "line $number: continuation with no line before it: $line"
            }
            set last [lindex $result end]
            lset result end 1 "[lindex $last 1] [string trim [string range $line 1 end]]"
            continue
        }
        lappend result [list $number [string trim $line]]
    }
    return $result
}

# Find one cell subcircuit
proc ::pulsemargin::kit::find_block {text full_cell source} {
    set pattern "(?ni)^\\.subckt\[ \t\]+[regsub -all {\W} $full_cell {\\&}](\[ \t\]|$)"
    if {![regexp -indices $pattern $text match]} {
        error "unknown cell $full_cell: not found in $source"
    }
    set start [lindex $match 0]
    if {![regexp -indices -start $start {(?ni)^\.ends\M[^\n]*} $text ends]} {
        error "cell $full_cell in $source has no .ends"
    }
    set first_line [expr {[regexp -all \n [string range $text 0 $start-1]] + 1}]
    return [list [string range $text $start [lindex $ends 1]] $first_line]
}

# Convert CDL to ngspice form
proc ::pulsemargin::kit::convert_cdl {text {source cdl} {first_line 1} {line_map_var ""}} {
    variable cdl_keys
    set output {}
    set line_map {}
    set inside ""
    foreach entry [logical_lines $text $first_line] {
        lassign $entry number line
        set where "$source line $number"
        if {$line eq "" || [string match {\**} $line] || [string match {$*} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $fields 0]]

        if {$keyword eq ".subckt"} {
            if {$inside ne ""} {
                error "$where: .SUBCKT inside $inside: $line"
            }
            if {[llength $fields] < 2} {
                error "$where: .SUBCKT without a name: $line"
            }
            set inside [lindex $fields 1]
            lappend output [join [concat .subckt [lrange $fields 1 end]] " "]
            lappend line_map $number
            continue
        }
        if {$keyword eq ".ends"} {
            if {$inside eq ""} {
                error "$where: .ENDS without .SUBCKT: $line"
            }
            set inside ""
            lappend output [join [concat .ends [lrange $fields 1 end]] " "]
            lappend line_map $number
            continue
        }
        if {![string match m* $keyword]} {
            error "$where: cannot convert element: $line"
        }
        if {$inside eq ""} {
            error "$where: device outside a subcircuit: $line"
        }
        if {[llength $fields] < 6 || [string match *=* [lindex $fields 5]]} {
            error "$where: device needs name, four nodes and a model: $line"
        }

        # Keep the known parameters in their own order
        set model [lindex $fields 5]
        if {![regexp {^[np]fet_} $model]} {
            error "$where: unknown model $model: $line"
        }
        set kept {}
        foreach parameter [lrange $fields 6 end] {
            if {![regexp {^([^=]+)=(.+)$} $parameter -> key value]} {
                error "$where: parameter '$parameter' has no value: $line"
            }
            if {[string tolower $key] in $cdl_keys} {
                lappend kept $parameter
            }
        }
        lappend output [join [concat X[lindex $fields 0] [lrange $fields 1 4] \
            sky130_fd_pr__$model $kept] " "]
        lappend line_map $number
    }
    if {$inside ne ""} {
        error "$source: subcircuit $inside has no .ENDS"
    }

    # Give each converted line the CDL line it came from
    if {$line_map_var ne ""} {
        upvar 1 $line_map_var lines
        set lines $line_map
    }
    return [join $output \n]\n
}

# Give the subcircuit ngspice runs
proc ::pulsemargin::kit::subckt_text {flavour cell} {
    variable cache
    set flavour [short_name $flavour]
    set paths [paths $flavour]
    set path [dict get $paths netlist]
    if {[dict exists $cache subckt $path $cell]} {
        return [dict get $cache subckt $path $cell]
    }
    set full_cell [cell_name $flavour $cell]
    lassign [find_block [kit_file $path] $full_cell $path] block first_line
    if {[dict get $paths netlist_kind] eq "cdl"} {
        set block [convert_cdl $block [netlist_source $flavour $cell] $first_line lines]
    } else {
        set block [string trimright $block]\n
        set lines {}
        set count [llength [split $block \n]]
        for {set index 0} {$index < $count} {incr index} {
            lappend lines [expr {$first_line + $index}]
        }
    }
    dict set cache subckt $path $cell $block
    dict set cache lines $path $cell $lines
    return $block
}

# Map subcircuit lines to kit file lines
proc ::pulsemargin::kit::subckt_lines {flavour cell} {
    variable cache
    subckt_text $flavour $cell
    return [dict get $cache lines [dict get [paths $flavour] netlist] $cell]
}

# Name a cell and its kit netlist in messages
proc ::pulsemargin::kit::netlist_source {flavour cell} {
    return "cell [cell_name $flavour $cell] in [relative_path [dict get [paths $flavour] netlist]]"
}

# Parse ngspice device lines
proc ::pulsemargin::kit::parse_spice_devices {text {source netlist} {line_map {}}} {
    set name ""
    set ports {}
    set devices {}
    foreach entry [logical_lines $text] {
        lassign $entry number line
        if {[llength $line_map] > 0} {
            set number [lindex $line_map $number-1]
        }
        set where "$source line $number"
        if {$line eq "" || [string match {\**} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $fields 0]]
        if {$keyword eq ".subckt"} {
            if {$name ne ""} {
                error "$where: second .subckt in one cell: $line"
            }
            if {[llength $fields] < 2} {
                error "$where: .subckt without a name: $line"
            }
            set name [lindex $fields 1]
            set ports [lrange $fields 2 end]
            continue
        }
        if {$keyword eq ".ends"} {
            continue
        }
        set positional [lsearch -all -inline -not $fields *=*]
        set parameters [lsearch -all -inline $fields *=*]
        if {![string match x* $keyword] || [llength $positional] != 6
                || [lrange $fields 0 5] ne $positional} {
            error "$where: device needs name, four nodes and a model: $line"
        }
        set model [lindex $fields 5]
        if {![regexp {^sky130_fd_pr__[np]fet_} $model]} {
            error "$where: $model is not a kit transistor: $line"
        }

        # Read w, l and the diffusion lengths in um and fold mult into m
        set values [dict create m 1 mult 1]
        foreach parameter $parameters {
            if {![regexp {^([^=]+)=(.+)$} $parameter -> key value]} {
                error "$where: parameter '$parameter' has no value: $line"
            }
            set key [string tolower $key]
            if {$key in {w l m mult sa sb sd}} {
                dict set values $key [spice_value $value "$where: $key"]
            }
        }
        foreach key {w l} {
            if {![dict exists $values $key]} {
                error "$where: device has no $key: $line"
            }
            if {[dict get $values $key] <= 0} {
                error "$where: $key must be positive: $line"
            }
        }
        set count [expr {[dict get $values m] * [dict get $values mult]}]
        if {$count < 1 || $count != round($count)} {
            error "$where: device count $count is not a positive whole number: $line"
        }
        set device [dict create \
            name [lindex $fields 0] \
            drain [lindex $fields 1] gate [lindex $fields 2] \
            source [lindex $fields 3] bulk [lindex $fields 4] \
            model $model \
            w [number [dict get $values w] $where] \
            l [number [dict get $values l] $where] \
            m [expr {int(round($count))}]]
        foreach key {sa sb sd} {
            if {[dict exists $values $key]} {
                if {[dict get $values $key] < 0} {
                    error "$where: $key must not be negative: $line"
                }
                dict set device $key [number [dict get $values $key] $where]
            }
        }
        lappend devices $device
    }
    if {$name eq ""} {
        error "$source: no .subckt line"
    }
    if {[llength $devices] == 0} {
        error "$source: cell $name has no devices"
    }
    return [dict create name $name ports $ports devices $devices]
}

# Parsed netlist of a cell, once per subcircuit text
proc ::pulsemargin::kit::netlist {flavour cell} {
    variable parsed
    set flavour [short_name $flavour]
    set source [netlist_source $flavour $cell]
    set key [list $source [subckt_text $flavour $cell]]
    if {![info exists parsed] || ![dict exists $parsed $key]} {
        dict set parsed $key [parse_spice_devices [lindex $key 1] $source \
            [subckt_lines $flavour $cell]]
    }
    return [dict get $parsed $key]
}

proc ::pulsemargin::kit::write_netlist {flavour cell directory} {
    set flavour [short_name $flavour]
    set full_cell [cell_name $flavour $cell]
    set text [subckt_text $flavour $cell]
    set paths [paths $flavour]

    set relative [relative_path [dict get $paths netlist]]
    if {[dict get $paths netlist_kind] eq "cdl"} {
        set title "* $full_cell converted from \$PDK_ROOT/$relative by pulse-margin"
    } else {
        set title "* $full_cell copied from \$PDK_ROOT/$relative by pulse-margin"
    }

    set path [file join $directory $full_cell.spice]
    pulsemargin::write_file $path $title\n$text
    return $path
}

# Read the Liberty header
proc ::pulsemargin::kit::read_header_text {path} {
    if {![file readable $path]} {
        error "kit Liberty $path is missing or unreadable"
    }

    # Read in blocks until the first cell so that the tables are never loaded
    set channel [open $path rb]
    if {[string match *.gz $path]} {
        zlib push gunzip $channel
    }
    set data ""
    set found 0
    while {![eof $channel]} {
        if {[catch {read $channel 65536} block]} {
            close $channel
            error "kit Liberty $path: cannot read: $block"
        }
        append data $block
        if {[regexp -indices {\n\s*cell\s*\(} $data match]} {
            set data [string range $data 0 [lindex $match 0]]
            set found 1
            break
        }
    }
    close $channel
    if {!$found} {
        error "kit Liberty $path has no cell group"
    }
    return [encoding convertfrom utf-8 $data]
}

proc ::pulsemargin::kit::parse_header {text source} {
    variable required_header
    variable optional_header
    variable string_header

    # Collect attributes of the library group only
    set depth 0
    set attributes [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [regsub {/\*.*?\*/} $line {}]
        if {$depth == 1} {
            if {[regexp {^\s*(\w+)\s*:\s*(.*?)\s*;?\s*$} $line -> key value]} {
                dict set attributes $key [string trim $value {"}]
            } elseif {[regexp {^\s*capacitive_load_unit\s*\(\s*([^,\s]+)\s*,\s*"?(\w+)"?\s*\)} \
                    $line -> amount unit]} {
                dict set attributes capacitive_load_unit \
                    [list [number $amount "$source line $number: capacitive_load_unit"] $unit]
            }
        }
        incr depth [expr {[regexp -all \{ $line] - [regexp -all \} $line]}]
    }

    set header [dict create]
    foreach key [concat $required_header $optional_header] {
        if {![dict exists $attributes $key]} {
            if {$key in $required_header} {
                error "$source: header has no $key"
            }
            continue
        }
        set value [dict get $attributes $key]
        if {$key ni $string_header && $key ne "capacitive_load_unit"} {
            set value [number $value "$source: $key"]
        }
        dict set header $key $value
    }
    return $header
}

proc ::pulsemargin::kit::header {flavour} {
    variable cache
    set path [dict get [paths $flavour] liberty]
    if {![dict exists $cache header $path]} {
        dict set cache header $path [parse_header [read_header_text $path] $path]
    }
    return [dict get $cache header $path]
}

# Corner of the kit's own Liberty
# The name comes from the file and must agree with its nom_voltage and
# nom_temperature.
proc ::pulsemargin::kit::corner {flavour} {
    set path [dict get [paths $flavour] liberty]
    return [liberty_corner [file tail $path] [header $flavour]]
}

proc ::pulsemargin::kit::liberty_corner {name header} {
    if {![regexp {^sky130_fd_sc_\w+?__(\w+)\.lib(\.gz)?$} $name -> corner_name]} {
        error "kit Liberty $name names no corner"
    }
    set corner [pulsemargin::arcs::corner $corner_name]
    foreach {key field} {nom_voltage vdd nom_temperature temp} {
        if {![dict exists $header $key]} {
            error "kit Liberty $name: header has no $key"
        }
        if {abs([dict get $header $key] - [dict get $corner $field]) > 1e-6} {
            error "kit Liberty $name: $key [dict get $header $key] does not match corner $corner_name"
        }
    }
    return $corner_name
}

# Read Liberty cell grids and areas
proc ::pulsemargin::kit::index_values {group kind cell source} {
    if {![regexp "${kind}\\s*\\(\\s*\"(\[^\"\]*)\"\\s*\\)" $group -> values]} {
        error "$source: cell $cell: timing table has no $kind"
    }
    set result {}
    foreach value [split $values ,] {
        lappend result [number [string trim $value] "$source: cell $cell $kind"]
    }
    return $result
}

proc ::pulsemargin::kit::parse_liberty_cells {text source} {
    set starts [regexp -all -indices -inline \
        {\n\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)} $text]
    if {[llength $starts] == 0} {
        error "$source has no cell group"
    }
    set cells [dict create]
    set count [expr {[llength $starts] / 2}]
    for {set i 0} {$i < $count} {incr i} {
        set name_range [lindex $starts [expr {2 * $i + 1}]]
        set name [string range $text {*}$name_range]
        set first [lindex $starts [expr {2 * $i}] 1]
        if {$i + 1 < $count} {
            set last [lindex $starts [expr {2 * $i + 2}] 0]
        } else {
            set last end
        }
        set body [string range $text $first $last]

        set entry [dict create]
        if {[regexp {\n\s*area\s*:\s*([^;\s]+)\s*;} $body -> area]} {
            dict set entry area [number $area "$source: cell $name area"]
        }

        # Take the first delay table, preferring cell_rise. A bad table is kept
        # as its message and raised only when that cell's grid is asked for.
        foreach kind {cell_rise cell_fall} {
            set pattern [format {\m%s\s*\([^)]*\)\s*\{} $kind]
            if {[regexp -indices $pattern $body match]} {
                set group [string range $body [lindex $match 1] end]
                set group [string range $group 0 [string first \} $group]]
                if {[catch {
                    dict create \
                        index_1 [index_values $group index_1 $name $source] \
                        index_2 [index_values $group index_2 $name $source]
                } grid]} {
                    dict set entry grid_error $grid
                } else {
                    dict set entry grid $grid
                }
                break
            }
        }
        dict set cells $name $entry
    }
    return $cells
}

proc ::pulsemargin::kit::liberty_cell {flavour cell} {
    variable cache
    set flavour [short_name $flavour]
    set path [dict get [paths $flavour] liberty]
    if {![dict exists $cache cells $path]} {
        dict set cache cells $path [parse_liberty_cells [liberty_text $path] $path]
    }
    set full_cell [cell_name $flavour $cell]
    if {![dict exists $cache cells $path $full_cell]} {
        error "unknown cell $cell: no $full_cell in $path"
    }
    return [dict get $cache cells $path $full_cell]
}

proc ::pulsemargin::kit::grid {flavour cell} {
    set entry [liberty_cell $flavour $cell]
    if {[dict exists $entry grid_error]} {
        error [dict get $entry grid_error]
    }
    if {![dict exists $entry grid]} {
        error "cell [cell_name $flavour $cell] has no cell_rise or cell_fall table in the kit Liberty"
    }
    return [dict get $entry grid]
}

proc ::pulsemargin::kit::liberty_area {flavour cell} {
    set entry [liberty_cell $flavour $cell]
    if {![dict exists $entry area]} {
        error "cell [cell_name $flavour $cell] has no area in the kit Liberty"
    }
    return [dict get $entry area]
}

# Read LEF macros
proc ::pulsemargin::kit::macro_text {flavour cell} {
    set path [dict get [paths $flavour] lef]
    set full_cell [cell_name $flavour $cell]
    set text [kit_file $path]
    set start [string first "\nMACRO $full_cell\n" $text]
    if {$start < 0} {
        error "unknown cell $cell: no MACRO $full_cell in $path"
    }
    set end [string first "\nEND $full_cell" $text $start]
    if {$end < 0} {
        error "MACRO $full_cell in $path has no END line"
    }
    return [string range $text $start $end]
}

proc ::pulsemargin::kit::parse_macro_area {text name} {
    if {![regexp {\n\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $text -> width height]} {
        error "MACRO $name has no SIZE line"
    }
    set width [number $width "MACRO $name width"]
    set height [number $height "MACRO $name height"]
    if {$width <= 0 || $height <= 0} {
        error "MACRO $name: size $width by $height is not positive"
    }
    return [expr {round($width * $height * 1e6) / 1e6}]
}

proc ::pulsemargin::kit::parse_macro_pins {text name} {
    variable supply_pins

    # Collect DIRECTION and USE of every PIN block
    set pins [dict create]
    set pin ""
    foreach line [split $text \n] {
        set fields [regexp -all -inline {[^\s;]+} $line]
        switch -- [lindex $fields 0] {
            PIN {
                set pin [lindex $fields 1]
                dict set pins $pin [dict create use SIGNAL]
            }
            DIRECTION - USE {
                if {$pin ne ""} {
                    dict set pins $pin [string tolower [lindex $fields 0]] [lindex $fields 1]
                }
            }
            END {
                if {$pin ne "" && [lindex $fields 1] eq $pin} {
                    set pin ""
                }
            }
        }
    }

    set directions [dict create]
    dict for {pin entry} $pins {
        if {$pin in $supply_pins || [dict get $entry use] ne "SIGNAL"} {
            continue
        }
        if {![dict exists $entry direction]} {
            error "MACRO $name: pin $pin has no DIRECTION"
        }
        set direction [string tolower [dict get $entry direction]]
        if {$direction ni {input output inout}} {
            error "MACRO $name: pin $pin has direction $direction"
        }
        dict set directions $pin $direction
    }
    if {[dict size $directions] == 0} {
        error "MACRO $name has no signal pins"
    }
    return $directions
}

proc ::pulsemargin::kit::area {flavour cell} {
    return [parse_macro_area [macro_text $flavour $cell] [cell_name $flavour $cell]]
}

proc ::pulsemargin::kit::pin_directions {flavour cell} {
    return [parse_macro_pins [macro_text $flavour $cell] [cell_name $flavour $cell]]
}

# Write the stage under build/kit
proc ::pulsemargin::kit::write_stage {flavour cells {directory ""}} {
    set flavour [short_name $flavour]
    if {$directory eq ""} {
        set directory [pulsemargin::build_dir kit $flavour]
    }
    pulsemargin::say "kit $flavour: header"
    pulsemargin::write_dict [file join $directory header.dict] [header $flavour]
    foreach cell $cells {
        pulsemargin::say "kit $flavour: $cell"
        write_netlist $flavour $cell $directory
        pulsemargin::write_dict [file join $directory $cell.dict] [dict create \
            netlist [netlist $flavour $cell] \
            grid [grid $flavour $cell] \
            area [area $flavour $cell] \
            pins [pin_directions $flavour $cell]]
    }
    return $directory
}
