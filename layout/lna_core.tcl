source layout/primitives.tcl

# sizes in um and finger counts, in the order of netlist/lna_core.spice
set length 0.18
set unit_n 1.1
set unit_p 2.75
set cin_side 20
set decap_side 55
set rf1_w 1
set rf1_l 50
set rf2_w 0.5
set rf2_l 14

# one unit finger for every inverter; sbi1 and sbi2 split either side of inv, so that
# all three share one centroid, and a dummy pair closes each end of both rows
set columns {dummy 2 vss sbi1a 6 in sbi2a 4 sum inv 10 n1 sbi2b 4 sum sbi1b 6 in dummy 2 vss}
array set drain_net {sbi1a n1 sbi1b n1 sbi2a out sbi2b out inv sum dummy vss}

# device cells; the even strips, which the generator calls drains and which include
# both ends, go to the rails and the odd ones to the drain strap. Gates are
# contacted on the side that faces the signal tracks.
set mos {conn_gates 1 viagate 0 viadrn 0 doports 0 guard 0}
foreach {name fingers input} $columns {
    set via [expr {$name eq "dummy" ? 0 : 30}]
    device lna_core_${name}_n sg13_lv_nmos [concat $mos topc 1 botc 0 viasrc $via l $length w $unit_n nf $fingers]
    device lna_core_${name}_p sg13_lv_pmos [concat $mos topc 0 botc 1 viasrc $via l $length w $unit_p nf $fingers]
}
device lna_core_rf1 rppd [list guard 0 bar 0 doports 0 w $rf1_w l $rf1_l]
device lna_core_rf2 rppd [list guard 0 bar 0 doports 0 w $rf2_w l $rf2_l]
device lna_core_cin cap_cmim [list w $cin_side l $cin_side doports 0]
device lna_core_decap cap_cmim [list w $decap_side l $decap_side doports 0]

set pitch [expr {$length + 2 * [dict get $sg13g2::ruleset gate_to_diffcont]}]
set edge [expr {[dict get $sg13g2::ruleset diff_surround] + [dict get $sg13g2::ruleset contact_size] / 2}]
foreach {name fingers input} $columns {
    foreach type {n p} {
        set cell lna_core_${name}_$type
        set diff($cell) [extent $cell ndiff,ndc,nfet,pdiff,pdc,pfet]
        set gate($cell) [extent $cell pc]
    }
}
foreach cell {lna_core_rf1 lna_core_rf2} {
    set poly($cell) [extent $cell poly,pc,pres,xres]
    set top_pad($cell) [extent $cell m2 top]
    set bottom_pad($cell) [extent $cell m2 bottom]
}
set cin_plate [extent lna_core_cin m5]
set cin_cut [extent lna_core_cin mimcc]
set decap_plate [extent lna_core_decap m5]
set decap_cut [extent lna_core_decap mimcc]

# floorplan, bottom up: pins, outer ring, vss rail, nmos row, signal tracks, pmos row
# in its well and n+ ring, vdd_core rail. The rails are 2 um of metal1, 2 mA.
set rail 2.0
set vss_y 5.0
set gate_n [expr {$vss_y + $rail + 1.0 + $unit_n + [dict get $sg13g2::ruleset gate_to_polycont]}]
set gate_p [expr {$gate_n + 5.3}]
array set track [list in [list [expr {$gate_n + 1.1}] [expr {$gate_n + 1.8}]] \
    n1 [list [expr {$gate_n + 2.3}] [expr {$gate_n + 2.6}]] \
    sum [list [expr {$gate_n + 3.1}] [expr {$gate_n + 3.4}]] \
    out [list [expr {$gate_n + 3.9}] [expr {$gate_n + 4.2}]]]
set pdiff_top [expr {$gate_p + [dict get $sg13g2::ruleset gate_to_polycont] + $unit_p}]
set vdd_y [expr {$pdiff_top + 1.0}]
set rf1_x 2.0
set left [expr {$rf1_x + 5.6}]

proc middle {span} {
    return [expr {([lindex $span 0] + [lindex $span 1]) / 2}]
}

cellname create lna_core
load lna_core

# transistor rows: drain straps, source stubs to the rails, a metal2 gate line and a
# metal2 drain line in each column
set x $left
foreach {name fingers input} $columns {
    set n lna_core_${name}_n
    set p lna_core_${name}_p
    set width [expr {[lindex $diff($n) 2] - [lindex $diff($n) 0]}]
    set center [expr {$x + $width / 2}]
    set y($n) [expr {$gate_n - ([lindex $gate($n) 1] + [lindex $gate($n) 3]) / 2}]
    set y($p) [expr {$gate_p - ([lindex $gate($p) 1] + [lindex $gate($p) 3]) / 2}]
    place $n $center $y($n)
    place $p $center $y($p)
    set first [expr {$center + [lindex $diff($n) 0] + $edge}]
    set gate_x [expr {$first + $pitch / 2}]
    set out_x [expr {$first + $fingers * $pitch + 0.5}]
    foreach cell [list $n $p] {
        set strap [expr {$y($cell) + ([lindex $diff($cell) 1] + [lindex $diff($cell) 3]) / 2}]
        set straps($cell) $strap
        for {set k 0} {$k <= $fingers} {incr k} {
            if {$k % 2 && $name ne "dummy"} {
                continue
            }
            set source [expr {$first + $k * $pitch}]
            if {$cell eq $n} {
                rect m1 [expr {$source - 0.13}] [expr {$vss_y + $rail / 2}] [expr {$source + 0.13}] [expr {$y($n) + [lindex $diff($n) 1] + 0.3}]
            } else {
                rect m1 [expr {$source - 0.13}] [expr {$y($p) + [lindex $diff($p) 3] - 0.3}] [expr {$source + 0.13}] [expr {$vdd_y + $rail / 2}]
            }
        }
    }

    # gate pads with four via1 cuts each, facing the tracks
    set pad_n [list [expr {$gate_n - 0.08}] [expr {$gate_n + 0.85}]]
    set pad_p [list [expr {$gate_p - 0.85}] [expr {$gate_p + 0.08}]]
    foreach pad [list $pad_n $pad_p] {
        rect m1 [expr {$gate_x - 0.31}] [lindex $pad 0] [expr {$gate_x + 0.31}] [lindex $pad 1]
        square via1 $gate_x [middle $pad] 0.61
    }
    if {$name eq "dummy"} {
        # dummy gates on the rails beside them
        rect m2 [expr {$gate_x - 0.31}] [expr {$vss_y + 0.3}] [expr {$gate_x + 0.31}] [lindex $pad_n 1]
        square via1 $gate_x [expr {$vss_y + $rail / 2}] 0.3
        rect m2 [expr {$gate_x - 0.31}] [lindex $pad_p 0] [expr {$gate_x + 0.31}] [expr {$vdd_y + $rail - 0.3}]
        square via1 $gate_x [expr {$vdd_y + $rail / 2}] 0.3
    } else {
        rect m2 [expr {$first - 0.15}] [expr {$straps($n) - 0.2}] [expr {$out_x + 0.15}] [expr {$straps($n) + 0.2}]
        rect m2 [expr {$first - 0.15}] [expr {$straps($p) - 0.2}] [expr {$out_x + 0.15}] [expr {$straps($p) + 0.2}]
        rect m2 [expr {$gate_x - 0.31}] [lindex $pad_n 0] [expr {$gate_x + 0.31}] [lindex $pad_p 1]
        rect m2 [expr {$out_x - 0.15}] [expr {$straps($n) - 0.2}] [expr {$out_x + 0.15}] [expr {$straps($p) + 0.2}]
        set span $track($input)
        set cut [expr {min([lindex $span 1] - [lindex $span 0] - 0.08, 0.61) / 2}]
        rect via2 [expr {$gate_x - 0.305}] [expr {[middle $span] - $cut}] [expr {$gate_x + 0.305}] [expr {[middle $span] + $cut}]
        square via2 $out_x [middle $track($drain_net($name))] 0.2
        lappend reach($input) $gate_x
        lappend reach($drain_net($name)) $out_x
    }
    set x [expr {$x + $width + 1.0}]
}
set right [expr {$x - 1.0}]

# n-well 2.9 um past the pmos row, with its n+ ring 2 um out; the ring's top side
# lies under the vdd_core rail
set pdiff_bottom [expr {$gate_p + [dict get $sg13g2::ruleset gate_to_polycont]}]
set ring_n [list [expr {$left - 2.6}] [expr {$pdiff_bottom - 2.6}] [expr {$right + 2.6}] [expr {$vdd_y + $rail}]]
proc ring {contact box width} {
    lassign $box x1 y1 x2 y2
    rect $contact $x1 $y1 $x2 [expr {$y1 + $width}]
    rect $contact $x1 [expr {$y2 - $width}] $x2 $y2
    rect $contact $x1 $y1 [expr {$x1 + $width}] $y2
    rect $contact [expr {$x2 - $width}] $y1 $x2 $y2
}
proc contact_ring {diffusion contact box} {
    lassign $box x1 y1 x2 y2
    ring $diffusion $box 0.6
    ring $contact [list [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]] 0.4
}
lassign $ring_n x1 y1 x2 y2
rect nwell [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] [expr {$y2 + 0.3}]
contact_ring nsd nsc $ring_n

# rails
rect m1 [expr {$left - 2.0}] $vss_y [expr {$right + 2.0}] [expr {$vss_y + $rail}]
rect m1 [lindex $ring_n 0] $vdd_y [lindex $ring_n 2] [expr {$vdd_y + $rail}]

# inner p+ ring around the rows, on sub
set ring_array [list [expr {$left - 4.0}] [expr {$vss_y - 1.4}] [expr {$right + 4.0}] [expr {$vdd_y + $rail + 1.3}]]
contact_ring psd psc $ring_array

# feedback resistors outside the inner ring: n1 and out at their tops, fb1 and fb2
# down to the pins
set rf2_x [expr {[lindex $ring_array 2] + 1.8}]
set bottom [expr {$vss_y - 0.4}]
set marks {}
foreach cell {lna_core_rf1 lna_core_rf2} net {n1 out} end {fb1 fb2} rx [list $rf1_x $rf2_x] {
    set origin [expr {$bottom - [lindex $poly($cell) 1]}]
    place $cell $rx $origin
    set upper [expr {$origin + [middle [list [lindex $top_pad($cell) 1] [lindex $top_pad($cell) 3]]]}]
    set lower [expr {$origin + [middle [list [lindex $bottom_pad($cell) 1] [lindex $bottom_pad($cell) 3]]]}]
    foreach end_y [list $upper $lower] {
        square via2 $rx $end_y 0.2
        square m2 $rx $end_y 0.4
    }
    rect m3 [expr {$rx - 0.15}] [expr {min($upper - 0.25, [lindex $track($net) 0])}] [expr {$rx + 0.15}] [expr {max($upper + 0.25, [lindex $track($net) 1])}]
    set pin_x($end) $rx
    set pin_low($end) $lower
    lappend reach($net) $rx
    lappend marks {*}[resistor_marks $poly($cell) $rx $origin]
}

# cin above the rows at the left, its top plate on in through a topmetal1 tab and a
# via stack down to the in track; its bottom plate is the rf pin
set cin_x [expr {$left - [lindex $cin_plate 0]}]
set cin_y [expr {[lindex $ring_array 3] + 2.0 - [lindex $cin_plate 1]}]
place lna_core_cin $cin_x $cin_y
set tab_x [expr {$left + [lindex $cin_plate 2] - [lindex $cin_plate 0] + 1.6}]
set tab_y [expr {$cin_y}]
rect m6 [expr {$cin_x + [lindex $cin_cut 2] - 0.5}] [expr {$tab_y - 1.2}] [expr {$tab_x + 1.2}] [expr {$tab_y + 1.2}]
rect m5 [expr {$tab_x - 0.8}] [expr {$tab_y - 0.8}] [expr {$tab_x + 0.8}] [expr {$tab_y + 0.8}]
rect via5 [expr {$tab_x - 0.35}] [expr {$tab_y - 0.75}] [expr {$tab_x + 0.35}] [expr {$tab_y + 0.75}]
rect via4 [expr {$tab_x - 0.3}] [expr {$tab_y - 0.6}] [expr {$tab_x + 0.3}] [expr {$tab_y + 0.6}]
rect m4 [expr {$tab_x - 0.5}] [expr {[middle $track(in)] - 0.35}] [expr {$tab_x + 0.5}] [expr {$tab_y + 0.8}]
square via3 $tab_x [middle $track(in)] 0.61
lappend reach(in) $tab_x

# signal tracks, in down to its pin at the left, sum and out beside rf2
set pin_x(in) [expr {$left - 1.2}]
set pin_x(sum) [expr {$rf2_x - 1.0}]
set pin_x(out) [expr {$rf2_x + 1.5}]
foreach net {in sum out} {
    lappend reach($net) $pin_x($net)
}
foreach net {in n1 sum out} {
    lassign $track($net) y1 y2
    rect m3 [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.4}] $y1 [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.4}] $y2
}
name n1 m3 [expr {[tcl::mathfunc::min {*}$reach(n1)] + 0.2}] [middle $track(n1)]

# decap at the right, bottom plate joined to the vss rail in metal5, top plate
# through a topmetal1 tab and a via stack to the vdd_core rail
set plate_left [expr {$pin_x(out) + 3.0}]
set decap_x [expr {$plate_left - [lindex $decap_plate 0]}]
set decap_y [expr {$vss_y - 1.0 - [lindex $decap_plate 1]}]
place lna_core_decap $decap_x $decap_y
rect {via1 via2 via3 via4} [expr {$right + 0.2}] [expr {$vss_y + 0.2}] [expr {$right + 1.8}] [expr {$vss_y + $rail - 0.2}]
rect m5 $right $vss_y [expr {$plate_left + 3.5}] [expr {$vss_y + $rail}]
set vdd_tab [expr {$vdd_y + $rail / 2}]
rect {via1 via2 via3} [expr {$right - 2.0}] [expr {$vdd_y + 0.2}] [expr {$right + 0.5}] [expr {$vdd_y + $rail - 0.2}]
rect m4 [expr {$right - 2.0}] $vdd_y [expr {$plate_left - 1.0}] [expr {$vdd_y + $rail}]
rect m4 [expr {$plate_left - 3.5}] [expr {$vdd_tab - 1.25}] [expr {$plate_left - 1.0}] [expr {$vdd_tab + 1.25}]
rect m5 [expr {$plate_left - 3.5}] [expr {$vdd_tab - 1.25}] [expr {$plate_left - 1.0}] [expr {$vdd_tab + 1.25}]
rect via4 [expr {$plate_left - 3.3}] [expr {$vdd_tab - 1.05}] [expr {$plate_left - 1.2}] [expr {$vdd_tab + 1.05}]
rect via5 [expr {$plate_left - 3.2}] [expr {$vdd_tab - 0.95}] [expr {$plate_left - 1.3}] [expr {$vdd_tab + 0.95}]

# magic leaves 0.1 um of topmetal1 around its via5 cuts and TV1.d asks for 0.42
rect m6 [expr {$plate_left - 3.8}] [expr {$vdd_tab - 1.55}] [expr {$plate_left + 3.0}] [expr {$vdd_tab + 1.55}]

# outer p+ ring on the boundary, and the pins
set left_x 0
set bottom_y 0
set right_x [expr {$decap_x + [lindex $decap_plate 2] + 1.6}]
set top_y [expr {max($decap_y + [lindex $decap_plate 3], $cin_y + [lindex $cin_plate 3]) + 1.6}]
set core_box [list $left_x $bottom_y $right_x $top_y]
contact_ring psd psc $core_box

# sum crosses the out track, so it comes down on metal4
foreach net {in out} {
    rect m3 [expr {$pin_x($net) - 0.25}] $bottom_y [expr {$pin_x($net) + 0.25}] [lindex $track($net) 1]
    pin $net m3 [expr {$pin_x($net) - 0.25}] $bottom_y [expr {$pin_x($net) + 0.25}] [expr {$bottom_y + 1.0}]
}
rect m4 [expr {$pin_x(sum) - 0.25}] $bottom_y [expr {$pin_x(sum) + 0.25}] [expr {[lindex $track(sum) 1] + 0.05}]
square via3 $pin_x(sum) [middle $track(sum)] 0.2
pin sum m4 [expr {$pin_x(sum) - 0.25}] $bottom_y [expr {$pin_x(sum) + 0.25}] [expr {$bottom_y + 1.0}]
foreach net {fb1 fb2} {
    rect m3 [expr {$pin_x($net) - 0.25}] $bottom_y [expr {$pin_x($net) + 0.25}] [expr {$pin_low($net) + 0.25}]
    pin $net m3 [expr {$pin_x($net) - 0.25}] $bottom_y [expr {$pin_x($net) + 0.25}] [expr {$bottom_y + 1.0}]
}
set vss_x [expr {$left + 0.3}]
# the core's whole return current leaves through this pin, 2 mA at the fastest corner
rect m2 [expr {$vss_x - 0.8}] $bottom_y [expr {$vss_x + 0.8}] [expr {$vss_y + $rail}]
rect via1 [expr {$vss_x - 0.7}] [expr {$vss_y + 0.2}] [expr {$vss_x + 0.7}] [expr {$vss_y + $rail - 0.2}]
pin vss m2 [expr {$vss_x - 0.8}] $bottom_y [expr {$vss_x + 0.8}] [expr {$bottom_y + 1.0}]
pin sub m1 [expr {$vss_x + 2.0}] $bottom_y [expr {$vss_x + 4.0}] [expr {$bottom_y + 0.6}]
rect m5 $left_x [expr {$cin_y - 1.0}] [expr {$cin_x + [lindex $cin_plate 0]}] [expr {$cin_y + 1.0}]
pin rf m5 $left_x [expr {$cin_y - 1.0}] [expr {$left_x + 1.0}] [expr {$cin_y + 1.0}]
set vdd_core_x [expr {$decap_x}]
rect m6 [expr {$vdd_core_x - 2.0}] [expr {$decap_y + [lindex $decap_cut 3] - 0.5}] [expr {$vdd_core_x + 2.0}] $top_y
pin vdd_core m6 [expr {$vdd_core_x - 2.0}] [expr {$top_y - 1.0}] [expr {$vdd_core_x + 2.0}] $top_y

boundary {*}$core_box
finish lna_core $marks
