proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# metal pad and cut sizes of each via level, as painted in magic
set viadata {
    1 {m1 m2 0.2 0.3 0.4}
    2 {m2 m3 0.2 0.4 0.4}
    3 {m3 m4 0.2 0.4 0.4}
    4 {m4 m5 0.2 0.4 0.4}
    5 {m5 m6 0.62 0.62 1.64}
    6 {m6 m7 1.9 1.9 2.0}
}

proc via {level x y} {
    global viadata
    lassign [dict get $viadata $level] lower upper cut lowerpad upperpad
    square $lower $x $y $lowerpad
    square $upper $x $y $upperpad
    square "via$level" $x $y $cut
}

# vias from one metal up to another on one spot, each metal padded for both of its cuts
proc stack {x y low high} {
    global viadata
    set pads {}
    for {set level $low} {$level < $high} {incr level} {
        lassign [dict get $viadata $level] lower upper cut lowerpad upperpad
        set previous [expr {[dict exists $pads $lower] ? [dict get $pads $lower] : 0}]
        dict set pads $lower [expr {max($lowerpad, $previous)}]
        dict set pads $upper $upperpad
    }
    dict for {layer size} $pads {
        square $layer $x $y $size
    }
    for {set level $low} {$level < $high} {incr level} {
        square "via$level" $x $y [lindex [dict get $viadata $level] 2]
    }
}

proc label_port {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}

# a kit device centred on x, with its contact row or its gate contact (anchor gate) at y
proc device {name type w l nf x y {flip 0} {anchor row} args} {
    box 0um 0um 0um 0um
    magic::gencell sg13g2::$type $name w $w l $l nf $nf viasrc 0 viadrn 0 viagate 0 {*}$args
    if {$flip} {
        select cell $name
        sideways
    }
    set names [expr {$nf == 1 ? {D S G} : {D0 S1 G0}}]
    findlabel $name/[lindex $names 0]
    lassign [box values] x0 y0
    findlabel $name/[lindex $names 1]
    set pitch [expr {[lindex [box values] 0] - $x0}]
    findlabel $name/[lindex $names 2]
    set gate_y [lindex [box values] 1]
    set dx [expr {$x - ($x0 + $pitch * $nf / 2.0)}]
    set dy [expr {$y - ($anchor eq "gate" ? $gate_y : $y0)}]
    select cell $name
    lassign [box values] bx1 by1
    move to [um [expr {$bx1 + $dx}]] [um [expr {$by1 + $dy}]]
    select clear
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [expr {$x0 + $dx + $k * $pitch}]
    }
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [expr {$x0 + $dx + ($k + 0.5) * $pitch}]
    }
    return [dict create columns $columns gates $gates y [expr {$y0 + $dy}] gate [expr {$gate_y + $dy}] \
        half [expr {max(0.08, $w / 2.0 - 0.07)}] pitch [expr {abs($pitch)}]]
}

# a cap_cmim centred on (x, y), returning the edges of its bottom plate
proc mim {name size x y} {
    box 0um 0um 0um 0um
    magic::gencell sg13g2::cap_cmim $name w $size l $size
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [um [expr {$x - ($x2 - $x1) / 2.0}]] [um [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
    set half [expr {$size / 2.0 + 0.6}]
    return [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
}

# the top plate carried out on topmetal1 to a stack down to metal4 at (x, y)
proc top_plate_down {xc yc x y} {
    rect m6 $xc [expr {$y - 0.82}] $x [expr {$y + 0.82}]
    stack $x $y 4 6
}
