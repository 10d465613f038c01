# Synthetic frames for the bit reader tests
#
# A case is a dict: kind (envelope or gate), frame (slot bits from the start bit on), rate_khz, start_us,
# end_us, zero (level of a 0), one (level of a 1, or one per slot), and for an envelope carrier_mhz and
# ramp_us (the rail's charging time, during which the amplitude grows from zero), or for a gate edge_ns.

namespace eval wave {}

proc wave::level {case time} {
    set start [expr {[dict get $case start_us] * 1e-6}]
    set slot [expr {1e-3 / [dict get $case rate_khz]}]
    set frame [dict get $case frame]
    set index [expr {int(floor(($time - $start) / $slot))}]
    set ones [dict get $case one]
    if {$index < 0 || $index >= [string length $frame] || [string index $frame $index] eq "0"} {
        return [dict get $case zero]
    }
    if {[llength $ones] > 1} {
        return [lindex $ones $index]
    }
    return $ones
}

proc wave::write {case path} {
    set end [expr {[dict get $case end_us] * 1e-6}]
    set channel [open $path w]
    if {[dict get $case kind] eq "envelope"} {
        set carrier [expr {[dict get $case carrier_mhz] * 1e6}]
        set ramp [expr {[dict get $case ramp_us] * 1e-6}]
        set step [expr {1.0 / $carrier / 8.0}]
        set count [expr {int($end / $step)}]
        for {set n 0} {$n <= $count} {incr n} {
            set time [expr {$n * $step}]
            set amplitude [level $case $time]
            if {$time < $ramp} {
                set amplitude [expr {$amplitude * $time / $ramp}]
            }
            puts $channel [format "%.9e %.6e" $time [expr {$amplitude * sin(6.283185307179586 * $carrier * $time + 0.3)}]]
        }
    } else {
        set edge [expr {[dict get $case edge_ns] * 1e-9}]
        set step [expr {$edge / 2.0}]
        set count [expr {int($end / $step)}]
        set previous [level $case 0.0]
        for {set n 0} {$n <= $count} {incr n} {
            set time [expr {$n * $step}]
            set target [level $case $time]
            set value [expr {$previous + ($target - $previous) * 0.5}]
            if {$n % 20 == 0 || abs($target - $value) > 1e-6} {
                puts $channel [format "%.9e %.6e" $time $value]
            }
            set previous $value
        }
    }
    close $channel
}

proc wave::load {path} {
    set channel [open $path r]
    set case [string trim [read $channel]]
    close $channel
    return $case
}
