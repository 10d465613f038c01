# Block fits of the tag model, and the runs of the model itself

namespace eval model {
    variable source_ohm 288.0
}

# Open-circuit peak of the matched source at an available power
proc model::carrier_peak {dbm} {
    variable source_ohm
    return [expr {sqrt(8.0 * $source_ohm * 1e-3 * pow(10.0, $dbm / 10.0))}]
}

proc model::surface_terms {a v} {
    return [list 1.0 $a $v [expr {$a * $a}] [expr {$a * $v}] [expr {$v * $v}] \
        [expr {$a * $a * $a}] [expr {$a * $a * $v}] [expr {$a * $v * $v}] [expr {$v * $v * $v}]]
}

# Amplitude of the tank from the source, its conductance and its normalised susceptance
proc model::tank_amplitude {peak conductance susceptance} {
    variable source_ohm
    return [expr {$peak / sqrt((1.0 + $source_ohm * $conductance) ** 2 + $susceptance ** 2)}]
}

proc model::tank_cost {points parameters} {
    lassign $parameters g0 k b0 b1 b2
    set cost 0.0
    foreach point $points {
        lassign $point dbm rail amplitude current
        set conductance [expr {$g0 * 1e-3 + $k * $current / $amplitude}]
        set susceptance [expr {$b0 + $b1 * $amplitude + $b2 * $rail}]
        set error [expr {[model::tank_amplitude [model::carrier_peak $dbm] $conductance $susceptance] - $amplitude}]
        set cost [expr {$cost + $error * $error}]
    }
    return $cost
}

# Core runs: each point is {dbm rail switch amplitude current power}. The rectifier is fitted on the
# points where it delivers current or nearly so; points far above its open circuit are left out.
proc model::fit_core {points} {
    variable source_ohm
    set rectifier {}
    set switch {}
    foreach point $points {
        lassign $point dbm rail switch_level amplitude current power
        if {$switch_level > 0.5} {
            lappend switch $point
        } elseif {$current > -50e-6} {
            lappend rectifier [list $dbm $rail $amplitude $current]
        }
    }
    if {[llength $rectifier] < 15 || [llength $switch] < 2} {
        fit::fail "too few core points: [llength $rectifier] with the switch off, [llength $switch] on"
    }

    # rectifier surface, weighted for the small currents near the open circuit
    set basis {}
    set values {}
    set weights {}
    set amplitudes {}
    set rails {}
    foreach point $rectifier {
        lassign $point dbm rail amplitude current
        lappend basis [model::surface_terms $amplitude $rail]
        lappend values $current
        lappend weights [expr {1.0 / (abs($current) + 50e-6)}]
        lappend amplitudes $amplitude
        lappend rails $rail
    }
    set result [dict create]
    set index 0
    foreach coefficient [fit::linear $basis $values $weights] {
        dict set result rect_c$index $coefficient
        incr index
    }
    dict set result rect_amin [tcl::mathfunc::min {*}$amplitudes]
    dict set result rect_amax [tcl::mathfunc::max {*}$amplitudes]
    dict set result rect_vmin [tcl::mathfunc::min {*}$rails]
    dict set result rect_vmax [tcl::mathfunc::max {*}$rails]

    # tank: conductance grows with the rectifier's current, susceptance with the amplitude and rail
    set tank [fit::simplex [list model::tank_cost $rectifier] {4.6 3.0 0.3 0.4 0.0} {0.5 0.5 0.2 0.2 0.1}]
    lassign $tank g0 k b0 b1 b2
    dict set result tank_g0 [expr {$g0 * 1e-3}]
    dict set result tank_k $k
    dict set result tank_b0 $b0
    dict set result tank_b1 $b1
    dict set result tank_b2 $b2

    # switch conductance against its gate drive, the rail
    set basis {}
    set values {}
    foreach point $switch {
        lassign $point dbm rail switch_level amplitude
        set susceptance [expr {$b0 + $b1 * $amplitude + $b2 * $rail}]
        set ratio [expr {([model::carrier_peak $dbm] / $amplitude) ** 2 - $susceptance ** 2}]
        if {$ratio <= 1.0} {
            fit::fail "switch point at $dbm dBm, $rail V does not fit the tank"
        }
        set total [expr {(sqrt($ratio) - 1.0) / $source_ohm}]
        lappend basis [list 1.0 $rail]
        lappend values [expr {$total - $g0 * 1e-3}]
    }
    lassign [fit::linear $basis $values] intercept slope
    if {$slope <= 0.0} {
        fit::fail "the switch conductance does not grow with its gate drive"
    }
    dict set result switch_g $slope
    dict set result switch_v [expr {-$intercept / $slope}]
    return $result
}

# Clamp sweep {rail current}: onset at 10 uA, idle slope below it, shunt line above it
proc model::fit_clamp {path} {
    set rows [fit::read_columns $path 2]
    set onset ""
    set previous ""
    foreach row $rows {
        lassign $row rail current
        if {$onset eq "" && $previous ne "" && $current >= 10e-6} {
            lassign $previous rail0 current0
            set onset [expr {$rail0 + (10e-6 - $current0) * ($rail - $rail0) / ($current - $current0)}]
        }
        set previous $row
    }
    if {$onset eq ""} {
        fit::fail "the clamp never draws 10 uA in its sweep"
    }
    set reference ""
    foreach row $rows {
        if {$reference eq "" && [lindex $row 0] >= $onset + 0.03} {
            set reference [lindex $row 1]
        }
    }
    if {$reference eq ""} {
        fit::fail "the clamp sweep ends within 30 mV of the onset"
    }
    set full ""
    foreach row $rows {
        lassign $row rail current
        if {$full eq "" && $rail > $onset && $current >= 0.9 * $reference} {
            set full $rail
        }
    }

    set idle_basis {}
    set idle_values {}
    set shunt_basis {}
    set shunt_values {}
    foreach row $rows {
        lassign $row rail current
        if {$rail >= $onset - 0.3 && $rail <= $onset - 0.01 && $current > 0.0} {
            lappend idle_basis [list 1.0 [expr {$rail - $onset}]]
            lappend idle_values [expr {log($current)}]
        }
        if {$rail >= $full + 0.02} {
            lappend shunt_basis [list 1.0 [expr {$rail - $full}]]
            lappend shunt_values $current
        }
    }
    lassign [fit::linear $idle_basis $idle_values] log_idle idle_slope
    lassign [fit::linear $shunt_basis $shunt_values] shunt_current shunt_slope
    if {$idle_slope <= 0.0 || $shunt_slope <= 0.0} {
        fit::fail "the clamp's current does not rise with the rail"
    }
    return [dict create clamp_von $onset clamp_iq [expr {exp($log_idle)}] clamp_vq [expr {1.0 / $idle_slope}] \
        clamp_ion $shunt_current clamp_gon $shunt_slope clamp_width [expr {max($full - $onset, 0.004)}]]
}

proc model::store_cost {levels parameters} {
    lassign $parameters low high middle width
    if {$width < 0.01} {
        return 1e9
    }
    set cost 0.0
    foreach {rail farad} $levels {
        set fitted [expr {($low + ($high - $low) / (1.0 + exp(-($rail - $middle) / $width))) * 1e-12}]
        set cost [expr {$cost + (($fitted - $farad) / $farad) ** 2}]
    }
    return $cost
}

# Store charged by a known current {time rail}: capacitance at each 0.1 V of rail
proc model::fit_store {path amps} {
    set rows [fit::read_columns $path 2]
    set levels {}
    for {set step 1} {$step <= 15} {incr step} {
        set low [expr {0.1 * $step - 0.05}]
        set high [expr {0.1 * $step + 0.05}]
        set times {}
        foreach level [list $low $high] {
            set crossing ""
            set previous ""
            foreach row $rows {
                if {$previous ne "" && [lindex $previous 1] < $level && [lindex $row 1] >= $level} {
                    lassign $previous t0 v0
                    lassign $row t1 v1
                    set crossing [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
                    break
                }
                set previous $row
            }
            if {$crossing eq ""} {
                fit::fail "the store never reached $level V"
            }
            lappend times $crossing
        }
        lappend levels [expr {0.1 * $step}] [expr {$amps * ([lindex $times 1] - [lindex $times 0]) / 0.1}]
    }
    lassign [fit::simplex [list model::store_cost $levels] {40 150 0.5 0.1} {10 20 0.1 0.05}] low high middle width
    return [dict create store_low [expr {$low * 1e-12}] store_high [expr {$high * 1e-12}] store_vmid $middle store_vwidth $width]
}

# Oscillator run {time clk time rail}: at each of three rail levels, slow for 10 us, then fast for 6 us.
# Each window holds two periods at the floor of its rate row (300 and 600 kHz).
proc model::measure_rates {path} {
    set rows [fit::read_columns $path 4]
    set times {}
    set clocks {}
    set rails {}
    foreach row $rows {
        lappend times [lindex $row 0]
        lappend clocks [lindex $row 1]
        lappend rails [lindex $row 3]
    }
    set rates {}
    foreach rail {0.9 1.2 1.5} start {0 16e-6 32e-6} {
        set edges [fit::rising_edges $times $clocks [expr {$rail / 2.0}]]
        set slow [fit::rate_khz $edges [expr {$start + 2e-6}] [expr {$start + 10e-6}]]
        set fast [fit::rate_khz $edges [expr {$start + 11e-6}] [expr {$start + 16e-6}]]
        set held [fit::window_mean $times $rails [expr {$start + 2e-6}] [expr {$start + 16e-6}]]
        lappend rates $held $fast $slow
    }
    return $rates
}

# Straight lines of each rate against the rail
proc model::fit_rates {rates} {
    set basis {}
    set fast {}
    set slow {}
    foreach {rail fast_khz slow_khz} $rates {
        lappend basis [list 1.0 $rail]
        lappend fast [expr {$fast_khz * 1e3}]
        lappend slow [expr {$slow_khz * 1e3}]
    }
    set result [dict create]
    foreach name {fast slow} values [list $fast $slow] {
        lassign [fit::linear $basis $values] intercept slope
        if {$slope <= 0.0} {
            fit::fail "the $name rate falls as the rail rises"
        }
        dict set result ${name}_slope $slope
        dict set result ${name}_v0 [expr {-$intercept / $slope}]
    }
    return $result
}

# Release of rst_n {time rail time rst_n} on two ramps to the same rail: the trip level and the delay
proc model::release_time {path} {
    set rows [fit::read_columns $path 4]
    set previous ""
    foreach row $rows {
        lassign $row time rail - reset
        if {$previous ne "" && $rail > 0.5} {
            lassign $previous t0 r0 - s0
            set before [expr {$s0 - 0.5 * $r0}]
            set after [expr {$reset - 0.5 * $rail}]
            if {$before < 0.0 && $after >= 0.0} {
                return [expr {$t0 + (0.0 - $before) * ($time - $t0) / ($after - $before)}]
            }
        }
        set previous $row
    }
    fit::fail "rst_n is never released in $path"
}

proc model::fit_por {fast_path fast_ramp slow_path slow_ramp rail} {
    set fast [model::release_time $fast_path]
    set slow [model::release_time $slow_path]
    set trip [expr {$rail * ($slow - $fast) / ($slow_ramp - $fast_ramp)}]
    set delay [expr {$fast - $trip * $fast_ramp / $rail}]
    if {$trip <= 0.0 || $trip >= $rail || $delay < 0.0} {
        fit::fail "reset releases at [format %.3g $fast] and [format %.3g $slow] s do not give a trip level"
    }
    return [dict create por_trip $trip por_delay $delay]
}

# Load current {time current time rail} averaged from 3 us on, at two rails: a straight line
proc model::fit_load {runs} {
    set basis {}
    set values {}
    foreach {rail path} $runs {
        set rows [fit::read_columns $path 4]
        set times {}
        set currents {}
        foreach row $rows {
            lappend times [lindex $row 0]
            lappend currents [expr {-[lindex $row 1]}]
        }
        lappend basis [list 1.0 $rail]
        lappend values [fit::window_mean $times $currents 3e-6 [lindex $times end]]
    }
    lassign [fit::linear $basis $values] intercept slope
    return [dict create load_i0 $intercept load_g $slope]
}

# The model in Icarus at one power: rail trace and the switch's edges
proc model::run_model {root folder params dbm stop name} {
    set build [file join $folder $name]
    file mkdir $build
    set binary [file join $build model.vvp]
    exec iverilog -g2012 -o $binary -s tag_model_tb \
        [file join $root model tag_model_tb.sv] [file join $root model tag_model.sv] [file join $root rtl sequencer.sv]
    set trace [file join $build trace.txt]
    exec vvp -n $binary +brisk_coil_params=$params +pin_dbm=$dbm +stop_ns=[expr {$stop * 1e9}] +trace=$trace > [file join $build vvp.log] 2>@1
    set times {}
    set rails {}
    set edges {}
    set channel [open $trace r]
    set previous 0
    while {[gets $channel line] >= 0} {
        lassign $line time rail amplitude switch
        lappend times [expr {$time * 1e-9}]
        lappend rails $rail
        if {$switch != $previous} {
            lappend edges [expr {$time * 1e-9}] $switch
            set previous $switch
        }
    }
    close $channel
    if {[llength $times] < 100 || [lindex $times end] < 0.99 * $stop} {
        fit::fail "the model's trace ends at [lindex $times end] s"
    }
    return [dict create times $times rails $rails edges $edges]
}

# The model's rates against the rail, from its own rate function
proc model::write_rate_curve {root folder params} {
    set binary [file join $folder model model.vvp]
    set output [exec vvp -n $binary +brisk_coil_params=$params +rate_curve]
    set text "rail_v,fast_khz,slow_khz\n"
    foreach line [split $output \n] {
        if {[lindex $line 0] eq "rate"} {
            append text [join [lrange $line 1 3] ,] "\n"
        }
    }
    set channel [open [file join $folder rate_model.csv] w]
    puts -nonewline $channel $text
    close $channel
}

# PWL of the switch pattern, with 2 ns edges, from the model's edge list {time level ...}
proc model::pattern {edges stop} {
    set points [list 0 0]
    foreach {time level} $edges {
        set from [expr {1 - $level}]
        lappend points [format %.4e $time] $from [format %.4e [expr {$time + 2e-9}]] $level
    }
    lappend points [format %.4e $stop] [lindex $points end]
    return [join $points " "]
}

# Difference of two settled rails in mV, two decimals
proc model::rail_error_mv {model reference} {
    return [format %.2f [expr {1000.0 * abs($model - $reference)}]]
}
