# Liberty writer

namespace eval ::pulsemargin::liberty {
    variable prefixes {k 1e3 {} 1 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    variable unit_keys {
        time_unit s voltage_unit V current_unit A
        leakage_power_unit W pulling_resistance_unit ohm
    }
    variable table_order {cell_rise cell_fall rise_transition fall_transition}
}

# Size of a unit in SI, such as 1ns or 1kohm
proc ::pulsemargin::liberty::unit_scale {text base context} {
    variable prefixes
    set pattern "^(1|10|100)(\[kmunpf\]?)$base\$"
    if {![regexp -nocase $pattern $text -> count prefix]} {
        error "$context: unknown unit $text"
    }
    return [expr {$count * [dict get $prefixes [string tolower $prefix]]}]
}

proc ::pulsemargin::liberty::load_scale {value context} {
    if {[llength $value] != 2} {
        error "$context: unknown unit $value"
    }
    lassign $value count unit
    if {![pulsemargin::is_number $count] || $count <= 0} {
        error "$context: unknown unit $value"
    }
    switch -- [string tolower $unit] {
        ff { return [expr {$count * 1e-15}] }
        pf { return [expr {$count * 1e-12}] }
    }
    error "$context: unknown unit $value"
}

# Number in plain decimal form with seven significant digits
proc ::pulsemargin::liberty::number {value} {
    if {$value == 0} {
        return 0
    }
    set text [::format %.7g $value]
    if {[string first e $text] >= 0} {
        set exponent [expr {int(floor(log10(abs($value))))}]
        set decimals [expr {max(0, 6 - $exponent)}]
        set text [::format %.${decimals}f $value]
    }
    if {[string first . $text] >= 0} {
        set text [string trimright [string trimright $text 0] .]
    }
    if {$text eq "-0"} {
        set text 0
    }
    return $text
}

# Required fields
proc ::pulsemargin::liberty::need {value keys context} {
    if {[catch {dict size $value}]} {
        error "$context: not a dict"
    }
    foreach key $keys {
        if {![dict exists $value $key]} {
            error "$context: no $key"
        }
    }
}

proc ::pulsemargin::liberty::finite {value context} {
    if {![pulsemargin::is_number $value] || [string match -nocase *inf* $value]} {
        error "$context: $value is not a finite number"
    }
    return $value
}

# Checked index in library units
proc ::pulsemargin::liberty::index_values {values scale context} {
    if {[llength $values] == 0} {
        error "$context: empty index"
    }
    set result {}
    set previous {}
    foreach value $values {
        finite $value $context
        if {$value < 0} {
            error "$context: negative index value $value"
        }
        if {$previous ne "" && $value <= $previous} {
            error "$context: index is not strictly increasing at $value"
        }
        set previous $value
        lappend result [expr {$value / $scale}]
    }
    return $result
}

# Checked table in library units
proc ::pulsemargin::liberty::check_table {table kind time_scale load_scale context} {
    need $table {index_1 index_2 values} $context
    set index_1 [index_values [dict get $table index_1] $time_scale "$context index_1"]
    set index_2 [index_values [dict get $table index_2] $load_scale "$context index_2"]
    set rows [dict get $table values]
    if {[llength $rows] != [llength $index_1]} {
        error "$context: [llength $rows] rows for [llength $index_1] index_1 values"
    }
    set non_negative [expr {[string match *transition* $kind] || [string match ocv_sigma* $kind]}]
    set converted {}
    set row_number 0
    foreach row $rows {
        incr row_number
        if {[llength $row] != [llength $index_2]} {
            error "$context: row $row_number has [llength $row] values for [llength $index_2] index_2 values"
        }
        set converted_row {}
        foreach value $row {
            finite $value "$context row $row_number"
            if {$non_negative && $value < 0} {
                error "$context row $row_number: negative value $value"
            }
            lappend converted_row [expr {$value / $time_scale}]
        }
        lappend converted $converted_row
    }
    return [dict create index_1 $index_1 index_2 $index_2 values $converted \
        template del_1_[llength $index_1]_[llength $index_2]]
}

proc ::pulsemargin::liberty::quoted_list {values} {
    set texts {}
    foreach value $values {
        lappend texts [number $value]
    }
    return "\"[join $texts {, }]\""
}

proc ::pulsemargin::liberty::placeholders {count} {
    set values {}
    for {set i 1} {$i <= $count} {incr i} {
        lappend values $i
    }
    return $values
}

# Library text
proc ::pulsemargin::liberty::format {library} {
    variable unit_keys
    variable table_order

    need $library {name header corner cell} "library"
    set library_name [dict get $library name]
    set header [dict get $library header]
    set corner [dict get $library corner]
    set cell [dict get $library cell]
    need $header [concat [dict keys $unit_keys] capacitive_load_unit] "library $library_name header"
    need $corner {name process voltage temperature} "library $library_name corner"
    need $cell {name area leakage pg_pins pins timing} "library $library_name cell"
    set cell_name [dict get $cell name]

    # Scales from the header units
    set scales {}
    dict for {key base} $unit_keys {
        dict set scales $key [unit_scale [dict get $header $key] $base "library $library_name $key"]
    }
    set time_scale [dict get $scales time_unit]
    set voltage_scale [dict get $scales voltage_unit]
    set power_scale [dict get $scales leakage_power_unit]
    set load_scale [load_scale [dict get $header capacitive_load_unit] "library $library_name capacitive_load_unit"]
    foreach key {process voltage temperature} {
        finite [dict get $corner $key] "library $library_name corner $key"
    }
    set voltage [expr {[dict get $corner voltage] / $voltage_scale}]

    # Check leakage
    set leakage {}
    set total 0.0
    foreach state [dict get $cell leakage] {
        need $state {when value_w} "$cell_name leakage"
        set value [finite [dict get $state value_w] "$cell_name leakage when [dict get $state when]"]
        if {$value < 0} {
            error "$cell_name leakage when [dict get $state when]: negative power $value"
        }
        lappend leakage [dict get $state when] [expr {$value / $power_scale}]
        set total [expr {$total + $value}]
    }
    if {[llength $leakage] == 0} {
        error "$cell_name: no leakage states"
    }
    set mean_leakage [expr {$total / ([llength $leakage] / 2) / $power_scale}]

    # Check pins
    set pins {}
    foreach pin [dict get $cell pins] {
        need $pin {name direction} "$cell_name pin"
        set pin_name [dict get $pin name]
        set context "$cell_name pin $pin_name"
        switch -- [dict get $pin direction] {
            input {
                set fields {capacitance_f rise_capacitance_f fall_capacitance_f}
            }
            output {
                set fields {function max_capacitance_f}
            }
            default {
                error "$context: direction [dict get $pin direction] is not input or output"
            }
        }
        need $pin $fields $context
        set converted [dict create name $pin_name direction [dict get $pin direction]]
        foreach field $fields {
            if {$field eq "function"} {
                dict set converted function [dict get $pin function]
                continue
            }
            set value [finite [dict get $pin $field] "$context $field"]
            if {$value < 0} {
                error "$context $field: negative capacitance $value"
            }
            dict set converted [string range $field 0 end-2] [expr {$value / $load_scale}]
        }
        dict set pins $pin_name $converted
    }

    # Check timing arcs and collect templates
    set templates {}
    set arcs {}
    foreach arc [dict get $cell timing] {
        need $arc {pin related_pin timing_sense timing_type tables} "$cell_name timing"
        set context "$cell_name pin [dict get $arc pin] related_pin [dict get $arc related_pin]"
        if {[dict exists $arc when] && [dict get $arc when] ne ""} {
            append context " when [dict get $arc when]"
        }
        if {![dict exists $pins [dict get $arc pin]]} {
            error "$context: no such output pin"
        }
        if {![dict exists $pins [dict get $arc related_pin]]} {
            error "$context: no such related pin"
        }
        set tables [dict get $arc tables]
        if {[catch {dict size $tables}] || [dict size $tables] == 0} {
            error "$context: no tables"
        }
        set kinds {}
        foreach kind $table_order {
            if {[dict exists $tables $kind]} {
                lappend kinds $kind
            }
        }
        foreach kind [dict keys $tables] {
            if {$kind ni $kinds} {
                lappend kinds $kind
            }
        }
        set converted {}
        foreach kind $kinds {
            set table [check_table [dict get $tables $kind] $kind $time_scale $load_scale "$context $kind"]
            if {[dict exists $tables $kind sigma_type]} {
                dict set table sigma_type [dict get $tables $kind sigma_type]
            }
            dict set templates [dict get $table template] [list [llength [dict get $table index_1]] [llength [dict get $table index_2]]]
            dict set converted $kind $table
        }
        dict set arc tables $converted
        lappend arcs $arc
    }

    # Library header
    set lines {}
    lappend lines "library (\"$library_name\") \{"
    if {[dict exists $library comments]} {
        foreach comment [dict get $library comments] {
            if {[string first */ $comment] >= 0} {
                error "library $library_name: comment holds */: $comment"
            }
            lappend lines "    /* $comment */"
        }
    }
    lappend lines "    technology (\"cmos\");"
    lappend lines "    delay_model : \"table_lookup\";"
    foreach key [dict keys $unit_keys] {
        lappend lines "    $key : \"[dict get $header $key]\";"
    }
    lassign [dict get $header capacitive_load_unit] count unit
    lappend lines "    capacitive_load_unit ([number $count], \"[string tolower $unit]\");"
    set skip [concat [dict keys $unit_keys] capacitive_load_unit delay_model nom_process nom_voltage nom_temperature]
    dict for {key value} $header {
        if {$key in $skip} {
            continue
        }
        if {[pulsemargin::is_number $value]} {
            lappend lines "    $key : [number $value];"
        } else {
            lappend lines "    $key : \"$value\";"
        }
    }
    lappend lines "    nom_process : [number [dict get $corner process]];"
    lappend lines "    nom_voltage : [number $voltage];"
    lappend lines "    nom_temperature : [number [dict get $corner temperature]];"
    lappend lines "    operating_conditions (\"[dict get $corner name]\") \{"
    lappend lines "        process : [number [dict get $corner process]];"
    lappend lines "        voltage : [number $voltage];"
    lappend lines "        temperature : [number [dict get $corner temperature]];"
    lappend lines "    \}"
    lappend lines "    default_operating_conditions : \"[dict get $corner name]\";"

    # Supply voltages by pg_type
    set pg_pins {}
    foreach pg_pin [dict get $cell pg_pins] {
        need $pg_pin {name pg_type} "$cell_name pg_pin"
        set type [dict get $pg_pin pg_type]
        switch -- $type {
            primary_power - nwell { set level $voltage }
            primary_ground - pwell { set level 0 }
            default {
                error "$cell_name pg_pin [dict get $pg_pin name]: unknown pg_type $type"
            }
        }
        lappend lines "    voltage_map (\"[dict get $pg_pin name]\", [number $level]);"
        lappend pg_pins $pg_pin
    }

    # Table templates
    dict for {template shape} $templates {
        lassign $shape rows columns
        lappend lines "    lu_table_template (\"$template\") \{"
        lappend lines "        variable_1 : \"input_net_transition\";"
        lappend lines "        variable_2 : \"total_output_net_capacitance\";"
        lappend lines "        index_1 ([quoted_list [placeholders $rows]]);"
        lappend lines "        index_2 ([quoted_list [placeholders $columns]]);"
        lappend lines "    \}"
    }

    # Cell, leakage and supply pins
    lappend lines "    cell (\"$cell_name\") \{"
    lappend lines "        area : [number [finite [dict get $cell area] "$cell_name area"]];"
    lappend lines "        cell_leakage_power : [number $mean_leakage];"
    foreach {when value} $leakage {
        lappend lines "        leakage_power () \{"
        if {$when ne ""} {
            lappend lines "            when : \"$when\";"
        }
        lappend lines "            value : [number $value];"
        lappend lines "        \}"
    }
    foreach pg_pin $pg_pins {
        lappend lines "        pg_pin (\"[dict get $pg_pin name]\") \{"
        lappend lines "            pg_type : \"[dict get $pg_pin pg_type]\";"
        lappend lines "            voltage_name : \"[dict get $pg_pin name]\";"
        lappend lines "        \}"
    }

    # Signal pins with their arcs
    dict for {pin_name pin} $pins {
        lappend lines "        pin (\"$pin_name\") \{"
        lappend lines "            direction : \"[dict get $pin direction]\";"
        if {[dict get $pin direction] eq "input"} {
            lappend lines "            capacitance : [number [dict get $pin capacitance]];"
            lappend lines "            rise_capacitance : [number [dict get $pin rise_capacitance]];"
            lappend lines "            fall_capacitance : [number [dict get $pin fall_capacitance]];"
        } else {
            lappend lines "            function : \"[dict get $pin function]\";"
            lappend lines "            max_capacitance : [number [dict get $pin max_capacitance]];"
        }
        lappend lines "            related_power_pin : \"VPWR\";"
        lappend lines "            related_ground_pin : \"VGND\";"
        foreach arc $arcs {
            if {[dict get $arc pin] ne $pin_name} {
                continue
            }
            lappend lines "            timing () \{"
            lappend lines "                related_pin : \"[dict get $arc related_pin]\";"
            lappend lines "                timing_sense : \"[dict get $arc timing_sense]\";"
            lappend lines "                timing_type : \"[dict get $arc timing_type]\";"
            if {[dict exists $arc when] && [dict get $arc when] ne ""} {
                lappend lines "                when : \"[dict get $arc when]\";"
            }
            dict for {kind table} [dict get $arc tables] {
                lappend lines "                $kind (\"[dict get $table template]\") \{"
                if {[dict exists $table sigma_type]} {
                    lappend lines "                    sigma_type : \"[dict get $table sigma_type]\";"
                }
                lappend lines "                    index_1 ([quoted_list [dict get $table index_1]]);"
                lappend lines "                    index_2 ([quoted_list [dict get $table index_2]]);"
                set rows {}
                foreach row [dict get $table values] {
                    lappend rows [quoted_list $row]
                }
                lappend lines "                    values ([join $rows ", \\\n                        "]);"
                lappend lines "                \}"
            }
            lappend lines "            \}"
        }
        lappend lines "        \}"
    }
    lappend lines "    \}"
    lappend lines "\}"
    return [join $lines \n]\n
}

proc ::pulsemargin::liberty::write {path library} {
    set text [format $library]
    pulsemargin::write_file $path $text
    return $path
}
