# closest pitch that keeps topmetal1 space beside the topvia2 pads of the spines
set column_pitch 3.45
set row_pitch 5.0
set unit_size 1.15
set switch_w 0.15
set switch_l 0.13

# bit of each active unit by row (bottom up) and column, p or n side, d for the dummy
set bank_map {
    {p0 p3 p2 p3 p1 p3 p2 p3}
    {pd n3 n2 n3 n1 n3 n2 n3}
    {n3 n2 n3 n1 n3 n2 n3 nd}
    {p3 p2 p3 p1 p3 p2 p3 n0}
}

# gate track of each bit, counted up from the unit's centre line
set track_offsets {0 0.42 0.84 1.26}

proc unit_centre {x0 y0 row column} {
    global column_pitch row_pitch
    return [list [expr {$x0 + ($column + 0.5) * $column_pitch}] [expr {$y0 + ($row + 0.5) * $row_pitch}]]
}

proc capacitor {name x y} {
    global unit_size
    box 0um 0um 0um 0um
    magic::gencell sg13g2::cap_cmim $name w $unit_size l $unit_size wmin 1.14 lmin 1.14 \
        cap_surround 0 top_width 1.64
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [um [expr {$x - ($x2 - $x1) / 2.0}]] [um [expr {$y - ($y2 - $y1) / 2.0}]]
    select clear
}

# a dummy shorts its plates through a topvia1 on the outer side of its bottom plate
proc dummy {name x y dx dy} {
    capacitor $name $x $y
    set offset 0.99
    set x1 [expr {$x - 0.82 + min(0, $dx) * 0.8}]
    set x2 [expr {$x + 0.82 + max(0, $dx) * 0.8}]
    set y1 [expr {$y - 0.82 + min(0, $dy) * 0.8}]
    set y2 [expr {$y + 0.82 + max(0, $dy) * 0.8}]
    rect m6 $x1 $y1 $x2 $y2
    rect m5 [expr {$x - 1.175 + min(0, $dx) * 0.3}] [expr {$y - 1.175 + min(0, $dy) * 0.3}] \
        [expr {$x + 1.175 + max(0, $dx) * 0.3}] [expr {$y + 1.175 + max(0, $dy) * 0.3}]
    square via5 [expr {$x + $dx * $offset}] [expr {$y + $dy * $offset}] 0.62
}

proc bank {x0 y0} {
    global column_pitch row_pitch bank_map track_offsets switch_w switch_l
    set half [expr {$row_pitch / 2.0}]
    set left [expr {$x0 + $column_pitch}]
    set right [expr {$x0 + 9 * $column_pitch}]
    set bottom [expr {$y0 + $row_pitch}]
    set top [expr {$y0 + 5 * $row_pitch}]

    # active units, then the dummy ring with its plates joined and tied to vss
    for {set i 1} {$i < 5} {incr i} {
        for {set j 1} {$j < 9} {incr j} {
            lassign [unit_centre $x0 $y0 $i $j] xc yc
            capacitor "c_${i}_${j}" $xc $yc
        }
    }
    for {set i 0} {$i < 6} {incr i} {
        for {set j 0} {$j < 10} {incr j} {
            if {$i > 0 && $i < 5 && $j > 0 && $j < 9} continue
            set dx [expr {$j == 0 && $i > 0 && $i < 5 ? -1 : ($j == 9 && $i > 0 && $i < 5 ? 1 : 0)}]
            set dy [expr {$i == 0 ? -1 : ($i == 5 ? 1 : 0)}]
            lassign [unit_centre $x0 $y0 $i $j] xc yc
            dummy "c_${i}_${j}" $xc $yc $dx $dy
        }
    }
    for {set j 0} {$j < 9} {incr j} {
        foreach i {0 5} {
            lassign [unit_centre $x0 $y0 $i $j] xc yc
            rect m5 $xc [expr {$yc - 0.5}] [expr {$xc + $column_pitch}] [expr {$yc + 0.5}]
        }
    }
    for {set i 0} {$i < 5} {incr i} {
        foreach j {0 9} {
            lassign [unit_centre $x0 $y0 $i $j] xc yc
            rect m5 [expr {$xc - 0.5}] $yc [expr {$xc + 0.5}] [expr {$yc + $row_pitch}]
        }
    }
    foreach {x y ydummy} [list $left $bottom [expr {$y0 + $half}] $right $bottom [expr {$y0 + $half}] \
            $left [expr {$top + 0.08}] [expr {$top + $half}] $right [expr {$top + 0.08}] [expr {$top + $half}]] {
        wire m5 0.4 $x $y $x $ydummy
        stack $x $y 1 5
    }

    # substrate ring under the inner edge of the dummies
    foreach {x1 y1 x2 y2} [list [expr {$left - 0.5}] [expr {$bottom - 0.2}] [expr {$left - 0.14}] [expr {$top + 0.26}] \
            [expr {$right + 0.14}] [expr {$bottom - 0.2}] [expr {$right + 0.5}] [expr {$top + 0.26}] \
            [expr {$left - 0.5}] [expr {$bottom - 0.2}] [expr {$right + 0.5}] [expr {$bottom + 0.16}] \
            [expr {$left - 0.5}] [expr {$top - 0.1}] [expr {$right + 0.5}] [expr {$top + 0.26}]] {
        rect psd $x1 $y1 $x2 $y2
        rect m1 $x1 $y1 $x2 $y2
        rect psc [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    }

    # switches under the active units
    set straps [list [expr {$x0 - 0.5}] [expr {$x0 - 1.1}] [expr {$x0 - 1.7}] [expr {$x0 - 2.3}]]
    for {set row 0} {$row < 4} {incr row} {
        lassign [unit_centre $x0 $y0 [expr {$row + 1}] 1] xfirst yc
        rect m1 [expr {$left - 0.3}] [expr {$yc - 1.65}] [expr {$right + 0.3}] [expr {$yc - 1.35}]
        set bits {}
        for {set column 0} {$column < 8} {incr column} {
            lassign [unit_centre $x0 $y0 [expr {$row + 1}] [expr {$column + 1}]] xc yc
            set bit [string index [lindex $bank_map $row $column] 1]
            set track [expr {$bit eq "d" ? 0 : $bit}]
            lappend bits $track
            stack [expr {$xc - 0.85}] [expr {$yc - 0.85}] 1 5
            set switch [device "m_${row}_${column}" sg13_lv_nmos $switch_w $switch_l 1 $xc [expr {$yc - 0.85}] 0 row botc 0]
            lassign [dict get $switch columns] drain source
            set gate_y [dict get $switch gate]
            set track_y [expr {$yc + [lindex $track_offsets $track]}]
            wire m1 0.16 [expr {$xc - 0.85}] [expr {$yc - 0.85}] $drain [expr {$yc - 0.85}]
            wire m1 0.16 $source [expr {$yc - 0.85}] $source [expr {$yc - 1.5}]
            rect m1 [expr {$xc - 0.11}] [expr {$gate_y - 0.08}] [expr {$xc + 0.11}] [expr {$track_y + 0.15}]
            square via1 $xc $track_y 0.2
        }

        # gate tracks, out to the word straps on the left
        foreach track {0 1 2 3} strap $straps {
            set y [expr {$yc + [lindex $track_offsets $track]}]
            set used [lsearch -all $bits $track]
            if {$used eq ""} continue
            set xend [expr {$xfirst + [lindex $used end] * $column_pitch + 0.3}]
            if {$track == 0 && ($row == 1 || $row == 2)} {
                set xstart [expr {$xfirst + [lindex $used 0] * $column_pitch - 0.3}]
                rect m2 $xstart [expr {$y - 0.1}] [expr {$right + 0.32 + 0.15}] [expr {$y + 0.1}]
                rect m1 [expr {$right + 0.14}] [expr {$y - 0.15}] [expr {$right + 0.5}] [expr {$y + 0.15}]
                square via1 [expr {$right + 0.32}] $y 0.2
                continue
            }
            rect m2 [expr {$strap - 0.15}] [expr {$y - 0.1}] $xend [expr {$y + 0.1}]
            square via2 $strap $y 0.2
        }
    }
    foreach strap $straps {
        rect m3 [expr {$strap - 0.15}] [expr {$y0 - 1.0}] [expr {$strap + 0.15}] [expr {$top}]
    }

    # top plates joined along the rows on topmetal1
    for {set row 0} {$row < 4} {incr row} {
        for {set column 0} {$column < 7} {incr column} {
            set here [string index [lindex $bank_map $row $column] 0]
            set next [string index [lindex $bank_map $row [expr {$column + 1}]] 0]
            if {$here ne $next} continue
            lassign [unit_centre $x0 $y0 [expr {$row + 1}] [expr {$column + 1}]] xc yc
            rect m6 $xc [expr {$yc - 0.82}] [expr {$xc + $column_pitch}] [expr {$yc + 0.82}]
        }
    }

    # same-side neighbours in the first and last columns joined across the rows
    foreach {row column} {0 0 1 7 2 7} {
        lassign [unit_centre $x0 $y0 [expr {$row + 1}] [expr {$column + 1}]] xc yc
        rect m6 [expr {$xc - 0.82}] $yc [expr {$xc + 0.82}] [expr {$yc + $row_pitch}]
    }

    # each side rises on topmetal2 straight over its own column of units to the top of the bank;
    # the p spine crosses the one n unit of the first column
    set ceiling [expr {$y0 + 6 * $row_pitch}]
    set spines {}
    foreach side {p n} exits {{1 3} {3}} column {0 7} {
        lassign [unit_centre $x0 $y0 [expr {[lindex $exits 0] + 1}] [expr {$column + 1}]] xspine lowest
        foreach row $exits {
            lassign [unit_centre $x0 $y0 [expr {$row + 1}] [expr {$column + 1}]] xc yc
            square m6 $xc $yc 1.9
            square via6 $xc $yc 1.9
        }
        wire m7 2.0 $xspine $lowest $xspine $ceiling
        dict set spines $side $xspine
    }

    return [dict create spines $spines straps $straps top $ceiling vss_band [expr {$top + 0.08}]]
}
