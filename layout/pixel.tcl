# Pixel layout

# Pitch and the fixed tracks that the tile relies on
set PITCH 10.0
set PIXEL_HEIGHT 10.0
set COL_X 4.745

# Kit rules that place the wells and devices (dnwell.3, nwell.5a, diff/tap.3, 8, 9 and 11)
set DNWELL_SPACE 6.3
set NWELL_OUTSIDE 0.4
set NWELL_INSIDE 1.03
set NDIFF_TO_NWELL 0.34
set PDIFF_IN_NWELL 0.18
set PTAP_TO_NWELL 0.13
set DIFF_SPACE 0.27
set TAP_HEIGHT 0.41
set IMPLANT_ENCLOSURE 0.125

# Deep n-well and its n-well ring, at the left of the pixel
# The n-well keeps half the n-diffusion spacing to the pixel's left edge, and the photodiode
# the other half to its right edge, so that pixels abut at the pitch.
set DNWELL_WIDTH [grid [expr {$PITCH - $DNWELL_SPACE}]]
set NWELL_X0 [grid [expr {$NDIFF_TO_NWELL / 2.0}]]
set NWELL_X1 [grid [expr {$NWELL_X0 + $DNWELL_WIDTH + 2 * $NWELL_OUTSIDE}]]
set DNWELL_X0 [grid [expr {$NWELL_X0 + $NWELL_OUTSIDE}]]
set DNWELL_X1 [grid [expr {$DNWELL_X0 + $DNWELL_WIDTH}]]
set DNWELL_Y0 $NWELL_OUTSIDE
set DNWELL_Y1 [grid [expr {$PIXEL_HEIGHT - $NWELL_OUTSIDE}]]

# P-well hole in the deep n-well for the follower and its tap
set HOLE_X0 [grid [expr {$DNWELL_X0 + $NWELL_INSIDE}]]
set HOLE_X1 [grid [expr {$DNWELL_X1 - $NWELL_INSIDE}]]
set HOLE_Y0 [grid [expr {$DNWELL_Y0 + $NWELL_INSIDE}]]
set FOLLOWER_X [grid [expr {$HOLE_X0 + $NDIFF_TO_NWELL}]]
set FOLLOWER_Y [grid [expr {$HOLE_Y0 + $PTAP_TO_NWELL + $TAP_HEIGHT + $DIFF_SPACE}]]

# Rows of the p-type devices above the hole
set SELECT_Y 6.5
set RESET_Y 7.8

# Substrate tap under the vss rail
set VSS_TAP_Y0 0.295
set VSS_TAP_Y1 [grid [expr {$VSS_TAP_Y0 + $TAP_HEIGHT}]]

# Photodiode in the substrate between this pixel's n-well and the next one's, above the vss tap
set PHOTODIODE_X [grid [expr {$NWELL_X1 + $NDIFF_TO_NWELL}]]
set PHOTODIODE_Y [grid [expr {$VSS_TAP_Y1 + $DIFF_SPACE}]]

# Largest sizes that the pixel holds
# The photodiode stops short of the top edge by its n+ implant, so that the pixel keeps its height.
set FOLLOWER_W_MAX [grid [expr {$HOLE_X1 - $HOLE_X0 - 2 * $NDIFF_TO_NWELL}]]
set FOLLOWER_L_MAX [grid [expr {$SELECT_Y - $PDIFF_IN_NWELL - $NDIFF_TO_NWELL - 2 * $CONTACT_REGION - $FOLLOWER_Y}]]
set PHOTODIODE_WIDTH_MAX [grid [expr {$PITCH + $NWELL_X0 - $NDIFF_TO_NWELL - $PHOTODIODE_X}]]
set PHOTODIODE_HEIGHT_MAX [grid [expr {$PIXEL_HEIGHT - $IMPLANT_ENCLOSURE - $PHOTODIODE_Y}]]

# Stop on a size that the pixel can't hold
proc check_pixel_sizes {} {
    global size FOLLOWER_W_MAX FOLLOWER_L_MAX PHOTODIODE_WIDTH_MAX PHOTODIODE_HEIGHT_MAX
    if {$size(follower_w) > $FOLLOWER_W_MAX + 1e-6} {
        error "follower width $size(follower_w) does not fit the hole in the deep n-well (at most $FOLLOWER_W_MAX um)"
    }
    if {$size(follower_l) > $FOLLOWER_L_MAX + 1e-6} {
        error "follower length $size(follower_l) does not fit the hole below the row select (at most $FOLLOWER_L_MAX um)"
    }
    if {$size(photodiode_width) > $PHOTODIODE_WIDTH_MAX + 1e-6} {
        error "photodiode width $size(photodiode_width) does not fit between the n-wells (at most $PHOTODIODE_WIDTH_MAX um)"
    }
    if {$size(photodiode_height) > $PHOTODIODE_HEIGHT_MAX + 1e-6} {
        error "photodiode height $size(photodiode_height) does not fit the pixel height (at most $PHOTODIODE_HEIGHT_MAX um)"
    }
}

proc draw_pixel {} {
    global size PITCH PIXEL_HEIGHT COL_X VSS_X CONTACT_REGION
    global NDIFF_TO_NWELL PTAP_TO_NWELL TAP_HEIGHT
    global NWELL_X0 NWELL_X1 DNWELL_X0 DNWELL_X1 DNWELL_Y0 DNWELL_Y1 HOLE_X0 HOLE_X1 HOLE_Y0
    global FOLLOWER_X FOLLOWER_Y FOLLOWER_W_MAX SELECT_Y RESET_Y PHOTODIODE_X PHOTODIODE_Y
    global VSS_TAP_Y0 VSS_TAP_Y1
    check_pixel_sizes
    set top $PIXEL_HEIGHT

    # Draw the rails and row lines
    rect m1 0 0.3 $PITCH 0.7
    rect m1 0 8.3 $PITCH 8.6
    rect m1 0 8.8 $PITCH 9.1
    rect m1 0 9.35 $PITCH 9.85

    # Place the follower across the hole, gate contact on the pd trunk
    set fw $size(follower_w)
    set fl $size(follower_l)
    set pdx [grid [expr {$FOLLOWER_X + $FOLLOWER_W_MAX + 0.365}]]
    set follower [mos_across n $FOLLOWER_X $FOLLOWER_Y $fw $fl $pdx]
    lassign [dict get $follower sd] fsource fdrain
    set fx1 [dict get $follower x1]
    set hole_y1 [grid [expr {[dict get $follower y1] + $NDIFF_TO_NWELL}]]

    # Draw the deep n-well, and the n-well over all of it but the hole
    rect dnwell $DNWELL_X0 $DNWELL_Y0 $DNWELL_X1 $DNWELL_Y1
    rect nwell $NWELL_X0 0 $NWELL_X1 $HOLE_Y0
    rect nwell $NWELL_X0 $HOLE_Y0 $HOLE_X0 $hole_y1
    rect nwell $HOLE_X1 $HOLE_Y0 $NWELL_X1 $hole_y1
    rect nwell $NWELL_X0 $hole_y1 $NWELL_X1 $top

    # Tap the hole below the follower and join the tap to the source
    set tap_y0 [grid [expr {$HOLE_Y0 + $PTAP_TO_NWELL}]]
    set tap_y1 [grid [expr {$tap_y0 + $TAP_HEIGHT}]]
    ptap $FOLLOWER_X $tap_y0 $fx1 $tap_y1
    set xs [grid [expr {$FOLLOWER_X + $fw / 2.0}]]
    rect li [expr {$xs - 0.085}] [expr {$tap_y1 - 0.04}] [expr {$xs + 0.085}] $fsource

    # Take the source to the column line on m2
    via_stack $xs $fsource m2
    rect m2 [expr {$xs - 0.16}] [expr {$fsource - 0.16}] [expr {$COL_X + 0.16}] [expr {$fsource + 0.16}]
    rect m2 [expr {$COL_X - 0.16}] 0 [expr {$COL_X + 0.16}] [expr {$fsource + 0.16}]

    # Place the row select, drain above the follower's drain
    set sw $size(select_w)
    set sl $size(select_l)
    set drx [grid [expr {$FOLLOWER_X + 0.085}]]
    set sx [grid [expr {$drx - 1.5 * $CONTACT_REGION - $sl}]]
    set select [mos p $sx $SELECT_Y $sw $sl 1 left]
    set ssource [lindex [dict get $select sd] 0]
    rect li [expr {$drx - 0.085}] $fdrain [expr {$drx + 0.085}] [expr {$SELECT_Y + 0.1}]

    # Place the reset, drain on the pd trunk
    set rw $size(reset_w)
    set rl $size(reset_l)
    set rx [grid [expr {$pdx - 1.5 * $CONTACT_REGION - $rl}]]
    set reset [mos p $rx $RESET_Y $rw $rl 1 right]
    set rsource [lindex [dict get $reset sd] 0]

    # Run the sources up to vdd
    foreach {xv yv} [list $ssource $SELECT_Y $rsource $RESET_Y] {
        rect li [expr {$xv - 0.085}] $yv [expr {$xv + 0.085}] 9.6
        via_stack $xv 9.6 m1
    }

    # Run the gates up to the row lines
    lassign [dict get $reset pc] x y
    rect li [expr {$x - 0.085}] [expr {min($y, 8.45)}] [expr {$x + 0.085}] [expr {max($y, 8.45)}]
    via_stack $x 8.45 m1
    lassign [dict get $select pc] x y
    rect li [expr {$x - 0.085}] $y [expr {$x + 0.085}] 8.95
    via_stack $x 8.95 m1

    # Tap the n-well to vdd, inside the deep n-well
    set ntap_x0 [grid [expr {$DNWELL_X0 + 0.09}]]
    ntap $ntap_x0 9.395 [expr {$ntap_x0 + $TAP_HEIGHT}] 9.805
    via_stack [grid [expr {$ntap_x0 + $TAP_HEIGHT / 2.0}]] 9.6 m1

    # Draw the photodiode, contacted at its lower left corner only
    set dx0 $PHOTODIODE_X
    set dy0 $PHOTODIODE_Y
    set dx1 [grid [expr {$dx0 + $size(photodiode_width)}]]
    set dy1 [grid [expr {$dy0 + $size(photodiode_height)}]]
    rect ndiode $dx0 $dy0 $dx1 $dy1
    rect ndiodec [expr {$dx0 + 0.06}] [expr {$dy0 + 0.06}] [expr {$dx0 + 0.23}] [expr {$dy0 + 0.23}]
    rect li [expr {$pdx - 0.085}] [expr {$dy0 + 0.04}] [expr {$dx0 + 0.31}] [expr {$dy0 + 0.25}]

    # Run the pd trunk from the photodiode past the follower's gate to the reset's drain
    rect li [expr {$pdx - 0.085}] [expr {$dy0 + 0.04}] [expr {$pdx + 0.085}] [expr {$RESET_Y + 0.1}]

    # Tap the substrate to vss and join the column's vss trunk
    ptap 7.0 $VSS_TAP_Y0 8.0 $VSS_TAP_Y1
    via_stack 7.5 0.5 m1
    via12 $VSS_X 0.5
    rect m2 [expr {$VSS_X - 0.16}] 0 [expr {$VSS_X + 0.16}] 0.66

    # Label the ports
    port_label vss m1 0 0.3 $PITCH 0.7
    port_label rst_n m1 0 8.3 $PITCH 8.6
    port_label sel_n m1 0 8.8 $PITCH 9.1
    port_label vdd m1 0 9.35 $PITCH 9.85
    port_label col m2 [expr {$COL_X - 0.16}] 0 [expr {$COL_X + 0.16}] 0.5
    via_stack $pdx 5.0 m1
    port_label pd m1 [expr {$pdx - 0.145}] 4.855 [expr {$pdx + 0.145}] 5.145
}
