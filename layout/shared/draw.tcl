# ==============================================================================
# draw.tcl    Drawing primitives shared by the block layouts
# ==============================================================================

# x of source or drain strip k of a generated L 0.13 um NMOS (strip) or PMOS
# (pstrip) whose box starts at x0; the kit's finger pitch is 0.51 um
proc strip {x0 k} { return [expr {$x0 + 0.15 + 0.51 * $k}] }
proc pstrip {x0 k} { return [expr {$x0 + 0.46 + 0.51 * $k}] }

# x of each box in a row, left to right, with gap between boxes of these widths
proc row_x {x0 gap args} {
    set xs {}
    set x $x0
    foreach width $args {
        lappend xs $x
        set x [expr {$x + $width + $gap}]
    }
    return $xs
}

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Stacked via from metal level lo to level hi, centred on x y.
# Cut layers: 1 via1, 2 via2, 3 via3, 4 via4, 5 topvia1
proc vias {lo hi x y {size 0.5}} {
    set metal {0 metal1 metal2 metal3 metal4 metal5 metal6}
    set cut   {0 m2contact m3contact via3 via4 via5}
    for {set level $lo} {$level < $hi} {incr level} {
        set half [expr {$level == 5 ? 0.9 : $size / 2.0 + 0.06}]
        rect [lindex $metal $level]       [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        rect [lindex $metal [expr {$level + 1}]] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        set cuthalf [expr {$level == 5 ? 0.42 : $size / 2.0}]
        rect [lindex $cut $level] [expr {$x - $cuthalf}] [expr {$y - $cuthalf}] [expr {$x + $cuthalf}] [expr {$y + $cuthalf}]
    }
}

# Generated device with its bounding box's lower left at x y. It is generated
# at x y, because Magic refuses a copy of a cell on top of an identical one.
proc place {name device x y args} {
    box values $x $y $x $y
    magic::gencell sg13g2::$device $name {*}$args
    select cell $name
    move to $x $y
    select clear
}

proc port_label {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Substrate tie strip: pSD, contacts and Metal1 over one box
proc tie {x1 y1 x2 y2} {
    rect psd    $x1 $y1 $x2 $y2
    rect psc    [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    rect metal1 $x1 $y1 $x2 $y2
}

# Substrate tie ring of 0.6 um strips on the box's four edges
proc tie_ring {x1 y1 x2 y2} {
    tie $x1 $y1 $x2 [expr {$y1 + 0.6}]
    tie $x1 [expr {$y2 - 0.6}] $x2 $y2
    tie $x1 $y1 [expr {$x1 + 0.6}] $y2
    tie [expr {$x2 - 0.6}] $y1 $x2 $y2
}

# N-well tie strip: nSD, contacts and Metal1 over one box
proc well_tap {x1 y1 x2 y2} {
    rect nsd    $x1 $y1 $x2 $y2
    rect nsc    [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    rect metal1 $x1 $y1 $x2 $y2
}
