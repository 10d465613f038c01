# Tests of the loop gain and phase margin reader
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases loop]
source [file join $root scripts loop.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# The known loop is simulated here, so the wiring of the injection is tested with the formula.
# Its driver (100 kohm) and load (1 pF, 128 kohm at the crossover) are comparable, where a sign
# slip in the current ratio reads the 20 dB loop at about 123 deg.
set scratch [file join $root build tests loop]
set known [file join $scratch known_loop]
file delete -force $known
file mkdir $known
set spiceinit [open [file join $known .spiceinit] w]
puts $spiceinit "set num_threads=1"
close $spiceinit
set start [pwd]
cd $known
catch {exec ngspice -b [file join $cases known_loop.sp] > ngspice.log 2>@1}
cd $start
set known_file [file join $known loop.txt]

# The two blocks in the other order
proc reversed_copy {path} {
    set blocks {}
    set block {}
    set channel [open $path r]
    while {[gets $channel line] >= 0} {
        if {[string match *frequency* $line] && [llength $block] > 0} {
            lappend blocks $block
            set block {}
        }
        lappend block $line
    }
    close $channel
    lappend blocks $block
    set copy [file join $::scratch loop_reversed.txt]
    set channel [open $copy w]
    foreach block [lreverse $blocks] {
        puts $channel [join $block \n]
    }
    close $channel
    return $copy
}

test known-simulated {ngspice runs the known loop} -body {
    file exists $known_file
} -result 1

test known-20db {20 dB loop with poles at 159 kHz and 1.59 MHz} -body {
    lassign [lindex [loop::read $known_file] 0] current rows
    lassign [loop::margin [loop::gain $rows]] margin crossing
    list [expr {double($current)}] [near $margin 59.28 0.3] [near $crossing 1.2439e6 0.01e6]
} -result {1.0 1 1}

test known-30db {30 dB loop with the same poles} -body {
    lassign [lindex [loop::read $known_file] 1] current rows
    lassign [loop::margin [loop::gain $rows]] margin crossing
    list [expr {double($current)}] [near $margin 34.83 0.3] [near $crossing 2.6131e6 0.02e6]
} -result {2.0 1 1}

test worst-file-order {the worst margin is the 30 dB loop's} -body {
    lassign [loop::worst $known_file] worst lines
    list [near $worst 34.83 0.3] [llength $lines]
} -result {1 2}

test worst-reversed {the worst margin does not depend on the order of the blocks} -body {
    lassign [loop::worst [reversed_copy $known_file]] worst lines
    list [near $worst 34.83 0.3] [string match "*59.2*" [lindex $lines 1]]
} -result {1 1}

# cases that must fail
test below-unity {a loop that never reaches unity has no margin} -body {
    loop::worst [file join $cases below_unity.txt]
} -returnCodes error -match glob -result {*below unity at every bias point}

test above-unity {a loop still above unity at the last frequency fails} -body {
    loop::worst [file join $cases above_unity.txt]
} -returnCodes error -match glob -result {*still at or above unity*}

test garbled {a nan fails} -body {
    loop::read [file join $cases garbled.txt]
} -returnCodes error -match glob -result {*'nan' is not a number}

test short-row {a row with a missing column fails} -body {
    loop::read [file join $cases short_row.txt]
} -returnCodes error -match glob -result {*expected 9 columns*}

test missing {a missing file fails} -body {
    loop::read [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {loop: no file*}

cleanupTests
