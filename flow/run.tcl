#!/usr/bin/env tclsh
# Sequencer through the stock OpenROAD flow, its figures and its transistor netlist
# usage: tclsh flow/run.tcl WORK [NETLIST]

namespace eval flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable ports {clk rst_n a1 a2 slow d0 d1 d2 d3 d4 d5 wl0 wl1 wl2 wl3 mod rate_slow rail vss}
    variable supplies {VDD rail VSS vss}
}

proc flow::fail {message} {
    return -code error -errorcode {FLOW FAIL} $message
}

proc flow::read_text {path} {
    if {![file isfile $path]} {
        fail "no report $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Routing DRC markers
proc flow::route_violations {path} {
    set count 0
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        if {[string trim $line] eq ""} continue
        if {[string match "violation type:*" [string trimleft $line]]} {
            incr count
        } elseif {![string is space [string index $line 0]] || $count == 0} {
            fail "$path line $number is not part of a violation: [string range $line 0 60]"
        }
    }
    return $count
}

# Antenna nets, from the log of the final session
proc flow::antenna_violations {path} {
    set found [regexp -all -inline -line {^\[INFO ANT-0002\] Found ([0-9]+) net violations\.$} [read_text $path]]
    if {[llength $found] != 2} {
        fail "$path holds [expr {[llength $found] / 2}] antenna summaries, not one"
    }
    return [lindex $found 1]
}

# Worst slack over the path groups and corners
# The report holds a line 'setup CORNER' or 'hold CORNER' above each of OpenSTA's slack_only tables.
proc flow::worst_slack {path corners} {
    set slack [dict create]
    set section ""
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        if {[regexp {^(setup|hold) (\S+)$} $line -> check corner]} {
            set section [list $check $corner]
            if {[dict exists $slack $section]} {
                fail "$path line $number repeats the $check slack at $corner"
            }
            dict set slack $section {}
        } elseif {$section ne "" && ([regexp {^Group\s+Slack$} $line] || [regexp {^-+$} $line])} {
            continue
        } elseif {$section ne "" && [regexp {^\S.*\s(-?[0-9]+\.[0-9]+)$} $line -> value]} {
            dict lappend slack $section $value
        } else {
            fail "$path line $number is not a slack: [string range $line 0 60]"
        }
    }
    set worst [dict create]
    foreach check {setup hold} {
        foreach corner $corners {
            set values [expr {[dict exists $slack [list $check $corner]] ? [dict get $slack [list $check $corner]] : {}}]
            if {![llength $values]} {
                fail "$path has no $check slack at $corner"
            }
            set least [format %.4f [tcl::mathfunc::min {*}$values]]
            if {![dict exists $worst $check] || $least < [dict get $worst $check]} {
                dict set worst $check $least
            }
        }
    }
    return $worst
}

proc flow::figures {reports log corners} {
    set violations [expr {[route_violations [file join $reports 5_route_drc.rpt]] + [antenna_violations $log]}]
    set slack [worst_slack [file join $reports sequencer_slack.rpt] $corners]
    return [list violations $violations setup_slack_ns [dict get $slack setup] hold_slack_ns [dict get $slack hold]]
}

# write_cdl names bus bits d[0] and escapes inner ones as word\[0\], and calls the supplies VDD and VSS
proc flow::net_name {name} {
    variable supplies
    if {[dict exists $supplies $name]} {
        return [dict get $supplies $name]
    }
    set name [string map {\\ ""} $name]
    regsub {^([A-Za-z_][A-Za-z0-9_]*)\[([0-9]+)\]$} $name {\1\2} name
    if {![regexp {^[A-Za-z0-9_]+$} $name]} {
        fail "net '$name' is not a plain name"
    }
    return $name
}

# The tag's deck places the sequencer by position, so its ports must come in our order
proc flow::netlist {cdl_text} {
    variable ports
    set text [regsub -all {\n\+} $cdl_text { }]
    set header ""
    set instances {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[regexp -nocase {^\.subckt\s+(.*)$} $line -> rest]} {
            if {$header ne ""} {
                fail "the CDL holds more than one subcircuit"
            }
            set header $rest
        } elseif {[regexp -nocase {^\.ends\M} $line]} {
            continue
        } elseif {[string match -nocase x* $line] && $header ne ""} {
            lappend instances $line
        } else {
            fail "cannot read the CDL line '[string range $line 0 60]'"
        }
    }
    if {[lindex $header 0] ne "sequencer"} {
        fail "the CDL holds no subcircuit sequencer"
    }
    if {![llength $instances]} {
        fail "the subcircuit sequencer has no cells"
    }

    # Ports
    set seen {}
    foreach port [lrange $header 1 end] {
        set name [net_name $port]
        if {$name ni $ports} {
            fail "write_cdl gave the unknown port $port"
        }
        if {$name in $seen} {
            fail "port $name appears twice"
        }
        lappend seen $name
    }
    foreach port $ports {
        if {$port ni $seen} {
            fail "port $port is missing from the routed design"
        }
    }

    # Cells, with every net renamed exactly once
    set renamed [dict create]
    set lines [list ".subckt sequencer $ports"]
    foreach instance $instances {
        set words [regexp -all -inline {\S+} $instance]
        set nodes {}
        foreach net [lrange $words 1 end-1] {
            set name [net_name $net]
            if {[dict exists $renamed $name] && [dict get $renamed $name] ne $net} {
                fail "nets $net and [dict get $renamed $name] would both become $name"
            }
            dict set renamed $name $net
            lappend nodes $name
        }
        lappend lines "[lindex $words 0] [join $nodes] [lindex $words end]"
    }
    lappend lines ".ends sequencer"
    return [join $lines \n]
}

proc flow::run_flow {work} {
    variable root
    set config [file join $root flow config.mk]
    set ::env(TMPDIR) /tmp
    foreach folder {logs objects reports results} {
        file delete -force [file join $work $folder]
    }
    set make [list make -C $::env(FLOW_HOME) DESIGN_CONFIG=$config WORK_HOME=$work]
    if {[catch {exec {*}$make finish > [file join $work flow.log] 2>@1}]} {
        fail "the flow failed, see [file join $work flow.log]"
    }
    if {[catch {exec {*}$make run RUN_SCRIPT=[file join $root flow final.tcl] RUN_LOG_NAME_STEM=final > /dev/null 2>@1}]} {
        fail "the final session failed, see the log final.log under [file join $work logs]"
    }
}

proc flow::main {arguments} {
    variable root
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        fail "usage: tclsh flow/run.tcl WORK \[NETLIST\]"
    }
    lassign $arguments work netlist
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($name)] || ![file isdirectory $::env($name)]} {
            fail "$name does not name a folder"
        }
    }
    set work [file normalize $work]
    file mkdir $work

    set start [clock milliseconds]
    set cpu [child_cpu]
    run_flow $work
    set wall [expr {([clock milliseconds] - $start) / 1000.0}]
    set cpu [expr {[child_cpu] - $cpu}]

    set stem [file join sky130hd sequencer base]
    set reports [file join $work reports $stem]
    set results [file join $work results $stem]
    set figures [figures $reports [file join $work logs $stem final.log] {slow fast}]
    set cells [netlist [read_text [file join $results sequencer.cdl]]]
    puts [format "flow run: %.0f s wall, %.0f s CPU, %d cells routed" $wall $cpu [expr {[llength [split $cells \n]] - 2}]]

    if {$netlist ne ""} {
        set channel [open $netlist w]
        puts $channel "* Generated by flow/run.tcl from write_cdl of the routed rtl/sequencer.sv; do not edit"
        puts $channel $cells
        close $channel
    }
    dict for {name value} $figures {
        puts "$name = $value"
    }
}

# User and system CPU seconds of the finished child processes
proc flow::child_cpu {} {
    set channel [open /proc/self/stat r]
    set stat [read $channel]
    close $channel
    set fields [string range $stat [expr {[string last ")" $stat] + 2}] end]
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / double([exec getconf CLK_TCK])}]
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {flow::main $::argv} message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
