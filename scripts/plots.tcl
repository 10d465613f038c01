#!/usr/bin/env tclsh
# Generates the datasheet's PNG plots in doc/ from the run records (make plots)
#
# usage: tclsh scripts/plots.tcl rail-power|carrier|rate|layout INPUT OUTPUT.png

source [file join [file dirname [file normalize [info script]]] bits.tcl]

namespace eval plots {
    variable corners {tt slow_cold fast_hot}
    variable colors {tt #1f5fbf slow_cold #2a8a2a fast_hot #c0392b}
    variable size {640,400}
    variable scratch [file join [file dirname [file dirname [file normalize [info script]]]] build plots]
}

proc plots::fail {message} {
    return -code error -errorcode {PLOTS FAIL} $message
}

# CSV records
proc plots::read_csv {path header} {
    if {![file isfile $path]} {
        fail "no record $path"
    }
    set channel [open $path r]
    set lines [split [string map {\r ""} [read $channel]] \n]
    close $channel
    set columns [split $header ,]

    # a generated record may open with comment lines that name its generator
    set line_number 1
    while {[string index [lindex $lines 0] 0] eq "#"} {
        set lines [lrange $lines 1 end]
        incr line_number
    }
    if {[string trim [lindex $lines 0]] ne $header} {
        fail "$path does not begin with the header '$header'"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        incr line_number
        if {[string trim $line] eq ""} continue
        set fields [lmap field [split $line ,] {string trim $field}]
        if {[llength $fields] != [llength $columns]} {
            fail "$path line $line_number has [llength $fields] fields, not [llength $columns]"
        }
        lappend rows [list $line_number {*}$fields]
    }
    if {[llength $rows] == 0} {
        fail "$path holds no rows"
    }
    return $rows
}

proc plots::number {path line_number value name} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        fail "$path line $line_number: $name '$value' is not a number"
    }
    return [expr {double($value)}]
}

# Rail against power, as a dict of corner to rows {dbm model_v transistor_v}
proc plots::read_sweep {path} {
    variable corners
    set sweep [dict create]
    foreach row [read_csv $path corner,pin_dbm,model_rail_v,transistor_rail_v] {
        lassign $row line_number corner dbm model transistor
        if {$corner ni $corners} {
            fail "$path line $line_number: unknown corner '$corner'"
        }
        set dbm [number $path $line_number $dbm pin_dbm]
        set model [number $path $line_number $model model_rail_v]
        if {$transistor ne ""} {
            set transistor [number $path $line_number $transistor transistor_rail_v]
        }
        dict lappend sweep $corner [list $dbm $model $transistor]
    }

    set points 0
    foreach corner $corners {
        if {![dict exists $sweep $corner]} {
            fail "$path has no rows for $corner"
        }
        set rows [lsort -real -index 0 [dict get $sweep $corner]]
        if {[lindex $rows 0 0] > -6.0 || [lindex $rows end 0] < 10.0} {
            fail "$path covers $corner only from [lindex $rows 0 0] to [lindex $rows end 0] dBm, not -6 to +10 dBm"
        }
        dict set sweep $corner $rows
        foreach row $rows {
            if {[lindex $row 2] ne ""} {incr points}
        }
    }
    if {$points == 0} {
        fail "$path holds no transistor point"
    }
    return $sweep
}

# Rate against rail, as rows {rail_v fast_khz slow_khz}
proc plots::read_rates {path minimum} {
    set rates {}
    foreach row [read_csv $path rail_v,fast_khz,slow_khz] {
        set line_number [lindex $row 0]
        set values {}
        foreach name {rail_v fast_khz slow_khz} value [lrange $row 1 end] {
            set value [number $path $line_number $value $name]
            if {$value <= 0} {
                fail "$path line $line_number: $name must be positive, not $value"
            }
            lappend values $value
        }
        lappend rates $values
    }
    if {[llength $rates] < $minimum} {
        fail "$path holds [llength $rates] rows, fewer than $minimum"
    }
    return [lsort -real -index 0 $rates]
}

# Every nth point, so that at most limit remain and the last one is kept
proc plots::decimate {times values limit} {
    set count [llength $times]
    set stride [expr {max(1, int(ceil(double($count) / $limit)))}]
    set out_times {}
    set out_values {}
    for {set index 0} {$index < $count} {incr index $stride} {
        lappend out_times [lindex $times $index]
        lappend out_values [lindex $values $index]
    }
    if {($count - 1) % $stride != 0} {
        lset out_times end [lindex $times end]
        lset out_values end [lindex $values end]
    }
    return [list $out_times $out_values]
}

# Tank envelope as half the peak-to-peak swing in each window, which is the amplitude of a
# differential carrier, decimated for the plot
proc plots::envelope {path window limit} {
    lassign [bits::read_wave $path] times volts
    lassign [bits::envelope $times $volts $window] times volts
    return [decimate $times $volts $limit]
}

proc plots::wave {path limit} {
    lassign [bits::read_wave $path] times volts
    return [decimate $times $volts $limit]
}

# Corner and core of a run folder, from the deck and cells that signoff wrote there
proc plots::run_source {folder} {
    set deck [file join $folder run.sp]
    set cells [file join $folder cells.spice]
    foreach path [list $deck $cells] {
        if {![file isfile $path]} {
            fail "$folder is not a run folder: no [file tail $path]"
        }
    }
    set channel [open $deck r]
    set title [gets $channel]
    close $channel
    if {![regexp {^\* run at (\S+),} $title -> corner]} {
        fail "$deck does not name its corner on its first line"
    }
    set channel [open $cells r]
    set text [read $channel]
    close $channel
    set core "schematic"
    if {[regexp -line {^\* core, extracted} $text]} {
        set core "extracted core"
    }
    return [list $corner $core]
}

# gnuplot
proc plots::datablock {name rows} {
    set text "\$$name << EOD\n"
    foreach row $rows {
        append text [join $row " "] \n
    }
    append text "EOD\n"
    return $text
}

proc plots::header {title footer} {
    variable size
    return [join [list \
        "set terminal pngcairo size $size noenhanced font \"sans,9\"" \
        "set title \"$title\"" \
        "set label 100 \"$footer\" at screen 0.01, screen 0.02 left font \",7\"" \
        "set bmargin 5" \
        "set grid" \
        "set key left top"] \n]\n
}

proc plots::gnuplot {name text output} {
    variable scratch
    if {[auto_execok gnuplot] eq ""} {
        fail "gnuplot is not installed (make plots installs gnuplot-nox)"
    }
    file mkdir $scratch [file dirname $output]
    set image [file join $scratch $name.png]
    set script [file join $scratch $name.gp]
    file delete $image
    set channel [open $script w]
    puts $channel "set output \"$image\""
    puts -nonewline $channel $text
    close $channel
    if {[catch {exec gnuplot $script 2>@1} message]} {
        fail "gnuplot failed on $script: $message"
    }
    if {![file isfile $image] || [file size $image] == 0} {
        fail "gnuplot wrote no picture for $output"
    }

    # only a finished picture replaces the old one
    file rename -force $image $output
    puts "wrote $output ([file size $output] bytes)"
}

proc plots::footer {source} {
    return "Generated by scripts/plots.tcl from $source"
}

# Plots
proc plots::rail_power {input output} {
    variable corners
    variable colors
    set sweep [read_sweep $input]

    set text [header "Rail against available power (lines: model, markers: transistors with the extracted core)" \
        [footer "$input (make sweep-power)"]]
    set clauses {}
    foreach corner $corners {
        set rows [dict get $sweep $corner]
        append text [datablock model_$corner [lmap row $rows {lrange $row 0 1}]]
        set color [dict get $colors $corner]
        lappend clauses "\$model_$corner with lines lw 2 lc rgb \"$color\" title \"$corner\""
        set points [lmap row $rows {
            if {[lindex $row 2] eq ""} continue
            list [lindex $row 0] [lindex $row 2]
        }]
        if {[llength $points] > 0} {
            append text [datablock transistor_$corner $points]
            lappend clauses "\$transistor_$corner with points pt 7 ps 1.2 lc rgb \"$color\" notitle"
        }
    }
    append text "set xlabel \"Available power (dBm)\"\n"
    append text "set ylabel \"Rail (V)\"\n"
    append text "set xrange \[-6:10\]\n"
    append text "set offsets 0, 0, graph 0.05, graph 0.05\n"
    append text "set key right bottom\n"
    lappend clauses "0.9 with lines dt 2 lc rgb \"#808080\" title \"rail range\"" \
        "1.6 with lines dt 2 lc rgb \"#808080\" notitle"
    append text "plot [join $clauses {, }]\n"
    gnuplot rail_power $text $output
}

proc plots::carrier {folder output} {
    lassign [run_source $folder] corner core
    # A 3 ns window holds about three carrier cycles, whose 100 ps samples fall at different phases.
    # It reads the peak within 0.5%, where a 2 ns window reads up to 1% low and looks noisy.
    lassign [envelope [file join $folder envelope.txt] 3e-9 800] envelope_times envelope_values
    lassign [wave [file join $folder rail.txt] 800] rail_times rail_values

    set text [header "Carrier run at $corner, $core" [footer "run folder $folder"]]
    append text [datablock envelope [lmap time $envelope_times value $envelope_values {
        list [format %.5f [expr {$time * 1e6}]] [format %.4f $value]
    }]]
    append text [datablock rail [lmap time $rail_times value $rail_values {
        list [format %.5f [expr {$time * 1e6}]] [format %.4f $value]
    }]]
    append text "set xlabel \"Time (us)\"\n"
    append text "set autoscale xfix\n"
    append text "set offsets 0, 0, graph 0.2, 0\n"
    append text "set key right top\n"
    append text "set ylabel \"Voltage (V)\"\n"
    append text "plot \$envelope with lines lw 1 lc rgb \"#1f5fbf\" title \"tank envelope, coil_p - coil_n\",\
        \$rail with lines lw 2 lc rgb \"#c0392b\" title \"rail\"\n"
    gnuplot carrier $text $output
}

proc plots::rate {folder output} {
    set transistor [read_rates [file join $folder rate_transistor.csv] 1]
    set model [read_rates [file join $folder rate_model.csv] 2]

    set text [header "Bit rate against rail (lines: model, markers: schematic oscillator)" \
        [footer "run folder $folder"]]
    append text [datablock model $model]
    append text [datablock transistor $transistor]
    append text "set xlabel \"Rail (V)\"\n"
    append text "set ylabel \"Bit rate (kHz)\"\n"
    append text "plot \$model using 1:2 with lines lw 2 lc rgb \"#1f5fbf\" title \"1 MHz setting\",\
        \$model using 1:3 with lines lw 2 lc rgb \"#c0392b\" title \"500 kHz setting\",\
        \$transistor using 1:2 with points pt 7 ps 1.2 lc rgb \"#1f5fbf\" notitle,\
        \$transistor using 1:3 with points pt 7 ps 1.2 lc rgb \"#c0392b\" notitle\n"
    gnuplot rate_rail $text $output
}

# The layout render keeps its own aspect, so the picture is as tall as the core
proc plots::layout {input output} {
    if {![file isfile $input]} {
        fail "no layout picture $input (make layout renders it)"
    }
    set channel [open $input rb]
    set signature [read $channel 24]
    close $channel
    if {[string range $signature 0 7] ne "\x89PNG\r\n\x1a\n"} {
        fail "$input is not a PNG picture"
    }
    binary scan [string range $signature 16 23] II width height
    set text [join [list \
        "set terminal pngcairo size [expr {$width + 40}],[expr {$height + 80}] noenhanced font \"sans,9\"" \
        "set title \"Drawn core (tankcap, rectifier, modswitch)\"" \
        "set label 100 \"Generated by scripts/plots.tcl from\\n$input (make layout, drawn core GDS)\" at screen 0.02, screen 0.025 left font \",7\"" \
        "set size ratio -1" \
        "unset border" \
        "unset tics" \
        "unset key" \
        "plot \"$input\" binary filetype=png with rgbimage"] \n]\n
    gnuplot core_layout $text $output
}

proc plots::main {arguments} {
    if {[llength $arguments] != 3} {
        fail "usage: plots.tcl rail-power|carrier|rate|layout INPUT OUTPUT.png"
    }
    lassign $arguments kind input output
    switch -- $kind {
        rail-power {rail_power $input $output}
        carrier {carrier $input $output}
        rate {rate $input $output}
        layout {layout $input $output}
        default {fail "unknown plot '$kind'"}
    }
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {plots::main $::argv} message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
