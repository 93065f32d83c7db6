# ============================================================================
# plot_schematic.tcl  SVG of a leaf schematic, drawn by xschem
# ============================================================================

proc engineering {value} {
    foreach {scale suffix} {1e12 T 1e9 G 1e6 M 1e3 k 1 {} 1e-3 m 1e-6 u 1e-9 n 1e-12 p} {
        if {abs($value) >= $scale} break
    }
    return [format %.3g [expr {$value / $scale}]]$suffix
}

set dark_colorscheme 0
xschem build_colors

# Kit resistor values
# xschem 3.4.7 prints the kit's rppd value as its raw expr_eng() text, a line
# that runs across the sheet. The value is worked out here from the symbol's
# own formula and set on the loaded copy only, which is never saved.
foreach {name symbol -} [xschem instance_list] {
    if {[xschem getprop instance $name value] ne ""} continue
    if {[catch {xschem getprop symbol $symbol template} template]} continue
    if {![regexp {value=\\?"expr_eng\((.*)\)\s*\\?"} $template -> formula]} continue
    foreach key {w l b m} {
        set formula [string map [list @$key [xschem getprop instance $name $key]] $formula]
    }
    xschem setprop instance $name value [engineering [expr $formula]] fast
}

# Export at one pixel per unit
# Without a display xschem underestimates the width of long texts, so the page
# is printed with a wide margin and cropped below to what was drawn.
xschem select_all
lassign [xschem get bbox_selected] x1 y1 x2 y2
xschem unselect_all
set margin 200
set x1 [expr {$x1 - $margin}]
set y1 [expr {$y1 - $margin}]
set x2 [expr {$x2 + $margin}]
set y2 [expr {$y2 + $margin}]
set raw $plot_target.raw
xschem print svg $raw [expr {round($x2 - $x1)}] [expr {round($y2 - $y1)}] $x1 $y1 $x2 $y2
set file [open $raw]
set svg [read $file]
close $file
file delete $raw

# Extent of lines, dots and texts
set xs {}
set ys {}
foreach path [regexp -all -inline {d="[^"]*"} $svg] {
    foreach {- x y} [regexp -all -inline {[ML]([-0-9.e+]+) ([-0-9.e+]+)} $path] {
        lappend xs $x
        lappend ys $y
    }
}
foreach {- x y r} [regexp -all -inline {cx="([-0-9.]+)" cy="([-0-9.]+)" r="([-0-9.]+)"} $svg] {
    lappend xs [expr {$x - $r}] [expr {$x + $r}]
    lappend ys [expr {$y - $r}] [expr {$y + $r}]
}
set pattern {font-size="([0-9.]+)" transform="translate\(([-0-9.e+]+), ([-0-9.e+]+)\)[^"]*" >([^<]*)<}
foreach {- size x y text} [regexp -all -inline $pattern $svg] {
    lappend xs $x [expr {$x + 0.62 * $size * [string length $text]}]
    lappend ys [expr {$y - $size}] [expr {$y + 0.3 * $size}]
}
set left   [expr {[tcl::mathfunc::min {*}$xs] - 10}]
set top    [expr {[tcl::mathfunc::min {*}$ys] - 10}]
set width  [expr {[tcl::mathfunc::max {*}$xs] + 10 - $left}]
set height [expr {[tcl::mathfunc::max {*}$ys] + 10 - $top}]

# Page cropped to the drawing, at most 1600 px wide. A sheet more than
# about five times as wide as it is high is cut into panels stacked one
# under the other, each a little wider than its share so no device is lost
# at a cut.
set panels [expr {max(1, int(ceil($width / (2.4 * $height))))}]
if {$panels == 1} {
    set zoom [expr {min(1.5, 1600.0 / $width)}]
    set page [format {width="%d" height="%d" viewBox="%g %g %g %g"} [expr {round($width * $zoom)}] \
        [expr {round($height * $zoom)}] $left $top $width $height]
    regsub {width="[0-9]+" height="[0-9]+"} $svg $page svg
} else {
    if {![regexp {^(.*?)<svg[^>]*>(.*)</svg>\s*$} $svg -> prolog body]} {
        error "no svg element in the export of $plot_target"
    }
    set share [expr {$width / $panels}]
    set panel_width [expr {1.1 * $share}]
    set zoom [expr {min(1.5, 1600.0 / $panel_width)}]
    set pixels_w [expr {round($panel_width * $zoom)}]
    set pixels_h [expr {round($height * $zoom)}]
    set svg "$prolog<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$pixels_w\" height=\"[expr {$pixels_h * $panels}]\">\n"
    for {set panel 0} {$panel < $panels} {incr panel} {
        set x [expr {$left + $panel * $share - 0.05 * $share}]
        append svg [format {<svg x="0" y="%d" width="%d" height="%d" viewBox="%g %g %g %g">} \
            [expr {$panel * $pixels_h}] $pixels_w $pixels_h $x $top $panel_width $height]
        append svg $body "</svg>\n"
    }
    append svg "</svg>\n"
}
set file [open $plot_target w]
puts -nonewline $file $svg
close $file
