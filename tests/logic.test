# Tests of the logic testbench runner
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases logic]
source [file join $here logic run.tcl]

set scratch [file join $root build tests logic]
file mkdir $scratch

proc case_text {name} {
    global cases
    set channel [open [file join $cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc simulate_case {name} {
    global cases scratch
    return [logic::simulate $name [list [file join $cases $name.sv]] $scratch]
}

# Summary lines
test count {the count follows the summary line, not the mismatch lines} -body {
    logic::summary [case_text mismatches.log] failures
} -result 3

test other-name {each figure is read under its own name} -body {
    logic::summary [case_text reset_clean.log] unknown_outputs
} -result 0

test wrong-name {a log without the asked figure fails} -body {
    logic::summary [case_text reset_clean.log] failures
} -returnCodes error -result {no 'failures = N' line}

test missing {a log without a summary fails} -body {
    logic::summary [case_text no_summary.log] failures
} -returnCodes error -result {no 'failures = N' line}

test garbled {a summary that is not a count fails} -body {
    logic::summary [case_text garbled.log] failures
} -returnCodes error -result {garbled summary line: failures = x}

test negative {a negative count fails} -body {
    logic::summary [case_text negative.log] failures
} -returnCodes error -result {garbled summary line: failures = -2}

test twice-rising {two summaries fail, the larger one last} -body {
    logic::summary [case_text twice_rising.log] failures
} -returnCodes error -result {2 lines give failures}

test twice-falling {two summaries fail, the larger one first} -body {
    logic::summary [case_text twice_falling.log] failures
} -returnCodes error -result {2 lines give failures}

# Simulation
test simulate {a bench that counts five misses gives 5} -body {
    logic::summary [simulate_case counting_tb] failures
} -result 5

test no-compile {a bench that does not compile fails} -body {
    simulate_case broken_tb
} -returnCodes error -result {broken_tb does not compile:*} -match glob

test fatal {a bench that stops with an error fails, whatever it printed} -body {
    simulate_case fatal_tb
} -returnCodes error -result {fatal_tb did not run to its end*} -match glob

test silent {a bench that ends without a summary fails} -body {
    logic::summary [simulate_case silent_tb] failures
} -returnCodes error -result {no 'failures = N' line}

test no-source {a missing source fails before compiling} -body {
    logic::simulate absent [list [file join $cases absent_tb.sv]] $scratch
} -returnCodes error -result {absent: no source *} -match glob

cleanupTests
