set here [file dirname [info script]]
source [file join $here drawing.tcl]
source [file join $here bank.tcl]
source [file join $here ring.tcl]
source [file join $here bias.tcl]

set output build/layout/oscillator.gds

proc trunk {x y1 y2} {
    wire m4 0.3 $x $y1 $x $y2
    square via3 $x $y1 0.2
    square via3 $x $y2 0.2
}

# the wrap runs on metal5, clear of the metal4 links beside it
proc wrap {x y1 y2} {
    wire m5 0.3 $x $y1 $x $y2
    stack $x $y1 3 5
    stack $x $y2 3 5
}

# bias decoupling: bias_p to vss and to vdd above the resistors, bias_n to vss beside its source
proc decoupling {axis columns resistors source} {
    set rail [expr {[dict get $resistors top] - 0.25}]
    set xp [expr {$axis - [dict get $columns bias_p]}]

    # bias_p to vss, its bottom plate on the resistors' substrate rail
    set centre [expr {$axis - 13.0}]
    set yc [expr {$rail - 0.3 + 10.6}]
    lassign [mim bias_p_to_vss 20 $centre $yc] x1 y1 x2 y2
    foreach dx {-8 0 8} {
        stack [expr {$centre + $dx}] $rail 1 5
    }
    set ylink [expr {$y2 + 1.2}]
    rect m6 [expr {$xp - 0.82}] [expr {$yc + 5.0}] [expr {$xp + 0.82}] [expr {$ylink + 0.82}]
    stack $xp $ylink 4 6
    wire m4 0.3 $xp [dict get $source bias_p] $xp $ylink

    # vdd to bias_p beside it, bias_p on its bottom plate from above
    set centre [expr {$axis + 5.7}]
    set yc [expr {$y2 - 6.6}]
    lassign [mim vdd_to_bias_p 12 $centre $yc] x1 y1 x2 y2
    wire m4 0.3 $xp $ylink $centre $ylink
    wire m4 0.3 $centre $ylink $centre [expr {$y2 - 0.3}]
    square via4 $centre [expr {$y2 - 0.3}] 0.2
    set xstack [expr {$x2 + 1.0}]
    set xvdd [expr {$axis + [dict get $columns vdd]}]
    top_plate_down $centre $yc $xstack $yc
    wire m4 0.3 $xstack $yc $xvdd $yc
    square via3 $xvdd $yc 0.2
    wire m3 0.6 $xvdd [dict get $source top] $xvdd $yc

    # bias_n to vss beside the bias_n source
    set centre [expr {$axis + [dict get $columns vdd] + 3.0}]
    set yc [dict get $source bias_n]
    lassign [mim bias_n_to_vss 3 $centre $yc] x1 y1 x2 y2
    set yvss [expr {[dict get $source vss] + 0.25}]
    set xvss [expr {$x1 + 0.3}]
    stack $xvss $yvss 1 5
    wire m5 0.4 $xvss $yvss $xvss $y1
    set xn [expr {$axis + [dict get $columns bias_n]}]
    set ylink [expr {$yc + 0.8}]
    top_plate_down $centre $ylink [expr {$x1 - 1.2}] $ylink
    wire m4 0.3 [expr {$x1 - 1.2}] $ylink $xn $ylink
    wire m4 0.3 $xn [dict get $source bias_n] $xn $ylink
}

proc draw {} {
    global column_pitch divider_lengths divider_segments sense_segments resistor_pitch
    set axis 0.0
    set columns [ring_columns]

    # bank at the bottom, its top plates rising on topmetal2 at both sides
    set x0 [expr {$axis - 5 * $column_pitch}]
    set bank [bank $x0 0.0]

    # ring stages, buffer and bias stacked above the bank
    set y [expr {[dict get $bank top] + 3.5}]
    set slices {}
    foreach index {1 2 3} {
        set slice [stage $index $axis $y $columns]
        lappend slices $slice
        set y [expr {[dict get $slice top] + 0.5}]
    }
    set buffer [buffer $axis $y $columns]
    set y [expr {[dict get $buffer top] + 0.5}]
    set half_width [expr {([llength $divider_lengths] * $divider_segments + $sense_segments + 1) * $resistor_pitch / 2.0 + 0.6}]
    set amplifier [amplifier $axis $y $half_width [expr {[dict get $columns bias_n] + 0.2}]]
    set y [expr {[dict get $amplifier top] + 0.5}]
    set source [bias_n_source $axis $y $half_width [expr {[dict get $columns bias_n] + 0.2}]]
    set resistors [resistors $axis [expr {[dict get $source top] + 0.5}]]
    set bias_slices [list $amplifier $source]

    # links between the stages, the wrap from the last stage to the first, the buffer's input
    foreach s {-1 1} side {p n} {
        set link [expr {$axis + $s * [dict get $columns link]}]
        for {set k 0} {$k < 2} {incr k} {
            trunk $link [dict get [lindex $slices $k] $side] [dict get [lindex $slices [expr {$k + 1}]] input]
        }
        trunk $link [dict get [lindex $slices 2] $side] [dict get $buffer input]
        wrap [expr {$axis + $s * [dict get $columns wrap]}] [dict get [lindex $slices 0] input] \
            [dict get [lindex $slices 2] $side]

        # bias lines down every slice
        set xline [expr {$axis + $s * [dict get $columns bias_p]}]
        wire m4 0.3 $xline [dict get [lindex $slices 0] bias_p] $xline [dict get $source bias_p]
        foreach slice [concat $slices $bias_slices] {
            square via3 $xline [dict get $slice bias_p] 0.2
        }
        set xline [expr {$axis + $s * [dict get $columns bias_n]}]
        wire m4 0.3 $xline [dict get [lindex $slices 0] bias_n] $xline [dict get $source bias_n]
        foreach slice [concat $slices [list $source]] {
            square via3 $xline [dict get $slice bias_n] 0.2
        }

        # bank top plates onto the first stage's outputs, below the first stage on metal4
        set spine [dict get $bank spines $side]
        set landing [expr {[dict get $bank top] + 2.0}]
        wire m7 2.0 $spine [dict get $bank top] $spine $landing
        stack $spine $landing 4 7
        set drain [dict get [lindex $slices 0] drains $side]
        wire m4 0.3 $spine $landing $drain $landing
        wire m4 0.3 $drain $landing $drain [dict get [lindex $slices 0] $side]
        square via3 $drain [dict get [lindex $slices 0] $side] 0.2

        # supply straps joining the rails, vss down to the bank's substrate ring
        set xvss [expr {$axis + $s * [dict get $columns vss]}]
        set xvdd [expr {$axis + $s * [dict get $columns vdd]}]
        set bottom [dict get [lindex $slices 0] vss]
        set top [dict get $source top]
        wire m2 0.6 $xvss $bottom $xvss $top
        set xtie [expr {$axis + $s * 4 * $column_pitch}]
        rect m1 [expr {$xtie - 0.25}] [dict get $bank vss_band] [expr {$xtie + 0.25}] [expr {$bottom + 0.5}]
        wire m3 0.6 $xvdd $bottom $xvdd $top
        foreach slice [concat $slices [list $buffer] $bias_slices] {
            foreach dy {0.15 0.35} {
                square via1 $xvss [expr {[dict get $slice vss] + $dy}] 0.2
                set yvdd [expr {[dict get $slice vdd] + $dy}]
                square via1 $xvdd $yvdd 0.2
                square m2 $xvdd $yvdd 0.3
                square via2 $xvdd $yvdd 0.2
            }
        }
    }

    # divider tap and sense node down to the amplifier
    lassign [dict get $resistors tap] xtap ytap
    set xdown [expr {$xtap - 1.5}]
    stack $xtap $ytap 2 3
    wire m3 0.3 $xtap $ytap $xdown $ytap
    stack $xdown $ytap 3 4
    wire m4 0.3 $xdown $ytap $xdown [dict get $amplifier tap]
    square via3 $xdown [dict get $amplifier tap] 0.2
    track [expr {$axis + 3.3}] $xdown [dict get $amplifier tap]
    lassign [dict get $resistors sense] xsense ysense
    stack $xsense $ysense 2 4
    wire m4 0.3 $xsense $ysense $xsense [dict get $amplifier sense]
    square via3 $xsense [dict get $amplifier sense] 0.2
    lassign [dict get $resistors vdd] xtop ytop
    set xvdd [expr {$axis - [dict get $columns vdd]}]
    stack $xtop $ytop 2 3
    wire m3 0.3 $xtop $ytop $xvdd $ytop
    wire m3 0.6 $xvdd [dict get $source top] $xvdd $ytop

    # the resistors' substrate rail down the two dummies to the bias_n source's vss rail
    foreach xdummy [dict get $resistors dummies] {
        lassign $xdummy xd yd
        wire m2 0.36 $xd $yd $xd [expr {[dict get $source vss] + 0.25}]
        square via1 $xd [expr {[dict get $source vss] + 0.25}] 0.2
    }

    decoupling $axis $columns $resistors $source

    # ports
    foreach strap [dict get $bank straps] k {0 1 2 3} {
        label_port word$k m3 $strap -0.5
    }
    label_port lo_p m4 {*}[dict get $buffer lo_p]
    label_port lo_n m4 {*}[dict get $buffer lo_n]
    label_port lo_ck m4 {*}[dict get $buffer clock_p]
    lassign [dict get $amplifier vbp] xport yport
    label_port vbp m3 $xport $yport
    # vbn is kept as a port but no longer feeds a device
    track [expr {$axis + 2.5}] [expr {$axis + 3.5}] $yport
    label_port vbn m3 [expr {$axis + 3.0}] $yport
    label_port vdd m3 [expr {$axis - [dict get $columns vdd]}] [expr {[dict get $source top] - 0.3}]
    label_port vss m2 [expr {$axis - [dict get $columns vss]}] [expr {[dict get $source top] - 0.3}]
}

cellname create oscillator
load oscillator
if {[catch {draw} message]} {
    puts stderr "layout failed: $message"
    exit 1
}
select top cell
file mkdir [file dirname $output]
gds write $output
quit -noprompt
