# ============================================================================
# plot.tcl  Datasheet curves as SVG line charts
# ============================================================================

namespace eval plot {
    variable width  720
    variable height 440
    variable left   78
    variable right  190
    variable top    40
    variable bottom 78
    variable colours {#1f5fa8 #c0392b #2e8b57 #8e44ad #d68910 #17a2b8 #7f8c8d #34495e}
}

proc plot::escape {text} {
    return [string map {& &amp; < &lt; > &gt; \" &quot;} $text]
}

# Rounded tick values over [low, high] on a linear axis
proc plot::linear_ticks {low high} {
    set span [expr {$high - $low}]
    if {$span <= 0} {
        error "plot: an empty axis from $low to $high"
    }
    set raw [expr {$span / 6.0}]
    set magnitude [expr {pow(10, floor(log10($raw)))}]
    foreach factor {1 2 2.5 5 10} {
        set step [expr {$factor * $magnitude}]
        if {$step >= $raw} break
    }
    set ticks {}
    for {set value [expr {ceil($low / $step) * $step}]} {$value <= $high + 1e-9 * $span} \
            {set value [expr {$value + $step}]} {
        lappend ticks [expr {abs($value) < 1e-12 * $span ? 0.0 : $value}]
    }
    return $ticks
}

proc plot::label {value} {
    set text [format %g $value]
    foreach {scale suffix} {1e9 G 1e6 M 1e3 k} {
        if {abs($value) >= $scale} {
            return "[format %g [expr {$value / $scale}]]$suffix"
        }
    }
    return $text
}

# One chart. series: a list of dicts with label, x, y (lists) and an
# optional dash. Axes: xlog 1 for a decade axis. caption: the run.
proc plot::chart {path title xlabel ylabel series caption {xlog 0} {yrange {}}} {
    variable width
    variable height
    variable left
    variable right
    variable top
    variable bottom
    variable colours
    if {[llength $series] == 0} {
        error "plot: $path has no series"
    }
    set xs {}
    set ys {}
    foreach line $series {
        if {[llength [dict get $line x]] < 2 || [llength [dict get $line x]] != [llength [dict get $line y]]} {
            error "plot: series [dict get $line label] of $path is empty or uneven"
        }
        foreach x [dict get $line x] y [dict get $line y] {
            if {$xlog && $x <= 0} continue
            lappend xs [expr {$xlog ? log10($x) : $x}]
            lappend ys $y
        }
    }
    set xmin [tcl::mathfunc::min {*}$xs]
    set xmax [tcl::mathfunc::max {*}$xs]
    if {[llength $yrange] == 2} {
        lassign $yrange ymin ymax
    } else {
        set ymin [tcl::mathfunc::min {*}$ys]
        set ymax [tcl::mathfunc::max {*}$ys]
        set pad [expr {$ymax > $ymin ? 0.05 * ($ymax - $ymin) : 1.0}]
        set ymin [expr {$ymin - $pad}]
        set ymax [expr {$ymax + $pad}]
    }
    set plot_w [expr {$width - $left - $right}]
    set plot_h [expr {$height - $top - $bottom}]
    set X [list apply {{xmin xmax left w value} {expr {$left + ($value - $xmin) / ($xmax - $xmin) * $w}}} \
        $xmin $xmax $left $plot_w]
    set Y [list apply {{ymin ymax top h value} {expr {$top + ($ymax - $value) / ($ymax - $ymin) * $h}}} \
        $ymin $ymax $top $plot_h]

    set svg "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$width\" height=\"$height\" font-family=\"DejaVu Sans, sans-serif\" font-size=\"12\">\n"
    append svg "<rect width=\"$width\" height=\"$height\" fill=\"white\"/>\n"
    append svg "<text x=\"[expr {$width / 2}]\" y=\"22\" text-anchor=\"middle\" font-size=\"15\">[escape $title]</text>\n"

    # grid and ticks
    if {$xlog} {
        set xticks {}
        for {set decade [expr {int(ceil($xmin - 1e-9))}]} {$decade <= $xmax + 1e-9} {incr decade} {
            lappend xticks $decade
        }
    } else {
        set xticks [linear_ticks $xmin $xmax]
    }
    foreach tick $xticks {
        set px [{*}$X $tick]
        append svg [format "<line x1=\"%.1f\" y1=\"%d\" x2=\"%.1f\" y2=\"%d\" stroke=\"#dddddd\"/>\n" $px $top $px [expr {$top + $plot_h}]]
        set text [expr {$xlog ? [label [expr {pow(10, $tick)}]] : [label $tick]}]
        append svg [format "<text x=\"%.1f\" y=\"%d\" text-anchor=\"middle\">%s</text>\n" $px [expr {$top + $plot_h + 16}] $text]
    }
    foreach tick [linear_ticks $ymin $ymax] {
        set py [{*}$Y $tick]
        append svg [format "<line x1=\"%d\" y1=\"%.1f\" x2=\"%d\" y2=\"%.1f\" stroke=\"#dddddd\"/>\n" $left $py [expr {$left + $plot_w}] $py]
        append svg [format "<text x=\"%d\" y=\"%.1f\" text-anchor=\"end\">%s</text>\n" [expr {$left - 6}] [expr {$py + 4}] [format %g $tick]]
    }
    append svg "<rect x=\"$left\" y=\"$top\" width=\"$plot_w\" height=\"$plot_h\" fill=\"none\" stroke=\"black\"/>\n"
    append svg "<text x=\"[expr {$left + $plot_w / 2}]\" y=\"[expr {$top + $plot_h + 36}]\" text-anchor=\"middle\">[escape $xlabel]</text>\n"
    append svg "<text transform=\"translate(18,[expr {$top + $plot_h / 2}]) rotate(-90)\" text-anchor=\"middle\">[escape $ylabel]</text>\n"

    # curves, clipped to the frame
    append svg "<clipPath id=\"frame\"><rect x=\"$left\" y=\"$top\" width=\"$plot_w\" height=\"$plot_h\"/></clipPath>\n"
    set index 0
    foreach line $series {
        set colour [lindex $colours [expr {$index % [llength $colours]}]]
        set points {}
        foreach x [dict get $line x] y [dict get $line y] {
            if {$xlog && $x <= 0} continue
            lappend points [format "%.1f,%.1f" [{*}$X [expr {$xlog ? log10($x) : $x}]] [{*}$Y $y]]
        }
        set dash [expr {[dict exists $line dash] ? " stroke-dasharray=\"[dict get $line dash]\"" : ""}]
        append svg "<polyline clip-path=\"url(#frame)\" fill=\"none\" stroke=\"$colour\" stroke-width=\"1.6\"$dash points=\"[join $points { }]\"/>\n"
        set ly [expr {$top + 14 + 18 * $index}]
        set lx [expr {$left + $plot_w + 12}]
        append svg "<line x1=\"$lx\" y1=\"$ly\" x2=\"[expr {$lx + 24}]\" y2=\"$ly\" stroke=\"$colour\" stroke-width=\"2\"$dash/>\n"
        append svg "<text x=\"[expr {$lx + 30}]\" y=\"[expr {$ly + 4}]\" font-size=\"11\">[escape [dict get $line label]]</text>\n"
        incr index
    }
    append svg "<text x=\"8\" y=\"[expr {$height - 8}]\" font-size=\"10\" fill=\"#555555\">[escape $caption]</text>\n"
    append svg "</svg>\n"
    set handle [open $path w]
    puts -nonewline $handle $svg
    close $handle
}
