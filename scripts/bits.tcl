#!/usr/bin/env tclsh
# Bit reader for the tag's backscatter frame
#
# usage: tclsh scripts/bits.tcl --kind envelope|gate (--word BITS | --index N) --rate-khz R [--window-ns W] FILE
#
# FILE holds two columns, time and volts, as ngspice's wrdata writes them. With --kind envelope the
# volts are the differential tank voltage and a 1 is a low amplitude; with --kind gate they are the
# switch gate and a 1 is high. Prints bit_errors, rate_khz and start_us as figures.

namespace eval bits {
    variable words {110101 110001 101111 101101}
    variable tolerance 0.4
}

proc bits::fail {message} {
    return -code error -errorcode {BITS FAIL} $message
}

# Waveform file
proc bits::read_wave {path} {
    if {![file exists $path]} {
        fail "no waveform file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set times {}
    set volts {}
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {$line_number == 1 && ![regexp {[0-9]} [lindex $fields 0]]} continue
        if {[llength $fields] != 2
            || ![regexp $number [lindex $fields 0]] || ![regexp $number [lindex $fields 1]]} {
            fail "$path line $line_number is not 'time volts': [string range $line 0 60]"
        }
        set time [expr {double([lindex $fields 0])}]
        if {[llength $times] > 0 && $time < [lindex $times end]} {
            fail "$path line $line_number goes back in time"
        }
        lappend times $time
        lappend volts [expr {double([lindex $fields 1])}]
    }
    if {[llength $times] < 16} {
        fail "$path holds [llength $times] samples, too few to read a frame"
    }
    return [list $times $volts]
}

# Envelope of a carrier, as half its peak-to-peak swing in each window
proc bits::envelope {times volts window} {
    set out_times {}
    set out_values {}
    set start [lindex $times 0]
    set high -1e30
    set low 1e30
    set count 0
    foreach time $times volt $volts {
        if {$time >= $start + $window} {
            if {$count > 1} {
                lappend out_times [expr {$start + $window / 2.0}]
                lappend out_values [expr {($high - $low) / 2.0}]
            }
            set start [expr {$start + $window * floor(($time - $start) / $window)}]
            set high -1e30
            set low 1e30
            set count 0
        }
        if {$volt > $high} {set high $volt}
        if {$volt < $low} {set low $volt}
        incr count
    }
    if {[llength $out_times] < 16} {
        fail "the envelope has [llength $out_times] points; the record is too short for a window of $window s"
    }
    return [list $out_times $out_values]
}

proc bits::percentile {values share} {
    set sorted [lsort -real $values]
    set index [expr {int(round($share * ([llength $sorted] - 1)))}]
    return [lindex $sorted $index]
}

# Threshold midway between the means of the two level groups, so that uneven depths do not pull it
proc bits::split_levels {values threshold} {
    for {set pass 0} {$pass < 20} {incr pass} {
        set above 0.0
        set above_count 0
        set below 0.0
        set below_count 0
        foreach value $values {
            if {$value > $threshold} {
                set above [expr {$above + $value}]
                incr above_count
            } else {
                set below [expr {$below + $value}]
                incr below_count
            }
        }
        if {$above_count == 0 || $below_count == 0} {
            return $threshold
        }
        set threshold [expr {($above / $above_count + $below / $below_count) / 2.0}]
    }
    return $threshold
}

# Logic level: a 1 is a low envelope or a high gate
proc bits::levels {times values kind} {
    if {$kind eq "envelope"} {
        set top [percentile $values 0.95]
        set first -1
        foreach time $times value $values {
            incr first
            if {$value >= 0.9 * $top} break
        }
        set settled [lrange $values $first end]
        set bottom [lindex [lsort -real $settled] 0]
        set threshold [split_levels $settled [expr {($top + $bottom) / 2.0}]]
        set sign -1
    } else {
        set top [percentile $values 1.0]
        set bottom [percentile $values 0.0]
        set threshold [expr {($top + $bottom) / 2.0}]
        set first 0
        set sign 1
    }
    if {$top - $bottom <= 0.05 * abs($top) || $top == $bottom} {
        fail "the signal never changes level, so no frame was sent"
    }
    return [list $first $threshold $sign]
}

# Crossings of the threshold, as {time rising}
proc bits::edges {times values first threshold sign} {
    set found {}
    set previous_time [lindex $times $first]
    set previous [expr {$sign * ([lindex $values $first] - $threshold)}]
    foreach time [lrange $times [expr {$first + 1}] end] value [lrange $values [expr {$first + 1}] end] {
        set level [expr {$sign * ($value - $threshold)}]
        if {($previous <= 0) != ($level <= 0)} {
            set crossing [expr {$previous_time + ($time - $previous_time) * $previous / ($previous - $level)}]
            lappend found [list $crossing [expr {$level > 0}]]
        }
        set previous $level
        set previous_time $time
    }
    return $found
}

# Slot period from the edges after the start edge, fitted to a whole number of slots each
proc bits::slot_period {start edges} {
    set spans {}
    set last $start
    foreach edge $edges {
        set time [lindex $edge 0]
        if {$time > $last} {
            lappend spans [expr {$time - $last}]
            set last $time
        }
    }
    if {[llength $spans] == 0} {
        fail "only the start edge was found, so the slot period is unknown"
    }
    set shortest [lindex [lsort -real $spans] 0]

    # coarse search near the shortest span, then a least-squares fit
    set best_cost 1e30
    set guess $shortest
    for {set step 0} {$step <= 120} {incr step} {
        set trial [expr {$shortest * (0.7 + 0.005 * $step)}]
        set cost 0.0
        foreach edge $edges {
            set offset [expr {([lindex $edge 0] - $start) / $trial}]
            set cost [expr {$cost + ($offset - round($offset)) ** 2}]
        }
        if {$cost < $best_cost} {
            set best_cost $cost
            set guess $trial
        }
    }
    set product 0.0
    set square 0.0
    foreach edge $edges {
        set offset [expr {[lindex $edge 0] - $start}]
        set slots [expr {round($offset / $guess)}]
        set product [expr {$product + $offset * $slots}]
        set square [expr {$square + $slots * $slots}]
    }
    set period [expr {$product / $square}]
    foreach edge $edges {
        set offset [expr {[lindex $edge 0] - $start}]
        set slots [expr {round($offset / $period)}]
        if {abs($offset - $slots * $period) > 0.25 * $period} {
            fail "an edge at [format %.3f [expr {[lindex $edge 0] * 1e6}]] us is off the slot grid of [format %.3f [expr {$period * 1e6}]] us"
        }
    }
    return $period
}

proc bits::level_at {times values time threshold sign} {
    set index [lsearch -sorted -real -bisect $times $time]
    if {$index < 0 || $index >= [llength $times] - 1} {
        return ""
    }
    return [expr {$sign * ([lindex $values $index] - $threshold) > 0 ? 1 : 0}]
}

# Whole read: returns a dict with seen, errors, rate_khz and start
proc bits::read_frame {path kind expected nominal_khz window} {
    variable tolerance
    if {$kind ni {envelope gate}} {
        fail "kind must be envelope or gate, not '$kind'"
    }
    if {![regexp {^[01]{6}$} $expected]} {
        fail "the expected word must be six bits, not '$expected'"
    }
    lassign [read_wave $path] times volts
    if {$kind eq "envelope"} {
        lassign [envelope $times $volts $window] times volts
    }
    lassign [levels $times $volts $kind] first threshold sign
    set all [edges $times $volts $first $threshold $sign]
    set start_index [lsearch -index 1 $all 1]
    if {$start_index < 0} {
        fail "no start edge was found"
    }
    set start [lindex $all $start_index 0]
    set later [lrange $all [expr {$start_index + 1}] end]
    set period [slot_period $start $later]

    set seen ""
    set errors 0
    foreach slot {1 2 3 4 5 6} bit [split $expected ""] {
        set level [level_at $times $volts [expr {$start + ($slot + 0.5) * $period}] $threshold $sign]
        if {$level eq ""} {
            append seen -
            incr errors
        } else {
            append seen $level
            if {$level != $bit} {incr errors}
        }
    }
    set rate_khz [expr {1e-3 / $period}]
    set rate_ok [expr {abs($rate_khz / $nominal_khz - 1.0) <= $tolerance}]
    if {!$rate_ok} {incr errors}
    return [dict create seen $seen errors $errors rate_khz $rate_khz start $start rate_ok $rate_ok]
}

proc bits::main {arguments} {
    variable words
    set options [dict create --kind "" --word "" --index "" --rate-khz "" --window-ns 20]
    set path ""
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments name]
        if {[dict exists $options $name]} {
            if {[llength $arguments] == 0} {
                fail "$name needs a value"
            }
            set arguments [lassign $arguments value]
            dict set options $name $value
        } elseif {$path eq "" && ![string match -* $name]} {
            set path $name
        } else {
            fail "unknown argument '$name'"
        }
    }
    if {$path eq ""} {
        fail "no waveform file given"
    }
    set expected [dict get $options --word]
    set index [dict get $options --index]
    if {$index ne ""} {
        if {![string is double -strict $index] || $index < 0 || $index > 3 || $index != round($index)} {
            fail "--index must be 0 to 3, not '$index'"
        }
        set expected [lindex $words [expr {int(round($index))}]]
    }
    set nominal [dict get $options --rate-khz]
    if {![string is double -strict $nominal] || $nominal <= 0} {
        fail "--rate-khz must be a positive number, not '$nominal'"
    }
    set window [dict get $options --window-ns]
    if {![string is double -strict $window] || $window <= 0} {
        fail "--window-ns must be a positive number, not '$window'"
    }
    set result [read_frame $path [dict get $options --kind] $expected $nominal [expr {$window * 1e-9}]]
    puts "expected [string range $expected 0 end], seen [dict get $result seen]"
    if {![dict get $result rate_ok]} {
        puts "rate outside 40% of $nominal kHz, counted as one error"
    }
    puts [format "bit_errors = %d" [dict get $result errors]]
    puts [format "rate_khz = %.4g" [dict get $result rate_khz]]
    puts [format "start_us = %.4g" [expr {[dict get $result start] * 1e6}]]
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {bits::main $::argv} message]} {
        puts stderr "bits: $message"
        exit 1
    }
}
