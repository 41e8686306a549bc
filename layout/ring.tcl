# schematic sizes as {w l ng}, w the total over the fingers
set stage_sizes {
    1 {starve_p {2.4 0.5 4} starve_n {2.4 1 4} inverter_p {1.2 0.13 1} inverter_n {0.6 0.13 1}
       latch_p {0.3 0.13 1} latch_n {0.15 0.13 1} latch_starve_p {0.6 0.5 1} latch_starve_n {0.6 1 1}}
    2 {starve_p {1.2 0.5 2} starve_n {1.2 1 2} inverter_p {1.2 0.13 1} inverter_n {0.6 0.13 1}
       latch_p {0.3 0.13 1} latch_n {0.15 0.13 1} latch_starve_p {0.6 0.5 1} latch_starve_n {0.6 1 1}}
    3 {starve_p {1.2 0.5 2} starve_n {1.2 1 2} inverter_p {1.2 0.13 1} inverter_n {0.6 0.13 1}
       latch_p {0.3 0.13 1} latch_n {0.15 0.13 1} latch_starve_p {0.6 0.5 1} latch_starve_n {0.6 1 1}}
}
set buffer_sizes {
    first_p {0.3 0.13 1} first_n {0.15 0.13 1} second_p {1.2 0.13 1} second_n {0.6 0.13 1}
    clock_p {0.6 0.13 1} clock_n {0.3 0.13 1}
}

# gap between the facing contact columns of neighbouring devices
set device_gap 0.8
set track_pitch 0.8
set trunk_pitch 1.2

proc finger_pitch {size} {
    lassign $size w l ng
    expr {$l + ($w / $ng < 0.3 ? 0.44 : 0.38)}
}

proc finger_width {size} {
    lassign $size w l ng
    expr {$w / $ng}
}

proc mos {name type size x gate_y flip args} {
    lassign $size w l ng
    set contacts [expr {$type eq "sg13_lv_pmos" ? {topc 0 botc 1} : {topc 1 botc 0}}]
    return [device $name $type [expr {$w / $ng}] $l $ng $x $gate_y $flip gate {*}$contacts {*}$args]
}

# row geometry of a slice from its tallest fingers
proc slice_rows {y nmos_height pmos_height {count 5}} {
    global track_pitch
    set nmos_gate [expr {$y + 1.12 + $nmos_height}]
    set tracks {}
    for {set k 0} {$k < $count} {incr k} {
        lappend tracks [expr {$nmos_gate + 0.55 + $k * $track_pitch}]
    }
    set pmos_gate [expr {$nmos_gate + 1.1 + ($count - 1) * $track_pitch}]
    set vdd_rail [expr {$pmos_gate + 0.62 + $pmos_height}]
    return [dict create vss $y nmos_gate $nmos_gate tracks $tracks pmos_gate $pmos_gate \
        vdd $vdd_rail top [expr {$vdd_rail + 0.9}]]
}

proc rails {rows x1 x2} {
    set vss [dict get $rows vss]
    set vdd [dict get $rows vdd]
    rect m1 $x1 $vss $x2 [expr {$vss + 0.5}]
    rect psd $x1 [expr {$vss + 0.07}] $x2 [expr {$vss + 0.43}]
    rect psc [expr {$x1 + 0.1}] [expr {$vss + 0.17}] [expr {$x2 - 0.1}] [expr {$vss + 0.33}]
    rect m1 $x1 $vdd $x2 [expr {$vdd + 0.5}]
    rect nwell [expr {$x1 - 0.3}] [expr {[dict get $rows pmos_gate] - 0.45}] [expr {$x2 + 0.3}] [expr {$vdd + 0.8}]
    rect nsd $x1 [expr {$vdd + 0.07}] $x2 [expr {$vdd + 0.43}]
    rect nsc [expr {$x1 + 0.1}] [expr {$vdd + 0.17}] [expr {$x2 - 0.1}] [expr {$vdd + 0.33}]
}

# contact columns: to a rail, a via pad on the pad line, a bridge to a neighbour
proc to_rail {x pad rail} {
    set reach [expr {$rail > $pad ? $pad - 0.18 : $pad + 0.18}]
    rect m1 [expr {$x - 0.13}] $reach [expr {$x + 0.13}] $rail
}

proc column_pad {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    square via1 $x $y 0.2
}

proc bridge {x1 x2 y} {
    rect m1 $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
}

proc gate_strap {gates y {reach {}}} {
    set xs $gates
    if {$reach ne ""} {lappend xs $reach}
    rect m1 [expr {[tcl::mathfunc::min {*}$xs] - 0.13}] [expr {$y - 0.08}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.13}] [expr {$y + 0.08}]
}

# gate or column down or up to a channel track, ending on a stack to metal3
proc to_track {x from track} {
    wire m1 0.2 $x $from $x $track
    stack $x $track 1 3
}

# a metal3 channel track, long enough past its end vias for their end caps
proc track {x1 x2 y} {
    rect m3 [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.1}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.1}]
}

# pad lines of the two rows, where via pads sit clear of the gate contacts
proc pad_lines {rows} {
    return [list [expr {[dict get $rows nmos_gate] - 0.47}] [expr {[dict get $rows pmos_gate] + 0.47}]]
}

# distances from the axis of the column groups, shared by every slice
proc ring_columns {} {
    global stage_sizes device_gap trunk_pitch
    set latch_starve 0
    set latch 0
    set inverter 0
    set starve 0
    dict for {index sizes} $stage_sizes {
        set latch_starve [expr {max($latch_starve, [finger_pitch [dict get $sizes latch_starve_p]], \
            [finger_pitch [dict get $sizes latch_starve_n]])}]
        set latch [expr {max($latch, [finger_pitch [dict get $sizes latch_p]], [finger_pitch [dict get $sizes latch_n]])}]
        set inverter [expr {max($inverter, [finger_pitch [dict get $sizes inverter_p]], \
            [finger_pitch [dict get $sizes inverter_n]])}]
        foreach device {starve_p starve_n} {
            lassign [dict get $sizes $device] w l ng
            set starve [expr {max($starve, [finger_pitch [dict get $sizes $device]] * $ng)}]
        }
    }
    set u1 [expr {$latch_starve / 2.0 + $device_gap + $latch / 2.0}]
    set u2 [expr {$u1 + $latch / 2.0 + $device_gap + $inverter / 2.0}]
    set inner [expr {$u2 + $inverter / 2.0 + $device_gap}]
    set jog [expr {$inner + $starve + 0.6}]
    set places [dict create latch $u1 inverter $u2 starve_inner $inner jog $jog]

    # link trunks on the inverters' input vias and the wrap one pitch further out, over the starving devices
    dict set places link [expr {$u2 + 0.5}]
    dict set places wrap [expr {$u2 + 0.5 + $trunk_pitch}]

    # bias lines and straps stay two trunk pitches out, where the bias decoupling expects them
    set edge [expr {$jog + 0.3 + 2 * $trunk_pitch}]
    foreach name {gap bias_p bias_n vss vdd} {
        set edge [expr {$edge + $trunk_pitch}]
        dict set places $name $edge
    }
    return $places
}

proc tallest {sizes names} {
    set height 0
    foreach name $names {
        set height [expr {max($height, [finger_width [dict get $sizes $name]])}]
    }
    return $height
}

# one ring stage, its p side left of the axis and its n side mirrored on the right
proc stage {index x y columns} {
    global stage_sizes
    set sizes [dict get $stage_sizes $index]
    set rows [slice_rows $y [tallest $sizes {starve_n inverter_n latch_n latch_starve_n}] \
        [tallest $sizes {starve_p inverter_p latch_p latch_starve_p}]]
    lassign [dict get $rows tracks] bias_n_track input_track p_track n_track bias_p_track
    lassign [pad_lines $rows] nmos_pad pmos_pad
    set ng [dict get $rows nmos_gate]
    set pg [dict get $rows pmos_gate]
    set vss_top [expr {[dict get $rows vss] + 0.5}]
    set vdd_bottom [dict get $rows vdd]
    set outputs {}

    # shared latch starving pair on the axis
    set latch_top [mos "ls_p$index" sg13_lv_pmos [dict get $sizes latch_starve_p] $x $pg 0]
    set latch_bottom [mos "ls_n$index" sg13_lv_nmos [dict get $sizes latch_starve_n] $x $ng 0]
    to_rail [lindex [dict get $latch_top columns] 1] $pmos_pad $vdd_bottom
    to_rail [lindex [dict get $latch_bottom columns] 1] $nmos_pad $vss_top
    column_pad [lindex [dict get $latch_top columns] 0] $pmos_pad
    column_pad [lindex [dict get $latch_bottom columns] 0] $nmos_pad
    to_track $x $pg $bias_p_track
    to_track $x $ng $bias_n_track
    set latch_sources {}

    foreach s {-1 1} side {p n} {
        set inner_flip [expr {$s < 0}]
        set outer_flip [expr {$s > 0}]
        set x1 [expr {$x + $s * [dict get $columns latch]}]
        set x2 [expr {$x + $s * [dict get $columns inverter]}]
        foreach device {starve_p starve_n} {
            lassign [dict get $sizes $device] w l fingers
            set centre($device) [expr {$x + $s * ([dict get $columns starve_inner] + [finger_pitch [dict get $sizes $device]] * $fingers / 2.0)}]
            set flip($device) [expr {$fingers % 2 ? $inner_flip : 0}]
        }

        set sp [mos "sp_$side$index" sg13_lv_pmos [dict get $sizes starve_p] $centre(starve_p) $pg $flip(starve_p)]
        set ip [mos "ip_$side$index" sg13_lv_pmos [dict get $sizes inverter_p] $x2 $pg $inner_flip]
        set lp [mos "lp_$side$index" sg13_lv_pmos [dict get $sizes latch_p] $x1 $pg $outer_flip]
        set sn [mos "sn_$side$index" sg13_lv_nmos [dict get $sizes starve_n] $centre(starve_n) $ng $flip(starve_n)]
        set in [mos "in_$side$index" sg13_lv_nmos [dict get $sizes inverter_n] $x2 $ng $inner_flip]
        set ln [mos "ln_$side$index" sg13_lv_nmos [dict get $sizes latch_n] $x1 $ng $outer_flip]

        # starving devices: sources to the rails, drains joined and bridged to the inverter
        foreach device [list $sp $sn] pad [list $pmos_pad $nmos_pad] bridge_y [list [expr {$pg + 0.37}] [expr {$ng - 0.37}]] \
                rail [list $vdd_bottom $vss_top] neighbour [list $ip $in] {
            set drains {}
            set k 0
            foreach column [dict get $device columns] {
                if {$k % 2} {
                    to_rail $column $pad $rail
                } else {
                    column_pad $column $pad
                    lappend drains $column
                }
                incr k
            }
            rect m2 [expr {[tcl::mathfunc::min {*}$drains] - 0.13}] [expr {$pad - 0.18}] \
                [expr {[tcl::mathfunc::max {*}$drains] + 0.13}] [expr {$pad + 0.18}]
            set inner_drain [expr {$s < 0 ? [tcl::mathfunc::max {*}$drains] : [tcl::mathfunc::min {*}$drains]}]
            bridge $inner_drain [lindex [dict get $neighbour columns] 1] $bridge_y
        }

        # inverter and latch drains make the output, the latch sources go to the starving pair
        foreach inverter [list $ip $in] latch [list $lp $ln] bridge_y [list [expr {$pg + 0.37}] [expr {$ng - 0.37}]] \
                pad [list $pmos_pad $nmos_pad] {
            set drain [lindex [dict get $inverter columns] 0]
            bridge $drain [lindex [dict get $latch columns] 0] $bridge_y
            column_pad $drain $pad
            column_pad [lindex [dict get $latch columns] 1] $pad
        }
        set drain_p [lindex [dict get $ip columns] 0]
        set drain_n [lindex [dict get $in columns] 0]
        wire m2 0.2 $drain_p $pmos_pad $drain_p $nmos_pad
        rect m2 [expr {min($drain_p, $drain_n) - 0.1}] [expr {$nmos_pad - 0.18}] [expr {max($drain_p, $drain_n) + 0.1}] [expr {$nmos_pad + 0.18}]
        set output_track [expr {$s < 0 ? $p_track : $n_track}]
        set other_track [expr {$s < 0 ? $n_track : $p_track}]
        square via2 $drain_p $output_track 0.2
        dict set outputs $side $drain_p
        lappend latch_sources [lindex [dict get $lp columns] 1] [lindex [dict get $ln columns] 1]

        # gates: inverters from the input track, latches from the other output, starving from the bias tracks
        set gate [lindex [dict get $ip gates] 0]
        wire m1 0.2 $gate $pg $gate $ng
        set input_via [expr {$gate + $s * 0.5}]
        wire m1 0.2 $gate $input_track $input_via $input_track
        stack $input_via $input_track 1 3
        dict set outputs ${side}_input $input_via
        set gate [lindex [dict get $lp gates] 0]
        wire m1 0.2 $gate $pg $gate $ng
        stack $gate $other_track 1 3
        dict set outputs ${side}_latch $gate
        set jog [expr {$x + $s * [dict get $columns jog]}]
        gate_strap [dict get $sp gates] $pg $jog
        gate_strap [dict get $sn gates] $ng $jog
        to_track $jog $pg $bias_p_track
        to_track $jog $ng $bias_n_track
    }

    # latch sources across the axis
    lassign $latch_sources p_top p_bottom n_top n_bottom
    rect m2 [expr {$p_top - 0.13}] [expr {$pmos_pad - 0.18}] [expr {$n_top + 0.13}] [expr {$pmos_pad + 0.18}]
    rect m2 [expr {$p_bottom - 0.13}] [expr {$nmos_pad - 0.18}] [expr {$n_bottom + 0.13}] [expr {$nmos_pad + 0.18}]

    # tracks of the slice
    set reach [dict get $columns bias_n]
    track [expr {$x - $reach}] [expr {$x + $reach}] $bias_n_track
    set reach [dict get $columns bias_p]
    track [expr {$x - $reach}] [expr {$x + $reach}] $bias_p_track
    set input_reach [dict get $columns [expr {$index == 1 ? "wrap" : "link"}]]
    set output_reach [dict get $columns [expr {$index == 3 ? "wrap" : "link"}]]
    track [expr {$x - $input_reach}] [dict get $outputs p_input] $input_track
    track [dict get $outputs n_input] [expr {$x + $input_reach}] $input_track
    track [expr {$x - $output_reach}] [dict get $outputs n_latch] $p_track
    track [dict get $outputs p_latch] [expr {$x + $output_reach}] $n_track

    rails $rows [expr {$x - [dict get $columns vdd] - 0.3}] [expr {$x + [dict get $columns vdd] + 0.3}]
    return [dict merge $rows [dict create input $input_track p $p_track n $n_track \
        bias_p $bias_p_track bias_n $bias_n_track drains [dict create p [dict get $outputs p] n [dict get $outputs n]]]]
}

# an unstarved inverter on the rails, drain on the inner side; returns its drain and gate places
proc inverter {name x rows sizes prefix s} {
    lassign [pad_lines $rows] nmos_pad pmos_pad
    set ng [dict get $rows nmos_gate]
    set pg [dict get $rows pmos_gate]
    set flip [expr {$s < 0}]
    set p [mos "${name}_p" sg13_lv_pmos [dict get $sizes ${prefix}_p] $x $pg $flip]
    set n [mos "${name}_n" sg13_lv_nmos [dict get $sizes ${prefix}_n] $x $ng $flip]
    to_rail [lindex [dict get $p columns] 1] $pmos_pad [dict get $rows vdd]
    to_rail [lindex [dict get $n columns] 1] $nmos_pad [expr {[dict get $rows vss] + 0.5}]
    set drain_p [lindex [dict get $p columns] 0]
    set drain_n [lindex [dict get $n columns] 0]
    column_pad $drain_p $pmos_pad
    column_pad $drain_n $nmos_pad
    wire m2 0.2 $drain_p $pmos_pad $drain_p $nmos_pad
    rect m2 [expr {min($drain_p, $drain_n) - 0.1}] [expr {$nmos_pad - 0.18}] [expr {max($drain_p, $drain_n) + 0.1}] [expr {$nmos_pad + 0.18}]
    set gate [lindex [dict get $p gates] 0]
    wire m1 0.2 $gate $pg $gate $ng
    return [dict create drain $drain_p gate $gate]
}

# lo buffer: each side a small inverter into the output inverter and the clock driver
proc buffer {x y columns} {
    global buffer_sizes
    set rows [slice_rows $y [tallest $buffer_sizes {first_n second_n clock_n}] \
        [tallest $buffer_sizes {first_p second_p clock_p}]]
    lassign [dict get $rows tracks] spare input_track middle_track spare output_track
    set outputs {}
    foreach s {-1 1} side {p n} {
        set first [inverter "buffer_first_$side" [expr {$x + $s * 4.0}] $rows $buffer_sizes first $s]
        set clock [inverter "buffer_clock_$side" [expr {$x + $s * 2.4}] $rows $buffer_sizes clock $s]
        set second [inverter "buffer_second_$side" [expr {$x + $s * 0.8}] $rows $buffer_sizes second $s]
        set input_via [expr {[dict get $first gate] + $s * 0.5}]
        wire m1 0.2 [dict get $first gate] $input_track $input_via $input_track
        stack $input_via $input_track 1 3
        track [expr {$x + $s * [dict get $columns link]}] $input_via $input_track
        square via2 [dict get $first drain] $middle_track 0.2
        foreach stage [list $clock $second] {
            set via [expr {[dict get $stage gate] + $s * 0.5}]
            wire m1 0.2 [dict get $stage gate] $middle_track $via $middle_track
            stack $via $middle_track 1 3
        }
        track [dict get $first drain] [expr {[dict get $second gate] + $s * 0.5}] $middle_track
        foreach stage [list $second $clock] {
            set drain [dict get $stage drain]
            square via2 $drain $output_track 0.2
            stack $drain $output_track 3 4
            wire m4 0.3 $drain $output_track $drain [expr {$output_track + 1.2}]
            dict set outputs "[expr {$stage eq $second ? "lo" : "clock"}]_$side" [list $drain [expr {$output_track + 1.0}]]
        }
    }
    rails $rows [expr {$x - [dict get $columns vdd] - 0.3}] [expr {$x + [dict get $columns vdd] + 0.3}]
    return [dict merge $rows $outputs [dict create input $input_track]]
}
