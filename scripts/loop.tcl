# Loop gain and phase margin from a double injection (Middlebrook), one block a bias point

namespace eval loop {}

proc loop::fail {message} {
    error "loop: $message"
}

# complex arithmetic on {re im} pairs
proc loop::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc loop::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set size [expr {$br * $br + $bi * $bi}]
    if {$size == 0} {
        loop::fail "division by zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $size}] [expr {($ai * $br - $ar * $bi) / $size}]
}

proc loop::add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

# Blocks of a wrdata file with the columns frequency, v(x), v(y), i(y) and the bias current, each
# complex, and a header line before every block. Returns a list of {current rows}, in file order.
proc loop::read {path} {
    if {![file readable $path]} {
        loop::fail "no file $path"
    }
    set channel [open $path r]
    set blocks {}
    set rows {}
    set current ""
    while {[gets $channel line] >= 0} {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[string match frequency* $line]} {
            if {[llength $rows] > 0} {
                lappend blocks [list $current $rows]
            }
            set rows {}
            set current ""
            continue
        }
        if {[llength $line] != 9} {
            close $channel
            loop::fail "$path: expected 9 columns in '$line'"
        }
        foreach word $line {
            # Tcl reads nan and inf as doubles, and ngspice writes them for a failed point
            if {![string is double -strict $word] || [string match -nocase *n* $word]} {
                close $channel
                loop::fail "$path: '$word' is not a number"
            }
        }
        lassign $line frequency xr xi yr yi ir ii bias
        if {$current eq ""} {
            set current $bias
        } elseif {$bias != $current} {
            close $channel
            loop::fail "$path: bias current changes inside a block at $frequency Hz"
        }
        lappend rows [list $frequency [list $xr $xi] [list $yr $yi] [list $ir $ii]]
    }
    close $channel
    if {[llength $rows] > 0} {
        lappend blocks [list $current $rows]
    }
    if {[llength $blocks] == 0} {
        loop::fail "$path holds no data"
    }
    foreach block $blocks {
        if {[llength [lindex $block 1]] < 2} {
            loop::fail "$path: a block at [lindex $block 0] A holds fewer than two frequencies"
        }
    }
    return $blocks
}

# Loop gain at each frequency. The voltage run gives Tv = -v(y)/v(x); the current run injects 1 A
# into x, of which i(y) leaves towards the driver, so Ti = i(y)/(1 - i(y)).
proc loop::gain {rows} {
    set result {}
    foreach row $rows {
        lassign $row frequency vx vy iy
        set tv [loop::div [list [expr {-[lindex $vy 0]}] [expr {-[lindex $vy 1]}]] $vx]
        set ti [loop::div $iy [list [expr {1.0 - [lindex $iy 0]}] [expr {-[lindex $iy 1]}]]]
        set numerator [loop::add [loop::mul $tv $ti] {-1 0}]
        set denominator [loop::add [loop::add $tv $ti] {2 0}]
        lappend result [list $frequency [loop::div $numerator $denominator]]
    }
    return $result
}

# Phase margin and crossover at the first fall of the gain through unity, as {margin frequency}.
# The phase is unwrapped from the first frequency, and the margin folded into -180 to 180 deg.
# Returns an empty list when the gain never reaches unity.
proc loop::margin {gains} {
    set pi [expr {acos(-1)}]
    set previous ""
    set peak -1e9
    foreach entry $gains {
        lassign $entry frequency value
        lassign $value re im
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude == 0} {
            loop::fail "zero loop gain at $frequency Hz"
        }
        set db [expr {20 * log10($magnitude)}]
        set phase [expr {atan2($im, $re) * 180 / $pi}]
        if {$previous ne ""} {
            lassign $previous lastf lastdb lastphase
            set phase [expr {$phase - 360 * round(($phase - $lastphase) / 360.0)}]
            if {$lastdb >= 0 && $db < 0} {
                set share [expr {$lastdb / ($lastdb - $db)}]
                set crossing [expr {exp(log($lastf) + $share * (log($frequency) - log($lastf)))}]
                set crossphase [expr {$lastphase + $share * ($phase - $lastphase)}]
                set margin [expr {180 + $crossphase}]
                set margin [expr {$margin - 360 * floor(($margin + 180) / 360.0)}]
                return [list $margin $crossing]
            }
        }
        set peak [expr {max($peak, $db)}]
        set previous [list $frequency $db $phase]
    }
    if {$peak < 0} {
        return {}
    }
    loop::fail "loop gain still at or above unity at [lindex $previous 0] Hz"
}

# Worst margin over the blocks of a file, with one line for each bias point
proc loop::worst {path} {
    set worst ""
    set lines {}
    foreach block [loop::read $path] {
        lassign $block current rows
        set result [loop::margin [loop::gain $rows]]
        if {[llength $result] == 0} {
            lappend lines "loop: gain below unity at $current A, nothing to measure"
            continue
        }
        lassign $result margin crossing
        lappend lines [format "loop: %.2f deg at %.4g A, crossover %.4g MHz" $margin $current [expr {$crossing / 1e6}]]
        if {$worst eq "" || $margin < $worst} {
            set worst $margin
        }
    }
    if {$worst eq ""} {
        loop::fail "$path: the gain stays below unity at every bias point"
    }
    return [list $worst $lines]
}

if {[info exists argv0] && [file tail $argv0] eq "loop.tcl"} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh scripts/loop.tcl LOOP_FILE"
        exit 2
    }
    if {[catch {loop::worst [lindex $argv 0]} result]} {
        puts stderr $result
        exit 1
    }
    lassign $result worst lines
    puts [join $lines \n]
    puts [format "phase_margin_deg = %.3f" $worst]
}
