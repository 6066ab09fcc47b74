# Pixel tile layout

set COLUMNS 4

# Columns side by side, each pixel above its column, drawn flat
proc draw_pixel_tile {} {
    global size ox oy rename PITCH COLUMNS
    for {set c 0} {$c < $COLUMNS} {incr c} {
        array unset rename
        set rename(col) col$c
        set rename(pd) pd$c
        for {set bit 0} {$bit < $size(trim_bits)} {incr bit} {
            set rename(trim$bit) trim${c}_$bit
        }
        set ox [expr {$c * $PITCH}]
        set oy 0.0
        set height [draw_column]
        set oy $height
        draw_pixel
    }
    set ox 0.0
    set oy 0.0
}
