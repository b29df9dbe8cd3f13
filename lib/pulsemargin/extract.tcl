# Device extraction

package require math::linearalgebra
package require json::write

namespace eval ::pulsemargin::extract {
    # Device key, kit model, polarity, W (um), L (um) and instance parameters as the netlists
    # write them. The order sets the current columns of the deck.
    variable devices {
        nfet_01v8          sky130_fd_pr__nfet_01v8     n 0.65 0.15 {}
        pfet_01v8_hvt      sky130_fd_pr__pfet_01v8_hvt p 1.0  0.15 {}
        nfet_01v8_lod      sky130_fd_pr__nfet_01v8     n 0.65 0.15 {sa 0.265 sb 0.265 sd 0.28}
        pfet_01v8_hvt_l018 sky130_fd_pr__pfet_01v8_hvt p 1.0  0.18 {sa 0.265 sb 0.265 sd 0.28}
        pfet_01v8          sky130_fd_pr__pfet_01v8     p 1.0  0.15 {}
    }
    variable default_devices {nfet_01v8 pfet_01v8_hvt nfet_01v8_lod pfet_01v8_hvt_l018}
    variable gmin 1e-15
    variable vdd 1.8
    variable sweep_step 0.005
    variable grid_drains {0.05 0.1 0.2 0.3 0.45 0.6 0.8 1.0 1.2 1.44 1.8}

    # Raised sources with the bulk at 0, and drain steps above each that keep
    # the drain at or below vdd
    variable raised_sources {0.2 0.4 0.8 1.0}
    variable raised_steps {0.05 0.1 0.3 0.6 1.0}
    variable n_range {1.0 2.0}
    variable fit_decimation 4
    variable fit_iterations 60

    # Two-channel fit on the drain grid
    variable grid_step 0.05
    variable grid_low_vg 0.35
    variable on_weight 5.0
    variable leak_weight 0.3
    variable zero_gate_weight 5.0
    variable ekv2_n_range {1.0 2.5}
    variable ekv2_theta_range {0.0 10.0}
    variable gidl_field_range {5.0 40.0}
    variable drain_factor_range {0.3 3.0}

    # Raised-source terms: per channel a threshold lift gamma (sqrt(phi + V_S)
    # - sqrt(phi)) and a slope factor n (1 - kappa V_S), with phi shared, fitted
    # on the raised-source rows in raised_passes passes with the rest of the card held
    variable gamma_range {0.0 1.5}
    variable potential_range {0.05 2.0}
    variable kappa_range {-0.3 0.45}
    variable raised_fit_step 0.05
    variable raised_passes 3

    # Correction of the two-channel card: cubic B-splines of ln I in V_GS with
    # knots every correction_step from correction_low, the second one scaled by
    # 1 - exp(-V_DS / drain_scale)
    variable correction_low 0.3
    variable correction_step 0.1
    variable correction_count 18
    variable drain_scale 0.2

    # Weight of each free correction coefficient in the fit's residuals, which
    # keeps the correction small where the channels could carry the same shape
    variable correction_ridge 0.3
    variable ekv2_iterations 60
    variable rms_limit 0.05
    variable worst_limit 0.15
    variable zero_gate_limit 0.10
    variable zero_gate_low_vd 0.6

    # Monotonicity scan of the fitted card
    # The scan also covers every raised source, because the raised-source terms
    # are fitted there and the stack solver's bisection needs a current that
    # rises with V_D.
    variable scan_top 1.98
    variable scan_step 0.03
    variable scan_sources {0.0 0.5}

    # Command prefix that fits cards elsewhere, called with the corners,
    # temperatures and devices and returning corner -> {device temp} -> entry
    variable fitter {}
}

proc ::pulsemargin::extract::device_keys {} {
    variable devices
    set keys {}
    foreach {key model polarity width length parameters} $devices {
        lappend keys $key
    }
    return $keys
}

proc ::pulsemargin::extract::device_info {device} {
    variable devices
    foreach {key model polarity width length parameters} $devices {
        if {$key eq $device} {
            return [dict merge [dict create model $model polarity $polarity w $width l $length] $parameters]
        }
    }
    error "$device: not an extracted device"
}

# Instance parameters in netlist form (sa=0.265 sb=0.265 sd=0.28)
proc ::pulsemargin::extract::parameter_text {device} {
    set info [device_info $device]
    set words {}
    foreach key {sa sb sd} {
        if {[dict exists $info $key]} {
            lappend words $key=[dict get $info $key]
        }
    }
    return [join $words " "]
}

proc ::pulsemargin::extract::instance_text {device} {
    set info [device_info $device]
    return [string trimright "[dict get $info model] w=[dict get $info w] l=[dict get $info l] [parameter_text $device]"]
}

# Deck lines of one device: drain tied to the gate, at the supply, on the grid source,
# and with a raised source
proc ::pulsemargin::extract::device_lines {device} {
    set info [device_info $device]
    set instance [instance_text $device]
    set lines [list [string trimright "* $device [dict get $info w] / [dict get $info l] [parameter_text $device]"]]
    if {[dict get $info polarity] eq "n"} {
        lappend lines "vd_$device gn dd_$device 0" \
            "xd_$device dd_$device gn 0 0 $instance" \
            "vs_$device vdd ds_$device 0" \
            "xs_$device ds_$device gn 0 0 $instance" \
            "vg_$device dn dg_$device 0" \
            "xg_$device dg_$device gn 0 0 $instance" \
            "vr_$device rd dr_$device 0" \
            "xr_$device dr_$device gn rs 0 $instance"
    } else {
        lappend lines "vd_$device dd_$device gp 0" \
            "xd_$device dd_$device gp vdd vdd $instance" \
            "vs_$device ds_$device 0 0" \
            "xs_$device ds_$device gp vdd vdd $instance" \
            "vg_$device dg_$device dp 0" \
            "xg_$device dg_$device gp vdd vdd $instance" \
            "vr_$device dr_$device rdp 0" \
            "xr_$device dr_$device gp rsp vdd $instance"
    }
    return [join $lines \n]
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

# Raised source and drain step pairs {vs step}, the drain at or below vdd
proc ::pulsemargin::extract::raised_biases {} {
    variable raised_sources
    variable raised_steps
    variable vdd
    set pairs {}
    foreach vs $raised_sources {
        foreach step $raised_steps {
            if {$vs + $step <= $vdd + 1e-9} {
                lappend pairs [list $vs $step]
            }
        }
    }
    return $pairs
}

# Deck per process corner
proc ::pulsemargin::extract::deck {corner temps} {
    variable grid_drains
    set blocks {}
    set sweep_currents {}
    set grid_currents {}
    set raised_currents {}
    foreach device [device_keys] {
        lappend blocks [device_lines $device]
        lappend sweep_currents i(vd_$device) i(vs_$device)
        lappend grid_currents i(vg_$device)
        lappend raised_currents i(vr_$device)
    }
    set raised_sweeps {}
    foreach pair [raised_biases] {
        lassign $pair vs step
        lappend raised_sweeps "  alter vrsource dc = $vs" \
            "  alter vrdrain dc = [format %g [expr {$vs + $step}]]" \
            "  dc vgate 0 1.8 0.005" \
            "  wrdata raised_{\$temp_c}_${vs}_$step.dat [join $raised_currents " "]"
    }
    return [pulsemargin::ngspice::render extract.sp [list \
        "{{corner}}" $corner \
        "{{models}}" [pulsemargin::ngspice::section_lines $corner] \
        "{{devices}}" [join $blocks \n\n] \
        "{{sweep_currents}}" [join $sweep_currents " "] \
        "{{grid_currents}}" [join $grid_currents " "] \
        "{{raised_sweeps}}" [join $raised_sweeps \n] \
        "{{temps}}" [join $temps " "] \
        "{{drains}}" [join $grid_drains " "]]]
}

# Run the decks and split the wrdata files into sweeps and drain grids
proc ::pulsemargin::extract::simulate {corners temps} {
    variable grid_drains
    set jobs {}
    foreach corner $corners {
        lappend jobs [dict create name "extract $corner" deck [deck $corner $temps]]
    }
    set results [pulsemargin::ngspice::run_decks $jobs]

    set sweeps {}
    set grids {}
    set raised {}
    foreach corner $corners result $results {
        if {[dict get $result status] ne "ok"} {
            error "extraction deck $corner failed in [dict get $result dir][pulsemargin::ngspice::problem $result]"
        }
        foreach temp $temps {
            set path [file join [dict get $result dir] sweep_$temp.dat]
            if {![file exists $path]} {
                error "$corner [format %g $temp]C: ngspice wrote no sweep file"
            }
            dict set sweeps $corner $temp [split_rows [pulsemargin::ngspice::read_wrdata $path] $corner $temp]

            # Gather one gate sweep per drain voltage
            set by_drain {}
            foreach vd $grid_drains {
                set path [file join [dict get $result dir] grid_${temp}_$vd.dat]
                if {![file exists $path]} {
                    error "$corner [format %g $temp]C: ngspice wrote no grid file for vd $vd"
                }
                lappend by_drain $vd [pulsemargin::ngspice::read_wrdata $path]
            }
            dict set grids $corner $temp [split_grid $by_drain $corner $temp]

            # Gather one gate sweep per raised source and drain step
            set by_bias {}
            foreach pair [raised_biases] {
                lassign $pair vs step
                set path [file join [dict get $result dir] raised_${temp}_${vs}_$step.dat]
                if {![file exists $path]} {
                    error "$corner [format %g $temp]C: ngspice wrote no raised-source file for vs $vs, vds $step"
                }
                lappend by_bias [list $vs [expr {$vs + $step}]] [pulsemargin::ngspice::read_wrdata $path]
            }
            dict set raised $corner $temp [split_raised $by_bias $corner $temp]
        }
    }
    return [list $sweeps $grids $raised]
}

# Raised-source rows {vs vd vg id} per device, ordered by source, drain and gate voltage
proc ::pulsemargin::extract::split_raised {by_bias corner temp} {
    return [split_sweeps {vs vd} raised-source $by_bias $corner $temp check_raised]
}

proc ::pulsemargin::extract::check_raised {rows device corner temp} {
    check_rows $rows {vs vd vg id} "raised-source grid" raised-source $device $corner $temp
    foreach row $rows {
        if {[lindex $row 1] <= [lindex $row 0]} {
            error "[where $device $corner $temp]: raised-source row \"$row\" has its drain at or below its source"
        }
    }
}

# Raised-source CSV files
proc ::pulsemargin::extract::raised_path {corner device temp} {
    return [pulsemargin::plan_dir models $corner grids ${device}_[temp_label $temp]_raised.csv]
}

proc ::pulsemargin::extract::raised_text {rows} {
    return [rows_text vs,vd,vg,id %.4f,%.4f,%.4f,%.10e $rows]
}

proc ::pulsemargin::extract::read_raised {path device corner temp} {
    set rows [read_rows $path vs,vd,vg,id raised-source $device $corner $temp]
    check_raised $rows $device $corner $temp
    return $rows
}

# Grid rows {vd vg id} per device, ordered by drain and then gate voltage
proc ::pulsemargin::extract::split_grid {by_drain corner temp} {
    set by_bias {}
    foreach {vd rows} $by_drain {
        lappend by_bias [list $vd] $rows
    }
    return [split_sweeps {vd} grid $by_bias $corner $temp check_grid]
}

# Rows {bias... vg id} per device from gate sweeps, one column per device
# The bias values of each sweep lead its rows, named by names.
proc ::pulsemargin::extract::split_sweeps {names what by_bias corner temp check} {
    variable vdd
    variable sweep_step
    set expected [expr {round($vdd / $sweep_step) + 1}]
    set result {}

    set column 1
    foreach device [device_keys] {
        set rows {}
        foreach {bias lines} $by_bias {
            set at [join [lmap name $names value $bias {list $name $value}]]
            if {[llength $lines] != $expected} {
                error "[where $device $corner $temp]: [llength $lines] $what points at $at, expected $expected"
            }
            if {[llength [lindex $lines 0]] <= $column} {
                error "[where $device $corner $temp]: $what file at $at has no column for this device"
            }
            set lead [lmap value $bias {expr {double($value)}}]
            foreach line $lines {
                lappend rows [concat $lead [lindex $line 0] [expr {abs([lindex $line $column])}]]
            }
        }
        $check $rows $device $corner $temp
        dict set result $device $rows
        incr column
    }
    return $result
}

proc ::pulsemargin::extract::check_grid {grid device corner temp} {
    check_rows $grid {vd vg id} grid grid $device $corner $temp
}

# Rows of finite numbers, as many as names, at least three of them
proc ::pulsemargin::extract::check_rows {rows names what point device corner temp} {
    if {[llength $rows] < 3} {
        error "[where $device $corner $temp]: $what has [llength $rows] points"
    }
    set held "[join [lrange $names 0 end-1] {, }] and [lindex $names end]"
    foreach row $rows {
        if {[llength $row] != [llength $names]} {
            error "[where $device $corner $temp]: $point row \"$row\" does not hold $held"
        }
        foreach value $row {
            if {![pulsemargin::is_number $value] || abs($value) == Inf} {
                set at [join [lmap name [lrange $names 0 end-1] known [lrange $row 0 end-1] {list $name $known}]]
                error "[where $device $corner $temp]: non-finite $point point \"$value\" at $at"
            }
        }
    }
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
    return [pulsemargin::plan_dir models $corner sweeps ${device}_[temp_label $temp].csv]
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

# Sweep of one device, parsed once per file text
proc ::pulsemargin::extract::sweep {corner device temp} {
    variable sweep_cache
    set path [sweep_path $corner $device $temp]
    if {![file exists $path]} {
        error "[where $device $corner $temp]: no sweep file $path"
    }
    set key [list $path [pulsemargin::read_file $path]]
    if {![info exists sweep_cache] || ![dict exists $sweep_cache $key]} {
        dict set sweep_cache $key [read_sweep $path $device $corner $temp]
    }
    return [dict get $sweep_cache $key]
}

# Grid CSV files, kept apart from the sweeps that check/refit.py reads
proc ::pulsemargin::extract::grid_path {corner device temp} {
    return [pulsemargin::plan_dir models $corner grids ${device}_[temp_label $temp].csv]
}

proc ::pulsemargin::extract::grid_text {grid} {
    return [rows_text vd,vg,id %.4f,%.4f,%.10e $grid]
}

proc ::pulsemargin::extract::read_grid {path device corner temp} {
    set grid [read_rows $path vd,vg,id grid $device $corner $temp]
    check_grid $grid $device $corner $temp
    return $grid
}

# CSV text of rows under a header
proc ::pulsemargin::extract::rows_text {header pattern rows} {
    set lines [list $header]
    foreach row $rows {
        lappend lines [format $pattern {*}$row]
    }
    return [join $lines \n]\n
}

# Rows of a CSV file with the given header, as many fields as the header
proc ::pulsemargin::extract::read_rows {path header what device corner temp} {
    if {![file exists $path]} {
        error "[where $device $corner $temp]: no $what file $path"
    }
    set lines [split [string trim [pulsemargin::read_file $path]] \n]
    if {[string trim [lindex $lines 0]] ne $header} {
        error "[where $device $corner $temp]: $path does not start with $header"
    }
    set width [llength [split $header ,]]
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [lmap field [split [string trim $line] ,] {string trim $field}]
        if {[llength $fields] != $width} {
            error "[where $device $corner $temp]: $path line $number has [llength $fields] fields"
        }
        lappend rows $fields
    }
    return $rows
}

proc ::pulsemargin::extract::grid {corner device temp} {
    return [read_grid [grid_path $corner $device $temp] $device $corner $temp]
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
        if {$relative < 1e-7} {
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

# Slope factors and theta of the two-channel card stay inside their ranges through a sine
# map, which unlike a logistic map never leaves the fit stranded with no gradient at a bound.
# The theta bound stops the main channel from turning into a weak-inversion sliver.
proc ::pulsemargin::extract::bounded {raw range} {
    lassign $range low high
    return [expr {$low + 0.5 * ($high - $low) * (sin($raw) + 1.0)}]
}

proc ::pulsemargin::extract::unbounded {value range} {
    lassign $range low high
    set fraction [expr {min(max(($value - $low) / ($high - $low), 0.0), 1.0)}]
    return [expr {asin(2.0 * $fraction - 1.0)}]
}

# Raw parameters to channel values
# The channel part is n vt beta theta edge_n edge_vt edge_beta sigma lambda.
# The full card adds the edge channel's own DIBL, quadratic DIBL, the drain
# factor of the reverse current and the junction, conductance, GIDL and
# GIDL field of the drain leakage.
proc ::pulsemargin::extract::ekv2_values {params} {
    variable ekv2_n_range
    variable ekv2_theta_range
    variable gidl_field_range
    variable drain_factor_range
    lassign $params n_raw vt log_beta theta_raw edge_n_raw edge_vt edge_log_beta sigma lambda
    if {$lambda eq ""} {
        set lambda 0.0
    }
    set values [list [bounded $n_raw $ekv2_n_range] $vt [expr {exp($log_beta)}] [bounded $theta_raw $ekv2_theta_range] \
        [bounded $edge_n_raw $ekv2_n_range] $edge_vt [expr {exp($edge_log_beta)}] $sigma $lambda]
    if {[llength $params] <= 9} {
        return $values
    }
    if {[llength $params] != 16} {
        error "ekv2 card needs 9 or 16 parameters, got [llength $params]"
    }
    lassign [lrange $params 9 15] edge_sigma quadratic drain_raw log_junction log_conductance log_gidl field_raw

    # Hold quadratic DIBL where it would turn either threshold back up below the scan's top
    variable scan_top
    set quadratic [expr {max($quadratic, -min($sigma, $edge_sigma) / (2.0 * $scan_top))}]
    lappend values $edge_sigma $quadratic [bounded $drain_raw $drain_factor_range] \
        [expr {exp($log_junction)}] [expr {exp($log_conductance)}] [expr {exp($log_gidl)}] \
        [bounded $field_raw $gidl_field_range]
    return $values
}

# Card from raw parameters and, optionally, gate and drain correction coefficients
proc ::pulsemargin::extract::ekv2_card {base params {coefficients {}} {drain_coefficients {}}} {
    variable correction_low
    variable correction_step
    variable drain_scale
    set values [ekv2_values $params]
    lassign $values n vt beta theta edge_n edge_vt edge_beta sigma lambda \
        edge_sigma quadratic drain junction conductance gidl field
    dict set base form ekv2
    dict set base sigma_dibl $sigma
    dict set base lambda $lambda
    set edge [dict create n $edge_n vt $edge_vt beta $edge_beta theta 0.0]
    if {[llength $values] > 9} {
        dict set edge sigma_dibl $edge_sigma
        dict set base dibl2 $quadratic
        dict set base drain_factor $drain
        dict set base junction $junction
        dict set base conductance $conductance
        dict set base gidl $gidl
        dict set base gidl_field $field
    }
    if {[llength $coefficients]} {
        dict set base correction [list $correction_low $correction_step $coefficients]
    }
    if {[llength $drain_coefficients]} {
        dict set base drain_correction [list $drain_scale $drain_coefficients]
    }
    dict set base channels [list [dict create n $n vt $vt beta $beta theta $theta] $edge]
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

# Same current as device::current on an ekv2 card, written out because the fit calls it
# about a hundred thousand times a card and the dict lookups would triple its time.
# A point is {vg vd measured weight ?vs?} in the bulk's frame, and a raised
# source lifts the threshold by (n - 1) V_S as a card without raised-source
# terms does. The correction enters as one channel factor per point.
proc ::pulsemargin::extract::ekv2_residuals {base points params {factors {}}} {
    set ut [dict get $base ut]
    set values [ekv2_values $params]
    lassign $values n vt beta theta edge_n edge_vt edge_beta sigma lambda \
        edge_sigma quadratic drain junction conductance gidl field
    set full [expr {[llength $values] > 9}]
    if {!$full} {
        set edge_sigma $sigma
        lassign {0.0 1.0} quadratic drain
    }
    set channels [list $n $vt $beta $theta $sigma $edge_n $edge_vt $edge_beta 0.0 $edge_sigma]
    if {![llength $factors]} {
        set factors [lrepeat [llength $points] 1.0]
    }
    set residuals {}
    foreach point $points factor $factors {
        lassign $point vg vd measured weight vs
        if {$vs eq ""} {
            set vs 0.0
        }
        set vds [expr {$vd - $vs}]
        set total 0.0
        foreach {slope threshold gain mobility shift} $channels {
            set overdrive [expr {$vg - $vs - $threshold + $shift * $vds + $quadratic * $vds * $vds}]
            set pinch [expr {$overdrive - ($slope - 1.0) * $vs}]
            set width [expr {2.0 * $slope * $ut}]
            set smooth [pulsemargin::device::softplus [expr {$overdrive / $width}]]
            set forward [pulsemargin::device::softplus [expr {$pinch / $width}]]
            set scale [expr {$gain / (1.0 + $mobility * $width * $smooth)}]
            set reverse [pulsemargin::device::softplus [expr {($pinch - $drain * $slope * $vds) / $width}]]
            set total [expr {$total + 2.0 * $slope * $scale * $ut * $ut * ($forward * $forward - $reverse * $reverse)}]
        }
        set total [expr {$total * (1.0 + $lambda * $vds) * $factor}]
        if {$full && $vds > 0.0} {
            set total [expr {$total + $junction * (1.0 - exp(-$vd / $ut)) + $conductance * $vd
                             + $gidl * $vds * exp(-$field / $vds)}]
        }
        if {!($total > 0.0) || $total == Inf} {
            error "model current $total at vg $vg vs $vs vd $vd"
        }
        lappend residuals [expr {$weight * (log($total) - log($measured))}]
    }
    return $residuals
}

# Free coefficient of each spline coefficient
# The outer coefficients are tied to their second neighbours, so that the
# spline is flat where it meets the constant beyond each end.
proc ::pulsemargin::extract::free_index {index} {
    variable correction_count
    if {$index == 0} {
        return 1
    }
    if {$index == $correction_count - 1} {
        return [expr {$correction_count - 4}]
    }
    return [expr {$index - 1}]
}

# Spline coefficients from the free ones
proc ::pulsemargin::extract::tied_coefficients {free} {
    return [concat [lindex $free 1] $free [lindex $free end-1]]
}

# Orthonormal columns of the weighted correction basis at the fit points,
# whose sources are at the bulk
# The gate spline's free coefficients come first, then with drain 1 those
# of the drain spline. Each column ends in one ridge row per free coefficient.
# Returns {columns r} with r upper triangular, by modified Gram-Schmidt.
proc ::pulsemargin::extract::correction_basis {points {drain 1}} {
    variable drain_scale
    set rows {}
    foreach point $points {
        lassign $point vg vd measured weight
        set scales [list $weight]
        if {$drain} {
            lappend scales [expr {$weight * (1.0 - exp(-$vd / $drain_scale))}]
        }
        lappend rows [list $vg $scales]
    }
    return [orthonormal_basis $rows [expr {$drain ? "gate drain" : "gate"}]]
}

# Orthonormal columns of the raised-source correction at the fit points
# Each point's spline is read at V_GS less its shift, and the gate, drain,
# linear and quadratic splines are scaled by V_S, by V_S (1 - exp(-V_DS /
# drain_scale)), by V_S V_DS and by V_S^2, and by the channels' share of the
# current, because the correction leaves the drain leakage terms alone. The
# rows reach V_GS of 1.6 V at most, so the top knots are held at zero by the
# ridge alone.
proc ::pulsemargin::extract::raised_basis {points shifts shares} {
    variable drain_scale
    set rows {}
    foreach point $points shift $shifts share $shares {
        lassign $point vg vd measured weight vs
        set vds [expr {$vd - $vs}]
        set scale [expr {$weight * $share * $vs}]
        lappend rows [list [expr {$vg - $vs - $shift}] [list $scale \
            [expr {$scale * (1.0 - exp(-$vds / $drain_scale))}] [expr {$scale * $vds}] [expr {$scale * $vs}]]]
    }
    return [orthonormal_basis $rows {gate drain linear quadratic} 0]
}

# Orthonormal spline columns from rows {x scales}, one spline per scale and name
# With every_knot 1 each knot needs fit points. The ridge rows follow the point rows.
proc ::pulsemargin::extract::orthonormal_basis {rows names {every_knot 1}} {
    variable correction_low
    variable correction_step
    variable correction_count
    variable correction_ridge
    set count [llength $rows]
    set spline_free [expr {$correction_count - 2}]
    set free_count [expr {[llength $names] * $spline_free}]
    set columns [lrepeat $free_count [lrepeat $count 0.0]]
    set row 0
    foreach entry $rows {
        lassign $entry x scales
        lassign [pulsemargin::device::spline_basis $correction_low $correction_step $correction_count $x] \
            index b0 b1 b2 b3
        set first 0
        foreach scale $scales {
            foreach offset {0 1 2 3} value [list $b0 $b1 $b2 $b3] {
                set column [expr {$first + [free_index [expr {$index + $offset}]]}]
                lset columns $column $row [expr {[lindex $columns $column $row] + $scale * $value}]
            }
            incr first $spline_free
        }
        incr row
    }

    # Ridge rows
    for {set k 0} {$k < $free_count} {incr k} {
        if {$every_knot && [tcl::mathop::+ {*}[lmap b [lindex $columns $k] {expr {abs($b)}}]] < 1e-9} {
            set spline [lindex $names [expr {$k / $spline_free}]]
            set knot [expr {$k % $spline_free}]
            error "correction basis: no fit points near $spline knot $knot ([format %.2f [expr {$correction_low + $knot * $correction_step}]] V)"
        }
        set ridge [lrepeat $free_count 0.0]
        lset ridge $k $correction_ridge
        lset columns $k [concat [lindex $columns $k] $ridge]
    }

    set r [lrepeat $free_count [lrepeat $free_count 0.0]]
    for {set k 0} {$k < $free_count} {incr k} {
        set column [lindex $columns $k]
        for {set j 0} {$j < $k} {incr j} {
            set dot 0.0
            foreach a [lindex $columns $j] b $column {
                set dot [expr {$dot + $a * $b}]
            }
            lset r $j $k $dot
            set column [lmap a [lindex $columns $j] b $column {expr {$b - $dot * $a}}]
        }
        set norm 0.0
        foreach b $column {
            set norm [expr {$norm + $b * $b}]
        }
        set norm [expr {sqrt($norm)}]
        if {$norm < 1e-9} {
            error "correction basis: column $k depends on the others"
        }
        lset r $k $k $norm
        lset columns $k [lmap b $column {expr {$b / $norm}}]
    }
    return [list $columns $r]
}

# Residuals with their best correction taken out, ridge rows included
proc ::pulsemargin::extract::projected_residuals {base points columns params} {
    return [projected [ekv2_residuals $base $points $params] $columns]
}

# Residuals less their projection on orthonormal columns, ridge rows appended
proc ::pulsemargin::extract::projected {residuals columns} {
    lappend residuals {*}[lrepeat [llength $columns] 0.0]
    foreach column $columns {
        set dot 0.0
        foreach a $column b $residuals {
            set dot [expr {$dot + $a * $b}]
        }
        set residuals [lmap a $column b $residuals {expr {$b - $dot * $a}}]
    }
    return $residuals
}

# Correction coefficients that best cancel the residuals
# Returns the gate spline's coefficients and, where the basis has them, the
# drain spline's.
proc ::pulsemargin::extract::correction_coefficients {basis residuals} {
    variable correction_count
    lassign $basis columns r
    lappend residuals {*}[lrepeat [llength $columns] 0.0]
    set projections {}
    foreach column $columns {
        set dot 0.0
        foreach a $column b $residuals {
            set dot [expr {$dot + $a * $b}]
        }
        lappend projections [expr {-$dot}]
    }

    # Back substitution
    set count [llength $projections]
    set coefficients [lrepeat $count 0.0]
    for {set k [expr {$count - 1}]} {$k >= 0} {incr k -1} {
        set value [lindex $projections $k]
        for {set j [expr {$k + 1}]} {$j < $count} {incr j} {
            set value [expr {$value - [lindex $r $k $j] * [lindex $coefficients $j]}]
        }
        lset coefficients $k [expr {$value / [lindex $r $k $k]}]
    }
    set spline_free [expr {$correction_count - 2}]
    set splines {}
    for {set first 0} {$first < $count} {incr first $spline_free} {
        lappend splines [tied_coefficients [lrange $coefficients $first [expr {$first + $spline_free - 1}]]]
    }
    return $splines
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

# On region of a switching network
proc ::pulsemargin::extract::on_region {vg vd} {
    return [expr {$vd >= 0.05 - 1e-9 && $vg >= 0.5 - 1e-9 && $vg >= 0.5 * $vd - 1e-9}]
}

# Worst and rms relative error over the on region of the grid, leakage at VG = 0, VD = VDD,
# the worst relative error of the grid rows at VG = 0 from zero_gate_low_vd up, and with
# raised-source rows their worst and rms error over the on region in V_GS and V_DS
proc ::pulsemargin::extract::form_errors {card grid leak_current {raised {}}} {
    variable vdd
    variable zero_gate_low_vd
    set zero_gate 0.0
    set zero_count 0
    foreach row $grid {
        lassign $row vd vg measured
        if {$vg != 0.0 || $vd < $zero_gate_low_vd - 1e-9} {
            continue
        }
        set error [expr {abs([pulsemargin::device::current $card 0.0 0.0 $vd] / $measured - 1.0)}]
        set zero_gate [expr {max($zero_gate, $error)}]
        incr zero_count
    }
    if {$zero_count == 0} {
        error "[dict get $card device]: no grid points at vg 0 from vd $zero_gate_low_vd"
    }

    set worst 0.0
    set squares 0.0
    set count 0
    foreach row $grid {
        lassign $row vd vg measured
        if {![on_region $vg $vd]} {
            continue
        }
        set error [expr {abs([pulsemargin::device::current $card $vg 0.0 $vd] / $measured - 1.0)}]
        set worst [expr {max($worst, $error)}]
        set squares [expr {$squares + $error * $error}]
        incr count
    }
    if {$count == 0} {
        error "[dict get $card device]: no grid points in the on region"
    }
    set leak [expr {abs([pulsemargin::device::current $card 0.0 0.0 $vdd] / $leak_current - 1.0)}]
    set result [list $worst [expr {sqrt($squares / $count)}] $leak $zero_gate]
    if {![llength $raised]} {
        return $result
    }

    set raised_worst 0.0
    set squares 0.0
    set count 0
    foreach row $raised {
        lassign $row vs vd vg measured
        if {![on_region [expr {$vg - $vs}] [expr {$vd - $vs}]]} {
            continue
        }
        set error [expr {abs([pulsemargin::device::current $card $vg $vs $vd] / $measured - 1.0)}]
        set raised_worst [expr {max($raised_worst, $error)}]
        set squares [expr {$squares + $error * $error}]
        incr count
    }
    if {$count == 0} {
        error "[dict get $card device]: no raised-source points in the on region"
    }
    return [concat $result $raised_worst [expr {sqrt($squares / $count)}]]
}

# Two-channel fit points: grid and tied sweep every grid_step from grid_low_vg, on region
# weighted up, low-gate points at a high drain for DIBL, and the grid rows at VG = 0 for
# the leakage terms. Other points under the junction floor, and low points where the
# current falls as VG rises (GIDL), are left out.
proc ::pulsemargin::extract::grid_fit_points {grid sweep} {
    variable grid_step
    variable grid_low_vg
    variable on_weight
    variable leak_weight
    variable zero_gate_weight
    variable gmin
    set points {}

    # Tag the rows with the current at the next gate step
    set rows {}
    foreach {vd vg id} [concat {*}$grid] {next_vd next_vg next_id} [lrange [concat {*}$grid] 3 end] {
        lappend rows [list $vd $vg $id [expr {$next_vd == $vd ? $next_id : ""}]]
    }
    foreach vg [dict get $sweep vg] id [dict get $sweep id_diode] {
        lappend rows [list $vg $vg $id ""]
    }

    foreach row $rows {
        lassign $row vd vg id next
        if {abs($vg / $grid_step - round($vg / $grid_step)) > 1e-6} {
            continue
        }
        if {$vg == 0.0 && $vd > 0.0 && $next ne ""} {
            if {$id > 0.0} {
                lappend points [list $vg $vd $id $zero_gate_weight]
            }
            continue
        }
        if {$id < 100.0 * $gmin * max($vd, 0.005)} {
            continue
        }
        if {$vg >= $grid_low_vg - 1e-9} {
            set weight [expr {[on_region $vg $vd] ? $on_weight : 1.0}]
            lappend points [list $vg $vd $id $weight]
        } elseif {$vd >= 0.6 - 1e-9 && $next ne "" && $next > $id} {
            lappend points [list $vg $vd $id $leak_weight]
        }
    }
    return $points
}

# Raised-source fit points {vg vd id weight vs}, every raised_fit_step of the gate
# from grid_low_vg above the source, on region weighted up
# Below the lifted threshold an on-region point can carry less than 100 times
# the gmin current. It is fitted all the same, because the fit-error table
# judges it, and only points off the on region are held to that floor.
proc ::pulsemargin::extract::raised_fit_points {raised} {
    variable raised_fit_step
    variable grid_low_vg
    variable on_weight
    variable gmin
    set points {}
    foreach row $raised {
        lassign $row vs vd vg id
        set vgs [expr {$vg - $vs}]
        set vds [expr {$vd - $vs}]
        set on [on_region $vgs $vds]
        if {abs($vgs / $raised_fit_step - round($vgs / $raised_fit_step)) > 1e-6
            || $vgs < $grid_low_vg - 1e-9 || !($id > 0.0)
            || (!$on && $id < 100.0 * $gmin * max($vds, 0.005))} {
            continue
        }
        set weight [expr {$on ? $on_weight : 1.0}]
        lappend points [list $vg $vd $id $weight $vs]
    }
    if {![llength $points]} {
        error "no raised-source rows to fit"
    }
    return $points
}

# Two channels from the paper values, first alone on the points above VG = 0, then with
# the further DIBL terms, the drain factor, the leakage terms and the gate-voltage
# correction on every point. The correction enters ln I linearly, so it is solved
# for at each step of the fit and never searched.
proc ::pulsemargin::extract::fit_ekv2 {base paper grid sweep raised} {
    variable grid_step
    variable ekv2_iterations
    variable ekv2_n_range
    variable ekv2_theta_range
    variable gidl_field_range
    variable drain_factor_range
    set points [grid_fit_points $grid $sweep]
    set channel [lindex [dict get $paper channels] 0]
    set n_raw [unbounded [dict get $channel n] $ekv2_n_range]
    set vt [dict get $channel vt]
    set log_beta [expr {log([dict get $channel beta])}]

    # Fit the channels alone on every other gate step, main channel above the paper
    # threshold and edge channel below
    set channel_points {}
    foreach point $points {
        set vg [lindex $point 0]
        if {$vg > 0.0 && abs($vg / (2.0 * $grid_step) - round($vg / (2.0 * $grid_step))) < 1e-6} {
            lappend channel_points $point
        }
    }
    set start [list $n_raw [expr {$vt + 0.1}] [expr {$log_beta + 0.5}] [unbounded 0.5 $ekv2_theta_range] \
        $n_raw [expr {$vt - 0.05}] [expr {$log_beta - 2.0}] 0.05 0.0]
    set params [levenberg [list [namespace current]::ekv2_residuals $base $channel_points] $start $ekv2_iterations]

    # Start the junction from the smallest VG = 0 current and GIDL from the highest, because
    # a term that starts far below the data gets no gradient in log current
    set floor Inf
    set top_vd 0.0
    foreach point $points {
        lassign $point vg vd id
        if {$vg == 0.0} {
            set floor [expr {min($floor, $id)}]
            if {$vd > $top_vd} {
                set top_vd $vd
                set top_leak [expr {$id / ($vd * exp(-18.0 / $vd))}]
            }
        }
    }
    if {$floor == Inf} {
        error "[dict get $base device]: no grid points at vg 0 for the leakage terms"
    }
    lappend params [lindex $params 7] 0.0 [unbounded 1.0 $drain_factor_range] \
        [expr {log(0.5 * $floor)}] [expr {log(0.1 * $floor)}] [expr {log(0.3 * $top_leak)}] \
        [unbounded 18.0 $gidl_field_range]
    set raised_points [raised_fit_points $raised]

    # Fit the full card with the correction projected out
    # The projection takes the correction to scale the leakage terms too, which
    # the card does not do, so the leakage terms are fitted again afterwards
    # with the correction held.
    # A card that bends back is fitted again with the gate correction only,
    # and then with none
    foreach drain {1 0} {
        set basis [correction_basis $points $drain]
        set full [levenberg [list [namespace current]::projected_residuals $base $points [lindex $basis 0]] \
            $params $ekv2_iterations]
        set splines [correction_coefficients $basis [ekv2_residuals $base $points $full]]
        set card [ekv2_card $base $full {*}$splines]
        set correction [pulsemargin::device::correction_of $card]
        set factors [lmap point $points {
            expr {exp([pulsemargin::device::correction_exponent $correction {*}[lrange $point 0 1]])}
        }]
        set leakage [levenberg [list [namespace current]::leakage_residuals $base $points $factors $full] \
            [lrange $full 12 15] $ekv2_iterations]
        set full [concat [lrange $full 0 11] $leakage]
        set card [ekv2_card $base $full {*}$splines]
        foreach with_correction {1 0} {
            set raised_card [fit_raised $card $raised_points $with_correction]
            if {![catch {check_monotonic [dict get $base device] "" [dict get $base temp] $raised_card} message]} {
                return $raised_card
            }
            pulsemargin::say [format "extract %s %gC: the card with %s%s is not monotonic (%s)" \
                [dict get $base device] [dict get $base temp] \
                [expr {$drain ? "gate and drain corrections" : "the gate correction"}] \
                [expr {$with_correction ? " and the raised-source correction" : ""}] $message]
        }
    }

    set full [levenberg [list [namespace current]::ekv2_residuals $base $points] $params $ekv2_iterations]
    return [fit_raised [ekv2_card $base $full] $raised_points 0]
}

# Card with the raised-source terms of the fit's raw parameters
# {gamma potential kappa edge_gamma edge_kappa}
proc ::pulsemargin::extract::raised_card {card params} {
    variable gamma_range
    variable potential_range
    variable kappa_range
    lassign $params gamma_raw potential_raw kappa_raw edge_gamma_raw edge_kappa_raw
    dict set card body_potential [bounded $potential_raw $potential_range]
    set channels {}
    foreach channel [dict get $card channels] gamma [list $gamma_raw $edge_gamma_raw] \
        kappa [list $kappa_raw $edge_kappa_raw] {
        dict set channel gamma [bounded $gamma $gamma_range]
        dict set channel kappa [bounded $kappa $kappa_range]
        lappend channels $channel
    }
    dict set card channels $channels
    dict unset card raised_correction
    return $card
}

# Raised-source terms on the raised-source points, the rest of the card held
# The lifts and slope factors are searched. With a correction the four
# raised-source splines are solved at each step, on a basis read at the main
# channel's lift of the pass before, so that the basis stays fixed within a pass.
proc ::pulsemargin::extract::fit_raised {card points with_correction} {
    variable gamma_range
    variable potential_range
    variable kappa_range
    variable raised_passes
    variable ekv2_iterations
    variable drain_scale
    set params [list [unbounded 0.3 $gamma_range] [unbounded 0.5 $potential_range] \
        [unbounded 0.1 $kappa_range] [unbounded 0.3 $gamma_range] [unbounded 0.1 $kappa_range]]
    set shifts [lrepeat [llength $points] 0.0]
    set shares [channel_shares [raised_card $card $params] $points]
    set columns {}
    set passes [expr {$with_correction ? $raised_passes : 1}]
    for {set pass 0} {$pass < $passes} {incr pass} {
        if {$with_correction} {
            set basis [raised_basis $points $shifts $shares]
            set columns [lindex $basis 0]
        }
        set params [levenberg [list [namespace current]::raised_residuals $card $points $columns] \
            $params $ekv2_iterations]
        set fitted [raised_card $card $params]
        set shifts [lmap point $points {main_lift $fitted [lindex $point 4]}]
        set shares [channel_shares $fitted $points]
    }
    if {!$with_correction} {
        return $fitted
    }

    set basis [raised_basis $points $shifts $shares]
    set splines [correction_coefficients $basis [raised_residuals $fitted $points {} {}]]
    dict set fitted raised_correction [list $drain_scale {*}$splines]
    return $fitted
}

# Share of the channels in a card's current at each point {vg vd measured weight vs}
proc ::pulsemargin::extract::channel_shares {card points} {
    set compiled [pulsemargin::device::compile $card]
    set channels [pulsemargin::device::compile [dict remove $card junction conductance gidl gidl_field]]
    return [lmap point $points {
        lassign $point vg vd measured weight vs
        expr {[pulsemargin::device::compiled_current $channels $vg $vs $vd]
              / [pulsemargin::device::compiled_current $compiled $vg $vs $vd]}
    }]
}

# Lift of a card's main channel at a raised source
proc ::pulsemargin::extract::main_lift {card vs} {
    set channel [lindex [dict get $card channels] 0]
    set potential [dict get $card body_potential]
    return [expr {[dict get $channel gamma] * (sqrt($potential + $vs) - sqrt($potential))}]
}

# Weighted log residuals of the raised-source points, less their projection on
# the columns where there are any
# With no parameters the card is taken as it stands.
proc ::pulsemargin::extract::raised_residuals {card points columns params} {
    if {[llength $params]} {
        set card [raised_card $card $params]
    }
    set compiled [pulsemargin::device::compile $card]
    set residuals {}
    foreach point $points {
        lassign $point vg vd measured weight vs
        set current [pulsemargin::device::compiled_current $compiled $vg $vs $vd]
        if {!($current > 0.0) || $current == Inf} {
            error "model current $current at vg $vg vs $vs vd $vd"
        }
        lappend residuals [expr {$weight * (log($current) - log($measured))}]
    }
    if {![llength $columns]} {
        return $residuals
    }
    return [projected $residuals $columns]
}

# Residuals of the leakage terms with the rest of the card held
proc ::pulsemargin::extract::leakage_residuals {base points factors full leakage} {
    return [ekv2_residuals $base $points [concat [lrange $full 0 11] $leakage] $factors]
}

# Card current positive and rising in VG and VD from the source to scan_top
proc ::pulsemargin::extract::check_monotonic {device corner temp card} {
    variable scan_top
    variable scan_step
    variable scan_sources
    variable raised_sources
    set label "[where $device $corner $temp]: [dict get $card form]"
    set steps [expr {int(round($scan_top / $scan_step))}]
    foreach vs [lsort -real -unique [concat $scan_sources $raised_sources]] {
        set previous_row {}
        for {set g 0} {$g <= $steps} {incr g} {
            set vg [expr {$g * $scan_top / $steps}]
            set row {}
            set previous ""
            for {set d 0} {$d <= $steps} {incr d} {
                set vd [expr {$vs + $d * ($scan_top - $vs) / $steps}]
                set current [pulsemargin::device::current $card $vg $vs $vd]
                if {$d > 0 && !($current > 0.0 && $current < Inf)} {
                    error "$label current [format %.3g $current] A at vg [format %.3f $vg] vs $vs vd [format %.3f $vd] is not positive"
                }
                if {$previous ne "" && $current < $previous} {
                    error "$label current falls as vd rises to [format %.3f $vd] at vg [format %.3f $vg] vs $vs"
                }
                if {[llength $previous_row] && $current < [lindex $previous_row $d]} {
                    error "$label current falls as vg rises to [format %.3f $vg] at vd [format %.3f $vd] vs $vs"
                }
                lappend row $current
                set previous $current
            }
            set previous_row $row
        }
    }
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

proc ::pulsemargin::extract::fit_device {sweep grid raised device corner temp} {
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

    set ekv2 [fit_ekv2 $base $paper $grid $sweep $raised]

    set errors {}
    set leak_current [lindex [dict get $sweep id_sat] 0]
    foreach form {paper wi ekv ekv2} card [list $paper $wi $ekv $ekv2] {
        lassign [form_errors $card $grid $leak_current $raised] worst rms leak zero_gate raised_worst raised_rms
        dict set errors worst_$form $worst
        dict set errors rms_$form $rms
        dict set errors raised_worst_$form $raised_worst
        dict set errors raised_rms_$form $raised_rms
        dict set errors leak_$form $leak
        dict set errors zero_gate_$form $zero_gate
    }
    return [dict create paper $paper wi $wi ekv $ekv ekv2 $ekv2 errors $errors]
}

proc ::pulsemargin::extract::check_fit {device corner temp errors} {
    variable rms_limit
    variable worst_limit
    variable zero_gate_limit
    foreach {figure limit} [list rms $rms_limit worst $worst_limit zero_gate $zero_gate_limit \
                                raised_rms $rms_limit raised_worst $worst_limit] {
        set name [string map {_ -} $figure]
        if {![dict exists $errors ${figure}_ekv2]} {
            error "$device $corner [expr {round($temp)}]C: no ekv2 $name error"
        }
        set value [dict get $errors ${figure}_ekv2]
        if {![pulsemargin::is_number $value]} {
            error "$device $corner [expr {round($temp)}]C: ekv2 $name error \"$value\" is not a number"
        }
        if {!($value <= $limit)} {
            error "$device $corner [expr {round($temp)}]C: ekv2 $name error [format %.1f [expr {100.0 * $value}]]% above [format %g [expr {100.0 * $limit}]]%"
        }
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
            correction {
                lassign $value low step coefficients
                lappend fields correction [json::write object low $low step $step \
                    coefficients [json::write array {*}$coefficients]]
            }
            drain_correction {
                lassign $value scale coefficients
                lappend fields drain_correction [json::write object scale $scale \
                    coefficients [json::write array {*}$coefficients]]
            }
            raised_correction {
                lassign $value scale gate drain linear quadratic
                lappend fields raised_correction [json::write object scale $scale \
                    gate [json::write array {*}$gate] drain [json::write array {*}$drain] \
                    linear [json::write array {*}$linear] quadratic [json::write array {*}$quadratic]]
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
    variable default_devices
    if {[llength $devices] == 0} {
        set devices $default_devices
    }
    foreach device $devices {
        device_info $device
    }
    foreach temp $temps {
        temp_label $temp
    }
    lassign [simulate $corners $temps] sweeps grids raised

    # Fit every card before anything is written
    set results {}
    set fitted {}
    foreach corner $corners {
        set key [fit_key $corner $temps $devices]
        set key_path [pulsemargin::plan_dir models $corner fit.key]
        set cards_path [pulsemargin::plan_dir models $corner cards.dict]
        if {[file exists $key_path] && [file exists $cards_path]
            && [string trim [pulsemargin::read_file $key_path]] eq $key} {
            if {[pulsemargin::intact $cards_path]} {
                pulsemargin::say "extract $corner: cards of this deck and code already fitted"
                continue
            }
            pulsemargin::say "extract $corner: $cards_path does not match its checksum, so its cards are fitted again"
        }
        lappend fitted $corner
        pulsemargin::say "extract $corner: fitting [expr {[llength $devices] * [llength $temps]}] cards"
    }

    # Fit here, or by the fitter command, in the order of the devices and temperatures
    variable fitter
    if {[llength $fitted]} {
        if {$fitter eq ""} {
            set entries [dict create]
            foreach corner $fitted {
                dict set entries $corner [fit_items $corner [card_items $devices $temps] $sweeps $grids $raised]
            }
        } else {
            set entries [{*}$fitter $fitted $temps $devices]
        }
        foreach corner $fitted {
            foreach item [card_items $devices $temps] {
                if {![dict exists $entries $corner $item]} {
                    error "extract $corner: no card fitted for [lindex $item 0] at [lindex $item 1] C"
                }
                dict set results $corner {*}$item [dict get $entries $corner $item]
            }
        }
    }

    # Write sweeps and cards
    # Sweeps of temperatures or devices that this extraction left out are
    # removed, so that the files always match the cards beside them.
    foreach corner $fitted {
        foreach folder [list [file dirname [sweep_path $corner [lindex $devices 0] [lindex $temps 0]]] \
                            [file dirname [grid_path $corner [lindex $devices 0] [lindex $temps 0]]]] {
            file delete {*}[glob -nocomplain -directory $folder *.csv]
        }
        foreach device $devices {
            foreach temp $temps {
                pulsemargin::write_file [sweep_path $corner $device $temp] \
                    [sweep_text [dict get $sweeps $corner $temp $device]]
                pulsemargin::write_file [grid_path $corner $device $temp] \
                    [grid_text [dict get $grids $corner $temp $device]]
                pulsemargin::write_file [raised_path $corner $device $temp] \
                    [raised_text [dict get $raised $corner $temp $device]]
            }
        }
        set cards [dict get $results $corner]
        pulsemargin::write_dict [pulsemargin::plan_dir models $corner cards.dict] $cards
        pulsemargin::write_file [pulsemargin::plan_dir models $corner cards.json] [cards_json $cards]\n
        pulsemargin::write_file [pulsemargin::plan_dir models $corner fit.key] \
            [fit_key $corner $temps $devices]\n
        pulsemargin::write_checksum [pulsemargin::plan_dir models $corner cards.dict]

        # Report the 25 C main channel, or the first temperature without it
        foreach device $devices {
            set shown [expr {[lsearch -exact $temps 25] >= 0 ? 25 : [lindex $temps 0]}]
            set paper [lindex [dict get $cards $device $shown paper channels] 0]
            set figures {}
            foreach figure {rms_ekv2 worst_ekv2 raised_worst_ekv2} {
                set largest 0.0
                foreach temp $temps {
                    set largest [expr {max($largest, [dict get $cards $device $temp errors $figure])}]
                }
                lappend figures [expr {100.0 * $largest}]
            }
            pulsemargin::say [format "extract %s %s: n %.3f vt %.3f V beta %.3e A/V2 at %gC, ekv2 on-region rms up to %.1f%%, worst %.1f%%, worst %.1f%% with a raised source" \
                $device $corner [dict get $paper n] [dict get $paper vt] [dict get $paper beta] $shown {*}$figures]
        }
    }
    return
}

# Cards of one process corner as {device temp} pairs
proc ::pulsemargin::extract::card_items {devices temps} {
    set items {}
    foreach device $devices {
        foreach temp $temps {
            lappend items [list $device $temp]
        }
    }
    return $items
}

# Checked cards of the given {device temp} pairs, keyed by the pair
proc ::pulsemargin::extract::fit_items {corner items sweeps grids raised} {
    set entries [dict create]
    foreach item $items {
        lassign $item device temp
        set entry [fit_device [dict get $sweeps $corner $temp $device] \
            [dict get $grids $corner $temp $device] [dict get $raised $corner $temp $device] \
            $device $corner $temp]
        check_fit $device $corner $temp [dict get $entry errors]
        check_monotonic $device $corner $temp [dict get $entry ekv2]
        dict set entries $item $entry
    }
    return $entries
}

# Key of a corner's fitted cards
# The deck's own cache key and the fitting code, so that a change to
# either fits the cards again.
proc ::pulsemargin::extract::fit_key {corner temps devices} {
    set text [pulsemargin::ngspice::cache_key [deck $corner $temps]]
    append text \n $devices
    foreach file {extract.tcl device.tcl} {
        append text \n [pulsemargin::read_file [file join $pulsemargin::library_dir $file]]
    }
    return [pulsemargin::ngspice::sha256_hex $text]
}

proc ::pulsemargin::extract::cards {corner device form} {
    set path [pulsemargin::plan_dir models $corner cards.dict]
    if {![file exists $path]} {
        error "$device $corner: no cards, run the extraction first ($path missing)"
    }
    set all [pulsemargin::read_checked_dict $path]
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
