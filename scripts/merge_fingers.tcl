# Merges the parallel fingers of an extracted netlist: tclsh scripts/merge_fingers.tcl IN.spice OUT.spice

proc fail {message} {
    puts stderr "merge_fingers: $message"
    exit 1
}

# Splits name=value words into a dict, and keeps the order of the other words
proc split_params {words} {
    set params [dict create]
    set plain {}
    foreach word $words {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.*)$} $word -> key value]} {
            dict set params [string tolower $key] $value
        } else {
            lappend plain $word
        }
    }
    return [list $plain $params]
}

# Reads a number with an optional SPICE scale suffix, as Magic writes them (for example 2.84312k)
proc spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([a-z]*)$} $text -> mantissa suffix]} {
        fail "can't read the number '$text'"
    }
    set suffix [string tolower $suffix]
    if {$suffix eq ""} { return [expr {double($mantissa)}] }
    foreach {name scale} $scales {
        if {[string match "${name}*" $suffix]} { return [expr {$mantissa * $scale}] }
    }
    fail "can't read the scale of '$text'"
}

# Magic writes every finger of a transistor and every unit of a MIM array as a device of its own,
# which made the drawn core simulate about five times slower than its schematic. Fingers with the
# same model, nets and sizes become one instance with m copies. A transistor's drain and source are
# put in a fixed order first, and its junction areas and perimeters become the group's mean, so the
# sum over the copies is the extracted sum.
proc merge {in_path out_path} {
    set handle [open $in_path r]
    set raw [split [read $handle] "\n"]
    close $handle

    # Joins continuation lines
    set lines {}
    foreach line $raw {
        if {[string match "+*" $line]} {
            if {[llength $lines] == 0} { fail "a continuation line comes first" }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set out {}
    set groups [dict create]
    set order {}
    set placeholder 0
    set in_subckt 0
    set subckt 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set in_subckt 1
            incr subckt
        }
        if {$first eq ".ends"} { set in_subckt 0 }
        if {!$in_subckt || ![string match "x*" $first]} {
            lappend out $line
            continue
        }
        lassign [split_params [lrange $words 1 end]] plain params
        set model [lindex $plain end]
        set nets [lrange $plain 0 end-1]
        if {[dict exists $params m] || [dict exists $params mult]} {
            fail "[lindex $words 0] already has a multiplier"
        }
        if {[string match "*fet*" $model]} {
            if {[llength $nets] != 4} { fail "[lindex $words 0]: a transistor needs four nets" }
            lassign $nets drain gate source body
            if {[string compare $drain $source] > 0} {
                lassign [list $source $drain] drain source
                foreach {one other} {ad as pd ps} {
                    set a [expr {[dict exists $params $one] ? [dict get $params $one] : ""}]
                    set b [expr {[dict exists $params $other] ? [dict get $params $other] : ""}]
                    dict unset params $one
                    dict unset params $other
                    if {$b ne ""} { dict set params $one $b }
                    if {$a ne ""} { dict set params $other $a }
                }
            }
            set nets [list $drain $gate $source $body]
            set summed {ad as pd ps}
        } elseif {[string match "*cap_mim*" $model]} {
            # The top plate comes first, so a MIM's nets keep their order
            set summed {}
        } else {
            lappend out $line
            continue
        }
        set sizes [dict create]
        set sums [dict create]
        foreach key [lsort [dict keys $params]] {
            if {$key in $summed} {
                dict set sums $key [spice_number [dict get $params $key]]
            } else {
                dict set sizes $key [dict get $params $key]
            }
        }
        foreach key $summed {
            if {![dict exists $sums $key]} { fail "[lindex $words 0] has no $key" }
        }
        # fingers never merge across subcircuits
        set key [list $subckt $model $nets $sizes]
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create name [lindex $words 0] count 0 sums [dict create]]
            lappend order $key
            # The merged instance goes where the group's first finger was
            lappend out "@merged $placeholder"
            dict set groups $key slot $placeholder
            incr placeholder
        }
        set group [dict get $groups $key]
        dict incr group count
        foreach name $summed {
            set total [expr {[dict exists $group sums $name] ? [dict get $group sums $name] : 0.0}]
            dict set group sums $name [expr {$total + [dict get $sums $name]}]
        }
        dict set groups $key $group
    }

    set written [dict create]
    foreach key $order {
        lassign $key subckt model nets sizes
        set group [dict get $groups $key]
        set count [dict get $group count]
        set words [list [dict get $group name] {*}$nets $model]
        foreach name {ad as pd ps} {
            if {[dict exists $group sums $name]} {
                lappend words "$name=[format %.6g [expr {[dict get $group sums $name] / $count}]]"
            }
        }
        dict for {name value} $sizes { lappend words "$name=$value" }
        lappend words "m=$count"
        dict set written [dict get $group slot] [join $words " "]
    }

    set handle [open $out_path w]
    puts $handle "* Written by scripts/merge_fingers.tcl from $in_path: parallel fingers merged into m copies"
    foreach line $out {
        if {[regexp {^@merged (\d+)$} $line -> slot]} {
            puts $handle [dict get $written $slot]
        } else {
            puts $handle $line
        }
    }
    close $handle
}

if {$argc != 2} {
    puts stderr "usage: tclsh scripts/merge_fingers.tcl IN.spice OUT.spice"
    exit 2
}
merge {*}$argv
