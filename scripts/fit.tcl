# Least-squares fits and waveform readers for the tag model's parameters

namespace eval fit {}

proc fit::fail {message} {
    error "fit: $message"
}

# Columns of an ngspice wrdata file, as a list of lists
proc fit::read_columns {path count} {
    if {![file readable $path]} {
        fit::fail "no file $path"
    }
    set channel [open $path r]
    set rows {}
    while {[gets $channel line] >= 0} {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[llength $line] != $count} {
            close $channel
            fit::fail "$path: expected $count columns in '$line'"
        }
        foreach word $line {
            if {![string is double -strict $word]} {
                close $channel
                fit::fail "$path: '$word' is not a number"
            }
        }
        lappend rows $line
    }
    close $channel
    if {[llength $rows] < 2} {
        fit::fail "$path holds fewer than two rows"
    }
    return $rows
}

# Solves A x = b by Gaussian elimination with partial pivoting
proc fit::solve {matrix vector} {
    set size [llength $vector]
    for {set row 0} {$row < $size} {incr row} {
        lset matrix $row [concat [lindex $matrix $row] [lindex $vector $row]]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-300} {
            fit::fail "singular system"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        set head [lindex $matrix $column]
        set lead [lindex $head $column]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {double([lindex $matrix $row $column]) / $lead}]
            set updated {}
            foreach a [lindex $matrix $row] b $head {
                lappend updated [expr {$a - $factor * $b}]
            }
            lset matrix $row $updated
        }
    }
    set solution [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $matrix $row $size]
        for {set column [expr {$row + 1}]} {$column < $size} {incr column} {
            set sum [expr {$sum - [lindex $matrix $row $column] * [lindex $solution $column]}]
        }
        lset solution $row [expr {double($sum) / [lindex $matrix $row $row]}]
    }
    return $solution
}

# Weighted linear least squares: each row of basis holds the terms of one point
proc fit::linear {basis values {weights {}}} {
    set count [llength $values]
    if {$count < [llength [lindex $basis 0]]} {
        fit::fail "fewer points ($count) than terms"
    }
    if {$weights eq ""} {
        set weights [lrepeat $count 1.0]
    }
    set terms [llength [lindex $basis 0]]
    set normal {}
    set right {}
    for {set i 0} {$i < $terms} {incr i} {
        set line {}
        for {set j 0} {$j < $terms} {incr j} {
            set sum 0.0
            foreach row $basis weight $weights {
                set sum [expr {$sum + $weight * $weight * [lindex $row $i] * [lindex $row $j]}]
            }
            lappend line $sum
        }
        lappend normal $line
        set sum 0.0
        foreach row $basis value $values weight $weights {
            set sum [expr {$sum + $weight * $weight * [lindex $row $i] * $value}]
        }
        lappend right $sum
    }
    return [fit::solve $normal $right]
}

# Nelder-Mead simplex search for the minimum of a command prefix that takes a parameter list
proc fit::simplex {cost start steps {iterations 3000}} {
    set size [llength $start]
    set points [list $start]
    for {set i 0} {$i < $size} {incr i} {
        set point $start
        lset point $i [expr {[lindex $start $i] + [lindex $steps $i]}]
        lappend points $point
    }
    set costs {}
    foreach point $points {
        lappend costs [{*}$cost $point]
    }
    for {set iteration 0} {$iteration < $iterations} {incr iteration} {
        set order [lsort -real -indices $costs]
        set sorted {}
        set sorted_costs {}
        foreach index $order {
            lappend sorted [lindex $points $index]
            lappend sorted_costs [lindex $costs $index]
        }
        set points $sorted
        set costs $sorted_costs
        set centre [lrepeat $size 0.0]
        foreach point [lrange $points 0 end-1] {
            set next {}
            foreach c $centre p $point {
                lappend next [expr {$c + $p / $size}]
            }
            set centre $next
        }
        set worst [lindex $points end]
        set reflected [fit::blend $centre $worst 2.0 -1.0]
        set reflected_cost [{*}$cost $reflected]
        if {$reflected_cost < [lindex $costs 0]} {
            set expanded [fit::blend $centre $worst 3.0 -2.0]
            set expanded_cost [{*}$cost $expanded]
            if {$expanded_cost < $reflected_cost} {
                lset points end $expanded
                lset costs end $expanded_cost
            } else {
                lset points end $reflected
                lset costs end $reflected_cost
            }
        } elseif {$reflected_cost < [lindex $costs end-1]} {
            lset points end $reflected
            lset costs end $reflected_cost
        } else {
            set contracted [fit::blend $centre $worst 0.5 0.5]
            set contracted_cost [{*}$cost $contracted]
            if {$contracted_cost < [lindex $costs end]} {
                lset points end $contracted
                lset costs end $contracted_cost
            } else {
                set best [lindex $points 0]
                for {set i 1} {$i <= $size} {incr i} {
                    lset points $i [fit::blend $best [lindex $points $i] 0.5 0.5]
                    lset costs $i [{*}$cost [lindex $points $i]]
                }
            }
        }
    }
    set best [lindex [lsort -real -indices $costs] 0]
    return [lindex $points $best]
}

# a * first + b * second, term by term
proc fit::blend {first second a b} {
    set result {}
    foreach x $first y $second {
        lappend result [expr {$a * $x + $b * $y}]
    }
    return $result
}

# Times at which a waveform rises through a level, interpolated between samples
proc fit::rising_edges {times values level} {
    set edges {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$previous < $level && $value >= $level} {
            lappend edges [expr {$previous_time + ($level - $previous) * ($time - $previous_time) / ($value - $previous)}]
        }
        set previous_time $time
        set previous $value
    }
    return $edges
}

# Edge rate in kHz from the rising edges inside a window; at least three edges are needed
proc fit::rate_khz {edges from to} {
    set inside {}
    foreach edge $edges {
        if {$edge >= $from && $edge <= $to} {
            lappend inside $edge
        }
    }
    if {[llength $inside] < 3} {
        fit::fail "[llength $inside] clock edges between $from and $to s"
    }
    return [expr {([llength $inside] - 1) / ([lindex $inside end] - [lindex $inside 0]) / 1e3}]
}

# Mean of a sampled waveform over a window, weighted by the time steps
proc fit::window_mean {times values from to} {
    set area 0.0
    set span 0.0
    set previous_time ""
    foreach time $times value $values {
        if {$previous_time ne "" && $time > $from && $previous_time < $to} {
            set start [expr {max($previous_time, $from)}]
            set stop [expr {min($time, $to)}]
            set area [expr {$area + 0.5 * ($value + $previous) * ($stop - $start)}]
            set span [expr {$span + $stop - $start}]
        }
        set previous_time $time
        set previous $value
    }
    if {$span < 0.9 * ($to - $from)} {
        fit::fail "the waveform covers only [format %.3g $span] s of the window $from to $to s"
    }
    return [expr {$area / $span}]
}
