# run from build/layout with the sky130A magicrc, headless
units internal
snap internal
drc off
load lift_core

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
        v3   { square m3 $x $y 0.45; square m4 $x $y 0.45; square via3 $x $y 0.32 }
    }
}

proc bothvia {level x y} {
    via $level $x $y
    via $level [expr {-$x}] $y
}

# channel tracks, one a net, from the row of devices up to the capacitor arrays
set tracks {cka_n weak1_n down1 up1_n bottom_a gp1 va vb VSS VDD vout b1 v2 v1}
set track_y {}
set y 12.0
foreach net $tracks {
    dict set track_y $net $y
    set y [expr {$y + 1.6}]
}
foreach {left right} {weak1_n weak2_n down1 down2 up1_n up2_n bottom_a bottom_b gp1 gp2 cka_n ckb_n b1 b2} {
    dict set track_y $right [dict get $track_y $left]
}
set mirror_net {v1 v2 v2 v1 va vb vb va gp1 gp2 b1 b2 bottom_a bottom_b up1_n up2_n
    down1 down2 weak1_n weak2_n cka_n ckb_n VDD VDD VSS VSS vout vout}
set risers {}

# a met3 riser from y0 to the net's track, on the left and mirrored on the right
proc riser {net x y0 {mirrored 1}} {
    global risers mirror_net
    lappend risers [list $net $x $y0]
    if {$mirrored} {
        lappend risers [list [dict get $mirror_net $net] [expr {-$x}] $y0]
    }
}

# the cell just generated as NAME, placed at (x, y) and mirrored at (-x, y)
proc place_mirrored {name x y} {
    select cell $name
    set def [instance list celldef]
    delete
    getcell $def child 0 0 parent [i $x] [i $y]
    identify $name
    getcell $def h child 0 0 parent [i [expr {-$x}]] [i $y]
    identify ${name}_mirror
    select clear
    return $def
}

# transistor from Magic's own generator, centred at (x, y)
# Even diffusion stripes are the source, tied to the guard ring, odd stripes
# the drain. Gate contacts of a 0.15 um device alternate top and bottom, so
# a met1 bar on each side and a connector join them.
proc mos {name type w l nf x y source drain gate} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf guard 1
    set def [place_mirrored $name $x $y]

    set ring [cellname property $def FIXED_BBOX]
    set ring_x [expr {[lindex $ring 0] / 200.0}]
    set half_width [expr {-$ring_x + 0.8}]
    set pitch [expr {max($l, 0.19) + 0.29}]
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
    both li [expr {$x + $ring_x}] -0.085 $s0 0.085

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
    riser $source $xs [expr {$y + $ys}]
    riser $drain $xd [expr {$y + $yd}]

    # gate
    if {$nf == 1} {
        set xg [lindex $gates 0]

        # the unused bottom contact is below the met1 minimum area on its own
        both m1 [expr {$xg - 0.145}] [expr {$y - $yt - 0.215}] [expr {$xg + 0.145}] [expr {$y - $yt + 0.115}]
    } else {
        set xg [lindex $gates [expr {$nf % 2 == 0 ? $nf - 1 : $nf - 2}]]
        set xc [expr {$s0 - 0.115 - 0.25}]
        both m1 [expr {$xc - 0.23}] [expr {$y - $yt - 0.115}] $xc [expr {$y + $yt + 0.21}]
        both m1 [expr {$xc - 0.23}] [expr {$y + $yt - 0.115}] [expr {$xg + 0.16}] [expr {$y + $yt + 0.21}]
        both m1 [expr {$xc - 0.23}] [expr {$y - $yt - 0.115}] [expr {[lindex $gates end] + 0.145}] [expr {$y - $yt + 0.115}]
    }
    bothvia v1 $xg [expr {$y + $yt + 0.05}]
    both m2 [expr {$xg - 0.16}] [expr {$y + $yt + 0.05}] [expr {$xg + 0.16}] [expr {$y + $yt + 0.75}]
    bothvia v2 $xg [expr {$y + $yt + 0.75}]
    riser $gate $xg [expr {$y + $yt + 0.75}]
}

# deep n-well: MN1 to MN6, p-well at VDD
mos MN1 nfet_01v8 4 0.15 2 -3.0 0 VDD v1 v2
mos MN3 nfet_01v8 0.84 0.15 1 -8.0 0 VDD va vb
mos MN5 nfet_01v8 2 0.15 1 -13.0 0 VDD gp1 va

# n-well at vout
mos MP1 pfet_01v8 5 0.15 2 -26.0 0 vout v1 gp1
mos MP5 pfet_01v8_hvt 2 0.15 1 -31.0 0 vout gp1 va

# n-well at VDD
mos MPU1 pfet_01v8_hvt 5 0.15 5 -37.0 0 VDD b1 up1_n
mos MPW1 pfet_01v8_hvt 0.42 2 1 -43.5 0 VDD b1 weak1_n
mos MPA pfet_01v8_hvt 2 0.15 1 -49.0 0 VDD bottom_a cka_n

# substrate at VSS
mos MND1 nfet_01v8 5 0.15 2 -54.0 0 VSS b1 down1
mos MNA nfet_01v8 1 0.15 1 -58.5 0 VSS bottom_a cka_n

# deep n-well with its n-well ring, tied to vout
box values [i -16.5] [i -6.2] [i 16.5] [i 6.2]
sky130::deep_nwell_draw
bothvia mcon -15.6 6.23
bothvia v1 -15.6 6.23
bothvia v2 -15.6 6.23
riser vout -15.6 6.23

# p-tap guard rings at VSS: around the deep n-well and around the row
box values [i -19.5] [i -8.0] [i 19.5] [i 8.0]
sky130::subconn_guard_draw
bothvia mcon -17.5 8.0
bothvia v1 -17.5 8.0
bothvia v2 -17.5 8.0
riser VSS -17.5 8.0
box values [i -61.5] [i -10.0] [i 61.5] [i 9.5]
sky130::subconn_guard_draw
foreach x {0.0 -20.5} {
    bothvia mcon $x 9.5
    bothvia v1 $x 9.5
    bothvia v2 $x 9.5
}
riser VSS 0.0 9.5 0
riser VSS -20.5 9.5

# MIM capacitors, placed on the left and mirrored
# In an array the generator joins each column's top plates with a met4 bar
# through the unit centres and its bottom plates with a bar on the right edge;
# the bars stop 0.6 um past the met3 plate.
proc mim {name w l nx ny x y} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l nx $nx ny $ny
    place_mirrored $name $x $y
}

# C1 and C2: 2 x 11 units each
# Units sit on a pitch of w + 3.06 um across and l + 1.6 um up; the met3
# plate reaches 0.2 um past the MIM layer except on the side of the bottom
# plate bar.
set array_x -34.5
set array_bottom 38.0
set pitch [expr {30 + 3.06}]
set array_half_width [expr {$pitch - 0.6}]
set array_half_height [expr {(11 * (30 + 1.6) - 1.6) / 2.0 + 0.2}]
set array_y [expr {$array_bottom + $array_half_height}]
set array_top [expr {$array_y + $array_half_height}]
mim C1 30 30 2 11 $array_x $array_y
set left_edge [expr {$array_x - $array_half_width}]
set right_edge [expr {$array_x + $array_half_width}]

# top plates to v1 below the array
set strap_bottom [expr {$array_bottom - 0.6 - 1.5}]
both m4 $left_edge $strap_bottom $right_edge [expr {$strap_bottom + 1.0}]
foreach column {-0.5 0.5} {
    set unit_x [expr {$array_x + $column * $pitch}]
    both m4 [expr {$unit_x - 0.99}] $strap_bottom [expr {$unit_x - 0.47}] $array_bottom
}
foreach x {-12.0 -22.0 -36.0 -48.0 -60.0} {
    bothvia v3 $x [expr {$strap_bottom + 0.5}]
    riser v1 $x [expr {$strap_bottom + 0.5}]
}

# bottom plates to b1 above the array, then down the outer side
set strap_top [expr {$array_top + 0.6 + 1.5}]
set descent [expr {$left_edge - 2.5}]
both m4 [expr {$descent - 1.0}] [expr {$strap_top - 1.0}] $right_edge $strap_top
foreach column {-0.5 0.5} {
    set unit_x [expr {$array_x + $column * $pitch}]
    both m4 [expr {$unit_x + 15.41}] $array_top [expr {$unit_x + 15.93}] $strap_top
}
set b1_y [dict get $track_y b1]
both m4 [expr {$descent - 1.0}] [expr {$b1_y + 1.2}] [expr {$descent + 1.0}] $strap_top
bothvia v3 $descent [expr {$b1_y + 1.2}]
riser b1 $descent [expr {$b1_y + 1.2}]

# CA and CB: one 22 x 22 unit each, outside the row
set ca_x -75.0
set ca_y -4.0
mim CA 22 22 1 1 $ca_x $ca_y
set ca_top [expr {$ca_y + 11.2}]
foreach {net x} [list va [expr {$ca_x - 0.73}] bottom_a [expr {$ca_x + 11.67}]] {
    both m4 [expr {$x - 0.24}] [expr {$ca_top - 0.7}] [expr {$x + 0.24}] [expr {$ca_top + 2.8}]
    bothvia v3 $x [expr {$ca_top + 2.57}]
    riser $net $x [expr {$ca_top + 2.57}]
}

# risers and tracks
set span {}
foreach r $risers {
    lassign $r net x y0
    set yt [dict get $track_y $net]
    rect m3 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $yt
    via v2 $x $yt
}
set edge [expr {$ca_x - 13.0}]
set ports {VDD VSS vout up1_n down1 weak1_n up2_n down2 weak2_n cka_n ckb_n v1 v2 gp1 gp2 b1 b2}
foreach net [dict keys $track_y] {
    set yt [dict get $track_y $net]
    set xs {}
    foreach r $risers {
        if {[lindex $r 0] eq $net} { lappend xs [lindex $r 1] }
    }
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    set half [expr {$net in {VDD VSS vout} ? 0.5 : 0.25}]

    # ports reach the side of the cell that their branch is on
    if {$net in $ports} {
        if {$x2 <= 0 || $net in {VDD VSS vout v1 va}} { set x1 $edge }
        if {$x1 >= 0 || $net in {VDD VSS vout v2 vb}} { set x2 [expr {-$edge}] }
    }
    rect m2 [expr {$x1 - 0.2}] [expr {$yt - $half}] [expr {$x2 + 0.2}] [expr {$yt + $half}]
    if {$net in $ports} {
        set xl [expr {$x1 < 0 ? $x1 : $x2 - 1.0}]
        rect m2 $xl [expr {$yt - $half}] [expr {$xl + 1.0}] [expr {$yt + $half}]
        label $net c m2
        port make
    }
}

select top cell
writeall force
gds write lift_core
quit -noprompt
