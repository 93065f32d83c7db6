# ============================================================================
# ortrip_bias.tcl  Magic layout of the bias generator
# ============================================================================
source layout/draw.tcl

set top ortrip_bias

# ----------------------------------------------------------------------------
# Devices, named as in the schematic
# ----------------------------------------------------------------------------
# Widths are totals (um). Terminals in the netlist's order.
#            kind  width  length  fingers  drain  gate   source  body
set devices {
    MP1     {p  40    1     4   NP1    VGP    VIN     VIN}
    MP2     {p  40    1     4   NP2    VGP    VIN     VIN}
    MP1C    {p  20    1     2   VGP    VPC    NP1     VIN}
    MP2C    {p  20    1     2   VGN    VPC    NP2     VIN}
    MN1     {n  10    1     1   VGN    VGN    VSS     VSS}
    MN2     {n  40    1     4   NN2    VGN    NR      VSS}
    MN2C    {n  10    1     1   VGP    VC     NN2     VSS}
    MS1     {p  0.3   60    1   X      VSS    VIN     VIN}
    MS2     {n  10    1     1   X      VGN    VSS     VSS}
    MS3     {n  1     1     1   VGP    X      VSS     VSS}
    MP3     {p  40    1     4   NP3    VGP    VIN     VIN}
    MP3C    {p  20    1     2   VN     VPC    NP3     VIN}
    MN3     {n  10    1     1   VN     VC     NA      VSS}
    MN4     {n  10    2     1   NA     VN     VSS     VSS}
    MP4     {p  20    1     2   VC     VGP    VIN     VIN}
    MN5     {n  5     1     1   VC     VC     NV      VSS}
    MN6     {n  1     2.5   1   NV     VC     VSS     VSS}
    MN15    {n  5     1     1   VPC    VC     NV2     VSS}
    MN16    {n  1     2.5   1   NV2    VC     VSS     VSS}
    MP8     {p  10    1     1   VPC    VPC    NPV     VIN}
    MP9     {p  1     2     1   NPV    VPC    VIN     VIN}
    MN7     {n  20    1     2   IB_EA  VC     NEA     VSS}
    MN8     {n  20    2     2   NEA    VN     VSS     VSS}
    MN9     {n  20    1     2   IB_SA  VC     NSA     VSS}
    MN10    {n  20    2     2   NSA    VN     VSS     VSS}
    MN11    {n  20    1     2   IB_FA  VC     NFA     VSS}
    MN12    {n  20    2     2   NFA    VN     VSS     VSS}
    MP5     {p  4     1     1   K      VGP    VIN     VIN}
    MN13    {n  1     1     1   K      X      VSS     VSS}
    MP6     {p  10    0.5   1   G      K      VIN     VIN}
    MN14    {n  0.3   1     1   RAMP   X      FB      VSS}
    MFT     {p  8     1     1   FT     VGP    VIN     VIN}
    MF1     {p  1     4     1   FD     VREF   FT      FT}
    MF2     {p  1     4     1   FO     RS     FT      FT}
    MF3     {n  1     2     1   FD     FD     VSS     VSS}
    MF4     {n  1     2     1   FO     FD     VSS     VSS}
    MFO     {n  20    1     2   RD     FO     RS      VSS}
    MPL     {p  8     2     1   ILIM   RD     VIN     VIN}
    MPR     {p  8     2     1   RD     RD     VIN     VIN}
    MPC     {p  0.3   6     1   RC     RD     NPC     VIN}
    MSW     {p  1     0.5   1   RAMP   HOLD   RC      VIN}
    MSD     {n  1     1     1   RC     HOLD   VSS     VSS}
    MUO     {p  0.3   10    1   UD     VGP    VIN     VIN}
    MPW     {p  0.3   40    1   RAMP   VGP    VIN     VIN}
    MPK     {p  1     0.5   1   LIM    K      VIN     VIN}
    MHP     {p  0.3   10    1   HN     VGP    VIN     VIN}
    MH1     {n  1     1     1   HN     LIM    VSS     VSS}
    MH2     {n  1     1     1   HN     GF     VSS     VSS}
    MI1     {p  0.3   2     1   HOLD   HN     VIN     VIN}
    MI2     {n  1     1     1   HOLD   HN     VSS     VSS}
    MGT     {p  2     1     1   GTAIL  VGP    VIN     VIN}
    MG1     {p  1     2     1   GF     G      GTAIL   GTAIL}
    MG2     {p  1     2     1   GD     RM     GTAIL   GTAIL}
    MG3     {n  1     2     1   GD     GD     VSS     VSS}
    MG4     {n  1     2     1   GF     GD     VSS     VSS}
    MUH     {n  1     1     1   UB     UV     VSS     VSS}
    MUT     {p  4     1     1   UTAIL  VGP    VIN     VIN}
    MU1     {p  0.3   0.5   1   UD     UT     UTAIL   UTAIL}
    MU2     {p  0.3   0.5   1   UO     VREF   UTAIL   UTAIL}
    MU3     {n  1     2     1   UD     UD     VSS     VSS}
    MU4     {n  1     2     1   UO     UD     VSS     VSS}
    MUI1    {p  0.3   2     1   UV     UO     VIN     VIN}
    MUI2    {n  1     1     1   UV     UO     VSS     VSS}
    MNU     {n  1     1     1   K      UV     VSS     VSS}
    MNP     {n  2     1     1   RAMP   UV     FB      VSS}
    MPN     {p  1     1     1   NPC    NEAR   VIN     VIN}
}

# Resistors are series segments of one length, joined in Metal2, with every
# tap at the top. Each value takes an even number of segments.
#            width  segment  chain, net count net count ... net
set resistors {
    R1      {1.0    21.5     {NR 2 VSS}}
    RU12    {0.5    22.5     {VIN 30 UT 20 UB}}
    RU3     {0.5    14.5     {UB 2 VSS}}
    RREF    {0.5    24.0     {RS 12 RM 12 VSS}}
}

# cap_cmim: side, top plate, bottom plate
set capacitors {
    C2      {52.0   RAMP   VSS}
    C7      {20.0   K      VSS}
    CF      {18.3   FO     VSS}
    CN      {20.0   VIN    NEAR}
    CU      {8.0    UV     VSS}
}

# ----------------------------------------------------------------------------
# Floor plan, west to east
# ----------------------------------------------------------------------------
set pmos_row {
    MP9 MP8 MP1 MP2 MP1C MP2C MP3C MP3 MP4
    MS1 MP5
    MUO MUT MU1 MU2 MUI1
    MPW MPN MPC MSW
    MHP MI1
    MFT MF1 MF2 MPR MPL
    MGT MG1 MG2 MPK MP6
}
set nmos_row {
    MN15 MN16 MN5 MN6 MN2C MN1 MN2 R1
    MS2 MS3 MN13 MNU
    RU12 RU3 MUH MU3 MU4 MUI2
    MN3 MN4 MN7 MN8
    MN14 MNP MSD
    MH1 MH2 MI2
    MF3 MF4 MFO RREF
    MG3 MG4
    MN9 MN10 MN11 MN12
}
set cap_order {C2 C7 CF CU CN}

# Channel tracks from the NMOS row up to the PMOS row. FB and VREF lie at
# the bottom with VSS between them and the quietest nodes (sources of the
# bias cascodes) above VREF, because any ripple on either reaches the error
# amplifier's inputs amplified some 300 times at the pass gate. The NMOS
# bias gates (VC, VN) carry some VIN ripple and stay two tracks away. VGP
# comes last, next to its line over the PMOS wells.
set tracks {
    FB VSS VREF NV NV2 NA NEA NSA NFA NN2 NR VC VN VGN X IB_EA IB_SA IB_FA
    VPC K UV UB UT UD UO UTAIL RAMP RC HOLD HN LIM GF GD G RM RS FO FD FT
    RD ILIM NPC NEAR NPV NP1 NP2 NP3 GTAIL VIN VGP
}

# ports by edge, in the schematic's order
set ports {
    VIN   west  VSS  west  IB_EA west  IB_SA east  IB_FA east  RAMP west
    G     east  VREF west  FB   west  LIM   east  ILIM  east  NEAR  east
}

set gap          1.3
set track_pitch  0.8
set track_width  0.4

# ----------------------------------------------------------------------------
# Drops into the channel
# ----------------------------------------------------------------------------
# PMOS terminals drop on Metal2, NMOS and resistor terminals rise on Metal4
# and capacitor plates drop on Metal5, each to a via onto its track.
set links {}
set vgp_points {}

proc link {net x y layer} {
    global links
    lappend links [list $net $x $y $layer]
}

# the via from a strap's layer to the drop's layer at a lane
proc lane_via {kind layer x y} {
    set from [string index $layer end]
    if {$kind eq "p"} {
        if {$from < 2} {via $from 2 $x $y}
        if {$from > 2} {via 2 $from $x $y}
    } else {
        if {$from < 4} {via $from 4 $x $y}
    }
}

proc lane_link {kind net x y layer} {
    global vgp_line_y
    lane_via $kind $layer $x $y
    link $net $x $y [expr {$kind eq "p" ? "metal2" : "metal4"}]
    if {$kind eq "p" && $net eq "VGP"} {
        via 2 4 $x $vgp_line_y
        lappend ::vgp_points $x
    }
}

# ----------------------------------------------------------------------------
# MOS
# ----------------------------------------------------------------------------
# Drains leave on the west lane, sources and gates on the east lanes. A
# single finger takes its drain and source out on Metal2 at mid height,
# several fingers on Metal3 straps. PMOS gates take the lower contacts and
# NMOS gates the upper ones, both facing the channel.
proc mos {name x0} {
    global devices top pmos_base nmos_top vgp_line_y
    lassign [dict get $devices $name] kind width length fingers drain gate source body
    set finger_width [expr {double($width) / $fingers}]
    # A short gate over a 0.3 um finger gets its contacts 0.04 um further
    # out, because the generator's come within 0.18 um of the drain and
    # source Metal1.
    set reach [expr {$finger_width < 0.5 && $length <= 0.5 ? 0.26 : 0.22}]
    set cell [makecell sg13_hv_${kind}mos w $finger_width l $length nf $fingers \
                  guard 1 topc 1 botc 1 conn_gates 0 full_metal 1 gate_to_polycont $reach]
    lassign [fixed_bbox $cell $top] bx1 by1 bx2 by2

    set x [expr {$x0 - $bx1 + 1.2}]
    if {$kind eq "p"} {
        set y [expr {$pmos_base + 1.0 - $by1}]
    } else {
        set y [expr {$nmos_top - 1.0 - $by2}]
    }
    place $cell $top $x $y

    set pitch [expr {$length + 0.38}]
    set half  [expr {$finger_width / 2.0}]
    set gpad  [expr {$y + $half + $reach}]
    set gbpad [expr {$y - $half - $reach}]
    set xcol0 [expr {$x - $fingers * $pitch / 2.0}]
    set lane_d [expr {$x + $bx1 - 1.0}]
    set lane_s [expr {$x + $bx2 + 0.7}]
    set lane_g [expr {$x + $bx2 + 1.5}]

    # gate pads grown to the Metal2 minimum area
    set gate_xs {}
    for {set k 0} {$k < $fingers} {incr k} {
        set xc [expr {$xcol0 + ($k + 0.5) * $pitch}]
        lappend gate_xs $xc
        rect metal2 [expr {$xc - 0.2}] $gpad [expr {$xc + 0.2}] [expr {$gpad + 0.6}]
        rect metal2 [expr {$xc - 0.2}] [expr {$gbpad - 0.6}] [expr {$xc + 0.2}] $gbpad
    }

    # drain and source
    if {$fingers == 1} {
        # Metal1 of a 0.3 um contact grown outward to the minimum area
        if {$finger_width < 0.5} {
            foreach {xc dir} [list $xcol0 -1 [expr {$xcol0 + $pitch}] 1] {
                rect metal1 $xc [expr {$y - 0.105}] [expr {$xc + $dir * 0.25}] [expr {$y + 0.105}]
                rect metal1 [expr {$xc - $dir * 0.045}] [expr {$y - 0.2}] \
                    [expr {$xc + $dir * 0.25}] [expr {$y + 0.2}]
            }
        }
        wire metal2 0.2 $xcol0 $y $lane_d $y
        wire metal2 0.2 [expr {$xcol0 + $pitch}] $y $lane_s $y
        lane_link $kind $drain  $lane_d $y metal2
        lane_link $kind $source $lane_s $y metal2
    } else {
        set yd [expr {$y + $half - 0.6}]
        set ys [expr {$y - $half + 0.6}]
        for {set k 0} {$k <= $fingers} {incr k} {
            set xc [expr {$xcol0 + $k * $pitch}]
            via 2 3 $xc [expr {$k % 2 ? $ys : $yd}]
        }
        wire metal3 0.4 $lane_d $yd [expr {$xcol0 + $fingers * $pitch}] $yd
        wire metal3 0.4 [expr {$xcol0 + $pitch}] $ys $lane_s $ys
        lane_link $kind $drain  $lane_d $yd metal3
        lane_link $kind $source $lane_s $ys metal3
    }

    # gate
    set yg [expr {$kind eq "p" ? $gbpad - 0.4 : $gpad + 0.4}]
    foreach xc $gate_xs {via 2 3 $xc $yg}
    wire metal3 0.4 [lindex $gate_xs 0] $yg $lane_g $yg
    if {$kind eq "p" && $gate eq "VGP"} {
        via 3 4 $lane_g $yg
        lappend ::vgp_points $lane_g
    } else {
        lane_link $kind $gate $lane_g $yg metal3
    }

    # ring tie at the west corner facing the channel
    set tx [expr {$x + $bx1 - 0.3}]
    if {$kind eq "p"} {
        rect metal1 [expr {$x + $bx1 - 0.6}] [expr {$y + $by1 - 0.8}] \
            [expr {$x + $bx1 + 0.08}] [expr {$y + $by1 + 0.08}]
        lane_link p $body $tx [expr {$y + $by1 - 0.45}] metal1
    } else {
        rect metal1 [expr {$x + $bx1 - 0.6}] [expr {$y + $by2 - 0.08}] \
            [expr {$x + $bx1 + 0.08}] [expr {$y + $by2 + 0.8}]
        lane_link n $body $tx [expr {$y + $by2 + 0.45}] metal1
    }
    set ::well($name) [list [expr {$x + $bx1 - 0.77}] [expr {$x + $bx2 + 0.77}]]
    return [expr {$lane_g + 0.2}]
}

# ----------------------------------------------------------------------------
# Resistors
# ----------------------------------------------------------------------------
# A chain of segments, the first entered at its top. Pads of neighbouring
# ends are joined in Metal2, and every tap rises from a Metal2 stub above
# the guard ring.
proc resistor {name x0} {
    global resistors top nmos_top
    lassign [dict get $resistors $name] width length chain
    set count 0
    foreach {net segments} [lrange $chain 0 end-1] {incr count $segments}
    set cell [makecell rppd w $width l $length nx $count m 1 bar 0 guard 1]
    lassign [fixed_bbox $cell $top] bx1 by1 bx2 by2
    set x [expr {$x0 - $bx1 + 0.5}]
    set y [expr {$nmos_top - 1.0 - $by2}]
    place $cell $top $x $y

    set pitch [expr {$width + 0.48}]
    set pad_half [expr {$width == 1.0 ? 0.43 : 0.18}]
    set head [expr {$length / 2.0 + 0.24}]
    set tap_y [expr {$y + $by2 + 1.0}]
    set xs {}
    for {set i 0} {$i < $count} {incr i} {
        lappend xs [expr {$x + ($i - ($count - 1) / 2.0) * $pitch}]
    }

    # joins, bottom after an even segment and top after an odd one
    for {set i 0} {$i < $count - 1} {incr i} {
        set yh [expr {$i % 2 ? $y + $head : $y - $head}]
        rect metal2 [expr {[lindex $xs $i] - $pad_half}] [expr {$yh - 0.185}] \
            [expr {[lindex $xs [expr {$i + 1}]] + $pad_half}] [expr {$yh + 0.185}]
    }

    # taps at the first top, every boundary between values and the last top
    set i 0
    foreach {net segments} $chain {
        set xt [lindex $xs [expr {min($i, $count - 1)}]]
        rect metal2 [expr {$xt - 0.18}] [expr {$y + $head}] [expr {$xt + 0.18}] $tap_y
        via 2 4 $xt $tap_y
        link $net $xt $tap_y metal4
        if {$segments ne ""} {incr i $segments}
    }
    return [expr {$x + $bx2 + 0.5}]
}

# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------
# The capacitors lie over the NMOS row and the channel. The top plate leaves
# west on TopMetal1 to a TopVia1, 2.3 um clear of the Metal5 plate, and drops
# on Metal5. The bottom plate lands on its track from straight above, or
# drops from its edge to a track outside it. A capacitor moves east, and its
# bottom landing west, until neither lands where a Metal4 rise passes.
proc landing_clear {net x} {
    global links tracks
    set level [lsearch $tracks $net]
    foreach rise [lsearch -all -inline -index 3 $links metal4] {
        lassign $rise other xr
        if {abs($xr - $x) < 0.81 && [lsearch $tracks $other] >= $level - 1} {return 0}
    }
    return 1
}

proc capacitor {name x0} {
    global capacitors top cap_base track_y
    lassign [dict get $capacitors $name] side top_net bottom_net
    set cell [makecell cap_cmim w $side l $side]
    set half [expr {$side / 2.0}]
    while {![landing_clear $top_net [expr {$x0 + 1.6}]]} {set x0 [expr {$x0 + 1.0}]}
    set x [expr {$x0 + $half + 4.5}]
    set y [expr {$cap_base + $half + 0.6}]
    place $cell $top $x $y

    set tx [expr {$x - $half - 2.9}]
    rect metal6 [expr {$x - $half + 1.0}] [expr {$y - 1.0}] [expr {$x - $half - 4.0}] [expr {$y + 1.0}]
    square metal5 $tx $y 0.7
    square via5 $tx $y 0.5
    link $top_net $tx $y metal5

    set bx [expr {$x + $half - 2.0}]
    while {![landing_clear $bottom_net $bx]} {set bx [expr {$bx - 1.0}]}
    set yt [dict get $track_y $bottom_net]
    set plate [expr {$half + 0.6 - 0.4}]
    link $bottom_net $bx [expr {max($y - $plate, min($y + $plate, $yt))}] metal5
    return [expr {$x + $half + 1.2}]
}

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
load $top -silent
box values 0 0 0 0

set nmos_top 0.0
set channel_y0 0.5
set channel_y1 [expr {$channel_y0 + 0.8 + $track_pitch * [llength $tracks]}]
set pmos_base [expr {$channel_y1 + 0.5}]
set vgp_line_y [expr {$pmos_base + 1.0 - 0.03}]

set track_y {}
set index 0
foreach net $tracks {
    dict set track_y $net [expr {$channel_y0 + 0.8 + $track_pitch * $index}]
    incr index
}

set cursor 0.0
foreach name $nmos_row {
    if {[dict exists $resistors $name]} {
        set cursor [expr {[resistor $name $cursor] + $gap}]
    } else {
        set cursor [expr {[mos $name $cursor] + $gap}]
    }
}
set east $cursor

# Neighbouring VIN wells are bridged under the VGP line, so the line sees
# VIN rather than the substrate.
set cursor 0.0
set previous {}
foreach name $pmos_row {
    set cursor [expr {[mos $name $cursor] + $gap}]
    if {$previous ne "" && [lindex [dict get $devices $previous] 7] eq "VIN"
            && [lindex [dict get $devices $name] 7] eq "VIN"} {
        rect nwell [lindex $well($previous) 1] [expr {$pmos_base + 0.23}] \
            [lindex $well($name) 0] [expr {$pmos_base + 1.73}]
    }
    set previous $name
}
set east [expr {max($east, $cursor)}]

# The capacitors' Metal5 plates stop below the PMOS row, so the VGP line
# under them sees no VSS plate.
set cap_base -12.5
set cursor 0.0
foreach name $cap_order {
    # CN's bottom plate, over the channel, is NEAR, which is still while
    # the regulator runs, and its VIN top plate stays east of the ends of
    # the FB and VREF tracks
    if {$name eq "CN"} {set cursor [expr {max($cursor, $east - 28.0)}]}
    set cursor [capacitor $name $cursor]
}
set east [expr {max($east, $cursor)}]
set west -1.0

# VGP line along the lower edge of the PMOS wells
wire metal4 0.4 [tcl::mathfunc::min {*}$vgp_points] $vgp_line_y \
    [tcl::mathfunc::max {*}$vgp_points] $vgp_line_y

# ----------------------------------------------------------------------------
# Channel
# ----------------------------------------------------------------------------
# a rising Metal4 drop must not reach a Metal5 landing at its own x
foreach rise [lsearch -all -inline -index 3 $links metal4] {
    lassign $rise net x
    set level [dict get $track_y $net]
    foreach fall [lsearch -all -inline -index 3 $links metal5] {
        lassign $fall other xf
        if {abs($xf - $x) < 0.81 && $level > [dict get $track_y $other] - 0.81} {
            error "$net rises into the landing of $other at x $xf"
        }
    }
}

set spans {}
foreach item $links {
    lassign $item net x y layer
    if {![dict exists $track_y $net]} {error "$net has no track"}
    set yt [dict get $track_y $net]
    switch $layer {
        metal2 {wire metal2 0.4 $x $y $x $yt; via 2 3 $x $yt}
        metal4 {wire metal4 0.4 $x $y $x $yt; via 3 4 $x $yt}
        metal5 {wire metal5 0.8 $x $y $x $yt; via 3 5 $x $yt}
    }
    dict lappend spans $net $x
}

foreach {net side} $ports {
    dict lappend spans $net [expr {$side eq "west" ? $west : $east}]
}

# inner nets are labelled too, so the extraction keeps the schematic's names
foreach net $tracks {
    if {![dict exists $spans $net]} {error "track $net is unused"}
    set xs [dict get $spans $net]
    set yt [dict get $track_y $net]
    set x1 [tcl::mathfunc::min {*}$xs]
    wire metal3 $track_width $x1 $yt [tcl::mathfunc::max {*}$xs] $yt
    if {$net ni $ports} {
        box values ${x1}um ${yt}um ${x1}um ${yt}um
        label $net c metal3
    }
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
foreach {net side} $ports {
    set xp [expr {$side eq "west" ? $west + 0.2 : $east - 0.2}]
    pin $net metal3 $xp [dict get $track_y $net]
}

finish $top
