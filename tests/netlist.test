# Tests of the gate netlist converter
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases netlist]
set scratch [file join $root build tests netlist]
file mkdir $scratch

proc convert {name} {
    global root cases scratch
    set out [file join $scratch $name.spice]
    file delete $out
    set status [catch {exec tclsh [file join $root scripts netlist.tcl] [file join $cases $name.v] [file join $cases cells.spice] $out 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    if {$status == 0} {
        set channel [open $out r]
        set output [string trim [read $channel]]
        close $channel
    }
    return [list $status $output]
}

test pin-order {pins follow the kit's order, with supplies on rail and vss} -body {
    lrange [split [lindex [convert two_cells] 1] \n] 2 3
} -result {{x10 a vss vss rail rail n05 sky130_fd_sc_hd__inv_1} {x11 a n05 vss vss rail rail q1 sky130_fd_sc_hd__nand2_1}}

test ports {the subcircuit keeps the module's port order, bus bits flattened} -body {
    lindex [split [lindex [convert two_cells] 1] \n] 1
} -result {.subckt pair a q1 y rail vss}

test open-pin {an unconnected pin gets a net of its own} -body {
    lindex [split [lindex [convert two_cells] 1] \n] 4
} -result {x12 vss vss rail rail y open12_1 sky130_fd_sc_hd__conb_1}

test assign-fails {an assign statement fails} -body {
    convert assign
} -result {1 {netlist: the gate netlist has assign statements*}} -match glob

test unknown-cell {a cell missing from the kit fails} -body {
    convert unknown_cell
} -result {1 {netlist: cell sky130_fd_sc_hd__nothere_1 is not in the kit's SPICE library}}

test missing-input {a missing gate netlist fails} -body {
    convert nothere
} -result {1 {netlist: cannot read *}} -match glob

cleanupTests
