source layout/primitives.tcl

# the drawn blocks, read as magic wrote them (their marks included)
set blocks {lna_core lna_rail lna_header lna_follower lna_gain_switch}
gds readonly true
foreach block $blocks {
    gds read build/layout/$block.gds
}
gds readonly false

# every block is drawn from its origin, so its boundary gives its size
proc size {block} {
    load $block
    lassign [property FIXED_BBOX] x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# a pin of a block in the block's own um, read once before the macro is drawn
proc pin_box {block name} {
    global pins
    if {![info exists pins($block,$name)]} {
        load $block
        select top cell
        findlabel $name
        set pins($block,$name) [box values]
    }
    return $pins($block,$name)
}

# a point of a block placed with its origin at x y: as drawn, mirrored left to right
# about x, or turned a quarter clockwise
proc moved {orientation x y px py} {
    switch $orientation {
        0 {return [list [expr {$x + $px}] [expr {$y + $py}]]}
        h {return [list [expr {$x - $px}] [expr {$y + $py}]]}
        90 {return [list [expr {$x + $py}] [expr {$y - $px}]]}
    }
}

proc placed_pin {block name} {
    global at
    lassign $at($block) orientation x y
    lassign [pin_box $block $name] x1 y1 x2 y2
    lassign [moved $orientation $x $y $x1 $y1] ax ay
    lassign [moved $orientation $x $y $x2 $y2] bx by
    return [list [expr {min($ax, $bx)}] [expr {min($ay, $by)}] [expr {max($ax, $bx)}] [expr {max($ay, $by)}]]
}

proc center {box} {
    lassign $box x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
}

foreach block $blocks {
    set dims($block) [size $block]
}
lassign $dims(lna_core) core_w core_h
lassign $dims(lna_rail) rail_w rail_h
lassign $dims(lna_header) header_w header_h
lassign $dims(lna_follower) follower_w follower_h
lassign $dims(lna_gain_switch) knob_w knob_h

# floorplan: the knob turned under the core, so that its out and fb face the core's
# pins across a 5 um channel; the follower right of the core with its input on the
# channel; the rail (mirrored) above the core, its vdd_core over the core's; the header
# (mirrored) at the top right, its vdd_sw next to the rail's
set margin 3.0
set bus [list $margin [expr {$margin + 3.0}]]
set channel 5.0
set core_x 0
set core_y 0
set at(lna_core) [list 0 $core_x $core_y]
set core_out [center [pin_box lna_core out]]
set core_fb2 [center [pin_box lna_core fb2]]
set knob_out [pin_box lna_gain_switch out]
set knob_fb [pin_box lna_gain_switch fb]
set core_vdd [center [pin_box lna_core vdd_core]]
set rail_vdd [center [pin_box lna_rail vdd_core]]

set knob_top [expr {[lindex $bus 1] + 3.0 + $knob_w}]
set core_y [expr {$knob_top + $channel}]
set knob_x [expr {[lindex $core_fb2 0] + 0.0 - [lindex [center $knob_fb] 1]}]
set core_x [expr {max($margin + 8.0, $margin + 8.0 - $knob_x, $margin + $rail_w - [lindex $core_vdd 0] - [lindex $rail_vdd 0])}]
set knob_x [expr {$knob_x + $core_x}]
set at(lna_core) [list 0 $core_x $core_y]
set at(lna_gain_switch) [list 90 $knob_x $knob_top]
set rail_y [expr {$core_y + $core_h + 5.0}]
set rail_x [expr {$core_x + [lindex $core_vdd 0] + [lindex $rail_vdd 0]}]
set at(lna_rail) [list h $rail_x $rail_y]
set header_x [expr {$rail_x + 4.0 + $header_w}]
set at(lna_header) [list h $header_x $rail_y]
set follower_x [expr {$core_x + $core_w + 2.0}]
set follower_y [expr {$core_y - $channel / 2 - [lindex [center [pin_box lna_follower in]] 1]}]
set at(lna_follower) [list 0 $follower_x $follower_y]
set width [expr {max($header_x, $follower_x + $follower_w) + $margin}]
set height [expr {$rail_y + max($rail_h, $header_h) + $margin}]

array set ports {
    lna_core {rf in out sum fb1 fb2 vdd_core vss sub}
    lna_rail {vdd_sw vdd_core trim0 trim1 trim2 trim3 trim4 vss}
    lna_header {pd vdd vdd_sw vss}
    lna_follower {in out vdd vss}
    lna_gain_switch {out fb knob0 knob1 knob2 vss}
}
foreach block $blocks {
    foreach name $ports($block) {
        pin_box $block $name
    }
}

cellname create bosinvlna
load bosinvlna
foreach block $blocks {
    lassign $at($block) orientation x y
    place $block $x $y [expr {$orientation eq "0" ? "" : $orientation}]
}

# metal stacks: metals lower to upper over the box, with the vias between them
set metals {m1 m2 m3 m4 m5 m6 m7}
set vias {via1 via2 via3 via4 via5 via6}
array set inset {via1 0.1 via2 0.1 via3 0.1 via4 0.1 via5 0.45 via6 0.6}
proc stack {lower upper box} {
    global metals vias inset
    lassign $box x1 y1 x2 y2
    set from [lsearch $metals $lower]
    set to [lsearch $metals $upper]
    for {set k $from} {$k <= $to} {incr k} {
        rect [lindex $metals $k] $x1 $y1 $x2 $y2
        if {$k < $to} {
            set via [lindex $vias $k]
            set d $inset($via)
            rect $via [expr {$x1 + $d}] [expr {$y1 + $d}] [expr {$x2 - $d}] [expr {$y2 - $d}]
        }
    }
}

proc vertical {layer box y} {
    lassign $box x1 y1 x2 y2
    rect $layer $x1 [expr {min($y1, $y)}] $x2 [expr {max($y2, $y)}]
}

proc horizontal {layer box x} {
    lassign $box x1 y1 x2 y2
    rect $layer [expr {min($x1, $x)}] $y1 [expr {max($x2, $x)}] $y2
}

# channel under the core: in to fb1, sum and fb2 to the knob's fb, out to the knob's
# out and on in metal5 to the follower's input
set low [expr {$core_y - $channel}]
set in_box [placed_pin lna_core in]
set fb1_box [placed_pin lna_core fb1]
set tie_y [expr {$core_y - 1.5}]
foreach box [list $in_box $fb1_box] {
    vertical m3 $box [expr {$tie_y - 0.25}]
}
rect m3 [lindex $fb1_box 0] [expr {$tie_y - 0.25}] [lindex $in_box 2] [expr {$tie_y + 0.25}]

set sum_box [placed_pin lna_core sum]
set fb2_box [placed_pin lna_core fb2]
set fb_box [placed_pin lna_gain_switch fb]
vertical m4 $sum_box [expr {$tie_y - 0.25}]
square via3 [lindex [center $sum_box] 0] $tie_y 0.2
vertical m3 $fb2_box $low
vertical m3 $fb_box $core_y
rect m3 [lindex $sum_box 0] [expr {$tie_y - 0.25}] [lindex $fb2_box 2] [expr {$tie_y + 0.25}]

set out_box [placed_pin lna_core out]
set knob_out_box [placed_pin lna_gain_switch out]
set follower_in [placed_pin lna_follower in]
set out_y [lindex [center $follower_in] 1]
vertical m3 $out_box [expr {$out_y - 0.4}]
vertical m3 $knob_out_box [expr {$out_y + 0.4}]
rect m3 [expr {min([lindex $out_box 0], [lindex $knob_out_box 0])}] [expr {$out_y - 0.4}] \
    [expr {max([lindex $out_box 2], [lindex $knob_out_box 2])}] [expr {$out_y + 0.4}]
set out_x [lindex [center $out_box] 0]
stack m3 m5 [list [expr {$out_x - 0.4}] [expr {$out_y - 0.4}] [expr {$out_x + 0.4}] [expr {$out_y + 0.4}]]
rect m5 [expr {$out_x - 0.4}] [expr {$out_y - 0.4}] [lindex $follower_in 2] [expr {$out_y + 0.4}]

# rf_in and rf_out on topmetal1, at opposite edges
set rf_box [placed_pin lna_core rf]
set rf_y [lindex [center $rf_box] 1]
rect m5 1.0 [expr {$rf_y - 1.0}] [lindex $rf_box 2] [expr {$rf_y + 1.0}]
stack m5 m6 [list 1.0 [expr {$rf_y - 1.5}] 4.0 [expr {$rf_y + 1.5}]]
rect m6 0 [expr {$rf_y - 1.5}] 4.0 [expr {$rf_y + 1.5}]
pin rf_in m6 0 [expr {$rf_y - 1.5}] 2.0 [expr {$rf_y + 1.5}]
set rf_out_box [placed_pin lna_follower out]
set rf_out_y [lindex [center $rf_out_box] 1]
rect m6 [lindex $rf_out_box 0] [expr {$rf_out_y - 1.5}] $width [expr {$rf_out_y + 1.5}]
pin rf_out m6 [expr {$width - 2.0}] [expr {$rf_out_y - 1.5}] $width [expr {$rf_out_y + 1.5}]

# vdd_core from the rail straight down to the core's topmetal1 pin
set rail_core [placed_pin lna_rail vdd_core]
set core_core [placed_pin lna_core vdd_core]
set gap_y [expr {$core_y + $core_h}]
set vdd_core_x [lindex [center $core_core] 0]
vertical m2 $rail_core [expr {$gap_y + 0.5}]
stack m2 m6 [list [expr {$vdd_core_x - 2.0}] [expr {$gap_y + 0.5}] [expr {$vdd_core_x + 2.0}] [expr {$rail_y - 0.2}]]
vertical m6 $core_core [expr {$gap_y + 1.0}]

# vdd_sw from the header's topmetal1 corner into the 4 um gap beside it, down to
# metal5 and over to the rail; on topmetal2 down to the follower
set rail_sw [placed_pin lna_rail vdd_sw]
set header_sw [placed_pin lna_header vdd_sw]
set sw_x1 [expr {[lindex $rail_sw 2] + 0.5}]
set sw_x2 [expr {[lindex $header_sw 0] - 0.5}]
set sw_tab [list $sw_x1 [lindex $header_sw 1] [lindex $header_sw 0] [lindex $header_sw 3]]
rect m6 {*}$sw_tab
rect m5 $sw_x1 [lindex $header_sw 1] $sw_x2 [lindex $rail_sw 3]
rect via5 [expr {$sw_x1 + 0.45}] [expr {[lindex $header_sw 1] + 0.45}] [expr {$sw_x2 - 0.1}] [expr {[lindex $header_sw 3] - 0.45}]
horizontal m2 $rail_sw $sw_x2
stack m2 m5 [list $sw_x1 [lindex $rail_sw 1] $sw_x2 [lindex $rail_sw 3]]
rect via6 [expr {$sw_x1 + 0.6}] [expr {[lindex $header_sw 1] + 0.6}] [expr {[lindex $header_sw 0] - 0.6}] [expr {[lindex $header_sw 3] - 0.6}]
set follower_vdd [placed_pin lna_follower vdd]
set sw_drop [expr {[lindex $follower_vdd 3] + 4.0}]
rect m7 $sw_x1 [expr {$sw_drop - 2.0}] [lindex $header_sw 0] [lindex $header_sw 3]
set follower_vdd_x [lindex [center $follower_vdd] 0]
rect m7 [expr {$follower_vdd_x - 2.0}] [expr {$sw_drop - 2.0}] [lindex $header_sw 0] [expr {$sw_drop + 2.0}]
vertical m2 $follower_vdd [expr {$sw_drop + 2.0}]
stack m2 m7 [list [expr {$follower_vdd_x - 2.0}] [expr {$sw_drop - 2.0}] [expr {$follower_vdd_x + 2.0}] [expr {$sw_drop + 2.0}]]

# vdd and pd up to the top edge, the trim pins likewise
set vdd_box [placed_pin lna_header vdd]
vertical m2 $vdd_box $height
pin vdd m2 [lindex $vdd_box 0] [expr {$height - 1.0}] [lindex $vdd_box 2] $height
set pd_box [placed_pin lna_header pd]
lassign [center $pd_box] pd_x pd_y
rect m1 [lindex $pd_box 0] [lindex $pd_box 1] [lindex $pd_box 2] [expr {[lindex $pd_box 3] + 0.5}]
square via1 $pd_x [expr {[lindex $pd_box 3] + 0.15}] 0.2
rect m2 [lindex $pd_box 0] [expr {[lindex $pd_box 3] - 0.1}] [lindex $pd_box 2] $height
pin pd m2 [lindex $pd_box 0] [expr {$height - 1.0}] [lindex $pd_box 2] $height
foreach bit {0 1 2 3 4} {
    set box [placed_pin lna_rail trim$bit]
    vertical m2 $box $height
    pin trim$bit m2 [lindex $box 0] [expr {$height - 1.0}] [lindex $box 2] $height
}

# knob pins from the knob's left edge down to the bottom edge
set offset 1.0
foreach name {knob2 knob1 knob0} {
    set box [placed_pin lna_gain_switch $name]
    set x [expr {$knob_x - $offset}]
    rect m2 [expr {$x - 0.25}] [lindex $box 1] [lindex $box 2] [lindex $box 3]
    rect m2 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] [lindex $box 3]
    pin $name m2 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] 1.0
    set offset [expr {$offset + 1.0}]
}

# vss: a metal4 bus along the bottom edge, with the blocks' vss, the core's sub and
# the macro ring tied to it
rect m4 $margin [lindex $bus 0] [expr {$width - $margin}] [lindex $bus 1]
set knob_vss [placed_pin lna_gain_switch vss]
vertical m2 $knob_vss [lindex $bus 1]
stack m2 m4 [list [lindex $knob_vss 0] [lindex $bus 0] [expr {[lindex $knob_vss 0] + 1.0}] [lindex $bus 1]]
set core_vss [placed_pin lna_core vss]
lassign [center $core_vss] core_vss_x
stack m2 m4 [list [lindex $core_vss 0] [expr {$core_y - 1.0}] [lindex $core_vss 2] $core_y]
vertical m2 $core_vss [expr {$core_y - 1.0}]
rect m4 [lindex $core_vss 0] [lindex $bus 0] [lindex $core_vss 2] $core_y
set sub_box [placed_pin lna_core sub]
vertical m1 $sub_box [expr {$core_y - 1.0}]
stack m1 m4 [list [lindex $sub_box 0] [expr {$core_y - 1.0}] [lindex $sub_box 2] [expr {$core_y - 0.3}]]
rect m4 [lindex $core_vss 0] [expr {$core_y - 1.0}] [lindex $sub_box 2] [expr {$core_y - 0.3}]
set follower_vss [placed_pin lna_follower vss]
rect m2 [lindex $follower_vss 0] [lindex $bus 0] [expr {[lindex $follower_vss 0] + 3.0}] [lindex $follower_vss 3]
stack m2 m4 [list [lindex $follower_vss 0] [lindex $bus 0] [expr {[lindex $follower_vss 0] + 3.0}] [lindex $bus 1]]
set rail_vss [placed_pin lna_rail vss]
vertical m2 $rail_vss [expr {$gap_y + 1.0}]
stack m2 m4 [list [lindex $rail_vss 0] [expr {$gap_y + 1.0}] [lindex $rail_vss 2] [expr {$gap_y + 3.0}]]
rect m4 $margin [expr {$gap_y + 1.0}] [lindex $rail_vss 2] [expr {$gap_y + 3.0}]
rect m4 $margin [lindex $bus 0] [expr {$margin + 2.0}] [expr {$gap_y + 3.0}]
set header_vss [placed_pin lna_header vss]
set header_vss_x [lindex [center $header_vss] 0]
stack m4 m5 [list [expr {$header_vss_x - 1.5}] [lindex $header_vss 1] [expr {$header_vss_x + 1.5}] [lindex $header_vss 3]]
rect m4 [expr {$header_vss_x - 1.5}] [lindex $bus 0] [expr {$header_vss_x + 1.5}] [lindex $header_vss 3]
pin vss m4 [expr {$width / 2 - 1.5}] 0 [expr {$width / 2 + 1.5}] [lindex $bus 1]

# macro p+ ring on vss, tied to the bus at both ends
rect psd 0 0 $width 0.6
rect psd 0 [expr {$height - 0.6}] $width $height
rect psd 0 0 0.6 $height
rect psd [expr {$width - 0.6}] 0 $width $height
rect psc 0.1 0.1 [expr {$width - 0.1}] 0.5
rect psc 0.1 [expr {$height - 0.5}] [expr {$width - 0.1}] [expr {$height - 0.1}]
rect psc 0.1 0.1 0.5 [expr {$height - 0.1}]
rect psc [expr {$width - 0.5}] 0.1 [expr {$width - 0.1}] [expr {$height - 0.1}]
foreach x [list [expr {$margin + 1.0}] [expr {$width - $margin - 1.0}]] {
    rect m1 [expr {$x - 0.5}] 0.1 [expr {$x + 0.5}] [lindex $bus 1]
    stack m1 m4 [list [expr {$x - 0.5}] [lindex $bus 0] [expr {$x + 0.5}] [lindex $bus 1]]
}

boundary 0 0 $width $height
finish bosinvlna {}
