# Layout primitives for the pixel tile

# Contact-to-gate region of a source or drain column
set CONTACT_REGION 0.29

proc um {value} {
    return [format "%.3fum" $value]
}

# Snap to the 5 nm grid
proc grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

# Origin of the cell being drawn, so that the tile can place cells flat
set ox 0.0
set oy 0.0

proc rect {layer x0 y0 x1 y1} {
    global ox oy
    box [um [expr {$x0 + $ox}]] [um [expr {$y0 + $oy}]] [um [expr {$x1 + $ox}]] [um [expr {$y1 + $oy}]]
    paint $layer
}

# Port names as the tile renames them, and the ports already labelled
array set rename {}
set labelled {}

# Label a port on metal and make it a port, once for each name
proc port_label {name layer x0 y0 x1 y1} {
    global rename labelled
    rect $layer $x0 $y0 $x1 $y1
    if {[info exists rename($name)]} { set name $rename($name) }
    if {$name in $labelled} { return }
    lappend labelled $name
    label $name c $layer
    port make
}

# Via stack from local interconnect up to the given metal, centred on (x, y)
proc via_stack {x y top} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    if {$top eq "m1"} {
        rect m1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
        return
    }
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.16}] [expr {$x + 0.145}] [expr {$y + 0.16}]
    rect via [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    if {$top eq "m2"} {
        rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        return
    }
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.185}] [expr {$x + 0.16}] [expr {$y + 0.185}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# m1 to m2 via centred on (x, y)
proc via12 {x y} {
    rect via [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.16}] [expr {$x + 0.145}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Diffusion and contact layers of an n or p device
proc diffusion_layers {kind} {
    if {$kind eq "n"} {
        return [list ndiff ndc]
    }
    return [list pdiff pdc]
}

# Multi-finger MOS with its diffusion along x from (x, y), width w and length l a finger.
# The fingers are joined by a poly strap above the diffusion that runs out to a poly contact
# on the left or right of the diffusion. Returns a dict: sd (x centres of the contact
# columns), y0 y1 (diffusion), x0 x1, and pc (centre of the gate contact).
proc mos {kind x y w l nf side {pcx ""}} {
    global CONTACT_REGION
    set c $CONTACT_REGION
    lassign [diffusion_layers $kind] diff contact
    set x1 [grid [expr {$x + ($nf + 1) * $c + $nf * $l}]]
    set y1 [grid [expr {$y + $w}]]
    rect $diff $x $y $x1 $y1

    # Source and drain columns
    set sd {}
    for {set i 0} {$i <= $nf} {incr i} {
        set cx0 [grid [expr {$x + $i * ($c + $l)}]]
        set xc [grid [expr {$cx0 + $c / 2.0}]]
        rect $contact [expr {$xc - 0.085}] [expr {$y + 0.06}] [expr {$xc + 0.085}] [expr {$y1 - 0.06}]
        rect li [expr {$xc - 0.085}] [expr {$y - 0.02}] [expr {$xc + 0.085}] [expr {$y1 + 0.02}]
        lappend sd $xc
    }

    # Gate fingers and strap
    set strap0 [grid [expr {$y1 + 0.13}]]
    set strap1 [grid [expr {$strap0 + 0.37}]]
    for {set i 0} {$i < $nf} {incr i} {
        set gx0 [grid [expr {$x + $c + $i * ($c + $l)}]]
        rect poly $gx0 [expr {$y - 0.13}] [expr {$gx0 + $l}] $strap0
    }
    set pcy [expr {$strap0 + 0.185}]
    if {$side eq "left"} {
        if {$pcx eq ""} { set pcx [grid [expr {$x - 0.365}]] }
        if {$pcx > $x - 0.365 + 1e-6} { error "gate contact at $pcx overlaps the device at $x" }
        rect poly [expr {$pcx - 0.185}] $strap0 [expr {$x1 - $c}] $strap1
    } else {
        if {$pcx eq ""} { set pcx [grid [expr {$x1 + 0.365}]] }
        if {$pcx < $x1 + 0.365 - 1e-6} { error "gate contact at $pcx overlaps the device ending at $x1" }
        rect poly [expr {$x + $c}] $strap0 [expr {$pcx + 0.185}] $strap1
    }
    rect pc [expr {$pcx - 0.085}] [expr {$pcy - 0.085}] [expr {$pcx + 0.085}] [expr {$pcy + 0.085}]
    rect li [expr {$pcx - 0.085}] [expr {$pcy - 0.165}] [expr {$pcx + 0.085}] [expr {$pcy + 0.165}]
    return [dict create sd $sd y0 $y y1 $y1 x0 $x x1 $x1 pc [list $pcx $pcy]]
}

# One-finger MOS with its diffusion along y from (x, y), width w across and length l: the
# source row below the gate, the drain row above it. The gate runs out to the right to a
# contact at pcx. Returns a dict: sd (y centres of the source and drain rows), y0 y1 x0 x1
# (diffusion), and pc (centre of the gate contact).
proc mos_across {kind x y w l {pcx ""}} {
    global CONTACT_REGION
    set c $CONTACT_REGION
    lassign [diffusion_layers $kind] diff contact
    set x1 [grid [expr {$x + $w}]]
    set y1 [grid [expr {$y + 2 * $c + $l}]]
    rect $diff $x $y $x1 $y1

    # Draw the source and drain rows
    set sd {}
    foreach row0 [list $y [grid [expr {$y + $c + $l}]]] {
        set yc [grid [expr {$row0 + $c / 2.0}]]
        rect $contact [expr {$x + 0.06}] [expr {$yc - 0.085}] [expr {$x1 - 0.06}] [expr {$yc + 0.085}]
        rect li [expr {$x - 0.02}] [expr {$yc - 0.085}] [expr {$x1 + 0.02}] [expr {$yc + 0.085}]
        lappend sd $yc
    }

    # Draw the gate, with a head around its contact when it is shorter than the head
    set gy0 [grid [expr {$y + $c}]]
    set gy1 [grid [expr {$gy0 + $l}]]
    if {$pcx eq ""} { set pcx [grid [expr {$x1 + 0.365}]] }
    if {$pcx < $x1 + 0.365 - 1e-6} { error "gate contact at $pcx overlaps the device ending at $x1" }
    set pcy [grid [expr {($gy0 + $gy1) / 2.0}]]
    rect poly [expr {$x - 0.13}] $gy0 [expr {$pcx + 0.185}] $gy1
    rect poly [expr {$pcx - 0.185}] [expr {$pcy - 0.185}] [expr {$pcx + 0.185}] [expr {$pcy + 0.185}]
    rect pc [expr {$pcx - 0.085}] [expr {$pcy - 0.085}] [expr {$pcx + 0.085}] [expr {$pcy + 0.085}]
    rect li [expr {$pcx - 0.085}] [expr {$pcy - 0.165}] [expr {$pcx + 0.085}] [expr {$pcy + 0.165}]
    return [dict create sd $sd y0 $y y1 $y1 x0 $x x1 $x1 pc [list $pcx $pcy]]
}

# Substrate tap strip on vss, lower left (x, y)
proc ptap {x y x1 y1} {
    rect psd $x $y $x1 $y1
    rect psc [expr {$x + 0.12}] [expr {$y + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
    rect li [expr {$x + 0.12}] [expr {$y + 0.04}] [expr {$x1 - 0.12}] [expr {$y1 - 0.04}]
}

# N-well tap strip, inside an n-well
proc ntap {x y x1 y1} {
    rect nsd $x $y $x1 $y1
    rect nsc [expr {$x + 0.12}] [expr {$y + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
    rect li [expr {$x + 0.12}] [expr {$y + 0.04}] [expr {$x1 - 0.12}] [expr {$y1 - 0.04}]
}

# Run Magic's full DRC on the edit cell and stop with a list of faults if any
proc drc_or_die {cell} {
    # Check in the full style, because the deep n-well ring, well tap and latch-up rules are not in the fast one
    drc style drc(full)
    select top cell
    drc check
    drc catchup
    set count [drc list count total]
    if {$count > 0} {
        foreach {why boxes} [drc listall why] {
            puts "DRC $cell: $why ([llength $boxes])"
            foreach b [lrange $boxes 0 2] { puts "    at $b" }
        }
        puts "DRC $cell: $count errors"
        exit 1
    }
    puts "DRC $cell: clean"
}
