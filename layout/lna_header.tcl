source layout/primitives.tcl

# sizes in um, as in netlist/lna_header.spice
set header_w 200
set header_l 0.13
set header_ng 20
set decap_w 40
set decap_l 40

# device cells; every strip has its metal2 and a full column of via1, so that a
# strip carries its two fingers' share of the fast corner's 2.5 mA in metal2
device lna_header_mp sg13_lv_pmos [list w [expr {double($header_w) / $header_ng}] l $header_l nf $header_ng \
    topc 1 botc 0 conn_gates 1 viagate 0 viasrc 100 viadrn 100 doports 0]
device lna_header_cd cap_cmim [list w $decap_w l $decap_l doports 0]

# measurements
set diff [extent lna_header_mp pdiff,pdc,pfet]
set strips [extent lna_header_mp m2]
set gate_line [extent lna_header_mp pc]
set well [extent lna_header_mp nwell]
set plate [extent lna_header_cd m5]
set top_plate [extent lna_header_cd mimcc]
set pitch [expr {$header_l + 2 * [dict get $sg13g2::ruleset gate_to_diffcont]}]
set first [expr {[lindex $diff 0] + [dict get $sg13g2::ruleset diff_surround] + [dict get $sg13g2::ruleset contact_size] / 2}]

# floorplan: the header at the top left with vdd and pd above it, the two
# decaps to its right, vdd_sw on topmetal1 over them out to the bottom right corner
set plate_size [expr {[lindex $plate 2] - [lindex $plate 0]}]
set gap 1.0
set px 7.0
set height [expr {$plate_size + 2 * $gap}]
set py [expr {$height - 8.0}]
set cap_x1 [expr {$px + 6.6 - [lindex $plate 0]}]
set cap_x2 [expr {$cap_x1 + $plate_size + $gap}]
set cap_y [expr {$gap - [lindex $plate 1]}]
set width [expr {$cap_x2 + [lindex $plate 2] + $gap}]

cellname create lna_header
load lna_header
place lna_header_mp $px $py 0
place lna_header_cd $cap_x1 $cap_y 0
place lna_header_cd $cap_x2 $cap_y 0

# strips: the even ones (the ends included) are the vdd source, up to the vdd
# bus, and the odd ones the vdd_sw drain, down to the bus under the device
set left [expr {$px + [lindex $strips 0]}]
set right [expr {$px + [lindex $strips 2]}]
set strip_top [expr {$py + [lindex $strips 3]}]
set strip_bottom [expr {$py + [lindex $strips 1]}]
set vdd_bus [expr {$py + 5.5}]
set sw_bus [expr {$py - 5.7}]
for {set k 0} {$k <= $header_ng} {incr k} {
    set x [expr {$px + $first + $k * $pitch}]
    if {$k % 2 == 0} {
        rect m2 [expr {$x - 0.1}] [expr {$strip_top - 0.1}] [expr {$x + 0.1}] [expr {$vdd_bus + 0.05}]
    } else {
        rect m2 [expr {$x - 0.1}] [expr {$sw_bus - 0.05}] [expr {$x + 0.1}] [expr {$strip_bottom + 0.1}]
    }
}

# nwell tie above the gate line, under the vdd bus
set tie [expr {$py + 5.8}]
rect nwell [expr {$px + [lindex $well 0]}] [expr {$py + [lindex $well 1]}] [expr {$px + [lindex $well 2]}] [expr {$py + 6.9}]
rect nsd [expr {$left - 0.1}] [expr {$tie - 0.35}] [expr {$right + 0.1}] [expr {$tie + 0.35}]
rect nsc $left [expr {$tie - 0.2}] $right [expr {$tie + 0.2}]
rect m1 [expr {$left - 0.1}] [expr {$tie - 0.25}] [expr {$right + 0.1}] [expr {$py + 6.8}]
rect via1 $left [expr {$py + 6.25}] $right [expr {$py + 6.75}]
rect m2 [expr {$left - 0.1}] $vdd_bus [expr {$right + 0.1}] $height

# vdd_sw bus of 2.3 um of metal2 (4.6 mA) and its stack up to topmetal1, which
# covers both top plates
set sw_low [expr {$sw_bus - 2.3}]
rect m2 [expr {$left - 0.1}] $sw_low [expr {$right + 0.1}] $sw_bus
rect {via2 via3 via4} $left [expr {$sw_low + 0.1}] $right [expr {$sw_bus - 0.1}]
rect via5 [expr {$left + 0.25}] [expr {$sw_low + 0.35}] [expr {$right - 0.25}] [expr {$sw_bus - 0.35}]
set sheet_left [expr {$cap_x1 + [lindex $top_plate 0]}]

# magic centres the topvia1 cuts with as little as 0.1 um to the contact's edge, and
# TV1.d asks for 0.42 um of topmetal1 around each cut
rect m6 [expr {$left - 0.3}] [expr {$sw_low - 0.1}] [expr {$sheet_left + 0.6}] [expr {$sw_bus + 0.1}]
rect m6 $sheet_left [expr {$cap_y + [lindex $top_plate 1]}] [expr {$cap_x2 + [lindex $top_plate 2]}] [expr {$cap_y + [lindex $top_plate 3]}]

# one metal5 bottom plate for both decaps
rect m5 [expr {$cap_x1 + [lindex $plate 2] - 0.1}] $gap [expr {$cap_x2 + [lindex $plate 0] + 0.1}] [expr {$height - $gap}]

# pd from the gate line, left of the vdd bus, which is 10.6 um of metal2 up to the pin
set gate_y1 [expr {$py + [lindex $gate_line 1]}]
set gate_y2 [expr {$py + [lindex $gate_line 3]}]
rect m1 0.6 $gate_y1 [expr {$px + [lindex $gate_line 0] + 0.1}] $gate_y2
rect m1 0.6 $gate_y1 1.1 $height

pin vdd m2 [expr {$left - 0.1}] [expr {$height - 1.0}] [expr {$right + 0.1}] $height
pin pd m1 0.6 [expr {$height - 1.0}] 1.1 $height
pin vdd_sw m6 [expr {$width - 4.0}] 0 $width 4.0
pin vss m5 [expr {$cap_x1 - 5.0}] 0 [expr {$cap_x1 + 5.0}] [expr {$gap + 0.2}]
boundary 0 0 $width $height

finish lna_header {}
