# ============================================================================
# ortrip_pass.tcl  Magic layout of the pass device and current limit
# ============================================================================
source layout/draw.tcl

load ortrip_pass -silent
box values 0 0 0 0
set top ortrip_pass

# ----------------------------------------------------------------------------
# Pass array geometry (um)
# ----------------------------------------------------------------------------
# 7 rows of 63 fingers: 31, one single finger, 31. The single finger of the
# middle row is MSNS, the other 440 are M1.
set rows       7
set half_row   31
set finger     10.0
set length     0.5
set pitch      0.88
set row_pitch  10.94
set block_gap  2.2

set x0         82.5
set y0         25.0
set tooth_gap  2.0
set teeth      8
set bus_height 17.0

# strap bands of a row from its centre, bottom to top
set bands {
    D -4.925 -2.725
    S -2.375 -0.175
    D  0.175  2.375
    S  2.725  4.925
}
set sense_row  3

# ----------------------------------------------------------------------------
# Pass array
# ----------------------------------------------------------------------------
set pass_args [list w $finger l $length m $rows guard 0 topc 1 botc 1 conn_gates 0 full_metal 1]
set block  [makecell sg13_hv_pmos {*}$pass_args nf $half_row]
set single [makecell sg13_hv_pmos {*}$pass_args nf 1]

set span_block [expr {$half_row * $pitch}]
set x_single   [expr {$x0 + $span_block + $block_gap}]
set x_east     [expr {$x_single + $pitch + $block_gap}]
set x_end      [expr {$x_east + $span_block}]
set y_mid      [expr {$y0 + ($rows - 1) / 2.0 * $row_pitch}]

place $block  $top [expr {$x0 + $span_block / 2.0}] $y_mid
place $single $top [expr {$x_single + $pitch / 2.0}] $y_mid
place $block  $top [expr {$x_east + $span_block / 2.0}] $y_mid

# columns as {x net}: drains at both ends, sources beside the single finger
set columns {}
for {set k 0} {$k <= $half_row} {incr k} {
    lappend columns [list [expr {$x0 + $k * $pitch}] [expr {$k % 2 ? "S" : "D"}]]
}
lappend columns [list $x_single S] [list [expr {$x_single + $pitch}] D]
for {set k 0} {$k <= $half_row} {incr k} {
    lappend columns [list [expr {$x_east + $k * $pitch}] [expr {$k % 2 ? "D" : "S"}]]
}
set sense_x [expr {$x_single + $pitch}]

set strap_x1 [expr {$x0 - 0.5}]
set strap_x2 [expr {$x_end + 0.5}]
set straps {}
for {set row 0} {$row < $rows} {incr row} {
    set yc [expr {$y0 + $row * $row_pitch}]
    foreach {net b1 b2} $bands {
        set y1 [expr {$yc + $b1}]
        set y2 [expr {$yc + $b2}]
        # the middle row gives its lowest band's foot to the SD lane
        if {$row == $sense_row && $b1 == -4.925} {set y1 [expr {$yc - 4.125}]}
        rect metal3 $strap_x1 $y1 $strap_x2 $y2
        lappend straps [list $net $y1 $y2]
        foreach column $columns {
            lassign $column xc cnet
            if {$cnet ne $net} continue
            if {$row == $sense_row && $xc == $sense_x} continue
            rect via2 [expr {$xc - 0.1}] [expr {$y1 + 0.05}] [expr {$xc + 0.1}] [expr {$y2 - 0.05}]
        }
    }
}

# SD lane from the sense drain to its trunk in the limit block
set sd_y [expr {$y0 + $sense_row * $row_pitch - 4.725}]
rect via2 [expr {$sense_x - 0.1}] [expr {$sd_y - 0.15}] [expr {$sense_x + 0.1}] [expr {$sd_y + 0.15}]

# gate bars between the rows, out over the ring to the G bus
set g_bus_x1 [expr {$x0 - 4.6}]
set g_bus_x2 [expr {$x0 - 2.6}]
set half_finger [expr {$finger / 2.0}]
set bar_y {}
for {set row 0} {$row <= $rows} {incr row} {
    set below [expr {$y0 + ($row - 1) * $row_pitch + $half_finger}]
    set above [expr {$y0 + $row * $row_pitch - $half_finger}]
    if {$row == 0} {
        set y1 [expr {$above - 0.5}]
        set y2 [expr {$above - 0.19}]
    } elseif {$row == $rows} {
        set y1 [expr {$below + 0.19}]
        set y2 [expr {$below + 0.5}]
    } else {
        set y1 [expr {$below + 0.19}]
        set y2 [expr {$above - 0.19}]
    }
    rect metal2 $g_bus_x1 $y1 $x_end $y2
    lappend bar_y $y1 $y2
}
set array_y1 [expr {$y0 - $half_finger}]
set array_y2 [expr {$y0 + ($rows - 1) * $row_pitch + $half_finger}]
set g_bus_y1 [lindex $bar_y 0]
set g_bus_y2 [lindex $bar_y end]
rect metal2 $g_bus_x1 $g_bus_y1 $g_bus_x2 $g_bus_y2

# guard ring and n-well around the whole array, with a tap strip in each
# gap between the blocks to keep every source within 20 um of a tie
set ring_x1 [expr {$x0 - 1.85}]
set ring_x2 [expr {$x_end + 1.85}]
set ring_y1 [expr {$array_y1 - 1.7}]
set ring_y2 [expr {$array_y2 + 1.7}]
proc ring {x1 y1 x2 y2 diff cont} {
    foreach {a1 b1 a2 b2} [list $x1 $y1 $x2 [expr {$y1 + 0.5}] \
                               $x1 [expr {$y2 - 0.5}] $x2 $y2 \
                               $x1 $y1 [expr {$x1 + 0.5}] $y2 \
                               [expr {$x2 - 0.5}] $y1 $x2 $y2] {
        rect $diff $a1 $b1 $a2 $b2
        rect metal1 [expr {$a1 + 0.05}] [expr {$b1 + 0.05}] [expr {$a2 - 0.05}] [expr {$b2 - 0.05}]
    }
    foreach {a1 b1 a2 b2} [list [expr {$x1 + 0.17}] [expr {$y1 + 0.17}] [expr {$x2 - 0.17}] [expr {$y1 + 0.33}] \
                               [expr {$x1 + 0.17}] [expr {$y2 - 0.33}] [expr {$x2 - 0.17}] [expr {$y2 - 0.17}] \
                               [expr {$x1 + 0.17}] [expr {$y1 + 0.17}] [expr {$x1 + 0.33}] [expr {$y2 - 0.17}] \
                               [expr {$x2 - 0.33}] [expr {$y1 + 0.17}] [expr {$x2 - 0.17}] [expr {$y2 - 0.17}]] {
        rect $cont $a1 $b1 $a2 $b2
    }
}
rect nwell [expr {$ring_x1 - 0.62}] [expr {$ring_y1 - 0.62}] [expr {$ring_x2 + 0.62}] [expr {$ring_y2 + 0.62}]
ring $ring_x1 $ring_y1 $ring_x2 $ring_y2 hvnsd hvnsc
foreach xt [list [expr {$x_single - $block_gap / 2.0}] [expr {$x_east - $block_gap / 2.0}]] {
    rect hvnsd [expr {$xt - 0.25}] $ring_y1 [expr {$xt + 0.25}] $ring_y2
    rect metal1 [expr {$xt - 0.2}] [expr {$ring_y1 + 0.05}] [expr {$xt + 0.2}] [expr {$ring_y2 - 0.05}]
    rect hvnsc [expr {$xt - 0.08}] [expr {$ring_y1 + 0.17}] [expr {$xt + 0.08}] [expr {$ring_y2 - 0.17}]
}

# ----------------------------------------------------------------------------
# Teeth and buses
# ----------------------------------------------------------------------------
# TopMetal1 teeth over Metal5 and Metal4, VIN and VOUT in turn, each taking
# its own straps through Via3. VIN leaves north, VOUT south.
set tooth_width [expr {($strap_x2 - $strap_x1 - ($teeth - 1) * $tooth_gap) / $teeth}]
set vout_bus_y2 $bus_height
set vin_tooth_y1 [expr {$vout_bus_y2 + 2.0}]
set vout_tooth_y2 [expr {$ring_y2 + 0.1}]
set vin_bus_y1 [expr {$vout_tooth_y2 + 2.0}]
set vin_bus_y2 [expr {$vin_bus_y1 + $bus_height}]
for {set i 0} {$i < $teeth} {incr i} {
    set tx1 [expr {$strap_x1 + $i * ($tooth_width + $tooth_gap)}]
    set tx2 [expr {$tx1 + $tooth_width}]
    if {$i % 2 == 0} {
        set net S
        stack 4 6 $tx1 $vin_tooth_y1 $tx2 $vin_bus_y1
        # ring tie on the north side
        stack 1 4 $tx1 [expr {$ring_y2 - 0.45}] $tx2 [expr {$ring_y2 - 0.05}]
    } else {
        set net D
        stack 4 6 $tx1 $vout_bus_y2 $tx2 $vout_tooth_y2
    }
    foreach strap $straps {
        lassign $strap snet y1 y2
        if {$snet ne $net} continue
        rect via3 [expr {$tx1 + 0.05}] [expr {$y1 + 0.05}] [expr {$tx2 - 0.05}] [expr {$y2 - 0.05}]
    }
}
rect metal6 $strap_x1 0 $strap_x2 $vout_bus_y2
rect metal6 0 $vin_bus_y1 $strap_x2 $vin_bus_y2

# ----------------------------------------------------------------------------
# Limit devices
# ----------------------------------------------------------------------------
# A row's columns drop on Metal2 to the Metal3 tracks of the channel below
# and its gate bar rises to the channel above. Tracks meet Metal4 trunks in
# the gutter east of the block.
set track_pitch 0.9
set trunk_x [dict create VSS 67.5 LIM 68.7 ILIM 69.9 Q 71.1 NEAR 72.3 SD 73.5 P 74.7 VIN 75.9]
set track_spans [dict create]
set trunk_ys [dict create]

proc track {net y x} {
    global track_spans trunk_ys
    via 2 3 $x $y
    dict lappend track_spans "$net $y" $x
    dict lappend trunk_ys $net $y
}

# a column or tie at x, from y_from down or up to the track of net at y
proc drop {net x y_from y} {
    rect metal2 [expr {$x - 0.15}] [expr {min($y_from, $y)}] [expr {$x + 0.15}] [expr {max($y_from, $y)}]
    track $net $y $x
}

# MOS row with its own ring, lower left at x y. The kit's ring sits too
# close to the bare gate ends for the thick-oxide implant rules, so the
# ring is drawn here 1.2 um out. Returns the column x list, the gate bar's
# middle, the diffusion's lower edge and the ring's lower and upper edges.
proc mos {kind width len fingers x y} {
    global top
    set cell [makecell sg13_hv_${kind}mos w $width l $len nf $fingers guard 0 topc 1 botc 0 \
                  conn_gates 0 full_metal 1]
    set col_pitch [expr {$len + 0.38}]
    set half_span [expr {$fingers * $col_pitch / 2.0}]
    set cx [expr {$x + 1.85 + $half_span}]
    set d_bottom [expr {$y + 1.7}]
    set cy [expr {$d_bottom + $width / 2.0 + 0.095}]
    set d_top [expr {$cy + $width / 2.0 - 0.095}]
    place $cell $top $cx $cy
    set xs {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend xs [expr {$cx + ($k - $fingers / 2.0) * $col_pitch}]
    }
    set x2 [expr {$cx + $half_span + 1.85}]
    set y2 [expr {$d_top + 1.7}]
    if {$kind eq "p"} {
        rect nwell [expr {$x - 0.62}] [expr {$y - 0.62}] [expr {$x2 + 0.62}] [expr {$y2 + 0.62}]
        ring $x $y $x2 $y2 hvnsd hvnsc
    } else {
        ring $x $y $x2 $y2 hvpsd hvpsc
    }
    rect metal2 [lindex $xs 0] [expr {$d_top + 0.19}] [lindex $xs end] [expr {$d_top + 0.5}]
    return [list $xs [expr {$d_top + 0.35}] $d_bottom $y $y2 $x2]
}

# columns by net, from a pattern of one net a column
proc columns {info pattern tracks} {
    lassign $info xs - d_bottom
    foreach xc $xs net $pattern {
        drop $net $xc [expr {$d_bottom + 0.3}] [dict get $tracks $net]
    }
}

proc gate {info net y} {
    lassign $info xs gate_y
    set xg [expr {([lindex $xs 0] + [lindex $xs 1]) / 2.0}]
    drop $net $xg $gate_y $y
}

# ring tie under the first gate, down to the track of net at y
proc tie {info net y} {
    lassign $info xs - - ring_y
    set xg [expr {([lindex $xs 0] + [lindex $xs 1]) / 2.0}]
    via 1 2 $xg [expr {$ring_y + 0.25}]
    drop $net $xg [expr {$ring_y + 0.25}] $y
}

proc channel {base nets} {
    global track_pitch
    set tracks {}
    set i 0
    foreach net $nets {
        dict set tracks $net [expr {$base + $i * $track_pitch}]
        incr i
    }
    return $tracks
}

# RZ as four 48 um units in series, and CS
set rz_cell [makecell rppd w 1.0 l 48.0 nx 4 m 1 bar 0 guard 1]
set rz_x 3.8
set rz_y 27.0
place $rz_cell $top $rz_x $rz_y
set unit_x {}
foreach i {0 1 2 3} {lappend unit_x [expr {$rz_x + ($i - 1.5) * 1.48}]}
set head_top [expr {$rz_y + 24.28}]
set head_bottom [expr {$rz_y - 24.28}]
foreach {a b y} [list 0 1 $head_bottom 1 2 $head_top 2 3 $head_bottom] {
    rect metal2 [lindex $unit_x $a] [expr {$y - 0.14}] [lindex $unit_x $b] [expr {$y + 0.14}]
}

set cs_cell [makecell cap_cmim w 51.6 l 51.6]
set cs_x 34.4
set cs_y 27.0
place $cs_cell $top $cs_x $cs_y

# LZ: the last unit up to TopMetal1 and over onto the top plate
set lz_x [lindex $unit_x 3]
set lz_y [expr {$head_top + 2.7}]
rect metal2 [expr {$lz_x - 0.15}] $head_top [expr {$lz_x + 0.15}] $lz_y
stack 2 6 [expr {$lz_x - 1.0}] [expr {$lz_y - 1.0}] [expr {$lz_x + 1.0}] [expr {$lz_y + 1.0}]
rect metal6 [expr {$lz_x - 1.0}] [expr {$cs_y + 23.0}] [expr {$cs_x - 20.4}] [expr {$lz_y + 1.0}]

# CS bottom plate to the VSS trunk
set vss_x [dict get $trunk_x VSS]
rect metal5 [expr {$cs_x + 26.0}] [expr {$cs_y - 1.5}] [expr {$vss_x + 0.5}] [expr {$cs_y + 1.5}]
stack 4 5 [expr {$vss_x - 0.5}] [expr {$cs_y - 1.5}] [expr {$vss_x + 0.5}] [expr {$cs_y + 1.5}]
dict lappend trunk_ys VSS [expr {$cs_y - 1.5}]

# channel 0 and the NMOS mirror row: MNR, MREF, MREF3, MREF2
set ch0 [channel [expr {$lz_y + 1.6}] {VSS LIM ILIM Q NEAR}]
drop LIM [lindex $unit_x 0] $head_top [dict get $ch0 LIM]
set rz_tie [expr {([lindex $unit_x 0] + [lindex $unit_x 1]) / 2.0}]
via 1 2 $rz_tie [expr {$rz_y + 24.99 + 0.1}]
drop VSS $rz_tie [expr {$rz_y + 24.99 + 0.1}] [dict get $ch0 VSS]

set mn [mos n 0.5 2.0 26 0.5 [expr {[dict get $ch0 NEAR] + 1.2}]]
set pattern {}
foreach net {ILIM ILIM ILIM ILIM ILIM LIM LIM Q Q Q Q Q NEAR} {lappend pattern $net VSS}
lappend pattern NEAR
columns $mn $pattern $ch0
tie $mn VSS [dict get $ch0 VSS]

# channel 1 and the sense diode row: MD1, MD2 at the east end
set ch1 [channel [expr {[lindex $mn 4] + 1.0}] {ILIM VSS SD P}]
gate $mn ILIM [dict get $ch1 ILIM]
set md [mos n 5.0 2.0 23 0.5 [expr {[dict get $ch1 P] + 1.2}]]
set pattern {}
for {set k 0} {$k < 23} {incr k} {lappend pattern [expr {$k % 2 ? "SD" : "VSS"}]}
lappend pattern P
columns $md $pattern $ch1
tie $md VSS [dict get $ch1 VSS]

# channel 2 and the PMOS mirror row: MPS, MPD, MPS3, MPS2, with MQ
set ch2 [channel [expr {[lindex $md 4] + 1.0}] {SD VIN VSS P LIM NEAR Q}]
gate $md SD [dict get $ch2 SD]
set mp [mos p 2.0 2.0 14 1.2 [expr {[dict get $ch2 Q] + 2.0}]]
columns $mp {LIM VIN P VIN P VIN P VIN P VIN P VIN Q VIN NEAR} $ch2
tie $mp VIN [dict get $ch2 VIN]
set mq [mos n 1.0 1.0 1 [expr {[lindex $mp 5] + 4.0}] [expr {[dict get $ch2 Q] + 2.0}]]
columns $mq {Q LIM} $ch2
tie $mq VSS [dict get $ch2 VSS]

# channel 3: the PMOS and MQ gates
set ch3 [channel [expr {max([lindex $mp 4], [lindex $mq 4]) + 1.6}] {P Q}]
gate $mp P [dict get $ch3 P]
gate $mq Q [dict get $ch3 Q]

# SD lane from the array
dict lappend track_spans "SD $sd_y" $sense_x
dict lappend trunk_ys SD $sd_y

# pin tracks reach the west edge
set pin_x 0.3
foreach net {VSS LIM ILIM NEAR} {
    dict lappend track_spans "$net [dict get $ch0 $net]" $pin_x
}

# tracks to their trunks, trunks from end to end
dict for {key xs} $track_spans {
    lassign $key net y
    set xt [dict get $trunk_x $net]
    rect metal3 [expr {min([tcl::mathfunc::min {*}$xs], $xt) - 0.2}] [expr {$y - 0.2}] \
        [expr {max([tcl::mathfunc::max {*}$xs], $xt) + 0.2}] [expr {$y + 0.2}]
    via 3 4 $xt $y
}

# VIN trunk up to the bus
set vin_x [dict get $trunk_x VIN]
stack 4 6 [expr {$vin_x - 1.0}] [expr {$vin_bus_y1 + 0.2}] [expr {$vin_x + 1.0}] [expr {$vin_bus_y1 + 2.2}]
dict lappend trunk_ys VIN [expr {$vin_bus_y1 + 1.2}]

dict for {net ys} $trunk_ys {
    set xt [dict get $trunk_x $net]
    rect metal4 [expr {$xt - 0.3}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
        [expr {$xt + 0.3}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

# G strap along the north edge of the block to the west edge
set g_y [expr {[dict get $ch3 Q] + 2.5}]
if {$g_y > $g_bus_y2 - 0.3} {
    rect metal2 $g_bus_x1 $g_bus_y2 $g_bus_x2 [expr {$g_y + 0.3}]
}
rect metal3 $pin_x [expr {$g_y - 0.3}] [expr {($g_bus_x1 + $g_bus_x2) / 2.0}] [expr {$g_y + 0.3}]
via 2 3 [expr {($g_bus_x1 + $g_bus_x2) / 2.0}] $g_y

# ----------------------------------------------------------------------------
# Pins, in the order of the subcircuit
# ----------------------------------------------------------------------------
set vin_pin_y [expr {($vin_bus_y1 + $vin_bus_y2) / 2.0}]
pin VIN  metal6 [expr {($strap_x1 + $strap_x2) / 2.0}] $vin_pin_y
pin G    metal3 [expr {$pin_x + 0.2}] $g_y
pin VOUT metal6 [expr {($strap_x1 + $strap_x2) / 2.0}] [expr {$vout_bus_y2 / 2.0}]
pin VSS  metal3 [expr {$pin_x + 0.2}] [dict get $ch0 VSS] 0.15
pin ILIM metal3 [expr {$pin_x + 0.2}] [dict get $ch0 ILIM] 0.15
pin LIM  metal3 [expr {$pin_x + 0.2}] [dict get $ch0 LIM] 0.15
pin NEAR metal3 [expr {$pin_x + 0.2}] [dict get $ch0 NEAR] 0.15

puts "pass array: tooth $tooth_width um, array $x0 to $x_end, bus $vin_bus_y1 to $vin_bus_y2"
finish $top
