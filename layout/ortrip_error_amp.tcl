# ============================================================================
# ortrip_error_amp.tcl  Magic layout of the folded-cascode error amplifier
# ============================================================================
source layout/draw.tcl

load ortrip_error_amp -silent
box values 0 0 0 0

# ----------------------------------------------------------------------------
# Net-aware painting
# ----------------------------------------------------------------------------
# Every routed shape is kept with its net, and shapes of two nets on one
# layer closer than the spacing stop the script before Magic writes anything.
set shapes {}

proc shape {net layer x1 y1 x2 y2} {
    global shapes
    rect $layer $x1 $y1 $x2 $y2
    lappend shapes [list $net $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
                        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

proc seg {net layer x1 y1 x2 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    shape $net $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# one-cut stack from metal$lower to metal$upper, kept with its net
proc cut {net lower upper x y} {
    via $lower $upper $x $y
    for {set level $lower} {$level <= $upper} {incr level} {
        lappend ::shapes [list $net metal$level [expr {$x - 0.2}] [expr {$y - 0.2}] \
                              [expr {$x + 0.2}] [expr {$y + 0.2}]]
    }
}

# Metal4 from a Metal3 point to another, with cuts at both ends
proc drop {net x y1 y2} {
    cut $net 3 4 $x $y1
    cut $net 3 4 $x $y2
    seg $net metal4 $x $y1 $x $y2
}

proc track {net y x1 x2} {
    seg $net metal3 $x1 $y $x2 $y
}

proc check_spacing {} {
    global shapes
    set count [llength $shapes]
    set errors 0
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $shapes $i] net layer ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $shapes $j] other olayer bx1 by1 bx2 by2
            if {$layer ne $olayer || $net eq $other} continue
            set gap 0.22
            if {$ax1 < $bx2 + $gap && $bx1 < $ax2 + $gap && $ay1 < $by2 + $gap && $by1 < $ay2 + $gap} {
                puts "SPACING $layer $net {$ax1 $ay1 $ax2 $ay2} $other {$bx1 $by1 $bx2 $by2}"
                incr errors
            }
        }
    }
    if {$errors} {error "$errors spacing errors"}
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# A device is placed by the lower left corner of its guard ring. Even columns
# are drains and odd columns sources, with gate pads above and below the
# fingers.
proc device {name kind w l nf x0 y0} {
    global dev
    set pitch [expr {$l + 0.38}]
    set hx [expr {$nf * $pitch / 2.0 + 0.51}]
    set hy [expr {$w / 2.0 + 0.59}]
    set cell [makecell sg13_hv_${kind}mos w $w l $l nf $nf guard 1 topc 1 botc 1 \
                  conn_gates 0 full_metal 1]
    lassign [fixed_bbox $cell ortrip_error_amp] bx1 by1 bx2 by2
    if {abs($bx2 - $hx) > 0.01 || abs($by2 - $hy) > 0.01} {
        error "$name: ring at $bx2 $by2, expected $hx $hy"
    }
    set xc [expr {$x0 + $hx}]
    set yc [expr {$y0 + $hy}]
    place $cell ortrip_error_amp $xc $yc
    set dev($name) [dict create kind $kind xc $xc yc $yc w $w pitch $pitch nf $nf hx $hx hy $hy]
    return [expr {$x0 + 2 * $hx}]
}

proc param {name key} {
    global dev
    return [dict get $dev($name) $key]
}

proc colx {name k} {
    expr {[param $name xc] + ($k - [param $name nf] / 2.0) * [param $name pitch]}
}

proc gatex {name f} {
    expr {[param $name xc] + ($f + 0.5 - [param $name nf] / 2.0) * [param $name pitch]}
}

# x of a point along the device, -1 at the left ring and 1 at the right
proc along {name fraction} {
    expr {[param $name xc] + $fraction * [param $name hx]}
}

proc ring {name side} {
    set yc [param $name yc]
    set hy [param $name hy]
    expr {$side eq "top" ? $yc + $hy : $yc - $hy}
}

# Source or drain strap on Metal3 across the given columns
proc strap {name net columns offset} {
    set y [expr {[param $name yc] + $offset}]
    set xs [lmap k $columns {colx $name $k}]
    foreach x $xs {cut $net 2 3 $x $y}
    track $net $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    return $y
}

proc columns {name parity} {
    set result {}
    for {set k 0} {$k <= [param $name nf]} {incr k} {
        if {$k % 2 == $parity} {lappend result $k}
    }
    return $result
}

proc all_fingers {name} {
    set result {}
    for {set f 0} {$f < [param $name nf]} {incr f} {lappend result $f}
    return $result
}

# Gate pads of the given fingers joined on Metal2 between y1 and y2, on the
# side where those lie
proc gate_join {name net fingers y1 y2} {
    set yc [param $name yc]
    set half [expr {[param $name w] / 2.0}]
    set top [expr {$y1 > $yc}]
    set pad [expr {$top ? $yc + $half + 0.075 : $yc - $half - 0.075}]
    set far [expr {$top ? max($y1, $y2) : min($y1, $y2)}]
    set xs [lmap f $fingers {gatex $name $f}]
    foreach x $xs {
        shape $net metal2 [expr {$x - 0.19}] $pad [expr {$x + 0.19}] $far
    }
    shape $net metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.19}] $y1 \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.19}] $y2
}

# Gate strap of all fingers just outside the pads, returning the y of its pin
proc gates {name net side} {
    set fingers [all_fingers $name]
    set yc [param $name yc]
    set half [expr {[param $name w] / 2.0}]
    if {$side eq "top"} {
        gate_join $name $net $fingers [expr {$yc + $half + 0.65}] [expr {$yc + $half + 0.95}]
        return [expr {$yc + $half + 0.85}]
    }
    gate_join $name $net $fingers [expr {$yc - $half - 0.65}] [expr {$yc - $half - 0.95}]
    return [expr {$yc - $half - 0.85}]
}

# gate strap up to Metal4
proc gate_pin {net x y} {
    cut $net 2 4 $x $y
}

# Guard ring tie out to a Metal3 point 0.3 um outside the ring
proc tie {name net side along_x {upper 3}} {
    set y [ring $name $side]
    if {$side eq "top"} {
        shape $net metal1 [expr {$along_x - 0.25}] [expr {$y - 0.08}] [expr {$along_x + 0.25}] [expr {$y + 0.55}]
        set yt [expr {$y + 0.3}]
    } else {
        shape $net metal1 [expr {$along_x - 0.25}] [expr {$y - 0.55}] [expr {$along_x + 0.25}] [expr {$y + 0.08}]
        set yt [expr {$y - 0.3}]
    }
    cut $net 1 $upper $along_x $yt
    return $yt
}

# the same on the east side of the ring
proc tie_east {name net y} {
    set x [expr {[param $name xc] + [param $name hx]}]
    shape $net metal1 [expr {$x - 0.08}] [expr {$y - 0.25}] [expr {$x + 0.55}] [expr {$y + 0.25}]
    set xt [expr {$x + 0.3}]
    cut $net 1 3 $xt $y
    return $xt
}

# ----------------------------------------------------------------------------
# Floor plan (um)
# ----------------------------------------------------------------------------
# Resistor array on the west with the quiet pins, the FB and VREFG bundle
# east of it, then the NMOS row, the input pair and the PMOS row upwards.
set vss_rail    1.0
set ve_track    2.2
set vss_shield  3.0
set spine_x     1.0
set pin_x       0.4

set array_x0    2.6
set array_yc    44.6
set res_len     73.8
set res_pitch   1.48
set res_count   38

set bundle {VSS 60.8 FB 61.6 VSS2 62.4 VREFG 63.2 VSS3 64.0}
set rows_x0     65.6
set nmos_y0     3.3
set pair_y2     23.0
set pair_gap    2.4
set pmos_y0     59.6
set vin_rail    88.8

set channel_b   15.6
set channel_a   50.6
set pitch       0.8

set b_track [dict create VCN 0 MIRROR 1 FOLDL 2 FOLDR 3 VBN 4 VCP 5 NX 6 RAMP 6]
set a_track [dict create RAMP 0 TAIL 1 VCP 2 IB 3 TM 4 PL 5 PR 6 MIRROR 7 VBN 8 VCN 9 PX 10]

proc ty {channel net} {
    global channel_a channel_b a_track b_track pitch
    if {$channel eq "a"} {return [expr {$channel_a + $pitch * [dict get $a_track $net]}]}
    return [expr {$channel_b + $pitch * [dict get $b_track $net]}]
}

# track ends gathered per channel and net, drawn once all drops are known
set ends [dict create]
proc reach {channel net x} {
    global ends
    dict lappend ends "$channel $net" $x
}

# drop from a Metal3 point into a channel track
proc to_channel {channel net x y} {
    drop $net $x $y [ty $channel $net]
    reach $channel $net $x
}

# ----------------------------------------------------------------------------
# Resistor array
# ----------------------------------------------------------------------------
# One rppd unit for all 36 resistors, between two dummies. A chain turns at
# the unit heads, and its first unit enters at the side named.
set res_cell [makecell rppd w 1 l $res_len nx $res_count m 1 bar 0 guard 1]
lassign [fixed_bbox $res_cell ortrip_error_amp] rx1 ry1 rx2 ry2
set array_xc [expr {$array_x0 + $rx2}]
place $res_cell ortrip_error_amp $array_xc $array_yc
set head [expr {$res_len / 2.0 + 0.28}]
set ring_y [expr {$ry2}]

proc unit_x {i} {
    global array_xc res_pitch res_count
    expr {$array_xc + ($i - ($res_count - 1) / 2.0) * $res_pitch}
}

proc head_y {side} {
    global array_yc head
    expr {$side eq "top" ? $array_yc + $head : $array_yc - $head}
}

# top tracks from the array outwards, bottom tracks likewise
set top_y [dict create T1 83.0 T2 83.8 VCM 84.6 VSS_A 85.4 VREFG 86.2 VSS_B 87.0 FB 87.8 VSS_C 88.6]
set bottom_y [dict create B1 6.2 B2 5.4 VSNS 4.6 VREF 3.8 VE $ve_track]

# a unit head down or up to a track, Metal2 stub and a cut
proc stub {net i side y} {
    set x [unit_x $i]
    set yh [head_y $side]
    seg $net metal2 $x $yh $x $y
    cut $net 2 3 $x $y
}

# head straight onto the guard ring
proc ground {i side} {
    global array_yc ring_y
    set x [unit_x $i]
    set yh [head_y $side]
    set yr [expr {$side eq "top" ? $array_yc + $ring_y : $array_yc - $ring_y}]
    shape VSS metal1 [expr {$x - 0.3}] $yh [expr {$x + 0.3}] $yr
}

proc opposite {side} {
    expr {$side eq "top" ? "bottom" : "top"}
}

# Series chain of units, with its top junctions on top_track and its bottom
# junctions on bottom_track. Returns the side where the last unit leaves.
proc chain {name units enter top_track bottom_track} {
    global top_y bottom_y
    set side $enter
    set count [llength $units]
    for {set k 0} {$k < $count - 1} {incr k} {
        set out [opposite $side]
        set a [lindex $units $k]
        set b [lindex $units [expr {$k + 1}]]
        set net ${name}[expr {$k + 1}]
        set y [expr {$out eq "top" ? [dict get $top_y $top_track] : [dict get $bottom_y $bottom_track]}]
        stub $net $a $out $y
        stub $net $b $out $y
        track $net $y [unit_x $a] [unit_x $b]
        set side $out
    }
    return [opposite $side]
}

# RE1..RE5, RG, RF1A RF2A RF1B RF2B RF1C RF2C, then RCM U/L interleaved
set re_units {1 2 3 4 5}
set rg_unit 6
set rf1_units {7 9 11}
set rf2_units {8 10 12}
set upper_units {}
set lower_units {}
for {set i 13} {$i <= 35} {incr i} {
    if {$i % 2} {lappend upper_units $i} else {lappend lower_units $i}
}
lappend upper_units 36

chain E $re_units bottom T1 B1
chain RF1_ $rf1_units bottom T1 B1
chain RF2_ $rf2_units top T1 B2
chain U $upper_units bottom T1 B1
chain L $lower_units top T2 B2

# dummies and VSS ends
foreach side {top bottom} {
    ground 0 $side
    ground [expr {$res_count - 1}] $side
}
ground 12 bottom
ground 34 bottom

# VCM: RE5 and RCM13 leave at the top, RCM14 enters there
set y [dict get $top_y VCM]
foreach i {5 14 36} {stub VCM $i top $y}
track VCM $y [unit_x 5] [unit_x 36]

# array guard ring to the spine and the bundle
set west_ring [expr {$array_xc + $rx1 - 0.3}]
set east_ring [expr {$array_xc + $rx2 + 0.3}]
foreach {x} [list $west_ring $east_ring] {
    set edge [expr {$x < $array_xc ? $x + 0.3 : $x - 0.3}]
    shape VSS metal1 [expr {min($x, $edge) - 0.25}] [expr {$array_yc - 0.25}] \
        [expr {max($x, $edge) + 0.25}] [expr {$array_yc + 0.25}]
    cut VSS 1 3 $x $array_yc
}
track VSS $array_yc $spine_x $west_ring
track VSS $array_yc $east_ring [dict get $bundle VSS]
cut VSS 3 4 $spine_x $array_yc
cut VSS 3 4 [dict get $bundle VSS] $array_yc

# ----------------------------------------------------------------------------
# Quiet nets of the array
# ----------------------------------------------------------------------------
# VSNS, VREF and VE leave at the bottom, FB and VREFG at the top, each FB,
# VREFG and VE run between VSS lines on its own layer.
set y [dict get $bottom_y VSNS]
stub VSNS 7 bottom $y
stub VSNS 13 bottom $y
track VSNS $y $pin_x [unit_x 13]

set y [dict get $bottom_y VREF]
stub VREF $rg_unit bottom $y
track VREF $y $pin_x [unit_x $rg_unit]

stub VE 1 bottom $ve_track

set y [dict get $top_y VREFG]
stub VREFG $rg_unit top $y
track VREFG $y [unit_x $rg_unit] [dict get $bundle VREFG]
cut VREFG 3 4 [dict get $bundle VREFG] $y

set y [dict get $top_y FB]
stub FB 8 top $y
stub FB 11 top $y
track FB $y $pin_x [dict get $bundle FB]
cut FB 3 4 [dict get $bundle FB] $y

# VSS lines above the array, from the spine to the bundle
foreach key {VSS_A VSS_B VSS_C} {
    set y [dict get $top_y $key]
    track VSS $y $spine_x [dict get $bundle VSS3]
    foreach x [list $spine_x [dict get $bundle VSS] [dict get $bundle VSS2] [dict get $bundle VSS3]] {
        cut VSS 3 4 $x $y
    }
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
# Wells of one net sit 2.4 um apart, others 3.8 um (NW.b1).
set near 2.4
set far  3.8

# NMOS row, rings on one baseline
set x $rows_x0
foreach {name w l nf gap} {
    M4  10 1.6 16 near
    M5  10 1.6 16 near
    M6  10 1.0 12 near
    M7  10 1.0 12 near
    MB5 10 1.0 3  near
    MB6 2  2.7 1  near
    MB4 5  4.0 1  near
    MB9 5  4.0 1  near
} {
    set x [expr {[device $name n $w $l $nf $x $nmos_y0] + [set $gap]}]
}
set nmos_right $x

# PMOS row
set x $rows_x0
foreach {name w l nf gap} {
    MT2 20 1.0 7  far
    MT  20 2.0 14 near
    M8  10 2.0 6  near
    M9  10 2.0 6  far
    M10 10 1.0 3  far
    M11 10 1.0 3  far
    MB1 10 2.0 8  near
    MB2 10 2.0 2  near
    MB3 10 2.0 2  near
    MB7 2  2.0 1  far
    MB8 5  1.0 2  far
} {
    set x [expr {[device $name p $w $l $nf $x $pmos_y0] + [set $gap]}]
}
set pmos_right $x
set east_x [expr {max($nmos_right, $pmos_right) + 2.0}]

# ----------------------------------------------------------------------------
# Input pair
# ----------------------------------------------------------------------------
# Two rows of 38 fingers: a dummy, three RAMP pairs, ABBA (A = M1 on FB,
# B = M2 on VREFG) over BAAB, three RAMP pairs, a dummy. Each pair of
# fingers shares its drain column.
set pair_rows {
    P1 {C C C A B B A A B B A A B B A C C C}
    P2 {C C C B A A B B A A B B A A B C C C}
}
set pair_y1 [expr {$pair_y2 + 2 * 5.59 + $pair_gap}]
device P2 p 10 0.6 38 $rows_x0 $pair_y2
device P1 p 10 0.6 38 $rows_x0 $pair_y1
set pair_xc [param P1 xc]
set pair_hx [param P1 hx]

# one well for both rows
rect nwell [expr {$rows_x0 - 0.77}] [ring P2 top] [expr {$rows_x0 + 2 * $pair_hx + 0.77}] [ring P1 bottom]

set gap_y [expr {([ring P1 bottom] + [ring P2 top]) / 2.0}]
set fb_fingers {}
foreach {row pattern} $pair_rows {
    set yc [param $row yc]
    set fingers [dict create A {} B {} C {}]
    set drains [dict create FOLDL {} FOLDR {}]
    set j 0
    foreach side $pattern {
        dict lappend fingers $side [expr {2 * $j + 1}] [expr {2 * $j + 2}]
        dict lappend drains [expr {$side eq "A" ? "FOLDL" : "FOLDR"}] [expr {2 * $j + 2}]
        incr j
    }
    set outer [expr {$row eq "P1" ? "top" : "bottom"}]
    set sign [expr {$row eq "P1" ? 1 : -1}]

    # sources, drains
    strap $row TAIL [concat 0 [columns $row 1] 38] 3.0
    strap $row FOLDL [dict get $drains FOLDL] 0.0
    strap $row FOLDR [dict get $drains FOLDR] -3.0

    # dummies tied to their outer columns on the outer side
    set pad [expr {$yc + $sign * 5.22}]
    foreach {k f} {0 0 38 37} {
        set xk [colx $row $k]
        set xg [gatex $row $f]
        shape TAIL metal2 [expr {$xk - 0.1}] [expr {$yc + $sign * 4.92}] [expr {$xk + 0.1}] [expr {$pad + $sign * 0.145}]
        shape TAIL metal2 [expr {min($xk, $xg) - 0.1}] [expr {$pad - 0.145}] [expr {max($xk, $xg) + 0.19}] [expr {$pad + 0.145}]
        shape TAIL metal2 [expr {$xg - 0.19}] [expr {$pad - 0.145}] [expr {$xg + 0.19}] [expr {$pad + 0.145}]
    }

    # Pads at 0.6 um gates are short of the Metal2 minimum area, so every
    # pad grows 0.1 um outwards, and the straps keep clear of that.
    set net_of [dict create]
    foreach side {A B C} net {FB VREFG RAMP} {
        foreach f [dict get $fingers $side] {dict set net_of $f $net}
    }
    dict set net_of 0 TAIL
    dict set net_of 37 TAIL
    dict for {f net} $net_of {
        set xg [gatex $row $f]
        foreach direction {1 -1} {
            shape $net metal2 [expr {$xg - 0.19}] [expr {$yc + $direction * 5.355}] \
                [expr {$xg + 0.19}] [expr {$yc + $direction * 5.465}]
        }
    }

    # B and C on the outer side, A to the shared strap in the gap
    set y_inner [expr {$yc + $sign * 5.7}]
    set y_outer [expr {$yc + $sign * 6.0}]
    set b_fingers [dict get $fingers B]
    gate_join $row VREFG $b_fingers $y_inner $y_outer
    set c_fingers [dict get $fingers C]
    gate_join $row RAMP [lrange $c_fingers 0 5] $y_inner $y_outer
    gate_join $row RAMP [lrange $c_fingers 6 11] $y_inner $y_outer
    lappend fb_fingers $row [dict get $fingers A]

    # VREFG up to its run between VSS lines
    set xb [gatex $row [lindex $b_fingers 0]]
    set y_run [expr {$yc + $sign * 6.6}]
    shape VREFG metal2 [expr {$xb - 0.2}] $y_outer [expr {$xb + 0.2}] $y_run
    cut VREFG 2 3 $xb $y_run
    track VREFG $y_run $xb [dict get $bundle VREFG]
    cut VREFG 3 4 [dict get $bundle VREFG] $y_run
    foreach offset {-0.8 0.8} {
        set y [expr {$y_run + $offset}]
        track VSS $y [dict get $bundle VSS2] [expr {$xb + 1.0}]
        cut VSS 3 4 [dict get $bundle VSS2] $y
        cut VSS 3 4 [dict get $bundle VSS3] $y
    }

    # RAMP pieces out to the channel on their side
    set channel [expr {$row eq "P1" ? "a" : "b"}]
    foreach f [list [lindex $c_fingers 0] [lindex $c_fingers end]] {
        set xr [gatex $row $f]
        set yt [ty $channel RAMP]
        shape RAMP metal2 [expr {$xr - 0.2}] $y_outer [expr {$xr + 0.2}] $yt
        cut RAMP 2 3 $xr $yt
        reach $channel RAMP $xr
    }

    # ring ties on the east side
    set xt [tie_east $row TAIL [expr {$yc + 3.0}]]
    track TAIL [expr {$yc + 3.0}] [colx $row 38] $xt
}

# FB strap in the gap between the rows, and its run west to the bundle
foreach {row fingers} $fb_fingers {
    set sign [expr {$row eq "P1" ? -1 : 1}]
    set yc [param $row yc]
    foreach f $fingers {
        set xg [gatex $row $f]
        shape FB metal2 [expr {$xg - 0.19}] [expr {$yc + $sign * 5.075}] [expr {$xg + 0.19}] $gap_y
    }
}
set fb_east [gatex P1 [lindex [dict get $fb_fingers P1] end]]
shape FB metal2 [dict get $bundle FB] [expr {$gap_y - 0.2}] [expr {$fb_east + 0.19}] [expr {$gap_y + 0.2}]
cut FB 2 4 [dict get $bundle FB] $gap_y
foreach offset {-0.8 0.8} {
    set y [expr {$gap_y + $offset}]
    seg VSS metal2 [dict get $bundle VSS] $y [expr {$rows_x0 - 0.6}] $y
    cut VSS 2 4 [dict get $bundle VSS] $y
}

# tail and fold drops, the rows' drops never share an x
foreach x [list [expr {$pair_xc - 12}] [expr {$pair_xc + 12}]] {to_channel a TAIL $x [expr {[param P1 yc] + 3.0}]}
foreach x [list [expr {$pair_xc - 15}] [expr {$pair_xc + 15}]] {to_channel a TAIL $x [expr {[param P2 yc] + 3.0}]}
to_channel b FOLDL [expr {$pair_xc - 6}] [param P1 yc]
to_channel b FOLDR [expr {$pair_xc + 6}] [expr {[param P1 yc] - 3.0}]
to_channel b FOLDL [expr {$pair_xc - 3}] [param P2 yc]
to_channel b FOLDR [expr {$pair_xc + 3}] [expr {[param P2 yc] - 3.0}]

# ----------------------------------------------------------------------------
# Bundle verticals
# ----------------------------------------------------------------------------
set top_vss [dict get $top_y VSS_C]
foreach key {VSS VSS2 VSS3} {
    set x [dict get $bundle $key]
    seg VSS metal4 $x $vss_shield $x $top_vss
    cut VSS 3 4 $x $vss_shield
}
seg FB metal4 [dict get $bundle FB] $gap_y [dict get $bundle FB] [dict get $top_y FB]
seg VREFG metal4 [dict get $bundle VREFG] [expr {[param P2 yc] - 6.6}] [dict get $bundle VREFG] [dict get $top_y VREFG]
seg VSS metal4 $spine_x $vss_rail $spine_x $top_vss
foreach y [list $vss_rail $vss_shield] {cut VSS 3 4 $spine_x $y}

# ----------------------------------------------------------------------------
# Plain devices
# ----------------------------------------------------------------------------
# An NMOS has its drain above its source and its gates on top, toward
# channel B. A PMOS has its source on top and its gates below, toward
# channel A. Straps span the ring, so a drop can sit anywhere along it.
proc plain {name drain gate source} {
    set w [param $name w]
    set offset [expr {$w >= 10 ? 2.0 : ($w >= 5 ? 1.2 : 0.5)}]
    set pmos [expr {[param $name kind] eq "p"}]
    set sign [expr {$pmos ? -1 : 1}]
    set ends [list [expr {[param $name xc] - [param $name hx] + 0.6}] \
                   [expr {[param $name xc] + [param $name hx] - 0.6}]]
    set yd [strap $name $drain [columns $name 0] [expr {$sign * $offset}]]
    track $drain $yd {*}$ends
    set ys [strap $name $source [columns $name 1] [expr {-$sign * $offset}]]
    track $source $ys {*}$ends
    set yg [gates $name $gate [expr {$pmos ? "bottom" : "top"}]]
    return [list $yd $yg $ys]
}

# gate pin on the finger nearest to a point along the device
proc gate_at {name net yg fraction} {
    set target [along $name $fraction]
    set best 0
    for {set f 0} {$f < [param $name nf]} {incr f} {
        if {abs([gatex $name $f] - $target) < abs([gatex $name $best] - $target)} {set best $f}
    }
    set x [gatex $name $best]
    gate_pin $net $x $yg
    return $x
}

# ----------------------------------------------------------------------------
# NMOS row
# ----------------------------------------------------------------------------
set ve_x      164.8
set ve_shield {164.0 165.6}

foreach {name drain gate source} {
    M4  FOLDL  MIRROR VSS
    M5  FOLDR  MIRROR VSS
    M6  MIRROR VCN    FOLDL
    M7  VE     VCN    FOLDR
    MB5 VCN    VCN    NX
    MB6 NX     VCN    VSS
    MB4 VBN    VBN    VSS
    MB9 VCP    VBN    VSS
} {
    lassign [plain $name $drain $gate $source] yd yg ys
    tie $name VSS bottom [along $name -0.8]
    set xg [gate_at $name $gate $yg 0.5]
    to_channel b $gate $xg $yg
    if {$drain ne "VE"} {to_channel b $drain [along $name -0.45] $yd}
    if {$source eq "VSS"} {
        drop VSS [along $name 0.0] $ys $vss_shield
    } else {
        to_channel b $source [along $name [expr {$drain eq "VE" ? -0.45 : 0.0}]] $ys
    }
    set nmos_drain($name) $yd
}

# ----------------------------------------------------------------------------
# PMOS row
# ----------------------------------------------------------------------------
foreach {name drain gate source body} {
    MT2 TAIL   VCP TM   TM
    MT  TM     IB  VIN  VIN
    M8  PL     IB  VIN  VIN
    M9  PR     IB  VIN  VIN
    M10 MIRROR VCP PL   PL
    M11 VE     VCP PR   PR
    MB1 IB     IB  VIN  VIN
    MB2 VBN    IB  VIN  VIN
    MB3 VCN    IB  VIN  VIN
    MB7 PX     VCP VIN  VIN
    MB8 VCP    VCP PX   PX
} {
    lassign [plain $name $drain $gate $source] yd yg ys
    set xg [gate_at $name $gate $yg [expr {$name eq "M11" ? 0.6 : 0.5}]]
    to_channel a $gate $xg $yg
    if {$drain ne "VE"} {to_channel a $drain [along $name -0.45] $yd}
    if {$source eq "VIN"} {
        drop VIN [along $name 0.0] $ys $vin_rail
        set yt [tie $name VIN top [along $name -0.8] 4]
        seg VIN metal4 [along $name -0.8] $yt [along $name -0.8] $vin_rail
        cut VIN 3 4 [along $name -0.8] $vin_rail
    } else {
        # The well follows its own source. M11 keeps this drop west of the
        # VE shields.
        set xs [expr {$name eq "M11" ? 163.2 : [along $name -0.8]}]
        set yt [tie $name $body top $xs 4]
        seg $body metal4 $xs $yt $xs $ys
        cut $body 3 4 $xs $ys
        to_channel a $source $xs $ys
    }
    set pmos_drain($name) $yd
}

# ----------------------------------------------------------------------------
# VE
# ----------------------------------------------------------------------------
# From the array along the bottom, up through M7 to M11, between VSS lines
track VE $ve_track $pin_x $ve_x
drop VE $ve_x $ve_track $pmos_drain(M11)
cut VE 3 4 $ve_x $nmos_drain(M7)
foreach x $ve_shield {
    seg VSS metal4 $x $vss_shield $x [expr {$pmos_drain(M11) + 0.6}]
    cut VSS 3 4 $x $vss_shield
}

# ----------------------------------------------------------------------------
# Trunks past the input pair
# ----------------------------------------------------------------------------
foreach {net x} {RAMP 105.2 MIRROR 151.7 VBN 192.8 VCN 201.0 VCP 209.16} {
    drop $net $x [ty b $net] [ty a $net]
    reach a $net $x
    reach b $net $x
}
reach a RAMP $east_x
reach a IB $east_x

# channel tracks, each from its first drop to its last
dict for {key xs} $ends {
    lassign $key channel net
    set x1 [tcl::mathfunc::min {*}$xs]
    track $net [ty $channel $net] $x1 [tcl::mathfunc::max {*}$xs]
    # inner nets keep their schematic names in the extraction
    if {$net ni {RAMP IB}} {
        box values ${x1}um [ty $channel $net]um ${x1}um [ty $channel $net]um
        label $net c metal3
    }
}

# ----------------------------------------------------------------------------
# Rails
# ----------------------------------------------------------------------------
seg VSS metal3 0.8 $vss_rail [expr {$east_x - 0.4}] $vss_rail 1.2
track VSS $vss_shield $spine_x $east_x
drop VSS [expr {$east_x - 0.4}] $vss_rail $vss_shield
seg VIN metal3 $rows_x0 $vin_rail [expr {$east_x - 0.4}] $vin_rail 1.2

check_spacing

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------
set middle [expr {($rows_x0 + $east_x) / 2.0}]
pin VIN   metal3 $middle $vin_rail
pin VSS   metal3 $middle $vss_rail
pin VREF  metal3 $pin_x [dict get $bottom_y VREF]
pin RAMP  metal3 $east_x [ty a RAMP]
pin VSNS  metal3 $pin_x [dict get $bottom_y VSNS]
pin VE    metal3 $pin_x $ve_track
pin IB    metal3 $east_x [ty a IB]
pin FB    metal3 $pin_x [dict get $top_y FB]

# inner nets that the benches probe, named as in the schematic
foreach {net unit} [list VCM 5 VREFG $rg_unit] {
    set x [expr {[unit_x $unit] + 0.3}]
    box values [expr {$x - 0.2}]um [expr {[dict get $top_y $net] - 0.2}]um \
        [expr {$x + 0.2}]um [expr {[dict get $top_y $net] + 0.2}]um
    label $net c metal3
}

finish ortrip_error_amp
