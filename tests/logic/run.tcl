#!/usr/bin/env tclsh
# Sequencer logic testbenches in Icarus, for the signoff bench logic
#
# usage: tclsh tests/logic/run.tcl

namespace eval logic {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    variable benches {
        sequencer_tb failures
        reset_tb     unknown_outputs
    }
}

proc logic::fail {message} {
    return -code error -errorcode {LOGIC FAIL} $message
}

# Summary figure of one log
proc logic::summary {text name} {
    set values {}
    foreach line [split $text \n] {
        if {![regexp "^\\s*$name\\M" $line]} continue
        if {![regexp "^\\s*$name = (\\d+)\\s*$" $line -> value]} {
            fail "garbled summary line: [string range $line 0 60]"
        }
        lappend values $value
    }
    if {[llength $values] == 0} {
        fail "no '$name = N' line"
    }
    if {[llength $values] > 1} {
        fail "[llength $values] lines give $name"
    }
    return [lindex $values 0]
}

# Compile and run one testbench, return its log
proc logic::simulate {bench sources scratch} {
    foreach source $sources {
        if {![file exists $source]} {
            fail "$bench: no source $source"
        }
    }
    set image [file join $scratch $bench.vvp]
    set log [file join $scratch $bench.log]
    file delete $image $log

    if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} output]} {
        fail "$bench does not compile:\n$output"
    }
    if {[catch {exec vvp -n $image >& $log} output]} {
        fail "$bench did not run to its end ($output), see $log"
    }

    set channel [open $log r]
    set text [read $channel]
    close $channel
    return $text
}

proc logic::main {} {
    variable here
    variable root
    variable benches

    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set scratch $::env(SIGNOFF_DIR)
    } else {
        set scratch [file join $root build logic]
    }
    file mkdir $scratch

    set figures {}
    foreach {bench name} $benches {
        set sources [list [file join $here models.sv] [file join $root rtl sequencer.sv] [file join $here $bench.sv]]
        set text [simulate $bench $sources $scratch]
        foreach line [split [string trimright $text \n] \n] {
            if {![regexp "^\\s*$name\\M" $line]} {
                puts stderr "$bench: $line"
            }
        }
        lappend figures $name [summary $text $name]
    }

    foreach {name value} $figures {
        puts "$name = $value"
    }
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {logic::main} message]} {
        puts stderr "logic: $message"
        exit 1
    }
}
