# Layout build entry

# Stop with an exit status on any Tcl error, so that make sees it
if {[catch {
    set here [file dirname [info script]]
    source $env(SIZES_TCL)
    source $here/lib.tcl
    source $here/pixel.tcl
    source $here/column.tcl
    source $here/pixel_tile.tcl

    set cell $env(CELL)
    drc off
    cellname rename (UNNAMED) $cell
    snap internal
    draw_$cell
    drc_or_die $cell
    gds write $env(GDS_OUT)
} message]} {
    puts "layout error: $message"
    exit 1
}
puts "wrote $env(GDS_OUT)"
exit 0
