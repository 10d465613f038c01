# Tests of the finger merger for extracted netlists
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases merge]
set scratch [file join $root build tests merge]
file mkdir $scratch

proc merge {name} {
    global root cases scratch
    set out [file join $scratch $name.spice]
    file delete $out
    set status [catch {exec tclsh [file join $root scripts merge_fingers.tcl] [file join $cases $name.spice] $out 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    if {$status == 0} {
        set channel [open $out r]
        set output [string trim [read $channel]]
        close $channel
    }
    return [list $status $output]
}

proc devices {name} {
    lmap line [split [lindex [merge $name] 1] \n] {
        if {![string match X* $line]} continue
        set line
    }
}

test swapped-fingers {fingers with drain and source exchanged join one group, areas averaged} -body {
    lindex [devices fingers] 0
} -result {X0 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 as=2.41667 pd=10.29 ps=17.15 l=0.35 w=10 m=3}

test other-length {a finger of another length stays apart, and continuation lines are read} -body {
    lindex [devices fingers] 1
} -result {X3 out g vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 as=1.45 pd=10.29 ps=10.29 l=0.5 w=10 m=2}

test mim-plates {a MIM keeps its plate order, so reversed units stay apart} -body {
    lrange [devices fingers] 2 3
} -result {{X4 a out sky130_fd_pr__cap_mim_m3_1 l=30 w=30 m=2} {X5 out a sky130_fd_pr__cap_mim_m3_1 l=30 w=30 m=1}}

test wires-kept {resistors and wire capacitors are copied unchanged} -body {
    set text [lindex [merge fingers] 1]
    list [string match "*\nR7 a b sky130_fd_pr__res_generic_m4 w=5 l=20\n*" $text] \
        [string match "*\nC8 a vss 3.5e-15\n*" $text]
} -result {1 1}

test subcircuits-apart {fingers in different subcircuits are never merged} -body {
    devices two_cells
} -result {{X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=4 ps=4 l=0.15 w=1 m=1} {X1 a g vss vss sky130_fd_pr__nfet_01v8 ad=1 as=1 pd=4 ps=4 l=0.15 w=1 m=1}}

test multiplier-fails {a finger that already has a multiplier is refused} -body {
    merge multiplied
} -result {1 {merge_fingers: X0 already has a multiplier}}

cleanupTests
