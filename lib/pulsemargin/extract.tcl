# Device extraction

package require math::linearalgebra
package require json::write

namespace eval ::pulsemargin::extract {
    # Device key, kit model, polarity, W (um), L (um), in the column order of decks/extract.sp
    variable devices {
        nfet_01v8          sky130_fd_pr__nfet_01v8     n 0.65 0.15
        pfet_01v8_hvt      sky130_fd_pr__pfet_01v8_hvt p 1.0  0.15
        pfet_01v8_hvt_l018 sky130_fd_pr__pfet_01v8_hvt p 1.0  0.18
        pfet_01v8          sky130_fd_pr__pfet_01v8     p 1.0  0.15
    }
    variable gmin 1e-15
    variable vdd 1.8
    variable sweep_step 0.005
    variable n_range {1.0 2.0}
    variable ekv2_limit 0.15
    variable fit_decimation 4
    variable fit_iterations 60
}

proc ::pulsemargin::extract::device_keys {} {
    variable devices
    set keys {}
    foreach {key model polarity width length} $devices {
        lappend keys $key
    }
    return $keys
}

proc ::pulsemargin::extract::device_info {device} {
    variable devices
    foreach {key model polarity width length} $devices {
        if {$key eq $device} {
            return [dict create model $model polarity $polarity w $width l $length]
        }
    }
    error "$device: not an extracted device"
}

# Temperature in the kit's style (n40C, 000C, 025C)
proc ::pulsemargin::extract::temp_label {temp} {
    if {![string is integer -strict $temp]} {
        error "temperature $temp is not a whole number of degrees"
    }
    if {$temp < 0} {
        return [format n%02dC [expr {-$temp}]]
    }
    return [format %03dC $temp]
}

proc ::pulsemargin::extract::where {device corner temp} {
    return "$device $corner [format %g $temp]C"
}

# Deck per process corner
proc ::pulsemargin::extract::deck {corner temps} {
    return [pulsemargin::ngspice::render extract.sp [list \
        "{{corner}}" $corner \
        "{{models}}" [pulsemargin::ngspice::section_lines $corner] \
        "{{temps}}" [join $temps " "]]]
}

# Run the decks and split the wrdata files into sweeps
proc ::pulsemargin::extract::simulate {corners temps} {
    set jobs {}
    foreach corner $corners {
        lappend jobs [dict create name "extract $corner" deck [deck $corner $temps]]
    }
    set results [pulsemargin::ngspice::run_decks $jobs]

    set sweeps {}
    foreach corner $corners result $results {
        if {[dict get $result status] ne "ok"} {
            error "extraction deck $corner failed, see [dict get $result dir]/ngspice.log"
        }
        foreach temp $temps {
            set path [file join [dict get $result dir] sweep_$temp.dat]
            if {![file exists $path]} {
                error "$corner [format %g $temp]C: ngspice wrote no sweep file"
            }
            dict set sweeps $corner $temp [split_rows [pulsemargin::ngspice::read_wrdata $path] $corner $temp]
        }
    }
    return $sweeps
}

proc ::pulsemargin::extract::split_rows {rows corner temp} {
    variable devices
    variable vdd
    variable sweep_step
    set keys [device_keys]
    set expected [expr {round($vdd / $sweep_step) + 1}]
    set result {}

    set column 1
    foreach device $keys {
        if {[llength [lindex $rows 0]] < $column + 2} {
            error "[where $device $corner $temp]: sweep file has no columns for this device"
        }
        set sweep [dict create vg {} id_diode {} id_sat {}]
        foreach row $rows {
            dict lappend sweep vg [lindex $row 0]
            dict lappend sweep id_diode [expr {abs([lindex $row $column])}]
            dict lappend sweep id_sat [expr {abs([lindex $row $column+1])}]
        }
        check_sweep $sweep $device $corner $temp
        if {[llength [dict get $sweep vg]] != $expected} {
            error "[where $device $corner $temp]: [llength [dict get $sweep vg]] sweep points, expected $expected"
        }
        dict set result $device $sweep
        incr column 2
    }
    return $result
}

proc ::pulsemargin::extract::check_sweep {sweep device corner temp} {
    foreach key {vg id_diode id_sat} {
        if {![dict exists $sweep $key]} {
            error "[where $device $corner $temp]: sweep has no $key"
        }
    }
    set count [llength [dict get $sweep vg]]
    if {$count < 3} {
        error "[where $device $corner $temp]: sweep has $count points"
    }
    foreach key {id_diode id_sat} {
        if {[llength [dict get $sweep $key]] != $count} {
            error "[where $device $corner $temp]: $key has [llength [dict get $sweep $key]] points, vg has $count"
        }
    }
    foreach vg [dict get $sweep vg] diode [dict get $sweep id_diode] sat [dict get $sweep id_sat] {
        foreach value [list $vg $diode $sat] {
            if {![pulsemargin::is_number $value] || abs($value) == Inf} {
                error "[where $device $corner $temp]: non-finite sweep point \"$value\" at vg $vg"
            }
        }
    }
}

# Sweep CSV files
proc ::pulsemargin::extract::sweep_path {corner device temp} {
    return [pulsemargin::build_dir models $corner sweeps ${device}_[temp_label $temp].csv]
}

proc ::pulsemargin::extract::sweep_text {sweep} {
    set lines [list vg,id_diode,id_sat]
    foreach vg [dict get $sweep vg] diode [dict get $sweep id_diode] sat [dict get $sweep id_sat] {
        lappend lines [format %.4f,%.10e,%.10e $vg $diode $sat]
    }
    return [join $lines \n]\n
}

proc ::pulsemargin::extract::read_sweep {path device corner temp} {
    if {![file exists $path]} {
        error "[where $device $corner $temp]: no sweep file $path"
    }
    set lines [split [string trim [pulsemargin::read_file $path]] \n]
    if {[string trim [lindex $lines 0]] ne "vg,id_diode,id_sat"} {
        error "[where $device $corner $temp]: $path does not start with vg,id_diode,id_sat"
    }
    set sweep [dict create vg {} id_diode {} id_sat {}]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split [string trim $line] ,]
        if {[llength $fields] != 3} {
            error "[where $device $corner $temp]: $path line $number has [llength $fields] fields"
        }
        foreach key {vg id_diode id_sat} value $fields {
            dict lappend sweep $key [string trim $value]
        }
    }
    check_sweep $sweep $device $corner $temp
    return $sweep
}

proc ::pulsemargin::extract::sweep {corner device temp} {
    return [read_sweep [sweep_path $corner $device $temp] $device $corner $temp]
}

# Range check on the slope factor
proc ::pulsemargin::extract::check_n {device corner temp n} {
    variable n_range
    lassign $n_range low high
    if {![pulsemargin::is_number $n] || $n < $low || $n > $high} {
        set shown [format %.2f $n]
        if {[pulsemargin::is_number $n] && $shown >= $low && $shown <= $high} {
            set shown [format %.3f $n]
        }
        error "$device $corner [expr {round($temp)}]C: n = $shown outside 1.0 to 2.0"
    }
}

# gm/ID of the diode sweep by central differences
proc ::pulsemargin::extract::gm_over_id {sweep} {
    set vg [dict get $sweep vg]
    set current [dict get $sweep id_diode]
    set values [list {}]
    for {set i 1} {$i < [llength $vg] - 1} {incr i} {
        set below [lindex $current $i-1]
        set above [lindex $current $i+1]
        if {$below <= 0 || $above <= 0} {
            lappend values {}
            continue
        }
        lappend values [expr {(log($above) - log($below)) / ([lindex $vg $i+1] - [lindex $vg $i-1])}]
    }
    lappend values {}
    return $values
}

# Weak-inversion plateau of gm/ID, giving n
proc ::pulsemargin::extract::plateau {sweep ut {label sweep}} {
    variable gmin
    set vg [dict get $sweep vg]
    set current [dict get $sweep id_diode]
    set ratios [gm_over_id $sweep]

    # Skip the first steps, where the tied drain pushes gm/ID toward 1/VG
    set best -1
    set best_ratio 0.0
    for {set i 1} {$i < [llength $vg] - 1} {incr i} {
        set ratio [lindex $ratios $i]
        set gate [lindex $vg $i]
        if {$ratio eq "" || $gate <= 5.0 * $ut || [lindex $current $i] < 100.0 * $gmin * $gate} {
            continue
        }
        if {$ratio > $best_ratio} {
            set best $i
            set best_ratio $ratio
        }
    }
    if {$best < 0} {
        error "$label: no gm/ID plateau above 5 U_T and 100 times the gmin floor"
    }

    # Moderate inversion ends where gm/ID has halved
    set half -1
    for {set i [expr {$best + 1}]} {$i < [llength $vg] - 1} {incr i} {
        set ratio [lindex $ratios $i]
        if {$ratio ne "" && $ratio <= 0.5 * $best_ratio} {
            set half $i
            break
        }
    }
    if {$half < 0} {
        error "$label: gm/ID never falls to half its plateau of [format %.1f $best_ratio] /V"
    }

    return [dict create n [expr {1.0 / ($ut * $best_ratio)}] gm_id $best_ratio \
        index $best vg [lindex $vg $best] half_index $half half_vg [lindex $vg $half]]
}

# Levenberg-Marquardt on a residual command
proc ::pulsemargin::extract::levenberg {residual_command start iterations} {
    set params $start
    set residuals [{*}$residual_command $params]
    set cost [sum_squares $residuals]
    set lambda 1e-3
    set count [llength $params]

    for {set iteration 0} {$iteration < $iterations} {incr iteration} {
        # Build the Jacobian by forward differences
        set columns {}
        for {set k 0} {$k < $count} {incr k} {
            set value [lindex $params $k]
            set step [expr {1e-6 * max(abs($value), 1e-3)}]
            set moved [lreplace $params $k $k [expr {$value + $step}]]
            set shifted [{*}$residual_command $moved]
            set column {}
            foreach a $shifted b $residuals {
                lappend column [expr {($a - $b) / $step}]
            }
            lappend columns $column
        }

        # Normal equations
        set normal {}
        set gradient {}
        for {set j 0} {$j < $count} {incr j} {
            set row {}
            for {set k 0} {$k < $count} {incr k} {
                set total 0.0
                foreach a [lindex $columns $j] b [lindex $columns $k] {
                    set total [expr {$total + $a * $b}]
                }
                lappend row $total
            }
            lappend normal $row
            set total 0.0
            foreach a [lindex $columns $j] r $residuals {
                set total [expr {$total - $a * $r}]
            }
            lappend gradient $total
        }

        # Damp until the cost falls
        set improved 0
        while {$lambda < 1e12} {
            set damped $normal
            for {set j 0} {$j < $count} {incr j} {
                set diagonal [lindex $normal $j $j]
                lset damped $j $j [expr {$diagonal + $lambda * max($diagonal, 1e-12)}]
            }
            if {[catch {math::linearalgebra::solveGauss $damped $gradient} delta]} {
                set lambda [expr {$lambda * 10.0}]
                continue
            }
            set trial {}
            foreach p $params d $delta {
                lappend trial [expr {$p + $d}]
            }
            if {[catch {{*}$residual_command $trial} trial_residuals]} {
                set lambda [expr {$lambda * 10.0}]
                continue
            }
            set trial_cost [sum_squares $trial_residuals]
            if {$trial_cost < $cost} {
                set improved 1
                break
            }
            set lambda [expr {$lambda * 10.0}]
        }
        if {!$improved} {
            break
        }
        set relative [expr {($cost - $trial_cost) / max($cost, 1e-30)}]
        set params $trial
        set residuals $trial_residuals
        set cost $trial_cost
        set lambda [expr {max($lambda / 10.0, 1e-9)}]
        if {$relative < 1e-9} {
            break
        }
    }
    return $params
}

proc ::pulsemargin::extract::sum_squares {values} {
    set total 0.0
    foreach value $values {
        set total [expr {$total + $value * $value}]
    }
    return $total
}

# Fit points: {vg vd measured weight}, with the source at the bulk
proc ::pulsemargin::extract::log_residuals {card points} {
    set residuals {}
    foreach point $points {
        lassign $point vg vd measured weight
        set model [pulsemargin::device::current $card $vg 0.0 $vd]
        if {!($model > 0.0) || $model == Inf} {
            error "model current $model at vg $vg"
        }
        lappend residuals [expr {$weight * (log($model) - log($measured))}]
    }
    return $residuals
}

proc ::pulsemargin::extract::base_card {device temp form} {
    set info [device_info $device]
    return [dict create device $device polarity [dict get $info polarity] \
        w [dict get $info w] l [dict get $info l] temp $temp \
        ut [pulsemargin::device::thermal_voltage $temp] form $form sigma_dibl 0.0 channels {}]
}

# Parameter vectors to cards
proc ::pulsemargin::extract::paper_card {base n params} {
    lassign $params vt log_beta
    dict set base form ekv
    dict set base channels [list [dict create n $n vt $vt beta [expr {exp($log_beta)}] theta 0.0]]
    return $base
}

proc ::pulsemargin::extract::ekv_card {base n params} {
    lassign $params vt log_beta theta sigma
    dict set base form ekv
    dict set base sigma_dibl $sigma
    dict set base channels [list [dict create n $n vt $vt beta [expr {exp($log_beta)}] theta [expr {abs($theta)}]]]
    return $base
}

proc ::pulsemargin::extract::ekv2_card {base params} {
    lassign $params n vt log_beta theta edge_n edge_vt edge_log_beta sigma
    foreach name {n edge_n} {
        set $name [expr {min(max([set $name], 0.8), 4.0)}]
    }
    dict set base form ekv2
    dict set base sigma_dibl $sigma
    dict set base channels [list \
        [dict create n $n vt $vt beta [expr {exp($log_beta)}] theta [expr {abs($theta)}]] \
        [dict create n $edge_n vt $edge_vt beta [expr {exp($edge_log_beta)}] theta 0.0]]
    return $base
}

proc ::pulsemargin::extract::wi_card {paper params} {
    dict set paper form wi
    dict set paper sigma_dibl [lindex $params 0]
    set channel [lindex [dict get $paper channels] 0]
    dict unset channel theta
    dict set paper channels [list $channel]
    return $paper
}

proc ::pulsemargin::extract::paper_residuals {base n points params} {
    return [log_residuals [paper_card $base $n $params] $points]
}

proc ::pulsemargin::extract::ekv_residuals {base n points params} {
    return [log_residuals [ekv_card $base $n $params] $points]
}

proc ::pulsemargin::extract::ekv2_residuals {base points params} {
    return [log_residuals [ekv2_card $base $params] $points]
}

proc ::pulsemargin::extract::main_residuals {base edge points params} {
    lassign $params n vt log_beta theta sigma
    lassign $edge edge_n edge_vt edge_log_beta
    return [ekv2_residuals $base $points [list $n $vt $log_beta $theta $edge_n $edge_vt $edge_log_beta $sigma]]
}

proc ::pulsemargin::extract::wi_residuals {paper points params} {
    return [log_residuals [wi_card $paper $params] $points]
}

# Weighted points of both sweeps, every few steps of the grid
proc ::pulsemargin::extract::fit_points {sweep} {
    variable fit_decimation
    variable sweep_step
    set points {}
    foreach point [range_points $sweep] {
        if {round([lindex $point 0] / $sweep_step) % $fit_decimation == 0} {
            lappend points $point
        }
    }
    return $points
}

# Weighted range: both sweeps from 0.3 V, the saturated sweep below that at lower weight.
# Points under the junction floor, and low points where the saturated current falls as VG
# rises (GIDL), are left out because the channel model cannot carry drain leakage.
proc ::pulsemargin::extract::range_points {sweep} {
    variable vdd
    variable gmin
    set points {}
    set next_sat [lrange [dict get $sweep id_sat] 1 end]
    foreach vg [dict get $sweep vg] diode [dict get $sweep id_diode] sat [dict get $sweep id_sat] next $next_sat {
        set floor [expr {100.0 * $gmin * max($vg, 0.005)}]
        if {$vg >= 0.3 - 1e-9} {
            if {$diode >= $floor} {
                lappend points [list $vg $vg $diode 1.0]
            }
            if {$sat >= $floor} {
                lappend points [list $vg $vdd $sat 1.0]
            }
        } elseif {$next ne "" && $next > $sat} {
            lappend points [list $vg $vdd $sat 0.3]
        }
    }
    return $points
}

# Worst relative error over the weighted range, and leakage at VG = 0
proc ::pulsemargin::extract::fit_errors {card sweep} {
    variable vdd
    set worst 0.0
    foreach point [range_points $sweep] {
        lassign $point vg vd measured weight
        set model [pulsemargin::device::current $card $vg 0.0 $vd]
        set error [expr {abs($model / $measured - 1.0)}]
        if {$weight == 1.0} {
            set worst [expr {max($worst, $error)}]
        }
    }
    set model [pulsemargin::device::current $card 0.0 0.0 $vdd]
    set leak [expr {abs($model / [lindex [dict get $sweep id_sat] 0] - 1.0)}]
    return [list $worst $leak]
}

# Paper extraction: plateau n, then vt and beta on the diode sweep
proc ::pulsemargin::extract::fit_paper {sweep device corner temp} {
    variable fit_iterations
    set ut [pulsemargin::device::thermal_voltage $temp]
    set label [where $device $corner $temp]
    set found [plateau $sweep $ut $label]
    set n [dict get $found n]
    check_n $device $corner $temp $n

    set points {}
    set vg [dict get $sweep vg]
    set current [dict get $sweep id_diode]
    for {set i [dict get $found index]} {$i <= [dict get $found half_index]} {incr i} {
        lappend points [list [lindex $vg $i] [lindex $vg $i] [lindex $current $i] 1.0]
    }

    # Start near the half point with beta matched there
    set base [base_card $device $temp paper]
    set vt [expr {[dict get $found half_vg] - 0.05}]
    set unit [paper_card $base $n [list $vt 0.0]]
    set log_beta [expr {-[lindex [log_residuals $unit [lrange $points end end]] 0]}]
    set params [levenberg [list [namespace current]::paper_residuals $base $n $points] \
        [list $vt $log_beta] $fit_iterations]

    set card [paper_card $base $n $params]
    dict set card form paper
    return [list $card $found]
}

proc ::pulsemargin::extract::fit_device {sweep device corner temp} {
    variable fit_iterations
    lassign [fit_paper $sweep $device $corner $temp] paper found
    set n [dict get $found n]
    set points [fit_points $sweep]
    set paper_channel [lindex [dict get $paper channels] 0]
    set paper_vt [dict get $paper_channel vt]
    set paper_log_beta [expr {log([dict get $paper_channel beta])}]

    # Weak-inversion card keeps the paper values and fits its own DIBL below 0.3 V
    set low_points {}
    foreach point $points {
        if {[lindex $point 3] < 1.0} {
            lappend low_points [lreplace $point 3 3 1.0]
        }
    }
    set wi_params [levenberg [list [namespace current]::wi_residuals $paper $low_points] {0.05} $fit_iterations]
    set wi [wi_card $paper $wi_params]

    # One channel with mobility reduction, n fixed at the plateau
    set base [base_card $device $temp ekv]
    set ekv_params [levenberg [list [namespace current]::ekv_residuals $base $n $points] \
        [list $paper_vt $paper_log_beta 0.5 0.05] $fit_iterations]
    set ekv [ekv_card $base $n $ekv_params]

    # Two channels: the edge starts from the weak-inversion part of the diode sweep and
    # the main channel from the points above the half-plateau point, each fitted alone
    set vg [dict get $sweep vg]
    set ratios [gm_over_id $sweep]
    set edge_points {}
    for {set i [dict get $found index]} {$i < [dict get $found half_index]} {incr i} {
        if {[lindex $ratios $i] < 0.8 * [dict get $found gm_id]} {
            break
        }
        lappend edge_points [list [lindex $vg $i] [lindex $vg $i] [lindex [dict get $sweep id_diode] $i] 1.0]
    }
    set edge_start [levenberg [list [namespace current]::paper_residuals $base $n $edge_points] \
        [list $paper_vt $paper_log_beta] $fit_iterations]
    set edge [list $n {*}$edge_start]
    set upper_points {}
    foreach point $points {
        if {[lindex $point 0] >= [dict get $found half_vg]} {
            lappend upper_points $point
        }
    }
    set main_start [list $n [lindex $ekv_params 0] [lindex $ekv_params 1] \
        [expr {abs([lindex $ekv_params 2])}] [lindex $ekv_params 3]]
    set main [levenberg [list [namespace current]::main_residuals $base $edge $upper_points] \
        $main_start $fit_iterations]
    lassign $main main_n main_vt main_log_beta main_theta sigma
    set ekv2_params [levenberg [list [namespace current]::ekv2_residuals $base $points] \
        [list $main_n $main_vt $main_log_beta $main_theta {*}$edge $sigma] [expr {2 * $fit_iterations}]]
    set ekv2 [ekv2_card $base $ekv2_params]

    set errors {}
    foreach form {wi ekv ekv2} card [list $wi $ekv $ekv2] {
        lassign [fit_errors $card $sweep] worst leak
        dict set errors $form $worst
        dict set errors leak_$form $leak
    }
    return [dict create paper $paper wi $wi ekv $ekv ekv2 $ekv2 errors $errors]
}

proc ::pulsemargin::extract::check_fit {device corner temp errors} {
    variable ekv2_limit
    set worst [dict get $errors ekv2]
    if {!($worst <= $ekv2_limit)} {
        error "$device $corner [expr {round($temp)}]C: ekv2 fit error [format %.1f [expr {100.0 * $worst}]]% above [format %g [expr {100.0 * $ekv2_limit}]]%"
    }
}

# Cards to JSON for the Python check
proc ::pulsemargin::extract::card_json {card} {
    set fields {}
    dict for {key value} $card {
        switch -- $key {
            device - polarity - form {
                lappend fields $key [json::write string $value]
            }
            channels {
                set channels {}
                foreach channel $value {
                    set pairs {}
                    dict for {name number} $channel {
                        lappend pairs $name $number
                    }
                    lappend channels [json::write object {*}$pairs]
                }
                lappend fields channels [json::write array {*}$channels]
            }
            default {
                lappend fields $key $value
            }
        }
    }
    return [json::write object {*}$fields]
}

proc ::pulsemargin::extract::cards_json {cards} {
    set devices {}
    dict for {device by_temp} $cards {
        set temps {}
        dict for {temp entry} $by_temp {
            set forms {}
            dict for {form value} $entry {
                if {$form eq "errors"} {
                    lappend forms errors [json::write object {*}$value]
                } else {
                    lappend forms $form [card_json $value]
                }
            }
            lappend temps $temp [json::write object {*}$forms]
        }
        lappend devices $device [json::write object {*}$temps]
    }
    return [json::write object {*}$devices]
}

proc ::pulsemargin::extract::run {corners temps {devices {}}} {
    if {[llength $devices] == 0} {
        set devices {nfet_01v8 pfet_01v8_hvt pfet_01v8_hvt_l018}
    }
    foreach device $devices {
        device_info $device
    }
    foreach temp $temps {
        temp_label $temp
    }
    set sweeps [simulate $corners $temps]

    # Fit every card before anything is written
    set results {}
    foreach corner $corners {
        foreach device $devices {
            foreach temp $temps {
                set entry [fit_device [dict get $sweeps $corner $temp $device] $device $corner $temp]
                check_fit $device $corner $temp [dict get $entry errors]
                dict set results $corner $device $temp $entry
            }
        }
    }

    # Write sweeps and cards
    foreach corner $corners {
        foreach device $devices {
            foreach temp $temps {
                pulsemargin::write_file [sweep_path $corner $device $temp] \
                    [sweep_text [dict get $sweeps $corner $temp $device]]
            }
        }
        set cards [dict get $results $corner]
        pulsemargin::write_dict [pulsemargin::build_dir models $corner cards.dict] $cards
        pulsemargin::write_file [pulsemargin::build_dir models $corner cards.json] [cards_json $cards]\n

        # Report the 25 C main channel, or the first temperature without it
        foreach device $devices {
            set shown [expr {[lsearch -exact $temps 25] >= 0 ? 25 : [lindex $temps 0]}]
            set paper [lindex [dict get $cards $device $shown paper channels] 0]
            set worst 0.0
            foreach temp $temps {
                set worst [expr {max($worst, [dict get $cards $device $temp errors ekv2])}]
            }
            pulsemargin::say [format "extract %s %s: n %.3f vt %.3f V beta %.3e A/V2 at %gC, worst ekv2 error %.1f%%" \
                $device $corner [dict get $paper n] [dict get $paper vt] [dict get $paper beta] $shown [expr {100.0 * $worst}]]
        }
    }
    return
}

proc ::pulsemargin::extract::cards {corner device form} {
    set path [pulsemargin::build_dir models $corner cards.dict]
    if {![file exists $path]} {
        error "$device $corner: no cards, run the extraction first ($path missing)"
    }
    set all [pulsemargin::read_dict $path]
    if {![dict exists $all $device]} {
        error "$device $corner: device not in $path"
    }
    set result {}
    dict for {temp entry} [dict get $all $device] {
        if {![dict exists $entry $form]} {
            error "$device $corner [format %g $temp]C: no $form card in $path"
        }
        dict set result $temp [dict get $entry $form]
    }
    return $result
}
