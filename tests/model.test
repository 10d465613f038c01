# Tests of the model's fits and waveform readers
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases model]
source [file join $root scripts fit.tcl]
source [file join $root scripts model_fits.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# linear algebra
test linear-exact {a straight line through exact points} -body {
    lassign [fit::linear {{1 0} {1 1} {1 2} {1 3}} {2 5 8 11}] intercept slope
    list [near $intercept 2 1e-9] [near $slope 3 1e-9]
} -result {1 1}

test linear-weights {a heavy weight pulls the line to its point} -body {
    lassign [fit::linear {{1 0} {1 1} {1 2}} {0 0 3} {1 1 1000}] intercept slope
    expr {$intercept + 2 * $slope > 2.99}
} -result 1

test linear-few {fewer points than terms fail} -body {
    fit::linear {{1 0 0}} {1}
} -returnCodes error -match glob -result {fit: fewer points*}

test solve-singular {a singular system fails} -body {
    fit::solve {{1 2} {2 4}} {1 2}
} -returnCodes error -result {fit: singular system}

proc bowl {point} {
    lassign $point x y
    expr {($x - 1.5) ** 2 + 4 * ($y + 0.5) ** 2}
}

test simplex-bowl {the simplex finds the bottom of a bowl} -body {
    lassign [fit::simplex bowl {0 0} {0.5 0.5} 500] x y
    list [near $x 1.5 1e-4] [near $y -0.5 1e-4]
} -result {1 1}

# waveforms
test edges-square {edges of a square wave at 1 MHz, and its rate} -body {
    set times {}
    set values {}
    for {set k 0} {$k <= 1000} {incr k} {
        set time [expr {$k * 10e-9}]
        lappend times $time
        lappend values [expr {($k + 25) % 100 < 50 ? 1.0 : 0.0}]
    }
    set edges [fit::rising_edges $times $values 0.5]
    list [llength $edges] [near [lindex $edges 0] 0.745e-6 1e-9] [near [fit::rate_khz $edges 0 10e-6] 1000 1e-3]
} -result {10 1 1}

test rate-too-few {fewer than three edges in the window fail} -body {
    fit::rate_khz {1e-6 2e-6 5e-6} 0 3e-6
} -returnCodes error -match glob -result {fit: 2 clock edges*}

test mean-ramp {mean of a ramp over a window} -body {
    near [fit::window_mean {0 1 2 3 4} {0 1 2 3 4} 1 3] 2.0 1e-12
} -result 1

test mean-outside {a window the waveform does not cover fails} -body {
    fit::window_mean {0 1 2} {0 1 2} 1 5
} -returnCodes error -match glob -result {fit: the waveform covers only*}

test read-missing {a missing file fails} -body {
    fit::read_columns [file join $cases nothing.txt] 2
} -returnCodes error -match glob -result {fit: no file*}

test read-garbled {a word that is no number fails} -body {
    fit::read_columns [file join $cases garbled.txt] 2
} -returnCodes error -match glob -result {*'abc' is not a number}

test read-columns {a row with other columns fails} -body {
    fit::read_columns [file join $cases three_columns.txt] 2
} -returnCodes error -match glob -result {*expected 2 columns*}

# block fits on known answers
test clamp-known {clamp with onset at 1.20 V, idle 50 mV an e-fold, shunt 5.05 mA and 10 mS} -body {
    set clamp [model::fit_clamp [file join $cases clamp_sweep.txt]]
    list [near [dict get $clamp clamp_von] 1.200 0.001] [near [dict get $clamp clamp_vq] 0.05 0.001] \
        [near [dict get $clamp clamp_ion] 5.05e-3 1e-5] [near [dict get $clamp clamp_gon] 10e-3 1e-5] \
        [near [dict get $clamp clamp_width] 0.01 1e-3]
} -result {1 1 1 1 1}

test por-known {reset trip at 0.7 V and 0.3 us of delay, from ramps of 0.5 and 10 us} -body {
    set por [model::fit_por [file join $cases por_fast.txt] 0.5e-6 [file join $cases por_slow.txt] 10e-6 1.2]
    list [near [dict get $por por_trip] 0.7 0.01] [near [dict get $por por_delay] 0.3e-6 0.02e-6]
} -result {1 1}

test por-swapped {ramps given in the other order give no trip level} -body {
    model::fit_por [file join $cases por_slow.txt] 0.5e-6 [file join $cases por_fast.txt] 10e-6 1.2
} -returnCodes error -match glob -result {fit: reset releases*}

test store-known {50 uA into 100 pF} -body {
    set store [model::fit_store [file join $cases store_linear.txt] 50e-6]
    list [near [dict get $store store_low] 100e-12 2e-12] [near [dict get $store store_high] 100e-12 2e-12]
} -result {1 1}

test rates-known {straight lines of the rates} -body {
    set rates [model::fit_rates {0.9 810 405 1.2 900 450 1.5 990 495}]
    list [near [dict get $rates fast_slope] 300e3 1] [near [dict get $rates fast_v0] -1.8 1e-6] \
        [near [dict get $rates slow_slope] 150e3 1]
} -result {1 1 1}

test rates-falling {a rate that falls with the rail fails} -body {
    model::fit_rates {0.9 990 405 1.2 900 450 1.5 810 495}
} -returnCodes error -match glob -result {fit: the fast rate falls*}

test error-both-orders {the rail error is the same in both orders} -body {
    list [model::rail_error_mv 1.2731 1.2727] [model::rail_error_mv 1.2727 1.2731]
} -result {0.40 0.40}

test peak-known {open-circuit peak of the matched source at +3 dBm} -body {
    near [model::carrier_peak 3] 2.144 0.001
} -result 1

cleanupTests
