# Tests of the datasheet plots' readers and tank envelope
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases plots]
source [file join $root scripts plots.tcl]

set scratch [file join $root build tests plots]
file mkdir $scratch

# Differential carrier of one amplitude, or of two with a change at change_us
proc write_carrier {name} {
    global cases scratch
    set channel [open [file join $cases $name.case] r]
    set case [string trim [read $channel]]
    close $channel
    set path [file join $scratch $name.txt]

    set omega [expr {6.283185307179586 * [dict get $case carrier_mhz] * 1e6}]
    set step [expr {[dict get $case step_ps] * 1e-12}]
    set count [expr {int(round([dict get $case end_us] * 1e-6 / $step))}]
    set change 1e30
    if {[dict exists $case change_us]} {
        set change [expr {[dict get $case change_us] * 1e-6}]
    }
    set channel [open $path w]
    for {set n 0} {$n <= $count} {incr n} {
        set time [expr {$n * $step}]
        set amplitude [dict get $case [expr {$time < $change ? "amplitude_v" : "after_v"}]]
        puts $channel [format "%.9e %.6e" $time [expr {$amplitude * sin($omega * $time + 0.3)}]]
    }
    close $channel
    return $path
}

# Envelope values between two times, in us
proc span {series from to} {
    lassign $series times values
    set found {}
    foreach time $times value $values {
        if {$time >= $from * 1e-6 && $time <= $to * 1e-6} {
            lappend found $value
        }
    }
    return $found
}

proc within {values target share} {
    if {[llength $values] == 0} {
        return 0
    }
    foreach value $values {
        if {abs($value - $target) > $share * $target} {
            return 0
        }
    }
    return 1
}

proc first_above {series level} {
    lassign $series times values
    foreach time $times value $values {
        if {$value > $level} {
            return $time
        }
    }
    return ""
}

proc first_below {series level} {
    lassign $series times values
    foreach time $times value $values {
        if {$value < $level} {
            return $time
        }
    }
    return ""
}

proc cli {args} {
    global root
    set status [catch {exec tclsh [file join $root scripts plots.tcl] {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

# Envelope known answers
test sine-amplitude {a 0.8 V carrier at 100 ps steps gives 0.8 V in every 3 ns window} -body {
    set series [plots::envelope [write_carrier sine] 3e-9 800]
    list [llength [lindex $series 0]] [within [lindex $series 1] 0.8 0.005]
} -result {333 1}

test step-up {an amplitude step from 0.5 to 1.0 V at 0.6 us} -body {
    set series [plots::envelope [write_carrier step_up] 3e-9 800]
    set change [first_above $series 0.75]
    list [within [span $series 0 0.59] 0.5 0.03] [within [span $series 0.61 1] 1.0 0.03] \
        [expr {abs($change - 0.6e-6) < 4e-9}]
} -result {1 1 1}

test step-down {an amplitude step from 1.0 to 0.5 V at 0.6 us} -body {
    set series [plots::envelope [write_carrier step_down] 3e-9 800]
    set change [first_below $series 0.75]
    list [within [span $series 0 0.59] 1.0 0.03] [within [span $series 0.61 1] 0.5 0.03] \
        [expr {abs($change - 0.6e-6) < 4e-9}]
} -result {1 1 1}

test decimate-limit {decimation keeps at most the limit and the last point} -body {
    set series [plots::envelope [write_carrier step_up] 3e-9 64]
    lassign $series times values
    list [expr {[llength $times] <= 64}] [expr {[lindex $times end] > 0.99e-6}] \
        [within [span $series 0.7 1] 1.0 0.03]
} -result {1 1 1}

test decimate-short {a series under the limit is kept whole} -body {
    plots::decimate {1 2 3} {4 5 6} 10
} -result {{1 2 3} {4 5 6}}

test decimate-odd {the last point is kept when the stride does not reach it} -body {
    plots::decimate {1 2 3 4 5} {10 20 30 40 50} 2
} -result {{1 5} {10 50}}

# Broken waveforms
test wave-missing {a missing waveform fails} -body {
    plots::envelope [file join $cases no_such.txt] 2e-9 800
} -returnCodes error -match glob -result {no waveform file *}

test wave-garbled {a word among the numbers fails} -body {
    plots::wave [file join $cases garbled_wave.txt] 800
} -returnCodes error -match glob -result {*line 3 is not 'time volts'*}

test wave-columns {a third column fails} -body {
    plots::wave [file join $cases three_columns.txt] 800
} -returnCodes error -match glob -result {*line 4 is not 'time volts'*}

# Power sweep record
test sweep-read {rows are sorted by power, and empty transistor fields stay empty} -body {
    set sweep [plots::read_sweep [file join $cases sweep_power.csv]]
    list [lindex [dict get $sweep slow_cold] 0] [lindex [dict get $sweep slow_cold] end] \
        [lindex [dict get $sweep tt] 3]
} -result {{-6.0 0.4 {}} {10.0 1.41 {}} {3.0 1.24 1.26}}

test sweep-missing-corner {a corner without rows fails} -body {
    plots::read_sweep [file join $cases sweep_missing_corner.csv]
} -returnCodes error -match glob -result {*no rows for fast_hot}

test sweep-garbled {a value with its unit fails} -body {
    plots::read_sweep [file join $cases sweep_garbled.csv]
} -returnCodes error -match glob -result {*line 5: model_rail_v '1.24 V' is not a number}

test sweep-range {a sweep that stops short of +10 dBm fails} -body {
    plots::read_sweep [file join $cases sweep_short_range.csv]
} -returnCodes error -match glob -result {*covers tt only from -6.0 to 6.0 dBm*}

test sweep-no-transistor {a sweep without transistor points fails} -body {
    plots::read_sweep [file join $cases sweep_no_transistor.csv]
} -returnCodes error -match glob -result {*no transistor point}

test sweep-header {another header fails} -body {
    plots::read_sweep [file join $cases sweep_wrong_header.csv]
} -returnCodes error -match glob -result {*does not begin with the header*}

test sweep-missing {a missing record fails} -body {
    plots::read_sweep [file join $cases no_such.csv]
} -returnCodes error -match glob -result {no record *}

# Rate records
test rate-read {rate rows are sorted by rail} -body {
    set rates [plots::read_rates [file join $cases model_run rate_transistor.csv] 1]
    list [lindex $rates 0] [lindex $rates end]
} -result {{0.9 640.0 322.0} {1.6 1210.0 603.0}}

test rate-garbled {a short row fails} -body {
    plots::read_rates [file join $cases model_garbled rate_model.csv] 2
} -returnCodes error -match glob -result {*line 3 has 2 fields, not 3}

test rate-too-few {a model curve of one row fails} -body {
    plots::read_rates [file join $cases model_run rate_transistor.csv] 4
} -returnCodes error -match glob -result {*holds 3 rows, fewer than 4}

# Run folder
test run-source {corner and core come from the run folder} -body {
    plots::run_source [file join $cases carrier_run]
} -result {tt {extracted core}}

test run-source-missing {a folder that signoff did not write fails} -body {
    plots::run_source [file join $cases model_run]
} -returnCodes error -match glob -result {*is not a run folder: no run.sp}

# Command line, which fails before gnuplot is needed
test cli-carrier-no-wave {a run folder without its envelope fails and writes nothing} -body {
    set picture [file join $scratch carrier.png]
    file delete $picture
    lassign [cli carrier [file join $cases carrier_run] $picture] status output
    list $status [string match {plots: no waveform file *envelope.txt} $output] [file exists $picture]
} -result {1 1 0}

test cli-rate-garbled {a garbled rate record fails and writes nothing} -body {
    set picture [file join $scratch rate.png]
    file delete $picture
    lassign [cli rate [file join $cases model_garbled] $picture] status output
    list $status [string match {plots: *rate_model.csv line 3 has 2 fields*} $output] [file exists $picture]
} -result {1 1 0}

test cli-layout-missing {a missing layout picture fails} -body {
    lindex [cli layout [file join $cases no_such.png] [file join $scratch layout.png]] 0
} -result 1

test cli-layout-not-png {a file that is not a PNG fails} -body {
    cli layout [file join $cases sweep_power.csv] [file join $scratch layout.png]
} -match glob -result {1 {plots: *is not a PNG picture}}

test cli-unknown {an unknown plot fails} -body {
    cli power doc/sweep_power.csv [file join $scratch power.png]
} -result {1 {plots: unknown plot 'power'}}

cleanupTests
