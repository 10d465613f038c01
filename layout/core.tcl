# Drawn RF core (tankcap, rectifier, modswitch), mirrored about x = 0 with coil_p on the left.
# CORE_OUT names the folder for core.mag and core.gds (default build/layout).

set out_dir [expr {[info exists env(CORE_OUT)] ? $env(CORE_OUT) : "build/layout"}]
file mkdir $out_dir

# Switch fingers
set switch_fingers 8
set switch_w 12

# Tank plate length, tuned from the rail at +3 dBm on the extraction
set tank_l 20.3

# drawing helpers
# Every coordinate carries a um suffix and Magic stays in internal units, because the kit's
# generators misdraw under `units microns`.
proc shape {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# a via with its metal above and below, each grown by the via's enclosure
proc via {kind x1 y1 x2 y2} {
    set enclosure [dict get {1 0.04 2 0.06 3 0.06 4 0.12} $kind]
    shape via$kind $x1 $y1 $x2 $y2
    foreach layer [list m$kind m[expr {$kind+1}]] {
        shape $layer [expr {$x1-$enclosure}] [expr {$y1-$enclosure}] [expr {$x2+$enclosure}] [expr {$y2+$enclosure}]
    }
}

# m3 lines and their taps down to m2 and up to m4
proc line {x1 x2 y1 y2} {
    shape m3 [expr {min($x1,$x2)}] $y1 [expr {max($x1,$x2)}] $y2
}

proc down {x1 x2 y1 y2} {
    via 2 $x1 [expr {$y1+0.1}] $x2 [expr {$y2-0.1}]
}

proc up {bus y1 y2} {
    lassign $bus x1 x2
    via 3 [expr {$x1+0.2}] [expr {$y1+0.1}] [expr {$x2-0.2}] [expr {$y2-0.1}]
}

proc place {cell name x y {orient 0}} {
    box values 0 0 0 0
    if {$orient eq "0"} {
        getcell $cell child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell $orient child 0 0 parent ${x}um ${y}um
    }
    identify $name
}

# finger pitch of the kit's generator
proc pitch {l} {
    if {$l < 0.185} {return 0.48}
    return [expr {$l + 0.29}]
}

# MOS with straps
# Drain fingers (odd columns) go to an m2 strap over the upper half of the device, source fingers
# (even, outer columns) to one over the lower half, and the gates to m2 bars beyond both ends of
# the fingers. Returns the bands for the m3 lines that tap them.
proc mos {name type w l nf x y {body source}} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l nf $nf \
        guard 1 viagt 0 viagb 0 viagl 100 viagr 100]
    place $cell $name $x $y
    set p [pitch $l]
    set h [expr {$w/2.0}]
    set gpo [expr {[string match p* $type] ? 0.32 : 0.275}]
    set ring [expr {$nf*$p/2.0 + 0.455}]
    set xs [expr {$x - $nf*$p/2.0}]
    set xe [expr {$x + $nf*$p/2.0}]

    # source and drain straps
    set drain [list [expr {$y+0.1*$w}] [expr {$y+0.45*$w}]]
    set source [list [expr {$y-0.45*$w}] [expr {$y-0.1*$w}]]
    for {set k 0} {$k <= $nf} {incr k} {
        set xc [expr {$xs + $k*$p}]
        set band [expr {$k % 2 ? $drain : $source}]
        via 1 [expr {$xc-0.13}] [expr {[lindex $band 0]+0.07}] [expr {$xc+0.13}] [expr {[lindex $band 1]-0.07}]
    }
    shape m2 [expr {$xs-0.2}] [lindex $drain 0] [expr {$xe+0.2}] [lindex $drain 1]
    shape m2 [expr {$xs-0.2}] [lindex $source 0] [expr {$xe+0.2}] [lindex $source 1]

    # gate bars at both ends
    set gx1 [expr {$xs + 0.5*$p - 0.155}]
    set gx2 [expr {$xe - 0.5*$p + 0.155}]
    foreach side {1 -1} {
        set yc [expr {$y + $side*($h+$gpo)}]
        shape m1 $gx1 [expr {$yc-0.13}] $gx2 [expr {$yc+0.13}]
        shape via1 [expr {$gx1+0.03}] [expr {$yc-0.13}] [expr {$gx2-0.03}] [expr {$yc+0.13}]
        if {$side > 0} {
            shape m2 $gx1 [expr {$yc-0.13}] $gx2 [expr {$yc+1.2}]
        } else {
            shape m2 $gx1 [expr {$yc-1.2}] $gx2 [expr {$yc+0.13}]
        }
    }
    set gtop [list [expr {$y+$h+$gpo+0.15}] [expr {$y+$h+$gpo+1.15}]]
    set gbot [list [expr {$y-$h-$gpo-1.15}] [expr {$y-$h-$gpo-0.15}]]

    # body tie through the ring's sides
    set rx1 [expr {$x - $ring}]
    set rx2 [expr {$x + $ring}]
    if {$body eq "source"} {
        set band $source
        shape m2 [expr {$rx1-0.4}] [lindex $band 0] [expr {$rx2+0.4}] [lindex $band 1]
    } else {
        set band [list [expr {$y-0.25}] [expr {$y+0.25}]]
    }
    foreach rx [list [expr {$rx1-0.245}] [expr {$rx2-0.015}]] {
        via 1 $rx [expr {[lindex $band 0]+0.07}] [expr {$rx+0.26}] [expr {[lindex $band 1]-0.07}]
    }
    return [dict create x1 $xs x2 $xe gx1 $gx1 gx2 $gx2 drain $drain source $source \
        gtop $gtop gbot $gbot ring [list $rx1 $rx2] h $h]
}

# Tap a device band down to an m3 line that runs to an m4 bus
proc tap {dev band bus {xa ""} {xb ""}} {
    lassign [dict get $dev $band] y1 y2
    if {$band eq "gtop" || $band eq "gbot"} {
        set x1 [dict get $dev gx1]
        set x2 [dict get $dev gx2]
    } else {
        set x1 [dict get $dev x1]
        set x2 [dict get $dev x2]
    }
    if {$xa ne ""} {set x1 $xa}
    if {$xb ne ""} {set x2 $xb}
    down [expr {$x1+0.1}] [expr {$x2-0.1}] $y1 $y2
    lassign $bus b1 b2
    line [expr {min($x1,$b1)}] [expr {max($x2,$b2)}] $y1 $y2
    up $bus $y1 $y2
}

# Small single-finger driver device: drain m2 up, source m2 down, gate m1 up and over
proc small {name type w x y} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l 0.15 nf 1 \
        guard 1 viagt 0 viagb 0 viagl 100 viagr 100]
    place $cell $name $x $y
    set h [expr {$w/2.0}]
    set gpo [expr {[string match p* $type] ? 0.32 : 0.275}]
    set ring [expr {0.22 + 0.455}]
    shape via1 [expr {$x-0.35}] [expr {$y-0.13}] [expr {$x-0.09}] [expr {$y+0.13}]
    shape m1 [expr {$x-0.35}] [expr {$y-0.16}] [expr {$x-0.09}] [expr {$y+0.16}]
    shape via1 [expr {$x+0.09}] [expr {$y-0.13}] [expr {$x+0.35}] [expr {$y+0.13}]
    shape m1 [expr {$x+0.09}] [expr {$y-0.16}] [expr {$x+0.35}] [expr {$y+0.16}]

    # body beside the source, joined in m2
    set rx [expr {$x + $ring - 0.015}]
    shape via1 $rx [expr {$y-0.13}] [expr {$rx+0.26}] [expr {$y+0.13}]
    shape m1 $rx [expr {$y-0.16}] [expr {$rx+0.26}] [expr {$y+0.16}]

    # The unused bottom gate contact gets more m1 to reach the minimum area
    set yb [expr {$y - $h - $gpo}]
    shape m1 [expr {$x-0.145}] [expr {$yb-0.215}] [expr {$x+0.145}] [expr {$yb+0.115}]

    # gate out over the li-only top of the ring
    set yg [expr {$y + $h + $gpo}]
    set ytop [expr {$y + $h + 1.6}]
    shape m1 [expr {$x-0.145}] [expr {$yg-0.1}] [expr {$x+0.145}] [expr {$ytop+0.26}]
    shape m1 [expr {$x-0.145}] $ytop [expr {$x+1.2}] [expr {$ytop+0.26}]
    return [dict create x $x y $y h $h ytop $ytop body [expr {$rx+0.13}]]
}

cellname create core
load core
snap internal

# Tank
# Each half is one generator array of four plates, so that its tops and its bottoms are joined
# by the generator's own straps. The right half is mirrored, so both bottom-plate straps face the
# axis and each coil terminal sees one top and one bottom plate.
set tank_y 200.0
set tank_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 30 l $tank_l nx 1 ny 4]
place $tank_cell xtank_left -21 $tank_y
place $tank_cell xtank_right 21 $tank_y h
set pitch_y [expr {$tank_l + 1.6}]
set half [expr {2*$pitch_y - 0.8}]
set tank_top [expr {$tank_y + $half}]
set tank_bottom [expr {$tank_y - $half}]

# top plates out to the side bands, bottom straps widened towards the axis
shape m4 -40 $tank_bottom -36.3 $tank_top
shape m4 36.3 $tank_bottom 40 $tank_top
shape m4 -5.59 [expr {$tank_bottom-4}] -0.5 $tank_top
shape m4 0.5 [expr {$tank_bottom-4}] 5.59 $tank_top

# coil bands on m5
shape m5 -60 [expr {$tank_bottom-12}] -38 [expr {$tank_top+2}]
shape m5 38 [expr {$tank_bottom-12}] 60 [expr {$tank_top+2}]
via 4 -39.6 [expr {$tank_bottom+1}] -37.0 [expr {$tank_top-1}]
via 4 37.0 [expr {$tank_bottom+1}] 39.6 [expr {$tank_top-1}]

# bottom straps across to the far band, two m5 bridges a plate
for {set unit 0} {$unit < 4} {incr unit} {
    set yc [expr {$tank_y + ($unit-1.5)*$pitch_y}]
    shape m5 -5.3 [expr {$yc+1.5}] 60 [expr {$yc+9}]
    via 4 -5.1 [expr {$yc+2}] -1.0 [expr {$yc+8.5}]
    shape m5 -60 [expr {$yc-9}] 5.3 [expr {$yc-1.5}]
    via 4 1.0 [expr {$yc-8.5}] 5.1 [expr {$yc-2}]
}

# coil feeds, metal 5 resistors of 20 x 40 um
set feed_y [expr {$tank_top+2}]
shape rm5 -59 $feed_y -39 [expr {$feed_y+40}]
shape rm5 39 $feed_y 59 [expr {$feed_y+40}]
shape m5 -60 [expr {$feed_y+40}] -38 [expr {$feed_y+52}]
shape m5 38 [expr {$feed_y+40}] 60 [expr {$feed_y+52}]

# rectifier feeds, metal 4 resistors of 10 x 40 um
set rect_feed [expr {$tank_bottom-12}]
via 4 -55 [expr {$rect_feed+1}] -45 [expr {$rect_feed+5}]
via 4 45 [expr {$rect_feed+1}] 55 [expr {$rect_feed+5}]
shape m4 -55.12 $rect_feed -44.88 [expr {$rect_feed+1}]
shape m4 44.88 $rect_feed 55.12 [expr {$rect_feed+1}]
shape rm4 -55 [expr {$rect_feed-40}] -45 $rect_feed
shape rm4 45 [expr {$rect_feed-40}] 55 $rect_feed

# switch feeds, metal 4 resistors of 5 x 20 um
set switch_feed [expr {$tank_bottom-4}]
shape rm4 -5.55 [expr {$switch_feed-20}] -0.55 $switch_feed
shape rm4 0.55 [expr {$switch_feed-20}] 5.55 $switch_feed

# Switch on the axis
set switch_y [expr {$switch_feed-30}]
set sw [mos xsw nfet_01v8_lvt $switch_w 0.15 $switch_fingers 0 $switch_y ring]
set sw_p [list 0.85 5.55]
set sw_n [list -5.55 -0.85]
shape m4 0.85 [expr {$switch_y+1}] 5.55 [expr {$switch_feed-21}]
shape m4 -5.55 [expr {$switch_y-0.45*$switch_w}] -0.85 [expr {$switch_feed-21}]
shape m4 0.55 [expr {$switch_feed-21}] 5.55 [expr {$switch_feed-20}]
shape m4 -5.55 [expr {$switch_feed-21}] -0.55 [expr {$switch_feed-20}]
tap $sw drain $sw_p
tap $sw source $sw_n

# Short gates put their poly contacts on alternate ends, so both gate bars are joined on the axis
foreach band {gtop gbot} {
    lassign [dict get $sw $band] y1 y2
    via 2 -0.3 [expr {$y1+0.2}] 0.3 [expr {$y2-0.2}]
    via 3 -0.16 [expr {($y1+$y2)/2-0.16}] 0.16 [expr {($y1+$y2)/2+0.16}]
}
shape m4 -0.35 [expr {[lindex [dict get $sw gbot] 0]+0.2}] 0.35 [expr {[lindex [dict get $sw gtop] 1]-0.2}]

# Driver, two inverters from the rail below the switch
set drv_y [expr {$switch_y-14}]
set dn1 [small xdn1 nfet_01v8 0.42 -10 $drv_y]
set dp1 [small xdp1 pfet_01v8 0.84 -5.5 $drv_y]
set dn2 [small xdn2 nfet_01v8 0.84 5.5 $drv_y]
set dp2 [small xdp2 pfet_01v8 1.68 10 $drv_y]

# driver lines, gate, mod_b and mod above, vss and rail below
set line_gate [list [expr {$drv_y+6}] [expr {$drv_y+7}]]
set line_modb [list [expr {$drv_y+4.2}] [expr {$drv_y+5.2}]]
set line_mod [list [expr {$drv_y+2.4}] [expr {$drv_y+3.4}]]
set line_vss [list [expr {$drv_y-4}] [expr {$drv_y-3}]]
set line_rail [list [expr {$drv_y-6}] [expr {$drv_y-5}]]

proc stub {x from line} {
    lassign $line y1 y2
    set top [expr {max($from, $y2)}]
    set bottom [expr {min($from, $y1)}]
    shape m2 [expr {$x-0.13}] $bottom [expr {$x+0.13}] $top
    via 2 [expr {$x-0.14}] [expr {$y1+0.2}] [expr {$x+0.14}] [expr {$y2-0.2}]
}

foreach {dev drain_line gate_line rail_line} [list $dn1 $line_modb $line_mod $line_vss \
        $dp1 $line_modb $line_mod $line_rail $dn2 $line_gate $line_modb $line_vss \
        $dp2 $line_gate $line_modb $line_rail] {
    set x [dict get $dev x]
    set y [dict get $dev y]
    stub [expr {$x-0.22}] [expr {$y-0.16}] $drain_line
    set gx [expr {$x+1.07}]
    set yt [dict get $dev ytop]
    via 1 [expr {$gx-0.13}] $yt [expr {$gx+0.13}] [expr {$yt+0.26}]
    stub $gx $yt $gate_line
    shape m2 [expr {$x+0.09}] [expr {$y-0.17}] [expr {[dict get $dev body]+0.13}] [expr {$y+0.17}]
    stub [expr {$x+0.22}] [expr {$y+0.16}] $rail_line
}
line -11 11 {*}$line_gate
line -11 11 {*}$line_modb
line -11 11 {*}$line_mod

# switch gate from the top driver line, body down to vss
set sg [dict get $sw gbot]
shape m3 -0.5 [lindex $line_gate 0] 0.5 [lindex $sg 1]
via 2 -0.4 [expr {[lindex $sg 0]+0.1}] 0.4 [expr {[lindex $sg 1]-0.1}]
set body_x [expr {[lindex [dict get $sw ring] 0] - 0.8}]
shape m2 [expr {$body_x-0.3}] [expr {$switch_y-0.25}] [expr {[lindex [dict get $sw ring] 0]}] [expr {$switch_y+0.25}]
shape m2 [expr {$body_x-0.3}] [lindex $line_vss 0] [expr {$body_x}] [expr {$switch_y+0.25}]
via 2 [expr {$body_x-0.29}] [expr {[lindex $line_vss 0]+0.2}] [expr {$body_x-0.01}] [expr {[lindex $line_vss 1]-0.2}]

# Supply and rectifier buses on m4, mirrored
set bus_vss_l {-82 -78}
set bus_vss_r {78 82}
set bus_rail_l {-76 -72}
set bus_rail_r {72 76}
set bus_out_l {-70 -66}
set bus_out_r {66 70}
set bus_mid_l {-64 -60}
set bus_mid_r {60 64}
set bus_rect_p {-55 -45}
set bus_rect_n {45 55}
set bus_stage_p {-5.59 -0.5}
set bus_stage_n {0.5 5.59}

line [lindex $bus_vss_l 0] [lindex $bus_vss_r 1] {*}$line_vss
up $bus_vss_l {*}$line_vss
up $bus_vss_r {*}$line_vss
line [lindex $bus_rail_l 0] [lindex $bus_rail_r 1] {*}$line_rail
up $bus_rail_l {*}$line_rail
up $bus_rail_r {*}$line_rail

# mod on m5 down the axis to the isolation device
via 3 -0.9 [expr {[lindex $line_mod 0]+0.05}] 0.9 [expr {[lindex $line_mod 1]-0.05}]
shape m4 -0.9 [expr {[lindex $line_mod 0]-0.5}] 0.9 [expr {[lindex $line_mod 1]+0.5}]
via 4 -0.7 [expr {[lindex $line_mod 0]-0.3}] 0.7 [expr {[lindex $line_mod 1]+0.3}]

# Cross-coupled pair, mirrored about the axis: each gate on the other side's drain
proc pair {left right type row drain_l drain_r source_l source_r} {
    set dev [mos $left $type 10 0.35 18 -16 $row]
    tap $dev drain $drain_l
    tap $dev source $source_l
    tap $dev gtop $drain_r
    set dev [mos $right $type 10 0.35 18 16 $row]
    tap $dev drain $drain_r
    tap $dev source $source_r
    tap $dev gbot $drain_l
}

# Rectifier rows, left device on rect_p or stage_p, right device mirrored
set row1 [expr {$drv_y-22}]
pair xn1p xn1n nfet_01v8_lvt $row1 $bus_rect_p $bus_rect_n $bus_vss_l $bus_vss_r

set row2 [expr {$row1-20}]
pair xp1p xp1n pfet_01v8_lvt $row2 $bus_rect_p $bus_rect_n $bus_mid_l $bus_mid_r

# coupling capacitors, tops on the rectifier inputs, bottoms on the second stage
set couple_half 63.2
set couple_y [expr {$row2-15-$couple_half}]
set couple_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 30 l 30 nx 1 ny 4]
set mid_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 30 l 30 nx 1 ny 2]
place $couple_cell xcouple_left -21 $couple_y
place $couple_cell xcouple_right 21 $couple_y h
shape m4 -45 [expr {$couple_y-$couple_half+0.6}] -36.3 [expr {$couple_y+$couple_half-0.6}]
shape m4 36.3 [expr {$couple_y-$couple_half+0.6}] 45 [expr {$couple_y+$couple_half-0.6}]

set row3 [expr {$couple_y-$couple_half-20}]
set row4 [expr {$row3-28}]
shape m4 -55 [expr {$couple_y-$couple_half+0.6}] -45 [expr {$rect_feed-40}]
shape m4 45 [expr {$couple_y-$couple_half+0.6}] 55 [expr {$rect_feed-40}]
shape m4 [lindex $bus_stage_p 0] [expr {$row4-8}] [lindex $bus_stage_p 1] [expr {$couple_y+$couple_half}]
shape m4 [lindex $bus_stage_n 0] [expr {$row4-8}] [lindex $bus_stage_n 1] [expr {$couple_y+$couple_half}]

# second-stage NMOS in one deep n-well, its p-well on mid and the well on out
set dnw [list -26 [expr {$row3-9}] 26 [expr {$row3+9}]]
box values [lindex $dnw 0]um [lindex $dnw 1]um [lindex $dnw 2]um [lindex $dnw 3]um
sky130::deep_nwell_draw

# The isolated p-well is marked as cut from the substrate, so its taps on mid are not taken for vss taps
box values [lindex $dnw 0]um [lindex $dnw 1]um [lindex $dnw 2]um [lindex $dnw 3]um
paint isosub
pair xn2p xn2n nfet_01v8_lvt $row3 $bus_stage_p $bus_stage_n $bus_mid_l $bus_mid_r

# well ring to out, on its left and right sides
foreach {xw bus} [list -26.03 $bus_out_l 26.03 $bus_out_r] {
    shape mcon [expr {$xw-0.085}] [expr {$row3-2}] [expr {$xw+0.085}] [expr {$row3+2}]
    shape m1 [expr {$xw-0.115}] [expr {$row3-2.06}] [expr {$xw+0.115}] [expr {$row3+2.06}]
    via 1 [expr {$xw-0.13}] [expr {$row3-1.9}] [expr {$xw+0.13}] [expr {$row3+1.9}]
    set x1 [expr {$xw-0.5}]
    set x2 [expr {$xw+0.5}]
    shape m2 $x1 [expr {$row3-0.4}] $x2 [expr {$row3+0.4}]
    via 2 [expr {$x1+0.1}] [expr {$row3-0.2}] [expr {$x2-0.1}] [expr {$row3+0.2}]
    line [expr {min($x1,[lindex $bus 0])}] [expr {max($x2,[lindex $bus 1])}] [expr {$row3-0.35}] [expr {$row3+0.35}]
    up $bus [expr {$row3-0.35}] [expr {$row3+0.35}]
}

pair xp2p xp2n pfet_01v8_lvt $row4 $bus_stage_p $bus_stage_n $bus_out_l $bus_out_r

# Isolation device on the axis
set row5 [expr {$row4-22}]
set iso [mos xisolate pfet_01v8_lvt 10 0.5 4 0 $row5]
tap $iso drain $bus_out_l
tap $iso drain $bus_out_r [dict get $iso x1]
tap $iso source $bus_rail_l
tap $iso source $bus_rail_r [dict get $iso x1]
set ig [dict get $iso gtop]
down [expr {[dict get $iso gx1]+0.1}] [expr {[dict get $iso gx2]-0.1}] {*}$ig
shape m3 -1.0 [lindex $ig 0] 1.0 [lindex $ig 1]
via 3 -0.9 [expr {[lindex $ig 0]+0.05}] 0.9 [expr {[lindex $ig 1]-0.05}]
shape m4 -0.9 [expr {[lindex $ig 0]-0.5}] 0.9 [expr {[lindex $ig 1]+0.5}]
via 4 -0.7 [expr {[lindex $ig 0]-0.3}] 0.7 [expr {[lindex $ig 1]+0.3}]
shape m5 -0.82 [expr {[lindex $ig 0]-0.42}] 0.82 [expr {[lindex $line_mod 1]+0.42}]

# Mid-point reservoir, tops on mid, bottoms on vss
set mid_y [expr {$row5-45}]
place $mid_cell xmid_left -21 $mid_y
place $mid_cell xmid_right 21 $mid_y h
shape m4 -64 [expr {$mid_y-31}] -36.3 [expr {$mid_y+31}]
shape m4 36.3 [expr {$mid_y-31}] 64 [expr {$mid_y+31}]

# bottom plates are m3 already, so the vss lines run straight into them
foreach yo {-20 20} {
    set y1 [expr {$mid_y+$yo-2}]
    set y2 [expr {$mid_y+$yo+2}]
    line [lindex $bus_vss_l 0] -20 $y1 $y2
    line 20 [lindex $bus_vss_r 1] $y1 $y2
    up $bus_vss_l $y1 $y2
    up $bus_vss_r $y1 $y2
}

# Storage as 25 um fingers, four rows of five a side
# The fingers are cut to 25 um so that no n-diffusion lies more than 15 um from its tap.
for {set row 0} {$row < 4} {incr row} {
    set store_y [expr {$mid_y-55-$row*30}]
    foreach {side x} {left -60 right 60} {
        set dev [mos xstore_${side}$row nfet_01v8 25 20 5 $x $store_y]
        set bus [expr {$x < 0 ? $bus_vss_l : $bus_vss_r}]
        set rail [expr {$x < 0 ? $bus_rail_l : $bus_rail_r}]
        tap $dev drain $bus
        tap $dev source $bus
        tap $dev gtop $rail
    }
}

# bus extents
set bus_top [expr {$drv_y-3}]
set bus_bottom [expr {$store_y-20}]
foreach bus [list $bus_vss_l $bus_vss_r $bus_rail_l $bus_rail_r] {
    shape m4 [lindex $bus 0] $bus_bottom [lindex $bus 1] $bus_top
}
foreach bus [list $bus_out_l $bus_out_r] {
    shape m4 [lindex $bus 0] [expr {$row5-3}] [lindex $bus 1] [expr {$row3+3}]
}
foreach bus [list $bus_mid_l $bus_mid_r] {
    shape m4 [lindex $bus 0] [expr {$mid_y-31}] [lindex $bus 1] [expr {$row2+3}]
}

# Ports
proc port_label {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}
port_label coil_p m5 -55 [expr {$feed_y+44}] -43 [expr {$feed_y+48}]
port_label coil_n m5 43 [expr {$feed_y+44}] 55 [expr {$feed_y+48}]
port_label rail m4 -75.5 [expr {$bus_bottom+1}] -72.5 [expr {$bus_bottom+5}]
port_label vss m4 -81.5 [expr {$bus_bottom+1}] -78.5 [expr {$bus_bottom+5}]
port_label mod m5 -0.7 [expr {[lindex $ig 1]+1}] 0.7 [expr {[lindex $ig 1]+3}]

select top cell
cd $out_dir
gds write core.gds
writeall force
quit -noprompt
