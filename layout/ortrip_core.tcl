# ============================================================================
# ortrip_core.tcl  Magic layout of the summing and feed-forward amplifiers
# ============================================================================

# ----------------------------------------------------------------------------
# Device sizes, named as in the schematics (um)
# ----------------------------------------------------------------------------
# Widths are totals. Each input pair is one row of fingers, AABBBBAA between
# two dummies, so the feed-forward pair is drawn in four fingers a side.
#            kind  width  length  fingers
set size {
    sa_MB    {p  40    1.0  4}
    sa_MT    {p  80    1.0  8}
    sa_M1    {p  40    0.5  4}
    sa_M2    {p  40    0.5  4}
    sa_M6    {p  400   1.0  40}
    sa_M3    {n  4     0.6  1}
    sa_M4    {n  4     0.6  1}
    sa_M5    {n  40    0.6  4}
    sa_MLIM  {n  2     2.0  1}
    fa_MB    {p  20    1.0  2}
    fa_MB2   {p  10    1.0  1}
    fa_MB3   {n  2     1.0  1}
    fa_MT    {n  4     1.0  1}
    fa_M1    {n  10    0.6  4}
    fa_M2    {n  10    0.6  4}
    fa_M3    {p  6     0.5  1}
    fa_M4    {p  6     0.5  1}
    fa_M5    {p  6     0.5  1}
    fa_M6    {p  6     0.5  1}
    fa_M7    {n  2     1.0  1}
    fa_M8    {n  2     1.0  1}
    fa_MS    {p  1     1.0  1}
    fa_M10   {p  50    1.0  5}
    fa_M9    {n  50    1.0  5}
}

# rppd width, then unit, trim and compensation lengths
set res_width   1.0
set res_unit    38.5
set res_trim    13.4
set sa_rc_len   16.0
set fa_rc_len   23.0
set fa_rz_len   192.3

# cap_cmim sides
set sa_cc_side  15.5
set fa_cc_side  16.0
set fa_cff_side 20.7

# ----------------------------------------------------------------------------
# Routing grid
# ----------------------------------------------------------------------------
set wire        0.4
set cut         0.3
set track_pitch 1.0
set trunk_pitch 1.0
set track_base  0.8

# Nets kept between VSS shields, because VIN coupling onto them costs
# supply rejection
set shielded {VE F sa_sn fa_fn}

set ports {VIN VSS VE VSNS VINFF G GFB F FFB IB_SA IB_FA LIM}

# ----------------------------------------------------------------------------
# Drawing primitives
# ----------------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via between two routing layers, with pads on both
proc via {lower x y} {
    global cut wire
    set upper metal[expr {$lower + 1}]
    square metal$lower $x $y [expr {$wire / 2}]
    square $upper $x $y [expr {$wire / 2}]
    square via$lower $x $y [expr {$cut / 2}]
}

proc hwire {layer y x1 x2} {
    global wire
    if {$x1 > $x2} {lassign [list $x1 $x2] x2 x1}
    rect $layer [expr {$x1 - $wire / 2}] [expr {$y - $wire / 2}] [expr {$x2 + $wire / 2}] [expr {$y + $wire / 2}]
}

proc vwire {layer x y1 y2} {
    global wire
    if {$y1 > $y2} {lassign [list $y1 $y2] y2 y1}
    rect $layer [expr {$x - $wire / 2}] [expr {$y1 - $wire / 2}] [expr {$x + $wire / 2}] [expr {$y2 + $wire / 2}]
}

# ----------------------------------------------------------------------------
# Connections into the channels
# ----------------------------------------------------------------------------
# A row reaches the channel above it with Metal4 drops and the channel below
# it with Metal2 stubs. Each channel turns them into Metal3 tracks.
set links {}
set row 0

proc link {direction net x y layer} {
    global links row
    set channel [expr {$direction eq "up" ? $row : $row - 1}]
    lappend links [list $channel $net $x $y $layer]
}

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
proc makecell {type args} {
    return [magic::gencell_makecell sg13g2::$type {*}$args]
}

proc place {cell x y {orient 0}} {
    load ortrip_core
    box values ${x}um ${y}um ${x}um ${y}um
    if {$orient == 0} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orient child 0 0
    }
}

proc fixed_bbox {cell} {
    load $cell
    set bbox [property FIXED_BBOX]
    load ortrip_core
    return $bbox
}

# MOS from the kit generator. pins names the net of each strap: D, S and G
# for a plain device, DA, DB, S, GA and GB for a pair, and B for the well or
# substrate ring. Straps run on Metal3 to lanes beside the ring, drains to the
# left and the rest to the right.
proc mos {name x0 y0 pins} {
    global size
    lassign [dict get $size $name] kind width length fingers
    set pair [dict exists $pins DA]
    set finger_width [expr {double($width) / $fingers}]
    if {$pair} {
        set partner [string map {M1 M2} $name]
        if {[dict get $size $partner] ne [dict get $size $name]} {
            error "$name and $partner differ, and a pair is drawn from one size"
        }
        # AABBBBAA between two dummy fingers
        set active [expr {2 * $fingers}]
        set fingers [expr {$active + 2}]
    }
    set cell [makecell sg13_hv_${kind}mos w $finger_width l $length nf $fingers \
                  guard 1 topc 1 botc 1 conn_gates 0 full_metal 1]
    lassign [fixed_bbox $cell] bx1 by1 bx2 by2

    # origin from the row's lower edge
    set x [expr {$x0 - $bx1 + 2.2}]
    set y [expr {$y0 - $by1 + 1.0}]
    place $cell $x $y

    set col_pitch [expr {$length + 0.38}]
    set half [expr {$finger_width / 2.0}]
    set gpad [expr {$y + $half + 0.22}]
    set gbpad [expr {$y - $half - 0.22}]
    set xcol0 [expr {$x - $fingers * $col_pitch / 2.0}]

    # every gate pad grows to the Metal2 minimum area
    for {set k 0} {$k < $fingers} {incr k} {
        set xc [expr {$xcol0 + ($k + 0.5) * $col_pitch}]
        rect metal2 [expr {$xc - 0.2}] $gpad [expr {$xc + 0.2}] [expr {$gpad + 0.6}]
        rect metal2 [expr {$xc - 0.2}] [expr {$gbpad - 0.6}] [expr {$xc + 0.2}] $gbpad
    }

    # columns and gates of each strap
    set cols [dict create D {} DA {} DB {} S {}]
    set gates [dict create G {} GA {} GB {}]
    if {!$pair} {
        for {set k 0} {$k <= $fingers} {incr k} {
            dict lappend cols [expr {$k % 2 ? "S" : "D"}] $k
        }
        for {set k 0} {$k < $fingers} {incr k} {dict lappend gates G $k}
    } else {
        set quarter [expr {$active / 4}]
        for {set j 0} {$j < $active} {incr j} {
            set side [expr {$j < $quarter || $j >= $active - $quarter ? "A" : "B"}]
            dict lappend gates G$side [expr {$j + 1}]
            if {$j % 2} {dict lappend cols D$side [expr {$j + 1}]}
        }
        dict lappend cols S 0
        for {set k 1} {$k < $fingers} {incr k 2} {dict lappend cols S $k}
        dict lappend cols S $fingers

        # dummy gates tied to the outer source columns
        foreach {k gate} [list 0 0 $fingers [expr {$fingers - 1}]] {
            set xk [expr {$xcol0 + $k * $col_pitch}]
            set xg [expr {$xcol0 + ($gate + 0.5) * $col_pitch}]
            rect metal2 [expr {$xk - 0.1}] [expr {$gpad - 0.3}] [expr {$xk + 0.1}] [expr {$gpad + 0.145}]
            rect metal2 [expr {min($xk, $xg) - 0.1}] [expr {$gpad - 0.145}] \
                [expr {max($xk, $xg) + 0.1}] [expr {$gpad + 0.145}]
        }
    }

    # a pair's three straps share the upper part of its short fingers
    set strap_y [dict create \
        D  [expr {$y + $half - 0.6}] \
        DA [expr {$y + $half - 0.35}] \
        DB [expr {$y + $half - 1.15}] \
        S  [expr {$pair ? $y + $half - 1.95 : $y - $half + 0.6}] \
        G  [expr {$gpad + 0.4}] \
        GA [expr {$gpad + 0.4}] \
        GB [expr {$gbpad - 0.4}]]

    set left_lane  [expr {$x + $bx1 - 1.0}]
    set right_lane [expr {$x + $bx2 + 0.7}]
    set right_used 0
    set left_used 0

    foreach {group net} $pins {
        if {$group eq "B"} {
            # ring tie below the lower left corner
            set tx [expr {$x + $bx1 - 0.3}]
            set ty [expr {$y + $by1 - 0.45}]
            rect metal1 [expr {$x + $bx1 - 0.6}] [expr {$y + $by1 - 0.8}] \
                [expr {$x + $bx1 + 0.08}] [expr {$y + $by1 + 0.08}]
            via 1 $tx $ty
            via 2 $tx $ty
            via 3 $tx $ty
            link up $net $tx $ty metal4
            continue
        }
        set ys [dict get $strap_y $group]
        set xs {}
        if {[dict exists $cols $group]} {
            foreach k [dict get $cols $group] {lappend xs [expr {$xcol0 + $k * $col_pitch}]}
        } else {
            foreach k [dict get $gates $group] {lappend xs [expr {$xcol0 + ($k + 0.5) * $col_pitch}]}
        }
        foreach xc $xs {via 2 $xc $ys}
        if {[string index $group 0] eq "D"} {
            set lane [expr {$left_lane - 0.8 * $left_used}]
            incr left_used
        } else {
            set lane [expr {$right_lane + 0.8 * $right_used}]
            incr right_used
        }
        hwire metal3 $ys $lane [tcl::mathfunc::max {*}$xs]
        hwire metal3 $ys $lane [tcl::mathfunc::min {*}$xs]
        via 3 $lane $ys
        link up $net $lane $ys metal4
    }
    return [list [expr {$x + $bx2 + 0.7 + 0.8 * $right_used + 0.2}] \
                 [expr {$y + $by2 + 1.0}]]
}

# rppd units side by side at the generator's pitch of 1.48 um, each given as
# {top bottom}. A dummy has both ends on VSS, so LVS drops it.
proc resistors {x0 y0 length units} {
    global res_width
    set count [llength $units]
    set cell [makecell rppd w $res_width l $length nx $count m 1 bar 0 guard 1]
    lassign [fixed_bbox $cell] bx1 by1 bx2 by2
    set x [expr {$x0 - $bx1 + 0.5}]
    set y [expr {$y0 - $by1 + 0.5}]
    place $cell $x $y
    set pad [expr {$length / 2.0 + 0.28}]
    set i 0
    foreach unit $units {
        lassign $unit top bottom
        set xu [expr {$x + ($i - ($count - 1) / 2.0) * 1.48}]
        link up $top $xu [expr {$y + $pad}] metal2
        link down $bottom $xu [expr {$y - $pad}] metal2
        incr i
    }
    return [list [expr {$x + $bx2 + 0.5}] [expr {$y + $by2 + 0.5}]]
}

# A long rppd lies on its side, and both ends reach the channel below
proc long_resistor {x0 y0 length ends} {
    global res_width
    set cell [makecell rppd w $res_width l $length nx 1 m 1 bar 0 guard 1]
    lassign [fixed_bbox $cell] bx1 by1 bx2 by2
    set x [expr {$x0 + $by2 + 0.5}]
    set y [expr {$y0 + $bx2 + 0.5}]
    place $cell $x $y 90
    set pad [expr {$length / 2.0 + 0.28}]
    link down [lindex $ends 0] [expr {$x - $pad}] $y metal2
    link down [lindex $ends 1] [expr {$x + $pad}] $y metal2
    return [list [expr {$x + $by2 + 0.5}] [expr {$y + $bx2 + 0.5}]]
}

# cap_cmim with its top plate brought out on TopMetal1 through TopVia1 and
# its bottom plate on a Metal5 tab. Vias stay 0.81 um clear of the MIM.
proc mim {x0 y0 side top bottom} {
    set cell [makecell cap_cmim w $side l $side]
    set half [expr {$side / 2.0}]
    set x [expr {$x0 + $half + 0.6 + 0.5}]
    set y [expr {$y0 + $half + 0.6 + 0.5}]
    place $cell $x $y

    set ty [expr {$y + $half + 2.9}]
    rect metal6 [expr {$x - 1.0}] [expr {$y + $half - 1.0}] [expr {$x + 1.0}] [expr {$y + $half + 4.0}]
    square metal5 $x $ty 0.7
    square via5 $x $ty 0.5
    via 4 $x $ty
    link up $top $x $ty metal4

    set bx [expr {$x + $half + 1.6}]
    rect metal5 [expr {$x + $half + 0.5}] [expr {$y - 0.5}] [expr {$x + $half + 2.0}] [expr {$y + 0.5}]
    via 4 $bx $y
    link up $bottom $bx $y metal4
    return [list [expr {$x + $half + 2.6}] [expr {$y + $half + 4.5}]]
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
# The summing amplifier takes the left column and the feed-forward amplifier
# the right one from column_x on, each with its own trunks, so the tracks of
# an amplifier stay over its own devices.
load ortrip_core -silent
box values 0 0 0 0
set gap 1.0
set column_x 112.0

# channel heights in tracks, one channel above each row, with a spare or two
set channel_tracks {22 40 28}
set channel_y {}

proc next_row {top} {
    global row channel_tracks channel_y track_pitch track_base
    set y0 [expr {$top + 0.5}]
    lappend channel_y $y0
    set height [expr {2 * $track_base + $track_pitch * ([lindex $channel_tracks $row] - 1)}]
    incr row
    return [expr {$y0 + $height + 0.5}]
}

proc advance {result} {
    global cursor top gap
    lassign $result right upper
    set cursor [expr {$right + $gap}]
    if {$upper > $top} {set top $upper}
}

proc right_column {} {
    global cursor column_x
    if {$cursor > $column_x} {error "left column ends at $cursor, past $column_x"}
    set cursor $column_x
}

# NMOS row
set base 0.0
set cursor 0.0
set top 0.0
advance [mos sa_M3   $cursor $base {D sa_y  S VSS G sa_xd B VSS}]
advance [mos sa_M4   $cursor $base {D sa_xd S VSS G sa_xd B VSS}]
advance [mos sa_MLIM $cursor $base {D sa_y  S VSS G LIM   B VSS}]
advance [mos sa_M5   $cursor $base {D G     S VSS G sa_y  B VSS}]
right_column
advance [mos fa_M1   $cursor $base {DA fa_p1 DB fa_p2 S fa_tail GA VSNS GB fa_fn B VSS}]
advance [mos fa_MT   $cursor $base {D fa_tail S VSS G fa_nb B VSS}]
advance [mos fa_MB3  $cursor $base {D fa_nb S VSS G fa_nb B VSS}]
advance [mos fa_M7   $cursor $base {D fa_nm S VSS G fa_nm B VSS}]
advance [mos fa_M8   $cursor $base {D fa_y  S VSS G fa_nm B VSS}]
advance [mos fa_M9   $cursor $base {D F     S VSS G fa_y  B VSS}]
set row_right $cursor
set base [next_row $top]

# PMOS row. Each input pair leads its column, so the VIN track starts to its
# right and none of the pair's drops crosses it.
set cursor 0.0
set top $base
advance [mos sa_M1   $cursor $base {DA sa_y DB sa_xd S sa_tail GA VE GB sa_sn B sa_tail}]
advance [mos sa_MT   $cursor $base {D sa_tail S VIN G IB_SA B VIN}]
advance [mos sa_MB   $cursor $base {D IB_SA S VIN G IB_SA B VIN}]
advance [mos sa_M6   $cursor $base {D G S VIN G IB_SA B VIN}]
right_column
advance [mos fa_M3   $cursor $base {D fa_p1 S VIN G fa_p1 B VIN}]
advance [mos fa_M4   $cursor $base {D fa_p2 S VIN G fa_p2 B VIN}]
advance [mos fa_MB2  $cursor $base {D fa_nb S VIN G IB_FA B VIN}]
advance [mos fa_MB   $cursor $base {D IB_FA S VIN G IB_FA B VIN}]
advance [mos fa_M5   $cursor $base {D fa_nm S VIN G fa_p1 B VIN}]
advance [mos fa_M6   $cursor $base {D fa_y S VIN G fa_p2 B VIN}]
advance [mos fa_MS   $cursor $base {D fa_y S VIN G IB_FA B VIN}]
advance [mos fa_M10  $cursor $base {D F S VIN G IB_FA B VIN}]
if {$cursor > $row_right} {set row_right $cursor}
set base [next_row $top]

# Network row. Rs1 : Rs2 : Rs3 interleave as D A B A C A A C A B A D and
# Rff1 : Rff2 as D A B A A A B A D, so each ratio shares one centroid.
set cursor 0.0
set top $base
set dummy {VSS VSS}
advance [resistors $cursor $base $res_unit [list $dummy \
    {sa_a1 GFB} {sa_b1 sa_sn} {sa_a1 sa_a2} {sa_c1 F} {sa_a3 sa_a2} \
    {sa_a3 sa_a4} {sa_c1 sa_c2} {sa_a5 sa_a4} {sa_b1 VSS} {sa_a5 sa_sn} $dummy]]
advance [resistors $cursor $base $res_trim {{sa_sn sa_c2}}]
advance [resistors $cursor $base $sa_rc_len {{sa_cz sa_y}}]
advance [mim $cursor $base $sa_cc_side sa_cz G]
set lead_x $cursor
right_column
advance [resistors $cursor $base $res_unit [list $dummy \
    {fa_a1 VINFF} {fa_b1 fa_fn} {fa_a1 fa_a2} {fa_a3 fa_a2} {fa_a3 fa_a4} \
    {fa_b1 FFB} {fa_fn fa_a4} $dummy]]
advance [resistors $cursor $base $fa_rc_len {{fa_cz fa_y}}]
advance [mim $cursor $base $fa_cc_side  fa_cz F]
advance [mim $cursor $base $fa_cff_side fa_zl fa_fn]
if {$cursor > $row_right} {set row_right $cursor}
set base [next_row $top]

# Lead resistor, on its side above the networks, with its ends clear of
# their stubs
set cursor $lead_x
set top $base
advance [long_resistor $cursor $base $fa_rz_len {fa_zl VINFF}]
if {$cursor > $row_right} {set row_right $cursor}

# ----------------------------------------------------------------------------
# Channels and trunks
# ----------------------------------------------------------------------------
# A net found in more than one channel gets a Metal4 trunk, on the left edge
# for the summing amplifier and on the right edge for the feed-forward one.
# Each shielded net runs between VSS tracks and VSS trunks, one empty slot
# away from them to keep its own capacitance down.
set right_nets {VINFF VSNS FFB IB_FA F fa_fn fa_nb fa_tail fa_p1 fa_p2 fa_nm fa_y fa_cz fa_zl}

set channels [lsort -integer -unique [lmap item $links {lindex $item 0}]]
set global_nets {}
foreach net [lsort -unique [lmap item $links {lindex $item 1}]] {
    set seen [lsort -unique [lmap item $links {
        if {[lindex $item 1] ne $net} continue
        lindex $item 0
    }]]
    if {[llength $seen] > 1} {lappend global_nets $net}
}

proc side_of {net} {
    global right_nets
    expr {$net in $right_nets ? "right" : "left"}
}

# trunk slots, innermost first
set trunk_x {}
foreach side {left right} {
    set slots {}
    foreach net $global_nets {
        if {[side_of $net] eq $side && $net ni $shielded && $net ne "VSS"} {lappend slots $net}
    }
    lappend slots VSS
    foreach net $shielded {
        if {$net in $global_nets && [side_of $net] eq $side} {lappend slots - $net - VSS}
    }
    set k 0
    foreach net $slots {
        if {$side eq "left"} {
            set xt [expr {-2.0 - $trunk_pitch * $k}]
        } else {
            set xt [expr {$row_right + 1.0 + $trunk_pitch * $k}]
        }
        if {$net ne "-"} {lappend trunk_x [list $net $xt]}
        incr k
    }
}

proc trunks_of {net} {
    global trunk_x
    set xs {}
    foreach item $trunk_x {
        if {[lindex $item 0] eq $net} {lappend xs [lindex $item 1]}
    }
    return $xs
}
set vss_span [list [tcl::mathfunc::min {*}[trunks_of VSS]] [tcl::mathfunc::max {*}[trunks_of VSS]]]

set track_y {}
set port_spot {}
foreach channel $channels {
    set here [lsearch -all -inline -index 0 $links $channel]
    set nets [lsort -unique [lmap item $here {lindex $item 1}]]
    set order [lmap net {VIN VINFF VSS} {
        if {$net ni $nets} continue
        set net
    }]
    foreach net $nets {
        if {$net ni $shielded && $net ni $order} {lappend order $net}
    }
    set first 1
    foreach net $nets {
        if {$net in $shielded} {
            if {$first} {lappend order shield}
            lappend order - $net - shield
            set first 0
        }
    }
    if {[llength $order] > [lindex $channel_tracks $channel]} {
        error "channel $channel needs [llength $order] tracks"
    }

    set y0 [expr {[lindex $channel_y $channel] + $track_base}]
    set index -1
    foreach net $order {
        incr index
        set yt [expr {$y0 + $track_pitch * $index}]
        if {$net eq "-"} continue
        if {$net eq "shield"} {
            hwire metal3 $yt {*}$vss_span
            foreach xt [trunks_of VSS] {via 3 $xt $yt}
            lappend track_y [list VSS $yt]
            continue
        }
        set xs {}
        foreach item [lsearch -all -inline -index 1 $here $net] {
            foreach other $here {
                if {[lindex $other 1] ne $net && abs([lindex $other 2] - [lindex $item 2]) < 0.61
                    && [lindex $other 4] eq [lindex $item 4]} {
                    error "[lindex $item 1] and [lindex $other 1] meet in channel $channel"
                }
            }
            lassign $item - - x y layer
            lappend xs $x
            if {$layer eq "metal4"} {
                vwire metal4 $x $y $yt
                via 3 $x $yt
            } else {
                vwire metal2 $x $y $yt
                via 2 $x $yt
            }
        }
        if {$net eq "VSS"} {
            lappend xs {*}$vss_span
        } else {
            lappend xs {*}[trunks_of $net]
        }
        foreach xt [trunks_of $net] {via 3 $xt $yt}
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        hwire metal3 $yt $x1 $x2
        lappend track_y [list $net $yt]
        if {$net in $ports && $net ni $global_nets} {
            dict set port_spot $net [list [expr {[side_of $net] eq "left" ? $x1 : $x2}] $yt metal3]
        }
    }
}

# trunks, each from its lowest to its highest track, ports labelled on top
set y_low [expr {[lindex $channel_y 0] + $track_base}]
set y_high $y_low
foreach item $track_y {
    if {[lindex $item 1] > $y_high} {set y_high [lindex $item 1]}
}
foreach item $trunk_x {
    lassign $item net xt
    if {$net eq "VSS"} {
        set ys [list $y_low $y_high]
    } else {
        set ys [lmap t $track_y {if {[lindex $t 0] ne $net} continue; lindex $t 1}]
    }
    set top_y [expr {[tcl::mathfunc::max {*}$ys] + 1.0}]
    vwire metal4 $xt [tcl::mathfunc::min {*}$ys] $top_y
    if {$net in $ports && ![dict exists $port_spot $net]} {
        dict set port_spot $net [list $xt $top_y metal4]
    }
}

set index 1
foreach net $ports {
    lassign [dict get $port_spot $net] xp yp layer
    box values [expr {$xp - 0.2}]um [expr {$yp - 0.2}]um [expr {$xp + 0.2}]um [expr {$yp + 0.2}]um
    label $net c $layer
    port make $index
    incr index
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
file mkdir build/layout
select top cell
box values 0 0 0 0
cd build/layout
writeall force
gds write ortrip_core_magic
puts "ortrip_core: [box values]"
quit -noprompt
