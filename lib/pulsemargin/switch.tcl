# Switch-level evaluation

namespace eval ::pulsemargin::switch {
    variable high_rails {VPWR VPB}
    variable low_rails {VGND VNB}
}

# Cell structure
proc ::pulsemargin::switch::prepare {netlist} {
    variable high_rails
    variable low_rails

    if {[catch {dict size $netlist}]} {
        error "netlist is not a dict: [string range $netlist 0 60]"
    }
    foreach key {name ports devices} {
        if {![dict exists $netlist $key]} {
            error "netlist has no $key field"
        }
    }
    set cell [dict get $netlist name]
    set ports [dict get $netlist ports]
    foreach rail {VPWR VGND} {
        if {$rail ni $ports} {
            error "$cell: no $rail port"
        }
    }

    # Check devices
    set devices {}
    set kinds {}
    foreach device [dict get $netlist devices] {
        if {[catch {dict size $device}]} {
            error "$cell: device entry is not a dict: $device"
        }
        foreach key {name drain gate source model} {
            if {![dict exists $device $key]} {
                error "$cell: device [expr {[dict exists $device name] ? [dict get $device name] : "?"}] has no $key"
            }
        }
        set model [dict get $device model]
        if {[string match *nfet* $model]} {
            lappend kinds n
        } elseif {[string match *pfet* $model]} {
            lappend kinds p
        } else {
            error "$cell: device [dict get $device name] has model $model, neither nfet nor pfet"
        }
        lappend devices $device
    }
    if {[llength $devices] == 0} {
        error "$cell: no devices"
    }

    # Sort nets by use
    set gate_nets {}
    set channel_nets {}
    foreach device $devices {
        dict set gate_nets [dict get $device gate] 1
        dict set channel_nets [dict get $device drain] 1
        dict set channel_nets [dict get $device source] 1
    }
    set rails [concat $high_rails $low_rails]
    set inputs {}
    set outputs {}
    foreach port $ports {
        if {$port in $rails} {
            continue
        }
        set gate [dict exists $gate_nets $port]
        set channel [dict exists $channel_nets $port]
        if {$gate && $channel} {
            error "$cell: port $port drives gates and connects to channels, which is not supported"
        } elseif {$gate} {
            lappend inputs $port
        } elseif {$channel} {
            lappend outputs $port
        } else {
            error "$cell: port $port connects to no device"
        }
    }
    if {[llength $inputs] == 0 || [llength $outputs] == 0} {
        error "$cell: needs at least one input and one output port"
    }

    # Group channel-connected nets
    set group_of {}
    set group_devices {}
    set index 0
    foreach device $devices {
        set ends {}
        foreach terminal {drain source} {
            set net [dict get $device $terminal]
            if {$net ni $rails} {
                lappend ends $net
            }
        }
        set groups {}
        foreach net $ends {
            if {[dict exists $group_of $net]} {
                lappend groups [dict get $group_of $net]
            }
        }
        set groups [lsort -integer -unique $groups]
        if {[llength $groups] == 0} {
            set target $index
        } else {
            set target [lindex $groups 0]
        }
        foreach net $ends {
            dict set group_of $net $target
        }
        dict lappend group_devices $target $index
        foreach other [lrange $groups 1 end] {
            dict for {net group} $group_of {
                if {$group == $other} {
                    dict set group_of $net $target
                }
            }
            foreach member [dict get $group_devices $other] {
                dict lappend group_devices $target $member
            }
            dict unset group_devices $other
        }
        incr index
    }

    # Check gate nets
    dict for {net unused} $gate_nets {
        if {$net ni $rails && $net ni $inputs && ![dict exists $group_of $net]} {
            error "$cell: gate net $net is driven by nothing"
        }
    }

    # Order stages so that every gate is known before its stage
    set stages {}
    dict for {group members} $group_devices {
        set members [lsort -integer $members]
        set nets {}
        set drives {}
        set needs {}
        foreach member $members {
            set device [lindex $devices $member]
            foreach terminal {drain source} {
                set net [dict get $device $terminal]
                if {$net ni $rails && $net ni $nets} {
                    lappend nets $net
                }
            }
            set gate [dict get $device gate]
            if {[dict exists $group_of $gate]} {
                dict set needs [dict get $group_of $gate] 1
            }
        }
        foreach net $nets {
            if {$net in $outputs || [dict exists $gate_nets $net]} {
                lappend drives $net
            }
        }
        dict set stages $group [dict create devices $members nets $nets drives $drives needs [dict keys $needs]]
    }
    set order {}
    set placed {}
    while {[llength $order] < [dict size $stages]} {
        set progress 0
        foreach group [lsort -integer [dict keys $stages]] {
            if {[dict exists $placed $group]} {
                continue
            }
            set ready 1
            foreach need [dict get $stages $group needs] {
                if {![dict exists $placed $need]} {
                    set ready 0
                }
            }
            if {$ready} {
                lappend order [dict get $stages $group]
                dict set placed $group 1
                set progress 1
            }
        }
        if {!$progress} {
            error "$cell: stages feed back on each other (a latch or loop), which switch-level evaluation does not support"
        }
    }

    return [dict create cell $cell ports $ports inputs $inputs outputs $outputs \
        devices $devices kinds $kinds stages $order]
}

# Vector text for messages
proc ::pulsemargin::switch::vector_text {vector} {
    set parts {}
    dict for {pin value} $vector {
        lappend parts $pin=$value
    }
    return [join $parts " "]
}

# Liberty condition of a vector
proc ::pulsemargin::switch::condition {vector} {
    set literals {}
    dict for {pin value} $vector {
        lappend literals [expr {$value ? $pin : "!$pin"}]
    }
    return [join $literals &]
}

# Rail terminal of a net, or the net itself
proc ::pulsemargin::switch::terminal {net} {
    variable high_rails
    variable low_rails
    if {$net in $high_rails} {
        return 1
    }
    if {$net in $low_rails} {
        return 0
    }
    return $net
}

proc ::pulsemargin::switch::conducts {structure values index} {
    set gate [dict get [lindex [dict get $structure devices] $index] gate]
    set level [dict get $values $gate]
    if {[lindex [dict get $structure kinds] $index] eq "n"} {
        return [expr {$level == 1}]
    }
    return [expr {$level == 0}]
}

# Net values for one input vector
proc ::pulsemargin::switch::evaluate {structure vector} {
    variable high_rails
    variable low_rails
    set cell [dict get $structure cell]
    set devices [dict get $structure devices]

    set values {}
    foreach rail $high_rails {
        dict set values $rail 1
    }
    foreach rail $low_rails {
        dict set values $rail 0
    }
    foreach input [dict get $structure inputs] {
        if {![dict exists $vector $input]} {
            error "$cell: vector [vector_text $vector] has no value for $input"
        }
        dict set values $input [dict get $vector $input]
    }

    foreach stage [dict get $structure stages] {
        # Link nets through conducting devices
        set links {}
        foreach index [dict get $stage devices] {
            if {[conducts $structure $values $index]} {
                set device [lindex $devices $index]
                set drain [terminal [dict get $device drain]]
                set source [terminal [dict get $device source]]
                dict lappend links $drain $source
                dict lappend links $source $drain
            }
        }

        # Find the rails each net reaches
        foreach net [dict get $stage nets] {
            set seen [dict create $net 1]
            set queue [list $net]
            set reach {}
            while {[llength $queue] > 0} {
                set queue [lassign $queue here]
                if {$here eq "0" || $here eq "1"} {
                    dict set reach $here 1
                    continue
                }
                if {![dict exists $links $here]} {
                    continue
                }
                foreach next [dict get $links $here] {
                    if {![dict exists $seen $next]} {
                        dict set seen $next 1
                        lappend queue $next
                    }
                }
            }
            set reach [lsort [dict keys $reach]]
            if {$reach eq {0 1}} {
                error "$cell: vector [vector_text $vector] connects $net to both VPWR and VGND"
            }
            if {[llength $reach] == 1} {
                dict set values $net $reach
            } elseif {$net in [dict get $stage drives]} {
                error "$cell: vector [vector_text $vector] leaves $net floating"
            }
        }
    }
    return $values
}

# Input vectors in binary order, first pin most significant
proc ::pulsemargin::switch::vectors {pins} {
    set count [llength $pins]
    set result {}
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set vector {}
        set position $count
        foreach pin $pins {
            incr position -1
            dict set vector $pin [expr {($code >> $position) & 1}]
        }
        lappend result $vector
    }
    return $result
}

proc ::pulsemargin::switch::bits {vector} {
    return [join [dict values $vector] ""]
}

# Chains of parallel groups between a net and a rail
#   Returns a list of branches in parallel, each a list of levels from the
#   rail to the net, each level a list of device indices in parallel.
proc ::pulsemargin::switch::branches {structure net rail indices label} {
    set cell [dict get $structure cell]
    set devices [dict get $structure devices]
    set other [expr {$rail == 1 ? 0 : 1}]

    # Keep devices that avoid the other rail
    set kept {}
    foreach index $indices {
        set device [lindex $devices $index]
        set drain [terminal [dict get $device drain]]
        set source [terminal [dict get $device source]]
        if {$drain eq $other || $source eq $other || $drain eq $source} {
            continue
        }
        dict set kept $index [list $drain $source]
    }

    # Prune dead ends
    set changed 1
    while {$changed} {
        set changed 0
        set neighbours {}
        dict for {index ends} $kept {
            lassign $ends a b
            dict set neighbours $a $b 1
            dict set neighbours $b $a 1
        }
        dict for {index ends} $kept {
            foreach end $ends {
                if {$end ne $net && $end ne $rail && [dict size [dict get $neighbours $end]] < 2} {
                    dict unset kept $index
                    set changed 1
                    break
                }
            }
        }
    }

    # Keep what the net reaches
    set links {}
    dict for {index ends} $kept {
        lassign $ends a b
        dict lappend links $a $index
        dict lappend links $b $index
    }
    set reached {}
    set seen [dict create $net 1]
    set queue [list $net]
    while {[llength $queue] > 0} {
        set queue [lassign $queue here]
        if {$here eq $rail || ![dict exists $links $here]} {
            continue
        }
        foreach index [dict get $links $here] {
            dict set reached $index 1
            foreach end [dict get $kept $index] {
                if {![dict exists $seen $end]} {
                    dict set seen $end 1
                    lappend queue $end
                }
            }
        }
    }
    if {[dict size $reached] == 0} {
        return {}
    }

    # Split into branches between the net and the rail
    set direct {}
    set branch_of {}
    set members {}
    foreach index [lsort -integer [dict keys $reached]] {
        set inner {}
        foreach end [dict get $kept $index] {
            if {$end ne $net && $end ne $rail} {
                lappend inner $end
            }
        }
        if {[llength $inner] == 0} {
            lappend direct $index
            continue
        }
        set found {}
        foreach end $inner {
            if {[dict exists $branch_of $end]} {
                lappend found [dict get $branch_of $end]
            }
        }
        set found [lsort -integer -unique $found]
        set target [expr {[llength $found] ? [lindex $found 0] : $index}]
        foreach end $inner {
            dict set branch_of $end $target
        }
        dict lappend members $target $index
        foreach merge [lrange $found 1 end] {
            dict for {end branch} $branch_of {
                if {$branch == $merge} {
                    dict set branch_of $end $target
                }
            }
            foreach index_moved [dict get $members $merge] {
                dict lappend members $target $index_moved
            }
            dict unset members $merge
        }
    }

    set result {}
    if {[llength $direct] > 0} {
        lappend result [list $direct]
    }
    foreach target [lsort -integer [dict keys $members]] {
        set group {}
        foreach index [lsort -integer [dict get $members $target]] {
            dict lappend group [lsort [dict get $kept $index]] $index
        }

        # Walk from the rail to the net
        set levels {}
        set here $rail
        while {$here ne $net} {
            set next {}
            dict for {pair level} $group {
                if {$here in $pair} {
                    lappend next $pair
                }
            }
            if {[llength $next] != 1} {
                error "$cell: $label is not a chain of parallel groups"
            }
            set pair [lindex $next 0]
            lappend levels [dict get $group $pair]
            dict unset group $pair
            set here [expr {[lindex $pair 0] eq $here ? [lindex $pair 1] : [lindex $pair 0]}]
        }
        if {[dict size $group] > 0} {
            error "$cell: $label is not a chain of parallel groups"
        }
        lappend result $levels
    }
    return [merge_fingers $structure $result]
}

# Merge branches that repeat the same gates level by level
#   Fingers of a stack drawn with separate internal nets (hd a21oi_2) act as
#   one wider stack, so they are joined into one chain.
proc ::pulsemargin::switch::merge_fingers {structure found} {
    set devices [dict get $structure devices]
    set merged {}
    foreach branch $found {
        set signature {}
        foreach level $branch {
            set gates {}
            foreach index $level {
                lappend gates [dict get [lindex $devices $index] gate]
            }
            lappend signature [lsort -unique $gates]
        }
        if {![dict exists $merged $signature]} {
            dict set merged $signature $branch
            continue
        }
        set joined {}
        foreach existing [dict get $merged $signature] level $branch {
            lappend joined [concat $existing $level]
        }
        dict set merged $signature $joined
    }
    return [dict values $merged]
}

# Network of levels with a flag on each device
proc ::pulsemargin::switch::render {structure levels flag values} {
    set devices [dict get $structure devices]
    set network {}
    foreach level $levels {
        set rendered {}
        foreach index [lsort -integer $level] {
            set device [lindex $devices $index]
            dict set device $flag [dict get $values $index]
            lappend rendered $device
        }
        lappend network $rendered
    }
    return $network
}

proc ::pulsemargin::switch::stage_of {structure net} {
    foreach stage [dict get $structure stages] {
        if {$net in [dict get $stage nets]} {
            return $stage
        }
    }
    error "[dict get $structure cell]: net $net belongs to no stage"
}

# Conducting chain from a net to a rail, marking toggled gates
proc ::pulsemargin::switch::conducting {structure net rail values before label} {
    set stage [stage_of $structure $net]
    set on {}
    foreach index [dict get $stage devices] {
        if {[conducts $structure $values $index]} {
            lappend on $index
        }
    }
    set found [branches $structure $net $rail $on $label]
    if {[llength $found] != 1} {
        error "[dict get $structure cell]: $label is not a chain of parallel groups"
    }
    set flags {}
    foreach level [lindex $found 0] {
        foreach index $level {
            set gate [dict get [lindex [dict get $structure devices] $index] gate]
            dict set flags $index [expr {[dict get $values $gate] != [dict get $before $gate]}]
        }
    }
    return [render $structure [lindex $found 0] switching $flags]
}

proc ::pulsemargin::switch::rail_name {value} {
    return [expr {$value ? "VPWR" : "VGND"}]
}

# Liberty function as a minimal sum of products
proc ::pulsemargin::switch::minimise {pins ones} {
    set count [llength $pins]
    if {[llength $ones] == 0} {
        return 0
    }
    if {[llength $ones] == (1 << $count)} {
        return 1
    }

    # Merge implicants until only primes are left
    set current {}
    foreach code $ones {
        set pattern ""
        for {set position [expr {$count - 1}]} {$position >= 0} {incr position -1} {
            append pattern [expr {($code >> $position) & 1}]
        }
        dict set current $pattern 1
    }
    set primes {}
    while {[dict size $current] > 0} {
        set merged {}
        set used {}
        set patterns [dict keys $current]
        foreach first $patterns {
            foreach second $patterns {
                if {$first >= $second} {
                    continue
                }
                set difference -1
                set differences 0
                for {set i 0} {$i < $count} {incr i} {
                    set a [string index $first $i]
                    set b [string index $second $i]
                    if {$a ne $b} {
                        if {$a eq "-" || $b eq "-"} {
                            set differences 2
                            break
                        }
                        set difference $i
                        incr differences
                    }
                }
                if {$differences == 1} {
                    dict set merged [string replace $first $difference $difference -] 1
                    dict set used $first 1
                    dict set used $second 1
                }
            }
        }
        foreach pattern $patterns {
            if {![dict exists $used $pattern]} {
                dict set primes $pattern 1
            }
        }
        set current $merged
    }

    # Sort primes so that ties resolve the same way every time
    set keyed {}
    foreach prime [dict keys $primes] {
        lappend keyed [list [string map {- 2} $prime] $prime]
    }
    set primes {}
    foreach pair [lsort -index 0 $keyed] {
        lappend primes [lindex $pair 1]
    }

    # Find the smallest cover, then the fewest literals
    set covers {}
    foreach prime $primes {
        set covered {}
        foreach code $ones {
            set match 1
            for {set i 0} {$i < $count} {incr i} {
                set bit [expr {($code >> ($count - 1 - $i)) & 1}]
                set want [string index $prime $i]
                if {$want ne "-" && $want != $bit} {
                    set match 0
                    break
                }
            }
            if {$match} {
                lappend covered $code
            }
        }
        dict set covers $prime $covered
    }
    set best {}
    for {set size 1} {$size <= [llength $primes] && [llength $best] == 0} {incr size} {
        set best_literals -1
        foreach choice [combinations $primes $size] {
            set covered {}
            set literals 0
            foreach prime $choice {
                foreach code [dict get $covers $prime] {
                    dict set covered $code 1
                }
                incr literals [expr {$count - [llength [lsearch -all [split $prime ""] -]]}]
            }
            if {[dict size $covered] == [llength $ones] && ($best_literals < 0 || $literals < $best_literals)} {
                set best $choice
                set best_literals $literals
            }
        }
    }

    # Write the products
    set terms {}
    foreach prime $best {
        set literals {}
        foreach pin $pins bit [split $prime ""] {
            if {$bit eq "1"} {
                lappend literals $pin
            } elseif {$bit eq "0"} {
                lappend literals !$pin
            }
        }
        lappend terms "([join $literals &])"
    }
    return [join $terms " | "]
}

proc ::pulsemargin::switch::combinations {items size} {
    if {$size == 0} {
        return [list {}]
    }
    set result {}
    for {set i 0} {$i <= [llength $items] - $size} {incr i} {
        foreach rest [combinations [lrange $items [expr {$i + 1}] end] [expr {$size - 1}]] {
            lappend result [linsert $rest 0 [lindex $items $i]]
        }
    }
    return $result
}

# Value of a Liberty function for one vector
proc ::pulsemargin::switch::function_value {function vector} {
    if {![regexp {^[A-Za-z0-9_!&|^() ]*$} $function]} {
        error "function \"$function\" holds characters other than pins and ! & | ^ ( )"
    }
    set expression ""
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[01]|[!&|^()]} $function] {
        if {[regexp {^[A-Za-z_]} $token]} {
            if {![dict exists $vector $token]} {
                error "function \"$function\": no value for $token"
            }
            append expression [dict get $vector $token]
        } else {
            append expression [string map {& " && " | " || " ^ " ^ "} $token]
        }
    }
    if {[catch {expr $expression ? 1 : 0} value]} {
        error "function \"$function\" does not parse"
    }
    return $value
}

# Functions, truth tables and timing arcs of a cell
proc ::pulsemargin::switch::analyse {netlist} {
    set structure [prepare $netlist]
    set cell [dict get $structure cell]
    set inputs [dict get $structure inputs]
    set outputs [dict get $structure outputs]

    # Evaluate every vector
    set values_of {}
    set truth {}
    foreach vector [vectors $inputs] {
        set values [evaluate $structure $vector]
        set key [bits $vector]
        dict set values_of $key $values
        foreach output $outputs {
            dict set truth $output $key [dict get $values $output]
        }
    }

    # Find functions
    set functions {}
    foreach output $outputs {
        set ones {}
        set code 0
        dict for {key value} [dict get $truth $output] {
            if {$value} {
                lappend ones $code
            }
            incr code
        }
        dict set functions $output [minimise $inputs $ones]
    }

    # Find arcs per input and side state
    set arcs {}
    foreach input $inputs {
        set others [lsearch -all -inline -exact -not $inputs $input]
        foreach side [vectors $others] {
            set low [dict merge [dict create $input 0] $side]
            set high [dict merge [dict create $input 1] $side]
            set ordered_low {}
            set ordered_high {}
            foreach pin $inputs {
                dict set ordered_low $pin [dict get $low $pin]
                dict set ordered_high $pin [dict get $high $pin]
            }
            set values_low [dict get $values_of [bits $ordered_low]]
            set values_high [dict get $values_of [bits $ordered_high]]
            foreach output $outputs {
                set out_low [dict get $values_low $output]
                set out_high [dict get $values_high $output]
                if {$out_low == $out_high} {
                    continue
                }
                set sense [expr {$out_high ? "positive_unate" : "negative_unate"}]
                set label_base "arc $input to $output"
                if {[dict size $side] > 0} {
                    append label_base " when [condition $side]"
                }

                # Networks for each output edge
                set edges {}
                set off_networks {}
                set stages {}
                foreach edge {rise fall} target {1 0} {
                    if {$out_high == $target} {
                        set final $values_high
                        set initial $values_low
                    } else {
                        set final $values_low
                        set initial $values_high
                    }
                    dict set edges $edge [conducting $structure $output $target $final $initial "$label_base, $edge network"]
                    dict set off_networks $edge [conducting $structure $output [expr {!$target}] $initial $final "$label_base, $edge off network"]

                    # Stages that toggle on the way to the output
                    set chain {}
                    foreach stage [dict get $structure stages] {
                        foreach net [dict get $stage drives] {
                            if {$net in $outputs && $net ne $output} {
                                continue
                            }
                            if {[dict get $final $net] == [dict get $initial $net]} {
                                continue
                            }
                            set net_value [dict get $final $net]
                            lappend chain [dict create node $net \
                                edge [expr {$net_value ? "rise" : "fall"}] \
                                network [conducting $structure $net $net_value $final $initial "$label_base, $edge stage $net"]]
                        }
                    }
                    dict set stages $edge $chain
                }

                lappend arcs [dict create input $input output $output side $side \
                    when [condition $side] sense $sense timing_type combinational \
                    edges $edges off_network $off_networks stages $stages]
            }
        }
    }

    return [dict create cell $cell inputs $inputs outputs $outputs functions $functions \
        truth $truth arcs $arcs]
}

# Off chains for leakage, one entry per input vector
#   {vector {A 0 B 1} when !A&B off_paths {{node Y value 1 rail VGND chains {NETWORK ...}} ...}}
#   Each driven net (outputs and internal nets that drive gates) has one entry.
#   chains are the branches in parallel between the net and the rail it is not
#   connected to, each a NETWORK of levels from the rail to the net, and every
#   device in them carries on 1 when it conducts in that vector and on 0 when not.
proc ::pulsemargin::switch::leakage_states {netlist} {
    set structure [prepare $netlist]
    set cell [dict get $structure cell]
    set states {}
    foreach vector [vectors [dict get $structure inputs]] {
        set values [evaluate $structure $vector]
        set paths {}
        foreach stage [dict get $structure stages] {
            set on {}
            foreach index [dict get $stage devices] {
                dict set on $index [conducts $structure $values $index]
            }
            foreach net [dict get $stage drives] {
                set value [dict get $values $net]
                set rail [expr {!$value}]
                set label "leakage of $net at [vector_text $vector]"
                set chains {}
                foreach branch [branches $structure $net $rail [dict get $stage devices] $label] {
                    lappend chains [render $structure $branch on $on]
                }
                if {[llength $chains] == 0} {
                    error "$cell: vector [vector_text $vector] has no devices between $net and [rail_name $rail]"
                }
                lappend paths [dict create node $net value $value rail [rail_name $rail] chains $chains]
            }
        }
        lappend states [dict create vector $vector when [condition $vector] off_paths $paths]
    }
    return $states
}
