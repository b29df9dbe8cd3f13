# Arc edges of a cell

namespace eval ::pulsemargin::arcs {
    variable cache [dict create]
}

# Parse a corner name in the kit's style
proc ::pulsemargin::arcs::corner {name} {
    if {![regexp {^(tt|ss|ff|sf|fs)_(n?)(\d+)C_(\d+)v(\d+)$} $name -> process minus degrees volts decimals]} {
        error "corner $name is not of the form tt_025C_1v80"
    }
    set temp [scan $degrees %d]
    if {$minus eq "n"} {
        set temp [expr {-$temp}]
    }
    set vdd [expr {double("$volts.$decimals")}]
    return [dict create name $name process $process temp $temp vdd $vdd]
}

proc ::pulsemargin::arcs::corner_name {process temp vdd} {
    set sign [expr {$temp < 0 ? "n" : ""}]
    set volts [expr {int(floor($vdd + 1e-9))}]
    set decimals [expr {int(round(($vdd - $volts) * 100))}]
    set degrees [format [expr {$temp < 0 ? "%02d" : "%03d"}] [expr {abs($temp)}]]
    return [format "%s_%s%sC_%dv%02d" $process $sign $degrees $volts $decimals]
}

# Every arc edge of a cell
# Each entry names the switching network that pulls the output and the one
# that lets go of it, with the side inputs and the cell's port order.
proc ::pulsemargin::arcs::edges {flavour cell} {
    variable cache
    set key [list $flavour $cell]
    if {[dict exists $cache $key]} {
        return [dict get $cache $key]
    }
    set netlist [pulsemargin::kit::netlist $flavour $cell]
    set analysis [pulsemargin::switch::analyse $netlist]
    set result {}
    set index 0
    foreach arc [dict get $analysis arcs] {
        if {[dict exists $arc stages] && [llength [dict get $arc stages rise]] > 1} {
            error "[dict get $netlist name]: arc from [dict get $arc input] has two stages, which the delay model does not cover yet"
        }
        foreach edge {rise fall} {
            lappend result [dict create \
                flavour $flavour cell $cell name [dict get $netlist name] \
                arc $index input [dict get $arc input] output [dict get $arc output] \
                side [dict get $arc side] when [dict get $arc when] \
                sense [dict get $arc sense] timing_type [dict get $arc timing_type] \
                edge $edge pull [dict get $arc edges $edge] \
                oppose [dict get $arc off_network $edge] \
                ports [dict get $netlist ports]]
        }
        incr index
    }
    dict set cache $key [list $analysis $result]
    return [list $analysis $result]
}

# Label of an arc edge for messages and pending rows
proc ::pulsemargin::arcs::label {edge} {
    set text "[dict get $edge name] [dict get $edge input]->[dict get $edge output] [dict get $edge edge]"
    if {[dict get $edge when] ne ""} {
        append text " when [dict get $edge when]"
    }
    return $text
}

# Device keys that an arc edge needs
proc ::pulsemargin::arcs::keys {edge} {
    return [lsort -unique [concat \
        [pulsemargin::stack::network_keys [dict get $edge pull]] \
        [pulsemargin::stack::network_keys [dict get $edge oppose]]]]
}

# Output node capacitance scale
# The channel width that touches the output, at 1 fF/um, sets the range
# that the parasitic and Miller capacitances are searched over.
proc ::pulsemargin::arcs::capacitance_unit {flavour cell} {
    set netlist [pulsemargin::kit::netlist $flavour $cell]
    lassign [edges $flavour $cell] analysis
    set output [lindex [dict get $analysis outputs] 0]
    set width 0.0
    foreach device [dict get $netlist devices] {
        if {[dict get $device drain] eq $output || [dict get $device source] eq $output} {
            set width [expr {$width + [dict get $device w] * [dict get $device m]}]
        }
    }
    return [expr {$width * 1e-15}]
}
