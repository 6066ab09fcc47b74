# Column layout

# Vertical tracks: tails on the left, vss trunk, column line, bias trunk on the right
set TAIL_X 0.45
set VSS_X 2.6
set IB_X 9.5
set UNIT_X0 1.0
set TRACK_X0 5.6
set TRACK_PITCH 0.6

# Substrate tap and vss line under a row whose base is y; returns the diffusion's lower edge
proc row_base {x0 x1 y} {
    global VSS_X PITCH
    ptap $x0 $y $x1 [expr {$y + 0.45}]
    rect m1 0 [expr {$y + 0.05}] $PITCH [expr {$y + 0.40}]
    via_stack [expr {$x0 + 0.5}] [expr {$y + 0.225}] m1
    via12 $VSS_X [expr {$y + 0.225}]
    return [expr {$y + 0.75}]
}

# Sources on even columns down to the row's tap
proc sources_to_vss {device base} {
    set index 0
    foreach xs [dict get $device sd] {
        if {$index % 2 == 0} {
            rect li [expr {$xs - 0.085}] [expr {$base + 0.1}] [expr {$xs + 0.085}] [dict get $device y0]
        }
        incr index
    }
}

# Fingers of the given length that fit in one row between the unit origin and the bias trunk
proc row_fingers {name length} {
    global IB_X UNIT_X0 CONTACT_REGION
    set room [expr {$IB_X - 0.365 - $UNIT_X0 - $CONTACT_REGION}]
    set fingers [expr {int(floor($room / ($CONTACT_REGION + $length) + 1e-9))}]
    if {$fingers < 1} {
        set most [grid [expr {$room - $CONTACT_REGION}]]
        error "$name length $length does not fit the column pitch (at most $most um)"
    }
    return $fingers
}

# Length, count and fingers a row of the transistors behind one trim bit: half units on bit 0
proc bit_devices {bit} {
    global size
    if {$bit == 0} {
        return [list $size(trim_lsb_l) $size(trim_unit_instances) [row_fingers "trim LSB" $size(trim_lsb_l)]]
    }
    set units [expr {$size(trim_unit_instances) << ($bit - 1)}]
    return [list $size(trim_unit_l) $units [row_fingers "trim unit" $size(trim_unit_l)]]
}

# Fold a width into the fewest fingers (an even count when asked) of at most the given width, each on the 5 nm grid
proc fold {w wmax {even 0}} {
    set nf [expr {int(ceil($w / $wmax - 1e-9))}]
    if {$even && $nf % 2 == 1} { incr nf }
    while {abs(round($w / $nf / 0.005) * 0.005 * $nf - $w) > 1e-6} {
        incr nf [expr {$even ? 2 : 1}]
        if {$w / $nf < 0.005} { error "width $w folds into no count of fingers on the 5 nm grid" }
    }
    return [list $nf [expr {$w / $nf}]]
}

# Stop on fingers narrower than the kit's nfet_01v8 allows
proc check_fingers {name w l nf fw} {
    if {$fw < 0.42 - 1e-6} {
        set width [format %.4g $fw]
        error "$name of $w/$l um folds into $nf fingers of $width um, narrower than the 0.42 um of an nfet_01v8"
    }
}

# Split fingers into rows of at most the given count, balanced and even but for the last row.
# Even rows keep as many drain columns as one long row has, so the schematic's junctions hold.
proc finger_rows {nf most} {
    if {$nf <= $most} { return [list $nf] }
    set step [expr {$most >= 2 ? $most - $most % 2 : 1}]
    set rows [expr {($nf + $step - 1) / $step}]
    set each [expr {($nf + $rows - 1) / $rows}]
    if {$step >= 2 && $each % 2 == 1} { incr each }
    set found {}
    for {set left $nf} {$left > 0} {set left [expr {$left - $n}]} {
        set n [expr {min($each, $left)}]
        lappend found $n
    }
    return $found
}

# Even fingers of the bias sink that fit one row centred on the column line
proc sink_fingers {} {
    global size COL_X VSS_X IB_X CONTACT_REGION
    set pitch [expr {$CONTACT_REGION + $size(bias_l)}]

    # Keep the drain straps clear of the vss trunk, which they would otherwise cross on m2
    set left [expr {int(floor(($COL_X - 0.16 - 0.14 - 0.16 - $VSS_X) / $pitch + 1e-9)) + 1}]

    # Keep the gate contact on the bias trunk clear of the diffusion
    set room [expr {$IB_X - 0.365 - $COL_X - $CONTACT_REGION / 2.0}]
    set right [expr {int(floor($room / $pitch + 1e-9))}]
    if {$right < 1} {
        set most [grid [expr {$room - $CONTACT_REGION}]]
        error "bias sink length $size(bias_l) does not fit the column pitch (at most $most um)"
    }
    return [expr {2 * min($left, $right)}]
}

# One row of the bias sink centred on the column line, drains strapped to it on m2
proc sink_row {nf w y} {
    global size COL_X IB_X
    set bl $size(bias_l)
    set bx [expr {$COL_X - 0.145 - ($nf / 2) * (0.29 + $bl)}]
    set bx1 [expr {$bx + 0.29 * ($nf + 1) + $nf * $bl}]
    set y0 [row_base $bx $bx1 $y]
    set bias [mos n $bx $y0 $w $bl $nf right $IB_X]
    sources_to_vss $bias $y
    set mid [grid [expr {$y0 + $w / 2.0}]]
    set index 0
    foreach xd [dict get $bias sd] {
        if {$index % 2 == 1} {
            via_stack $xd $mid m2
            rect m2 [expr {$xd - 0.16}] [expr {$mid - 0.16}] [expr {$COL_X + 0.16}] [expr {$mid + 0.16}]
        }
        incr index
    }
    via_stack $IB_X [lindex [dict get $bias pc] 1] m2
    return $bias
}

# One row of the reference quarter, diode connected through its drains' ibias line on m1
proc reference_row {nf w y} {
    global size PITCH IB_X UNIT_X0
    set x1 [expr {$UNIT_X0 + 0.29 * ($nf + 1) + $nf * $size(reference_l)}]
    set y0 [row_base $UNIT_X0 $x1 $y]
    set reference [mos n $UNIT_X0 $y0 $w $size(reference_l) $nf right $IB_X]
    sources_to_vss $reference $y
    set y1 [dict get $reference y1]
    set index 0
    foreach xd [dict get $reference sd] {
        if {$index % 2 == 1} {
            rect li [expr {$xd - 0.085}] $y1 [expr {$xd + 0.085}] [expr {$y1 + 0.3}]
            via_stack $xd [expr {$y1 + 0.3}] m1
        }
        incr index
    }
    via_stack $IB_X [lindex [dict get $reference pc] 1] m2
    port_label ibias m1 0 [expr {$y1 + 0.15}] $PITCH [expr {$y1 + 0.45}]
    return $reference
}

# One-finger device in a row of its own, drain on the column line
proc line_device {w l side y} {
    global COL_X
    set x [expr {$COL_X - 0.435 - $l}]
    set y0 [row_base $x [expr {$x + 0.58 + $l}] $y]
    return [mos n $x $y0 $w $l 1 $side]
}

proc draw_column {} {
    global size PITCH COL_X TAIL_X VSS_X IB_X UNIT_X0 TRACK_X0 TRACK_PITCH

    set uw $size(trim_unit_w)
    set y 0.8
    set bits $size(trim_bits)
    set col_bottom ""

    # Trim DAC, bit 0 at the bottom
    for {set bit 0} {$bit < $bits} {incr bit} {
        lassign [bit_devices $bit] ul units fingers
        set tail_low ""
        while {$units > 0} {
            set n [expr {min($units, $fingers)}]
            set units [expr {$units - $n}]
            set x1 [expr {$UNIT_X0 + 0.29 * ($n + 1) + $n * $ul}]
            set y0 [row_base $UNIT_X0 $x1 $y]
            set row [mos n $UNIT_X0 $y0 $uw $ul $n right $IB_X]
            sources_to_vss $row $y
            set y1 [dict get $row y1]
            set tail_y [expr {$y1 + 0.3}]
            set index 0
            set last_drain 0
            foreach xd [dict get $row sd] {
                if {$index % 2 == 1} {
                    rect li [expr {$xd - 0.085}] $y1 [expr {$xd + 0.085}] $tail_y
                    via_stack $xd $tail_y m1
                    set last_drain $xd
                }
                incr index
            }
            rect m1 [expr {$TAIL_X - 0.145}] [expr {$y1 + 0.15}] [expr {$last_drain + 0.145}] [expr {$y1 + 0.45}]
            via12 $TAIL_X $tail_y
            if {$tail_low eq ""} { set tail_low $tail_y }
            via_stack $IB_X [lindex [dict get $row pc] 1] m2
            set y [expr {$y1 + 0.7}]
        }

        # Switch above its units, drain on the column line
        set sw $size(trim_switch_w)
        set switch [line_device $sw $size(trim_switch_l) left $y]
        set y0 [dict get $switch y0]
        set mid [expr {$y0 + $sw / 2.0}]
        set xs [lindex [dict get $switch sd] 0]
        via_stack $xs $mid m1
        rect m1 [expr {$TAIL_X - 0.145}] [expr {$mid - 0.145}] [expr {$xs + 0.145}] [expr {$mid + 0.145}]
        via12 $TAIL_X $mid
        rect m2 [expr {$TAIL_X - 0.16}] [expr {$tail_low - 0.16}] [expr {$TAIL_X + 0.16}] [expr {$mid + 0.16}]
        via_stack $COL_X $mid m2
        if {$col_bottom eq ""} { set col_bottom [expr {$mid - 0.16}] }

        # Trim input down to the lower edge
        set pc [dict get $switch pc]
        set track [expr {$TRACK_X0 + $bit * $TRACK_PITCH}]
        via_stack [lindex $pc 0] [lindex $pc 1] m3
        rect m3 [expr {[lindex $pc 0] - 0.2}] [expr {[lindex $pc 1] - 0.15}] [expr {$track + 0.15}] [expr {[lindex $pc 1] + 0.15}]
        rect m3 [expr {$track - 0.15}] 0 [expr {$track + 0.15}] [expr {[lindex $pc 1] + 0.15}]
        port_label trim$bit m3 [expr {$track - 0.15}] 0 [expr {$track + 0.15}] 0.5
        set y [expr {[dict get $switch y1] + 0.7}]
    }

    # Decoupling capacitor on the bias line
    lassign [fold $size(decap_w) 2.0] nf w
    set x1 [expr {$UNIT_X0 + 0.29 * ($nf + 1) + $nf * $size(decap_l)}]
    set y0 [row_base $UNIT_X0 $x1 $y]
    set decap [mos n $UNIT_X0 $y0 $w $size(decap_l) $nf right $IB_X]
    foreach xs [dict get $decap sd] {
        rect li [expr {$xs - 0.085}] [expr {$y + 0.1}] [expr {$xs + 0.085}] $y0
    }
    via_stack $IB_X [lindex [dict get $decap pc] 1] m2
    set y [expr {[dict get $decap y1] + 0.7}]

    # Quarter of the bias reference, diode connected; its gate line is the ibias port
    lassign [fold $size(reference_w) 2.0] nf w
    check_fingers "bias reference quarter" $size(reference_w) $size(reference_l) $nf $w
    foreach n [finger_rows $nf [row_fingers "bias reference quarter" $size(reference_l)]] {
        set reference [reference_row $n $w $y]
        set y [expr {[dict get $reference y1] + 0.7}]
    }

    # Bias sink, drain on the column line, in rows where one row does not hold it
    lassign [fold $size(bias_w) 2.0 1] nf w
    check_fingers "bias sink" $size(bias_w) $size(bias_l) $nf $w
    foreach n [finger_rows $nf [sink_fingers]] {
        set bias [sink_row $n $w $y]
        set y [expr {[dict get $bias y1] + 0.7}]
    }

    # Precharge, drain on the column line, gate on the pre line
    set pw $size(precharge_w)
    set precharge [line_device $pw $size(precharge_l) right $y]
    set y0 [dict get $precharge y0]
    sources_to_vss $precharge $y
    via_stack $COL_X [expr {$y0 + $pw / 2.0}] m2
    set pc [dict get $precharge pc]
    via_stack [lindex $pc 0] [lindex $pc 1] m1
    set y1 [dict get $precharge y1]
    port_label pre m1 0 [expr {$y1 + 0.15}] $PITCH [expr {$y1 + 0.45}]
    set top [expr {$y1 + 0.7}]

    # Trunks and ports
    rect m2 [expr {$COL_X - 0.16}] $col_bottom [expr {$COL_X + 0.16}] $top
    rect m2 [expr {$VSS_X - 0.16}] 0.8 [expr {$VSS_X + 0.16}] $top
    rect m2 [expr {$IB_X - 0.16}] 0.8 [expr {$IB_X + 0.16}] [expr {[lindex [dict get $bias pc] 1] + 0.16}]
    port_label col m2 [expr {$COL_X - 0.16}] [expr {$top - 0.5}] [expr {$COL_X + 0.16}] $top
    port_label vss m1 0 0.85 $PITCH 1.2
    global COLUMN_HEIGHT
    set COLUMN_HEIGHT $top
    return $top
}
