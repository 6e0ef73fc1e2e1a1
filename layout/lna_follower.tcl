source layout/primitives.tcl

# sizes in um, as in netlist/lna_follower.spice
set follower_w 20
set follower_l 0.13
set follower_ng 4
set load_w 4
set load_l 42
set top_l 6
set bottom_l 68
set divider_w 0.5
set coupling_w 20

# a box of a cell's own um as place turns it with orientation 90
proc turn {box} {
    lassign $box x1 y1 x2 y2
    return [list $y1 [expr {-$x2}] $y2 [expr {-$x1}]]
}

# resistor_marks stops EXTBlock 0.18 um past the poly, while the kit's pcell takes
# it 0.2 um past the body across its width, over the salicide block. Both boxes are
# written, so that the marks are the pcell's.
proc kit_marks {poly body x y kind} {
    set marks [resistor_marks $poly $x $y $kind]
    lassign $body x1 y1 x2 y2
    if {$x2 - $x1 < $y2 - $y1} {
        set x1 [expr {$x1 - 0.2}]
        set x2 [expr {$x2 + 0.2}]
    } else {
        set y1 [expr {$y1 - 0.2}]
        set y2 [expr {$y2 + 0.2}]
    }
    lappend marks {111 0} [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]
    return $marks
}

# device cells; every strip has its metal2 and a full column of via1, so that a
# strip carries its two fingers' share of the fast corner's 0.5 mA in metal2
set passive {guard 0 bar 0 doports 0}
device lna_follower_m1 sg13_lv_nmos [list w [expr {double($follower_w) / $follower_ng}] l $follower_l nf $follower_ng \
    topc 1 botc 0 conn_gates 1 viagate 0 viasrc 100 viadrn 100 doports 0]
device lna_follower_rs rppd [concat $passive w $load_w l $load_l]
device lna_follower_rt rhigh [concat $passive w $divider_w l $top_l]
device lna_follower_rb rhigh [concat $passive w $divider_w l $bottom_l]
device lna_follower_cc cap_cmim [list w $coupling_w l $coupling_w doports 0]
device lna_follower_cout cap_cmim [list w $coupling_w l $coupling_w doports 0]

# measurements; rs and rb lie on their side, with their own top pads on the right
set diff [extent lna_follower_m1 ndiff,ndc,nfet]
set strips [extent lna_follower_m1 m2]
set gate_line [extent lna_follower_m1 pc]
set pitch [expr {$follower_l + 2 * [dict get $sg13g2::ruleset gate_to_diffcont]}]
set first [expr {[lindex $diff 0] + [dict get $sg13g2::ruleset diff_surround] + [dict get $sg13g2::ruleset contact_size] / 2}]
foreach cell {rs rb} layer {pres xres} {
    set poly($cell) [turn [extent lna_follower_$cell poly,pc,pres,xres]]
    set body($cell) [turn [extent lna_follower_$cell $layer]]
    set right_pad($cell) [turn [extent lna_follower_$cell m2 top]]
    set left_pad($cell) [turn [extent lna_follower_$cell m2 bottom]]
}
set poly(rt) [extent lna_follower_rt poly,pc,pres,xres]
set body(rt) [extent lna_follower_rt xres]
set top_pad [extent lna_follower_rt m2 top]
set bottom_pad [extent lna_follower_rt m2 bottom]
set plate [extent lna_follower_cc m5]
set top_plate [extent lna_follower_cc mimcc]

# floorplan: the vss rail on the bottom edge, rb and then rs lying above it, and
# over them the follower with rt at the left, then cc, and cout at the right. rb's
# gate end lies under the follower, so that the 2.4 kohm drive sees a short gate
# node; vdd is on the top edge over the follower
set width 73.5
set height 33.5
set rail 1.5
set xn 8.0
set yn 13.5
set xt 2.19
set yt 19.85
set rb_x [expr {$xt - 0.19 - [lindex $poly(rb) 0]}]
set rb_y 3.0
set rs_x [expr {$xn + [lindex $strips 0] - [lindex $left_pad(rs) 0]}]
set rs_y 6.5
set cap_y [expr {10.0 - [lindex $plate 1]}]
set cc_x [expr {11.5 - [lindex $plate 0]}]
set cout_x [expr {$width - 1.0 - [lindex $plate 2]}]

cellname create lna_follower
load lna_follower
place lna_follower_rb $rb_x $rb_y 90
place lna_follower_rs $rs_x $rs_y 90
place lna_follower_rt $xt $yt 0
place lna_follower_m1 $xn $yn 0
place lna_follower_cc $cc_x $cap_y 0
place lna_follower_cout $cout_x $cap_y 0

# follower strips: the even ones (the ends included) are the source, down to the
# source bus, and the odd ones the drain, up to the drain bus
set strip_top [expr {$yn + [lindex $strips 3]}]
set strip_bottom [expr {$yn + [lindex $strips 1]}]
set drain_bus [expr {$yn + 2.9}]
set source_bus [expr {$yn - 2.9}]
for {set k 0} {$k <= $follower_ng} {incr k} {
    set x [expr {$xn + $first + $k * $pitch}]
    if {$k % 2 == 0} {
        rect m2 [expr {$x - 0.1}] [expr {$source_bus - 0.1}] [expr {$x + 0.1}] [expr {$strip_bottom + 0.1}]
    } else {
        rect m2 [expr {$x - 0.1}] [expr {$strip_top - 0.1}] [expr {$x + 0.1}] [expr {$drain_bus + 0.1}]
    }
}
set left [expr {$xn + [lindex $strips 0]}]
set right [expr {$xn + [lindex $strips 2]}]

# buses and risers of 0.6 um or more of metal2, at least 1.2 mA against 0.5 mA
rect m2 $left $drain_bus $right [expr {$drain_bus + 0.6}]
rect m2 [expr {$xn - 0.5}] $drain_bus [expr {$xn + 0.5}] [expr {$height - $rail + 0.1}]
rect m2 $left [expr {$source_bus - 0.9}] [expr {$xn + 3.3}] $source_bus

# source: down to the left pad of rs, and on metal3 under cc to a via stack
# beside the cout bottom plate
rect m2 $left [expr {$rs_y + [lindex $left_pad(rs) 1]}] [expr {$left + 0.9}] $source_bus
set tap_x [expr {$xn + 2.75}]
set tap_y [expr {$source_bus - 0.45}]
rect via2 [expr {$tap_x - 0.45}] [expr {$tap_y - 0.35}] [expr {$tap_x + 0.45}] [expr {$tap_y + 0.35}]
set plate_x1 [expr {$cout_x + [lindex $plate 0]}]
rect m3 [expr {$tap_x - 0.45}] [expr {$tap_y - 0.45}] [expr {$plate_x1 - 0.3}] [expr {$tap_y + 0.45}]
rect {via3 via4} [expr {$plate_x1 - 1.7}] [expr {$tap_y - 0.35}] [expr {$plate_x1 - 0.4}] [expr {$tap_y + 0.35}]
rect m5 [expr {$plate_x1 - 1.7}] [expr {$tap_y - 0.35}] [expr {$plate_x1 + 0.2}] [expr {$tap_y + 0.35}]

# gate: a via stack on the follower's gate line up to the cc top plate, and a
# metal2 spine from rb's left pad up to rt's bottom pad
set gate_y1 [expr {$yn + [lindex $gate_line 1]}]
set gate_y2 [expr {$yn + [lindex $gate_line 3]}]
set stack_x 4.6
set stack_y [expr {$gate_y1 - 0.6}]
rect m1 [expr {$stack_x - 0.7}] [expr {$stack_y - 0.7}] [expr {$stack_x + 0.7}] $gate_y2
rect m1 $stack_x $gate_y1 [expr {$xn + [lindex $gate_line 0] + 0.1}] $gate_y2
rect {via1 via2 via3 via4 via5} [expr {$stack_x - 0.6}] [expr {$stack_y - 0.6}] [expr {$stack_x + 0.6}] [expr {$stack_y + 0.6}]

# magic centres the topvia1 cut with as little as 0.1 um to the contact's edge, and
# TV1.d asks for 0.42 um of topmetal1 around it
rect m6 [expr {$stack_x - 1.05}] [expr {$stack_y - 1.05}] [expr {$cc_x + [lindex $top_plate 0] + 0.4}] [expr {$stack_y + 1.05}]

set spine_x1 [expr {$rb_x + [lindex $left_pad(rb) 0]}]
set spine_x2 [expr {$rb_x + [lindex $left_pad(rb) 2]}]
rect m2 $spine_x1 [expr {$rb_y + [lindex $left_pad(rb) 1]}] $spine_x2 [expr {$yt + [lindex $bottom_pad 3]}]
rect m2 $spine_x1 [expr {$stack_y - 0.2}] [expr {$stack_x + 0.6}] [expr {$stack_y + 0.2}]

# vdd: rt's top pad up to the rail
rect m2 [expr {$xt + [lindex $top_pad 0]}] [expr {$yt + [lindex $top_pad 1]}] [expr {$xt + [lindex $top_pad 2]}] [expr {$height - $rail + 0.1}]

# vss: the right pads of rb and rs down to the rail (rs crosses rb's body), and
# the substrate tie under the rail
set pad_x1 [expr {$rb_x + [lindex $right_pad(rb) 0]}]
rect m2 $pad_x1 [expr {$rail - 0.1}] [expr {$rb_x + [lindex $right_pad(rb) 2]}] [expr {$rb_y + [lindex $right_pad(rb) 3]}]
set pad_x1 [expr {$rs_x + [lindex $right_pad(rs) 0]}]
rect m2 $pad_x1 [expr {$rail - 0.1}] [expr {$pad_x1 + 1.1}] [expr {$rs_y + [lindex $right_pad(rs) 3]}]
rect psd 0.3 0.1 [expr {$width - 0.3}] 0.7
rect psc 0.4 0.2 [expr {$width - 0.4}] 0.6
rect m1 0 0 $width $rail
rect via1 0.4 0.9 [expr {$width - 0.4}] 1.3

# in along metal5 to the cc bottom plate, above rt
set in_y 25.0
rect m5 0 [expr {$in_y - 0.5}] [expr {$cc_x + [lindex $plate 0] + 0.2}] [expr {$in_y + 0.5}]

name gate m2 [expr {($spine_x1 + $spine_x2) / 2}] 9.0
name source m2 [expr {$left + 0.45}] 9.3
pin in m5 0 [expr {$in_y - 0.5}] 1.0 [expr {$in_y + 0.5}]
pin out m6 [expr {$cout_x + [lindex $top_plate 2] - 0.4}] [expr {$cap_y - 1.0}] $width [expr {$cap_y + 1.0}]
pin vdd m2 [expr {$xt - 0.4}] [expr {$height - $rail}] [expr {$xn + 1.0}] $height
pin vss m2 0 0 $width $rail
boundary 0 0 $width $height

set marks [concat \
    [kit_marks $poly(rb) $body(rb) $rb_x $rb_y rhigh] \
    [kit_marks $poly(rs) $body(rs) $rs_x $rs_y rppd] \
    [kit_marks $poly(rt) $body(rt) $xt $yt rhigh]]
finish lna_follower $marks
