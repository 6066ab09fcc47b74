# Pixel layout

# Pitch and the fixed tracks that the tile relies on
set PITCH 10.0
set PIXEL_HEIGHT 10.0
set COL_X 4.745

proc draw_pixel {} {
    global size PITCH PIXEL_HEIGHT COL_X
    set top $PIXEL_HEIGHT

    # Rails and row lines
    rect m1 0 0.3 $PITCH 0.7
    rect m1 0 8.3 $PITCH 8.6
    rect m1 0 8.8 $PITCH 9.1
    rect m1 0 9.35 $PITCH 9.85
    rect nwell 0 6.5 $PITCH $top

    # Follower, folded into two fingers when wide; sources on the column track
    lassign [fold $size(follower_w) 4.0] fnf fw
    if {$fnf > 2} { error "follower width $size(follower_w) needs $fnf fingers; the pixel draws at most 2" }
    set fl $size(follower_l)
    set fx [expr {$COL_X - 0.145}]
    set fy 1.5
    set follower [mos n $fx $fy $fw $fl $fnf left]
    set fsource [lindex [dict get $follower sd] 0]
    set fdrain [lindex [dict get $follower sd] 1]
    set fmid [expr {$fy + $fw / 2.0}]
    via_stack $fsource $fmid m2
    rect m2 [expr {$COL_X - 0.16}] 0 [expr {$COL_X + 0.16}] [expr {$fmid + 0.16}]
    if {$fnf == 2} {
        set fsource2 [lindex [dict get $follower sd] 2]
        via_stack $fsource2 $fmid m1
        rect m1 [expr {$fsource - 0.145}] [expr {$fmid - 0.145}] [expr {$fsource2 + 0.145}] [expr {$fmid + 0.145}]
    }
    if {[dict get $follower y1] + 0.34 > 6.5} { error "follower width $fw does not fit under the n-well" }

    # Row select, drain above the follower's drain
    set sw $size(select_w)
    set sl $size(select_l)
    set sx [expr {$fdrain - 0.145 - $sl - 0.29}]
    set sy 7.0
    set select [mos p $sx $sy $sw $sl 1 right]
    set ssource [lindex [dict get $select sd] 0]
    set sdrain [lindex [dict get $select sd] 1]
    rect li [expr {$fdrain - 0.085}] $fy [expr {$fdrain + 0.085}] [expr {$sy + 0.1}]

    # Reset, drain on the pd trunk
    set rw $size(reset_w)
    set rl $size(reset_l)
    set pdx [lindex [dict get $follower pc] 0]
    set rx [expr {$pdx - 0.145 - $rl - 0.29}]
    set reset [mos p $rx $sy $rw $rl 1 left]
    set rsource [lindex [dict get $reset sd] 0]
    set pcy [lindex [dict get $follower pc] 1]
    set dy1 [expr {1.3 + $size(photodiode_height)}]
    set trunk0 [expr {min($pcy, $dy1 - 0.25)}]
    rect li [expr {$pdx - 0.085}] $trunk0 [expr {$pdx + 0.085}] [expr {$sy + 0.1}]

    # Sources up to vdd
    foreach xs [list $ssource $rsource] {
        rect li [expr {$xs - 0.085}] $sy [expr {$xs + 0.085}] 9.6
        via_stack $xs 9.6 m1
    }

    # Gates up to the row lines
    set rpc [dict get $reset pc]
    rect li [expr {[lindex $rpc 0] - 0.085}] [lindex $rpc 1] [expr {[lindex $rpc 0] + 0.085}] 8.45
    via_stack [lindex $rpc 0] 8.45 m1
    set spc [dict get $select pc]
    rect li [expr {[lindex $spc 0] - 0.085}] [lindex $spc 1] [expr {[lindex $spc 0] + 0.085}] 8.95
    via_stack [lindex $spc 0] 8.95 m1

    # Photodiode, contacted at its upper right corner only
    set dw $size(photodiode_width)
    set dh $size(photodiode_height)
    set dx1 [expr {$pdx - 0.6}]
    set dx0 [expr {$dx1 - $dw}]
    set dy0 1.3
    set dy1 [expr {$dy0 + $dh}]
    rect ndiode $dx0 $dy0 $dx1 $dy1
    rect ndiodec [expr {$dx1 - 0.23}] [expr {$dy1 - 0.23}] [expr {$dx1 - 0.06}] [expr {$dy1 - 0.06}]
    rect li [expr {$dx1 - 0.31}] [expr {$dy1 - 0.25}] [expr {$pdx + 0.085}] [expr {$dy1 - 0.04}]

    # Substrate and well ties
    ptap 7.0 0.2 8.0 0.8
    via_stack 7.5 0.5 m1
    ntap 7.0 9.25 8.0 9.8
    via_stack 7.5 9.6 m1

    # Joint to the column's vss trunk
    global VSS_X
    via12 $VSS_X 0.5
    rect m2 [expr {$VSS_X - 0.16}] 0 [expr {$VSS_X + 0.16}] 0.66

    # Ports
    port_label vss m1 0 0.3 $PITCH 0.7
    port_label rst_n m1 0 8.3 $PITCH 8.6
    port_label sel_n m1 0 8.8 $PITCH 9.1
    port_label vdd m1 0 9.35 $PITCH 9.85
    port_label col m2 [expr {$COL_X - 0.16}] 0 [expr {$COL_X + 0.16}] 0.5
    via_stack $pdx 5.5 m1
    port_label pd m1 [expr {$pdx - 0.145}] 5.355 [expr {$pdx + 0.145}] 5.645
}
