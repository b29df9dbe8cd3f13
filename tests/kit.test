package require tcltest
namespace import tcltest::*
package require pulsemargin

set fixtures [file join [pulsemargin::root] tests fixtures kit]
set cases [file join [pulsemargin::root] tests cases kit]

proc fixture {name} {
    return [pulsemargin::read_file [file join $::fixtures $name]]
}

proc case_text {name} {
    return [pulsemargin::read_file [file join $::cases $name]]
}

# Make scratch folders under build
proc scratch_directory {name} {
    set path [pulsemargin::build_dir tests kit $name]
    file delete -force $path
    file mkdir $path
    return $path
}

proc remove_scratch {name} {
    file delete -force [pulsemargin::build_dir tests kit $name]
}

# Run a script with PDK_ROOT pointed at a scratch kit
proc with_pdk_root {root script} {
    set had_root [info exists ::env(PDK_ROOT)]
    if {$had_root} {
        set saved $::env(PDK_ROOT)
    }
    set ::env(PDK_ROOT) $root
    try {
        uplevel 1 $script
    } finally {
        if {$had_root} {
            set ::env(PDK_ROOT) $saved
        } else {
            unset ::env(PDK_ROOT)
        }
    }
}

# Read CDL device lines into dicts
proc cdl_devices {text} {
    set devices {}
    foreach entry [pulsemargin::kit::logical_lines $text] {
        set fields [lindex $entry 1]
        if {![string match M* $fields]} {
            continue
        }
        set device [dict create name [lindex $fields 0] nodes [lrange $fields 1 4] \
            model [lindex $fields 5]]
        foreach parameter [lrange $fields 6 end] {
            lassign [split $parameter =] key value
            dict set device $key $value
        }
        lappend devices $device
    }
    return $devices
}

puts "kit: names and paths"

test kit-flavours-are-hd-and-hdll {} -body {
    pulsemargin::kit::flavours
} -result {hd hdll}

test kit-full-name-accepts-short-and-full {} -body {
    list [pulsemargin::kit::full_name hd] [pulsemargin::kit::full_name sky130_fd_sc_hdll] \
        [pulsemargin::kit::cell_name hdll inv_4]
} -result {sky130_fd_sc_hd sky130_fd_sc_hdll sky130_fd_sc_hdll__inv_4}

test kit-unknown-kit-fails {} -body {
    pulsemargin::kit::header nokit
} -returnCodes error -result {unknown kit nokit: expected sky130_fd_sc_hd or sky130_fd_sc_hdll}

test kit-unknown-kit-fails-for-paths {} -body {
    pulsemargin::kit::paths nokit
} -returnCodes error -result {unknown kit nokit: expected sky130_fd_sc_hd or sky130_fd_sc_hdll}

test kit-paths-lie-under-pdk-root {} -body {
    set root [file split [pulsemargin::pdk_root]]
    set result {}
    foreach flavour {hd hdll} {
        set paths [pulsemargin::kit::paths $flavour]
        foreach key {netlist liberty lef} {
            set parts [file split [dict get $paths $key]]
            lappend result [expr {[lrange $parts 0 [llength $root]-1] eq $root
                && [file readable [dict get $paths $key]]}]
        }
        lappend result [dict get $paths netlist_kind]
    }
    set result
} -result {1 1 1 spice 1 1 1 cdl}

puts "kit: CDL conversion"

test kit-cdl-conversion-matches-cdl-device-by-device {} -body {
    set text [fixture hdll_cells.cdl]
    set expected [cdl_devices $text]
    set problems {}
    set count 0
    foreach line [split [pulsemargin::kit::convert_cdl $text] \n] {
        if {![string match X* $line]} {
            continue
        }
        set cdl [lindex $expected $count]
        incr count
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] ne "X[dict get $cdl name]"} {
            lappend problems "name [lindex $fields 0]"
        }
        if {[lrange $fields 1 4] ne [dict get $cdl nodes]} {
            lappend problems "nodes of [lindex $fields 0]"
        }
        if {[lindex $fields 5] ne "sky130_fd_pr__[dict get $cdl model]"} {
            lappend problems "model of [lindex $fields 0]"
        }
        foreach key {w l m} {
            if {"$key=[dict get $cdl $key]" ni [lrange $fields 6 end]} {
                lappend problems "$key of [lindex $fields 0]"
            }
        }
    }
    list $count [llength $expected] $problems
} -result {8 8 {}}

test kit-cdl-conversion-gives-inv-4-text {} -body {
    set text [fixture hdll_cells.cdl]
    set block [string range $text 0 [string first .ENDS $text]+30]
    pulsemargin::kit::convert_cdl $block
} -result {.subckt sky130_fd_sc_hdll__inv_4 A VGND VNB VPB VPWR Y
XMMIP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt m=4 w=1.0 l=0.18 mult=1 sa=0.265 sb=0.265 sd=0.28
XMMIN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 m=4 w=0.65 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28
.ends sky130_fd_sc_hdll__inv_4
}

test kit-cdl-conversion-drops-layout-keys {} -body {
    regexp {topography|area=|perim=|PININFO} \
        [pulsemargin::kit::convert_cdl [fixture hdll_cells.cdl]]
} -result 0

test kit-cdl-conversion-maps-lines-to-cdl {comments dropped, continuations joined} -body {
    set text [pulsemargin::kit::convert_cdl [fixture hdll_cells.cdl] fixture 1 lines]
    list [llength [split [string trimright $text] \n]] $lines
} -result {12 {1 3 5 7 8 10 12 14 16 18 20 22}}

test kit-cdl-conversion-maps-lines-from-first-line {inv_4 block starting at line 6085} -body {
    set text [fixture hdll_cells.cdl]
    set block [string range $text 0 [string first .ENDS $text]+30]
    pulsemargin::kit::convert_cdl $block fixture 6085 lines
    set lines
} -result {6085 6087 6089 6091}

test kit-cdl-short-device-line-fails {} -body {
    pulsemargin::kit::convert_cdl [case_text garbled.cdl] garbled.cdl
} -returnCodes error -result {garbled.cdl line 5: device needs name, four nodes and a model: MMIN1 Y A}

test kit-cdl-device-line-with-model-only-converts {} -body {
    pulsemargin::kit::convert_cdl ".SUBCKT c A Y\nM1 Y A VGND VNB nfet_01v8\n.ENDS\n"
} -result ".subckt c A Y\nXM1 Y A VGND VNB sky130_fd_pr__nfet_01v8\n.ends\n"

test kit-cdl-device-line-without-model-fails {} -body {
    pulsemargin::kit::convert_cdl ".SUBCKT c A Y\nM1 Y A VGND VNB\n.ENDS\n" inline
} -returnCodes error -result {inline line 2: device needs name, four nodes and a model: M1 Y A VGND VNB}

test kit-cdl-resistor-fails {} -body {
    pulsemargin::kit::convert_cdl [case_text resistor.cdl] resistor.cdl
} -returnCodes error -result {resistor.cdl line 4: cannot convert element: rI12 VGND LO sky130_fd_pr__res_generic_po}

test kit-cdl-key-without-value-fails {} -body {
    pulsemargin::kit::convert_cdl [case_text no_value.cdl] no_value.cdl
} -returnCodes error -result {no_value.cdl line 5: parameter 'w=' has no value: MMIN1 Y A VGND VNB nfet_01v8 m=4 w= l=0.15 mult=1}

test kit-cdl-unknown-model-fails {} -body {
    pulsemargin::kit::convert_cdl [case_text unknown_model.cdl] unknown_model.cdl
} -returnCodes error -result {unknown_model.cdl line 4: unknown model nmos_lvt: MMIN1 Y A VGND VNB nmos_lvt m=4 w=0.65 l=0.15 mult=1}

test kit-cdl-missing-ends-fails {} -body {
    pulsemargin::kit::convert_cdl [case_text unterminated.cdl] unterminated.cdl
} -returnCodes error -result {unterminated.cdl: subcircuit sky130_fd_sc_hdll__inv_4 has no .ENDS}

puts "kit: netlists"

test kit-spice-fixture-parses-in-micrometres {} -body {
    set text [fixture hd_cells.spice]
    set block [string range $text 0 [string first .ends $text]+4]
    set netlist [pulsemargin::kit::parse_spice_devices $block fixture]
    lmap device [dict get $netlist devices] {
        list [dict get $device w] [dict get $device l] [dict get $device m]
    }
} -result {{0.65 0.15 1} {0.65 0.15 1} {1 0.15 1} {0.65 0.15 1} {0.65 0.15 1} {1 0.15 1} {1 0.15 1} {1 0.15 1}}

test kit-spice-device-without-length-fails {} -body {
    pulsemargin::kit::parse_spice_devices [case_text garbled.spice] garbled.spice
} -returnCodes error -result {garbled.spice line 4: device has no l: X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u}

test kit-spice-subcell-call-fails {} -body {
    pulsemargin::kit::parse_spice_devices \
        ".subckt c A Y\nX0 A VGND VNB VPB VPWR Y sky130_fd_sc_hd__inv_2\n.ends\n" inline
} -returnCodes error -result {inline line 2: device needs name, four nodes and a model: X0 A VGND VNB VPB VPWR Y sky130_fd_sc_hd__inv_2}

test kit-spice-mult-multiplies-m {} -body {
    set netlist [pulsemargin::kit::parse_spice_devices \
        ".subckt c A Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 m=2 mult=3 w=0.42 l=0.15\n.ends\n"]
    dict get [lindex [dict get $netlist devices] 0] m
} -result 6

test kit-hd-nand3-1-netlist {} -body {
    set netlist [pulsemargin::kit::netlist hd nand3_1]
    set kinds [dict create]
    foreach device [dict get $netlist devices] {
        dict incr kinds [list [dict get $device model] [dict get $device w] \
            [dict get $device l] [dict get $device m]]
    }
    list [dict get $netlist name] [dict get $netlist ports] \
        [llength [dict get $netlist devices]] [lsort [dict keys $kinds]] [dict values $kinds]
} -result {sky130_fd_sc_hd__nand3_1 {A B C VGND VNB VPB VPWR Y} 6 {{sky130_fd_pr__nfet_01v8 0.65 0.15 1} {sky130_fd_pr__pfet_01v8_hvt 1 0.15 1}} {3 3}}

test kit-hdll-inv-4-netlist {} -body {
    set netlist [pulsemargin::kit::netlist sky130_fd_sc_hdll inv_4]
    lmap device [dict get $netlist devices] {
        list [dict get $device name] [dict get $device drain] [dict get $device gate] \
            [dict get $device source] [dict get $device bulk] [dict get $device model] \
            [dict get $device w] [dict get $device l] [dict get $device m]
    }
} -result {{XMMIP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt 1 0.18 4} {XMMIN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 0.65 0.15 4}}

test kit-hdll-inv-4-pfet-carries-diffusion-lengths {} -body {
    set netlist [pulsemargin::kit::netlist hdll inv_4]
    set pfet [lindex [dict get $netlist devices] 0]
    list [dict get $pfet name] [dict get $pfet sa] [dict get $pfet sb] [dict get $pfet sd]
} -result {XMMIP1 0.265 0.265 0.28}

test kit-hd-inv-4-devices-carry-no-diffusion-lengths {} -body {
    set netlist [pulsemargin::kit::netlist hd inv_4]
    lsort -unique [lmap device [dict get $netlist devices] {
        expr {[dict exists $device sa] || [dict exists $device sb] || [dict exists $device sd]}
    }]
} -result 0

test kit-spice-diffusion-length-with-suffix-is-read-in-um {} -body {
    set netlist [pulsemargin::kit::parse_spice_devices \
        ".subckt c A Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 sa=265000u sd=0.28\n.ends\n"]
    set device [lindex [dict get $netlist devices] 0]
    list [dict get $device sa] [dict exists $device sb] [dict get $device sd]
} -result {0.265 0 0.28}

test kit-spice-garbled-diffusion-length-fails {} -body {
    pulsemargin::kit::parse_spice_devices \
        ".subckt c A Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 sb=0.2x5\n.ends\n" inline
} -returnCodes error -result {inline line 2: sb: '0.2x5' is not a SPICE number}

test kit-spice-negative-diffusion-length-fails {} -body {
    pulsemargin::kit::parse_spice_devices \
        ".subckt c A Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 sd=-0.28\n.ends\n" inline
} -returnCodes error -result {inline line 2: sd must not be negative: X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 sd=-0.28}

test kit-hd-subckt-text-is-verbatim {} -body {
    set text [fixture hd_cells.spice]
    expr {[pulsemargin::kit::subckt_text hd nand3_1] eq
        [string range $text [string first ".subckt sky130_fd_sc_hd__nand3_1" $text] end]}
} -result 1

test kit-unknown-cell-fails-naming-cell {} -body {
    pulsemargin::kit::netlist hd inv_99
} -returnCodes error -match glob -result {unknown cell sky130_fd_sc_hd__inv_99: not found in *sky130_fd_sc_hd.spice}

test kit-unknown-cell-fails-for-grid-and-area {} -body {
    list [catch {pulsemargin::kit::grid hdll inv_99} grid_message] $grid_message \
        [catch {pulsemargin::kit::area hdll inv_99} area_message] $area_message
} -match glob -result {1 {unknown cell inv_99: no sky130_fd_sc_hdll__inv_99 in *.lib.gz} 1 {unknown cell inv_99: no MACRO sky130_fd_sc_hdll__inv_99 in *.lef}}

test kit-write-netlist-holds-converted-subckt {} -setup {
    set directory [scratch_directory kit_netlist]
} -body {
    set path [pulsemargin::kit::write_netlist hdll inv_4 $directory]
    set lines [split [pulsemargin::read_file $path] \n]
    list [file tail $path] [string match {\* *pulse-margin*} [lindex $lines 0]] \
        [expr {[join [lrange $lines 1 end] \n] eq [pulsemargin::kit::subckt_text hdll inv_4]}] \
        [expr {[string first [pulsemargin::pdk_root] [lindex $lines 0]] >= 0}]
} -cleanup {
    remove_scratch kit_netlist
} -result {sky130_fd_sc_hdll__inv_4.spice 1 1 0}

puts "kit: garbled netlist lines in a scratch kit"

# Drop the parsed kit files so that the next read sees the scratch kit
proc clear_kit_cache {} {
    set ::pulsemargin::kit::cache [dict create]
    set ::pulsemargin::kit::parsed [dict create]
}

# Write both netlist excerpts with nand3_1 ahead of inv_4, garbled by a string map
proc scratch_netlists {root {hd_garble {}} {hdll_garble {}}} {
    foreach {name relative garble} [list \
            hd_cells.spice {sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice} $hd_garble \
            hdll_cells.cdl {sky130_fd_sc_hdll cdl sky130_fd_sc_hdll.cdl} $hdll_garble] {
        set text [fixture $name]
        regexp -indices -nocase {\n\.subckt \S+__nand3_1 } $text match
        set split [expr {[lindex $match 0] + 1}]
        set text [string range $text $split end][string range $text 0 $split-1]

        # Check that each garbled piece is found exactly once
        foreach {piece replacement} $garble {
            set first [string first $piece $text]
            if {$first < 0 || $first != [string last $piece $text]} {
                error "$name: '$piece' is not found exactly once"
            }
        }
        pulsemargin::write_file [file join $root {*}$relative] [string map $garble $text]
    }
    clear_kit_cache
}

test kit-scratch-netlists-parse-when-intact {inv_4 after nand3_1 in both kits} -setup {
    set root [scratch_directory kit_netlist_root]
    scratch_netlists $root
} -body {
    with_pdk_root $root {
        list [llength [dict get [pulsemargin::kit::netlist hd inv_4] devices]] \
            [llength [dict get [pulsemargin::kit::netlist hdll inv_4] devices]] \
            [llength [dict get [pulsemargin::kit::netlist hdll nand3_1] devices]]
    }
} -cleanup {
    remove_scratch kit_netlist_root
    clear_kit_cache
} -result {8 2 6}

test kit-hd-device-without-model-fails-at-file-line {X2 of inv_4 at line 12} -setup {
    set root [scratch_directory kit_netlist_root]
    scratch_netlists $root {{X2 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt } {X2 VPWR A Y VPB }}
} -body {
    with_pdk_root $root {pulsemargin::kit::netlist hd inv_4}
} -cleanup {
    remove_scratch kit_netlist_root
    clear_kit_cache
} -returnCodes error -result {cell sky130_fd_sc_hd__inv_4 in sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice line 12: device needs name, four nodes and a model: X2 VPWR A Y VPB w=1e+06u l=150000u}

test kit-hd-garbled-width-fails-at-file-line {X2 of inv_4 at line 12} -setup {
    set root [scratch_directory kit_netlist_root]
    scratch_netlists $root {{X2 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u} {X2 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=abc}}
} -body {
    with_pdk_root $root {pulsemargin::kit::netlist hd inv_4}
} -cleanup {
    remove_scratch kit_netlist_root
    clear_kit_cache
} -returnCodes error -result {cell sky130_fd_sc_hd__inv_4 in sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice line 12: w: 'abc' is not a SPICE number}

test kit-hdll-device-without-model-fails-at-cdl-line {MMIN1 of inv_4 at line 20} -setup {
    set root [scratch_directory kit_netlist_root]
    scratch_netlists $root {} {{MMIN1 Y A VGND VNB nfet_01v8 } {MMIN1 Y A VGND VNB }}
} -body {
    with_pdk_root $root {pulsemargin::kit::netlist hdll inv_4}
} -cleanup {
    remove_scratch kit_netlist_root
    clear_kit_cache
} -returnCodes error -result {cell sky130_fd_sc_hdll__inv_4 in sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl line 20: device needs name, four nodes and a model: MMIN1 Y A VGND VNB m=4 w=0.65 l=0.15 mult=1 sa=0.265 sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14}

test kit-hdll-garbled-width-fails-at-cdl-line {MMIN1 of inv_4 at line 20} -setup {
    set root [scratch_directory kit_netlist_root]
    scratch_netlists $root {} {{nfet_01v8 m=4 w=0.65} {nfet_01v8 m=4 w=abc}}
} -body {
    with_pdk_root $root {pulsemargin::kit::netlist hdll inv_4}
} -cleanup {
    remove_scratch kit_netlist_root
    clear_kit_cache
} -returnCodes error -result {cell sky130_fd_sc_hdll__inv_4 in sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl line 20: w: 'abc' is not a SPICE number}

test kit-hdll-garbled-continuation-fails-at-device-start {MMIP1 of inv_4 starts at line 18} -setup {
    set root [scratch_directory kit_netlist_root]
    scratch_netlists $root {} [list "pfet_01v8_hvt m=4 w=1.0 l=0.18 mult=1 sa=0.265\n+ sb=0.265" \
        "pfet_01v8_hvt m=4 w=1.0 l=0.18 mult=1 sa=0.265\n+ sb=abc"]
} -body {
    with_pdk_root $root {pulsemargin::kit::netlist hdll inv_4}
} -cleanup {
    remove_scratch kit_netlist_root
    clear_kit_cache
} -returnCodes error -result {cell sky130_fd_sc_hdll__inv_4 in sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl line 18: sb: 'abc' is not a SPICE number}

test kit-hdll-continuation-without-value-fails-at-device-start {MMIN1 of inv_4 starts at line 20} -setup {
    set root [scratch_directory kit_netlist_root]
    scratch_netlists $root {} [list "nfet_01v8 m=4 w=0.65 l=0.15 mult=1 sa=0.265\n+ sb=0.265" \
        "nfet_01v8 m=4 w=0.65 l=0.15 mult=1 sa=0.265\n+ sb"]
} -body {
    with_pdk_root $root {pulsemargin::kit::subckt_text hdll inv_4}
} -cleanup {
    remove_scratch kit_netlist_root
    clear_kit_cache
} -returnCodes error -result {cell sky130_fd_sc_hdll__inv_4 in sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl line 20: parameter 'sb' has no value: MMIN1 Y A VGND VNB nfet_01v8 m=4 w=0.65 l=0.15 mult=1 sa=0.265 sb sd=0.28 topography=normal area=0.063 perim=1.14}

puts "kit: Liberty header"

test kit-header-of-both-kits {} -body {
    set result {}
    foreach flavour {hd hdll} {
        set header [pulsemargin::kit::header $flavour]
        lappend result [dict get $header slew_derate_from_library] \
            [dict get $header time_unit] [dict get $header capacitive_load_unit]
        foreach side {rise fall} {
            lappend result [dict get $header input_threshold_pct_$side] \
                [dict get $header output_threshold_pct_$side] \
                [dict get $header slew_lower_threshold_pct_$side] \
                [dict get $header slew_upper_threshold_pct_$side]
        }
    }
    set result
} -result {1 1ns {1 pf} 50 50 20 80 50 50 20 80 0.75 1ns {1 pf} 50 50 20 80 50 50 20 80}

test kit-header-fixture-fields {} -body {
    set header [pulsemargin::kit::parse_header [fixture hd_header.lib] hd_header.lib]
    list [dict get $header delay_model] [dict get $header voltage_unit] \
        [dict get $header nom_voltage] [dict get $header nom_temperature] \
        [dict get $header default_max_transition]
} -result {table_lookup 1V 1.8 25 1.5}

test kit-header-ignores-nested-groups {} -body {
    set text "library (x) \{\n  operating_conditions (y) \{\n    time_unit : \"9ns\";\n  \}\n"
    append text [string range [fixture hd_header.lib] [string first \n [fixture hd_header.lib]] end]
    dict get [pulsemargin::kit::parse_header $text inline] time_unit
} -result 1ns

test kit-header-missing-threshold-fails {} -body {
    pulsemargin::kit::parse_header [case_text header_missing.lib] header_missing.lib
} -returnCodes error -result {header_missing.lib: header has no slew_lower_threshold_pct_rise}

test kit-header-non-number-fails {} -body {
    set text [string map {{slew_derate_from_library : 1.0000000000} {slew_derate_from_library : fast}} \
        [fixture hd_header.lib]]
    pulsemargin::kit::parse_header $text hd_header.lib
} -returnCodes error -result {hd_header.lib: slew_derate_from_library: 'fast' is not a number}

test kit-header-missing-file-fails {} -setup {
    set root [scratch_directory kit_empty_root]
} -body {
    with_pdk_root $root {pulsemargin::kit::header hd}
} -cleanup {
    remove_scratch kit_empty_root
} -returnCodes error -match glob -result {kit Liberty *sky130_fd_sc_hd__tt_025C_1v80.lib is missing or unreadable}

puts "kit: the kit's own corner"

test kit-corner-of-both-kits {the corner of each kit's Liberty} -body {
    list [pulsemargin::kit::corner hd] [pulsemargin::kit::corner hdll]
} -result {tt_025C_1v80 tt_025C_1v80}

test kit-corner-from-a-gzipped-name {} -body {
    pulsemargin::kit::liberty_corner sky130_fd_sc_hdll__tt_025C_1v80.lib.gz {nom_voltage 1.8 nom_temperature 25}
} -result tt_025C_1v80

test kit-corner-name-without-a-corner-fails {} -body {
    pulsemargin::kit::liberty_corner nokit.lib {nom_voltage 1.8 nom_temperature 25}
} -returnCodes error -result {kit Liberty nokit.lib names no corner}

test kit-corner-garbled-corner-fails {} -body {
    pulsemargin::kit::liberty_corner sky130_fd_sc_hd__tt_warm.lib {nom_voltage 1.8 nom_temperature 25}
} -returnCodes error -result {corner tt_warm is not of the form tt_025C_1v80}

test kit-corner-against-another-voltage-fails {a header at 1.79 V} -body {
    pulsemargin::kit::liberty_corner sky130_fd_sc_hd__tt_025C_1v80.lib {nom_voltage 1.79 nom_temperature 25}
} -returnCodes error -result {kit Liberty sky130_fd_sc_hd__tt_025C_1v80.lib: nom_voltage 1.79 does not match corner tt_025C_1v80}

test kit-corner-without-a-temperature-fails {} -body {
    pulsemargin::kit::liberty_corner sky130_fd_sc_hd__tt_025C_1v80.lib {nom_voltage 1.8}
} -returnCodes error -result {kit Liberty sky130_fd_sc_hd__tt_025C_1v80.lib: header has no nom_temperature}

puts "kit: index grids"

test kit-inv-4-grid-in-both-kits {} -body {
    set result {}
    foreach flavour {hd hdll} {
        set grid [pulsemargin::kit::grid $flavour inv_4]
        set index_1 [dict get $grid index_1]
        set index_2 [dict get $grid index_2]
        lappend result [llength $index_1] [lindex $index_1 0] [lindex $index_1 end] \
            [llength $index_2] [expr {[lsort -real $index_2] eq $index_2}]
    }
    set result
} -result {7 0.01 1.5 7 1 7 0.01 1.5 7 1}

test kit-grid-load-index-differs-per-cell {} -body {
    expr {[dict get [pulsemargin::kit::grid hd inv_4] index_2] ne
        [dict get [pulsemargin::kit::grid hd nand3_1] index_2]}
} -result 1

# Copy tables.lib into a scratch kit as the hd and hdll Liberty
proc scratch_kit {root} {
    set text [case_text tables.lib]
    set hd [file join $root sky130A libs.ref sky130_fd_sc_hd lib]
    file mkdir $hd
    pulsemargin::write_file [file join $hd sky130_fd_sc_hd__tt_025C_1v80.lib] $text
    set hdll [file join $root sky130_fd_sc_hdll nldm]
    file mkdir $hdll
    set channel [open [file join $hdll sky130_fd_sc_hdll__tt_025C_1v80.lib.gz] wb]
    puts -nonewline $channel [zlib gzip [encoding convertto utf-8 \
        [string map {sky130_fd_sc_hd__ sky130_fd_sc_hdll__} $text]]]
    close $channel
}

test kit-grid-prefers-cell-rise-when-it-comes-second {} -setup {
    set root [scratch_directory kit_scratch_root]
    scratch_kit $root
} -body {
    with_pdk_root $root {pulsemargin::kit::grid hd fall_first}
} -cleanup {
    remove_scratch kit_scratch_root
} -result {index_1 {0.01 0.1 1.5} index_2 {0.0005 0.005}}

test kit-grid-prefers-cell-rise-when-it-comes-first {} -setup {
    set root [scratch_directory kit_scratch_root]
    scratch_kit $root
} -body {
    with_pdk_root $root {pulsemargin::kit::grid hdll rise_first}
} -cleanup {
    remove_scratch kit_scratch_root
} -result {index_1 {0.01 0.1 1.5} index_2 {0.0005 0.005}}

test kit-grid-falls-back-to-cell-fall {} -setup {
    set root [scratch_directory kit_scratch_root]
    scratch_kit $root
} -body {
    with_pdk_root $root {pulsemargin::kit::grid hd fall_only}
} -cleanup {
    remove_scratch kit_scratch_root
} -result {index_1 {0.02 0.2} index_2 {0.001 0.01}}

test kit-grid-without-table-fails-naming-cell {} -setup {
    set root [scratch_directory kit_scratch_root]
    scratch_kit $root
} -body {
    with_pdk_root $root {pulsemargin::kit::grid hd no_table}
} -cleanup {
    remove_scratch kit_scratch_root
} -returnCodes error -result {cell sky130_fd_sc_hd__no_table has no cell_rise or cell_fall table in the kit Liberty}

test kit-grid-table-without-index-fails {} -setup {
    set root [scratch_directory kit_scratch_root]
    scratch_kit $root
} -body {
    with_pdk_root $root {pulsemargin::kit::grid hd no_index}
} -cleanup {
    remove_scratch kit_scratch_root
} -returnCodes error -match glob -result {*: cell sky130_fd_sc_hd__no_index: timing table has no index_1}

puts "kit: LEF areas and pins"

test kit-area-matches-liberty {} -body {
    set result {}
    foreach flavour {hd hdll} {
        foreach cell {inv_4 nand3_1} {
            set area [pulsemargin::kit::area $flavour $cell]
            lappend result [expr {$area > 0
                && abs($area - [pulsemargin::kit::liberty_area $flavour $cell]) < 1e-6}]
        }
    }
    set result
} -result {1 1 1 1}

test kit-area-values {} -body {
    list [pulsemargin::kit::area hd inv_4] [pulsemargin::kit::area hdll inv_4] \
        [pulsemargin::kit::area hd nand3_1] [pulsemargin::kit::area hdll nand3_1]
} -result {6.256 7.5072 5.0048 6.256}

test kit-lef-fixture-area-and-pins {} -body {
    set text \n[fixture hd_inv_4.lef]
    list [pulsemargin::kit::parse_macro_area $text inv_4] \
        [pulsemargin::kit::parse_macro_pins $text inv_4]
} -result {6.256 {A input Y output}}

test kit-lef-without-size-fails {} -body {
    pulsemargin::kit::parse_macro_area [string map {SIZE WIDTH} \n[fixture hd_inv_4.lef]] inv_4
} -returnCodes error -result {MACRO inv_4 has no SIZE line}

test kit-lef-pin-without-direction-fails {} -body {
    pulsemargin::kit::parse_macro_pins [string map {{DIRECTION OUTPUT ;} {}} \
        \n[fixture hd_inv_4.lef]] inv_4
} -returnCodes error -result {MACRO inv_4: pin Y has no DIRECTION}

test kit-pin-directions-exclude-supplies {} -body {
    list [pulsemargin::kit::pin_directions hd nand3_1] [pulsemargin::kit::pin_directions hdll xor2_1]
} -result {{A input B input C input Y output} {A input B input X output}}

puts "kit: stage output"

test kit-write-stage-writes-header-netlist-and-cell-dict {} -setup {
    set directory [scratch_directory kit_stage]
} -body {
    pulsemargin::kit::write_stage hd {inv_4} $directory
    set cell [pulsemargin::read_dict [file join $directory inv_4.dict]]
    list [lsort [glob -tails -directory $directory *]] \
        [dict get [pulsemargin::read_dict [file join $directory header.dict]] time_unit] \
        [lsort [dict keys $cell]] [dict get $cell area] [dict get $cell pins]
} -cleanup {
    remove_scratch kit_stage
} -output "kit hd: header\nkit hd: inv_4\n" \
  -result {{header.dict inv_4.dict sky130_fd_sc_hd__inv_4.spice} 1ns {area grid netlist pins} 6.256 {A input Y output}}

cleanupTests
