# Tests of the flow's report readers and the netlist step
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases flow]
source [file join $root flow run.tcl]

proc case {name} {
    global cases
    return [file join $cases $name]
}

proc read_case {name} {
    set channel [open [case $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# Known answers
test known-figures {route and antenna violations add up, and the worst slack keeps its sign} -body {
    flow::figures [case known] [case known/final.log] {slow fast}
} -result {violations 5 setup_slack_ns 3.2500 hold_slack_ns -0.0420}

test route-clean {an empty DRC report counts no violation} -body {
    flow::route_violations [case route_clean.rpt]
} -result 0

test antennas-clean {a clean antenna check counts no violation} -body {
    flow::antenna_violations [case final_clean.log]
} -result 0

# Worst corner in both orders
test slow-worse {the slow corner gives both worst slacks} -body {
    flow::worst_slack [case slow_worse.rpt] {slow fast}
} -result {setup 2.0000 hold 0.1000}

test fast-worse {the fast corner gives both worst slacks} -body {
    flow::worst_slack [case fast_worse.rpt] {slow fast}
} -result {setup 2.0000 hold 0.1000}

# Missing and garbled reports
test slack-missing-file {a missing slack report fails} -body {
    flow::worst_slack [case nothere.rpt] {slow fast}
} -returnCodes error -result {no report *} -match glob

test slack-missing-corner {a report without the hold slack at the fast corner fails} -body {
    flow::worst_slack [case missing_hold.rpt] {slow fast}
} -returnCodes error -result {* has no hold slack at fast} -match glob

test slack-garbled {a line that is no slack fails} -body {
    flow::worst_slack [case garbled_slack.rpt] {slow fast}
} -returnCodes error -result {* line 19 is not a slack: No paths found.} -match glob

test route-missing {a missing DRC report fails} -body {
    flow::route_violations [case nothere.rpt]
} -returnCodes error -result {no report *} -match glob

test route-garbled {a stray line in the DRC report fails} -body {
    flow::route_violations [case route_garbled.rpt]
} -returnCodes error -result {* line 3 is not part of a violation: *} -match glob

test antennas-missing {a log without the antenna summary fails} -body {
    flow::antenna_violations [case final_no_antennas.log]
} -returnCodes error -result {* holds 0 antenna summaries, not one} -match glob

# Netlist step
test netlist-ports {ports follow the tag's order, with the supplies on rail and vss} -body {
    lindex [split [flow::netlist [read_case two_cells.cdl]] \n] 0
} -result {.subckt sequencer clk rst_n a1 a2 slow d0 d1 d2 d3 d4 d5 wl0 wl1 wl2 wl3 mod rate_slow rail vss}

test netlist-cells {bus bits lose their brackets and continued lines are joined} -body {
    lrange [split [flow::netlist [read_case two_cells.cdl]] \n] 1 end
} -result {{X_24_ address1 _16_ vss vss rail rail wl1 sky130_fd_sc_hd__nor2_1} {X_26_ word1 d2 _10_ vss vss rail rail _01_ sky130_fd_sc_hd__mux2_4} {.ends sequencer}}

test netlist-unknown-port {a port outside the tag's list fails} -body {
    flow::netlist [read_case unknown_port.cdl]
} -returnCodes error -result {write_cdl gave the unknown port scan_en}

test netlist-missing-port {a port missing from the routed design fails} -body {
    flow::netlist [read_case missing_port.cdl]
} -returnCodes error -result {port rate_slow is missing from the routed design}

test netlist-merged-nets {two nets that would get one name fail} -body {
    flow::netlist [read_case merged_nets.cdl]
} -returnCodes error -result {nets address1 and address\[1\] would both become address1}

cleanupTests
