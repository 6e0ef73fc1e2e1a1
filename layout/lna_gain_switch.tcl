source layout/primitives.tcl

# sizes in um, in the order of netlist/lna_gain_switch.spice
set segment_w 0.5
set segment_l {10 5 2.5}
set coupling 13
set switch_l 0.13
set switch_w {1 1 2}
set hold_w 0.5
set hold_l 18

set cell lna_gain_switch
set passive {guard 0 bar 0 doports 0}

foreach i {0 1 2} {
    device ${cell}_rk$i rppd [concat $passive w $segment_w l [lindex $segment_l $i]]
    device ${cell}_sw$i sg13_lv_nmos [list w [lindex $switch_w $i] l $switch_l nf 1 topc 0 botc 1 viasrc 0 viadrn 0 doports 0]
}
device ${cell}_hold rhigh [concat $passive w $hold_w l $hold_l]
device ${cell}_coupling cap_cmim [list w $coupling l $coupling doports 0]

# a box turned as by place with orientation 90, (x, y) to (y, -x)
proc turn {box} {
    lassign $box x1 y1 x2 y2
    return [list $y1 [expr {-$x2}] $y2 [expr {-$x1}]]
}

# the kit's PCell also puts EXTBlock over the salicide block of the body, 0.2 um
# past the poly, which resistor_marks leaves at 0.18
proc body_mark {body x y} {
    lassign $body x1 y1 x2 y2
    return [list {111 0} [expr {$x + $x1}] [expr {$y + $y1 - 0.2}] [expr {$x + $x2}] [expr {$y + $y2 + 0.2}]]
}

# measurements, with the segments laid on their side and the holds upright
set plate [lindex [extent ${cell}_coupling m5] 2]
set top_plate [lindex [extent ${cell}_coupling mimcc] 2]
foreach kind [list ${cell}_rk0 ${cell}_rk1 ${cell}_rk2] {
    set poly($kind) [turn [extent $kind poly,pc,pres,xres]]
    set body($kind) [turn [extent $kind pres,xres]]
    lassign [extent $kind m2 top] x1 y1 x2 y2
    set pad($kind) [expr {($y1 + $y2) / 2}]
}
set hold ${cell}_hold
set hold_poly [extent $hold poly,pc,pres,xres]
set hold_body [extent $hold pres,xres]
set hold_reach [lindex $hold_poly 3]
lassign [extent $hold m2 top] x1 y1 x2 y2
set hold_pad [expr {($y1 + $y2) / 2}]
foreach i {0 1 2} {
    lassign [extent ${cell}_sw$i pc] x1 y1 x2 y2
    set gate($i) [expr {($y1 + $y2) / 2}]
    lassign [extent ${cell}_sw$i ndc] x1 y1 x2 y2
    set reach($i) $y2
}
lassign [extent ${cell}_sw0 ndc] x1 y1 x2 y2
set strip [expr {$x2 - 0.08}]

# floorplan: ca caps in the bottom row, cb caps in the top row, segments and switches
# in the band between. Each column's holds stand in the gap to its right, the ca hold
# down to the bottom and the cb hold up to the top, with the knob wire and a vss spine
# beside them. The two holds end to end set the height.
set width [expr {2 * $plate}]
set left 2.4
set bottom 1.0
set switch_gap 0.9
set band_y [expr {$bottom + $width}]
set switch_y [expr {2 * $hold_reach + $switch_gap + 0.35}]
set height [expr {2 * $switch_y}]
set upper_y [expr {$height - 0.6 - $width}]
set segment_dx 1.0
set knob_dx 0.45
set hold_dx 1.5
set spine_dx 2.4
set pitch [expr {$width + $spine_dx + 0.5}]
set out_y [expr {$switch_y + 0.5}]
set fb_pin_y [expr {$switch_y - 0.5}]

set stack_low [expr {$band_y + 0.95}]
set stack_k1 [expr {$band_y + 0.9}]
set segment_y [expr {$band_y + 2.4}]
set fb_y [expr {$band_y + 3.4}]
set stack_k3 [expr {$upper_y - 0.9}]
set hold_a_y [expr {$switch_y - $switch_gap - $hold_reach}]
set hold_b_y [expr {$switch_y + $switch_gap + $hold_reach}]
set hold_a_top [expr {$hold_a_y + $hold_pad}]
set hold_b_low [expr {$hold_b_y - $hold_pad}]
set vss_y [expr {$hold_a_y - $hold_pad}]
set rail_y [expr {($hold_b_low + $stack_k3) / 2}]

cellname create $cell
load $cell
set marks {}

# coupling caps
foreach i {0 1 2} {
    set x($i) [expr {$left + $i * $pitch}]
    place ${cell}_coupling [expr {$x($i) + $plate}] [expr {$bottom + $plate}]
    place ${cell}_coupling [expr {$x($i) + $plate}] [expr {$upper_y + $plate}]
}

foreach i {0 1 2} {
    set x0 $x($i)
    set edge [expr {$x0 + $width}]
    set rk ${cell}_rk$i

    # holds, ca's below the switch and cb's above it
    set hold_x [expr {$edge + $hold_dx}]
    foreach y [list $hold_a_y $hold_b_y] {
        place $hold $hold_x $y
        lappend marks {*}[resistor_marks $hold_poly $hold_x $y rhigh] {*}[body_mark $hold_body $hold_x $y]
    }

    # switch on its side between the hold ends, gate contact to the left, drain below
    set switch_x [expr {$hold_x - $reach($i) + 0.13}]
    place ${cell}_sw$i $switch_x $switch_y 90
    set gate_x [expr {$switch_x + $gate($i)}]
    rect m1 [expr {$hold_x - 0.13}] [expr {$hold_a_top - 0.13}] [expr {$hold_x + 0.13}] [expr {$switch_y - $strip}]
    rect m1 [expr {$hold_x - 0.13}] [expr {$switch_y + $strip}] [expr {$hold_x + 0.13}] [expr {$hold_b_low + 0.13}]

    # segment from fb to a topmetal1 tab of the ca top plate. Magic leaves 0.2 um of
    # topmetal1 around its via5 cuts and TV1.d asks for 0.42, so the tab is drawn wider.
    set segment_x [expr {$x0 + $segment_dx - [lindex $poly($rk) 0]}]
    place $rk $segment_x $segment_y 90
    lappend marks {*}[resistor_marks $poly($rk) $segment_x $segment_y] {*}[body_mark $body($rk) $segment_x $segment_y]
    set fb_x($i) [expr {$segment_x - $pad($rk)}]
    set k1_x [expr {$segment_x + $pad($rk)}]
    rect m2 [expr {$k1_x - 0.15}] $stack_k1 [expr {$k1_x + 0.15}] $segment_y
    square {via2 via3 via4 via5} $k1_x $stack_k1 0.8
    rect m6 [expr {$k1_x - 0.85}] [expr {$band_y - ($plate - $top_plate) - 0.6}] [expr {$k1_x + 0.85}] [expr {$stack_k1 + 0.7}]
    name k${i}1 m2 $k1_x [expr {$segment_y - 0.6}]

    # drain from the ca hold to a metal5 tab of the ca bottom plate, with via4 more
    # than 0.81 um off the MIM (magic's MIM.i). It runs in metal1 under the knob wire.
    set tab_x [expr {$edge - 0.8}]
    rect m1 [expr {$tab_x - 0.15}] [expr {$hold_a_top - 0.13}] [expr {$hold_x + 0.13}] [expr {$hold_a_top + 0.13}]
    square {via1 m2} $tab_x $hold_a_top
    square m2 $hold_x $hold_a_top 0.4
    rect m2 [expr {$tab_x - 0.15}] $stack_low [expr {$tab_x + 0.15}] [expr {$hold_a_top + 0.15}]
    square {via2 via3 via4} $tab_x $stack_low 0.8
    rect m5 [expr {$tab_x - 0.5}] [expr {$band_y - 0.5}] [expr {$tab_x + 0.5}] [expr {$stack_low + 0.4}]
    name k${i}2 m2 $tab_x [expr {$stack_low + 1.0}]

    # source from the cb hold to a topmetal1 tab of the cb top plate
    set tab_x [expr {$edge - 1.9}]
    rect m2 [expr {$tab_x - 0.15}] [expr {$hold_b_low - 0.15}] [expr {$hold_x + 0.15}] [expr {$hold_b_low + 0.15}]
    rect m2 [expr {$tab_x - 0.15}] [expr {$hold_b_low - 0.15}] [expr {$tab_x + 0.15}] $stack_k3
    square {via2 via3 via4 via5} $tab_x $stack_k3 0.8
    rect m6 [expr {$tab_x - 0.85}] [expr {$stack_k3 - 0.7}] [expr {$tab_x + 0.85}] [expr {$upper_y + ($plate - $top_plate) + 0.5}]
    name k${i}3 m2 $tab_x [expr {$hold_b_low + 1.0}]

    # fb on the segment's far end
    square m2 $fb_x($i) $segment_y 0.4
    square via2 $fb_x($i) $segment_y
    rect m3 [expr {$fb_x($i) - 0.15}] [expr {$segment_y - 0.15}] [expr {$fb_x($i) + 0.15}] [expr {$fb_y + 0.15}]

    # vss spine from the outer hold ends, with a substrate tie beside the switch that
    # keeps every n+ diffusion within 20 um of a tie (LU.b)
    set spine_x [expr {$edge + $spine_dx}]
    set spine_low [expr {$i == 2 ? 0 : $vss_y - 0.15}]
    set spine_top [expr {$hold_b_y + $hold_pad}]
    rect m2 [expr {$spine_x - 0.15}] $spine_low [expr {$spine_x + 0.15}] [expr {$spine_top + 0.15}]
    rect m2 $hold_x [expr {$vss_y - 0.15}] $spine_x [expr {$vss_y + 0.15}]
    rect m2 $hold_x [expr {$spine_top - 0.15}] $spine_x [expr {$spine_top + 0.15}]
    square via2 $spine_x $rail_y
    rect psd [expr {$spine_x - 0.35}] [expr {$switch_y - 0.35}] [expr {$spine_x + 0.35}] [expr {$switch_y + 0.35}]
    square psc $spine_x $switch_y
    square m1 $spine_x $switch_y 0.5
    square via1 $spine_x $switch_y
    set spine($i) $spine_x

    # knob up the gap to the gate
    set knob_x [expr {$edge + $knob_dx}]
    rect m2 [expr {$knob_x - 0.15}] 0 [expr {$knob_x + 0.15}] [expr {$switch_y + 0.15}]
    rect m2 [expr {min($knob_x, $gate_x) - 0.15}] [expr {$switch_y - 0.15}] [expr {max($knob_x, $gate_x) + 0.15}] [expr {$switch_y + 0.15}]
    set knob_pin($i) $knob_x
}
set total [expr {$spine(2) + 0.6}]

# fb rail and vss rail in metal3. The vss rail crosses the band clear of the plates,
# because a rail along the plate edges adds to the load of the inner nets.
rect m3 0 [expr {$fb_y - 0.15}] [expr {$fb_x(2) + 0.15}] [expr {$fb_y + 0.15}]
rect m3 0 [expr {$fb_y - 0.15}] 1.0 [expr {$fb_pin_y + 0.15}]
rect m3 [expr {$spine(0) - 0.15}] [expr {$rail_y - 0.15}] [expr {$spine(2) + 0.15}] [expr {$rail_y + 0.15}]

# out: the cb bottom plates bridged in metal5, and from cb0 down the left edge
foreach i {0 1} {
    rect m5 [expr {$x($i) + $width - 0.5}] $upper_y [expr {$x([expr {$i + 1}]) + 0.5}] [expr {$upper_y + 3.0}]
}
rect m5 0.4 [expr {$out_y - 0.4}] 1.4 [expr {$upper_y + 3.0}]
rect m5 0.4 $upper_y [expr {$left + 1.0}] [expr {$upper_y + 3.0}]
square {via3 via4} 0.9 $out_y 0.8

# pins in the order of the schematic, out and fb at the middle of the left edge, facing
# the core's out and sum
pin out m3 0 [expr {$out_y - 0.2}] 1.3 [expr {$out_y + 0.2}]
pin fb m3 0 [expr {$fb_pin_y - 0.15}] 1.0 [expr {$fb_pin_y + 0.15}]
foreach i {0 1 2} {
    pin knob$i m2 [expr {$knob_pin($i) - 0.2}] 0 [expr {$knob_pin($i) + 0.2}] 1.0
}
pin vss m2 [expr {$spine(2) - 0.2}] 0 [expr {$spine(2) + 0.2}] 1.0
boundary 0 0 $total $height

finish $cell $marks
