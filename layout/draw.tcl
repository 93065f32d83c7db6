# ============================================================================
# draw.tcl  Drawing primitives shared by the leaf layout scripts
# ============================================================================
# Coordinates are in um. Magic's layer names: metal1 to metal5, metal6 for
# TopMetal1, via1 to via4, via5 for TopVia1. A via area painted here becomes
# an array of cuts in the GDS that Magic writes.

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# ----------------------------------------------------------------------------
# Via stack
# ----------------------------------------------------------------------------
# Metal and cut areas from metal$lower to metal$upper over one box. A single
# cut needs a box of at least 0.4 by 0.4 um below TopMetal1; a TopVia1 needs
# 1.64 by 1.64 um.
proc stack {lower upper x1 y1 x2 y2} {
    for {set level $lower} {$level <= $upper} {incr level} {
        rect metal$level $x1 $y1 $x2 $y2
    }
    for {set level $lower} {$level < $upper} {incr level} {
        set inset [expr {$level == 5 ? 0.31 : 0.05}]
        rect via$level [expr {min($x1, $x2) + $inset}] [expr {min($y1, $y2) + $inset}] \
            [expr {max($x1, $x2) - $inset}] [expr {max($y1, $y2) - $inset}]
    }
}

# one-cut stack centred on a point
proc via {lower upper x y} {
    stack $lower $upper [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# ----------------------------------------------------------------------------
# Wires
# ----------------------------------------------------------------------------
# A straight strap of the given width between two points, or an L whose
# horizontal leg comes first when the points differ in both.
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {$y1 != $y2 && $x1 != $x2} {
        wire $layer $width $x1 $y1 $x2 $y1
        wire $layer $width $x2 $y1 $x2 $y2
        return
    }
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# ----------------------------------------------------------------------------
# Pins and cells
# ----------------------------------------------------------------------------
# A port label on metal, numbered in the order the pins are made
proc pin {net layer x y {half 0.2}} {
    global pin_index
    if {![info exists pin_index]} {set pin_index 0}
    box values [expr {$x - $half}]um [expr {$y - $half}]um [expr {$x + $half}]um [expr {$y + $half}]um
    label $net c $layer
    port make [incr pin_index]
}

# A device from the kit's generator, by its name without the sg13g2:: prefix
proc makecell {type args} {
    return [magic::gencell_makecell sg13g2::$type {*}$args]
}

proc fixed_bbox {cell top} {
    load $cell
    set bbox [property FIXED_BBOX]
    load $top
    return $bbox
}

# Places a generated cell with its centre at x y in the cell top
proc place {cell top x y {orient 0}} {
    load $top
    box values ${x}um ${y}um ${x}um ${y}um
    if {$orient == 0} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orient child 0 0
    }
}

# Writes the cell's .mag files and its GDS into build/layout/CELL, a folder
# of its own, because the generated device cells of two scripts share names
proc finish {top} {
    load $top
    select top cell
    set size [box values]
    box values 0 0 0 0
    file mkdir build/layout/$top
    cd build/layout/$top
    writeall force
    gds write ${top}_magic
    puts "$top: $size"
    quit -noprompt
}
