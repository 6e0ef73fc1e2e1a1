# drawing primitives shared by the layout scripts: placement on the 5 nm grid,
# painted boxes, pins as drawn shapes, the cell boundary, and the GDS marks that
# magic leaves out. It draws no device; devices come from the kit's generators.

proc snap {value} {
    return [format %.3f [expr {round($value * 200) / 200.0}]]
}

# one kit device as its own cell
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

# orientation as magic's getcell takes it (90, 180, 270, h, v), the child's origin at x y
proc place {name x y {orientation ""}} {
    getcell $name {*}$orientation child 0 0 parent [snap $x]um [snap $y]um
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

# a port: the metal painted and labelled over the whole box, written as the layer's pin shape
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# a net name on a wire that is no port, so that probes and the model find it
proc name {net layer x y} {
    box values [snap [expr {$x - 0.05}]]um [snap [expr {$y - 0.05}]]um [snap [expr {$x + 0.05}]]um [snap [expr {$y + 0.05}]]um
    label $net c $layer
}

# the cell boundary (prBoundary), from x1 y1 to x2 y2 in um
proc boundary {x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    property FIXED_BBOX [box values]
}

# magic writes neither the EXTBlock of rppd and rhigh nor the nSD of rhigh, so
# they are written as a plain GDS cell that magic copies unchanged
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

# EXTBlock (111/0) over a resistor body placed at x y, from its poly extent, and for
# rhigh the nSD (7/0) over the same box
proc resistor_marks {poly x y {kind rppd}} {
    lassign $poly x1 y1 x2 y2
    set box [list [expr {$x + $x1 - 0.18}] [expr {$y + $y1 - 0.18}] [expr {$x + $x2 + 0.18}] [expr {$y + $y2 + 0.18}]]
    set marks [list {111 0} {*}$box]
    if {$kind eq "rhigh"} {
        lappend marks {7 0} {*}$box
    }
    return $marks
}

# writes the cell with its marks to build/layout/CELL.gds and leaves magic
proc finish {cell marks} {
    set path build/layout/${cell}_marks.gds
    if {[llength $marks]} {
        write_marks $path ${cell}_marks $marks
        gds readonly true
        gds read $path
        load $cell
        getcell ${cell}_marks child 0 0 parent 0 0
        gds readonly false
    }
    load $cell
    gds write build/layout/$cell.gds
    quit -noprompt
}
