#!/usr/bin/env tclsh
# Model testbench: block fits at the corner, the model in Icarus, and its transistor reference
# Runs in $SIGNOFF_DIR with $SIGNOFF_HEADER and $SIGNOFF_NETLIST, as a command testbench of signoff.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts fit.tcl]
source [file join $root scripts model_fits.tcl]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set; run this through signoff"
    }
    return $::env($name)
}

proc read_text {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The tag's own top level, so the load fit runs the very netlist of the tag
proc tag_body {} {
    global root
    set text [read_text [file join $root circuits tag.spice]]
    set bodies ""
    foreach name {tag_body tag_analog} {
        if {![regexp "(?s)\\.subckt $name .*?\\.ends $name" $text body]} {
            fail "circuits/tag.spice holds no $name"
        }
        append bodies $body "\n"
    }
    return $bodies
}

# Kit cells that a deck uses beyond the sequencer's, from the kit's own SPICE
proc kit_cells {deck} {
    global env
    set library [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set text ""
    foreach cell [lsort -unique [regexp -all -inline {sky130_fd_sc_hd__[a-z0-9_]+} $deck]] {
        if {[regexp "(?n)^\\.subckt $cell " $deck]} {
            continue
        }
        if {![info exists kit]} {
            set kit [read_text $library]
        }
        if {![regexp "(?s)\\.subckt $cell .*?\\.ends" $kit body]} {
            fail "the kit has no cell $cell"
        }
        append text $body "\n"
    }
    return $text
}

# One ngspice run in a folder of its own, from the corner's header, the cells and the listed parts
proc simulate {name parts {params {}}} {
    global root run_dir header netlist
    set folder [file join $run_dir $name]
    file mkdir $folder
    write_text [file join $folder .spiceinit] "set num_threads=1\nset ng_nomodcheck\n"
    set deck "* brisk-coil model fit: $name\n[read_text $header]\n[read_text $netlist]\n"
    foreach part $parts {
        if {[string match "*.spice" $part]} {
            append deck [read_text [file join $root $part]] "\n"
        } else {
            append deck $part "\n"
        }
    }
    foreach {param value} $params {
        if {![regsub -line "^\\.param $param=.*$" $deck ".param $param=$value" deck]} {
            fail "$name has no parameter $param"
        }
    }
    append deck [kit_cells $deck] ".end\n"
    write_text [file join $folder deck.sp] $deck

    set started [clock milliseconds]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.sp > log.txt 2>@1}]
    cd $here
    set log [read_text [file join $folder log.txt]]
    if {$status} {
        fail "ngspice failed on $name (see [file join $folder log.txt])"
    }
    if {[regexp -line {^Error\M.*$} $log line]} {
        fail "ngspice reported '$line' in $name"
    }
    puts "model: $name took [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
    return $folder
}

set run_dir [environment SIGNOFF_DIR]
set header [environment SIGNOFF_HEADER]
set netlist [environment SIGNOFF_NETLIST]
set corner [environment SIGNOFF_CORNER]
foreach tool {ngspice iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}

# block simulations
set core_points {}
foreach power {-6 0 3 6 10} {
    set folder [simulate core_$power {benches/carrier.spice model/core_fit.spice} [list pin_dbm $power]]
    set log [read_text [file join $folder log.txt]]
    set found 0
    foreach line [split $log \n] {
        if {[lindex $line 0] eq "fit_point"} {
            lappend core_points [list $power {*}[lrange $line 2 end]]
            incr found
        }
    }
    if {$found != 9} {
        fail "core fit at $power dBm printed $found of 9 points"
    }
}
set clamp_folder [simulate clamp {model/clamp_fit.spice}]
set store_folder [simulate store {model/store_fit.spice}]
set osc_folder [simulate osc {model/osc_fit.spice}]
set por_fast [simulate por_fast {model/por_fit.spice} {ramp_us 0.5}]
set por_slow [simulate por_slow {model/por_fit.spice} {ramp_us 10}]
set load_low [simulate load_low [list [tag_body] model/load_fit.spice] {rail_v 0.9}]
set load_high [simulate load_high [list [tag_body] model/load_fit.spice] {rail_v 1.5}]

# fits, the model and the reference
# A fit that cannot be made stops the testbench with its reason.
if {[catch {
    set params [dict create]
    set params [dict merge $params [model::fit_core $core_points]]
    set params [dict merge $params [model::fit_clamp [file join $clamp_folder clamp_points.txt]]]
    set params [dict merge $params [model::fit_store [file join $store_folder store_points.txt] 50e-6]]
    set rates [model::measure_rates [file join $osc_folder osc_points.txt]]
    set params [dict merge $params [model::fit_rates $rates]]
    set params [dict merge $params [model::fit_por [file join $por_fast por_points.txt] 0.5e-6 [file join $por_slow por_points.txt] 10e-6 1.2]]
    set params [dict merge $params [model::fit_load [list 0.9 [file join $load_low load_points.txt] 1.5 [file join $load_high load_points.txt]]]]

    set text "# Model parameters at $corner, fitted by scripts/model_bench.tcl from block simulations\n"
    dict for {name value} $params {
        append text [format "%s %.6g\n" $name $value]
        puts [format "model: %-14s %.6g" $name $value]
    }
    write_text [file join $run_dir params.txt] $text

    set rate_text "rail_v,fast_khz,slow_khz\n"
    foreach {rail fast slow} $rates {
        append rate_text [format "%.3f,%.2f,%.2f\n" $rail $fast $slow]
    }
    write_text [file join $run_dir rate_transistor.csv] $rate_text

    # the model at +3 dBm
    set model [model::run_model $root $run_dir [file join $run_dir params.txt] 3 5e-6 model]
    set model_rail [fit::window_mean [dict get $model times] [dict get $model rails] 4e-6 5e-6]
    puts [format "model_rail_v = %.4f" $model_rail]
    model::write_rate_curve $root $run_dir [file join $run_dir params.txt]

    # transistor reference, switched by the model's own frame
    set pattern [model::pattern [dict get $model edges] 5e-6]
    set folder [simulate reference [list benches/carrier.spice benches/rail_body.spice "vpattern pattern 0 pwl($pattern)" \
        model/reference.spice]]
    set rows [fit::read_columns [file join $folder reference_rail.txt] 2]
    set times {}
    set rails {}
    foreach row $rows {
        lappend times [lindex $row 0]
        lappend rails [lindex $row 1]
    }
    set reference_rail [fit::window_mean $times $rails 4e-6 5e-6]
    puts [format "reference_rail_v = %.4f" $reference_rail]
    puts "rail_error_mv = [model::rail_error_mv $model_rail $reference_rail]"
} message]} {
    fail $message
}
