package require tcltest
namespace import tcltest::*
package require pulsemargin

# Test library
proc small_library {} {
    return [pulsemargin::read_dict [file join [pulsemargin::root] tests cases liberty small_inv.dict]]
}

proc first_arc_table {library kind} {
    return [dict get [lindex [dict get $library cell timing] 0] tables $kind]
}

proc with_table {library kind table} {
    set timing [dict get $library cell timing]
    set arc [lindex $timing 0]
    dict set arc tables $kind $table
    dict set library cell timing [lreplace $timing 0 0 $arc]
    return $library
}

proc line_count {text pattern} {
    return [llength [regexp -all -inline -line $pattern $text]]
}

# Written file
test written-file-has-expected-groups {the small inverter file holds every group once} -body {
    set path [file join [temporaryDirectory] liberty_small.lib]
    pulsemargin::liberty::write $path [small_library]
    set text [pulsemargin::read_file $path]
    file delete $path
    set counts {}
    foreach pattern {
        {^library \("pulse_margin_test__tt_025C_1v80"\) \{$}
        {^    /\* made-up inverter for the writer tests \*/$}
        {technology \("cmos"\);}
        {delay_model : "table_lookup";}
        {time_unit : "1ns";}
        {capacitive_load_unit \(1, "pf"\);}
        {slew_derate_from_library : 1;}
        {nom_voltage : 1.8;}
        {operating_conditions \("tt_025C_1v80"\)}
        {default_operating_conditions : "tt_025C_1v80";}
        {voltage_map \("VPWR", 1.8\);}
        {voltage_map \("VGND", 0\);}
        {lu_table_template \("del_1_2_3"\)}
        {cell \("test_inv"\)}
        {area : 3.75;}
        {leakage_power \(\)}
        {pg_pin \(}
        {pin \("A"\)}
        {function : "\(!A\)";}
        {related_power_pin : "VPWR";}
        {timing \(\)}
        {timing_sense : "negative_unate";}
        {cell_rise \("del_1_2_3"\)}
        {fall_transition \("del_1_2_3"\)}
        {when : }
    } {
        lappend counts [line_count $text $pattern]
    }
    set counts
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 2 4 1 1 2 1 1 1 1 2}

test units-are-converted {1.234e-10 s, 5e-15 F and 7.4e-12 W become 0.1234 ns, 0.005 pF and 0.0074 nW} -body {
    set text [pulsemargin::liberty::format [small_library]]
    list [line_count $text {values \("0.1234, 0.2, 0.8"}] \
        [line_count $text {^            capacitance : 0.005;$}] \
        [line_count $text {^            value : 0.0074;$}] \
        [line_count $text {cell_leakage_power : 0.005;}]
} -result {1 1 1 1}

test femtofarad-and-picosecond-units {other kit units scale the same numbers} -body {
    set library [small_library]
    dict set library header time_unit 1ps
    dict set library header capacitive_load_unit {1 ff}
    dict set library header leakage_power_unit 1pW
    set text [pulsemargin::liberty::format $library]
    list [line_count $text {values \("123.4, 200, 800"}] \
        [line_count $text {^            capacitance : 5;$}] \
        [line_count $text {^            value : 7.4;$}]
} -result {1 1 1}

test arc-when-written-only-when-set {a timing group gets when only for a non-empty condition} -body {
    set library [small_library]
    set arc [lindex [dict get $library cell timing] 0]
    dict set arc when B
    dict set library cell timing [list $arc]
    set text [pulsemargin::liberty::format $library]
    line_count $text {^                when : "B";$}
} -result 1

test numbers-never-use-exponents {small and large values are written in plain decimal form} -body {
    list [pulsemargin::liberty::number 1.5e-9] [pulsemargin::liberty::number 2.5e7] \
        [pulsemargin::liberty::number -3.2e-5] [pulsemargin::liberty::number 0.1234567891]
} -result {0.0000000015 25000000 -0.000032 0.1234568}

# Rejected input
test malformed-table-names-the-table {three rows for a two-value index_1 fail naming cell, pin and table} -body {
    set library [small_library]
    set table [first_arc_table $library cell_fall]
    dict lappend table values {1e-10 2e-10 3e-10}
    pulsemargin::liberty::format [with_table $library cell_fall $table]
} -returnCodes error -result {test_inv pin Y related_pin A cell_fall: 3 rows for 2 index_1 values}

test short-row-names-the-table {a row one value short fails naming the row} -body {
    set library [small_library]
    set table [first_arc_table $library rise_transition]
    dict set table values {{2e-11 6e-11} {3e-11 7e-11 4.1e-10}}
    pulsemargin::liberty::format [with_table $library rise_transition $table]
} -returnCodes error -result {test_inv pin Y related_pin A rise_transition: row 1 has 2 values for 3 index_2 values}

test non-finite-value-fails {a NaN delay fails naming the table and row} -body {
    set library [small_library]
    set table [first_arc_table $library cell_rise]
    dict set table values {{1e-10 NaN 3e-10} {1e-10 2e-10 3e-10}}
    pulsemargin::liberty::format [with_table $library cell_rise $table]
} -returnCodes error -result {test_inv pin Y related_pin A cell_rise row 1: NaN is not a finite number}

test infinite-value-fails {an infinite delay fails} -body {
    set library [small_library]
    set table [first_arc_table $library cell_rise]
    dict set table values {{1e-10 2e-10 3e-10} {1e-10 2e-10 Inf}}
    pulsemargin::liberty::format [with_table $library cell_rise $table]
} -returnCodes error -result {test_inv pin Y related_pin A cell_rise row 2: Inf is not a finite number}

test negative-transition-fails {a transition below zero fails while a negative delay passes} -body {
    set library [small_library]
    set table [first_arc_table $library fall_transition]
    dict set table values {{1.5e-11 -1e-12 3e-10} {2.5e-11 6e-11 3.1e-10}}
    set delay [first_arc_table $library cell_fall]
    dict set delay values {{-1e-12 1.8e-10 7e-10} {1.2e-10 2.1e-10 7.5e-10}}
    set passed [catch {pulsemargin::liberty::format [with_table $library cell_fall $delay]}]
    catch {pulsemargin::liberty::format [with_table $library fall_transition $table]} message
    list $passed $message
} -result {0 {test_inv pin Y related_pin A fall_transition row 1: negative value -1e-12}}

test index-must-increase {an index with a repeated value fails, in either position} -body {
    set library [small_library]
    set table [first_arc_table $library cell_rise]
    dict set table index_2 {1e-15 1e-15 1e-13}
    catch {pulsemargin::liberty::format [with_table $library cell_rise $table]} first
    dict set table index_2 {1e-15 1e-13 1e-14}
    catch {pulsemargin::liberty::format [with_table $library cell_rise $table]} second
    list $first $second
} -returnCodes ok -result {{test_inv pin Y related_pin A cell_rise index_2: index is not strictly increasing at 1e-15} {test_inv pin Y related_pin A cell_rise index_2: index is not strictly increasing at 1e-14}}

test unknown-time-unit-fails {a time unit the writer does not know fails naming it} -body {
    set library [small_library]
    dict set library header time_unit 1fortnight
    pulsemargin::liberty::format $library
} -returnCodes error -result {library pulse_margin_test__tt_025C_1v80 time_unit: unknown unit 1fortnight}

test unknown-load-unit-fails {a load unit other than ff or pf fails} -body {
    set library [small_library]
    dict set library header capacitive_load_unit {1 nf}
    pulsemargin::liberty::format $library
} -returnCodes error -result {library pulse_margin_test__tt_025C_1v80 capacitive_load_unit: unknown unit 1 nf}

test missing-pin-field-fails {an output pin without max_capacitance fails naming the pin} -body {
    set library [small_library]
    set pins [dict get $library cell pins]
    set output [lindex $pins 1]
    dict unset output max_capacitance_f
    dict set library cell pins [lreplace $pins 1 1 $output]
    pulsemargin::liberty::format $library
} -returnCodes error -result {test_inv pin Y: no max_capacitance_f}

test missing-table-field-fails {a table without index_2 fails naming the table} -body {
    set library [small_library]
    set table [first_arc_table $library cell_rise]
    dict unset table index_2
    pulsemargin::liberty::format [with_table $library cell_rise $table]
} -returnCodes error -result {test_inv pin Y related_pin A cell_rise: no index_2}

test garbled-library-fails {a library that is not a dict fails} -body {
    pulsemargin::liberty::format {name lonely}
} -returnCodes error -result {library: no header}

cleanupTests
