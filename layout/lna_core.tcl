# sizes in um and finger counts, in the order of netlist/lna_core.spice
set length 0.18

# vdd_core decap
set decap_w 55
set decap_l 55

# sbi1, with rf1 from lna_sbi
set sbi1_wn 12
set sbi1_wp 30
set sbi1_ngn 4
set sbi1_ngp 10
set rf1_w 1
set rf1_l 50

# inv
set inv_wn 10.4
set inv_wp 26
set inv_ngn 4
set inv_ngp 8

# sbi2 and rf2
set sbi2_wn 8
set sbi2_wp 20
set sbi2_ngn 2
set sbi2_ngp 4
set rf2_w 0.5
set rf2_l 14

set gds build/layout/lna_core.gds
set marks build/layout/lna_core_marks.gds

proc snap {value} {
    return [format %.3f [expr {round($value * 200) / 200.0}]]
}

proc device {name kind params} {
    cellname create $name
    load $name
    sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] $params]
}

# bounding box of some layers of a cell, in its own um, optionally above or below y = 0
proc extent {name types {half ""}} {
    load $name
    select top cell
    lassign [box values] x1 y1 x2 y2
    switch $half {
        top {box values ${x1}um 0um ${x2}um ${y2}um}
        bottom {box values ${x1}um ${y1}um ${x2}um 0um}
    }
    select area $types
    set found [select bbox]
    select clear
    return $found
}

proc place {name x y} {
    getcell $name child 0 0 parent [snap $x]um [snap $y]um
}

proc rect {layers x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    foreach layer $layers {
        paint $layer
    }
}

proc square {layers x y {size 0.3}} {
    set half [expr {$size / 2}]
    rect $layers [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc pin {name layer x y {size 0}} {
    set half [expr {$size / 2}]
    box values [snap [expr {$x - $half}]]um [snap [expr {$y - $half}]]um [snap [expr {$x + $half}]]um [snap [expr {$y + $half}]]um
    label $name c $layer
}

# magic writes neither the EXTBlock of rppd and rhigh nor the nSD of rhigh, so
# they are written here as a plain GDS cell that magic copies unchanged
proc gds_record {type data} {
    return [binary format Su [expr {[string length $data] + 4}]][binary format H4 $type]$data
}

proc write_marks {path name boxes} {
    set stamp [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]
    set text [gds_record 0002 [binary format S 600]][gds_record 0102 $stamp][gds_record 0206 MARKS\0]
    append text [gds_record 0305 [binary format H32 3E4189374BC6A7EF3944B82FA09B5A51]]
    append text [gds_record 0502 $stamp][gds_record 0606 $name[expr {[string length $name] % 2 ? "\0" : ""}]]
    foreach {layer x1 y1 x2 y2} $boxes {
        lassign [lmap value [list $x1 $y1 $x2 $y2] {expr {round($value * 1000)}}] x1 y1 x2 y2
        append text [gds_record 0800 ""][gds_record 0D02 [binary format S [lindex $layer 0]]]
        append text [gds_record 0E02 [binary format S [lindex $layer 1]]]
        append text [gds_record 1003 [binary format I10 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]][gds_record 1100 ""]
    }
    append text [gds_record 0700 ""][gds_record 0400 ""]
    set file [open $path wb]
    puts -nonewline $file $text
    close $file
}

# device cells; the even strips, which the generator calls drains and which
# include both ends, go to the rails and the odd ones to the output, so that a
# two-finger device has two supply stubs (metal1 electromigration)
set mos {conn_gates 1 viagate 0 viasrc 30 viadrn 0 doports 0}
set nmos [concat $mos topc 1 botc 0 l $length]
set pmos [concat $mos topc 0 botc 1 l $length]
set passive {guard 0 bar 0 doports 0}

array set fingers [list \
    sbi1a_n [expr {$sbi1_ngn / 2}] sbi1b_n [expr {$sbi1_ngn - $sbi1_ngn / 2}] \
    sbi1a_p [expr {$sbi1_ngp / 2}] sbi1b_p [expr {$sbi1_ngp - $sbi1_ngp / 2}] \
    inv_n $inv_ngn inv_p $inv_ngp sbi2_n $sbi2_ngn sbi2_p $sbi2_ngp]
foreach half {sbi1a sbi1b} {
    device ${half}_n sg13_lv_nmos [concat $nmos w [expr {double($sbi1_wn) / $sbi1_ngn}] nf $fingers(${half}_n)]
    device ${half}_p sg13_lv_pmos [concat $pmos w [expr {double($sbi1_wp) / $sbi1_ngp}] nf $fingers(${half}_p)]
}
device inv_n sg13_lv_nmos [concat $nmos w [expr {double($inv_wn) / $inv_ngn}] nf $inv_ngn]
device inv_p sg13_lv_pmos [concat $pmos w [expr {double($inv_wp) / $inv_ngp}] nf $inv_ngp]
device sbi2_n sg13_lv_nmos [concat $nmos w [expr {double($sbi2_wn) / $sbi2_ngn}] nf $sbi2_ngn]
device sbi2_p sg13_lv_pmos [concat $pmos w [expr {double($sbi2_wp) / $sbi2_ngp}] nf $sbi2_ngp]
device rf1 rppd [concat $passive w $rf1_w l $rf1_l]
device rf2 rppd [concat $passive w $rf2_w l $rf2_l]
device decap cap_cmim [list w $decap_w l $decap_l doports 0]

# sbi1 is split in halves either side of inv, so that both trip points share
# one centroid, and sbi2 follows in the same orientation
set columns {
    sbi1a_n sbi1a_p in n1
    inv_n inv_p n1 sum
    sbi1b_n sbi1b_p in n1
    sbi2_n sbi2_p sum out
}
set pitch [expr {$length + 2 * [dict get $sg13g2::ruleset gate_to_diffcont]}]
set edge [expr {[dict get $sg13g2::ruleset diff_surround] + [dict get $sg13g2::ruleset contact_size] / 2}]

# measurements
foreach cell [array names fingers] {
    set diff($cell) [extent $cell ndiff,ndc,nfet,pdiff,pdc,pfet]
    set gate($cell) [extent $cell pc]
    set well($cell) [extent $cell nwell]
}
foreach cell {rf1 rf2} {
    set poly($cell) [extent $cell poly,pc,pres,xres]
    set top_pad($cell) [extent $cell m2 top]
    set bottom_pad($cell) [extent $cell m2 bottom]
}
set plate [extent decap m5]

# floorplan: pins on the bottom edge, vss rail, nmos, signal tracks, pmos,
# vdd_core rail, and the decap at the right; metal1 carries 1 mA/um, so the
# rails are 2 um wide for the 2 mA budget of the fast corner
set rail 2.0
set vss_y 0.6
set rise 0
set width 0
foreach {n p input output} $columns {
    set rise [expr {max($rise, [lindex $gate($n) 3] - [lindex $diff($n) 1])}]
    set width [expr {max($width, [lindex $diff($p) 2] - [lindex $diff($p) 0], [lindex $diff($n) 2] - [lindex $diff($n) 0])}]
}
set gate_n [expr {$vss_y + $rail + 1.0 + $rise}]
array set track [list in [expr {$gate_n + 0.45}] sum [expr {$gate_n + 1.1}] n1 [expr {$gate_n + 1.75}] out [expr {$gate_n + 1.75}]]
set gate_p [expr {$gate_n + 2.2}]
set vdd_y 0
foreach {n p input output} $columns {
    set vdd_y [expr {max($vdd_y, $gate_p - [lindex $gate($p) 1] + [lindex $diff($p) 3] + 1.0)}]
}
set rf1_x 1.2
set left [expr {$rf1_x + 2.0}]
set right [expr {$left + 4 * $width + 3.0}]
set rf2_x [expr {$right + 2.0}]
set pin_x(in) [expr {$left - 0.5}]
set pin_x(sum) [expr {$right - $width - 0.5}]
set pin_x(out) [expr {$rf2_x + 1.5}]
set plate_left [expr {$pin_x(out) + 4.5}]

cellname create lna_core
load lna_core

# transistor row, with drain straps, source stubs and a gate line in each column
set x $left
set well_bottom $vdd_y
foreach {n p input output} $columns {
    set center [expr {$x + $width / 2}]
    set y($n) [expr {$gate_n - [lindex $gate($n) 3]}]
    set y($p) [expr {$gate_p - [lindex $gate($p) 1]}]
    set gate_x -1e9
    set out_x -1e9
    foreach cell [list $n $p] {
        place $cell $center $y($cell)
        set first [expr {$center + [lindex $diff($cell) 0] + $edge}]
        set gate_x [expr {max($gate_x, $first + 0.15)}]
        set out_x [expr {max($out_x, $first + $fingers($cell) * $pitch + 0.5)}]
        set strip($cell) $first
    }
    set well_bottom [expr {min($well_bottom, $y($p) + [lindex $well($p) 1])}]
    foreach cell [list $n $p] {
        set middle [expr {$y($cell) + ([lindex $diff($cell) 1] + [lindex $diff($cell) 3]) / 2}]
        rect m2 [expr {$strip($cell) - 0.15}] [expr {$middle - 0.2}] [expr {$out_x + 0.15}] [expr {$middle + 0.2}]
        set strap($cell) $middle
        for {set k 0} {$k <= $fingers($cell)} {incr k 2} {
            set source [expr {$strip($cell) + $k * $pitch}]
            if {$cell eq $n} {
                rect m1 [expr {$source - 0.13}] [expr {$vss_y + $rail / 2}] [expr {$source + 0.13}] [expr {$y($n) + [lindex $diff($n) 1] + 0.3}]
            } else {
                rect m1 [expr {$source - 0.13}] [expr {$y($p) + [lindex $diff($p) 3] - 0.3}] [expr {$source + 0.13}] [expr {$vdd_y + $rail / 2}]
            }
        }
    }
    rect m1 [expr {$gate_x - 0.15}] [expr {$gate_n - 0.16}] [expr {$gate_x + 0.15}] [expr {$gate_p + 0.16}]
    rect m2 [expr {$out_x - 0.15}] [expr {$strap($n) - 0.2}] [expr {$out_x + 0.15}] [expr {$strap($p) + 0.2}]
    # the stack's own metal2 is under the least metal2 area (M2.d)
    square {via1 via2} $gate_x $track($input)
    square m2 $gate_x $track($input) 0.4
    square via2 $out_x $track($output)
    lappend reach($input) $gate_x
    lappend reach($output) $out_x
    set x [expr {$x + $width + 1.0}]
}

# ties under the rails and one well over the pmos
rect nwell [expr {$left - 0.6}] $well_bottom [expr {$right + 0.6}] [expr {$vdd_y + $rail + 0.5}]
rect psd [expr {$left - 0.3}] $vss_y [expr {$right + 0.3}] [expr {$vss_y + $rail}]
rect nsd [expr {$left - 0.3}] $vdd_y [expr {$right + 0.3}] [expr {$vdd_y + $rail}]

# feedback resistors, n1 and out at their tops and fb1 and fb2 down to the pins
set bottom [expr {$vss_y + $rail + 1.0}]
set mark_boxes {}
foreach cell {rf1 rf2} net {n1 out} end {fb1 fb2} x [list $rf1_x $rf2_x] {
    set origin [expr {$bottom - [lindex $poly($cell) 1]}]
    place $cell $x $origin
    set upper [expr {$origin + ([lindex $top_pad($cell) 1] + [lindex $top_pad($cell) 3]) / 2}]
    set lower [expr {$origin + ([lindex $bottom_pad($cell) 1] + [lindex $bottom_pad($cell) 3]) / 2}]
    square via2 $x $upper
    square via2 $x $lower
    # a 0.5 um resistor's own metal2 pad is under the least metal2 area (M2.d)
    square m2 $x $upper 0.4
    square m2 $x $lower 0.4
    rect m3 [expr {$x - 0.15}] [expr {min($upper, $track($net))}] [expr {$x + 0.15}] [expr {max($upper, $track($net))}]
    rect m3 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $lower
    pin $end m3 $x 0.2
    lappend reach($net) $x
    lassign $poly($cell) x1 y1 x2 y2
    set extension [list [expr {$x + $x1 - 0.18}] [expr {$origin + $y1 - 0.18}] [expr {$x + $x2 + 0.18}] [expr {$origin + $y2 + 0.18}]]
    lappend mark_boxes {111 0} {*}$extension
}

# signal tracks, and in and sum down to the pins in the gaps beside sbi1a and sbi2
foreach net {in sum out} {
    lappend reach($net) $pin_x($net)
}
foreach net {in sum n1 out} {
    set from [tcl::mathfunc::min {*}$reach($net)]
    set to [tcl::mathfunc::max {*}$reach($net)]
    rect m3 [expr {$from - 0.15}] [expr {$track($net) - 0.15}] [expr {$to + 0.15}] [expr {$track($net) + 0.15}]
}
foreach net {in sum out} {
    rect m3 [expr {$pin_x($net) - 0.15}] 0 [expr {$pin_x($net) + 0.15}] $track($net)
    pin $net m3 $pin_x($net) 0.2
}
pin n1 m3 [expr {$rf1_x + 0.5}] $track(n1)

# decap, its bottom plate down to the vss rail and its top plate through a
# topmetal1 tab and a via stack to the vdd_core rail; the tab is the vdd_core pin
set plate_x [expr {$plate_left - [lindex $plate 0]}]
place decap $plate_x [expr {-[lindex $plate 1]}]
rect {via1 via2 via3 via4} [expr {$plate_left + 1.0}] $vss_y [expr {$plate_left + 3.5}] [expr {$vss_y + $rail}]
set tab [expr {$vdd_y + $rail / 2}]
rect {via1 via2 via3 via4 via5} [expr {$plate_left - 3.5}] [expr {$tab - 1.25}] [expr {$plate_left - 1.0}] [expr {$tab + 1.25}]

# magic leaves 0.2 um of topmetal1 around its via5 cuts and TV1.d asks for 0.42
rect m6 [expr {$plate_left - 3.75}] [expr {$tab - 1.5}] [expr {$plate_left + 3.0}] [expr {$tab + 1.5}]
pin vdd_core m6 [expr {$plate_left - 2.25}] $tab 2.5

# rails on metal1 and the tie contacts under them. rf2 reaches the vdd_core rail, so
# the rail ends at the row and goes on to the tab in metal4.
rect m1 0 $vss_y [expr {$plate_left + 3.5}] [expr {$vss_y + $rail}]
rect m1 [expr {$left - 0.5}] $vdd_y [expr {$right + 0.6}] [expr {$vdd_y + $rail}]
rect {via1 via2 via3} [expr {$right - 2.0}] $vdd_y [expr {$right + 0.5}] [expr {$vdd_y + $rail}]
rect m4 [expr {$right - 2.0}] $vdd_y [expr {$plate_left - 1.0}] [expr {$vdd_y + $rail}]
rect psc [expr {$left - 0.2}] [expr {$vss_y + $rail / 2 - 0.2}] [expr {$right + 0.2}] [expr {$vss_y + $rail / 2 + 0.2}]
rect nsc [expr {$left - 0.2}] [expr {$vdd_y + $rail / 2 - 0.2}] [expr {$right + 0.2}] [expr {$vdd_y + $rail / 2 + 0.2}]
pin vss m1 [expr {$rail / 2}] [expr {$vss_y + $rail / 2}] $rail

# resistor marks
write_marks $marks lna_core_marks $mark_boxes
gds readonly true
gds read $marks
load lna_core
getcell lna_core_marks child 0 0 parent 0 0
gds readonly false
gds write $gds
quit -noprompt
