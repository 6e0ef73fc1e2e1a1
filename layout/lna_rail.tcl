source layout/primitives.tcl

# sizes of netlist/lna_rail.spice
set segment_w 2
set segment_l {10 20 40 80 160}
set switch_w 240
set switch_l 0.13
set switch_ng 24

# device cells. a head of one contact row has six cuts, 1.8 mA at 0.3 mA a contact,
# so every head gets two rows for the 2 mA of the fast corner. the switch drains take
# their via1 in the upper half and the sources in the lower half, so that one metal2
# bus runs along each half.
foreach k {0 1 2 3 4} length $segment_l {
    device lna_rail_r$k rsil [list w $segment_w l $length guard 0 bar 0 doports 0 vias 0 \
        end_contact_size 0.5 res_to_endcont 0.37]
    device lna_rail_s$k sg13_lv_pmos [list w [expr {double($switch_w) / $switch_ng}] l $switch_l \
        nf $switch_ng conn_gates 1 viagate 0 viadrn -45 viasrc +45 topc 1 botc 0 doports 0]
}

# measurements
set well [extent lna_rail_s0 nwell]
set gate [extent lna_rail_s0 pc]
lassign [extent lna_rail_s0 m2 top] upper_x1 upper_y1 upper_x2 upper_y2
lassign [extent lna_rail_s0 m2 bottom] lower_x1 lower_y1 lower_x2 lower_y2
foreach k {0 1 2 3 4} {
    set half($k) [lindex [extent lna_rail_r$k poly,pc,nres] 3]
}

# floorplan, bottom up: substrate tie, r4, r0 to r2, then the switch chain with r3
# beside it and the well tie above; the pad between two resistor heads is 1 um long
set pad 1.0
set tie_y 0.8
set row2_y 3.5
set row1_y 6.5
set chain_y [snap [expr {$row1_y + $segment_w / 2.0 + 1.2 - [lindex $well 1]}]]
set row3_y [expr {$chain_y - 2.7}]
set top [expr {$chain_y + 7.0}]
set pitch 14.5
for {set k 0} {$k < 5} {incr k} {
    set switch_x($k) [expr {8.0 + $k * $pitch}]
}

cellname create lna_rail
load lna_rail

# resistors with a pad at each head: metal1 from the contacts, two rows of via1 and a
# metal2 plate. the pad is wider than the poly because its metal1 carries the head
# current sideways, 2.5 um for 2.5 mA.
set left 2.0
foreach k {0 1 2 3 4} y [list $row1_y $row1_y $row1_y $row3_y $row2_y] {
    if {$k == 4} {
        set left 2.0
    }
    set center [expr {$left + $half($k)}]
    place lna_rail_r$k $center $y 90
    set ends($k) [list $left [expr {$left + 2 * $half($k)}]]
    foreach end $ends($k) side {-1 1} {
        set outer [expr {$end + $side * $pad}]
        set inner [expr {$end - $side * 0.6}]
        rect m1 [expr {min($outer, $inner)}] [expr {$y - 1.25}] [expr {max($outer, $inner)}] [expr {$y + 1.25}]
        rect via1 [expr {min($end, $outer) + 0.1}] [expr {$y - 1.1}] [expr {max($end, $outer) - 0.1}] [expr {$y + 1.1}]
        rect m2 [expr {min($end, $outer) + 0.05}] [expr {$y - 1.2}] [expr {max($end, $outer) - 0.05}] [expr {$y + 1.2}]
        set pad_x($k,$side) [expr {($end + $outer) / 2}]
    }
    set left [expr {[lindex $ends($k) 1] + $pad}]
}

# switch chain; each node is one metal2 bus over the two switches that share it
for {set k 0} {$k < 5} {incr k} {
    place lna_rail_s$k $switch_x($k) $chain_y
}
proc bus {half first last} {
    upvar switch_x switch_x chain_y chain_y
    upvar ${half}_x1 x1 ${half}_x2 x2 ${half}_y1 y1 ${half}_y2 y2
    rect m2 [expr {$switch_x($first) + $x1}] [expr {$chain_y + $y1}] [expr {$switch_x($last) + $x2}] [expr {$chain_y + $y2}]
}
bus upper 0 0
bus lower 0 1
bus upper 1 2
bus lower 2 3
bus upper 3 4
bus lower 4 4

# gates up to the trim pins in metal2, and the well tie above the gate line
set gate_y [expr {$chain_y + [lindex $gate 1]}]
for {set k 0} {$k < 5} {incr k} {
    set x $switch_x($k)
    rect m1 [expr {$x - 0.3}] $gate_y [expr {$x + 0.3}] [expr {$gate_y + 0.46}]
    square via1 $x [expr {$gate_y + 0.2}]
    rect m2 [expr {$x - 0.3}] $gate_y [expr {$x + 0.3}] $top
    pin trim$k m2 [expr {$x - 0.3}] [expr {$top - 0.6}] [expr {$x + 0.3}] $top
}
set tie_top [expr {$chain_y + [lindex $gate 3] + 0.5}]
set chain_right [expr {$switch_x(4) + [lindex $well 2]}]
rect nwell 0.5 [expr {$chain_y + [lindex $well 1]}] [expr {$chain_right + 0.4}] [expr {$tie_top + 1.0}]
rect nsd 1.1 $tie_top [expr {$chain_right - 0.3}] [expr {$tie_top + 0.6}]
rect {nsc m1} 1.2 [expr {$tie_top + 0.1}] [expr {$chain_right - 0.4}] [expr {$tie_top + 0.5}]
rect m1 1.1 [expr {$tie_top + 0.05}] 1.6 [expr {$tie_top + 0.55}]
rect via1 1.2 [expr {$tie_top + 0.1}] 1.5 [expr {$tie_top + 0.5}]

# vdd_sw: the bus of s0 to the left edge, down to r0 and up to the well tie
rect m2 0 [expr {$chain_y + $upper_y1}] $switch_x(0) [expr {$chain_y + $upper_y2}]
rect m2 0.3 [expr {$row1_y - 1.2}] 1.8 [expr {$tie_top + 0.55}]
pin vdd_sw m2 0 [expr {$chain_y + $upper_y1}] 1.8 [expr {$chain_y + $upper_y2}]

# t1 in metal2 straight up into its bus
set x $pad_x(0,1)
rect m2 [expr {$x - 1.0}] [expr {$row1_y - 1.2}] [expr {$x + 1.0}] [expr {$chain_y + $lower_y1 + 0.5}]
name t1 m2 $x [expr {$row1_y + 2.0}]

# t2 in metal3 over the t3 bus into the upper bus
set x $pad_x(1,1)
rect m3 [expr {$x - 1.0}] [expr {$row1_y - 1.2}] [expr {$x + 1.0}] [expr {$chain_y + $upper_y2}]
rect via2 [expr {$x - 0.4}] [expr {$row1_y - 1.1}] [expr {$x + 0.4}] [expr {$row1_y + 1.1}]
rect via2 [expr {$x - 0.9}] [expr {$chain_y + $upper_y1 + 0.1}] [expr {$x + 0.9}] [expr {$chain_y + $upper_y2 - 0.1}]
name t2 m3 $x [expr {$row1_y + 2.0}]

# t3 in metal3 from its bus along the lower half to r2 and r3
set x $pad_x(2,1)
set from [expr {$pad_x(1,1) + 2.0}]
set bus_y1 [expr {$chain_y + $lower_y1 + 0.05}]
set bus_y2 [expr {$chain_y + $lower_y2 - 0.05}]
rect m3 $from $bus_y1 [expr {$x + 1.0}] $bus_y2
rect m3 [expr {$x - 1.0}] [expr {$row1_y - 1.2}] [expr {$x + 1.0}] $bus_y2
rect via2 [expr {$from + 0.2}] [expr {$bus_y1 + 0.05}] [expr {$switch_x(3) + $lower_x2 - 0.1}] [expr {$bus_y2 - 0.05}]
foreach y [list $row1_y $row3_y] {
    rect via2 [expr {$x - 0.4}] [expr {$y - 1.1}] [expr {$x + 0.4}] [expr {$y + 1.1}]
}
name t3 m3 [expr {$x - 8.0}] [expr {$chain_y - 2.7}]

# t4 in metal3 from its bus along the upper half to r3 and r4 at the right
set bus_y1 [expr {$chain_y + $upper_y1 + 0.05}]
set bus_y2 [expr {$chain_y + $upper_y2 - 0.05}]
set right [expr {$pad_x(4,1) + 0.5}]
set from [expr {$switch_x(3) + $upper_x1}]
rect m3 $from $bus_y1 $right $bus_y2
rect m3 [expr {$pad_x(3,1) - 1.0}] [expr {$row2_y - 1.2}] $right $bus_y2
rect via2 [expr {$from + 0.1}] [expr {$bus_y1 + 0.05}] [expr {$switch_x(4) + $upper_x2 - 0.1}] [expr {$bus_y2 - 0.05}]
foreach k {3 4} y [list $row3_y $row2_y] {
    set x $pad_x($k,1)
    rect via2 [expr {$x - 0.4}] [expr {$y - 1.1}] [expr {$x + 0.4}] [expr {$y + 1.1}]
}
name t4 m3 [expr {$pad_x(3,1) - 40.0}] [expr {($bus_y1 + $bus_y2) / 2}]

# vdd_core: the bus of s4 straight down to the pin, and along the bottom to r4
set x $switch_x(4)
rect m2 [expr {$x - 3.0}] 0 [expr {$x + 3.0}] [expr {$chain_y + $lower_y1 + 0.5}]
rect m2 0.5 0.3 [expr {$x + 3.0}] 2.3
rect m2 0.5 2.3 2.5 $row2_y
pin vdd_core m2 [expr {$x - 3.0}] 0 [expr {$x + 3.0}] 2.3

# substrate tie under r4, the rsil bulk terminal
set tie_right [expr {$pad_x(4,1) - 0.5}]
rect psd 2.0 [expr {$tie_y - 0.5}] $tie_right [expr {$tie_y + 0.5}]
rect {psc m1} 2.2 [expr {$tie_y - 0.2}] [expr {$tie_right - 0.2}] [expr {$tie_y + 0.2}]
set x [expr {$switch_x(4) + 40.0}]
rect via1 [expr {$x - 1.4}] [expr {$tie_y - 0.2}] [expr {$x + 1.4}] [expr {$tie_y + 0.2}]
pin vss m2 [expr {$x - 1.5}] 0 [expr {$x + 1.5}] [expr {$tie_y + 0.3}]

boundary 0 0 [expr {$right + 0.5}] $top
finish lna_rail {}
