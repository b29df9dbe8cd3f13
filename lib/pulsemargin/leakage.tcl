# Leakage check against ngspice

namespace eval ::pulsemargin::leakage {
    variable limit 0.25
}

# Label of one job for messages
proc ::pulsemargin::leakage::label {flavour cell corner state} {
    return "[pulsemargin::kit::cell_name $flavour $cell] [dict get $corner name]\
        [pulsemargin::switch::vector_text [dict get $state vector]]"
}

# States checked per cell: every input vector, each with its vector and off paths
proc ::pulsemargin::leakage::check_states {states} {
    if {[llength $states] == 0} {
        error "no leakage states to check"
    }
    foreach state $states {
        foreach field {vector off_paths} {
            if {![dict exists $state $field]} {
                error "leakage state \"[string range $state 0 60]\" has no $field"
            }
        }
    }
    return $states
}

# Figures of the state with the largest error, the first of equals
proc ::pulsemargin::leakage::worst_state {figures} {
    if {[llength $figures] == 0} {
        error "no leakage figures to pick from"
    }
    set worst {}
    foreach entry $figures {
        if {![dict exists $entry error] || ![pulsemargin::is_number [dict get $entry error]]} {
            error "leakage figures \"[string range $entry 0 60]\" hold no error"
        }
        if {$worst eq "" || abs([dict get $entry error]) > abs([dict get $worst error])} {
            set worst $entry
        }
    }
    return $worst
}

# DC testbench of one input state
proc ::pulsemargin::leakage::deck {flavour cell corner state} {
    set vdd [dict get $corner vdd]
    set netlist [pulsemargin::kit::netlist $flavour $cell]
    set inputs [dict get [pulsemargin::switch::prepare $netlist] inputs]
    set vector [dict get $state vector]
    if {[lsort [dict keys $vector]] ne [lsort $inputs]} {
        error "[label $flavour $cell $corner $state]: state does not set exactly the inputs $inputs"
    }

    # Tie every input to a rail
    set ties {}
    dict for {pin value} $vector {
        if {$value ni {0 1}} {
            error "[label $flavour $cell $corner $state]: input $pin is \"$value\", not 0 or 1"
        }
        lappend ties [format "vtie_%s %s %s 0" [string tolower $pin] \
            [pulsemargin::fit::port_node $pin] [expr {$value ? "vpwr" : "vgnd"}]]
    }

    # Connect the ports in subcircuit order
    set connections {}
    foreach port [dict get $netlist ports] {
        lappend connections [pulsemargin::fit::port_node $port]
    }

    return [pulsemargin::ngspice::render leakage.sp [list \
        {{{title}}} [label $flavour $cell $corner $state] \
        {{{models}}} [pulsemargin::ngspice::section_lines [dict get $corner process]] \
        {{{temp}}} [dict get $corner temp] \
        {{{subckt}}} [pulsemargin::kit::subckt_text $flavour $cell] \
        {{{vdd}}} $vdd \
        {{{ties}}} [join $ties \n] \
        {{{connections}}} [join $connections] \
        {{{cell}}} [pulsemargin::kit::cell_name $flavour $cell]]]
}

# Supply currents of one run's log
proc ::pulsemargin::leakage::parse {log name} {
    set measures [pulsemargin::ngspice::parse_measures $log]
    set currents {}
    foreach {key field} {leakage_vpwr vpwr_a leakage_vgnd vgnd_a} {
        if {![dict exists $measures $key]} {
            error "$name: no $key in the ngspice log[pulsemargin::ngspice::error_line $log]"
        }
        set value [dict get $measures $key]
        if {![pulsemargin::is_number $value] || abs($value) == Inf} {
            error "$name: $key is \"$value\", not a finite number"
        }
        dict set currents $field $value
    }
    return $currents
}

# Measured leakage power of many jobs
# Jobs are {flavour cell corner state}. Returns the power drawn from VPWR
# in W, one value per job and in job order.
proc ::pulsemargin::leakage::measure {jobs} {
    set batch {}
    set names {}
    foreach job $jobs {
        if {[llength $job] != 4} {
            error "leakage job \"[string range $job 0 60]\" is not {flavour cell corner state}"
        }
        lassign $job flavour cell corner state
        set name [label $flavour $cell $corner $state]
        lappend names $name
        lappend batch [dict create name $name deck [deck $flavour $cell $corner $state]]
    }
    set results [pulsemargin::ngspice::run_decks $batch]

    # Check and convert each run
    set powers {}
    foreach job $jobs name $names result $results {
        lassign $job flavour cell corner state
        if {[dict get $result status] ne "ok"} {
            error "$name: ngspice failed in [dict get $result dir][pulsemargin::ngspice::problem $result]"
        }
        set currents [parse [dict get $result log] $name]
        set current [dict get $currents vpwr_a]
        if {$current <= 0} {
            error "$name: VPWR delivers [pulsemargin::format_number $current] A, expected a positive leakage"
        }
        set power [expr {$current * [dict get $corner vdd]}]
        pulsemargin::say [format "leakage %s: VPWR %.4g A, VGND %.4g A, %.4g W" \
            $name $current [dict get $currents vgnd_a] $power]
        lappend powers $power
    }
    return $powers
}

# Model leakage power of one state
proc ::pulsemargin::leakage::model_power {state cards vdd {junctions {}}} {
    set current 0.0
    foreach path [dict get $state off_paths] {
        set current [expr {$current + [pulsemargin::stack::leakage_current [dict get $path chains] $cards $vdd $junctions]}]
    }
    return [expr {$current * $vdd}]
}

# Verdict of a model value against ngspice
proc ::pulsemargin::leakage::judge {model measured {name leakage}} {
    variable limit
    foreach {role value} [list model $model measured $measured] {
        if {![pulsemargin::is_number $value] || abs($value) == Inf} {
            error "$name: $role leakage \"$value\" is not a finite number"
        }
        if {$value <= 0} {
            error "$name: $role leakage $value W is not positive"
        }
    }
    set ratio [expr {double($model) / $measured}]
    set relative [expr {$ratio - 1.0}]
    set verdict [expr {abs($relative) <= $limit ? "pass" : "fail"}]
    return [dict create ratio $ratio error $relative verdict $verdict]
}
