# Tests of the bit reader
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases bits]
source [file join $root scripts bits.tcl]
source [file join $here wave.tcl]

set scratch [file join $root build tests bits]
file mkdir $scratch

proc run_case {name args} {
    global cases scratch
    set case [wave::load [file join $cases $name.case]]
    set path [file join $scratch $name.txt]
    wave::write $case $path
    set kind [dict get $case kind]
    set window [expr {$kind eq "envelope" ? 100e-9 : 20e-9}]
    return [bits::read_frame $path $kind {*}$args $window]
}

proc cli {args} {
    global root
    set status [catch {exec tclsh [file join $root scripts bits.tcl] {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

# Known answers
test word0-exact {word 110101 at 1 MHz reads exactly} -body {
    set result [run_case word0_1mhz 110101 1000]
    list [dict get $result seen] [dict get $result errors] [format %.0f [dict get $result rate_khz]]
} -result {110101 0 1000}

test word0-start {start edge of the frame is found at 3 us} -body {
    set result [run_case word0_1mhz 110101 1000]
    expr {abs([dict get $result start] - 3.0e-6) < 0.1e-6}
} -result 1

test word0-other-word {a frame read against another word counts each differing bit} -body {
    dict get [run_case word0_1mhz 101101 1000] errors
} -result 2

test late-600k {a late frame at 600 kHz reads exactly and gives its rate} -body {
    set result [run_case late_600khz 110101 1000]
    list [dict get $result seen] [dict get $result errors] [expr {abs([dict get $result rate_khz] - 600) < 6}]
} -result {110101 0 1}

test half-rate {a frame at half the nominal rate costs one error for the rate} -body {
    set result [run_case half_rate 110101 1000]
    list [dict get $result seen] [dict get $result errors] [format %.0f [dict get $result rate_khz]] [dict get $result rate_ok]
} -result {110101 1 500 0}

test half-rate-nominal {the same frame against its own nominal rate reads clean} -body {
    dict get [run_case half_rate 110101 500] errors
} -result 0

test inverted-envelope {a high amplitude for a 1 does not read as the word} -body {
    expr {[dict get [run_case inverted_envelope 110101 1000] errors] > 0}
} -result 1

test truncated {bits after the end of the record count as missing} -body {
    set result [run_case truncated 110101 1000]
    list [dict get $result seen] [dict get $result errors]
} -result {110--- 3}

# Worst levels in both orders
test deeper-first {uneven depth, deep bits first} -body {
    dict get [run_case deeper_first 110101 1000] errors
} -result 0

test deeper-last {uneven depth, deep bits last} -body {
    dict get [run_case deeper_last 110101 1000] errors
} -result 0

# Switch gate
test gate-word3 {word 101101 at 500 kHz from the switch gate} -body {
    set result [run_case gate_word3_500k 101101 500]
    list [dict get $result seen] [dict get $result errors] [format %.0f [dict get $result rate_khz]]
} -result {101101 0 500}

test gate-word3-fast-nominal {the 500 kHz frame read as a 1 MHz one fails on its rate} -body {
    dict get [run_case gate_word3_500k 101101 1000] errors
} -result 1

test gate-inverted {an inverted gate does not read as the word} -body {
    expr {[dict get [run_case gate_inverted 101101 500] errors] > 0}
} -result 1

# Command line and bad input
test cli-figures {the command prints the judged figures} -body {
    set case [wave::load [file join $cases word0_1mhz.case]]
    wave::write $case [file join $scratch cli.txt]
    lassign [cli --kind envelope --index 0 --rate-khz 1000 --window-ns 100 [file join $scratch cli.txt]] status output
    list $status [regexp -line {^bit_errors = 0$} $output] [regexp -line {^rate_khz = 1000$} $output]
} -result {0 1 1}

test cli-index-float {an index given as 2.0 selects word 101111} -body {
    lassign [cli --kind gate --index 2.0 --rate-khz 500 [file join $scratch gate_word3_500k.txt]] status output
    regexp -line {^expected 101111, seen 101101$} $output
} -result 1

test missing-file {a missing waveform fails with a message} -body {
    cli --kind gate --word 110101 --rate-khz 1000 [file join $scratch nothere.txt]
} -result {1 {bits: no waveform file *}} -match glob

test empty-file {an empty waveform fails} -body {
    cli --kind gate --word 110101 --rate-khz 1000 [file join $cases empty.txt]
} -result {1 {bits: * too few to read a frame}} -match glob

test garbled-file {a garbled line fails and is named} -body {
    cli --kind gate --word 110101 --rate-khz 1000 [file join $cases garbled.txt]
} -result {1 {bits: * line 3 is not 'time volts'*}} -match glob

test flat-signal {a record with no modulation fails} -body {
    set path [file join $scratch flat.txt]
    set channel [open $path w]
    for {set n 0} {$n < 100} {incr n} {puts $channel "[expr {$n * 1e-7}] 1.2"}
    close $channel
    cli --kind gate --word 110101 --rate-khz 1000 $path
} -result {1 {bits: the signal never changes level*}} -match glob

test bad-word {a word that is not six bits fails} -body {
    cli --kind gate --word 1101 --rate-khz 1000 [file join $cases garbled.txt]
} -result {1 {bits: the expected word must be six bits*}} -match glob

test no-rate {a missing rate fails} -body {
    cli --kind gate --word 110101 [file join $cases garbled.txt]
} -result {1 {bits: --rate-khz must be a positive number*}} -match glob

cleanupTests
