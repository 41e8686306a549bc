set bias_sizes {
    tail {6 2 1} pair {6 1 1} load {1 4 1} reference {0.6 0.5 1} copy {0.6 0.5 1} diode {0.6 1 1}
}
set stack_count 8

# rppd divider from vdd to vss with the tap after its seventh resistor, and the sense resistor
set divider_lengths {192 192 192 192 192 192 192 192 192 192}
set divider_tap 7
set sense_length 258
set divider_segments 4
set sense_segments 5
set resistor_width 0.5
set resistor_pitch 1.0

# devices in series left to right, each bridged to the next; returns the end columns and the gates
proc series_stack {name type size count x gate_y} {
    lassign $size w l ng
    set step [expr {[finger_pitch $size] + 0.6}]
    set gates {}
    set previous {}
    set bridge_y [expr {$type eq "sg13_lv_pmos" ? $gate_y + 0.37 : $gate_y - 0.37}]
    for {set k 0} {$k < $count} {incr k} {
        set device [mos "${name}_$k" $type $size [expr {$x + $k * $step}] $gate_y 0]
        lassign [dict get $device columns] left right
        if {$k == 0} {
            set first $left
        } else {
            bridge $previous $left $bridge_y
        }
        set previous $right
        lappend gates [lindex [dict get $device gates] 0]
    }
    gate_strap $gates $gate_y
    return [dict create left $first right $previous gates $gates]
}

proc stack_width {size count} {
    expr {$count * ([finger_pitch $size] + 0.6) - 0.6}
}

# a column's pad carried on metal2 to a channel track
proc column_to_track {x pad track} {
    column_pad $x $pad
    wire m2 0.2 $x $pad $x $track
    track_via $x $track
}

# a via2 where a metal2 line ends on a track, with the metal2 end cap it needs
proc track_via {x track} {
    rect m2 [expr {$x - 0.1}] [expr {$track - 0.2}] [expr {$x + 0.1}] [expr {$track + 0.2}]
    square via2 $x $track 0.2
}

# amplifier and reference stacks: the feedback that sets bias_p so that the sense resistor sees the tap voltage
proc amplifier {x y half_width reach} {
    global bias_sizes stack_count
    set rows [slice_rows $y [finger_width [dict get $bias_sizes load]] [finger_width [dict get $bias_sizes tail]] 6]
    lassign [dict get $rows tracks] left_track sense_track tap_track tail_track vbp_track bias_p_track
    lassign [pad_lines $rows] nmos_pad pmos_pad
    set ng [dict get $rows nmos_gate]
    set pg [dict get $rows pmos_gate]
    set vdd [dict get $rows vdd]
    set vss_top [expr {[dict get $rows vss] + 0.5}]

    # tail and input pair
    set tail [mos amplifier_tail sg13_lv_pmos [dict get $bias_sizes tail] $x $pg 0]
    set sense_input [mos amplifier_sense sg13_lv_pmos [dict get $bias_sizes pair] [expr {$x - 3.3}] $pg 0]
    set tap_input [mos amplifier_tap sg13_lv_pmos [dict get $bias_sizes pair] [expr {$x + 3.3}] $pg 0]
    lassign [dict get $tail columns] drain source
    to_rail $source $pmos_pad $vdd
    column_to_track $drain $pmos_pad $tail_track
    lassign [dict get $sense_input columns] drain source
    column_to_track $drain $pmos_pad $left_track
    column_to_track $source $pmos_pad $tail_track
    lassign [dict get $tap_input columns] drain source
    column_to_track $drain $pmos_pad $bias_p_track
    column_to_track $source $pmos_pad $tail_track
    to_track [lindex [dict get $tail gates] 0] $pg $vbp_track
    to_track [lindex [dict get $sense_input gates] 0] $pg $sense_track
    to_track [lindex [dict get $tap_input gates] 0] $pg $tap_track

    # mirror load
    set diode [mos amplifier_diode sg13_lv_nmos [dict get $bias_sizes load] [expr {$x - 3.3}] $ng 0]
    set mirror [mos amplifier_mirror sg13_lv_nmos [dict get $bias_sizes load] [expr {$x + 3.3}] $ng 0]
    foreach device [list $diode $mirror] track [list $left_track $bias_p_track] {
        lassign [dict get $device columns] drain source
        to_rail $source $nmos_pad $vss_top
        column_pad $drain $nmos_pad
        wire m2 0.2 $drain $nmos_pad $drain $track
        track_via $drain $track
        to_track [lindex [dict get $device gates] 0] $ng $left_track
    }

    # reference stacks from vdd to the sense node, one each side
    set reference [dict get $bias_sizes reference]
    set width [stack_width $reference $stack_count]
    set step [expr {[finger_pitch $reference] / 2.0}]
    set left_stack [series_stack reference_left sg13_lv_pmos $reference $stack_count \
        [expr {$x - 6.2 - $width + $step}] $pg]
    set right_stack [series_stack reference_right sg13_lv_pmos $reference $stack_count [expr {$x + 6.2 + $step}] $pg]
    to_rail [dict get $left_stack left] $pmos_pad $vdd
    to_rail [dict get $right_stack right] $pmos_pad $vdd
    column_to_track [dict get $left_stack right] $pmos_pad $sense_track
    column_to_track [dict get $right_stack left] $pmos_pad $sense_track
    foreach stack [list $left_stack $right_stack] {
        to_track [lindex [dict get $stack gates] [expr {$stack_count / 2}]] $pg $bias_p_track
    }

    track [expr {$x - 5.49}] [expr {$x + 3.3}] $left_track
    track [expr {$x - 6.2}] [expr {$x + 6.2}] $sense_track
    track [expr {$x + 1.0}] [expr {$x + 3.3}] $tap_track
    track [expr {$x - 2.61}] [expr {$x + 3.99}] $tail_track
    track $x [expr {$x + 1.5}] $vbp_track
    track [expr {$x - $reach}] [expr {$x + $reach}] $bias_p_track
    rails $rows [expr {$x - $half_width}] [expr {$x + $half_width}]
    return [dict merge $rows [dict create sense $sense_track tap $tap_track bias_p $bias_p_track \
        vbp [list [expr {$x + 1.3}] $vbp_track]]]
}

# bias_n: copies of the reference current into stacked nmos diodes
proc bias_n_source {x y half_width reach} {
    global bias_sizes stack_count
    set copy [dict get $bias_sizes copy]
    set diode [dict get $bias_sizes diode]
    set rows [slice_rows $y [finger_width $diode] [finger_width $copy] 4]
    lassign [dict get $rows tracks] bias_n_track spare spare bias_p_track
    lassign [pad_lines $rows] nmos_pad pmos_pad
    set ng [dict get $rows nmos_gate]
    set pg [dict get $rows pmos_gate]
    set inner 1.5
    set copy_width [stack_width $copy $stack_count]
    set diode_width [stack_width $diode $stack_count]
    set copy_step [expr {[finger_pitch $copy] / 2.0}]
    set diode_step [expr {[finger_pitch $diode] / 2.0}]
    set copies [list [series_stack copy_left sg13_lv_pmos $copy $stack_count [expr {$x - $inner - $copy_width + $copy_step}] $pg] \
        [series_stack copy_right sg13_lv_pmos $copy $stack_count [expr {$x + $inner + $copy_step}] $pg]]
    set diodes [list [series_stack diode_left sg13_lv_nmos $diode $stack_count [expr {$x - $inner - $diode_width + $diode_step}] $ng] \
        [series_stack diode_right sg13_lv_nmos $diode $stack_count [expr {$x + $inner + $diode_step}] $ng]]
    foreach copy_stack $copies diode_stack $diodes outer {left right} inner_end {right left} {
        to_rail [dict get $copy_stack $outer] $pmos_pad [dict get $rows vdd]
        to_rail [dict get $diode_stack $outer] $nmos_pad [expr {[dict get $rows vss] + 0.5}]
        set xp [dict get $copy_stack $inner_end]
        set xn [dict get $diode_stack $inner_end]
        column_pad $xp $pmos_pad
        column_pad $xn $nmos_pad
        wire m2 0.2 $xp $pmos_pad $xp $bias_n_track
        wire m2 0.2 $xn $nmos_pad $xn $bias_n_track
        wire m2 0.2 $xp $bias_n_track $xn $bias_n_track
        track_via $xn $bias_n_track
        to_track [lindex [dict get $copy_stack gates] [expr {$stack_count / 2}]] $pg $bias_p_track
        to_track [lindex [dict get $diode_stack gates] [expr {$stack_count / 2}]] $ng $bias_n_track
    }
    track [expr {$x - $reach}] [expr {$x + $reach}] $bias_n_track
    track [expr {$x - $reach}] [expr {$x + $reach}] $bias_p_track
    rails $rows [expr {$x - $half_width}] [expr {$x + $half_width}]
    return [dict merge $rows [dict create bias_n $bias_n_track bias_p $bias_p_track]]
}

proc head {heads k end} {
    lassign [lindex $heads $k] xs top bottom
    return [list $xs [expr {$end eq "top" ? $top : $bottom}]]
}

proc join_heads {heads a b end} {
    lassign [head $heads $a $end] x1 y1
    lassign [head $heads $b $end] x2 y2
    rect m2 [expr {$x1 - 0.18}] [expr {$y1 - 0.18}] [expr {$x2 + 0.18}] [expr {$y2 + 0.18}]
}

# resistor array: one dummy each end, the divider's first half, the sense resistor, the divider's second half
proc resistors {x y} {
    global divider_lengths divider_tap sense_length divider_segments sense_segments resistor_width resistor_pitch
    set divider_length [expr {[lindex $divider_lengths 0] / double($divider_segments)}]
    set sense_piece [expr {$sense_length / double($sense_segments)}]
    set count [expr {[llength $divider_lengths] * $divider_segments}]
    set half [expr {$count / 2}]
    set order [list dummy]
    for {set k 0} {$k < $half} {incr k} {lappend order divider}
    for {set k 0} {$k < $sense_segments} {incr k} {lappend order sense}
    for {set k $half} {$k < $count} {incr k} {lappend order divider}
    lappend order dummy
    set total [llength $order]
    set x0 [expr {$x - ($total - 1) * $resistor_pitch / 2.0}]
    set tallest [expr {max($divider_length, $sense_piece)}]

    # segments stand on a common top edge; each returns its top and bottom head
    set heads {}
    set k 0
    foreach kind $order {
        set length [expr {$kind eq "sense" ? $sense_piece : $divider_length}]
        set xs [expr {$x0 + $k * $resistor_pitch}]
        box 0um 0um 0um 0um
        magic::gencell sg13g2::rppd "r_$k" w $resistor_width l $length bar 0 guard 0
        findlabel r_$k/R1
        lassign [box values] hx1 hy1
        findlabel r_$k/R2
        lassign [box values] hx2 hy2
        set top_head [expr {max($hy1, $hy2)}]
        set bottom_head [expr {min($hy1, $hy2)}]
        select cell r_$k
        lassign [box values] bx1 by1
        set dy [expr {$y + $tallest + 0.5 - $top_head}]
        move to [um [expr {$bx1 + $xs - $hx1}]] [um [expr {$by1 + $dy}]]
        select clear
        lappend heads [list $xs [expr {$top_head + $dy}] [expr {$bottom_head + $dy}]]
        incr k
    }

    # divider: vdd at the top of the first segment, then a serpentine through both halves
    set divider_index {}
    set sense_index {}
    set k 0
    foreach kind $order {
        if {$kind eq "divider"} {lappend divider_index $k}
        if {$kind eq "sense"} {lappend sense_index $k}
        incr k
    }
    set end top
    set previous {}
    set tap {}
    set n 0
    foreach k $divider_index {
        if {$previous ne ""} {
            if {$k == $previous + 1} {
                join_heads $heads $previous $k $end
            } else {
                # over the sense segments on metal3
                lassign [head $heads $previous $end] x1 y1
                lassign [head $heads $k $end] x2 y2
                foreach {xv yv} [list $x1 $y1 $x2 $y2] {
                    square m2 $xv $yv 0.4
                    square via2 $xv $yv 0.2
                }
                wire m3 0.3 $x1 $y1 $x2 $y2
            }
            if {$n == $divider_tap * $divider_segments} {
                set tap [head $heads $k $end]
            }
        } else {
            set vdd [head $heads $k $end]
        }
        set end [expr {$end eq "top" ? "bottom" : "top"}]
        set previous $k
        incr n
    }
    set vss_end [head $heads $previous $end]

    # sense resistor: its node at the bottom of its first segment, vss at the far end
    set end bottom
    set previous {}
    foreach k $sense_index {
        if {$previous ne ""} {
            join_heads $heads $previous $k $end
        } else {
            set sense [head $heads $k $end]
        }
        set end [expr {$end eq "top" ? "bottom" : "top"}]
        set previous $k
    }
    set sense_vss [head $heads $previous $end]

    # dummies shorted, with vss along the top
    set top_y [expr {$y + $tallest + 1.2}]
    foreach k [list 0 [expr {$total - 1}]] {
        join_heads $heads $k $k top
        lassign [head $heads $k top] xs yt
        lassign [head $heads $k bottom] xs yb
        rect m2 [expr {$xs - 0.18}] $yb [expr {$xs + 0.18}] $yt
        rect m2 [expr {$xs - 0.18}] $yt [expr {$xs + 0.18}] [expr {$top_y + 0.4}]
    }
    foreach point [list $vss_end $sense_vss] {
        lassign $point xs yt
        rect m2 [expr {$xs - 0.18}] $yt [expr {$xs + 0.18}] [expr {$top_y + 0.4}]
    }
    set left [expr {$x0 - 0.6}]
    set right [expr {$x0 + ($total - 1) * $resistor_pitch + 0.6}]
    rect m1 $left $top_y [expr {$right}] [expr {$top_y + 0.5}]
    rect psd $left [expr {$top_y + 0.07}] $right [expr {$top_y + 0.43}]
    rect psc [expr {$left + 0.1}] [expr {$top_y + 0.17}] [expr {$right - 0.1}] [expr {$top_y + 0.33}]
    foreach k [list 0 [expr {$total - 1}]] {
        lassign [head $heads $k top] xs yt
        square via1 $xs [expr {$top_y + 0.25}] 0.2
    }
    foreach point [list $vss_end $sense_vss] {
        lassign $point xs yt
        square via1 $xs [expr {$top_y + 0.25}] 0.2
    }
    set dummies [list [head $heads 0 bottom] [head $heads [expr {$total - 1}] bottom]]
    return [dict create vdd $vdd tap $tap sense $sense top [expr {$top_y + 0.5}] left $left right $right dummies $dummies]
}
