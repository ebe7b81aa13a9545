# run from build/layout with the sky130A magicrc, headless
units internal
snap internal
drc off
load lift_core

# sizes: total width (um), length (um), fingers
set size(MN1) {8 0.15 2}
set size(MR1) {4 0.15 1}
set size(MN3) {0.84 0.15 1}
set size(MQ1) {0.42 0.15 1}
set size(MS1) {0.42 0.15 1}
set size(MN5) {2 0.15 1}
set size(MB1) {8 0.15 2}
set size(MP1) {10 0.15 2}
set size(MP5) {4 0.15 1}
set size(MPU1_0) {3.5 0.15 1}
set size(MPU1_1) {3.5 0.15 1}
set size(MPU1_2) {7 0.15 1}
set size(MPU1_3) {14 0.15 4}
set size(MPA) {2 0.15 1}
set size(MKP1) {1 0.15 1}
set size(MRKP1) {0.5 0.15 1}
set size(MND1_0) {1.4 0.15 1}
set size(MND1_1) {1.4 0.15 1}
set size(MND1_2) {2.8 0.15 1}
set size(MND1_3) {5.5 0.15 1}
set size(MNA) {1 0.15 1}
set size(MKN1) {2 0.15 1}
set size(MRKN1) {2 0.15 1}
set size(MHD1_1) {72 0.15 12}
set size(MHD1_2) {60 0.15 10}
set size(MHD1_3) {38 0.15 6}

# capacitors: square side (um), and units of each flying capacitor group
set unit_side 30
set group_units {3 3 6 12}
set ca_side 22
set cn_side 15
set cr_side 3

proc i {x} { expr {round($x * 200.0)} }

proc rect {layer x1 y1 x2 y2} {
    box values [i [expr {min($x1,$x2)}]] [i [expr {min($y1,$y2)}]] [i [expr {max($x1,$x2)}]] [i [expr {max($y1,$y2)}]]
    paint $layer
}

# the right branch is the left one mirrored about x = 0
proc both {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x1}] $y1 [expr {-$x2}] $y2
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# contacts with their metal pads
proc via {level x y} {
    switch $level {
        mcon { square li $x $y 0.29; square m1 $x $y 0.29; square mcon $x $y 0.17 }
        v1   { square m1 $x $y 0.32; square m2 $x $y 0.32; square via1 $x $y 0.26 }
        v2   { square m2 $x $y 0.40; square m3 $x $y 0.40; square via2 $x $y 0.28 }
        v3   { square m3 $x $y 0.50; square m4 $x $y 0.50; square via3 $x $y 0.32 }
    }
}

proc bothvia {level x y} {
    via $level $x $y
    via $level [expr {-$x}] $y
}

# channel tracks, one a net, from the device rows up to the capacitor arrays
# Nets of the upper row sit low, the supplies in the middle and the bottom
# plates high. The met3 risers of the upper row then cross no track where the
# lower row lands, except the VSS risers at the VDD track and the hold-down
# drains.
set tracks {gp1 nr1 va vb nb1 nb2 vout v2 v1 hold1_1 hold1_2 hold1_3 VDD VSS
    cka_n kick1_n refill1_n bottom_a kb1 kr1
    up1_n0 up1_n1 up1_n2 up1_n3 down1_0 down1_1 down1_2 down1_3
    b1 b1_1 b1_2 b1_3}
set mirror_net {v1 v2 v2 v1 va vb vb va nb1 nb2 nb2 nb1 gp1 gp2 nr1 nr2 kb1 kb2 kr1 kr2
    bottom_a bottom_b cka_n ckb_n kick1_n kick2_n refill1_n refill2_n
    b1 b2 b1_1 b2_1 b1_2 b2_2 b1_3 b2_3
    up1_n0 up2_n0 up1_n1 up2_n1 up1_n2 up2_n2 up1_n3 up2_n3
    down1_0 down2_0 down1_1 down2_1 down1_2 down2_2 down1_3 down2_3
    hold1_1 hold2_1 hold1_2 hold2_2 hold1_3 hold2_3
    VDD VDD VSS VSS vout vout}
set supplies {VDD VSS vout}
set track_y {}
set y 12.0
set previous 0.0
foreach net $tracks {
    set half [expr {$net in $supplies ? 0.5 : 0.25}]
    set y [expr {$y + $previous + $half + 0.6}]
    dict set track_y $net $y
    set previous $half
}
set channel_top [expr {$y + $previous}]
foreach net $tracks {
    set right [dict get $mirror_net $net]
    if {![dict exists $track_y $right]} {
        dict set track_y $right [dict get $track_y $net]
    }
}
set risers {}

# a riser from y0 to the net's track, on the left and mirrored on the right
# The upper row rises in met3. The lower row and the small capacitors rise in
# met4, over the upper row, and step down to met2 only at their own track.
proc riser {net x y0 {mirrored 1} {layer m3}} {
    global risers mirror_net
    lappend risers [list $net $x $y0 $layer]
    if {$mirrored} {
        lappend risers [list [dict get $mirror_net $net] [expr {-$x}] $y0 $layer]
    }
}

# the cell just generated as NAME, placed at (x, y) and mirrored at (-x, y)
proc place_mirrored {name def x y} {
    select cell $name
    delete
    getcell $def child 0 0 parent [i $x] [i $y]
    identify $name
    getcell $def h child 0 0 parent [i [expr {-$x}]] [i $y]
    identify ${name}_mirror
    select clear
}

proc generated {name} {
    select cell $name
    set def [instance list celldef]
    select clear
    return $def
}

# transistor from Magic's own generator, placed leftwards along a row
# The row's cursor is the left end of the last device's pads, and the next
# device starts one micron further out.
# Even diffusion stripes are the source, tied to the guard ring, odd stripes
# the drain. Gate contacts of a 0.15 um device alternate top and bottom, so
# a met1 bar on each side and a connector join them.
proc mos {name type source drain gate} {
    global size cursor row_y lift
    lassign $size($name) total l nf
    set w [expr {$total / double($nf)}]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf guard 1
    set def [generated $name]
    set ring [cellname property $def FIXED_BBOX]
    set ring_x [expr {[lindex $ring 0] / 200.0}]
    set half_width [expr {-$ring_x + 0.8}]
    set pitch [expr {max($l, 0.19) + 0.29}]
    set gate_index [expr {$nf == 1 ? 0 : ($nf % 2 == 0 ? $nf - 1 : $nf - 2)}]
    set gate_offset [expr {($gate_index - ($nf - 1) / 2.0) * $pitch}]
    set x [expr {$cursor - 1.0 - ($half_width + 0.2)}]
    if {$lift eq "m4"} {
        while {![clear_of_drops [list $source [expr {$x - $half_width}] $drain [expr {$x + $half_width}] $gate [expr {$x + $gate_offset}]]]} {
            set x [expr {$x - 0.1}]
        }
    }
    set y $row_y
    set cursor [expr {$x - $half_width - 0.2}]
    place_mirrored $name $def $x $y

    set yt [expr {$w / 2.0 + ([string match p* $type] ? 0.32 : 0.275)}]
    set stripes {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend stripes [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [expr {$x + ($k - ($nf - 1) / 2.0) * $pitch}]
    }

    # body: the first stripe to the guard ring in li
    set s0 [lindex $stripes 0]
    both li [expr {$x + $ring_x}] [expr {$y - 0.085}] $s0 [expr {$y + 0.085}]

    # source and drain straps on met2
    if {$nf == 1} {
        set ys 0.0
        set yd 0.0
    } else {
        set ys [expr {-$w / 4.0}]
        set yd [expr {$w / 4.0}]
    }
    set xs [expr {$x - $half_width}]
    set xd [expr {$x + $half_width}]
    set last_source $s0
    set first_drain [lindex $stripes 1]
    set k 0
    foreach sx $stripes {
        if {$k % 2 == 0} {
            bothvia v1 $sx [expr {$y + $ys}]
            set last_source $sx
        } else {
            bothvia v1 $sx [expr {$y + $yd}]
        }
        incr k
    }
    both m2 $xs [expr {$y + $ys - 0.16}] [expr {$last_source + 0.16}] [expr {$y + $ys + 0.16}]
    both m2 [expr {$first_drain - 0.16}] [expr {$y + $yd - 0.16}] $xd [expr {$y + $yd + 0.16}]
    bothvia v2 $xs [expr {$y + $ys}]
    bothvia v2 $xd [expr {$y + $yd}]
    riser $source $xs [expr {$y + $ys}] 1 $lift
    riser $drain $xd [expr {$y + $yd}] 1 $lift

    # gate
    if {$nf == 1} {
        set xg [lindex $gates 0]

        # the unused bottom contact is below the met1 minimum area on its own
        both m1 [expr {$xg - 0.145}] [expr {$y - $yt - 0.215}] [expr {$xg + 0.145}] [expr {$y - $yt + 0.115}]
    } else {
        set xg [lindex $gates $gate_index]
        set xc [expr {$s0 - 0.115 - 0.25}]
        both m1 [expr {$xc - 0.23}] [expr {$y - $yt - 0.115}] $xc [expr {$y + $yt + 0.21}]
        both m1 [expr {$xc - 0.23}] [expr {$y + $yt - 0.115}] [expr {$xg + 0.16}] [expr {$y + $yt + 0.21}]
        both m1 [expr {$xc - 0.23}] [expr {$y - $yt - 0.115}] [expr {[lindex $gates end] + 0.145}] [expr {$y - $yt + 0.115}]
    }
    bothvia v1 $xg [expr {$y + $yt + 0.05}]
    both m2 [expr {$xg - 0.16}] [expr {$y + $yt + 0.05}] [expr {$xg + 0.16}] [expr {$y + $yt + 0.75}]
    bothvia v2 $xg [expr {$y + $yt + 0.75}]
    riser $gate $xg [expr {$y + $yt + 0.75}] 1 $lift
}

# deep n-well from x1 to x2 and its mirror, with the n-well rings tied to vout
proc deep_well {x1 x2 y1 y2} {
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    sky130::deep_nwell_draw
    box values [i [expr {-$x2}]] [i $y1] [i [expr {-$x1}]] [i $y2]
    sky130::deep_nwell_draw
    set tie_x [expr {$x1 + 0.9}]
    set tie_y [expr {$y2 + 0.03}]
    foreach level {mcon v1 v2} { bothvia $level $tie_x $tie_y }
    riser vout $tie_x $tie_y
}

# p-tap guard ring at VSS, tied at (tie_x, y2)
proc guard {x1 y1 x2 y2 tie_x} {
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    sky130::subconn_guard_draw
    foreach level {mcon v1 v2} { bothvia $level $tie_x $y2 }
    riser VSS $tie_x $y2
}

# columns of the flying capacitor
set column_pitch [expr {$unit_side + 3.06}]
set plate_half [expr {$unit_side / 2.0 + 0.93}]
set inner_x [expr {-2.9 - $plate_half - 2.4}]
set outer_x [expr {$inner_x - $column_pitch}]
set bar_x [expr {$inner_x + $unit_side / 2.0 + 0.67}]
set top_bar_x -0.73

# The met3 drops from the arrays cross tracks of the lower row, so a met4
# riser of that row, which steps down to met3 at its track, keeps 0.9 um
# clear of every met3 line that passes that track.
set drop_y [expr {$channel_top + 1.5}]
set drops {}
foreach net {b1_3 b1 b1_1 b1_2} \
        x [list [expr {$outer_x + $unit_side / 2.0 + 0.67}] $bar_x [expr {$bar_x + 1.2}] [expr {$bar_x + 2.4}]] {
    lappend drops [list $x [dict get $track_y $net] $drop_y]
}

proc clear_of_drops {landings} {
    global drops track_y
    foreach {net x} $landings {
        set yt [dict get $track_y $net]
        foreach drop $drops {
            lassign $drop dx y1 y2
            if {abs($x - $dx) < 0.9 && $yt > $y1 - 0.5 && $yt < $y2 + 0.5} { return 0 }
        }
    }
    return 1
}

# upper row: deep n-well devices and the transfer PMOS
set row_y 0.0
set lift m3
set cursor -0.8

# shared deep n-well, p-well at VDD
mos MN1 nfet_01v8 VDD v1 v2
mos MR1 nfet_01v8 VDD v1 nr1
mos MN3 nfet_01v8 VDD va vb
mos MQ1 nfet_01v8 VDD nb1 nb2
mos MS1 nfet_01v8 VDD nr1 v1
mos MN5 nfet_01v8 VDD gp1 va
set well_edge [expr {$cursor - 1.7}]
box values [i $well_edge] [i -6.2] [i [expr {-$well_edge}]] [i 6.2]
sky130::deep_nwell_draw
foreach level {mcon v1 v2} { bothvia $level [expr {$well_edge + 0.9}] 6.23 }
riser vout [expr {$well_edge + 0.9}] 6.23
guard [expr {$well_edge - 3.0}] -8.0 [expr {3.0 - $well_edge}] 8.0 [expr {$well_edge - 1.0}]

# bypass in its own deep n-well, p-well at v1
# Two deep n-wells must be 6.3 um apart, and the n-well of MP1 keeps 4.5 um
# from a deep n-well.
set bypass_right [expr {$well_edge - 6.5}]
set cursor [expr {$bypass_right - 0.7}]
mos MB1 nfet_01v8_lvt v1 vout nb1
set bypass_left [expr {$cursor - 1.7}]
deep_well $bypass_left $bypass_right -6.2 6.2

# n-well at vout
set cursor [expr {$bypass_left - 4.5}]
mos MP1 pfet_01v8 vout v1 gp1
mos MP5 pfet_01v8 vout gp1 va

# hold-downs on the substrate, beyond the transfer PMOS
# Their drains rise in met3 to the bottom plate tracks, past tracks where the
# lower row lands, so the lower row keeps clear of them as it does of the drops.
set cursor [expr {$cursor - 1.0}]
set hold_first [llength $risers]
mos MHD1_1 nfet_01v8 VSS b1_1 hold1_1
mos MHD1_2 nfet_01v8 VSS b1_2 hold1_2
mos MHD1_3 nfet_01v8 VSS b1_3 hold1_3
set upper_end $cursor

# lower row: plate drivers and kick inverters, rising in met4
set ring_ties [list 0.0 [expr {$bypass_right + 1.5}]]
set index 0
foreach r $risers {
    lassign $r net x y0
    if {$net eq "VSS" || $index >= $hold_first} { lappend drops [list $x $y0 [dict get $track_y $net]] }
    incr index
}
foreach x $ring_ties { lappend drops [list $x 9.5 [dict get $track_y VSS]] }
set row_y -19.0
set lift m4
set cursor -0.8

# n-well at VDD
mos MPU1_0 pfet_01v8_hvt VDD b1 up1_n0
mos MPU1_1 pfet_01v8_hvt VDD b1_1 up1_n1
mos MPU1_2 pfet_01v8_hvt VDD b1_2 up1_n2
mos MPU1_3 pfet_01v8_hvt VDD b1_3 up1_n3
mos MPA pfet_01v8_hvt VDD bottom_a cka_n
mos MKP1 pfet_01v8_hvt VDD kb1 kick1_n
mos MRKP1 pfet_01v8_hvt VDD kr1 refill1_n

# substrate at VSS
set cursor [expr {$cursor - 1.0}]
mos MND1_0 nfet_01v8 VSS b1 down1_0
mos MND1_1 nfet_01v8 VSS b1_1 down1_1
mos MND1_2 nfet_01v8 VSS b1_2 down1_2
mos MND1_3 nfet_01v8 VSS b1_3 down1_3
mos MNA nfet_01v8 VSS bottom_a cka_n
mos MKN1 nfet_01v8 VSS kb1 kick1_n
mos MRKN1 nfet_01v8 VSS kr1 refill1_n
set lower_end $cursor

# p-tap guard ring around both rows
set row_end [expr {min($upper_end, $lower_end) - 1.5}]
set lower_bottom [expr {$row_y - 6.5}]
box values [i $row_end] [i $lower_bottom] [i [expr {-$row_end}]] [i 9.5]
sky130::subconn_guard_draw
foreach x $ring_ties {
    foreach level {mcon v1 v2} { bothvia $level $x 9.5 }
}
riser VSS 0.0 9.5 0
riser VSS [lindex $ring_ties 1] 9.5

# MIM capacitors from Magic's generator, placed on the left and mirrored
# In a column the generator joins the top plates with a met4 bar through the
# unit centres, 0.73 um left of the met3 centre, and the bottom plates with a
# bar on the right edge. Both bars stop 0.6 um past the met3 plate.
proc mim {name side ny x y} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $side l $side nx 1 ny $ny
    place_mirrored $name [generated $name] $x $y
}

# flying capacitor: group 3 in the outer column, groups 0, 1 and 2 stacked
# from the bottom of the inner column
# Units sit on a pitch of side + 3.06 um across and side + 1.6 um up. Groups
# in a column are 3 um apart, so that the bottom plate bars of groups 1 and 2
# can step towards the axis and pass the groups below.
set row_pitch [expr {$unit_side + 1.6}]
set group_gap 3.0
set array_bottom [expr {$drop_y + 3.0}]

set group_x [list $inner_x $inner_x $inner_x $outer_x]
set bottom $array_bottom
set array_top $array_bottom
set group_bottoms {}
foreach group {0 1 2 3} units $group_units column_x $group_x {
    if {$group == 3} { set bottom $array_bottom }
    set height [expr {$units * $row_pitch - 1.2}]
    mim C1_$group $unit_side $units $column_x [expr {$bottom + $height / 2.0}]
    lappend group_bottoms $bottom
    set array_top [expr {max($array_top, $bottom + $height)}]
    set bottom [expr {$bottom + $height + $group_gap}]
}

# top plates: each column's bar runs the full height down to a met3 strap,
# which drops to v1 beyond the rows
set strap_y [expr {$drop_y + 1.2}]
set v1_x [expr {min($row_end, $outer_x - $plate_half) - 1.5}]
foreach column_x [list $inner_x $outer_x] {
    set x [expr {$column_x + $top_bar_x}]
    both m4 [expr {$x - 0.26}] $strap_y [expr {$x + 0.26}] [expr {$array_top - 10.0}]
    bothvia v3 $x $strap_y
}
both m3 [expr {$v1_x - 0.2}] [expr {$strap_y - 0.2}] [expr {$inner_x + $top_bar_x}] [expr {$strap_y + 0.2}]
riser v1 $v1_x $strap_y

# bottom plates: group 3 drops straight down the column gap, group 0 straight
# down its bar, groups 1 and 2 step 1.2 and 2.4 um towards the axis first
set x [expr {$outer_x + $unit_side / 2.0 + 0.67}]
both m4 [expr {$x - 0.26}] $drop_y [expr {$x + 0.26}] [expr {$array_bottom + 1.0}]
bothvia v3 $x $drop_y
riser b1_3 $x $drop_y
foreach group {0 1 2} net {b1 b1_1 b1_2} {
    set x [expr {$bar_x + 1.2 * $group}]
    set start [lindex $group_bottoms $group]
    if {$group > 0} {
        set step [expr {$start - 1.5}]
        both m4 [expr {$bar_x - 0.26}] [expr {$step - 0.26}] [expr {$x + 0.26}] [expr {$step + 0.26}]
        both m4 [expr {$bar_x - 0.26}] $step [expr {$bar_x + 0.26}] [expr {$start + 1.0}]
    } else {
        set step [expr {$start + 1.0}]
    }
    both m4 [expr {$x - 0.26}] $drop_y [expr {$x + 0.26}] $step
    bothvia v3 $x $drop_y
    riser $net $x $drop_y
}

# small capacitors under the lower row
# Their plates climb in met4 to a met3 run each, and the runs lead out to
# lanes beyond both rows, which rise in met4 to the tracks.
set lane_x [expr {$v1_x - 1.0}]
set run_y [expr {$lower_bottom - 1.5}]
set cap_top [expr {$run_y - 6 * 1.0 - 1.5}]
set cap_x -1.5
foreach {name side top_net bottom_net} [list CR1 $cr_side nr1 kr1 CN1 $cn_side nb1 kb1 CA $ca_side va bottom_a] {
    set half [expr {$side / 2.0}]
    set x [expr {$cap_x - $half - 1.5}]
    set y [expr {$cap_top - $half - 0.2}]
    mim $name $side 1 $x $y
    set cap_x [expr {$x - $half - 1.5}]
    foreach net [list $top_net $bottom_net] terminal [list [expr {$x - 0.73}] [expr {$x + $half + 0.67}]] {
        both m4 [expr {$terminal - 0.24}] [expr {$cap_top - 0.9}] [expr {$terminal + 0.24}] $run_y
        bothvia v3 $terminal $run_y
        both m3 $lane_x [expr {$run_y - 0.2}] $terminal [expr {$run_y + 0.2}]
        bothvia v3 $lane_x $run_y
        riser $net $lane_x $run_y 1 m4
        set lane_x [expr {$lane_x - 1.0}]
        set run_y [expr {$run_y - 1.0}]
    }
}
set edge [expr {$lane_x - 0.5}]

# risers and tracks
foreach r $risers {
    lassign $r net x y0 layer
    set yt [dict get $track_y $net]
    if {$layer eq "m4"} {
        via v3 $x $y0
        rect m4 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $yt
        via v3 $x $yt
    } else {
        rect m3 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $yt
    }
    via v2 $x $yt
}

# risers of one net that land close together are joined in met3
foreach net [dict keys $track_y] {
    set xs {}
    foreach r $risers {
        if {[lindex $r 0] eq $net} { lappend xs [lindex $r 1] }
    }
    set xs [lsort -real $xs]
    set yt [dict get $track_y $net]
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        if {$b - $a >= 1.2} continue
        set between 0
        foreach r $risers {
            lassign $r other x y0 layer
            if {$other eq $net || $layer ne "m3" || $x <= $a - 0.5 || $x >= $b + 0.5} continue
            set y1 [dict get $track_y $other]
            if {$yt > min($y0, $y1) && $yt < max($y0, $y1)} { set between 1 }
        }
        if {!$between} { rect m3 $a [expr {$yt - 0.25}] $b [expr {$yt + 0.25}] }
    }
}
set left_ports {VDD VSS vout v1 gp1 b1 cka_n kick1_n refill1_n
    up1_n0 up1_n1 up1_n2 up1_n3 down1_0 down1_1 down1_2 down1_3 hold1_1 hold1_2 hold1_3}
set right_ports {v2 gp2 b2 ckb_n kick2_n refill2_n
    up2_n0 up2_n1 up2_n2 up2_n3 down2_0 down2_1 down2_2 down2_3 hold2_1 hold2_2 hold2_3}
foreach net [dict keys $track_y] {
    set yt [dict get $track_y $net]
    set xs {}
    foreach r $risers {
        if {[lindex $r 0] eq $net} { lappend xs [lindex $r 1] }
    }
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    set half [expr {$net in $supplies ? 0.5 : 0.25}]

    # ports reach the side of the cell that their branch is on, supplies both
    if {$net in $left_ports} { set x1 $edge }
    if {$net in $right_ports || $net in $supplies} { set x2 [expr {-$edge}] }
    rect m2 [expr {$x1 - 0.2}] [expr {$yt - $half}] [expr {$x2 + 0.2}] [expr {$yt + $half}]
    if {$net in $left_ports || $net in $right_ports} {
        set xl [expr {$net in $right_ports ? $x2 - 0.8 : $x1 - 0.2}]
        rect m2 $xl [expr {$yt - $half}] [expr {$xl + 1.0}] [expr {$yt + $half}]
        label $net c m2
        port make
    }
}

select top cell
writeall force
gds write lift_core
quit -noprompt
